"""Draws the datasheet's plots: the loop-filter impulse from make coefficients, the model's SNDR against level,
and output spectra of the model and of the whole circuit."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import coefficients, model, spectrum
from .waveform import read_wrdata

ROOT = Path(__file__).resolve().parents[1]
FIT = ROOT / "build" / "fit"


def impulse_plot(output):
    from .impulse_fit import frame_start

    start = frame_start()
    grid = np.linspace(-0.2, 3.4, 721)
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    total = np.zeros_like(grid)
    for name, label in (("dac1", "DAC1 pulse alone"), ("dac2", "DAC2 pulse alone")):
        time, values = read_wrdata(FIT / name / "impulse_response.txt")
        response = np.interp(start + grid * coefficients.PERIOD, time, values[:, 0])
        units = (response - np.interp(start, time, values[:, 0])) / coefficients.UNIT_V2
        axis.plot(grid, units, label=label)
        total += units
    axis.plot(grid, total, color="black", label="sum, as in the loop")
    axis.plot([1, 2, 3], coefficients.PROTOTYPE, "o", color="red", label="prototype 2, 3, 4")
    axis.set_xlabel("time after the decision (clock periods)")
    axis.set_ylabel("second integrator (units of 60 mV)")
    axis.set_title("loop-filter impulse, schematic at tt, last runs of make coefficients", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def sweep(log):
    """Levels (dBFS) and SNDR (dB) that a run of the model bench printed."""
    points = []
    for match in re.finditer(r"(?m)^sndr_at_(m?)(\d+)_dbfs = (\S+)$", Path(log).read_text()):
        points.append(((-1 if match[1] else 1) * float(match[2]), float(match[3])))
    if len(points) < 5:
        raise ValueError(f"{log}: fewer than five levels of the model's sweep")
    return sorted(points)


def sndr_plot(runs, output, source):
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in ("tt", "slow_cold", "fast_hot"):
        levels, values = zip(*sweep(Path(runs) / corner / "command.log"))
        axis.plot(levels, values, "o-", markersize=3, label=corner)
    axis.axhline(64, color="red", linewidth=0.8, label="64 dB at -3 dBFS")
    axis.axhline(67, color="red", linewidth=0.8, linestyle="--", label="67 dB margin row")
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("SNDR in 500 kHz (dB)")
    axis.set_title(f"model, ROT high, DAC1 cells at their 0.3 % bound, {source}", fontsize=9)
    axis.set_ylim(0, 75)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def dbfs(power, count):
    """Periodogram bins in dBFS: a centred full-scale sine (+-3 codes) peaks at 0 dBFS."""
    window = np.hanning(count + 1)[:-1]
    return 10 * np.log10(np.maximum(power, 1e-30) / (1.5 * window.sum()) ** 2)


def spectrum_axis(axis, count, title):
    axis.axvline(model.BAND / 1e3, color="red", linewidth=0.8, label="500 kHz band edge")
    axis.set_xscale("log")
    axis.set_xlim(1 / (count * model.PERIOD) / 1e3, 0.5 / model.PERIOD / 1e3)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("power per bin (dBFS, Hann)")
    axis.set_title(title, fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="upper left")


def bench_parameters(folder):
    """ROT high with the cells of a model bench run, from the figures that its log printed."""
    from . import model_bench

    log = spectrum.block_log(folder)
    text = log.read_text()
    found = model_bench.figures(text, model_bench.BLOCK_NAMES, log)
    cells = model_bench.figures(text, [f"cell{index}_pct" for index in range(model.CELLS)], log)
    return model_bench.rotated(found, [value / 100 for value in cells.values()])


def model_spectrum_plot(folder, output, source, clocks=65536):
    """The model's output at -3 dBFS with the parameters of a model bench run (ROT high, cells at their bound)."""
    chosen = bench_parameters(folder)
    signal, frequency = model.tone(-3.0, clocks, period=chosen.period, full_scale=chosen.full_scale)
    codes = model.simulate(chosen, signal, clocks).codes
    sndr = model.sndr_db(codes, frequency, chosen.period)
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    bins = np.arange(clocks // 2 + 1) / (clocks * chosen.period) / 1e3
    axis.plot(bins[1:], dbfs(spectrum.periodogram(codes), clocks)[1:], linewidth=0.5, label=f"model, SNDR {sndr:.1f} dB")
    spectrum_axis(axis, clocks, f"model at -3 dBFS, ROT high, cells at 0.3 %, 2^16 clocks, {source}")
    axis.set_ylim(-140, 5)
    figure.tight_layout()
    figure.savefig(output)


def tone_spectrum_plot(files, blocks, output, source):
    """Averaged periodograms of the whole circuit's tone records over the model's for the same conditions."""
    records = [spectrum.read_codes(path) for path in files]
    simulated = spectrum.model_records(spectrum.nominal_parameters(spectrum.block_log(blocks)))
    count = spectrum.RECORD
    bins = np.arange(count // 2 + 1) / (count * model.PERIOD) / 1e3
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.plot(bins[1:], dbfs(spectrum.averaged(simulated), count)[1:], linewidth=0.8,
              label=f"model, {len(simulated)} seeds")
    axis.plot(bins[1:], dbfs(spectrum.averaged(records), count)[1:], linewidth=0.8,
              label=f"transistors, {len(records)} records")
    spectrum_axis(axis, count, f"-3 dBFS at 109.4 kHz, ROT high, tt, 2,048 codes, {source}")
    axis.set_ylim(-110, 5)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "sndr":
        runs, source = argv[1], argv[2]
        output = Path(argv[3] if len(argv) > 3 else ROOT / "doc" / "sndr_level.png")
        sndr_plot(runs, output, source)
    elif argv and argv[0] == "model_spectrum":
        folder, source = argv[1], argv[2]
        output = Path(argv[3] if len(argv) > 3 else ROOT / "doc" / "model_spectrum.png")
        model_spectrum_plot(folder, output, source)
    elif argv and argv[0] == "tone_spectrum":
        # tone_spectrum SOURCE BLOCKS FILE...
        source, blocks, files = argv[1], argv[2], argv[3:]
        if not files:
            raise SystemExit("tone_spectrum needs the whole circuit's records")
        output = ROOT / "doc" / "tone_spectrum.png"
        tone_spectrum_plot(files, blocks, output, source)
    else:
        output = Path(argv[0] if argv else ROOT / "doc" / "impulse_response.png")
        impulse_plot(output)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
