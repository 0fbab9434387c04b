.subckt elvrc_chopper_in vdd vss vth_n vth_p ramp_a ramp_b phi ch inp inn

* phi and ch, inverted and delayed
xphi_inv phi vss vss vdd vdd phi_inv sky130_fd_sc_hd__inv_1
xphi_late phi_inv vss vss vdd vdd phi_late sky130_fd_sc_hd__inv_1
xch_inv ch vss vss vdd vdd ch_inv sky130_fd_sc_hd__inv_1
xch_late ch_inv vss vss vdd vdd ch_late sky130_fd_sc_hd__inv_1

* switch enables
* each enable also waits for the late copy of its inputs, so a switch closes only after the one
* it replaces has opened, and a skew between phi and ch leaves a valid unchopped or chopped state
xpos_a phi phi_late ch ch_late vss vss vdd vdd pos_a sky130_fd_sc_hd__nor4_1
xpos_b phi_inv ch ch_late vss vss vdd vdd pos_b sky130_fd_sc_hd__nor3_1
xneg_vth ch ch_late vss vss vdd vdd neg_vth sky130_fd_sc_hd__nor2_1

* switches, minimum size for low charge injection
xramp_a_pos inp pos_a ramp_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xramp_b_pos inp pos_b ramp_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvth_pos inp ch_late vth_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvth_neg inn neg_vth vth_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xramp_b_neg inn ch_late ramp_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
