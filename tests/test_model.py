"""The model bench's fits and readings, and the model itself against hand-worked periods."""
import re

import numpy as np
import pytest

from elvrc import measure, model, production_trim, sweep


def test_temperature_fit_returns_known_coefficients():
    values = {temp: 2e6 * (1 + 500e-6 * (temp - 27) + 1.2e-6 * (temp - 27) ** 2) for temp in model.TEMPS}
    x27, tc1, tc2 = model.temperature_fit(values)
    assert x27 == pytest.approx(2e6)
    assert tc1 == pytest.approx(500e-6, rel=1e-9)
    assert tc2 == pytest.approx(1.2e-6, rel=1e-9)
    assert model.at_temperature((x27, tc1, tc2), 50) == pytest.approx(2e6 * (1 + 500e-6 * 23 + 1.2e-6 * 23 ** 2))


def test_temperature_fit_of_a_falling_value_has_a_negative_coefficient():
    x27, tc1, _ = model.temperature_fit({0: 1.1, 27: 1.0, 70: 0.8})
    assert x27 == 1.0
    assert tc1 < 0


def test_temperature_fit_needs_all_three_temperatures():
    with pytest.raises(model.ModelError):
        model.temperature_fit({0: 1.0, 27: 1.0})
    with pytest.raises(model.ModelError):
        model.temperature_fit({0: 1.0, 27: 0.0, 70: 1.0})


def halves_of(base_a, base_b, bits, chop=0.0):
    capacitance = {}
    for ramp, code, chopped in model.HALVES:
        capacitance[(ramp, code, chopped)] = model.bank_capacitance(
            {"a": base_a, "b": base_b}, bits, ramp, code, chop if chopped else 0.0)
    return capacitance


def test_bank_bits_come_back_from_the_halves():
    bits = [57e-15 * 2 ** index * (1 + 0.01 * index) for index in range(6)]
    base, found, chop = model.bank_bits(halves_of(5.9e-12, 5.95e-12, bits, chop=3e-15))
    assert base["a"] == pytest.approx(5.9e-12)
    assert base["b"] == pytest.approx(5.95e-12)
    assert found == pytest.approx(bits)
    assert chop == pytest.approx(3e-15)


def test_bank_bit_that_adds_nothing_fails():
    bits = [57e-15 * 2 ** index for index in range(6)]
    bits[3] = 0.0
    with pytest.raises(model.ModelError):
        model.bank_bits(halves_of(5.9e-12, 5.9e-12, bits))


def test_steps_keep_levels_and_skip_repeats():
    points = model.steps(0, [(1e-6, 1), (2e-6, 1), (3e-6, 0)], 1.8)
    assert points == [(0.0, 0.0), (1e-6, 0.0), (1e-6 + 5e-9, 1.8), (3e-6, 1.8), (3e-6 + 5e-9, 0.0)]


def stimuli():
    """Each model deck with a stimulus of plausible figures, or None where it takes none."""
    bounds = model.ramp_bounds(0.45, 200e-9, "typical", 1.15)
    units = {temp: 50e-9 * (1 + 1e-3 * temp) for temp in model.TEMPS}
    vths = {0: 0.408, 27: 0.445, 70: 0.506}
    halves = model.core_schedule({"a": 16e-6, "b": 16.1e-6, "b_chop": 16.2e-6}, 0.6e-6)
    return {"model_threshold.sp": None, "model_rt.sp": None,
            "model_ramp.sp": model.ramp_stimulus(1.8, 27, bounds),
            "model_core_dc.sp": model.core_dc_stimulus(units, vths),
            "model_core.sp": model.core_stimulus(1.8, 27, units[27], vths[27], halves),
            "model_latch.sp": model.latch_stimulus(1.8)}


def filled(folder, deck, stimulus):
    written = {"corner.spice": model.corner("/kit/header.spice", "/run/cells.spice")}
    if stimulus is not None:
        written["stimulus.spice"] = stimulus
    model.fill(folder, deck, written)
    return folder


def control(text):
    return [line.strip() for line in text.split("\n.control\n", 1)[1].split("\n.endc\n", 1)[0].splitlines()]


def test_every_model_deck_is_tested():
    assert sorted(path.name for path in model.BENCHES.glob("model_*.sp")) == sorted(stimuli())


