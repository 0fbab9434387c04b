"""CPU time of each bench run in a sign-off run, as ngspice reports it.

Every deck and the trim search's decks end their analyses with `rusage time`, which prints
"Total analysis time (seconds) = N" into the run's log. N counts every analysis of the circuit
since it was loaded, so a deck that runs several analyses without a `reset` prints a rising
total, and only the last line before a reset (or the end) counts. This sums those per bench and
corner folder under the run's output folder and prints a table; a planted fault's reruns are
listed apart, under the bench's name and the fault's. A log without the line is
listed as unread, not as zero.
"""
import re
import sys
from collections import defaultdict
from pathlib import Path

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


def main(argv):
    root = Path(argv[1] if len(argv) > 1 else "build/signoff/elvrcclock")
    runs = defaultdict(float)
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
    if not runs:
        sys.exit(f"no run logs with analysis times under {root}")
    print("| bench | run | CPU s |")
    print("|---|---|---|")
    for (bench, run), seconds in sorted(runs.items()):
        print(f"| {bench} | {run} | {seconds:.0f} |")
    for log in unread:
        print(f"unread: {log}")


if __name__ == "__main__":
    main(sys.argv)
