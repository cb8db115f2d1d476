"""Ustov code spectrum and SNDR"""

import math

import numpy

# Hann window: a coherent tone fills three bins and the mean fills bins 0 and 1
DC_BINS = 3
SIGNAL_HALF_BINS = 2
NOISE_GUARD_BINS = 4
LEAST_SAMPLES = 1024


class SpectrumError(ValueError):
    """Raised when a record cannot give a spectrum or an SNDR."""


def read_record(path):
    """Rows of a model record: time in ns, code and valid; lines starting with # are notes."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SpectrumError(f"cannot read the record: {error}") from None
    rows = []
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 3:
            raise SpectrumError(f"{path} line {number} has {len(fields)} fields, 3 expected")
        try:
            time, code, valid = float(fields[0]), int(fields[1]), int(fields[2])
        except ValueError:
            raise SpectrumError(f"{path} line {number} is not a time, a code and a valid bit") from None
        if not math.isfinite(time) or valid not in (0, 1) or not 0 <= code <= 15:
            raise SpectrumError(f"{path} line {number} holds time {time}, code {code}, valid {valid}")
        rows.append((time, code, valid))
    if not rows:
        raise SpectrumError(f"{path} has no samples")
    return rows


def settled_codes(rows, settle, count):
    """count codes from settle samples after valid first rises; valid must stay high through them."""
    first = next((i for i, (_, _, valid) in enumerate(rows) if valid), None)
    if first is None:
        raise SpectrumError("valid never rises")
    chosen = rows[first + settle:first + settle + count]
    if len(chosen) < count:
        raise SpectrumError(f"{len(chosen)} samples after settling, {count} needed")
    if not all(valid for _, _, valid in chosen):
        raise SpectrumError("valid falls during the record")
    return [code for _, code, _ in chosen]


def power_spectrum(codes):
    """One-sided Hann-windowed power a bin, scaled so that a sine of amplitude a sums to a^2/2 over its bins.

    The sum over any group of bins is divided by the window's noise bandwidth (1.5 bins), so that
    it reads as power for tones and noise alike.
    """
    size = len(codes)
    if size < LEAST_SAMPLES:
        raise SpectrumError(f"{size} samples, at least {LEAST_SAMPLES} needed")
    window = 0.5 - 0.5 * numpy.cos(2 * math.pi * numpy.arange(size) / size)
    gain = window.sum()
    bandwidth = size * (window ** 2).sum() / gain ** 2
    spectrum = numpy.fft.fft(window * numpy.asarray(codes, dtype=float))
    return (2 * numpy.abs(spectrum[:size // 2]) ** 2 / gain ** 2 / bandwidth).tolist()


def tone_bin(tone_hz, sample_hz, size):
    """Bin of a coherent tone, which must fall on a whole bin."""
    position = tone_hz * size / sample_hz
    bin_index = round(position)
    if abs(position - bin_index) > 1e-6:
        raise SpectrumError(f"tone at {tone_hz} Hz falls at bin {position:.4f}, not on a whole bin")
    return bin_index


def measure(codes, sample_hz, band_hz, tone_hz):
    """SNDR of a coherent tone in the band from DC_BINS up; everything else in that band is noise and distortion."""
    size = len(codes)
    if not 0 < band_hz < sample_hz / 2:
        raise SpectrumError(f"band of {band_hz} Hz at {sample_hz} Hz sampling")
    spectrum = power_spectrum(codes)
    band_bin = math.floor(band_hz * size / sample_hz)
    signal_bin = tone_bin(tone_hz, sample_hz, size)
    if signal_bin - SIGNAL_HALF_BINS < DC_BINS or signal_bin + SIGNAL_HALF_BINS > band_bin:
        raise SpectrumError(f"tone at {tone_hz} Hz (bin {signal_bin}) lies outside the band from bin "
                            f"{DC_BINS + SIGNAL_HALF_BINS} to {band_bin - SIGNAL_HALF_BINS}")
    largest = max(range(DC_BINS, band_bin + 1), key=lambda k: spectrum[k])
    if largest != signal_bin:
        raise SpectrumError(f"the largest bin in band is {largest} ({largest * sample_hz / size:.3f} Hz), "
                            f"not the tone's bin {signal_bin}")
    signal_bins = range(signal_bin - SIGNAL_HALF_BINS, signal_bin + SIGNAL_HALF_BINS + 1)
    signal = sum(spectrum[k] for k in signal_bins)
    noise_bins = [k for k in range(DC_BINS, band_bin + 1) if k not in signal_bins]
    noise = sum(spectrum[k] for k in noise_bins)

    # Count the noise under the tone at the level of the bins beside it
    beside = [k for k in noise_bins if abs(k - signal_bin) <= SIGNAL_HALF_BINS + NOISE_GUARD_BINS]
    noise += len(signal_bins) * sum(spectrum[k] for k in beside) / len(beside)
    if noise <= 0:
        raise SpectrumError("no noise in band, so the record cannot be a converter's")
    return {
        "size": size,
        "tone_bin": signal_bin,
        "band_bin": band_bin,
        "low_edge_hz": (DC_BINS - 0.5) * sample_hz / size,
        "signal_power": signal,
        "amplitude": math.sqrt(2 * signal),
        "noise_power": noise,
        "sndr_db": 10 * math.log10(signal / noise),
    }


def with_input_noise(result, noise_v2, amplitude_v):
    """SNDR once an input-referred noise power (V^2) is added, scaled by the tone's own gain in codes a volt."""
    if amplitude_v <= 0 or noise_v2 < 0:
        raise SpectrumError(f"tone amplitude {amplitude_v} V and added noise {noise_v2} V^2")
    gain = result["amplitude"] / amplitude_v
    added = noise_v2 * gain ** 2
    return added, 10 * math.log10(result["signal_power"] / (result["noise_power"] + added))
