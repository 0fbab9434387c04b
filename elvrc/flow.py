"""OpenROAD flow of the test counter, with its routed layout timed at the slow and fast corners.

A report that is missing or not read whole raises FlowError, so the bench fails rather than
printing a zero.
"""
import json
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from .bench import figure, run_dir

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "elvrc_counter.sdc"
DESIGN = "elvrc_counter"
CORES = 2
TOOLS = ["make", "yosys", "openroad", "klayout", "sta"]


class FlowError(RuntimeError):
    pass


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


# reports of the flow

ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTE_ITEM = re.compile(r"^violation type: ")
ROUTE_DETAIL = re.compile(r"^\s+(srcs:|bbox = |comment:|congestion information:)")


def route_violations(report, log):
    """Violations left by the detailed router, counted in its report and checked against the last
    count in its log, since a clean report is an empty file."""
    counts = ROUTE_COUNT.findall(log)
    if not counts:
        raise FlowError("the route log holds no count of violations")
    found = 0
    for number, line in enumerate(report.splitlines(), 1):
        if ROUTE_ITEM.match(line):
            found += 1
        elif line.strip() and not ROUTE_DETAIL.match(line):
            raise FlowError(f"route DRC report line {number} not read: {line.strip()[:80]}")
    if found != int(counts[-1]):
        raise FlowError(f"route DRC report lists {found} violations, its log {counts[-1]}")
    return found


ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


def antenna_violations(log):
    """Nets that break the antenna rule in the last check of the routed layout."""
    counts = ANTENNA_NETS.findall(log)
    if not counts:
        raise FlowError("the route log holds no antenna check")
    return int(counts[-1])


def klayout_violations(text):
    """Items of the flow's KLayout DRC report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"KLayout DRC report not read: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError("KLayout DRC report has no report database with items")
    return len(items.findall("item"))


# front-end DRC

# The copy turns the back-end and grid rules off, because the flow's own run has counted them.
# It runs flat, because deep mode merges all of poly, li, m1 and m2 into one polygon for vpp.5,
# even with no vpp on the layout, which took 86 s on the counter against 8 s flat.
FEOL_SWITCHES = [
    (r"^FEOL\s*=\s*false\b", "FEOL = true"),
    (r"^BEOL\s*=\s*true\b", "BEOL = false"),
    (r"^OFFGRID\s*=\s*true\b", "OFFGRID = false"),
    (r"^deep[ \t]*$", "flat"),
    (r"^threads\(\d+\)", f"threads({CORES})"),
]


def feol_deck(text):
    """The stock KLayout deck with only its front-end rules on."""
    for pattern, line in FEOL_SWITCHES:
        text, count = re.subn(pattern, line, text, count=2, flags=re.MULTILINE)
        if count != 1:
            raise FlowError(f"the KLayout deck has {count} lines matching {pattern}, not one")
    return text


METRICS = {
    "cells": "finish__design__instance__count__stdcell",
    "flip_flops": "finish__design__instance__count__class:sequential_cell",
    "cell_area_um2": "finish__design__instance__area__stdcell",
    "die_area_um2": "finish__design__die__area",
}


def design_metrics(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"flow metrics not read: {error}") from None
    missing = [key for key in METRICS.values() if key not in metrics]
    if missing:
        raise FlowError("flow metrics lack " + ", ".join(missing))
    return {name: float(metrics[key]) for name, key in METRICS.items()}


# timing of one corner

STA_LINES = {
    "setup_slack_ns": re.compile(r"^worst slack max (\S+)$"),
    "hold_slack_ns": re.compile(r"^worst slack min (\S+)$"),
    "slew_violations": re.compile(r"^max slew violations (\d+)$"),
    "capacitance_violations": re.compile(r"^max capacitance violations (\d+)$"),
}


def sta_script(library, netlist, spef, paths):
    # the SDC goes in ahead of the SPEF, since its port loads are timed wrongly when set after it
    return "\n".join([
        f"read_liberty {{{library}}}",
        f"read_verilog {{{netlist}}}",
        f"link_design {DESIGN}",
        f"read_sdc {{{SDC}}}",
        "set_propagated_clock [all_clocks]",
        f"read_spef {{{spef}}}",
        "report_worst_slack -max -digits 4",
        "report_worst_slack -min -digits 4",
        'puts "max slew violations [sta::max_slew_violation_count]"',
        'puts "max capacitance violations [sta::max_capacitance_violation_count]"',
        f"sta::redirect_file_begin {{{paths}}}",
        "report_checks -path_delay min_max -group_path_count 5 -format full_clock_expanded"
        " -digits 3",
        "sta::redirect_file_end",
        "",
    ])


def read_sta(output):
    """The figures of one corner's session; any other line, such as a warning, fails it."""
    values = {}
    for line in output.splitlines():
        line = line.strip()
        if not line:
            continue
        for name, pattern in STA_LINES.items():
            found = pattern.match(line)
            if found:
                if name in values:
                    raise FlowError(f"OpenSTA printed {name} twice")
                try:
                    values[name] = float(found.group(1))
                except ValueError:
                    raise FlowError(f"OpenSTA line not read: {line}") from None
                break
        else:
            raise FlowError(f"OpenSTA line not read: {line[:120]}")
    missing = [name for name in STA_LINES if name not in values]
    if missing:
        raise FlowError("OpenSTA printed no " + ", ".join(missing))
    return values


