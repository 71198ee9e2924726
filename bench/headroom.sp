dda tail headroom with an offset electrode, and output swing

.param vsup={vdd}
vdd vdd 0 {vsup}
vss vss 0 0

* bias
iref iref vss 1u
riref iref vss 100meg
.include bench/pins.spice
xbias vdd vss iref vbp vbpc pd bias

* quiet common mode
vq q vss {vsup/2}
rq q vcm 1k

* electrodes and the reference input, nn set where the servo would hold out at vcm
vp pp vcm dc 50m
vn pn vcm dc 0
vnn nn vcm dc -50m

* dda in the channel configuration, servo tail loaded by out
xdda vdd vss vbp vbpc pp pn tap nn out vcm pd dda
xfb out tap vcm vss feedback
cl out vss 2p
xservo vdd vss vbp vbpc out vcm nn fast pd servo

* copies of the tail devices
* Device names inside the cells are lost once the dda is extracted, while bench-level names
* survive, so vdss is read from these copies. Each pair has the geometry of one tail and its
* cascode, which they must follow, and is set to their terminal voltages after every operating point.
vcopy_gate copy_gate vss {vsup}
vcopy_cgate copy_cgate vss {vsup}

xcopy_bias  copy_bias_mid   copy_gate vdd vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xcopy_biasc copy_bias_drain copy_cgate copy_bias_mid vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
vcopy_bias_mid copy_bias_mid vss {vsup}
vcopy_bias_drain copy_bias_drain vss {vsup}

xcopy_tail_a  copy_tail_a_mid   copy_gate vdd vdd sg13_hv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
xcopy_tail_ac copy_tail_a_drain copy_cgate copy_tail_a_mid vdd sg13_hv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
vcopy_tail_a_mid copy_tail_a_mid vss {vsup}
vcopy_tail_a_drain copy_tail_a_drain vss {vsup}

xcopy_tail_b  copy_tail_b_mid   copy_gate vdd vdd sg13_hv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
xcopy_tail_bc copy_tail_b_drain copy_cgate copy_tail_b_mid vdd sg13_hv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
vcopy_tail_b_mid copy_tail_b_mid vss {vsup}
vcopy_tail_b_drain copy_tail_b_drain vss {vsup}

xcopy_load  copy_load_mid   copy_gate vdd vdd sg13_hv_pmos w=80u l=2u ng=10 as=17.6p ad=15.2p ps=100u pd=83.8u
xcopy_loadc copy_load_drain copy_cgate copy_load_mid vdd sg13_hv_pmos w=80u l=1u ng=10 as=17.6p ad=15.2p ps=100u pd=83.8u
vcopy_load_mid copy_load_mid vss {vsup}
vcopy_load_drain copy_load_drain vss {vsup}

xcopy_servo  copy_servo_mid   copy_gate vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy_servoc copy_servo_drain copy_cgate copy_servo_mid vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vcopy_servo_mid copy_servo_mid vss {vsup}
vcopy_servo_drain copy_servo_drain vss {vsup}

* high-impedance nodes, with the tails set midway between the slow and fast corners
.nodeset v(vbp)={vdd-0.76} v(vbpc)={vdd-1.07} v(out)={vdd/2} v(tap)={vdd/2}
.nodeset v(xdda.o1)=0.66 v(xdda.o1x)=1.05
.nodeset v(xdda.x1.tail_a)={vdd/2+0.74}
* tail_b follows the higher of nn and np, so its nodeset moves with nn. Off by the 100 mV between
* the sides, it left newton to gmin stepping at the slow process with 3.6 V at 0 C.
.param nn_offset=-50m
.nodeset v(xdda.x1.tail_b)={vdd/2+0.72+max(nn_offset,0)}
.nodeset v(xdda.x1.tca)={vdd-0.26}
.nodeset v(xdda.x1.tcb)={vdd-0.26}
.nodeset v(xdda.x2.lc)={vdd-0.26}
.nodeset v(xservo.tail)={vdd/2+0.68} v(xservo.tail_s)={vdd-0.26}
.nodeset v(xservo.dref)=0.5 v(xservo.dsense)=0.5 v(xservo.pref)={vdd-0.62} v(xservo.psense)={vdd-0.44} v(xservo.nsink)=0.35
.nodeset v(xservo.keep_ref_1)={vdd-0.015} v(xservo.keep_ref_2)={vdd-0.034} v(xservo.keep_ref_3)={vdd-0.062}
.nodeset v(xservo.keep_sense_1)={vdd-0.015} v(xservo.keep_sense_2)={vdd-0.034} v(xservo.keep_sense_3)={vdd-0.062}
.nodeset v(xservo.divref_1)={vdd-0.0068} v(xservo.divref_2)={vdd-0.015} v(xservo.divref_3)={vdd-0.027} v(xservo.divref_4)={vdd-0.046}
.nodeset v(xservo.divsense_1)=0.0065 v(xservo.divsense_2)=0.015 v(xservo.divsense_3)=0.026 v(xservo.divsense_4)=0.045
.nodeset v(xservo.fast_b)={vdd} v(xservo.fast_buf)=0 v(xservo.fast_gate)={vdd} v(xservo.fast_slew)={vdd} v(xservo.tail_fs)={vdd} v(xservo.pd_b)={vdd}
.nodeset v(xbias.pd_b)={vdd} v(xbias.iref_sw)={vdd-1.07}

