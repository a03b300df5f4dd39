import math
from dataclasses import replace

import numpy as np
import pytest

from gavia import model
from gavia.coefficients import ideal_response, plan_coefficients, pulse_to_second
from gavia.model import (CODES, Integrator, ModelError, State, cell_error, dynamic_range, even_order_levels,
                         ideal_parameters, loop_filter_samples, mean_code, model_sndr, next_pointer, peak_sndr,
                         positive_cells, simulate, sndr_db, static_levels, tone, tone_level, unit_v1)

PERIOD = model.PERIOD
CLOCKS = 65536
UNIT = 0.060


@pytest.fixture(scope="module")
def ideal():
    return ideal_parameters()


@pytest.fixture(scope="module")
def ideal_run(ideal):
    signal, frequency = tone(-3.0, CLOCKS)
    record = simulate(ideal, signal, CLOCKS)
    return record, frequency, sndr_db(record.codes, frequency, PERIOD)


def with_first(parameters, **changes):
    return replace(parameters, first=replace(parameters.first, **changes))


def with_second(parameters, **changes):
    return replace(parameters, second=replace(parameters.second, **changes))


def with_dac1(parameters, **changes):
    return replace(parameters, dac1=replace(parameters.dac1, **changes))


def with_dac2(parameters, **changes):
    return replace(parameters, dac2=replace(parameters.dac2, **changes))


def in_band_bins(count, frequency):
    """Noise bins of sndr_db: band up to 500 kHz, DC bins 0 to 2 and the signal's 5 bins left out."""
    resolution = 1.0 / (count * PERIOD)
    signal_bin = round(frequency / resolution)
    last = int(500e3 / resolution)
    keep = np.ones(last + 1, dtype=bool)
    keep[:3] = False
    keep[signal_bin - 2:signal_bin + 3] = False
    return keep, signal_bin


def hann_power(sequence):
    window = np.hanning(len(sequence) + 1)[:-1]
    return np.abs(np.fft.rfft(np.asarray(sequence, dtype=float) * window)) ** 2


def quantize_units(value):
    return 3 if value >= 2 else 1 if value >= 0 else -1 if value >= -2 else -3


# ideal blocks

def test_ideal_parameters_follow_full_scale_and_the_fit(ideal):
    assert ideal.dac1.unit_current == pytest.approx(0.5 / (3 * 0.65 * 20e3), rel=1e-12)
    assert ideal.dac1.unit_current / 2 == pytest.approx(6.41e-6, rel=1e-3)
    assert ideal.dac2.unit_current / 2 == pytest.approx(3.65e-6, rel=2e-3)
    assert ideal.second.resistor == pytest.approx(14.43e3, rel=1e-3)
    assert unit_v1(ideal) == pytest.approx(0.0554, rel=1e-3)


def test_ideal_loop_filter_is_the_prototype(ideal):
    assert loop_filter_samples(ideal) == pytest.approx(-UNIT * np.array([2.0, 3.0, 4.0]), abs=1e-12)


def test_loop_filter_follows_the_windows(ideal):
    window1, window2 = (0.20, 0.60), (0.30, 0.90)
    moved = with_dac2(with_dac1(ideal, window=window1), window=window2)
    k1, k2 = plan_coefficients()
    times = np.array([1.0, 2.0, 3.0])
    expected = k1 * ideal_response(window1, times)[1] + k2 * pulse_to_second(window2, times)
    assert loop_filter_samples(moved) == pytest.approx(-UNIT * expected, abs=1e-12)


def test_each_dac_alone(ideal):
    times = np.array([1.0, 2.0, 3.0])
    k1, k2 = plan_coefficients()
    first = loop_filter_samples(with_dac2(ideal, levels=(0, 0, 0, 0)))
    second = loop_filter_samples(with_dac1(ideal, levels=(0, 0, 0, 0)))
    assert first == pytest.approx(-UNIT * k1 * ideal_response((0.10, 0.75), times)[1], abs=1e-12)
    assert second == pytest.approx(-UNIT * k2 * pulse_to_second((0.10, 0.85), times), abs=1e-12)


