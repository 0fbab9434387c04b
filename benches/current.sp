elvrcclock current: supply current over whole periods, enabled, out of test mode
* mid-scale code 32, chopping on; vdd feeds the block alone, the load buffer has its own supply
.include dut.spice

ven en_in 0 pwl(0 0 1u 0 1.005u {vdd})
vchop chop_dis_in 0 0
vt5 t5_in 0 {vdd}
vt4 t4_in 0 0
vt3 t3_in 0 0
vt2 t2_in 0 0
vt1 t1_in 0 0
vt0 t0_in 0 0

.tran 0.1u 140u 0 0.1u
.control
set numdgt=17
set wr_singlescale
set wr_vecnames
set flips = ( v(xdut.phi) v(xdut.trip) v(xdut.xramp_a.q5) v(xdut.xramp_a.q4) v(xdut.xramp_a.q3) v(xdut.xramp_a.q2) v(xdut.xramp_a.q1) v(xdut.xramp_a.q0) v(xdut.xramp_b.q5) v(xdut.xramp_b.q4) v(xdut.xramp_b.q3) v(xdut.xramp_b.q2) v(xdut.xramp_b.q1) v(xdut.xramp_b.q0) )
save v(clkout) i(vdd) $flips
run
rusage time
wrdata current.txt v(clkout) i(vdd) $flips
.endc
.end
