dda first stage transconductance and flicker noise, simulated on the stage's schematic

.param vsup={vdd}
vdd vdd 0 {vsup}
vss vss 0 0

* bias
iref iref vss 1u
riref iref vss 100meg
xbias vdd vss iref vbp vbpc pd bias

* quiet common mode
vq q vss {vsup/2}
rq q vcm 1k

* reference follower, sets the o1 level for the held stage
xref vdd vss vbp vbpc vcm vcm ref vcm ref vcm pd dda
cref ref vss 2p

* the stage's own schematic, because the drawn dda is one flat extracted subcircuit without it
.include bench/pins.spice
.include netlist/dda_first_stage.spice

* stage under test, o1 held through a noiseless 1 kohm sense resistor
vin pp vcm dc 0 ac 1
xdut vdd vss vbp vbpc pp vcm vcm vcm o1 o1x dda_first_stage
rsense o1 hold 1k noisy=0
vhold hold vss {vsup/4}
iprobe vss o1x dc 0 ac 0

* high-impedance nodes, at their typical levels
.nodeset v(vbp)={vdd-0.76} v(vbpc)={vdd-1.07} v(ref)={vdd/2} v(o1x)=1.05
.nodeset v(xref.o1)=0.66 v(xref.o1x)=1.05
.nodeset v(xref.x1.tail_a)={vdd/2+0.69}
.nodeset v(xref.x1.tail_b)={vdd/2+0.69}
.nodeset v(xref.x1.tca)={vdd-0.26}
.nodeset v(xref.x1.tcb)={vdd-0.26}
.nodeset v(xref.x2.lc)={vdd-0.26}
.nodeset v(xdut.tail_a)={vdd/2+0.69} v(xdut.tail_b)={vdd/2+0.69}
.nodeset v(xdut.tca)={vdd-0.26} v(xdut.tcb)={vdd-0.26}

.control
set num_threads=1
op
let o1_level_v = v(xref.o1)
echo "o1_level_v = $&o1_level_v"
alter vhold dc = o1_level_v
op
let o1_held_v = v(o1)
echo "o1_held_v = $&o1_held_v"

* short-circuit current at o1 per volt
ac dec 10 100 1k
let gm_sc = mag(i(vhold))
let gm_o1_us = gm_sc[length(gm_sc)-1]*1e6
echo "gm_o1_us = $&gm_o1_us"

* mirror pole, where the impedance at o1x falls by 3 dB
alter vin acmag = 0
alter iprobe acmag = 1
ac dec 40 10k 100meg
let z = mag(v(o1x))
let f = real(frequency)
let mirror_pole_mhz = 0
let k = length(z) - 1
while k > 0
  if (z[$&k - 1] > z[0]/sqrt(2)) and (z[$&k] <= z[0]/sqrt(2))
    let x = (z[$&k - 1] - z[0]/sqrt(2))/(z[$&k - 1] - z[$&k])
    let mirror_pole_mhz = (f[$&k - 1] + x*(f[$&k] - f[$&k - 1]))/1e6
  end
  let k = k - 1
end
echo "mirror_pole_mhz = $&mirror_pole_mhz"
alter vin acmag = 1
alter iprobe acmag = 0

* noise at o1, referred to the input through the same run's gain
* psp names two sources of each device flicker. The first is the channel's and is the one read
* here, the edge transistor's is zero in this kit.
noise v(o1) vin dec 10 100 5k 1
set total = {$curplot}
setplot previous
set spectrum = {$curplot}
let gain2 = (onoise_spectrum/inoise_spectrum)^2
let load_psd = ({$spectrum}.onoise_n.xdut.xld1.nsg13_hv_nmos_flicker^2 + {$spectrum}.onoise_n.xdut.xld2.nsg13_hv_nmos_flicker^2 + {$spectrum}.onoise_n.xdut.xlo1.nsg13_hv_nmos_flicker^2 + {$spectrum}.onoise_n.xdut.xlo2.nsg13_hv_nmos_flicker^2)/gain2
let pair_psd = ({$spectrum}.onoise_n.xdut.xmap.nsg13_hv_pmos_flicker^2 + {$spectrum}.onoise_n.xdut.xman.nsg13_hv_pmos_flicker^2 + {$spectrum}.onoise_n.xdut.xmbp.nsg13_hv_pmos_flicker^2 + {$spectrum}.onoise_n.xdut.xmbn.nsg13_hv_pmos_flicker^2)/gain2
let load_1f_100hz_nv = sqrt(load_psd[0])*1e9
let load_1f_1khz_nv = sqrt(load_psd[10])*1e9
let pair_1f_100hz_nv = sqrt(pair_psd[0])*1e9
let pair_1f_1khz_nv = sqrt(pair_psd[10])*1e9
let stage_5khz_nv = inoise_spectrum[length(inoise_spectrum)-1]*1e9
echo "load_1f_100hz_nv = $&load_1f_100hz_nv"
echo "load_1f_1khz_nv = $&load_1f_1khz_nv"
echo "pair_1f_100hz_nv = $&pair_1f_100hz_nv"
echo "pair_1f_1khz_nv = $&pair_1f_1khz_nv"
echo "stage_5khz_nv = $&stage_5khz_nv"

* integrated from 100 Hz to 5 kHz
setplot $total
let load_1f_uvrms = sqrt(inoise_total_n.xdut.xld1.nsg13_hv_nmos_flicker^2 + inoise_total_n.xdut.xld2.nsg13_hv_nmos_flicker^2 + inoise_total_n.xdut.xlo1.nsg13_hv_nmos_flicker^2 + inoise_total_n.xdut.xlo2.nsg13_hv_nmos_flicker^2)*1e6
let pair_1f_uvrms = sqrt(inoise_total_n.xdut.xmap.nsg13_hv_pmos_flicker^2 + inoise_total_n.xdut.xman.nsg13_hv_pmos_flicker^2 + inoise_total_n.xdut.xmbp.nsg13_hv_pmos_flicker^2 + inoise_total_n.xdut.xmbn.nsg13_hv_pmos_flicker^2)*1e6
let stage_noise_uvrms = inoise_total*1e6
echo "load_1f_uvrms = $&load_1f_uvrms"
echo "pair_1f_uvrms = $&pair_1f_uvrms"
echo "stage_noise_uvrms = $&stage_noise_uvrms"
.endc
.end