.control
set num_threads=1

let bias_main_vds = vector(2)
let bias_cascode_vds = vector(2)
let bias_main_mv = vector(2)
let bias_cascode_mv = vector(2)
let tail_a_main_vds = vector(2)
let tail_a_cascode_vds = vector(2)
let tail_a_main_mv = vector(2)
let tail_a_cascode_mv = vector(2)
let tail_b_main_vds = vector(2)
let tail_b_cascode_vds = vector(2)
let tail_b_main_mv = vector(2)
let tail_b_cascode_mv = vector(2)
let load_main_vds = vector(2)
let load_cascode_vds = vector(2)
let load_main_mv = vector(2)
let load_cascode_mv = vector(2)
let servo_main_vds = vector(2)
let servo_cascode_vds = vector(2)
let servo_main_mv = vector(2)
let servo_cascode_mv = vector(2)

* side 0 has pp at vcm + 50 mV, side 1 has pn there
foreach side 0 1
  if $side = 0
    alterparam nn_offset = -50m
    reset
    alter vp dc = 50m
    alter vn dc = 0
    alter vnn dc = -50m
  else
    alterparam nn_offset = 50m
    reset
    alter vp dc = 0
    alter vn dc = 50m
    alter vnn dc = 50m
  end
  op
  let out_v = v(out)
  if $side = 0
    echo "out_plus_v = $&out_v"
  else
    echo "out_minus_v = $&out_v"
  end

  let node = v(vbp)
  alter vcopy_gate dc = $&node
  let node = v(vbpc)
  alter vcopy_cgate dc = $&node

  let node = v(xbias.ref_s)
  alter vcopy_bias_mid dc = $&node
  let node = v(vbp)
  alter vcopy_bias_drain dc = $&node
  let bias_main_vds[$side] = v(vdd) - v(xbias.ref_s)
  let bias_cascode_vds[$side] = v(xbias.ref_s) - v(vbp)
  let node = v(xdda.x1.tca)
  alter vcopy_tail_a_mid dc = $&node
  let node = v(xdda.x1.tail_a)
  alter vcopy_tail_a_drain dc = $&node
  let tail_a_main_vds[$side] = v(vdd) - v(xdda.x1.tca)
  let tail_a_cascode_vds[$side] = v(xdda.x1.tca) - v(xdda.x1.tail_a)
  let node = v(xdda.x1.tcb)
  alter vcopy_tail_b_mid dc = $&node
  let node = v(xdda.x1.tail_b)
  alter vcopy_tail_b_drain dc = $&node
  let tail_b_main_vds[$side] = v(vdd) - v(xdda.x1.tcb)
  let tail_b_cascode_vds[$side] = v(xdda.x1.tcb) - v(xdda.x1.tail_b)
  let node = v(xdda.x2.lc)
  alter vcopy_load_mid dc = $&node
  let node = v(out)
  alter vcopy_load_drain dc = $&node
  let load_main_vds[$side] = v(vdd) - v(xdda.x2.lc)
  let load_cascode_vds[$side] = v(xdda.x2.lc) - v(out)
  let node = v(xservo.tail_s)
  alter vcopy_servo_mid dc = $&node
  let node = v(xservo.tail)
  alter vcopy_servo_drain dc = $&node
  let servo_main_vds[$side] = v(vdd) - v(xservo.tail_s)
  let servo_cascode_vds[$side] = v(xservo.tail_s) - v(xservo.tail)
  op

  let bias_main_mv[$side] = (bias_main_vds[$side] - @n.xcopy_bias.nsg13_hv_pmos[vdss])*1e3
  let bias_cascode_mv[$side] = (bias_cascode_vds[$side] - @n.xcopy_biasc.nsg13_hv_pmos[vdss])*1e3
  let tail_a_main_mv[$side] = (tail_a_main_vds[$side] - @n.xcopy_tail_a.nsg13_hv_pmos[vdss])*1e3
  let tail_a_cascode_mv[$side] = (tail_a_cascode_vds[$side] - @n.xcopy_tail_ac.nsg13_hv_pmos[vdss])*1e3
  let tail_b_main_mv[$side] = (tail_b_main_vds[$side] - @n.xcopy_tail_b.nsg13_hv_pmos[vdss])*1e3
  let tail_b_cascode_mv[$side] = (tail_b_cascode_vds[$side] - @n.xcopy_tail_bc.nsg13_hv_pmos[vdss])*1e3
  let load_main_mv[$side] = (load_main_vds[$side] - @n.xcopy_load.nsg13_hv_pmos[vdss])*1e3
  let load_cascode_mv[$side] = (load_cascode_vds[$side] - @n.xcopy_loadc.nsg13_hv_pmos[vdss])*1e3
  let servo_main_mv[$side] = (servo_main_vds[$side] - @n.xcopy_servo.nsg13_hv_pmos[vdss])*1e3
  let servo_cascode_mv[$side] = (servo_cascode_vds[$side] - @n.xcopy_servoc.nsg13_hv_pmos[vdss])*1e3
