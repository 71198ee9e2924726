* nodesets on the high-impedance nodes of xch
* The kit's psp and r3_cmc models have no voltage limiting, so a newton solve that starts these
* nodes at 0 V runs away and ngspice falls back to gmin stepping.
.nodeset v(xch.vbp)={vdd-0.76} v(xch.vbpc)={vdd-1.07} v(xch.tap)={vdd/2}
.nodeset v(xch.xdda.o1)=0.66 v(xch.xdda.o1x)=1.05
.nodeset v(xch.xdda.x1.tail_a)={vdd/2+0.69}
.nodeset v(xch.xdda.x1.tail_b)={vdd/2+0.69}
.nodeset v(xch.xdda.x1.tca)={vdd-0.26}
.nodeset v(xch.xdda.x1.tcb)={vdd-0.26}
.nodeset v(xch.xdda.x2.lc)={vdd-0.26}
.nodeset v(xch.xservo.tail)={vdd/2+0.64} v(xch.xservo.tail_s)={vdd-0.26}
.nodeset v(xch.xservo.dref)=0.5 v(xch.xservo.dsense)=0.5 v(xch.xservo.pref)={vdd-0.62} v(xch.xservo.psense)={vdd-0.44} v(xch.xservo.nsink)=0.35
.nodeset v(xch.xservo.keep_ref_1)={vdd-0.015} v(xch.xservo.keep_ref_2)={vdd-0.034} v(xch.xservo.keep_ref_3)={vdd-0.062}
.nodeset v(xch.xservo.keep_sense_1)={vdd-0.015} v(xch.xservo.keep_sense_2)={vdd-0.034} v(xch.xservo.keep_sense_3)={vdd-0.062}
.nodeset v(xch.xservo.divref_1)={vdd-0.0068} v(xch.xservo.divref_2)={vdd-0.015} v(xch.xservo.divref_3)={vdd-0.027} v(xch.xservo.divref_4)={vdd-0.046}
.nodeset v(xch.xservo.divsense_1)=0.0065 v(xch.xservo.divsense_2)=0.015 v(xch.xservo.divsense_3)=0.026 v(xch.xservo.divsense_4)=0.045
.nodeset v(xch.xservo.fast_b)={vdd} v(xch.xservo.fast_buf)=0 v(xch.xservo.fast_gate)={vdd} v(xch.xservo.fast_slew)={vdd} v(xch.xservo.tail_fs)={vdd}
.nodeset v(xch.xservo.pd_b)={vdd} v(xch.xbias.pd_b)={vdd} v(xch.xbias.iref_sw)={vdd-1.07}
