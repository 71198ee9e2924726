operating point through the transient fallback
* only capacitors hold node a at dc, so newton, gmin and source stepping all fail
i1 0 a 1u
c1 a 0 1n
r1 a b 1k
c2 b 0 1p

.control
set num_threads=1
op
print v(b)
.endc
.end
