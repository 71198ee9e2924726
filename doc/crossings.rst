Crossings
=========

CI runs the channel at tt (3.3 V, 27 C), slow (ss, 2.7 V, 0 C, wcs passives) and
fast (ff, 3.6 V, 70 C, bcs passives). The crossings below are the combinations
that those three leave out: slow transistors with low passives and when hot,
fast transistors at low supply and with high passives, and typical transistors
at opposite ends of supply and temperature. crossings/crossings.toml adds them
to signoff/channel.toml, and make crossings runs signoff run on it
(every row, the mismatch samples at tt and the planted faults) and then
signoff sim of the block benches, step and startup at all twelve corners.
crossings/table.py prints the tables below from the run's
build/crossings/signoff/spec/values.csv and build/crossings/blocks.log.

.. csv-table::
   :header: "Name", "Process", "Supply (V)", "Temperature (C)", "Passives"

   ss_2v7_0c_bcs, ss, 2.7, 0, bcs
   ss_2v7_70c_bcs, ss, 2.7, 70, bcs
   ss_3v6_70c_bcs, ss, 3.6, 70, bcs
   ff_2v7_70c_bcs, ff, 2.7, 70, bcs
   ff_2v7_70c_wcs, ff, 2.7, 70, wcs
   ff_3v6_70c_wcs, ff, 3.6, 70, wcs
   ss_3v6_0c_wcs, ss, 3.6, 0, wcs
   tt_2v7_70c, tt, 2.7, 70, typical
   tt_3v6_0c, tt, 3.6, 0, typical

Power is taken at 3.3 V and 27 C at every corner, as its row states. Tail margin
is the least Vds - Vdsat over every PMOS current source and its cascode, with
one electrode 50 mV above vcm. Recovery and power-up are resolved to one tone
period. Settling is the time until the level under the tone stays within 10 mV
of its final value, the worse sign of a 50 mV step and of power-up with 0 and
+-50 mV of electrode offset.

Tile
----

Run of 2026-12-24 at commit 8c322b3, ``make crossings`` (31 minutes on 8 cores).
Every channel row runs on the tile's flat extraction, and the block benches on
the leaves' own extractions. Every row was met at every corner, the model's
upper corner among them, and both planted circuit faults were caught. The last
line of the signoff run was SIGNOFF PASS, and no run logged gmin stepping. Over
the twelve corners the stretch rows gave CMRR 87.3 dB (worst of ten mismatch
samples at tt), PSRR from vdd at least 74.4 dB and PSRR from vss at least
63.0 dB. The least phase margin is 60.9 deg and the least tail margin 79 mV,
both at ss_2v7_70c_bcs. The phase margin carries 2.5 pF on out, the next stage
and the budget of the tile's wiring, where the run at 63c98b2 below carried
2 pF.

.. csv-table::
   :header: "Corner", "Gain (dB)", "f_high (kHz)", "f_low (Hz)", "Noise (uVrms)", "PM (deg)", "Drop (dB)", "Recovery (ms)", "Power-up (ms)", "PSRR vss (dB)", "Power (uW)", "Model f_high (%)"

   tt, 26.19, 4.83, 86.6, 7.22, 68.6, 0.024, 1, 1, 63.8, 64.9, 0.92
   slow, 26.11, 4.05, 83.0, 7.05, 73.7, 0.020, 1, 1, 64.7, 64.8, 0.74
   fast, 26.26, 5.82, 86.6, 7.61, 61.5, 0.028, 1, 1, 63.0, 64.9, 1.10
   ss_2v7_0c_bcs, 26.26, 5.96, 101.2, 6.82, 62.2, 0.026, 1, 1, 63.6, 64.8, 1.11
   ss_2v7_70c_bcs, 26.25, 5.81, 80.3, 7.82, 60.9, 0.025, 1, 1, 64.1, 64.8, 1.04
   ss_3v6_70c_bcs, 26.25, 5.82, 82.2, 7.83, 61.2, 0.025, 1, 1, 63.3, 64.8, 1.04
   ff_2v7_70c_bcs, 26.26, 5.81, 84.4, 7.60, 61.2, 0.028, 1, 1, 63.7, 64.9, 1.09
   ff_2v7_70c_wcs, 26.09, 3.96, 69.3, 7.88, 73.6, 0.022, 1, 1, 64.6, 64.9, 0.79
   ff_3v6_70c_wcs, 26.09, 3.96, 71.1, 7.89, 73.8, 0.022, 1, 1, 64.0, 64.9, 0.79
   ss_3v6_0c_wcs, 26.11, 4.05, 84.9, 7.05, 73.9, 0.020, 1, 1, 64.2, 64.8, 0.74
   tt_2v7_70c, 26.18, 4.75, 74.4, 7.84, 67.7, 0.023, 1, 1, 64.5, 64.9, 0.93
   tt_3v6_0c, 26.20, 4.87, 96.1, 6.84, 68.8, 0.024, 1, 1, 63.7, 64.9, 0.94

