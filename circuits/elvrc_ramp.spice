.subckt elvrc_ramp vdd vss ich ramp run tq5 tq4 tq3 tq2 tq1 tq0

* run steering and reset
xhold run hold vdd vss elvrc_inv
* l=0.3 keeps the off leakage drawn from ich below 0.1 nA at fast_hot
xsteer ich run ramp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 20 kohm at ss empties 7 pF in 0.5 us, l=0.5 for low leakage
xreset ramp hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* code latches, open only while the capacitor is held in reset
* run is the latches' inverted gate, so they close as soon as run rises
xl5 tq5 hold run q5 qn5 vdd vss elvrc_dlat
xl4 tq4 hold run q4 qn4 vdd vss elvrc_dlat
xl3 tq3 hold run q3 qn3 vdd vss elvrc_dlat
xl2 tq2 hold run q2 qn2 vdd vss elvrc_dlat
xl1 tq1 hold run q1 qn1 vdd vss elvrc_dlat
xl0 tq0 hold run q0 qn0 vdd vss elvrc_dlat

* binary bank, one plate a bit
* sides hold (side + dw)^2 binary at the typical edge term dw = 0.15 um, unit 57 fF
* the unit stays under 1.19% of the ramp node at code 0 at cap high, where the edge term is
* largest; the sides were scaled by 0.986 with C0 when the drawn core's wiring joined the node
xc5 ramp b5 sky130_fd_pr__cap_mim_m3_1 w=30.14 l=30.14
xc4 ramp b4 sky130_fd_pr__cap_mim_m3_1 w=21.28 l=21.28
xc3 ramp b3 sky130_fd_pr__cap_mim_m3_1 w=15.00 l=15.00
xc2 ramp b2 sky130_fd_pr__cap_mim_m3_1 w=10.56 l=10.56
xc1 ramp b1 sky130_fd_pr__cap_mim_m3_1 w=7.44 l=7.44
xc0 ramp b0 sky130_fd_pr__cap_mim_m3_1 w=5.21 l=5.21

* bottom-plate switches
* at 57 nA the drop across the bit 5 switch stays near 0.3 mV, so wider is not needed
xs5 b5 q5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4 b4 q4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3 b3 q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2 b2 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1 b1 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0 b0 q0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
