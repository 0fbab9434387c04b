"""Figures of the oscillator benches, read from the wrdata files that their decks write.

Each bench's deck writes its waveforms into its run folder ($SIGNOFF_DIR); signoff runs
`python3 -m elvrc.bench NAME` after the deck, and every figure printed here as
"name = number" is judged by the row that names it. A file that is missing, cut short or
garbled raises, so the run fails rather than giving a figure.
"""
import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .waves import read_wrdata

TARGET_HZ = 32768.0
# the clock is read at the load buffer's output, at half the supply
OUTPUT = "v(clkout)"
PHI = "v(xdut.phi)"
# periods left out at the start of a record: the bias's start-up kick lifts vth by up to 2.5
# times, and vth comes back through RT and its own poly capacitance (a time constant near 11 us)
# while the oscillator's start steps the mirrors' load, so the second period is still 0.06 to
# 0.08% long and the third within 0.006% of the final one at every corner (design notes,
# settling of the period)
SKIP_PERIODS = 2


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set: run through signoff, or set it to the run folder")
    return Path(folder)


def environment(name):
    """A variable that signoff sets for a command bench."""
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{name} is not set: the bench runs through signoff")
    return value


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise SystemExit("SIGNOFF_VDD is not set")
    return float(value)


def figure(name, value):
    print(f"{name} = {value:.6g}")


# a simulator flip: phi moving with no armed trip, or the running ramp's code moving
def flip_nodes(prefix):
    """phi, trip and the two ramps' codes, under the given instance prefix."""
    codes = {side: [f"v({prefix}xramp_{side}.q{bit})" for bit in range(5, -1, -1)] for side in "ab"}
    return f"v({prefix}phi)", f"v({prefix}trip)", codes


# most decks hold the top as xdut; the chopping deck places its blocks without it
TOP = "xdut."
_, TRIP, CODES = flip_nodes(TOP)
FLIP_VECTORS = [PHI, TRIP] + CODES["a"] + CODES["b"]
# trip to phi is a few gate delays; the ramp's latches close a few gate delays after phi
TRIP_WINDOW = 200e-9
CODE_GUARD = 100e-9
# the shortest half-period of the whole top at any corner and code is about 11 us
SHORTEST_PHASE = 2e-6


def read_top(path, names, vdd, start=0.0, prefix=TOP):
    """A record of the whole top, with the nodes that show a flip, checked for one.

    Any flip fails the run, because its figures would not be the circuit's.
    """
    phi, trip, codes = flip_nodes(prefix)
    flips = [phi, trip] + codes["a"] + codes["b"]
    wanted = list(names) + [name for name in flips if name not in names]
    wave = read_wrdata(path, wanted)
    keep = wave["time"] >= start
    t = wave["time"][keep]
    unarmed = measure.unarmed_edges(t, wave[phi][keep], wave[trip][keep], vdd / 2, TRIP_WINDOW)
    short = measure.short_phases(t, wave[phi][keep], vdd / 2, SHORTEST_PHASE)
    if short:
        raise measure.MeasureError(
            f"{Path(path).name}: phases shorter than {SHORTEST_PHASE * 1e6:g} us from "
            + ", ".join(f"{time * 1e6:.3f}" for time in short[:10]) + " us"
            + (f" and {len(short) - 10} more" if len(short) > 10 else ""))
    changed = measure.code_changes(t, wave[phi][keep], [wave[n][keep] for n in codes["a"]],
                                   [wave[n][keep] for n in codes["b"]], vdd / 2, CODE_GUARD)
    if unarmed or changed:
        raise measure.MeasureError(
            f"{Path(path).name}: a flip, not a figure of the circuit: phi edges with no armed trip at "
            + (", ".join(f"{time * 1e6:.3f}" for time in unarmed) or "none")
            + " us; the running ramp's code changed in the half-periods from "
            + (", ".join(f"{time * 1e6:.3f}" for time in changed) or "none") + " us")
    return wave


def clock_edges(wave, level, name=OUTPUT):
    rises = measure.crossings(wave["time"], wave[name], level, "rise")
    falls = measure.crossings(wave["time"], wave[name], level, "fall")
    return rises, falls


def steady_periods(wave, level, count=1):
    """The last count whole periods of the output, after the first SKIP_PERIODS."""
    rises, _ = clock_edges(wave, level)
    if len(rises) < SKIP_PERIODS + count + 1:
        raise measure.MeasureError(
            f"{count} steady periods need {SKIP_PERIODS + count + 1} rising edges, found {len(rises)}")
    return rises[-count - 1:]


def period_of(path, level):
    wave = read_top(path, [OUTPUT], 2 * level)
    edges = steady_periods(wave, level)
    return float((edges[-1] - edges[0]) / (len(edges) - 1))


