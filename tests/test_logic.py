"""Reading the counter's testbenches."""
import pytest

from elvrc import logic

BENCH = """PASS t27.code32.first_frame count 516 expected 516.44 window 243.956 to 760.396 us
PASS t27.code32.frame count 517 expected 516.44 window 792.674 to 1309.114 us
FAIL t0.code0.frame count 479 expected 510.40 window 209.568 to 719.966 us
PASS events.stopped_osc.no_frame 0 frames in 20000 tclk cycles with en low
frames 3
checks 4 failures 1
"""

RESET = """PASS reset.asserted sout 0 at 0.060 us
FAIL reset.held sout unknown in 12 of 100 cycles, first at 6.060 us
PASS reset.released sout known in all 1000 cycles, high in 6
high_cycles 6
unknown_outputs 12
"""


def test_bench_summary_is_read():
    assert logic.bench_figures(BENCH.splitlines()) == {"checks": 4, "failures": 1, "frames": 3}


def test_reset_count_is_read():
    assert logic.reset_figures(RESET.splitlines()) == 12


def test_missing_summary_fails():
    lines = [line for line in BENCH.splitlines() if not line.startswith("checks")]
    with pytest.raises(logic.LogicError, match="summary"):
        logic.bench_figures(lines)
    lines = [line for line in RESET.splitlines() if not line.startswith("unknown_outputs")]
    with pytest.raises(logic.LogicError, match="summary"):
        logic.reset_figures(lines)


@pytest.mark.parametrize("garbled", ["PASS", "checks 4 failures", "frames three", "warning: timescale"])
def test_garbled_line_fails(garbled):
    with pytest.raises(logic.LogicError, match="unparsed"):
        logic.bench_figures(BENCH.splitlines() + [garbled])


def test_summary_that_disagrees_with_the_lines_fails():
    with pytest.raises(logic.LogicError):
        logic.bench_figures(BENCH.replace("failures 1", "failures 0").splitlines())
    with pytest.raises(logic.LogicError):
        logic.reset_figures(RESET.replace("unknown_outputs 12", "unknown_outputs 0").splitlines())


def test_reset_test_that_never_saw_sout_high_fails():
    with pytest.raises(logic.LogicError, match="never went high"):
        logic.reset_figures(RESET.replace("high_cycles 6", "high_cycles 0").splitlines())
