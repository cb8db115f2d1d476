"""Tests of the channel model at its design point"""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BINARY = ROOT / "build" / "model" / "ustov_model_tb.vvp"
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "benches"))
import spectrum  # noqa: E402


def run(folder, params, **case):
    """Run the model testbench and return its exit code, its log and the valid codes after 20 samples."""
    if not BINARY.exists():
        pytest.fail(f"{BINARY} is not built; run make test-model")
    record = folder / "codes.txt"
    arguments = [f"+{name}={value}" for name, value in case.items()]
    result = subprocess.run(["vvp", "-n", str(BINARY), f"+ustov_params={params}", f"+record={record}"] + arguments,
                            cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or not record.exists():
        return result.returncode, result.stdout + result.stderr, []
    rows = spectrum.read_record(record)
    first = next(i for i, (_, _, valid) in enumerate(rows) if valid)
    return result.returncode, result.stdout, spectrum.settled_codes(rows, 20, len(rows) - first - 20)


@pytest.mark.parametrize("level, expected", [(0.4, 5.0), (-0.8, 2.0), (0.0, 4.0)])
def test_mean_code_follows_the_loop_equation(tmp_path, level, expected):
    # y - 4 = g u / (1 + 2 d) with g = 5 and d = 0.5
    code, log, codes = run(tmp_path, CASES / "model_params_design_point.txt", level_fs=level, stop_us=420)
    assert code == 0, log
    assert len(codes) >= 380
    assert sum(codes) / len(codes) == pytest.approx(expected, abs=0.02)


def test_missing_parameter_file_fails(tmp_path):
    code, log, _ = run(tmp_path, tmp_path / "absent.txt", stop_us=50)
    assert code != 0
    assert "cannot open parameter file" in log


def test_parameter_file_without_the_pole_fails(tmp_path):
    code, log, _ = run(tmp_path, CASES / "model_params_no_pole.txt", stop_us=50)
    assert code != 0
    assert "of the model's parameters" in log
