.subckt elvrcclock vdd vss en t5 t4 t3 t2 t1 t0 chop_dis clk

xbias vdd vss en pbias rdy pbias elvrc_bias
xthr vdd vss pbias vth ich elvrc_threshold
xramp_a vdd vss ich ramp_a run_a tq5 tq4 tq3 tq2 tq1 tq0 elvrc_ramp
xramp_b vdd vss ich ramp_b run_b tq5 tq4 tq3 tq2 tq1 tq0 elvrc_ramp
xcore vdd vss pbias vth vth ramp_a ramp_b phi ch trip elvrc_core
xlatch vdd vss en rdy trip chop_dis t5 t4 t3 t2 t1 t0 phi ch run_a run_b tq5 tq4 tq3 tq2 tq1 tq0 clk elvrc_latch

* wire loads between blocks
cw_pbias pbias vss 30f
cw_vth vth vss 15f
cw_ich ich vss 15f
cw_ramp_a ramp_a vss 15f
cw_ramp_b ramp_b vss 15f
cw_trip trip vss 5f
cw_phi phi vss 10f
cw_ch ch vss 10f
cw_run_a run_a vss 5f
cw_run_b run_b vss 5f
cw_rdy rdy vss 5f
cw_tq5 tq5 vss 5f
cw_tq4 tq4 vss 5f
cw_tq3 tq3 vss 5f
cw_tq2 tq2 vss 5f
cw_tq1 tq1 vss 5f
cw_tq0 tq0 vss 5f
* test counter clock input and its wire, since the co-simulated counter draws nothing
cw_counter clk vss 5f
.ends
