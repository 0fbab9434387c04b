elvrcclock comparator: offset and decision delays of the comparator alone
* the inputs swap as the chopper swaps them: the ramp on inp for a half with vth on inn, then the
* reverse, at the ramp slope of code 32; each half starts from the state the half before left
.include ../circuits/elvrc_gates.spice
.include ../circuits/elvrc_comparator.spice

.param level = 0.45
.param slope = 28e3

vdd vdd 0 {vdd}
vhalf half 0 {vdd / 2}

* pbias from one 50 nA unit, as the bias block's diode sets it
ibias pbias 0 50n
xdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=20 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
cw_pbias pbias 0 30f

* ramps through the on-resistance of the chopper's switches
vinp inp_src 0 dc 0 ac 1 pwl(0 0 2u 0 20u {18u * slope} 20.001u {level} 38u {level} 38.001u 0 56u {18u * slope})
vinn inn_src 0 pwl(0 {level} 20u {level} 20.001u 0 38u {18u * slope} 38.001u {level} 56u {level})
rinp inp_src inp 5k
rinn inn_src inn 5k
xcomparator vdd 0 pbias inp inn cmp elvrc_comparator
cw_inp inp 0 2f
cw_inn inn 0 2f
cw_cmp cmp 0 2f

* the output chopper's exclusive-or as load
xload cmp 0 trip vdd 0 elvrc_xor2

.control
set numdgt=17
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(cmp) v(half) v(xcomparator.second) v(xcomparator.first) i(vdd) i(vinp)
tran 0.02u 56u 0 0.05u
rusage time
wrdata comparator.txt v(inp) v(inn) v(cmp) v(xcomparator.second) v(xcomparator.first) i(vdd)
destroy all
dc vinp 0.35 0.55 0.05m
meas dc trip_level when v(cmp)=v(half) cross=1
let offset_mv = 1e3 * (trip_level - v(inn)[0])
echo "offset_mv = $&offset_mv"

* input capacitance at the trip point
alter vinp dc = $&trip_level
ac lin 1 10k 10k
let cin_ff = 1e15 * imag(-i(vinp)) / (2 * pi * 10e3)
echo "cin_ff = $&cin_ff"
.endc
.end
