"""Tests of the whole-channel bench figures"""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "post.py"
VDD = 1.8


class Run:
    """One run from reset: a code and a differential input a sample, valid from a sample on."""

    def __init__(self, codes, inputs, valid_from=0):
        if not isinstance(inputs, list):
            inputs = [inputs] * len(codes)
        self.codes, self.inputs, self.valid_from = codes, inputs, valid_from


def write_record(path, runs, sleep=None, reset_select=0x0F):
    """A wrdata record with one clk_s period of 1 us a code and one reset sample before each run.

    The DAC selects hold reset_select during the first reset and 0xFF everywhere else.
    """
    names = ["time", "v(clk_s)"] + [f"v(code{bit})" for bit in range(4)]
    names += ["v(valid)", "v(rst_n)", "v(sleep)", "v(inp_src)", "v(inn_src)"]
    names += [f"v(xch.sel{cell})" for cell in range(8)]
    samples = []
    for number, run in enumerate(runs):
        samples.append((0, run.inputs[0], False, False, reset_select if number == 0 else 0xFF))
        for index, (code, level) in enumerate(zip(run.codes, run.inputs)):
            samples.append((code, level, index >= run.valid_from, True, 0xFF))
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for index, (code, level, valid, released, select) in enumerate(samples):
            for offset, clock in ((0.0, 0.0), (0.1, VDD), (0.6, 0.0)):
                time = (index + offset) * 1e-6
                bits = [VDD * ((code >> bit) & 1) for bit in range(4)]
                cells = [VDD * ((select >> cell) & 1) for cell in range(8)]
                asleep = VDD if sleep is not None and sleep[0] <= time < sleep[1] else 0.0
                row = [time, clock] + bits + [VDD * valid, VDD * released, asleep, 0.4 + level / 2, 0.4 - level / 2]
                handle.write(" " + " ".join(f"{value:.9e}" for value in row + cells) + "\n")


def write_reset_record(path, select):
    """A power or sleep bench's reset record: rst_n high, low for 2 us, then high."""
    with open(path, "w") as handle:
        handle.write(" time v(rst_n) " + " ".join(f"v(xch.sel{cell})" for cell in range(8)) + "\n")
        for time, released, cells in ((0.0, 1, 0), (0.5e-6, 0, select), (1.9e-6, 0, select), (2.0e-6, 1, 0xF0)):
            row = [time, VDD * released] + [VDD * ((cells >> cell) & 1) for cell in range(8)]
            handle.write(" " + " ".join(f"{value:.9e}" for value in row) + "\n")


