"""Draws the datasheet's plots: the loop-filter impulse from make coefficients, and the model's SNDR against level."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import coefficients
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
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("SNDR in 500 kHz (dB)")
    axis.set_title(f"model, DAC1 even-order error at its 0.2 % bound, {source}", fontsize=9)
    axis.set_ylim(0, 75)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "sndr":
        runs, source = argv[1], argv[2]
        output = Path(argv[3] if len(argv) > 3 else ROOT / "doc" / "sndr_level.png")
        sndr_plot(runs, output, source)
    else:
        output = Path(argv[0] if argv else ROOT / "doc" / "impulse_response.png")
        impulse_plot(output)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
