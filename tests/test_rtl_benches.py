"""Tests of the logic and reset benches on patched copies of the logic"""

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"


def copy_project(folder):
    """The files that the benches compile, in a fresh folder."""
    for part in ("rtl", "model", "tests/rtl", "scripts"):
        shutil.copytree(ROOT / part, folder / part)
    return folder


def patch(folder, patch_file):
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch_file)], cwd=folder, check=True)


def run_bench(folder, bench, out="out"):
    print(f"running the {bench} bench in {folder}")
    result = subprocess.run(["bash", "scripts/rtl_bench.sh", bench, out], cwd=folder, capture_output=True,
                            text=True)
    figures = dict(re.findall(r"^(\w+) = (\d+)$", result.stdout, re.MULTILINE))
    return result, {name: int(value) for name, value in figures.items()}


def test_reset_test_passes_the_logic(tmp_path):
    result, figures = run_bench(copy_project(tmp_path), "reset")
    assert result.returncode == 0, result.stderr
    assert figures == {"unknown_outputs": 0}
    assert "xxxxxxxxxxxxx" in result.stdout


def test_reset_test_counts_eight_unreset_selects(tmp_path):
    folder = copy_project(tmp_path)
    patch(folder, CASES / "reset_sel_unreset.patch")
    result, figures = run_bench(folder, "reset")
    assert result.returncode == 0, result.stderr
    assert figures == {"unknown_outputs": 8}
    for cell in range(8):
        assert f"unknown: sel[{cell}], first at 20.001 ns" in result.stdout


def test_reset_test_counts_an_unreset_valid(tmp_path):
    folder = copy_project(tmp_path)
    patch(folder, CASES / "reset_valid_unreset.patch")
    result, figures = run_bench(folder, "reset")
    assert result.returncode == 0, result.stderr
    assert figures == {"unknown_outputs": 1}
    assert "unknown: valid, first at 20.001 ns" in result.stdout


def test_logic_bench_names_the_dwa_cases_of_a_stuck_pointer(tmp_path):
    folder = copy_project(tmp_path)
    patch(folder, FAULTS / "dwa_pointer_stuck.patch")
    result, figures = run_bench(folder, "logic")
    assert result.returncode == 0, result.stderr
    failing = re.findall(r"^  failing: (.*)$", result.stdout, re.MULTILINE)
    assert figures == {"failures": 9}
    assert len(failing) == 9
    for name in failing:
        assert "pointer advances" in name or "every cell used" in name or "start from cell 0" in name, name
    assert result.stdout.rstrip().endswith("failures = 9")


def test_crashed_run_fails_without_a_figure(tmp_path):
    folder = copy_project(tmp_path)
    patch(folder, CASES / "reset_watchdog_short.patch")
    result, figures = run_bench(folder, "reset")
    assert result.returncode != 0
    assert figures == {}
    assert "ended with status" in result.stderr


def test_logic_that_does_not_compile_fails(tmp_path):
    folder = copy_project(tmp_path)
    patch(folder, CASES / "logic_syntax_error.patch")
    result, figures = run_bench(folder, "logic")
    assert result.returncode != 0
    assert figures == {}
    assert "did not compile" in result.stderr


def test_missing_source_fails_and_writes_nothing(tmp_path):
    folder = copy_project(tmp_path)
    (folder / "model" / "ustov_dac_model.sv").unlink()
    result, figures = run_bench(folder, "logic")
    assert result.returncode != 0
    assert "missing source model/ustov_dac_model.sv" in result.stderr
    assert not (folder / "out").exists()


@pytest.mark.parametrize("arguments", [["nobench", "out"], ["logic"], []])
def test_bad_arguments_fail_and_write_nothing(tmp_path, arguments):
    folder = copy_project(tmp_path)
    result = subprocess.run(["bash", "scripts/rtl_bench.sh"] + arguments, cwd=folder, capture_output=True, text=True)
    assert result.returncode == 2
    assert "usage" in result.stderr
    assert not (folder / "out").exists()
