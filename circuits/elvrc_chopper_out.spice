.subckt elvrc_chopper_out vdd vss cmp ch trip
xxor cmp ch vss vss vdd vdd trip sky130_fd_sc_hd__xor2_1
.ends
