"""The bench figures of elvrc.bench on synthetic wrdata files written here."""
import numpy as np
import pytest

from elvrc import bench
from elvrc.measure import MeasureError

VDD = 1.8
EDGE = 2e-9


def clock_wave(halves, start=5e-6):
    """A clock whose half-periods are given in order, starting high, as (t, v)."""
    corners = [(0.0, 0.0), (start, 0.0)]
    time = start
    level = VDD
    for half in halves:
        corners += [(time + EDGE, level), (time + half, level)]
        time += half
        level = VDD - level
    corner_t, corner_v = np.array(corners).T
    t = np.union1d(np.arange(0, time, 0.2e-6), corner_t)
    return t, np.interp(t, corner_t, corner_v)


def with_flips(t, columns, shift=0.0, prefix=bench.TOP):
    """The record resampled around the clock's edges, with phi following the clock, trip rising
    5 ns before each of its edges and steady ramp codes, under the given instance prefix.

    shift moves phi's edges off the trip rises, which leaves every edge unarmed."""
    v = columns["v(clkout)"]
    edges = t[1:][np.diff(v >= VDD / 2)]
    extra = np.concatenate([edges + offset for offset in (-10e-9, -5e-9, 45e-9, 50e-9)])
    dense = np.union1d(t, extra[(extra > t[0]) & (extra < t[-1])])
    out = {name: np.interp(dense, t, values) for name, values in columns.items()}
    phi, trip_name, codes = bench.flip_nodes(prefix)
    out[phi] = np.interp(dense - shift, t, v)
    trip = np.zeros_like(dense)
    for edge in edges:
        trip[(dense >= edge - 5e-9) & (dense < edge + 45e-9)] = VDD
    out[trip_name] = trip
    for name in codes["a"] + codes["b"]:
        if name not in out:
            out[name] = np.full_like(dense, VDD if name.endswith("q5") else 0.0)
    return dense, out


def write(path, t, columns, shift=0.0, prefix=bench.TOP):
    write_plain(path, *with_flips(t, columns, shift, prefix))


def write_plain(path, t, columns):
    names = list(columns)
    with open(path, "w") as out:
        out.write(" ".join(["time"] + names) + "\n")
        for index, time in enumerate(t):
            out.write(" ".join(f"{value:.17e}" for value in [time] + [columns[n][index] for n in names]) + "\n")


def figures(capsys):
    """The figures that a bench function printed, by name."""
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


def test_clock_duty_and_period(tmp_path, capsys):
    t, v = clock_wave([16e-6, 14e-6] * 4)
    write(tmp_path / "clock.txt", t, {"v(clkout)": v})
    bench.clock(tmp_path, VDD)
    printed = figures(capsys)
    assert float(printed["duty_pct"]) == pytest.approx(100 * 16 / 30, abs=0.05)
    assert float(printed["period_us"]) == pytest.approx(30.0, abs=0.01)


def test_clock_too_short_fails(tmp_path):
    t, v = clock_wave([16e-6, 14e-6])
    write(tmp_path / "clock.txt", t, {"v(clkout)": v})
    with pytest.raises(MeasureError):
        bench.clock(tmp_path, VDD)


# a written code reaches the register this long after its write
REGISTER_LAG = 20e-6


def ramp_codes(t, halves, writes, start=5e-6):
    """Bits of both ramps, each loading the register in the middle of the other's half.

    The clock starts high at start, so ramp B runs first; the inputs hold 31 before the writes.
    """
    edges = start + np.concatenate([[0.0], np.cumsum(halves)])
    middles = 0.5 * (edges[:-1] + edges[1:])

    def register(time):
        code = 31
        for written, new in writes:
            if written + REGISTER_LAG <= time:
                code = new
        return code

    columns = {}
    for side, idle in (("a", 0), ("b", 1)):
        # ramp A idles in the high halves (even index), ramp B in the low ones
        loads = middles[idle::2]
        taken = np.searchsorted(loads, t, side="right") - 1
        code = np.array([register(loads[index]) if index >= 0 else 31 for index in taken])
        for position, name in enumerate(bench.CODES[side]):
            columns[name] = np.where((code >> (5 - position)) & 1, VDD, 0.0)
    return columns