def test_ideal_sqnr_and_a_discrete_time_loop(ideal_run):
    record, frequency, sqnr = ideal_run
    signal, _ = tone(-3.0, CLOCKS)
    units = 3 * signal(np.arange(CLOCKS) * PERIOD) / 0.5

    # error feedback with ntf (1 - z^-1)^2, thresholds at 0 and +-2 units
    codes = np.empty(CLOCKS)
    last = before = 0.0
    for clock, value in enumerate(units):
        wanted = value - 2 * last + before
        codes[clock] = quantize_units(wanted)
        before, last = last, codes[clock] - wanted
    reference = sndr_db(codes, frequency, PERIOD)

    assert reference == pytest.approx(69.0, abs=0.5)
    assert sqnr == pytest.approx(69.0, abs=0.5)
    assert sqnr == pytest.approx(reference, abs=0.5)


def test_ideal_states_stay_within_the_architecture_bounds(ideal, ideal_run):
    record = ideal_run[0]
    assert np.abs(record.v1).max() / unit_v1(ideal) < 5.3
    assert np.abs(record.v2).max() / UNIT < 5.3
    assert np.abs(record.v2).max() < 0.33


def test_ideal_tone_comes_out_at_its_level_and_bin(ideal_run):
    record, frequency, _ = ideal_run
    found, level = tone_level(record.codes, PERIOD)
    assert found == frequency
    assert round(frequency * CLOCKS * PERIOD) == 205
    assert level == pytest.approx(-3.0, abs=0.03)


# spectra

def test_tone_is_coherent_on_an_odd_bin():
    _, frequency = tone(-3.0, CLOCKS)
    cycles = frequency * CLOCKS * PERIOD
    assert cycles == pytest.approx(round(cycles), abs=1e-9)
    assert round(cycles) % 2 == 1
    with pytest.raises(ModelError, match="well inside"):
        tone(-3.0, CLOCKS, frequency=450e3)


def test_synthetic_tone_and_noise_through_sndr():
    count = 16384
    _, frequency = tone(-6.0, count)
    time = np.arange(count) * PERIOD
    amplitude = 3 * 10 ** (-6 / 20)
    sigma = 0.05
    noise = np.random.default_rng(7).standard_normal(count) * sigma
    codes = amplitude * np.sin(2 * np.pi * frequency * time + 0.4) + noise
    keep, signal_bin = in_band_bins(count, frequency)
    expected = 10 * math.log10((amplitude**2 / 2) / (sigma**2 * 2 * keep.sum() / count))

    assert sndr_db(codes, frequency, PERIOD) == pytest.approx(expected, abs=0.5)
    found, level = tone_level(codes, PERIOD)
    assert found == pytest.approx(frequency)
    assert level == pytest.approx(-6.0, abs=0.05)
    assert signal_bin % 2 == 1


def test_harmonics_count_as_distortion():
    count = 16384
    _, frequency = tone(-3.0, count)
    time = np.arange(count) * PERIOD
    clean = 2 * np.sin(2 * np.pi * frequency * time)
    second = 0.002 * np.sin(4 * np.pi * frequency * time)
    assert sndr_db(clean + second, frequency, PERIOD) == pytest.approx(60.0, abs=0.01)
    assert sndr_db(clean + second + 0.5, frequency, PERIOD) == pytest.approx(60.0, abs=0.01)


def test_dynamic_range_from_a_sweep():
    sweep = [(-80.0, -1.0), (-60.0, 19.5), (-40.0, 39.0), (-20.0, 58.0), (-6.0, 68.0), (-3.0, 69.0), (0.0, 55.0)]
    assert peak_sndr(sweep) == 69.0
    assert dynamic_range(sweep) == pytest.approx(-3.0 + (79.0 + 79.5 + 79.0) / 3)
    with pytest.raises(ModelError, match="below the peak"):
        dynamic_range([(-6.0, 68.0), (-3.0, 69.0)])


# dac1 even-order error against a direct calculation

@pytest.mark.parametrize("error, table", [(0.005, 63.8), (0.0025, 67.1)])
def test_even_order_error_costs_its_in_band_power(ideal, ideal_run, error, table):
    record, frequency, _ = ideal_run
    keep, signal_bin = in_band_bins(CLOCKS, frequency)
    spectrum = hann_power(record.codes)
    signal = spectrum[signal_bin - 2:signal_bin + 3].sum()
    noise = spectrum[:keep.size][keep].sum()
    mistake = hann_power(error * np.isin(record.codes, (-1, 1)))[:keep.size][keep].sum()
    direct = 10 * math.log10(signal / (noise + mistake))

    measured = model_sndr(with_dac1(ideal, levels=even_order_levels(error)))
    # the direct figure takes the codes of the run without the error, whose 1,000 in-band bins scatter by
    # about 0.2 dB from run to run, and it leaves out the cross term of the two noises, so 0.5 dB is allowed
    assert measured == pytest.approx(direct, abs=0.5)
    assert measured == pytest.approx(table, abs=0.5)