def clock(folder, vdd):
    wave = read_top(folder / "clock.txt", [OUTPUT], vdd)
    edges = steady_periods(wave, vdd / 2)
    intervals = measure.half_periods(wave["time"], wave[OUTPUT], vdd / 2)
    high = sum(end - start for start, end, kind in intervals
               if kind == "high" and start >= edges[0] and end <= edges[-1])
    duty = 100 * high / (edges[-1] - edges[0])
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    figure("duty_pct", duty)
    figure("period_us", period * 1e6)
    figure("freq_khz", 1e-3 / period)


def current(folder, vdd):
    wave = read_top(folder / "current.txt", [OUTPUT, "i(vdd)"], vdd)
    edges = steady_periods(wave, vdd / 2)
    # the source's current flows into its positive node, so the block draws minus it
    idd = -measure.average(wave["time"], wave["i(vdd)"], edges[0], edges[-1])
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    figure("idd_ua", idd * 1e6)
    figure("freq_khz", 1e-3 / period)


def settle(folder, vdd):
    wave = read_top(folder / "settle.txt", [OUTPUT, "v(en)"], vdd)
    enable = measure.crossings(wave["time"], wave["v(en)"], vdd / 2, "rise")
    if len(enable) != 1:
        raise measure.MeasureError(f"enable should rise once, rose {len(enable)} times")
    rises, _ = clock_edges(wave, vdd / 2)
    time = measure.settle_time(rises, enable[0])
    figure("time_ms", time * 1e3)
    figure("first_edge_us", (rises[0] - enable[0]) * 1e6)


def drift(folder, runs, reference):
    """runs maps each file's name to its label and the supply that the run used."""
    periods = {}
    for name, (label, level) in runs.items():
        periods[name] = period_of(folder / f"{name}.txt", level / 2)
        figure(f"freq_{label}_khz", 1e-3 / periods[name])
    frequencies = np.array([1 / period for period in periods.values()])
    figure("drift_pct", measure.drift_pct(frequencies, 1 / periods[reference]))


def temperature(folder, vdd):
    runs = {f"temp{celsius}": (f"{celsius}c", vdd) for celsius in (0, 27, 70)}
    drift(folder, runs, "temp27")


def supply_drift(folder, vdd):
    runs = {f"vdd{volts}": (f"{volts.replace('.', 'v')}", float(volts))
            for volts in ("1.62", "1.8", "1.98")}
    drift(folder, runs, "vdd1.8")


def mismatch(folder, vdd):
    wave = read_top(folder / "mismatch.txt", [OUTPUT], vdd)
    edges = steady_periods(wave, vdd / 2, count=1)
    period = edges[-1] - edges[-2]
    _, falls = clock_edges(wave, vdd / 2)
    falls = falls[(falls > edges[-2]) & (falls < edges[-1])]
    if len(falls) != 1:
        raise measure.MeasureError(f"the last period holds {len(falls)} falling edges")
    high = falls[0] - edges[-2]
    low = edges[-1] - falls[0]
    figure("period_us", period * 1e6)
    # with chopping on, the difference of the halves measures twice the offset plus the delay skew
    figure("half_difference_us", (high - low) * 1e6)
    figure("duty_pct", 100 * high / period)


# change times of the sequence deck, in seconds; each segment runs to the next change
SEQUENCE_CHANGES = [140e-6, 275e-6, 395e-6, 510e-6, 620e-6]
SKEWED_WRITE = 140e-6
CHOP_OFF, CHOP_ON = 510e-6, 620e-6
# an output edge matches a phi edge within the two buffers' delay and more
EDGE_TOLERANCE = 50e-9


# trim writes of the sequence deck: the skewed one's later bits follow the rise of phi by 3 ns,
# and the others are written at once, as (time, code)
SKEWED_LAST_BIT = 3e-9
SKEWED_CODE = 32
SEQUENCE_WRITES = ((275.005e-6, 15), (395.005e-6, 16))
# the sequence deck's aimed writes as (input, time after which it is aimed, phi edge aimed at,
# input's crossing of vdd/2 after that edge): the deck stops at the edge and gives the input's
# source its edges after it, which are no breakpoints of the time step, so each is checked
SEQUENCE_AIMS = (("v(t5)", SKEWED_WRITE, "rise", 0.1e-9), ("v(t4)", SKEWED_WRITE, "rise", 3.1e-9),
                 ("v(chop_dis)", CHOP_OFF, "fall", 1.1e-9), ("v(chop_dis)", CHOP_ON, "rise", 2.1e-9))
AIM_TOLERANCE = 0.3e-9
# the code steps deck starts at 16 and writes each code at once
STEPS_CHANGES = [140e-6, 250e-6, 425e-6, 555e-6]
STEPS_WRITES = ((140.005e-6, 0), (250.005e-6, 63), (425.005e-6, 0), (555.005e-6, 32))


