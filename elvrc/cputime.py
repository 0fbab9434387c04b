"""CPU time of each bench run in a sign-off run, as ngspice reports it.

Every deck and the trim search's decks end their analyses with `rusage time`, which prints
"Total analysis time (seconds) = N" into the run's log. N counts every analysis of the circuit
since it was loaded, so a deck that runs several analyses without a `reset` prints a rising
total, and only the last line before a reset (or the end) counts. This sums those per bench and
corner folder under the run's output folder and prints a table; a planted fault's reruns are
listed apart, under the bench's name and the fault's. A log without the line is
listed as unread, not as zero.

Beside the CPU seconds it counts the clock periods that the run simulated: the rising edges of
phi in every waveform file that the run wrote next to its log (a file without phi, such as a
block deck's, adds none). A waveform file that cannot be read is listed as unread too. The last
lines give the total CPU minutes of the rows and of the faults' reruns.
"""
import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

LINE = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")
RELOAD = "Reset re-loads circuit"


def analysis_seconds(text):
    """CPU seconds of a log: the last total of each loading of the circuit, summed; None when
    the log holds no total."""
    totals = []
    for part in text.split(RELOAD):
        found = LINE.findall(part)
        if found:
            totals.append(float(found[-1]))
    return sum(totals) if totals else None


def phi_rising_edges(path):
    """Rising edges of phi in one wrdata file, at the middle of its swing; None when the file
    holds no phi column."""
    with open(path, errors="replace") as handle:
        header = handle.readline().split()
    columns = [index for index, name in enumerate(header) if name.lower() in ("v(phi)", "v(xdut.phi)")]
    if not header or header[0].lower() != "time" or not columns:
        return None
    phi = np.loadtxt(path, skiprows=1, usecols=columns[0], ndmin=1)
    if phi.size < 2:
        return 0
    level = (phi.min() + phi.max()) / 2
    high = phi > level
    return int(np.count_nonzero(high[1:] & ~high[:-1]))


def folder_periods(folder):
    """Phi's rising edges in the waveform files of one run folder, and the files that could not
    be read."""
    edges, unread = 0, []
    for path in sorted(folder.glob("*.txt")):
        try:
            found = phi_rising_edges(path)
        except (OSError, ValueError) as error:
            unread.append(f"{path} ({error})")
            continue
        edges += found or 0
    return edges, unread


def main(argv):
    root = Path(argv[1] if len(argv) > 1 else "build/signoff/elvrcclock")
    runs = defaultdict(float)
    periods = defaultdict(int)
    unread = []
    for log in sorted(root.rglob("*.log")):
        if log.name not in ("run.log",):
            continue
        seconds = analysis_seconds(log.read_text(errors="replace"))
        parts = log.relative_to(root).parts
        # .../spec/BENCH/RUN/[code../]run.log
        if "spec" not in parts:
            continue
        index = parts.index("spec")
        if len(parts) < index + 4:
            continue
        bench = parts[index + 1]
        # a planted fault's rerun lies under faults/NAME/run/spec/...; it is kept apart
        if "faults" in parts[:index]:
            bench = f"{bench} (fault {parts[parts.index('faults') + 1]})"
        key = (bench, parts[index + 2])
        if seconds is None:
            unread.append(str(log))
            continue
        runs[key] += seconds
        edges, bad = folder_periods(log.parent)
        periods[key] += edges
        unread += bad
    if not runs:
        sys.exit(f"no run logs with analysis times under {root}")
    print("| bench | run | CPU s | periods |")
    print("|---|---|---|---|")
    for (bench, run), seconds in sorted(runs.items()):
        print(f"| {bench} | {run} | {seconds:.0f} | {periods[bench, run]} |")
    rows = sum(seconds for (bench, _), seconds in runs.items() if "(fault" not in bench)
    faults = sum(seconds for (bench, _), seconds in runs.items() if "(fault" in bench)
    print(f"rows: {rows / 60:.1f} CPU minutes, {sum(n for (b, _), n in periods.items() if '(fault' not in b)} periods")
    print(f"faults: {faults / 60:.1f} CPU minutes, {sum(n for (b, _), n in periods.items() if '(fault' in b)} periods")
    for log in unread:
        print(f"unread: {log}")


if __name__ == "__main__":
    main(sys.argv)
