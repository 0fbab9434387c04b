"""The datasheet's curves read the benches' figures from a sign-off run and fail on what they
cannot read."""
import pytest

from elvrc import curves


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def fake_run(root):
    for corner, scale in (("tt", 1.0), ("slow_cold", 0.8), ("fast_hot", 1.25)):
        write(root / "spec" / "trim" / f"{corner}_temp_27_vdd_1.8" / "command.log",
              f"note: probe\nfreq_code16_khz = {36.0 * scale}\nfreq_code48_khz = {28.0 * scale}\n"
              "landing_code = 30\n")
        write(root / "spec" / "temperature" / corner / "post.log",
              f"freq_0c_khz = {31.3 * scale}\nfreq_27c_khz = {30.9 * scale}\nfreq_70c_khz = {30.2 * scale}\n")
        write(root / "spec" / "supply" / corner / "post.log",
              f"freq_1v62_khz = {30.91 * scale}\nfreq_1v8_khz = {30.9 * scale}\nfreq_1v98_khz = {30.89 * scale}\n")
    # a planted fault's rerun is not the bench's own run
    write(root / "faults" / "slip" / "run" / "spec" / "trim" / "tt" / "command.log", "freq_code0_khz = 1\n")


def test_transistor_points_take_each_bench_figure(tmp_path):
    fake_run(tmp_path)
    points = curves.transistor_points(tmp_path, "slow_cold")
    codes = {x: f for curve, _, _, x, f in points if curve == "code"}
    temps = {x: f for curve, _, _, x, f in points if curve == "temperature"}
    supplies = {x: f for curve, _, _, x, f in points if curve == "supply"}
    assert codes == {16: pytest.approx(28.8), 48: pytest.approx(22.4)}
    assert temps == {0: pytest.approx(25.04), 27: pytest.approx(24.72), 70: pytest.approx(24.16)}
    assert supplies[1.62] == pytest.approx(24.728) and supplies[1.98] == pytest.approx(24.712)


def test_a_missing_figure_fails(tmp_path):
    fake_run(tmp_path)
    write(tmp_path / "spec" / "supply" / "tt" / "post.log", "freq_1v62_khz = 30\nfreq_1v8_khz = 30\n")
    with pytest.raises(curves.CurveError, match="freq_1v98_khz"):
        curves.transistor_points(tmp_path, "tt")


def test_a_garbled_figure_fails(tmp_path):
    write(tmp_path / "post.log", "freq_0c_khz = 31.3\nfreq_27c_khz = nan-ish\n")
    with pytest.raises(curves.CurveError, match="unreadable"):
        curves.read_figures(tmp_path / "post.log")


def test_a_missing_run_fails(tmp_path):
    fake_run(tmp_path)
    with pytest.raises(curves.CurveError, match="0 runs of clock"):
        curves.bench_figures(tmp_path, "clock", "tt")


def test_two_runs_at_one_corner_fail(tmp_path):
    fake_run(tmp_path)
    write(tmp_path / "spec" / "temperature" / "tt_temp_0" / "post.log", "freq_0c_khz = 1\n")
    with pytest.raises(curves.CurveError, match="2 runs"):
        curves.bench_figures(tmp_path, "temperature", "tt")


def test_curves_file_with_other_columns_fails(tmp_path):
    write(tmp_path / "curves.csv", "# written by a test\ncurve,corner,x,freq_khz\ncode,tt,0,41.6\n")
    with pytest.raises(curves.CurveError, match="columns"):
        curves.read_curves(tmp_path / "curves.csv")


def test_curves_file_round_trip(tmp_path):
    write(tmp_path / "curves.csv", "# written by a test\ncurve,corner,source,x,freq_khz\n"
          "code,tt,model,0,41.6\ncode,tt,model,1,41.2\nsupply,tt,transistors,1.62,30.9\n")
    found = curves.read_curves(tmp_path / "curves.csv")
    assert found[("code", "tt", "model")] == [(0.0, 41.6), (1.0, 41.2)]
    assert found[("supply", "tt", "transistors")] == [(1.62, 30.9)]


def test_relative_change_from_the_reference():
    points = [(0.0, 31.3), (27.0, 30.9), (70.0, 30.2)]
    change = dict(curves.relative(points, 27.0))
    assert change[27.0] == 0
    assert change[0.0] == pytest.approx(100 * (31.3 / 30.9 - 1))
    assert change[70.0] == pytest.approx(-2.2653, abs=1e-4)


def test_relative_without_the_reference_fails():
    with pytest.raises(curves.CurveError, match="no point at 1.8"):
        curves.relative([(1.62, 30.0), (1.98, 30.1)], 1.8)