def trim_latency(wave, level, writes):
    """Worst time from a write to the first half-period at its code, in periods.

    Every half-period in that time runs at the old code, so each write's latency is counted in
    the period of the last two whole half-periods before it.
    """
    t = wave["time"]
    halves = measure.half_codes(t, wave[PHI], [wave[n] for n in CODES["a"]],
                                [wave[n] for n in CODES["b"]], level)
    ends = [time for time, _ in writes[1:]] + [float(t[-1])]
    worst = 0.0
    for (time, code), end in zip(writes, ends):
        segment = [half for half in halves if half[0] >= time and half[1] <= end]
        first = [start for start, _, held in segment if held == code]
        if not first:
            raise measure.MeasureError(
                f"the code {code} written at {time * 1e6:.3f} us never ran before {end * 1e6:.3f} us")
        if len(segment) < 2 or segment[-1][2] != code or segment[-2][2] != code:
            raise measure.MeasureError(
                f"the code {code} written at {time * 1e6:.3f} us is not in use on both ramps "
                f"by {end * 1e6:.3f} us")
        before = [half for half in halves if half[1] <= time]
        if len(before) < 2:
            raise measure.MeasureError(f"no whole period before the write at {time * 1e6:.3f} us")
        period = before[-1][1] - before[-2][0]
        latency = (first[0] - time) / period
        print(f"note: code {code} written at {time * 1e6:.3f} us first runs at {first[0] * 1e6:.3f} us, "
              f"{latency:.2f} periods on")
        worst = max(worst, latency)
    return worst


def glitch_count(wave, level, changes):
    """Glitches of a record whose clock changes mode at the given times."""
    t = wave["time"]
    intervals = measure.half_periods(t, wave[OUTPUT], level)
    bounds = [0.0] + list(changes) + [float(t[-1])]

    segments = []
    for start, end in zip(bounds[:-1], bounds[1:]):
        segments.append([stop - begin for begin, stop, _ in intervals if start < stop <= end])
    if len(segments[0]) < 3:
        raise measure.MeasureError(
            f"the clock gave {len(segments[0])} half-periods before the first change, "
            "too few to find its steady ones")

    glitches = 0
    longest_last = 0.0
    steady_before = segments[0][-2:]
    for index, durations in enumerate(segments):
        if len(durations) < 3:
            # a segment that holds too few half-periods has lost some: one glitch at least,
            # and its bounds stay those of the segment before
            print(f"note: only {len(durations)} half-periods from {bounds[index] * 1e6:.0f} us "
                  f"to {bounds[index + 1] * 1e6:.0f} us")
            glitches += 1
            continue
        # the last two halves are the segment's steady ones, if the last repeats the one two before
        settled = len(durations) >= 3 and (
            measure.GLITCH_SHORT <= durations[-1] / durations[-3] <= measure.GLITCH_LONG)
        if not settled:
            print(f"note: the half-periods from {bounds[index] * 1e6:.0f} us to "
                  f"{bounds[index + 1] * 1e6:.0f} us do not settle: "
                  + ", ".join(f"{d * 1e6:.3f}" for d in durations) + " us")
            glitches += 1
        steady = [durations[-2:], steady_before]
        shortest, longest = measure.steady_bounds(*steady)
        found = measure.count_glitches(durations, shortest, longest)
        if found:
            print(f"note: {found} glitches from {bounds[index] * 1e6:.0f} us to {bounds[index + 1] * 1e6:.0f} us "
                  f"(steady {shortest * 1e6:.3f} to {longest * 1e6:.3f} us, seen "
                  + ", ".join(f"{d * 1e6:.3f}" for d in durations) + " us)")
        glitches += found
        longest_last = longest
        steady_before = durations[-2:]

    # an unfinished last interval, and phi edges that the output does not show
    if longest_last == 0.0:
        longest_last = max(steady_before)
    unfinished = measure.last_interval(t, wave[OUTPUT], level)
    if unfinished > measure.GLITCH_LONG * longest_last:
        print(f"note: the clock has not moved for the last {unfinished * 1e6:.3f} us")
        glitches += 1
    phi_edges = measure.crossings(t, wave[PHI], level, "both")
    out_edges = measure.crossings(t, wave[OUTPUT], level, "both")
    missed = measure.missed_edges(phi_edges, out_edges, EDGE_TOLERANCE)
    if missed:
        print(f"note: {missed} phi edges missing at the output")
    glitches += missed

    return glitches, len(intervals)


