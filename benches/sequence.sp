elvrcclock sequence: trim and chopping change while the clock runs
* about 22 periods at typical; the figure is the glitch count of the project's measurement code
* 0-140 us: code 31, chopping on (enable at 1 us)
* 140 us: 31 to 32 at the first rise of phi after it, bit 5 at once and bits 4..0 3 ns later,
*         so the rising trim sample is taken in the middle of the write (R5)
* 275 us: 15; 395 us: 16
* 510 us: chopping off 1 ns after the next fall of phi, where the chop flip-flop samples (R1)
* 620 us: chopping on 2 ns after the next rise of phi
* each segment lasts the two periods that a new code or mode takes, and two more; the steps
* 16 to 0, 0 to 63, 63 to 0 and 0 to 32 run in the sequence_steps deck, so that neither run
* takes more than a quarter of an hour
*
* The aimed writes are set by the control section below: the run stops at the phi edge that a
* write is aimed at, the write's source gets its edges a set time after that instant, and the
* run resumes. No XSPICE instance is in the deck: any one of them (a bridge on phi, or a digital
* clock) doubled the clock deck's time points under the configuration's options (design notes,
* simulator options). Each input's source carries its whole waveform, the edges that a write
* puts in after a stop included, with 0.2 ns edges for the aimed writes as the former bridges
* gave and 5 ns edges for the others.
.include dut.spice

ven en_in 0 pwl(0 0 1u 0 1.005u {vdd})
* code 31 and chopping on until the control section writes the rest
vchop chop_dis_in 0 pwl(0 0 1 0)
vt5 t5_in 0 pwl(0 0 1 0)
vt4 t4_in 0 pwl(0 {vdd} 1 {vdd})
vt3 t3_in 0 pwl(0 {vdd} 1 {vdd})
vt2 t2_in 0 pwl(0 {vdd} 1 {vdd})
vt1 t1_in 0 pwl(0 {vdd} 1 {vdd})
vt0 t0_in 0 pwl(0 {vdd} 1 {vdd})

.tran 0.1u 735u 0 0.1u
.control
set numdgt=17
set wr_singlescale
set wr_vecnames
set flips = ( v(xdut.phi) v(xdut.trip) v(xdut.xramp_a.q5) v(xdut.xramp_a.q4) v(xdut.xramp_a.q3) v(xdut.xramp_a.q2) v(xdut.xramp_a.q1) v(xdut.xramp_a.q0) v(xdut.xramp_b.q5) v(xdut.xramp_b.q4) v(xdut.xramp_b.q3) v(xdut.xramp_b.q2) v(xdut.xramp_b.q1) v(xdut.xramp_b.q0) )
save v(clkout) v(xdut.xlatch.r5) v(xdut.xlatch.r4) v(xdut.tq5) v(xdut.tq4) v(xdut.ch) v(chop_dis) v(t5) v(t4) $flips
let vv = @vdd[dc]
let half = vv / 2

* the skewed write: stop at the first rise of phi after 140 us (phi first falls below vdd/2
* if it is high then)
stop when time > 140u
run
delete all
stop when v(xdut.phi) < $&half
resume
delete all
stop when v(xdut.phi) > $&half
resume
delete all
let ta = time[length(time) - 1]
* bit 5 rises at once; bits 4..0 fall 3 ns later; at 275 us code 15, at 395 us code 16
let w5 = vector(10) * 0
let w5[2] = ta
let w5[4] = ta + 0.2n
let w5[5] = vv
let w5[6] = 275u
let w5[7] = vv
let w5[8] = 275.005u
alter @vt5[pwl] = w5
let w4 = vector(10) * 0
let w4[1] = vv
let w4[2] = ta + 3n
let w4[3] = vv
let w4[4] = ta + 3.2n
let w4[6] = 395u
let w4[8] = 395.005u
let w4[9] = vv
alter @vt4[pwl] = w4
* bits 3..0: 1, then 0 at the write, 1 at 275 us and 0 at 395 us
let w3 = vector(14) * 0
let w3[1] = vv
let w3[2] = ta + 3n
let w3[3] = vv
let w3[4] = ta + 3.2n
let w3[6] = 275u
let w3[8] = 275.005u
let w3[9] = vv
let w3[10] = 395u
let w3[11] = vv
let w3[12] = 395.005u
alter @vt3[pwl] = w3
alter @vt2[pwl] = w3
alter @vt1[pwl] = w3
alter @vt0[pwl] = w3

* chopping off 1 ns after the first fall of phi after 510 us
stop when time > 510u
resume
delete all
stop when v(xdut.phi) > $&half
resume
delete all
stop when v(xdut.phi) < $&half
resume
delete all
let tf = time[length(time) - 1]
let wc = vector(6) * 0
let wc[2] = tf + 1n
let wc[4] = tf + 1.2n
let wc[5] = vv
alter @vchop[pwl] = wc

* chopping on 2 ns after the first rise of phi after 620 us
stop when time > 620u
resume
delete all
stop when v(xdut.phi) < $&half
resume
delete all
stop when v(xdut.phi) > $&half
resume
delete all
let tr = time[length(time) - 1]
let wc = vector(10) * 0
let wc[2] = tf + 1n
let wc[4] = tf + 1.2n
let wc[5] = vv
let wc[6] = tr + 2n
let wc[7] = vv
let wc[8] = tr + 2.2n
alter @vchop[pwl] = wc
resume
rusage time
wrdata sequence.txt v(clkout) v(xdut.xlatch.r5) v(xdut.xlatch.r4) v(xdut.tq5) v(xdut.tq4) v(xdut.ch) v(chop_dis) v(t5) v(t4) $flips
.endc
.end