def sequence_writes(halves, start=5e-6):
    edges = start + np.concatenate([[0.0], np.cumsum(halves)])
    rises = edges[0::2]
    aimed = rises[rises > bench.SKEWED_WRITE][0]
    return [(aimed + bench.SKEWED_LAST_BIT, bench.SKEWED_CODE)] + list(bench.SEQUENCE_WRITES)


def aimed_steps(halves, late=0.0, start=5e-6):
    """Steps of the aimed inputs as {name: [(crossing, level after)]}, each crossing vdd/2 where
    the deck aims it after phi's crossing, or late by the given time."""
    edges = start + np.concatenate([[0.0], np.cumsum(halves)]) + EDGE / 2
    rises, falls = edges[0::2], edges[1::2]

    def after(times, armed, delay, level):
        # a clock that stopped before the aim leaves the input where it was, as in the deck
        later = times[times > armed]
        return [(later[0] + delay + late, level)] if len(later) else []

    steps = {"v(t5)": after(rises, bench.SKEWED_WRITE, 0.1e-9, VDD),
             "v(t4)": after(rises, bench.SKEWED_WRITE, 3.1e-9, 0.0),
             "v(chop_dis)": (after(falls, bench.CHOP_OFF, 1.1e-9, VDD)
                             + after(rises, bench.CHOP_ON, 2.1e-9, 0.0))}
    return {name: moves for name, moves in steps.items() if moves}


def sequence_columns(halves, t_end, writes=None, late=0.0):
    """The clock of the given halves, recorded until t_end (held after its last edge), with the
    aimed inputs stepping late by the given time."""
    wave_t, wave_v = clock_wave(halves)
    steps = aimed_steps(halves, late)
    corners = np.array([time + offset for moves in steps.values() for time, _ in moves
                        for offset in (-0.1e-9, 0.1e-9)])
    t = np.union1d(np.union1d(wave_t[wave_t <= t_end], np.arange(0, t_end, 0.2e-6)), corners)
    v = np.interp(t, wave_t, wave_v)
    inputs = {name: np.full_like(t, VDD if name == "v(t4)" else 0.0) for name in ("v(t5)", "v(t4)", "v(chop_dis)")}
    for name, moves in steps.items():
        level = VDD - moves[0][1]
        corner_t, corner_v = [0.0], [level]
        for time, after in moves:
            corner_t += [time - 0.1e-9, time + 0.1e-9]
            corner_v += [level, after]
            level = after
        inputs[name] = np.interp(t, corner_t, corner_v)
    # the directed cases happened as aimed: the rising sample read 63 after the skewed write,
    # ch low late in the chop-off segment and high again at the end
    r = np.where(t > bench.SKEWED_WRITE, VDD, 0.0)
    ch = np.where((t > bench.CHOP_OFF) & (t < bench.CHOP_ON), 0.0, v)
    columns = {"v(clkout)": v, "v(xdut.phi)": v, "v(xdut.xlatch.r5)": r, "v(xdut.xlatch.r4)": r,
               "v(xdut.ch)": ch, **inputs}
    columns.update(ramp_codes(t, halves, sequence_writes(halves) if writes is None else writes))
    return t, columns


def steady_halves(t_end, half=15e-6):
    """Enough halves to run past t_end, so that the record ends inside one."""
    return [half] * (int(t_end / half) + 2)


def test_sequence_steady_clock_has_no_glitch(tmp_path, capsys):
    t, columns = sequence_columns(steady_halves(735e-6), 735e-6)
    write(tmp_path / "sequence.txt", t, columns)
    bench.sequence(tmp_path, VDD)
    printed = figures(capsys)
    assert float(printed["glitches"]) == 0


