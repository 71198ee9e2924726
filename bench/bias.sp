bias mirror output currents

.param vsup={vdd}
vdd vdd 0 {vsup}
vss vss 0 0

* reference sink, 1 uA with 100 Mohm across it
iref iref vss 1u
riref iref vss 100meg

.include bench/pins.spice
xbias vdd vss iref vbp vbpc pd bias

* one unit copy and a 4-unit copy, drains at mid-supply
xc1  c1s vbp  vdd vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xc1c d1  vbpc c1s vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
vm1 d1 mid 0
vmid mid 0 {vsup/2}
xc4  c4s vbp  vdd vdd sg13_hv_pmos w=32u l=2u ng=4 as=10.9p ad=10.9p ps=66.7u pd=66.7u
xc4c d4  vbpc c4s vdd sg13_hv_pmos w=32u l=1u ng=4 as=10.9p ad=10.9p ps=66.7u pd=66.7u
vm4 d4 low 0
vlow low 0 0.3

.control
set num_threads=1
op
let iunit = i(vm1)*1e6
let iquad = i(vm4)*1e6
let vref_sg = (v(vdd)-v(vbp))
let vcas_ds = (v(vdd)-v(xbias.ref_s))
echo "i_unit_ua = $&iunit"
echo "i_quad_ua = $&iquad"
echo "vsg_ref_v = $&vref_sg"
echo "vds_ref_v = $&vcas_ds"
.endc
.end