@pytest.mark.parametrize("deck", sorted(stimuli()))
def test_model_deck_is_copied_unchanged_with_its_includes(tmp_path, deck):
    folder = filled(tmp_path / "run", deck, stimuli()[deck])
    text = (folder / "run.sp").read_text()
    assert text == (model.BENCHES / deck).read_text()
    assert text.split("\n", 1)[0].startswith("elvrcclock model: ")
    assert text.rstrip().endswith(".end")
    for name in model.included(text):
        assert (folder / name).is_file()
    assert (folder / "corner.spice").read_text().splitlines()[1:] == [
        ".include /kit/header.spice", ".include /run/cells.spice"]


@pytest.mark.parametrize("deck", sorted(stimuli()))
def test_model_deck_times_each_analysis_on_one_thread(deck):
    lines = control((model.BENCHES / deck).read_text())
    assert lines[0] == "set num_threads=1"
    analyses = [index for index, line in enumerate(lines) if line.split()[:1] in (["op"], ["dc"], ["tran"])]
    timed = [index for index, line in enumerate(lines) if line == "rusage time"]
    assert analyses and timed and timed[-1] > analyses[-1]
    # every record is written after its analysis was timed
    for index, line in enumerate(lines):
        if line.startswith("wrdata"):
            assert max(i for i in analyses if i < index) < max(i for i in timed if i < index)
    if any(line.startswith("wrdata") for line in lines):
        assert lines[1:4] == ["set numdgt=17", "set wr_singlescale", "set wr_vecnames"]


@pytest.mark.parametrize("deck", sorted(stimuli()))
def test_model_deck_reads_only_what_it_or_its_stimulus_defines(tmp_path, deck):
    folder = filled(tmp_path / "run", deck, stimuli()[deck])
    text = (folder / "run.sp").read_text()
    circuit = "\n".join((folder / name).read_text() for name in model.included(text)
                        if name != "corner.spice") + text.split(".control", 1)[0]
    lines = control(text)
    made = {line.split()[1] for line in lines if line.split()[:1] == ["let"]}
    made |= {line.split()[2] for line in lines if line.split()[:1] == ["meas"]}
    made |= {line.split()[1] for line in lines if line.split()[:1] == ["set"]}
    parameters = set(re.findall(r"^\.csparam\s+(\w+)", circuit, re.MULTILINE))
    read = set(re.findall(r"\$&(\w+)", "\n".join(lines)))
    assert read - made <= parameters
    assert parameters <= set(re.findall(r"\w+", "\n".join(lines)))
    # every bench input is driven, once
    sources = re.findall(r"^v\w+\s+(\w+)\s+0\s", circuit, re.MULTILINE)
    inputs = set(re.findall(r"\b(\w+_(?:in|src))\b", circuit))
    assert sorted(sources) == sorted(set(sources))
    assert inputs <= set(sources)


def test_fill_refuses_an_include_that_nothing_provides(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "BENCHES", tmp_path / "benches")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "deck.sp").write_text("title\n.include corner.spice\n.include other.spice\n.end\n")
    with pytest.raises(model.ModelError, match="other.spice"):
        model.fill(tmp_path / "run", "deck.sp", {"corner.spice": ""})
    (tmp_path / "benches" / "other.spice").write_text("r1 a 0 1k\n")
    model.fill(tmp_path / "run", "deck.sp", {"corner.spice": ""})
    assert (tmp_path / "run" / "other.spice").read_text() == "r1 a 0 1k\n"


def test_fill_refuses_a_stimulus_that_the_deck_leaves_out(tmp_path):
    with pytest.raises(model.ModelError, match="stimulus.spice"):
        filled(tmp_path / "run", "model_threshold.sp", "vx x_in 0 0\n")


def test_fill_refuses_a_value_that_ngspice_would_cut(tmp_path):
    assert model.significant_digits("365.336u") == 6
    assert model.significant_digits("4.62678e-08") == 6
    assert model.significant_digits("9.0u") == 1
    assert model.significant_digits("-0.0012345678") == 8
    with pytest.raises(model.ModelError, match="latch_stop"):
        filled(tmp_path / "run", "model_latch.sp", ".csparam latch_stop = 9.0000001u\nvtrip trip_in 0 0\n")


def test_core_stimulus_names_the_record_and_its_length():
    halves = model.core_schedule({"a": 16e-6, "b": 16.1e-6, "b_chop": 16.2e-6}, 0.6e-6)
    lines = model.core_stimulus(1.62, 0, 40e-9, 0.41, halves).splitlines()
    assert ".option temp=0" in lines and ".csparam core_temp = 0" in lines
    assert f".csparam core_stop = {halves[-1][4] * 1e6 + 0.1:.3f}u" in lines
    assert "vvth vth_src 0 0.41" in lines
    assert "ibias pbias 0 4e-08" in lines
    # phase B rises for each half of ramp B and falls once between them
    phase = next(line for line in lines if line.startswith("vphase"))
    assert phase.count(" 1.62") == 3 and phase.endswith(" 1.62)")


