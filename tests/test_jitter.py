import math

import numpy as np
import pytest

from elvrc import jitter
from elvrc.waves import WaveError

FREQUENCY = np.logspace(1, 8, 71)
TEMPERATURE = 27.0
KT4 = 4 * jitter.BOLTZMANN * (TEMPERATURE + 273.15)

# operating point of the synthetic run
VTH = 0.45
CURRENT = 2e-7
CAPACITANCE = 7e-12
SLOPE = CURRENT / CAPACITANCE
HALF_PERIOD = VTH / SLOPE
LOW = 1 / (2 * HALF_PERIOD)

# comparator: flat input noise, two-pole gain with its 3 dB point at EDGE
CORE_INPUT = 300e-9
GAIN = 1e5
EDGE = 1e6
# vth: RT white up to KNEE and falling as 1/f^2 above; the IR mirror's flicker and white parts
RT_DENSITY = KT4 * VTH / CURRENT
KNEE = 1e3
FLICKER = 1e-10
MIRROR_WHITE = 1e-14
# ramp current
CURRENT_NOISE = 2e-13
RAMP_IMPEDANCE = 1e4
# bias: pbias noise reaching vth with a flat gain, none reaching the ramp
PBIAS_DENSITY = 1e-18
PBIAS_TO_VTH = 2.0


def mos(path):
    return f"onoise.m.{path}.msky130_fd_pr__pfet_01v8"


def write_noise(path, devices, gain):
    """A wrdata file as .noise writes it with a summary: every device's density, and its parts."""
    columns = {}
    for name, (whole, flicker) in devices.items():
        columns[name] = whole
        if flicker is not None:
            columns[name + (".1overf" if name.startswith("onoise.m.") else "_1overf")] = flicker
    total = np.sqrt(sum(whole ** 2 for whole, _ in devices.values()))
    columns = {"inoise_spectrum": total / gain, **columns, "onoise_spectrum": total}
    lines = [" frequency frequency " + " ".join(columns)]
    for row, frequency in enumerate(FREQUENCY):
        lines.append(" ".join(f"{value:.12e}" for value in [frequency, frequency] + [column[row] for column in columns.values()]))
    path.write_text("\n".join(lines) + "\n")


def write_ac(path, vectors):
    lines = [" frequency " + " ".join(f"{name} {name}" for name in vectors)]
    for row, frequency in enumerate(FREQUENCY):
        values = [frequency]
        for vector in vectors.values():
            values += [vector[row].real, vector[row].imag]
        lines.append(" ".join(f"{value:.12e}" for value in values))
    path.write_text("\n".join(lines) + "\n")


def write_operating(path, **values):
    path.write_text("".join(f"{name} = {value}\n" for name, value in values.items()))


def threshold_netlist(extracted=False, ir_units=4):
    """The threshold's netlist as the schematic names it, or renumbered with dummies as an
    extraction gives it."""
    lines = [".subckt elvrc_threshold vdd vss pbias vth ich"]
    nodes = ["vth"] + [f"rt{k}" for k in range(1, 30)] + ["vss"]
    devices = [f"{nodes[k]} {nodes[k + 1]} vss sky130_fd_pr__res_high_po w=2.5 l=572.2" for k in range(30)]
    devices += [f"vth pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=20"] * ir_units
    if extracted:
        devices[30] = "vdd pbias vth vdd sky130_fd_pr__pfet_01v8 w=1.25 l=20"
    devices += [f"ich pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=20"] * 4
    if extracted:
        devices += ["vss vss vss sky130_fd_pr__res_high_po w=2.5 l=572.2",
                    "vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=20"]
        lines += [f"X{k} {device}" for k, device in enumerate(devices)]
    else:
        names = [f"XR{k}" for k in range(1, 31)] + [f"XMA{k}" for k in range(1, ir_units + 1)]
        names += [f"XMB{k}" for k in range(1, 5)]
        lines += [f"{name} {device}" for name, device in zip(names, devices)]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def synthetic_run(folder, rt_density=RT_DENSITY):
    flat = np.ones_like(FREQUENCY)
    gain = GAIN / np.sqrt(1 + (FREQUENCY / EDGE) ** 4)
    (folder / "cells.spice").write_text(threshold_netlist())
    bench_resistor = 1e-7 * flat
    for label in ("ch_low", "ch_high"):
        write_noise(folder / f"noise_{label}.txt",
                    {mos("xcore.x1"): (CORE_INPUT * gain, 0 * flat),
                     "onoise_r.xrramp_a.rbody": (bench_resistor, 0 * flat)}, gain)
        write_operating(folder / f"operating_{label}.txt", trip_level=VTH, bracket=3e-5, moves_up=3,
                        moves_down=4, vth_free=VTH)
    with open(folder / "operating_ch_low.txt", "a") as file:
        file.write(f"ramp_current = {CURRENT}\nir = {CURRENT}\nvth_early = {VTH}\ntrip_early = 0\n"
                   "half = 0.9\ncode = 32\n")

    rt = np.sqrt(rt_density * np.minimum(1, (KNEE / FREQUENCY) ** 2))
    flicker = np.sqrt(FLICKER / FREQUENCY)
    write_noise(folder / "noise_vth.txt",
                {"onoise_r.xthreshold.xr1.rbody": (rt, 0 * flat),
                 mos("xthreshold.xma1"): (np.sqrt(FLICKER / FREQUENCY + MIRROR_WHITE), flicker),
                 mos("xbias.x1.xm3"): (1e-6 * flat, None)}, flat)
    write_noise(folder / "noise_ramp.txt",
                {mos("xthreshold.xmb1"): (CURRENT_NOISE * RAMP_IMPEDANCE * flat, 0 * flat),
                 "onoise_r.xrramp_a.rbody": (bench_resistor, 0 * flat)}, RAMP_IMPEDANCE * flat)
    write_noise(folder / "noise_pbias.txt", {mos("xbias.x1.xm3"): (math.sqrt(PBIAS_DENSITY) * flat, None)}, flat)

    impedance = 1 / (1e-4 + 2j * math.pi * FREQUENCY * CAPACITANCE)
    write_ac(folder / "ac_ramp.txt", {"v(ramp_a)": impedance})
    write_ac(folder / "ac_pbias.txt", {"v(pbias)": flat + 0j, "v(vth)": PBIAS_TO_VTH * flat + 0j,
                                       "v(ramp_a)": 0j * flat})


