Design failures
===============

Each failure met while the channel was designed, with its cause and the fix. Runs
are ``signoff sim`` of the named bench unless another run is given.

Bias cascode resistor an order too small
   The first cascode resistor was drawn as 76 um of 1 um rppd for 200 kOhm. rppd
   is about 260 Ohm a square, so it gave 20 kOhm and the reference device had
   almost no Vds (``bias``). The resistor was redrawn from the measured sheet
   value.

Main tail devices short of headroom
   With 150 kOhm in the bias block the main tail devices sat at 0.15 V of Vds,
   8 to 13 mV below the 50 mV margin over Vdsat that the slow-corner headroom case
   needs (``headroom``). The resistor is now 260 kOhm (l=1000u), which gives 55 to
   79 mV over the three corners with the cascodes still 176 mV clear at slow.

Low open-loop gain from the mirror load
   A load of two w=2u devices in series had 0.51 V of Vdsat against an o1 level
   of 0.66 V set by the driver's Vgs, so the output side was in triode and A0 was
   73 dB. The load devices were widened to w=8u, which gives 95 to 99 dB.

Too little loop gain at 100 kHz
   The plan's 2.4 pF Cc with 30 kOhm of degeneration gave a 1.3 MHz GBW and a
   loop gain of only 12 to 14 at 100 kHz with the divider, so the DDA would have
   shaped the upper corner. The degeneration was cut to 20 kOhm across each pair,
   Cc to 1.2 pF and the second stage raised to 10 uA. T at 100 kHz is now 19.7 to
   20.6.

Phase margin of 52.7 deg at the fast corner
   With Rz at 26 kOhm its zero sat well above the crossover. Rz is 51 kOhm, and
   the follower margin at fast became 66.7 deg (``dda_open_loop``,
   ``stability``). The margin now depends on that zero, which moves with rppd.

Servo transconductance low from body effect
   With 210 kOhm of degeneration Gm_s came out at 0.73 nS, because the body
   effect makes the resistor count about 1.5 times its value. 150 kOhm gives
   0.86 nS (``servo_dc``).

Servo mirror chain starving at a rail
   With out at a rail the idle division chain fell to femtoamperes and the
   operating point failed at 0 C. Each mirror diode now takes a keep-alive current
   of about 6 nA from a stack of four long PMOS on vbp.

Channel operating point from the transient fallback
   In some mismatch samples of the first servo (one of ten in ``ac`` at tt, two
   of ten at fast, and the offset bench at tt itself) Newton, gmin and source
   stepping all failed and ngspice handed a 10 us transient state to the
   small-signal analyses, with out 325 mV from vcm and the servo still slewing.
   The post scripts refused these runs as intended (design review R10). Deck
   options (abstol, gmin, iteration and stepping counts, other nodesets) fixed
   nothing. The cause was in the circuit. The cap_cmim model puts a series
   resistor and an internal node on its top-plate side, so six units with their
   top plates on nn hung six floating nodes on a node that carries picoamperes.
   C_s now has its top plates on vcm and its bottom plates on nn, over a metal4
   plate tied to vcm that the layout must draw.

Servo degeneration resistors singular in Newton
   With rppd legs in the servo's pair Newton reported a singular matrix at the
   legs' midpoint, while ideal resistors converged. The pair now runs in moderate
   inversion without degeneration (20u/10u), and Gm_s stays within 1.16 to
   1.36 nS over the corners.

Picoampere stacks in the servo's division
   Series stacks that carried 50 pA upset gmin stepping and gave more fallbacks,
   at tt nominal too. The division now steps 1:80 in series-parallel stacks at
   about 1 nA and then 1:14 into two-finger output devices, so only nn carries
   picoamperes.

