deck whose measurement finds no crossing
v1 a 0 1
r1 a 0 1k
.control
set num_threads=1
dc v1 0 1 0.1
meas dc cross find v(a) when v(a)=2
.endc
.end