def test_even_order_levels():
    assert even_order_levels(0.005) == (-3.0, -0.995, 1.005, 3.0)


# dac1 cells and rotation

BOUND_CELLS = (0.003, 0.0, -0.003)


def test_rotation_keeps_the_ideal_figure(ideal, ideal_run):
    rotated = replace(with_dac1(ideal, cells=BOUND_CELLS), rotation=True)
    assert model_sndr(rotated) == pytest.approx(ideal_run[2], abs=0.5)


def test_static_cells_cost_what_a_discrete_time_loop_says(ideal, ideal_run):
    static = with_dac1(ideal, cells=BOUND_CELLS)
    measured = model_sndr(static)
    signal, frequency = tone(-3.0, CLOCKS)
    units = 3 * signal(np.arange(CLOCKS) * PERIOD) / 0.5

    # ntf (1 - z^-1)^2 around a feedback that carries each code's static level error
    error = {code: level - code for code, level in zip(CODES, static_levels(BOUND_CELLS))}
    codes = np.empty(CLOCKS)
    last = before = 0.0
    for clock, value in enumerate(units):
        wanted = value - 2 * last + before
        codes[clock] = quantize_units(wanted)
        before, last = last, codes[clock] + error[codes[clock]] - wanted
    reference = sndr_db(codes, frequency, PERIOD)

    assert measured == pytest.approx(reference, abs=0.5)
    assert measured < ideal_run[2] - 5.0
    assert model_sndr(replace(static, rotation=True)) > measured + 5.0


def test_static_order_gives_the_static_levels(ideal):
    levels = static_levels(BOUND_CELLS)
    assert levels == pytest.approx((-3.0, -0.994, 1.006, 3.0), abs=1e-12)
    assert (levels[1] + 1 + levels[2] - 1) / 2 == pytest.approx(BOUND_CELLS[0] - BOUND_CELLS[2], abs=1e-12)

    cells = (0.004, -0.001, 0.002)
    signal, _ = tone(-3.0, 4096)
    by_cells = simulate(with_dac1(ideal, cells=cells), signal, 4096)
    by_levels = simulate(with_dac1(ideal, levels=static_levels(cells)), signal, 4096)
    assert np.array_equal(by_cells.codes, by_levels.codes)
    assert by_cells.v2 == pytest.approx(by_levels.v2, abs=1e-12)
    assert not by_cells.pointers.any()


def test_pointer_sequence_by_hand():
    codes = [1, -1, 3, -3, 1, 1, -1, -1, -1, 3, 1]
    positives = [(0, 1), (2,), (0, 1, 2), (), (0, 1), (2, 0), (1,), (2,), (0,), (1, 2, 0), (1, 2)]
    pointers = [0, 2, 0, 0, 0, 2, 1, 2, 0, 1, 1, 0]
    pointer = 0
    for clock, code in enumerate(codes):
        assert pointer == pointers[clock]
        assert positive_cells(code, pointer) == positives[clock]
        pointer = next_pointer(code, pointer)
    assert pointer == pointers[-1]
    assert positive_cells(1) == (0, 1) and positive_cells(-1) == (0,) and positive_cells(-3) == ()


def test_pointer_steps_through_a_run(ideal):
    rotated = replace(ideal, rotation=True)
    signal, _ = tone(-3.0, 2048)
    record = simulate(rotated, signal, 2048, start=State(0.0, 0.0, 1, pointer=1))
    assert record.pointers[0] == 1
    for clock, code in enumerate(record.codes):
        assert record.pointers[clock + 1] == next_pointer(int(code), int(record.pointers[clock]))
    assert record.final.pointer == record.pointers[-1]
    assert set(record.pointers) == {0, 1, 2}


