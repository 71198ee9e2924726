channel gain at 1 kHz under a dc electrode offset of either sign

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
foreach offset 0 0.05 -0.05
  alter vsp dc = $offset
  op
  write offset.raw v(out) v(vcm) v(xch.nn)
  set appendwrite
  ac lin 3 900 1.1k
  write offset.raw v(out) v(sp) v(sn)
end
.endc
.end
