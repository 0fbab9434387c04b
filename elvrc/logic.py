"""The command bench `logic`: the test counter's self-checking bench around the real-number model,
and its reset test in Icarus on the RTL and on a gate-level netlist from Yosys.

Every line that a testbench prints must be read: a check, a count or its summary. A line that is
not one of these, a missing or inconsistent summary, a failed compile or a crashed run ends the
bench with an error.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

from .bench import environment, figure

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "elvrc_osc.sv"
COUNTER = ROOT / "rtl" / "elvrc_counter.sv"
BENCH = ROOT / "rtl" / "elvrc_counter_tb.sv"
RESET_BENCH = ROOT / "rtl" / "elvrc_counter_reset_tb.sv"
# the model's parameters from the model bench at tt
CASES = ROOT / "tests" / "cases"

CELLS = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd"
LIBERTY = CELLS / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL_MODELS = [CELLS / "verilog" / "primitives.v", CELLS / "verilog" / "sky130_fd_sc_hd.v"]
CELL_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]

CHECK = re.compile(r"(PASS|FAIL) (\S+)(?: (.*))?")
COUNTS = re.compile(r"[a-z_]+ \d+(?: [a-z_]+ \d+)*")


class LogicError(RuntimeError):
    pass


def read_results(lines):
    """The checks and the counts that a testbench printed, as (passed, failed, counts)."""
    passed, failed, counts = [], [], {}
    for line in lines:
        line = line.strip()
        if not line:
            continue
        found = CHECK.fullmatch(line)
        if found:
            (passed if found.group(1) == "PASS" else failed).append(found.group(2))
            continue
        if not COUNTS.fullmatch(line):
            raise LogicError(f"unparsed line {line!r}")
        words = line.split()
        for name, value in zip(words[::2], words[1::2]):
            if name in counts:
                raise LogicError(f"{name} printed twice")
            counts[name] = int(value)
    return passed, failed, counts


def needed(counts, *names):
    missing = [name for name in names if name not in counts]
    if missing:
        raise LogicError("no summary line: " + ", ".join(missing) + " not printed")
    return [counts[name] for name in names]


def bench_figures(lines):
    """checks, failures and frames of the counter's bench."""
    passed, failed, counts = read_results(lines)
    checks, failures, frames = needed(counts, "checks", "failures", "frames")
    if checks != len(passed) + len(failed) or failures != len(failed):
        raise LogicError(f"the summary gives {checks} checks and {failures} failures, the lines "
                         f"{len(passed) + len(failed)} and {len(failed)}")
    if checks == 0 or (frames == 0 and failures == 0):
        raise LogicError(f"the bench made {checks} checks on {frames} frames, with {failures} failures")
    return {"checks": checks, "failures": failures, "frames": frames}


def reset_figures(lines):
    """Unknown outputs of a reset test, which must have seen sout high after the release."""
    passed, failed, counts = read_results(lines)
    unknown, high = needed(counts, "unknown_outputs", "high_cycles")
    if not passed and not failed:
        raise LogicError("the reset test made no check")
    if bool(unknown) != bool(failed):
        raise LogicError(f"the reset test counts {unknown} unknown outputs in {len(failed)} failed checks")
    if high == 0:
        raise LogicError("sout never went high after the release, so the reset test did not see the counter run")
    return unknown


def tool(command):
    try:
        return subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise LogicError(f"{command[0]} did not start: {error}") from None


def run(folder, name, sources, options=()):
    """Compiles the sources with Icarus and returns the lines that the run printed."""
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / name
    build = tool(["iverilog", "-g2012", *options, "-o", str(image), *map(str, sources)])
    (folder / f"{name}.compile.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise LogicError(f"iverilog failed on {name} (exit {build.returncode}): {build.stderr.strip()[-1000:]}")
    result = tool(["vvp", "-n", str(image)])
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"vvp failed on {name} (exit {result.returncode}); see {folder / f'{name}.log'}")
    return result.stdout.splitlines()


def synthesise(folder, liberty):
    """A gate-level netlist of the counter, mapped to the kit's cells."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "elvrc_counter_gates.v"
    # The cells are read first, so that check knows their pins. The low-power isolation cells are
    # left out, since the counter has no power domains.
    script = (f"read_liberty -lib {liberty}; read_slang {COUNTER}; synth -top elvrc_counter -flatten; "
              f"dfflibmap -liberty {liberty}; "
              f"abc -liberty {liberty} -dont_use *lpflow*; opt_clean; check -assert; "
              f"write_verilog -noattr {netlist}")
    result = tool(["yosys", "-q", "-l", str(folder / "yosys.log"), "-p", script])
    if result.returncode != 0 or not netlist.is_file():
        raise LogicError(f"yosys failed on the counter (exit {result.returncode}); see {folder / 'yosys.log'}")
    generic = re.findall(r"^\s*\\?\$_\w+", netlist.read_text(), re.MULTILINE)
    if generic:
        raise LogicError(f"the netlist holds {len(generic)} cells that were not mapped to the kit")
    return netlist


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise LogicError("PDK_ROOT is not set, so the gate-level reset test has no cells")
    pdk = Path(pdk)

    bench = bench_figures(run(folder / "bench", "elvrc_counter_tb", [MODEL, COUNTER, BENCH], ["-I", str(CASES)]))
    rtl = reset_figures(run(folder / "reset_rtl", "elvrc_counter_reset_tb", [COUNTER, RESET_BENCH]))
    netlist = synthesise(folder / "gates", pdk / LIBERTY)
    gates = reset_figures(run(folder / "reset_gates", "elvrc_counter_reset_tb",
                              [pdk / path for path in CELL_MODELS] + [netlist, RESET_BENCH], CELL_DEFINES))

    figure("checks", bench["checks"])
    figure("frames", bench["frames"])
    figure("failures", bench["failures"])
    figure("rtl_unknown_outputs", rtl)
    figure("gate_unknown_outputs", gates)
    figure("unknown_outputs", rtl + gates)


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        sys.exit(f"logic: {error}")