@pytest.mark.parametrize("rotation, pointer, level", [(True, 2, 0.8), (True, 0, 1.4), (False, 2, 1.4), (True, 1, 1.0)])
def test_cells_set_the_first_integrator_step(ideal, rotation, pointer, level):
    # code +1 sends two cells positive: from pointer 2 cells 2 and 0 (0.8), from 1 cells 1 and 2 (1.0)
    cells = (0.1, 0.2, -0.1)
    assert cell_error(cells, 1, pointer if rotation else 0) == pytest.approx(level - 1, abs=1e-12)
    chosen = replace(with_dac1(ideal, cells=cells), rotation=rotation)
    record = simulate(chosen, 0.0, 1, start=State(0.0, 0.0, 1, pointer=pointer))
    assert record.v1[1] == pytest.approx(level * unit_v1(ideal), rel=1e-9)
    assert record.pointers[1] == ((pointer + 2) % 3 if rotation else 0)


# parameters moved

def test_dac2_doubled_against_a_discrete_time_loop(ideal, ideal_run):
    measured = model_sndr(with_dac2(ideal, unit_current=2 * ideal.dac2.unit_current))
    signal, frequency = tone(-3.0, CLOCKS)
    units = 3 * signal(np.arange(CLOCKS) * PERIOD) / 0.5

    # loop-filter samples k1 (0.65 n - 0.27625) + 0.75 k2, with dac2 doubled; input through dac1's path
    k1, k2 = plan_coefficients()
    slope, step = 0.65 * k1, 0.75 * 2 * k2 - 0.27625 * k1
    sums = ramps = inputs = input_ramps = 0.0
    codes = np.empty(CLOCKS)
    for clock, value in enumerate(units):
        codes[clock] = quantize_units(input_ramps - 0.425 * inputs - slope * ramps - step * sums)
        sums += codes[clock]
        ramps += sums
        inputs += value
        input_ramps += inputs
    reference = sndr_db(codes, frequency, PERIOD)

    assert measured == pytest.approx(reference, abs=0.5)
    assert measured == pytest.approx(58.0, abs=1.5)
    assert measured < ideal_run[2] - 10


def test_lower_ota_gain_lowers_sndr(ideal):
    high = with_second(with_first(ideal, dc_gain=100.0), dc_gain=100.0)
    low = with_second(with_first(ideal, dc_gain=10.0), dc_gain=10.0)
    assert model_sndr(low) < model_sndr(high) - 3.0


def test_lower_ota_bandwidth_lowers_sndr(ideal):
    slow = with_second(with_first(ideal, unity_gain_hz=30e6), unity_gain_hz=30e6)
    slower = with_second(with_first(ideal, unity_gain_hz=10e6), unity_gain_hz=10e6)
    assert model_sndr(slower) < model_sndr(slow) - 2.0


def test_finite_bandwidth_leaks_dac2_charge_through_r2(ideal):
    bandwidth = 80e6
    quiet = with_dac1(ideal, levels=(0, 0, 0, 0))
    slow = with_second(quiet, unity_gain_hz=bandwidth)
    share = 2 * math.pi * bandwidth * ideal.second.resistor * ideal.second.capacitor
    ratio = loop_filter_samples(slow)[2] / loop_filter_samples(quiet)[2]
    assert ratio == pytest.approx(share / (share + 1), abs=1e-6)


def test_finite_gain_makes_the_integrator_leak(ideal):
    gain = 300.0
    lossy = with_second(with_dac1(ideal, levels=(0, 0, 0, 0)), dc_gain=gain)
    samples = loop_filter_samples(lossy)
    constant = (gain + 1) * ideal.second.resistor * ideal.second.capacitor
    assert samples[2] / samples[1] == pytest.approx(math.exp(-PERIOD / constant), rel=1e-9)


def test_noise_enters_at_its_in_band_rms(ideal):
    noisy = replace(ideal, noise_uv_rms=1000.0)
    signal_rms = 0.5 * 10 ** (-3 / 20) / math.sqrt(2)
    assert model_sndr(noisy) == pytest.approx(20 * math.log10(signal_rms / 1e-3), abs=0.5)
    assert model_sndr(replace(ideal, noise_uv_rms=60.0)) < model_sndr(replace(ideal, noise_uv_rms=20.0)) - 1.0


