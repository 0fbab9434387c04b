"""The trim search's choice of codes, with its simulation replaced by a linear period."""
import pytest

from elvrc import measure, trim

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
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return simulated, printed


def linear(offset_codes, step=0.0119):
    """A period that hits the target at code 32 + offset_codes, rising by step per code."""
    centre = 32 + offset_codes
    return lambda code: TARGET * (1 + step * (code - centre))


def test_landing_below_the_target_steps_up_once(monkeypatch, tmp_path, capsys):
    simulated, printed = search(monkeypatch, tmp_path, capsys, linear(-6.7))
    assert simulated == [16, 48, 25, 26]
    assert printed["best_code"] == "25"
    assert float(printed["error_pct"]) == pytest.approx(100 * 0.3 * 0.0119, rel=0.05)


def test_landing_above_the_target_steps_down_once(monkeypatch, tmp_path, capsys):
    simulated, printed = search(monkeypatch, tmp_path, capsys, linear(-6.3))
    assert simulated == [16, 48, 26, 25]
    assert printed["best_code"] == "26"


def test_target_beyond_the_range_ends_at_the_last_code(monkeypatch, tmp_path, capsys):
    simulated, printed = search(monkeypatch, tmp_path, capsys, linear(40))
    assert simulated[-1] == 63
    assert printed["best_code"] == "63"
    assert float(printed["error_pct"]) > 0.6


def test_a_period_that_falls_with_the_code_fails(monkeypatch, tmp_path, capsys):
    # the landing code 26 runs above the target, and code 25 runs slower still
    base = linear(-6.3)

    def kinked(code):
        return base(code) * (1.03 if code == 25 else 1.0)

    with pytest.raises(measure.MeasureError, match="does not rise"):
        search(monkeypatch, tmp_path, capsys, kinked)
