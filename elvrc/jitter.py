import math
import sys
from pathlib import Path

import numpy as np

from .bench import cell_devices, cell_instances, device_role, environment, figure, run_dir
from .waves import read_wrdata

BOLTZMANN = 1.380649e-23
SPECTRUM = "onoise_spectrum"
INPUT_SPECTRUM = "inoise_spectrum"
FLICKER_SUFFIXES = (".1overf", "_1overf")
# device groups by instance path; the threshold's are found by their nets (threshold_groups)
CORE = "xcore."
BIAS = "xbias."
THRESHOLD = "xthreshold"
# each group's spectra must add up to the analysis's total to this fraction
GROUP_TOLERANCE = 0.01
# the largest halving bracket at a decision that the servo may correct, in volts
BRACKET_LIMIT = 1e-4
# RT's thermal noise at the lowest frequency, over 4kT RT; the IR mirror's output resistance
# sits in parallel and takes some 0.2%
RT_RATIO_LIMITS = (0.95, 1.02)
# the ramp capacitance is read from the ramp node's admittance between these frequencies
CAPACITANCE_BAND = (1e4, 1e5)
CAPACITANCE_SPREAD = 0.01
CODE = 32


class JitterError(ValueError):
    pass


def read_operating(path):
    """The name = value lines that the deck echoes at an operating point."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise JitterError(f"{path}: cannot read ({error.strerror})") from error
    values = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            if not equals:
                raise ValueError
            values[name.strip()] = float(value)
        except ValueError:
            raise JitterError(f"{path}:{number}: not a name = number line: {line.strip()!r}") from None
        if not math.isfinite(values[name.strip()]):
            raise JitterError(f"{path}:{number}: value is not finite")
    if not values:
        raise JitterError(f"{path}: no values")
    return values


def require(values, names, path):
    missing = [name for name in names if name not in values]
    if missing:
        raise JitterError(f"{path}: no {', '.join(missing)}")
    return [values[name] for name in names]


def device_totals(names):
    """The vectors that give one device's whole noise, without its generators' parts."""
    known = set(names)
    totals = []
    for name in names:
        if not name.startswith("onoise") or name == SPECTRUM:
            continue
        parts = [name[:index] for index, char in enumerate(name) if char in "._"]
        if not any(part in known and part != "onoise" for part in parts):
            totals.append(name)
    return totals


def device_path(name):
    """The instance path of a device's noise vector: m.xcore.x1.msky130.. gives xcore.x1.msky130.."""
    path = name[len("onoise"):].lstrip("._")
    kind, dot, rest = path.partition(".")
    return rest if dot and len(kind) == 1 else path


def threshold_groups(netlist):
    """Instance paths of RT's segments and of the IR and IC mirror units in the threshold's
    netlist, found by their models and nets as the headroom bench finds them, so that an
    extraction's renumbered devices are found too; shorted dummies are left out."""
    groups = {"rt": [], "ir": [], "ic": []}
    for words in cell_instances(netlist, "elvrc_threshold"):
        if len(words) > 4 and words[4].endswith("res_high_po") and words[1] != words[2]:
            groups["rt"].append(f"{THRESHOLD}.{words[0].lower()}.")
    for name, drain, gate, source, model in cell_devices(netlist, "elvrc_threshold"):
        role = device_role("elvrc_threshold", drain, gate, source, model)
        if role:
            groups["ir" if role == "IR unit" else "ic"].append(f"{THRESHOLD}.{name}.")
    if len(groups["rt"]) != 30 or len(groups["ir"]) != 4 or len(groups["ic"]) != 4:
        counts = {name: len(paths) for name, paths in groups.items()}
        raise JitterError(f"the threshold's netlist should hold 30 RT segments and four IR and four IC units: {counts}")
    return {name: tuple(paths) for name, paths in groups.items()}


