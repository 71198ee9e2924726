gavdda-nerve-band datasheet
===========================

gavdda-nerve-band is one recording channel of an implantable nerve interface, in
IHP SG13G2 with sg13_hv devices. It amplifies the difference between two
electrodes by 26 dB from about 100 Hz to 5 kHz, with 7.2 uVrms of input-referred
noise at the typical corner, from a 2.7 to 3.6 V supply over 0 to 70 C, and
draws 65 uW at 3.3 V.

The channel is built on a differential difference amplifier (DDA) whose output is
A((pp - pn) - (np - nn)). The electrodes drive pp and pn. A divider on the output
drives np, and its R2 with C2 across it sets the upper corner, so the band does
not follow the DDA's gain-bandwidth. A DC servo integrates vcm - out onto C_s and
drives nn, which sets the lower corner and absorbs the electrodes' DC offset. The
servo's current is divided 1:1120 below a 140 nA tail, so C_s stays at 47 pF.

::

    inp --[electrode]--+                          +-------------+----- out (2 pF next stage)
                       |    +----------------+    |             |
                       +----| pp             |    |       R2 || C2   19 rppd, 4 cap_cmim
    inn --[electrode]-------| pn     DDA     |----+             |
                            | np             |<------------ tap-+
               +----------->| nn             |                  R1   1 rppd
               |            +----------------+                  |
               |                                                vcm
               +--- nn <--- servo: Gm_s on (vcm - out), 1:1120 division, C_s to vcm
    iref (1 uA out of the pin) --- bias: cascode PMOS mirror ---> vbp, vbpc

The four blocks are hand-written ngspice subcircuits in netlist/. The DDA is drawn
(layout/dda.py) and every channel figure below is simulated on its extracted
netlist. The bias, servo and divider are simulated from their schematics with
estimated wire loads.

Pins
----

.. csv-table::
   :header: "Pin", "Direction", "Description"

   vdd, supply, 2.7 to 3.6 V
   vss, supply, ground
   iref, bias, 1 uA drawn out of the pin by the chip's shared bias
   vcm, reference, mid-supply reference for the divider and the servo; its source impedance is 1 kohm in every bench
   inp, input, electrode
   inn, input, reference electrode
   out, output, "vcm + 20 (inp - inn) in band, into the next stage"

Operating conditions
--------------------

.. csv-table::
   :header: "Condition", "Value"

   Supply, 2.7 to 3.6 V
   Temperature, 0 to 70 C
   Reference current, 1 uA
   vcm, vdd/2 through 1 kohm
   Electrodes, each 10 Mohm in parallel with 1 nF
   Load, 2 pF
   Electrode offset, up to +-50 mV differential

Electrical characteristics
--------------------------

Every figure is marked with where it comes from. Extracted figures are the
channel with the drawn DDA's extracted netlist (signoff's values.csv calls them
schematic, because the other three blocks still are). Schematic figures are the
channel with the DDA's schematic and its estimated wire loads. Model figures come
from the Python model, whose parameters are fitted to block simulations at the
same corner. The corners are tt (3.3 V, 27 C), slow (ss, 2.7 V, 0 C, wcs
passives) and fast (ff, 3.6 V, 70 C, bcs passives).

The extracted and model figures are from ``signoff run signoff/channel.toml`` at
commit 99e8483 (2026-12-24), which ended SIGNOFF PASS with both planted faults
caught. The model figures are its model bench's. The schematic figures are from
``signoff sim crossings/crossings.toml`` of every bench at commit 5de06ce
(2026-12-24), before R2 was cut from 20 to 19 units, so their gain sits 0.43 dB
higher.

.. csv-table::
   :header: "Parameter", "Limit", "Source", "tt", "slow", "fast"
   :widths: 34, 12, 10, 8, 8, 8

   "Midband gain at 1 kHz (dB)", "25 to 27", extracted, 26.15, 26.07, 26.22
   "", "", model, 26.15, 26.06, 26.22
   "", "", schematic, 26.58, 26.50, 26.65
   "Upper -3 dB corner (kHz)", "3.5 to 7", extracted, 4.89, 4.09, 5.91
   "", "", model, 4.84, 4.06, 5.84
   "", "", schematic, 4.88, 4.09, 5.90
   "Lower -3 dB corner (Hz)", "30 to 300", extracted, 86.4, 82.5, 86.8
   "", "", model, 86.2, 82.3, 86.6
   "", "", schematic, 90.8, 86.7, 91.2
   "Input noise, 100 Hz to 5 kHz (uVrms)", "at most 14", extracted, 7.23, 7.04, 7.62
   "", "", schematic, 7.23, 7.05, 7.63
   "Input noise density at 1 kHz (nV/rtHz)", "", extracted, 104.4, 102.4, 109.5
   "", "", model, 104.5, 102.5, 109.7
   "Phase margin, full feedback, 2 pF (deg)", "at least 55", extracted, 71.8, 76.9, 64.6
   "", "", schematic, 73.6, 78.2, 66.6
   "Gain drop at +-50 mV electrode offset (dB)", "at most 1", extracted, 0.024, 0.020, 0.028
   "", "", schematic, 0.024, 0.019, 0.028
   "Power at 3.3 V and 27 C (uW)", "at most 100", extracted, 64.9, 64.8, 64.9
   "Tone back within 1 dB after a 50 mV step (ms)", "at most 40", extracted, 1, 1, 1
   "Tone within 1 dB after power-up (ms)", "at most 1000", extracted, 1, 1, 1
   "out within 10 mV of rest after a 50 mV step (ms)", "", extracted, 21, 24, 20
   "", "", model, 22, 24, 20
   "out within 10 mV of rest after power-up (ms)", "", extracted, 26, 29, 23
   "PSRR from vdd at 1 kHz (dB)", "at least 50, stretch", extracted, 60.1, 60.9, 59.2
   "PSRR from vss at 1 kHz (dB)", "at least 50, stretch", extracted, 54.7, 55.2, 54.2
   "Model against transistors, upper corner (%)", "at most 10", model, 0.94, 0.74, 1.17

