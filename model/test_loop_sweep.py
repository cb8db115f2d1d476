"""Tests of the loop-model sweep"""

import math
import os
import re
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import loop_sweep  # noqa: E402
import measure  # noqa: E402
import post  # noqa: E402
from loop_sweep import Case, MeasureError  # noqa: E402

MODEL = os.path.dirname(os.path.abspath(__file__))
BINARY = os.path.join(loop_sweep.ROOT, "build", "model", "ustov_loop_sweep_tb.vvp")
BENCHES = os.path.join(loop_sweep.ROOT, "benches")
VDD = loop_sweep.VDD


class Run:
    """One run from reset: its codes and input in u, valid from a code on."""

    def __init__(self, codes, inputs, valid_from=0):
        if not isinstance(inputs, list):
            inputs = [inputs] * len(codes)
        self.codes, self.inputs, self.valid_from = codes, inputs, valid_from


def run_text(runs, gain=1.0, asleep_us=None, lag=None, edges=None, reset_select="00001111"):
    """Testbench output with one reset sample before each run and one sample a code.

    The DAC selects read reset_select through the first reset and 11110000 everywhere else.
    """
    samples = []
    for number, run in enumerate(runs):
        samples.append(("x", run.inputs[0], 0, 0, reset_select if number == 0 else "11110000"))
        for index, (code, level) in enumerate(zip(run.codes, run.inputs)):
            samples.append((code, level, int(index >= run.valid_from), 1, "11110000"))
    lines = ["case gain 1.0", "levels 0 0 0 0 0 switched at -1 -1 -1 -1 us"]
    for index, (code, level, valid, released, select) in enumerate(samples):
        for offset, clock in ((31.25, 1), (531.25, 0)):
            time = 1000.0 * index + offset
            sleep = int(asleep_us is not None and 1000.0 * asleep_us[0] <= time < 1000.0 * asleep_us[1])
            fraction = (0.1 * index) % 1.0
            lines.append(f"row {time:.4f} {clock} {code} {valid} {released} {sleep} {level:.6f} "
                         f"0.500000 {fraction:.6f} {select}")
    running = float(len(samples))
    total = 16.0 * gain * running if edges is None else edges
    lines += [f"edges_p = {int(total // 2)}", f"edges_n = {int(total - total // 2)}",
              f"running_us = {running:.6f}", "starts = 1"]
    if lag is None:
        lines.append("dac_changes = 0")
    else:
        lines += ["dac_changes = 12", f"dac_lag_min_ns = {lag[0]:.4f}", f"dac_lag_max_ns = {lag[1]:.4f}"]
    return "\n".join(lines) + "\n"


def case(runs=1, gain=1.0):
    return Case(gain, 0.0, 0.0, 100.0, 100.0 * runs, (0.0,))


def record(runs, **options):
    return loop_sweep.parse_run(run_text(runs, **options), case(len(runs)))


# Parsing

def test_parse_splits_the_runs_at_reset_and_keeps_valid_codes():
    parsed = record([Run([4, 5, 3, 6], 0.5, valid_from=2), Run([2, 2, 7], -0.5)])
    assert [run.codes()[1] for run in parsed.runs] == [[3, 6], [2, 2, 7]]
    assert parsed.runs[0].inputs == pytest.approx([0.2] * 4)
    assert parsed.runs[1].inputs == pytest.approx([-0.2] * 3)
    assert parsed.segments == [[1, 2, 3, 4], [6, 7, 8]]


def test_parse_reads_the_dac_selects_sel0_first():
    parsed = record([Run([4, 5, 6], 0.0)])
    assert [parsed.table[f"xch.sel{cell}"][0] for cell in range(8)] == [VDD] * 4 + [0.0] * 4
    assert [parsed.table[f"xch.sel{cell}"][2] for cell in range(8)] == [0.0] * 4 + [VDD] * 4


@pytest.mark.parametrize("select", ["00011111", "00000111", "00000000"])
def test_parse_fails_unless_four_cells_hold_at_the_first_reset(select):
    with pytest.raises(MeasureError, match="cells on ctlp at the end of the first reset"):
        record([Run([4, 5, 6], 0.0)], reset_select=select)


def test_parse_fails_on_an_unknown_select_at_the_first_reset():
    with pytest.raises(MeasureError, match="between logic levels"):
        record([Run([4, 5, 6], 0.0)], reset_select="0000x111")


def test_parse_fails_on_a_garbled_row():
    text = run_text([Run([4, 5, 6], 0.0)])
    with pytest.raises(MeasureError, match="garbled"):
        loop_sweep.parse_run(text.replace("0.000000 0.500000 0.200000 11110000", "0.000000 0.500000 0.200000"),
                             case())
    with pytest.raises(MeasureError, match="garbled"):
        loop_sweep.parse_run(text.replace("row 2531.2500", "row 2531.x"), case())
    with pytest.raises(MeasureError, match="sel at 2031.25 ns reads 1111000"):
        loop_sweep.parse_run(text.replace("0.200000 11110000", "0.200000 1111000 "), case())


def test_parse_fails_on_an_unknown_code_with_valid_high():
    record([Run(["x", 5, 6], 0.0, valid_from=1)])
    with pytest.raises(MeasureError, match="code reads x"):
        record([Run([4, "x", 6], 0.0)])


def test_parse_keeps_an_unknown_valid_before_reset_away_from_every_sample():
    text = run_text([Run([4, 5, 6], 0.0)])
    text = text.replace("row 31.2500 1 x 0 0 0", "row 0.1000 0 x x 1 0 0.000000 0.0 0.0 xxxxxxxx\nrow 31.2500 1 x 0 0 0")
    parsed = loop_sweep.parse_run(text, case())
    assert parsed.table["valid"][0] == pytest.approx(VDD / 2)
    assert parsed.runs[0].codes()[1] == [4, 5, 6]


