* dda second stage, class-a common source with miller compensation

.subckt dda_second_stage vdd vss vbp vbpc o1 out

* current-source load
xl  lc  vbp  vdd vdd sg13_hv_pmos w=80u l=2u ng=10 as=17.6p ad=15.2p ps=100u pd=83.8u  ; ten bias units, 10 uA for p2 at the fast corner
xlc out vbpc lc  vdd sg13_hv_pmos w=80u l=1u ng=10 as=17.6p ad=15.2p ps=100u pd=83.8u  ; cascode matched to the bias branch

* driver
xd out o1 vss vss sg13_hv_nmos w=28u l=1u ng=2 as=9.52p ad=5.32p ps=57.4u pd=28.8u  ; gm2 about 160 us at 10 uA

* compensation
* rz is about eight times 1/gm2. Its zero then sits below p2, near the crossover, and buys
* the phase that the o1x mirror pole takes.
xrz o1 cz vss rppd w=1u l=200u      ; 51 kohm
xcc cz out cap_cmim w=28u l=28u     ; 1.2 pF for a crossover near 3 MHz, bottom plate on out

.ends dda_second_stage
