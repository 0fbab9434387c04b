"""Trim search of elvrcclock, the command bench `trim`.

The period is linear in the code, C(code) = C0 + code*Cu, so two codes give the landing code
for 32.768 kHz; the landing code and its two neighbours are then simulated, and the best of
them is the trimmed frequency (R6). Every simulation is a deck written here around
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, run by ngspice on one thread in a folder of its own.
A simulation that fails, or a waveform that cannot be read, ends the bench with an error.
"""
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import measure
from .bench import TARGET_HZ, figure, period_of

ROOT = Path(__file__).resolve().parent.parent
PROBE_CODES = (16, 48)
STOP_US = 220

DECK = """elvrcclock trim run, code {code}
.include {header}
.include {netlist}
.include {top}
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
save v(clkout)
run
rusage time
wrdata trim.txt v(clkout)
.endc
.end
"""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{name} is not set: the trim bench runs through signoff")
    return value


def dut_lines():
    """The shared load and inputs of the oscillator benches, without their include of the
    block, which comes from $SIGNOFF_NETLIST here."""
    lines = (ROOT / "benches" / "dut.spice").read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


def simulate(code, folder, header, netlist, vdd):
    run = folder / f"code{code:02d}"
    run.mkdir(parents=True, exist_ok=True)
    bits = "\n".join(
        f"vt{bit} t{bit}_in 0 {'{vdd}' if code >> bit & 1 else '0'}" for bit in range(5, -1, -1))
    deck = DECK.format(code=code, header=header, netlist=netlist, top=ROOT / "circuits" / "elvrcclock.spice",
                       dut=dut_lines(), bits=bits, stop=STOP_US)
    (run / "run.sp").write_text(deck)
    with open(run / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SystemExit(f"ngspice failed on code {code} (exit {result.returncode}); see {run / 'run.log'}")
    return period_of(run / "trim.txt", vdd / 2)


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    target = 1 / TARGET_HZ

    def run_codes(codes):
        with ThreadPoolExecutor(max_workers=len(codes)) as pool:
            periods = pool.map(lambda code: simulate(code, folder, header, netlist, vdd), codes)
            return dict(zip(codes, periods))

    probes = run_codes(PROBE_CODES)
    low, high = PROBE_CODES
    landing = measure.landing_code(low, probes[low], high, probes[high], target)
    codes = [code for code in (landing - 1, landing, landing + 1) if 0 <= code <= measure.CODE_MAX]
    periods = run_codes(codes)

    def best_code():
        return min(periods, key=lambda code: abs(1 / periods[code] - TARGET_HZ))

    # a best code at the edge of those tried may hide a better one beyond it
    while True:
        best = best_code()
        step = -1 if best == min(periods) else 1 if best == max(periods) else 0
        if step == 0 or not 0 <= best + step <= measure.CODE_MAX:
            break
        periods.update(run_codes([best + step]))

    errors = {code: measure.error_pct(1 / period, TARGET_HZ) for code, period in periods.items()}
    for code in sorted(periods):
        figure(f"freq_code{code}_khz", 1e-3 / periods[code])
    figure("landing_code", landing)
    figure("best_code", best)
    figure("step_pct", abs(100 * (probes[high] - probes[low]) / probes[low] / (high - low)))
    figure("error_pct", abs(errors[best]))


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"trim: {error}")