def test_sequence_fails_on_a_write_off_its_aim(tmp_path):
    # the deck's stops set each aimed write after a phi edge; one 1 ns late tests another case
    t, columns = sequence_columns(steady_halves(735e-6), 735e-6, late=1e-9)
    write(tmp_path / "sequence.txt", t, columns)
    with pytest.raises(MeasureError, match="where the deck aims it"):
        bench.sequence(tmp_path, VDD)


def test_sequence_latency_of_the_slowest_write(tmp_path, capsys):
    halves = steady_halves(735e-6)
    t, columns = sequence_columns(halves, 735e-6)
    write(tmp_path / "sequence.txt", t, columns)
    bench.sequence(tmp_path, VDD)
    printed = figures(capsys)
    # the register takes a write 20 us on, and the idle ramp takes it in the middle of the running
    # ramp's half; the writes fall at the start of a half, so the new code first runs two halves on
    assert float(printed["latency_periods"]) == pytest.approx(1.0, abs=0.01)


def test_sequence_latency_grows_with_a_late_code(tmp_path, capsys):
    halves = steady_halves(735e-6)
    writes = sequence_writes(halves)
    # the code of the write at 395 us reaches the register two periods later than the others
    late = [(time + 60e-6 if code == 16 else time, code) for time, code in writes]
    t, columns = sequence_columns(halves, 735e-6, writes=late)
    write(tmp_path / "sequence.txt", t, columns)
    bench.sequence(tmp_path, VDD)
    printed = figures(capsys)
    assert float(printed["latency_periods"]) == pytest.approx(3.0, abs=0.01)


def test_sequence_fails_on_a_code_that_never_runs(tmp_path):
    halves = steady_halves(735e-6)
    writes = [(time, 5 if code == 16 else code) for time, code in sequence_writes(halves)]
    t, columns = sequence_columns(halves, 735e-6, writes=writes)
    write(tmp_path / "sequence.txt", t, columns)
    with pytest.raises(MeasureError, match="never ran"):
        bench.sequence(tmp_path, VDD)


@pytest.mark.parametrize("factor", [0.5, 1.3])
def test_sequence_counts_a_short_or_long_half(tmp_path, capsys, factor):
    halves = steady_halves(735e-6)
    halves[30] *= factor
    t, columns = sequence_columns(halves, 735e-6)
    write(tmp_path / "sequence.txt", t, columns)
    bench.sequence(tmp_path, VDD)
    printed = figures(capsys)
    assert float(printed["glitches"]) >= 1


def test_sequence_counts_a_stopped_clock(tmp_path, capsys):
    halves = steady_halves(600e-6)
    t, columns = sequence_columns(halves, 735e-6)
    write(tmp_path / "sequence.txt", t, columns)
    bench.sequence(tmp_path, VDD)
    printed = figures(capsys)
    assert float(printed["glitches"]) >= 1


def test_sequence_void_when_the_write_was_not_caught(tmp_path):
    t, columns = sequence_columns(steady_halves(735e-6), 735e-6)
    columns["v(xdut.xlatch.r4)"] = np.zeros_like(t)
    write(tmp_path / "sequence.txt", t, columns)
    with pytest.raises(MeasureError):
        bench.sequence(tmp_path, VDD)


def test_clock_fails_on_a_phase_flip(tmp_path):
    t, v = clock_wave([16e-6, 14e-6] * 4)
    write(tmp_path / "clock.txt", t, {"v(clkout)": v}, shift=1e-6)
    with pytest.raises(MeasureError, match="flip"):
        bench.clock(tmp_path, VDD)


def test_mismatch_prints_duty(tmp_path, capsys):
    t, v = clock_wave([17e-6, 15e-6] * 4)
    write(tmp_path / "mismatch.txt", t, {"v(clkout)": v})
    bench.mismatch(tmp_path, VDD)
    printed = figures(capsys)
    assert float(printed["duty_pct"]) == pytest.approx(100 * 17 / 32, abs=0.02)
    assert float(printed["half_difference_us"]) == pytest.approx(2.0, abs=0.01)