def test_ramp_stimulus_drives_the_schedule():
    bounds = model.ramp_bounds(0.45, 200e-9, "typical", 1.15)
    lines = model.ramp_stimulus(1.8, 70, bounds).splitlines()
    assert lines[0].startswith("* written by elvrc.model")
    assert ".option temp=70" in lines
    assert [line.split()[0] for line in lines if line.startswith("v")] == \
        ["vphase", "vstop", "vchop", "vt5", "vt4", "vt3", "vt2", "vt1", "vt0"]
    stop = next(line for line in lines if line.startswith(".csparam ramp_stop"))
    assert float(stop.split()[-1].rstrip("u")) * 1e-6 == pytest.approx(bounds[-1] + 0.1e-6, abs=1e-9)
    # stop falls at the first bound, the start of the first half
    assert f"vstop stop_in 0 pwl(0 1.8 {bounds[0]:.9g} 1.8 {bounds[0] + 5e-9:.9g} 0)" in lines


def test_core_dc_stimulus_keeps_both_precisions_of_vth():
    lines = model.core_dc_stimulus({0: 46.2678123e-9, 27: 49.86262739011206e-9, 70: 55.38e-9},
                                   {0: 0.407737095123, 27: 0.445065766, 70: 0.506126956}).splitlines()
    assert "ibias pbias 0 4.986262739011206e-08" in lines
    assert ".csparam bias_unit_0 = 4.62678e-08" in lines
    assert ".csparam vth_source_0 = 0.407737" in lines
    assert ".csparam vth_0 = 0.407737095" in lines
    assert ".csparam sweep_low_0 = 0.397737" in lines
    assert ".csparam sweep_high_70 = 0.516127" in lines


def test_echoed_figure_is_read_once():
    assert model.echoed("x\nrt_27 = 2.23399E+06\n", "rt_27") == pytest.approx(2.23399e6)
    with pytest.raises(model.ModelError):
        model.echoed("rt_27 = 1\nrt_27 = 2\n", "rt_27")
    with pytest.raises(model.ModelError):
        model.echoed("rt_27 = $&rt_27\n", "rt_27")
    with pytest.raises(model.ModelError):
        model.echoed("", "rt_0")


def test_ramp_bounds_grow_with_the_code_and_the_capacitor_corner():
    typical = model.ramp_bounds(0.45, 200e-9, "typical", 1.15)
    high = model.ramp_bounds(0.45, 200e-9, "high", 1.15)
    assert len(typical) == len(model.HALVES) + 1
    assert np.all(np.diff(typical) > 0)
    assert high[-1] > typical[-1]


PARAMETERS = {"TEMP": 27.0, "START": 10e-6, "RT": 2e6, "RATIO": 1.0, "IC": 200e-9,
              "CA0": 6e-12, "CB0": 6e-12, "CB_CHOP": 0.0,
              "CU0": 50e-15, "CU1": 100e-15, "CU2": 200e-15, "CU3": 400e-15, "CU4": 800e-15, "CU5": 1600e-15,
              "VOS_A": 0.0, "VOS_B": 0.0, "VOS_B_CHOP": 0.0,
              "DELAY_A": 0.4e-6, "DELAY_B": 0.4e-6, "DELAY_B_CHOP": 0.5e-6,
              "LATCH_RISE": 10e-9, "LATCH_FALL": 20e-9}


def hand_period(parameters, code, chopped=True):
    bank = sum(parameters[f"CU{bit}"] for bit in range(6) if code >> bit & 1)
    vth = parameters["RT"] * parameters["RATIO"] * parameters["IC"]
    half_a = (parameters["CA0"] + bank) * (vth + parameters["VOS_A"]) / parameters["IC"] \
        + parameters["DELAY_A"] + parameters["LATCH_RISE"]
    state = "_CHOP" if chopped else ""
    half_b = (parameters["CB0"] + bank) * (vth + parameters[f"VOS_B{state}"]) / parameters["IC"] \
        + parameters[f"DELAY_B{state}"] + parameters["LATCH_FALL"]
    return half_a + half_b


