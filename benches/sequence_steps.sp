elvrcclock sequence_steps: the trim steps 16 to 0, 0 to 63, 63 to 0 and 0 to 32 while the clock runs
* about 19 periods at typical, chopping on; 0-140 us: code 16 (enable at 1 us); 140 us: 0;
* 250 us: 63; 425 us: 0; 555 us: 32; every bit written at once
.include dut.spice

ven en_in 0 pwl(0 0 1u 0 1.005u {vdd})
vchop chop_dis_in 0 0
vt5 t5_in 0 pwl(0 0 250u 0 250.005u {vdd} 425u {vdd} 425.005u 0 555u 0 555.005u {vdd})
vt4 t4_in 0 pwl(0 {vdd} 140u {vdd} 140.005u 0 250u 0 250.005u {vdd} 425u {vdd} 425.005u 0)
vt3 t3_in 0 pwl(0 0 250u 0 250.005u {vdd} 425u {vdd} 425.005u 0)
vt2 t2_in 0 pwl(0 0 250u 0 250.005u {vdd} 425u {vdd} 425.005u 0)
vt1 t1_in 0 pwl(0 0 250u 0 250.005u {vdd} 425u {vdd} 425.005u 0)
vt0 t0_in 0 pwl(0 0 250u 0 250.005u {vdd} 425u {vdd} 425.005u 0)

.tran 0.1u 685u 0 0.1u
.control
set numdgt=17
set wr_singlescale
set wr_vecnames
set flips = ( v(xdut.phi) v(xdut.trip) v(xdut.xramp_a.q5) v(xdut.xramp_a.q4) v(xdut.xramp_a.q3) v(xdut.xramp_a.q2) v(xdut.xramp_a.q1) v(xdut.xramp_a.q0) v(xdut.xramp_b.q5) v(xdut.xramp_b.q4) v(xdut.xramp_b.q3) v(xdut.xramp_b.q2) v(xdut.xramp_b.q1) v(xdut.xramp_b.q0) )
save v(clkout) $flips
run
rusage time
wrdata sequence_steps.txt v(clkout) $flips
.endc
.end
