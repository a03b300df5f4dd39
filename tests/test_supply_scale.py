import math
from pathlib import Path

import numpy as np
import pytest

from gavia.supply_scale import ScaleError, modulation, read_windows

CASES = Path(__file__).parent / "cases"
PERIOD = 31.25e-9
RIPPLE_HZ = 300e3
RIPPLE = 0.010
FULL_SCALE = -7.7e-13


def record(scale_size, scale_deg, offset_size=0.0, offset_deg=0.0, first=32, count=107):
    """Charges of alternating codes whose scale and offset move at the ripple, sizes at its peak."""
    clocks = np.arange(first, first + count)
    signs = np.where(clocks % 2 == 0, 1, -1)
    centres = (clocks + 0.425) * PERIOD
    angle = 2 * np.pi * RIPPLE_HZ * centres
    scale = 1 + scale_size * np.sin(angle + math.radians(scale_deg))
    offset = 0.002 + offset_size * np.sin(angle + math.radians(offset_deg))
    return FULL_SCALE * (signs * scale + offset), signs, centres


@pytest.mark.parametrize("size, degrees", [(0.00107, 140.0), (0.00107, -140.0), (0.0005, 0.0), (0.002, 90.0)])
def test_known_scale_modulation_reads_back(size, degrees):
    found = modulation(*record(size, degrees, offset_size=0.0003, offset_deg=30.0), RIPPLE_HZ, RIPPLE)
    assert found.full_scale == pytest.approx(FULL_SCALE, rel=1e-9)
    assert found.magnitude * RIPPLE == pytest.approx(size, rel=1e-6)
    assert found.phase_deg == pytest.approx(degrees, abs=1e-4)
    offset = math.hypot(found.offset_in_phase, found.offset_quadrature) * RIPPLE
    assert offset == pytest.approx(0.0003, rel=1e-6)


def test_scale_with_the_supply_and_against_it():
    along = modulation(*record(0.001, 0.0), RIPPLE_HZ, RIPPLE)
    against = modulation(*record(0.001, 180.0), RIPPLE_HZ, RIPPLE)
    assert along.in_phase == pytest.approx(0.1, rel=1e-6) and abs(along.quadrature) < 1e-9
    assert against.in_phase == pytest.approx(-0.1, rel=1e-6) and abs(against.quadrature) < 1e-9


def test_offset_alone_moves_no_scale():
    found = modulation(*record(0.0, 0.0, offset_size=0.001, offset_deg=0.0), RIPPLE_HZ, RIPPLE)
    assert found.magnitude < 1e-9
    assert found.offset_in_phase == pytest.approx(0.1, rel=1e-6)


def test_codes_read_the_other_way_flip_the_full_scale_only():
    charges, signs, centres = record(0.001, 140.0)
    found = modulation(charges, -signs, centres, RIPPLE_HZ, RIPPLE)
    assert found.full_scale == pytest.approx(-FULL_SCALE, rel=1e-9)
    assert found.phase_deg == pytest.approx(140.0, abs=1e-4)


def test_a_ripple_read_at_double_the_volts_halves():
    found = modulation(*record(0.001, 0.0), RIPPLE_HZ, 2 * RIPPLE)
    assert found.in_phase == pytest.approx(0.05, rel=1e-6)


def test_windows_of_the_case_log():
    text = (CASES / "ripple_run.txt").read_text()
    assert read_windows(text, 1, 32, 4) == pytest.approx([-7.70328e-13, 7.7016e-13, -7.70309e-13, 7.70158e-13])
    assert read_windows(text, 2, 32, 3) == pytest.approx([-5.90082e-13, 5.9962e-13, -5.90077e-13])


@pytest.mark.parametrize("dac, first, count, message", [
    (1, 32, 5, "no figure dac1_window_36"),
    (2, 32, 4, "dac2_window_35 is not a finite number"),
    (3, 32, 1, "no figure dac3_window_32"),
    (1, 31, 2, "no figure dac1_window_31"),
    (1, 32, 0, "not a positive number"),
])
def test_missing_or_garbled_windows_fail(dac, first, count, message):
    text = (CASES / "ripple_run.txt").read_text()
    with pytest.raises(ScaleError, match=message):
        read_windows(text, dac, first, count)


def test_empty_output_fails():
    with pytest.raises(ScaleError, match="no figure"):
        read_windows("", 1, 0, 1)


def test_shuffled_windows_fail():
    charges, signs, centres = record(0.001, 140.0)
    shuffled = np.random.default_rng(1).permutation(charges)
    with pytest.raises(ScaleError, match="stray"):
        modulation(shuffled, signs, centres, RIPPLE_HZ, RIPPLE)


def test_one_code_alone_fails():
    charges, signs, centres = record(0.001, 140.0)
    with pytest.raises(ScaleError, match="codes"):
        modulation(charges, np.ones_like(signs), centres, RIPPLE_HZ, RIPPLE)


def test_a_record_shorter_than_a_period_fails():
    with pytest.raises(ScaleError, match="period"):
        modulation(*record(0.001, 140.0, count=90), RIPPLE_HZ, RIPPLE)


@pytest.mark.parametrize("change, message", [
    (lambda c, s, t: (c[:-1], s, t), "one length"),
    (lambda c, s, t: (np.where(np.arange(c.size) == 5, np.nan, c), s, t), "finite"),
    (lambda c, s, t: (c, 3 * s, t), "codes"),
    (lambda c, s, t: (np.zeros_like(c), s, t), "same charge"),
])
def test_garbled_records_fail(change, message):
    with pytest.raises(ScaleError, match=message):
        modulation(*change(*record(0.001, 140.0)), RIPPLE_HZ, RIPPLE)


def test_no_ripple_cannot_be_read_back():
    with pytest.raises(ScaleError, match="cannot be read back"):
        modulation(*record(0.001, 140.0), RIPPLE_HZ, 0.0)
