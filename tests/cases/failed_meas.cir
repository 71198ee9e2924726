measurement that finds no crossing
vin in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1u

.control
set num_threads=1
ac dec 10 10 100k
meas ac f_corner when vdb(out)=-200
echo "f_corner_hz = $&f_corner"
.endc
.end