class NoiseRun:
    """One .noise analysis: the output and input spectra and each device's own spectrum."""

    def __init__(self, path):
        self.path = Path(path)
        table = read_wrdata(self.path, None, scale="frequency")
        self.frequency = table.pop("frequency")
        for name in (SPECTRUM, INPUT_SPECTRUM):
            if name not in table:
                raise JitterError(f"{self.path}: no {name}")
        self.table = table
        self.devices = device_totals(list(table))
        if not self.devices:
            raise JitterError(f"{self.path}: no device spectra (was .noise run with a summary?)")
        total = sum(table[name] ** 2 for name in self.devices)
        output = table[SPECTRUM] ** 2
        worst = float(np.max(np.abs(total / output - 1)))
        if worst > GROUP_TOLERANCE:
            raise JitterError(f"{self.path}: the devices' spectra add up to the total only within {worst:.1%}")

    @property
    def gain(self):
        """The gain from the input source to the output, from the two spectra."""
        return self.table[SPECTRUM] / self.table[INPUT_SPECTRUM]

    def power(self, prefix, flicker=None):
        """Output power density of the devices whose path starts with prefix (or one of a tuple of
        them); flicker True gives their flicker part alone, False the rest."""
        chosen = [name for name in self.devices if device_path(name).startswith(prefix)]
        if not chosen:
            raise JitterError(f"{self.path}: no device under {prefix}")
        density = np.zeros_like(self.frequency)
        for name in chosen:
            whole = self.table[name] ** 2
            if flicker is None:
                density += whole
                continue
            parts = [name + suffix for suffix in FLICKER_SUFFIXES if name + suffix in self.table]
            part = sum(self.table[key] ** 2 for key in parts) if parts else np.zeros_like(whole)
            density += part if flicker else np.clip(whole - part, 0.0, None)
        return density


def band_power(frequency, density, low, high):
    """Integral of a one-sided density from low to high, taken as a power law between points."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if not frequency[0] <= low < high <= frequency[-1]:
        raise JitterError(f"band {low:.4g} to {high:.4g} Hz lies outside {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    if np.any(density < 0):
        raise JitterError("negative noise density")
    grid = np.concatenate(([low], frequency[(frequency > low) & (frequency < high)], [high]))
    # zeros are lifted far below the largest value, so that their logarithm exists
    floor = max(float(density.max()) * 1e-30, 1e-300)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, floor))))
    total = 0.0
    for f1, f2, s1, s2 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        exponent = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return total


def upper_edge(frequency, gain, above):
    """The frequency above the gain's largest value beyond `above` at which the gain has
    fallen to 1/sqrt(2) of it."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    search = np.nonzero(frequency >= above)[0]
    if len(search) < 2:
        raise JitterError(f"no gain points above {above:.4g} Hz")
    peak = search[np.argmax(gain[search])]
    edge = gain[peak] / math.sqrt(2)
    beyond = np.nonzero(gain[peak:] < edge)[0]
    if not len(beyond):
        raise JitterError(f"the gain stays within 3 dB of its peak up to {frequency[-1]:.4g} Hz")
    after = peak + beyond[0]
    before = after - 1
    # log-log interpolation between the two points that bracket the edge
    share = math.log(gain[before] / edge) / math.log(gain[before] / gain[after])
    return float(math.exp(math.log(frequency[before]) + share * math.log(frequency[after] / frequency[before])))


def ramp_variance(current_density, time, capacitance):
    """Variance of a capacitor's voltage charged for `time` by a white current noise of one-sided
    density current_density (A^2/Hz): its charge's variance is current_density * time / 2."""
    return current_density * time / (2 * capacitance ** 2)


def ramp_window(frequency, time):
    """Response of a ramp's end value to a current at frequency, integrated over the last `time`."""
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    return (1 - np.exp(-1j * omega * time)) / (1j * omega)


