import math

import numpy as np

GLITCH_SHORT = 0.9
GLITCH_LONG = 1.1
FINAL_PERIODS = 5
FRAME_BITS = 12
CODE_MAX = 63


class MeasureError(ValueError):
    pass


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time and values differ in shape: {t.shape} and {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, v


def _edge_times(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name} must be a list of finite times")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name} are not in increasing order")
    return edges


# edges and intervals

def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, interpolated linearly.

    A sample exactly at the level counts as above it, so rising and falling
    crossings always alternate.
    """
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"edge must be rise, fall or both, not {edge!r}")
    t, v = _waveform(t, v)

    above = v >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[change + 1]
    times = t[change] + (level - v[change]) * (t[change + 1] - t[change]) / (v[change + 1] - v[change])

    if edge == "rise":
        return times[rising]
    if edge == "fall":
        return times[~rising]
    return times


def half_periods_from_edges(rises, falls):
    """Alternating intervals (start, end, "high" or "low") between the given edges."""
    rises = _edge_times(rises, "rising edges")
    falls = _edge_times(falls, "falling edges")

    times = np.concatenate([rises, falls])
    kinds = np.concatenate([np.ones(len(rises), dtype=bool), np.zeros(len(falls), dtype=bool)])
    order = np.argsort(times, kind="stable")
    times = times[order]
    kinds = kinds[order]

    repeated = np.nonzero(kinds[1:] == kinds[:-1])[0]
    if len(repeated):
        index = int(repeated[0])
        kind = "rising" if kinds[index] else "falling"
        raise MeasureError(
            f"two {kind} edges in a row at {times[index]:.9g} s and {times[index + 1]:.9g} s")

    return [(float(times[index]), float(times[index + 1]), "high" if kinds[index] else "low")
            for index in range(len(times) - 1)]


def half_periods(t, v, level):
    return half_periods_from_edges(crossings(t, v, level, "rise"), crossings(t, v, level, "fall"))


def last_interval(t, v, level):
    """Time from the last crossing either way to the end of the record."""
    times = crossings(t, v, level, "both")
    if len(times) == 0:
        raise MeasureError("the waveform never crosses the level")
    return float(np.asarray(t, dtype=float)[-1] - times[-1])


def periods(t, v, level):
    return np.diff(crossings(t, v, level, "rise"))


def duty_cycle_pct(t, v, level):
    """High time over the whole periods between the first and last rising edge."""
    rises = crossings(t, v, level, "rise")
    if len(rises) < 2:
        raise MeasureError("duty cycle needs two rising edges")
    intervals = half_periods_from_edges(rises, crossings(t, v, level, "fall"))
    high = sum(end - start for start, end, kind in intervals
               if kind == "high" and start >= rises[0] and end <= rises[-1])
    return 100.0 * high / (rises[-1] - rises[0])


def average(t, y, start, end):
    """Trapezoid integral of y from start to end, divided by the time."""
    t, y = _waveform(t, y)
    if not start < end:
        raise MeasureError(f"average needs start before end, not {start:.9g} and {end:.9g}")
    if start < t[0] or end > t[-1]:
        raise MeasureError(
            f"average from {start:.9g} to {end:.9g} s leaves the record ({t[0]:.9g} to {t[-1]:.9g} s)")

    inside = (t > start) & (t < end)
    times = np.concatenate([[start], t[inside], [end]])
    values = np.concatenate([[np.interp(start, t, y)], y[inside], [np.interp(end, t, y)]])
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (end - start))


def ramp_slope(t, v, start, end, low, high):
    """Least-squares slope of v over the samples from start to end that lie from low to high."""
    t, v = _waveform(t, v)
    if not (start < end and low < high):
        raise MeasureError(f"ramp slope needs start < end and low < high, not {start:.9g}, {end:.9g}, "
                           f"{low:.9g}, {high:.9g}")
    inside = (t >= start) & (t <= end) & (v >= low) & (v <= high)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(
            f"fewer than three samples from {low:.6g} to {high:.6g} between {start:.9g} and {end:.9g} s")
    slope, _ = np.polyfit(t[inside], v[inside], 1)
    return float(slope)


# settling and drift

def settle_time(rising_edge_times, t_start, tolerance=0.01, final_count=FINAL_PERIODS):
    """Time from t_start until every later period is within tolerance of the final period.

    The final period is the mean of the last final_count periods. A record
    whose last periods are still out of tolerance has not settled and raises.
    """
    edges = _edge_times(rising_edge_times, "rising edges")
    edges = edges[edges >= t_start]
    period = np.diff(edges)
    if len(period) < final_count + 1:
        raise MeasureError(
            f"settling needs more than {final_count} periods after the start, found {len(period)}")

    final = period[-final_count:].mean()
    outside = np.nonzero(np.abs(period / final - 1) > tolerance)[0]
    if len(outside) == 0:
        return float(edges[0] - t_start)
    last = int(outside[-1])
    if last >= len(period) - final_count:
        raise MeasureError(f"period {last} of {len(period)} is still out of tolerance")
    return float(edges[last + 1] - t_start)


def drift_pct(values, reference):
    """Largest |value / reference - 1|, in percent."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("drift needs at least one value")
    if reference == 0 or not math.isfinite(reference):
        raise MeasureError(f"drift reference must be finite and nonzero, not {reference}")
    return float(100.0 * np.max(np.abs(values / reference - 1)))