.. csv-table::
   :header: "Corner", "Tail margin (mV)", "Swing low (V)", "Swing below vdd (V)", "GBW (MHz)", "Follower PM (deg)", "o1x pole (MHz)", "Gm_s (nS)", "Unit current (uA)", "Step settling (ms)", "Power-up settling (ms)"

   tt, 119, 0.10, 0.10, 3.21, 72.9, 3.02, 1.29, 1.022, 22, 26
   slow, 142, 0.08, 0.10, 3.43, 78.0, 3.16, 1.36, 1.015, 24, 29
   fast, 88, 0.11, 0.13, 2.95, 65.7, 2.79, 1.16, 1.027, 20, 24
   ss_2v7_0c_bcs, 99, 0.08, 0.10, 3.46, 66.6, 3.17, 1.36, 1.016, 20, 25
   ss_2v7_70c_bcs, 79, 0.10, 0.12, 2.82, 65.0, 2.78, 1.08, 1.016, 21, 27
   ss_3v6_70c_bcs, 81, 0.11, 0.13, 2.85, 65.3, 2.80, 1.10, 1.026, 21, 25
   ff_2v7_70c_bcs, 87, 0.10, 0.14, 2.92, 65.4, 2.77, 1.13, 1.018, 20, 25
   ff_2v7_70c_wcs, 130, 0.12, 0.12, 2.80, 77.6, 2.77, 1.13, 1.017, 25, 29
   ff_3v6_70c_wcs, 132, 0.11, 0.13, 2.84, 77.9, 2.79, 1.16, 1.026, 24, 28
   ss_3v6_0c_wcs, 145, 0.09, 0.11, 3.48, 78.3, 3.19, 1.39, 1.024, 23, 28
   tt_2v7_70c, 104, 0.10, 0.12, 2.78, 71.8, 2.77, 1.10, 1.017, 23, 28
   tt_3v6_0c, 128, 0.09, 0.11, 3.53, 73.2, 3.18, 1.43, 1.025, 21, 25

Extracted DDA
-------------

Run of 2026-12-24 at commit 63c98b2, ``make crossings``, with the model column
added to crossings/table.py while the run went on. The DDA is the drawn cell's
extracted netlist, and the bias, servo and divider are schematic with their
estimated wire loads. Every row was met at every corner, the model's upper
corner among them, and both planted circuit faults were caught. The last line
was SIGNOFF PASS. Over the twelve corners the stretch rows gave CMRR 85.5 dB
(worst of ten mismatch samples at tt), PSRR from vdd at least 59.2 dB and PSRR
from vss at least 54.2 dB. The channel's figures are the same, to the printed
digits, as those of the run at commit 89211b7, whose circuits were the same.