def test_model_period_matches_its_equation(tmp_path):
    period, first = model.model_period(tmp_path, PARAMETERS, code=21)
    assert period == pytest.approx(hand_period(PARAMETERS, 21), rel=1e-6)
    # enable at 1 us, then the start delay and phase A at bits 0, 2 and 4
    half_a = (6e-12 + 50e-15 + 200e-15 + 800e-15) * 0.4 / 200e-9 + 0.4e-6 + 10e-9
    assert first == pytest.approx(1e-6 + 10e-6 + half_a, rel=1e-6)


def test_model_offset_cancels_with_chopping_and_shifts_without(tmp_path):
    parameters = dict(PARAMETERS, VOS_A=5e-3, VOS_B=5e-3, VOS_B_CHOP=-5e-3, DELAY_B_CHOP=0.4e-6)
    zero = dict(parameters, VOS_A=0.0, VOS_B=0.0, VOS_B_CHOP=0.0)
    chopped, _ = model.model_period(tmp_path, parameters)
    unchopped, _ = model.model_period(tmp_path, parameters, chop_dis=1)
    reference, _ = model.model_period(tmp_path, zero)
    assert chopped == pytest.approx(reference, rel=1e-9)
    # two halves each longer by C * vos / IC
    assert unchopped - reference == pytest.approx(2 * 7.6e-12 * 5e-3 / 200e-9, rel=1e-6)


def test_model_temperature_moves_rt(tmp_path):
    parameters = dict(PARAMETERS, RT_TC1=1e-3)
    hot, _ = model.model_period(tmp_path, parameters, temp=70)
    typical, _ = model.model_period(tmp_path, parameters, temp=27)
    ramp = (6e-12 + 1600e-15) * 0.4 / 200e-9 * 2
    assert hot - typical == pytest.approx(ramp * 43e-3, rel=1e-6)


def test_model_sweep_rises_with_the_code(tmp_path):
    points = model.sweep(tmp_path, PARAMETERS)
    codes = [code for code, _ in points]
    assert codes == list(range(64)) + list(range(62, -1, -1))
    periods = dict(points[:64])
    assert periods[63] > periods[0]
    assert periods[40] == pytest.approx(hand_period(PARAMETERS, 40), rel=1e-6)
    down = dict(points[64:])
    assert down[40] == pytest.approx(periods[40], rel=1e-9)


def linear_sweep(step=0.0093, start=30.5e-6, bump=None):
    up = [(code, start * (1 + step) ** code) for code in range(64)]
    if bump is not None:
        code, factor = bump
        up[code] = (code, up[code][1] * factor)
    return up + [(code, period) for code, period in reversed(up[:63])]


def test_trim_figures_of_a_geometric_sweep():
    figures = sweep.trim_figures(linear_sweep())
    assert figures["mean_step_pct"] == pytest.approx(0.93, rel=1e-6)
    assert figures["largest_step_pct"] == pytest.approx(0.93, rel=1e-6)
    assert figures["monotonic"]
    assert figures["hysteresis_pct"] == 0
    assert figures["high_khz"] == pytest.approx(1e-3 / 30.5e-6)
    best = figures["best_code"]
    assert abs(1 / (30.5e-6 * 1.0093 ** best) - 32768) <= abs(1 / (30.5e-6 * 1.0093 ** (best + 1)) - 32768)
    assert abs(1 / (30.5e-6 * 1.0093 ** best) - 32768) <= abs(1 / (30.5e-6 * 1.0093 ** (best - 1)) - 32768)


def test_trim_figures_find_a_step_backwards():
    figures = sweep.trim_figures(linear_sweep(bump=(32, 0.98)))
    assert not figures["monotonic"]
    assert figures["smallest_step_pct"] < 0
    assert figures["largest_step_pct"] > 2


def test_trim_figures_need_every_code():
    with pytest.raises(sweep.SweepError):
        sweep.trim_figures(linear_sweep()[:100])


def test_model_delay_follows_the_charge_time(tmp_path):
    parameters = dict(PARAMETERS, DELAY_PER_CHARGE=0.01)
    period, _ = model.model_period(tmp_path, parameters, code=0)
    # both halves at code 0 charge 1.6 pF less than at code 32
    shorter = 0.01 * 1600e-15 * 0.4 / 200e-9
    assert period == pytest.approx(hand_period(PARAMETERS, 0) - 2 * shorter, rel=1e-6)


# production trim on the model

def test_read_counts_of_both_reads():
    assert model.read_counts(["count 0 385", "count 63 644", "done"]) == {0: 385, 63: 644}
    assert model.read_counts(["count 63 644", "count 0 385", "done"]) == {0: 385, 63: 644}