def sequence_aims(t, wave, level):
    """Checks that each aimed write of the sequence deck crossed vdd/2 where it was aimed."""
    for name, armed, edge, delay in SEQUENCE_AIMS:
        edges = measure.crossings(t, wave[PHI], level, edge)
        edges = edges[edges > armed]
        moves = measure.crossings(t, wave[name], level, "both")
        moves = moves[moves > armed]
        if len(edges) == 0 or len(moves) == 0:
            raise measure.MeasureError(
                f"{name}: no {edge} of phi or no write after {armed * 1e6:.0f} us, where one is aimed")
        if abs(moves[0] - edges[0] - delay) > AIM_TOLERANCE:
            raise measure.MeasureError(
                f"{name} crossed vdd/2 {(moves[0] - edges[0]) * 1e9:.3f} ns after the {edge} of phi "
                f"at {edges[0] * 1e6:.4f} us, where the deck aims it at {delay * 1e9:.1f} ns")


def sequence(folder, vdd):
    names = [OUTPUT, PHI, "v(xdut.xlatch.r5)", "v(xdut.xlatch.r4)", "v(xdut.ch)", "v(t5)", "v(t4)",
             "v(chop_dis)"]
    wave = read_top(folder / "sequence.txt", names, vdd)
    t = wave["time"]
    level = vdd / 2
    glitches, halves = glitch_count(wave, level, SEQUENCE_CHANGES)
    figure("glitches", glitches)
    figure("half_periods", halves)

    rises = measure.crossings(t, wave[PHI], level, "rise")
    aimed = rises[rises > SKEWED_WRITE]
    if len(aimed) == 0:
        raise measure.MeasureError("phi never rose after the skewed write was armed")
    writes = [(aimed[0] + SKEWED_LAST_BIT, SKEWED_CODE)] + list(SEQUENCE_WRITES)
    figure("latency_periods", trim_latency(wave, level, writes))
    if glitches:
        return

    # with a clean clock, the directed cases must have happened as aimed, or the run tests nothing
    sequence_aims(t, wave, level)
    sample_time = aimed[0] + 1e-6
    r5 = float(np.interp(sample_time, t, wave["v(xdut.xlatch.r5)"]))
    r4 = float(np.interp(sample_time, t, wave["v(xdut.xlatch.r4)"]))
    if not (r5 > level and r4 > level):
        raise measure.MeasureError(
            "the skewed write was not caught in the middle: the rising sample after it "
            f"reads bit 5 at {r5:.2f} V and bit 4 at {r4:.2f} V, where both should be high")
    ch = wave["v(xdut.ch)"]
    off = (t > CHOP_ON - 30e-6) & (t < CHOP_ON - 1e-6)
    if np.max(ch[off]) > level:
        raise measure.MeasureError("chopping did not turn off in the chop-off segment")
    on = t > t[-1] - 40e-6
    if np.max(ch[on]) < level:
        raise measure.MeasureError("chopping did not turn on again in the last segment")


def sequence_steps(folder, vdd):
    wave = read_top(folder / "sequence_steps.txt", [OUTPUT, PHI], vdd)
    glitches, halves = glitch_count(wave, vdd / 2, STEPS_CHANGES)
    figure("glitches", glitches)
    figure("half_periods", halves)
    figure("latency_periods", trim_latency(wave, vdd / 2, list(STEPS_WRITES)))


# trim writes of the latch deck as (start, code); the inputs hold 31 before the first, and the
# last write's bits arrive 1.2 us apart, across a phase edge
LATCH_FIRST_CODE = 31
LATCH_WRITES = ((10e-6, 32), (24e-6, 15), (34e-6, 33))
LATCH_INPUTS = [f"v(t{bit})" for bit in range(5, -1, -1)]
LATCH_LOADED = [f"v(tq{bit})" for bit in range(5, -1, -1)]
# a loaded code holds for a phase; the bits of one load settle within a few ns
LOAD_HOLD = 100e-9
# ch and phi leave the same inverter, so their edges differ by a gate delay
CH_TOLERANCE = 20e-9


def latch_writes(t, wave, level):
    """(time of the last bit, code) of each of the deck's writes, as the inputs show them."""
    written = measure.codes(t, [wave[name] for name in LATCH_INPUTS], level)
    if written[0] != LATCH_FIRST_CODE:
        raise measure.MeasureError(f"the trim inputs start at {written[0]}, not {LATCH_FIRST_CODE}")
    ends = [start for start, _ in LATCH_WRITES[1:]] + [float(t[-1])]
    writes = []
    for (start, code), end in zip(LATCH_WRITES, ends):
        moves = np.concatenate([measure.crossings(t, wave[name], level, "both") for name in LATCH_INPUTS])
        moves = moves[(moves >= start) & (moves < end)]
        held = written[np.searchsorted(t, end) - 1]
        if len(moves) == 0 or held != code:
            raise measure.MeasureError(
                f"the trim inputs hold {held} before {end * 1e6:.3f} us, where the deck writes {code}")
        writes.append((float(moves.max()), code))
    return writes


