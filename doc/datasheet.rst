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

The four blocks are hand-written ngspice subcircuits in netlist/, each drawn by
its own script in layout/, and the channel is drawn as one tile of 413.9 by
216.7 um (layout/channel.py). Every channel figure below is simulated on the
tile's flat extraction. The DDA's shield tracks beside nn are on its sh pin,
which the tile ties to vcm.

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
   fast, "input, vdd logic", "high: fast settle; held low by a keeper when floating"
   pd, "input, vdd logic", "high: powered down; held low by a keeper when floating"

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
tile's flat extraction. Schematic figures are the four blocks' schematics, which
carry no wire or plate loads now that every block is drawn. Model figures come
from the Python model, whose parameters are fitted to simulations of the
leaves' own extractions at the same corner. The corners are tt (3.3 V, 27 C),
slow (ss, 2.7 V, 0 C, wcs passives) and fast (ff, 3.6 V, 70 C, bcs passives).

The extracted and model figures are from ``signoff run signoff/channel.toml`` at
commit 8c322b3 (2026-12-24), which ended SIGNOFF PASS with both planted circuit
faults caught. The model figures are its model bench's. The schematic figures
are from ``signoff sim signoff/channel.toml`` of every channel bench with
``--schematic`` at the same commit.

.. csv-table::
   :header: "Parameter", "Limit", "Source", "tt", "slow", "fast"
   :widths: 34, 12, 10, 8, 8, 8

   "Midband gain at 1 kHz (dB)", "25 to 27", extracted, 26.19, 26.11, 26.26
   "", "", model, 26.18, 26.09, 26.26
   "", "", schematic, 26.16, 26.08, 26.23
   "Upper -3 dB corner (kHz)", "3.5 to 7", extracted, 4.83, 4.05, 5.82
   "", "", model, 4.78, 4.02, 5.76
   "", "", schematic, 4.89, 4.10, 5.91
   "Lower -3 dB corner (Hz)", "30 to 300", extracted, 86.6, 83.0, 86.6
   "", "", model, 86.4, 82.8, 86.5
   "", "", schematic, 90.5, 86.5, 91.0
   "Input noise, 100 Hz to 5 kHz (uVrms)", "at most 14", extracted, 7.23, 7.05, 7.61
   "", "", schematic, 7.27, 7.08, 7.67
   "Input noise density at 1 kHz (nV/rtHz)", "", extracted, 104.4, 102.4, 109.5
   "", "", model, 104.5, 102.5, 109.6
   "Phase margin, full feedback, 2.5 pF (deg)", "at least 55", extracted, 68.6, 73.7, 61.5
   "", "", schematic, 71.2, 76.0, 64.0
   "Gain drop at +-50 mV electrode offset (dB)", "at most 1", extracted, 0.024, 0.020, 0.028
   "", "", schematic, 0.025, 0.020, 0.029
   "Power at 3.3 V and 27 C (uW)", "at most 100", extracted, 64.9, 64.8, 64.9
   "", "", schematic, 64.9, 64.8, 64.9
   "Tone back within 1 dB after a 50 mV step (ms)", "at most 40", extracted, 1, 1, 1
   "Tone within 1 dB after power-up (ms)", "at most 1000", extracted, 1, 1, 1
   "out within 10 mV of rest after a 50 mV step (ms)", "", extracted, 22, 24, 20
   "", "", model, 22, 24, 20
   "", "", schematic, 20, 23, 19
   "out within 10 mV of rest after power-up (ms)", "", extracted, 26, 29, 24
   "", "", schematic, 25, 28, 22
   "PSRR from vdd at 1 kHz (dB)", "at least 50, stretch", extracted, 75.3, 76.0, 74.5
   "", "", schematic, 89.3, 90.1, 88.2
   "PSRR from vss at 1 kHz (dB)", "at least 50, stretch", extracted, 63.8, 64.7, 63.0
   "", "", schematic, 64.1, 65.1, 63.1
   "Model against transistors, upper corner (%)", "at most 10", model, 0.92, 0.74, 1.10

