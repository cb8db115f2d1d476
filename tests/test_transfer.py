"""Tests of the transconductor transfer fit"""

import math
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "transfer.py"
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "benches"))
import transfer  # noqa: E402


def run_fit(case, folder):
    """Run the post script on a case copied in as the bench's record."""
    if case is not None:
        shutil.copy(CASES / case, folder / "transfer.txt")
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def expected_hd3(c1, c3, amplitude=0.5):
    return 20 * math.log10(abs(0.25 * c3 * amplitude ** 3) / abs(c1 * amplitude + 0.75 * c3 * amplitude ** 3))


def test_compressive_cubic_at_the_budget(tmp_path):
    code, figures, error = run_fit("transfer_budget_compressive.txt", tmp_path)
    assert code == 0, error
    assert figures["gm_levels"] == 19
    assert figures["gm_c1_ua"] == pytest.approx(2.5, abs=1e-6)
    assert figures["gm_c3_ua"] == pytest.approx(-0.004, abs=1e-7)
    assert figures["gm_c3_over_c1"] == pytest.approx(-0.0016, abs=1e-7)
    assert figures["gm_hd3_dbc"] == pytest.approx(expected_hd3(2.5, -0.004), abs=1e-3)
    assert figures["gm_hd3_dbc"] == pytest.approx(-79.997, abs=2e-3)
    assert figures["gm_hd2_dbc"] < -150
    assert figures["gm_fit_residual_na"] < 1e-3


def test_expansive_cubic_keeps_its_sign(tmp_path):
    code, figures, error = run_fit("transfer_budget_expansive.txt", tmp_path)
    assert code == 0, error
    assert figures["gm_c3_ua"] == pytest.approx(0.004, abs=1e-7)
    assert figures["gm_c3_over_c1"] == pytest.approx(0.0016, abs=1e-7)
    assert figures["gm_hd3_dbc"] == pytest.approx(-80.003, abs=2e-3)


def test_even_term_gives_hd2_and_no_hd3(tmp_path):
    code, figures, error = run_fit("transfer_even_term.txt", tmp_path)
    assert code == 0, error
    assert figures["gm_c0_ua"] == pytest.approx(0.01, abs=1e-7)
    assert figures["gm_c2_ua"] == pytest.approx(0.05, abs=1e-7)
    assert figures["gm_hd2_dbc"] == pytest.approx(20 * math.log10(0.5 * 0.05 * 0.25 / 1.25), abs=1e-3)
    assert figures["gm_hd3_dbc"] == transfer.HD_FLOOR_DBC


def test_tails_are_read_at_their_own_ends(tmp_path):
    code, figures, error = run_fit("transfer_budget_compressive.txt", tmp_path)
    assert code == 0, error
    assert figures["tail_p_neg_ua"] == pytest.approx(4.945, abs=1e-6)
    assert figures["tail_p_pos_ua"] == pytest.approx(4.855, abs=1e-6)
    assert figures["tail_n_neg_ua"] == pytest.approx(4.728, abs=1e-6)
    assert figures["tail_n_pos_ua"] == pytest.approx(4.872, abs=1e-6)


def test_doubled_cubic_reads_six_db_more(tmp_path):
    once = tmp_path / "once"
    twice = tmp_path / "twice"
    once.mkdir()
    twice.mkdir()
    _, single, _ = run_fit("transfer_budget_compressive.txt", once)
    code, double, error = run_fit("transfer_double_cubic.txt", twice)
    assert code == 0, error
    assert double["gm_c3_ua"] == pytest.approx(-0.008, abs=1e-7)
    assert double["gm_hd3_dbc"] == pytest.approx(expected_hd3(2.5, -0.008), abs=1e-3)
    assert double["gm_hd3_dbc"] - single["gm_hd3_dbc"] == pytest.approx(6.02, abs=0.01)


def test_doubled_fundamental_reads_six_db_less():
    _, single = transfer.harmonic_dbc((0.0, 2.5, 0.0, -0.004))
    _, double = transfer.harmonic_dbc((0.0, 5.0, 0.0, -0.004))
    assert single - double == pytest.approx(6.02, abs=0.01)


