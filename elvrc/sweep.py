"""Trim and temperature sweeps of the real-number model, from the parameters that the model
bench wrote at each corner (`make sweeps`).

    python3 -m elvrc.sweep build/sweeps/tt build/sweeps/slow_cold build/sweeps/fast_hot

The trim sweep steps the code from 0 to 63 and back at 27 C, the trim search's temperature, and
reads one period at each code; the temperature sweep runs the best code of that sweep from 0 to
70 C in 5 C steps. Both are the model's, at the supply of the corner where the blocks ran.
"""
import json
import sys
from pathlib import Path

from . import measure, model
from .bench import TARGET_HZ

TEMPERATURES = range(0, 71, 5)


class SweepError(RuntimeError):
    pass


def parameters_of(folder):
    found = sorted(Path(folder).rglob("model_parameters.json"))
    if len(found) != 1:
        raise SweepError(f"{folder}: {len(found)} model parameter files, one expected")
    return json.loads(found[0].read_text())["parameters"], found[0].parent


def trim_figures(points):
    """Step, range, monotonicity and best code of a sweep's (code, period) points."""
    up = dict(points[:64])
    down = dict(points[63:])
    if sorted(up) != list(range(64)) or sorted(down) != list(range(64)):
        raise SweepError("the sweep does not hold every code up and down")
    steps = [100 * (up[code + 1] / up[code] - 1) for code in range(63)]
    best = measure.nearest_code(up, TARGET_HZ)
    return {
        "low_khz": 1e-3 / up[63],
        "high_khz": 1e-3 / up[0],
        "mean_step_pct": model.mean_step_pct(up),
        "largest_step_pct": max(steps),
        "smallest_step_pct": min(steps),
        "monotonic": all(step > 0 for step in steps),
        "hysteresis_pct": max(abs(down[code] / up[code] - 1) * 100 for code in range(64)),
        "best_code": best,
        "best_error_pct": 100 * (1 / up[best] / TARGET_HZ - 1),
    }


def main(folders):
    if not folders:
        raise SweepError("name the model runs' folders")
    status = 0
    print("trim sweep of the model at 27 C, 0 to 63 and back")
    print("corner           range kHz          mean step  largest  smallest  monotonic  up/down  best code  error")
    results = {}
    for folder in folders:
        parameters, run = parameters_of(folder)
        parameters = dict(parameters, TEMP=27.0)
        points = model.sweep(run / "sweep", parameters)
        figures = trim_figures(points)
        results[folder] = (parameters, figures, run)
        if not figures["monotonic"] or abs(figures["best_error_pct"]) > 0.6:
            status = 1
        print(f"{Path(folder).name:<16} {figures['low_khz']:6.3f} to {figures['high_khz']:6.3f}   "
              f"{figures['mean_step_pct']:6.3f}%   {figures['largest_step_pct']:6.3f}%  "
              f"{figures['smallest_step_pct']:6.3f}%   {'yes' if figures['monotonic'] else 'NO':<9}  "
              f"{figures['hysteresis_pct']:6.4f}%  {figures['best_code']:>9}  {figures['best_error_pct']:+.3f}%")

    print()
    print("temperature sweep of the model at each corner's best code, frequency in kHz")
    print("corner           code  " + " ".join(f"{temp:>7}" for temp in TEMPERATURES) + "  drift")
    for folder, (parameters, figures, run) in results.items():
        code = figures["best_code"]
        frequencies = []
        for temp in TEMPERATURES:
            period, _ = model.model_period(run / "sweep", parameters, code=code, temp=float(temp))
            frequencies.append(1e-3 / period)
        period27, _ = model.model_period(run / "sweep", parameters, code=code, temp=27.0)
        reference = 1e-3 / period27
        drift = max(abs(frequency / reference - 1) * 100 for frequency in frequencies)
        if drift > 2.5:
            status = 1
        print(f"{Path(folder).name:<16} {code:>4}  " + " ".join(f"{value:7.3f}" for value in frequencies)
              + f"  {drift:.2f}%")
    return status


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (SweepError, model.ModelError) as error:
        sys.exit(f"sweep: {error}")
