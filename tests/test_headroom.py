"""The headroom bench's reading of the core's, bias's and threshold's devices from a run's netlist
and show tables."""
import pytest

from elvrc import bench
from elvrc.measure import MeasureError


def core_netlist(pair=12, loads=2):
    """A flat core as an extraction gives it, with renumbered devices and dummies."""
    lines = [".subckt elvrc_core vdd vss pbias vth_n vth_p ramp_a ramp_b phi ch trip"]
    number = 0

    def device(d, g, s, b, model):
        nonlocal number
        lines.append(f"X{number} {d} {g} {s} {b} sky130_fd_pr__{model} ad=0.2 pd=1.9 as=0.2 ps=1.9 w=1 l=1")
        number += 1

    for _ in range(4):
        device("xcomparator_tail", "pbias", "vdd", "vdd", "pfet_01v8")
    for k in range(pair):
        drain, gate = ("xcomparator_load", "inn") if k % 2 else ("xcomparator_first", "inp")
        device(drain, gate, "xcomparator_tail", "xcomparator_tail", "pfet_01v8_lvt")
    device("xcomparator_tail", "xcomparator_tail", "xcomparator_tail", "xcomparator_tail", "pfet_01v8_lvt")
    for drain in ("xcomparator_load", "xcomparator_first")[:loads]:
        device(drain, "xcomparator_load", "vss", "vss", "nfet_01v8")
    device("vss", "vss", "vss", "vss", "nfet_01v8")
    device("xcomparator_second", "xcomparator_first", "vss", "vss", "nfet_01v8")
    lines.append("X99 ramp_a vss sky130_fd_pr__cap_mim_m3_1 l=24.56 w=24.56")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def bias_netlist(units=4):
    """The bias as an extraction gives it, with a dummy and devices that are not listed."""
    lines = [".subckt elvrc_bias vdd vss en pbias rdy mirror_gate",
             "X0 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4",
             "X1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=4",
             "X2 vdd pbias pbias vdd sky130_fd_pr__pfet_01v8 w=1.25 l=20",
             "X3 n1 mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=20",
             "X4 sense pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=20",
             "X5 sense n1 detect vss sky130_fd_pr__nfet_01v8 w=2 l=4",
             "X6 pbias kick vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20"]
    lines += [f"X{7 + k} pbias n1 source vss sky130_fd_pr__nfet_01v8 w=2 l=4" for k in range(units - 1)]
    lines += [f"X{6 + units} source n1 pbias vss sky130_fd_pr__nfet_01v8 w=2 l=4"]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def threshold_netlist():
    """The threshold as the schematic gives it."""
    lines = [".subckt elvrc_threshold vdd vss pbias vth ich"]
    lines += [f"XMA{k} vth pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=20" for k in range(1, 5)]
    lines += [f"XMB{k} ich pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=20" for k in range(1, 5)]
    lines += ["XR1 vth rt1 vss sky130_fd_pr__res_high_po w=2.5 l=572.2", ".ends"]
    return "\n".join(lines) + "\n"


def netlist(**bias):
    return core_netlist() + bias_netlist(**bias) + threshold_netlist()


def all_names():
    names = [f"m.xdut.xcore.x{k}.msky130_fd_pr__pfet_01v8" for k in range(22)]
    names += [f"m.xdut.xbias.x{k}.msky130_fd_pr__nfet_01v8" for k in range(11)]
    names += [f"m.xdut.xthr.xm{side}{k}.msky130_fd_pr__pfet_01v8" for side in "ab" for k in range(1, 5)]
    return names


def show_log(names, vds, vdsat):
    """Two show tables as ngspice prints them, names cut to 21 characters."""
    text = []
    for label in ("ramp_a", "ramp_b"):
        text.append(f"headroom show {label}")
        text.append(" BSIM4v5: Berkeley Short Channel IGFET Model-4")
        for start in range(0, len(names), 3):
            group = names[start:start + 3]
            text.append("     device " + " ".join(name[:21] for name in group))
            text.append("      model " + " ".join("m" for _ in group))
            text.append("        vds " + " ".join(str(vds) for _ in group))
            text.append("      vdsat " + " ".join(str(vdsat) for _ in group))
    text.append("headroom show end")
    return "\n".join(text) + "\n"


def test_devices_by_their_nets():
    devices = bench.listed_devices(netlist())
    roles = sorted(devices.values())
    assert roles.count("tail") == 4
    assert roles.count("input pair") == 12
    assert roles.count("mirror load") == 2
    assert roles.count("beta multiplier nmos") == 5
    assert roles.count("beta multiplier pmos") == 2
    assert roles.count("IR unit") == 4
    assert roles.count("IC unit") == 4
    assert "xcore.x16" not in devices and "xcore.x19" not in devices
    assert "xbias.x1" not in devices and "xbias.x4" not in devices and "xbias.x6" not in devices
    assert "xthr.xma1" in devices


def test_missing_pair_device_fails():
    with pytest.raises(MeasureError):
        bench.listed_devices(core_netlist(pair=11) + bias_netlist() + threshold_netlist())


def test_missing_bias_unit_fails():
    with pytest.raises(MeasureError):
        bench.listed_devices(netlist(units=3))


def test_missing_tail_unit_fails():
    text = netlist().replace("X3 xcomparator_tail pbias vdd vdd", "X3 xcomparator_tail xcomparator_tail vdd vdd")
    with pytest.raises(MeasureError):
        bench.listed_devices(text)


def test_hierarchical_core_fails():
    core = ".subckt elvrc_core vdd vss\nxcomparator vdd vss pbias inp inn cmp elvrc_comparator\n.ends\n"
    with pytest.raises(MeasureError):
        bench.listed_devices(core + bias_netlist() + threshold_netlist())


def test_rooms_from_show_tables(tmp_path):
    (tmp_path / "cells.spice").write_text(netlist())
    (tmp_path / "run.log").write_text(show_log(all_names(), -0.5, -0.1))
    rooms = bench.device_rooms(tmp_path)
    assert len(rooms) == 33
    assert all(room == pytest.approx(0.4) for room in rooms.values())


def test_one_show_table_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(netlist())
    log = show_log(all_names(), 0.5, 0.1)
    (tmp_path / "run.log").write_text(log[:log.index("headroom show ramp_b")] + "headroom show end\n")
    with pytest.raises(MeasureError):
        bench.device_rooms(tmp_path)


def test_device_missing_from_table_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(netlist())
    (tmp_path / "run.log").write_text(show_log(all_names()[:30], 0.5, 0.1))
    with pytest.raises(MeasureError):
        bench.device_rooms(tmp_path)
