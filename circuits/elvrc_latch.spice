.subckt elvrc_latch vdd vss en rdy trip chop_dis t5 t4 t3 t2 t1 t0 phi ch run_a run_b tq5 tq4 tq3 tq2 tq1 tq0 clk

* start gate
* everything below is held cleared until the bias reports ready, so the first half-period is a whole one
xgo en rdy vss vss vdd vdd go sky130_fd_sc_hd__and2_1
xstop go vss vss vdd vdd stop sky130_fd_sc_hd__inv_1

* trip schmitt trigger
* a slow trip edge picks up its own miller kick and crossed a plain buffer twice, toggling phi twice
* p side twice the n side for a threshold near mid-supply; the feedback pair sets the hysteresis
xsp1 sp trip vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsp2 tripn trip sp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum feedback device, for a small hysteresis
xsp3 vss tripn sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn1 sn trip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn2 tripn trip sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum feedback device
xsn3 vdd tripn sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtripclk tripn vss vss vdd vdd tripclk sky130_fd_sc_hd__clkinv_1

* phase latch
* a toggle flip-flop on the rising edge of trip sets phi in phase A and clears it in phase B;
* an edge needs trip to have fallen in the present phase first, which is the arming
xphase tripclk phin go vss vss vdd vdd phi sky130_fd_sc_hd__dfrtp_1
xphin phi vss vss vdd vdd phin sky130_fd_sc_hd__inv_1
xruna go phin vss vss vdd vdd run_a sky130_fd_sc_hd__and2_1
xrunb go phi vss vss vdd vdd run_b sky130_fd_sc_hd__and2_1

* chop flip-flop
* sampled on the falling edge of phi, where ch is low in both modes
xchopen chop_dis vss vss vdd vdd chopen sky130_fd_sc_hd__inv_1
xchop phi chopen go vss vss vdd vdd chq sky130_fd_sc_hd__dfrtn_1
xch phi chq vss vss vdd vdd ch sky130_fd_sc_hd__and2_1

* output driver
xdrive phi vss vss vdd vdd clk sky130_fd_sc_hd__buf_2

* sample clock
* the trim samples and the qualified register run from a delayed phi, so the running ramp's latches have closed first
xdelay phi vss vss vdd vdd phid sky130_fd_sc_hd__dlygate4sd3_1

* trim samples at the rising and the falling phase boundary
xr5 phid t5 vss vss vdd vdd r5 sky130_fd_sc_hd__dfxtp_1
xr4 phid t4 vss vss vdd vdd r4 sky130_fd_sc_hd__dfxtp_1
xr3 phid t3 vss vss vdd vdd r3 sky130_fd_sc_hd__dfxtp_1
xr2 phid t2 vss vss vdd vdd r2 sky130_fd_sc_hd__dfxtp_1
xr1 phid t1 vss vss vdd vdd r1 sky130_fd_sc_hd__dfxtp_1
xr0 phid t0 vss vss vdd vdd r0 sky130_fd_sc_hd__dfxtp_1
xf5 phid t5 vdd vss vss vdd vdd f5 sky130_fd_sc_hd__dfrtn_1
xf4 phid t4 vdd vss vss vdd vdd f4 sky130_fd_sc_hd__dfrtn_1
xf3 phid t3 vdd vss vss vdd vdd f3 sky130_fd_sc_hd__dfrtn_1
xf2 phid t2 vdd vss vss vdd vdd f2 sky130_fd_sc_hd__dfrtn_1
xf1 phid t1 vdd vss vss vdd vdd f1 sky130_fd_sc_hd__dfrtn_1
xf0 phid t0 vdd vss vss vdd vdd f0 sky130_fd_sc_hd__dfrtn_1

* both samples are real from the first falling boundary on
xvalid phid vdd go vss vss vdd vdd valid sky130_fd_sc_hd__dfrtn_1
xvalidn valid vss vss vdd vdd validn sky130_fd_sc_hd__inv_1