def latch(folder, vdd):
    names = ["v(trip)", "v(phi)", "v(ch)", "v(chop_dis)", "v(xlatch.window)"] + LATCH_INPUTS + LATCH_LOADED
    wave = read_wrdata(folder / "latch.txt", names)
    t = wave["time"]
    level = vdd / 2

    phase = measure.phase_errors(t, wave["v(phi)"], wave["v(trip)"], level)
    chop = measure.chop_errors(t, wave["v(phi)"], wave["v(ch)"], wave["v(chop_dis)"], level, CH_TOLERANCE)

    # loaded codes, from the first load window on
    writes = latch_writes(t, wave, level)
    windows = measure.crossings(t, wave["v(xlatch.window)"], level, "rise")
    if len(windows) == 0:
        raise measure.MeasureError("the load window never opened")
    loads = [run for run in measure.held_codes(t, [wave[name] for name in LATCH_LOADED], level, LOAD_HOLD)
             if run[0] >= windows[0]]
    allowed = {LATCH_FIRST_CODE} | {code for _, code in writes}
    unwritten = [run for run in loads if run[2] not in allowed]
    for start, _, code in unwritten:
        print(f"note: code {code}, never written, loaded at {start * 1e6:.3f} us")

    # latency in clock periods, two trip pulses each
    trips = measure.crossings(t, wave["v(trip)"], level, "rise")
    if len(trips) < 2:
        raise measure.MeasureError(f"the trip train holds {len(trips)} pulses")
    period = 2 * float(np.median(np.diff(trips)))
    latencies = []
    missing = 0
    for time, code in writes:
        after = [start for start, _, loaded in loads if loaded == code and start >= time]
        if not after:
            print(f"note: code {code}, written at {time * 1e6:.3f} us, was never loaded")
            missing += 1
            continue
        latencies.append((after[0] - time) / period)

    figure("phase_errors", phase)
    figure("chop_errors", chop)
    figure("unwritten_codes", len(unwritten))
    figure("errors", phase + chop + len(unwritten) + missing)
    if missing:
        raise measure.MeasureError(f"{missing} written codes were never loaded, so no latency")
    figure("latency_periods", max(latencies))


TCLK_HZ = 1e6
WINDOW_PERIODS = 16


# tclk_osc of the count deck rises at 0.5 us and every microsecond after, and falls on each
# whole microsecond; sout follows a rising edge through its bridge within this time
TCLK_FIRST_RISE = 0.5e-6
SOUT_DELAY = 5e-9


def sout_frames(t, sout):
    """Counts that the counter sent on sout, a bridge's 0 to 1 output, in a deck clocked by
    tclk_osc."""
    rises = TCLK_FIRST_RISE + np.arange(int((t[-1] - TCLK_FIRST_RISE) * TCLK_HZ) + 1) / TCLK_HZ
    changes = measure.crossings(t, sout, 0.5, "both")
    late = [time for time in changes
            if not 0 <= time - rises[np.searchsorted(rises, time) - 1] <= SOUT_DELAY]
    if late:
        raise measure.MeasureError(
            f"sout changed away from tclk's rising edges at {', '.join(f'{x * 1e6:.4f}' for x in late[:5])} us")
    # sout changes on the rising edge of tclk, so each bit is read at the falling edge
    samples = np.arange(1, int(t[-1] * TCLK_HZ) + 1) / TCLK_HZ
    values = np.interp(samples, t, sout)
    return measure.decode_frames(samples, values, 0.5)


def count(folder, vdd):
    wave = read_top(folder / "count.txt", [OUTPUT, "v(sout)"], vdd)
    frames = sout_frames(wave["time"], wave["v(sout)"])
    if not frames:
        raise measure.MeasureError("the counter sent no frame")
    edges = steady_periods(wave, vdd / 2, count=8)
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    expected = WINDOW_PERIODS * period * TCLK_HZ
    figure("count", frames[0])
    figure("expected_counts", expected)
    figure("error_counts", abs(frames[0] - expected))


def headroom(folder, vdd):
    path = folder / "headroom.txt"
    names = ["v(xdut.ramp_a)", "v(xdut.ramp_b)", "v(xdut.vth)", PHI]
    wave = read_top(path, names, vdd)
    t = wave["time"]
    phi_low = wave[PHI] < vdd / 2
    # decisions: the running ramp crosses vth upward
    instants = []
    for ramp, running in (("v(xdut.ramp_a)", phi_low), ("v(xdut.ramp_b)", ~phi_low)):
        difference = np.where(running, wave[ramp] - wave["v(xdut.vth)"], -1.0)
        instants += list(measure.crossings(t, difference, 0.0, "rise"))
    if len(instants) < 4:
        raise measure.MeasureError(f"headroom needs four ramp crossings, found {len(instants)}")
    rooms = device_rooms(folder)
    for instance in INSTANCES.values():
        least = min((name for name in rooms if name.startswith(f"xdut.{instance}.")), key=rooms.get)
        print(f"note: least room in {instance}: {rooms[least] * 1e3:.1f} mV in {least}")
    worst = min(rooms, key=rooms.get)
    print(f"note: the least room is in {worst}")
    figure("margin_mv", rooms[worst] * 1e3)


