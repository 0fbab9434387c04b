"""The trim search's choice of codes, with its simulation replaced by a linear period."""
import math

import pytest

from elvrc import measure, production_trim, trim

TARGET = 1 / trim.TARGET_HZ


def search(monkeypatch, tmp_path, capsys, period_of):
    """Run the search on period_of(code); return the codes simulated and the printed figures."""
    simulated = []

    def fake(code, stop_us, folder, header, netlist, vdd):
        simulated.append(code)
        return period_of(code), 50e-6

    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h"),
                        ("SIGNOFF_NETLIST", "n"), ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(trim, "simulate", fake)
    trim.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if not line.startswith("note:"))
    return simulated, printed


def linear(target_code, ratio=1.68):
    """A period linear in the code that hits the target at target_code, with code 63's period
    ratio times code 0's, as the corners give."""
    slope = (ratio - 1) / 63
    base = TARGET / (1 + slope * target_code)
    return lambda code: base * (1 + slope * code)


def test_landing_below_the_target_steps_up_once(monkeypatch, tmp_path, capsys):
    simulated, printed = search(monkeypatch, tmp_path, capsys, linear(25.3))
    assert simulated == [0, 63, 25, 26]
    assert printed["best_code"] == "25"
    assert float(printed["pick_distance"]) == 0


def test_landing_above_the_target_steps_down_once(monkeypatch, tmp_path, capsys):
    simulated, printed = search(monkeypatch, tmp_path, capsys, linear(25.7))
    assert simulated == [0, 63, 26, 25]
    assert printed["best_code"] == "26"


def test_target_beyond_the_range_ends_at_the_last_code(monkeypatch, tmp_path, capsys):
    simulated, printed = search(monkeypatch, tmp_path, capsys, linear(70))
    assert simulated == [0, 63]
    assert printed["best_code"] == "63"
    assert float(printed["error_pct"]) > 0.6
    assert float(printed["pick_distance"]) == 0


def test_target_near_code_0_tries_code_1(monkeypatch, tmp_path, capsys):
    simulated, printed = search(monkeypatch, tmp_path, capsys, linear(0.3))
    assert simulated == [0, 63, 1]
    assert printed["best_code"] == "0"


def test_a_bank_far_from_its_nominal_weights_moves_the_pick_off(monkeypatch, tmp_path, capsys):
    # the middle codes run up to 3% long, which the end codes cannot see: the procedure picks
    # near code 25 while the best code is lower, and every pick is simulated and judged
    base = linear(25.5)

    def bowed(code):
        return base(code) * (1 + 0.03 * math.sin(math.pi * code / 63))

    simulated, printed = search(monkeypatch, tmp_path, capsys, bowed)
    best = int(printed["best_code"])
    assert best < 24
    assert float(printed["pick_distance"]) >= 2
    assert float(printed["pick_margin_pct"]) < 0
    assert {25, 26} & set(simulated)


def test_the_pick_of_every_tclk_phase_is_judged(monkeypatch, tmp_path, capsys):
    simulated, printed = search(monkeypatch, tmp_path, capsys, linear(25.5))
    # half way between two codes, one count either way can move the pick by one code
    assert float(printed["pick_distance"]) <= 1
    assert float(printed["pick_margin_pct"]) > 0
    assert float(printed["pick_prediction_pct"]) == pytest.approx(
        100 * ((1 - 25 / 63) / 384 + (25 / 63) / 645) + production_trim.BANK_ERROR_PCT, abs=0.05)


def test_a_period_that_falls_with_the_code_fails(monkeypatch, tmp_path, capsys):
    # the landing code 26 runs above the target, and code 25 runs slower still
    base = linear(25.7)

    def kinked(code):
        return base(code) * (1.03 if code == 25 else 1.0)

    with pytest.raises(measure.MeasureError, match="does not rise"):
        search(monkeypatch, tmp_path, capsys, kinked)
