"""Tests of the time-step check"""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "step_check.py"
sys.path.insert(0, str(ROOT / "benches"))

import step_check  # noqa: E402
from step_check import StepCheckError  # noqa: E402

DECK = """title
.control
set num_threads=1
{tran}
meas tran tpa when v(a)=0.9 rise=4
.endc
.end
"""


def run(*args):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


def log(path, text):
    path.write_text(text)
    return path


@pytest.mark.parametrize("text, value", [
    ("10n", 10e-9), ("207u", 207e-6), ("1meg", 1e6), ("2m", 2e-3), ("5e-09", 5e-9), ("1ns", 1e-9), ("0.5N", 0.5e-9),
])
def test_spice_numbers_take_their_scale(text, value):
    print(f"reading {text}")
    assert step_check.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "n", "1x", "1nx", "1.2.3u"])
def test_garbled_numbers_fail(text):
    print(f"reading {text!r}")
    with pytest.raises(StepCheckError):
        step_check.spice_number(text)


@pytest.mark.parametrize("fields, step", [
    (["10n", "207u"], 10e-9),            # the output step is the smaller
    (["10n", "100n"], 2e-9),             # the span over 50 is the smaller
    (["10n", "207u", "0", "1n"], 1e-9),  # given
    (["10n", "300n", "200n"], 2e-9),     # the span counts from the start
])
def test_largest_step_is_ngspices(fields, step):
    print(f"largest step of tran {' '.join(fields)}")
    assert step_check.largest_step(fields) == pytest.approx(step, rel=1e-12)


@pytest.mark.parametrize("tran, halved", [
    ("tran 10n 207u 0 1n", "tran 10n 207u 0 5e-10"),
    ("tran 10n 207u", "tran 10n 207u 0 5e-09"),
    ("  TRAN 2n 7u 0 4n", "  tran 2n 7u 0 2e-09"),
])
def test_halve_rewrites_only_the_transient(tran, halved):
    print(f"halving {tran}")
    result = step_check.halve(DECK.format(tran=tran))
    assert result == DECK.format(tran=halved)


def test_halve_drops_a_loosened_truncation_tolerance():
    print("halving a deck that sets xtrtol")
    deck = DECK.format(tran="tran 10n 207u").replace("set num_threads=1\n", "set num_threads=1\n  set xtrtol=7\n")
    assert "xtrtol" in deck
    assert step_check.halve(deck) == DECK.format(tran="tran 10n 207u 0 5e-09")


@pytest.mark.parametrize("deck", [
    DECK.replace("{tran}", "* no analysis"),
    DECK.format(tran="tran 10n 207u\ntran 10n 100u"),
    DECK.format(tran="tran 10n"),
    DECK.format(tran="tran 10n 207u 0 1q"),
])
def test_halve_fails_on_a_deck_without_one_clear_transient(deck):
    print("halving a deck without one clear transient")
    with pytest.raises(StepCheckError):
        step_check.halve(deck)


def test_the_linearity_deck_holds_its_step_to_1ns():
    print("checking the linearity deck's largest step")
    text = (ROOT / "benches" / "linearity.sp").read_text()
    assert "tran 10n 207u 0 5e-10" in step_check.halve(text)
    assert "xtrtol" not in text


def test_halve_command_writes_the_copy(tmp_path):
    print("halving through the command")
    deck = log(tmp_path / "deck.sp", DECK.format(tran="tran 10n 207u 0 1n"))
    status, _, error = run("halve", deck, tmp_path / "half.sp")
    assert status == 0, error
    assert (tmp_path / "half.sp").read_text() == DECK.format(tran="tran 10n 207u 0 5e-10")


def test_halve_command_writes_nothing_on_bad_input(tmp_path):
    print("halving a deck with no transient through the command")
    deck = log(tmp_path / "deck.sp", DECK.replace("{tran}", "* no analysis"))
    status, _, error = run("halve", deck, tmp_path / "half.sp")
    assert status == 2 and "0 transient lines" in error
    assert not (tmp_path / "half.sp").exists()
    status, _, error = run("halve", tmp_path / "missing.sp", tmp_path / "half.sp")
    assert status == 2 and "missing.sp" in error
    assert not (tmp_path / "half.sp").exists()


@pytest.mark.parametrize("first, second", [(9.52, 9.60), (9.60, 9.52)])
def test_close_figures_agree_in_both_orders(tmp_path, first, second):
    print(f"comparing {first} and {second}")
    a = log(tmp_path / "a.log", f"inl_pct_fs = 0.3023\ngain_error_pct = {first:.3f}\n")
    b = log(tmp_path / "b.log", f"gain_error_pct = {second:.3f}\ninl_pct_fs = 0.1705\n")
    status, output, error = run("compare", "gain_error_pct", 0.5, a, b)
    assert status == 0, error
    assert "gain_error_pct_difference = 0.0800" in output and "step_check = agree" in output


@pytest.mark.parametrize("first, second", [(6.048, 7.960), (7.960, 6.048), (-4.0, 4.0)])
def test_far_figures_differ_in_both_orders(tmp_path, first, second):
    print(f"comparing {first} and {second}")
    a = log(tmp_path / "a.log", f"gain_error_pct = {first:.3f}\n")
    b = log(tmp_path / "b.log", f"gain_error_pct = {second:.3f}\n")
    status, output, _ = run("compare", "gain_error_pct", 0.5, a, b)
    assert status == 1
    difference = abs(first - second)
    assert f"gain_error_pct_difference = {difference:.4f}" in output and "step_check = differ" in output


def test_the_bound_is_inclusive_and_not_doubled(tmp_path):
    print("comparing figures half a point and six tenths apart")
    a = log(tmp_path / "a.log", "gain_error_pct = 9.000\n")
    b = log(tmp_path / "b.log", "gain_error_pct = 9.500\n")
    c = log(tmp_path / "c.log", "gain_error_pct = 9.600\n")
    assert run("compare", "gain_error_pct", 0.5, a, b)[0] == 0
    assert run("compare", "gain_error_pct", 0.5, a, c)[0] == 1


@pytest.mark.parametrize("text, says", [
    ("inl_pct_fs = 0.3\n", "not printed"),
    ("gain_error_pct = 9.5\ngain_error_pct = 9.6\n", "printed twice"),
    ("gain_error_pct = nine\n", "gain_error_pct = nine"),
    ("gain_error_pct = nan\n", "not finite"),
    ("gain_error_pct = 9.5\nTRAN:  Timestep too small; tran simulation(s) aborted\n", "Timestep too small"),
    ("", "not printed"),
])
def test_a_missing_or_garbled_figure_fails(tmp_path, text, says):
    print(f"comparing against a log that says {text!r}")
    good = log(tmp_path / "good.log", "gain_error_pct = 9.5\n")
    bad = log(tmp_path / "bad.log", text)
    for pair in ((good, bad), (bad, good)):
        status, output, error = run("compare", "gain_error_pct", 0.5, *pair)
        assert status == 2 and says in error and "step_check =" not in output


def test_a_missing_log_or_bad_bound_fails(tmp_path):
    print("comparing against a missing log and with bad bounds")
    good = log(tmp_path / "good.log", "gain_error_pct = 9.5\n")
    assert run("compare", "gain_error_pct", 0.5, good, tmp_path / "missing.log")[0] == 2
    assert run("compare", "gain_error_pct", "half", good, good)[0] == 2
    assert run("compare", "gain_error_pct", -0.5, good, good)[0] == 2
    assert run("compare", "gain_error_pct", 0.5, good)[0] == 2
    assert run("sideways")[0] == 2
