.subckt elvrc_chopper_in vdd vss vth_n vth_p ramp_a ramp_b phi ch inp inn

* phi and ch, inverted and delayed
xphi_inv phi phi_inv vdd vss elvrc_inv
xphi_late phi_inv phi_late vdd vss elvrc_inv
xch_inv ch ch_inv vdd vss elvrc_inv
xch_late ch_inv ch_late vdd vss elvrc_inv

* switch enables
* each enable also waits for the late copy of its inputs, so a switch closes only after the one
* it replaces has opened, and a skew between phi and ch leaves a valid unchopped or chopped state
xpos_a phi phi_late ch ch_late pos_a vdd vss elvrc_nor4
xpos_b phi_inv ch ch_late pos_b vdd vss elvrc_nor3
xneg_vth ch ch_late neg_vth vdd vss elvrc_nor2

* switches, minimum size for low charge injection
xramp_a_pos inp pos_a ramp_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xramp_b_pos inp pos_b ramp_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvth_pos inp ch_late vth_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvth_neg inn neg_vth vth_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xramp_b_neg inn ch_late ramp_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
