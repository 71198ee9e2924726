dda and channel loop gains by tian's injection at out

.include bench/supplies.spice
.include bench/electrode.spice

* follower, out on np at full feedback into the 2 pF load
ireff ireff vss 1u
rireff ireff vss 100meg
xbiasf vdd vss ireff vbpf vbpcf bias
xddaf vdd vss vbpf vbpcf vcm vcm outf vcm x_follower dda
vinj_follower x_follower outf dc 0 ac 1
iinj_follower 0 x_follower dc 0 ac 0
cnextf outf vss 2p

* channel, the blocks of channel.spice with the probe between the dda and out
xbias vdd vss iref vbp vbpc bias
xdda vdd vss vbp vbpc inp inn tap nn x_channel dda
vinj_channel x_channel out dc 0 ac 1
iinj_channel 0 x_channel dc 0 ac 0
xfb out tap vcm vss feedback
xservo vdd vss vbp vbpc out vcm nn servo
cnext out vss 2p
xep vcm inp electrode
xen vcm inn electrode

.nodeset v(outf)={vdd/2} v(out)={vdd/2} v(nn)={vdd/2}

.control
set num_threads=1
op
write stability.raw v(out) v(outf) v(nn)
set appendwrite
ac dec 50 0.1 100meg
write stability.raw v(x_follower) i(vinj_follower) v(x_channel) i(vinj_channel)
alter vinj_follower acmag = 0
alter vinj_channel acmag = 0
alter iinj_follower acmag = 1
alter iinj_channel acmag = 1
ac dec 50 0.1 100meg
write stability.raw v(x_follower) i(vinj_follower) v(x_channel) i(vinj_channel)
.endc
.end
