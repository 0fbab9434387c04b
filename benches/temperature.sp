elvrcclock temperature: frequency at 0, 27 and 70 C at fixed trim
* mid-scale code 32, chopping on, at the corner's process and supply; each run enables at 1 us,
* leaves one period out and measures one
.include dut.spice

ven en_in 0 pwl(0 0 1u 0 1.005u {vdd})
vchop chop_dis_in 0 0
vt5 t5_in 0 {vdd}
vt4 t4_in 0 0
vt3 t3_in 0 0
vt2 t2_in 0 0
vt1 t1_in 0 0
vt0 t0_in 0 0

.control
set numdgt=17
set wr_singlescale
set wr_vecnames
set flips = ( v(xdut.phi) v(xdut.trip) v(xdut.xramp_a.q5) v(xdut.xramp_a.q4) v(xdut.xramp_a.q3) v(xdut.xramp_a.q2) v(xdut.xramp_a.q1) v(xdut.xramp_a.q0) v(xdut.xramp_b.q5) v(xdut.xramp_b.q4) v(xdut.xramp_b.q3) v(xdut.xramp_b.q2) v(xdut.xramp_b.q1) v(xdut.xramp_b.q0) )
save v(clkout) $flips
foreach celsius 0 27 70
  option temp=$celsius
  tran 0.1u 165u 0 0.1u
  rusage time
  wrdata temp{$celsius}.txt v(clkout) $flips
  destroy all
end
.endc
.end