# chopping: halves start with phase A (phi low, ramp A); the output is high in phase B
SLOPE = 28e3
VTH = 0.45
APPLIED = 20e-3


def chopping_columns(halves, offset, start=5e-6):
    edges = start + np.concatenate([[0.0], np.cumsum(halves)])
    t = np.union1d(np.arange(0, edges[-1] + 5e-6, 0.1e-6), np.concatenate([edges, edges + EDGE]))
    phase = np.searchsorted(edges, t, side="right") - 1
    running = (phase >= 0) & (phase < len(halves))
    began = edges[np.clip(phase, 0, len(halves) - 1)]
    ramp = np.where(running, SLOPE * (t - began), 0.0)
    phase_b = running & (phase % 2 == 1)
    # phi idles high and every edge takes EDGE to swing, so crossings fall EDGE/2 after each
    # boundary in every run alike
    since = np.clip((t - edges[np.clip(phase, 0, len(halves))]) / EDGE, 0, 1)
    phi = np.where(phase < 0, 1.0, np.where(phase % 2 == 1, since, 1 - since)) * VDD
    return t, {"v(clkout)": phi, "v(phi)": phi,
               "v(ramp_a)": np.where(running & ~phase_b, ramp, 0.0),
               "v(ramp_b)": np.where(phase_b, ramp, 0.0),
               "v(vth)": np.full_like(t, VTH), "v(vth_n)": np.full_like(t, VTH + offset),
               "v(vth_p)": np.full_like(t, VTH - offset)}


def write_chopping(folder, on_shift_a, on_shift_b, off_shift=APPLIED / SLOPE, residual=0.0):
    """Halves of 16 us with a systematic 0.5 us, each run moved as given."""
    base_a, base_b = 16.25e-6, 15.75e-6
    runs = {"chopping_0_0": (0, 0, 0.0), "chopping_0_1": (on_shift_a + residual, on_shift_b, APPLIED),
            "chopping_1_0": (0, 0, 0.0), "chopping_1_1": (off_shift, off_shift, APPLIED)}
    for name, (shift_a, shift_b, offset) in runs.items():
        halves = [base_a + shift_a, base_b + shift_b] * 4
        t, columns = chopping_columns(halves, offset)
        write(folder / f"{name}.txt", t, columns, prefix="")


def test_chopping_reads_the_offset(tmp_path, capsys):
    move = APPLIED / SLOPE
    write_chopping(tmp_path, move, -move, residual=0.02e-6)
    bench.chopping(tmp_path, VDD)
    printed = figures(capsys)
    assert float(printed["applied_mv"]) == pytest.approx(20.0, rel=1e-6)
    # the residual lengthens phase A alone, so it reads as offset too
    assert float(printed["offset_read_mv"]) == pytest.approx(20.0 + 0.02e-6 * SLOPE / 2 * 1e3, rel=0.002)
    assert float(printed["offset_error_pct"]) == pytest.approx(1.4, abs=0.05)
    assert float(printed["slope_mv_per_us"]) == pytest.approx(28.0, rel=1e-3)
    assert float(printed["shift_off_pct"]) == pytest.approx(100 * 2 * move / 32e-6, rel=0.01)
    assert float(printed["shift_ratio"]) == pytest.approx(0.02e-6 / (2 * move), rel=0.05)
    assert float(printed["half_difference_on_us"]) == pytest.approx(0.5, abs=0.01)


def test_chopping_sees_a_swapped_sign(tmp_path, capsys):
    move = APPLIED / SLOPE
    write_chopping(tmp_path, -move, move)
    bench.chopping(tmp_path, VDD)
    printed = figures(capsys)
    assert float(printed["offset_read_mv"]) == pytest.approx(-20.0, rel=0.01)
    assert float(printed["offset_error_pct"]) == pytest.approx(200, rel=0.01)


