* two levels, with a wire load that takes no area
.subckt leaf a b vss
xm1 a b vss vss sg13_hv_nmos w=4u l=2u ng=2 as=1p ad=0.5p ps=3u pd=2u
xr1 a b vss rppd w=1u l=100u
xc1 a b cap_cmim w=10u l=5u
xcw a vss cparasitic c=10f
.ends leaf
.subckt top a b vss
x1 a b vss leaf
x2 b a vss leaf
xm2 a a vss vss sg13_hv_pmos w=10u l=1u ng=1 as=3p ad=3p ps=10u pd=10u  ; one finger
.ends top
