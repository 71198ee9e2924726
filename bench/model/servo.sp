servo for the channel model: transfer, admittance at nn and noise current with nn held at vcm, transfer and gm again with fast high

.param vsup={vdd} fast_level=0

* the servo's currents are tens of pA, far below the default abstol
.option abstol=1e-16

vdd vdd 0 {vsup}
vss vss 0 0
iref iref vss 1u
riref iref vss 100meg

* mode pins from the chip's controller
vfast fast_drive vss {fast_level*vsup}
rfast fast_drive fast 1k
vpd pd_drive vss 0
rpd pd_drive pd 1k

xbias vdd vss iref vbp vbpc pd bias

* quiet vcm through 1 kohm, out stacked on it
vcmq vcmq vss {vsup/2}
rcm vcmq vcm 1k
vdiff outq vcmq dc 0 ac 0
rout outq out 1k

* nn held at vcm through an ammeter, its current copied to a voltage for .noise
xservo vdd vss vbp vbpc out vcm nn fast pd servo
vhold nn vcm dc 0 ac 0
hsense sense vss vhold 1

* high-impedance nodes, at their typical levels
.nodeset v(vbp)={vdd-0.76} v(vbpc)={vdd-1.07}
.nodeset v(xservo.tail)={vdd/2+0.64} v(xservo.tail_s)={vdd-0.26}
.nodeset v(xservo.dref)=0.5 v(xservo.dsense)=0.5 v(xservo.pref)={vdd-0.62} v(xservo.psense)={vdd-0.44} v(xservo.nsink)=0.35
.nodeset v(xservo.keep_ref_1)={vdd-0.015} v(xservo.keep_ref_2)={vdd-0.034} v(xservo.keep_ref_3)={vdd-0.062}
.nodeset v(xservo.keep_sense_1)={vdd-0.015} v(xservo.keep_sense_2)={vdd-0.034} v(xservo.keep_sense_3)={vdd-0.062}
.nodeset v(xservo.divref_1)={vdd-0.0068} v(xservo.divref_2)={vdd-0.015} v(xservo.divref_3)={vdd-0.027} v(xservo.divref_4)={vdd-0.046}
.nodeset v(xservo.divsense_1)=0.0065 v(xservo.divsense_2)=0.015 v(xservo.divsense_3)=0.026 v(xservo.divsense_4)=0.045
.nodeset v(xservo.fast_b)={vdd*(1-fast_level)} v(xservo.fast_buf)={vdd*fast_level} v(xservo.fast_gate)={vdd-1.07*fast_level} v(xservo.fast_slew)={vdd} v(xservo.tail_fs)={vdd-0.26*fast_level} v(xservo.pd_b)={vdd}
.nodeset v(xbias.pd_b)={vdd} v(xbias.iref_sw)={vdd-1.07}

.control
set num_threads=1

* the operating point is solved at balance, because a failed one falls back with 1 pS of gmin left on every drain
op
write servo.raw i(vhold)
set appendwrite

* transfer, out swept outward from vcm in two halves, to 0.2 V and vdd - 0.25 V
let high_end = v(vcmq)-0.25
let low_end = 0.2-v(vcmq)
set high_end = $&high_end
set low_end = $&low_end
dc vdiff 0 $high_end 1m
write servo.raw i(vhold) v(out) v(vcm)
dc vdiff 0 $low_end -1m
write servo.raw i(vhold) v(out) v(vcm)

* admittance at nn, then the transconductance against frequency
alter vhold acmag = 1
ac dec 10 10 100k
write servo.raw i(vhold)
alter vhold acmag = 0
alter vdiff acmag = 1
ac dec 10 10 100k
write servo.raw i(vhold) v(out) v(vcm)

* current noise into nn
noise v(sense) vdiff dec 20 10 100k 1
setplot previous
write servo.raw onoise_spectrum

* transfer and transconductance again with fast high
alterparam fast_level = 1
reset
op
dc vdiff 0 $high_end 1m
write servo.raw i(vhold) v(out) v(vcm)
dc vdiff 0 $low_end -1m
write servo.raw i(vhold) v(out) v(vcm)
alter vhold acmag = 0
alter vdiff acmag = 1
ac dec 10 10 100k
write servo.raw i(vhold) v(out) v(vcm)
.endc
.end
