elvrcclock count: the test counter's serial count against 16 periods measured here
* the oscillator on transistors clocks the counter's RTL, run by Verilator through d_cosim;
* tclk is a digital 1 MHz clock, so it never sets the analog time step (R11)
* mid-scale code 32, chopping on; test mode from the start, enable at 1 us
.include dut.spice

* this deck's own tolerances, after the configuration's options: with any XSPICE instance in a
* deck, chgtol 1e-16 nearly doubled the time points (the clock deck with one bridge on phi: 22,873
* against 12,663), while the former tolerances take the same points with or without one; under
* KLU the deck took 371 against 886 CPU s at tt (design notes, simulator options)
.options klu reltol=1e-5 trtol=1 chgtol=1e-14

ven en_in 0 pwl(0 0 1u 0 1.005u {vdd})
vchop chop_dis_in 0 0
vt5 t5_in 0 {vdd}
vt4 t4_in 0 0
vt3 t3_in 0 0
vt2 t2_in 0 0
vt1 t1_in 0 0
vt0 t0_in 0 0

* enable and test enable, the tester's clock and the counter
vtest test 0 pwl(0 0 2u 0 2.005u {vdd})
vcontrol control 0 1
atclk control dtclk tclk_osc
aclk [en test clk] [den dtest dclk] tobit
* the first element of a d_cosim vector is the wrapper's most significant bit, so this list is
* din[3] down to din[0] (en, test_en, tclk, clk_osc)
acount [den dtest dtclk dclk] [dsout] counter
* only sout returns to analog: an analog copy of tclk put a breakpoint at each of its 1,600
* edges, and the post takes tclk's edges from tclk_osc (rising at 0.5 us, falling on each
* whole microsecond)
asout [dsout] [sout] todac

.model tclk_osc d_osc(cntl_array=[0 2] freq_array=[1e6 1e6] duty_cycle=0.5 init_phase=0 rise_delay=1n fall_delay=1n)
.model tobit adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1e-12 fall_delay=1e-12)
.model todac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n)
.model counter d_cosim simulation="$ROOT/build/cosim/elvrc_cosim.so"

.tran 0.1u 800u 0 0.1u
.control
set numdgt=17
set wr_singlescale
set wr_vecnames
set flips = ( v(xdut.phi) v(xdut.trip) v(xdut.xramp_a.q5) v(xdut.xramp_a.q4) v(xdut.xramp_a.q3) v(xdut.xramp_a.q2) v(xdut.xramp_a.q1) v(xdut.xramp_a.q0) v(xdut.xramp_b.q5) v(xdut.xramp_b.q4) v(xdut.xramp_b.q3) v(xdut.xramp_b.q2) v(xdut.xramp_b.q1) v(xdut.xramp_b.q0) )
save v(clkout) v(sout) $flips
run
rusage time
wrdata count.txt v(clkout) v(sout) $flips
.endc
.end
