"""Reading the flow's reports, OpenSTA's figures and the front-end copy of the KLayout deck."""
from pathlib import Path

import pytest

from elvrc import flow

CASES = Path(__file__).parent / "cases"

# the router's log after its first two passes over the counter, with the antenna checks
ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 39 violations.
[INFO DRT-0199]   Number of violations = 61.
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 10 violations.
[INFO DRT-0199]   Number of violations = 10.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 2 pin violations.
"""

STA_SLOW = """\
worst slack max 299.6040
worst slack min 0.3941
max slew violations 0
max capacitance violations 1
"""

STA_FAST = """\
worst slack max 299.9090
worst slack min 0.1555
max slew violations 2
max capacitance violations 0
"""


def test_route_violations_are_counted_in_the_report():
    report = (CASES / "flow_route_drc.rpt").read_text()
    assert flow.route_violations(report, ROUTE_LOG) == 10


def test_a_clean_route_is_an_empty_report_and_a_zero_in_the_log():
    assert flow.route_violations("", "[INFO DRT-0199]   Number of violations = 0.\n") == 0


def test_an_empty_report_against_a_log_with_violations_fails():
    with pytest.raises(flow.FlowError, match="lists 0 violations, its log 10"):
        flow.route_violations("", ROUTE_LOG)


def test_a_route_log_without_a_count_fails():
    with pytest.raises(flow.FlowError, match="no count"):
        flow.route_violations("", "[INFO DRT-0180] Post processing.\n")


def test_a_garbled_route_report_fails():
    report = (CASES / "flow_route_drc.rpt").read_text().replace("\tbbox = ", "\tbox = ", 1)
    with pytest.raises(flow.FlowError, match="line 3 not read"):
        flow.route_violations(report, ROUTE_LOG)


def test_antenna_violations_are_the_last_check():
    assert flow.antenna_violations(ROUTE_LOG) == 2


def test_a_route_log_without_an_antenna_check_fails():
    with pytest.raises(flow.FlowError, match="no antenna check"):
        flow.antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")


def test_klayout_items_are_counted():
    assert flow.klayout_violations((CASES / "flow_drc.lyrdb").read_text()) == 3


def test_a_clean_klayout_report_counts_zero():
    text = (CASES / "flow_drc.lyrdb").read_text()
    clean = text[:text.index(" <items>")] + " <items>\n </items>\n</report-database>\n"
    assert flow.klayout_violations(clean) == 0


def test_a_cut_klayout_report_fails():
    text = (CASES / "flow_drc.lyrdb").read_text()
    with pytest.raises(flow.FlowError, match="not read"):
        flow.klayout_violations(text[:len(text) // 2])


def test_a_klayout_report_without_items_fails():
    with pytest.raises(flow.FlowError, match="no report database"):
        flow.klayout_violations("<report-database><categories/></report-database>")


# the switches of the platform's KLayout deck as it ships
DECK = """\
AL = true  # do not change
FEOL    = false # front-end-of-line checks
BEOL    = true # back-end-of-line checks
OFFGRID = true # manufacturing grid/angle checks
tiles(1000.um)
deep
threads(4)
if FEOL
info("FEOL section")
end #FEOL
"""


def test_the_feol_copy_runs_only_the_front_end_rules_flat_on_two_threads():
    copy = flow.feol_deck(DECK).splitlines()
    assert len(copy) == len(DECK.splitlines())
    assert [(old, new) for old, new in zip(DECK.splitlines(), copy) if old != new] == [
        ("FEOL    = false # front-end-of-line checks", "FEOL = true # front-end-of-line checks"),
        ("BEOL    = true # back-end-of-line checks", "BEOL = false # back-end-of-line checks"),
        ("OFFGRID = true # manufacturing grid/angle checks",
         "OFFGRID = false # manufacturing grid/angle checks"),
        ("deep", "flat"),
        ("threads(4)", "threads(2)"),
    ]


def test_a_deck_without_the_feol_switch_fails():
    with pytest.raises(flow.FlowError, match="0 lines matching .FEOL"):
        flow.feol_deck(DECK.replace("FEOL    = false", "FRONT   = false"))


def test_a_deck_with_the_feol_switch_already_on_fails():
    with pytest.raises(flow.FlowError, match="0 lines matching .FEOL"):
        flow.feol_deck(DECK.replace("FEOL    = false", "FEOL    = true"))


def test_a_deck_that_sets_deep_mode_twice_fails():
    with pytest.raises(flow.FlowError, match="2 lines matching .deep"):
        flow.feol_deck(DECK.replace("threads(4)", "deep\nthreads(4)"))


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read_report(tmp_path / "6_drc.lyrdb")


def test_sta_figures_are_read():
    assert flow.read_sta(STA_SLOW) == {"setup_slack_ns": 299.604, "hold_slack_ns": 0.3941,
                                       "slew_violations": 0, "capacitance_violations": 1}


def test_a_negative_slack_is_read_with_its_sign():
    values = flow.read_sta(STA_FAST.replace("min 0.1555", "min -0.0210"))
    assert values["hold_slack_ns"] == -0.021


def test_sta_output_without_hold_fails():
    with pytest.raises(flow.FlowError, match="no hold_slack_ns"):
        flow.read_sta(STA_SLOW.replace("worst slack min 0.3941\n", ""))


def test_a_warning_from_sta_fails():
    output = "Warning: 6_final.spef line 12, net _066_ not found.\n" + STA_SLOW
    with pytest.raises(flow.FlowError, match="not read: Warning"):
        flow.read_sta(output)


def test_a_garbled_slack_fails():
    with pytest.raises(flow.FlowError, match="not read"):
        flow.read_sta(STA_SLOW.replace("299.6040", "299.6.40"))


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_the_worst_corner_is_picked_in_either_order(order):
    outputs = {"slow": STA_SLOW, "fast": STA_FAST}
    least = flow.worst({corner: flow.read_sta(outputs[corner]) for corner in order})
    assert least == {"setup_slack_ns": 299.604, "hold_slack_ns": 0.1555,
                     "slew_violations": 2, "capacitance_violations": 1}


def test_no_corner_fails():
    with pytest.raises(flow.FlowError, match="no corner"):
        flow.worst({})


def test_design_metrics_are_read():
    text = ('{"finish__design__instance__count__stdcell": 251, '
            '"finish__design__instance__count__class:sequential_cell": 59, '
            '"finish__design__instance__area__stdcell": 2661.3, '
            '"finish__design__die__area": 4645.79}')
    assert flow.design_metrics(text) == {"cells": 251, "flip_flops": 59,
                                         "cell_area_um2": 2661.3, "die_area_um2": 4645.79}


def test_design_metrics_without_the_area_fail():
    with pytest.raises(flow.FlowError, match="lack finish__design__instance__area__stdcell"):
        flow.design_metrics('{"finish__design__instance__count__stdcell": 251, '
                            '"finish__design__instance__count__class:sequential_cell": 59, '
                            '"finish__design__die__area": 4645.79}')


def test_flow_variables_are_read():
    text = "CORNERS: slow fast\nSLOW_LIB_FILES: /kit/ss.lib\n"
    assert flow.make_variables(text) == {"CORNERS": "slow fast", "SLOW_LIB_FILES": "/kit/ss.lib"}


def test_the_bench_needs_its_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR is not set"):
        flow.main()
