elvrcclock model: ramps at several codes, loaded by the core
* both ramps through a schedule of halves at several codes, for the model bench, which writes the
* schedule into stimulus.spice: the temperature, the stop time and the phase, stop, chop and code
* sources (vphase, vstop, vchop, vt5 to vt0)
.include corner.spice

vdd vdd 0 {vdd}
ven en_in 0 pwl(0 0 1u 0 1.005u {vdd})
ren en_in en 1k

xbias vdd 0 en pbias rdy pbias elvrc_bias
xthreshold vdd 0 pbias vth ich elvrc_threshold
xramp_a vdd 0 ich ramp_a run_a tq5 tq4 tq3 tq2 tq1 tq0 elvrc_ramp
xramp_b vdd 0 ich ramp_b run_b tq5 tq4 tq3 tq2 tq1 tq0 elvrc_ramp
xcore vdd 0 pbias vth vth ramp_a ramp_b phi ch trip elvrc_core

* the latch block's gates for phi, ch and the runs, driven from the bench through 1 kohm
rphase phase_in phase 1k
xphin phase phin vdd 0 elvrc_inv
xphi phin phi vdd 0 elvrc_inv_drive
rstop stop_in stop_r 1k
xstop_n stop_r stop_n vdd 0 elvrc_inv
xstop stop_n stop vdd 0 elvrc_inv
xruna stop phi run_a vdd 0 elvrc_nor2
xrunb stop phin run_b vdd 0 elvrc_nor2
rchop chop_in chop 1k
xchop_n chop chop_n vdd 0 elvrc_inv
xch phin chop_n ch vdd 0 elvrc_nor2
rt5 t5_in tq5 1k
cw_tq5 tq5 0 5f
rt4 t4_in tq4 1k
cw_tq4 tq4 0 5f
rt3 t3_in tq3 1k
cw_tq3 tq3 0 5f
rt2 t2_in tq2 1k
cw_tq2 tq2 0 5f
rt1 t1_in tq1 1k
cw_tq1 tq1 0 5f
rt0 t0_in tq0 1k
cw_tq0 tq0 0 5f

* the latch's trip input
xtrip trip trip_n vdd 0 elvrc_inv

* wire loads between blocks, as in the top
cw_pbias pbias 0 30f
cw_vth vth 0 15f
cw_ich ich 0 15f
cw_ramp_a ramp_a 0 15f
cw_ramp_b ramp_b 0 15f
cw_trip trip 0 5f
cw_phi phi 0 10f
cw_ch ch 0 10f
cw_run_a run_a 0 5f
cw_run_b run_b 0 5f
cw_rdy rdy 0 5f

* the schedule comes last, because an include higher up renumbers the nodes and moves the figures
* in their last digits
.include stimulus.spice

.control
set num_threads=1
set numdgt=17
set wr_singlescale
set wr_vecnames
save v(ramp_a) v(ramp_b) v(vth) v(run_a) v(run_b) v(trip)
tran 0.1u $&ramp_stop 0 0.1u
rusage time
wrdata ramp.txt v(ramp_a) v(ramp_b) v(vth) v(run_a) v(run_b) v(trip)
.endc
.end