def comparator_noise(run, low):
    """rms input noise of the core between low and the gain's upper 3 dB frequency.

    Each frequency's output noise is taken over the gain at that frequency, not over one
    low-frequency gain. At the linear point the extracted core's wiring capacitance closes loops
    around its very high gain (pbias follows the ramp by 0.2 V/V at 10 Hz at tt), which hold the
    gain far below the schematic's at every frequency up to some MHz; the input and the core's
    own noise pass them alike.
    """
    high = upper_edge(run.frequency, run.gain, low)
    density = run.power(CORE) / run.gain ** 2
    return math.sqrt(band_power(run.frequency, density, low, high)), high


def threshold_noise(run, low, groups):
    """rms noise on vth from RT and the IR mirror: the white parts over the whole sweep, the
    flicker from low up."""
    white = sum(run.power(groups[name], flicker=False) for name in ("rt", "ir"))
    flicker = sum(run.power(groups[name], flicker=True) for name in ("rt", "ir"))
    first, last = run.frequency[0], run.frequency[-1]
    return math.sqrt(band_power(run.frequency, white, first, last) + band_power(run.frequency, flicker, low, last))


def capacitance(frequency, voltage):
    """The node's capacitance from its voltage under a 1 A AC current."""
    admittance = 1 / np.asarray(voltage)
    values = admittance.imag / (2 * math.pi * np.asarray(frequency))
    chosen = values[(frequency >= CAPACITANCE_BAND[0]) & (frequency <= CAPACITANCE_BAND[1])]
    if not len(chosen):
        raise JitterError("no AC points in the capacitance band")
    spread = float(np.ptp(chosen) / np.median(chosen))
    if np.median(chosen) <= 0 or spread > CAPACITANCE_SPREAD:
        raise JitterError(f"the ramp node does not look like a capacitance: {chosen.min():.4g} to {chosen.max():.4g} F")
    return float(np.median(chosen))


def bias_noise(pbias_run, bias_ac, ramp_ac, time, ramp_capacitance):
    """rms timing voltage of the bias block's noise, which reaches vth through IR and the ramp
    through IC: each frequency's pbias noise is taken through vth's response less the ramp's, so
    what is slow against the half-period cancels, as the ratio IR/IC does."""
    frequency = pbias_run.frequency
    for name, table in (("AC of pbias", bias_ac), ("AC of the ramp", ramp_ac)):
        if len(table["frequency"]) != len(frequency) or not np.allclose(table["frequency"], frequency, rtol=1e-6):
            raise JitterError(f"the {name} is not on the noise analysis's frequencies")
    pbias = bias_ac["v(pbias)"]
    to_vth = bias_ac["v(vth)"] / pbias
    to_current = bias_ac["v(ramp_a)"] / ramp_ac["v(ramp_a)"] / pbias
    response = to_vth - to_current * ramp_window(frequency, time) / ramp_capacitance
    density = pbias_run.power(BIAS) * np.abs(response) ** 2
    return math.sqrt(band_power(frequency, density, frequency[0], frequency[-1]))