# the saturated devices whose room is read, by cell, with the count that each role must find
HEADROOM_ROLES = {
    "elvrc_core": {"tail": 4, "input pair": 12, "mirror load": 2},
    "elvrc_bias": {"beta multiplier nmos": 5, "beta multiplier pmos": 2},
    "elvrc_threshold": {"IR unit": 4, "IC unit": 4},
}
INSTANCES = {"elvrc_core": "xcore", "elvrc_bias": "xbias", "elvrc_threshold": "xthr"}


def cell_instances(netlist, cell):
    """The words of each subcircuit instance line (a kit device's too) of one cell in a netlist."""
    lines, inside = [], False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            lines.append(words)
    return lines


def cell_devices(netlist, cell):
    """The MOS lines (name, drain, gate, source, model) of one flat cell in a netlist."""
    return [(words[0].lower(), words[1], words[2], words[3], words[5])
            for words in cell_instances(netlist, cell) if len(words) > 5 and "fet" in words[5]]


def device_role(cell, drain, gate, source, model):
    # an extraction may give drain and source either way round
    nets = {drain, source}
    if cell == "elvrc_core":
        if model.endswith("pfet_01v8") and "xcomparator_tail" in nets and gate == "pbias":
            return "tail"
        if model.endswith("pfet_01v8_lvt") and "xcomparator_tail" in nets:
            return "input pair"
        if model.endswith("nfet_01v8") and gate == "xcomparator_load":
            return "mirror load"
    elif cell == "elvrc_bias":
        if model.endswith("nfet_01v8") and gate == "n1" and nets in ({"n1", "vss"}, {"pbias", "source"}):
            return "beta multiplier nmos"
        if model.endswith("pfet_01v8") and (gate, nets) in (("pbias", {"pbias", "vdd"}), ("mirror_gate", {"n1", "vdd"})):
            return "beta multiplier pmos"
    elif cell == "elvrc_threshold":
        if model.endswith("pfet_01v8") and gate == "pbias" and nets in ({"vth", "vdd"}, {"ich", "vdd"}):
            return "IR unit" if "vth" in nets else "IC unit"
    return None


def listed_devices(netlist):
    """The saturated devices of the core, the bias and the threshold, found by their nets, so that
    an extraction's renumbered devices are found too; shorted dummies are left out."""
    devices = {}
    for cell, roles in HEADROOM_ROLES.items():
        found = {}
        for name, drain, gate, source, model in cell_devices(netlist, cell):
            role = None if drain == gate == source else device_role(cell, drain, gate, source, model)
            if role:
                found[f"{INSTANCES[cell]}.{name}"] = role
        counts = {role: list(found.values()).count(role) for role in roles}
        # a schematic core holds its comparator one level down, where none of these is found
        if counts != roles:
            raise measure.MeasureError(f"{cell} should hold {roles} at the top of its netlist, found {found}")
        devices.update(found)
    return devices


def show_tables(log):
    """vds and vdsat of every MOS in each `show` table of the log, by its printed (truncated) name."""
    tables, current, names = [], None, []
    for line in log.splitlines():
        words = line.split()
        if line.startswith("headroom show"):
            current = {} if words[2] != "end" else None
            if current is not None:
                tables.append(current)
        elif current is not None and words[:1] == ["device"]:
            names = words[1:]
            for name in names:
                current[name] = {}
        elif current is not None and words[:1] in (["vds"], ["vdsat"]):
            for name, value in zip(names, words[1:]):
                current[name][words[0]] = float(value)
    return tables


def device_rooms(folder):
    """Least VDS - VDS,sat of each listed device over the two decisions."""
    devices = listed_devices((folder / "cells.spice").read_text())
    tables = show_tables((folder / "run.log").read_text())
    if len(tables) != 2:
        raise measure.MeasureError(f"the log holds {len(tables)} show tables at decisions, not two")
    rooms = {}
    for name, role in devices.items():
        full = f"m.xdut.{name}."
        for table in tables:
            shown = [key for key in table if full.startswith(key) or key.startswith(full)]
            if len(shown) != 1 or set(table[shown[0]]) != {"vds", "vdsat"}:
                raise measure.MeasureError(f"{full} is not in one show table entry: {shown}")
            values = table[shown[0]]
            room = abs(values["vds"]) - abs(values["vdsat"])
            key = f"xdut.{name} ({role})"
            rooms[key] = min(room, rooms.get(key, room))
    return rooms


