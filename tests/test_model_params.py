"""Tests of the model parameters taken from the block benches"""

import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model_params  # noqa: E402
from model_params import ParameterError  # noqa: E402

STEP = 0.05e-9


def square(frequency, duty=0.5, delay=0.0, stop=3e-6, high=1.8):
    """Time points and a square wave with 0.1 ns edges, delayed by a fraction of a cycle."""
    time, wave = [], []
    t = 0.0
    while t < stop:
        phase = (t * frequency - delay) % 1.0
        time.append(t)
        wave.append(high if phase < duty else 0.0)
        t += STEP * 10
    return time, wave


def test_rising_crossings_are_interpolated():
    crossings = model_params.rising_crossings([0.0, 1.0, 2.0, 3.0], [0.0, 0.0, 1.8, 1.8], 0.9, 0.0, 3.0)
    assert crossings == pytest.approx([1.5])


@pytest.mark.parametrize("frequency", [4e6, 8e6])
def test_frequency_of_a_square_wave(frequency):
    time, wave = square(frequency)
    assert model_params.frequency_mhz(time, wave, 0.9, 0.2e-6, 2.9e-6) == pytest.approx(frequency / 1e6, rel=1e-3)


def test_frequency_needs_enough_edges():
    time, wave = square(1e6)
    with pytest.raises(ParameterError, match="needed"):
        model_params.frequency_mhz(time, wave, 0.9, 0.2e-6, 2.9e-6)


