channel power-up, supply, reference and vcm ramped from zero in 100 us, with and without an electrode offset

.param offsetv=0
vdd vdd 0 dc {vdd} pwl(0 0 100u {vdd})
vss vss 0 0

* the chip's bias sinks iref through an nmos mirror, which cannot pull the pin below vss while
* vdd is still low. An ideal sink there stopped the transient with a timestep too small.
isink 0 sinkd dc 1u pwl(0 0 100u 1u)
xsinkd sinkd sinkd vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsinkm iref sinkd vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
riref iref vss 100meg
vcmq vcmq 0 dc {vdd/2} pwl(0 0 100u {vdd/2})
rvcm vcmq vcm 1k

.include bench/pins.spice
.include bench/electrode.spice
.include netlist/channel.spice

* tone over a dc electrode offset that is there from the start
vsn sn vcm dc 0
voffset sx sn dc {offsetv}
vsp sp sx dc 0 ac 1 sin(0 100u 1k)
xep sp inp electrode
xen sn inn electrode
xch vdd vss iref vcm inp inn out fast pd channel
cnext out vss 2p

.nodeset v(out)={vdd/2} v(xch.nn)={vdd/2} v(sinkd)=0.75 v(iref)={vdd-1.2}
.include bench/channel_nodesets.spice

* uic would start from the nodesets, which leave c_s charged to vdd/2
.ic v(out)=0 v(xch.nn)=0 v(sinkd)=0 v(iref)=0
.include bench/channel_discharged.spice

.control
set num_threads=1
op
write startup.raw v(out) v(xch.nn)
set appendwrite
ac lin 3 900 1.1k
write startup.raw v(out) v(sp) v(sx)
foreach offset 0 0.05 -0.05
  alterparam offsetv = $offset
  reset
  tran 5u 42m uic
  write startup.raw v(out) v(xch.nn) v(vdd)
end
.endc
.end