Servo offset from fold leakage and length modulation
   At the fast corner a 16-finger PMOS drain at 3.4 V of reverse bias leaked
   69 pA into a 1 nA fold node, about 6 mV of out's resting offset, and the fold
   mirror's length modulation added 2.3 mV more. The fold is now taken at the
   full 76 nA pair current, with 31 fingers against 32 to cancel the length
   modulation. The systematic current is under 0.1 pA at every corner.

Servo output pole lifting the midband gain
   Eight-finger output devices at 65 pA put a 2.2 kHz pole in Gm_s. It raised
   the 1 kHz gain by about 0.2 dB and cut the upper corner to 3.84 kHz at slow.
   Two-finger outputs move that pole to 8.8 kHz.

Startup bench starting from the nodesets
   With ``uic`` ngspice loads the nodesets as initial node voltages, so C_s
   started charged to vdd/2 while vcm started at 0 V, and with the new C_s the
   tone never came back in band. The deck now sets ``.ic`` on out and nn at 0 V,
   the state of a real power-up.

Noise shares counted twice
   With ``set noiseall`` ngspice gives each device's total noise and then each
   of its sources under the total's name with a suffix. Summing every vector
   counted each device twice, and the shares added up to more than the total.
   Only the totals are summed now, and the noise post script checks that they
   add up to the output noise.

Noise contributions missing
   ngspice keeps the per-device noise vectors only when the ``noise`` command is
   given a points-per-summary count. The noise deck gives 1, which also writes a
   summary for each point into the log.

Tone gain biased by a settling offset
   A window fit of sin, cos, a constant and a slope let the curvature of an
   offset that decays from 1 V (8 ms) read 0.57 dB high five periods after the
   step. A quadratic term was added to each window's fit, which brings that
   under 0.06 dB.

Tail headroom short with low sheet resistance when hot
   The 260 kOhm cascode bias resistor loses its drop with the bcs sheet while
   Vdsat rises by about 27 mV from 0 to 70 C. The main tail devices fell to
   46 mV over Vdsat at ss, 2.7 V, 70 C with bcs passives (``headroom`` at the
   crossings). The resistor is now about 310 kOhm (l=1200u), which holds every
   main device 78 mV or more over Vdsat and every cascode 159 mV or more at the
   three corners and the nine crossings. A triode PMOS in its place followed
   temperature but lost half its drop from 2.7 to 3.6 V.

Headroom bench with typed Vdsat values
   Fixed Vdsat constants missed the corner's own value and covered only the
   first-stage tails. The bench now places a copy of each tail device and its
   cascode at the bench's top level, sets it to the real device's node voltages
   and reads its vdss, because names inside a cell are renumbered or, once
   drawn, extracted.

Operating points by gmin stepping
   The kit's PSP and r3_cmc models have no voltage limiting, so a Newton solve
   that starts the nanoampere and picoampere nodes at 0 V runs away, and every
   operating point of every bench fell back to dynamic gmin stepping (127 notes
   over the benches at three corners). The singular matrix at xdda.x2.cz was one
   form of this, and moved to the divider nodes when Cc was turned round. Every
   bench now sets nodesets that follow vdd on its high-impedance nodes, and the
   startup bench sets the same nodes to 0 V with ``.ic`` because a ``uic``
   transient starts from the nodesets. Mismatch sample 9 at tt also needed
   nodesets on the servo's mirror nodes.

Nodesets lost on the extracted DDA
   Once the channel ran on the drawn DDA, every channel bench stopped with a
   nodeset syntax error. signoff maps a schematic name (xdda.x1.tail_a) to the
   extracted one (xdda.x1_tail_a) only below a cell that the deck instances
   itself, not below xch, and ngspice stops on a nodeset whose node is missing
   when its value is an expression. The channel decks now give the nodes inside
   the drawn DDA by their extracted names. The decks that instance the DDA
   themselves keep the schematic names.