.. csv-table::
   :header: "Corner", "Gain (dB)", "f_high (kHz)", "f_low (Hz)", "Noise (uVrms)", "PM (deg)", "Drop (dB)", "Recovery (ms)", "Power-up (ms)", "PSRR vss (dB)", "Power (uW)", "Model f_high (%)"

   tt, 26.15, 4.89, 86.4, 7.23, 71.8, 0.024, 1, 1, 54.7, 64.9, 0.94
   slow, 26.07, 4.09, 82.5, 7.04, 76.9, 0.020, 1, 1, 55.2, 64.8, 0.74
   fast, 26.22, 5.91, 86.8, 7.62, 64.6, 0.028, 1, 1, 54.2, 64.9, 1.17
   ss_2v7_0c_bcs, 26.22, 6.04, 101.4, 6.83, 65.4, 0.026, 1, 1, 54.4, 64.8, 1.12
   ss_2v7_70c_bcs, 26.21, 5.90, 80.5, 7.83, 64.0, 0.025, 1, 1, 54.6, 64.8, 1.12
   ss_3v6_70c_bcs, 26.21, 5.90, 82.4, 7.83, 64.3, 0.025, 1, 1, 54.3, 64.8, 1.12
   ff_2v7_70c_bcs, 26.22, 5.90, 84.6, 7.61, 64.3, 0.028, 1, 1, 54.5, 64.9, 1.17
   ff_2v7_70c_wcs, 26.06, 4.00, 68.9, 7.88, 76.6, 0.021, 1, 1, 55.3, 64.9, 0.81
   ff_3v6_70c_wcs, 26.06, 4.01, 70.6, 7.89, 76.8, 0.021, 1, 1, 55.0, 64.9, 0.80
   ss_3v6_0c_wcs, 26.08, 4.09, 84.3, 7.05, 77.1, 0.020, 1, 1, 55.0, 64.8, 0.74
   tt_2v7_70c, 26.14, 4.81, 74.2, 7.84, 70.8, 0.023, 1, 1, 55.0, 64.9, 0.94
   tt_3v6_0c, 26.16, 4.93, 95.8, 6.84, 72.0, 0.024, 1, 1, 54.6, 64.9, 0.96

.. csv-table::
   :header: "Corner", "Tail margin (mV)", "Swing low (V)", "Swing below vdd (V)", "GBW (MHz)", "Follower PM (deg)", "o1x pole (MHz)", "Gm_s (nS)", "Unit current (uA)", "Step settling (ms)", "Power-up settling (ms)"

   tt, 119, 0.10, 0.10, 3.19, 72.4, 3.02, 1.29, 1.022, 21, 26
   slow, 142, 0.08, 0.10, 3.40, 77.5, 3.16, 1.36, 1.015, 24, 29
   fast, 88, 0.11, 0.13, 2.92, 65.1, 2.79, 1.16, 1.027, 20, 23
   ss_2v7_0c_bcs, 99, 0.08, 0.10, 3.43, 66.0, 3.17, 1.36, 1.016, 19, 25
   ss_2v7_70c_bcs, 78, 0.10, 0.12, 2.80, 64.4, 2.78, 1.08, 1.016, 21, 26
   ss_3v6_70c_bcs, 80, 0.11, 0.13, 2.83, 64.8, 2.80, 1.10, 1.026, 20, 25
   ff_2v7_70c_bcs, 86, 0.10, 0.14, 2.90, 64.8, 2.77, 1.13, 1.018, 20, 24
   ff_2v7_70c_wcs, 130, 0.12, 0.12, 2.78, 77.1, 2.77, 1.13, 1.017, 25, 29
   ff_3v6_70c_wcs, 132, 0.11, 0.13, 2.81, 77.4, 2.79, 1.16, 1.026, 24, 27
   ss_3v6_0c_wcs, 144, 0.09, 0.11, 3.45, 77.7, 3.19, 1.39, 1.024, 23, 28
   tt_2v7_70c, 104, 0.10, 0.12, 2.76, 71.3, 2.77, 1.11, 1.017, 23, 27
   tt_3v6_0c, 127, 0.09, 0.11, 3.50, 72.7, 3.18, 1.43, 1.025, 21, 25

The headroom bench sweeps the input 100 mV either side of vcm (doc/failures.rst,
output swing read at the end of its sweep). The run at commit 89211b7 swept
80 mV and reported the ends of that sweep as the swing at 3.6 V (0.21 V above
vss and 0.23 V below vdd).

The first run on the drawn DDA, at commit 98706ee the same day, failed. The
startup bench stopped at tt with a timestep too small on iref at 7.4 us, so the
startup row and the tt power-up figures gave no value. Every other row was met
at every corner with the figures above, to the printed digits. The bench now
sinks iref through an NMOS mirror (doc/failures.rst, startup stopped at low
supply), and the run above is the one after that mend.

Schematic after the repairs
---------------------------

Run of 2026-12-24 at commit 5de06ce, ``signoff sim crossings/crossings.toml
bias first_stage dda_open_loop headroom servo_dc servo_sign ac noise stability
offset power cmrr psrr step startup --corner`` with the twelve corners and
``--samples 0``. This is the schematic channel with the estimated wire loads of
the DDA, after the bias and nodeset repairs and before R2 was cut to 19 units,
so its gain is 0.43 dB above the run above. Its step and startup benches did
not yet print settling figures. Every row was met at every corner, and the run
logs hold no gmin stepping and no transient fallback.

