elvrcclock model: trip level of the core in each chopper state
* the ramp's level at which trip rises, swept by 10 mV either side of vth at 0, 27 and 70 C, for
* the model bench, which writes ibias and each temperature's bias unit, vth and sweep into
* stimulus.spice
.include corner.spice
.include model_core_dut.spice

.csparam supply = {vdd}
.csparam half_supply = {vdd / 2}

vvth vth_src 0 0.45
vramp_a ramp_a_src 0 0
vramp_b ramp_b_src 0 0
vphase phase_in 0 0
vchop chop_in 0 0
.include stimulus.spice

* vvth is set to vth at six digits (vth_source), while the offset is taken from vth at nine
.control
set num_threads=1
option temp=0
alter ibias dc = $&bias_unit_0
alter vvth dc = $&vth_source_0
alter vphase dc = 0
alter vchop dc = 0
dc vramp_a $&sweep_low_0 $&sweep_high_0 0.05m
meas dc level_a_0 when v(trip)=$&half_supply rise=1
let vos_a_0 = level_a_0 - vth_0
echo "vos_a_0 = $&vos_a_0"
destroy all
alter vphase dc = $&supply
alter vchop dc = 0
dc vramp_b $&sweep_low_0 $&sweep_high_0 0.05m
meas dc level_b_0 when v(trip)=$&half_supply rise=1
let vos_b_0 = level_b_0 - vth_0
echo "vos_b_0 = $&vos_b_0"
destroy all
alter vphase dc = $&supply
alter vchop dc = $&supply
dc vramp_b $&sweep_low_0 $&sweep_high_0 0.05m
meas dc level_b_chop_0 when v(trip)=$&half_supply rise=1
let vos_b_chop_0 = level_b_chop_0 - vth_0
echo "vos_b_chop_0 = $&vos_b_chop_0"
destroy all
option temp=27
alter ibias dc = $&bias_unit_27
alter vvth dc = $&vth_source_27
alter vphase dc = 0
alter vchop dc = 0
dc vramp_a $&sweep_low_27 $&sweep_high_27 0.05m
meas dc level_a_27 when v(trip)=$&half_supply rise=1
let vos_a_27 = level_a_27 - vth_27
echo "vos_a_27 = $&vos_a_27"
destroy all
alter vphase dc = $&supply
alter vchop dc = 0
dc vramp_b $&sweep_low_27 $&sweep_high_27 0.05m
meas dc level_b_27 when v(trip)=$&half_supply rise=1
let vos_b_27 = level_b_27 - vth_27
echo "vos_b_27 = $&vos_b_27"
destroy all
alter vphase dc = $&supply
alter vchop dc = $&supply
dc vramp_b $&sweep_low_27 $&sweep_high_27 0.05m
meas dc level_b_chop_27 when v(trip)=$&half_supply rise=1
let vos_b_chop_27 = level_b_chop_27 - vth_27
echo "vos_b_chop_27 = $&vos_b_chop_27"
destroy all
option temp=70
alter ibias dc = $&bias_unit_70
alter vvth dc = $&vth_source_70
alter vphase dc = 0
alter vchop dc = 0
dc vramp_a $&sweep_low_70 $&sweep_high_70 0.05m
meas dc level_a_70 when v(trip)=$&half_supply rise=1
let vos_a_70 = level_a_70 - vth_70
echo "vos_a_70 = $&vos_a_70"
destroy all
alter vphase dc = $&supply
alter vchop dc = 0
dc vramp_b $&sweep_low_70 $&sweep_high_70 0.05m
meas dc level_b_70 when v(trip)=$&half_supply rise=1
let vos_b_70 = level_b_70 - vth_70
echo "vos_b_70 = $&vos_b_70"
destroy all
alter vphase dc = $&supply
alter vchop dc = $&supply
dc vramp_b $&sweep_low_70 $&sweep_high_70 0.05m
meas dc level_b_chop_70 when v(trip)=$&half_supply rise=1
let vos_b_chop_70 = level_b_chop_70 - vth_70
echo "vos_b_chop_70 = $&vos_b_chop_70"
destroy all
rusage time
.endc
.end
