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