def test_chopping_sees_chopping_that_does_not_happen(tmp_path, capsys):
    # the offset moves both halves alike in the chopping-on runs, and cancels in the others
    move = APPLIED / SLOPE
    write_chopping(tmp_path, move, move, off_shift=0.01e-6)
    bench.chopping(tmp_path, VDD)
    printed = figures(capsys)
    assert float(printed["shift_ratio"]) > 10


def test_chopping_fails_on_a_phase_flip(tmp_path):
    move = APPLIED / SLOPE
    write_chopping(tmp_path, move, -move)
    t, columns = chopping_columns([16e-6] * 8, APPLIED)
    write(tmp_path / "chopping_1_1.txt", t, columns, shift=1e-6, prefix="")
    with pytest.raises(MeasureError, match="flip"):
        bench.chopping(tmp_path, VDD)


def test_chopping_without_a_run_fails(tmp_path):
    move = APPLIED / SLOPE
    write_chopping(tmp_path, move, -move)
    (tmp_path / "chopping_1_1.txt").unlink()
    with pytest.raises(ValueError):
        bench.chopping(tmp_path, VDD)


def comparator_columns(delay_a, delay_b):
    """Inputs as the comparator deck drives them, and an output that follows after the delays."""
    t = np.union1d(np.arange(0, 56e-6, 0.02e-6), [20e-6, 20.001e-6, 38e-6, 38.001e-6])
    ramp_start = np.select([t < 2e-6, t < 20e-6, t < 38e-6], [2e-6, 2e-6, 20.001e-6], 38.001e-6)
    ramp = SLOPE * np.clip(t - ramp_start, 0, None)
    half_b = (t >= 20.001e-6) & (t < 38e-6)
    inp = np.where(half_b, VTH, ramp)
    inn = np.where(half_b, ramp, VTH)
    cross_first = 2e-6 + VTH / SLOPE
    cross_b = 20.001e-6 + VTH / SLOPE
    cross_a = 38.001e-6 + VTH / SLOPE
    high = ((t >= cross_first + delay_a) & (t < cross_b + delay_b)) | (t >= cross_a + delay_a)
    cmp = np.where(high, VDD, 0.0)
    return t, {"v(inp)": inp, "v(inn)": inn, "v(cmp)": cmp, "i(vdd)": np.full_like(t, -300e-9)}


def test_comparator_delays_in_both_orders(tmp_path, capsys):
    for delay_a, delay_b in ((0.3e-6, 0.6e-6), (0.6e-6, 0.3e-6)):
        t, columns = comparator_columns(delay_a, delay_b)
        write_plain(tmp_path / "comparator.txt", t, columns)
        bench.comparator(tmp_path, VDD)
        printed = figures(capsys)
        assert float(printed["delay_a_us"]) == pytest.approx(delay_a * 1e6, abs=0.02)
        assert float(printed["delay_b_us"]) == pytest.approx(delay_b * 1e6, abs=0.02)
        assert float(printed["skew_us"]) == pytest.approx((delay_a - delay_b) * 1e6, abs=0.03)
        assert float(printed["idd_na"]) == pytest.approx(300, rel=1e-6)


def test_comparator_without_a_decision_fails(tmp_path):
    t, columns = comparator_columns(0.3e-6, 0.6e-6)
    columns["v(cmp)"] = np.zeros_like(t)
    write_plain(tmp_path / "comparator.txt", t, columns)
    with pytest.raises(MeasureError):
        bench.comparator(tmp_path, VDD)


# latch: trip every 2 us from 4 us, phi moving 5 ns after each rise and starting low
TRIP_PERIOD = 2e-6
LATCH_END = 42e-6


def steps(t, changes, first=0.0):
    """A logic wave that starts at first and goes to each (time, level) over 1 ns."""
    corners = [(0.0, first)]
    level = first
    for time, new in sorted(changes):
        corners += [(time, level), (time + 1e-9, new)]
        level = new
    corner_t, corner_v = np.array(corners).T
    return np.interp(t, corner_t, corner_v)


