.subckt elvrc_threshold vdd vss pbias vth ich

* IR (a) and IC (b) mirror outputs
* the eight units are one common-centroid group, placed in the order a b b a b a a b
XMA1 vth pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=20 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ unit, four give IR = 200 nA and 100 um2, about 0.9% ratio sigma
XMB1 ich pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=20 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ unit, four give IC = IR
XMB2 ich pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=20 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ unit
XMA2 vth pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=20 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ unit
XMB3 ich pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=20 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ unit
XMA3 vth pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=20 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ unit
XMA4 vth pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=20 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ unit
XMB4 ich pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=20 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ unit

* RT
* the model adds a head of about 0.72 kOhm to each segment, with no temperature coefficient
* (0.5% of RT in all)
XR1 vth rt1 vss sky130_fd_pr__res_high_po w=0.35 l=150 $ 150 kOhm, fifteen give 2.25 MOhm
XR2 rt1 rt2 vss sky130_fd_pr__res_high_po w=0.35 l=150 $ segment
XR3 rt2 rt3 vss sky130_fd_pr__res_high_po w=0.35 l=150 $ segment
XR4 rt3 rt4 vss sky130_fd_pr__res_high_po w=0.35 l=150 $ segment
XR5 rt4 rt5 vss sky130_fd_pr__res_high_po w=0.35 l=150 $ segment
XR6 rt5 rt6 vss sky130_fd_pr__res_high_po w=0.35 l=150 $ segment
XR7 rt6 rt7 vss sky130_fd_pr__res_high_po w=0.35 l=150 $ segment
XR8 rt7 rt8 vss sky130_fd_pr__res_high_po w=0.35 l=150 $ segment
XR9 rt8 rt9 vss sky130_fd_pr__res_high_po w=0.35 l=150 $ segment
XR10 rt9 rt10 vss sky130_fd_pr__res_high_po w=0.35 l=150 $ segment
XR11 rt10 rt11 vss sky130_fd_pr__res_high_po w=0.35 l=150 $ segment
XR12 rt11 rt12 vss sky130_fd_pr__res_high_po w=0.35 l=150 $ segment
XR13 rt12 rt13 vss sky130_fd_pr__res_high_po w=0.35 l=150 $ segment
XR14 rt13 rt14 vss sky130_fd_pr__res_high_po w=0.35 l=150 $ segment
XR15 rt14 vss vss sky130_fd_pr__res_high_po w=0.35 l=150 $ segment

* filter
XC1 vth vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, RT*C of 2.2 us

* wire loads
cw_vth vth vss 10f
cw_ich ich vss 10f
.ends elvrc_threshold
