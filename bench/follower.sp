dda follower loop gain by tian's injection at out

.include bench/pins.spice
.include bench/supplies.spice
.include netlist/bias.spice

* out on np at full feedback into the 2 pF load
xbias vdd vss iref vbp vbpc pd bias
xdda vdd vss vbp vbpc vcm vcm out vcm x_follower vcm pd dda
vinj_follower x_follower out dc 0 ac 1
iinj_follower 0 x_follower dc 0 ac 0
cnext out vss 2p

.nodeset v(out)={vdd/2}

.control
set num_threads=1
op
write follower.raw v(out)
set appendwrite
ac dec 50 0.1 100meg
write follower.raw v(x_follower) i(vinj_follower)
alter vinj_follower acmag = 0
alter iinj_follower acmag = 1
ac dec 50 0.1 100meg
write follower.raw v(x_follower) i(vinj_follower)
.endc
.end
