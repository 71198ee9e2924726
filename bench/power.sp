channel supply power from a settled transient

.include bench/pins.spice
.include bench/supplies.spice
.include bench/electrode.spice
.include netlist/channel.spice

vsn sn vcm dc 0
vsp sp sn dc 0
xep sp inp electrode
xen sn inn electrode
xch vdd vss iref vcm inp inn out fast pd channel
cnext out vss 2p

.nodeset v(out)={vdd/2} v(xch.nn)={vdd/2}
.include bench/channel_nodesets.spice

.control
set num_threads=1
tran 10u 4m
write power.raw v(vdd) i(vdd) v(out)
.endc
.end