def latch_columns(extra_phi=(), runt=None, loads=None):
    """The latch deck's record with phi and ch as specified and the given (time, code) loads."""
    trips = np.arange(4e-6, LATCH_END, TRIP_PERIOD)
    phi_edges = sorted(list(trips + 5e-9) + list(extra_phi))
    corners = np.concatenate([[edge, edge + 1e-9, edge + 20e-9] for edge in phi_edges])
    t = np.union1d(np.arange(0, LATCH_END, 10e-9), corners)
    t = np.union1d(t, np.concatenate([trips, trips + 300e-9]))
    if runt is not None:
        t = np.union1d(t, runt + np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9]))
    t = t[t < LATCH_END]

    columns = {"v(trip)": steps(t, [(time, VDD) for time in trips] + [(time + 300e-9, 0.0) for time in trips])}
    phi_changes = [(edge, VDD * ((index + 1) % 2)) for index, edge in enumerate(phi_edges)]
    phi = steps(t, phi_changes)
    columns["v(phi)"] = phi
    columns["v(chop_dis)"] = steps(t, [(20e-6, VDD), (30e-6, 0.0)])

    # chopping is sampled at each fall of phi; ch follows phi while it is on
    falls = [edge for edge, level in phi_changes if level == 0.0]
    rises = [edge for edge, level in phi_changes if level == VDD]
    ch_changes = []
    for rise in rises:
        before = [fall for fall in falls if fall < rise]
        after = [fall for fall in falls if fall > rise]
        if before and not 20e-6 <= before[-1] < 30e-6 and after:
            ch_changes += [(rise + 1e-9, VDD), (after[0] + 1e-9, 0.0)]
    if runt is not None:
        ch_changes += [(runt, VDD), (runt + 3e-9, 0.0)]
    columns["v(ch)"] = steps(t, ch_changes)

    # inputs: 31, then 32 with bit 5 first, 15 at once, and 33 with bit 1 late
    inputs = {5: [(10.0e-6, VDD), (24e-6, 0.0), (34e-6, VDD)], 4: [(10.003e-6, 0.0)],
              3: [(10.003e-6, 0.0), (24e-6, VDD), (34e-6, 0.0)], 2: [(10.003e-6, 0.0), (24e-6, VDD), (34e-6, 0.0)],
              1: [(10.003e-6, 0.0), (24e-6, VDD), (35.2e-6, 0.0)], 0: [(10.003e-6, 0.0), (24e-6, VDD)]}
    for bit, changes in inputs.items():
        columns[f"v(t{bit})"] = steps(t, changes, first=0.0 if bit == 5 else VDD)

    # the window opens 10 ns after each rise of phi; loads land 20 ns after the rise
    columns["v(xlatch.window)"] = steps(t, [(rise + 10e-9, VDD) for rise in rises]
                                        + [(rise + 1e-6, 0.0) for rise in rises])
    if loads is None:
        loads = [(4e-6, 31), (12e-6, 32), (28e-6, 15), (36e-6, 33)]
    for position in range(6):
        changes = [(time + 25e-9, VDD * ((code >> (5 - position)) & 1)) for time, code in loads]
        columns[f"v(tq{5 - position})"] = steps(t, changes)
    return t, columns


def write_latch(path, t, columns):
    names = list(columns)
    with open(path, "w") as out:
        out.write(" ".join(["time"] + names) + "\n")
        for index, time in enumerate(t):
            out.write(" ".join(f"{value:.17e}" for value in [time] + [columns[n][index] for n in names]) + "\n")


def test_latch_clean_record_has_no_error(tmp_path, capsys):
    t, columns = latch_columns()
    write_latch(tmp_path / "latch.txt", t, columns)
    bench.latch(tmp_path, VDD)
    printed = figures(capsys)
    assert float(printed["errors"]) == 0
    # the slowest is 15, written at 24 us and loaded at 28.025 us; a clock period is 4 us
    assert float(printed["latency_periods"]) == pytest.approx((28.025 - 24.0005) / 4, abs=0.01)


