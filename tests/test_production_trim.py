"""The production trim's pick from two counter reads, its checks and its command line."""
import itertools
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from elvrc import production_trim
from elvrc.production_trim import TrimError, counter_counts, neighbour_bound_pct, pick_code, prediction_error_pct

ROOT = Path(__file__).resolve().parent.parent
TARGET_HZ = 32768.0

# T(0) = 23.7 us and T(63) = 39.9 us, read at 1 MHz over 16 periods: 379.2 and 638.4 counts
LOW_COUNT = 379
HIGH_COUNT = 638


def hand_frequency(code, low_count, high_count, tclk_hz=1e6):
    count = low_count + (high_count - low_count) * code / 63
    return 16 * tclk_hz / count


def hand_error_pct(frequency):
    return 100 * (frequency / TARGET_HZ - 1)


# known answers

def test_known_answer():
    # the target is 488.28 counts, 26.58 codes up at 259/63 counts a code; code 26 reads 485.89
    # counts (+0.49%) and code 27 exactly 490 (-0.35%), so code 27 is nearer
    assert hand_error_pct(hand_frequency(26, LOW_COUNT, HIGH_COUNT)) == pytest.approx(0.4924, abs=1e-4)
    frequency = 16e6 / 490
    error = hand_error_pct(frequency)
    prediction = 100 * ((36 / 63) / 379 + (27 / 63) / 638) + 0.2

    pick = pick_code({0: LOW_COUNT, 63: HIGH_COUNT})
    assert pick.code == 27
    assert pick.frequency_hz == pytest.approx(frequency, rel=1e-12)
    assert pick.error_pct == pytest.approx(error, rel=1e-9)
    assert pick.error_pct == pytest.approx(-0.3508, abs=1e-4)
    assert pick.prediction_pct == pytest.approx(prediction, rel=1e-12)
    assert pick.bound_pct == pytest.approx(abs(error) + prediction, rel=1e-12)


def test_either_order_and_form_give_the_same_pick():
    expected = pick_code({0: LOW_COUNT, 63: HIGH_COUNT})
    assert pick_code({63: HIGH_COUNT, 0: LOW_COUNT}) == expected
    assert pick_code([(0, LOW_COUNT), (63, HIGH_COUNT)]) == expected
    assert pick_code([(63, HIGH_COUNT), (0, LOW_COUNT)]) == expected
    assert pick_code(((63, HIGH_COUNT), (0, LOW_COUNT)), tclk_hz=1e6) == expected


def test_numpy_integer_counts_are_accepted():
    assert pick_code({0: np.int64(LOW_COUNT), 63: np.int32(HIGH_COUNT)}).code == 27


def test_swapped_counts_fail_on_the_ratio():
    with pytest.raises(TrimError, match="ratio .* 0.594, outside 1.60 to 1.80"):
        pick_code({0: HIGH_COUNT, 63: LOW_COUNT})
    with pytest.raises(TrimError, match="swapped"):
        pick_code([(63, LOW_COUNT), (0, HIGH_COUNT)])


def test_swapped_counts_without_the_ratio_check_pick_a_wrong_code(monkeypatch):
    # read backwards the bank seems to shorten the period, so code 36 (490 counts predicted)
    # is picked, and it truly runs at 379 + 148 = 527 counts, 7.3% slow
    monkeypatch.setattr(production_trim, "RATIO_RANGE", (0.5, 2.0))
    pick = pick_code({0: HIGH_COUNT, 63: LOW_COUNT})
    assert pick.code == 36
    assert pick.error_pct == pytest.approx(-0.3508, abs=1e-4)
    assert hand_error_pct(hand_frequency(36, LOW_COUNT, HIGH_COUNT)) == pytest.approx(-7.347, abs=1e-3)


def test_window_and_tclk_enter_once_each():
    # the same oscillator read at 2 MHz gives twice the counts and must give the same code and
    # frequency; a factor of 2 in the window or in tclk would put the pick at 16 or 65 kHz
    pick = pick_code({0: 2 * LOW_COUNT, 63: 2 * HIGH_COUNT}, tclk_hz=2e6)
    assert pick.code == 27
    assert pick.frequency_hz == pytest.approx(16 * 2e6 / 980, rel=1e-12)
    assert pick.frequency_hz == pytest.approx(32653.06, abs=0.01)
    assert pick.prediction_pct == pytest.approx(100 * ((36 / 63) / 758 + (27 / 63) / 1276) + 0.2, rel=1e-12)

    # read as if at 1 MHz, the doubled counts say the oscillator runs at half speed
    slow = pick_code({0: 2 * LOW_COUNT, 63: 2 * HIGH_COUNT}, tclk_hz=1e6)
    assert slow.code == 0
    assert slow.frequency_hz == pytest.approx(16e6 / 758, rel=1e-12)


