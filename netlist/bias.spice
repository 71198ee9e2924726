* cascode pmos mirror, resistor-biased cascode

.subckt bias vdd vss iref vbp vbpc

* reference branch, 1 uA out of iref
* units are w=8u l=2u, one per 1 uA in every copy, so vbp sits at the same vsg everywhere
xmref  ref_s vbp  vdd   vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmrefc vbp   vbpc ref_s vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* cascode bias, 1 uA across about 310 kohm
* a triode pmos here followed vdsat over temperature but lost half its drop from 2.7 V to 3.6 V
* drawn as eight straight 150 um segments in series
xrcas vbp vbpc vss rppd w=1u l=1200u  ; every main device 78 mV or more over vdsat, least with bcs passives at 70 c

* pin resistor keeps the bias line's capacitance off vbpc
xrpin vbpc iref vss rppd w=1u l=8u

.ends bias
