servo transfer with nn held at vcm

.param vsup={vdd}

* the servo's currents are tens of pA, far below the default abstol
.option abstol=1e-16

vdd vdd 0 {vsup}
vss vss 0 0
iref iref vss 1u
riref iref vss 100meg
xbias vdd vss iref vbp vbpc bias

* quiet vcm through 1 kohm, out stacked on it
vcmq vcmq vss {vsup/2}
rcm vcmq vcm 1k
vdiff outq vcmq 0
rout outq out 1k

* servo under test, nn held at vcm through an ammeter
vsupply vdd servo_vdd 0
xservo servo_vdd vss vbp vbpc out vcm nn servo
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
let i_high = i(vhold)
let gm_high = -deriv(i_high)
dc vdiff 0 $low_end -1m
let i_low = i(vhold)
let gm_low = -deriv(i_low)

* gm through zero from the first step either side, current into nn positive
let gm_zero = (dc2.i_low[1]-dc1.i_high[1])/2m
let i_zero = dc1.i_high[0]

* linear range, the nearer side where gm falls to half, in 1 mV steps
let high_side = mean(dc1.gm_high gt gm_zero/2)*length(dc1.gm_high)
let low_side = mean(dc2.gm_low gt gm_zero/2)*length(dc2.gm_low)

let gm_s_ns = gm_zero*1e9
let i_nn_max_pa = vecmax(dc2.i_low)*1e12
let i_nn_min_pa = vecmin(dc1.i_high)*1e12
let i_zero_pa = i_zero*1e12
let linear_range_mv = min(low_side, high_side)
let i_leak_source_pa = dc1.i(vleaksource)[0]*1e12
let i_leak_sink_pa = dc1.i(vleaksink)[0]*1e12
let i_supply_ua = dc1.i(vsupply)[0]*1e6
* nominal c_s is six 70.7 um cmim units and their bottom plates to the shield, 46.5 pF
let f_low_est_hz = gm_zero/(2*pi*46.5e-12/21)
* out comes to rest where the servo's current is zero
let rest_offset_mv = i_zero/gm_zero*1e3
echo "gm_s_ns = $&gm_s_ns"
echo "i_nn_max_pa = $&i_nn_max_pa"
echo "i_nn_min_pa = $&i_nn_min_pa"
echo "i_zero_pa = $&i_zero_pa"
echo "linear_range_mv = $&linear_range_mv"
echo "f_low_est_hz = $&f_low_est_hz"
echo "rest_offset_mv = $&rest_offset_mv"
echo "i_leak_source_pa = $&i_leak_source_pa"
echo "i_leak_sink_pa = $&i_leak_sink_pa"
echo "i_supply_ua = $&i_supply_ua"
.endc
.end
