"""Tests of the code spectrum and SNDR"""

import math
import pathlib
import random
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "benches"))
import spectrum  # noqa: E402

SAMPLE_HZ = 1.0e6
SIZE = 4096
BAND_HZ = 1.0e5
BIN_HZ = SAMPLE_HZ / SIZE


def tone(bin_index, amplitude, noise=0.0, third=0.0, seed=7):
    """A coherent sine about code 4 with white noise of the given rms and a third harmonic in dBc."""
    generator = random.Random(seed)
    values = []
    for n in range(SIZE):
        phase = 2 * math.pi * bin_index * n / SIZE
        value = 4 + amplitude * math.sin(phase) + generator.gauss(0.0, noise)
        if third:
            value += amplitude * 10 ** (third / 20) * math.sin(3 * phase)
        values.append(value)
    return values


def test_white_noise_gives_its_sndr():
    noise = 0.01
    result = spectrum.measure(tone(37, 1.0, noise), SAMPLE_HZ, BAND_HZ, 37 * BIN_HZ)
    bins = result["band_bin"] - spectrum.DC_BINS + 1
    expected = 10 * math.log10(0.5 / (bins * 2 * noise ** 2 / SIZE))
    assert result["sndr_db"] == pytest.approx(expected, abs=0.5)


def test_amplitude_is_read_in_codes():
    result = spectrum.measure(tone(37, 0.25, 1e-5), SAMPLE_HZ, BAND_HZ, 37 * BIN_HZ)
    assert result["amplitude"] == pytest.approx(0.25, rel=0.01)
    assert result["tone_bin"] == 37


def test_third_harmonic_counts_as_distortion():
    result = spectrum.measure(tone(37, 1.0, 1e-7, third=-40.0), SAMPLE_HZ, BAND_HZ, 37 * BIN_HZ)
    assert result["sndr_db"] == pytest.approx(40.0, abs=0.1)


def test_tone_at_twice_the_expected_bin_is_refused():
    with pytest.raises(spectrum.SpectrumError, match="not the tone's bin 37"):
        spectrum.measure(tone(74, 1.0, 1e-4), SAMPLE_HZ, BAND_HZ, 37 * BIN_HZ)


def test_tone_at_half_the_expected_bin_is_refused():
    with pytest.raises(spectrum.SpectrumError, match="not the tone's bin 74"):
        spectrum.measure(tone(37, 1.0, 1e-4), SAMPLE_HZ, BAND_HZ, 74 * BIN_HZ)


def test_tone_outside_the_band_is_refused():
    with pytest.raises(spectrum.SpectrumError, match="outside the band"):
        spectrum.measure(tone(500, 1.0, 1e-4), SAMPLE_HZ, BAND_HZ, 500 * BIN_HZ)


def test_tone_in_the_excluded_low_bins_is_refused():
    with pytest.raises(spectrum.SpectrumError, match="outside the band"):
        spectrum.measure(tone(2, 1.0, 1e-4), SAMPLE_HZ, BAND_HZ, 2 * BIN_HZ)


def test_tone_between_bins_is_refused():
    with pytest.raises(spectrum.SpectrumError, match="not on a whole bin"):
        spectrum.measure(tone(37, 1.0, 1e-4), SAMPLE_HZ, BAND_HZ, 37.5 * BIN_HZ)


def test_short_record_is_refused():
    with pytest.raises(spectrum.SpectrumError, match="at least"):
        spectrum.measure(tone(37, 1.0, 1e-4)[:512], SAMPLE_HZ, BAND_HZ, 37 * BIN_HZ)


def test_added_input_noise_uses_the_tone_gain():
    result = {"amplitude": 2.0, "signal_power": 2.0, "noise_power": 0.02}
    added, sndr_db = spectrum.with_input_noise(result, 2.0e-4, 0.2)
    assert added == pytest.approx(0.02)
    assert sndr_db == pytest.approx(10 * math.log10(2.0 / 0.04))


def test_added_noise_needs_a_tone():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.with_input_noise({"amplitude": 2.0, "signal_power": 2.0, "noise_power": 0.02}, 1e-4, 0.0)


def test_settled_codes_start_after_valid_rises(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("# test\n" + "".join(f"{1000 * k}.0 {k % 9} {int(k >= 3)}\n" for k in range(12)))
    assert spectrum.settled_codes(spectrum.read_record(path), 2, 4) == [5, 6, 7, 8]


def test_missing_record_fails(tmp_path):
    with pytest.raises(spectrum.SpectrumError, match="cannot read"):
        spectrum.read_record(tmp_path / "absent.txt")


@pytest.mark.parametrize("case", ["model_record_garbled.txt", "model_record_extra_field.txt"])
def test_garbled_record_fails(case):
    with pytest.raises(spectrum.SpectrumError, match="line 4"):
        spectrum.read_record(CASES / case)


def test_record_whose_valid_falls_fails():
    with pytest.raises(spectrum.SpectrumError, match="valid falls"):
        spectrum.settled_codes(spectrum.read_record(CASES / "model_record_valid_falls.txt"), 0, 4)


def test_record_too_short_after_settling_fails():
    with pytest.raises(spectrum.SpectrumError, match="needed"):
        spectrum.settled_codes(spectrum.read_record(CASES / "model_record_valid_falls.txt"), 0, 10)
