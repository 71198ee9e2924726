buffered first-order band-pass for the raw-file tests
* 100 hz high-pass, gain of 21, 5 khz low-pass; the vcvs keeps the sections apart
vin in 0 dc 0 ac 1 sin(0 1m 1k)
c1 in a 1.591549u
r1 a 0 1k
e1 b 0 a 0 21
r2 b out 10k
c2 out 0 3.183099n

.control
set num_threads=1

* every plot goes to a binary and an ascii file
ac dec 50 1 1meg
write band_pass.raw v(out) i(vin)
set filetype=ascii
write band_pass_ascii.raw v(out) i(vin)

* noise leaves two plots, the integrated one current
noise v(out) vin dec 50 1 1meg
set appendwrite
set filetype=binary
write band_pass.raw all
set filetype=ascii
write band_pass_ascii.raw all
setplot noise1
set filetype=binary
write band_pass.raw all
set filetype=ascii
write band_pass_ascii.raw all

tran 10u 5m
set filetype=binary
write band_pass.raw v(out) v(in)
set filetype=ascii
write band_pass_ascii.raw v(out) v(in)
.endc
.end
