"""Spectra of code records against the in-band noise floor, and the whole circuit's tone records against the model."""

import argparse
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import model

RECORD = 2048
SETTLE = 16
TONE_BIN = 7
TONE_DBFS = -3.0
SEEDS = 16

# the whole-circuit deck's seeded input noise, one differential sample a clock
DECK_NOISE_SIGMA = 400e-6

SIGNAL_BINS = model.SIGNAL_BINS
DC_BINS = model.DC_BINS


class SpectrumError(ValueError):
    pass


# records

def read_codes(path, count=RECORD):
    """One code (-3, -1, +1, +3) a line, exactly count of them."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SpectrumError(f"{path}: cannot be read ({error})") from None
    codes = []
    for number, line in enumerate(text.splitlines(), 1):
        word = line.strip()
        try:
            code = int(word)
        except ValueError:
            raise SpectrumError(f"{path}:{number}: {word!r} is not a code") from None
        if code not in model.CODES:
            raise SpectrumError(f"{path}:{number}: {code} is not one of {model.CODES}")
        codes.append(code)
    if len(codes) != count:
        raise SpectrumError(f"{path}: {len(codes)} codes, not {count}")
    return np.array(codes, dtype=float)


def _record(codes):
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 64:
        raise SpectrumError("a record must be one-dimensional with at least 64 codes")
    if not np.all(np.isfinite(codes)):
        raise SpectrumError("a code is not a finite number")
    return codes


def segments(codes, length):
    """Consecutive records of length codes; a remainder shorter than length is left out."""
    codes = _record(codes)
    count = codes.size // length
    if count < 1:
        raise SpectrumError(f"{codes.size} codes hold no record of {length}")
    return codes[:count * length].reshape(count, length)


# periodograms

def periodogram(codes):
    """|FFT|^2 of the record under the Hann window of the model's SNDR."""
    codes = _record(codes)
    window = np.hanning(codes.size + 1)[:-1]
    return np.abs(np.fft.rfft(codes * window)) ** 2


def averaged(records):
    records = list(records)
    if not records:
        raise SpectrumError("no record to average")
    sizes = {np.asarray(record).size for record in records}
    if len(sizes) != 1:
        raise SpectrumError(f"records of different lengths {sorted(sizes)}")
    return np.mean([periodogram(record) for record in records], axis=0)


def last_bin(count, period=model.PERIOD, band=model.BAND):
    return int(math.floor(band * count * period))


def floor(spectrum, count, period=model.PERIOD, band=model.BAND, exclude=(), around=None):
    """Mean power per bin over the band, without the DC bins and the bins of each tone in exclude;
    around (centre, reach) keeps only the bins within reach of centre."""
    last = last_bin(count, period, band)
    if spectrum.size <= last:
        raise SpectrumError("the spectrum does not reach the band edge")
    keep = np.ones(last + 1, dtype=bool)
    keep[:DC_BINS + 1] = False
    if around is not None:
        centre, reach = around
        keep[:max(centre - reach, 0)] = False
        keep[centre + reach + 1:] = False
    for centre in exclude:
        keep[max(centre - SIGNAL_BINS, 0):centre + SIGNAL_BINS + 1] = False
    if keep.sum() < 4:
        raise SpectrumError("too few noise bins in band for a floor")
    value = float(spectrum[:last + 1][keep].mean())
    if value <= 0:
        raise SpectrumError("no noise in band, so the floor is undefined")
    return value


def tone_power(spectrum, centre):
    """A tone's power: its bin and two on each side, which hold the Hann window's main lobe."""
    return float(spectrum[centre - SIGNAL_BINS:centre + SIGNAL_BINS + 1].sum())


def level_dbfs(power, count):
    """Level of a tone of that power in a record of count codes, +-3 codes being full scale."""
    window = np.hanning(count + 1)[:-1]
    amplitude = math.sqrt(4 * power / (count * np.sum(window**2)))
    return 20 * math.log10(max(amplitude, 1e-30) / model.CODES[-1])