def test_jitter_costs_the_charge_of_both_dac1_edges(ideal, ideal_run):
    jitter = 100e-12
    signal, frequency = tone(-3.0, CLOCKS)
    record = simulate(replace(ideal, jitter_s_rms=jitter), signal, CLOCKS)
    measured = sndr_db(record.codes, frequency, PERIOD)

    # each clock's charge error is level x Iu1 x (late close - late open), as input volts over R1
    step = ideal.dac1.unit_current * ideal.first.resistor * jitter / PERIOD
    keep, _ = in_band_bins(CLOCKS, frequency)
    power = 2 * step**2 * np.mean(record.codes.astype(float) ** 2) * 2 * keep.sum() / CLOCKS
    signal_power = (0.5 * 10 ** (-3 / 20)) ** 2 / 2
    quantization = signal_power / 10 ** (ideal_run[2] / 10)
    expected = 10 * math.log10(signal_power / (quantization + power))
    assert measured == pytest.approx(expected, abs=0.5)


def test_ripple_enters_as_an_input_tone(ideal):
    count = 16384
    frequency = 153 / (count * PERIOD)
    rippled = replace(ideal, ripple_gain=1.0, ripple_volts=0.010, ripple_hz=frequency)
    record = simulate(rippled, 0.0, count)
    found, level = tone_level(record.codes, PERIOD)
    assert found == pytest.approx(frequency)
    assert level == pytest.approx(20 * math.log10(0.010 / 0.5), abs=0.1)


def test_dac1_scale_ripple_gives_sidebands_of_half_its_size(ideal):
    # the loop divides the input by DAC1's scale, so a 1 % change gives each sideband 0.5 % of the tone
    count = CLOCKS
    ripple_hz = 615 / (count * PERIOD)
    rippled = replace(with_dac1(ideal, supply_scale=(1.0, 0.0)), ripple_volts=0.010, ripple_hz=ripple_hz)
    signal, frequency = tone(-3.0, count)
    codes = simulate(rippled, signal, count).codes
    window = np.hanning(count + 1)[:-1]
    spectrum = np.abs(np.fft.rfft(codes * window)) ** 2
    tone_bin = round(frequency * count * PERIOD)

    def power(centre):
        return spectrum[centre - 2:centre + 3].sum()

    for sideband in (615 - tone_bin, 615 + tone_bin):
        assert 10 * math.log10(power(sideband) / power(tone_bin)) == pytest.approx(20 * math.log10(0.005), abs=0.3)
    assert 10 * math.log10(power(615) / power(tone_bin)) < -70


@pytest.mark.parametrize("supply_scale, along, across", [((1.0, 0.0), -1.0, 0.0), ((-1.0, 0.0), 1.0, 0.0),
                                                          ((0.0, 1.0), 0.0, -1.0)])
def test_dac1_scale_moves_a_dc_code_against_itself(ideal, supply_scale, along, across):
    count = 16384
    ripple_hz = 153 / (count * PERIOD)
    rippled = replace(with_dac1(ideal, supply_scale=supply_scale), ripple_volts=0.010, ripple_hz=ripple_hz)
    codes = simulate(rippled, 0.3, count).codes
    angle = 2 * np.pi * ripple_hz * (np.arange(count) + 0.5) * PERIOD
    mean = codes.mean()
    in_phase = 2 * np.mean(codes * np.sin(angle)) / (0.010 * mean)
    quadrature = 2 * np.mean(codes * np.cos(angle)) / (0.010 * mean)
    assert mean == pytest.approx(1.8, abs=0.01)
    assert in_phase == pytest.approx(along, abs=0.15)
    assert quadrature == pytest.approx(across, abs=0.15)


def test_dac_scale_needs_the_ripple(ideal):
    plain = simulate(ideal, 0.3, 1024).codes
    scaled = simulate(with_dac1(ideal, supply_scale=(1.0, 1.0)), 0.3, 1024).codes
    assert np.array_equal(plain, scaled)


def test_swapped_thresholds_are_an_error(ideal):
    with pytest.raises(ModelError, match="rising order"):
        simulate(replace(ideal, thresholds=(0.12, 0.0, -0.12)), 0.0, 16)


# dc input

def test_mean_code_from_reset(ideal):
    mean, record = mean_code(ideal, 0.3)
    assert mean * 128 == 230
    assert record.codes.size == 144


def test_code_sum_follows_the_first_state(ideal):
    _, record = mean_code(ideal, 0.3, clocks=2048, settle=0)
    expected = 2048 * 1.8 + (record.v1[-1] - record.v1[0]) / unit_v1(ideal)
    assert record.codes.sum() == pytest.approx(expected, abs=1e-6)