.. csv-table::
   :header: "Corner", "Gain (dB)", "f_high (kHz)", "f_low (Hz)", "Noise (uVrms)", "PM (deg)", "Drop (dB)", "Recovery (ms)", "Power-up (ms)", "PSRR vss (dB)", "Power (uW)"

   tt, 26.58, 4.88, 90.8, 7.23, 73.6, 0.024, 1, 1, 56.2, 64.9
   slow, 26.50, 4.09, 86.7, 7.05, 78.2, 0.019, 1, 1, 56.7, 64.8
   fast, 26.65, 5.90, 91.2, 7.63, 66.6, 0.028, 1, 1, 55.7, 64.9
   ss_2v7_0c_bcs, 26.64, 6.03, 106.6, 6.83, 67.5, 0.026, 1, 1, 56.1, 64.8
   ss_2v7_70c_bcs, 26.64, 5.89, 84.6, 7.83, 66.3, 0.025, 1, 1, 56.3, 64.8
   ss_3v6_70c_bcs, 26.64, 5.89, 86.6, 7.84, 66.6, 0.025, 1, 1, 56.0, 64.8
   ff_2v7_70c_bcs, 26.65, 5.89, 88.9, 7.61, 66.3, 0.028, 1, 1, 56.0, 64.9
   ff_2v7_70c_wcs, 26.49, 4.00, 72.4, 7.88, 78.2, 0.021, 1, 1, 56.6, 64.9
   ff_3v6_70c_wcs, 26.49, 4.00, 74.2, 7.89, 78.5, 0.021, 1, 1, 56.3, 64.9
   ss_3v6_0c_wcs, 26.51, 4.09, 88.6, 7.06, 78.4, 0.019, 1, 1, 56.5, 64.8
   tt_2v7_70c, 26.57, 4.80, 78.0, 7.85, 72.8, 0.023, 1, 1, 56.5, 64.9
   tt_3v6_0c, 26.59, 4.93, 100.7, 6.84, 73.6, 0.023, 1, 1, 56.1, 64.9

.. csv-table::
   :header: "Corner", "Tail margin (mV)", "Swing low (V)", "Swing below vdd (V)", "GBW (MHz)", "Follower PM (deg)", "o1x pole (MHz)", "Gm_s (nS)", "Unit current (uA)", "Step settling (ms)", "Power-up settling (ms)"

   tt, 119, 0.09, 0.11, 3.43, 74.1, 2.96, 1.29, 1.022, not printed, not printed
   slow, 142, 0.08, 0.10, 3.71, 78.7, 3.09, 1.36, 1.015, not printed, not printed
   fast, 88, 0.13, 0.15, 3.11, 67.1, 2.74, 1.16, 1.027, not printed, not printed
   ss_2v7_0c_bcs, 99, 0.08, 0.10, 3.69, 68.0, 3.11, 1.36, 1.016, not printed, not printed
   ss_2v7_70c_bcs, 78, 0.10, 0.12, 2.99, 66.7, 2.72, 1.08, 1.016, not printed, not printed
   ss_3v6_70c_bcs, 80, 0.13, 0.15, 3.02, 67.1, 2.74, 1.10, 1.026, not printed, not printed
   ff_2v7_70c_bcs, 86, 0.12, 0.15, 3.08, 66.8, 2.72, 1.13, 1.018, not printed, not printed
   ff_2v7_70c_wcs, 130, 0.12, 0.13, 2.98, 78.7, 2.71, 1.13, 1.017, not printed, not printed
   ff_3v6_70c_wcs, 132, 0.13, 0.16, 3.02, 79.0, 2.73, 1.16, 1.026, not printed, not printed
   ss_3v6_0c_wcs, 144, 0.13, 0.15, 3.76, 78.9, 3.11, 1.39, 1.024, not printed, not printed
   tt_2v7_70c, 104, 0.10, 0.12, 2.95, 73.3, 2.72, 1.11, 1.017, not printed, not printed
   tt_3v6_0c, 127, 0.13, 0.15, 3.79, 74.2, 3.12, 1.43, 1.025, not printed, not printed
