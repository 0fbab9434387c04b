elvrc bias loop gain at the mirror gate
.include ../circuits/elvrc_bias.spice
.include ../circuits/elvrc_threshold.spice
.include ../circuits/elvrc_gates.spice

vdd vdd 0 {vdd}
renable vdd en 1k

* the loop is opened at the gate of the mirror output XM4
xcore vdd 0 en pbias rdy mirror_gate elvrc_bias
xthr vdd 0 pbias vth ich elvrc_threshold

* the inductor closes the loop for the operating point and opens it across the sweep
lbreak pbias mirror_gate 1e12
cinject inject mirror_gate 1
vinject inject 0 dc 0 ac 1

* replica of the gate load that pbias loses at the break
xreplica replica pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=20 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xreplica_diode replica replica 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* loads
xload rdy 0 0 vdd vdd rdy_n sky130_fd_sc_hd__inv_1
cl rdy_n 0 2f
xramp ich hold 0 sky130_fd_pr__res_high_po w=0.35 l=10
vhold hold 0 0.2

.control
op
* the unit current is read in the replica, since the drawn blocks' devices are renumbered in
* their extraction
let unit_na = abs(@m.xreplica.msky130_fd_pr__pfet_01v8[id])*1e9
echo pbias $&v(pbias) V, n1 $&v(xcore.n1) V
echo unit_na = $&unit_na
ac dec 20 1 100meg
rusage time
let gain = mag(v(pbias)/v(mirror_gate))
let low = gain[0]
let peak = vecmax(gain)
let phase = 180*cph(v(pbias)/v(mirror_gate))/pi
let phase_low = phase[0]
let top = vecmax(frequency*(gain ge peak))
echo gain $&low at 1 Hz with phase $&phase_low degrees, largest at $&top Hz
echo peak_gain = $&peak
.endc
