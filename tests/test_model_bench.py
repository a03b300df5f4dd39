import math

import numpy as np
import pytest

from gavia import model
from gavia import model_bench as bench


def ideal_figures():
    """Block figures that ideal blocks would print, built from the model's own ideal parameters."""
    ideal = model.ideal_parameters()
    found = {
        "cal_code": 32,
        "r1_ohm": ideal.first.resistor,
        "r2_ohm": ideal.second.resistor,
        "c1_pf": ideal.first.capacitor * 1e12,
        "c2_pf": ideal.second.capacitor * 1e12,
        "ota1_gain_db": 200.0,
        "ota1_ugb_mhz": 1e9,
        "ota2_gain_db": 200.0,
        "ota2_ugb_mhz": 1e9,
        "input_uv_rms": 0.0,
    }
    for number, dac, width in ((1, ideal.dac1, bench.WIDTH1), (2, ideal.dac2, bench.WIDTH2)):
        centre = sum(dac.window) / 2 * bench.PERIOD
        for clock, code in zip(range(2, 6), model.CODES):
            # the deck's sign: a positive code draws charge out of the positive summing node
            charge = -code * dac.unit_current * width * bench.PERIOD
            found[f"dac{number}_charge_{clock}"] = charge
            found[f"dac{number}_moment_{clock}"] = charge * centre
    response1, response2 = model.pulse_responses(ideal)
    for clock in (1, 2, 3):
        found[f"dac1_response_{clock}"] = response1[clock - 1]
        found[f"dac2_response_{clock}"] = response2[clock - 1]
    return found


def test_ideal_figures_give_the_prototype_loop():
    chosen = bench.parameters(ideal_figures(), bounds=False)
    samples = model.loop_filter_samples(chosen) / 0.060
    assert samples == pytest.approx([-2.0, -3.0, -4.0], abs=2e-3)
    assert chosen.dac1.window == pytest.approx((0.10, 0.75), abs=1e-9)
    assert chosen.dac2.window == pytest.approx((0.10, 0.85), abs=1e-9)
    assert chosen.dac1.levels == pytest.approx(model.CODES)


def test_even_order_error_lands_on_the_inner_levels():
    found = ideal_figures()
    found["dac1_charge_3"] *= 1.01
    chosen = bench.parameters(found, even_order=0.002, bounds=False)
    levels = chosen.dac1.levels
    assert (levels[1] + levels[2]) / 2 == pytest.approx(0.002, abs=1e-9)
    assert levels[0] == pytest.approx(-3.0) and levels[3] == pytest.approx(3.0)


def test_bounds_move_thresholds_and_add_ripple_gain():
    chosen = bench.parameters(ideal_figures(), bounds=True)
    assert chosen.thresholds == pytest.approx((-0.093, 0.021, 0.147))
    assert chosen.ripple_gain == pytest.approx(0.01)
    plain = bench.parameters(ideal_figures(), bounds=False)
    assert plain.thresholds == pytest.approx((-0.12, 0.0, 0.12)) and plain.ripple_gain == 0


def test_pulse_match_scales_the_second_path_only():
    found = ideal_figures()
    for clock in (1, 2, 3):
        found[f"dac2_response_{clock}"] *= 0.9
        found[f"dac1_response_{clock}"] *= 1.05
    chosen = bench.parameters(found, bounds=False)
    ideal = model.ideal_parameters()
    assert chosen.dac2.unit_current == pytest.approx(0.9 * ideal.dac2.unit_current, rel=1e-3)
    assert chosen.second.resistor == pytest.approx(ideal.second.resistor / 1.05, rel=1e-3)
    assert chosen.first.resistor == pytest.approx(ideal.first.resistor)
    assert chosen.dac1.unit_current == pytest.approx(ideal.dac1.unit_current)


def test_mean_code_follows_the_first_resistor():
    found = ideal_figures()
    base, _ = model.mean_code(bench.parameters(found, bounds=False), 0.3)
    found["r1_ohm"] *= 1.1
    lower, _ = model.mean_code(bench.parameters(found, bounds=False), 0.3, clocks=1024)
    assert base == pytest.approx(230 / 128)
    assert lower == pytest.approx(1.8 / 1.1, abs=0.01)


def test_figures_reads_the_last_value_of_each_name():
    text = "x = 1\nr1_ohm = 2.0e4\nr1_ohm = 2.1e+04\n  c1_pf          =  4.7\n"
    assert bench.figures(text, ["r1_ohm", "c1_pf"], "log") == {"r1_ohm": 21000.0, "c1_pf": 4.7}


