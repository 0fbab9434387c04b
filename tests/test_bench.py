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


def with_flips(t, columns, shift=0.0):
    """The record resampled around the clock's edges, with phi following the clock, trip rising
    5 ns before each of its edges and steady ramp codes.

    shift moves phi's edges off the trip rises, which leaves every edge unarmed."""
    v = columns["v(clkout)"]
    edges = t[1:][np.diff(v >= VDD / 2)]
    extra = np.concatenate([edges + offset for offset in (-10e-9, -5e-9, 45e-9, 50e-9)])
    dense = np.union1d(t, extra[(extra > t[0]) & (extra < t[-1])])
    out = {name: np.interp(dense, t, values) for name, values in columns.items()}
    out["v(xdut.phi)"] = np.interp(dense - shift, t, v)
    trip = np.zeros_like(dense)
    for edge in edges:
        trip[(dense >= edge - 5e-9) & (dense < edge + 45e-9)] = VDD
    out["v(xdut.trip)"] = trip
    for name in bench.CODES["a"] + bench.CODES["b"]:
        out[name] = np.full_like(dense, VDD if name.endswith("q5") else 0.0)
    return dense, out


def write(path, t, columns, shift=0.0):
    t, columns = with_flips(t, columns, shift)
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
