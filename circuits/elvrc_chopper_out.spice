.subckt elvrc_chopper_out vdd vss pbias cmp ch phi trip

xxnor cmp ch same vdd vss elvrc_xnor2

* blanking after every phase edge
* each edge moves the comparator's input from vth to the other ramp near zero; that step kicks the
* first stage through the pair's tail and well, and cmp can rise again for about 100 ns while the
* new ramp is still at zero (fast_hot: 110 ns after phi rose). Unblanked, such a pulse fired the
* next phase whenever it began after the arming had reopened (24 MHz bursts at fast_hot).
* trip is held low after each edge of phi until a starved inverter has charged its MIM node, a
* few hundred ns, for the rising edge (ready_r, from phin) and the falling edge (ready_f, from phi)
* alike; ch changes only at phase edges, so its edges fall inside the same windows
xphin phi phin vdd vss elvrc_inv
* 0.42/7 source from pbias: tens of nA, so a 7 by 7 um MIM (about 0.1 pF) charges in some 100s of ns
xlimit_r starve_r pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xready_rp ready_r phin starve_r vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xready_rn ready_r phin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xready_rc ready_r vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xblank_r phin ready_r blank_r vdd vss elvrc_nor2
xlimit_f starve_f pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xready_fp ready_f phi starve_f vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xready_fn ready_f phi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xready_fc ready_f vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xblank_f phi ready_f blank_f vdd vss elvrc_nor2
xtrip same blank_r blank_f trip vdd vss elvrc_nor3
.ends
