elvrcclock noise: the core's input noise at a decision, and the noise on vth, pbias and the ramp current
* mid-scale code 32, first with ramp A running and phi and ch low, then with ramp B and both high.
* The jitter is an estimate from these small-signal runs, because ngspice's devices are silent
* in transient.
.include ../circuits/elvrc_gates.spice
.include ../circuits/elvrc_bias.spice
.include ../circuits/elvrc_threshold.spice
.include ../circuits/elvrc_ramp.spice
.include ../circuits/elvrc_core.spice

* KLU breaks .noise
* the bias loop needs more than the default 100 and 50 Newton steps, and with them dynamic gmin
* stepping ran at every point of the sweep
.option sparse itl1=500 itl2=500

vdd vdd 0 {vdd}
vhalf half 0 {vdd / 2}
ren vdd en 1k

* blocks
xbias vdd 0 en pbias rdy pbias elvrc_bias
xthreshold vdd 0 pbias vth ich elvrc_threshold
xramp_a vdd 0 ich ramp_a run_a tq5 tq4 tq3 tq2 tq1 tq0 elvrc_ramp
xramp_b vdd 0 ich ramp_b run_b tq5 tq4 tq3 tq2 tq1 tq0 elvrc_ramp
xcore vdd 0 pbias vth vth ramp_a ramp_b phi ch trip elvrc_core

* wire loads between blocks
cw_pbias pbias 0 30f
cw_vth vth 0 15f
cw_ich ich 0 15f
cw_ramp_a ramp_a 0 15f
cw_ramp_b ramp_b 0 15f
cw_trip trip 0 5f
cw_phi phi 0 10f
cw_ch ch 0 10f

* static phase drive
vphi_in phi_in 0 {vdd}
vch_in ch_in 0 {vdd}
vrun_a_in run_a_in 0 0
vrun_b_in run_b_in 0 {vdd}
xphi phi_in phi vdd 0 elvrc_inv
xch ch_in ch vdd 0 elvrc_inv
xrun_a run_a_in run_a vdd 0 elvrc_inv
xrun_b run_b_in run_b vdd 0 elvrc_inv

* code 32
rtq5 vdd tq5 1k
rtq4 tq4 0 1k
rtq3 tq3 0 1k
rtq2 tq2 0 1k
rtq1 tq1 0 1k
rtq0 tq0 0 1k

* closed code latches have two stable states in DC, so ramp A's are given the code's states. With
* bit 5 alone the others came up high at slow_cold and fast_hot. Ramp B's code sets only the
* source capacitance of the comparator's input in the second state.
.nodeset v(xramp_a.xl5.x)={vdd} v(xramp_a.xl4.x)=0 v(xramp_a.xl3.x)=0 v(xramp_a.xl2.x)=0 v(xramp_a.xl1.x)=0 v(xramp_a.xl0.x)=0
.nodeset v(xramp_b.xl5.x)={vdd}

* ramps held through about 10 kohm for the operating point
* the ramp's own noise is the IC mirror's current integrated on the ramp capacitance, not this
* source's, so the post script counts only the core's devices at trip
vramp_a ramp_a_src 0 dc 0.45 ac 0
vramp_b ramp_b_src 0 dc 0 ac 0
xrramp_a ramp_a_src ramp_a 0 sky130_fd_pr__res_high_po w=0.69 l=20.3
xrramp_b ramp_b_src ramp_b 0 sky130_fd_pr__res_high_po w=0.69 l=20.3

* probes for the ramp current's noise, the ramp capacitance and the paths from pbias
iramp 0 ramp_a dc 0 ac 0
ibias 0 pbias dc 0 ac 0

* IR, read in a replica of the four IR units whose gate and drain copy pbias and vth, since the
* drawn threshold's devices are renumbered in its extraction; the copies load neither node and
* take the replica's noise
ereplica_gate replica_gate 0 pbias 0 1
ereplica_drain replica_drain 0 vth 0 1
xreplica_ir1 replica_drain replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=20 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xreplica_ir2 replica_drain replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=20 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xreplica_ir3 replica_drain replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=20 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xreplica_ir4 replica_drain replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=20 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* latch input stage as load on trip
xload_p trip load_p vdd 0 elvrc_inv
xload_n trip load_n vdd 0 elvrc_inv

