.subckt elvrc_core vdd vss pbias vth_n vth_p ramp_a ramp_b phi ch trip

xchopper_in vdd vss vth_n vth_p ramp_a ramp_b phi ch inp inn elvrc_chopper_in
xcomparator vdd vss pbias inp inn cmp elvrc_comparator
xchopper_out vdd vss pbias cmp ch phi trip elvrc_chopper_out

* timing capacitors C0A and C0B
* plates in two rows, A B B A over B A A B, so both capacitors share one centroid
xc0a1 ramp_a vss sky130_fd_pr__cap_mim_m3_1 w=24.65 l=24.65
xc0b1 ramp_b vss sky130_fd_pr__cap_mim_m3_1 w=24.65 l=24.65
xc0b2 ramp_b vss sky130_fd_pr__cap_mim_m3_1 w=24.65 l=24.65
xc0a2 ramp_a vss sky130_fd_pr__cap_mim_m3_1 w=24.65 l=24.65
xc0b3 ramp_b vss sky130_fd_pr__cap_mim_m3_1 w=24.65 l=24.65
xc0a3 ramp_a vss sky130_fd_pr__cap_mim_m3_1 w=24.65 l=24.65
xc0a4 ramp_a vss sky130_fd_pr__cap_mim_m3_1 w=24.65 l=24.65
xc0b4 ramp_b vss sky130_fd_pr__cap_mim_m3_1 w=24.65 l=24.65
.ends