Power is taken at 3.3 V and 27 C at every corner. The step and power-up rows are
resolved to one tone period (1 ms): out stays inside its swing through a 50 mV
step, so the tone is back in band one period after it while the servo is still
moving nn. The settling rows show the servo itself, the worse sign of a 50 mV
step and the worst of power-up with 0 and +-50 mV of electrode offset. After a
step the servo slews at about 2.7 V/s on nn for most of that time, then settles
with the time constant of the lower corner.

The DDA carries 73% of the in-band noise power (6.17 of 7.23 uVrms at tt), and
the divider's resistors (2.74 uVrms) and the servo (2.41 uVrms, mostly below
300 Hz) carry the rest.
The electrodes' own thermal noise falls below the divider's above 250 Hz.

Mismatch
--------

Ten fixed-seed mismatch samples at tt, from the same run.

.. csv-table::
   :header: "Parameter", "Limit", "Least", "Mean", "Greatest", "Sigma"

   "Midband gain at 1 kHz (dB)", "25 to 27", 26.09, 26.17, 26.26, 0.055
   "Gain drop at +-50 mV offset (dB)", "at most 1", -0.001, 0.016, 0.035, 0.013
   "CMRR at 1 kHz (dB)", "at least 70, stretch", 85.53, 85.63, 85.71, 0.059

The CMRR is set by capacitance onto nn, the servo's 47 pF integrating node, and
not by the pairs' matching: pp and pn couple 0.4 fF into nn in the drawn DDA. The
offsets are untrimmed.

Crossings
---------

Beyond the three corners, every row was run at nine crossings of process, supply,
temperature and passives (doc/crossings.rst). The run of 2026-12-24 at commit
63c98b2 (``make crossings``) on the extracted DDA met every row at every one, and
the model's upper corner lay within 1.2% of the channel's at all twelve corners.

.. csv-table::
   :header: "Corner", "Gain (dB)", "f_high (kHz)", "f_low (Hz)", "Noise (uVrms)", "PM (deg)", "Drop (dB)", "PSRR vss (dB)", "Power (uW)"

   ss_2v7_0c_bcs, 26.22, 6.04, 101.4, 6.83, 65.4, 0.026, 54.4, 64.8
   ss_2v7_70c_bcs, 26.21, 5.90, 80.5, 7.83, 64.0, 0.025, 54.6, 64.8
   ss_3v6_70c_bcs, 26.21, 5.90, 82.4, 7.83, 64.3, 0.025, 54.3, 64.8
   ff_2v7_70c_bcs, 26.22, 5.90, 84.6, 7.61, 64.3, 0.028, 54.5, 64.9
   ff_2v7_70c_wcs, 26.06, 4.00, 68.9, 7.88, 76.6, 0.021, 55.3, 64.9
   ff_3v6_70c_wcs, 26.06, 4.01, 70.6, 7.89, 76.8, 0.021, 55.0, 64.9
   ss_3v6_0c_wcs, 26.08, 4.09, 84.3, 7.05, 77.1, 0.020, 55.0, 64.8
   tt_2v7_70c, 26.14, 4.81, 74.2, 7.84, 70.8, 0.023, 55.0, 64.9
   tt_3v6_0c, 26.16, 4.93, 95.8, 6.84, 72.0, 0.024, 54.6, 64.9

The upper corner follows the passives (4.0 kHz with wcs, 5.9 to 6.0 kHz with bcs)
and the lower corner follows Gm_s, so the low edge is 69 Hz when fast and hot
with wcs passives. The least phase margin is 64.0 deg and the least tail margin
78 mV, both at ss_2v7_70c_bcs.

Curves
------

Made by ``make curves`` at commit d4574c0 (2026-12-24), which runs the ac bench at
tt, slow and fast and the noise, step and startup benches at tt on the extracted
DDA, and then nerveband/curves.py.

.. figure:: ac_corners.png

   Gain from the electrodes to out at tt, slow and fast, with the windows of the
   two corners.

