import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gavia import coefficients
from gavia.coefficients import FitError, dac2_unit_current, fit, ideal_response, plan_coefficients, pulse_to_second
from gavia.waveform import WaveformError, read_wrdata, sample

CASES = Path(__file__).parent / "cases"
TIMES = np.array([1.0, 2.0, 3.0])


def write_wrdata(path, time, value):
    path.write_text("".join(f" {t:.8e}  {v:.8e} \n" for t, v in zip(time, value)))
    return path


def ideal_files(folder, window1, window2, scale=1.0):
    time = np.linspace(0, 4.5, 4501) * coefficients.PERIOD
    _, second1 = ideal_response(window1, time / coefficients.PERIOD)
    second2 = pulse_to_second(window2, time / coefficients.PERIOD)
    first = write_wrdata(folder / "dac1.txt", time, scale * coefficients.UNIT_V2 * second1)
    other = write_wrdata(folder / "dac2.txt", time, coefficients.UNIT_V2 * second2)
    return first, other


# nrz and the architecture's windows

def test_full_period_nrz_gives_one_and_one_and_a_half():
    k1, k2 = plan_coefficients((0.0, 1.0), (0.0, 1.0))
    assert k1 == pytest.approx(1.0, abs=1e-9)
    assert k2 == pytest.approx(1.5, abs=1e-9)


def test_plan_windows():
    k1, k2 = plan_coefficients()
    assert k1 == pytest.approx(1.538, abs=5e-4)
    assert k2 == pytest.approx(1.900, abs=5e-4)


def test_swapped_windows_are_told_apart():
    k1, k2 = plan_coefficients(coefficients.PULSE2, coefficients.PULSE1)
    assert k1 != pytest.approx(1.538, abs=0.01)
    assert k2 != pytest.approx(1.900, abs=0.01)


def test_fit_from_files_through_the_reader(tmp_path):
    first, other = ideal_files(tmp_path, (0.0, 1.0), (0.0, 1.0))
    response1 = coefficients.read_response(first, 0.0)
    response2 = coefficients.read_response(other, 0.0)
    k1, k2 = fit(response1, response2)
    assert (k1, k2) == (pytest.approx(1.0, abs=1e-3), pytest.approx(1.5, abs=1e-3))


def test_doubled_first_response_halves_k1(tmp_path):
    first, other = ideal_files(tmp_path, (0.0, 1.0), (0.0, 1.0), scale=2.0)
    k1, k2 = fit(coefficients.read_response(first, 0.0), coefficients.read_response(other, 0.0))
    assert k1 == pytest.approx(0.5, abs=1e-3)
    assert k2 == pytest.approx(1.5, abs=1e-3)


def test_inverted_response_flips_the_sign(tmp_path):
    first, other = ideal_files(tmp_path, (0.0, 1.0), (0.0, 1.0), scale=-1.0)
    k1, _ = fit(coefficients.read_response(first, 0.0), coefficients.read_response(other, 0.0))
    assert k1 == pytest.approx(-1.0, abs=1e-3)


def test_late_edge_moves_the_fit(tmp_path):
    first, other = ideal_files(tmp_path, (0.0, 1.0), (0.0, 1.0))
    k1, k2 = fit(coefficients.read_response(first, 0.25 * coefficients.PERIOD),
                 coefficients.read_response(other, 0.25 * coefficients.PERIOD))
    assert abs(k2 - 1.5) > 0.1 or abs(k1 - 1.0) > 0.1


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_ngspice_ideal_integrators(tmp_path):
    deck = tmp_path / "ideal_nrz.sp"
    shutil.copy(CASES / "ideal_nrz.sp", deck)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:]
    output = tmp_path / "lc.spice"
    assert coefficients.main([str(tmp_path / "dac1.txt"), str(tmp_path / "dac2.txt"),
                              "--start", str(coefficients.PERIOD), "--output", str(output)]) == 0
    text = output.read_text()
    assert "fitted k1 = 1.0000, k2 = 1.5000" in text
    assert coefficients.read_scales(output) == (pytest.approx(1.0, abs=1e-3), pytest.approx(1.5, abs=1e-3))


# dac2 unit current

def test_dac2_unit_current_at_two_picofarads():
    assert dac2_unit_current(1.900, 2e-12) == pytest.approx(3.65e-6, rel=5e-3)


def test_dac2_unit_current_scales_with_c2():
    assert dac2_unit_current(1.900, 4e-12) == pytest.approx(2 * dac2_unit_current(1.900, 2e-12))


# garbled input

def test_missing_sample_fails(tmp_path):
    time = np.linspace(0, 2.5, 251) * coefficients.PERIOD
    path = write_wrdata(tmp_path / "short.txt", time, time)
    with pytest.raises(WaveformError, match="outside the record"):
        coefficients.read_response(path, 0.0)


def test_nan_fails(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text(" 0.0 0.0\n 1e-9 nan\n 2e-9 0.1\n")
    with pytest.raises(WaveformError, match="finite"):
        read_wrdata(path)


def test_time_not_increasing_fails(tmp_path):
    path = tmp_path / "back.txt"
    path.write_text(" 0.0 0.0\n 2e-9 0.1\n 1e-9 0.2\n")
    with pytest.raises(WaveformError, match="does not increase"):
        read_wrdata(path)


def test_wrong_length_fails():
    with pytest.raises(FitError, match="need 3 samples"):
        fit([1.0, 2.0], [1.0, 1.0])


def test_rank_deficient_pair_fails():
    with pytest.raises(FitError, match="not independent"):
        fit([1.0, 2.0, 3.0], [2.0, 4.0, 6.0])


def test_not_ngspice_output_fails(tmp_path):
    path = tmp_path / "log.txt"
    path.write_text("Circuit: something\nDoing analysis at TEMP = 27\n")
    with pytest.raises(WaveformError, match="not ngspice wrdata"):
        read_wrdata(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")


def test_odd_column_count_fails(tmp_path):
    path = tmp_path / "three.txt"
    path.write_text(" 0 0 0\n 1 1 1\n")
    with pytest.raises(WaveformError, match="pairs"):
        read_wrdata(path)


def test_main_reports_garbled_input(tmp_path, capsys):
    path = tmp_path / "log.txt"
    path.write_text("not a waveform\n")
    assert coefficients.main([str(path), str(path), "--start", "0", "--output", str(tmp_path / "out.spice")]) == 1
    assert "not ngspice wrdata" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_sample_interpolates():
    assert sample([0.0, 1.0], [0.0, 2.0], [0.25])[0] == pytest.approx(0.5)
    assert math.isclose(sample([0.0, 1.0, 2.0], [0.0, 2.0, 2.0], [1.5])[0], 2.0)
