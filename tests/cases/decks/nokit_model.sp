deck with a device model that no kit has
vd d 0 0.4
vg g 0 0.5
xm d g 0 0 nokit_nmos w=1u l=1u
.control
set num_threads=1
op
print v(d)
.endc
.end
