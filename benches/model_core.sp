elvrcclock model: decision delays of the core in each chopper state
* ramp A, ramp B chopped, ramp A and ramp B unchopped at the slope of each state's charge time, at
* one temperature, for the model bench, which writes the temperature, the stop time, ibias and the
* sources vvth, vramp_a, vramp_b, vphase and vchop into stimulus.spice
.include corner.spice
.include model_core_dut.spice
.include stimulus.spice

.control
set num_threads=1
set numdgt=17
set wr_singlescale
set wr_vecnames
save v(ramp_a) v(ramp_b) v(vth) v(trip)
tran 0.05u $&core_stop 0 0.1u
rusage time
wrdata core{$&core_temp}.txt v(ramp_a) v(ramp_b) v(vth) v(trip)
.endc
.end
