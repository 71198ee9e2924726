servo sign with out 10 mV above vcm

.param vsup={vdd}

* the servo's currents are tens of pA, far below the default abstol
.option abstol=1e-16

vdd vdd 0 {vsup}
vss vss 0 0
iref iref vss 1u
riref iref vss 100meg
.include bench/pins.spice
xbias vdd vss iref vbp vbpc pd bias

* quiet vcm through 1 kohm, out steps 10 mV above it
vcmq vcmq vss {vsup/2}
rcm vcmq vcm 1k
vstep outq vcmq pwl(0 0 0.2m 0 0.3m 10m)
rout outq out 1k

xservo vdd vss vbp vbpc out vcm nn fast pd servo

* dda feedback-pair gate, taken as 2 pF
xcgate nn vss cap_cmim w=36.5u l=36.5u

* nn starts at vcm, as c_s leaves it at power-up, and is free from t = 0
.ic v(nn)={vsup/2}

.tran 10u 6m 0 10u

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
run

* nn against vcm on a 10 us grid, slope from 2 ms to 6 ms
linearize v(nn) v(vcm)
let nn_rel = v(nn)-v(vcm)
let nn_slope_v_per_s = (nn_rel[600]-nn_rel[200])/4m
let nn_drop_mv = -1e3*nn_rel[600]
echo "nn_slope_v_per_s = $&nn_slope_v_per_s"
echo "nn_drop_mv = $&nn_drop_mv"
.endc
.end
