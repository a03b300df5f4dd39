"""Draws the loop-filter plot of the datasheet from the runs of make coefficients."""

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


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    output = Path(argv[0] if argv else ROOT / "doc" / "impulse_response.png")
    impulse_plot(output)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
