channel ac response through the electrodes

.include bench/pins.spice
.include bench/supplies.spice
.include bench/electrode.spice
.include netlist/channel.spice

* differential source floats on inn's electrode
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
write ac.raw v(out) v(xch.nn)
set appendwrite
ac dec 40 1 10meg
write ac.raw v(out) v(sp) v(sn)
.endc
.end