Power is taken at 3.3 V and 27 C at every corner. The phase margin carries 2 pF
of next stage and the 0.5 pF that the plan allows for the tile's wiring on out,
because the stability bench breaks the loop between the leaves; the tile puts
49 fF on out (see Coupling). The step and power-up rows are resolved to one tone
period (1 ms): out stays inside its swing through a 50 mV step, so the tone is
back in band one period after it while the servo is still moving nn. The
settling rows show the servo itself, the worse sign of a 50 mV step and the
worst of power-up with 0 and +-50 mV of electrode offset. After a step the servo
slews at about 2.7 V/s on nn for most of that time, then settles with the time
constant of the lower corner.

The schematic's lower corner is 4.5% higher than the tile's because the
schematic lacks the 2.3 pF of plate, ring and wiring that the drawn servo hangs
on nn. PSRR from vss is set by the DDA's circuit, the residue of two stages that
give 53 to 55 dB each, and the tile keeps it within 0.4 dB of the schematic.
PSRR from vdd is 14 dB below the schematic's because the servo's psense node, a
diode at about 1 nA that drives the source device, has 56 fF to vcm and 9 fF to
vss under the C_s plate, so at 1 kHz it no longer follows vdd exactly and the
source current moves with vdd. With those two capacitors taken out of the tile's
extraction, a scratch run at tt gave 82 dB.

The DDA carries 73% of the in-band noise power (6.17 of 7.23 uVrms at tt), and
the divider's resistors (2.74 uVrms) and the servo (2.41 uVrms, mostly below
300 Hz) carry the rest. On the tile each device's share is found by the nets it
touches (nerveband/blocks.py), since the flat extraction renames the devices.
The electrodes' own thermal noise falls below the divider's above 250 Hz.

Modes
-----

The channel has two modes besides normal recording, each set by a vdd-level pin
that an sg13_hv inverter reads. Each pin has a keeper, a 1 by 20 um NMOS to vss
gated by the pin's inverter, which holds a floating pin low and draws nothing
while the pin is driven high, and a 4 by 4 um NMOS gate to vss, so a floating
pin powers up low. A floating pin is normal recording.

.. csv-table::
   :header: "fast", "pd", "Mode"

   low, low, "normal recording"
   high, low, "fast settle: a leg of fourteen tail units joins the servo's tail"
   either, high, "powered down: vbp and vbpc at vdd, iref open, out held at vcm, the DDA's o1 at vss, C_s holding nn"

The chip's controller wakes a channel by releasing pd with fast high for the
first 2 ms. With fast high the servo's output range and slew rise fifteen
times and Gm_s about 6.6 times, because the servo's pair leaves weak inversion,
and the servo loop's crossover moves from 85 to 566 Hz at tt.

The figures below are extracted, from ``signoff sim signoff/channel.toml`` of the
mode benches on the tile at commit 3a84995 (runs build/t1 and build/t2
of 2026-12-24; later commits changed no device). The
release shift is the worst of ten mismatch samples at tt, from the servo's
redraw run.

.. csv-table::
   :header: "Parameter", "Limit", "Source", "tt", "slow", "fast"

   "out within 10 mV of rest after a 50 mV step, fast high 2 ms (ms)", "at most 4", extracted, 1.80, "", ""
   "Shift of out when fast falls, 10 samples (mV)", "at most 5", extracted, 3.28, "", ""
   "Servo loop margin with fast high (deg)", "at least 45", extracted, 81.7, "", ""
   "Current in power-down, vdd, vcm, iref and pins (nA)", "at most 10 at fast", extracted, 0.004, 0.003, 0.104
   "nn droop in 100 ms of power-down (mV)", "at most 1 at fast", extracted, 0.75, 0.57, 0.80
   "Tone within 1 dB after the wake (ms)", "at most 1", extracted, 1, 0, 1
   "out within 10 mV of rest after the wake (ms)", "at most 5", extracted, 0.29, 0.33, 0.27
   "Pins after power-up, both floating (V)", "at most 0.3", extracted, 7e-9, 7e-9, 8e-9
   "Tone within 1 dB after power-up, pins floating (ms)", "", extracted, 6, 7, 1
   "Off leg's leakage into the tail (pA), against a 140 nA tail", "", schematic, 0.20, 0.005, 15

``make crossings`` and ``make mismatch`` were not run with the modes drawn, and
doc/crossings.rst still records the run at commit 8c322b3 without them.

Mismatch
--------

Ten fixed-seed mismatch samples at tt on the tile's extraction, from the same
run.

