channel settling from a 50 mV electrode offset step with fast settle asserted for 2 ms, and the shift of out when fast falls

* fast_low and fast_high bound the fast pulse. The first run starts with fast high and releases
* it at 0.2 ms with no step, the others step at 1 ms with fast high from 1 to 3 ms.
.param stepv=0 fast_start={vdd} fast_rise=0.1m fast_fall=0.2m
.include bench/supplies.spice
.include bench/electrode.spice
.include netlist/channel.spice

* mode pins from the chip's controller, 1 kohm and 1 us edges
vfast fast_drive vss dc {fast_start} pwl(0 {fast_start} {fast_rise} {fast_start} {fast_rise+1u} {vdd} {fast_fall} {vdd} {fast_fall+1u} 0)
rfast fast_drive fast 1k
vpd pd_drive vss 0
rpd pd_drive pd 1k

* offset step between the electrodes, 10 us edge
vsn sn vcm dc 0
vsp sp sn dc 0 pwl(0 0 1m 0 1.01m {stepv})
xep sp inp electrode
xen sn inn electrode
xch vdd vss iref vcm inp inn out fast pd channel
cnext out vss 2p

.nodeset v(out)={vdd/2} v(xch.nn)={vdd/2}
.include bench/channel_nodesets.spice

.control
set num_threads=1
tran 2u 4.2m
write fast_settle.raw v(out) v(xch.nn) v(fast)
set appendwrite
foreach sign 1 -1
  alterparam stepv = {0.05 * $sign}
  alterparam fast_start = 0
  alterparam fast_rise = 1m
  alterparam fast_fall = 3m
  reset
  tran 5u 7m
  write fast_settle.raw v(out) v(xch.nn) v(fast)
end
.endc
.end
