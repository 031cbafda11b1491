* wrdata formats of the benchpost readers
vp outp 0 pwl(0 0.6 25u 0.61 50u 0.6 75u 0.61 100u 0.6)
vn outn 0 pwl(0 0.6 25u 0.59 50u 0.6 75u 0.59 100u 0.6)
r1 outp outn 10k
vx x 0 dc 0 ac 1
r2 x y 1k
c2 y 0 1u
.control
set num_threads=1
tran 5u 100u
wrdata paired.txt v(outp) v(outn)
set wr_vecnames
set wr_singlescale
wrdata single_named.txt v(outp) v(outn)
ac dec 5 10 1e4
unset wr_singlescale
wrdata ac_named.txt v(x) v(y)
.endc
.end