# the power-up deck's records end at the rising edge that closes the periods a row asks for after
# the window's start (4 from 200 us in the run with the supply ramp, 3 from 150 us in the forced
# run), or at 450 and 300 us if the clock has not given them
POWERUP_WINDOW_START = 200e-6
# the deck's supply reaches its final value here; flips are looked for from then on
SUPPLY_SETTLED = 110e-6
# the forced run: the start gate clears phi and ch within a few ns of the start
FORCED_CLEARED = 1e-6
FORCED_WINDOW_START = 150e-6


def late_periods(wave, vdd, start, prefix):
    """Prints the whole periods of a power-up record from the window's start on, and its first
    edge."""
    t = wave["time"]
    rises = measure.crossings(t, wave[OUTPUT], vdd / 2, "rise")
    late = rises[rises > start]
    figure(f"{prefix}periods", max(len(late) - 1, 0))
    if len(rises):
        figure(f"{prefix}first_edge_us", rises[0] * 1e6)


def forced_starts(path):
    """The initial conditions that the power-up deck printed, as name = value lines."""
    if not Path(path).is_file():
        raise measure.MeasureError(f"{Path(path).name} is missing")
    starts = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            starts[name.strip()] = float(value)
        except ValueError:
            raise measure.MeasureError(f"{Path(path).name}: cannot read {line!r}") from None
        if not equals:
            raise measure.MeasureError(f"{Path(path).name}: cannot read {line!r}")
    return starts


def powerup(folder, vdd):
    wave = read_top(folder / "powerup.txt", [OUTPUT, "v(vdd)"], vdd, start=SUPPLY_SETTLED)
    late_periods(wave, vdd, POWERUP_WINDOW_START, "")

    # the forced run must start from phi and ch high, or it tests nothing; the start gate
    # clears them within the first time step, so the deck prints the initial conditions it set
    starts = forced_starts(folder / "powerup_forced_start.txt")
    for name in ("phi_start", "ch_start", "chop_start"):
        if name not in starts:
            raise measure.MeasureError(f"powerup_forced_start.txt: no {name}")
        if starts[name] < 0.99 * vdd:
            raise measure.MeasureError(
                f"powerup_forced_start.txt: {name} is {starts[name]:.4g} V, not at 1")
    wave = read_top(folder / "powerup_forced.txt", [OUTPUT, "v(vdd)", "v(xdut.ch)"], vdd,
                    start=FORCED_CLEARED)
    late_periods(wave, vdd, FORCED_WINDOW_START, "forced_")


# the chopping deck's runs, by chopping mode and offset applied
CHOPPING_RUNS = {("on", "zero"): "chopping_0_0", ("on", "offset"): "chopping_0_1",
                 ("off", "zero"): "chopping_1_0", ("off", "offset"): "chopping_1_1"}
# the period read ends at this rising edge of the output; chopping starts at the first falling phi
CHOPPING_PERIOD = 3
# the ramp slope is fitted over this part of vth, below the crossing and its offset
SLOPE_SPAN = (0.6, 0.9)


def rising_slope(t, ramp, start, end, low, high):
    """Slope of a ramp within one half, up to its peak, so that its reset is left out."""
    inside = (t >= start) & (t <= end)
    if not np.any(inside):
        raise measure.MeasureError(f"no sample from {start:.9g} to {end:.9g} s")
    peak = t[inside][np.argmax(ramp[inside])]
    return measure.ramp_slope(t, ramp, start, peak, low, high)


def chopping_run(path, vdd):
    """Period, phase A and B halves, applied offset and ramp slope of one chopping run."""
    names = [OUTPUT, "v(phi)", "v(ramp_a)", "v(ramp_b)", "v(vth)", "v(vth_n)", "v(vth_p)"]
    wave = read_top(path, names, vdd, prefix="")
    t = wave["time"]
    level = vdd / 2
    rises, falls = clock_edges(wave, level)
    if len(rises) < CHOPPING_PERIOD + 1:
        raise measure.MeasureError(
            f"{path.name}: {len(rises)} rising edges, the period read needs {CHOPPING_PERIOD + 1}")
    start, end = rises[CHOPPING_PERIOD - 1], rises[CHOPPING_PERIOD]
    middle = falls[(falls > start) & (falls < end)]
    if len(middle) != 1:
        raise measure.MeasureError(f"{path.name}: the period read holds {len(middle)} falling edges")
    middle = middle[0]

    # phase A runs ramp A with phi low
    first_phi = np.interp((start + middle) / 2, t, wave["v(phi)"]) > level
    second_phi = np.interp((middle + end) / 2, t, wave["v(phi)"]) > level
    if first_phi == second_phi:
        raise measure.MeasureError(f"{path.name}: phi does not change within the period read")
    if first_phi:
        half_a, half_b = (middle, end), (start, middle)
    else:
        half_a, half_b = (start, middle), (middle, end)

    vth = measure.average(t, wave["v(vth)"], start, end)
    low, high = SLOPE_SPAN[0] * vth, SLOPE_SPAN[1] * vth
    slope_a = rising_slope(t, wave["v(ramp_a)"], *half_a, low, high)
    slope_b = rising_slope(t, wave["v(ramp_b)"], *half_b, low, high)
    offset = measure.average(t, (wave["v(vth_n)"] - wave["v(vth_p)"]) / 2, start, end)
    return {
        "period": end - start,
        "difference": (half_a[1] - half_a[0]) - (half_b[1] - half_b[0]),
        "offset": offset,
        "slope": (slope_a + slope_b) / 2,
    }