def worst(corners):
    """Least slack and most violations over the corners."""
    if not corners:
        raise FlowError("no corner was timed")
    names = next(iter(corners.values())).keys()
    pick = {name: (min if name.endswith("slack_ns") else max) for name in names}
    return {name: pick[name](values[name] for values in corners.values()) for name in names}


# the flow

def make_variables(text):
    """NAME: value lines of the flow's print- targets."""
    values = {}
    for line in text.splitlines():
        found = re.match(r"^(\w+): (.*)$", line)
        if found:
            values[found.group(1)] = found.group(2).strip()
    return values


def environment():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError("not on PATH: " + ", ".join(missing))
    home = os.environ.get("FLOW_HOME")
    if not home or not Path(home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name OpenROAD-flow-scripts' flow folder")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    env = dict(os.environ)
    # Yosys's abc hangs under a long TMPDIR, such as a run folder's
    env["TMPDIR"] = "/tmp"
    return home, env


def two_cores():
    # the flow's KLayout DRC deck starts four threads of its own, so the whole flow is held
    # to two CPUs
    cpus = sorted(os.sched_getaffinity(0))[:CORES]
    os.sched_setaffinity(0, cpus)


def make_command(home, targets):
    return ["make", "-f", f"{home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"NUM_CORES={CORES}",
            *targets]


def run_flow(home, env, folder, log):
    with open(log, "w") as output:
        done = subprocess.run(make_command(home, ["all", "drc"]), cwd=folder, env=env,
                              stdout=output, stderr=subprocess.STDOUT, preexec_fn=two_cores)
    if done.returncode:
        tail = read_report(log).splitlines()[-20:]
        raise FlowError(f"the flow stopped ({log}):\n" + "\n".join(tail))


def flow_variables(home, env, folder, names):
    done = subprocess.run(make_command(home, ["-s", *(f"print-{name}" for name in names)]),
                          cwd=folder, env=env, text=True, capture_output=True)
    if done.returncode:
        raise FlowError(f"the flow's variables were not printed: {done.stderr.strip()[-400:]}")
    values = make_variables(done.stdout)
    missing = [name for name in names if name not in values]
    if missing:
        raise FlowError("the flow printed no " + ", ".join(missing))
    return values


def run_feol_drc(env, places, folder):
    deck = folder / "feol_drc.lydrc"
    deck.write_text(feol_deck(read_report(places["KLAYOUT_DRC_FILE"])))
    gds = folder / places["GDS_FINAL_FILE"]
    if not gds.is_file():
        raise FlowError(f"{gds} is missing")
    report, log = folder / "feol_drc.lyrdb", folder / "feol_drc.log"
    report.unlink(missing_ok=True)

    command = [f"{places['SCRIPTS_DIR']}/klayout.sh", "-zz", "-rd", f"in_gds={gds}",
               "-rd", f"report_file={report}", "-r", str(deck)]
    klayout_env = {**env, "KLAYOUT_CMD": places["KLAYOUT_CMD"]}
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=folder, env=klayout_env, stdout=output,
                              stderr=subprocess.STDOUT, preexec_fn=two_cores)
    if done.returncode:
        tail = read_report(log).splitlines()[-20:]
        raise FlowError(f"the front-end DRC stopped ({log}):\n" + "\n".join(tail))
    return klayout_violations(read_report(report))


