* recording channel

.subckt channel vdd vss iref vcm inp inn out

xbias  vdd vss iref vbp vbpc bias
xdda   vdd vss vbp vbpc inp inn tap nn out dda
xfb    out tap vcm vss feedback
xservo vdd vss vbp vbpc out vcm nn servo

.ends channel
