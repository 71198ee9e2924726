* small extracted netlist, sums worked out by hand in test_coupling.py
.subckt tile vdd vss nn out tap
C0 nn vss 2f
C1 vss nn 3.5e-15
C2 nn vdd 0.25f
C3 out nn 1e-16
C4 tap out 400f
C5 tap vss 0.1p
C6 vcm tap 50f
X0 nn g vss vss sg13_hv_nmos w=2u l=10u ad=0.38p pd=2.76u as=0.68p ps=5.36u
X1 out tap vcm vss rppd w=1u l=389u
X2 tap out cap_cmim w=50u l=20u
.ends tile
