import math
from dataclasses import replace

import numpy as np
import pytest

from gavia import model, spectrum
from gavia.spectrum import SpectrumError

from test_model_bench import ideal_figures

PERIOD = model.PERIOD
COUNT = 2048


def window_power(count):
    window = np.hanning(count + 1)[:-1]
    return np.sum(window**2)


def sine(amplitude, cycles, count=COUNT, phase=0.0):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count + phase)


def write_codes(path, codes):
    path.write_text("".join(f"{int(code):+d}\n" for code in codes))
    return path


# records

def test_reads_a_record(tmp_path):
    codes = np.resize([3, 1, -1, -3, 1], COUNT)
    found = spectrum.read_codes(write_codes(tmp_path / "run.txt", codes))
    assert np.array_equal(found, codes)
    (tmp_path / "plain.txt").write_text("\n".join(str(code) for code in codes) + "\n")
    assert np.array_equal(spectrum.read_codes(tmp_path / "plain.txt"), codes)


@pytest.mark.parametrize("line, message", [("2", "2 is not one of"), ("1.0", "'1.0' is not a code"), ("", "'' is not a code"),
                                           ("x", "'x' is not a code")])
def test_garbled_line_fails(tmp_path, line, message):
    lines = ["1"] * COUNT
    lines[100] = line
    (tmp_path / "run.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(SpectrumError, match=rf"run.txt:101: {message}"):
        spectrum.read_codes(tmp_path / "run.txt")


@pytest.mark.parametrize("count", [COUNT - 1, COUNT + 1, 0])
def test_record_of_another_length_fails(tmp_path, count):
    path = write_codes(tmp_path / "run.txt", np.ones(count))
    with pytest.raises(SpectrumError, match=f"{count} codes, not {COUNT}"):
        spectrum.read_codes(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SpectrumError, match="cannot be read"):
        spectrum.read_codes(tmp_path / "none.txt")


def test_garbled_arrays_fail():
    with pytest.raises(SpectrumError, match="finite"):
        spectrum.periodogram(np.full(256, np.nan))
    with pytest.raises(SpectrumError, match="at least 64"):
        spectrum.periodogram(np.ones(32))
    with pytest.raises(SpectrumError, match="different lengths"):
        spectrum.averaged([np.ones(256), np.ones(512)])
    with pytest.raises(SpectrumError, match="no record"):
        spectrum.averaged([])
    with pytest.raises(SpectrumError, match="no record of"):
        spectrum.segments(np.ones(100), 128)


# levels against the floor

def test_known_tone_gives_its_level_and_bin():
    count, sigma, bin_ = 32768, 0.05, 301
    ratio_db = 20.0
    # a tone whose power stands ratio_db over the noise of one bin, sigma^2 sum(w^2) a bin
    amplitude = math.sqrt(10 ** (ratio_db / 10) * 4 * sigma**2 / count)
    codes = sine(amplitude, bin_, count) + np.random.default_rng(5).standard_normal(count) * sigma
    frequency, level = spectrum.spur(spectrum.periodogram(codes), count)
    assert frequency == pytest.approx(bin_ / (count * PERIOD))
    assert level == pytest.approx(ratio_db, abs=1.0)
    assert spectrum.level_dbfs(spectrum.tone_power(spectrum.periodogram(codes), bin_), count) == \
        pytest.approx(20 * math.log10(amplitude / 3), abs=0.5)


def test_spur_takes_the_floor_around_it():
    # noise shaped as (1 - z^-1)^2 that stands 20 dB over the white floor at the band edge, and a tone
    # 15 dB over the white floor low in band, which the band's mean floor would read 10 dB lower
    count, sigma, segments = 32768, 0.05, 8
    rng = np.random.default_rng(9)
    white = rng.standard_normal(segments * count + 2) * sigma
    gain = math.sqrt(100 / (16 * math.sin(math.pi * 500e3 * PERIOD) ** 4))
    shaped = np.diff(rng.standard_normal(segments * count + 2) * sigma * gain, n=2)
    amplitude = math.sqrt(10 ** 1.5 * 4 * sigma**2 / count)
    codes = white[2:] + shaped + amplitude * np.sin(2 * np.pi * 61 * np.arange(segments * count) / count)
    frequency, level = spectrum.idle_spur(codes, count)
    assert frequency == pytest.approx(61 / (count * PERIOD))
    assert level == pytest.approx(15.0, abs=1.5)


def test_white_record_reads_its_largest_noise_bins():
    # five bins of noise alone hold 7 dB over one; the largest of 512 after eight averages reads about 9.5 dB
    readings = [spectrum.idle_spur(np.random.default_rng(seed).standard_normal(262144), 32768)[1] for seed in (1, 2, 3)]
    assert all(8.0 < reading < 11.0 for reading in readings)


def test_harmonics_planted_at_known_levels_are_read_back():
    sigma, records = 0.02, 16
    rng = np.random.default_rng(2)
    second, third = 32.0, 24.0
    amplitudes = {order: math.sqrt(10 ** (level / 10) * 4 * sigma**2 / COUNT) for order, level in ((2, second), (3, third))}
    signal = sine(3 * 10 ** (-3 / 20), 7) + sine(amplitudes[2], 14, phase=0.3) + sine(amplitudes[3], 21, phase=1.1)
    found = spectrum.harmonics(spectrum.averaged(signal + rng.standard_normal(COUNT) * sigma for _ in range(records)),
                               COUNT, 7)
    assert found[2][0] == pytest.approx(second, abs=0.7)
    assert found[3][0] == pytest.approx(third, abs=0.7)
    assert found[2][1] == pytest.approx(20 * math.log10(amplitudes[2] / 3), abs=0.1)
    assert found[3][1] == pytest.approx(20 * math.log10(amplitudes[3] / 3), abs=0.3)


def test_harmonic_outside_the_band_fails():
    codes = sine(2.0, 7) + np.random.default_rng(1).standard_normal(COUNT) * 0.01
    with pytest.raises(SpectrumError, match="harmonic 5 at bin 35"):
        spectrum.harmonics(spectrum.periodogram(codes), COUNT, 7, orders=(2, 5))
    with pytest.raises(SpectrumError, match="signal bin 40"):
        spectrum.harmonics(spectrum.periodogram(codes), COUNT, 40)


def test_tone_figures_of_records():
    sigma = 0.02
    amplitude = 3 * 10 ** (-3 / 20)
    records = [sine(amplitude, 7, phase=seed) + np.random.default_rng(seed).standard_normal(COUNT) * sigma
               for seed in range(4)]
    figures = spectrum.tone_figures(records)
    # noise bins of the model's sndr: 3 to 32 without the signal's 5 to 9
    expected = 10 * math.log10((amplitude**2 / 2) / (sigma**2 * 2 * 25 / COUNT))
    assert figures["sndr_mean_db"] == pytest.approx(expected, abs=1.5)
    assert figures["sndr_min_db"] < figures["sndr_mean_db"] < figures["sndr_max_db"]
    assert figures["sndr_min_db"] == min(model.sndr_db(record, 7 / (COUNT * PERIOD), PERIOD) for record in records)


# the model beside the records

def test_deck_noise_is_the_model_sigma():
    chosen = replace(model.ideal_parameters(), noise_uv_rms=spectrum.noise_uv_rms(400e-6))
    assert model.noise_sigma(chosen) == pytest.approx(400e-6, rel=1e-12)
    assert spectrum.noise_uv_rms(400e-6) == pytest.approx(70.64, abs=0.01)


def test_model_records_carry_the_tone_on_bin_seven():
    records = spectrum.model_records(replace(model.ideal_parameters(), rotation=True), seeds=2)
    assert len(records) == 2 and all(record.size == COUNT for record in records)
    frequency, level = model.tone_level(records[0], PERIOD)
    assert frequency * COUNT * PERIOD == pytest.approx(7)
    assert level == pytest.approx(-3.0, abs=0.1)


def block_folder(tmp_path, figures):
    folder = tmp_path / "run"
    (folder / "spec" / "model" / "tt").mkdir(parents=True)
    text = "".join(f"{name} = {value:.9g}\n" for name, value in figures.items())
    (folder / "spec" / "model" / "tt" / "command.log").write_text(text)
    return folder


def test_nominal_parameters_from_a_run(tmp_path):
    chosen = spectrum.nominal_parameters(spectrum.block_log(block_folder(tmp_path, ideal_figures())))
    assert chosen.rotation is True and chosen.jitter_s_rms == 0 and chosen.ripple_gain == 0
    assert chosen.dac1.cells == (0.0, 0.0, 0.0)
    assert chosen.thresholds == pytest.approx((-0.12, 0.0, 0.12))
    assert model.noise_sigma(chosen) == pytest.approx(400e-6)


def test_command_prints_both_sources(tmp_path, capsys):
    records = [write_codes(tmp_path / f"run{seed}.txt", np.where(sine(2.0, 7, phase=seed) >= 0, 1, -1)) for seed in range(4)]
    folder = block_folder(tmp_path, ideal_figures())
    assert spectrum.main([str(path) for path in records] + ["--blocks", str(folder), "--seeds", "2"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert printed["records"] == "4" and printed["model_seeds"] == "2"
    for source in ("transistor", "model"):
        for name in ("sndr_mean_db", "sndr_min_db", "sndr_max_db", "hd2_db", "hd3_db"):
            assert math.isfinite(float(printed[f"{source}_{name}"]))
    assert float(printed["model_sndr_mean_db"]) > 50


def test_command_without_blocks_fails(tmp_path, capsys):
    records = [write_codes(tmp_path / "run.txt", np.resize([1, -1], COUNT))]
    assert spectrum.main([str(records[0]), "--blocks", str(tmp_path / "none")]) == 1
    assert "no command.log" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        spectrum.main([str(records[0])])


def test_command_with_a_missing_block_figure_fails(tmp_path, capsys):
    figures = ideal_figures()
    del figures["dac1_response_2"]
    records = [write_codes(tmp_path / "run.txt", np.resize([1, -1], COUNT))]
    assert spectrum.main([str(records[0]), "--blocks", str(block_folder(tmp_path, figures))]) == 1
    assert "dac1_response_2" in capsys.readouterr().err


def test_command_with_a_short_record_fails(tmp_path, capsys):
    path = write_codes(tmp_path / "run.txt", np.resize([1, -1], COUNT - 5))
    assert spectrum.main([str(path), "--blocks", str(block_folder(tmp_path, ideal_figures()))]) == 1
    assert "2043 codes" in capsys.readouterr().err
