* recording channel

.include bias.spice
.include dda.spice
.include feedback.spice
.include servo.spice

.subckt channel vdd vss iref vcm inp inn out fast pd

xbias  vdd vss iref vbp vbpc pd bias
xdda   vdd vss vbp vbpc inp inn tap nn out vcm pd dda
xfb    out tap vcm vss feedback
xservo vdd vss vbp vbpc out vcm nn fast pd servo

.ends channel
