"""Tests of the code measurements"""

import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


# Triangular window

def test_window_of_a_constant_is_the_constant():
    assert measure.triangular_average([4] * 40, 3) == pytest.approx(4.0)


def test_window_weights_rise_then_fall():
    rising = [0] * 32
    rising[3] = 272
    assert measure.triangular_average(rising, 0) == pytest.approx(4.0)
    falling = [0] * 32
    falling[20] = 272
    assert measure.triangular_average(falling, 0) == pytest.approx(12.0)


def test_window_starts_where_asked():
    codes = [0] * 10 + [272] + [0] * 40
    assert measure.triangular_average(codes, 10) == pytest.approx(1.0)
    assert measure.triangular_average(codes, 0) == pytest.approx(11.0)


def test_sliding_window_has_one_value_per_full_window():
    averages = measure.sliding_triangular_average([2] * 31 + [6] * 10)
    assert len(averages) == 10
    assert averages[0] == pytest.approx(6 / 272 + 2 * 271 / 272)


@pytest.mark.parametrize("codes,start", [([4] * 31, 0), ([4] * 40, 9), ([4] * 40, -1)])
def test_window_outside_record_fails(codes, start):
    with pytest.raises(MeasureError):
        measure.triangular_average(codes, start)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), "4", None])
def test_window_with_garbled_code_fails(bad):
    codes = [4] * 32
    codes[7] = bad
    with pytest.raises(MeasureError):
        measure.triangular_average(codes, 0)


# Step uniformity

def test_even_rising_code_gives_one():
    assert measure.step_uniformity([1.5, 2.75, 4.0, 5.25, 6.5]) == pytest.approx(1.0)


def test_falling_code_gives_a_negative_figure():
    assert measure.step_uniformity([6.5, 5.25, 4.0, 2.75, 1.5]) == pytest.approx(-1.0)


def test_smallest_step_is_found_in_either_order():
    assert measure.step_uniformity([0.0, 0.5, 2.0, 3.0, 4.0]) == pytest.approx(0.5)
    assert measure.step_uniformity([0.0, 1.0, 2.0, 3.5, 4.0]) == pytest.approx(0.5)


def test_fold_back_gives_a_negative_figure():
    assert measure.step_uniformity([0.0, 2.0, 1.0, 3.0, 4.0]) == pytest.approx(-1.0)


def test_stuck_code_gives_zero():
    assert measure.step_uniformity([4.0] * 5) == 0.0


def test_step_uniformity_needs_levels():
    with pytest.raises(MeasureError):
        measure.step_uniformity([1.0, 2.0])
    with pytest.raises(MeasureError):
        measure.step_uniformity([1.0, float("nan"), 3.0])


# End-point linearity and gain

def test_end_point_deviation_in_percent_of_full_scale():
    # full scale is (6.5 - 1.5) / 0.8 = 6.25 codes, so 0.05 codes is 0.8 %
    assert measure.end_point_inl(1.5, 4.05, 6.5) == pytest.approx(0.8)
    assert measure.end_point_inl(1.5, 3.95, 6.5) == pytest.approx(0.8)
    assert measure.end_point_inl(6.5, 4.05, 1.5) == pytest.approx(0.8)


def test_straight_code_has_no_deviation():
    assert measure.end_point_inl(2.0, 4.0, 6.0) == pytest.approx(0.0)


def test_end_point_deviation_needs_a_span():
    with pytest.raises(MeasureError):
        measure.end_point_inl(4.0, 4.1, 4.0)
    with pytest.raises(MeasureError):
        measure.end_point_inl(1.0, None, 7.0)


def test_gain_error_against_the_ideal_span():
    assert measure.gain_error_pct(2.0, 6.0, 5.0) == pytest.approx(0.0)
    assert measure.gain_error_pct(1.5, 6.5, 5.0) == pytest.approx(25.0)
    assert measure.gain_error_pct(2.5, 5.5, 5.0) == pytest.approx(-25.0)
    assert measure.gain_error_pct(6.0, 2.0, 5.0) == pytest.approx(-200.0)
    with pytest.raises(MeasureError):
        measure.gain_error_pct(2.0, 6.0, 0.0)


# Settling

def test_settle_index_is_the_last_entry_into_the_band():
    series = [0.0, 1.0, 2.0, 3.9, 4.0, 4.01, 3.99]
    assert measure.settle_index(series, 4.0, 0.02) == 4


def test_settle_index_counts_a_late_excursion():
    assert measure.settle_index([4.0, 4.0, 5.0, 4.0, 4.0], 4.0, 0.1) == 3
    assert measure.settle_index([4.0, 4.0, 3.0, 4.0, 4.0], 4.0, 0.1) == 3


def test_settle_index_of_a_settled_record_is_zero():
    assert measure.settle_index([4.0] * 5, 4.0, 0.1) == 0


