"""The command bench `model`: block runs at the corner give the parameters of the real-number model
(model/elvrc_osc.sv), which Icarus runs against one run of the whole top on transistors.

Each block is loaded by its next stage and fed through a real source impedance. Every figure
printed here comes from the model or its block runs, except transistor_period_us. A failed
simulation or a record that cannot be read ends the bench with an error.

The production trim procedure is judged on the model's clock: the test counter's RTL counts it
at codes 0 and 63 under the tester's protocol, and the code picked from those counts is set
against the model's own code nearest 32.768 kHz.

The block decks are plain decks in benches/ (model_*.sp). Each is copied unchanged into a run
folder of its own, next to corner.spice, which includes the corner's header and netlist, and,
where the deck needs figures of the runs before it, stimulus.spice with its sources, .option and
.csparam lines.
"""
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, production_trim, trim
from .bench import TARGET_HZ, environment, figure
from .waves import WaveError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
MODEL = ROOT / "model" / "elvrc_osc.sv"
MODEL_BENCH = ROOT / "model" / "elvrc_osc_tb.sv"
COUNTER = ROOT / "rtl" / "elvrc_counter.sv"
PRODUCTION_BENCH = ROOT / "model" / "elvrc_production_trim_tb.sv"
TEMPS = (0, 27, 70)
CODE = 32
# bias within 2% and vth within about 1% (bias_start and the design notes' vth figures)
SETTLE_US = 80
THRESHOLD_STOP_US = 200

# ramp deck: (ramp, code, chopped). The start kicks vth up by about 8% and it takes some 40 us to
# come back, so the first four halves are left out. Ramp A gives bits 0, 2 and 4, ramp B bits 1, 3
# and 5, each against its own code 0; the halves at codes 32 and 63 check the sum.
SETTLING_HALVES = 4
HALVES = (("a", 32, 0), ("b", 32, 0), ("a", 32, 0), ("b", 32, 0),
          ("a", 0, 0), ("b", 0, 0), ("a", 1, 0), ("b", 2, 0), ("a", 4, 0), ("b", 8, 0),
          ("a", 16, 0), ("b", 32, 0), ("a", 32, 0), ("b", 32, 1), ("a", 63, 0), ("b", 63, 0))
BIT_HALVES = {0: ("a", 1), 1: ("b", 2), 2: ("a", 4), 3: ("b", 8), 4: ("a", 16), 5: ("b", 32)}
CHECK_HALVES = (("a", 32, 0), ("a", 63, 0), ("b", 63, 0))
# node capacitance of a ramp at code 0 and of one bank unit at typical, for the record's length
C_CODE0 = 5.2e-12
C_UNIT = 57e-15
CAP_FACTOR = {"high": 1.115, "low": 0.89}
# a half lasts this much of the expected charge time, plus the comparator and latch delays
HALF_MARGIN = (1.15, 1.45)
HALF_EXTRA_US = 1.0
EDGE_NS = 5

# core deck: ramp A, ramp B chopped, ramp A, ramp B unchopped; each ramp starts a little after its
# phase edge and the phase ends a little after the comparator trips
CORE_STATES = ("a", "b_chop", "a", "b")
CORE_START_US = 2.0
CORE_RUN_DELAY_US = 0.1
CORE_AFTER_US = 1.2
DC_SPAN = 0.01

# the first two pulses after the start gate are left out, then one rising and one falling phi
LATCH_PULSES = 4
LATCH_FIRST_US = 3.0
LATCH_SPACING_US = 1.5
LATCH_SKIP = 2

# the start kicks vth and the bias is still settling in the first periods
TOP_STOP_US = 220
MODEL_PERIODS = 4


class ModelError(RuntimeError):
    pass


# fits