# clamp at the ends of the range

def test_target_below_code_0_picks_code_0():
    # 651 counts at code 0 is 24.58 kHz, already slower than the target
    pick = pick_code({0: 651, 63: 1097})
    assert pick.code == 0
    assert pick.frequency_hz == pytest.approx(16e6 / 651, rel=1e-12)
    assert pick.error_pct == pytest.approx(-24.995, abs=1e-3)
    assert pick.prediction_pct == pytest.approx(100 / 651 + 0.2, rel=1e-12)


def test_target_above_code_63_picks_code_63():
    # 425 counts at code 63 is 37.65 kHz, still faster than the target
    pick = pick_code({0: 250, 63: 425})
    assert pick.code == 63
    assert pick.frequency_hz == pytest.approx(16e6 / 425, rel=1e-12)
    assert pick.error_pct == pytest.approx(14.890, abs=1e-3)
    assert pick.bound_pct == pytest.approx(pick.error_pct + 100 / 425 + 0.2, rel=1e-12)


# error terms

def test_prediction_error_at_the_ends_and_between():
    assert prediction_error_pct(0, 379, 638) == pytest.approx(100 / 379 + 0.2)
    assert prediction_error_pct(63, 379, 638) == pytest.approx(100 / 638 + 0.2)
    assert prediction_error_pct(21, 379, 638) == pytest.approx(100 * (2 / 3 / 379 + 1 / 3 / 638) + 0.2)


def test_neighbour_bound():
    assert neighbour_bound_pct(-0.35, 0.42) == pytest.approx(1.19)
    assert neighbour_bound_pct(0.1, 0.3) == pytest.approx(0.7)


# the counter's quantisation

def test_counter_counts():
    assert counter_counts(23.7e-6) == (379, 380)
    assert counter_counts(23.7e-6, tclk_hz=2e6) == (758, 759)
    assert counter_counts(23.7e-6, window=8) == (189, 190)
    assert counter_counts(1 / TARGET_HZ) == (488, 489)


def test_counter_counts_saturate():
    assert counter_counts(4094.5 / 16e6) == (4094, 4095)
    assert counter_counts(1 / 3000) == (4095, 4095)
    with pytest.raises(TrimError, match="saturation"):
        pick_code({0: counter_counts(1 / 3000)[0], 63: 4000})


@pytest.mark.parametrize("arguments, match", [
    ((0.0,), "period must be a positive"),
    ((-23.7e-6,), "period must be a positive"),
    ((float("nan"),), "period must be a positive"),
    ((23.7e-6, 0.0), "tclk frequency must be positive"),
    ((23.7e-6, 1e6, 0), "window must be a positive"),
    ((23.7e-6, 1e6, 16.0), "window must be a positive"),
])
def test_counter_counts_bad_input(arguments, match):
    with pytest.raises(TrimError, match=match):
        counter_counts(*arguments)


# tt, slow_cold and fast_hot ranges of the model's trim sweeps, code 0 to code 63
SWEEP_RANGES_HZ = [(41634.0, 24820.0), (32983.0, 19584.0), (54682.0, 32714.0)]


@pytest.mark.parametrize("fastest, slowest", SWEEP_RANGES_HZ)
def test_every_phase_combination_stays_within_the_bounds(fastest, slowest):
    codes = np.arange(64)
    periods = 1 / fastest + (1 / slowest - 1 / fastest) * codes / 63
    errors = 100 * (1 / periods / TARGET_HZ - 1)
    best = int(np.argmin(np.abs(errors)))
    for low_count, high_count in itertools.product(counter_counts(periods[0]), counter_counts(periods[-1])):
        pick = pick_code({0: low_count, 63: high_count})
        assert abs(pick.code - best) <= 1
        assert abs(errors[pick.code]) <= pick.bound_pct
        assert abs(errors[pick.code]) <= neighbour_bound_pct(errors[best], pick.prediction_pct)


# bad input

