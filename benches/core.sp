elvrc_core: decision delay of the comparator core in both chopper states
* ramp A runs with phi and ch low, and ramp B with both high after the phase edge at 18 us.
* Each starts from 0 V at the slope of code 32 and crosses vth about 16 us later.
.include ../circuits/elvrc_gates.spice

.param level = 0.45
.param slope = 28e3

vdd vdd 0 {vdd}
vhalf half 0 {vdd / 2}
xcore vdd 0 pbias vth vth ramp_a ramp_b phi ch trip elvrc_core

* pbias from one 50 nA unit, as the bias block's diode sets it
ibias pbias 0 50n
xdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=20 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* vth through about 5 kohm
vvth vth_src 0 {level}
xrvth vth_src vth 0 sky130_fd_pr__res_high_po w=0.69 l=9.7

* ramps through about 10 kohm, near the reset switch's on-resistance, which holds the idle one
vramp_a ramp_a_src 0 pwl(0 0 1u 0 18u {17u * slope} 18.01u 0)
vramp_b ramp_b_src 0 pwl(0 0 18u 0 36u {18u * slope})
xrramp_a ramp_a_src ramp_a 0 sky130_fd_pr__res_high_po w=0.69 l=20.3
xrramp_b ramp_b_src ramp_b 0 sky130_fd_pr__res_high_po w=0.69 l=20.3

* phase drive, ch one gate behind phi as the latch's nor makes it
vphi_in phi_in 0 pwl(0 {vdd} 18u {vdd} 18.001u 0)
xphi phi_in phi vdd 0 elvrc_inv
xphin phi phin vdd 0 elvrc_inv
xch phin ch vdd 0 elvrc_inv

* latch input stage as load on trip
xsp1 sp trip vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsp2 tripn trip sp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsp3 0 tripn sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn1 sn trip 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn2 tripn trip sn 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn3 vdd tripn sn 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtripb tripn tripb vdd 0 elvrc_inv

* wires between blocks, as at the top
cw_pbias pbias 0 30f
cw_vth vth 0 15f
cw_ramp_a ramp_a 0 15f
cw_ramp_b ramp_b 0 15f
cw_trip trip 0 5f
cw_phi phi 0 10f
cw_ch ch 0 10f

.control
save v(ramp_a) v(ramp_b) v(vth) v(trip) v(half) v(phi) v(ch) v(tripb)
tran 0.05u 36u 0 0.2u
rusage time

meas tran cross_low when v(ramp_a)=v(vth) rise=1
meas tran trip_low when v(trip)=v(half) rise=1
meas tran cross_high when v(ramp_b)=v(vth) rise=1
meas tran trip_high when v(trip)=v(half) rise=1 td=18u

let delay_ch_low_us = 1e6 * (trip_low - cross_low)
let delay_ch_high_us = 1e6 * (trip_high - cross_high)
let delay_us = abs(delay_ch_low_us)
if abs(delay_ch_high_us) > delay_us
  let delay_us = abs(delay_ch_high_us)
end
echo "delay_ch_low_us = $&delay_ch_low_us"
echo "delay_ch_high_us = $&delay_ch_high_us"
echo "delay_us = $&delay_us"
.endc
.end