def harmonics(spectrum, count, signal_bin, orders=(2, 3), period=model.PERIOD, band=model.BAND):
    """Each harmonic's power over the floor per bin (dB), and its level (dBFS).

    The floor leaves out the signal and every harmonic in band.
    """
    last = last_bin(count, period, band)
    if not DC_BINS + SIGNAL_BINS < signal_bin <= last - SIGNAL_BINS:
        raise SpectrumError(f"the signal bin {signal_bin} is not inside the band clear of DC")
    inside = [order * signal_bin for order in range(2, last // signal_bin + 1)
              if order * signal_bin <= last - SIGNAL_BINS]
    base = floor(spectrum, count, period, band, exclude=[signal_bin, *inside])
    found = {}
    for order in orders:
        centre = order * signal_bin
        if centre not in inside:
            raise SpectrumError(f"harmonic {order} at bin {centre} is not inside the band")
        power = tone_power(spectrum, centre)
        found[order] = (10 * math.log10(power / base), level_dbfs(power, count))
    return found


def spur(spectrum, count, period=model.PERIOD, band=model.BAND, reach=16):
    """Frequency (Hz) and power over the floor per bin (dB) of the strongest in-band tone clear of DC.

    The shaped noise rises by 40 dB a decade across the band, so each candidate is judged against
    the floor within reach bins of it, not the band's mean.
    """
    last = last_bin(count, period, band)
    first = DC_BINS + SIGNAL_BINS + 1
    if last - SIGNAL_BINS <= first + 2 * reach or spectrum.size <= last:
        raise SpectrumError("the record is too short to resolve a tone in band")
    best = None
    for centre in range(first, last - SIGNAL_BINS + 1):
        base = floor(spectrum, count, period, band, exclude=[centre], around=(centre, reach))
        ratio = tone_power(spectrum, centre) / base
        if best is None or ratio > best[1]:
            best = (centre, ratio)
    # a centred tone fills three bins, so the best window can sit one bin off: centre it on the peak bin
    near = best[0]
    centre = near - SIGNAL_BINS + int(np.argmax(spectrum[near - SIGNAL_BINS:near + SIGNAL_BINS + 1]))
    centre = min(max(centre, first), last - SIGNAL_BINS)
    base = floor(spectrum, count, period, band, exclude=[centre], around=(centre, reach))
    return centre / (count * period), 10 * math.log10(tone_power(spectrum, centre) / base)


def idle_spur(codes, length, period=model.PERIOD):
    """Strongest in-band spur of a long DC record, over the periodograms of its records of length codes averaged."""
    return spur(averaged(segments(codes, length)), length, period)


# tone records: whole circuit and model

def tone_figures(records, signal_bin=TONE_BIN, period=model.PERIOD):
    """SNDR of each record (mean, lowest, highest) and the harmonics of their averaged periodogram."""
    records = [_record(record) for record in records]
    count = records[0].size
    frequency = signal_bin / (count * period)
    values = [model.sndr_db(record, frequency, period) for record in records]
    found = harmonics(averaged(records), count, signal_bin, period=period)
    return {
        "sndr_mean_db": float(np.mean(values)),
        "sndr_min_db": float(min(values)),
        "sndr_max_db": float(max(values)),
        "hd2_db": found[2][0],
        "hd3_db": found[3][0],
        "hd2_dbfs": found[2][1],
        "hd3_dbfs": found[3][1],
    }


def block_log(folder):
    """The command log of a model bench run: the folder's own, or the tt corner's of a sign-off run folder."""
    folder = Path(folder)
    for log in (folder / "command.log", folder / "spec" / "model" / "tt" / "command.log", folder / "tt" / "command.log"):
        if log.is_file():
            return log
    raise SpectrumError(f"{folder}: no command.log of a model bench run")


def nominal_parameters(log):
    """The model at the blocks of a model bench run: nominal thresholds and DAC1 levels, ROT high,
    the deck's seeded input noise, no jitter and no ripple."""
    from . import model_bench

    try:
        found = model_bench.figures(Path(log).read_text(), model_bench.BLOCK_NAMES, log)
        chosen = model_bench.parameters(found, bounds=False, noise_uv_rms=noise_uv_rms(DECK_NOISE_SIGMA))
    except model_bench.BenchError as error:
        raise SpectrumError(str(error)) from None
    return replace(chosen, jitter_s_rms=0.0, rotation=True)


def noise_uv_rms(sigma, period=model.PERIOD):
    """In-band rms (uV) of one held Gaussian sample of sigma (V) a clock, the inverse of model.noise_sigma."""
    low, high = model.NOISE_BAND
    return sigma * 1e6 * math.sqrt(2 * (high - low) * period)


def model_records(parameters, seeds=SEEDS, count=RECORD, signal_bin=TONE_BIN):
    frequency = signal_bin / (count * parameters.period)
    amplitude = parameters.full_scale * 10 ** (TONE_DBFS / 20)

    def signal(time):
        return amplitude * np.sin(2 * np.pi * frequency * np.asarray(time, dtype=float))

    return [model.simulate(parameters, signal, SETTLE + count, seed=seed).codes[SETTLE:] for seed in range(1, seeds + 1)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("records", nargs="+", metavar="FILE", help="whole-circuit code records, one code a line")
    parser.add_argument("--blocks", required=True, help="run folder of the model bench at tt")
    parser.add_argument("--seeds", type=int, default=SEEDS, help="model runs, one seed each")
    options = parser.parse_args(argv)
    try:
        records = [read_codes(path) for path in options.records]
        if options.seeds < 1:
            raise SpectrumError(f"--seeds is {options.seeds}, not a count")
        chosen = nominal_parameters(block_log(options.blocks))
        results = {"transistor": tone_figures(records), "model": tone_figures(model_records(chosen, options.seeds))}
    except (SpectrumError, model.ModelError) as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    print(f"records = {len(records)}")
    print(f"model_seeds = {options.seeds}")
    for source, values in results.items():
        for name, value in values.items():
            print(f"{source}_{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
