"""Tests of the whole-channel record lengths"""

import pathlib
import re

import pytest

from test_post import Run, run_post, write_record

ROOT = pathlib.Path(__file__).resolve().parents[1]

# The logic reads its first sample after reset release as a partial one and raises valid
# 16 samples later, so a run of L us from its reset holds L - 1 samples, the first 16 not valid.
VALID_AFTER = 16
RECOVERY_LIMIT_SAMPLES = 100
WAKE_LIMIT_US = 100


def deck_timing(bench, root=ROOT):
    """The deck's time parameters and its transient stop time, in whole microseconds."""
    text = (root / "benches" / f"{bench}.sp").read_text()
    timing = {}
    for line in text.splitlines():
        if line.startswith(".param"):
            for name, value in re.findall(r"(\w+)=([\d.]+)u\b", line):
                timing[name] = float(value)
    stop = re.search(r"^tran\s+\S+\s+([\d.]+)u", text, re.MULTILINE)
    if stop is None:
        raise AssertionError(f"{bench}.sp has no transient in microseconds")
    timing["stop"] = float(stop.group(1))
    for name, value in timing.items():
        if value != int(value):
            raise AssertionError(f"{bench}.sp: {name} = {value} us is not on the sample grid")
    return {name: int(value) for name, value in timing.items()}


def level_record(path, levels, run_us):
    """Levels at codes 2 to 6, evenly spaced."""
    codes = [2 + 4 * index / (len(levels) - 1) for index in range(len(levels))]
    write_record(path, [Run([round(code)] * (run_us - 1), level, valid_from=VALID_AFTER)
                        for level, code in zip(levels, codes)])


# Convert and linearity

@pytest.mark.parametrize("bench, levels, needed", [
    ("convert", (-0.36, -0.18, 0.0, 0.18, 0.36), 36),
    ("linearity", (-0.32, 0.0, 0.32), 52),
])
def test_levels_are_as_long_as_their_windows_need(tmp_path, bench, levels, needed):
    print(f"checking the {bench} deck's level length")
    timing = deck_timing(bench)
    assert timing["stop"] == len(levels) * timing["tlevel"]
    assert timing["tlevel"] - 1 - VALID_AFTER == needed

    level_record(tmp_path / "levels.txt", levels, timing["tlevel"])
    status, _, error = run_post(bench, tmp_path)
    assert status == 0, error

    level_record(tmp_path / "levels.txt", levels, timing["tlevel"] - 1)
    status, _, error = run_post(bench, tmp_path)
    assert status != 0 and f"{needed} needed" in error


# Recovery

def recovery_record(path, timing, reference_us, end_code=5):
    high = timing["tswitch_low"] - 1
    low = timing["tswitch_end"] - timing["tswitch_low"]
    end = timing["trun2"] - timing["tswitch_end"]
    overdrive = Run([8] * high + [0] * low + [end_code] * end, [0.6] * high + [-0.6] * low + [0.2] * end,
                    valid_from=VALID_AFTER)
    write_record(path, [overdrive, Run([5] * (reference_us - 1), 0.2, valid_from=VALID_AFTER)])


def test_recovery_record_holds_twice_the_limit_and_a_full_reference(tmp_path):
    print("checking the recovery deck's phases")
    timing = deck_timing("recovery")
    assert timing["trun2"] - timing["tswitch_end"] >= 2 * RECOVERY_LIMIT_SAMPLES
    assert timing["tswitch_end"] - timing["tswitch_low"] == 50

    # The reference run may hold more than its 68 valid codes, as it does here.
    reference_us = timing["stop"] - timing["trun2"]
    assert reference_us - 1 - VALID_AFTER >= 68
    recovery_record(tmp_path / "recovery.txt", timing, reference_us)
    status, figures, error = run_post("recovery", tmp_path)
    assert status == 0, error
    assert figures["recovery_samples"] == 32

    recovery_record(tmp_path / "recovery.txt", timing, 68 + VALID_AFTER)
    status, _, error = run_post("recovery", tmp_path)
    assert status != 0 and "reference" in error and "68 needed" in error


# Wake

def wake_record(path, timing, reference_us, end_code=5):
    asleep = timing["twake"] - timing["trun2"]
    waking = Run([4] * (asleep + VALID_AFTER) + [end_code] * (timing["stop"] - timing["twake"] - VALID_AFTER - 1), 0.2,
                 valid_from=asleep + VALID_AFTER)
    # write_record spends one sample on each reset, so the waking run's reset sample sits at reference_us
    sleep = ((reference_us + 0.05) * 1e-6, (reference_us + asleep + 0.05) * 1e-6)
    write_record(path, [Run([5] * (reference_us - 1), 0.2, valid_from=VALID_AFTER), waking], sleep=sleep)


def test_wake_record_holds_twice_the_limit_and_a_full_reference(tmp_path):
    print("checking the wake deck's phases")
    timing = deck_timing("wake")
    assert timing["stop"] - timing["twake"] >= 2 * WAKE_LIMIT_US
    assert timing["twake"] > timing["trun2"]

    assert timing["trun2"] - 1 - VALID_AFTER >= 68
    wake_record(tmp_path / "wake.txt", timing, timing["trun2"])
    status, figures, error = run_post("wake", tmp_path)
    assert status == 0, error
    assert figures["reference_code"] == pytest.approx(5.0)

    wake_record(tmp_path / "wake.txt", timing, 68 + VALID_AFTER)
    status, _, error = run_post("wake", tmp_path)
    assert status != 0 and "reference" in error and "68 needed" in error


def test_unsettled_records_of_the_decks_read_past_twice_the_limit(tmp_path):
    print("checking that the decks' records read as unsettled rather than failing")
    timing = deck_timing("recovery")
    recovery_record(tmp_path / "recovery.txt", timing, timing["stop"] - timing["trun2"], end_code=4)
    status, figures, error = run_post("recovery", tmp_path)
    assert status == 0, error
    assert figures["recovery_settled"] == 0 and figures["recovery_samples"] > 2 * RECOVERY_LIMIT_SAMPLES

    timing = deck_timing("wake")
    wake_record(tmp_path / "wake.txt", timing, timing["trun2"], end_code=4)
    status, figures, error = run_post("wake", tmp_path)
    assert status == 0, error
    assert figures["wake_settled"] == 0 and figures["wake_us"] > 2 * WAKE_LIMIT_US


def test_a_deck_off_the_sample_grid_is_refused(tmp_path):
    print("checking that a deck time off the microsecond grid is refused")
    bench = tmp_path / "benches"
    bench.mkdir()
    (bench / "convert.sp").write_text("title\n.param vcm=0.4 tlevel=53.5u\n.control\ntran 10n 267.5u\n.endc\n")
    with pytest.raises(AssertionError, match="sample grid"):
        deck_timing("convert", tmp_path)

    print("checking that a deck without a transient is refused")
    (bench / "convert.sp").write_text("title\n.param vcm=0.4 tlevel=53u\n.control\n.endc\n")
    with pytest.raises(AssertionError, match="no transient"):
        deck_timing("convert", tmp_path)
