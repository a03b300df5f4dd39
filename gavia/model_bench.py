"""Block simulations at one sign-off corner, the loop model's parameters from them, and its figures."""

import argparse
import dataclasses
import itertools
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import model, spectrum, spice, supply_scale

BENCH = spice.ROOT / "bench"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

PERIOD = 31.25e-9

# dac windows of the logic, as fractions of the period
WIDTH1 = 0.65
WIDTH2 = 0.75

# bounds of the project's rows that the model takes at their worst: dac1 even-order
# error (fraction of a unit), threshold shift of the quantizer rows plus one comparator
# offset (V), and the first integrator's rejection of supply ripple (locked psrr row)
EVEN_ORDER_BOUND = 0.002
THRESHOLD_SHIFT = (0.012 + 0.015, 0.006 + 0.015, 0.012 + 0.015)
PSRR_BOUND_DB = 40.0
RIPPLE_VOLTS = 0.010
JITTER_ASSUMED = 5e-12

# each dac1 cell's error at the bound of the cell row (fraction of a unit), in every sign pattern
CELL_BOUND = 0.003
PATTERNS = list(itertools.product((1, -1), repeat=model.CELLS))

# six seeds at 2^18 clocks spread over 0.25 dB, at 2^16 over 0.73 dB
CLOCKS = 262144
SEARCH_CLOCKS = 65536

# idle tones: dc inputs (FS), each a long record whose periodograms are averaged over shorter ones
IDLE_INPUTS = (("0", 0.0), ("0p1", 0.1), ("0p33", 1 / 3), ("0p5", 0.5))
IDLE_CLOCKS = 262144
IDLE_SEGMENT = 32768
IDLE_SETTLE = 256

# the convert deck's seeded input noise, 400 uV a clock over the clock rate
CONVERT_NOISE_UV = 70.0

# dac scale under the supply ripple: codes +3 and -3 in turn, read over one period of the ripple
# once the reference loop (near 0.5 MHz of unity gain) has left its start behind
RIPPLE_SETTLE = 32
RIPPLE_WINDOWS = 107
RIPPLE_NAMES = [f"dac{dac}_ripple_scale_{kind}" for dac in (1, 2) for kind in ("pct", "deg")]

# the ripple run's full-scale charge against that of the dac run, which has no ripple
RIPPLE_FULL_SCALE_AGREEMENT = 0.01

DACS = [f"dac{dac}_{kind}_{clock}" for dac in (1, 2) for kind in ("charge", "moment") for clock in range(2, 6)]
RESPONSES = [f"dac{dac}_response_{clock}" for dac in (1, 2) for clock in (1, 2, 3)]
BLOCK_NAMES = ["cal_code", "r1_ohm", "r2_ohm", "c1_pf", "c2_pf", *DACS, *RESPONSES,
               "ota1_gain_db", "ota1_ugb_mhz", "ota2_gain_db", "ota2_ugb_mhz", "input_uv_rms"]


class BenchError(RuntimeError):
    pass


def figures(text, names, source):
    """The last value printed under each name; every name must be there, as a finite number."""
    found = {}
    for line in text.split("\n"):
        match = re.match(rf"\s*(\w+)\s*=\s*({NUMBER}|[-+]?(?:nan|inf))\s*$", line, re.IGNORECASE)
        if match:
            found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{source}: no figure {missing[0]} in the ngspice output")
    values = {name: found[name] for name in names}
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise BenchError(f"{source}: {bad[0]} is not a finite number")
    return values


def simulate(deck, folder, name, names, parameters=None, corner=None):
    try:
        process, log = spice.start(deck, corner, folder, name, parameters)
        # no clock limit of its own: sign-off stops the bench after its configured minutes, and
        # a whole-circuit run on a loaded machine took more than 20 minutes
        text = spice.finish(process, log)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    return figures(text, names, log)


