channel recovery from a 50 mV electrode offset step under a 100 uV 1 kHz tone

.param stepv=0.05
.include bench/pins.spice
.include bench/supplies.spice
.include bench/electrode.spice
.include netlist/channel.spice

* tone and offset step in series between the electrodes, 10 us edge
vsn sn vcm dc 0
vstep sx sn dc 0 pwl(0 0 5m 0 5.01m {stepv})
vsp sp sx dc 0 ac 1 sin(0 100u 1k)
xep sp inp electrode
xen sn inn electrode
xch vdd vss iref vcm inp inn out fast pd channel
cnext out vss 2p

.nodeset v(out)={vdd/2} v(xch.nn)={vdd/2}
.include bench/channel_nodesets.spice

.control
set num_threads=1
op
write step.raw v(out) v(xch.nn)
set appendwrite
ac lin 3 900 1.1k
write step.raw v(out) v(sp) v(sx)
foreach sign 1 -1
  alterparam stepv = {0.05 * $sign}
  reset
  tran 5u 42m
  write step.raw v(out) v(xch.nn) v(sp) v(sn)
end
.endc
.end
