* nn's sums to the rails, worked out by hand in test_coupling.py
.subckt tile vdd vss vcm inp inn out tap nn xdda_o1 xservo_psense xservo_nsink
C0 nn vss 4f
C1 xdda_o1 nn 3f
C2 nn vdd 1.5f
C3 xservo_nsink vss 100f
C4 xservo_nsink vcm 28f
C5 vdd xservo_nsink 14f
C6 xservo_psense vdd 100f
C7 xservo_psense vss 42f
C8 vcm xservo_psense 14f
C9 xservo_psense xservo_nsink 14f
C10 inp inn 1f
C11 tap out 1f
X0 nn g vss vss sg13_hv_nmos w=2u l=10u ad=0.38p pd=2.76u as=0.68p ps=5.36u
.ends tile
