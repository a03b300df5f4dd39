"""Error-and-noise model of the loop, stepped one clock at a time through the exact solution of each window segment."""

import math
import os
from dataclasses import dataclass, field, replace

# scipy's OpenBLAS keeps a worker spinning on every core for about 0.2 s after each expm, several
# times the model's own CPU time, so one thread is asked for before scipy loads it (a caller's own
# setting is kept)
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np
from scipy.linalg import expm

from .coefficients import UNIT_V2, plan_coefficients

PERIOD = 31.25e-9
FULL_SCALE = 0.5
BAND = 500e3
NOISE_BAND = (1e3, 500e3)
CODES = (-3, -1, 1, 3)
JITTER_ASSUMED = 5e-12
RIPPLE_PEAK = 0.010
RIPPLE_HZ = 300e3
TONE_HZ = 100e3
CELLS = 3


class ModelError(ValueError):
    pass


@dataclass
class Integrator:
    """Active-RC integrator with a single-pole OTA.

    resistor and capacitor are per side (ohm, F). dc_gain is the OTA's DC gain (V/V) and
    unity_gain_hz its unity-gain frequency, both inf for an ideal integrator. offset is the
    input-referred offset (V, differential), which adds to the integrator's input.
    """

    resistor: float
    capacitor: float
    dc_gain: float = math.inf
    unity_gain_hz: float = math.inf
    offset: float = 0.0


@dataclass
class Dac:
    """Feedback DAC: unit_current is one unit's differential current (A), window the pulse in fractions
    of T, and levels the currents of codes -3, -1, +1, +3 in units.

    cells holds the current error of each of the three cells (fraction of a unit). A cell adds its
    error when it goes positive and subtracts it when it goes negative, on top of levels, so with
    the static order the levels become static_levels(cells, levels).

    supply_scale is the change of the whole DAC's scale per volt of supply ripple peak (fraction),
    in phase with the ripple and a quarter period ahead of it, taken at the window's middle.
    """

    unit_current: float
    window: tuple
    levels: tuple = CODES
    cells: tuple = (0.0, 0.0, 0.0)
    supply_scale: tuple = (0.0, 0.0)


@dataclass
class Parameters:
    """Loop parameters.

    thresholds are the quantizer thresholds at V2 (V, differential, rising). noise_uv_rms is the
    input-referred noise in uV rms over 1 kHz to 500 kHz, jitter_s_rms the timing error of every
    DAC pulse edge (s rms), and the supply ripple adds ripple_gain x ripple_volts x sin(2 pi
    ripple_hz t) to the input, with ripple_volts the peak on AVDD and DVDD together and
    ripple_gain in V of differential input per V of supply. The same ripple moves each DAC's
    scale by its supply_scale. rotation is the ROT input: high takes DAC1's positive cells from a
    pointer that steps by their count every clock, low keeps the static order. DAC2 keeps the
    static order in both modes.
    """

    first: Integrator
    second: Integrator
    dac1: Dac
    dac2: Dac
    thresholds: tuple = (-0.12, 0.0, 0.12)
    noise_uv_rms: float = 0.0
    jitter_s_rms: float = 0.0
    ripple_gain: float = 0.0
    ripple_volts: float = 0.0
    ripple_hz: float = RIPPLE_HZ
    period: float = PERIOD
    full_scale: float = FULL_SCALE
    rotation: bool = False


@dataclass
class State:
    """Integrator outputs at a clock edge (V, differential), the code that the latch holds after it,
    and the rotation pointer of the clock that follows."""

    v1: float
    v2: float
    code: int
    pointer: int = 0


@dataclass
class Record:
    """codes[n] drives the DAC pulses of clock n; v1[n] and v2[n] are the outputs at its opening edge,
    and pointers[n] is the first positive cell of DAC1 in clock n (the last entry is the next clock's)."""

    codes: np.ndarray
    v1: np.ndarray
    v2: np.ndarray
    thresholds: tuple = field(default=(-0.12, 0.0, 0.12), repr=False)
    pointers: np.ndarray = field(default=None, repr=False)

    @property
    def final(self):
        pointer = 0 if self.pointers is None else int(self.pointers[-1])
        return State(float(self.v1[-1]), float(self.v2[-1]), quantize(self.v2[-1], self.thresholds), pointer)


# checks

