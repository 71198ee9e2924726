ideal gm-r-c loop broken on its load side for the loop-gain test
* same loop as tian_driver_side.cir with rs moved ahead of the break
g1 a 0 x 0 1m
r1 a 0 100k
c1 a 0 1.6n
rs a b 10k
vinj x b dc 0 ac 1
iinj 0 x dc 0 ac 0
rl x 0 100k
cl x 0 160p

.control
set num_threads=1
ac dec 20 1 100meg
write tian_load_side.raw v(x) i(vinj)
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 20 1 100meg
set appendwrite
write tian_load_side.raw v(x) i(vinj)
.endc
.end