def test_latch_counts_a_second_phi_edge(tmp_path, capsys):
    t, columns = latch_columns(extra_phi=(15e-6, 15.5e-6))
    write_latch(tmp_path / "latch.txt", t, columns)
    bench.latch(tmp_path, VDD)
    printed = figures(capsys)
    assert float(printed["phase_errors"]) == 1
    assert float(printed["errors"]) >= 1


def test_latch_counts_a_chop_pulse_at_a_rising_edge(tmp_path, capsys):
    # chopping sampled at the rise of phi after 20 us: a short pulse at 24 us
    t, columns = latch_columns(runt=24.006e-6)
    write_latch(tmp_path / "latch.txt", t, columns)
    bench.latch(tmp_path, VDD)
    printed = figures(capsys)
    assert float(printed["chop_errors"]) >= 1
    assert float(printed["errors"]) >= 1


def test_latch_counts_an_intermediate_code(tmp_path, capsys):
    t, columns = latch_columns(loads=[(4e-6, 31), (12e-6, 32), (28e-6, 15), (36e-6, 35), (40e-6, 33)])
    write_latch(tmp_path / "latch.txt", t, columns)
    bench.latch(tmp_path, VDD)
    printed = figures(capsys)
    assert float(printed["unwritten_codes"]) == 1
    assert float(printed["errors"]) == 1
    assert float(printed["latency_periods"]) == pytest.approx((40.025 - 35.2005) / 4, abs=0.01)


def test_latch_fails_when_a_write_never_loads(tmp_path, capsys):
    t, columns = latch_columns(loads=[(4e-6, 31), (12e-6, 32), (28e-6, 15)])
    write_latch(tmp_path / "latch.txt", t, columns)
    with pytest.raises(MeasureError, match="never loaded"):
        bench.latch(tmp_path, VDD)
    assert float(figures(capsys)["errors"]) == 1


def test_latch_fails_on_inputs_that_differ_from_the_deck(tmp_path):
    t, columns = latch_columns()
    columns["v(t0)"] = np.full_like(t, VDD)
    write_latch(tmp_path / "latch.txt", t, columns)
    with pytest.raises(MeasureError, match="trim inputs"):
        bench.latch(tmp_path, VDD)


def cut_at(t, v, end):
    """A record ended at end, as the deck's stop ends it."""
    keep = t <= end
    return t[keep], v[keep]


def write_powerup(folder, starts="phi_start = 1.8e+00\nch_start = 1.8e+00\nchop_start = 1.8e+00\n",
                  forced_end=254e-6 + 1.5 * EDGE):
    # the deck ends the first record at the fifth rising edge after 200 us (216 to 344 us here)
    # and the forced one at the fourth after 150 us (158 to 254 us)
    t, v = cut_at(*clock_wave([16e-6, 16e-6] * 14, start=120e-6), 344e-6 + 1.5 * EDGE)
    supply = np.full_like(t, VDD)
    write(folder / "powerup.txt", t, {"v(clkout)": v, "v(vdd)": supply})
    t, v = cut_at(*clock_wave([16e-6, 16e-6] * 14, start=30e-6), forced_end)
    write(folder / "powerup_forced.txt", t, {"v(clkout)": v, "v(vdd)": np.full_like(t, VDD),
                                             "v(xdut.ch)": np.zeros_like(t)})
    (folder / "powerup_forced_start.txt").write_text(starts)


def test_powerup_counts_both_runs(tmp_path, capsys):
    write_powerup(tmp_path)
    bench.powerup(tmp_path, VDD)
    printed = figures(capsys)
    assert int(printed["periods"]) == 4
    assert int(printed["forced_periods"]) == 3
    assert float(printed["first_edge_us"]) == pytest.approx(120 + 1e-3, abs=1e-3)


