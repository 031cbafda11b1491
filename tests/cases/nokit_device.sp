* a deck that names a device no kit has
.lib cornerMOSlv.lib mos_tt
vd d 0 0.6
vg g 0 0.6
x1 d g 0 0 nokit w=1u l=0.13u
.control
set num_threads=1
op
.endc
.end