def test_parse_fails_on_a_row_out_of_order():
    text = run_text([Run([4, 5, 6], 0.0)]).replace("row 2531.2500", "row 1000.0000")
    with pytest.raises(MeasureError, match="out of order"):
        loop_sweep.parse_run(text, case())


def test_parse_fails_when_valid_falls_again():
    text = run_text([Run([4, 5, 6, 7], 0.0, valid_from=1)]).replace("row 3531.2500 0 6 1", "row 3531.2500 0 6 0")
    with pytest.raises(MeasureError, match="falls again"):
        loop_sweep.parse_run(text, case())


def test_parse_fails_on_a_missing_figure_or_run():
    with pytest.raises(MeasureError, match="edges_p"):
        loop_sweep.parse_run("", case())
    with pytest.raises(MeasureError, match="1 runs from reset, 2 expected"):
        loop_sweep.parse_run(run_text([Run([4, 5, 6], 0.0)]), case(2))


def test_parse_catches_a_vco_pair_at_the_wrong_rate():
    runs = [Run([4] * 10, 0.0)]
    loop_sweep.parse_run(run_text(runs, gain=1.2), case(gain=1.2))
    with pytest.raises(MeasureError, match="VCO pair counted"):
        loop_sweep.parse_run(run_text(runs, gain=1.2, edges=16 * 11), case(gain=1.2))
    with pytest.raises(MeasureError, match="VCO pair counted"):
        loop_sweep.parse_run(run_text(runs, edges=16 * 11 + 3), case())


def test_parse_checks_the_quarter_sample_dac_lag():
    runs = [Run([4, 5, 6], 0.0)]
    loop_sweep.parse_run(run_text(runs, lag=(250.0, 250.0)), case())
    with pytest.raises(MeasureError, match="dac_lag_min_ns reads 187.5"):
        loop_sweep.parse_run(run_text(runs, lag=(187.5, 250.0)), case())
    with pytest.raises(MeasureError, match="dac_lag_max_ns reads 312.5"):
        loop_sweep.parse_run(run_text(runs, lag=(250.0, 312.5)), case())
    text = run_text(runs, lag=(250.0, 250.0)).replace("dac_lag_max_ns = 250.0000\n", "")
    with pytest.raises(MeasureError, match="no dac_lag_max_ns"):
        loop_sweep.parse_run(text, case())


# Worst picks

def test_worst_picks_the_highest_in_both_orders():
    assert loop_sweep.worst([0.1, 0.4, 0.2]) == (1, 0.4)
    assert loop_sweep.worst([0.4, 0.1, 0.2]) == (0, 0.4)


def test_worst_picks_the_lowest_when_told():
    assert loop_sweep.worst([0.9, 0.6, 1.0], highest=False) == (1, 0.6)
    assert loop_sweep.worst([0.6, 0.9, 1.0], highest=False) == (0, 0.6)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        loop_sweep.worst([])


def test_count_key_puts_a_missing_count_last_in_both_orders():
    assert loop_sweep.worst([36, None, 70], key=loop_sweep.count_key) == (1, None)
    assert loop_sweep.worst([None, 70, 36], key=loop_sweep.count_key) == (0, None)
    assert loop_sweep.worst([36, 70], key=loop_sweep.count_key) == (1, 70)


# Levels and the floor

def three_levels(mid, low=2, high=6, length=60):
    levels = loop_sweep.LINEARITY_LEVELS
    codes = {levels[0]: [low] * length, levels[1]: mid, levels[2]: [high] * length}
    return record([Run(codes[level], level) for level in (levels[2], levels[0], levels[1])])


def test_level_averages_sort_by_input_and_skip_the_settling_samples():
    # The first four codes of every run read 15 and must not reach the window.
    levels = loop_sweep.LINEARITY_LEVELS
    runs = [Run([15] * 4 + [code] * 32, level) for level, code in zip(reversed(levels), (6, 4, 2))]
    assert loop_sweep.level_averages(record(runs), levels) == pytest.approx([2.0, 4.0, 6.0])


def test_level_averages_fail_on_a_wrong_or_missing_level():
    levels = loop_sweep.LINEARITY_LEVELS
    with pytest.raises(MeasureError, match="V expected"):
        loop_sweep.level_averages(record([Run([4] * 36, level) for level in (-0.8, 0.1, 0.8)]), levels)
    with pytest.raises(MeasureError, match="2 runs for 3 levels"):
        loop_sweep.level_averages(record([Run([4] * 36, level) for level in (-0.8, 0.8)]), levels)


def test_window_offsets_run_to_the_shortest_level():
    # 60 codes less 4 settling samples hold windows from 0 to 24.
    parsed = three_levels([4] * 58, length=60)
    assert loop_sweep.window_offsets(parsed, loop_sweep.LINEARITY_LEVELS) == range(23)
    with pytest.raises(MeasureError, match="35 valid codes hold no settled window"):
        loop_sweep.window_offsets(three_levels([4] * 35), loop_sweep.LINEARITY_LEVELS)


def test_floor_sees_a_window_that_the_bench_starts_miss():
    # A five at settled sample 35 peaks the window from offset 20 (16/272 of a code, 1.176% of 5)
    # while the bench's latest start, 16, weighs it 13/272 (0.956%).
    mid = [4] * 60
    mid[post.SETTLE_SAMPLES + 20 + 15] = 5
    figures = loop_sweep.linearity_figures(three_levels(mid), 1.0)
    assert figures["inl"] == pytest.approx(100 * 13 / 272 / 5)
    assert figures["floor"] == pytest.approx(100 * 16 / 272 / 5)
    assert figures["deviations"] == pytest.approx([0.0, 100 * 16 / 272 / 5, 0.0])
    assert figures["window"] == pytest.approx(100 * 16 / 272 / 5)
    assert figures["offsets"] == 25


