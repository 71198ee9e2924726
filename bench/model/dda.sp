dda for the channel model: loop gain, pair ratio, input transfer, noise and swing

.param vsup={vdd}
vdd vdd 0 {vsup}
vss vss 0 0

* follower at full feedback into the 2 pF load, broken at out for tian's injection
iref1 iref1 vss 1u
riref1 iref1 vss 100meg
.include bench/pins.spice
xbias1 vdd vss iref1 vbp1 vbpc1 pd bias
vq1 q1 vss {vsup/2}
rq1 q1 vcm1 1k
vin pp vcm1 dc 0 ac 0
* nn follows pp down, as the servo holds it in the channel, so out stays at vcm
enn nn vcm1 pp vcm1 -1
xfol vdd vss vbp1 vbpc1 pp vcm1 fout nn fdrv vcm1 pd dda
vinj fout fdrv dc 0 ac 1
iinj vss fout dc 0 ac 0
cfol fout vss 2p

* channel configuration with nn held at vcm through an ammeter, for the swing and the feed from out into nn
iref2 iref2 vss 1u
riref2 iref2 vss 100meg
xbias2 vdd vss iref2 vbp2 vbpc2 pd bias
vq2 q2 vss {vsup/2}
rq2 q2 vcm2 1k
vsw sp vcm2 dc 0
xsw vdd vss vbp2 vbpc2 sp vcm2 tap nnsw sout vcm2 pd dda
vnnsw nnsw vcm2 dc 0 ac 0
xfb sout tap vcm2 vss feedback
csw sout vss 2p

* high-impedance nodes, at their typical levels, by the drawn dda's extracted names
.nodeset v(vbp1)={vdd-0.76} v(vbpc1)={vdd-1.07} v(vbp2)={vdd-0.76} v(vbpc2)={vdd-1.07}
.nodeset v(fout)={vdd/2} v(sout)={vdd/2} v(tap)={vdd/2}
.nodeset v(xfol.o1)=0.66 v(xfol.o1x)=1.05 v(xsw.o1)=0.66 v(xsw.o1x)=1.05
.nodeset v(xfol.x1_tail_a)={vdd/2+0.69} v(xfol.x1_tail_b)={vdd/2+0.69}
.nodeset v(xsw.x1_tail_a)={vdd/2+0.69} v(xsw.x1_tail_b)={vdd/2+0.69}
.nodeset v(xfol.x1_tca)={vdd-0.26} v(xfol.x1_tcb)={vdd-0.26} v(xfol.x2_lc)={vdd-0.26}
.nodeset v(xsw.x1_tca)={vdd-0.26} v(xsw.x1_tcb)={vdd-0.26} v(xsw.x2_lc)={vdd-0.26}

.control
set num_threads=1
op
write dda.raw v(fout) v(sout)
set appendwrite

* tian's two runs, then the follower's gain from pp
ac dec 40 0.1 1g
write dda.raw v(fout) i(vinj)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 0.1 1g
write dda.raw v(fout) i(vinj)
alter iinj acmag = 0
alter vin acmag = 1
alter vsw acmag = 1
ac dec 10 100 10k
write dda.raw v(fout) v(pp) v(vcm1) v(sout) v(vcm2) i(vnnsw)
alter vin acmag = 0
alter vsw acmag = 0

* the nn pin driven, for its own capacitance
alter vnnsw acmag = 1
ac dec 10 100 10k
write dda.raw v(sout) v(vcm2) i(vnnsw)
alter vnnsw acmag = 0

* the follower's output noise is the dda's own, referred to its feedback pair
noise v(fout) vin dec 20 10 100k 1
setplot previous
write dda.raw onoise_spectrum

* pair transfer, nn following pp down, each half swept outward from vcm
dc vin 0 80m 1m
write dda.raw v(fout) v(pp) v(vcm1)
dc vin 0 -80m -1m
write dda.raw v(fout) v(pp) v(vcm1)

* output swing, each half swept outward
dc vsw 0 100m 1m
write dda.raw v(sout) v(sp) v(vcm2)
dc vsw 0 -100m -1m
write dda.raw v(sout) v(sp) v(vcm2)
.endc
.end