def temperature_fit(values):
    """x27, tc1 and tc2 of x(T) = x27 * (1 + tc1 * (T - 27) + tc2 * (T - 27)^2) through the
    values at 0, 27 and 70 C."""
    if sorted(values) != list(TEMPS):
        raise ModelError(f"a temperature fit needs values at {TEMPS} C, has {sorted(values)}")
    x27 = values[27]
    if not np.isfinite(x27) or x27 == 0:
        raise ModelError(f"the value at 27 C is {x27}, so it cannot scale a fit")
    low, high = TEMPS[0] - 27, TEMPS[2] - 27
    matrix = np.array([[low, low * low], [high, high * high]], dtype=float)
    ratios = np.array([values[TEMPS[0]] / x27 - 1, values[TEMPS[2]] / x27 - 1])
    tc1, tc2 = np.linalg.solve(matrix, ratios)
    return float(x27), float(tc1), float(tc2)


def at_temperature(fit, temp):
    x27, tc1, tc2 = fit
    dt = temp - 27.0
    return x27 * (1 + tc1 * dt + tc2 * dt * dt)


def bank_bits(capacitance):
    """Each bank bit's capacitance and each ramp's code-0 capacitance from the ramp deck's
    halves, keyed (ramp, code, chopped)."""
    base = {"a": capacitance[("a", 0, 0)], "b": capacitance[("b", 0, 0)]}
    bits = [capacitance[(ramp, code, 0)] - base[ramp] for _, (ramp, code) in sorted(BIT_HALVES.items())]
    if any(bit <= 0 for bit in bits):
        raise ModelError("a bank bit adds no capacitance: " + ", ".join(f"{bit * 1e15:.1f} fF" for bit in bits))
    chop = capacitance[("b", 32, 1)] - capacitance[("b", 32, 0)]
    return base, bits, chop


def mean_step_pct(periods):
    """Geometric mean step of the period from code 0 to code 63, in percent."""
    return 100 * ((periods[63] / periods[0]) ** (1 / 63) - 1)


def bank_capacitance(base, bits, ramp, code, chop=0.0):
    return base[ramp] + sum(bit for index, bit in enumerate(bits) if code >> index & 1) + chop


# runs

def included(deck):
    """The files that a deck includes, by the names it gives them."""
    return re.findall(r"^\.include\s+(\S+)\s*$", deck, re.MULTILINE | re.IGNORECASE)


def significant_digits(number):
    mantissa = re.split(r"[eE]", number.lstrip("+-"), maxsplit=1)[0]
    mantissa = re.sub(r"[a-zA-Z]+$", "", mantissa)
    return len(mantissa.replace(".", "").strip("0"))


def fill(run, deck, written):
    """Copies a deck of benches/ into a run folder unchanged, with every file it includes: the
    ones written here (written maps a name to its text) and the ones kept beside it in benches/."""
    text = (BENCHES / deck).read_text()
    names = included(text)
    unused = sorted(set(written) - set(names))
    if unused:
        raise ModelError(f"{deck} does not include {', '.join(unused)}")

    # ngspice puts six significant digits in place of $&name whatever numdgt says, so a longer
    # value would be cut without a word
    read = set(re.findall(r"\$&(\w+)", text))
    for content in written.values():
        for name, value in re.findall(r"^\.csparam\s+(\w+)\s*=\s*(\S+)\s*$", content, re.MULTILINE):
            if name in read and significant_digits(value) > 6:
                raise ModelError(f"{deck} reads {name} = {value} as $&{name}, which ngspice cuts to six digits")

    run.mkdir(parents=True, exist_ok=True)
    for name in names:
        if name in written:
            (run / name).write_text(written[name])
        elif Path(name).name == name and (BENCHES / name).is_file():
            shutil.copyfile(BENCHES / name, run / name)
        else:
            raise ModelError(f"{deck} includes {name}, which is neither written by the bench nor in benches/")
    shutil.copyfile(BENCHES / deck, run / "run.sp")


def corner(header, netlist):
    return f"* written by elvrc.model for this run\n.include {header}\n.include {netlist}\n"


