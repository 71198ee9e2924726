Design review
=============

The plan was reviewed before design work by working concrete cases through it step
by step (headroom, range, stability and start-up at the worst corner, with real
loads and parasitics) and by recomputing its budgets. No simulation was run for
this review. Each finding below is a case that failed on the plan
as first written. The fix is the one built in the first transistor channel, and
the last column names the bench or test whose run covers it. Figures quoted here
are schematic, from ``signoff sim signoff/channel.toml BENCH --corner C`` runs of
2026-12-23.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 34 25

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R1
     - The mirror load adds both pairs' sides at o1, so Gm is twice the plan's
       figure. With Cc = 1.2 pF the GBW is near 3.8 MHz and the fast-corner
       margin falls to 40 to 46 deg.
     - high
     - Gm is taken as the short-circuit current at o1 (24 uS as built, with
       20 kOhm across each pair). Cc is 1.2 pF with Rz = 51 kOhm, whose zero
       sits near the crossover, and the second stage runs at 10 uA. The
       follower margin is 66.7 deg at fast and the o1x pole is at 2.7 to 3.1 MHz.
     - ``first_stage`` (gm_o1_us, mirror_pole_mhz), ``dda_open_loop``
       (gbw_mhz, p2_mhz) and ``stability`` at fast. The ff, 2.7 V, 70 C
       crossing gave 66.4 deg, outside CI.
   * - R2
     - The branches that feed nn carry shot noise 2qI whatever the division
       ratio, and nn is weighted like the electrodes. With 10 pF and 84 pA the
       servo alone gives 8 to 12 uVrms.
     - high
     - C_s is 46.5 pF and each output device idles near 70 pA. The servo's
       share is 2.45 uVrms at tt and 2.73 uVrms at fast.
     - ``noise`` prints servo_noise_uvrms at every corner.
   * - R3
     - nn is a non-inverting input of the DDA, so a servo that integrates
       out - vcm into nn closes a positive loop and out runs to a rail.
     - high
     - The servo integrates vcm - out. Current leaves C_s when out is above vcm.
     - ``servo_sign`` (nn_slope_v_per_s negative at every corner), the offset
       bench's rest check and ``startup``.
   * - R4
     - 1 uA pushed into iref cannot be taken by a PMOS diode. iref rises above
       vdd and every current source turns off.
     - medium
     - 1 uA leaves iref into the bench's sink, which has 100 MOhm across it.
     - ``bias`` prints each copy's current at the three corners.
   * - R5
     - An ideal break at the np gate drops that gate's load from out. With the
       servo closed a search for the first 0 dB crossing can also stop at the
       wrong one.
     - medium
     - Tian's injection at out, so np stays a load, and the least margin over
       every downward crossing.
     - ``stability`` and the tests of ``phase_margin`` with two crossings in
       both orders.
   * - R6
     - The NMOS load's flicker current refers to the input through Gm and can
       reach 7 to 14 uVrms.
     - high
     - Each load side is two w=8u l=10u devices in series. The load's 1/f is
       3.9 uVrms at fast and the load's whole share is 4.5 uVrms there.
     - ``first_stage`` (1/f of the load and pairs at 100 Hz and 1 kHz) and
       ``noise`` (load_noise_uvrms).
   * - R7
     - At 2.7 V, ss, 0 C with one electrode 50 mV above vcm a cascoded tail is
       left with too little Vds.
     - medium
     - The pairs run in weak inversion at 2 uA a side. The bias block's cascode
       resistor was raised to 260 kOhm so that every main tail device keeps
       Vds - Vdsat of at least 55 mV (79 mV at slow).
     - ``headroom`` at the three corners.
   * - R8
     - A well for each side breaks the common centroid, and a shared well shorts
       a pair's sources around its degeneration.
     - medium
     - One n-well for each pair, on the pair's tail node, with split R/2 legs.
     - Schematic bodies in ``dda_first_stage.spice``. DRC, LVS and the
       extracted gain_mismatch row wait for the layout.
   * - R9
     - 2.2 MOhm of rppd is about 8,300 squares, and one R2 puts about 1.7 pF on
       out.
     - medium
     - rppd at 1 um, R2 as 20 units of 100 kOhm, with the model's own body
       capacitance in every run.
     - ``ac`` and ``stability`` at fast. The area sum waits for the datasheet.
   * - R10
     - With C_s open in .op, a failed Newton solve hands a 10 us transient state
       to .ac and .noise, and nn is not settled.
     - medium
     - Every post script fails on ngspice's 'Transient op started' line, the
       channel benches set .nodeset on out and nn, and the servo is
       characterised by a .dc sweep with nn held. The fallback was met in the
       first servo and removed at its cause (C_s's top plates now on vcm).
     - ``test_spicelog.py`` and ``test_post.py`` feed a fallback log to a post
       script and expect it to fail. Every channel bench at the three corners
       and in its mismatch samples now converges by Newton.
   * - R11
     - out follows vcm one to one, so with vcm at vdd/2 the supply reaches out
       at -6 dB whatever the amplifier does.
     - medium
     - out is defined against vcm and the next stage samples out - vcm. The psrr
       bench holds vcm quiet.
     - ``psrr`` (psrr_vdd_db and psrr_vss_db).

Servo change
------------

The second servo changed the plan's servo (C_s of 46.5 pF with its bottom plates
on nn, an undegenerated pair, a 1:1120 division), so it was reviewed in the same
way, by working concrete cases through the changed servo. No finding makes a row fail at any corner.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 34 25

   * - Id
     - Failing case
     - Severity
     - Fix as built, or the reason for none
     - Covered by
   * - S1
     - Each channel holds 41,400 um2 of MIM, so the later four-channel array
       would use about 95% of the kit's recommended MIM area for a whole chip
       (MIM.gR), with little left for its slope ADCs.
     - medium
     - None yet. The channel's area is reported and not limited, and the larger
       C_s buys its noise and convergence margins. The array's plan must either
       take this MIM budget or return to 30 pF with 1:21 output mirrors, which
       keeps f_L near 92 Hz at about 2.9 uVrms of servo noise.
     - The area report of the datasheet, which is pending.
   * - S2
     - PSRR from vss and the substrate isolation of nn rest on a metal4 plate
       under C_s that exists only as estimated loads. Without it the vss
       rejection falls to 38 to 45 dB.
     - low
     - The plate is a requirement of the servo's layout, stated in the netlist
       and the README. The estimates were corrected to 2.1 pF from nn to the
       plate, 0.3 pF from the plate to the substrate and 50 fF of fringe on nn,
       which gives 56.2 dB at tt.
     - ``psrr`` at every corner. The drawn plate waits for the servo's layout.
   * - S3
     - ``servo_dc`` works out f_low_est_hz with the nominal C_s at every corner,
       about 10% off at slow and fast in opposite directions.
     - low
     - The figure gates nothing. The model will take Gm_s and the corner's C_s,
       not this estimate, and is compared with ``ac`` f_low_hz.
     - The model bench, which is pending.
   * - S4
     - Gm_s now falls by about 15% from slow to fast instead of being held by a
       resistor.
     - low
     - None needed. f_L stays within 83 to 99 Hz over the corners and mismatch
       samples, inside 30 to 300 Hz.
     - ``ac`` at every corner and its mismatch samples.