def test_floor_of_an_ideal_record_is_zero_and_the_window_scales_with_gain():
    # At K +50% the ideal codes at 10, 50, 90% FS are 4 -+ 2.4 and the span is 6.
    figures = loop_sweep.linearity_figures(three_levels([4] * 60, 2, 6), 1.0)
    assert figures["floor"] == pytest.approx(0.0) and figures["window"] == pytest.approx(0.0)
    figures = loop_sweep.linearity_figures(three_levels([4] * 60, 2, 6), 1.5)
    assert figures["floor"] == pytest.approx(0.0)
    assert figures["deviations"] == pytest.approx([100 * 0.4 / 6, 0.0, 100 * 0.4 / 6])


def test_linearity_point_takes_the_worst_phase_in_both_orders():
    quiet = {"inl": 0.1, "floor": 0.2, "window": 0.3, "deviations": [0.1, 0.3, 0.2]}
    loud = {"inl": 0.3, "floor": 0.4, "window": 0.2, "deviations": [0.2, 0.1, 0.2]}
    for order, index in (((quiet, loud), 1), ((loud, quiet), 0)):
        point = loop_sweep.linearity_point(list(order))
        assert (point["inl"], point["floor"], point["window"]) == (0.3, 0.4, 0.3)
        assert point["deviations"] == [0.2, 0.3, 0.2]
        assert point["floor_phase"] == index


# Recovery

def overdrive_run(end_codes, high=50, low=50):
    codes = [8] * high + [0] * low + end_codes
    return Run(codes, [1.5] * high + [-1.5] * low + [0.5] * len(end_codes))


def test_recovery_counts_from_the_switch_against_the_mean_of_the_reference_windows():
    # Against a reference of 5 the band is 0.5% of a span of 4 codes, 0.02. The window from
    # sample 8 holds two threes at weights 1 and 2, 0.022 codes low, and the window from 9
    # one three at weight 1, 0.007 low, so the count is 9 + 32.
    figures = loop_sweep.recovery_figures(record([overdrive_run([3] * 10 + [5] * 200), Run([5] * 69, 0.5)]))
    assert figures["band"] == pytest.approx(0.02)
    assert figures["samples"] == 41
    assert figures["own"] == 41
    assert figures["reference"] == pytest.approx(5.0)
    assert figures["high"] == pytest.approx(8.0)
    assert figures["low"] == pytest.approx(0.0)
    assert figures["high_lowest"] == pytest.approx(8.0)
    assert figures["wander"] == pytest.approx(0.0)


def test_recovery_sees_a_wrong_end_during_overdrive():
    codes = [8] * 18 + [3] * 32 + [0] * 18 + [6] * 32 + [5] * 200
    run = Run(codes, [1.5] * 50 + [-1.5] * 50 + [0.5] * 200)
    figures = loop_sweep.recovery_figures(record([run, Run([5] * 69, 0.5)]))
    assert figures["high"] == pytest.approx(3.0)
    assert figures["low"] == pytest.approx(6.0)
    assert figures["high_lowest"] == pytest.approx(3.0)


def test_recovery_that_stalls_reads_none_and_own_mean_counts_anyway():
    figures = loop_sweep.recovery_figures(record([overdrive_run([4] * 200), Run([5] * 69, 0.5)]))
    assert figures["samples"] is None
    assert figures["own"] == 32
    assert figures["wander"] == pytest.approx(25.0)


def test_recovery_counts_a_late_excursion():
    # Windows from 120 to 149 hold the nine at weight 2 or more, and the one from 150 at weight 1.
    end = [3] * 10 + [5] * 190
    end[150] = 9
    figures = loop_sweep.recovery_figures(record([overdrive_run(end), Run([5] * 69, 0.5)]))
    assert figures["samples"] == 150 + 32
    assert figures["wander"] == pytest.approx(100.0 * 4 * 16 / 272 / 4.0)


def test_recovery_of_a_short_record_overdrive_or_reference_fails():
    with pytest.raises(MeasureError, match="too short a record"):
        loop_sweep.recovery_figures(record([overdrive_run([5] * 150), Run([5] * 69, 0.5)]))
    with pytest.raises(MeasureError, match="shorter than one window"):
        loop_sweep.recovery_figures(record([overdrive_run([5] * 200, low=20), Run([5] * 69, 0.5)]))
    with pytest.raises(MeasureError, match="1 runs from reset"):
        loop_sweep.recovery_figures(record([overdrive_run([5] * 200)]))
    with pytest.raises(MeasureError, match="reference"):
        loop_sweep.recovery_figures(record([overdrive_run([5] * 200), Run([5] * 60, 0.5)]))


# Wake

# The reference run takes samples 0..69, the wake run's reset sample is 70 and sleep covers 70 to 75 us.
WAKE_SLEEP_US = (70.0, 75.0)


def test_wake_counts_from_sleep_release():
    # Sleep is released before the row at 75.03125 us. The first settled window holds one
    # eight at weight 1 (0.011 codes high, inside 0.02) and ends at the sample at 120.53125 us.
    waking = Run([0] * 9 + [8] * 10 + [5] * 64, 0.5, valid_from=9)
    figures = loop_sweep.wake_figures(record([Run([5] * 69, 0.5), waking], asleep_us=WAKE_SLEEP_US))
    assert figures["wake_us"] == pytest.approx(120.53125 - 75.03125)
    assert figures["valid_us"] == pytest.approx(80.53125 - 75.03125)
    assert figures["reference"] == pytest.approx(5.0)


def test_wake_of_a_stalled_channel_reads_none():
    waking = Run([4] * 83, 0.5, valid_from=9)
    figures = loop_sweep.wake_figures(record([Run([5] * 69, 0.5), waking], asleep_us=WAKE_SLEEP_US))
    assert figures["wake_us"] is None


