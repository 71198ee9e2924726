* cascode pmos mirror, resistor-biased cascode

.subckt bias vdd vss iref vbp vbpc pd

* reference branch, 1 uA out of iref
* units are w=8u l=2u, one per 1 uA in every copy, so vbp sits at the same vsg everywhere
xmref  ref_s vbp  vdd   vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmrefc vbp   vbpc ref_s vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* cascode bias, 1 uA across about 310 kohm
* a triode pmos here followed vdsat over temperature but lost half its drop from 2.7 V to 3.6 V
* drawn as eight straight 150 um segments in series
xrcas vbp vbpc vss rppd w=1u l=1200u  ; every main device 78 mV or more over vdsat, least with bcs passives at 70 c

* pin resistor keeps the bias line's capacitance off vbpc
* the switch opens the iref path in power-down, so the chip's sink draws nothing
xrpin vbpc iref_sw vss rppd w=1u l=8u
xmirefsw iref pd iref_sw vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* power-down, vbp and vbpc to vdd
xmpdinvp pd_b pd vdd vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpdinvn pd_b pd vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmvbpoff vbp pd_b vdd vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmvbpcoff vbpc pd_b vdd vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pd pin keeper
* holds a floating pin low and is off while the pin is driven high
xmpdkeep pd pd_b vss vss sg13_hv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpdcap vss pd vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; pin capacitance to vss, so a floating pin powers up low

.ends bias