Channel loop inverted by coupling into nn
   With the first extracted DDA in the channel, the stability bench gave a
   channel margin of -73.6 deg at tt against 76.8 deg on the schematic, with the
   loop gain starting at +91 deg. 2.7 fF from out to nn on adjacent Metal4
   spines, and 33 fF from np to nn on neighbouring gate tracks, close a positive
   loop through the DDA's gain of about 1e5 onto the 47 pF servo node. nn now
   has the outer spine beside vss and its gate track away from np, and the
   channel margin is 74.0 / 78.9 / 67.7 deg at tt, slow and fast.

Cc over the input pair
   In the first placement the 28 um Cc reached into the lower pair row, so out's
   Metal5 plate lay over the pair's Metal3 tracks. DRC and LVS passed and the
   layout picture showed it. The pair rows now start above Cc.

Common mode into nn through the input tracks
   On the extracted DDA the CMRR at 1 kHz was 63.6 to 63.8 dB in every mismatch
   sample (``cmrr``), against 90 dB on the schematic. nn's gate track ran beside
   pp's under both pair rows, and every gate plate ran under all four gate
   tracks, which gave 26.7 fF from pp and 1.5 fF from pn. nn is the servo's
   integrating node with about 47 pF to vcm, so the common mode moved it by the
   ratio of those couplings to 47 pF. The gate tracks now run nn, vdd, pp, pn,
   vdd, np, with one more vdd track below nn in the upper row. Each gate reaches
   only its own track through a narrow neck, and the vss spine runs the whole
   length of nn's spine. A Metal2 plate on tail_b screens nn's gates where the
   other pair's source tracks cross their well. pp and pn now couple 0.4 fF into
   nn, and the CMRR is 85.5 to 85.7 dB. The vdd shields cost PSRR from vdd
   (86.2 to 60.1 dB), because the 45 fF from nn to vdd stands against C_s in
   the same way. Shields on vss would have left PSRR from vss 1.8 dB above its
   limit, and the DDA has no vcm pin to tie them to.

Startup stopped at low supply
   In the first crossings run on the drawn DDA the startup bench stopped at tt
   with a timestep too small at 7.4 us, on iref, while vdd was 0.24 V. The bench
   sank iref with an ideal source, which pulled the pin below vss while the bias
   diode could not yet carry the current. iref is now sunk through an NMOS
   mirror, as the chip's shared bias will, with its own nodeset and a
   discharged start.

Output swing read at the end of its sweep
   The headroom bench swept the input 80 mV either side of vcm, which moves out
   by about 1.6 V. At 3.6 V the slope never fell by 1% inside that range, and
   the bench reported the sweep's own ends as the swing (0.207 V above vss and
   0.233 V below vdd at fast). The swing is now found by the post script, which
   fails when the slope has not fallen by the end of the sweep, and the sweep
   reaches 100 mV either side. At fast the swing is 0.107 V above vss and
   0.133 V below vdd, and the tt and slow figures are unchanged.

Model gain 0.22 dB below the channel's
   The first fit took the servo as gm_s into C_s and nothing more. Its gain at
   1 kHz was 25.94 dB against the extracted channel's 26.16 dB at tt, with the
   same shortfall from 100 Hz to 10 kHz. The channel's nn carried an in-phase
   part of 1.4% of out that the model lacked. Two effects make it: gm_s lags by
   7 degrees at 1 kHz (its mirrors give a pole near 8 kHz), and the drawn DDA
   feeds 33 fF from out into its nn pin, which stands against the 47 pF of C_s.
   The model bench now fits gm_s's pole from the servo's transconductance
   against frequency, and measures the feed and the nn pin's own 0.74 pF on the
   DDA block. The model's gain at 1 kHz is 26.15 dB against 26.16 dB, and its
   upper corner lies 0.9% from the channel's.

Noise record low near the upper corner
   The first noise record stepped the divider's state in the model's time
   domain by implicit Euler at 5 us, against R2 C2 of 32 us at tt. The record
   read 0.1 to 0.2 dB under the channel's .noise from 3 to 5 kHz at every
   corner (-0.18 dB in the 5012 Hz band at tt), because that step loses gain
   near the corner. The state now steps exactly for its input held at the
   step's mean, and the same bands read 0.04 to 0.09 dB (doc/model_records.rst).