@pytest.mark.parametrize("text", [
    "",
    "r1_ohm = 20e3\n",
    "r1_ohm = 20e3\nc1_pf = abc\n",
    "Error: no such vector c1_pf\nr1_ohm = 20e3\n",
    "<html><body>r1_ohm: 20000</body></html>",
])
def test_missing_or_garbled_block_output_fails(text):
    with pytest.raises(bench.BenchError, match="c1_pf|r1_ohm"):
        bench.figures(text, ["r1_ohm", "c1_pf"], "log")


def test_non_finite_figure_fails():
    with pytest.raises(bench.BenchError, match="finite"):
        bench.figures("r1_ohm = nan\n", ["r1_ohm"], "log")


def test_missing_block_figure_fails():
    found = ideal_figures()
    del found["ota2_ugb_mhz"]
    with pytest.raises(KeyError):
        bench.parameters(found)


def test_dac_levels_out_of_order_fail():
    found = ideal_figures()
    found["dac1_charge_3"], found["dac1_charge_4"] = found["dac1_charge_4"], found["dac1_charge_3"]
    with pytest.raises(bench.BenchError, match="monotonic"):
        bench.parameters(found)


def test_pulse_response_of_the_wrong_sign_fails():
    found = ideal_figures()
    for clock in (1, 2, 3):
        found[f"dac2_response_{clock}"] = -found[f"dac2_response_{clock}"]
    with pytest.raises(bench.BenchError, match="pulse responses"):
        bench.parameters(found)


def test_pulse_response_of_another_shape_fails():
    found = ideal_figures()
    found["dac1_response_3"] *= 1.3
    with pytest.raises(bench.BenchError, match="from the transistors"):
        bench.parameters(found)


def test_deck_outside_sign_off_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(bench.BenchError, match="SIGNOFF_HEADER"):
        bench.simulate(bench.BENCH / "model" / "passives.sp", tmp_path, "passives", ["r1_ohm"])


def test_pulse_match_needs_the_pulse_runs():
    found = ideal_figures()
    for clock in (1, 2, 3):
        del found[f"dac1_response_{clock}"]
    with pytest.raises(KeyError):
        bench.parameters(found)
    plain = bench.parameters(found, bounds=False, match=False)
    assert plain.second.resistor == pytest.approx(model.ideal_parameters().second.resistor)


# rotation, cell search and the printed figures

def test_rotated_takes_the_cells_in_place_of_the_even_order_error():
    found = ideal_figures()
    found["dac1_charge_3"] *= 1.01
    chosen = bench.rotated(found, (0.003, -0.003, 0.003))
    levels = chosen.dac1.levels
    assert (levels[1] + levels[2]) / 2 - (levels[0] + levels[3]) / 2 == pytest.approx(0.0, abs=1e-12)
    assert chosen.dac1.cells == (0.003, -0.003, 0.003)
    assert chosen.rotation is True
    assert chosen.thresholds == pytest.approx((-0.093, 0.021, 0.147))


@pytest.mark.parametrize("worst", [(0.003, 0.003, -0.003), (-0.003, -0.003, 0.003)])
def test_cell_search_picks_the_lowest_pattern(monkeypatch, worst):
    def fake(parameters, clocks):
        assert parameters.rotation and clocks == bench.SEARCH_CLOCKS
        return 60.0 if parameters.dac1.cells == worst else 66.0 + sum(parameters.dac1.cells)

    monkeypatch.setattr(bench.model, "model_sndr", fake)
    cells, search = bench.worst_cells(ideal_figures())
    assert cells == worst
    assert len(search) == 8 and search[worst] == 60.0
    assert bench.pattern_name(worst) in ("ppm", "mmp")


@pytest.mark.parametrize("values, sign", [({0.002: 65.0, -0.002: 64.0}, -1), ({0.002: 63.0, -0.002: 64.0}, 1)])
def test_rot_low_takes_the_worse_sign(monkeypatch, values, sign):
    def fake(parameters, clocks):
        assert not parameters.rotation
        levels = parameters.dac1.levels
        return values[round((levels[1] + levels[2]) / 2, 6)]

    monkeypatch.setattr(bench.model, "model_sndr", fake)
    assert bench.static_sndr(ideal_figures()) == (min(values.values()), sign)


def short_runs(monkeypatch):
    found = ideal_figures() | ripple_figures()
    found["input_uv_rms"] = 60.0
    monkeypatch.setattr(bench, "blocks", lambda folder, ripple=False: found)
    monkeypatch.setattr(bench, "CLOCKS", 8192)
    monkeypatch.setattr(bench, "SEARCH_CLOCKS", 4096)
    monkeypatch.setattr(bench, "IDLE_CLOCKS", 16384)
    monkeypatch.setattr(bench, "IDLE_SEGMENT", 4096)
    sweep = bench.model.level_sweep
    monkeypatch.setattr(bench.model, "level_sweep", lambda chosen, levels: sweep(chosen, levels, clocks=4096))


