ideal gm-r-c loop broken on its driving side for the loop-gain test
* return ratio of g1 is gm * zt * zl / (rs + zl), zt = (r1 || c1) || (rs + zl), zl = rl || cl
g1 a 0 b 0 1m
r1 a 0 100k
c1 a 0 1.6n
rs a x 10k
vinj x b dc 0 ac 1
iinj 0 x dc 0 ac 0
rl b 0 100k
cl b 0 160p

.control
set num_threads=1
ac dec 20 1 100meg
write tian_driver_side.raw v(x) i(vinj)
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 20 1 100meg
set appendwrite
write tian_driver_side.raw v(x) i(vinj)
.endc
.end
