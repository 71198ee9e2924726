Design review
=============

The plan was reviewed before design work by hand calculation of concrete cases
(headroom, range, stability and start-up at the worst corner, with real loads and
parasitics, and the budgets). Each finding below is a case that failed on the plan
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
     - C_s is 29.8 pF and each output branch idles near 60 pA. The servo's share
       is 3.4 uVrms at tt and 3.8 uVrms at fast.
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
       characterised by a .dc sweep with nn held.
     - ``test_spicelog.py`` feeds a fallback log to a post script and expects
       it to fail. The fallback was seen in mismatch samples of the first cut
       (see the failures).
   * - R11
     - out follows vcm one to one, so with vcm at vdd/2 the supply reaches out
       at -6 dB whatever the amplifier does.
     - medium
     - out is defined against vcm and the next stage samples out - vcm. The psrr
       bench holds vcm quiet.
     - ``psrr`` (psrr_vdd_db and psrr_vss_db).