def blocks(folder, corner=None, noise=True, code=None, ripple=False):
    """Figures of the block runs that the model needs, at the sign-off run's corner.

    Without a capacitor code the calibration cell's search finds it; with one (read from the
    whole circuit) the pulse responses are not run, and the loop filter is left as measured.
    ripple adds each DAC's change of scale under the supply ripple.
    """
    folder = Path(folder)
    if code is None:
        found = simulate(BENCH / "rccal.sp", folder, "rccal", ["cal_code"], corner=corner)
        code = found["cal_code"]
    found = {"cal_code": int(round(code))}
    code = found["cal_code"]
    if not 0 <= code <= 63:
        raise BenchError(f"the capacitor code is {code}, outside 0 to 63")
    found |= simulate(BENCH / "model" / "passives.sp", folder, "passives", ["r1_ohm", "r2_ohm", "c1_pf", "c2_pf"],
                      {"code": code}, corner)
    found |= simulate(BENCH / "model" / "dacs.sp", folder, "dacs", DACS, corner=corner)
    if ripple:
        found |= ripple_scales(found, folder, corner)
    if noise:
        found |= simulate(BENCH / "model" / "pulses.sp", folder, "pulses", RESPONSES, {"code": code}, corner)
    for ota in ("ota1", "ota2"):
        values = simulate(BENCH / f"{ota}.sp", folder, ota, ["gain_db", "ugb_mhz"], corner=corner)
        found |= {f"{ota}_{key}": value for key, value in values.items()}
    if noise:
        found |= simulate(BENCH / "noise.sp", folder, "noise", ["input_uv_rms"], corner=corner)
    return found


def ripple_scales(found, folder, corner=None):
    """Each DAC's change of scale under the supply ripple: size at the ripple's peak (%) and phase against it (deg)."""
    settings = {"ripple": RIPPLE_VOLTS, "ripple_hz": model.RIPPLE_HZ, "settle": RIPPLE_SETTLE, "windows": RIPPLE_WINDOWS}
    try:
        process, log = spice.start(BENCH / "model" / "ripple.sp", corner, folder, "ripple", settings)
        text = spice.finish(process, log)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None

    # code +3 in even clocks
    clocks = np.arange(RIPPLE_SETTLE, RIPPLE_SETTLE + RIPPLE_WINDOWS)
    signs = np.where(clocks % 2 == 0, 1, -1)
    scales = {}
    for number, width in ((1, WIDTH1), (2, WIDTH2)):
        try:
            charges = supply_scale.read_windows(text, number, RIPPLE_SETTLE, RIPPLE_WINDOWS, log)
            result = supply_scale.modulation(charges, signs, (clocks + 0.1 + width / 2) * PERIOD, model.RIPPLE_HZ,
                                             RIPPLE_VOLTS)
        except supply_scale.ScaleError as error:
            raise BenchError(f"dac{number} under ripple: {error}") from None
        reference = (found[f"dac{number}_charge_5"] - found[f"dac{number}_charge_2"]) / 2
        if abs(result.full_scale / reference - 1) > RIPPLE_FULL_SCALE_AGREEMENT:
            raise BenchError(f"dac{number}: the ripple run's full scale of {result.full_scale:.4g} C stands "
                             f"{100 * abs(result.full_scale / reference - 1):.3g} % from the dac run's {reference:.4g} C")
        scales[f"dac{number}_ripple_scale_pct"] = 100 * result.magnitude * RIPPLE_VOLTS
        scales[f"dac{number}_ripple_scale_deg"] = result.phase_deg
    return scales


def rippled(chosen, found):
    """The specification's supply ripple: the PSRR row's bound at the input, and each DAC's scale as measured."""
    missing = [name for name in RIPPLE_NAMES if name not in found]
    if missing:
        raise BenchError(f"no figure {missing[0]} from the ripple run")
    dacs = {}
    for number in (1, 2):
        size = found[f"dac{number}_ripple_scale_pct"] / 100 / RIPPLE_VOLTS
        angle = math.radians(found[f"dac{number}_ripple_scale_deg"])
        dac = getattr(chosen, f"dac{number}")
        dacs[f"dac{number}"] = dataclasses.replace(dac, supply_scale=(size * math.cos(angle), size * math.sin(angle)))
    return dataclasses.replace(chosen, ripple_volts=RIPPLE_VOLTS, **dacs)


