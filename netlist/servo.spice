* dc servo, gm on (vcm - out) divided 1:1120 into c_s

.subckt servo vdd vss vbp vbpc out vcm nn fast pd

* tail
xmtail tail_s vbp vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; an eighth of the bias unit, about 140 nA
xmtailc tail vbpc tail_s vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; cascode matched to the bias branch

* fast settle leg, fourteen tail units into the tail
* range, slew and every mirror pole of the division chain scale by fifteen and the output
* ratios stay, while Gm_s rises by about 6.6 because the pair leaves weak inversion.
* The leg is switched at its cascode's gate. A series switch let the leg's drain jump a volt
* on release, which kicked vbpc by 35 mV through the cascode and out by 9 mV for a microsecond.
xmfast tail_fs vbp vdd vdd sg13_hv_pmos w=14u l=2u ng=14 as=2.96p ad=2.66p ps=21.92u pd=19.32u  ; fourteen xmtail units
xmfastc tail fast_gate tail_fs vdd sg13_hv_pmos w=14u l=1u ng=14 as=2.96p ad=2.66p ps=21.92u pd=19.32u  ; fourteen xmtailc units
xmfaston fast_gate fast_b vbpc vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfastoff fast_gate fast_buf fast_slew vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfastslew fast_slew vbp vdd vdd sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; a fifth of a tail unit, so the leg turns off over microseconds

* fast pin, two inverters and a keeper
* the keeper holds a floating pin low and is off while the pin is driven high
xmfastinvp fast_b fast vdd vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfastinvn fast_b fast vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfastbufp fast_buf fast_b vdd vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfastbufn fast_buf fast_b vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfastkeep fast fast_b vss vss sg13_hv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; a few uA against the pin's driver
xmfastcap vss fast vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; pin capacitance to vss, so a floating pin powers up low

* power-down
* psense to vdd and nsink to vss turn the output devices off, so c_s holds nn, and out is held
* at vcm, so no current flows in the divider
xmpdinvp pd_b pd vdd vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpdinvn pd_b pd vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpsenseoff psense pd_b vdd vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnsinkoff nsink pd vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmouthold out pd vcm vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input pair in its own well on tail
xmref dref vcm tail tail sg13_hv_pmos w=20u l=10u ng=4 as=6.8p ad=3.8p ps=42.7u pd=21.5u  ; moderate inversion, i/gm about 50 mV for about 130 pA of output range
xmsense dsense out tail tail sg13_hv_pmos w=20u l=10u ng=4 as=6.8p ad=3.8p ps=42.7u pd=21.5u  ; matches xmref

* keep-alive, about 6 nA into each diode
* an idle side would otherwise fall to fA when out sits at a rail, and its mirror chain then stalls the operating point at 0 C
xmkeepref_1 keep_ref_1 vbp vdd vdd sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; four in series for 1u/40u
xmkeepref_2 keep_ref_2 vbp keep_ref_1 vdd sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmkeepref_3 keep_ref_3 vbp keep_ref_2 vdd sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmkeepref_4 dref vbp keep_ref_3 vdd sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmkeepsense_1 keep_sense_1 vbp vdd vdd sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; matches xmkeepref
xmkeepsense_2 keep_sense_2 vbp keep_sense_1 vdd sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmkeepsense_3 keep_sense_3 vbp keep_sense_2 vdd sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmkeepsense_4 dsense vbp keep_sense_3 vdd sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pair loads
xmdref dref dref vss vss sg13_hv_nmos w=32u l=10u ng=32 as=7.28p ad=6.08p ps=54.6u pd=44.2u  ; 1u/10u fingers, the unit of every ratio below
xmdsense dsense dsense vss vss sg13_hv_nmos w=32u l=10u ng=32 as=7.28p ad=6.08p ps=54.6u pd=44.2u  ; matches xmdref

* source path, 1:80 then 1:14
* the 1:14 pairs are 30 um long, because their mismatch times the idle current over Gm_s sets
* out's rest, which moves when fast settle scales the current by fifteen and Gm_s by under seven.
* At 10 um one sample in ten moved out by 7 mV when fast fell. Their pole near 3 kHz adds 0.14 dB
* of gain at 1 kHz.
* five two-finger devices in series against 32 in parallel give 1:80 with no internal node at pA
xmdivsense_1 divsense_1 dsense vss vss sg13_hv_nmos w=2u l=10u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmdivsense_2 divsense_2 dsense divsense_1 vss sg13_hv_nmos w=2u l=10u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmdivsense_3 divsense_3 dsense divsense_2 vss sg13_hv_nmos w=2u l=10u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmdivsense_4 divsense_4 dsense divsense_3 vss sg13_hv_nmos w=2u l=10u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmdivsense_5 psense dsense divsense_4 vss sg13_hv_nmos w=2u l=10u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmpsense psense psense vdd vdd sg13_hv_pmos w=28u l=30u ng=28 as=5.92p ad=5.32p ps=43.8u pd=38.6u  ; about 1 nA
xmsource nn psense vdd vdd sg13_hv_pmos w=2u l=30u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  ; two fingers keep the feed into nn small, 30 um long for the 1:14 match

* sink path, folded at full current, then the same 1:80 and 1:14
xmcopy pref dref vss vss sg13_hv_nmos w=31u l=10u ng=31 as=6.94p ad=6.04p ps=51.9u pd=44.1u  ; 31 fingers against 32 cancel its channel-length modulation at about 2.7 V of drain
xmpref pref pref vdd vdd sg13_hv_pmos w=32u l=10u ng=32 as=6.98p ad=6.08p ps=52u pd=44.2u  ; 32 fingers against the stack below, as xmdsense
xmdivref_1 divref_1 pref vdd vdd sg13_hv_pmos w=2u l=10u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  ; five in series, as on the source path
xmdivref_2 divref_2 pref divref_1 vdd sg13_hv_pmos w=2u l=10u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmdivref_3 divref_3 pref divref_2 vdd sg13_hv_pmos w=2u l=10u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmdivref_4 divref_4 pref divref_3 vdd sg13_hv_pmos w=2u l=10u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmdivref_5 nsink pref divref_4 vdd sg13_hv_pmos w=2u l=10u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmnsink nsink nsink vss vss sg13_hv_nmos w=28u l=30u ng=28 as=5.62p ad=5.62p ps=41.2u pd=41.2u  ; about 1 nA
xmsink nn nsink vss vss sg13_hv_nmos w=2u l=30u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  ; matches xmsource

* c_s, six 7.5 pF units
* top plates go on vcm, so that the 55 mOhm series resistor of the cap_cmim model sits on a driven node. With top plates on nn, every unit hung a floating node on nn, and the channel's operating point fell back to a transient in some mismatch samples.
xcs_1 vcm nn cap_cmim w=70.7u l=70.7u
xcs_2 vcm nn cap_cmim w=70.7u l=70.7u
xcs_3 vcm nn cap_cmim w=70.7u l=70.7u
xcs_4 vcm nn cap_cmim w=70.7u l=70.7u
xcs_5 vcm nn cap_cmim w=70.7u l=70.7u
xcs_6 vcm nn cap_cmim w=70.7u l=70.7u
* the drawn bottom plates lie over a metal4 plate on vcm; their loads come from the extraction

.ends servo