end

* vds - vdsat, the least over both sides
let bias_main_margin_mv = vecmin(bias_main_mv)
echo "bias_main_margin_mv = $&bias_main_margin_mv"
let bias_cascode_margin_mv = vecmin(bias_cascode_mv)
echo "bias_cascode_margin_mv = $&bias_cascode_margin_mv"
let tail_a_main_margin_mv = vecmin(tail_a_main_mv)
echo "tail_a_main_margin_mv = $&tail_a_main_margin_mv"
let tail_a_cascode_margin_mv = vecmin(tail_a_cascode_mv)
echo "tail_a_cascode_margin_mv = $&tail_a_cascode_margin_mv"
let tail_b_main_margin_mv = vecmin(tail_b_main_mv)
echo "tail_b_main_margin_mv = $&tail_b_main_margin_mv"
let tail_b_cascode_margin_mv = vecmin(tail_b_cascode_mv)
echo "tail_b_cascode_margin_mv = $&tail_b_cascode_margin_mv"
let load_main_margin_mv = vecmin(load_main_mv)
echo "load_main_margin_mv = $&load_main_margin_mv"
let load_cascode_margin_mv = vecmin(load_cascode_mv)
echo "load_cascode_margin_mv = $&load_cascode_margin_mv"
let servo_main_margin_mv = vecmin(servo_main_mv)
echo "servo_main_margin_mv = $&servo_main_margin_mv"
let servo_cascode_margin_mv = vecmin(servo_cascode_mv)
echo "servo_cascode_margin_mv = $&servo_cascode_margin_mv"
let margins = vector(10)
let margins[0] = bias_main_margin_mv
let margins[1] = bias_cascode_margin_mv
let margins[2] = tail_a_main_margin_mv
let margins[3] = tail_a_cascode_margin_mv
let margins[4] = tail_b_main_margin_mv
let margins[5] = tail_b_cascode_margin_mv
let margins[6] = load_main_margin_mv
let margins[7] = load_cascode_margin_mv
let margins[8] = servo_main_margin_mv
let margins[9] = servo_cascode_margin_mv
let tail_margin_mv = vecmin(margins)
echo "tail_margin_mv = $&tail_margin_mv"

* output swing, no offset
* each half is swept outward from vcm, so that its first point is solved from the nodesets
alter vp dc = 0
alter vn dc = 0
alter vnn dc = 0
dc vp -2m 100m 1m
write headroom.raw v(out)
set appendwrite
dc vp 2m -100m -1m
write headroom.raw v(out)
.endc
.end