def test_wake_with_the_reference_run_last_fails():
    waking = Run([0] * 9 + [8] * 10 + [5] * 64, 0.5, valid_from=9)
    with pytest.raises(MeasureError, match="reference run"):
        loop_sweep.wake_figures(record([waking, Run([5] * 69, 0.5)], asleep_us=(0.0, 5.0)))


def test_wake_without_a_sleep_release_or_with_valid_before_it_fails():
    runs = [Run([5] * 69, 0.5), Run([5] * 83, 0.5, valid_from=9)]
    with pytest.raises(MeasureError, match="sleep"):
        loop_sweep.wake_figures(record(runs))
    with pytest.raises(MeasureError, match="before sleep"):
        loop_sweep.wake_figures(record(runs, asleep_us=(70.0, 100.0)))


# Review windows

def test_valid_fractions_start_at_the_first_valid_code():
    parsed = record([Run([4] * 6, 0.0, valid_from=2)])
    assert loop_sweep.valid_fractions(parsed) == pytest.approx([0.3, 0.4, 0.5, 0.6])


def test_wrap_windows_start_after_each_wrap_of_vco_n():
    # Wraps at 16 and 80 fall before the settling samples or leave no room for a window.
    fractions = [(i % 16) / 16 for i in range(100)]
    assert loop_sweep.wrap_windows(fractions, after=20) == [32, 48, 64]
    assert loop_sweep.wrap_windows(fractions) == [16, 32, 48, 64]


def test_wrap_windows_skip_a_jump_across_zero():
    # The DAC can throw the phase across zero in one sample, which is no steady wrap.
    fractions = [(i % 16) / 16 for i in range(100)]
    fractions[47] = 0.55
    fractions[48] = 0.35
    assert loop_sweep.wrap_windows(fractions, after=20) == [32, 64]


# K grid and arguments

def test_fine_steps_lie_in_tenths_about_each_centre_without_whole_steps():
    steps = loop_sweep.fine_steps([0.0, -7.42])
    assert steps[:3] == [-8.42, -8.32, -8.22]
    assert -7.42 in steps and -6.42 in steps and -6.32 not in steps
    assert -1.0 not in steps and 0.0 not in steps and 1.0 not in steps
    assert [step for step in steps if -1.0 < step < 1.0] == [round(0.1 * i, 3) for i in range(-9, 10) if i]
    assert len(steps) == 18 + 21


def test_fine_steps_refuse_a_corner_outside_reason():
    with pytest.raises(MeasureError, match="K -95% is outside"):
        loop_sweep.fine_steps([-95.0])


@pytest.mark.parametrize("argv, message", [
    (["--phases", "0"], "at least one start phase"),
    (["--poles", "2", "-5"], "ring pole cannot be negative"),
    (["--corner-k", "-7.4", "250"], "K \\+250% is outside"),
    (["--corner-k", "tt"], "invalid float value"),
    (["--k", "-100"], "K -100% is outside"),
    (["--workers", "0"], "at least one worker"),
    (["--mode", "floor"], "needs --k or --corner-k"),
    (["--k", "10", "--pair-mismatch", "60"], "within \\+-50%"),
    (["--timing-p", "0.26", "0.27", "0.4"], "ring p: .* out of order"),
    (["--timing-n", "0.4", "0.27"], "expected 3 arguments"),
    (["--scale", "1", "-1"], "ring n: scale -1.0 must be positive"),
])
def test_bad_arguments_fail_with_a_clear_message(argv, message, capsys):
    with pytest.raises(SystemExit):
        loop_sweep.parse_arguments(argv)
    assert re.search(message, capsys.readouterr().err)


def test_sweep_without_a_testbench_fails_before_running(tmp_path, capsys):
    missing = str(tmp_path / "none.vvp")
    with pytest.raises(MeasureError, match="is not built"):
        loop_sweep.main(["--binary", missing, "--log", str(tmp_path / "log")])
    assert not (tmp_path / "log").exists()


def test_floor_summary_judges_the_lowest_corner():
    floors = {0.0: {"floor": 0.15, "window": 0.15}, -7.0: {"floor": 0.31, "window": 0.2},
              -33.6: {"floor": 0.22, "window": 0.2}, -34.0: {"floor": 0.27, "window": 0.25}}
    lines = loop_sweep.floor_summary(floors, [-7.0, -33.6])
    assert lines[0].startswith("floor_worst_pct_fs = 0.3100")
    assert "floor_lowest_corner_pct_fs = 0.2700" in lines[-1] and "exceeds the 0.25" in lines[-1]
    lines = loop_sweep.floor_summary({0.0: {"floor": 0.15, "window": 0.1}}, [])
    assert "not judged" in lines[-1]


# Cases and bench timing

def test_start_phases_lead_by_steps_of_one_count():
    phases = loop_sweep.start_phases(40)
    assert phases == loop_sweep.start_phases(40)
    for k, (phase_p, phase_n) in enumerate(phases):
        assert 0.0 <= phase_p < 1.0 and 0.0 <= phase_n < 1.0
        assert (phase_p - phase_n) % 1.0 == pytest.approx(k / 40, abs=1e-9)


def test_plusargs_refuse_more_levels_than_the_testbench_takes_or_a_negative_pole():
    with pytest.raises(MeasureError, match="6 levels"):
        loop_sweep.plusargs(Case(1.0, 0.0, 0.0, 10.0, 60.0, (0.0,) * 6, (10.0,) * 5))
    with pytest.raises(MeasureError, match="negative"):
        loop_sweep.plusargs(Case(1.0, 0.0, 0.0, 10.0, 60.0, (0.0,), pole=-2.0))


def test_plusargs_carry_the_ring_and_the_run_count():
    args = loop_sweep.plusargs(loop_sweep.wake_case(1.0, (0.1, 0.2), 5.0))
    assert "+runs=2" in args and "+pole_mhz=5.000000" in args and "+tap_lag=0.285714286" in args
    assert [arg for arg in args if arg.endswith("_ns=1.0000") or arg.endswith("_ns=1.3000")] == \
        ["+ph_p_ns=1.0000", "+ph_n_ns=1.3000"]


