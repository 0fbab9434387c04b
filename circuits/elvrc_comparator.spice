.subckt elvrc_comparator vdd vss pbias inp inn out

* tail, eight 50 nA units as four double-width devices
* twice the first cut's current: with the drawn core's wiring on first and load, four units took
* 0.9 us to decide with ch high
xtail1 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xtail2 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xtail3 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xtail4 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58

* input pair, six units a side, n-well on the common source
* lvt keeps the tail 0.25 V at slow_cold; the 0.55 um units use the kit's smaller lvt mismatch
* coefficient, and the pair sits in weak inversion for the most gm per unit offset
xin1a load inn tail tail sky130_fd_pr__pfet_01v8_lvt w=0.55 l=2 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xin1b load inn tail tail sky130_fd_pr__pfet_01v8_lvt w=0.55 l=2 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xin1c load inn tail tail sky130_fd_pr__pfet_01v8_lvt w=0.55 l=2 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xin1d load inn tail tail sky130_fd_pr__pfet_01v8_lvt w=0.55 l=2 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xin1e load inn tail tail sky130_fd_pr__pfet_01v8_lvt w=0.55 l=2 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xin1f load inn tail tail sky130_fd_pr__pfet_01v8_lvt w=0.55 l=2 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xin2a first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=0.55 l=2 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xin2b first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=0.55 l=2 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xin2c first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=0.55 l=2 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xin2d first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=0.55 l=2 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xin2e first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=0.55 l=2 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xin2f first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=0.55 l=2 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* mirror load, short for a small gate capacitance on load and first; at l=8 the loads' gates and
* the drawn wiring held the decision near 0.9 us. Their larger mismatch moves the duty cycle, not
* the chopped period
xload1 load load vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload2 first load vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second stage
* one load unit at the current of one side, against a source of the same current
xgain second first vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* a small source, about 100 nA (1.9 bias units): with chopping, second rests at
* vdd for a whole half, and the channel charge of a large source in triode moved pbias, and so
* vth and the ramp current, by about 10 mV between the halves
xsource second pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=7 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output
* weak long p and short n set the threshold near 0.65 V, so the rising second stage crosses it
* before its slew depends much on the supply, and the shoot-through stays below 4 uA
xslow_p slow second vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xslow_n slow second vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_n out slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_p out slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