* servo for the operating point at a decision
* the DC gain from the ramp to trip is near 1e8, so no source level holds trip between the rails
* to within the solver's tolerance. For the trip noise runs trip is fed back to vth, which lowers
* trip as the ramp raises it, and the core settles inside its linear range. rservo is 1e18 ohm
* while the loop is open. Above 10 Hz the 1 F capacitor and the 1e15 H inductor attenuate the
* loop by more than 1e-20, so the noise analysis sees it open.
rservo trip servo 1e18
cservo servo 0 1
lservo servo vth 1e15

.control
set wr_vecnames
set wr_singlescale
setplot const
let step = 3e-3
let below = 5e-3
op
setplot const
let supply = op1.v(vdd)
destroy op1

foreach state 0 1
  if $state = 1
    alter vphi_in dc = 0
    alter vch_in dc = 0
    alter vrun_a_in dc = supply
    alter vrun_b_in dc = 0
    alter vramp_a dc = 0
    set source = vramp_b
    set node = ramp_b
    set label = ch_high
  else
    set source = vramp_a
    set node = ramp_a
    set label = ch_low
  end

  * coarse sweep about vth
  op
  setplot const
  let vth_free = op1.v(vth)
  let start = vth_free - 2 * step
  let stop = vth_free + 2 * step
  destroy op1
  dc $source $&start $&stop $&step
  meas dc swept_level when v(trip)=v(half) cross=1
  setplot const
  let low = dc1.swept_level - step
  let high = dc1.swept_level + step
  destroy dc1

  * halving to some 25 uV
  let moves_up = 0
  let moves_down = 0
  foreach halving 1 2 3 4 5 6 7 8
    let middle = (low + high) / 2
    alter $source dc = middle
    op
    setplot const
    if op1.v(trip) gt op1.v(half)
      let high = middle
      let moves_down = moves_down + 1
    else
      let low = middle
      let moves_up = moves_up + 1
    end
    let trip_level = op1.v($node)
    destroy op1
  end
  let middle = (low + high) / 2
  let bracket = high - low
  alter $source dc = middle
  echo "trip_level = $&trip_level" > operating_{$label}.txt
  echo "bracket = $&bracket" >> operating_{$label}.txt
  echo "moves_up = $&moves_up" >> operating_{$label}.txt
  echo "moves_down = $&moves_down" >> operating_{$label}.txt
  echo "vth_free = $&vth_free" >> operating_{$label}.txt

  * the servo's correction to vth is within the bracket
  alter rservo = 1e9
  noise v(trip) $source dec 10 10 100meg 1
  setplot noise1
  wrdata noise_{$label}.txt all
  destroy all
  alter rservo = 1e18

  * vth, pbias and the ramp current a little before the first decision, with trip low
  if $state = 0
    let early = low - below
    alter vramp_a dc = early
    op
    setplot const
    let ramp_current = op1.i(vramp_a)
    let vth_early = op1.v(vth)
    let trip_early = op1.v(trip)
    let half_early = op1.v(half)
    let code = 0
    foreach bit 5 4 3 2 1 0
      let code = 2 * code + (op1.v(xramp_a.q{$bit}) gt op1.v(half))
    end
    let ir = 0
    foreach unit 1 2 3 4
      let ir = ir + @m.xreplica_ir{$unit}.msky130_fd_pr__pfet_01v8[id]
    end
    destroy op1
    echo "ramp_current = $&ramp_current" >> operating_{$label}.txt
    echo "ir = $&ir" >> operating_{$label}.txt
    echo "vth_early = $&vth_early" >> operating_{$label}.txt
    echo "trip_early = $&trip_early" >> operating_{$label}.txt
    echo "half = $&half_early" >> operating_{$label}.txt
    echo "code = $&code" >> operating_{$label}.txt

    noise v(vth) vramp_a dec 10 10 100meg 1
    setplot noise1
    wrdata noise_vth.txt all
    destroy all

    noise v(pbias) vramp_a dec 10 10 100meg 1
    setplot noise1
    wrdata noise_pbias.txt all
    destroy all

    noise v(ramp_a) iramp dec 10 10 100meg 1
    setplot noise1
    wrdata noise_ramp.txt all
    destroy all

    alter @iramp[acmag] = 1
    ac dec 10 10 100meg
    wrdata ac_ramp.txt v(ramp_a)
    destroy all
    alter @iramp[acmag] = 0

    alter @ibias[acmag] = 1
    ac dec 10 10 100meg
    wrdata ac_pbias.txt v(pbias) v(vth) v(ramp_a)
    destroy all
    alter @ibias[acmag] = 0
  end
end
rusage time
.endc
.end