@pytest.mark.parametrize("lines, match", [
    ([], "printed nothing"),
    (["count 0 385", "count 63 644"], "did not finish: 'count 63 644'"),
    (["count 0 385", "error: no frame at code 63 within 3200.0 us"], "did not finish: 'error: no frame"),
    (["error: the wait after a write is not given as +wait_ns"], "not given as"),
    (["count 0 385", "done"], "no count at code 63"),
    (["done"], "no count at code 0 or 63"),
    (["count 0 385", "count 0 386", "count 63 644", "done"], "code 0 twice"),
    (["count 0 385", "count 32 500", "count 63 644", "done"], "code 32"),
    (["count 0 385", "count 63 x", "done"], "unparsed line"),
    (["count 0 385", "", "count 63 644", "done"], "unparsed line"),
    (["count 0 385", " count 63 644", "done"], "unparsed line"),
    (["count 0 385", "count 63 644", "$finish called at 1644000000 (1ps)", "done"], "unparsed line"),
    (["count 0 385", "count 63 644", "done", "done"], "unparsed line"),
])
def test_read_counts_refuses_anything_else(lines, match):
    with pytest.raises(model.ModelError, match=re.escape(match)):
        model.read_counts(lines)


def counter_periods(low_count=379, high_count=638):
    """Periods of a bank that is exactly linear between the two counts, read at 1 MHz over 16 periods."""
    return {code: (low_count + (high_count - low_count) * code / 63) / 16e6 for code in range(64)}


def test_judge_pick_on_a_linear_bank():
    # the known answer of the production trim: code 27 at 490 counts, -0.351%
    figures = model.judge_pick({0: 379, 63: 638}, counter_periods())
    prediction = 100 * ((36 / 63) / 379 + (27 / 63) / 638) + 0.2
    assert figures["trim_count_0"] == 379 and figures["trim_count_63"] == 638
    assert figures["pick_code"] == figures["best_code"] == 27
    assert figures["pick_distance"] == 0
    assert figures["pick_error_pct"] == figures["best_error_pct"] == pytest.approx(100 * (16e6 / 490 / 32768 - 1))
    assert figures["pick_margin_pct"] == pytest.approx(2 * prediction)


def test_judge_pick_on_a_neighbour():
    # code 26 runs 0.1% fast, nearer than the pick's -0.351%
    periods = counter_periods()
    periods[26] = 1 / (32768 * 1.001)
    figures = model.judge_pick({0: 379, 63: 638}, periods)
    prediction = 100 * ((36 / 63) / 379 + (27 / 63) / 638) + 0.2
    assert (figures["pick_code"], figures["best_code"], figures["pick_distance"]) == (27, 26, 1)
    assert figures["best_error_pct"] == pytest.approx(0.1)
    assert figures["pick_margin_pct"] == pytest.approx(0.1 + 2 * prediction - 0.3508, abs=1e-4)


def test_judge_pick_beyond_its_bound():
    periods = counter_periods()
    periods[26] = 1 / (32768 * 1.001)
    periods[27] *= 1.03
    figures = model.judge_pick({0: 379, 63: 638}, periods)
    assert figures["pick_distance"] == 1
    assert figures["pick_error_pct"] == pytest.approx(100 * (16e6 / 490 / 1.03 / 32768 - 1))
    assert figures["pick_margin_pct"] < -2


def test_judge_pick_far_from_the_best_code():
    # counts of an oscillator 6% faster than the sweep it is judged on: the sweep reaches the
    # target's 460.6 counts at code 19.9
    figures = model.judge_pick({0: 379, 63: 638}, {code: period * 1.06 for code, period in counter_periods().items()})
    assert (figures["pick_code"], figures["best_code"], figures["pick_distance"]) == (27, 20, 7)


def test_judge_pick_keeps_the_procedure_checks():
    with pytest.raises(production_trim.TrimError, match="swapped"):
        model.judge_pick({0: 638, 63: 379}, counter_periods())
    with pytest.raises(production_trim.TrimError, match="saturation"):
        model.judge_pick({0: 379, 63: 4095}, counter_periods())


def test_nearest_code_is_nearest_in_frequency():
    # 32.5 and 33.05 kHz: 268 Hz below and 282 Hz above, so the slower code is nearer
    assert measure.nearest_code({4: 1 / 33050.0, 5: 1 / 32500.0}, 32768.0) == 5
    assert measure.nearest_code({4: 1 / 33000.0, 5: 1 / 32500.0}, 32768.0) == 4