.. csv-table::
   :header: "Parameter", "Limit", "Least", "Mean", "Greatest", "Sigma"

   "Midband gain at 1 kHz (dB)", "25 to 27", 26.14, 26.18, 26.26, 0.038
   "Gain drop at +-50 mV offset (dB)", "at most 1", 0.019, 0.030, 0.050, 0.009
   "CMRR at 1 kHz (dB)", "at least 70, stretch", 87.31, 87.47, 87.63, 0.092

The CMRR is set by capacitance onto nn, the servo's 47 pF integrating node, and
not by the pairs' matching: inp and inn couple 0.20 and 0.18 fF into nn on the
tile. The offsets are untrimmed.

Coupling
--------

nn is fed by picoamperes, so capacitance from another net moves it by the ratio
of that capacitance to 47 pF and refers the net's voltage to the input at full
weight. ``make coupling`` sums, on the tile's extraction at commit 8c322b3, the
wiring capacitance between each pair of nets and the zero-bias junctions of the
devices between them (nerveband/coupling.py).

.. csv-table::
   :header: "Nets", "Wiring (fF)", "Junctions (fF)", "Total (fF)", "Budget (fF)"

   nn to vdd, 2.70, 0.43, 3.12, at most 15
   nn to vss, 8.11, 0.39, 8.50, at most 15
   nn to inp, 0.20, 0, 0.20, at most 1
   nn to inn, 0.18, 0, 0.18, at most 1
   nn to tap, 0.57, 0, 0.57, at most 1
   nn to out, 0.25, 0, 0.25, at most 1
   nn to the DDA's o1, 8.14, 0, 8.14, "at most 1, not met"
   out to vss, 43.8, 5.3, 49.1, at most 500
   tap to all but out, 157.8, 0, 157.8, at most 1000

Of nn's 8.5 fF to vss, 6.75 fF is the DDA's, mostly the fringe of nn's gate
fingers, and 1.4 fF the servo's. nn's 8.1 fF to o1 lies between the feedback
pair's nn-gated fingers and their own drains on o1, and the DDA alone shows the
same figure. o1 moves by out over the second stage's gain of about 200, so it
acts as about 0.04 fF from out, and the model bench's measured feed from out
into the nn pin (33 fF, below) already holds it. That budget stays listed in
signoff/pending. The rppd bodies' own capacitance sits in their model and is
not in the table.

Crossings
---------

Beyond the three corners, every row was run at nine crossings of process, supply,
temperature and passives (doc/crossings.rst). The run of 2026-12-24 at commit
8c322b3 (``make crossings``) on the tile's extraction met every row at every one,
and the model's upper corner lay within 1.2% of the channel's at all twelve
corners.

.. csv-table::
   :header: "Corner", "Gain (dB)", "f_high (kHz)", "f_low (Hz)", "Noise (uVrms)", "PM (deg)", "Drop (dB)", "PSRR vss (dB)", "Power (uW)"

   ss_2v7_0c_bcs, 26.26, 5.96, 101.2, 6.82, 62.2, 0.026, 63.6, 64.8
   ss_2v7_70c_bcs, 26.25, 5.81, 80.3, 7.82, 60.9, 0.025, 64.1, 64.8
   ss_3v6_70c_bcs, 26.25, 5.82, 82.2, 7.83, 61.2, 0.025, 63.3, 64.8
   ff_2v7_70c_bcs, 26.26, 5.81, 84.4, 7.60, 61.2, 0.028, 63.7, 64.9
   ff_2v7_70c_wcs, 26.09, 3.96, 69.3, 7.88, 73.6, 0.022, 64.6, 64.9
   ff_3v6_70c_wcs, 26.09, 3.96, 71.1, 7.89, 73.8, 0.022, 64.0, 64.9
   ss_3v6_0c_wcs, 26.11, 4.05, 84.9, 7.05, 73.9, 0.020, 64.2, 64.8
   tt_2v7_70c, 26.18, 4.75, 74.4, 7.84, 67.7, 0.023, 64.5, 64.9
   tt_3v6_0c, 26.20, 4.87, 96.1, 6.84, 68.8, 0.024, 63.7, 64.9

The upper corner follows the passives (4.0 kHz with wcs, 5.8 to 6.0 kHz with
bcs) and the lower corner follows Gm_s, so the low edge is 69 Hz when fast and
hot with wcs passives. The least phase margin is 60.9 deg and the least tail
margin 79 mV, both at ss_2v7_70c_bcs.

