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

* RT, 30 segments of 2.5 by 572.2 um
* at 2.5 um the poly CD corner moves RT by 0.44%. the length centres the landing codes of ss with
* passives low and ff with passives high on the trim range.
XR1 vth rt1 vss sky130_fd_pr__res_high_po w=2.5 l=572.2
XR2 rt1 rt2 vss sky130_fd_pr__res_high_po w=2.5 l=572.2
XR3 rt2 rt3 vss sky130_fd_pr__res_high_po w=2.5 l=572.2
XR4 rt3 rt4 vss sky130_fd_pr__res_high_po w=2.5 l=572.2
XR5 rt4 rt5 vss sky130_fd_pr__res_high_po w=2.5 l=572.2
XR6 rt5 rt6 vss sky130_fd_pr__res_high_po w=2.5 l=572.2
XR7 rt6 rt7 vss sky130_fd_pr__res_high_po w=2.5 l=572.2
XR8 rt7 rt8 vss sky130_fd_pr__res_high_po w=2.5 l=572.2
XR9 rt8 rt9 vss sky130_fd_pr__res_high_po w=2.5 l=572.2
XR10 rt9 rt10 vss sky130_fd_pr__res_high_po w=2.5 l=572.2
XR11 rt10 rt11 vss sky130_fd_pr__res_high_po w=2.5 l=572.2
XR12 rt11 rt12 vss sky130_fd_pr__res_high_po w=2.5 l=572.2
XR13 rt12 rt13 vss sky130_fd_pr__res_high_po w=2.5 l=572.2
XR14 rt13 rt14 vss sky130_fd_pr__res_high_po w=2.5 l=572.2
XR15 rt14 rt15 vss sky130_fd_pr__res_high_po w=2.5 l=572.2
XR16 rt15 rt16 vss sky130_fd_pr__res_high_po w=2.5 l=572.2
XR17 rt16 rt17 vss sky130_fd_pr__res_high_po w=2.5 l=572.2
XR18 rt17 rt18 vss sky130_fd_pr__res_high_po w=2.5 l=572.2
XR19 rt18 rt19 vss sky130_fd_pr__res_high_po w=2.5 l=572.2
XR20 rt19 rt20 vss sky130_fd_pr__res_high_po w=2.5 l=572.2
XR21 rt20 rt21 vss sky130_fd_pr__res_high_po w=2.5 l=572.2
XR22 rt21 rt22 vss sky130_fd_pr__res_high_po w=2.5 l=572.2
XR23 rt22 rt23 vss sky130_fd_pr__res_high_po w=2.5 l=572.2
XR24 rt23 rt24 vss sky130_fd_pr__res_high_po w=2.5 l=572.2
XR25 rt24 rt25 vss sky130_fd_pr__res_high_po w=2.5 l=572.2
XR26 rt25 rt26 vss sky130_fd_pr__res_high_po w=2.5 l=572.2
XR27 rt26 rt27 vss sky130_fd_pr__res_high_po w=2.5 l=572.2
XR28 rt27 rt28 vss sky130_fd_pr__res_high_po w=2.5 l=572.2
XR29 rt28 rt29 vss sky130_fd_pr__res_high_po w=2.5 l=572.2
XR30 rt29 vss vss sky130_fd_pr__res_high_po w=2.5 l=572.2

* filter
* the segments' poly capacitance (about 4.6 pF) is spread along RT and leaves vth itself near
* 0.1 pF. the comparator's inputs swap at every phase edge and kicked that down by 20 mV at ff,
* so 1 pF is placed at vth.
xcf vth vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* the wiring capacitance of vth and ich comes from the extraction of the drawn layout
.ends elvrc_threshold