def test_plusargs_give_each_ring_its_own_settings():
    rings = (loop_sweep.Ring(1.02, 0.1, 0.41, 0.27, 0.46), loop_sweep.Ring(0.98, -0.1, 0.32, 0.26, 0.40))
    args = loop_sweep.plusargs(loop_sweep.single_case(1.0, (0.1, 0.2), 0.0, 50.0)._replace(rings=rings))
    for wanted in ("+scale_p=1.020000000", "+scale_n=0.980000000", "+offset_p_mhz=0.100000000",
                   "+offset_n_mhz=-0.100000000", "+duty_p=0.410000000", "+duty_n=0.320000000",
                   "+tap_lag_p=0.270000000", "+tap_lag_n=0.260000000", "+tap_duty_p=0.460000000",
                   "+tap_duty_n=0.400000000"):
        assert wanted in args


def test_plusargs_default_to_the_ideal_ring():
    args = loop_sweep.plusargs(loop_sweep.single_case(1.0, (0.1, 0.2), 0.0, 50.0))
    for side in "pn":
        assert f"+scale_{side}=1.000000000" in args and f"+duty_{side}=0.500000000" in args
        assert f"+tap_lag_{side}=0.285714286" in args and f"+tap_duty_{side}=0.500000000" in args
        assert f"+offset_{side}_mhz=0.000000000" in args


@pytest.mark.parametrize("ring, message", [
    (loop_sweep.Ring(duty=0.26, lag=0.27), "out of order"),
    (loop_sweep.Ring(duty=0.5, lag=0.3, tap_duty=0.15), "out of order"),
    (loop_sweep.Ring(duty=0.5, lag=0.3, tap_duty=0.75), "out of order"),
    (loop_sweep.Ring(scale=0.0), "must be positive"),
])
def test_rings_with_edges_out_of_order_or_no_gain_fail(ring, message):
    with pytest.raises(MeasureError, match=message):
        loop_sweep.check_ring(ring)


def test_pair_rings_split_the_mismatch_evenly_with_ring_p_high():
    base = (loop_sweep.Ring(offset=-1.0), loop_sweep.Ring(offset=-1.0))
    ring_p, ring_n = loop_sweep.pair_rings(base, 4.0, 0.2)
    assert (ring_p.scale, ring_n.scale) == pytest.approx((1.02, 0.98))
    assert (ring_p.offset, ring_n.offset) == pytest.approx((-0.9, -1.1))
    ring_p, ring_n = loop_sweep.pair_rings(base, -4.0, -0.2)
    assert (ring_p.scale, ring_n.scale) == pytest.approx((0.98, 1.02))
    assert (ring_p.offset, ring_n.offset) == pytest.approx((-1.1, -0.9))


def test_edge_check_follows_each_ring_scale_and_offset():
    # Rings of scale 1.1 and 0.9 with offsets +1 and -1 MHz run 8 (1.1 + 0.9) + 1.1 - 0.9 = 16.2
    # cycles a microsecond together; the scale mismatch allows 0.2 x 5.75 more a microsecond.
    rings = (loop_sweep.Ring(1.1, 1.0), loop_sweep.Ring(0.9, -1.0))
    runs = [Run([4] * 10, 0.0)]
    figures = loop_sweep.parse_rows(run_text(runs, edges=16.2 * 11))[1]
    loop_sweep.check_figures(figures, case()._replace(rings=rings))
    figures = loop_sweep.parse_rows(run_text(runs, edges=16.2 * 11 + 2 + 0.2 * 5.75 * 11 - 0.5))[1]
    loop_sweep.check_figures(figures, case()._replace(rings=rings))
    figures = loop_sweep.parse_rows(run_text(runs, edges=16.2 * 11 + 2 + 0.2 * 5.75 * 11 + 1))[1]
    with pytest.raises(MeasureError, match="VCO pair counted"):
        loop_sweep.check_figures(figures, case()._replace(rings=rings))
    figures = loop_sweep.parse_rows(run_text(runs, edges=16.0 * 11))[1]
    loop_sweep.check_figures(figures, case())
    with pytest.raises(MeasureError, match="VCO pair counted"):
        loop_sweep.check_figures(figures, case()._replace(rings=(loop_sweep.Ring(offset=1.0), loop_sweep.Ring(offset=1.0))))


def test_pair_summary_takes_the_worst_in_both_orders():
    quiet = {"inl": 0.2, "floor": 0.3}
    loud = {"inl": 0.5, "floor": 0.25}
    for order in ((quiet, loud), (loud, quiet)):
        floors = dict(zip(((10.5, 0.0, 0.1), (10.5, 3.0, -0.1)), order))
        lines = loop_sweep.pair_summary(floors, {})
        assert lines[0].startswith("pair_inl_worst_pct_fs = 0.5000")
        assert lines[1].startswith("pair_floor_worst_pct_fs = 0.3000")
    slow = {"recovery": None, "own": 40, "wander": 0.3}
    fast = {"recovery": 36, "own": 36, "wander": 0.6}
    for order in ((slow, fast), (fast, slow)):
        lines = loop_sweep.pair_summary({}, dict(zip(((36.8, 0.0, 0.0), (36.8, 3.0, 0.0)), order)))
        assert lines[0].startswith("pair_recovery_worst_samples = none")
        assert lines[1].startswith("pair_wander_worst_pct = 0.6000")


def spice_number(text):
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    text = text.lower()
    if text[-1] in scales:
        return float(text[:-1]) * scales[text[-1]]
    return float(text)


