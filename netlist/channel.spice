* recording channel

.include bias.spice
.include dda.spice
.include feedback.spice
.include servo.spice

.subckt channel vdd vss iref vcm inp inn out

xbias  vdd vss iref vbp vbpc bias
xdda   vdd vss vbp vbpc inp inn tap nn out vcm dda
xfb    out tap vcm vss feedback
xservo vdd vss vbp vbpc out vcm nn servo

.ends channel