def jitter(folder, temperature):
    folder = Path(folder)
    low_path = folder / "operating_ch_low.txt"
    high_path = folder / "operating_ch_high.txt"
    first = read_operating(low_path)
    second = read_operating(high_path)

    # operating points
    for values, path in ((first, low_path), (second, high_path)):
        bracket, moves_up, moves_down = require(values, ["bracket", "moves_up", "moves_down"], path)
        if bracket > BRACKET_LIMIT or moves_up < 1 or moves_down < 1:
            raise JitterError(f"{path}: the halving did not close on the trip level "
                              f"({bracket * 1e6:.3g} uV, {moves_up:.0f} up, {moves_down:.0f} down)")
    trip_level, current, ir, vth, trip_early, half, code = require(
        first, ["trip_level", "ramp_current", "ir", "vth_early", "trip_early", "half", "code"], low_path)
    if round(code) != CODE:
        raise JitterError(f"{low_path}: the running ramp holds code {code:.0f}, not {CODE}")
    if trip_early > 0.1 * half:
        raise JitterError(f"{low_path}: trip is at {trip_early:.3g} V below the decision, not low")
    if min(current, ir, trip_level) <= 0:
        raise JitterError(f"{low_path}: ramp current, IR and trip level must be positive")

    # ramp
    ramp_ac = read_wrdata(folder / "ac_ramp.txt", ["v(ramp_a)"], scale="frequency")
    ramp_capacitance = capacitance(ramp_ac["frequency"], ramp_ac["v(ramp_a)"])
    slope = current / ramp_capacitance
    half_period = trip_level / slope
    low = 1 / (2 * half_period)

    # comparator, both chopper states
    inputs = {}
    for label in ("ch_low", "ch_high"):
        inputs[label] = comparator_noise(NoiseRun(folder / f"noise_{label}.txt"), low)

    # vth, and RT's thermal noise against 4kTR
    groups = threshold_groups((folder / "cells.spice").read_text())
    threshold = NoiseRun(folder / "noise_vth.txt")
    resistance = vth / ir
    ratio = threshold.power(groups["rt"])[0] / (4 * BOLTZMANN * (temperature + 273.15) * resistance)
    if not RT_RATIO_LIMITS[0] <= ratio <= RT_RATIO_LIMITS[1]:
        raise JitterError(f"RT's noise at {threshold.frequency[0]:.3g} Hz is {ratio:.3g} of 4kTR: "
                          "the poly resistors' thermal noise is missing from .noise")
    vth_noise = threshold_noise(threshold, low, groups)

    # ramp current's density at the oscillation frequency
    ramp_run = NoiseRun(folder / "noise_ramp.txt")
    current_density = ramp_run.power(groups["ic"]) / ramp_run.gain ** 2
    density_at_low = float(np.exp(np.interp(math.log(low), np.log(ramp_run.frequency), np.log(current_density))))
    ramp_noise = math.sqrt(ramp_variance(density_at_low, half_period, ramp_capacitance))

    # bias
    bias_ac = read_wrdata(folder / "ac_pbias.txt", ["v(pbias)", "v(vth)", "v(ramp_a)"], scale="frequency")
    bias = bias_noise(NoiseRun(folder / "noise_pbias.txt"), bias_ac, ramp_ac, half_period, ramp_capacitance)

    # one decision, then two a period
    comparator, band = max(inputs.values())
    decision = math.sqrt(comparator ** 2 + vth_noise ** 2 + ramp_noise ** 2 + bias ** 2) / slope
    period = 2 * half_period
    period_jitter = math.sqrt(2) * decision
    return {
        "comparator_input_uv": comparator * 1e6,
        "comparator_ch_low_uv": inputs["ch_low"][0] * 1e6,
        "comparator_ch_high_uv": inputs["ch_high"][0] * 1e6,
        "comparator_band_low_khz": low * 1e-3,
        "comparator_band_high_mhz": band * 1e-6,
        "vth_noise_uv": vth_noise * 1e6,
        "ramp_noise_uv": ramp_noise * 1e6,
        "bias_noise_uv": bias * 1e6,
        "rt_noise_ratio": ratio,
        "ramp_capacitance_pf": ramp_capacitance * 1e12,
        "slope_mv_per_us": slope * 1e-3,
        "half_period_us": half_period * 1e6,
        "decision_ns": decision * 1e9,
        "period_jitter_ns": period_jitter * 1e9,
        "period_jitter_ppm": period_jitter / period * 1e6,
    }


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: python3 -m elvrc.jitter (in a signoff run, with SIGNOFF_DIR set)")
    figures = jitter(run_dir(), float(environment("SIGNOFF_TEMP")))
    for name, value in figures.items():
        figure(name, value)


if __name__ == "__main__":
    main(sys.argv)
