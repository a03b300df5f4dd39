"""A DAC's full-scale charge under supply ripple, read from the charge of each window."""

import math
import re
from dataclasses import dataclass

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# a record must hold both codes and a whole ripple period, and the fit must explain it
LEAST_PERIODS = 1.0
RESIDUAL_LIMIT = 0.01


class ScaleError(ValueError):
    pass


@dataclass
class Modulation:
    """full_scale is the charge of code +3 less that of code -3, over two (C). in_phase and quadrature
    are the change of the DAC's scale, as a fraction per volt of supply ripple peak, with the ripple
    and with a quarter period ahead of it; offset_in_phase and offset_quadrature are the additive
    part in the same form, as a fraction of full_scale."""

    full_scale: float
    in_phase: float
    quadrature: float
    offset_in_phase: float
    offset_quadrature: float

    @property
    def magnitude(self):
        return math.hypot(self.in_phase, self.quadrature)

    @property
    def phase_deg(self):
        """Phase of the scale's change against the supply's ripple (degrees, -180 to 180)."""
        return math.degrees(math.atan2(self.quadrature, self.in_phase))


def read_windows(text, dac, first, count, source="ngspice output"):
    """Charge of windows first to first + count - 1, printed as dacN_window_K = value (the last one counts)."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ScaleError(f"count is {count!r}, not a positive number of windows")
    found = {}
    for line in text.split("\n"):
        match = re.match(rf"\s*dac{dac}_window_(\d+)\s*=\s*({NUMBER}|[-+]?(?:nan|inf))\s*$", line, re.IGNORECASE)
        if match:
            found[int(match[1])] = float(match[2])
    charges = []
    for index in range(first, first + count):
        if index not in found:
            raise ScaleError(f"{source}: no figure dac{dac}_window_{index}")
        if not math.isfinite(found[index]):
            raise ScaleError(f"{source}: dac{dac}_window_{index} is not a finite number")
        charges.append(found[index])
    return np.array(charges)


def modulation(charges, signs, centres, frequency, ripple_volts):
    """Least-squares split of each window's charge into full scale, offset and their parts at the ripple.

    charges (C), signs (+1 for code +3, -1 for code -3) and centres (s, each window's middle, in the
    time base of the supply's sine) go together. The ripple is ripple_volts x sin(2 pi frequency t).
    """
    charges = np.asarray(charges, dtype=float)
    signs = np.asarray(signs, dtype=float)
    centres = np.asarray(centres, dtype=float)
    if charges.ndim != 1 or charges.shape != signs.shape or charges.shape != centres.shape:
        raise ScaleError("charges, signs and centres must be one-dimensional and of one length")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(centres))):
        raise ScaleError("a charge or a window time is not a finite number")
    if not np.all(np.abs(signs) == 1) or signs.min() == signs.max():
        raise ScaleError("the record must hold codes +3 and -3, and nothing else")
    if not (math.isfinite(frequency) and frequency > 0 and math.isfinite(ripple_volts) and ripple_volts > 0):
        raise ScaleError(f"ripple of {ripple_volts!r} V at {frequency!r} Hz cannot be read back")
    if (centres.max() - centres.min()) * frequency < LEAST_PERIODS * (1 - 1 / charges.size):
        raise ScaleError(f"{charges.size} windows span less than {LEAST_PERIODS:g} period of the ripple")

    angle = 2 * np.pi * frequency * centres
    columns = [np.ones_like(angle), signs, np.sin(angle), signs * np.sin(angle), np.cos(angle), signs * np.cos(angle)]
    design = np.stack(columns, axis=1)
    solution, _, rank, _ = np.linalg.lstsq(design, charges, rcond=None)
    if rank < len(columns):
        raise ScaleError("the windows' codes and times do not separate scale, offset and ripple")
    offset, scale, offset_sin, scale_sin, offset_cos, scale_cos = solution
    if scale == 0:
        raise ScaleError("codes +3 and -3 carry the same charge")

    residual = charges - design @ solution
    spread = math.sqrt(float(np.mean(residual**2)))
    if spread > RESIDUAL_LIMIT * abs(scale):
        raise ScaleError(f"the windows stray {100 * spread / abs(scale):.3g} % of full scale from a scale and "
                         "offset moving at the ripple")
    return Modulation(full_scale=float(scale),
                      in_phase=float(scale_sin / scale / ripple_volts), quadrature=float(scale_cos / scale / ripple_volts),
                      offset_in_phase=float(offset_sin / scale / ripple_volts),
                      offset_quadrature=float(offset_cos / scale / ripple_volts))
