import numpy as np
import pytest

from gavia import input_noise


def pwl_points(text):
    rows = [line[1:].split() for line in text.splitlines() if line.startswith("+ ") and line.strip() != "+ )"]
    return np.array([[float(time), float(value)] for time, value in rows])


def test_level_and_seed():
    values = input_noise.samples(3, 20000, 400e-6)
    assert np.std(values) == pytest.approx(400e-6, rel=0.03)
    assert abs(np.mean(values)) < 2e-5
    assert np.array_equal(values, input_noise.samples(3, 20000, 400e-6))
    assert not np.array_equal(values, input_noise.samples(4, 20000, 400e-6))


def test_each_value_holds_for_its_clock():
    points = pwl_points(input_noise.subcircuit([1e-3, -2e-3, 5e-4]))
    period = input_noise.PERIOD
    assert points[0].tolist() == [0, 0]
    assert points[2] == pytest.approx([period, 1e-3])
    assert points[3] == pytest.approx([period + input_noise.EDGE, -2e-3])
    assert points[4] == pytest.approx([2 * period, -2e-3])
    assert points[-1] == pytest.approx([3 * period, 5e-4])
    assert np.all(np.diff(points[:, 0]) > 0)


def test_bad_arguments_fail(tmp_path):
    with pytest.raises(ValueError):
        input_noise.samples(1, 0, 400e-6)
    with pytest.raises(ValueError):
        input_noise.samples(1, 10, float("nan"))
    assert input_noise.main(["1", str(tmp_path / "noise.spice"), "--clocks", "0"]) == 2
    assert not (tmp_path / "noise.spice").exists()


def test_writes_a_subcircuit(tmp_path):
    path = tmp_path / "noise.spice"
    assert input_noise.main(["2", str(path), "--clocks", "4"]) == 0
    text = path.read_text()
    assert ".subckt input_noise PLUS MINUS" in text and text.rstrip().endswith(".ends")
    assert len(pwl_points(text)) == 9
