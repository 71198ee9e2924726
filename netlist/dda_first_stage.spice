* dda first stage, two degenerated pmos pairs on one nmos mirror

.subckt dda_first_stage vdd vss vbp vbpc pp pn np nn o1 o1x

* signal pair tail
xta  tca    vbp  vdd vdd sg13_hv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u  ; four bias units, 4 uA
xtac tail_a vbpc tca vdd sg13_hv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u  ; cascode matched to the bias branch

* signal pair, well on tail_a
xrap tail_a spa vss rppd w=1u l=39u  ; 10 kohm leg, 20 kohm across the pair
xran tail_a sna vss rppd w=1u l=39u  ; matches xrap
xmap o1  pp spa tail_a sg13_hv_pmos w=160u l=4u ng=16 as=33.4p ad=30.4p ps=187u pd=166u  ; weak inversion at 2 uA, 640 um2 for flicker
xman o1x pn sna tail_a sg13_hv_pmos w=160u l=4u ng=16 as=33.4p ad=30.4p ps=187u pd=166u  ; matches xmap

* feedback pair tail
xtb  tcb    vbp  vdd vdd sg13_hv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u  ; four bias units, 4 uA
xtbc tail_b vbpc tcb vdd sg13_hv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u  ; cascode matched to the bias branch

* feedback pair, well on tail_b
xrbp tail_b spb vss rppd w=1u l=39u  ; same legs as the signal pair
xrbn tail_b snb vss rppd w=1u l=39u  ; matches xrbp
xmbn o1  nn snb tail_b sg13_hv_pmos w=160u l=4u ng=16 as=33.4p ad=30.4p ps=187u pd=166u  ; copy of the signal pair
xmbp o1x np spb tail_b sg13_hv_pmos w=160u l=4u ng=16 as=33.4p ad=30.4p ps=187u pd=166u  ; matches xmbn

* mirror load
* each side is two l=10u devices in series. The stack halves the flicker current of a single
* l=10u device, and w=8u keeps its vdsat under the driver's vgs on o1 at the fast corner.
xld1 o1x o1x ldx vss sg13_hv_nmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; diode side, upper
xld2 ldx o1x vss vss sg13_hv_nmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; diode side, lower
xlo1 o1  o1x ldo vss sg13_hv_nmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; output side, upper
xlo2 ldo o1x vss vss sg13_hv_nmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; output side, lower

.ends dda_first_stage
