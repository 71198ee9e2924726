channel power-up with both mode pins floating, and with pd held high and then released

* pd_driven picks the run: 0 leaves fast and pd floating, 1 drives pd high from the start and
* releases it at 5 ms with fast high for its first 2 ms
.param pd_driven=0
vdd vdd 0 dc {vdd} pwl(0 0 100u {vdd})
vss vss 0 0

* the chip's bias sinks iref through an nmos mirror
isink 0 sinkd dc 1u pwl(0 0 100u 1u)
xsinkd sinkd sinkd vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* the chip's bias line to the array, without which the sink's gate stopped the transient
* with a timestep too small
csinkd sinkd vss 1p
xsinkm iref sinkd vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
riref iref vss 100meg
vcmq vcmq 0 dc {vdd/2} pwl(0 0 100u {vdd/2})
rvcm vcmq vcm 1k

* mode pins from the chip's controller, 1 kohm and 1 us edges, or 100 Gohm for a floating pin
vpd pd_drive vss dc 0 pwl(0 0 100u {vdd} 5m {vdd} 5.001m 0)
rpd pd_drive pd {1k + (1 - pd_driven) * 100g}
vfast fast_drive vss dc 0 pwl(0 0 5m 0 5.001m {vdd} 7m {vdd} 7.001m 0)
rfast fast_drive fast {1k + (1 - pd_driven) * 100g}

.include bench/electrode.spice
.include netlist/channel.spice

vsn sn vcm dc 0
vsp sp sn dc 0 ac 1 sin(0 100u 1k)
xep sp inp electrode
xen sn inn electrode
xch vdd vss iref vcm inp inn out fast pd channel
cnext out vss 2p

.nodeset v(out)={vdd/2} v(xch.nn)={vdd/2} v(sinkd)=0.75 v(iref)={vdd-1.2}
.include bench/channel_nodesets.spice

.ic v(out)=0 v(xch.nn)=0 v(sinkd)=0 v(iref)=0 v(fast)=0 v(pd)=0
.include bench/channel_discharged.spice

.control
set num_threads=1
op
write mode_startup.raw v(out) v(xch.nn)
set appendwrite
ac lin 3 900 1.1k
write mode_startup.raw v(out) v(sp) v(sn)
tran 5u 10m uic
write mode_startup.raw v(out) v(fast) v(pd) i(vdd)
alterparam pd_driven = 1
reset
tran 5u 15m uic
write mode_startup.raw v(out) v(fast) v(pd) i(vdd)
.endc
.end
