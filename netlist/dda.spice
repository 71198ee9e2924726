* differential difference amplifier

.include dda_first_stage.spice
.include dda_second_stage.spice

.subckt dda vdd vss vbp vbpc pp pn np nn out sh
x1 vdd vss vbp vbpc pp pn np nn o1 o1x dda_first_stage
x2 vdd vss vbp vbpc o1 out dda_second_stage
* sh carries only the shield tracks beside nn, so the schematic has no device on it
.ends dda
