.subckt elvrc_comparator vdd vss pbias inp inn out

* tail, three 50 nA units
xtail1 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=20 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xtail2 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=20 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xtail3 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=20 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* input pair, n-well on the common source
* long narrow lvt raises vsg enough to keep the pair saturated at fast_hot with vth down to 0.38 V,
* and still leaves the tail 0.4 V at slow_cold with vth up to 0.52 V
xin1 load inn tail tail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin2 first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* mirror load, short to keep the first-stage node small
xload1 load load vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload2 first load vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage
* twice the load width at twice the current, so the stage balances with the pair
xgain second first vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource1 second pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=20 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xsource2 second pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=20 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xsource3 second pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=20 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* output
* weak long p and short n set the threshold near 0.65 V, so the rising second stage crosses it
* before its slew depends much on the supply, and the shoot-through stays below 4 uA
xslow_p slow second vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xslow_n slow second vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout slow vss vss vdd vdd out sky130_fd_sc_hd__inv_1
.ends