def test_settle_index_uses_the_reference_not_the_final_value():
    # a record that is steady but away from the reference never settles
    with pytest.raises(MeasureError):
        measure.settle_index([4.0] * 10, 5.25, 0.03)


@pytest.mark.parametrize("series,tolerance", [([], 0.1), ([4.0, math.nan], 0.1), ([4.0], 0.0)])
def test_settle_index_rejects_bad_input(series, tolerance):
    with pytest.raises(MeasureError):
        measure.settle_index(series, 4.0, tolerance)


# Code records

def test_codes_are_read_at_falling_edges_of_clk_s():
    table = measure.read_table(CASES / "wrdata_codes_5_3_8.txt")
    samples = measure.codes_at_samples(table)
    assert [(code, valid) for _, code, valid in samples] == [(5, 1), (3, 1), (8, 1)]
    assert [time for time, _, _ in samples] == pytest.approx([0.5e-6, 1.5e-6, 2.5e-6])
    assert measure.valid_codes(samples) == ([0.5e-6, 1.5e-6, 2.5e-6], [5, 3, 8])


def test_code_bit_between_levels_fails():
    table = measure.read_table(CASES / "wrdata_bit_between_levels.txt")
    with pytest.raises(MeasureError):
        measure.codes_at_samples(table)


def test_garbled_row_fails():
    with pytest.raises(MeasureError):
        measure.read_table(CASES / "wrdata_garbled_row.txt")


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "absent.txt")


def test_missing_column_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text(" time v(clk_s) v(code0)\n 0 0 0\n 1e-7 1.8 0\n 5e-7 0 0\n")
    with pytest.raises(MeasureError):
        measure.codes_at_samples(measure.read_table(path))


def test_valid_that_never_rises_fails():
    with pytest.raises(MeasureError):
        measure.valid_codes([(0.5, 4, 0), (1.5, 4, 0)])


def test_valid_that_falls_again_fails():
    with pytest.raises(MeasureError):
        measure.valid_codes([(0.5, 4, 0), (1.5, 4, 1), (2.5, 5, 0), (3.5, 4, 1)])


# Reset segments

def reset_record(resets):
    """clk_s with one falling edge a sample and rst_n low at the listed samples."""
    table = {"time": [], "v(clk_s)": [], "v(rst_n)": []}
    for index in range(len(resets)):
        for offset, clock in ((0.0, 0.0), (0.1, 1.8), (0.6, 0.0)):
            table["time"].append((index + offset) * 1e-6)
            table["v(clk_s)"].append(clock)
            table["v(rst_n)"].append(0.0 if resets[index] else 1.8)
    return table


def test_segments_start_at_each_reset_release():
    table = reset_record([1, 0, 0, 0, 1, 1, 0, 0])
    assert measure.reset_segments(table) == [[1, 2, 3], [6, 7]]


def test_segments_follow_the_released_level_not_the_held_one():
    table = reset_record([0, 0, 1, 0, 1, 1, 1, 0])
    assert measure.reset_segments(table) == [[0, 1], [3], [7]]


def test_reset_held_throughout_fails():
    with pytest.raises(MeasureError, match="never released"):
        measure.reset_segments(reset_record([1, 1, 1]))


def test_segments_without_reset_column_fail():
    table = reset_record([1, 0, 0])
    del table["v(rst_n)"]
    with pytest.raises(MeasureError, match="rst_n"):
        measure.reset_segments(table)


# Reset state of the DAC

def reset_table(select, released=(1, 0, 0, 1), middle=None):
    table = {"time": [0.0, 1e-8, 9.9e-7, 1e-6], "v(rst_n)": [1.8 * level for level in released]}
    for cell in range(8):
        level = 1.8 * ((select >> cell) & 1)
        table[f"v(xch.sel{cell})"] = [0.0, level, level if middle is None or cell else middle, 1.8]
    return table


def test_cells_are_counted_on_the_row_before_the_release():
    assert measure.cells_at_first_reset(reset_table(0x0F)) == 4
    assert measure.cells_at_first_reset(reset_table(0xF7)) == 7


def test_cells_between_logic_levels_fail():
    with pytest.raises(MeasureError, match="between logic levels"):
        measure.cells_at_first_reset(reset_table(0x0F, middle=0.9))


def test_reset_never_asserted_or_never_released_fails():
    with pytest.raises(MeasureError, match="never asserted"):
        measure.cells_at_first_reset(reset_table(0x0F, released=(1, 1, 1, 1)))
    with pytest.raises(MeasureError, match="never released"):
        measure.cells_at_first_reset(reset_table(0x0F, released=(1, 0, 0, 0)))


def test_cells_without_select_columns_fail():
    table = reset_table(0x0F)
    del table["v(xch.sel5)"]
    with pytest.raises(MeasureError, match="missing column xch.sel5"):
        measure.cells_at_first_reset(table)
