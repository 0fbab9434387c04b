elvrcclock headroom: VDS - VDS,sat of every saturated device at the comparator's decisions
* mid-scale code 32, chopping on; the margins are read where a ramp crosses vth, when the
* input pair is balanced and the ramp's current source has the least drain voltage (R2 to R4)
.include dut.spice

ven en_in 0 pwl(0 0 1u 0 1.005u {vdd})
vchop chop_dis_in 0 0
vt5 t5_in 0 {vdd}
vt4 t4_in 0 0
vt3 t3_in 0 0
vt2 t2_in 0 0
vt1 t1_in 0 0
vt0 t0_in 0 0

.tran 0.1u 120u 0 0.1u
.control
set numdgt=17
set wr_singlescale
set wr_vecnames
* every MOS is read from the show tables at two decisions, since the drawn blocks' devices are
* renumbered in their extraction. the comparator's second stage slews between the rails and is
* saturated only while it switches, so it is not listed.
set vectors = ( v(xdut.ramp_a) v(xdut.ramp_b) v(xdut.vth) v(xdut.phi) v(xdut.trip) v(xdut.xramp_a.q5) v(xdut.xramp_a.q4) v(xdut.xramp_a.q3) v(xdut.xramp_a.q2) v(xdut.xramp_a.q1) v(xdut.xramp_a.q0) v(xdut.xramp_b.q5) v(xdut.xramp_b.q4) v(xdut.xramp_b.q3) v(xdut.xramp_b.q2) v(xdut.xramp_b.q1) v(xdut.xramp_b.q0) )
save $vectors

* the run pauses just after each ramp crosses vth, once the clock has settled
stop when v(xdut.ramp_a) > v(xdut.vth) when time > 60u
run
echo "headroom show ramp_a"
show m : vds vdsat
delete all
stop when v(xdut.ramp_b) > v(xdut.vth) when time > 60u
resume
echo "headroom show ramp_b"
show m : vds vdsat
delete all
resume
echo "headroom show end"
rusage time
wrdata headroom.txt $vectors
.endc
.end