.. figure:: noise_density.png

   Input-referred noise density at tt with the shares of the DDA, the servo, the
   divider and the electrodes.

.. figure:: step_startup.png

   out and nn through a +50 mV electrode step at 5 ms, and through power-up with
   +50 mV of electrode offset, at tt.

.. figure:: dda_layout.png

   The drawn DDA, 18,560 um2, as layout/dda.py draws it. Each input pair is
   split over two n-wells on the diagonal of a two-by-two array, with its
   degeneration legs beside it. The tails and the second-stage load share one
   n-well, and Cc is one 28 x 28 um cap_cmim.

Model
-----

nerveband/model.py holds the channel's equations. With k the input pair's gain
over the feedback pair's, beta the divider's tap over out, A the DDA's gain at
full feedback and S the fall of nn per volt of out,

    out / (inp - inn) = k / (beta + S + 1/A)

    1/beta = 1 + (R2/R1) / (1 + j f/f_p),   A = A0 / ((1 + j f/f_p1)(1 + j f/f_p2))

    S = (Gm_s / (1 + j f/f_gm) - j 2 pi f C_nn,out) / (j 2 pi f (C_s + C_nn) + G_nn)

The input-referred noise density is the root sum of squares of the electrodes'
thermal noise, the DDA's noise at its feedback pair, the divider's noise at the
tap and the servo's current noise on C_s, the last three divided by k. The
time-domain form holds the DDA at its dc gain with its measured pair transfer and
output swing, and the servo as a tanh on each side with Gm_s at rest.

The model bench (``model`` in signoff/channel.toml) simulates the DDA, the divider
and the servo on their own through signoff's corner header and cells, fits these
parameters, and runs the channel's own ac and noise benches beside them. The
parameters of the run above:

.. csv-table::
   :header: "Parameter", "tt", "slow", "fast"

   "1/beta at dc", 19.965, 19.954, 19.974
   "f_p, R2 C2 pole (kHz)", 5.05, 4.19, 6.19
   "A0, dc loop gain at full feedback (dB)", 98.8, 99.4, 95.4
   "f_p1, dominant pole (Hz)", 36.7, 31.3, 58.4
   "Unity crossing at full feedback (MHz)", 3.19, 3.40, 2.92
   "Follower phase margin (deg)", 72.4, 77.5, 65.1
   "f_p2, from the phase margin (MHz)", 10.0, 15.4, 6.3
   "k, pair ratio", 1.000, 1.000, 1.000
   "Output swing above vss (V)", 0.10, 0.08, 0.11
   "Output swing up to (V)", 3.20, 2.60, 3.47
   "C_nn,out, out into the nn pin (fF)", 32.9, 32.0, 33.8
   "C_nn, nn pin (pF)", 0.74, 0.72, 0.76
   "Gm_s (nS)", 1.29, 1.36, 1.16
   "f_gm, pole of Gm_s (kHz)", 7.9, 8.8, 6.6
   "Servo source and sink limit (pA)", 128 / 129, 126 / 127, 129 / 129
   "Servo linear range, Gm_s halved (mV)", 92, 86, 102
   "C_s (pF)", 47.2, 51.9, 42.5
   "Slew of nn (V/s)", 2.71, 2.43, 3.03
   "DDA gain error at 1 kHz, 1/(1 + T) (%)", 0.61, 0.66, 0.58

The model's gain at 1 kHz is within 0.015 dB of the extracted channel's and its
upper corner within 1.2%. Two of its terms are small in size and large in effect.
Gm_s lags by 7 deg at 1 kHz, and the drawn DDA feeds 33 fF from out into nn; both
put an in-phase part of 1.4% of out onto nn, which raises the in-band gain by
0.2 dB. The model records (doc/model_records.rst) run what the transistors cannot
in CI. A tone on an electrode offset drifting by 50 mV over 2 s has THD of
-103.5 dB at worst. On the same drift a 500 uV spike changes shape by -61 dB at
worst and a 50 uV spike by -85 dB, and a 20 s noise record from the time-domain model matches
the channel's .noise density within 0.23 dB in every third-octave band from
100 Hz to 5 kHz.

Area
----

.. csv-table::
   :header: "Block", "Area (um2)", "Source"

   DDA, "18,560", "drawn, ``signoff run signoff/dda.toml`` at commit 99e8483"
   Servo, "32,653", "estimate, sum of devices"
   Feedback divider, "18,974", "estimate, sum of devices"
   Bias, "1,243", "estimate, sum of devices"

The estimates are ``python -m nerveband.area netlist/*.spice`` at commit 99e8483 (2026-12-24): gate and
diffusion of each MOS, body of each rppd and plate of each cap_cmim, with no
spacing or wiring. The DDA's own devices sum to 4,896 um2 against its drawn
18,560 um2. The servo and the divider are mostly MIM plates (30,000 and
11,200 um2), which pack with little spacing, so their drawn area should stay well
below that factor of 3.8 over their device sums. One channel holds about
42,000 um2 of MIM with Cc, against a whole chip's 174,800 um2 under the kit's
MIM.gR.