Curves
------

Made by ``make curves`` at commit 07b2c46 (2026-12-24), which runs the ac bench at
tt, slow and fast and the noise, step and startup benches at tt on the tile's
extraction, and then nerveband/curves.py.

.. figure:: ac_corners.png

   Gain from the electrodes to out at tt, slow and fast, with the windows of the
   two corners.

.. figure:: noise_density.png

   Input-referred noise density at tt with the shares of the DDA, the servo, the
   divider and the electrodes.

.. figure:: step_startup.png

   out and nn through a +50 mV electrode step at 5 ms, and through power-up with
   +50 mV of electrode offset, at tt.

.. figure:: tile_layout.png

   The tile, 413.9 by 216.7 um, as layout/channel.py draws it: the divider
   across the top, the servo under its six C_s units at the right, and the DDA,
   turned over so that its spines face the servo, at the left with the bias
   over it.

.. figure:: dda_layout.png

   The drawn DDA, 15,097 um2, as layout/dda.py draws it. Each input pair is
   split over two n-wells on the diagonal of a two-by-two array, the four
   degeneration legs lie together beside the tails, the tails and the
   second-stage load share one n-well, and Cc is one 28 x 28 um cap_cmim.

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
and the servo on their own extractions through signoff's corner header and
cells, fits these parameters, and runs the channel's own ac and noise benches on
the tile beside them. The parameters of the run above:

.. csv-table::
   :header: "Parameter", "tt", "slow", "fast"

   "1/beta at dc", 19.964, 19.952, 19.973
   "f_p, R2 C2 pole (kHz)", 5.04, 4.18, 6.18
   "A0, dc loop gain at full feedback (dB)", 98.8, 99.4, 95.4
   "f_p1, dominant pole (Hz)", 36.6, 31.2, 58.2
   "Unity crossing at full feedback (MHz)", 3.21, 3.43, 2.95
   "Follower phase margin (deg)", 72.9, 78.0, 65.7
   "f_p2, from the phase margin (MHz)", 10.5, 16.2, 6.5
   "k, pair ratio", 1.000, 1.000, 1.000
   "Output swing above vss (V)", 0.10, 0.08, 0.11
   "Output swing up to (V)", 3.20, 2.60, 3.47
   "C_nn,out, out into the nn pin (fF)", 32.9, 32.0, 33.9
   "C_nn, nn pin (pF)", 0.73, 0.71, 0.75
   "Gm_s (nS)", 1.29, 1.36, 1.16
   "f_gm, pole of Gm_s (kHz)", 5.5, 6.1, 4.7
   "Servo source and sink limit (pA)", 128 / 129, 126 / 127, 129 / 129
   "Servo linear range, Gm_s halved (mV)", 92, 86, 102
   "C_s (pF)", 47.3, 51.8, 42.8
   "Slew of nn (V/s)", 2.71, 2.44, 3.02
   "DDA gain error at 1 kHz, 1/(1 + T) (%)", 0.61, 0.67, 0.58

The model's gain at 1 kHz is within 0.016 dB of the tile's and its upper corner
within 1.1%. The drawn servo's pole of Gm_s sits at 5.5 kHz at tt, below the
schematic's 7.9 kHz, from the wiring on its psense and nsink nodes. Two of its terms are small in size and large in effect.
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
   :header: "Cell", "Size (um)", "Area (um2)", "MIM (um2)"

   DDA, 174.5 x 86.5, "15,097", 784
   Servo, 223.9 x 148.4, "33,227", "29,991"
   Feedback divider, 397.0 x 56.0, "22,232", "11,194"
   Bias, 169.6 x 20.0, "3,398", 0
   Tile, 413.9 x 216.7, "89,681", "41,969"

Areas are ``CELL.area_um2`` from the signoff runs of each configuration at
commit 8c322b3 (2026-12-24), and the MIM is the plate area of the cells'
cap_cmim devices in their extracted netlists. The tile is 20% over the plan's
75,000 um2, because its four cells alone cover 73,954 um2 and the divider's row
sets its width; signoff/pending keeps that open. Four channels hold 167,876 um2
of MIM against a whole chip's 174,800 um2 under the kit's recommended MIM.gR.
