* dc servo, degenerated gm on (vcm - out), 1:2400 current division into c_s

.subckt servo vdd vss vbp vbpc out vcm nn

* tail, a quarter of the bias unit for 0.25 uA
xmtail tail_s vbp vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmtailc tail vbpc tail_s vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input pair, weak inversion so that vsg stays low at 2.7 V
xmref dref vcm src_ref vdd sg13_hv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u
xmsense dsense out src_sense vdd sg13_hv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u

* degeneration, 150 kohm a side, about 40% of gm_s's denominator with the body effect
xrref_1 tail ref_mid vss rppd w=1u l=292u
xrref_2 ref_mid src_ref vss rppd w=1u l=292u
xrsense_1 tail sense_mid vss rppd w=1u l=292u
xrsense_2 sense_mid src_sense vss rppd w=1u l=292u

* keep-alive, about 6 nA into each diode from four 1u/10u in series
* an idle side would otherwise fall to fA when out sits at a rail, and its mirror chain then stalls the operating point at 0 C
xmkeepref_1 keep_ref_1 vbp vdd vdd sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmkeepref_2 keep_ref_2 vbp keep_ref_1 vdd sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmkeepref_3 keep_ref_3 vbp keep_ref_2 vdd sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmkeepref_4 dref vbp keep_ref_3 vdd sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmkeepsense_1 keep_sense_1 vbp vdd vdd sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmkeepsense_2 keep_sense_2 vbp keep_sense_1 vdd sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmkeepsense_3 keep_sense_3 vbp keep_sense_2 vdd sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmkeepsense_4 dsense vbp keep_sense_3 vdd sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* first division, 40:1 in identical 1u/10u fingers so that geometry sets the ratio
xmdref dref dref vss vss sg13_hv_nmos w=40u l=10u ng=40 as=7.9p ad=7.6p ps=57.8u pd=55.2u
xmdsense dsense dsense vss vss sg13_hv_nmos w=40u l=10u ng=40 as=7.9p ad=7.6p ps=57.8u pd=55.2u
xmdivref pref dref vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdivsense psense dsense vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* source path, 60:1 in the same fingers, about 60 pA idle into nn
xmpsense psense psense vdd vdd sg13_hv_pmos w=60u l=10u ng=60 as=11.7p ad=11.4p ps=85.4u pd=82.8u
xmsource nn psense vdd vdd sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sink path, a 1:1 fold at the middle level, then 60:1 out of nn
xmpref pref pref vdd vdd sg13_hv_pmos w=4u l=10u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xmfold nsink pref vdd vdd sg13_hv_pmos w=4u l=10u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xmnsink nsink nsink vss vss sg13_hv_nmos w=60u l=10u ng=60 as=11.7p ad=11.4p ps=85.4u pd=82.8u
xmsink nn nsink vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* c_s, six 5 pF units, bottom plates on vcm
xcs_1 nn vcm cap_cmim w=57.5u l=57.5u
xcs_2 nn vcm cap_cmim w=57.5u l=57.5u
xcs_3 nn vcm cap_cmim w=57.5u l=57.5u
xcs_4 nn vcm cap_cmim w=57.5u l=57.5u
xcs_5 nn vcm cap_cmim w=57.5u l=57.5u
xcs_6 nn vcm cap_cmim w=57.5u l=57.5u

* bottom-plate and wire loads, estimated until extracted
xcbp vcm vss cparasitic c=340f  ; 19,800 um2 of plate at about 17 af/um2
xcwnn nn vss cparasitic c=30f
xcwtail tail vss cparasitic c=10f
xcwref dref vss cparasitic c=10f
xcwsense dsense vss cparasitic c=10f
xcwpref pref vss cparasitic c=10f
xcwpsense psense vss cparasitic c=10f
xcwnsink nsink vss cparasitic c=10f

.ends servo