def dac(found, number, width, even_order=None):
    """A DAC of the model from the charge and first moment of each level's clock."""
    charges = [found[f"dac{number}_charge_{clock}"] for clock in range(2, 6)]
    moments = [found[f"dac{number}_moment_{clock}"] for clock in range(2, 6)]
    unit = (charges[3] - charges[0]) / 6
    if abs(unit) < 1e-18:
        raise BenchError(f"dac{number}: codes -3 and +3 carry the same charge")
    levels = [charge / unit for charge in charges]
    if not all(a < b for a, b in zip(levels, levels[1:])):
        raise BenchError(f"dac{number}: levels {levels} are not monotonic")
    if even_order is not None:
        offset = (levels[0] + levels[3]) / 2
        measured = (levels[1] + levels[2]) / 2 - offset
        levels[1] += even_order - measured
        levels[2] += even_order - measured
    centre = (moments[3] - moments[0]) / (charges[3] - charges[0]) / PERIOD
    window = (centre - width / 2, centre + width / 2)
    return model.Dac(unit_current=abs(unit) / (width * PERIOD), window=window, levels=tuple(levels))


def parameters(found, even_order=None, bounds=True, noise_uv_rms=None, match=True):
    """The model's parameters; bounds takes the quantizer and ripple terms at the rows' bounds, and
    match fits the loop filter to the measured pulse responses."""
    first = model.Integrator(resistor=found["r1_ohm"], capacitor=found["c1_pf"] * 1e-12,
                             dc_gain=10 ** (found["ota1_gain_db"] / 20), unity_gain_hz=found["ota1_ugb_mhz"] * 1e6)
    second = model.Integrator(resistor=found["r2_ohm"], capacitor=found["c2_pf"] * 1e-12,
                              dc_gain=10 ** (found["ota2_gain_db"] / 20), unity_gain_hz=found["ota2_ugb_mhz"] * 1e6)
    thresholds = (-0.120, 0.0, 0.120)
    if bounds:
        thresholds = tuple(level + shift for level, shift in zip(thresholds, THRESHOLD_SHIFT))
    noise = found.get("input_uv_rms", 0.0) if noise_uv_rms is None else noise_uv_rms
    chosen = model.Parameters(first=first, second=second, dac1=dac(found, 1, WIDTH1, even_order), dac2=dac(found, 2, WIDTH2),
                              thresholds=thresholds, noise_uv_rms=noise, jitter_s_rms=JITTER_ASSUMED,
                              ripple_gain=10 ** (-PSRR_BOUND_DB / 20) if bounds else 0.0, ripple_volts=0.0)
    return matched(chosen, found) if match else chosen


def scale(measured, modelled):
    """Least-squares factor that takes the model's samples to the measured ones."""
    denominator = sum(value * value for value in modelled)
    if denominator <= 0:
        raise BenchError("the model's pulse response is zero")
    return sum(a * b for a, b in zip(measured, modelled)) / denominator


def matched(chosen, found):
    """The loop filter matched to the transistor integrators' pulse responses.

    The single-pole OTAs leave the model's responses a few per cent from the transistors'. DAC1's
    response at V2 is scaled through R2 and DAC2's through its unit current, so that neither
    touches the first integrator's charge balance, which sets the mean code.
    """
    measured1 = [found[f"dac1_response_{clock}"] for clock in (1, 2, 3)]
    measured2 = [found[f"dac2_response_{clock}"] for clock in (1, 2, 3)]
    if not all(a > b for a, b in zip([0.0] + measured1, measured1)) or max(measured2) >= 0:
        raise BenchError(f"pulse responses {measured1} and {measured2} do not fall as a unit code's should")
    for _ in range(3):
        response1, response2 = model.pulse_responses(chosen)
        factor1 = scale(measured1, response1)
        factor2 = scale(measured2, response2)
        chosen = dataclasses.replace(chosen, second=dataclasses.replace(chosen.second, resistor=chosen.second.resistor / factor1),
                                     dac2=dataclasses.replace(chosen.dac2, unit_current=chosen.dac2.unit_current * factor2))
    response1, response2 = model.pulse_responses(chosen)
    residual = max(abs(a - b) for a, b in zip(list(response1) + list(response2), measured1 + measured2))
    peak = abs(sum(measured1[-1:]) + measured2[-1])
    if residual > 0.02 * peak:
        raise BenchError(f"the model's pulse responses stay {100 * residual / peak:.2g} % of peak from the transistors'")
    return chosen


