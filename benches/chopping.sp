elvrcclock chopping: period and half-periods with a known offset at the core, chopping on and off
* mid-scale code 32; the blocks are joined as in the top, except that the core's threshold pins
* get nets of their own, so that vth_n sits at vth + offset and vth_p at vth - offset
.include ../circuits/elvrcclock.spice

* the offset is three sigma of the comparator's input offset under the kit's mismatch, taken as
* the comparator deck's DC offset over seeds 1 to 30 at tt (sigma 12.2 mV with the 0.42/1.5 loads)
.param offset_size = 36m
.param applied = 0
.param disable = 0

vdd vdd 0 {vdd}
vload vddload 0 {vdd}

* blocks
xbias vdd 0 en pbias rdy pbias elvrc_bias
xthreshold vdd 0 pbias vth ich elvrc_threshold
xramp_a vdd 0 ich ramp_a run_a tq5 tq4 tq3 tq2 tq1 tq0 elvrc_ramp
xramp_b vdd 0 ich ramp_b run_b tq5 tq4 tq3 tq2 tq1 tq0 elvrc_ramp
xcore vdd 0 pbias vth_n vth_p ramp_a ramp_b phi ch trip elvrc_core
xlatch vdd 0 en rdy trip chop_dis t5 t4 t3 t2 t1 t0 phi ch run_a run_b tq5 tq4 tq3 tq2 tq1 tq0 clk elvrc_latch

* wire loads between blocks
cw_pbias pbias 0 30f
cw_vth vth 0 15f
cw_ich ich 0 15f
cw_ramp_a ramp_a 0 15f
cw_ramp_b ramp_b 0 15f
cw_trip trip 0 5f
cw_phi phi 0 10f
cw_ch ch 0 10f
cw_run_a run_a 0 5f
cw_run_b run_b 0 5f
cw_rdy rdy 0 5f
cw_tq5 tq5 0 5f
cw_tq4 tq4 0 5f
cw_tq3 tq3 0 5f
cw_tq2 tq2 0 5f
cw_tq1 tq1 0 5f
cw_tq0 tq0 0 5f
cw_counter clk 0 5f

* applied offset
voffset_n vth_n vth {applied * offset_size}
voffset_p vth vth_p {applied * offset_size}

* inputs through the source resistance of the always-on domain's drivers
ven en_in 0 pwl(0 0 1u 0 1.005u {vdd})
vchop chop_dis_in 0 {disable * vdd}
vt5 t5_in 0 {vdd}
vt4 t4_in 0 0
vt3 t3_in 0 0
vt2 t2_in 0 0
vt1 t1_in 0 0
vt0 t0_in 0 0
ren en_in en 1k
rchop chop_dis_in chop_dis 1k
rt5 t5_in t5 1k
rt4 t4_in t4 1k
rt3 t3_in t3 1k
rt2 t2_in t2 1k
rt1 t1_in t1 1k
rt0 t0_in t0 1k

* wire to the user and the user's buffer
cw_out clk 0 50f
xload clk 0 0 vddload vddload clkout sky130_fd_sc_hd__buf_2
cw_user clkout 0 20f

* four runs, chopping on and off, each without and with the offset
.control
set numdgt=17
set wr_singlescale
set wr_vecnames
set flips = ( v(phi) v(trip) v(xramp_a.q5) v(xramp_a.q4) v(xramp_a.q3) v(xramp_a.q2) v(xramp_a.q1) v(xramp_a.q0) v(xramp_b.q5) v(xramp_b.q4) v(xramp_b.q3) v(xramp_b.q2) v(xramp_b.q1) v(xramp_b.q0) )
foreach disable 0 1
  foreach applied 0 1
    alterparam disable = $disable
    alterparam applied = $applied
    reset
    save v(clkout) v(ramp_a) v(ramp_b) v(vth) v(vth_n) v(vth_p) $flips
    * the record ends at the output's rising edge 4: the stop checks for 1.2 V, above half of
    * any supply, so that edge has crossed vdd/2 and is whole in the record; the cap of 249u
    * ends a run whose clock stopped
    set rises = 4
    set tmax = 249u
    stop when v(clkout) > 1.2
    tran 0.1u 250u 0 0.1u
    let edge = 1
    while edge < $rises
      if time[length(time) - 1] > $tmax
        break
      end
      delete all
      stop when v(clkout) < 0.6
      resume
      if time[length(time) - 1] > $tmax
        break
      end
      delete all
      stop when v(clkout) > 1.2
      resume
      let edge = edge + 1
    end
    delete all
    rusage time
    wrdata chopping_{$disable}_{$applied}.txt v(clkout) v(ramp_a) v(ramp_b) v(vth) v(vth_n) v(vth_p) $flips
    destroy all
  end
end
.endc
.end