def test_threshold_groups_of_the_schematic():
    groups = jitter.threshold_groups(threshold_netlist())
    assert groups["rt"][0] == "xthreshold.xr1." and len(groups["rt"]) == 30
    assert groups["ir"] == tuple(f"xthreshold.xma{k}." for k in range(1, 5))
    assert groups["ic"] == tuple(f"xthreshold.xmb{k}." for k in range(1, 5))


def test_threshold_groups_of_an_extraction():
    groups = jitter.threshold_groups(threshold_netlist(extracted=True))
    assert groups["rt"] == tuple(f"xthreshold.x{k}." for k in range(30))
    assert groups["ir"] == tuple(f"xthreshold.x{k}." for k in range(30, 34))
    assert groups["ic"] == tuple(f"xthreshold.x{k}." for k in range(34, 38))


def test_threshold_missing_unit_raises():
    with pytest.raises(jitter.JitterError, match="four IR"):
        jitter.threshold_groups(threshold_netlist(ir_units=3))


def test_band_power_of_white_and_flicker():
    white = jitter.band_power(FREQUENCY, 4e-18 * np.ones_like(FREQUENCY), 1e3, 1e6)
    flicker = jitter.band_power(FREQUENCY, 1e-12 / FREQUENCY, 1e3, 1e6)

    assert white == pytest.approx(4e-18 * (1e6 - 1e3), rel=1e-9)
    assert flicker == pytest.approx(1e-12 * math.log(1e3), rel=1e-9)


def test_band_outside_the_sweep_raises():
    with pytest.raises(jitter.JitterError, match="outside"):
        jitter.band_power(FREQUENCY, np.ones_like(FREQUENCY), 1, 1e3)


def test_ramp_variance_is_half_the_integrated_density():
    # charge variance of white current noise over 10 us: 1e-26 A^2/Hz * 10 us / 2
    assert jitter.ramp_variance(1e-26, 10e-6, 1e-12) == pytest.approx(5e-32 / 1e-24)


def test_ramp_window_cancels_a_common_bias_change_at_low_frequency():
    # vth = IR RT and the ramp reaches IC T / C, equal when T = RT C; a slow common change of IR
    # and IC moves both alike
    resistance, capacitance, conductance = 2e6, 7e-12, 1e-6
    time = resistance * capacitance
    low = np.array([1.0, 10.0])
    response = conductance * resistance - conductance * jitter.ramp_window(low, time) / capacitance

    assert np.all(np.abs(response) < 1e-3 * conductance * resistance)
    # a current at the half-period's own rate charges the ramp by nothing over one half-period
    assert abs(jitter.ramp_window(np.array([1 / time]), time)[0]) < 1e-9 * time


def test_upper_edge_of_a_two_pole_gain():
    gain = GAIN / np.sqrt(1 + (FREQUENCY / EDGE) ** 4)

    assert jitter.upper_edge(FREQUENCY, gain, 1e4) == pytest.approx(EDGE, rel=1e-3)


def test_flat_gain_has_no_edge():
    with pytest.raises(jitter.JitterError, match="3 dB"):
        jitter.upper_edge(FREQUENCY, np.ones_like(FREQUENCY), 1e4)


