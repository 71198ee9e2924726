channel power-down for 100 ms and wake-up with fast settle for its first 2 ms

vdd vdd 0 {vdd}
vss vss 0 0

* truncation error held seven times tighter than ngspice's default, without which the tile's
* fast-corner run stopped with a timestep too small where fast falls
.option trtol=1

* the chip's bias sinks iref through an nmos mirror, through an ammeter
isink 0 sinkd 1u
xsinkd sinkd sinkd vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* the chip's bias line to the array, without which the sink's gate stopped the transient
* with a timestep too small
csinkd sinkd vss 1p
xsinkm iref_sink sinkd vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
viref iref iref_sink 0
riref iref vss 100meg
vcmq vcmq 0 {vdd/2}
rvcm vcmq vcm 1k

* pd high from 1 to 101 ms, fast high for the first 2 ms after it falls, 1 kohm and 1 us edges
vpd pd_drive vss dc 0 pwl(0 0 1m 0 1.001m {vdd} 101m {vdd} 101.001m 0)
rpd pd_drive pd 1k
vfast fast_drive vss dc 0 pwl(0 0 101m 0 101.001m {vdd} 103m {vdd} 103.001m 0)
rfast fast_drive fast 1k

.include bench/electrode.spice
.include netlist/channel.spice

* the tone starts 1 ms before the wake, so the power-down itself runs in long steps
* A second run without it gives out's own wake transient, which the post takes off the first,
* because fast's release steps out's level within one tone period.
.param tone=100u
vsn sn vcm dc 0
vsp sp sn dc 0 ac 1 sin(0 {tone} 1k 100m)
xep sp inp electrode
xen sn inn electrode
xch vdd vss iref vcm inp inn out fast pd channel
cnext out vss 2p

.nodeset v(out)={vdd/2} v(xch.nn)={vdd/2} v(sinkd)=0.75 v(iref)={vdd-1.2}
.include bench/channel_nodesets.spice

.control
set num_threads=1
op
write power_down.raw v(out) v(xch.nn)
set appendwrite
ac lin 3 900 1.1k
write power_down.raw v(out) v(sp) v(sn)
tran 20u 108m
write power_down.raw v(out) v(xch.nn) v(vcm) i(vdd) i(vcmq) i(viref) i(vpd) i(vfast)
alterparam tone = 0
reset
tran 20u 108m
write power_down.raw v(out) v(xch.nn)
.endc
.end
