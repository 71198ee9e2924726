figure taken from a node that the deck lacks
vin in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1u

.control
set num_threads=1
ac dec 10 10 100k
let gain = vdb(outp)
print gain[0]
.endc
.end