def test_resolution_prints_every_figure(monkeypatch, tmp_path, capsys):
    short_runs(monkeypatch)
    assert bench.main(["--folder", str(tmp_path)]) == 0
    text = capsys.readouterr().out
    names = ["sndr_db", "sndr_ripple_db", "sndr_rot_low_db", "even_order_pct", "peak_sndr_db", "dynamic_range_db",
             "sndr_at_m3_dbfs", "sndr_at_m60_dbfs", "cell0_pct", "cell1_pct", "cell2_pct", "search_ppp_db", "search_mmm_db"]
    names += [f"idle_tone_{name}_{unit}" for name, _ in bench.IDLE_INPUTS for unit in ("db", "khz")]
    values = bench.figures(text, names, "log")
    assert abs(values["cell0_pct"]) == abs(values["cell1_pct"]) == abs(values["cell2_pct"]) == pytest.approx(0.3)
    assert abs(values["even_order_pct"]) == pytest.approx(0.2)
    assert values["sndr_db"] > values["sndr_rot_low_db"]
    assert all(0 < values[f"idle_tone_{name}_khz"] <= 500 for name, _ in bench.IDLE_INPUTS)
    assert values["sndr_db"] == values["sndr_at_m3_dbfs"]


def test_garbled_block_output_fails_the_bench(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(bench, "simulate", lambda deck, folder, name, names, *rest, **keywords: bench.figures("cal_code = x\n", names, name))
    assert bench.main(["--folder", str(tmp_path)]) == 1
    assert "no figure cal_code" in capsys.readouterr().err


def test_block_failure_fails_the_bench(monkeypatch, tmp_path, capsys):
    def failing(*arguments, **keywords):
        raise bench.BenchError("passives.log: ngspice failed: Error: no such vector c1_pf")

    monkeypatch.setattr(bench, "blocks", failing)
    assert bench.main(["--folder", str(tmp_path)]) == 1
    assert "no such vector" in capsys.readouterr().err


def test_code_step_reruns_the_code_dependent_blocks(monkeypatch, tmp_path, capsys):
    found = ideal_figures()
    runs = []

    def fake(deck, folder, name, names, parameters=None, corner=None):
        runs.append((name, parameters))
        # a code step below nominal leaves the capacitors 1/64 smaller
        scale = 1 + (parameters["code"] - 32) / 64
        values = {"c1_pf": found["c1_pf"] * scale, "c2_pf": found["c2_pf"] * scale}
        return {name: values.get(name, found[name]) for name in names}

    monkeypatch.setattr(bench, "blocks", lambda folder: found)
    monkeypatch.setattr(bench, "simulate", fake)
    monkeypatch.setattr(bench, "CLOCKS", 4096)
    monkeypatch.setattr(bench, "SEARCH_CLOCKS", 4096)
    bench.code_step(tmp_path, seeds=1)
    assert runs == [("passives_below", {"code": 31}), ("pulses_below", {"code": 31}),
                    ("passives_above", {"code": 33}), ("pulses_above", {"code": 33})]
    values = bench.figures(capsys.readouterr().out, ["code_below", "code_found", "code_above", "code_found_sndr_db",
                                                     "code_above_sndr_rot_low_db"], "log")
    assert (values["code_below"], values["code_found"], values["code_above"]) == (31, 32, 33)


def test_code_step_needs_a_seed_count(tmp_path):
    with pytest.raises(bench.BenchError, match="seeds"):
        bench.code_step(tmp_path, seeds=0)


def ripple_figures():
    return {"dac1_ripple_scale_pct": 0.1, "dac1_ripple_scale_deg": 180.0,
            "dac2_ripple_scale_pct": 0.05, "dac2_ripple_scale_deg": 90.0}


def test_rippled_takes_each_dac_scale_from_its_figures():
    found = ideal_figures() | ripple_figures()
    chosen = bench.rippled(bench.parameters(found), found)
    assert chosen.ripple_volts == pytest.approx(0.010)
    assert chosen.ripple_gain == pytest.approx(0.01)
    assert chosen.dac1.supply_scale == pytest.approx((-0.1, 0.0), abs=1e-12)
    assert chosen.dac2.supply_scale == pytest.approx((0.0, 0.05), abs=1e-12)


def test_rippled_needs_the_ripple_run():
    found = ideal_figures() | ripple_figures()
    del found["dac2_ripple_scale_deg"]
    with pytest.raises(bench.BenchError, match="dac2_ripple_scale_deg"):
        bench.rippled(bench.parameters(found), found)


def test_ripple_deck_outside_sign_off_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(bench.BenchError, match="SIGNOFF_HEADER"):
        bench.ripple_scales(ideal_figures(), tmp_path)