def test_mean_code_follows_r1_and_dac1(ideal):
    base, _ = mean_code(ideal, 0.3, clocks=2048)
    wider, _ = mean_code(with_first(ideal, resistor=40e3), 0.3, clocks=2048)
    stronger, _ = mean_code(with_dac1(ideal, unit_current=1.25 * ideal.dac1.unit_current), 0.3, clocks=2048)
    assert base == pytest.approx(1.8, abs=0.005)
    assert wider == pytest.approx(0.9, abs=0.005)
    assert stronger == pytest.approx(1.8 / 1.25, abs=0.005)


def test_offsets(ideal):
    first, _ = mean_code(with_first(ideal, offset=0.005), 0.0, clocks=4096)
    second, _ = mean_code(with_second(ideal, offset=0.005), 0.0, clocks=4096)
    assert first == pytest.approx(3 * 0.005 / 0.5, abs=0.002)
    assert second == pytest.approx(0.0, abs=0.002)


def test_start_state_resumes_a_run(ideal):
    record = simulate(ideal, 0.17, 200)
    start = State(record.v1[100], record.v2[100], int(record.codes[100]))
    resumed = simulate(ideal, 0.17, 100, start=start)
    assert np.array_equal(resumed.codes, record.codes[100:])
    assert resumed.v2 == pytest.approx(record.v2[100:], abs=1e-12)
    mean, _ = mean_code(ideal, 0.17, clocks=100, start=start)
    assert mean == record.codes[100:].mean()
    assert resumed.final == record.final


def test_start_code_drives_the_first_clock(ideal):
    up = simulate(ideal, 0.0, 1, start=State(0.0, 0.0, 3))
    down = simulate(ideal, 0.0, 1, start=State(0.0, 0.0, -3))
    assert up.codes[0] == 3 and down.codes[0] == -3
    assert up.v2[1] == pytest.approx(-3 * UNIT * 2.0, abs=1e-12)
    assert down.v2[1] == pytest.approx(3 * UNIT * 2.0, abs=1e-12)


# against a direct integration of the circuit equations

def test_clock_map_against_direct_integration(ideal):
    from scipy.integrate import solve_ivp

    parameters = replace(
        ideal,
        first=Integrator(20e3, 4.7e-12, dc_gain=400.0, unity_gain_hz=90e6, offset=2e-3),
        second=Integrator(ideal.second.resistor, 2e-12, dc_gain=math.inf, unity_gain_hz=120e6, offset=-3e-3),
        dac1=replace(ideal.dac1, levels=(-3.02, -0.99, 1.01, 2.97)),
        dac2=replace(ideal.dac2, levels=(-3.1, -1.0, 1.05, 3.0)),
    )
    frequency = 200e3

    def signal(time):
        return 0.3 * np.sin(2 * np.pi * frequency * np.asarray(time) + 0.5)

    clocks = 24
    record = simulate(parameters, signal, clocks, start=State(0.05, -0.04, 1))
    first, second = parameters.first, parameters.second
    omega1, omega2 = 2 * math.pi * first.unity_gain_hz, 2 * math.pi * second.unity_gain_hz

    def slope(time, state, current1, current2):
        node1, out1, node2, out2 = state
        d_out1 = -omega1 / first.dc_gain * out1 - omega1 * (node1 + first.offset)
        d_out2 = -omega2 * (node2 + second.offset)
        d_node1 = ((signal(time) - node1) / first.resistor + current1) / first.capacitor + d_out1
        d_node2 = ((out1 - node2) / second.resistor + current2) / second.capacitor + d_out2
        return [d_node1, d_out1, d_node2, d_out2]

    state = [-0.05 / first.dc_gain - first.offset, 0.05, -second.offset, -0.04]
    for clock in range(clocks):
        index = (int(record.codes[clock]) + 3) // 2
        for start, stop in ((0.0, 0.10), (0.10, 0.75), (0.75, 0.85), (0.85, 1.0)):
            # dac1 sinks from the first summing node, dac2 sources into the second
            current1 = -parameters.dac1.levels[index] * parameters.dac1.unit_current * (0.10 <= start < 0.75)
            current2 = parameters.dac2.levels[index] * parameters.dac2.unit_current * (0.10 <= start < 0.85)
            span = ((clock + start) * PERIOD, (clock + stop) * PERIOD)
            done = solve_ivp(slope, span, state, args=(current1, current2), method="LSODA", rtol=1e-10, atol=1e-13)
            state = done.y[:, -1]
        assert state[1] == pytest.approx(record.v1[clock + 1], abs=1e-7)
        assert state[3] == pytest.approx(record.v2[clock + 1], abs=1e-7)