Floating shield pieces under nn's tracks
   When the DDA's shields moved to sh, nn's gate tracks got a Metal2 strip on sh
   beneath them, with a hole at each of nn's pins. The holes cut the strip into
   pieces that only the first one joined, and ``signoff extract`` showed two
   floating Metal2 nets with 3.4 fF each to nn. Each piece now reaches up to the
   sh track above nn through its own Via2.

nn to vss still 12 fF with the shields on sh
   With the vdd shields gone, nn to vdd fell from 44.7 fF to 0.002 fF, but nn to
   vss only from 23.4 fF to 12.2 fF. The remainder was nn's necks and field poly
   between the feedback pair's devices and their gate tracks, which lay over the
   substrate. The feedback pair's wells now reach down under their gate tracks,
   so that part sees tail_b, and the DDA's nn to vss is 6.75 fF.

Gmin stepping in the headroom bench at ss, 3.6 V, 0 C
   The bench holds nn 50 mV below vcm on one side and 50 mV above it on the
   other, while tail_b's nodeset stayed at one value. tail_b follows the higher
   of nn and np, so on the second side the nodeset sat 80 mV from the solution
   and newton needed gmin stepping, which the log showed as two notes at that
   crossing (four before the drawn DDA changed). The nodeset now moves with nn
   through a parameter that the control loop sets before each side's reset, and
   no gmin stepping is left at that crossing or at tt, slow and fast.

Servo's nn to vss 16 fF over the Metal4 plate
   Magic leaves about 13 aF/um of each bottom plate's outer edge on the
   substrate even over the Metal4 plate, and the first servo drawing had 16 fF
   from nn to vss. A ring of Metal5 on vcm around the bottom plates takes that
   fringe, and the servo's nn to vss is 1.4 fF. The plate itself is cut into six
   strips, because the kit's deck wants slits in Metal4 wider than 30 um and
   forbids them under a MIM. Every cut lies over a Metal3 vcm track that ties
   the strips together.

iref and vdd shorted in the first tile
   The bias's ports came down to the gap over the DDA where the via stacks that
   take the DDA's vdd, vbp and vbpc spines down from the gap stand, and LVS
   found the ports vdd and iref shorted. The bias now ends 1.5 um left of the
   vbpc spine.

Metal3 notches beside the DDA's spines
   The tile's hops from the DDA's spines to the servo's ports ran 0.5 um from
   the DDA's own tracks of the same nets (vdd and out), which left notches under
   the 0.21 um Metal3 space (M3.b), and then their vias sat too close to the
   tracks' own (V3.b). A hop within one track pitch of a track of its net now
   lies on that track and uses the track's via.

Noise shares lost on the tile
   The noise bench found the servo's, DDA's and divider's shares by their
   instance paths, which the tile's flat extraction does not have, and the bench
   failed at tt. Each device of the extraction is now placed in its block by the
   nets it touches (nerveband/blocks.py), from the run folder's netlist. The
   shares at tt are 2.41, 6.17 and 2.74 uVrms, as before.

Model bench stopped on the tile
   The model bench runs the channel's ac and noise decks itself. With
   channel.spice including the block files, its deck held the schematic blocks
   beside signoff's extracted ones and nodesets by schematic names, and ngspice
   stopped on a nodeset whose node did not exist. The bench now drops the
   deck's copy of channel.spice, lists the tile among its cells and writes the
   nodesets with the extraction's flat names.