def test_mean_of_a_ramp_over_part_of_it():
    assert model_params.mean_over([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 0.5, 1.5) == pytest.approx(1.0)
    assert model_params.mean_over([0.0, 1.0, 2.0], [0.0, 2.0, 2.0], 0.0, 2.0) == pytest.approx(1.5)


def test_mean_outside_the_record_fails():
    with pytest.raises(ParameterError):
        model_params.mean_over([0.0, 1.0], [1.0, 1.0], 2.0, 3.0)


def test_ring_timing_of_a_known_ring():
    time, ph = square(8e6, duty=0.41)
    _, qd = square(8e6, duty=0.46, delay=0.27)
    duty, lag, tap_duty = model_params.ring_timing(time, ph, qd, 0.9, 0.2e-6, 2.9e-6)
    assert (duty, lag, tap_duty) == pytest.approx((0.41, 0.27, 0.46), abs=0.005)


def test_ring_timing_out_of_order_fails():
    time, ph = square(8e6, duty=0.2)
    _, qd = square(8e6, duty=0.46, delay=0.27)
    with pytest.raises(ParameterError, match="out of order"):
        model_params.ring_timing(time, ph, qd, 0.9, 0.2e-6, 2.9e-6)


def test_ring_fit_returns_the_cubic_about_the_middle_level():
    law = (7.5, 2.0, 0.07, 0.015)
    points = [(3.8 + x, sum(c * x ** k for k, c in enumerate(law))) for x in (-1.9, -0.9, 0.0, 0.9, 1.9)]
    center, coefficients = model_params.ring_fit(list(reversed(points)))
    assert center == pytest.approx(3.8)
    assert coefficients == pytest.approx(law, abs=1e-9)


def test_ring_whose_frequency_falls_fails():
    with pytest.raises(ParameterError, match="does not rise"):
        model_params.ring_fit([(1.0, 5.0), (2.0, 4.0), (3.0, 6.0), (4.0, 7.0), (5.0, 8.0)])


@pytest.mark.parametrize("flicker, white", [(1e-10, 1e-13), (8e-11, 0.0), (3e-11, 4e-13)])
def test_flicker_and_white_are_recovered(flicker, white):
    band = model_params.band_power(flicker, white, 0.5, 500.0)
    floor = model_params.band_power(flicker, white, 9e3, 11e3) / 2e3
    assert model_params.flicker_and_white(band, floor) == pytest.approx((flicker, white), rel=1e-9, abs=1e-24)


def test_white_only_noise_has_no_flicker():
    flicker, white = model_params.flicker_and_white(500.0e-13 * 499.5 / 500.0, 2e-13)
    assert flicker == 0.0
    assert white == pytest.approx(1e-13)


def test_band_power_of_flicker_per_decade():
    assert model_params.band_power(1.0, 0.0, 1.0, 10.0) == pytest.approx(math.log(10))


def noise_figures(bands, densities):
    front_end = {}
    for code, band, density in zip((4, 6, 8), bands, densities):
        front_end[f"front_end_noise_uvrms_code{code}"] = band
        front_end[f"front_end_density_nv_10khz_code{code}"] = density
    vco = {"vco_noise_uvrms": 20.0, "vco_noise_diode_uvrms": 10.0, "vco_noise_diode_density_nv_10khz": 100.0}
    return front_end, vco


@pytest.mark.parametrize("bands, worst", [((17.0, 19.0, 25.0), 8), ((25.0, 19.0, 17.0), 4)])
def test_noise_takes_the_worst_code(bands, worst):
    front_end, vco = noise_figures(bands, (300.0, 300.0, 300.0))
    assert model_params.noise_parameters(front_end, vco, 2.4)["noise_front_end_code"] == worst


def test_noise_adds_both_groups_and_splits_them_over_the_nodes():
    front_end, vco = noise_figures((25.0, 19.0, 17.0), (300.0, 300.0, 300.0))
    values = model_params.noise_parameters(front_end, vco, 2.4)
    assert values["noise_band_uvrms"] == pytest.approx(math.hypot(25.0, 20.0), rel=1e-9)
    gm = 2.4e-6 / 0.4
    assert values["noise_node_flicker_a2"] == pytest.approx(gm ** 2 * values["noise_flicker_v2"] / 2)
    assert values["noise_node_white_a2_per_hz"] == pytest.approx(gm ** 2 * values["noise_white_v2_per_hz"] / 2)


def test_missing_noise_figure_fails():
    front_end, vco = noise_figures((25.0, 19.0, 17.0), (300.0, 300.0, 300.0))
    del vco["vco_noise_diode_density_nv_10khz"]
    with pytest.raises(ParameterError, match="vco_noise_diode_density"):
        model_params.noise_parameters(front_end, vco, 2.4)


def gm_record(path, columns=("input", "diff_current", "tail_p", "tail_n", "ctlp_gm", "ctln_gm")):
    rows = []
    for k in range(-36, 37):
        v = k * 0.01
        u = v / 0.4
        difference = 2.4e-6 * u + 0.02e-6 * u ** 3
        common = 5.3e-6 + 0.01e-6 * u ** 2
        values = {"input": v, "diff_current": difference, "tail_p": 7.3e-6, "tail_n": 7.3e-6,
                  "ctlp_gm": common + difference / 2, "ctln_gm": common - difference / 2}
        rows.append(" ".join(f"{values[name]:.9e}" for name in columns))
    path.write_text(" ".join(columns) + "\n" + "\n".join(rows) + "\n")
    return path


def test_transconductor_cubic_and_common_mode(tmp_path):
    values = model_params.gm_parameters(gm_record(tmp_path / "transfer.txt"))
    assert values["gm_c1_ua"] == pytest.approx(2.4, abs=1e-6)
    assert values["gm_c3_ua"] == pytest.approx(0.02, abs=1e-6)
    assert values["gm_cm0_ua"] == pytest.approx(5.3, abs=1e-6)
    assert values["gm_cm2_ua"] == pytest.approx(0.01, abs=1e-6)
    assert values["gm_tail_p_ua"] == pytest.approx(7.3)


def test_transconductor_record_without_its_sides_fails(tmp_path):
    path = gm_record(tmp_path / "transfer.txt", ("input", "diff_current", "tail_p", "tail_n"))
    with pytest.raises(ParameterError, match="ctlp_gm"):
        model_params.gm_parameters(path)


def test_missing_transconductor_record_fails(tmp_path):
    with pytest.raises(ParameterError):
        model_params.gm_parameters(tmp_path / "absent.txt")


def test_ring_record_columns_are_read_by_name(tmp_path):
    path = tmp_path / "vco_transfer.txt"
    path.write_text("time v(php) v(phn)\n0 0.1 1.7\n1e-9 1.7 0.1\n")
    columns = model_params.read_columns(path, ("v(phn)", "time"))
    assert columns == {"v(phn)": [1.7, 0.1], "time": [0.0, 1e-9]}


@pytest.mark.parametrize("text, message", [
    ("time v(php)\n0 0.1\n1e-9 1.7\n", "lacks v\\(phn\\)"),
    ("time v(php) v(phn)\n0 0.1 1.7\n1e-9 high 0.1\n", "not numeric"),
    ("time v(php) v(phn)\n0 0.1 1.7\n", "fewer than two"),
])
def test_garbled_ring_record_fails(tmp_path, text, message):
    path = tmp_path / "vco_transfer.txt"
    path.write_text(text)
    with pytest.raises(ParameterError, match=message):
        model_params.read_columns(path, ("time", "v(php)", "v(phn)"))


def test_dac_cells_are_read_and_checked():
    figures = {f"dac_unit_ua_{cell}": 0.25 for cell in range(8)}
    assert model_params.dac_parameters(figures)["dac_unit_ua_7"] == 0.25
    figures["dac_unit_ua_3"] = 2.5
    with pytest.raises(ParameterError, match="cell 3"):
        model_params.dac_parameters(figures)
    figures["dac_unit_ua_3"] = 0.25
    del figures["dac_unit_ua_5"]
    with pytest.raises(ParameterError, match="dac_unit_ua_5"):
        model_params.dac_parameters(figures)


def test_parameter_file_says_it_is_generated(tmp_path):
    path = tmp_path / "model_params.txt"
    model_params.write(path, {"ctl_pole_mhz": 4.4}, "a test")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# Generated by benches/model_params.py")
    assert lines[1] == "ctl_pole_mhz 4.4"


def test_shared_curvature_keeps_each_ring_offset_and_slope():
    law = (7.4, 2.1, 0.06, 0.01)
    points = [(3.8 + x, sum(c * x ** k for k, c in enumerate(law))) for x in (-1.9, -0.9, 0.0, 0.9, 1.9)]
    center, coefficients = model_params.shared_curvature_fit(points, (0.06, 0.01))
    assert center == pytest.approx(3.8)
    assert coefficients == pytest.approx(law, abs=1e-9)
