from pathlib import Path

import numpy as np
import pytest

from elvrc.waves import WaveError, read_wrdata

CASES = Path(__file__).parent / "cases"
CLOCK = CASES / "wrdata_clock.txt"


def write(path, text):
    path.write_text(text)
    return path


def test_reads_ngspice_file():
    waves = read_wrdata(CLOCK, ["v(clk)", "i(vdd)"], until=60e-6)

    assert set(waves) == {"time", "v(clk)", "i(vdd)"}
    assert len(waves["time"]) == 70
    assert waves["time"][0] == 0.0
    assert waves["time"][-1] == pytest.approx(60e-6, rel=1e-12)
    assert waves["v(clk)"][1] == pytest.approx(1.08e-2, rel=1e-12)
    assert waves["i(vdd)"][1] == pytest.approx(-1.7892e-3, rel=1e-12)
    np.testing.assert_allclose(waves["i(vdd)"], (waves["v(clk)"] - 1.8) / 1e3, atol=1e-12)


def test_name_keeps_caller_spelling():
    waves = read_wrdata(CLOCK, "V(CLK)")

    assert set(waves) == {"time", "V(CLK)"}
    assert waves["V(CLK)"].max() == pytest.approx(1.8)


def test_run_short_of_until_raises():
    with pytest.raises(WaveError, match="before"):
        read_wrdata(CLOCK, ["v(clk)"], until=100e-6)


def test_truncated_file_raises():
    with pytest.raises(WaveError, match=r":41: 2 columns, header has 3"):
        read_wrdata(CASES / "wrdata_truncated.txt", ["v(clk)"])


def test_garbled_file_raises():
    with pytest.raises(WaveError, match=r":6: non-numeric"):
        read_wrdata(CASES / "wrdata_garbled.txt", ["v(clk)"])


def test_missing_name_raises():
    with pytest.raises(WaveError, match=r"no vector 'v\(out\)'"):
        read_wrdata(CLOCK, ["v(clk)", "v(out)"])


def test_missing_file_raises(tmp_path):
    with pytest.raises(WaveError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt", ["v(clk)"])


def test_error_is_a_value_error():
    assert issubclass(WaveError, ValueError)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n  \n", "empty"),
    (" time v(clk)\n", "no data"),
    (" v(clk) time\n 0 0\n", "does not start with time"),
])
def test_empty_or_headless_file_raises(tmp_path, text, message):
    path = write(tmp_path / "bad.txt", text)
    with pytest.raises(WaveError, match=message):
        read_wrdata(path, ["v(clk)"])


@pytest.mark.parametrize("times", [
    ("0", "2e-9", "1e-9"),
    ("0", "1e-9", "1e-9"),
])
def test_time_that_does_not_increase_raises(tmp_path, times):
    rows = "".join(f" {time} 0.5\n" for time in times)
    path = write(tmp_path / "bad.txt", " time v(clk)\n" + rows)
    with pytest.raises(WaveError, match=r":4: time .* does not increase"):
        read_wrdata(path, ["v(clk)"])


def test_extra_column_raises(tmp_path):
    path = write(tmp_path / "bad.txt", " time v(clk)\n 0 0\n 1e-9 0.5 0.7\n")
    with pytest.raises(WaveError, match=r":3: 3 columns"):
        read_wrdata(path, ["v(clk)"])


def test_not_finite_value_raises(tmp_path):
    path = write(tmp_path / "bad.txt", " time v(clk)\n 0 0\n 1e-9 nan\n")
    with pytest.raises(WaveError, match=r":3: value is not finite"):
        read_wrdata(path, ["v(clk)"])


def test_second_table_raises(tmp_path):
    text = CLOCK.read_text()
    path = write(tmp_path / "twice.txt", text + text)
    with pytest.raises(WaveError, match=r":72: non-numeric"):
        read_wrdata(path, ["v(clk)"])


def test_ac_file_gives_complex_vectors(tmp_path):
    text = (" frequency v(out) v(out) v(in)\n"
            " 1e3 0.5 -0.25 1\n"
            " 1e4 0.1 -0.3 1\n")
    path = write(tmp_path / "ac.txt", text)

    waves = read_wrdata(path, None, scale="frequency")

    assert set(waves) == {"frequency", "v(out)", "v(in)"}
    np.testing.assert_allclose(waves["v(out)"], [0.5 - 0.25j, 0.1 - 0.3j])
    np.testing.assert_allclose(waves["v(in)"], [1, 1])


def test_wrong_scale_raises(tmp_path):
    with pytest.raises(WaveError, match="does not start with frequency"):
        read_wrdata(CLOCK, ["v(clk)"], scale="frequency")
