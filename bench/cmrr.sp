channel common-mode rejection at 1 kHz

.include bench/pins.spice
.include bench/supplies.spice
.include bench/electrode.spice
.include netlist/channel.spice

* common-mode source under both electrodes, differential source between them
vcmac cmx vcm dc 0 ac 0
vsn sn cmx dc 0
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
write cmrr.raw v(out) v(xch.nn)
set appendwrite
ac lin 3 900 1.1k
write cmrr.raw v(out) v(sp) v(sn)
alter vsp acmag = 0
alter vcmac acmag = 1
ac lin 3 900 1.1k
write cmrr.raw v(out) v(cmx) v(vcm)
.endc
.end
