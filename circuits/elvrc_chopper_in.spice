* logic as drawn, transistor by transistor; its wiring comes from the extraction
* nfet 0.42/0.15 and pfet 0.84/0.15, as in the IP's gates
.subckt elvrc_chopper_in vdd vss vth_n vth_p ramp_a ramp_b phi ch inp inn

* phi and ch, inverted and delayed
xphi_inv_n phi_inv phi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphi_inv_p phi_inv phi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xphi_late_n phi_late phi_inv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphi_late_p phi_late phi_inv vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xch_inv_n ch_inv ch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xch_inv_p ch_inv ch vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xch_late_n ch_late ch_inv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xch_late_p ch_late ch_inv vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* switch enables
* each enable also waits for the late copy of its inputs, so a switch closes only after the one
* it replaces has opened, and a skew between phi and ch leaves a valid unchopped or chopped state
* pos_a = nor(phi, phi_late, ch, ch_late)
xpos_a_na pos_a phi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpos_a_nb pos_a phi_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpos_a_nc pos_a ch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpos_a_nd pos_a ch_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpos_a_pa pos_a_1 phi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1260 as=0.2436 pd=1.14 ps=2.26
xpos_a_pb pos_a_2 phi_late pos_a_1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1260 as=0.1260 pd=1.14 ps=1.14
xpos_a_pc pos_a_3 ch pos_a_2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1260 as=0.1260 pd=1.14 ps=1.14
xpos_a_pd pos_a ch_late pos_a_3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1260 pd=2.26 ps=1.14
* pos_b = nor(phi_inv, ch, ch_late)
xpos_b_na pos_b phi_inv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpos_b_nb pos_b ch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpos_b_nc pos_b ch_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpos_b_pa pos_b_1 phi_inv vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1260 as=0.2436 pd=1.14 ps=2.26
xpos_b_pb pos_b_2 ch pos_b_1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1260 as=0.1260 pd=1.14 ps=1.14
xpos_b_pc pos_b ch_late pos_b_2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1260 pd=2.26 ps=1.14
* neg_vth = nor(ch, ch_late)
xneg_vth_na neg_vth ch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xneg_vth_nb neg_vth ch_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xneg_vth_pa neg_vth_1 ch vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1260 as=0.2436 pd=1.14 ps=2.26
xneg_vth_pb neg_vth ch_late neg_vth_1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1260 pd=2.26 ps=1.14

* switches, minimum size for low charge injection
xramp_a_pos inp pos_a ramp_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xramp_b_pos inp pos_b ramp_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvth_pos inp ch_late vth_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvth_neg inn neg_vth vth_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xramp_b_neg inn ch_late ramp_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