def run_post(bench, folder):
    result = subprocess.run([sys.executable, str(POST), bench], cwd=ROOT, capture_output=True,
                            text=True, env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def steady(code, count=40):
    return [code] * count


def dithered(high_share_of_16, count=40):
    """Codes 4 and 5 with the given number of fives in every 16 samples."""
    return [5 if index % 16 < high_share_of_16 else 4 for index in range(count)]


LEVELS = (-0.36, -0.18, 0.0, 0.18, 0.36)


# Convert

def test_convert_of_an_even_staircase_is_one(tmp_path):
    write_record(tmp_path / "levels.txt", [Run(steady(code), level) for level, code in zip(LEVELS, (2, 3, 4, 5, 6))])
    status, figures, _ = run_post("convert", tmp_path)
    assert status == 0
    assert figures["step_uniformity"] == pytest.approx(1.0)
    assert figures["code_at_-90pct_fs"] == pytest.approx(2.0)
    assert figures["code_at_+90pct_fs"] == pytest.approx(6.0)


def test_convert_sorts_levels_by_input_and_catches_a_falling_code(tmp_path):
    runs = [Run(steady(code), level) for level, code in zip(reversed(LEVELS), (2, 3, 4, 5, 6))]
    write_record(tmp_path / "levels.txt", runs)
    status, figures, _ = run_post("convert", tmp_path)
    assert status == 0
    assert figures["step_uniformity"] == pytest.approx(-1.0)
    assert figures["code_at_-90pct_fs"] == pytest.approx(6.0)


def test_convert_smallest_step_is_found_in_either_order(tmp_path):
    for codes, expected in (((2, 3, 3.5, 5, 6), 0.5), ((2, 3, 4.5, 5, 6), 0.5)):
        runs = [Run(steady(4) if code % 1 else steady(code), level) for level, code in zip(LEVELS, codes)]
        for run, code in zip(runs, codes):
            if code % 1:
                run.codes = [int(code) + (index % 2) for index in range(40)]
        write_record(tmp_path / "levels.txt", runs)
        status, figures, _ = run_post("convert", tmp_path)
        assert status == 0
        assert figures["step_uniformity"] == pytest.approx(expected, abs=0.01)


def test_convert_with_a_missing_level_fails(tmp_path):
    write_record(tmp_path / "levels.txt", [Run(steady(code), level) for level, code in zip(LEVELS[:4], (2, 3, 4, 5))])
    status, figures, error = run_post("convert", tmp_path)
    assert status != 0 and "step_uniformity" not in figures and "runs from reset" in error


def test_convert_with_a_repeated_level_fails(tmp_path):
    write_record(tmp_path / "levels.txt", [Run(steady(code), 0.0) for code in (2, 3, 4, 5, 6)])
    status, figures, error = run_post("convert", tmp_path)
    assert status != 0 and "step_uniformity" not in figures and "share an input" in error


def test_convert_with_a_short_record_fails(tmp_path):
    write_record(tmp_path / "levels.txt", [Run(steady(code, 35), level) for level, code in zip(LEVELS, (2, 3, 4, 5, 6))])
    status, _, error = run_post("convert", tmp_path)
    assert status != 0 and "valid codes" in error


def test_convert_without_a_record_fails(tmp_path):
    status, _, error = run_post("convert", tmp_path)
    assert status != 0 and "levels.txt" in error


def test_convert_skips_the_settling_samples(tmp_path):
    # the lowest level starts high and the others start low, so any settling sample left in skews the steps
    runs = []
    for level, code in zip(LEVELS, (2, 3, 4, 5, 6)):
        first = 15 if level == LEVELS[0] else 0
        runs.append(Run([first] * 4 + steady(code, 32), level))
    write_record(tmp_path / "levels.txt", runs)
    status, figures, _ = run_post("convert", tmp_path)
    assert status == 0 and figures["step_uniformity"] == pytest.approx(1.0)


def test_convert_waits_for_valid(tmp_path):
    runs = [Run([15] * 16 + [code] * 36, level, valid_from=16) for level, code in zip(LEVELS, (2, 3, 4, 5, 6))]
    write_record(tmp_path / "levels.txt", runs)
    status, figures, _ = run_post("convert", tmp_path)
    assert status == 0 and figures["code_at_+0pct_fs"] == pytest.approx(4.0)


# Linearity

def test_linearity_of_a_bowed_code(tmp_path):
    # ends at 2 and 6, so full scale is 5 codes; one code of 5 at the window's peak lifts the middle by 16/272
    mid = [4] * 52
    mid[4 + 15] = 5
    write_record(tmp_path / "levels.txt", [Run(steady(2, 52), -0.32), Run(mid, 0.0), Run(steady(6, 52), 0.32)])
    status, figures, _ = run_post("linearity", tmp_path)
    assert status == 0
    assert figures["inl_pct_fs"] == pytest.approx(100 * (16 / 272) / 5, rel=1e-3)
    assert figures["gain_error_pct"] == pytest.approx(0.0)


def test_linearity_reports_gain_from_the_end_levels(tmp_path):
    write_record(tmp_path / "levels.txt", [Run(steady(7, 52), 0.32), Run(steady(4, 52), 0.0), Run(steady(1, 52), -0.32)])
    status, figures, _ = run_post("linearity", tmp_path)
    assert status == 0
    assert figures["gain_error_pct"] == pytest.approx(50.0)
    assert figures["inl_pct_fs"] == pytest.approx(0.0)
    assert figures["code_10pct"] == pytest.approx(1.0)


# Recovery

def overdrive_run(high_codes, low_codes, end_codes):
    codes = high_codes + low_codes + end_codes
    inputs = [0.6] * len(high_codes) + [-0.6] * len(low_codes) + [0.2] * len(end_codes)
    return Run(codes, inputs)


def test_recovery_counts_from_the_switch_to_the_end_of_the_settled_window(tmp_path):
    write_record(tmp_path / "recovery.txt", [overdrive_run([8] * 50, [0] * 50, [3] * 10 + [5] * 60), Run(steady(5, 70), 0.2)])
    status, figures, _ = run_post("recovery", tmp_path)
    assert status == 0
    # A reference of 5 at +50% FS measures a span of 4 codes and a band of 0.02. The window
    # starting 8 samples in holds two threes at weights 1 and 2 (0.022 codes low), which the
    # ideal span's band of 0.025 would pass, and the window starting 9 samples in holds one (0.007).
    assert figures["span_codes"] == pytest.approx(4.0)
    assert figures["recovery_samples"] == 9 + 32
    assert figures["recovery_settled"] == 1
    assert figures["overdrive_high_code"] == pytest.approx(8.0)
    assert figures["overdrive_low_code"] == pytest.approx(0.0)
    assert figures["reference_code"] == pytest.approx(5.0)


def test_recovery_sees_a_wrong_end_during_overdrive(tmp_path):
    run = overdrive_run([8] * 18 + [3] * 32, [0] * 18 + [6] * 32, [5] * 60)
    write_record(tmp_path / "recovery.txt", [run, Run(steady(5, 70), 0.2)])
    status, figures, _ = run_post("recovery", tmp_path)
    assert status == 0
    assert figures["overdrive_high_code"] == pytest.approx(3.0)
    assert figures["overdrive_low_code"] == pytest.approx(6.0)


def test_recovery_that_stalls_at_mid_scale_fails(tmp_path):
    write_record(tmp_path / "recovery.txt", [overdrive_run([4] * 50, [4] * 50, [4] * 60), Run(steady(5, 70), 0.2)])
    status, figures, _ = run_post("recovery", tmp_path)
    assert status != 0 and "recovery_samples" not in figures


def test_recovery_that_never_settles_reads_past_its_record(tmp_path):
    # the overdrive codes stay judged, and 201 codes at mid-scale read as 202 samples
    write_record(tmp_path / "recovery.txt", [overdrive_run([8] * 50, [0] * 50, [4] * 201), Run(steady(5, 70), 0.2)])
    status, figures, _ = run_post("recovery", tmp_path)
    assert status == 0
    assert figures["recovery_settled"] == 0
    assert figures["recovery_samples"] == 202
    assert figures["overdrive_high_code"] == pytest.approx(8.0)
    assert figures["overdrive_low_code"] == pytest.approx(0.0)


def test_recovery_that_leaves_the_band_at_the_end_reads_past_its_record(tmp_path):
    # settled early, then one six at the peak of the last window lifts it 16/272 above a reference of 5,
    # outside the band of 0.02
    end = [5] * 185 + [6] + [5] * 15
    write_record(tmp_path / "recovery.txt", [overdrive_run([8] * 50, [0] * 50, end), Run(steady(5, 70), 0.2)])
    status, figures, _ = run_post("recovery", tmp_path)
    assert status == 0 and figures["recovery_samples"] == 202 and figures["recovery_settled"] == 0


def test_recovery_without_reference_run_fails(tmp_path):
    write_record(tmp_path / "recovery.txt", [overdrive_run([8] * 50, [0] * 50, [5] * 60)])
    status, _, error = run_post("recovery", tmp_path)
    assert status != 0 and "runs from reset" in error


# Wake

# The reference run takes samples 0..70, the wake run's reset sample is 71 and sleep covers 71 to 76 us.
WAKE_SLEEP = (71.05e-6, 76.05e-6)


def test_wake_counts_from_sleep_release(tmp_path):
    waking = Run([0] * 9 + [8] * 10 + steady(5, 64), 0.2, valid_from=9)
    write_record(tmp_path / "wake.txt", [Run(steady(5, 70), 0.2), waking], sleep=WAKE_SLEEP)
    status, figures, _ = run_post("wake", tmp_path)
    assert status == 0
    assert figures["reference_code"] == pytest.approx(5.0)
    # the first settled window holds one eight at weight 1 (0.011 codes high) and spans
    # wake samples 19..50, whose edge is at 121.6 us; sleep falls at 76.1 us
    assert figures["wake_us"] == pytest.approx(121.6 - 76.1)
    assert figures["wake_settled"] == 1


def test_wake_of_a_stalled_channel_fails(tmp_path):
    waking = Run(steady(4, 90), 0.2, valid_from=9)
    write_record(tmp_path / "wake.txt", [Run(dithered(8, 70), 0.2), waking], sleep=WAKE_SLEEP)
    status, figures, error = run_post("wake", tmp_path)
    assert status != 0 and "wake_us" not in figures and "record ends" in error


def test_wake_that_never_settles_reads_past_its_record(tmp_path):
    # the waking run is valid from 9 us after its reset and stalls at mid-scale for 220 samples
    waking = Run(steady(4, 230), 0.2, valid_from=9)
    write_record(tmp_path / "wake.txt", [Run(dithered(8, 70), 0.2), waking], sleep=WAKE_SLEEP)
    status, figures, _ = run_post("wake", tmp_path)
    assert status == 0
    assert figures["wake_settled"] == 0
    # the last of the 230 codes is read at 72 + 229 + 0.6 = 301.6 us, one sample past it is 302.6 us
    assert figures["wake_us"] == pytest.approx(302.6 - 76.1)


def test_wake_with_the_reference_run_last_fails(tmp_path):
    waking = Run([0] * 9 + [8] * 10 + steady(5, 64), 0.2, valid_from=9)
    write_record(tmp_path / "wake.txt", [waking, Run(steady(5, 70), 0.2)], sleep=(0.0, 5.05e-6))
    status, figures, error = run_post("wake", tmp_path)
    assert status != 0 and "wake_us" not in figures and "reference run" in error


def test_wake_without_sleep_release_fails(tmp_path):
    write_record(tmp_path / "wake.txt", [Run(steady(5, 80), 0.2), Run(steady(5, 70), 0.2)])
    status, figures, error = run_post("wake", tmp_path)
    assert status != 0 and "wake_us" not in figures and "sleep" in error


def test_unknown_bench_fails(tmp_path):
    status, _, error = run_post("nokit", tmp_path)
    assert status != 0 and "usage" in error


def test_recovery_reference_is_the_mean_of_every_window(tmp_path):
    # 65 settled codes give 34 windows, and the one six falls into 32 of them with weights summing to 272
    reference = Run([5] * 36 + [6] + [5] * 32, 0.2)
    write_record(tmp_path / "recovery.txt", [overdrive_run([8] * 50, [0] * 50, [5] * 60), reference])
    _, figures, _ = run_post("recovery", tmp_path)
    assert figures["reference_code"] == pytest.approx(5 + 1 / 34, abs=1e-4)


def test_short_reference_run_fails(tmp_path):
    write_record(tmp_path / "recovery.txt", [overdrive_run([8] * 50, [0] * 50, [5] * 60), Run(steady(5, 67), 0.2)])
    status, figures, error = run_post("recovery", tmp_path)
    assert status != 0 and "recovery_samples" not in figures and "reference" in error


def test_wake_with_valid_before_the_release_fails(tmp_path):
    # the waking run is valid from its first sample, while sleep still holds it
    waking = Run(steady(5, 90), 0.2, valid_from=0)
    write_record(tmp_path / "wake.txt", [Run(steady(5, 70), 0.2), waking], sleep=WAKE_SLEEP)
    status, figures, error = run_post("wake", tmp_path)
    assert status != 0 and "wake_us" not in figures and "before sleep is released" in error


def test_wake_reference_too_near_mid_scale_fails(tmp_path):
    waking = Run([0] * 9 + steady(4, 80), 0.2, valid_from=9)
    write_record(tmp_path / "wake.txt", [Run(steady(4, 70), 0.2), waking], sleep=WAKE_SLEEP)
    status, figures, error = run_post("wake", tmp_path)
    assert status != 0 and "wake_us" not in figures and "near mid-scale" in error


# Overdrive guards

def test_recovery_with_an_overdrive_shorter_than_one_window_fails(tmp_path):
    write_record(tmp_path / "recovery.txt", [overdrive_run([8] * 50, [0] * 31, [5] * 80), Run(steady(5, 70), 0.2)])
    status, figures, error = run_post("recovery", tmp_path)
    assert status != 0 and "recovery_samples" not in figures and "shorter than one window" in error


def test_recovery_band_follows_the_measured_span(tmp_path):
    # A reference of 6 gives a span of 8 codes and a band of 0.04. Two fives 8 and 9 samples
    # after the switch weigh 11/272 (0.040) in the window starting 4 samples in and 9/272 (0.033)
    # in the next, so it settles at 5 + 32; a band of half the size would give 7 + 32.
    run = overdrive_run([8] * 50, [0] * 50, [6] * 8 + [5] * 2 + [6] * 60)
    write_record(tmp_path / "recovery.txt", [run, Run(steady(6, 70), 0.2)])
    status, figures, _ = run_post("recovery", tmp_path)
    assert status == 0
    assert figures["span_codes"] == pytest.approx(8.0)
    assert figures["recovery_samples"] == 5 + 32


# Reset state

@pytest.mark.parametrize("select", [0x07, 0x1F])
def test_record_that_does_not_start_from_four_cells_fails(tmp_path, select):
    write_record(tmp_path / "levels.txt", [Run(steady(code), level) for level, code in zip(LEVELS, (2, 3, 4, 5, 6))],
                 reset_select=select)
    status, figures, error = run_post("convert", tmp_path)
    expected = bin(select).count("1")
    assert status != 0 and "step_uniformity" not in figures and f"holds {expected} cells" in error


def test_reset_is_read_at_the_end_of_the_first_reset_only(tmp_path):
    # later runs hold 8 cells at their reset sample, which must not count
    write_record(tmp_path / "levels.txt", [Run(steady(code), level) for level, code in zip(LEVELS, (2, 3, 4, 5, 6))])
    status, figures, _ = run_post("convert", tmp_path)
    assert status == 0 and figures["step_uniformity"] == pytest.approx(1.0)


@pytest.mark.parametrize("bench", ["power", "sleep"])
def test_power_and_sleep_check_the_reset_state(tmp_path, bench):
    write_reset_record(tmp_path / "reset.txt", 0x0F)
    status, figures, _ = run_post(bench, tmp_path)
    assert status == 0 and figures["reset_cells"] == 4
    write_reset_record(tmp_path / "reset.txt", 0x3F)
    status, figures, error = run_post(bench, tmp_path)
    assert status != 0 and "holds 6 cells" in error


def test_power_without_a_reset_record_fails(tmp_path):
    status, _, error = run_post("power", tmp_path)
    assert status != 0 and "reset.txt" in error


# Linearity window positions

def bowed_mid(bump_at):
    """Mid-level codes of 4 with one 5 at the peak of the window starting bump_at settled samples in."""
    codes = [4] * (4 + 16 + 32)
    codes[4 + bump_at + 15] = 5
    return codes


@pytest.mark.parametrize("bump_at", [0, 16])
def test_linearity_takes_the_worst_window_in_either_place(tmp_path, bump_at):
    write_record(tmp_path / "levels.txt", [Run(steady(2, 52), -0.32), Run(bowed_mid(bump_at), 0.0), Run(steady(6, 52), 0.32)])
    status, figures, _ = run_post("linearity", tmp_path)
    assert status == 0
    assert figures["inl_pct_fs"] == pytest.approx(100 * (16 / 272) / 5, rel=1e-3)
    assert figures[f"inl_window_{bump_at}"] == pytest.approx(figures["inl_pct_fs"])


def test_linearity_needs_room_for_every_window(tmp_path):
    write_record(tmp_path / "levels.txt", [Run(steady(2, 51), -0.32), Run(steady(4, 51), 0.0), Run(steady(6, 51), 0.32)])
    status, figures, error = run_post("linearity", tmp_path)
    assert status != 0 and "inl_pct_fs" not in figures and "52 needed" in error


# Static transfer

TRANSFER_STEPS = range(-4, 5)
TRANSFER_STEP_U = 0.225


def sixteenths(code, count=52):
    """Codes whose every triangular window averages to code, for code on a sixteenth."""
    low = int(code)
    share = round((code - low) * 16)
    assert share == (code - low) * 16
    return [low + 1 if index % 16 < share else low for index in range(count)]


def write_transfer(path, codes):
    runs = [Run(sixteenths(code), 0.4 * TRANSFER_STEP_U * k) for k, code in zip(TRANSFER_STEPS, codes)]
    write_record(path, runs)


def test_transfer_of_a_straight_code_has_no_deviation_or_distortion(tmp_path):
    write_transfer(tmp_path / "levels.txt", [4 + 0.5 * k for k in TRANSFER_STEPS])
    status, figures, error = run_post("transfer", tmp_path)
    assert status == 0, error
    # 4 codes over 1.8 FS gives 4.444 codes from -FS to +FS
    assert figures["span_codes"] == pytest.approx(4 / 0.9, rel=1e-4)
    assert figures["level_deviation_pct_fs"] == pytest.approx(0.0, abs=1e-4)
    assert figures["window_deviation_pct_fs"] == pytest.approx(0.0, abs=1e-4)
    assert figures["hd3_dbc"] < -150


def test_transfer_of_a_cubic_code(tmp_path):
    # code = 8 + k/2 + k^3/16: the end-point line is 8 + 1.5 k, 1.5 codes off at k = 2 of a
    # 13.33-code span, and c3/c1 = (1/16 / 0.225^3) / (0.5 / 0.225) = 2.469
    write_transfer(tmp_path / "levels.txt", [8 + 0.5 * k + k ** 3 / 16 for k in TRANSFER_STEPS])
    status, figures, error = run_post("transfer", tmp_path)
    assert status == 0, error
    assert figures["level_deviation_pct_fs"] == pytest.approx(100 * 1.5 / (12 / 1.8 * 2), rel=1e-3)
    assert figures["c3_over_c1"] == pytest.approx((1 / 16 / TRANSFER_STEP_U ** 3) / (0.5 / TRANSFER_STEP_U), rel=1e-3)
    assert figures["hd3_dbc"] == pytest.approx(-19.5, abs=0.2)


@pytest.mark.parametrize("bent", [-2, 2])
def test_transfer_finds_the_worst_level_on_either_side(tmp_path, bent):
    codes = [4 + 0.5 * k + (0.25 if k == bent else 0) for k in TRANSFER_STEPS]
    write_transfer(tmp_path / "levels.txt", codes)
    status, figures, error = run_post("transfer", tmp_path)
    assert status == 0, error
    assert figures["level_deviation_pct_fs"] == pytest.approx(100 * 0.25 / (4 / 0.9), rel=1e-3)


def test_transfer_without_nine_levels_fails(tmp_path):
    runs = [Run(sixteenths(4 + 0.5 * k), 0.4 * TRANSFER_STEP_U * k) for k in range(-4, 4)]
    write_record(tmp_path / "levels.txt", runs)
    status, figures, error = run_post("transfer", tmp_path)
    assert status != 0 and "hd3_dbc" not in figures and "runs from reset" in error
