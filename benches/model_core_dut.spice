* the comparator core as the model bench's core decks drive it, shared by model_core_dc.sp and
* model_core.sp; each deck adds ibias and the sources vvth, vramp_a, vramp_b, vphase and vchop
vdd vdd 0 {vdd}
xcore vdd 0 pbias vth vth ramp_a ramp_b phi ch trip elvrc_core

* pbias from a unit of the bias current (ibias) into the bias block's diode
xdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=20 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* vth and the ramps through about 5 and 10 kohm
xrvth vth_src vth 0 sky130_fd_pr__res_high_po w=0.69 l=9.7
xrramp_a ramp_a_src ramp_a 0 sky130_fd_pr__res_high_po w=0.69 l=20.3
xrramp_b ramp_b_src ramp_b 0 sky130_fd_pr__res_high_po w=0.69 l=20.3

* phi and ch as the latch block makes them
rphase phase_in phase 1k
xphin phase phin vdd 0 elvrc_inv
xphi phin phi vdd 0 elvrc_inv_drive
rchop chop_in chop 1k
xchop_n chop chop_n vdd 0 elvrc_inv
xch phin chop_n ch vdd 0 elvrc_nor2

* the latch's trip input and the wires between blocks
xtrip trip trip_n vdd 0 elvrc_inv
cw_pbias pbias 0 30f
cw_vth vth 0 15f
cw_ramp_a ramp_a 0 15f
cw_ramp_b ramp_b 0 15f
cw_trip trip 0 5f
cw_phi phi 0 10f
cw_ch ch 0 10f
