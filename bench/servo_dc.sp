servo transfer with nn held at vcm

.param vsup={vdd}

* the servo's currents are tens of pA, far below the default abstol
.option abstol=1e-16

vdd vdd 0 {vsup}
vss vss 0 0
iref iref vss 1u
riref iref vss 100meg
.include bench/pins.spice
xbias vdd vss iref vbp vbpc pd bias

* quiet vcm through 1 kohm, out stacked on it
vcmq vcmq vss {vsup/2}
rcm vcmq vcm 1k
vdiff outq vcmq 0
rout outq out 1k

* servo under test, nn held at vcm through an ammeter
vsupply vdd servo_vdd 0
xservo servo_vdd vss vbp vbpc out vcm nn fast pd servo
vhold nn vcm 0

* leakage on nn, from copies of xmsource and xmsink held off
* keep them the size of the output devices. A whole unbiased servo was tried here, and its floating mirror nodes sent the operating point to the transient fallback.
xleaksource leak_source vdd vdd vdd sg13_hv_pmos w=2u l=10u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xleaksink leak_sink vss vss vss sg13_hv_nmos w=2u l=10u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
vleaksource leak_source vcm 0
vleaksink leak_sink vcm 0

* high-impedance nodes, at their typical levels
.nodeset v(vbp)={vdd-0.76} v(vbpc)={vdd-1.07}
.nodeset v(xservo.tail)={vdd/2+0.64} v(xservo.tail_s)={vdd-0.26}
.nodeset v(xservo.dref)=0.5 v(xservo.dsense)=0.5 v(xservo.pref)={vdd-0.62} v(xservo.psense)={vdd-0.44} v(xservo.nsink)=0.35
.nodeset v(xservo.keep_ref_1)={vdd-0.015} v(xservo.keep_ref_2)={vdd-0.034} v(xservo.keep_ref_3)={vdd-0.062}
.nodeset v(xservo.keep_sense_1)={vdd-0.015} v(xservo.keep_sense_2)={vdd-0.034} v(xservo.keep_sense_3)={vdd-0.062}
.nodeset v(xservo.divref_1)={vdd-0.0068} v(xservo.divref_2)={vdd-0.015} v(xservo.divref_3)={vdd-0.027} v(xservo.divref_4)={vdd-0.046}
.nodeset v(xservo.divsense_1)=0.0065 v(xservo.divsense_2)=0.015 v(xservo.divsense_3)=0.026 v(xservo.divsense_4)=0.045
.nodeset v(xservo.fast_b)={vdd} v(xservo.fast_buf)=0 v(xservo.fast_gate)={vdd} v(xservo.fast_slew)={vdd} v(xservo.tail_fs)={vdd} v(xservo.pd_b)={vdd}
.nodeset v(xbias.pd_b)={vdd} v(xbias.iref_sw)={vdd-1.07}

.control
set num_threads=1

* out from 0.2 V to vdd - 0.25 V, swept outward from vcm in two halves
* the operating point is solved at balance, because a failed one falls back with 1 pS of gmin left on every drain
op
let high_end = v(vcmq)-0.25
let low_end = 0.2-v(vcmq)
set high_end = $&high_end
set low_end = $&low_end
dc vdiff 0 $high_end 1m
write servo_dc.raw i(vhold)
set appendwrite
dc vdiff 0 $low_end -1m
write servo_dc.raw i(vhold)

* leakage and supply at balance
let i_leak_source_pa = dc1.i(vleaksource)[0]*1e12
let i_leak_sink_pa = dc1.i(vleaksink)[0]*1e12
let i_supply_ua = dc1.i(vsupply)[0]*1e6
echo "i_leak_source_pa = $&i_leak_source_pa"
echo "i_leak_sink_pa = $&i_leak_sink_pa"
echo "i_supply_ua = $&i_supply_ua"
.endc
.end
