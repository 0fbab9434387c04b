"""Trim search of elvrcclock, the command bench `trim`.

The period is linear in the code, C(code) = C0 + code*Cu, so the two end codes give the landing
code for 32.768 kHz. The landing code is simulated, then the next code towards the target, until
two adjacent codes tried bracket it (or the end of the range is reached); since the period rises
with the code, the better of the two is the best code, and its error is the trimmed figure (R6).

The production procedure (elvrc.production_trim) then picks a code from the two end codes'
periods, each quantised as the test counter quantises it, in both of its tclk phases; every
pick not yet simulated is simulated, and the worst pick is judged against the best code (R36).
The bracket rests on a period that rises with the code, which the full sweep of design review R6
is to show (pending sweep_full). Every simulation is a deck written here around
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, run by ngspice on one thread in a folder of its own, one
deck at a time. A simulation that fails, or a waveform that cannot be read, ends the bench with
an error.

Each record ends at the rising edge that closes the period read (the deck counts the output's
edges and stops there). Its stop time is only a cap for a clock that stopped: the first probe's
is long enough for the slowest corner, and its first edge and period give the time at which the
bias is ready, from which every later cap allows a period more than the record needs at the
period expected at its code.
"""
import subprocess
import sys
from pathlib import Path

from . import measure, production_trim
from .bench import (FLIP_VECTORS, SKIP_PERIODS, TARGET_HZ, TCLK_HZ, clock_edges, environment, figure,
                    read_top, steady_periods)

ROOT = Path(__file__).resolve().parent.parent
PROBE_CODES = (0, measure.CODE_MAX)
# the first probe's record: bias ready by 70 us and a period of at most 32 us at code 0
FIRST_STOP_US = 250
# largest period ratio between the two probes, above the procedure's accepted count ratio
PROBE_RATIO = 1.85
# rising edges of a record: those of the periods left out, and the two that bound the period read
EDGES = SKIP_PERIODS + 2
# codes tried beyond the landing code, towards the target
EXTRA_RUNS = 4

LOAD_CELL = "sky130_fd_sc_hd__buf_2"

DECK = """elvrcclock trim run, code {code}
.include {header}
.include {netlist}
.include {top}
{load}
{dut}
ven en_in 0 pwl(0 0 1u 0 1.005u {{vdd}})
vchop chop_dis_in 0 0
{bits}
.tran 0.1u {stop}u 0 0.1u
.control
set num_threads=1
set numdgt=17
set wr_singlescale
set wr_vecnames
save v(clkout) {flips}
* the record ends at the output's rising edge {edges} (checked at 1.2 V, above half of any
* supply), or at the stop above if the clock stopped
set rises = {edges}
set tmax = {cap}u
stop when v(clkout) > 1.2
run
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
wrdata trim.txt v(clkout) {flips}
.endc
.end
"""


def dut_lines():
    """The shared load and inputs of the oscillator benches, without their include of the
    block, which comes from $SIGNOFF_NETLIST here."""
    lines = (ROOT / "benches" / "dut.spice").read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


