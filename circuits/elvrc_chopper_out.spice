* blanking window after one edge direction of a: blank is high from a falling until ready, the
* output of a starved inverter, has charged its MIM node past the nor's threshold
* the 0.42/7 source from pbias is the comparator second stage's own size, about 0.1 uA, so a
* 7 by 7 um MIM (about 0.1 pF) charges in some hundreds of ns (650 to 680 ns at fast_hot)
.subckt elvrc_blank_window a blank pbias vdd vss
xlimit starve pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xready_p ready a starve vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xready_n ready a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xready_c ready vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xblank a ready blank vdd vss elvrc_nor2
.ends

.subckt elvrc_chopper_out vdd vss pbias cmp ch phi trip

xxnor cmp ch same vdd vss elvrc_xnor2

* blanking after every phase edge
* each edge moves the comparator's input from vth to the other ramp near zero; that step kicks the
* first stage through the pair's tail and well, and cmp can rise again for about 100 ns while the
* new ramp is still at zero (fast_hot: 110 ns after phi rose). Unblanked, such a pulse fired the
* next phase whenever it began after the arming had reopened (24 MHz bursts at fast_hot).
* trip is held low after the rising edge of phi (window on phin) and after its falling edge
* (window on phi); ch changes only at phase edges, so its edges fall inside the same windows
xphin phi phin vdd vss elvrc_inv
xwindow_r phin blank_r pbias vdd vss elvrc_blank_window
xwindow_f phi blank_f pbias vdd vss elvrc_blank_window
xtrip same blank_r blank_f trip vdd vss elvrc_nor3
.ends