@pytest.mark.parametrize("counts, match", [
    ({0: 379, 63: 4095}, "4095, the counter's saturation mark"),
    ({0: 4095, 63: 638}, "code 0 is 4095"),
    ({0: 379, 63: 5000}, "beyond the 12-bit frame"),
    ({0: 0, 63: 638}, "code 0 must be positive, not 0"),
    ({0: 379, 63: -638}, "code 63 must be positive"),
    ({0: 379.0, 63: 638}, "code 0 must be an integer, not 379.0"),
    ({0: 379, 63: np.float64(638)}, "code 63 must be an integer"),
    ({0: 379, 63: "638"}, "must be an integer"),
    ({0: True, 63: 638}, "must be an integer"),
    ({0: 500, 63: 500}, r"equal \(500\)"),
    ({0: 379, 63: 700}, "ratio .* 1.847, outside"),
    ({0: 379, 63: 600}, "ratio .* 1.583, outside"),
    ({0: 379, 32: 500, 63: 638}, "code 32 is not read"),
    ({0: 379, 32: 500}, "code 32 is not read"),
    ({0: 379, 64: 638}, "code 64 is outside 0 to 63"),
    ({-1: 379, 63: 638}, "code -1 is outside 0 to 63"),
    ({0: 379}, "code 63 is missing"),
    ({63: 638}, "code 0 is missing"),
    ({}, "codes 0 and 63 are missing"),
    ([379, 638], "pair"),
    ({0.0: 379, 63: 638}, "code must be an integer"),
    ([(0, 379), (0, 380), (63, 638)], "code 0 is given twice"),
    ([(0, 379, 1), (63, 638)], "pair"),
])
def test_bad_counts(counts, match):
    with pytest.raises(TrimError, match=match):
        pick_code(counts)


@pytest.mark.parametrize("tclk_hz", [0, 0.0, -1e6, float("nan"), float("inf"), "1e6", None])
def test_bad_tclk(tclk_hz):
    with pytest.raises(TrimError, match="tclk frequency must be"):
        pick_code({0: LOW_COUNT, 63: HIGH_COUNT}, tclk_hz=tclk_hz)


def test_trim_error_is_a_value_error():
    assert issubclass(TrimError, ValueError)


# command line

def test_command_line(capsys):
    assert production_trim.main(["--tclk-hz", "1e6", "0=379", "63=638"]) == 0
    captured = capsys.readouterr()
    assert captured.err == ""
    assert captured.out.splitlines() == ["code = 27", "frequency_khz = 32.6531", "error_pct = -0.351",
                                         "prediction_pct = 0.418", "bound_pct = 0.769"]


def test_command_line_in_either_order(capsys):
    production_trim.main(["0=379", "63=638"])
    forward = capsys.readouterr().out
    production_trim.main(["63=638", "0=379"])
    assert capsys.readouterr().out == forward


def test_command_line_tclk(capsys):
    assert production_trim.main(["--tclk-hz", "2e6", "63=1276", "0=758"]) == 0
    assert capsys.readouterr().out.splitlines()[:2] == ["code = 27", "frequency_khz = 32.6531"]


@pytest.mark.parametrize("arguments, match", [
    (["0=379", "63=4095"], "saturation mark"),
    (["0=638", "63=379"], "swapped"),
    (["0=379"], "code 63 is missing"),
    (["0=379", "32=500", "63=638"], "code 32 is not read"),
    (["0=379.0", "63=638"], "must be integers, not '0=379.0'"),
    (["0:379", "63=638"], "code=count"),
    (["--tclk-hz=-1e6", "0=379", "63=638"], "tclk frequency must be positive"),
    (["--tclk-hz", "0", "0=379", "63=638"], "tclk frequency must be positive"),
])
def test_command_line_bad_input(capsys, arguments, match):
    assert production_trim.main(arguments) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert match in captured.err


@pytest.mark.parametrize("arguments", [[], ["--tclk-hz", "fast", "0=379", "63=638"]])
def test_command_line_unparsed_arguments(capsys, arguments):
    with pytest.raises(SystemExit) as stop:
        production_trim.main(arguments)
    assert stop.value.code == 2
    assert "usage" in capsys.readouterr().err


def test_command_line_exit_status():
    result = subprocess.run([sys.executable, "-m", "elvrc.production_trim", "0=638", "63=379"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "ratio" in result.stderr
