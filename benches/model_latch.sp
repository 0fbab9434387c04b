elvrcclock model: latch delays from trip to the next ramp's run
* four trip pulses at 0, 27 and 70 C, for the model bench, which writes the trip source (vtrip) and
* the stop time into stimulus.spice
.include corner.spice

vdd vdd 0 {vdd}
xlatch vdd 0 en rdy trip chop_dis t5 t4 t3 t2 t1 t0 phi ch run_a run_b tq5 tq4 tq3 tq2 tq1 tq0 clk elvrc_latch

* enable and ready, chopping on, code 32
ren en_in en 1k
ven en_in 0 pwl(0 0 1u 0 1.005u {vdd})
rrdy rdy_in rdy 1k
vrdy rdy_in 0 pwl(0 0 2u 0 2.005u {vdd})
rchop chop_dis_in chop_dis 1k
vchop chop_dis_in 0 0
vt5 t5_in 0 {vdd}
rt5 t5_in t5 1k
vt4 t4_in 0 0
rt4 t4_in t4 1k
vt3 t3_in 0 0
rt3 t3_in t3 1k
vt2 t2_in 0 0
rt2 t2_in t2 1k
vt1 t1_in 0 0
rt1 t1_in t1 1k
vt0 t0_in 0 0
rt0 t0_in t0 1k

* trip pulses through a gate, as the output chopper drives them
rtrip trip_in trip_r 1k
xtrip_n trip_r trip_n vdd 0 elvrc_inv
xtrip trip_n trip vdd 0 elvrc_inv

* both ramps as the load of the runs and the code, the core's chopper gates on phi and ch
xramp_a vdd 0 ich ramp_a run_a tq5 tq4 tq3 tq2 tq1 tq0 elvrc_ramp
xramp_b vdd 0 ich ramp_b run_b tq5 tq4 tq3 tq2 tq1 tq0 elvrc_ramp
rich vdd ich 4.5meg
cw_phi phi 0 20f
cw_ch ch 0 15f
cw_run_a run_a 0 5f
cw_run_b run_b 0 5f
cw_clk clk 0 50f

* vtrip comes last, because an include higher up renumbers the nodes and moves the figures in
* their last digits
.include stimulus.spice

.control
set num_threads=1
set numdgt=17
set wr_singlescale
set wr_vecnames
save v(trip) v(run_a) v(run_b) v(phi)
option temp=0
tran 0.01u $&latch_stop 0 0.1u
rusage time
wrdata latch0.txt v(trip) v(run_a) v(run_b) v(phi)
destroy all
option temp=27
tran 0.01u $&latch_stop 0 0.1u
rusage time
wrdata latch27.txt v(trip) v(run_a) v(run_b) v(phi)
destroy all
option temp=70
tran 0.01u $&latch_stop 0 0.1u
rusage time
wrdata latch70.txt v(trip) v(run_a) v(run_b) v(phi)
destroy all
.endc
.end