Fault build stopped in the kit's PCell library
   A clean-clone ``.ci/run`` of a4415b9 failed once in two runs. The
   c2_dropped_digit fault's ``make layout`` stopped with FileNotFoundError for the
   kit's rfcmim_code.py and then a NoneType error at the first PCell of
   layout/bias.py. The kit's PCell library writes each preprocessed module to a
   file of the same name in the temporary folder and deletes it after use, and
   signoff builds the faults in parallel copies, so two KLayout runs shared that
   file. Four concurrent ``klayout -zz -r layout/bias.py`` runs failed 1 of 12
   times with the shared folder and 0 of 12 with a folder of their own. Every
   KLayout run of ``make layout`` now gets its own TMPDIR.

Fast leg's release kicked out through vbpc
   The first fast leg had a series PMOS switch between its cascode and the
   servo's tail. On release its drain rose a volt within a microsecond, which
   pushed vbpc up by 35 mV through the leg's cascode and out by 9 mV for a
   microsecond (``fast_settle``, schematic, tt). The leg is now switched at its
   cascode's gate, which is tied to vbpc while fast is high and pulled to vdd
   otherwise.

Fast leg's gate switches shorted vdd to vbpc
   With the leg's cascode gate switched between vbpc and vdd by two equal
   devices, both conducted for a moment on release, and vbpc jumped by 235 mV.
   The pull-up is now fed by a fifth of a tail unit, so it cannot pull vbpc
   and it turns the leg off over microseconds. The servo's tail then falls by
   200 mV slowly enough that xmsense's gate capacitance no longer kicks out,
   and out moves by under 1 mV when fast falls.

Driver left on in power-down
   Powered up with pd already high (``mode_startup``), out sat at 1.0 V
   instead of vcm, and 150 uA ran from vcm through the servo's out hold into
   the DDA's driver. With both tails off, o1 floats and had charged to 0.95 V
   through Cc during the supply ramp. The DDA gained a pd port and an NMOS that
   holds o1 at vss in power-down.

Fast settle moved out's rest by 7 mV
   Over ten mismatch samples at tt, out moved by up to 6.95 mV when fast fell
   (``fast_settle``, schematic). Out rests where the servo's output currents
   balance, so its offset is the 1:14 output pairs' mismatch times the idle
   current over Gm_s. Fast settle scales the current by fifteen, but Gm_s by
   only 6.6, because the pair leaves weak inversion. The output pairs are now
   30 um long instead of 10 um, which brings the largest shift to 3.70 mV.
   Their lower pole (2.9 kHz) lifts the gain at 1 kHz by 0.14 dB and lowers the
   upper corner by 4.5%.

Model bench stopped on the schematics
   bench/model/dda.sp names its nodesets by the extraction's flat names, so
   ngspice stopped with a nodeset syntax error when the model bench was run
   with ``--schematic`` while the servo was being redrawn. The bench now turns
   those names back into hierarchical ones on a schematic netlist.

Step train counted a lost tone where out was only falling fast
   The first step-train record fitted the tone and out's level in each period
   of out itself and read the tone 13 to 18 dB high in the period after each
   step once fast was pulsed, because out fell faster than the per-period fit
   could follow. The record now reads the tone from the difference of two
   model runs with and without it.

psense shield
   On the first tile psense had 56.3 fF to vcm and 9.2 fF to vss under the C_s
   plate, and PSRR from vdd was 74.5 dB at fast. Three attempts were recorded
   against the 5 fF budgets. Metal3 roofs on vdd that overhung psense's tracks
   by 0.2 to 0.6 um still left 21 fF to vcm, because the kit's extraction
   counts an edge's fringe out to 8 um, so the roofs now reach 3 um past each
   track and cover the diode rows out to the plate cuts. Moving psense onto
   Metal2 then raised psense to vss from 9.2 to 14.9 fF, because its column and
   a track lay over p-substrate, and an n-well and a Metal1 floor on vdd under
   them brought it to about 6 fF. Walled columns and reordered tracks ended at
   3.96 fF to vcm and 6.24 fF to vss, which stays listed in signoff/pending.
   The rest is fringe of the diode's fingers and gate bars that the extraction
   gives to the substrate inside the well.