First transistor channel
------------------------

The first transistor channel was reviewed once it met every row at tt, slow and
fast. Every netlist, deck and post script was read, the step and startup
waveforms were read at the three corners, the channel ran at seven crossings and
over 100 mismatch seeds at tt, and every device's operating point was taken at
four corners. Nothing missed a row. The findings below were mended in the
schematic before the DDA was drawn. Figures are from the ``make crossings`` run
of 2026-12-24 on the extracted DDA (doc/crossings.rst) unless another run is
named.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 34 25

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - C1
     - The gain was 26.58 dB at tt and reached 26.70 dB in a mismatch sample
       at ff, 2.7 V, 70 C, 0.30 dB from the upper limit, while the row is
       centred on 26.0 dB.
     - medium
     - R2 is 19 units (1/beta = 20) and C2 four 4.2 pF units, so f_p stays near
       4.95 kHz. The gain is 26.15 / 26.07 / 26.22 dB at tt, slow and fast.
     - ``ac`` at every corner and crossing, and the gain_mismatch row.
   * - C2
     - The main tail devices kept 43.9 mV over Vdsat at ss, 2.7 V, 0 C and 48 mV
       at ss, 3.6 V, 70 C with bcs passives, against 50 mV, because the cascode
       bias resistor falls with the bcs sheet while Vdsat rises when hot.
     - medium
     - The cascode bias resistor is about 310 kOhm. The least margin over the
       three corners and nine crossings is 78 mV (servo tail at ss, 2.7 V,
       70 C, bcs).
     - ``headroom`` at every corner and in ``make crossings``.
   * - C3
     - recovery_ms and ready_ms are 1 ms everywhere because out stays inside its
       swing, so neither shows the servo at work, and the startup bench powered
       up with no electrode offset.
     - medium
     - ``step`` and ``startup`` print settle_ms, the time until the level under
       the tone stays within 10 mV of its final value. The startup bench powers
       up with no offset and with 50 mV of each sign. Settling takes 21 / 24 /
       20 ms after a step and 26 / 29 / 23 ms after power-up at tt, slow and
       fast.
     - ``step`` and ``startup`` at every corner, and the tests of
       ``settling_time``.
   * - C4
     - Every operating point needed dynamic gmin stepping, and some logs warned
       of a singular matrix at xdda.x2.cz.
     - medium
     - The kit's models have no voltage limiting, so Newton started at 0 V ran
       away. Nodesets that follow vdd on the high-impedance nodes took the
       count from 127 notes over the benches at three corners to none
       (``signoff sim`` of every bench on the schematic). The crossings run
       on the extracted DDA has four, in ``headroom`` at ss_3v6_0c_wcs.
     - The run logs of every bench. The post scripts still fail on ngspice's
       transient fallback.
   * - C5
     - ``headroom`` took Vdsat from typed constants, because devices inside a
       cell are renumbered.
     - low
     - Bench-level copies of every tail device and cascode are set to the real
       devices' voltages and their vdss is read.
     - ``headroom`` (per-device margins and tail_margin_mv).
   * - C6
     - The netlists and this review named C2's bottom plate metal2, the bias
       unit w=4u and the plan's review a hand calculation.
     - low
     - Corrected to Metal5, w=8u and the concrete cases that were worked.
     - Read in the diff.
   * - C7
     - ``make setup`` installed with the first python3 on the path, which an
       externally managed Python refuses.
     - low
     - numpy, scipy, pytest and klayout go into a venv under build/, and every
       Python step runs from it. CI installs python3-venv where it is missing.
     - ``.ci/run`` on a clean clone.

