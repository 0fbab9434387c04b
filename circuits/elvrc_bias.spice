* the gate of the mirror output XM4 is the port mirror_gate, so that the loop-gain bench can open
* the loop there. every user joins it to pbias beside the block; its pin lies next to pbias's.
.subckt elvrc_bias vdd vss en pbias rdy mirror_gate
* the gates are written out as drawn, with the sizes of the IP's gates and without their wire loads

* beta multiplier
XM3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=20 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ the 50 nA unit, long for matching and output resistance
XM4 n1 mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=20 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ unit, equal branch currents
XM1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak inversion at 50 nA, low loop gain
XM2A pbias n1 source vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four units of M1, K = 4
XM2B pbias n1 source vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ K = 4
XM2C pbias n1 source vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ K = 4
XM2D pbias n1 source vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ K = 4

* source resistor
XR1 source r1 vss sky130_fd_pr__res_high_po w=0.35 l=160 $ six 160 kOhm segments set 50 nA at tt
XR2 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=160 $ segment
XR3 r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=160 $ segment
XR4 r3 r4 vss sky130_fd_pr__res_high_po w=0.35 l=160 $ segment
XR5 r4 r5 vss sky130_fd_pr__res_high_po w=0.35 l=160 $ segment
XR6 r5 vss vss sky130_fd_pr__res_high_po w=0.35 l=160 $ segment

* current detector
* XM6 repeats the loop with half its width ratio. below about half of the final current it sinks
* more than XM5 sources and holds sense low, and above that sense goes high.
XM5 sense pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=20 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ unit, runs in triode once sense is high
XM6A sense n1 detect vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units of M1, K = 2
XM6B sense n1 detect vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ K = 2
XC1 sense vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, outweighs the coupling from vdd while the supply ramps
XR7 detect d1 vss sky130_fd_pr__res_high_po w=0.35 l=160 $ equal to the source resistor
XR8 d1 d2 vss sky130_fd_pr__res_high_po w=0.35 l=160 $ segment
XR9 d2 d3 vss sky130_fd_pr__res_high_po w=0.35 l=160 $ segment
XR10 d3 d4 vss sky130_fd_pr__res_high_po w=0.35 l=160 $ segment
XR11 d4 d5 vss sky130_fd_pr__res_high_po w=0.35 l=160 $ segment
XR12 d5 vss vss sky130_fd_pr__res_high_po w=0.35 l=160 $ segment

* start-up
XM7 pbias kick vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long, about 2 uA of kick and little leakage
* x1, kick = nor(sense, enable_n)
x1_na kick sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x1_nb kick enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x1_pa x1_mid sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1260 as=0.2436 pd=1.14 ps=2.26
x1_pb kick enable_n x1_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1260 pd=2.26 ps=1.14

* ready timer
* rdy waits until the timer capacitor has charged from a bias copy. that takes longer than the
* loop needs to recover from the overshoot of the kick.
XM11A timer_mid pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow pair in series, about 25 nA from little gate area
XM11B timer pbias timer_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second of the pair
XC2 timer vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.5 pF, trips about 30 us after the kick
XM12 timer kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset while kicking, outruns XM16
XM13 timer enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset while disabled
XM14 ready_n timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, little crowbar on a slow input
XM15 ready_n timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, little crowbar on a slow input
* x4, ready = not ready_n
x4_n ready ready_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x4_p ready ready_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM16 vdd ready timer vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ follower snaps timer past the trip point and leaves XM11 saturated
* x3, rdy = nor(ready_n, enable_n, kick)
x3_na rdy ready_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x3_nb rdy enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x3_nc rdy kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x3_pa x3_mid1 ready_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1260 as=0.2436 pd=1.14 ps=2.26
x3_pb x3_mid2 enable_n x3_mid1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1260 as=0.1260 pd=1.14 ps=1.14
x3_pc rdy kick x3_mid2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1260 pd=2.26 ps=1.14

* enable
* x2, enable_n = not en
x2_n enable_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x2_p enable_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM8 pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l = 1 keeps its leakage out of the mirror
XM9 n1 enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l = 1 for leakage
XM10 sense enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, its leakage also drains a stale high

* no wire loads: the wiring capacitance comes from the extraction of the drawn layout
.ends elvrc_bias