def report(values, prefix=""):
    for name, value in values.items():
        print(f"{prefix}{name} = {value:.6g}")


def rotated(found, cells):
    """ROT high with the cells' errors, which stand for every static error of DAC1's levels, so
    the measured even-order error is taken out."""
    chosen = parameters(found, even_order=0.0)
    return dataclasses.replace(chosen, dac1=dataclasses.replace(chosen.dac1, cells=tuple(cells)), rotation=True)


def pattern_name(cells):
    return "".join("p" if error > 0 else "m" for error in cells)


def worst_cells(found, clocks=None):
    """The sign pattern of the cells at their bound that costs most, and each pattern's SNDR, all with one seed."""
    clocks = SEARCH_CLOCKS if clocks is None else clocks
    results = {}
    for signs in PATTERNS:
        cells = tuple(sign * CELL_BOUND for sign in signs)
        results[cells] = model.model_sndr(rotated(found, cells), clocks=clocks)
    return min(results, key=results.get), results


def idle_tones(chosen):
    """Strongest in-band spur over the floor (dB) and its frequency for each dc input."""
    tones = {}
    for name, level in IDLE_INPUTS:
        record = model.simulate(chosen, level * chosen.full_scale, IDLE_SETTLE + IDLE_CLOCKS)
        tones[name] = spectrum.idle_spur(record.codes[IDLE_SETTLE:], IDLE_SEGMENT, chosen.period)
    return tones


def static_sndr(found, clocks=None):
    """ROT low: SNDR at the worse sign of the static even-order bound, with the sign."""
    clocks = CLOCKS if clocks is None else clocks
    results = {sign: model.model_sndr(parameters(found, sign * EVEN_ORDER_BOUND), clocks=clocks) for sign in (1, -1)}
    worse = min(results, key=results.get)
    return results[worse], worse


def resolution(folder):
    """SNDR of the model at this corner with ROT high and the cells at their bound, and with ROT low."""
    found = blocks(folder, ripple=True)
    report(found)

    cells, search = worst_cells(found)
    for pattern, value in search.items():
        print(f"search_{pattern_name(pattern)}_db = {value:.4g}")
    for index, error in enumerate(cells):
        print(f"cell{index}_pct = {100 * error:.3g}")
    chosen = rotated(found, cells)

    rot_low, sign = static_sndr(found)
    print(f"even_order_pct = {100 * sign * EVEN_ORDER_BOUND:.3g}")
    print(f"sndr_rot_low_db = {rot_low:.4g}")

    for name, (frequency, level) in idle_tones(chosen).items():
        print(f"idle_tone_{name}_khz = {frequency / 1e3:.4g}")
        print(f"idle_tone_{name}_db = {level:.3g}")

    clean = model.model_sndr(chosen, clocks=CLOCKS)
    ripple = model.model_sndr(rippled(chosen, found), clocks=CLOCKS)
    # the sweep at 2^16 clocks, with the -3 dBFS point from the longer run
    sweep = model.level_sweep(chosen, list(range(-60, 1, 6))) + [(-3.0, clean)]
    for level, value in sorted(sweep):
        print(f"sndr_at_{'m' if level < 0 else ''}{abs(level):g}_dbfs = {value:.4g}")
    print(f"peak_sndr_db = {model.peak_sndr(sweep):.4g}")
    print(f"dynamic_range_db = {model.dynamic_range(sweep):.4g}")
    print(f"sndr_db = {clean:.4g}")
    print(f"sndr_ripple_db = {ripple:.4g}")


def mean_sndr(chosen, seeds):
    return sum(model.model_sndr(chosen, clocks=CLOCKS, seed=seed) for seed in range(1, seeds + 1)) / seeds


