servo loop gain by tian's injection at nn, fast settle low and high

.param fast_level=0
.include bench/supplies.spice
.include bench/electrode.spice

* mode pins from the chip's controller
vfast fast_drive vss {fast_level*vdd}
rfast fast_drive fast 1k
vpd pd_drive vss 0
rpd pd_drive pd 1k

* the blocks of channel.spice with the probe between the servo and the dda's nn pin
xbias vdd vss iref vbp vbpc pd bias
xdda vdd vss vbp vbpc inp inn tap nn out vcm pd dda
xfb out tap vcm vss feedback
xservo vdd vss vbp vbpc out vcm x_servo fast pd servo
vinj_servo x_servo nn dc 0 ac 1
iinj_servo 0 x_servo dc 0 ac 0
cnext out vss 2.5p
xep vcm inp electrode
xen vcm inn electrode

* copies of the off leg's cascode and of one tail unit, set to the servo's node voltages
* after the operating point, because device currents inside an extracted cell cannot be read
vcopy_gate copy_gate vss {vdd}
vcopy_source copy_source vss {vdd}
vcopy_drain copy_drain vss {vdd/2}
xcopy_leg copy_drain copy_gate copy_source vdd sg13_hv_pmos w=14u l=1u ng=14 as=2.96p ad=2.66p ps=21.92u pd=19.32u
vcopy_tail_gate copy_tail_gate vss {vdd}
vcopy_tail_cgate copy_tail_cgate vss {vdd}
vcopy_tail_drain copy_tail_drain vss {vdd/2}
xcopy_tail copy_tail_mid copy_tail_gate vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy_tailc copy_tail_drain copy_tail_cgate copy_tail_mid vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.nodeset v(out)={vdd/2} v(nn)={vdd/2} v(x_servo)={vdd/2}
.nodeset v(vbp)={vdd-0.76} v(vbpc)={vdd-1.07} v(tap)={vdd/2}
.nodeset v(xdda.o1)=0.66 v(xdda.o1x)=1.05
.nodeset v(xdda.x1.tail_a)={vdd/2+0.69}
.nodeset v(xdda.x1.tail_b)={vdd/2+0.69}
.nodeset v(xdda.x1.tca)={vdd-0.26}
.nodeset v(xdda.x1.tcb)={vdd-0.26}
.nodeset v(xdda.x2.lc)={vdd-0.26}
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

* the off leg's leakage into the tail, against the tail's own current
op
let leg_gate = v(xservo.fast_gate)
let leg_source = v(xservo.tail_fs)
let leg_drain = v(xservo.tail)
let tail_gate = v(vbp)
let tail_cgate = v(vbpc)
alter vcopy_gate dc = leg_gate
alter vcopy_source dc = leg_source
alter vcopy_drain dc = leg_drain
alter vcopy_tail_gate dc = tail_gate
alter vcopy_tail_cgate dc = tail_cgate
alter vcopy_tail_drain dc = leg_drain
op
let leak_pa = i(vcopy_drain) * 1e12
let tail_na = i(vcopy_tail_drain) * 1e9
echo "leg_leak_pa = $&leak_pa"
echo "tail_na = $&tail_na"
foreach level 0 1
  alterparam fast_level = $level
  reset
  op
  write servo_loop.raw v(out) v(nn)
  set appendwrite
  alter vinj_servo acmag = 1
  alter iinj_servo acmag = 0
  ac dec 50 0.1 10meg
  write servo_loop.raw v(x_servo) i(vinj_servo)
  alter vinj_servo acmag = 0
  alter iinj_servo acmag = 1
  ac dec 50 0.1 10meg
  write servo_loop.raw v(x_servo) i(vinj_servo)
end
.endc
.end
