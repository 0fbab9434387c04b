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
.include dut.spice

* this deck's own options, after the configuration's: under KLU the operating point of a deck
* with XSPICE bridges failed through gmin and source stepping, and at reltol 1e-4 without KLU
* the sequence deck took 1.4 times the time points (design notes, simulator options)
.options sparse reltol=1e-5 trtol=1 chgtol=1e-14

ven en_in 0 pwl(0 0 1u 0 1.005u {vdd})

* phi as a digital signal for aiming the writes at its edges; the bridge draws no current
aphi [xdut.phi] [dphi] tobit
adphin dphi dphin inv1p

* skewed write, aimed at the first rise of phi after 140 us
varm1 arm1 0 pwl(0 0 140u 0 140.001u 1)
aarm1 [arm1] [darm1] tobit
aw1 darm1 dphi null null dw1 null aim
aw1late dw1 dw1n inv3n
aw1dac [dw1 dw1n] [s5 s40] todac

* chopping off at the first fall of phi after 510 us, on again at the first rise after 620 us
varm2 arm2 0 pwl(0 0 510u 0 510.001u 1)
varm3 arm3 0 pwl(0 0 620u 0 620.001u 1)
aarm [arm2 arm3] [darm2 darm3] tobit
aoff darm2 dphin null null doff null aim
aon darm3 dphi null null don null aim
aoffd doff doffd buf1n
aond don dond inv2n
achop [doffd dond] dchop and0
achopdac [dchop] [chopv] todac
bchop chop_dis_in 0 v = {vdd}*v(chopv)

* later codes 15 and 16, written at once; before 270 us they hold 32, as the skewed write leaves
* it, so the hand-over at 270 us is continuous
vp5 p5 0 pwl(0 1 275u 1 275.005u 0)
vp4 p4 0 pwl(0 0 395u 0 395.005u 1)
vp3 p3 0 pwl(0 0 275u 0 275.005u 1 395u 1 395.005u 0)
vp2 p2 0 pwl(0 0 275u 0 275.005u 1 395u 1 395.005u 0)
vp1 p1 0 pwl(0 0 275u 0 275.005u 1 395u 1 395.005u 0)
vp0 p0 0 pwl(0 0 275u 0 275.005u 1 395u 1 395.005u 0)
bt5 t5_in 0 v = {vdd}*(time < 270u ? v(s5) : v(p5))
bt4 t4_in 0 v = {vdd}*(time < 270u ? v(s40) : v(p4))
bt3 t3_in 0 v = {vdd}*(time < 270u ? v(s40) : v(p3))
bt2 t2_in 0 v = {vdd}*(time < 270u ? v(s40) : v(p2))
bt1 t1_in 0 v = {vdd}*(time < 270u ? v(s40) : v(p1))
bt0 t0_in 0 v = {vdd}*(time < 270u ? v(s40) : v(p0))

.model tobit adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1e-12 fall_delay=1e-12)
.model aim d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model inv1p d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model inv3n d_inverter(rise_delay=3e-9 fall_delay=3e-9)
.model inv2n d_inverter(rise_delay=2e-9 fall_delay=2e-9)
.model buf1n d_buffer(rise_delay=1e-9 fall_delay=1e-9)
.model and0 d_and(rise_delay=1e-12 fall_delay=1e-12)
.model todac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=0.2n t_fall=0.2n)

.tran 0.1u 735u 0 0.1u
.control
set numdgt=17
set wr_singlescale
set wr_vecnames
set flips = ( v(xdut.phi) v(xdut.trip) v(xdut.xramp_a.q5) v(xdut.xramp_a.q4) v(xdut.xramp_a.q3) v(xdut.xramp_a.q2) v(xdut.xramp_a.q1) v(xdut.xramp_a.q0) v(xdut.xramp_b.q5) v(xdut.xramp_b.q4) v(xdut.xramp_b.q3) v(xdut.xramp_b.q2) v(xdut.xramp_b.q1) v(xdut.xramp_b.q0) )
save v(clkout) v(xdut.xlatch.r5) v(xdut.xlatch.r4) v(xdut.tq5) v(xdut.tq4) v(xdut.ch) v(chop_dis) $flips
run
rusage time
wrdata sequence.txt v(clkout) v(xdut.xlatch.r5) v(xdut.xlatch.r4) v(xdut.tq5) v(xdut.tq4) v(xdut.ch) v(chop_dis) $flips
.endc
.end