def code_step(folder, seeds=8):
    """Mean SNDR over seeds at the searched capacitor code and one step either side, ROT high and low.

    The passives and pulse responses are rerun at each code; the DACs, OTAs and noise do not depend on it.
    """
    if isinstance(seeds, bool) or not isinstance(seeds, int) or seeds < 1:
        raise BenchError(f"seeds is {seeds!r}, not a count")
    found = blocks(folder)
    report(found)
    code = found["cal_code"]
    cells, _ = worst_cells(found)
    _, sign = static_sndr(found)
    for step, name in ((-1, "below"), (0, "found"), (1, "above")):
        moved = dict(found)
        if step:
            if not 0 <= code + step <= 63:
                raise BenchError(f"code {code + step} is outside 0 to 63")
            moved |= simulate(BENCH / "model" / "passives.sp", folder, f"passives_{name}",
                              ["r1_ohm", "r2_ohm", "c1_pf", "c2_pf"], {"code": code + step})
            moved |= simulate(BENCH / "model" / "pulses.sp", folder, f"pulses_{name}", RESPONSES, {"code": code + step})
        print(f"code_{name} = {code + step}")
        print(f"code_{name}_sndr_db = {mean_sndr(rotated(moved, cells), seeds):.4g}")
        print(f"code_{name}_sndr_rot_low_db = {mean_sndr(parameters(moved, sign * EVEN_ORDER_BOUND), seeds):.4g}")


def agreement(folder):
    """The whole circuit converts a DC input, then the model runs the same 128 codes from its state."""
    setting = os.environ.get("SIGNOFF_DC_FS")
    try:
        dc_fs = float(setting)
    except (TypeError, ValueError):
        raise BenchError(f"SIGNOFF_DC_FS is {setting!r}, not an input in FS") from None
    names = ["mean_code", "error_fs_pct", "swing_v", "first_open_v", "second_open_v", "first_close_v", "open_code",
             "trim_code"]
    circuit = simulate(BENCH / "convert.sp", folder, "convert", names, {"dc_fs": dc_fs})
    if circuit["open_code"] not in model.CODES:
        raise BenchError(f"the code read at the window's first decision is {circuit['open_code']}, not a level")
    report({name: circuit[name] for name in ("mean_code", "error_fs_pct", "swing_v")})

    # the 128-code mean rests on the first integrator's charge balance, so the model takes the
    # circuit's own capacitor code and leaves out the noise and pulse-response runs
    found = blocks(folder, noise=False, code=circuit["trim_code"])

    # the model's first integrator inverts where the circuit's output pins do not
    chosen = parameters(found, bounds=False, noise_uv_rms=CONVERT_NOISE_UV, match=False)
    start = model.State(v1=-circuit["first_open_v"], v2=circuit["second_open_v"], code=int(circuit["open_code"]))
    mean, record = model.mean_code(chosen, dc_fs * chosen.full_scale, clocks=128, start=start)
    clocks = record.codes.size
    difference = mean - circuit["mean_code"]
    ends = (record.v1[-1] + circuit["first_close_v"]) / model.unit_v1(chosen) / clocks
    print(f"model_mean_code = {mean:.6g}")
    print(f"model_gap_fs_pct = {100 * abs(difference) / 3:.4g}")
    print(f"model_gap_state_fs_pct = {100 * abs(difference - ends) / 3:.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="run folder (sign-off's by default)")
    parser.add_argument("--convert", action="store_true", help="the convert bench: whole circuit, then the model")
    parser.add_argument("--code-step", action="store_true",
                        help="SNDR at the searched capacitor code and one step either side (outside CI)")
    parser.add_argument("--seeds", type=int, default=8, help="seeds of each code step's mean SNDR")
    options = parser.parse_args(argv)
    if not options.folder:
        print("model_bench: no run folder; run it as a command bench of sign-off", file=sys.stderr)
        return 1
    try:
        if options.convert:
            agreement(options.folder)
        elif options.code_step:
            code_step(options.folder, options.seeds)
        else:
            resolution(options.folder)
    except (BenchError, spice.SpiceError, model.ModelError, spectrum.SpectrumError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
