"""The datasheet's curves: frequency against trim code, temperature and supply at the three
corners, from one sign-off run of the oscillator.

    python3 -m elvrc.curves collect RUN_FOLDER "RUN NAME" doc/curves.csv
    python3 -m elvrc.curves plot doc/curves.csv doc

collect reads the figures that the trim, temperature and supply benches printed in the run
(transistors) and the parameters that the model bench wrote there, runs the model's trim sweep
and temperature sweep in Icarus from them, and writes every point to one CSV file. plot draws the
three PNGs from that file, so a plot can be redrawn without the run.
"""
import csv
import re
import sys
from pathlib import Path

from . import model
from .sweep import parameters_of

CORNERS = ("tt", "slow_cold", "fast_hot")
# every 5 C, and 27 C, the reference of the drift
TEMPERATURES = sorted(set(range(0, 71, 5)) | {27})
SUPPLIES = ("1.62", "1.8", "1.98")
# the temperature and supply curves are drawn as the change from the frequency here
REFERENCE = {"temperature": 27.0, "supply": 1.8}
SWEEP_CODE = 32
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
COLUMNS = ("curve", "corner", "source", "x", "freq_khz")


class CurveError(RuntimeError):
    pass


def read_figures(log):
    """Every 'name = number' line of a bench's log, as a dict; other lines are ignored, but a
    figure line whose value is not a number fails."""
    if not log.is_file():
        raise CurveError(f"{log}: no such log")
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        found = FIGURE.match(line.strip())
        if not found:
            continue
        try:
            figures[found.group(1)] = float(found.group(2))
        except ValueError:
            raise CurveError(f"{log}: unreadable figure line {line!r}") from None
    return figures


def run_folder(run, bench, corner):
    """The one folder of a bench's run at a corner (its name may carry the row's temperature and
    supply), outside any planted fault's rerun."""
    found = [path for path in (run / "spec" / bench).glob(f"{corner}*")
             if path.is_dir() and (path.name == corner or path.name.startswith(f"{corner}_"))]
    if len(found) != 1:
        raise CurveError(f"{run}: {len(found)} runs of {bench} at {corner}, one expected")
    return found[0]


def bench_figures(run, bench, corner):
    folder = run_folder(run, bench, corner)
    for name in ("post.log", "command.log"):
        if (folder / name).is_file():
            return read_figures(folder / name)
    raise CurveError(f"{folder}: neither post.log nor command.log")


def needed(figures, name, where):
    if name not in figures:
        raise CurveError(f"{where}: no figure {name}")
    return figures[name]


def transistor_points(run, corner):
    points = []
    trim = bench_figures(run, "trim", corner)
    codes = sorted(int(name[len("freq_code"):-len("_khz")]) for name in trim
                   if name.startswith("freq_code") and name.endswith("_khz"))
    if len(codes) < 2:
        raise CurveError(f"trim at {corner}: {len(codes)} codes")
    points += [("code", corner, "transistors", code, trim[f"freq_code{code}_khz"]) for code in codes]

    temperature = bench_figures(run, "temperature", corner)
    points += [("temperature", corner, "transistors", celsius,
                needed(temperature, f"freq_{celsius}c_khz", f"temperature at {corner}"))
               for celsius in (0, 27, 70)]

    supply = bench_figures(run, "supply", corner)
    points += [("supply", corner, "transistors", float(volts),
                needed(supply, f"freq_{volts.replace('.', 'v')}_khz", f"supply at {corner}"))
               for volts in SUPPLIES]
    return points


def model_points(run, corner, scratch):
    parameters, _ = parameters_of(run_folder(run, "model", corner))
    folder = scratch / corner
    points = [("code", corner, "model", code, 1e-3 / period)
              for code, period in model.sweep(folder, dict(parameters, TEMP=27.0))[:64]]
    for celsius in TEMPERATURES:
        period, _ = model.model_period(folder, parameters, code=SWEEP_CODE, temp=float(celsius))
        points.append(("temperature", corner, "model", celsius, 1e-3 / period))
    return points


def collect(run, name, output, scratch):
    rows = []
    for corner in CORNERS:
        rows += transistor_points(run, corner)
        rows += model_points(run, corner, scratch)
    with open(output, "w", newline="") as stream:
        stream.write(f"# written by elvrc.curves from {name}; transistor points from the trim, "
                     f"temperature and supply benches, model points from the model bench's "
                     f"parameters; temperature curves at code {SWEEP_CODE}\n")
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow(row[:3] + (f"{row[3]:g}", f"{row[4]:.5f}"))


def read_curves(path):
    lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if tuple(reader.fieldnames or ()) != COLUMNS:
        raise CurveError(f"{path}: columns {reader.fieldnames}, expected {COLUMNS}")
    curves = {}
    for row in reader:
        try:
            point = (float(row["x"]), float(row["freq_khz"]))
        except (TypeError, ValueError):
            raise CurveError(f"{path}: unreadable row {row}") from None
        curves.setdefault((row["curve"], row["corner"], row["source"]), []).append(point)
    if not curves:
        raise CurveError(f"{path}: no points")
    return curves


def relative(points, reference):
    """Each point's change in % from the frequency at the reference."""
    at = dict(points)
    if reference not in at:
        raise CurveError(f"no point at {reference:g} to refer the curve to")
    return [(x, 100 * (frequency / at[reference] - 1)) for x, frequency in points]


def plot(path, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    curves = read_curves(path)
    colours = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
    labels = {"code": ("trim code", "frequency (kHz)", "freq_code.png"),
              "temperature": ("temperature (C)", "change from 27 C (%)", "freq_temperature.png"),
              "supply": ("supply (V)", "change from 1.8 V (%)", "freq_supply.png")}
    for curve, (xlabel, ylabel, name) in labels.items():
        figure, axes = plt.subplots(figsize=(5.2, 3.6), dpi=100)
        for corner in CORNERS:
            line = curves.get((curve, corner, "model"))
            points = curves.get((curve, corner, "transistors"))
            if not points:
                raise CurveError(f"{path}: no transistor points of {curve} at {corner}")
            if curve in REFERENCE:
                points = relative(sorted(points), REFERENCE[curve])
                line = line and relative(sorted(line), REFERENCE[curve])
            if line:
                axes.plot(*zip(*sorted(line)), color=colours[corner], linewidth=1.2,
                          label=f"{corner}, model")
            axes.plot(*zip(*sorted(points)), linestyle="--" if curve == "supply" else "none",
                      marker="o", markersize=4, color=colours[corner], label=f"{corner}, transistors")
        if curve == "code":
            axes.axhspan(32.768 * 0.994, 32.768 * 1.006, color="0.85", zorder=0, label="32.768 kHz ±0.6%")
        axes.set_xlabel(xlabel)
        axes.set_ylabel(ylabel)
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=6.5, ncol=2 if curve != "supply" else 1)
        figure.tight_layout()
        figure.savefig(Path(folder) / name)
        plt.close(figure)


def main(argv):
    if len(argv) == 4 and argv[0] == "collect":
        run, name, output = Path(argv[1]), argv[2], Path(argv[3])
        collect(run, name, output, Path("build") / "curves")
    elif len(argv) == 3 and argv[0] == "plot":
        plot(argv[1], argv[2])
    else:
        raise CurveError("usage: collect RUN_FOLDER NAME CSV, or plot CSV FOLDER")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (CurveError, model.ModelError) as error:
        sys.exit(f"curves: {error}")
