channel supply rejection at 1 kHz from either rail, vcm quiet

.param vsup={vdd}
vdd vdd 0 dc {vsup} ac 0
vss vss 0 dc 0 ac 0
iref iref vss 1u
riref iref vss 100meg
vcmq vcmq 0 {vsup/2}
rvcm vcmq vcm 1k

.include bench/pins.spice
.include bench/electrode.spice
.include netlist/channel.spice

vsn sn vcm dc 0
vsp sp sn dc 0 ac 1
xep sp inp electrode
xen sn inn electrode
xch vdd vss iref vcm inp inn out fast pd channel
cnext out vss 2p

.nodeset v(out)={vdd/2} v(xch.nn)={vdd/2}
.include bench/channel_nodesets.spice

.control
set num_threads=1
op
write psrr.raw v(out) v(xch.nn)
set appendwrite
ac lin 3 900 1.1k
write psrr.raw v(out) v(sp) v(sn)
alter vsp acmag = 0
alter vdd acmag = 1
ac lin 3 900 1.1k
write psrr.raw v(out) v(vdd)
alter vdd acmag = 0
alter vss acmag = 1
ac lin 3 900 1.1k
write psrr.raw v(out) v(vss)
.endc
.end
