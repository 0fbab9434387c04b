"""Production trim through the test counter on transistors, the command bench `trim_chain`.

The oscillator clocks the counter's RTL (Verilator through d_cosim, as in the count deck), and
the tester's protocol is followed: code 0 is written with test_en low, test_en rises two
periods later and the first frame is read; then test_en falls, code 63 is written, test_en
rises two periods of code 63 later and the first frame is read again. The production procedure
picks a code from the two counts, and a second run measures the clock at the pick. The first
run simulates some 45 periods, so the bench stays out of CI (`make trim_chain`).
"""
import subprocess
import sys
from pathlib import Path

from . import measure, production_trim
from .bench import FLIP_VECTORS, TARGET_HZ, TCLK_HZ, environment, figure, read_top, sout_frames
from .trim import FIRST_STOP_US, ROOT, dut_lines, load_cell, simulate

COSIM = ROOT / "build" / "cosim" / "elvrc_cosim.so"
# test_en first rises here, two periods of code 0 after the bias is ready at every corner
FIRST_READ_US = 130
# after the first frame's start bit, the rest of the frame
FRAME_US = 15
# from the end of the first frame: test_en falls, code 63 is written, and test_en rises two
# periods of code 63 (at most 52 us at the corners and crossings) later
WRITE_US = 2
SECOND_READ_US = 122
STOP_US = 2500

DECK = """elvrcclock trim chain, counts at codes 0 and 63 through the test counter
.include {header}
.include {netlist}
.include {top}
{load}
{dut}
* the count deck's tolerances, since the counter runs through XSPICE (design notes, simulator
* options)
.options klu reltol=1e-5 trtol=1 chgtol=1e-14

ven en_in 0 pwl(0 0 1u 0 1.005u {{vdd}})
vchop chop_dis_in 0 0
vt5 t5_in 0 pwl(0 0 1 0)
vt4 t4_in 0 pwl(0 0 1 0)
vt3 t3_in 0 pwl(0 0 1 0)
vt2 t2_in 0 pwl(0 0 1 0)
vt1 t1_in 0 pwl(0 0 1 0)
vt0 t0_in 0 pwl(0 0 1 0)

* test enable, the tester's clock and the counter, wired as in the count deck
vtest test 0 pwl(0 0 {first}u 0 {first_edge}u {{vdd}})
vcontrol control 0 1
atclk control dtclk tclk_osc
aclk [en test clk] [den dtest dclk] tobit
acount [den dtest dtclk dclk] [dsout] counter
asout [dsout] [sout] todac

.model tclk_osc d_osc(cntl_array=[0 2] freq_array=[1e6 1e6] duty_cycle=0.5 init_phase=0 rise_delay=1n fall_delay=1n)
.model tobit adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1e-12 fall_delay=1e-12)
.model todac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n)
.model counter d_cosim simulation="{cosim}"

.tran 0.1u {stop}u 0 0.1u
.control
set num_threads=1
set numdgt=17
set wr_singlescale
set wr_vecnames
save v(clkout) v(sout) v(test) {flips}
let vv = @vdd[dc]

* the first frame at code 0
stop when v(sout) > 0.5
run
delete all
let tw = time[length(time) - 1] + {frame}u
stop when time > $&tw
resume
delete all

* test_en falls, code 63 is written, and test_en rises two periods of code 63 later
let tl = time[length(time) - 1]
let wt = vector(12) * 0
let wt[2] = {first}u
let wt[4] = {first_edge}u
let wt[5] = vv
let wt[6] = tl + 1u
let wt[7] = vv
let wt[8] = tl + 1.005u
let wt[10] = tl + {second}u
let wt[11] = vv
let wt = wt
alter @vtest[pwl] = wt
let wb = vector(6) * 0
let wb[2] = tl + {write}u
let wb[4] = tl + {write_edge}u
let wb[5] = vv
alter @vt5[pwl] = wb
alter @vt4[pwl] = wb
alter @vt3[pwl] = wb
alter @vt2[pwl] = wb
alter @vt1[pwl] = wb
alter @vt0[pwl] = wb

* the second frame at code 63
stop when v(sout) > 0.5
resume
delete all
let tw = time[length(time) - 1] + {frame}u
stop when time > $&tw
resume
delete all
rusage time
wrdata chain.txt v(clkout) v(sout) v(test) {flips}
.endc
.end
"""


def counts(folder, header, netlist, vdd):
    """The two frames' counts, at codes 0 and 63."""
    run = folder / "counts"
    run.mkdir(parents=True, exist_ok=True)
    if not COSIM.is_file():
        raise SystemExit(f"{COSIM} is missing; run make cosim")
    deck = DECK.format(header=header, netlist=netlist, top=ROOT / "circuits" / "elvrcclock.spice",
                       load=load_cell(), dut=dut_lines(), cosim=COSIM, flips=" ".join(FLIP_VECTORS),
                       first=FIRST_READ_US, first_edge=FIRST_READ_US + 0.005, frame=FRAME_US,
                       write=WRITE_US, write_edge=WRITE_US + 0.005, second=SECOND_READ_US, stop=STOP_US)
    (run / "run.sp").write_text(deck)
    with open(run / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SystemExit(f"ngspice failed on the counts (exit {result.returncode}); see {run / 'run.log'}")

    wave = read_top(run / "chain.txt", ["v(clkout)", "v(sout)", "v(test)"], vdd)
    frames = sout_frames(wave["time"], wave["v(sout)"])
    if len(frames) != 2:
        raise measure.MeasureError(f"the counter sent {len(frames)} frames, two expected")
    return frames


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))

    low_count, high_count = counts(folder, header, netlist, vdd)
    figure("count_code0", low_count)
    figure("count_code63", high_count)
    pick = production_trim.pick_code({0: low_count, measure.CODE_MAX: high_count}, TCLK_HZ)
    figure("pick", pick.code)
    figure("predicted_error_pct", pick.error_pct)
    figure("prediction_pct", pick.prediction_pct)
    figure("bound_pct", pick.bound_pct)

    period, _ = simulate(pick.code, FIRST_STOP_US, folder, header, netlist, vdd)
    figure("pick_freq_khz", 1e-3 / period)
    error = measure.error_pct(1 / period, TARGET_HZ)
    figure("pick_error_pct", error)
    figure("within_bound", int(abs(error) <= pick.bound_pct))


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, production_trim.TrimError) as error:
        sys.exit(f"trim_chain: {error}")