def test_powerup_counts_a_clock_that_stops(tmp_path, capsys):
    # a forced run whose clock stops high at 190 us runs on to the deck's cap of 299 us
    t, v = cut_at(*clock_wave([16e-6, 16e-6] * 5 + [200e-6], start=30e-6), 299e-6)
    write_powerup(tmp_path)
    write(tmp_path / "powerup_forced.txt", t, {"v(clkout)": v, "v(vdd)": np.full_like(t, VDD),
                                               "v(xdut.ch)": np.zeros_like(t)})
    bench.powerup(tmp_path, VDD)
    printed = figures(capsys)
    assert int(printed["forced_periods"]) == 1


def test_powerup_fails_when_the_forcing_did_not_take(tmp_path):
    write_powerup(tmp_path, starts="phi_start = 0.0e+00\nch_start = 1.8e+00\nchop_start = 1.8e+00\n")
    with pytest.raises(MeasureError, match="phi_start"):
        bench.powerup(tmp_path, VDD)


def test_powerup_fails_without_the_forced_start_file(tmp_path):
    write_powerup(tmp_path)
    (tmp_path / "powerup_forced_start.txt").unlink()
    with pytest.raises(MeasureError, match="missing"):
        bench.powerup(tmp_path, VDD)


def test_clock_fails_on_a_burst_of_short_phases(tmp_path):
    halves = [16e-6, 14e-6, 16e-6] + [40e-9] * 4 + [14e-6, 16e-6, 14e-6, 16e-6, 14e-6]
    t, v = clock_wave(halves)
    write(tmp_path / "clock.txt", t, {"v(clkout)": v})
    with pytest.raises(MeasureError, match="shorter than"):
        bench.clock(tmp_path, VDD)


def test_sequence_steps_steady_clock(tmp_path, capsys):
    halves = steady_halves(685e-6)
    wave_t, wave_v = clock_wave(halves)
    t = np.union1d(wave_t[wave_t <= 685e-6], np.arange(0, 685e-6, 0.2e-6))
    v = np.interp(t, wave_t, wave_v)
    columns = {"v(clkout)": v}
    columns.update(ramp_codes(t, halves, list(bench.STEPS_WRITES)))
    write(tmp_path / "sequence_steps.txt", t, columns)
    bench.sequence_steps(tmp_path, VDD)
    printed = figures(capsys)
    assert float(printed["glitches"]) == 0
    assert float(printed["latency_periods"]) < 2


def sout_wave(t, count, frame_rise, delay=1e-9):
    """sout sending one frame (start bit, then 12 bits) from the tclk rising edge at frame_rise."""
    bits = [1] + [count >> bit & 1 for bit in range(11, -1, -1)]
    value = np.zeros_like(t)
    for index, bit in enumerate(bits):
        start = frame_rise + index * 1e-6 + delay
        value[(t >= start) & (t < start + 1e-6)] = bit
    return value


def count_record(tmp_path, count, frame_rise):
    corner_t, corner_v = clock_wave([16e-6, 16e-6] * 20)
    bit_edges = frame_rise + 1e-9 + np.arange(14) * 1e-6
    t = np.union1d(np.union1d(corner_t, np.arange(0, corner_t[-1], 0.1e-6)),
                   np.concatenate([bit_edges - 1e-10, bit_edges]))
    clock = np.interp(t, corner_t, corner_v)
    write(tmp_path / "count.txt", t, {"v(clkout)": clock, "v(sout)": sout_wave(t, count, frame_rise)})


def test_count_reads_sout_at_tclk_falling_edges(tmp_path, capsys):
    count_record(tmp_path, 512, 300.5e-6)
    bench.count(tmp_path, VDD)
    printed = figures(capsys)
    assert printed["count"] == "512"
    assert float(printed["expected_counts"]) == pytest.approx(512.0, abs=0.1)


def test_count_rejects_sout_away_from_tclk_rising_edges(tmp_path):
    # a frame that starts on a falling edge means the deck's tclk phase is not the one assumed
    count_record(tmp_path, 512, 301.0e-6)
    with pytest.raises(MeasureError, match="away from tclk"):
        bench.count(tmp_path, VDD)
