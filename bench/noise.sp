channel input-referred noise, inputs shorted by the 0 V source

.include bench/pins.spice
.include bench/supplies.spice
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
* keep each device's share for the servo and load figures
set noiseall
op
write noise.raw v(out) v(xch.nn)
set appendwrite
noise v(out) vsp dec 20 10 100k 1
setplot noise1
write noise.raw all
ac dec 20 10 100k
write noise.raw v(out) v(sp) v(sn)
.endc
.end