def deck(name):
    """The .param values of a bench deck, its sources' argument lists and its transient's stop time."""
    params, sources, stop = {"vdd": VDD}, {}, None
    with open(os.path.join(BENCHES, name)) as handle:
        text = handle.read().replace("\n+", " ")
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".param":
            for token in fields[1:]:
                key, _, value = token.partition("=")
                params[key] = spice_number(value)
        elif fields and fields[0] == "tran":
            stop = spice_number(fields[2])
        elif fields and fields[0] in ("vrst", "vsleep"):
            sources[fields[0]] = line.split(None, 3)[3]
    return params, sources, stop


def spice_value(token, params):
    """A number, or a braced expression of the deck's parameters."""
    if not token.startswith("{"):
        return spice_number(token)
    expression = re.sub(r"(\d+(?:\.\d+)?)([fpnum])\b",
                        lambda match: repr(spice_number(match.group(0))), token.strip("{}"))
    return eval(expression, {"__builtins__": {}}, dict(params))


def crossings(source, params, stop):
    """Times at which a pulse or pwl source crosses half of vdd, falling and rising."""
    kind, _, body = source.partition("(")
    values = [spice_value(token, params) for token in re.findall(r"\{[^}]*\}|[^\s()]+", body)]
    if kind.strip() == "pulse":
        low_start, high_start, delay, rise, fall, width, period = values
        points = []
        start = 0.0
        while start < stop:
            points += [(start + delay, low_start), (start + delay + rise, high_start),
                       (start + delay + rise + width, high_start), (start + delay + rise + width + fall, low_start)]
            start += period
        points.insert(0, (0.0, low_start))
    else:
        points = list(zip(values[0::2], values[1::2]))
    falls, rises = [], []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - VDD / 2) * (v1 - VDD / 2) < 0:
            (falls if v1 < v0 else rises).append(t0 + (t1 - t0) * (VDD / 2 - v0) / (v1 - v0))
    return falls, rises


def model_edges(parsed, name):
    """Times at which a column of the testbench's record falls and rises, after its first fall."""
    times, values = parsed.table["time"], parsed.table[name]
    falls = [t for t, a, b in zip(times[1:], values, values[1:]) if a > VDD / 2 > b]
    rises = [t for t, a, b in zip(times[1:], values, values[1:]) if a < VDD / 2 < b and t > falls[0]]
    return falls, rises


def test_cases_follow_the_level_decks():
    for name, model in (("convert.sp", loop_sweep.convert_case(1.0, (0.0, 0.0))),
                        ("linearity.sp", loop_sweep.linearity_case(1.0, (0.0, 0.0)))):
        params, sources, stop = deck(name)
        assert params["tlevel"] == pytest.approx(model.run_us * 1e-6)
        assert stop == pytest.approx(model.stop_us * 1e-6)
        assert [params[f"l{i + 1}"] for i in range(len(model.levels))] == pytest.approx([0.4 * u for u in model.levels])
        assert model.switches == pytest.approx([model.run_us * k for k in range(1, len(model.levels))])
        falls, rises = crossings(sources["vrst"], params, stop)
        assert len(falls) == len(rises) == loop_sweep.run_count(model)


def test_cases_follow_the_recovery_deck():
    params, sources, stop = deck("recovery.sp")
    model = loop_sweep.recovery_case(1.0, (0.0, 0.0))
    assert params["trun2"] == pytest.approx(model.run_us * 1e-6)
    assert stop == pytest.approx(model.stop_us * 1e-6)
    assert (params["tswitch_low"], params["tswitch_end"]) == pytest.approx([t * 1e-6 for t in model.switches])
    assert (params["od_high"], params["od_low"], params["vdiff"]) == pytest.approx([0.4 * u for u in model.levels])


def test_cases_follow_the_wake_deck():
    params, sources, stop = deck("wake.sp")
    model = loop_sweep.wake_case(1.0, (0.0, 0.0))
    assert params["trun2"] == pytest.approx(model.run_us * 1e-6)
    assert stop == pytest.approx(model.stop_us * 1e-6)
    assert (params["trun2"], params["twake"]) == pytest.approx([model.sleep_us * 1e-6, model.wake_us * 1e-6])
    assert params["vdiff"] == pytest.approx(0.4 * model.levels[0])


# Testbench

@pytest.fixture(scope="module")
def runner():
    return loop_sweep.Runner(BINARY)


