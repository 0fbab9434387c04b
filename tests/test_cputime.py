"""The CPU table of a sign-off run keeps a planted fault's reruns apart from the bench's own."""
from elvrc import cputime


def write_log(path, seconds):
    path.parent.mkdir(parents=True)
    path.write_text(f"No. of Data Rows : 10\nTotal analysis time (seconds) = {seconds}\n")


def test_fault_reruns_are_listed_apart(tmp_path, capsys):
    write_log(tmp_path / "spec" / "clock" / "tt" / "run.log", 10)
    write_log(tmp_path / "faults" / "slip" / "run" / "spec" / "clock" / "tt" / "run.log", 5)
    cputime.main(["cputime", str(tmp_path)])
    out = capsys.readouterr().out
    assert "| clock | tt | 10 | 0 |" in out
    assert "| clock (fault slip) | tt | 5 | 0 |" in out


def test_a_log_without_the_time_is_listed_as_unread(tmp_path, capsys):
    write_log(tmp_path / "spec" / "clock" / "tt" / "run.log", 10)
    (tmp_path / "spec" / "clock" / "fast_hot").mkdir()
    (tmp_path / "spec" / "clock" / "fast_hot" / "run.log").write_text("ngspice stopped\n")
    cputime.main(["cputime", str(tmp_path)])
    assert "unread:" in capsys.readouterr().out


def test_totals_without_a_reset_count_once():
    log = "Total analysis time (seconds) = 220\nx\nTotal analysis time (seconds) = 394\n" \
          "Total analysis time (seconds) = 532\n"
    assert cputime.analysis_seconds(log) == 532


def test_totals_after_each_reset_add_up():
    log = ("Total analysis time (seconds) = 138\nReset re-loads circuit * run\n"
           "Total analysis time (seconds) = 106\nReset re-loads circuit * run\n"
           "Total analysis time (seconds) = 120\n")
    assert cputime.analysis_seconds(log) == 364


def test_a_log_with_no_total_gives_none():
    assert cputime.analysis_seconds("ngspice stopped\n") is None


def test_periods_count_the_rising_edges_of_phi(tmp_path, capsys):
    log = tmp_path / "spec" / "clock" / "tt" / "run.log"
    write_log(log, 10)
    # phi rises at rows 2 and 6; the file without phi adds nothing
    rows = [0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8]
    (log.parent / "clock.txt").write_text(
        " time v(clkout) v(xdut.phi)\n" + "".join(f" {i}e-6 0 {v}\n" for i, v in enumerate(rows)))
    (log.parent / "block.txt").write_text(" time v(vth)\n 0 0.4\n 1e-6 0.45\n")
    cputime.main(["cputime", str(tmp_path)])
    out = capsys.readouterr().out
    assert "| clock | tt | 10 | 2 |" in out
    assert "rows: 0.2 CPU minutes, 2 periods" in out


def test_an_unreadable_waveform_is_listed(tmp_path, capsys):
    log = tmp_path / "spec" / "clock" / "tt" / "run.log"
    write_log(log, 10)
    (log.parent / "clock.txt").write_text(" time v(phi)\n 0 0\n 1e-6 garbled\n")
    cputime.main(["cputime", str(tmp_path)])
    assert "unread:" in capsys.readouterr().out
