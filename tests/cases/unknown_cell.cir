deck that instantiates a cell nobody supplied
vin in 0 dc 0 ac 1
r1 in out 1k
x1 out 0 servo

.control
set num_threads=1
op
print v(out)
.endc
.end
