dda tail headroom with an offset electrode, and output swing

.param vsup={vdd}
vdd vdd 0 {vsup}
vss vss 0 0

* bias
iref iref vss 1u
riref iref vss 100meg
xbias vdd vss iref vbp vbpc bias

* quiet common mode
vq q vss {vsup/2}
rq q vcm 1k

* electrodes and the reference input, nn set where the servo would hold out at vcm
vp pp vcm dc 50m
vn pn vcm dc 0
vnn nn vcm dc -50m

* dda in the channel configuration
xdda vdd vss vbp vbpc pp pn tap nn out dda
xfb out tap vcm vss feedback
cl out vss 2p

.control
set num_threads=1

* pp at vcm + 50 mV
op
set plus = $curplot

* pn at vcm + 50 mV
alter vp dc = 0
alter vn dc = 50m
alter vnn dc = 50m
op
set minus = $curplot

* output swing, no offset
alter vn dc = 0
alter vnn dc = 0
dc vp -80m 80m 1m
let slope = deriv(v(out))
let level = v(out)
set sweep = $curplot

setplot new
let supply = {$plus}.v(vdd)
let out_plus_v = {$plus}.v(out)
let out_minus_v = {$minus}.v(out)
echo "out_plus_v = $&out_plus_v"
echo "out_minus_v = $&out_minus_v"

* vds - vdsat of the four tail devices in both cases
* vdsat estimates are the largest psp vdss of each device over tt, slow and fast (four bias
* units at 4 uA), because device parameters can't be probed once the cell is renumbered
let vdsat_main = 0.157
let vdsat_cascode = 0.139
let main = vector(4)
let main[0] = {$plus}.v(vdd) - {$plus}.v(xdda.x1.tca)
let main[1] = {$minus}.v(vdd) - {$minus}.v(xdda.x1.tca)
let main[2] = {$plus}.v(vdd) - {$plus}.v(xdda.x1.tcb)
let main[3] = {$minus}.v(vdd) - {$minus}.v(xdda.x1.tcb)
let cascode = vector(4)
let cascode[0] = {$plus}.v(xdda.x1.tca) - {$plus}.v(xdda.x1.tail_a)
let cascode[1] = {$minus}.v(xdda.x1.tca) - {$minus}.v(xdda.x1.tail_a)
let cascode[2] = {$plus}.v(xdda.x1.tcb) - {$plus}.v(xdda.x1.tail_b)
let cascode[3] = {$minus}.v(xdda.x1.tcb) - {$minus}.v(xdda.x1.tail_b)
let tail_main_margin_mv = (vecmin(main) - vdsat_main)*1e3
let tail_cascode_margin_mv = (vecmin(cascode) - vdsat_cascode)*1e3
let both = vector(2)
let both[0] = tail_main_margin_mv
let both[1] = tail_cascode_margin_mv
let tail_margin_mv = vecmin(both)
echo "tail_main_margin_mv = $&tail_main_margin_mv"
echo "tail_cascode_margin_mv = $&tail_cascode_margin_mv"
echo "tail_margin_mv = $&tail_margin_mv"

* swing is the range where the closed-loop slope stays within 1% of its value at vcm
let slope = {$sweep}.slope
let level = {$sweep}.level
let n = length(level)
let mid = slope[$&n/2]
let swing_low_v = supply
let swing_high_v = 0
let k = 1
while k < n - 1
  if slope[$&k] >= 0.99*mid
    if level[$&k] < swing_low_v
      let swing_low_v = level[$&k]
    end
    if level[$&k] > swing_high_v
      let swing_high_v = level[$&k]
    end
  end
  let k = k + 1
end
let swing_high_below_vdd_v = supply - swing_high_v
echo "swing_low_v = $&swing_low_v"
echo "swing_high_v = $&swing_high_v"
echo "swing_high_below_vdd_v = $&swing_high_below_vdd_v"
.endc
.end