Layout and model plan
---------------------

The plan for the drawn DDA and the model was reviewed in the same way before the
layout was drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 34 25

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - L1
     - After extraction the DDA is one flat subcircuit with renamed devices. The
       noise post script found the load's share by device name and
       ``first_stage`` instanced dda_first_stage, so both would fail, and
       nodesets below the channel instance were no longer mapped.
     - high
     - ``noise`` prints the DDA's whole share (dda_noise_uvrms) by its instance
       path. ``first_stage`` includes the stage's own schematic and says so in
       its title. ``headroom`` reads copies at the bench's top level, and the
       channel decks give nodes inside the drawn DDA by their extracted names.
     - ``noise``, ``first_stage`` and ``headroom`` on the extracted DDA in CI.
   * - L2
     - The kit's LU.b passes an N+ shape when any part of it is near a tie. A
       45 um strip of load devices with a tie at one end passes it and breaks
       the rule as specified.
     - medium
     - layout/lu_b.py measures every point of N+ active outside an n-well
       against the ties and prints the farthest distance. The drawn DDA has
       ptap rows on both sides of the NMOS rows (farthest point 9.15 um).
     - ``make lu-b`` in CI and tests/test_lu_b.py (the strip with one end tie
       fails, with ties along it passes, a missing or unreadable GDS fails).
   * - L3
     - The tail headroom is least at slow and hot crossings, which CI does not
       run.
     - medium
     - ``make crossings`` runs every row and block bench at nine crossings.
     - doc/crossings.rst, on the schematic after the repairs and on the
       extracted DDA.
   * - L4
     - model_f_high cannot catch a slip in C2 or R2, because the model and the
       transistors read both from one netlist, and one C2 unit at half size
       moves f_high by only 14%, inside 3.5 to 7 kHz at every corner.
     - low
     - A C2 unit typed 5.9 um wide in place of 52.9 um keeps a ninth of its
       area and moves f_high to 7.5 kHz at fast, which spec:f_high catches.
       The model's f_high moves with it, since both read the same netlist.
     - tests/faults/c2_dropped_digit.patch, a [[fault]] of
       signoff/channel.toml, caught in every signoff run since commit
       99e8483.
