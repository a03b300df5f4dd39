"""Seeded input noise for the long whole-circuit runs: a subcircuit holding one Gaussian value a clock."""

import argparse
import sys
from pathlib import Path

import numpy as np

PERIOD = 31.25e-9
EDGE = 100e-12


def samples(seed, clocks, sigma):
    if clocks < 1 or sigma < 0 or not np.isfinite(sigma):
        raise ValueError(f"need at least one clock and a finite sigma of zero or more, not {clocks} and {sigma}")
    return np.random.default_rng(seed).normal(0.0, sigma, clocks)


def subcircuit(values, period=PERIOD):
    """A voltage source from PLUS to MINUS that holds each value for one period, stepping in 100 ps."""
    points = ["0 0"]
    for index, value in enumerate(values):
        start = index * period
        points.append(f"{start + EDGE:.6e} {value:.6e}")
        points.append(f"{start + period:.6e} {value:.6e}")
    lines = [".subckt input_noise PLUS MINUS", "vnoise PLUS MINUS pwl("]
    lines += [f"+ {point}" for point in points]
    lines += ["+ )", ".ends"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("seed", type=int)
    parser.add_argument("output", type=Path)
    parser.add_argument("--clocks", type=int, default=2200)
    parser.add_argument("--sigma", type=float, default=400e-6, help="volts a clock")
    args = parser.parse_args(argv)
    try:
        values = samples(args.seed, args.clocks, args.sigma)
    except ValueError as error:
        print(f"input_noise: {error}", file=sys.stderr)
        return 2
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(f"* input noise, seed {args.seed}, {args.sigma:g} V a clock, written by gavia.input_noise\n"
                           + subcircuit(values))
    return 0


if __name__ == "__main__":
    sys.exit(main())
