* flat channel with renumbered devices, blocks worked out by hand in test_blocks.py
.subckt channel vdd vss iref vcm inp inn out
X0 xdda_o1 inp xdda_x1_spa xdda_x1_tail_a sg13_hv_pmos w=10u l=4u ad=1p pd=1u as=1p ps=1u
X1 xdda_o1 net_7_1 vss rppd w=1u l=66.67u
X2 net_7_1 net_7_2 vss rppd w=1u l=66.67u
X3 net_7_2 xdda_x2_cz vss rppd w=1u l=66.67u
X4 nn xservo_psense vdd vdd sg13_hv_pmos w=2u l=10u ad=1p pd=1u as=1p ps=1u
X5 vcm nn cap_cmim w=70.7u l=70.7u
X6 out net_9_1 vcm rppd w=1u l=389u
X7 net_9_1 tap vcm rppd w=1u l=389u
X8 tap vcm vcm rppd w=1u l=389u
X9 tap out cap_cmim w=52.9u l=52.9u
X10 vbp net_3_1 vss rppd w=1u l=150u
X11 net_3_1 vbpc vss rppd w=1u l=150u
X12 vbpc iref vss rppd w=1u l=8u
X13 xbias_ref_s vbp vdd vdd sg13_hv_pmos w=8u l=2u ad=1p pd=1u as=1p ps=1u
C0 nn vss 1f
.ends channel
