feedback divider for the channel model: transfer to the tap and noise there

vss vss 0 0
vcm vcm 0 {vdd/2}
vout out vcm dc 0 ac 1
xfb out tap vcm vss feedback

.control
set num_threads=1
op
ac dec 40 10 10meg
write divider.raw v(tap) v(out) v(vcm)
set appendwrite
noise v(tap) vout dec 20 10 100k 1
setplot previous
write divider.raw onoise_spectrum
.endc
.end