# glitches

def steady_bounds(*groups):
    """Shortest and longest half-period over the steady modes around a change."""
    durations = np.concatenate([np.asarray(group, dtype=float).ravel() for group in groups])
    if durations.size == 0:
        raise MeasureError("steady bounds need at least one half-period")
    return float(durations.min()), float(durations.max())


def missed_edges(reference_edges, output_edges, tolerance):
    """Reference edges that no output edge matches within tolerance, one to one."""
    reference = _edge_times(reference_edges, "reference edges")
    output = _edge_times(output_edges, "output edges")
    missed = 0
    index = 0
    for time in reference:
        while index < len(output) and output[index] < time - tolerance:
            index += 1
        if index < len(output) and output[index] <= time + tolerance:
            index += 1
        else:
            missed += 1
    return missed


def count_glitches(durations, shortest, longest, unfinished=None,
                   reference_edges=(), output_edges=(), tolerance=0.0):
    """Half-periods outside 0.9 of the shortest and 1.1 of the longest steady one.

    An unfinished last interval counts only when it is already too long, and
    every reference edge that the output misses counts once.
    """
    durations = np.asarray(durations, dtype=float)
    if not 0 < shortest <= longest:
        raise MeasureError(f"steady bounds out of order: {shortest:.9g} and {longest:.9g}")

    count = int(np.sum(durations < GLITCH_SHORT * shortest))
    count += int(np.sum(durations > GLITCH_LONG * longest))
    if unfinished is not None and unfinished > GLITCH_LONG * longest:
        count += 1
    count += missed_edges(reference_edges, output_edges, tolerance)
    return count


# solver flips

def unarmed_edges(t, phi, trip, level, window):
    """phi edges that no armed trip explains.

    An edge is armed when trip rose within window before it and after the
    phi edge before it, so trip was low in the present phase. A phase latch
    that changed state on its own, or toggled twice on one trip, gives an
    edge with no such rise.
    """
    phi_edges = crossings(t, phi, level, "both")
    rises = crossings(t, trip, level, "rise")
    unarmed = []
    previous = -math.inf
    for edge in phi_edges:
        earliest = max(previous, edge - window)
        if not np.any((rises > earliest) & (rises <= edge)):
            unarmed.append(float(edge))
        previous = edge
    return unarmed


def short_phases(t, phi, level, shortest):
    """Start times of the phases that end less than shortest after they began.

    Each half-period of the oscillator lasts microseconds; a phase of a few ns is the phase latch
    toggling again on a comparator output that the swap of its inputs disturbed, which an armed
    trip can explain and unarmed_edges does not catch.
    """
    edges = crossings(t, phi, level, "both")
    return [float(start) for start, end in zip(edges[:-1], edges[1:]) if end - start < shortest]


def code_changes(t, phi, codes_a, codes_b, level, guard):
    """Half-periods in which the running ramp's code changes.

    Ramp A runs while phi is low and ramp B while it is high. Each half-period
    is checked from guard after its phi edge, once the running ramp's latches
    have closed, to the next edge or the end of the record. Returns the start
    times of the half-periods that changed.
    """
    t, phi = _waveform(t, phi)
    for code in list(codes_a) + list(codes_b):
        _waveform(t, code)
    if len(codes_a) != len(codes_b) or not len(codes_a):
        raise MeasureError(f"the two ramps need the same bits, not {len(codes_a)} and {len(codes_b)}")
    edges = crossings(t, phi, level, "both")
    bounds = list(edges) + [float(t[-1])]
    changed = []
    for start, end in zip(bounds[:-1], bounds[1:]):
        begin = start + guard
        if begin >= end:
            continue
        middle = 0.5 * (begin + end)
        running = codes_b if np.interp(middle, t, phi) >= level else codes_a
        inside = (t >= begin) & (t <= end)
        for code in running:
            values = np.concatenate([[np.interp(begin, t, code)], np.asarray(code)[inside],
                                     [np.interp(end, t, code)]])
            above = values >= level
            if np.any(above != above[0]):
                changed.append(float(start))
                break
    return changed


# test counter frames