def time_corner(folder, corner, library, results):
    # the flow's SPEF is extracted once with the platform's nominal rules, so both corners
    # read the same wiring
    netlist, spef = results / "6_final.v", results / "6_final.spef"
    for path in (netlist, spef):
        read_report(path)
    script = folder / f"sta_{corner}.tcl"
    script.write_text(sta_script(library, netlist, spef, folder / f"sta_{corner}_paths.rpt"))
    done = subprocess.run(["sta", "-no_splash", "-exit", str(script)], cwd=folder, text=True,
                          capture_output=True)
    (folder / f"sta_{corner}.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise FlowError(f"OpenSTA failed at the {corner} corner: {done.stderr.strip()[-400:]}")
    return read_sta(done.stdout + done.stderr)


def main():
    folder = run_dir()
    home, env = environment()

    start = time.monotonic()
    run_flow(home, env, folder, folder / "flow.log")
    seconds = time.monotonic() - start

    folders = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"]
    drc = ["KLAYOUT_DRC_FILE", "KLAYOUT_CMD", "SCRIPTS_DIR", "GDS_FINAL_FILE"]
    places = flow_variables(home, env, folder, ["CORNERS", *folders, *drc])
    corners = places["CORNERS"].split()
    if not corners:
        raise FlowError("the flow's configuration names no corners")
    libraries = flow_variables(home, env, folder,
                               [f"{corner.upper()}_LIB_FILES" for corner in corners])
    results, reports, logs = (folder / places[name] for name in folders)

    route_log = read_report(logs / "5_2_route.log")
    route = route_violations(read_report(reports / "5_route_drc.rpt"), route_log)
    antenna = antenna_violations(route_log)
    klayout = klayout_violations(read_report(reports / "6_drc.lyrdb"))
    metrics = design_metrics(read_report(logs / "6_report.json"))

    start = time.monotonic()
    feol = run_feol_drc(env, places, folder)
    feol_seconds = time.monotonic() - start

    timed = {}
    for corner in corners:
        library = libraries[f"{corner.upper()}_LIB_FILES"].split()
        if len(library) != 1:
            raise FlowError(f"the {corner} corner needs exactly one Liberty file, has {library}")
        timed[corner] = time_corner(folder, corner, library[0], results)
    least = worst(timed)

    figure("violations", route + antenna + klayout + feol)
    figure("setup_slack_ns", least["setup_slack_ns"])
    figure("hold_slack_ns", least["hold_slack_ns"])
    figure("route_violations", route)
    figure("antenna_violations", antenna)
    figure("klayout_violations", klayout)
    figure("feol_drc_items", feol)
    for corner, values in timed.items():
        figure(f"setup_slack_{corner}_ns", values["setup_slack_ns"])
        figure(f"hold_slack_{corner}_ns", values["hold_slack_ns"])
    figure("slew_violations", least["slew_violations"])
    figure("capacitance_violations", least["capacitance_violations"])
    for name, value in metrics.items():
        figure(name, value)
    figure("flow_seconds", seconds)
    figure("feol_drc_seconds", feol_seconds)


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")
