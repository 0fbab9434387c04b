* logic as drawn, transistor by transistor; its wiring comes from the extraction
* nfet 0.42/0.15 and pfet 0.84/0.15, as in the IP's gates

* blanking window after one edge direction of a: blank is high from a falling until ready, the
* output of a starved inverter, has charged its MIM node past the nor's threshold
* the 0.42/7 source from pbias is the comparator second stage's own size, about 0.1 uA, so a
* 7 by 7 um MIM (about 0.1 pF) charges in some hundreds of ns (650 to 680 ns at fast_hot)
.subckt elvrc_blank_window a blank pbias vdd vss
xlimit starve pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xready_p ready a starve vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xready_n ready a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xready_c ready vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* blank = nor(a, ready)
xblank_na blank a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xblank_nb blank ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xblank_pa middle a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1260 as=0.2436 pd=1.14 ps=2.26
xblank_pb blank ready middle vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1260 pd=2.26 ps=1.14
.ends

.subckt elvrc_chopper_out vdd vss pbias cmp ch phi trip

* same = xnor(cmp, ch)
xcmp_inv_n cmp_inv cmp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcmp_inv_p cmp_inv cmp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xch_inv_n ch_inv ch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xch_inv_p ch_inv ch vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsame_n1 same cmp xnor_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0630 pd=1.42 ps=0.72
xsame_n2 xnor_1 ch_inv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0630 as=0.1218 pd=0.72 ps=1.42
xsame_n3 same cmp_inv xnor_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0630 pd=1.42 ps=0.72
xsame_n4 xnor_2 ch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0630 as=0.1218 pd=0.72 ps=1.42
xsame_p1 xnor_top cmp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsame_p2 xnor_top cmp_inv vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsame_p3 same ch xnor_top vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsame_p4 same ch_inv xnor_top vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* blanking after every phase edge
* each edge moves the comparator's input from vth to the other ramp near zero; that step kicks the
* first stage through the pair's tail and well, and cmp can rise again for about 100 ns while the
* new ramp is still at zero (fast_hot: 110 ns after phi rose). Unblanked, such a pulse fired the
* next phase whenever it began after the arming had reopened (24 MHz bursts at fast_hot).
* trip is held low after the rising edge of phi (window on phin) and after its falling edge
* (window on phi); ch changes only at phase edges, so its edges fall inside the same windows
xphin_n phin phi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphin_p phin phi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwindow_r phin blank_r pbias vdd vss elvrc_blank_window
xwindow_f phi blank_f pbias vdd vss elvrc_blank_window

* trip = nor(same, blank_r, blank_f)
xtrip_na trip same vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrip_nb trip blank_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrip_nc trip blank_f vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrip_pa trip_1 same vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1260 as=0.2436 pd=1.14 ps=2.26
xtrip_pb trip_2 blank_r trip_1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1260 as=0.1260 pd=1.14 ps=1.14
xtrip_pc trip blank_f trip_2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1260 pd=2.26 ps=1.14
.ends