def decode_frames(sample_times, sout_values, level):
    """Counts sent on sout, from its values at sample_times (one sample a bit).

    A frame is a start bit of 1 after at least one idle 0, then 12 bits with
    the most significant first.
    """
    times = _edge_times(sample_times, "sample times")
    values = np.asarray(sout_values, dtype=float)
    if values.shape != times.shape:
        raise MeasureError(f"{len(times)} sample times for {values.size} values")

    bits = values >= level
    counts = []
    idle = False
    index = 0
    while index < len(bits):
        if not bits[index]:
            idle = True
            index += 1
        elif not idle:
            index += 1
        else:
            if index + FRAME_BITS >= len(bits):
                raise MeasureError(f"frame starting at {times[index]:.9g} s is cut short by the end")
            count = 0
            for bit in bits[index + 1:index + 1 + FRAME_BITS]:
                count = 2 * count + int(bit)
            counts.append(count)
            idle = False
            index += 1 + FRAME_BITS
    return counts


# trim

def nearest_code(periods, target_hz):
    """The code whose period, of a mapping {code: period}, gives the frequency nearest target_hz."""
    return min(periods, key=lambda code: abs(1 / periods[code] - target_hz))


def landing_code(code_a, period_a, code_b, period_b, target_period):
    """Code that lands on target_period for a period linear in the code."""
    if code_a == code_b or period_a == period_b:
        raise MeasureError("landing code needs two codes with different periods")
    slope = (period_b - period_a) / (code_b - code_a)
    code = code_a + (target_period - period_a) / slope
    return int(min(max(math.floor(code + 0.5), 0), CODE_MAX))


def error_pct(frequency, target):
    return 100.0 * (frequency / target - 1)


# phase latch, chop flip-flop and trim register

def codes(t, bits, level):
    """The code that bits (most significant first) hold at each sample."""
    t = np.asarray(t, dtype=float)
    if not len(bits):
        raise MeasureError("a code needs at least one bit")
    code = np.zeros(len(t), dtype=int)
    for bit in bits:
        _, values = _waveform(t, bit)
        code = 2 * code + (values >= level)
    return code


def held_codes(t, bits, level, hold):
    """Runs (start, end, code) of a constant code that last at least hold."""
    t = np.asarray(t, dtype=float)
    code = codes(t, bits, level)
    change = np.nonzero(np.diff(code))[0] + 1
    starts = np.concatenate([[0], change])
    ends = np.concatenate([change, [len(t) - 1]])
    return [(float(t[begin]), float(t[end]), int(code[begin]))
            for begin, end in zip(starts, ends) if t[end] - t[begin] >= hold]


def phase_errors(t, phi, trip, level):
    """Trip pulses that did not move phi exactly once, and phi edges before the first pulse."""
    edges = crossings(t, phi, level, "both")
    rises = crossings(t, trip, level, "rise")
    if len(rises) == 0:
        raise MeasureError("trip never rises")
    bounds = list(rises) + [math.inf]
    errors = int(np.sum(edges < rises[0]))
    for start, end in zip(bounds[:-1], bounds[1:]):
        if np.count_nonzero((edges >= start) & (edges < end)) != 1:
            errors += 1
    return errors


def chop_errors(t, phi, ch, chop_dis, level, tolerance):
    """ch edges away from a phi edge of the same sense, and phi-high halves in the wrong mode.

    ch follows phi while chopping is on. chop_dis is sampled at each falling edge of phi,
    and the flip-flop starts cleared, so a high half before any fall is unchopped.
    """
    t, phi = _waveform(t, phi)
    phi_rises = crossings(t, phi, level, "rise")
    phi_falls = crossings(t, phi, level, "fall")
    errors = 0
    for edges, reference in ((crossings(t, ch, level, "rise"), phi_rises),
                             (crossings(t, ch, level, "fall"), phi_falls)):
        for edge in edges:
            if not np.any(np.abs(reference - edge) <= tolerance):
                errors += 1
    for rise in phi_rises:
        later = phi_falls[phi_falls > rise]
        if len(later) == 0:
            break
        earlier = phi_falls[phi_falls < rise]
        chopping = len(earlier) > 0 and np.interp(earlier[-1], t, chop_dis) < level
        chopped = np.interp(0.5 * (rise + later[0]), t, ch) >= level
        if chopping != chopped:
            errors += 1
    return errors


def half_codes(t, phi, codes_a, codes_b, level):
    """(start, end, code) of each whole half-period, read from the running ramp at its middle.

    Ramp A runs while phi is low and ramp B while it is high.
    """
    t, phi = _waveform(t, phi)
    if len(codes_a) != len(codes_b) or not len(codes_a):
        raise MeasureError(f"the two ramps need the same bits, not {len(codes_a)} and {len(codes_b)}")
    edges = crossings(t, phi, level, "both")
    halves = []
    for start, end in zip(edges[:-1], edges[1:]):
        middle = 0.5 * (start + end)
        running = codes_b if np.interp(middle, t, phi) >= level else codes_a
        code = 0
        for bit in running:
            code = 2 * code + int(np.interp(middle, t, bit) >= level)
        halves.append((float(start), float(end), code))
    return halves
