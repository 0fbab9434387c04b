.subckt elvrc_chopper_out vdd vss pbias cmp ch trip

xxnor cmp ch same vdd vss elvrc_xnor2

* blanking after ch falls
* swapping the inputs back kicks the comparator's first stage through the pair's well, so for
* tens of ns cmp can rise while the ramp is still at zero; at fast_hot that fired the next phase.
* trip is held low until ready has charged from a starved inverter, a few hundred ns
xready_limit starve pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xready_p ready ch starve vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xready_n ready ch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xready_c ready vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xblank ch ready blank vdd vss elvrc_nor2
xtrip same blank trip vdd vss elvrc_nor2
.ends
