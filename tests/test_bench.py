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


def sequence_columns(halves, t_end):
    """The clock of the given halves, recorded until t_end (held after its last edge)."""
    wave_t, wave_v = clock_wave(halves)
    t = np.union1d(wave_t[wave_t <= t_end], np.arange(0, t_end, 0.2e-6))
    v = np.interp(t, wave_t, wave_v)
    # the directed cases happened as aimed: the rising sample read 63 after the skewed write,
    # ch low late in the chop-off segment and high again at the end
    r = np.where(t > bench.SKEWED_WRITE, VDD, 0.0)
    ch = np.where((t > bench.CHOP_OFF) & (t < bench.CHOP_ON), 0.0, v)
    return t, {"v(clkout)": v, "v(xdut.phi)": v, "v(xdut.xlatch.r5)": r, "v(xdut.xlatch.r4)": r,
               "v(xdut.ch)": ch}


def steady_halves(t_end, half=15e-6):
    """Enough halves to run past t_end, so that the record ends inside one."""
    return [half] * (int(t_end / half) + 2)


def test_sequence_steady_clock_has_no_glitch(tmp_path, capsys):
    t, columns = sequence_columns(steady_halves(1300e-6), 1300e-6)
    write(tmp_path / "sequence.txt", t, columns)
    bench.sequence(tmp_path, VDD)
    printed = figures(capsys)
    assert float(printed["glitches"]) == 0


@pytest.mark.parametrize("factor", [0.5, 1.3])
def test_sequence_counts_a_short_or_long_half(tmp_path, capsys, factor):
    halves = steady_halves(1300e-6)
    halves[30] *= factor
    t, columns = sequence_columns(halves, 1300e-6)
    write(tmp_path / "sequence.txt", t, columns)
    bench.sequence(tmp_path, VDD)
    printed = figures(capsys)
    assert float(printed["glitches"]) >= 1


def test_sequence_counts_a_stopped_clock(tmp_path, capsys):
    halves = steady_halves(1170e-6)
    t, columns = sequence_columns(halves, 1300e-6)
    write(tmp_path / "sequence.txt", t, columns)
    bench.sequence(tmp_path, VDD)
    printed = figures(capsys)
    assert float(printed["glitches"]) >= 1


def test_sequence_void_when_the_write_was_not_caught(tmp_path):
    t, columns = sequence_columns(steady_halves(1300e-6), 1300e-6)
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
    t, v = clock_wave([17e-6, 15e-6] * 3)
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
