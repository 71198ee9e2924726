* the same nodes discharged, for a transient with uic, which otherwise starts from the nodesets
.ic v(xch.vbp)=0 v(xch.vbpc)=0 v(xch.tap)=0
.ic v(xch.xdda.o1)=0 v(xch.xdda.o1x)=0
.ic v(xch.xdda.x1.tail_a)=0
.ic v(xch.xdda.x1.tail_b)=0
.ic v(xch.xdda.x1.tca)=0
.ic v(xch.xdda.x1.tcb)=0
.ic v(xch.xdda.x2.lc)=0
.ic v(xch.xservo.tail)=0 v(xch.xservo.tail_s)=0
.ic v(xch.xservo.dref)=0 v(xch.xservo.dsense)=0 v(xch.xservo.pref)=0 v(xch.xservo.psense)=0 v(xch.xservo.nsink)=0
.ic v(xch.xservo.keep_ref_1)=0 v(xch.xservo.keep_ref_2)=0 v(xch.xservo.keep_ref_3)=0
.ic v(xch.xservo.keep_sense_1)=0 v(xch.xservo.keep_sense_2)=0 v(xch.xservo.keep_sense_3)=0
.ic v(xch.xservo.divref_1)=0 v(xch.xservo.divref_2)=0 v(xch.xservo.divref_3)=0 v(xch.xservo.divref_4)=0
.ic v(xch.xservo.divsense_1)=0 v(xch.xservo.divsense_2)=0 v(xch.xservo.divsense_3)=0 v(xch.xservo.divsense_4)=0
.ic v(xch.xservo.fast_b)=0 v(xch.xservo.fast_buf)=0 v(xch.xservo.fast_gate)=0 v(xch.xservo.fast_slew)=0 v(xch.xservo.tail_fs)=0
.ic v(xch.xservo.pd_b)=0 v(xch.xbias.pd_b)=0 v(xch.xbias.iref_sw)=0