def chopping(folder, vdd):
    runs = {key: chopping_run(folder / f"{name}.txt", vdd) for key, name in CHOPPING_RUNS.items()}
    applied = runs["on", "offset"]["offset"]
    for key, run in runs.items():
        expected = applied if key[1] == "offset" else 0.0
        if abs(run["offset"] - expected) > 1e-3 * abs(applied):
            raise measure.MeasureError(
                f"run {CHOPPING_RUNS[key]} applies {run['offset'] * 1e3:.4g} mV, expected {expected * 1e3:.4g} mV")
    if applied == 0:
        raise measure.MeasureError("the offset runs apply no offset")

    shifts = {}
    for mode in ("on", "off"):
        shifts[mode] = runs[mode, "offset"]["period"] / runs[mode, "zero"]["period"] - 1
        figure(f"shift_{mode}_pct", 100 * shifts[mode])
    if shifts["off"] == 0:
        raise measure.MeasureError("the offset did not move the period with chopping off")
    figure("shift_ratio", abs(shifts["on"] / shifts["off"]))

    # each half moves by the offset over the ramp slope, in opposite directions
    zero, offset = runs["on", "zero"], runs["on", "offset"]
    slope = offset["slope"]
    read = (offset["difference"] - zero["difference"]) * slope / 2
    figure("applied_mv", applied * 1e3)
    figure("offset_read_mv", read * 1e3)
    figure("offset_error_pct", 100 * abs(read / applied - 1))
    figure("slope_mv_per_us", slope * 1e-3)
    figure("half_difference_on_us", zero["difference"] * 1e6)
    figure("half_difference_off_us", runs["off", "zero"]["difference"] * 1e6)


# the comparator bench swaps its inputs at these times; the ramp slope is the deck's
COMPARATOR_SWAPS = (20e-6, 38e-6)


def comparator(folder, vdd):
    names = ["v(inp)", "v(inn)", "v(cmp)", "i(vdd)"]
    wave = read_wrdata(folder / "comparator.txt", names)
    t = wave["time"]
    first, second = COMPARATOR_SWAPS
    # a half ends when the ramp reaches the other input, and its delay runs from there
    ramp_b = measure.crossings(t, wave["v(inn)"] - wave["v(inp)"], 0.0, "rise")
    ramp_a = measure.crossings(t, wave["v(inp)"] - wave["v(inn)"], 0.0, "rise")
    ramp_b = ramp_b[(ramp_b > first) & (ramp_b < second)]
    ramp_a = ramp_a[ramp_a > second]
    falls = measure.crossings(t, wave["v(cmp)"], vdd / 2, "fall")
    rises = measure.crossings(t, wave["v(cmp)"], vdd / 2, "rise")
    falls = falls[(falls > first) & (falls < second)]
    rises = rises[rises > second]
    for label, found in (("ramp crossings in half B", ramp_b), ("ramp crossings in half A", ramp_a),
                         ("falling outputs in half B", falls), ("rising outputs in half A", rises)):
        if len(found) != 1:
            raise measure.MeasureError(f"{len(found)} {label}, expected one")
    delay_a = rises[0] - ramp_a[0]
    delay_b = falls[0] - ramp_b[0]
    figure("delay_a_us", delay_a * 1e6)
    figure("delay_b_us", delay_b * 1e6)
    # the oscillator's half-periods differ by the same amount when chopping is on
    figure("skew_us", (delay_a - delay_b) * 1e6)
    idd = -measure.average(t, wave["i(vdd)"], 4e-6, first)
    figure("idd_na", idd * 1e9)


BENCHES = {
    "latch": latch,
    "powerup": powerup,
    "headroom": headroom,
    "count": count,
    "sequence": sequence,
    "sequence_steps": sequence_steps,
    "clock": clock,
    "current": current,
    "settle": settle,
    "temperature": temperature,
    "supply": supply_drift,
    "mismatch": mismatch,
    "comparator": comparator,
    "chopping": chopping,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        raise SystemExit(f"usage: python3 -m elvrc.bench {{{','.join(sorted(BENCHES))}}}")
    BENCHES[argv[1]](run_dir(), supply())


if __name__ == "__main__":
    main(sys.argv)
