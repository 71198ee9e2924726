* differential difference amplifier

.include dda_first_stage.spice
.include dda_second_stage.spice

.subckt dda vdd vss vbp vbpc pp pn np nn out sh pd
x1 vdd vss vbp vbpc pp pn np nn o1 o1x dda_first_stage
x2 vdd vss vbp vbpc o1 out dda_second_stage

* power-down
* o1 is left floating once the tails are off, and a driver that stays on would pull out away
* from vcm against the servo's hold
xmo1off o1 pd vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* sh carries only the shield tracks beside nn, so the schematic has no device on it
.ends dda
