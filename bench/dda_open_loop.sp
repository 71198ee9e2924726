dda open-loop gain and loop gain at full feedback and with the divider

.param vsup={vdd}
vdd vdd 0 {vsup}
vss vss 0 0

* follower, np on out
iref1 iref1 vss 1u
riref1 iref1 vss 100meg
.include bench/pins.spice
xbias1 vdd vss iref1 vbp1 vbpc1 pd bias
vq1 q1 vss {vsup/2}
rq1 q1 vcm1 1k
xfol vdd vss vbp1 vbpc1 vcm1 vcm1 fout vcm1 fdrv vcm1 pd dda
vifol fout fdrv dc 0 ac 1
iifol vss fout dc 0 ac 0
cfol fout vss 2p

* channel configuration, np on the divider tap
iref2 iref2 vss 1u
riref2 iref2 vss 100meg
xbias2 vdd vss iref2 vbp2 vbpc2 pd bias
vq2 q2 vss {vsup/2}
rq2 q2 vcm2 1k
xdiv vdd vss vbp2 vbpc2 vcm2 vcm2 tap vcm2 ddrv vcm2 pd dda
vidiv dout ddrv dc 0 ac 1
iidiv vss dout dc 0 ac 0
xfb dout tap vcm2 vss feedback
cdiv dout vss 2p

* high-impedance nodes, at their typical levels
.nodeset v(vbp1)={vdd-0.76} v(vbpc1)={vdd-1.07} v(vbp2)={vdd-0.76} v(vbpc2)={vdd-1.07}
.nodeset v(fout)={vdd/2} v(dout)={vdd/2} v(tap)={vdd/2}
.nodeset v(xfol.o1)=0.66 v(xfol.o1x)=1.05
.nodeset v(xfol.x1.tail_a)={vdd/2+0.69}
.nodeset v(xfol.x1.tail_b)={vdd/2+0.69}
.nodeset v(xfol.x1.tca)={vdd-0.26}
.nodeset v(xfol.x1.tcb)={vdd-0.26}
.nodeset v(xfol.x2.lc)={vdd-0.26}
.nodeset v(xdiv.o1)=0.66 v(xdiv.o1x)=1.05
.nodeset v(xdiv.x1.tail_a)={vdd/2+0.69}
.nodeset v(xdiv.x1.tail_b)={vdd/2+0.69}
.nodeset v(xdiv.x1.tca)={vdd-0.26}
.nodeset v(xdiv.x1.tcb)={vdd-0.26}
.nodeset v(xdiv.x2.lc)={vdd-0.26}

.control
set num_threads=1

* tian injection, run 1 with the voltage source, run 2 with the current source
* vi has its positive side and ii its node on the load side, the orientation that this form
* of the formula assumes
ac dec 40 10 1g
write dda_open_loop.raw v(fout) i(vifol) v(dout) i(vidiv)
set appendwrite
set vrun = $curplot
alter vifol acmag = 0
alter vidiv acmag = 0
alter iifol acmag = 1
alter iidiv acmag = 1
ac dec 40 10 1g
write dda_open_loop.raw v(fout) i(vifol) v(dout) i(vidiv)
set irun = $curplot
let t_fol = -1/(1 - 1/(2*({$vrun}.i(vifol)*{$irun}.v(fout) - {$vrun}.v(fout)*{$irun}.i(vifol)) + {$vrun}.v(fout) + {$irun}.i(vifol)))
let t_div = -1/(1 - 1/(2*({$vrun}.i(vidiv)*{$irun}.v(dout) - {$vrun}.v(dout)*{$irun}.i(vidiv)) + {$vrun}.v(dout) + {$irun}.i(vidiv)))
let f = real(frequency)
let n = length(f)

* effective second pole, where the open-loop phase reaches -135 deg
let tph = 180/pi*cph(t_fol)
let p2_mhz = 0
let k = n - 1
while k > 0
  if (tph[$&k - 1] > -135) and (tph[$&k] <= -135)
    let x = (tph[$&k - 1] + 135)/(tph[$&k - 1] - tph[$&k])
    let p2_mhz = f[$&k - 1]*(f[$&k]/f[$&k - 1])^x/1e6
  end
  let k = k - 1
end
echo "p2_mhz = $&p2_mhz"

* loop gain with the divider across the band edge, interpolated on the log grid
let tmag = mag(t_div)
let targets = vector(2)
let targets[0] = 5e3
let targets[1] = 100e3
let values = vector(2)
let m = 0
while m < 2
  let k = 1
  while f[$&k] < targets[$&m]
    let k = k + 1
  end
  let x = log(targets[$&m]/f[$&k - 1])/log(f[$&k]/f[$&k - 1])
  let values[$&m] = tmag[$&k - 1]*(tmag[$&k]/tmag[$&k - 1])^x
  let m = m + 1
end
let t_div_5khz = values[0]
let t_div_100khz = values[1]
echo "t_div_5khz = $&t_div_5khz"
echo "t_div_100khz = $&t_div_100khz"
.endc
.end