def load_cell():
    """The kit's netlist of the load buffer. $SIGNOFF_NETLIST holds the IP's blocks only, and
    the buffer is the user's load, not part of the IP."""
    library = (Path(environment("PDK_ROOT")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice"
               / "sky130_fd_sc_hd.spice")
    lines = library.read_text().splitlines()
    start = next((number for number, line in enumerate(lines)
                  if line.split()[:2] == [".subckt", LOAD_CELL]), None)
    if start is None:
        raise SystemExit(f"{LOAD_CELL} is not in {library}")
    end = next(number for number in range(start, len(lines)) if lines[number].lower().startswith(".ends"))
    return "\n".join(lines[start:end + 1])


def simulate(code, stop_us, folder, header, netlist, vdd):
    """Period and first rising edge of the output at one code, in seconds."""
    run = folder / f"code{code:02d}"
    run.mkdir(parents=True, exist_ok=True)
    bits = "\n".join(
        f"vt{bit} t{bit}_in 0 {'{vdd}' if code >> bit & 1 else '0'}" for bit in range(5, -1, -1))
    deck = DECK.format(code=code, header=header, netlist=netlist, top=ROOT / "circuits" / "elvrcclock.spice",
                       load=load_cell(), dut=dut_lines(), bits=bits, flips=" ".join(FLIP_VECTORS), stop=f"{stop_us:.1f}",
                       edges=EDGES, cap=f"{stop_us - 0.5:.1f}")
    (run / "run.sp").write_text(deck)
    with open(run / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SystemExit(f"ngspice failed on code {code} (exit {result.returncode}); see {run / 'run.log'}")
    wave = read_top(run / "trim.txt", ["v(clkout)"], vdd)
    rises, _ = clock_edges(wave, vdd / 2)
    edges = steady_periods(wave, vdd / 2)
    period = float((edges[-1] - edges[0]) / (len(edges) - 1))
    return period, float(rises[0])


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    target = 1 / TARGET_HZ

    periods = {}
    ready = None

    def record_us(period):
        return 1e6 * (ready + (EDGES + 0.5) * period)

    def run_code(code, stop_us):
        nonlocal ready
        try:
            period, first = simulate(code, stop_us, folder, header, netlist, vdd)
        except measure.MeasureError:
            # a record cut from a poor estimate is run once more, half as long again
            if ready is None:
                raise
            period, first = simulate(code, 1.5 * stop_us, folder, header, netlist, vdd)
        periods[code] = period
        if ready is None:
            # the first rising edge ends the first half-period after the bias is ready
            ready = first - period / 2
        return period

    def expected(code):
        low, high = PROBE_CODES
        slope = (periods[high] - periods[low]) / (high - low)
        return periods[low] + slope * (code - low)

    low, high = PROBE_CODES
    run_code(low, FIRST_STOP_US)
    run_code(high, record_us(PROBE_RATIO * periods[low]))
    landing = measure.landing_code(low, periods[low], high, periods[high], target)
    if landing not in periods:
        run_code(landing, record_us(1.02 * expected(landing)))

    def best_code():
        return measure.nearest_code(periods, TARGET_HZ)

    def bracketed():
        """Two adjacent codes tried, the shorter period at or below the target, the other above."""
        return any(code + 1 in periods and periods[code] <= target < periods[code + 1]
                   for code in periods)

    # step from the best code towards the target until the target is bracketed or the range ends
    for _ in range(EXTRA_RUNS):
        if bracketed():
            break
        best = best_code()
        code = best + 1 if periods[best] < target else best - 1
        if not 0 <= code <= measure.CODE_MAX:
            break
        if code in periods:
            raise measure.MeasureError(
                f"the period does not rise with the code between codes {min(best, code)} and "
                f"{max(best, code)}")
        run_code(code, record_us(1.02 * expected(code)))
    else:
        if not bracketed():
            raise measure.MeasureError(f"the target is not bracketed after {EXTRA_RUNS} codes")
    best = best_code()

    # the procedure's picks from the end codes' counts, in every pair of tclk phases
    picks = []
    for low_count in production_trim.counter_counts(periods[low], TCLK_HZ):
        for high_count in production_trim.counter_counts(periods[high], TCLK_HZ):
            picks.append(production_trim.pick_code({low: low_count, high: high_count}, TCLK_HZ))
    for pick in sorted({pick.code for pick in picks}):
        if pick not in periods:
            run_code(pick, record_us(1.02 * expected(pick)))

    errors = {code: measure.error_pct(1 / period, TARGET_HZ) for code, period in periods.items()}
    for code in sorted(periods):
        figure(f"freq_code{code}_khz", 1e-3 / periods[code])
    figure("landing_code", landing)
    figure("best_code", best)
    figure("step_pct", abs(100 * (periods[high] - periods[low]) / periods[low] / (high - low)))
    figure("error_pct", abs(errors[best]))

    worst = max(picks, key=lambda pick: (abs(pick.code - best), abs(errors[pick.code])))
    for pick in picks:
        print(f"note: procedure picks code {pick.code}, predicted {pick.error_pct:+.3f}% "
              f"within {pick.prediction_pct:.3f}%, {errors[pick.code]:+.3f}% simulated")
    figure("pick_distance", max(abs(pick.code - best) for pick in picks))
    figure("pick_error_pct", max(abs(errors[pick.code]) for pick in picks))
    figure("pick_prediction_pct", max(pick.prediction_pct for pick in picks))
    figure("pick_margin_pct", min(production_trim.neighbour_bound_pct(errors[best], pick.prediction_pct)
                                  - abs(errors[pick.code]) for pick in picks))
    figure("pick_predicted_error_pct", worst.error_pct)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, production_trim.TrimError) as error:
        sys.exit(f"trim: {error}")