def run_deck(folder, name, deck, header, netlist, stimulus=None):
    """Runs one deck in a folder of its own and returns that folder and the deck's output."""
    run = folder / name
    written = {"corner.spice": corner(header, netlist)}
    if stimulus is not None:
        written["stimulus.spice"] = stimulus
    fill(run, deck, written)
    with open(run / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    output = (run / "run.log").read_text()
    if result.returncode != 0:
        raise ModelError(f"ngspice failed on the {name} deck (exit {result.returncode}); see {run / 'run.log'}")
    if re.search(r"^\s*(Error|error)\b", output, re.MULTILINE) or "simulation(s) aborted" in output:
        raise ModelError(f"the {name} deck reports an error; see {run / 'run.log'}")
    return run, output


def echoed(output, name):
    """A figure that a deck echoed as 'name = number'."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", output, re.MULTILINE)
    if len(found) != 1:
        raise ModelError(f"the deck printed {name} {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise ModelError(f"{name} is not a number: {found[0]!r}") from None
    if not np.isfinite(value):
        raise ModelError(f"{name} is not finite")
    return value


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {value:.9g}" for time, value in points) + ")"


def steps(initial, changes, vdd, edge=EDGE_NS * 1e-9):
    """PWL points of a logic input that starts at initial and takes each (time, level) in turn."""
    points = [(0.0, initial * vdd)]
    level = initial
    for time, new in changes:
        if new != level:
            points += [(time, level * vdd), (time + edge, new * vdd)]
            level = new
    return points


def levels(points, vdd):
    return pwl([(time, level * vdd) for time, level in points])


def stimulus(what, lines):
    return "\n".join([f"* written by elvrc.model: {what}"] + lines) + "\n"


# the ramp deck's schedule
def ramp_stimulus(vdd, temp, bounds):
    """bounds: the start of each half and the end of the last one, in seconds."""
    starts = bounds[:-1]
    middles = [(start + end) / 2 for start, end in zip(bounds[:-1], bounds[1:])]

    # phase B for the halves of ramp B; each code and chop mode is set in the middle of the
    # half before it, while the ramp that takes it is held in reset
    phase = steps(0, [(start, 1 if ramp == "b" else 0) for start, (ramp, _, _) in zip(starts, HALVES)], 1)
    chop = steps(0, [(middles[index - 1], HALVES[index][2]) for index in range(1, len(HALVES))
                     if HALVES[index][0] == "b"], 1)
    lines = [f".option temp={temp}",
             f".csparam ramp_stop = {bounds[-1] * 1e6 + 0.1:.3f}u",
             f"vphase phase_in 0 {levels(phase, vdd)}",
             f"vstop stop_in 0 {pwl(steps(1, [(bounds[0], 0)], vdd))}",
             f"vchop chop_in 0 {levels(chop, vdd)}"]
    for bit in range(5, -1, -1):
        changes = [(middles[index - 1], HALVES[index][1] >> bit & 1) for index in range(1, len(HALVES))]
        lines.append(f"vt{bit} t{bit}_in 0 {pwl(steps(HALVES[0][1] >> bit & 1, changes, vdd))}")
    return stimulus("temperature, stop time and drive of the ramp deck", lines)


# phase and chop levels of each chopper state, and the ramp that runs in it
STATE_DRIVE = {"a": (0, 0, "a"), "b": (1, 0, "b"), "b_chop": (1, 1, "b")}


# bias unit, vth and sweep of each temperature for the core_dc deck
def core_dc_stimulus(units, vths):
    lines = [f"ibias pbias 0 {units[27]}"]
    for temp in TEMPS:
        vth = vths[temp]
        lines += [f".csparam bias_unit_{temp} = {units[temp]:.6g}",
                  f".csparam vth_source_{temp} = {vth:.6g}",
                  f".csparam vth_{temp} = {vth:.9g}",
                  f".csparam sweep_low_{temp} = {vth - DC_SPAN:.6g}",
                  f".csparam sweep_high_{temp} = {vth + DC_SPAN:.6g}"]
    return stimulus("bias unit, vth and sweep of the core_dc deck at each temperature", lines)


def core_schedule(charge_times, delay_guess):
    """Start, crossing and end of each half of the core deck, from each state's charge time."""
    halves = []
    time = CORE_START_US * 1e-6
    for state in CORE_STATES:
        start = time + CORE_RUN_DELAY_US * 1e-6
        cross = start + charge_times[state]
        end = cross + delay_guess + CORE_AFTER_US * 1e-6
        halves.append((state, time, start, cross, end))
        time = end
    return halves


# the core deck's ramps at the slope of each state
def core_stimulus(vdd, temp, unit, vth, halves):
    ramp_points = {"a": [(0.0, 0.0)], "b": [(0.0, 0.0)]}
    phase, chop = [], []
    for state, edge, start, cross, end in halves:
        level_phase, level_chop, ramp = STATE_DRIVE[state]
        phase.append((edge, level_phase))
        # ch follows the chop level only while phi is high, so it changes in the phase before
        if ramp == "b":
            chop.append((edge - 1e-6, level_chop))
        slope = vth / (cross - start)
        ramp_points[ramp] += [(start, 0.0), (end, slope * (end - start)), (end + 10e-9, 0.0)]
    lines = [f".option temp={temp}",
             f".csparam core_temp = {temp}",
             f".csparam core_stop = {halves[-1][4] * 1e6 + 0.1:.3f}u",
             f"ibias pbias 0 {unit}",
             f"vvth vth_src 0 {vth:.9g}",
             f"vramp_a ramp_a_src 0 {pwl(ramp_points['a'])}",
             f"vramp_b ramp_b_src 0 {pwl(ramp_points['b'])}",
             f"vphase phase_in 0 {levels(steps(0, phase, 1), vdd)}",
             f"vchop chop_in 0 {levels(steps(0, chop, 1), vdd)}"]
    return stimulus(f"bias, vth and ramps of the core deck at {temp} C", lines)


# trip pulses for the latch deck
def latch_stimulus(vdd):
    pulses = []
    for index in range(LATCH_PULSES):
        start = (LATCH_FIRST_US + index * LATCH_SPACING_US) * 1e-6
        pulses += [(start, 1), (start + 40e-9, 0)]
    lines = [f".csparam latch_stop = {LATCH_FIRST_US + LATCH_PULSES * LATCH_SPACING_US:.1f}u",
             f"vtrip trip_in 0 {levels(steps(0, pulses, 1), vdd)}"]
    return stimulus("trip pulses and stop time of the latch deck", lines)


# readings

def settled(wave, name, window=10e-6):
    end = wave["time"][-1]
    return measure.average(wave["time"], wave[name], end - window, end)


def read_threshold(run, vdd):
    vth, ic, start = {}, {}, {}
    for temp in TEMPS:
        wave = read_wrdata(run / f"threshold{temp}.txt", ["v(vth)", "i(vic)", "v(rdy)", "v(en)"],
                           until=THRESHOLD_STOP_US * 1e-6)
        vth[temp] = settled(wave, "v(vth)")
        # the source takes the mirror's current in at its positive node
        ic[temp] = settled(wave, "i(vic)")
        if ic[temp] <= 0 or vth[temp] <= 0:
            raise ModelError(f"no bias at {temp} C: vth {vth[temp]:.4g} V, IC {ic[temp]:.4g} A")
        enable = measure.crossings(wave["time"], wave["v(en)"], vdd / 2, "rise")
        ready = measure.crossings(wave["time"], wave["v(rdy)"], vdd / 2, "rise")
        if len(enable) != 1 or len(ready) != 1:
            raise ModelError(f"at {temp} C en rose {len(enable)} and rdy {len(ready)} times, once each expected")
        start[temp] = float(ready[0] - enable[0])
    return vth, ic, start


def ramp_bounds(vth, ic, cap_corner, margin):
    """Start of each half of the ramp deck and the end of the last."""
    factor = CAP_FACTOR.get(cap_corner, 1.0)
    bounds = [SETTLE_US * 1e-6]
    for _, code, _ in HALVES:
        expected = factor * (C_CODE0 + code * C_UNIT) * vth / ic
        bounds.append(bounds[-1] + margin * expected + HALF_EXTRA_US * 1e-6)
    return bounds


def read_ramp(run, vdd, bounds):
    """Charge time of each half after the settling ones, from its run edge to the ramp's crossing of vth,
    with vth at the crossing and the comparator's delay from the crossing to trip."""
    names = ["v(ramp_a)", "v(ramp_b)", "v(vth)", "v(run_a)", "v(run_b)", "v(trip)"]
    wave = read_wrdata(run / "ramp.txt", names, until=bounds[-1])
    t = wave["time"]
    times = {}
    for index, (ramp, code, chopped) in enumerate(HALVES):
        if index < SETTLING_HALVES:
            continue
        start, end = bounds[index], bounds[index + 1]
        keep = (t >= start - 0.5e-6) & (t <= end)
        runs = measure.crossings(t[keep], wave[f"v(run_{ramp})"][keep], vdd / 2, "rise")
        if len(runs) != 1:
            raise ModelError(f"half {index}: run_{ramp} rose {len(runs)} times, once expected")
        above = measure.crossings(t[keep], wave[f"v(ramp_{ramp})"][keep] - wave["v(vth)"][keep], 0.0, "rise")
        above = above[above > runs[0]]
        if not len(above):
            raise measure.MeasureError(f"half {index}: ramp {ramp} at code {code} did not reach vth before "
                                       f"{end * 1e6:.2f} us")
        trips = measure.crossings(t[keep], wave["v(trip)"][keep], vdd / 2, "rise")
        trips = trips[trips > above[0]]
        if not len(trips):
            raise ModelError(f"half {index}: no trip after ramp {ramp} crossed vth")
        level = float(np.interp(above[0], t, wave["v(vth)"]))
        times[(ramp, code, chopped)] = (float(above[0] - runs[0]), level, float(trips[0] - above[0]))
    return times


def read_core(run, temp, halves, vdd):
    wave = read_wrdata(run / f"core{temp}.txt", ["v(ramp_a)", "v(ramp_b)", "v(vth)", "v(trip)"], until=halves[-1][4])
    t = wave["time"]
    delays = {}
    for index, (state, edge, start, _, end) in enumerate(halves):
        ramp = STATE_DRIVE[state][2]
        keep = (t >= start) & (t <= end)
        cross = measure.crossings(t[keep], wave[f"v(ramp_{ramp})"][keep] - wave["v(vth)"][keep], 0.0, "rise")
        trips = measure.crossings(t[keep], wave["v(trip)"][keep], vdd / 2, "rise")
        if len(cross) < 1 or len(trips) != 1 or trips[0] < cross[0]:
            raise ModelError(f"core deck at {temp} C, half {index} ({state}): {len(cross)} crossings of vth and "
                             f"{len(trips)} trips, one trip after the crossing expected")
        # the first half of ramp A starts from the operating point and is left out
        if index > 0:
            delays[state] = float(trips[0] - cross[0])
    return delays


def read_latch(run, temp, vdd):
    wave = read_wrdata(run / f"latch{temp}.txt", ["v(trip)", "v(run_a)", "v(run_b)", "v(phi)"])
    t = wave["time"]
    trips = measure.crossings(t, wave["v(trip)"], vdd / 2, "rise")
    if len(trips) != LATCH_PULSES:
        raise ModelError(f"latch deck at {temp} C: {len(trips)} trip pulses, {LATCH_PULSES} expected")
    rise, fall = [], []
    for start in trips[LATCH_SKIP:]:
        keep = (t >= start) & (t <= start + 1e-6)
        to_b = measure.crossings(t[keep], wave["v(run_b)"][keep], vdd / 2, "rise")
        to_a = measure.crossings(t[keep], wave["v(run_a)"][keep], vdd / 2, "rise")
        if len(to_b) + len(to_a) != 1:
            raise ModelError(f"latch deck at {temp} C: the trip at {start * 1e6:.3f} us started "
                             f"{len(to_b) + len(to_a)} ramps, one expected")
        (rise if len(to_b) else fall).append(float((to_b if len(to_b) else to_a)[0] - start))
    if not rise or not fall:
        raise ModelError(f"latch deck at {temp} C: phi did not move both ways")
    return float(np.mean(rise)), float(np.mean(fall))


# the model

def parameter_lines(parameters):
    return ", ".join(f".{name}({value:.9e})" for name, value in parameters.items())


def build(folder, parameters, name, sources):
    """Compiles a testbench of the model with these parameters in Icarus and returns its image."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "elvrc_osc_params.svh").write_text(
        "// written by elvrc.model from the block runs of this folder\n"
        f"`define ELVRC_OSC_PARAMS {parameter_lines(parameters)}\n")
    image = folder / name
    result = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(image)] + [str(source) for source in sources],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed on {name}: {result.stderr.strip()}")
    return image


def run_model(folder, parameters, arguments):
    """Compiles the model with these parameters in Icarus and returns its printed lines."""
    image = build(folder, parameters, "elvrc_osc_tb", [MODEL, MODEL_BENCH])
    result = subprocess.run(["vvp", "-n", str(image)] + arguments, capture_output=True, text=True)
    if result.returncode != 0 or "done" not in result.stdout.split():
        raise ModelError(f"the model's run failed: {result.stdout[-500:]} {result.stderr[-500:]}")
    return result.stdout.splitlines()


def rising_edges(lines):
    return np.array([float(line.split()[1]) * 1e-9 for line in lines if line.startswith("rise ")])


def model_period(folder, parameters, code=CODE, chop_dis=0, temp=None):
    """The model's period after its first, and its first rising edge."""
    parameters = dict(parameters)
    if temp is not None:
        parameters["TEMP"] = temp
    lines = run_model(folder, parameters, [f"+code={code}", f"+chop_dis={chop_dis}", f"+periods={MODEL_PERIODS}"])
    rises = rising_edges(lines)
    if len(rises) < 3:
        raise ModelError(f"the model gave {len(rises)} rising edges")
    return float(np.mean(np.diff(rises[1:]))), float(rises[0])


def sweep(folder, parameters):
    """The model's period at each code of a sweep from 0 to 63 and back, as (code, period)."""
    lines = run_model(folder, parameters, ["+sweep"])
    points = []
    for line in lines:
        fields = line.split()
        if fields[:1] == ["code"]:
            if len(fields) != 4 or fields[2] != "period":
                raise ModelError(f"unreadable sweep line {line!r}")
            points.append((int(fields[1]), float(fields[3]) * 1e-9))
    if len(points) != 127:
        raise ModelError(f"the sweep gave {len(points)} codes, 127 expected")
    return points


# production trim on the model

def read_counts(lines):
    """The counts at codes 0 and 63 that the production trim testbench printed, as {code: count}.

    Each line but the last must be a count, and the last must be done."""
    if not lines or lines[-1] != "done":
        raise ModelError("the production trim testbench did not finish: "
                         + (repr(lines[-1]) if lines else "it printed nothing"))
    counts = {}
    for line in lines[:-1]:
        found = re.fullmatch(r"count (\d+) (\d+)", line)
        if not found:
            raise ModelError(f"unparsed line from the production trim testbench: {line!r}")
        code, count = int(found.group(1)), int(found.group(2))
        if code not in production_trim.END_CODES:
            raise ModelError(f"the production trim testbench read code {code}, which the procedure does not read")
        if code in counts:
            raise ModelError(f"the production trim testbench printed the count at code {code} twice")
        counts[code] = count
    missing = [str(code) for code in production_trim.END_CODES if code not in counts]
    if missing:
        raise ModelError(f"the production trim testbench gave no count at code {' or '.join(missing)}")
    return counts


def production_counts(folder, parameters, wait):
    """The test counter's first frame at codes 0 and 63 on the model's clock, under the tester's
    protocol with wait seconds after each write."""
    image = build(folder, parameters, "elvrc_production_trim_tb", [MODEL, COUNTER, PRODUCTION_BENCH])
    result = subprocess.run(["vvp", "-n", str(image), f"+wait_ns={wait * 1e9:.3f}"], capture_output=True, text=True)
    (folder / "elvrc_production_trim_tb.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"the production trim testbench failed (exit {result.returncode}); "
                         f"see {folder / 'elvrc_production_trim_tb.log'}")
    return read_counts(result.stdout.splitlines())


def judge_pick(counts, periods):
    """The production pick from the counts against the model's own best code, of the periods
    {code: period} of the model's sweep."""
    pick = production_trim.pick_code(counts)
    best = measure.nearest_code(periods, TARGET_HZ)
    pick_error = measure.error_pct(1 / periods[pick.code], TARGET_HZ)
    best_error = measure.error_pct(1 / periods[best], TARGET_HZ)
    return {"trim_count_0": counts[0],
            "trim_count_63": counts[measure.CODE_MAX],
            "pick_code": pick.code,
            "best_code": best,
            "pick_distance": abs(pick.code - best),
            "pick_error_pct": pick_error,
            "best_error_pct": best_error,
            "pick_margin_pct": production_trim.neighbour_bound_pct(best_error, pick.prediction_pct) - abs(pick_error)}


def half_name(half):
    ramp, code, chopped = half
    return f"{ramp}{code}{'c' if chopped else ''}"


def characterise(folder, header, netlist, vdd, temp, cap_corner):
    """Runs the block decks and returns the model's parameters and the block figures."""
    run, _ = run_deck(folder, "threshold", "model_threshold.sp", header, netlist)
    vth, ic, start = read_threshold(run, vdd)

    _, output = run_deck(folder, "rt", "model_rt.sp", header, netlist)
    rt = {t: echoed(output, f"rt_{t}") for t in TEMPS}
    ratio = {t: vth[t] / rt[t] / ic[t] for t in TEMPS}

    for margin in HALF_MARGIN:
        bounds = ramp_bounds(vth[temp], ic[temp], cap_corner, margin)
        run, _ = run_deck(folder, "ramp", "model_ramp.sp", header, netlist, ramp_stimulus(vdd, temp, bounds))
        try:
            times = read_ramp(run, vdd, bounds)
            break
        except measure.MeasureError:
            if margin == HALF_MARGIN[-1]:
                raise
    # C against the static vth, so that the model's charge time is the ramp deck's; the kicks at
    # the phase edges move vth in the running oscillator alike, and ramp B sees about 1 mV less
    # of it while chopped
    capacitance = {half: ic[temp] * time / vth[temp] for half, (time, _, _) in times.items()}
    base, bits, chop = bank_bits(capacitance)

    # the comparator's delay grows with the charge time, from the slowest and fastest halves of ramp A
    slow, fast = times[("a", 63, 0)], times[("a", 0, 0)]
    delay_per_charge = (slow[2] - fast[2]) / (slow[0] - fast[0])

    # the bias's unit current is a quarter of IC, since IC is four units of the bias's diode
    units = {t: ic[t] / 4 for t in TEMPS}
    _, output = run_deck(folder, "core_dc", "model_core_dc.sp", header, netlist, core_dc_stimulus(units, vth))
    vos = {state: {t: echoed(output, f"vos_{state}_{t}") for t in TEMPS} for state in STATE_DRIVE}

    delays = {state: {} for state in STATE_DRIVE}
    charge = {"a": times[("a", CODE, 0)][0], "b": times[("b", CODE, 0)][0], "b_chop": times[("b", CODE, 1)][0]}
    for t in TEMPS:
        # charge times at the temperature scale with vth over IC
        scale = (vth[t] / ic[t]) / (vth[temp] / ic[temp])
        halves = core_schedule({state: scale * time for state, time in charge.items()}, 0.6e-6)
        run, _ = run_deck(folder, f"core{t}", "model_core.sp", header, netlist,
                          core_stimulus(vdd, t, units[t], vth[t], halves))
        measured = read_core(run, t, halves, vdd)
        for state in STATE_DRIVE:
            # the delay from the crossing of the trip level, at the ramp's slope
            slope = vth[t] / (scale * charge[state])
            delays[state][t] = measured[state] - vos[state][t] / slope

    run, _ = run_deck(folder, "latch", "model_latch.sp", header, netlist, latch_stimulus(vdd))
    latch = {t: read_latch(run, t, vdd) for t in TEMPS}

    parameters = {"TEMP": float(temp), "START": start[temp]}

    def fitted(name, values):
        x27, tc1, tc2 = temperature_fit(values)
        parameters[name] = x27
        parameters[f"{name}_TC1"] = tc1
        parameters[f"{name}_TC2"] = tc2

    fitted("RT", rt)
    fitted("RATIO", ratio)
    fitted("IC", ic)
    parameters["CA0"] = base["a"]
    parameters["CB0"] = base["b"]
    parameters["CB_CHOP"] = chop
    parameters["DELAY_PER_CHARGE"] = delay_per_charge
    for index, bit in enumerate(bits):
        parameters[f"CU{index}"] = bit
    for state, name in (("a", "A"), ("b", "B"), ("b_chop", "B_CHOP")):
        fitted(f"VOS_{name}", vos[state])
        fitted(f"DELAY_{name}", delays[state])
    fitted("LATCH_RISE", {t: latch[t][0] for t in TEMPS})
    fitted("LATCH_FALL", {t: latch[t][1] for t in TEMPS})

    checks = [abs(bank_capacitance(base, bits, ramp, code) / capacitance[(ramp, code, chopped)] - 1)
              for ramp, code, chopped in CHECK_HALVES]
    blocks = {"vth": vth, "ic": ic, "rt": rt, "ratio": ratio, "vos": vos, "delays": delays, "latch": latch,
              "capacitance": {half_name(half): value for half, value in capacitance.items()},
              "bank_check": max(checks),
              "ramp_deck": {half_name(half): {"charge": time, "vth": level, "delay": delay}
                            for half, (time, level, delay) in times.items()}}
    return parameters, blocks


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    temp = float(environment("SIGNOFF_TEMP"))
    if temp not in TEMPS:
        raise ModelError(f"the corner's temperature {temp} C is not one of the block runs' {TEMPS}")
    temp = int(temp)
    # the MIM corner, from the parameter file that the header includes
    found = re.search(r"parameters_cap_(\w+)\.spice", Path(header).read_text())
    cap_corner = found.group(1) if found else "typical"

    parameters, blocks = characterise(folder, header, netlist, vdd, temp, cap_corner)
    (folder / "model_parameters.json").write_text(json.dumps({"parameters": parameters, "blocks": blocks}, indent=1))

    # the model against the whole top on transistors, code 32, chopping on
    period, _ = model_period(folder / "model_run", parameters)
    transistor, _ = trim.simulate(CODE, TOP_STOP_US, folder / "top", header, netlist, vdd)

    unchopped, _ = model_period(folder / "model_run", parameters, chop_dis=1)
    points = dict(sweep(folder / "model_run", parameters)[:64])
    cold, _ = model_period(folder / "model_run", parameters, temp=0)
    hot, _ = model_period(folder / "model_run", parameters, temp=70)
    typical, _ = model_period(folder / "model_run", parameters, temp=27)

    # the tester waits two periods of the slower end code after each write
    counts = production_counts(folder / "production_trim", parameters, 2 * max(points[0], points[63]))
    pick = judge_pick(counts, points)

    figure("period_error_pct", abs(100 * (period / transistor - 1)))
    figure("model_period_us", period * 1e6)
    figure("transistor_period_us", transistor * 1e6)
    figure("model_unchopped_period_us", unchopped * 1e6)
    figure("model_mirror_ratio", at_temperature(temperature_fit(blocks["ratio"]), temp))
    figure("model_offset_chopped_mv", 1e3 * (parameters["VOS_A"] + parameters["VOS_B_CHOP"]) / 2)
    figure("model_offset_unchopped_mv", 1e3 * (parameters["VOS_A"] + parameters["VOS_B"]) / 2)
    figure("model_step_pct", mean_step_pct(points))
    figure("model_tc_ppm_per_k", 1e6 * (typical / hot - typical / cold) / 70)
    figure("model_bank_check_pct", 100 * blocks["bank_check"])
    for name, value in pick.items():
        figure(name, value)


if __name__ == "__main__":
    try:
        main()
    except (ModelError, measure.MeasureError, WaveError, production_trim.TrimError) as error:
        sys.exit(f"model: {error}")