Shield floors shorted the rails
   A vss floor stretched over the ntap row between p2 and p3 shorted vdd to
   vss in LVS. Tie rows are now drawn last and stop short of every floor. A vdd
   floor under the p1 and p2 psense band added 73 fF to vdd and removed nothing
   to vss, so it was dropped.

Shield spacing on Metal3
   The shields kept 0.21 um from other Metal3, but the deck asks 0.24 um beside
   lines wider than 0.195 um and 0.6 um beside metal wider than 5 um (M3.e,
   M3.f), and the wider spaces then clipped pref's roofs off their wall vias
   (M3.c1). The shields keep those spaces, the psense roof starts 0.6 um past
   the pref column, and xmcopy's gate drops to n6's dref track on a Metal2 jog,
   which took dref's long n7 track away from nsink's cover.

Planted DDA fault patch out of date
   The pair-well fault's patch had a stale hunk header (line 223 against the
   real 197) and applied only with an offset. It was regenerated when the DDA
   gained its power-down device, with the same deliberate bug.

Diode rows beside a plate cut
   The first layout of the 30 um 1:14 pairs put a slit of the Metal4 plate
   between two nsink diode rows and another beside psense's diodes, and nsink
   to vcm rose to 10.1 fF. The diodes now sit between dref rows, a tie and a
   blank buffer, so no diode faces a cut, which left 6.22 fF. A third vdd tie
   row under the C_s array added 0.9 fF from nn to vdd and was dropped.

Riser vias shorted the shielded nodes to their roofs
   The first risers of psense and nsink used the spine helper, whose Via2 tied
   each node to its own-rail roof. The shielded tracks are already on Metal2,
   so the risers now take no via. A Metal1 tap to the nsink walls' vss crossed
   psense's well and floor and shorted vdd to vss in LVS, so the walls take vss
   from the tie nearest the column's foot.

Mode nodes without nodesets
   With the servo drawn, headroom and servo_dc fell back to a transient
   operating point at slow in the first CI run, because the leg's gate, its
   slew node and the pins' inverter outputs had no nodesets. Every bench that
   instances the servo or the channel sets them.

C2 fault no longer caught
   The first CI run with the 30 um servo output pairs failed its faults check.
   The C2 unit with a dropped digit moved the upper corner to only 6.98 kHz at
   fast, because the pairs' lower pole had taken the corner down by 4.5%. The
   planted slip is now copied to a second unit, which moves it to 8.0 kHz at tt
   and 9.6 kHz at fast.

Noise shares lost the mode devices
   In the same run the noise bench failed at every corner, because the mode
   devices on pd and fast touch no inner net and nerveband/blocks.py placed pd
   as an inner net of three blocks. fast and pd are shared nets now, and a
   device on only out, vcm, pd and vss, or on fast and vss, belongs to the
   servo.

Shield floors too near the gate plates
   The Metal1 floors under psense's and nsink's tracks stopped 0.20 um from the
   gate plates beside them, which clears M1.b's 0.18 um but not M1.e's 0.22 um
   beside a line wider than 0.3 um. The kit's deck runs M1.e with shielding,
   and a floor's own polygon shields it, so signoff passed DRC. The floors stop
   0.22 um from the plates, and layout/wide_space.py measures the wide-metal
   spaces without shielding on every drawn cell.

Power-down run stopped where fast falls
   With the floors 20 nm shorter, the tile's power_down run at fast stopped with
   a timestep too small as fast fell at 103 ms, in the run with the tone, and
   gave no figures. Raising ngspice's iteration limit per time point (itl4 of 50
   and 100) left it stopped at the same point. The bench holds the truncation
   error seven times tighter (trtol=1), which takes 7% more time points. At
   fast it gives 0.104 nA in power-down, 0.80 mV of droop and 0.27 ms of wake
   settling, as before the change.