def _number(value, name, low=None, strict=False, infinite=False):
    if value is None:
        raise ModelError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ModelError(f"{name} is {value!r}, not a number")
    value = float(value)
    if math.isnan(value) or (math.isinf(value) and not infinite):
        raise ModelError(f"{name} is {value}, not a finite number")
    if low is not None and (value <= low if strict else value < low):
        raise ModelError(f"{name} is {value:g}, must be {'above' if strict else 'at least'} {low:g}")
    return value


def _sequence(value, name, count):
    if value is None:
        raise ModelError(f"{name} is missing")
    try:
        items = tuple(value)
    except TypeError:
        raise ModelError(f"{name} is {value!r}, not a sequence of {count}") from None
    if len(items) != count:
        raise ModelError(f"{name} needs {count} values, got {len(items)}")
    return tuple(_number(item, f"{name}[{index}]") for index, item in enumerate(items))


def _check_integrator(integrator, name):
    if not isinstance(integrator, Integrator):
        raise ModelError(f"{name} is {integrator!r}, not an Integrator")
    _number(integrator.resistor, f"{name}.resistor", 0.0, strict=True)
    _number(integrator.capacitor, f"{name}.capacitor", 0.0, strict=True)
    _number(integrator.dc_gain, f"{name}.dc_gain", 0.0, strict=True, infinite=True)
    _number(integrator.unity_gain_hz, f"{name}.unity_gain_hz", 0.0, strict=True, infinite=True)
    _number(integrator.offset, f"{name}.offset")


def _check_dac(dac, name):
    if not isinstance(dac, Dac):
        raise ModelError(f"{name} is {dac!r}, not a Dac")
    _number(dac.unit_current, f"{name}.unit_current", 0.0, strict=True)
    start, stop = _sequence(dac.window, f"{name}.window", 2)
    if not 0.0 <= start < stop <= 1.0:
        raise ModelError(f"{name}.window is ({start:g}, {stop:g}), must rise within 0 to 1 of the period")
    _sequence(dac.levels, f"{name}.levels", 4)
    _sequence(dac.supply_scale, f"{name}.supply_scale", 2)
    for index, error in enumerate(_sequence(dac.cells, f"{name}.cells", CELLS)):
        # beyond half a unit the cell order would no longer rank the levels
        if abs(error) >= 0.5:
            raise ModelError(f"{name}.cells[{index}] is {error:g}, must lie within half a unit")


def check(parameters):
    """Raise ModelError for any invalid parameter."""
    if not isinstance(parameters, Parameters):
        raise ModelError(f"parameters are {parameters!r}, not Parameters")
    _check_integrator(parameters.first, "first")
    _check_integrator(parameters.second, "second")
    _check_dac(parameters.dac1, "dac1")
    _check_dac(parameters.dac2, "dac2")
    low, middle, high = _sequence(parameters.thresholds, "thresholds", 3)
    if not low < middle < high:
        raise ModelError(f"thresholds {parameters.thresholds} are not in rising order")
    _number(parameters.noise_uv_rms, "noise_uv_rms", 0.0)
    _number(parameters.jitter_s_rms, "jitter_s_rms", 0.0)
    _number(parameters.ripple_gain, "ripple_gain")
    _number(parameters.ripple_volts, "ripple_volts", 0.0)
    _number(parameters.ripple_hz, "ripple_hz", 0.0)
    _number(parameters.period, "period", 0.0, strict=True)
    _number(parameters.full_scale, "full_scale", 0.0, strict=True)
    if not isinstance(parameters.rotation, (bool, np.bool_)):
        raise ModelError(f"rotation is {parameters.rotation!r}, not True or False")
    return parameters


def _check_state(state):
    if not isinstance(state, State):
        raise ModelError(f"start is {state!r}, not a State")
    _number(state.v1, "start.v1")
    _number(state.v2, "start.v2")
    if state.code not in CODES:
        raise ModelError(f"start.code is {state.code!r}, not one of {CODES}")
    if isinstance(state.pointer, bool) or state.pointer not in range(CELLS):
        raise ModelError(f"start.pointer is {state.pointer!r}, not a cell 0 to {CELLS - 1}")


# parameters

def even_order_levels(error):
    """DAC levels with an even-order error (fraction of a unit) shared by codes -1 and +1."""
    error = _number(error, "even-order error")
    return (-3.0, -1.0 + error, 1.0 + error, 3.0)


