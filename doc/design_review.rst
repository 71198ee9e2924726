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
       area and moved f_high to 7.5 kHz at fast, which spec:f_high caught. Once
       the servo's 30 um output pairs lowered the upper corner by 4.5%, it gave
       6.98 kHz, so the slip is now copied to a second unit (8.0 kHz at tt,
       9.6 kHz at fast).
       The model's f_high moves with it, since both read the same netlist.
     - tests/faults/c2_dropped_digit.patch, a [[fault]] of
       signoff/channel.toml, caught in every signoff run since commit
       99e8483.

Drawn DDA
---------

The drawn DDA was reviewed once every row was met on its extraction, by reading
its extracted netlist and running its rows with each block's vss on its own
source at tt. Each finding below was mended while the rest of the channel was
drawn. Figures are from ``signoff run signoff/channel.toml`` at commit 8c322b3
on the tile's extraction unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 34 25

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - E1
     - PSRR from vdd fell from 86 dB on the schematic to 59 to 61 dB on the
       drawn DDA, which had 44.8 fF from nn to vdd in its vdd shield tracks.
     - medium
     - The DDA has a port sh, tied to vcm in channel.spice and in the follower
       decks, and every shield beside nn is on sh. The DDA's nn to vdd is
       0.002 fF and the tile's 3.1 fF with junctions. PSRR from vdd is 75.3,
       76.0 and 74.5 dB at tt, slow and fast.
     - ``psrr``, and ``make coupling`` (nn to vdd).
   * - E2
     - PSRR from vss was 54.2 dB at worst. The DDA put 23.4 fF of nn on vss,
       the divider's rppd bodies 1.1 pF of its nodes, and the servo's estimated
       50 fF from nn to vss gave 54.7 dB for the whole channel.
     - medium
     - nn's spine and gate tracks run over Metal2 strips on sh, and the
       feedback pair's wells reach under its gate tracks, so the DDA's nn to
       vss is 6.75 fF. The divider's resistors lie over an n-well on vcm with
       their bodies on vcm in the schematic and in the extraction. The servo's
       nn to vss is 1.4 fF. The tile's nn to vss is 8.5 fF with junctions, and
       PSRR from vss is 63.8, 64.7 and 63.0 dB, against 64.1, 65.1 and 63.1 dB
       on the schematic, so the DDA's circuit now sets it.
     - ``psrr``, ``make coupling`` (nn to vss) and the resistors' third
       terminal in build/extracted/feedback.spice.
   * - E3
     - The channel decks named nodes inside the drawn DDA by their extracted
       names, so they no longer ran on the schematic, and the README's
       schematic columns came from an older commit with 20 units of R2.
     - medium
     - signoff/channel.toml lists the tile beside the leaves, so it maps the
       decks' schematic names on the tile's extraction. Both columns of the
       README and the datasheet come from commit 8c322b3.
     - Every channel bench in CI, and ``signoff sim ... --schematic``.
   * - E4
     - ``make tt`` ran nine signoff calls one after another, 2 min 42 s on a
       clean clone.
     - low
     - ``make tt`` and ``make blocks`` are one ``signoff sim`` call each with
       ``-j`` set to the machine's cores.
     - ``make tt``.
   * - E5
     - The headroom bench logged four gmin-stepping notes at ss, 3.6 V, 0 C.
     - low
     - tail_b's nodeset was 80 mV off on the side where nn sits 50 mV above
       vcm. It now follows nn (doc/failures.rst), and no note is left.
     - ``headroom`` at that crossing in ``make crossings``.
   * - E6
     - The drawn DDA covered 18,560 um2 for 4,896 um2 of devices, with empty
       regions beside the second stage and above Cc.
     - low
     - The degeneration legs moved from the pair rows to one group beside the
       tails, and the cell is 15,097 um2 (174.5 by 86.5 um). The pairs' common
       centroid and wells are unchanged.
     - ``signoff run signoff/dda.toml`` (dda.area_um2).

Drawn channel and modes plan
----------------------------