# garbled parameters

@pytest.mark.parametrize("change, message", [
    (lambda p: with_first(p, resistor=float("nan")), "first.resistor is nan"),
    (lambda p: with_first(p, capacitor=-4.7e-12), "first.capacitor"),
    (lambda p: with_second(p, resistor=None), "second.resistor is missing"),
    (lambda p: with_second(p, dc_gain=0.0), "second.dc_gain"),
    (lambda p: with_first(p, unity_gain_hz=-80e6), "first.unity_gain_hz"),
    (lambda p: with_first(p, offset=math.inf), "first.offset"),
    (lambda p: with_dac1(p, unit_current=-1e-6), "dac1.unit_current"),
    (lambda p: with_dac2(p, unit_current="3.65u"), "dac2.unit_current"),
    (lambda p: with_dac1(p, window=(0.75, 0.10)), "dac1.window"),
    (lambda p: with_dac2(p, window=(0.10, 1.20)), "dac2.window"),
    (lambda p: with_dac2(p, window=(-0.05, 0.85)), "dac2.window"),
    (lambda p: with_dac1(p, levels=(-3, -1, 1)), "dac1.levels needs 4"),
    (lambda p: with_dac1(p, levels=(-3, -1, float("nan"), 3)), r"dac1.levels\[2\]"),
    (lambda p: with_dac1(p, cells=(0.003, 0.0)), "dac1.cells needs 3"),
    (lambda p: with_dac1(p, cells=(0.003, float("nan"), 0.0)), r"dac1.cells\[1\]"),
    (lambda p: with_dac1(p, cells=(0.003, 0.0, -0.6)), r"dac1.cells\[2\] is -0.6"),
    (lambda p: with_dac2(p, cells="0.3%"), "dac2.cells"),
    (lambda p: with_dac1(p, supply_scale=(0.1,)), "dac1.supply_scale needs 2"),
    (lambda p: with_dac2(p, supply_scale=(0.1, float("nan"))), r"dac2.supply_scale\[1\]"),
    (lambda p: replace(p, rotation="high"), "rotation is 'high'"),
    (lambda p: replace(p, rotation=1), "rotation is 1"),
    (lambda p: replace(p, thresholds=(-0.12, 0.12, 0.0)), "rising order"),
    (lambda p: replace(p, thresholds=(-0.12, 0.0)), "thresholds needs 3"),
    (lambda p: replace(p, noise_uv_rms=-10.0), "noise_uv_rms"),
    (lambda p: replace(p, jitter_s_rms=float("nan")), "jitter_s_rms"),
    (lambda p: replace(p, period=0.0), "period"),
    (lambda p: replace(p, first=None), "first is None, not an Integrator"),
    (lambda p: replace(p, dac2=Integrator(1.0, 1.0)), "not a Dac"),
])
def test_garbled_parameters_fail(ideal, change, message):
    with pytest.raises(ModelError, match=message):
        simulate(change(ideal), 0.0, 4)


def test_garbled_runs_fail(ideal):
    with pytest.raises(ModelError, match="clocks"):
        simulate(ideal, 0.0, 0)
    with pytest.raises(ModelError, match="start.code"):
        simulate(ideal, 0.0, 4, start=State(0.0, 0.0, 2))
    with pytest.raises(ModelError, match="start.pointer"):
        simulate(ideal, 0.0, 4, start=State(0.0, 0.0, 1, pointer=3))
    with pytest.raises(ModelError, match="start.pointer"):
        simulate(ideal, 0.0, 4, start=State(0.0, 0.0, 1, pointer=None))
    with pytest.raises(ModelError, match="finite"):
        simulate(ideal, lambda time: np.full_like(time, np.nan), 4)
    with pytest.raises(ModelError, match="not Parameters"):
        simulate(None, 0.0, 4)
    with pytest.raises(ModelError, match="inside the band"):
        sndr_db(np.ones(1024), 0.0, PERIOD)
    assert issubclass(ModelError, ValueError)