def test_linear_tails_sag_at_the_low_end(tmp_path):
    code, figures, error = run_fit("transfer_budget_compressive.txt", tmp_path)
    assert code == 0, error
    assert figures["tail_sag_na"] == pytest.approx(27.0, abs=1e-3)
    assert figures["tail_sag_at_fs"] == pytest.approx(-0.9, abs=1e-9)


@pytest.mark.parametrize("case, end", [
    ("transfer_tails_low_end.txt", -0.9),
    ("transfer_tails_high_end.txt", 0.9),
])
def test_worst_tail_sag_is_found_at_either_end(tmp_path, case, end):
    code, figures, error = run_fit(case, tmp_path)
    assert code == 0, error
    assert figures["tail_sag_na"] == pytest.approx(91.8, abs=1e-3)
    assert figures["tail_sag_at_fs"] == pytest.approx(end, abs=1e-9)


def test_falling_sweep_gives_the_same_figures(tmp_path):
    rising = tmp_path / "rising"
    falling = tmp_path / "falling"
    rising.mkdir()
    falling.mkdir()
    code_rising, figures_rising, _ = run_fit("transfer_budget_compressive.txt", rising)
    code_falling, figures_falling, error = run_fit("transfer_falling.txt", falling)
    assert code_rising == 0 and code_falling == 0, error
    assert figures_falling == pytest.approx(figures_rising, abs=1e-6)


def test_uncrossed_drains_show_a_negative_slope(tmp_path):
    code, figures, error = run_fit("transfer_uncrossed.txt", tmp_path)
    assert code == 0, error
    assert figures["gm_c1_ua"] == pytest.approx(-2.5, abs=1e-6)
    assert figures["gm_c3_over_c1"] == pytest.approx(-0.0016, abs=1e-7)


@pytest.mark.parametrize("case, message", [
    (None, "cannot read the record"),
    ("transfer_empty.txt", "no data rows"),
    ("transfer_eight_levels.txt", "at least 9 needed"),
    ("transfer_half_span.txt", "the fit needs +-0.9 FS"),
    ("transfer_garbled.txt", "not a number"),
    ("transfer_no_tail_n.txt", "lacks the column(s) tail_n"),
    ("transfer_nan.txt", "not finite"),
    ("transfer_repeated_level.txt", "one input level twice"),
    ("transfer_no_middle.txt", "no level at mid-scale"),
])
def test_bad_record_fails_with_a_clear_error(tmp_path, case, message):
    code, figures, error = run_fit(case, tmp_path)
    assert code == 1
    assert figures == {}
    assert message in error


def test_missing_run_folder_fails(tmp_path):
    shutil.copy(CASES / "transfer_budget_compressive.txt", tmp_path / "transfer.txt")
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=tmp_path, capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"})
    assert result.returncode == 1
    assert result.stdout == ""
    assert "SIGNOFF_DIR is not set" in result.stderr


def test_fit_recovers_an_exact_cubic():
    inputs = [-0.9 + 0.1 * k for k in range(19)]
    outputs = [0.3 - 1.7 * u + 0.2 * u ** 2 + 0.05 * u ** 3 for u in inputs]
    assert transfer.fit_cubic(inputs, outputs) == pytest.approx([0.3, -1.7, 0.2, 0.05], abs=1e-9)


def test_harmonics_scale_with_the_tone():
    _, full = transfer.harmonic_dbc((0.0, 1.0, 0.0, 0.01), amplitude=1.0)
    _, half = transfer.harmonic_dbc((0.0, 1.0, 0.0, 0.01), amplitude=0.5)
    assert full - half == pytest.approx(20 * math.log10(4 * (1 + 0.75 * 0.01 * 0.25) / (1 + 0.75 * 0.01)), abs=1e-6)


def test_no_fundamental_is_an_error():
    with pytest.raises(transfer.TransferError, match="no fundamental"):
        transfer.harmonic_dbc((0.0, 0.0, 0.0, 0.0))