The plan for the drawn tile, its coupling budgets and the two modes was
reviewed before the tile was drawn. D2, D3 and D4 concern the fast-settle and
power-down modes, which are not built yet. Their rows stand under the benches
that will cover them.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 34 25

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - D1
     - Moving the shields to sh still left 23.4 fF from nn to vss in the DDA,
       over the 15 fF budget before the servo's wiring.
     - medium
     - nn's spine over a strip on sh and the feedback pair's wells under its
       gate tracks. On the tile nn to vss is 8.5 fF and nn to vdd 3.1 fF,
       device junctions included. nn to the DDA's o1 is 8.1 fF against its
       1 fF budget: it lies between the nn-gated fingers and their own drains,
       and stays listed in signoff/pending.
     - ``make coupling`` (nerveband/coupling.py, tests/test_coupling.py) and
       ``psrr``.
   * - D2
     - Fast settle by extra output devices moves out's resting level by up to
       5 mV when it is released, and lowers a mirror pole.
     - medium
     - A leg of fourteen tail units is switched into the servo's tail at its
       cascode's gate, so the output ratios stay. Gm_s rises only 6.6 times,
       because the pair leaves weak inversion, so the 1:14 pairs were made
       30 um long to hold the rest shift. Out moves by at most 3.28 mV over ten
       samples when fast falls, and the servo loop keeps 81.7 deg with fast
       high, on the tile at tt.
     - ``fast_settle`` (fast_release_shift over ten samples at tt) and
       ``servo_loop`` (fast_servo_margin), rows of signoff/channel.toml.
   * - D3
     - A pull-down on pd that draws at most 10 nA would be 360 MOhm, and out
       held away from vcm draws current through the divider.
     - medium
     - A 1 by 20 um keeper gated by each pin's inverter and a 4 by 4 um gate
       to vss on each pin. Power-down holds out at vcm, opens iref and holds
       the DDA's o1 at vss. The sum over vdd, vcm, iref and both pins is
       0.10 nA at fast on the tile.
     - ``power_down`` (pd_current at fast) and ``mode_startup`` (pins floating
       at power-up, floating_pins).
   * - D4
     - A 5 mV droop of nn in 100 ms of power-down needs more than the 5 ms
       wake budget at slow.
     - medium
     - psense is pulled to vdd and nsink to vss, so both output devices are
       off, and waking holds fast high for 2 ms. nn droops 0.80 mV in 100 ms
       at fast (8.0 mV/s), the tone is in band 1 ms after the wake and out is
       within 10 mV of rest after 0.27 ms.
     - ``power_down`` (pd_droop at fast, wake_tone and wake_settle at every
       corner).
   * - D5
     - The stability bench breaks the loop between the leaves, so no margin
       carried the tile's wiring on out.
     - low
     - The stability bench loads out with 2.5 pF, the next stage and the
       0.5 pF budget. The tile's extraction has 49 fF from out to vss,
       junctions included. The margin is 68.6, 73.7 and 61.5 deg at tt, slow
       and fast.
     - ``stability`` and ``make coupling`` (out to vss).

Drawn tile
----------

The drawn tile was reviewed against its flat extraction and the CI runs of
commit a4415b9. Each repair below was made before the modes were drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 34 25

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - T0
     - A clean-clone CI run failed once in two in a fault build, because
       parallel KLayout runs shared the PCell library's preprocessed modules in
       the temporary folder.
     - high
     - ``make layout`` gives every KLayout run a TMPDIR of its own.
     - Every ``signoff run`` with a ``make layout`` fault build in CI.
   * - T2
     - psense, a servo node at 1 nA, had 56.3 fF to vcm under the C_s plate, so
       PSRR from vdd was 74.5 dB at fast.
     - medium
     - psense shielded on vdd and nsink on vss. On the tile psense has 4.99 fF
       to vcm and 6.53 fF to vss, nsink 6.22 fF to vcm and 2.74 fF to vdd.
       PSRR from vdd is 79.4 dB at tt. psense to vss and nsink to vcm stay
       over their 5 fF in signoff/pending.
     - ``psrr`` and ``make coupling``.
   * - T1
     - nn's 8.14 fF to o1 was budgeted as signal coupling, but o1 follows vss.
     - medium
     - ``make coupling`` prints nn's vss sum (18.0 fF against 10 fF, pending
       until the second DDA) and its vdd sum (3.9 fF against 7 fF).
     - ``make coupling`` and tests/test_coupling.py.
   * - T3
     - Mismatch was shown only at tt.
     - low
     - ``make mismatch`` runs ac, offset and cmrr with 100 samples at tt, slow
       and fast.
     - ``make mismatch``, outside CI.
   * - T4
     - ``make tt`` took 3 min 16 s on a fresh clone, most of it in 100 ms
       transients while the servo settles in at most 29 ms.
     - low
     - step and startup end at 42 ms, which leaves 12 ms past the slowest
       settling over the crossings.
     - ``step`` and ``startup`` in CI, whose settling check fails a record cut
       before the level stops moving.

Wide-metal spacing
------------------

A clean checkout of commit aa6c296 was checked against the kit's rules beyond
what the sign-off command reports. Both findings are one slip, seen in the servo
and again in the tile that holds it. Fixed at commit e63b7b3.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 34 25

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - W1
     - servo:drc:servo/M1.e: two Metal1 spaces of 0.20 um beside a line wider
       than 0.3 um over a run above 1 um, at (183.127, 23.1) and
       (193.507, 115.5), where M1.e asks 0.22 um. They lie between the Metal1
       floors under psense's and nsink's tracks and the gate plates of the
       devices beside them. The kit's deck checks with shielding on, and the
       floor's own polygon hides the plate.
     - high
     - The floors stop 0.22 um from the gate plates (M1_WIDE_SPACE in
       layout/servo.py). ``make coupling`` at e63b7b3 gave the same table to
       0.01 fF.
     - ``make wide-space`` in CI (layout/wide_space.py, no shielding) and
       tests/test_wide_space.py, whose floor case is this slip.
   * - W2
     - tile:drc:channel/M1.e: the same two places in the tile, at
       (370.577, 31.1) and (380.957, 123.5).
     - high
     - The tile places the repaired servo.
     - ``make wide-space`` on the tile in CI.