def test_device_totals_leave_out_parts_and_spectra():
    names = ["inoise_spectrum", "onoise_spectrum", "onoise.m.xcore.x1.msky130_fd_pr__nfet_01v8",
             "onoise.m.xcore.x1.msky130_fd_pr__nfet_01v8.1overf", "onoise_r.xthreshold.xr1.rbody",
             "onoise_r.xthreshold.xr1.rbody_thermal", "onoise_ren", "onoise_ren_thermal",
             "onoise_r.xthreshold.xr10.rbody"]

    totals = jitter.device_totals(names)

    assert totals == ["onoise.m.xcore.x1.msky130_fd_pr__nfet_01v8", "onoise_r.xthreshold.xr1.rbody",
                      "onoise_ren", "onoise_r.xthreshold.xr10.rbody"]
    assert [jitter.device_path(name) for name in totals] == [
        "xcore.x1.msky130_fd_pr__nfet_01v8", "xthreshold.xr1.rbody", "ren", "xthreshold.xr10.rbody"]


def test_known_run(tmp_path):
    synthetic_run(tmp_path)

    figures = jitter.jitter(tmp_path, TEMPERATURE)

    comparator = CORE_INPUT * math.sqrt(EDGE - LOW)
    vth = math.sqrt(RT_DENSITY * (KNEE - FREQUENCY[0]) + RT_DENSITY * KNEE * (1 - KNEE / FREQUENCY[-1])
                    + MIRROR_WHITE * (FREQUENCY[-1] - FREQUENCY[0]) + FLICKER * math.log(FREQUENCY[-1] / LOW))
    ramp = math.sqrt(CURRENT_NOISE ** 2 * HALF_PERIOD / 2) / CAPACITANCE
    bias = PBIAS_TO_VTH * math.sqrt(PBIAS_DENSITY * (FREQUENCY[-1] - FREQUENCY[0]))
    decision = math.sqrt(comparator ** 2 + vth ** 2 + ramp ** 2 + bias ** 2) / SLOPE
    assert figures["comparator_input_uv"] == pytest.approx(comparator * 1e6, rel=2e-3)
    assert figures["comparator_band_high_mhz"] == pytest.approx(EDGE * 1e-6, rel=1e-3)
    assert figures["vth_noise_uv"] == pytest.approx(vth * 1e6, rel=1e-3)
    assert figures["ramp_noise_uv"] == pytest.approx(ramp * 1e6, rel=1e-6)
    assert figures["bias_noise_uv"] == pytest.approx(bias * 1e6, rel=1e-6)
    assert figures["ramp_capacitance_pf"] == pytest.approx(CAPACITANCE * 1e12, rel=1e-6)
    assert figures["slope_mv_per_us"] == pytest.approx(SLOPE * 1e-3, rel=1e-6)
    assert figures["decision_ns"] == pytest.approx(decision * 1e9, rel=2e-3)
    assert figures["period_jitter_ns"] == pytest.approx(math.sqrt(2) * decision * 1e9, rel=2e-3)
    assert figures["period_jitter_ppm"] == pytest.approx(math.sqrt(2) * decision / (2 * HALF_PERIOD) * 1e6, rel=2e-3)
    assert figures["rt_noise_ratio"] == pytest.approx(1.0, rel=1e-9)


def test_missing_file_raises(tmp_path):
    synthetic_run(tmp_path)
    (tmp_path / "noise_vth.txt").unlink()

    with pytest.raises(WaveError, match="noise_vth.txt: cannot read"):
        jitter.jitter(tmp_path, TEMPERATURE)


def test_garbled_operating_point_raises(tmp_path):
    synthetic_run(tmp_path)
    with open(tmp_path / "operating_ch_high.txt", "a") as file:
        file.write("trip_level = 0.4x5\n")

    with pytest.raises(jitter.JitterError, match=r"operating_ch_high.txt:6: not a name = number"):
        jitter.jitter(tmp_path, TEMPERATURE)


def test_garbled_noise_file_raises(tmp_path):
    synthetic_run(tmp_path)
    path = tmp_path / "noise_ch_low.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(WaveError, match=r"noise_ch_low.txt:6: non-numeric"):
        jitter.jitter(tmp_path, TEMPERATURE)


def test_spectra_that_do_not_add_up_raise(tmp_path):
    synthetic_run(tmp_path)
    path = tmp_path / "noise_ramp.txt"
    header, *rows = path.read_text().splitlines()
    names = header.split()
    dropped = names.index("onoise_r.xrramp_a.rbody")
    keep = [index for index, name in enumerate(names) if not name.startswith("onoise_r.xrramp_a.rbody")]
    assert dropped in range(len(names))
    path.write_text("\n".join(" ".join(line.split()[index] for index in keep) for line in [header] + rows) + "\n")

    with pytest.raises(jitter.JitterError, match="add up"):
        jitter.jitter(tmp_path, TEMPERATURE)


def test_silent_poly_resistors_raise(tmp_path):
    synthetic_run(tmp_path, rt_density=0.0)

    with pytest.raises(jitter.JitterError, match="thermal noise is missing"):
        jitter.jitter(tmp_path, TEMPERATURE)


def test_wrong_code_raises(tmp_path):
    synthetic_run(tmp_path)
    path = tmp_path / "operating_ch_low.txt"
    path.write_text(path.read_text().replace("code = 32", "code = 0"))

    with pytest.raises(jitter.JitterError, match="code 0"):
        jitter.jitter(tmp_path, TEMPERATURE)
