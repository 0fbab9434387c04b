elvrcclock settle: time from enable until every period is within 1% of the final one
* mid-scale code 32, chopping on; the bias starts from off when en rises at 1 us,
* and the final period is the mean of the last five of the record
.include dut.spice

ven en_in 0 pwl(0 0 1u 0 1.005u {vdd})
vchop chop_dis_in 0 0
vt5 t5_in 0 {vdd}
vt4 t4_in 0 0
vt3 t3_in 0 0
vt2 t2_in 0 0
vt1 t1_in 0 0
vt0 t0_in 0 0

.tran 0.1u 400u 0 0.1u
.control
set numdgt=17
set wr_singlescale
set wr_vecnames
set flips = ( v(xdut.phi) v(xdut.trip) v(xdut.xramp_a.q5) v(xdut.xramp_a.q4) v(xdut.xramp_a.q3) v(xdut.xramp_a.q2) v(xdut.xramp_a.q1) v(xdut.xramp_a.q0) v(xdut.xramp_b.q5) v(xdut.xramp_b.q4) v(xdut.xramp_b.q3) v(xdut.xramp_b.q2) v(xdut.xramp_b.q1) v(xdut.xramp_b.q0) )
save v(clkout) v(en) $flips
* the record ends at the output's rising edge 7: the stop checks for 1.2 V, above half of
* any supply, so that edge has crossed vdd/2 and is whole in the record; the cap of 390u
* ends a run whose clock stopped
set rises = 7
set tmax = 390u
stop when v(clkout) > 1.2
run
let edge = 1
while edge < $rises
  if time[length(time) - 1] > $tmax
    break
  end
  delete all
  stop when v(clkout) < 0.6
  resume
  if time[length(time) - 1] > $tmax
    break
  end
  delete all
  stop when v(clkout) > 1.2
  resume
  let edge = edge + 1
end
delete all
rusage time
wrdata settle.txt v(clkout) v(en) $flips
.endc
.end