def run_testbench(model):
    """Record and end figures of one testbench run."""
    result = subprocess.run(["vvp", "-n", BINARY] + loop_sweep.plusargs(model),
                            capture_output=True, text=True, check=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return loop_sweep.parse_run(result.stdout, model), figures


@pytest.mark.parametrize("name, make", [("convert.sp", loop_sweep.convert_case),
                                        ("recovery.sp", loop_sweep.recovery_case),
                                        ("wake.sp", loop_sweep.wake_case)])
def test_testbench_resets_and_sleeps_when_the_deck_does(runner, name, make):
    # The model sets sleep 1 ns ahead of the deck's crossing, just before a clk_m edge, where the
    # deck's crossing coincides with one.
    params, sources, stop = deck(name)
    parsed = runner.record(make(1.0, (0.3, 0.8), 2.0))
    deck_falls, deck_rises = crossings(sources["vrst"], params, stop)
    falls, rises = model_edges(parsed, "rst_n")
    assert falls == pytest.approx(deck_falls, abs=1e-12)
    assert rises == pytest.approx(deck_rises, abs=1e-12)
    if name == "wake.sp":
        deck_falls, deck_rises = crossings(sources["vsleep"], params, stop)
        sleep = parsed.table["sleep"]
        times = parsed.table["time"]
        asleep = [t for t, a, b in zip(times[1:], sleep, sleep[1:]) if a < VDD / 2 < b]
        woken = [t for t, a, b in zip(times[1:], sleep, sleep[1:]) if a > VDD / 2 > b]
        assert asleep == pytest.approx([t - 1e-9 for t in deck_rises], abs=1e-12)
        assert woken == pytest.approx([t - 1e-9 for t in deck_falls], abs=1e-12)


def test_testbench_settles_to_the_loop_gain_with_the_right_sign(runner):
    high = runner.record(loop_sweep.single_case(1.0, (0.3, 0.8), 0.5, 201.0, 2.0))
    low = runner.record(loop_sweep.single_case(1.0, (0.3, 0.8), -0.5, 201.0, 2.0))
    assert sum(high.runs[0].codes()[1][-128:]) / 128 == pytest.approx(5.25, abs=0.02)
    assert sum(low.runs[0].codes()[1][-128:]) / 128 == pytest.approx(2.75, abs=0.02)


def test_testbench_runs_the_recovery_bench_timing(runner):
    parsed = runner.record(loop_sweep.recovery_case(1.0, (0.3, 0.8), 2.0))
    overdrive, settled = parsed.runs
    assert (len(overdrive.samples), len(settled.samples)) == (301, 85)

    # Valid rises 16 samples after reset, which leaves 34 reference windows
    assert [len(run.codes()[1]) for run in parsed.runs] == [285, 69]
    assert overdrive.inputs[49] == pytest.approx(0.6) and overdrive.inputs[50] == pytest.approx(-0.6)
    assert overdrive.inputs[99] == pytest.approx(-0.6) and overdrive.inputs[100] == pytest.approx(0.2)
    assert settled.inputs[0] == pytest.approx(0.2)


def test_testbench_keeps_the_vcos_running_through_reset():
    # Two runs at the same level would repeat each other if reset restarted the VCOs.
    parsed, figures = run_testbench(Case(1.1, 0.3, 0.8, 54.0, 108.0, (0.3,), pole=2.0))
    first, second = (run.codes()[1] for run in parsed.runs)
    assert len(first) == len(second) == 37
    assert first != second
    assert int(figures["starts"]) == 1
    assert float(figures["running_us"]) == pytest.approx(108.0 - 0.001)


def test_testbench_stops_the_vcos_in_sleep():
    parsed, figures = run_testbench(loop_sweep.wake_case(1.0, (0.3, 0.8), 2.0))
    table = parsed.table
    # the rows inside sleep all hold the phase at which the ring stopped
    asleep = [fraction for time, fraction in zip(table["time"], table["fraction_n"]) if 115.1e-6 < time < 124.9e-6]
    assert len(asleep) > 10 and len(set(asleep)) == 1
    assert float(figures["running_us"]) == pytest.approx(325.0 - 10.0 - 0.001, abs=0.01)
    assert loop_sweep.wake_figures(parsed)["valid_us"] == pytest.approx(16.53175, abs=1e-4)


@pytest.mark.parametrize("mismatch, offset", [(0.0, 0.4), (0.0, -0.4), (5.0, 0.0)])
def test_testbench_moves_the_mean_code_with_the_pair_mismatch(mismatch, offset):
    # At K 1 the pair's frequency difference reads (y - 4) (1 + 2 d), so 0.4 MHz moves mid-scale
    # by 0.2 codes, and a ring p 5% above ring n by 8 x 0.05 / 2 = 0.2 codes.
    rings = loop_sweep.pair_rings(loop_sweep.IDEAL_PAIR, mismatch, offset)
    ring_p, ring_n = rings
    runner = loop_sweep.Runner(BINARY, rings, 1)
    parsed = runner.record(loop_sweep.single_case(1.0, (0.3, 0.8), 0.0, 341.0, 2.0))
    mean = sum(parsed.runs[0].codes()[1][-256:]) / 256
    shift = (ring_p.scale * (8.0 + ring_p.offset) - ring_n.scale * (8.0 + ring_n.offset)) / 2.0
    assert mean == pytest.approx(4.0 + shift, abs=0.02)
    assert abs(shift) > 0.15


def test_testbench_dac_lags_the_count_sample_by_a_quarter_sample():
    _, figures = run_testbench(loop_sweep.convert_case(1.0, (0.3, 0.8), 5.0))
    assert int(figures["dac_changes"]) > 100
    assert int(figures["held_changes"]) >= 1
    assert float(figures["dac_lag_min_ns"]) == pytest.approx(250.0)
    assert float(figures["dac_lag_max_ns"]) == pytest.approx(250.0)


# Ring model

@pytest.fixture(scope="module")
def ring_bench(tmp_path_factory):
    """The ring model alone, compiled here because no make target needs it."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    binary = tmp_path_factory.mktemp("ring") / "ring.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "ustov_vco_model_tb", "-o", str(binary),
                    os.path.join(MODEL, "ustov_vco_model.sv"), os.path.join(MODEL, "ustov_vco_model_tb.sv")],
                   check=True)
    return binary


def ring_edges(binary, **settings):
    args = [f"+{name}={value}" for name, value in settings.items()]
    result = subprocess.run(["vvp", "-n", str(binary)] + args, capture_output=True, text=True, check=True)
    edges = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("edge ")]
    return [(signal, int(level), float(time)) for signal, level, time in edges]


def expected_edges(frequency_mhz, step_mhz, step_ns, pole_mhz, lag, delays, until_ns, duty=0.5, tap_duty=0.5):
    """Edge times of a ring that starts at phase 0 and steps its target at step_ns."""
    tau = 1e3 / (2 * math.pi * pole_mhz) if pole_mhz > 0 else 0.0
    start_ns = 1.0

    def phase(time):
        if time <= step_ns:
            return 1e-3 * frequency_mhz * (time - start_ns)
        elapsed = time - step_ns
        settled = 1e-3 * step_mhz * elapsed
        if tau:
            settled += 1e-3 * (frequency_mhz - step_mhz) * tau * (1 - math.exp(-elapsed / tau))
        return phase(step_ns) + settled

    edges = []
    for index in range(1, 4 * int(until_ns * 1e-3 * max(frequency_mhz, step_mhz)) + 8):
        goal = (index >> 2) + (0.0, lag, duty, lag + tap_duty)[index & 3]
        low, high = start_ns, 10 * until_ns
        for _ in range(200):
            middle = (low + high) / 2
            low, high = (middle, high) if phase(middle) < goal else (low, middle)
        signal = "ph" if index & 1 == 0 else "qd"
        level = 1 if index & 3 in (0, 1) else 0
        time = low + delays[signal]
        if time < until_ns:
            edges.append((signal, level, time))
    return edges


@pytest.mark.parametrize("pole", [0.0, 2.0, 5.0])
def test_ring_edges_follow_the_pole_and_the_tap(ring_bench, pole):
    # A step from 8 to 12 MHz at 400 ns; a pole read as angular frequency or a tap at the
    # wrong node moves the edges by nanoseconds.
    delays = {"ph": 1.0, "qd": 1.25}
    model = ring_edges(ring_bench, pole_mhz=pole, tap_lag=4 / 14, ph_delay_ns=1.0, qd_delay_ns=1.25,
                       step_ns=400.0, stop_ns=1200.0)
    expected = expected_edges(8.0, 12.0, 400.0, pole, 4 / 14, delays, 1200.0)
    assert len(model) == len(expected) > 40
    for (signal, level, time), (want_signal, want_level, want_time) in zip(model, expected):
        assert (signal, level) == (want_signal, want_level)
        assert time == pytest.approx(want_time, abs=0.002)


def test_ring_edges_follow_an_uneven_duty_cycle(ring_bench):
    # The drawn ring's buffered output is high for about 0.32 of a cycle at the fast corner,
    # so its fall comes 23 ns ahead of half a cycle at 8 MHz.
    delays = {"ph": 1.0, "qd": 1.25}
    model = ring_edges(ring_bench, pole_mhz=2.0, duty=0.32, tap_lag=0.26, tap_duty=0.4, ph_delay_ns=1.0,
                       qd_delay_ns=1.25, step_ns=400.0, stop_ns=1200.0)
    expected = expected_edges(8.0, 12.0, 400.0, 2.0, 0.26, delays, 1200.0, duty=0.32, tap_duty=0.4)
    assert len(model) == len(expected) > 40
    for (signal, level, time), (want_signal, want_level, want_time) in zip(model, expected):
        assert (signal, level) == (want_signal, want_level)
        assert time == pytest.approx(want_time, abs=0.002)


# Agreement with the bench post-processing

def write_wrdata(path, table):
    """The record as the benches' wrdata writes it."""
    names = ["time", "clk_s", "code0", "code1", "code2", "code3", "valid", "rst_n", "sleep", "inp_src", "inn_src"]
    names += [f"xch.sel{cell}" for cell in range(loop_sweep.CELLS)]
    with open(path, "w") as handle:
        handle.write(" " + " ".join(name if name == "time" else f"v({name})" for name in names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" " + " ".join(f"{value:.12e}" for value in row) + "\n")


def run_post(bench, folder):
    result = subprocess.run([sys.executable, os.path.join(BENCHES, "post.py"), bench], capture_output=True,
                            text=True, check=True, env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})
    return {name: float(value) for name, _, value in
            (line.partition(" = ") for line in result.stdout.splitlines())}


def test_recovery_figures_agree_with_the_bench(runner, tmp_path):
    parsed = runner.record(loop_sweep.recovery_case(1.3, loop_sweep.start_phases()[2], 2.0))
    write_wrdata(tmp_path / "recovery.txt", parsed.table)
    bench = run_post("recovery", tmp_path)
    figures = loop_sweep.recovery_figures(parsed)
    assert bench["recovery_samples"] == figures["samples"] >= 32
    assert bench["reference_code"] == pytest.approx(figures["reference"], abs=1e-4)
    assert bench["overdrive_high_code"] == pytest.approx(figures["high"], abs=1e-4)
    assert bench["overdrive_low_code"] == pytest.approx(figures["low"], abs=1e-4)


def test_wake_figures_agree_with_the_bench(runner, tmp_path):
    parsed = runner.record(loop_sweep.wake_case(1.3, loop_sweep.start_phases()[8], 2.0))
    write_wrdata(tmp_path / "wake.txt", parsed.table)
    bench = run_post("wake", tmp_path)
    figures = loop_sweep.wake_figures(parsed)
    assert bench["wake_us"] == pytest.approx(figures["wake_us"], abs=0.01)
    # valid rises 16.5 us after the wake, so no window ends before 47.5 us
    assert figures["wake_us"] >= 47.5
    assert bench["reference_code"] == pytest.approx(figures["reference"], abs=1e-4)


def test_level_figures_agree_with_the_bench(runner, tmp_path):
    phase = loop_sweep.start_phases()[7]
    parsed = runner.record(loop_sweep.convert_case(1.002, phase, 2.0))
    write_wrdata(tmp_path / "levels.txt", parsed.table)
    bench = run_post("convert", tmp_path)
    assert bench["step_uniformity"] == pytest.approx(loop_sweep.convert_figure(parsed), abs=1e-4)

    parsed = runner.record(loop_sweep.linearity_case(1.002, phase, 2.0))
    write_wrdata(tmp_path / "levels.txt", parsed.table)
    bench = run_post("linearity", tmp_path)
    figures = loop_sweep.linearity_figures(parsed, 1.002)
    assert bench["inl_pct_fs"] == pytest.approx(figures["inl"], abs=1e-4)
    assert figures["floor"] >= figures["inl"]
    for offset in post.WINDOW_OFFSETS:
        assert bench[f"inl_window_{offset}"] == pytest.approx(
            measure.end_point_inl(*loop_sweep.level_averages(parsed, loop_sweep.LINEARITY_LEVELS, offset)), abs=1e-4)
