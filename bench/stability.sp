dda and channel loop gains by tian's injection at out

.include bench/pins.spice
.include bench/supplies.spice
.include bench/electrode.spice

* follower, out on np at full feedback
* each out carries the next stage's 2 pF and the 0.5 pF budget of the tile's wiring on out,
* which the break between the leaves would otherwise leave out
ireff ireff vss 1u
rireff ireff vss 100meg
xbiasf vdd vss ireff vbpf vbpcf pd bias
xddaf vdd vss vbpf vbpcf vcm vcm outf vcm x_follower vcm pd dda
vinj_follower x_follower outf dc 0 ac 1
iinj_follower 0 x_follower dc 0 ac 0
cnextf outf vss 2.5p

* channel, the blocks of channel.spice with the probe between the dda and out
xbias vdd vss iref vbp vbpc pd bias
xdda vdd vss vbp vbpc inp inn tap nn x_channel vcm pd dda
vinj_channel x_channel out dc 0 ac 1
iinj_channel 0 x_channel dc 0 ac 0
xfb out tap vcm vss feedback
xservo vdd vss vbp vbpc out vcm nn fast pd servo
cnext out vss 2.5p
xep vcm inp electrode
xen vcm inn electrode

.nodeset v(outf)={vdd/2} v(out)={vdd/2} v(nn)={vdd/2}

* high-impedance nodes of both dda copies and of the servo
.nodeset v(vbp)={vdd-0.76} v(vbpc)={vdd-1.07} v(vbpf)={vdd-0.76} v(vbpcf)={vdd-1.07} v(tap)={vdd/2}
.nodeset v(xdda.o1)=0.66 v(xdda.o1x)=1.05
.nodeset v(xdda.x1.tail_a)={vdd/2+0.69}
.nodeset v(xdda.x1.tail_b)={vdd/2+0.69}
.nodeset v(xdda.x1.tca)={vdd-0.26}
.nodeset v(xdda.x1.tcb)={vdd-0.26}
.nodeset v(xdda.x2.lc)={vdd-0.26}
.nodeset v(xservo.tail)={vdd/2+0.64} v(xservo.tail_s)={vdd-0.26}
.nodeset v(xservo.dref)=0.5 v(xservo.dsense)=0.5 v(xservo.pref)={vdd-0.62} v(xservo.psense)={vdd-0.44} v(xservo.nsink)=0.35
.nodeset v(xservo.keep_ref_1)={vdd-0.015} v(xservo.keep_ref_2)={vdd-0.034} v(xservo.keep_ref_3)={vdd-0.062}
.nodeset v(xservo.keep_sense_1)={vdd-0.015} v(xservo.keep_sense_2)={vdd-0.034} v(xservo.keep_sense_3)={vdd-0.062}
.nodeset v(xservo.divref_1)={vdd-0.0068} v(xservo.divref_2)={vdd-0.015} v(xservo.divref_3)={vdd-0.027} v(xservo.divref_4)={vdd-0.046}
.nodeset v(xservo.divsense_1)=0.0065 v(xservo.divsense_2)=0.015 v(xservo.divsense_3)=0.026 v(xservo.divsense_4)=0.045
.nodeset v(xservo.fast_b)={vdd} v(xservo.fast_buf)=0 v(xservo.fast_gate)={vdd} v(xservo.fast_slew)={vdd} v(xservo.tail_fs)={vdd} v(xservo.pd_b)={vdd}
.nodeset v(xbias.pd_b)={vdd} v(xbias.iref_sw)={vdd-1.07}
.nodeset v(xddaf.o1)=0.66 v(xddaf.o1x)=1.05
.nodeset v(xddaf.x1.tail_a)={vdd/2+0.69}
.nodeset v(xddaf.x1.tail_b)={vdd/2+0.69}
.nodeset v(xddaf.x1.tca)={vdd-0.26}
.nodeset v(xddaf.x1.tcb)={vdd-0.26}
.nodeset v(xddaf.x2.lc)={vdd-0.26}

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
