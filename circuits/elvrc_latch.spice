.subckt elvrc_latch vdd vss en rdy trip chop_dis t5 t4 t3 t2 t1 t0 phi ch run_a run_b tq5 tq4 tq3 tq2 tq1 tq0 clk

* start gate
xstop en rdy stop vdd vss elvrc_nand2
xgo stop go vdd vss elvrc_inv

* trip schmitt trigger
* a slow trip edge picks up its own miller kick and can cross a plain inverter twice
* p side twice the n side for a threshold near mid-supply; the feedback pair sets the hysteresis
xsp1 sp trip vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsp2 tripn trip sp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsp3 vss tripn sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn1 sn trip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn2 tripn trip sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn3 vdd tripn sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtripb tripn tripb vdd vss elvrc_inv

* arming latch and its non-overlapping clocks
* the set and reset gates fire only while both the trip and its copy two slow stages later are
* high, and the arming latch is open only while both are low: it closes on the trip's rising
* edge and opens on the falling edge only after the gates have dropped, about 3 ns apart each
* way, whatever the slope of the Schmitt trigger's output
xtripd1 tripb tripd1 vdd vss elvrc_inv_slow
xtripd tripd1 tripd vdd vss elvrc_inv_slow
xarm_open tripb tripd arm_open vdd vss elvrc_nor2
xarm_closed arm_open arm_closed vdd vss elvrc_inv
xfire_n tripb tripd fire_n vdd vss elvrc_nand2
* go low clears it to arm_set
xarm phi arm_open arm_closed go arm_reset arm_set vdd vss elvrc_dlat_clear

* phase latch
xset fire_n arm_reset set vdd vss elvrc_nor2
xreset fire_n arm_set reset vdd vss elvrc_nor2
xphiq reset stop phib phiq vdd vss elvrc_nor3
xphib set phiq phib vdd vss elvrc_nor2
xphin phiq phin vdd vss elvrc_inv
xphi phin phi vdd vss elvrc_inv_drive

* ramp control
xruna stop phi run_a vdd vss elvrc_nor2
xrunb stop phin run_b vdd vss elvrc_nor2

* chop flip-flop
* sampled on the falling edge of phi, where ch is low in both modes
* the master opens on the delayed phase, about 1 ns after the slave has closed at the rising edge
* both halves clear while go is low: the slave is open until the first rise of phi and would
* otherwise pass the master's power-up state into the first phase
xchopen chop_dis chopen vdd vss elvrc_inv
xchopm chopen rise_openn rise_open go chopm chopmn vdd vss elvrc_dlat_clear
xchops chopm phin phi go chq chqn vdd vss elvrc_dlat_clear
xch phin chqn ch vdd vss elvrc_nor2

* output driver
xclkn phi clkn vdd vss elvrc_inv
xclk clkn clk vdd vss elvrc_inv_drive

* trim sample clocks
* the rising sample closes about 1 ns after phi so that a write aimed at the edge is cut in the
* middle, and opens only after the qualified latch has closed at the falling edge
xrise_slow phi rise_slow vdd vss elvrc_inv_slow
xrise_openn rise_slow rise_openn vdd vss elvrc_inv
xrise_open rise_openn rise_open vdd vss elvrc_inv
xfall_open phin go fall_open vdd vss elvrc_nand2
xfall_openn fall_open fall_openn vdd vss elvrc_inv

* rising sample, held while phi is high
xr5 t5 rise_open rise_openn r5 rn5 vdd vss elvrc_dlat
xr4 t4 rise_open rise_openn r4 rn4 vdd vss elvrc_dlat
xr3 t3 rise_open rise_openn r3 rn3 vdd vss elvrc_dlat
xr2 t2 rise_open rise_openn r2 rn2 vdd vss elvrc_dlat
xr1 t1 rise_open rise_openn r1 rn1 vdd vss elvrc_dlat
xr0 t0 rise_open rise_openn r0 rn0 vdd vss elvrc_dlat

