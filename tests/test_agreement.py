"""Tests of the agreement figure"""

import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "benches"))
import agreement  # noqa: E402
from measure import MeasureError  # noqa: E402

HIGH = 1.8


def one_level_record(path, codes, cells=4, valid_from=2):
    """A wrdata record of one run from reset: reset held for the first sample, then the codes."""
    names = ["time", "v(clk_s)"] + [f"v(code{bit})" for bit in range(4)] + ["v(valid)", "v(rst_n)"]
    names += [f"v(xch.sel{cell})" for cell in range(8)]
    rows = []
    for sample, code in enumerate([4] + codes):
        released = sample > 0
        for half, clock in ((0, HIGH), (1, 0.0)):
            level = [HIGH * ((code >> bit) & 1) for bit in range(4)]
            valid = HIGH if released and sample > valid_from else 0.0
            select = [HIGH if cell < cells else 0.0 for cell in range(8)]
            rows.append([sample * 1e-6 + half * 5e-7, clock] + level + [valid, HIGH if released else 0.0] + select)
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{v:.6e}" for v in row) + "\n" for row in rows))
    return path


def test_level_average_of_a_constant_is_the_constant():
    assert agreement.level_average([5] * 60) == pytest.approx(5.0)


def test_level_average_skips_the_settling_samples():
    codes = [0] * agreement.SETTLE_SAMPLES + [6] * 56
    assert agreement.level_average(codes) == pytest.approx(6.0)


def test_level_average_is_the_mean_of_the_window_positions():
    codes = [4] * 36 + [8] * 24
    windows = [sum(w * c for w, c in zip(agreement.measure.WINDOW_WEIGHTS, codes[4 + k:36 + k])) / 272
               for k in agreement.WINDOW_OFFSETS]
    assert agreement.level_average(codes) == pytest.approx(sum(windows) / 5)


def test_level_average_needs_every_window():
    with pytest.raises(MeasureError, match="needed"):
        agreement.level_average([5] * 51)


def test_error_in_percent_of_the_transistor_span():
    worst, differences = agreement.model_error_pct_fs([2.05, 4.0, 6.0], [2.0, 4.0, 6.0])
    assert worst == pytest.approx(1.0)
    assert differences == pytest.approx([1.0, 0.0, 0.0])


@pytest.mark.parametrize("model, expected", [
    ([2.05, 4.0, 5.97], [1.0, 0.0, -0.6]),
    ([2.03, 4.0, 5.95], [0.6, 0.0, -1.0]),
])
def test_worst_difference_is_found_at_either_end(model, expected):
    worst, differences = agreement.model_error_pct_fs(model, [2.0, 4.0, 6.0])
    assert worst == pytest.approx(1.0)
    assert differences == pytest.approx(expected)


def test_model_below_the_transistors_reads_negative():
    _, differences = agreement.model_error_pct_fs([2.0, 3.9, 6.0], [2.0, 4.0, 6.0])
    assert differences[1] == pytest.approx(-2.0)


def test_falling_transfer_keeps_a_positive_span():
    worst, _ = agreement.model_error_pct_fs([6.0, 4.1, 2.0], [6.0, 4.0, 2.0])
    assert worst == pytest.approx(2.0)


@pytest.mark.parametrize("model, transistor", [
    ([2.0, 4.0], [2.0, 4.0, 6.0]),
    ([2.0, 4.0, 6.0], [2.0, 4.0, 6.0, 8.0]),
    ([2.0, math.nan, 6.0], [2.0, 4.0, 6.0]),
    ([2.0, 4.0, 6.0], [2.0, "4", 6.0]),
    ([2.0, 4.0, 6.0], [4.0, 4.0, 4.0]),
])
def test_garbled_levels_fail(model, transistor):
    with pytest.raises(MeasureError):
        agreement.model_error_pct_fs(model, transistor)


def test_transistor_codes_start_at_valid(tmp_path):
    path = one_level_record(tmp_path / "level.txt", [4, 4, 5, 6, 3, 8])
    assert agreement.transistor_codes(str(path)) == [5, 6, 3, 8]


def test_transistor_record_off_the_reset_state_fails(tmp_path):
    path = one_level_record(tmp_path / "level.txt", [4, 4, 5, 6], cells=5)
    with pytest.raises(MeasureError, match="5 cells"):
        agreement.transistor_codes(str(path))


def test_missing_transistor_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        agreement.transistor_codes(str(tmp_path / "absent.txt"))


def test_model_record_whose_valid_falls_fails():
    with pytest.raises(agreement.spectrum.SpectrumError, match="valid falls"):
        agreement.model_codes(str(CASES / "model_record_valid_falls.txt"))


def test_model_codes_of_a_clean_record(tmp_path):
    path = tmp_path / "model.txt"
    path.write_text("# test\n1500.0 4 0\n2500.0 5 1\n3500.0 6 1\n")
    assert agreement.model_codes(str(path)) == [5, 6]
