.subckt elvrc_chopper_out vdd vss cmp ch trip
xxor cmp ch trip vdd vss elvrc_xor2
.ends
