elvrcclock latch: phase latch, chop flip-flop and trim register driven by a trip pulse train
.include ../circuits/elvrc_gates.spice
.include ../circuits/elvrc_latch.spice

* this deck's own tolerances, after the configuration's options: under method=gear reltol=1e-4
* chgtol=1e-16 with KLU storage nodes flipped at tt on the falling edge of the trip pulse at
* 24.377 us, with no load window open; the former tolerances run clean, with KLU in 64 to 69
* CPU s a corner against 123 under the sparse solver (design notes, simulator options)
.options klu reltol=1e-5 trtol=1 chgtol=1e-14

vdd vdd 0 {vdd}
vload vddload 0 {vdd}
xlatch vdd 0 en rdy trip chop_dis t5 t4 t3 t2 t1 t0 phi ch run_a run_b tq5 tq4 tq3 tq2 tq1 tq0 clk elvrc_latch

* enable, then ready; trip every 2 us with 50 ns edges, each pulse one phase change
ren en_in en 1k
ven en_in 0 pwl(0 0 1u 0 1.005u {vdd})
vrdy rdy 0 pwl(0 0 2u 0 2.05u {vdd})
vtrip trip 0 pulse(0 {vdd} 4u 50n 50n 300n 2u)

* chopping off from 20 us to 30 us
rchop chop_dis_in chop_dis 1k
vchop chop_dis_in 0 pwl(0 0 20u 0 20.005u {vdd} 30u {vdd} 30.005u 0)

* trim 31, then 32 with bit 5 written 3 ns ahead of the others, then 15 at once, then 33 with
* a 1.2 us skew that spans a phase edge
rt5 t5_in t5 1k
rt4 t4_in t4 1k
rt3 t3_in t3 1k
rt2 t2_in t2 1k
rt1 t1_in t1 1k
rt0 t0_in t0 1k
vt5 t5_in 0 pwl(0 0 10.0u 0 10.005u {vdd} 24u {vdd} 24.005u 0 34u 0 34.005u {vdd})
vt4 t4_in 0 pwl(0 {vdd} 10.003u {vdd} 10.008u 0)
vt3 t3_in 0 pwl(0 {vdd} 10.003u {vdd} 10.008u 0 24u 0 24.005u {vdd} 34u {vdd} 34.005u 0)
vt2 t2_in 0 pwl(0 {vdd} 10.003u {vdd} 10.008u 0 24u 0 24.005u {vdd} 34u {vdd} 34.005u 0)
vt1 t1_in 0 pwl(0 {vdd} 10.003u {vdd} 10.008u 0 24u 0 24.005u {vdd} 35.2u {vdd} 35.205u 0)
vt0 t0_in 0 pwl(0 {vdd} 10.003u {vdd} 10.008u 0 24u 0 24.005u {vdd})

* the core's chopper gates, the ramps' steering and latch gates, and the user's load
cw_phi phi 0 20f
cw_ch ch 0 15f
cw_run_a run_a 0 8f
cw_run_b run_b 0 8f
cw_tq5 tq5 0 8f
cw_tq4 tq4 0 8f
cw_tq3 tq3 0 8f
cw_tq2 tq2 0 8f
cw_tq1 tq1 0 8f
cw_tq0 tq0 0 8f
cw_out clk 0 50f
xload clk 0 0 vddload vddload clkout sky130_fd_sc_hd__buf_2

.tran 10n 42u 0 100n
.control
set numdgt=12
set wr_singlescale
set wr_vecnames
save v(trip) v(phi) v(ch) v(chop_dis) v(xlatch.window) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(tq5) v(tq4) v(tq3) v(tq2) v(tq1) v(tq0)
run
rusage time
wrdata latch.txt v(trip) v(phi) v(ch) v(chop_dis) v(xlatch.window) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(tq5) v(tq4) v(tq3) v(tq2) v(tq1) v(tq0)
.endc
.end