* falling sample, held while phi is high
xfm5 t5 fall_open fall_openn fm5 fmn5 vdd vss elvrc_dlat
xfm4 t4 fall_open fall_openn fm4 fmn4 vdd vss elvrc_dlat
xfm3 t3 fall_open fall_openn fm3 fmn3 vdd vss elvrc_dlat
xfm2 t2 fall_open fall_openn fm2 fmn2 vdd vss elvrc_dlat
xfm1 t1 fall_open fall_openn fm1 fmn1 vdd vss elvrc_dlat
xfm0 t0 fall_open fall_openn fm0 fmn0 vdd vss elvrc_dlat
xf5 fm5 phin phi f5 fn5 vdd vss elvrc_dlat
xf4 fm4 phin phi f4 fn4 vdd vss elvrc_dlat
xf3 fm3 phin phi f3 fn3 vdd vss elvrc_dlat
xf2 fm2 phin phi f2 fn2 vdd vss elvrc_dlat
xf1 fm1 phin phi f1 fn1 vdd vss elvrc_dlat
xf0 fm0 phin phi f0 fn0 vdd vss elvrc_dlat

* sample compare
xd5 r5 f5 d5 vdd vss elvrc_xor2
xd4 r4 f4 d4 vdd vss elvrc_xor2
xd3 r3 f3 d3 vdd vss elvrc_xor2
xd2 r2 f2 d2 vdd vss elvrc_xor2
xd1 r1 f1 d1 vdd vss elvrc_xor2
xd0 r0 f0 d0 vdd vss elvrc_xor2
xsame_high d5 d4 d3 same_high vdd vss elvrc_nor3
xsame_low d2 d1 d0 same_low vdd vss elvrc_nor3
xdiffer same_high same_low differ vdd vss elvrc_nand2
xagree differ agree vdd vss elvrc_inv

* load window
* opens two slow stages after phi rises, once the ramp B latches have closed and the compare has
* settled; phiq ends it first thing at the falling edge, before the rising sample opens again
* a code loads at most 1.5 periods after its last bit is written: a write just after the falling
* sample closes differs from it at the next rise and agrees only a period later; the idle ramp
* takes the code half a period on, so the first half-period at it starts within two periods
xload_slow rise_openn load_slow vdd vss elvrc_inv_slow
xload_delay load_slow load_delay vdd vss elvrc_inv
xwindown phiq load_delay agree windown vdd vss elvrc_nand3
xwindow windown go window vdd vss elvrc_nand2
xwindow_n window windown_n vdd vss elvrc_inv

* qualified trim
xq5 r5 window windown_n tq5 tqn5 vdd vss elvrc_dlat
xq4 r4 window windown_n tq4 tqn4 vdd vss elvrc_dlat
xq3 r3 window windown_n tq3 tqn3 vdd vss elvrc_dlat
xq2 r2 window windown_n tq2 tqn2 vdd vss elvrc_dlat
xq1 r1 window windown_n tq1 tqn1 vdd vss elvrc_dlat
xq0 r0 window windown_n tq0 tqn0 vdd vss elvrc_dlat

* wire loads
cw_tripn tripn vss 2f
cw_fire_n fire_n vss 2f
cw_arm_open arm_open vss 2f
cw_phiq phiq vss 2f
cw_phin phin vss 5f
cw_phi phi vss 5f
cw_go go vss 3f
cw_stop stop vss 3f
cw_rise_open rise_open vss 5f
cw_rise_openn rise_openn vss 5f
cw_fall_open fall_open vss 5f
cw_fall_openn fall_openn vss 5f
cw_window window vss 5f
cw_windown_n windown_n vss 5f
cw_t5 t5 vss 3f
cw_t4 t4 vss 3f
cw_t3 t3 vss 3f
cw_t2 t2 vss 3f
cw_t1 t1 vss 3f
cw_t0 t0 vss 3f
cw_r5 r5 vss 2f
cw_r4 r4 vss 2f
cw_r3 r3 vss 2f
cw_r2 r2 vss 2f
cw_r1 r1 vss 2f
cw_r0 r0 vss 2f
cw_tq5 tq5 vss 2f
cw_tq4 tq4 vss 2f
cw_tq3 tq3 vss 2f
cw_tq2 tq2 vss 2f
cw_tq1 tq1 vss 2f
cw_tq0 tq0 vss 2f
.ends