def positive_cells(code, pointer=0):
    """Cells that go positive for a code: (code + 3)/2 of them from pointer on; pointer 0 is the static order."""
    count = (code + 3) // 2
    return tuple((pointer + offset) % CELLS for offset in range(count))


def next_pointer(code, pointer):
    """Pointer of the next clock with rotation: it steps past the cells that went positive."""
    return (pointer + (code + 3) // 2) % CELLS


def cell_error(cells, code, pointer=0):
    """Level error of a code from the cells' errors (fraction of a unit): positive cells add theirs, the rest subtract."""
    positive = positive_cells(code, pointer)
    return float(sum(error if cell in positive else -error for cell, error in enumerate(cells)))


def static_levels(cells, levels=CODES):
    """Levels of the static order with the cells' errors; their even-order error is cells[0] - cells[2]."""
    cells = _sequence(cells, "cells", CELLS)
    levels = _sequence(levels, "levels", 4)
    return tuple(level + cell_error(cells, code) for level, code in zip(levels, CODES))


def ideal_parameters(period=PERIOD, full_scale=FULL_SCALE):
    """Ideal blocks, with R2 and DAC2's unit current set so that the loop filter gives 2, 3, 4 units of V2."""
    window1, window2 = (0.10, 0.75), (0.10, 0.85)
    resistor1, capacitor1, capacitor2 = 20e3, 4.7e-12, 2e-12
    duty = window1[1] - window1[0]
    current1 = full_scale / (3 * duty * resistor1)
    k1, k2 = plan_coefficients(window1, window2)

    # v2 of a unit dac1 pulse is (current1 T / C1)(T / (R2 C2)) times the normalised double integral
    resistor2 = current1 * period**2 / (capacitor1 * capacitor2 * k1 * UNIT_V2)
    current2 = k2 * UNIT_V2 * capacitor2 / period
    return Parameters(
        first=Integrator(resistor1, capacitor1),
        second=Integrator(resistor2, capacitor2),
        dac1=Dac(current1, window1),
        dac2=Dac(current2, window2),
        period=period,
        full_scale=full_scale,
    )


def unit_v1(parameters):
    """Step of V1 for one unit of DAC1 over its window, the code unit of the first integrator's state.

    With ideal integrators the codes of clocks m..n-1 sum to (n - m) u + (v1[n] - v1[m]) / unit_v1,
    u being the input in code units.
    """
    dac = parameters.dac1
    return dac.unit_current * (dac.window[1] - dac.window[0]) * parameters.period / parameters.first.capacitor


def quantize(v2, thresholds=(-0.12, 0.0, 0.12)):
    low, middle, high = thresholds
    if v2 >= middle:
        return 3 if v2 >= high else 1
    return -1 if v2 >= low else -3


# state space

def _integrator_rows(integrator, dac_input, input_row, states, first_state):
    """Rows of dx/dt for one integrator; input_row gives its input voltage over the states and inputs.

    Inputs are [input voltage, dac1 current, dac2 current, 1]. Returns the rows (states x (states + 4))
    and the index of its output.
    """
    width = states + 4
    resistor, capacitor = integrator.resistor, integrator.capacitor
    gain, unity = integrator.dc_gain, 2 * math.pi * integrator.unity_gain_hz
    dac_column = states + dac_input
    constant = states + 3
    current = input_row / resistor
    current[dac_column] += 1.0

    if math.isinf(unity):
        # summing node held at -(vo/A0 + offset)
        current[constant] += integrator.offset / resistor
        if math.isinf(gain):
            return [-current / capacitor], first_state
        current[first_state] += 1.0 / (gain * resistor)
        return [-current / (capacitor * (1.0 + 1.0 / gain))], first_state

    node, out = first_state, first_state + 1
    pole = 0.0 if math.isinf(gain) else unity / gain
    output = np.zeros(width)
    output[out] -= pole
    output[node] -= unity
    output[constant] -= unity * integrator.offset
    summing = current / capacitor + output
    summing[node] -= 1.0 / (resistor * capacitor)
    return [summing, output], out


@dataclass
class _Loop:
    matrix: np.ndarray
    inputs: np.ndarray
    output1: int
    output2: int
    node1: int
    node2: int


def _state_space(parameters):
    first, second = parameters.first, parameters.second
    size1 = 1 if math.isinf(first.unity_gain_hz) else 2
    size2 = 1 if math.isinf(second.unity_gain_hz) else 2
    states = size1 + size2

    drive = np.zeros(states + 4)
    drive[states] = 1.0
    rows1, output1 = _integrator_rows(first, 1, drive, states, 0)
    drive = np.zeros(states + 4)
    drive[output1] = 1.0
    rows2, output2 = _integrator_rows(second, 2, drive, states, size1)

    system = np.array(rows1 + rows2)
    return _Loop(system[:, :states], system[:, states:], output1, output2, 0, size1)


def _segments(parameters):
    edges = {0.0, 1.0, *parameters.dac1.window, *parameters.dac2.window}
    return sorted(edges)


class _ClockMap:
    """Affine map of the state over one clock: x' = P x + G u + level1 d1 + level2 d2 + c.

    u holds the input at the start, middle and end of every segment, and the input is taken as
    the quadratic through those three inside each segment.
    """

    def __init__(self, parameters):
        loop = _state_space(parameters)
        states = loop.matrix.shape[0]
        period = parameters.period
        boundaries = _segments(parameters)
        self.boundaries = np.array(boundaries)
        self.points = np.sort(np.concatenate([self.boundaries, 0.5 * (self.boundaries[:-1] + self.boundaries[1:])]))
        self.output1, self.output2 = loop.output1, loop.output2
        self.loop = loop

        # dac1 sinks from the first summing node, dac2 sources into the second
        current1 = -parameters.dac1.unit_current
        current2 = parameters.dac2.unit_current
        inputs = loop.inputs.shape[1]
        slope, curve = states + inputs, states + inputs + 1
        size = states + inputs + 2

        transition = np.eye(states)
        gains = np.zeros((states, self.points.size))
        unit1, unit2, constant = np.zeros(states), np.zeros(states), np.zeros(states)
        spans = np.diff(self.boundaries) * period
        augmented = np.zeros((spans.size, size, size))
        augmented[:, :states, :states] = loop.matrix
        augmented[:, :states, states:slope] = loop.inputs
        augmented[:, states, slope] = 1.0
        augmented[:, slope, curve] = 1.0
        exacts = expm(augmented * spans[:, None, None])
        phis = []
        for index, (start, stop) in enumerate(zip(boundaries[:-1], boundaries[1:])):
            step, exact = spans[index], exacts[index]
            phi = exact[:states, :states]
            hold = exact[:states, states:slope]
            first, second = exact[:states, slope], exact[:states, curve]
            phis.append(phi)

            transition = phi @ transition
            gains = phi @ gains
            unit1, unit2, constant = phi @ unit1, phi @ unit2, phi @ constant

            # u'(0) and u''(0) of the quadratic through the start, middle and end samples
            begin = 2 * index
            gains[:, begin] += hold[:, 0] - 3 * first / step + 4 * second / step**2
            gains[:, begin + 1] += 4 * first / step - 8 * second / step**2
            gains[:, begin + 2] += -first / step + 4 * second / step**2

            centre = 0.5 * (start + stop)
            unit1 += hold[:, 1] * current1 * self._inside(parameters.dac1.window, centre)
            unit2 += hold[:, 2] * current2 * self._inside(parameters.dac2.window, centre)
            constant += hold[:, 3]

        # propagation from each boundary to the end of the clock
        running = np.eye(states)
        after = [running]
        for phi in reversed(phis):
            running = running @ phi
            after.insert(0, running)

        self.transition = transition
        self.gains = gains
        self.unit1, self.unit2, self.constant = unit1, unit2, constant
        self.after = after
        self.charge1 = loop.inputs[:, 1] * current1
        self.charge2 = loop.inputs[:, 2] * current2

    @staticmethod
    def _inside(window, time):
        return 1.0 if window[0] < time < window[1] else 0.0

    def edge_gain(self, edge, charge):
        index = int(np.argmin(np.abs(self.boundaries - edge)))
        return self.after[index] @ charge


def _initial(parameters, loop, v1, v2):
    states = loop.matrix.shape[0]
    x = np.zeros(states)
    x[loop.output1] = v1
    x[loop.output2] = v2
    # summing nodes start at their settled value beside the given outputs
    for integrator, node, output in ((parameters.first, loop.node1, loop.output1),
                                     (parameters.second, loop.node2, loop.output2)):
        if node != output:
            leak = 0.0 if math.isinf(integrator.dc_gain) else x[output] / integrator.dc_gain
            x[node] = -leak - integrator.offset
    return x


def _input_samples(parameters, input_volts, times):
    if callable(input_volts):
        try:
            values = np.asarray(input_volts(times), dtype=float)
        except (TypeError, ValueError):
            values = None
        if values is None or values.shape != times.shape:
            values = np.array([float(input_volts(float(time))) for time in times])
    else:
        values = np.full(times.shape, _number(input_volts, "input_volts"))
    if not np.all(np.isfinite(values)):
        raise ModelError("the input is not a finite number at every instant")
    if parameters.ripple_gain and parameters.ripple_volts:
        values = values + parameters.ripple_gain * parameters.ripple_volts * np.sin(2 * np.pi * parameters.ripple_hz * times)
    return values


def noise_sigma(parameters):
    """Sigma of the per-clock input noise sample that gives noise_uv_rms over 1 kHz to 500 kHz."""
    low, high = NOISE_BAND
    return parameters.noise_uv_rms * 1e-6 * math.sqrt(1.0 / (2 * (high - low) * parameters.period))


def simulate(parameters, input_volts, clocks, seed=1, start=None):
    """Run the loop for a number of clocks; input_volts is a float or a callable of time (s)."""
    check(parameters)
    if isinstance(clocks, bool) or not isinstance(clocks, (int, np.integer)) or clocks < 1:
        raise ModelError(f"clocks is {clocks!r}, not a positive count")
    thresholds = tuple(float(value) for value in parameters.thresholds)
    start = State(0.0, 0.0, 1) if start is None else start
    _check_state(start)

    mapping = _ClockMap(parameters)
    loop = mapping.loop
    period = parameters.period
    points = mapping.points
    steps = points.size - 1

    # input at every segment's start, middle and end
    times = (np.arange(clocks)[:, None] + points[None, :-1]).ravel()
    times = np.append(times, clocks) * period
    samples = _input_samples(parameters, input_volts, times)
    index = np.arange(clocks)[:, None] * steps + np.arange(steps + 1)[None, :]
    drive = np.einsum("ck,sk->cs", samples[index], mapping.gains)

    noise_generator, jitter_generator = (np.random.default_rng(child) for child in np.random.SeedSequence(seed).spawn(2))
    noise = noise_generator.standard_normal(clocks) * noise_sigma(parameters)
    drive += noise[:, None] * mapping.gains.sum(axis=1)[None, :]

    # edge errors: a late opening edge loses charge, a late closing edge adds it
    jitter1 = jitter2 = None
    if parameters.jitter_s_rms > 0:
        timing = jitter_generator.standard_normal((4, clocks)) * parameters.jitter_s_rms
        (open1, close1), (open2, close2) = parameters.dac1.window, parameters.dac2.window
        jitter1 = np.outer(timing[1], mapping.edge_gain(close1, mapping.charge1)) \
            - np.outer(timing[0], mapping.edge_gain(open1, mapping.charge1))
        jitter2 = np.outer(timing[3], mapping.edge_gain(close2, mapping.charge2)) \
            - np.outer(timing[2], mapping.edge_gain(open2, mapping.charge2))

    # dac1's level for every pointer and code; without rotation the pointer stays at the static order
    rotation = bool(parameters.rotation)
    levels1 = dac1_levels(parameters.dac1, rotation)
    levels2 = static_levels(parameters.dac2.cells, parameters.dac2.levels)
    feedback = [[(level1 * mapping.unit1 + level2 * mapping.unit2 + mapping.constant).tolist()
                 for level1, level2 in zip(row, levels2)] for row in levels1]
    steps = [(code + 3) // 2 if rotation else 0 for code in CODES]
    scales = supply_scales(parameters, clocks)
    if scales is not None:
        scales = [change.tolist() for change in scales]
        units = mapping.unit1.tolist(), mapping.unit2.tolist()

    # the clock loop runs on plain floats, because numpy's cost per call outweighs a 4 x 4 product
    rows = mapping.transition.tolist()
    drive = drive.tolist()
    if jitter1 is not None:
        jitter1, jitter2 = jitter1.tolist(), jitter2.tolist()
    output1, output2 = loop.output1, loop.output2
    low, middle, high = thresholds
    x = _initial(parameters, loop, float(start.v1), float(start.v2)).tolist()
    codes = np.empty(clocks, dtype=int)
    pointers = np.zeros(clocks + 1, dtype=int)
    v1 = np.empty(clocks + 1)
    v2 = np.empty(clocks + 1)
    v1[0], v2[0] = x[output1], x[output2]
    level = CODES.index(start.code)
    pointer = int(start.pointer) if rotation else 0
    for clock in range(clocks):
        codes[clock] = CODES[level]
        pointers[clock] = pointer
        fixed = drive[clock]
        if jitter1 is not None:
            fixed = [value + levels1[pointer][level] * edge1 + levels2[level] * edge2
                     for value, edge1, edge2 in zip(fixed, jitter1[clock], jitter2[clock])]
        if scales is not None:
            change1 = scales[0][clock] * levels1[pointer][level]
            change2 = scales[1][clock] * levels2[level]
            fixed = [value + change1 * unit1 + change2 * unit2 for value, unit1, unit2 in zip(fixed, *units)]
        x = [sum([weight * value for weight, value in zip(row, x)]) + own + code
             for row, own, code in zip(rows, fixed, feedback[pointer][level])]
        value = x[output2]
        v1[clock + 1], v2[clock + 1] = x[output1], value
        pointer = (pointer + steps[level]) % CELLS
        level = (3 if value >= high else 2) if value >= middle else (1 if value >= low else 0)
    pointers[clocks] = pointer
    return Record(codes, v1, v2, thresholds, pointers)


def supply_scales(parameters, clocks):
    """Each DAC's change of scale in every clock under the supply ripple (fraction), or None without one."""
    active = parameters.ripple_volts and any(parameters.dac1.supply_scale + parameters.dac2.supply_scale)
    if not active:
        return None
    changes = []
    for dac in (parameters.dac1, parameters.dac2):
        in_phase, quadrature = dac.supply_scale
        angle = 2 * np.pi * parameters.ripple_hz * (np.arange(clocks) + sum(dac.window) / 2) * parameters.period
        changes.append(parameters.ripple_volts * (in_phase * np.sin(angle) + quadrature * np.cos(angle)))
    return changes


def dac1_levels(dac, rotation):
    """DAC1's level of each code (columns) for each pointer (rows); without rotation every row is the static order."""
    return [[float(level) + cell_error(dac.cells, code, pointer if rotation else 0)
             for level, code in zip(dac.levels, CODES)] for pointer in range(CELLS)]


def loop_filter_samples(parameters, count=3):
    """V2 at t = 1..count periods after one clock of code +1 from rest, with no input and no offsets (V)."""
    first, second = pulse_responses(parameters, count)
    return first + second


def pulse_responses(parameters, count=3):
    """V2 at t = 1..count periods after one clock of code +1 from each DAC alone, from rest (V)."""
    check(parameters)
    quiet = replace(parameters,
                    first=replace(parameters.first, offset=0.0),
                    second=replace(parameters.second, offset=0.0))
    mapping = _ClockMap(quiet)
    level = CODES.index(1)
    responses = []
    for dac, unit in ((quiet.dac1, mapping.unit1), (quiet.dac2, mapping.unit2)):
        x = static_levels(dac.cells, dac.levels)[level] * unit
        values = []
        for _ in range(count):
            values.append(float(x[mapping.output2]))
            x = mapping.transition @ x
        responses.append(np.array(values))
    return tuple(responses)


# tones and spectra

def tone(level_dbfs, clocks, frequency=TONE_HZ, period=PERIOD, full_scale=FULL_SCALE):
    """Coherent sine at the odd FFT bin nearest to frequency; returns (callable of time, frequency)."""
    level_dbfs = _number(level_dbfs, "level_dbfs")
    if isinstance(clocks, bool) or not isinstance(clocks, (int, np.integer)) or clocks < 64:
        raise ModelError(f"clocks is {clocks!r}, too short for a tone")
    frequency = _number(frequency, "frequency", 0.0, strict=True)
    resolution = 1.0 / (clocks * period)
    cycles = 2 * int(round((frequency / resolution - 1) / 2)) + 1
    cycles = max(cycles, 1)
    frequency = cycles * resolution
    if frequency >= BAND * 0.8:
        raise ModelError(f"tone at {frequency:g} Hz is not well inside the {BAND:g} Hz band")
    amplitude = full_scale * 10 ** (level_dbfs / 20)

    def signal(time):
        return amplitude * np.sin(2 * np.pi * frequency * np.asarray(time, dtype=float))

    return signal, frequency


SIGNAL_BINS = 2
DC_BINS = 2


def sndr_db(codes, frequency, period, band=BAND):
    """SNDR in band of a coherent tone, Hann window; signal bins and DC left out, harmonics kept as distortion."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 64:
        raise ModelError("sndr needs a one-dimensional record of at least 64 codes")
    if not np.all(np.isfinite(codes)):
        raise ModelError("a code is not a finite number")
    count = codes.size
    resolution = 1.0 / (count * period)
    signal_bin = int(round(frequency / resolution))
    last = int(math.floor(band / resolution))
    if not DC_BINS + SIGNAL_BINS < signal_bin <= last - SIGNAL_BINS:
        raise ModelError(f"tone at {frequency:g} Hz is not inside the band clear of DC")

    window = np.hanning(count + 1)[:-1]
    spectrum = np.abs(np.fft.rfft(codes * window)) ** 2
    signal = spectrum[signal_bin - SIGNAL_BINS:signal_bin + SIGNAL_BINS + 1].sum()
    noise_bins = np.ones(last + 1, dtype=bool)
    noise_bins[:DC_BINS + 1] = False
    noise_bins[signal_bin - SIGNAL_BINS:signal_bin + SIGNAL_BINS + 1] = False
    noise = spectrum[:last + 1][noise_bins].sum()
    if noise <= 0:
        raise ModelError("no noise in band, so the SNDR is undefined")
    return float(10 * math.log10(signal / noise))


def tone_level(codes, period, band=BAND):
    """Frequency and level (dBFS, +-3 codes being full scale) of the strongest in-band tone clear of DC."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 64 or not np.all(np.isfinite(codes)):
        raise ModelError("tone_level needs a one-dimensional record of at least 64 finite codes")
    count = codes.size
    resolution = 1.0 / (count * period)
    last = int(math.floor(band / resolution))
    window = np.hanning(count + 1)[:-1]
    spectrum = np.abs(np.fft.rfft(codes * window)) ** 2
    first = DC_BINS + SIGNAL_BINS + 1
    if last - SIGNAL_BINS <= first:
        raise ModelError("the record is too short to resolve a tone in band")
    peak = first + int(np.argmax(spectrum[first:last - SIGNAL_BINS + 1]))
    power = spectrum[peak - SIGNAL_BINS:peak + SIGNAL_BINS + 1].sum()
    amplitude = math.sqrt(4 * power / (count * np.sum(window**2)))
    return peak * resolution, float(20 * math.log10(amplitude / CODES[-1]))


def model_sndr(parameters, level_dbfs=-3.0, clocks=65536, seed=1, frequency=TONE_HZ):
    signal, frequency = tone(level_dbfs, clocks, frequency, parameters.period, parameters.full_scale)
    record = simulate(parameters, signal, clocks, seed=seed)
    return sndr_db(record.codes, frequency, parameters.period)


def level_sweep(parameters, levels, clocks=65536, seed=1):
    return [(float(level), model_sndr(parameters, level, clocks, seed)) for level in levels]


def peak_sndr(sweep):
    """Highest SNDR of a sweep (dB)."""
    if not sweep:
        raise ModelError("the level sweep is empty")
    return max(sndr for _, sndr in sweep)


def dynamic_range(sweep, margin=20.0):
    """Level range from the 0 dB SNDR point to the level of the peak SNDR (dB).

    The 0 dB point is extrapolated at 1 dB/dB from the levels at least margin dB below the peak's level.
    """
    if not sweep:
        raise ModelError("the level sweep is empty")
    peak_level, _ = max(sweep, key=lambda item: item[1])
    low = [level - sndr for level, sndr in sweep if level <= peak_level - margin]
    if not low:
        raise ModelError(f"no level of the sweep lies {margin:g} dB below the peak at {peak_level:g} dBFS")
    return float(peak_level - np.mean(low))


def mean_code(parameters, dc_volts, clocks=128, start=None, seed=1, settle=None):
    """Mean of clocks codes for a DC input; from reset it first drops 16 settling clocks.

    Returns (mean, record); the record holds the settling clocks too.
    """
    settle = (16 if start is None else 0) if settle is None else settle
    if isinstance(settle, bool) or not isinstance(settle, (int, np.integer)) or settle < 0:
        raise ModelError(f"settle is {settle!r}, not a count")
    dc_volts = _number(dc_volts, "dc_volts")
    record = simulate(parameters, dc_volts, settle + clocks, seed=seed, start=start)
    return float(record.codes[settle:].mean()), record