* equal samples
xe5 r5 f5 vss vss vdd vdd e5 sky130_fd_sc_hd__xnor2_1
xe4 r4 f4 vss vss vdd vdd e4 sky130_fd_sc_hd__xnor2_1
xe3 r3 f3 vss vss vdd vdd e3 sky130_fd_sc_hd__xnor2_1
xe2 r2 f2 vss vss vdd vdd e2 sky130_fd_sc_hd__xnor2_1
xe1 r1 f1 vss vss vdd vdd e1 sky130_fd_sc_hd__xnor2_1
xe0 r0 f0 vss vss vdd vdd e0 sky130_fd_sc_hd__xnor2_1
xhigh e5 e4 e3 vss vss vdd vdd differ_high sky130_fd_sc_hd__nand3_1
xlow e2 e1 e0 vss vss vdd vdd differ_low sky130_fd_sc_hd__nand3_1
xload differ_high differ_low validn vss vss vdd vdd load sky130_fd_sc_hd__nor3_1
* the gate latch holds load from the rising edge, before the rising samples change
xgate phid load vss vss vdd vdd gclk sky130_fd_sc_hd__dlclkp_1

* qualified trim
* while stopped it follows the trim inputs through set and reset, so the first phase after enable uses the present code
xtn5 t5 vss vss vdd vdd tn5 sky130_fd_sc_hd__inv_1
xtn4 t4 vss vss vdd vdd tn4 sky130_fd_sc_hd__inv_1
xtn3 t3 vss vss vdd vdd tn3 sky130_fd_sc_hd__inv_1
xtn2 t2 vss vss vdd vdd tn2 sky130_fd_sc_hd__inv_1
xtn1 t1 vss vss vdd vdd tn1 sky130_fd_sc_hd__inv_1
xtn0 t0 vss vss vdd vdd tn0 sky130_fd_sc_hd__inv_1
xset5 stop t5 vss vss vdd vdd set5 sky130_fd_sc_hd__nand2_1
xset4 stop t4 vss vss vdd vdd set4 sky130_fd_sc_hd__nand2_1
xset3 stop t3 vss vss vdd vdd set3 sky130_fd_sc_hd__nand2_1
xset2 stop t2 vss vss vdd vdd set2 sky130_fd_sc_hd__nand2_1
xset1 stop t1 vss vss vdd vdd set1 sky130_fd_sc_hd__nand2_1
xset0 stop t0 vss vss vdd vdd set0 sky130_fd_sc_hd__nand2_1
xclr5 stop tn5 vss vss vdd vdd clr5 sky130_fd_sc_hd__nand2_1
xclr4 stop tn4 vss vss vdd vdd clr4 sky130_fd_sc_hd__nand2_1
xclr3 stop tn3 vss vss vdd vdd clr3 sky130_fd_sc_hd__nand2_1
xclr2 stop tn2 vss vss vdd vdd clr2 sky130_fd_sc_hd__nand2_1
xclr1 stop tn1 vss vss vdd vdd clr1 sky130_fd_sc_hd__nand2_1
xclr0 stop tn0 vss vss vdd vdd clr0 sky130_fd_sc_hd__nand2_1
* the falling samples stay put at the rising edge, so the register has no hold race
xq5 gclk f5 clr5 set5 vss vss vdd vdd tq5 tqn5 sky130_fd_sc_hd__dfbbp_1
xq4 gclk f4 clr4 set4 vss vss vdd vdd tq4 tqn4 sky130_fd_sc_hd__dfbbp_1
xq3 gclk f3 clr3 set3 vss vss vdd vdd tq3 tqn3 sky130_fd_sc_hd__dfbbp_1
xq2 gclk f2 clr2 set2 vss vss vdd vdd tq2 tqn2 sky130_fd_sc_hd__dfbbp_1
xq1 gclk f1 clr1 set1 vss vss vdd vdd tq1 tqn1 sky130_fd_sc_hd__dfbbp_1
xq0 gclk f0 clr0 set0 vss vss vdd vdd tq0 tqn0 sky130_fd_sc_hd__dfbbp_1

* wire loads of the block's clock nets
cw_tripn tripn vss 2f
cw_tripclk tripclk vss 3f
cw_phid phid vss 5f
cw_gclk gclk vss 5f
cw_go go vss 5f
.ends
