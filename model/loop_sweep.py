#!/usr/bin/python3
"""Ustov loop-model sweep"""

import argparse
import concurrent.futures
import datetime
import math
import os
import random
import subprocess
import sys
import threading
from collections import namedtuple

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
import post  # noqa: E402
from measure import MeasureError  # noqa: E402

SEED = 1730
PHASE_COUNT = 40
WORKERS = 3

VDD = 1.8
INPUT_CM_V = 0.4  # input common mode of the benches' sources
QUARTER_SAMPLE_NS = 250.0
WINDOW = post.WINDOW
IDEAL_SPAN = post.IDEAL_SPAN
CELLS = 8

# Bench timing in us and input levels in u, as in the convert, linearity, recovery and wake decks
CONVERT_RUN_US = 53.0
CONVERT_LEVELS = (-0.9, -0.45, 0.0, 0.45, 0.9)
LINEARITY_RUN_US = 69.0
LINEARITY_LEVELS = (-0.8, 0.0, 0.8)
OVERDRIVE_HIGH = 1.5
OVERDRIVE_LOW = -1.5
RECOVERY_LEVEL = 0.5
RECOVERY_RUN_US = 302.0
RECOVERY_STOP_US = 388.0
SWITCH_LOW_US = 51.0
SWITCH_END_US = 101.0
WAKE_RUN_US = 115.0
WAKE_STOP_US = 325.0
WAKE_SLEEP_US = 115.0
WAKE_RELEASE_US = 125.0

# Ring model: the n4 tap's lag, and each signal's buffer and bridge delay into the logic
# (ph_p, qd_p, ph_n, qd_n), uneven by up to 0.3 ns so that the synchronizers see skewed edges
TAP_LAG = 4 / 14
EDGE_DELAYS_NS = (1.0, 1.2, 1.3, 1.1)
POLES_MHZ = (2.0, 5.0)

# Largest input and DAC terms of a ring in MHz at nominal K, g/2 at 150% FS plus four cells
RING_SWING_MHZ = 2.5 * 1.5 + 0.5 * 4

# Limits of the specification, the project's overdrive rows and the plan's floor budget
FUNCTION_MIN = 0.5
INL_LIMIT = 0.5
RECOVERY_MAX = 100
WAKE_MAX_US = 100.0
OVERDRIVE_HIGH_MIN = 6.0
OVERDRIVE_LOW_MAX = 2.0
FLOOR_BUDGET = 0.25
PER_SAMPLE_WINDOW_ERROR = 0.23

# K grid in % of nominal: whole steps over the loop's range, tenth steps about nominal and each corner
K_LOWEST = -40
K_HIGHEST = 50
FINE_STEP = 0.1
FINE_REACH = 1.0
K_SANE = (-90.0, 200.0)

# Review cases
REVIEW_GAIN = 1.002
REVIEW_LEAD = 0.75
REVIEW_STOP_US = 200.0
REVIEW_CLAIM = 0.59
WRAP_STEP = 0.2
WRAP_GAINS = (1.4, 1.5)
WRAP_STOP_US = 250.0

COLUMNS = ("time", "clk_s", "code0", "code1", "code2", "code3", "valid", "rst_n", "sleep",
           "inp_src", "inn_src", "fraction_p", "fraction_n") + tuple(f"xch.sel{cell}" for cell in range(CELLS))

# One ring of the pair: its share of K, its free-running error in MHz at nominal K, the duty cycle
# of ph, and the tap's rise after ph's rise and its duty cycle, all in cycles
Ring = namedtuple("Ring", "scale offset duty lag tap_duty", defaults=(1.0, 0.0, 0.5, TAP_LAG, 0.5))
IDEAL_PAIR = (Ring(), Ring())

Case = namedtuple("Case", "gain start_p start_n run_us stop_us levels switches wake_us sleep_us runs pole rings "
                  "dac_scale", defaults=((), -1.0, 0.0, 0, 0.0, IDEAL_PAIR, 1.0))
Record = namedtuple("Record", "table segments runs")


def start_phases(count=PHASE_COUNT, seed=SEED):
    """Start phases (VCO_p, VCO_n) with VCO_p leading by k/count cycle."""
    generator = random.Random(seed)
    phases = []
    for k in range(count):
        base = generator.random()
        phases.append(((base + k / count) % 1.0, base))
    return phases


def gain_of(step):
    return 1.0 + step / 100.0


def ideal_span(gain):
    """Code span between -FS and +FS of an ideal loop, 2 g / (1 + 2 d)."""
    return 10.0 * gain / (1.0 + gain)


def ideal_code(gain, u):
    return 4.0 + 5.0 * gain * u / (1.0 + gain)


def volts(u):
    return u * post.FULL_SCALE_V


def fine_steps(centres, step=FINE_STEP, reach=FINE_REACH):
    """K in tenth steps within reach of each centre, without the whole steps, sorted."""
    count = round(reach / step)
    steps = set()
    for centre in centres:
        if not K_SANE[0] < centre < K_SANE[1]:
            raise MeasureError(f"K {centre:+g}% is outside {K_SANE[0]:+g}% to {K_SANE[1]:+g}%")
        for i in range(-count, count + 1):
            value = round(centre + i * step, 3)
            if value != round(value):
                steps.add(value)
    return sorted(steps)


# Cases of the benches

def single_case(gain, phase, level, stop_us, pole=0.0):
    return Case(gain, phase[0], phase[1], stop_us, stop_us, (level,), pole=pole)


def level_case(gain, phase, levels, run_us, pole=0.0):
    """The convert or linearity bench, one run from its own reset a level."""
    switches = tuple(run_us * k for k in range(1, len(levels)))
    return Case(gain, phase[0], phase[1], run_us, run_us * len(levels), tuple(levels), switches, pole=pole)


def convert_case(gain, phase, pole=0.0):
    return level_case(gain, phase, CONVERT_LEVELS, CONVERT_RUN_US, pole)


def linearity_case(gain, phase, pole=0.0):
    return level_case(gain, phase, LINEARITY_LEVELS, LINEARITY_RUN_US, pole)


def recovery_case(gain, phase, pole=0.0):
    return Case(gain, phase[0], phase[1], RECOVERY_RUN_US, RECOVERY_STOP_US,
                (OVERDRIVE_HIGH, OVERDRIVE_LOW, RECOVERY_LEVEL), (SWITCH_LOW_US, SWITCH_END_US), pole=pole)


def wake_case(gain, phase, pole=0.0):
    return Case(gain, phase[0], phase[1], WAKE_RUN_US, WAKE_STOP_US, (RECOVERY_LEVEL,), (), WAKE_RELEASE_US,
                WAKE_SLEEP_US, 2, pole)


def run_count(case):
    if case.runs:
        return case.runs
    return math.ceil(case.stop_us / case.run_us - 1e-9)


def check_ring(ring, name="ring"):
    """A ring whose events keep the order ph rise, qd rise, ph fall, qd fall within a cycle."""
    if len(ring) != len(Ring._fields):
        raise MeasureError(f"{name}: {len(ring)} settings, {len(Ring._fields)} expected")
    if ring.scale <= 0.0:
        raise MeasureError(f"{name}: scale {ring.scale} must be positive")
    if not 0.0 < ring.lag < ring.duty < ring.lag + ring.tap_duty < 1.0:
        raise MeasureError(f"{name}: duty {ring.duty}, tap lag {ring.lag} and tap duty {ring.tap_duty} "
                           f"put the ring's edges out of order")
    return ring


def plusargs(case):
    args = [f"+gain={case.gain:.9f}", f"+start_p={case.start_p:.9f}", f"+start_n={case.start_n:.9f}",
            f"+run_us={case.run_us:.6f}", f"+runs={run_count(case)}", f"+stop_us={case.stop_us:.6f}",
            f"+sleep_us={case.sleep_us:.6f}", f"+wake_us={case.wake_us:.6f}", f"+pole_mhz={case.pole:.6f}",
            f"+tap_lag={TAP_LAG:.9f}"]
    if case.dac_scale <= 0.0:
        raise MeasureError(f"DAC scale {case.dac_scale} must be positive")
    args.append(f"+dac_scale={case.dac_scale:.9f}")
    if len(case.rings) != 2:
        raise MeasureError(f"{len(case.rings)} rings, a pair expected")
    for side, ring in zip("pn", case.rings):
        check_ring(ring, f"ring {side}")
        args += [f"+scale_{side}={ring.scale:.9f}", f"+offset_{side}_mhz={ring.offset:.9f}",
                 f"+duty_{side}={ring.duty:.9f}", f"+tap_lag_{side}={ring.lag:.9f}",
                 f"+tap_duty_{side}={ring.tap_duty:.9f}"]
    for name, delay in zip(("ph_p", "qd_p", "ph_n", "qd_n"), EDGE_DELAYS_NS):
        args.append(f"+{name}_ns={delay:.4f}")
    if not 1 <= len(case.levels) <= 5 or len(case.switches) != len(case.levels) - 1:
        raise MeasureError(f"{len(case.levels)} levels with {len(case.switches)} switches")
    if case.pole < 0:
        raise MeasureError(f"ring pole {case.pole} MHz is negative")
    for index, level in enumerate(case.levels):
        args.append(f"+level{index}={level:.6f}")
    for index, switch in enumerate(case.switches, start=1):
        args.append(f"+switch{index}_us={switch:.6f}")
    return args


# Testbench output

def _bit(field, what):
    if field not in ("0", "1"):
        raise MeasureError(f"{what} reads {field}")
    return int(field)


def _cells(field, what):
    """DAC select voltages from the row's sel word, sel7 first; an unknown word reads half way."""
    if len(field) != CELLS or any(bit not in "01xz" for bit in field):
        raise MeasureError(f"{what} reads {field}")
    if any(bit in "xz" for bit in field):
        return [VDD / 2] * CELLS
    return [VDD * int(bit) for bit in reversed(field)]


def parse_rows(text):
    """Record table and end figures of one run of the testbench."""
    table = {name: [] for name in COLUMNS}
    figures = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "row":
            if len(fields) != 11:
                raise MeasureError(f"garbled row: {line!r}")
            time, clk_s, code, valid, rst_n, sleep = fields[1:7]
            try:
                time, u, fraction_p, fraction_n = (float(value) for value in (time, *fields[7:10]))
            except ValueError:
                raise MeasureError(f"garbled row: {line!r}") from None
            # An output read unknown, before the first reset edge, sits half way so that no sample can take it
            unknown = valid in ("x", "z")
            valid = 0 if unknown else _bit(valid, f"valid at {time} ns")
            if code.isdigit():
                code = int(code)
            elif valid:
                raise MeasureError(f"code reads {code} at {time} ns with valid high")
            else:
                code = 0
            if table["time"] and time * 1e-9 < table["time"][-1]:
                raise MeasureError(f"row at {time} ns is out of order")
            row = [time * 1e-9, VDD * _bit(clk_s, f"clk_s at {time} ns")]
            row += [VDD * ((code >> bit) & 1) for bit in range(4)]
            row += [VDD / 2 if unknown else VDD * valid, VDD * _bit(rst_n, f"rst_n at {time} ns"),
                    VDD * _bit(sleep, f"sleep at {time} ns")]
            row += [INPUT_CM_V + volts(u) / 2, INPUT_CM_V - volts(u) / 2, fraction_p, fraction_n]
            row += _cells(fields[10], f"sel at {time} ns")
            for name, value in zip(COLUMNS, row):
                table[name].append(value)
        elif len(fields) == 3 and fields[1] == "=":
            figures[fields[0]] = float(fields[2])
    return table, figures


def check_figures(figures, case):
    """The VCO pair's running rate and the DAC lag, which every run must show."""
    for name in ("edges_p", "edges_n", "running_us", "starts", "dac_changes"):
        if name not in figures:
            raise MeasureError(f"the run printed no {name}")

    # Check the pair frequency sum, which neither input nor DAC moves while the rings match
    # Each start from a start phase can add or drop one edge of each VCO, and a scale mismatch
    # lets the input and DAC terms into the sum.
    ring_p, ring_n = case.rings
    rate = 8.0 * (ring_p.scale + ring_n.scale) + ring_p.scale * ring_p.offset + ring_n.scale * ring_n.offset
    expected = case.gain * rate * figures["running_us"]
    spread = case.gain * abs(ring_p.scale - ring_n.scale) * RING_SWING_MHZ * max(case.dac_scale, 1.0) \
        * figures["running_us"]
    counted = figures["edges_p"] + figures["edges_n"]
    if abs(counted - expected) > 2.0 * max(figures["starts"], 1) + spread:
        raise MeasureError(f"VCO pair counted {counted:.0f} edges, {expected:.1f} expected")

    # Check that every DAC step lags its count sample by a quarter sample
    if figures["dac_changes"] > 0:
        for name in ("dac_lag_min_ns", "dac_lag_max_ns"):
            if name not in figures:
                raise MeasureError(f"the run printed no {name}")
            if abs(figures[name] - QUARTER_SAMPLE_NS) > 0.01:
                raise MeasureError(f"{name} reads {figures[name]}, {QUARTER_SAMPLE_NS} expected")


def parse_run(text, case):
    """The run's table split into its runs from reset, as the benches split theirs."""
    table, figures = parse_rows(text)
    check_figures(figures, case)
    cells = measure.cells_at_first_reset(table)
    if cells != post.RESET_CELLS:
        raise MeasureError(f"the DAC holds {cells} cells on ctlp at the end of the first reset, "
                           f"{post.RESET_CELLS} expected")
    samples = measure.codes_at_samples(table)
    segments = measure.reset_segments(table)
    if len(segments) != run_count(case):
        raise MeasureError(f"{len(segments)} runs from reset, {run_count(case)} expected")
    runs = [post.Segment(table, samples, indices) for indices in segments]
    for run in runs:
        run.codes()
    return Record(table, segments, runs)


class Runner:
    """Runs cases of the compiled testbench, workers at a time, every case with the runner's ring pair."""

    def __init__(self, binary, rings=IDEAL_PAIR, workers=WORKERS, dac_scale=1.0):
        if not os.path.isfile(binary):
            raise MeasureError(f"testbench {binary} is not built")
        if workers < 1:
            raise MeasureError(f"{workers} workers, at least one is needed")
        self.binary = binary
        self.rings = tuple(check_ring(Ring(*ring), f"ring {side}") for side, ring in zip("pn", rings))
        self.workers = workers
        self.dac_scale = dac_scale
        self.count = 0
        self.lock = threading.Lock()

    def record(self, case):
        case = case._replace(rings=self.rings, dac_scale=self.dac_scale)
        result = subprocess.run(["vvp", "-n", self.binary] + plusargs(case),
                                capture_output=True, text=True, check=False)
        if result.returncode != 0:
            raise MeasureError(f"vvp failed on {case}: {result.stderr.strip() or result.stdout[-400:]}")
        with self.lock:
            self.count += 1
        return parse_run(result.stdout, case)

    def map(self, work, items):
        """work(item) for every item, each worker running its vvp runs one after another."""
        with concurrent.futures.ThreadPoolExecutor(max_workers=self.workers) as pool:
            return list(pool.map(work, items))


# Figures as the benches take them

def level_runs(record, levels):
    """Runs of a level record by rising input, each checked against its level."""
    runs = sorted(record.runs, key=lambda run: run.inputs[-1])
    if len(runs) != len(levels):
        raise MeasureError(f"{len(runs)} runs for {len(levels)} levels")
    for run, level in zip(runs, sorted(levels)):
        if abs(run.inputs[-1] - volts(level)) > 1e-6:
            raise MeasureError(f"a run ends at {run.inputs[-1]:.4f} V, {volts(level):.4f} V expected")
    return runs


def level_averages(record, levels, offset=0):
    """Averaged code of each level from one window start, the convert and linearity benches' way."""
    return [run.settled_average(f"level {run.inputs[-1]:+.3f} V", offset) for run in level_runs(record, levels)]


def window_offsets(record, levels):
    """Every window start, counted from the settled sample, that all levels' records hold."""
    shortest = min(len(run.codes()[1]) for run in level_runs(record, levels))
    last = shortest - post.SETTLE_SAMPLES - WINDOW
    if last < 0:
        raise MeasureError(f"{shortest} valid codes hold no settled window")
    return range(last + 1)


def convert_figure(record):
    return measure.step_uniformity(level_averages(record, CONVERT_LEVELS))


def linearity_figures(record, gain):
    """The bench's end-point deviation, and the floor over every window start.

    The bench takes the worst of its five window starts, the same start at the three levels.
    The floor takes every start in the record the same way, and window gives the worst
    distance of one level's window from its ideal code, in % of the ideal span.
    """
    inl = max(measure.end_point_inl(*level_averages(record, LINEARITY_LEVELS, offset))
              for offset in post.WINDOW_OFFSETS)
    offsets = window_offsets(record, LINEARITY_LEVELS)
    windows = [level_averages(record, LINEARITY_LEVELS, offset) for offset in offsets]
    floor = max(measure.end_point_inl(*levels) for levels in windows)
    span = ideal_span(gain)
    deviations = [100.0 * max(abs(levels[index] - ideal_code(gain, level)) for levels in windows) / span
                  for index, level in enumerate(LINEARITY_LEVELS)]
    return {"inl": inl, "floor": floor, "deviations": deviations, "window": max(deviations),
            "offsets": len(offsets)}


def settled_count(averages, reference, band):
    """Samples to the end of the first window that stays inside the band, or None."""
    if not averages:
        raise MeasureError("no averaged code to count")
    if abs(averages[-1] - reference) > band:
        return None
    return measure.settle_index(averages, reference, band) + WINDOW


def recovery_figures(record):
    """Reference, overdrive codes and recovery samples as the recovery bench takes them.

    It also gives the count against the record's own settled mean, taken from RECOVERY_MAX
    samples after the switch, and the wander of the settled average from the reference.
    """
    if len(record.runs) != 2:
        raise MeasureError(f"recovery: {len(record.runs)} runs from reset, 2 expected")
    overdrive, settled = record.runs
    reference = settled.reference()
    band = post.settling_band(reference)
    _, codes, inputs = post.valid_part(overdrive)
    (high_first, high_last), low, (end_first, _) = post.overdrive_phases(inputs)
    ends = post.overdrive_codes(codes, (high_first, high_last), low)
    averages = measure.sliding_triangular_average(codes[end_first:])
    if len(averages) < 2 * RECOVERY_MAX - WINDOW:
        raise MeasureError(f"recovery: {len(averages)} windows after the switch, too short a record")
    later = averages[RECOVERY_MAX - WINDOW:]
    own = sum(later) / len(later)
    span = post.measured_span(reference)
    return {"reference": reference, "band": band, "high": ends["overdrive_high_code"],
            "low": ends["overdrive_low_code"],
            "high_lowest": min(measure.sliding_triangular_average(codes[high_first:high_last + 1])),
            "samples": settled_count(averages, reference, band), "own": settled_count(averages, own, band),
            "wander": 100.0 * max(abs(value - reference) for value in later) / span}


def wake_figures(record):
    """Reference and wake time as the wake bench takes them, in us from sleep release.

    The reference run comes first, awake all through, and the wake run sleeps after its reset.
    """
    if len(record.runs) != 2:
        raise MeasureError(f"wake: {len(record.runs)} runs from reset, 2 expected")
    settled, waking = record.runs
    reference = post.wake_reference(record.table, settled)
    band = post.settling_band(reference)
    release, times, codes = post.wake_release(record.table, waking)
    averages = measure.sliding_triangular_average(codes)
    count = settled_count(averages, reference, band)
    figures = {"reference": reference, "valid_us": (times[0] - release) * 1e6, "wake_us": None}
    if count is not None:
        figures["wake_us"] = (times[count - 1] - release) * 1e6
    return figures


def valid_fractions(record, run=0):
    """VCO_n's fractional phase at the count sample before each valid code of a run."""
    edges = measure.falling_edges(record.table, "clk_s")
    rows = [edges[i] for i in record.segments[run]]
    first = next(i for i, row in enumerate(rows) if record.table["valid"][row] > VDD / 2)
    return [record.table["fraction_n"][row] for row in rows[first:]]


def worst(values, key=lambda value: value, highest=True):
    """Index and value of the worst entry, the highest key unless told otherwise."""
    if not values:
        raise MeasureError("worst: no values")
    pick = max if highest else min
    index = pick(range(len(values)), key=lambda i: key(values[i]))
    return index, values[index]


def wrap_windows(fractions, after=post.SETTLE_SAMPLES):
    """Start indices of the windows whose first sample follows a steady wrap of VCO_n's phase."""
    return [i for i in range(max(after, 1), len(fractions) - WINDOW + 1)
            if fractions[i] < fractions[i - 1] and fractions[i] + 1.0 - fractions[i - 1] < WRAP_STEP]


def percent(gain):
    return 100.0 * (gain - 1.0)


def show(value, form="{}"):
    return "none" if value is None else form.format(value)


def count_key(count):
    """Sort key of a count in which a missing count is the worst."""
    return float("inf") if count is None else count


def verdict(passed):
    return "pass" if passed else "FAIL"


# Sweeps

def bench_point(runner, phases, step, pole):
    """Every whole-channel bench at one K, worst of the start phases."""
    gain = gain_of(step)
    work = [(kind, phase) for kind in ("convert", "linearity", "recovery", "wake") for phase in phases]

    def run(item):
        kind, phase = item
        if kind == "convert":
            return convert_figure(runner.record(convert_case(gain, phase, pole)))
        if kind == "linearity":
            return linearity_figures(runner.record(linearity_case(gain, phase, pole)), gain)
        if kind == "recovery":
            return recovery_figures(runner.record(recovery_case(gain, phase, pole)))
        return wake_figures(runner.record(wake_case(gain, phase, pole)))

    results = runner.map(run, work)
    count = len(phases)
    convert, linearity, recovery, wake = (results[k * count:(k + 1) * count] for k in range(4))
    point = {"function": worst(convert, highest=False)[1]}
    point.update(linearity_point(linearity))
    index, slowest = worst(recovery, key=lambda f: count_key(f["samples"]))
    point.update({"recovery": slowest["samples"], "recovery_phase": index,
                  "own": worst(recovery, key=lambda f: count_key(f["own"]))[1]["own"],
                  "wander": max(f["wander"] for f in recovery),
                  "high": min(f["high"] for f in recovery), "low": max(f["low"] for f in recovery)})
    index, late = worst(wake, key=lambda f: count_key(f["wake_us"]))
    point.update({"wake_us": late["wake_us"], "wake_phase": index, "valid_us": late["valid_us"]})
    point["passed"] = (point["function"] >= FUNCTION_MIN and point["inl"] <= INL_LIMIT
                       and point["recovery"] is not None and point["recovery"] <= RECOVERY_MAX
                       and point["high"] >= OVERDRIVE_HIGH_MIN and point["low"] <= OVERDRIVE_LOW_MAX
                       and point["wake_us"] is not None and point["wake_us"] <= WAKE_MAX_US)
    return point


def linearity_point(figures):
    """Worst of the start phases for the linearity figures."""
    inl_index, inl = worst([f["inl"] for f in figures])
    floor_index, floor = worst([f["floor"] for f in figures])
    return {"inl": inl, "inl_phase": inl_index, "floor": floor, "floor_phase": floor_index,
            "window": max(f["window"] for f in figures),
            "deviations": [max(f["deviations"][i] for f in figures) for i in range(len(LINEARITY_LEVELS))]}


def bench_sweep(runner, phases, steps, pole):
    print(f"\nK sweep, ring pole {pole:g} MHz: every bench, worst of {len(phases)} start phases")
    print(f"{'K':>7} {'function':>9} {'inl':>7} {'floor':>7} {'window':>7} {'recovery':>9} {'own':>5} "
          f"{'wander':>7} {'high':>7} {'low':>7} {'wake_us':>8}  result")
    results = {}
    for step in steps:
        point = bench_point(runner, phases, step, pole)
        results[step] = point
        print(f"{step:+6.1f}% {point['function']:9.4f} {point['inl']:7.4f} {point['floor']:7.4f} "
              f"{point['window']:7.4f} {show(point['recovery']):>9} {show(point['own']):>5} {point['wander']:7.3f} "
              f"{point['high']:7.4f} {point['low']:7.4f} {show(point['wake_us'], '{:.2f}'):>8}  "
              f"{verdict(point['passed'])}", flush=True)
    return results


def floor_sweep(runner, phases, steps, pole):
    print(f"\nfloor in tenth steps of K, ring pole {pole:g} MHz: linearity bench over {len(phases)} start phases")
    print(f"{'K':>7} {'inl':>7} {'floor':>7} {'phase':>6} {'window':>7} {'dev10':>7} {'dev50':>7} {'dev90':>7}")
    results = {}
    for step in steps:
        gain = gain_of(step)
        point = linearity_point(runner.map(
            lambda phase: linearity_figures(runner.record(linearity_case(gain, phase, pole)), gain), phases))
        results[step] = point
        deviations = point["deviations"]
        print(f"{step:+6.2f}% {point['inl']:7.4f} {point['floor']:7.4f} {point['floor_phase']:6d} "
              f"{point['window']:7.4f} {deviations[0]:7.4f} {deviations[1]:7.4f} {deviations[2]:7.4f}", flush=True)
    return results


def review_phases(count, seed=SEED):
    """Start phases with VCO_p leading VCO_n by REVIEW_LEAD cycle."""
    generator = random.Random(seed + 1)
    phases = []
    for _ in range(count):
        base = generator.random()
        phases.append(((base + REVIEW_LEAD) % 1.0, base))
    return phases


def mid_scale_errors(record):
    """Error of every settled mid-scale window, and of those that start at a wrap of VCO_n."""
    _, codes = record.runs[0].codes()
    span = ideal_span(REVIEW_GAIN)
    errors = [100.0 * (value - 4.0) / span
              for value in measure.sliding_triangular_average(codes[post.SETTLE_SAMPLES:])]
    at_wrap = [errors[start - post.SETTLE_SAMPLES] for start in wrap_windows(valid_fractions(record))]
    return errors, at_wrap


def review_window(runner, count, pole):
    """Mid-scale error of the window that starts as VCO_n's phase wraps, and of every window."""
    print(f"\nreview case 1, ring pole {pole:g} MHz: u = 0, K {percent(REVIEW_GAIN):+.1f}%, VCO_p leading VCO_n by "
          f"{REVIEW_LEAD} cycle, {count} start phases, {REVIEW_STOP_US:g} us from reset")
    results = runner.map(lambda phase: mid_scale_errors(
        runner.record(single_case(REVIEW_GAIN, phase, 0.0, REVIEW_STOP_US, pole))), review_phases(count))
    anywhere = [error for errors, _ in results for error in errors]
    at_wrap = [error for _, wraps in results for error in wraps]
    if not at_wrap:
        raise MeasureError("review case 1: VCO_n's phase never wrapped inside the record")
    wrap_worst = worst(at_wrap, key=abs)[1]
    any_worst = worst(anywhere, key=abs)[1]
    mean_wrap = sum(abs(value) for value in at_wrap) / len(at_wrap)
    print(f"windows at a wrap = {len(at_wrap)}, all windows = {len(anywhere)}")
    print(f"review1_wrap_worst_pct_fs = {wrap_worst:.4f}")
    print(f"review1_wrap_mean_pct_fs = {mean_wrap:.4f}")
    print(f"review1_any_worst_pct_fs = {any_worst:.4f}")
    print(f"error with a one-cycle readout = {REVIEW_CLAIM} % FS, model's worst = {abs(any_worst):.4f} % FS",
          flush=True)
    return {"wrap": wrap_worst, "mean": mean_wrap, "any": any_worst}


def overdrive_figures(record):
    _, codes = record.runs[0].codes()
    return min(measure.sliding_triangular_average(codes)), codes[WINDOW:]


def review_wrap(runner, phases, pole):
    """Lowest averaged code during a long +150% FS overdrive at high K."""
    print(f"\nreview case 2, ring pole {pole:g} MHz: +150% FS for {WRAP_STOP_US:g} us from reset, "
          f"{len(phases)} start phases")
    print(f"{'K':>6} {'lowest':>7} {'phase':>6} {'mean':>7} {'min code':>9}  result")
    results = {}
    for gain in WRAP_GAINS:
        figures = runner.map(lambda phase: overdrive_figures(
            runner.record(single_case(gain, phase, OVERDRIVE_HIGH, WRAP_STOP_US, pole))), phases)
        index, floor = worst([lowest for lowest, _ in figures], highest=False)
        codes = [code for _, tail in figures for code in tail]
        mean = sum(codes) / len(codes)
        passed = floor >= OVERDRIVE_HIGH_MIN
        results[gain] = {"lowest": floor, "mean": mean, "min_code": min(codes), "passed": passed}
        print(f"{percent(gain):+5.0f}% {floor:7.4f} {index:6d} {mean:7.4f} {min(codes):9d}  {verdict(passed)}",
              flush=True)
    return results


def check_model(runner, pole):
    """Long-run mean code against the loop's steady state, both signs and two gains, on a matched pair."""
    print(f"model check, ring pole {pole:g} MHz: long-run mean code against 4 + g u / (1 + 2 d)")
    points = ((1.0, 0.5), (1.0, -0.5), (1.4, 0.9), (0.6, -0.9))
    rings, runner.rings = runner.rings, IDEAL_PAIR
    dac_scale, runner.dac_scale = runner.dac_scale, 1.0
    try:
        means = runner.map(lambda point: sum(runner.record(single_case(point[0], (0.3, 0.8), point[1], 341.0, pole))
                                             .runs[0].codes()[1][-256:]) / 256, points)
    finally:
        runner.rings = rings
        runner.dac_scale = dac_scale
    misses = 0
    for (gain, u), mean in zip(points, means):
        expected = ideal_code(gain, u)
        good = abs(mean - expected) < 0.02
        misses += not good
        print(f"  K {percent(gain):+.0f}% u {u:+.2f}: mean {mean:.4f}, expected {expected:.4f}  {verdict(good)}",
              flush=True)
    if misses:
        raise MeasureError(f"the model misses the steady state in {misses} cases")


class Tee:
    """Writes to the terminal and a log file at once."""

    def __init__(self, path):
        self.log = open(path, "w")
        self.terminal = sys.stdout

    def write(self, text):
        self.terminal.write(text)
        self.log.write(text)

    def flush(self):
        self.terminal.flush()
        self.log.flush()


def near(results, centre, reach=FINE_REACH):
    """Entries of a K-keyed table within reach of a centre."""
    return {step: value for step, value in results.items() if abs(step - centre) <= reach + 1e-9}


def floor_summary(floors, corners):
    """Worst floor over K, about nominal and about each corner, and at the lowest corner."""
    index, steps = worst(list(floors.items()), key=lambda item: item[1]["floor"])
    lines = [f"floor_worst_pct_fs = {steps[1]['floor']:.4f}   (K {steps[0]:+.2f}%)"]
    for name, centre in [("nominal", 0.0)] + [(f"corner {value:+g}%", value) for value in corners]:
        around = near(floors, centre)
        step, value = worst(list(around.items()), key=lambda item: item[1]["floor"])[1]
        lines.append(f"floor within 1% of {name} = {value['floor']:.4f}% FS at K {step:+.2f}%, "
                     f"window {max(v['window'] for v in around.values()):.4f}% FS")
    if corners:
        lowest = min(corners)
        around = near(floors, lowest)
        step, value = worst(list(around.items()), key=lambda item: item[1]["floor"])[1]
        state = "exceeds" if value["floor"] > FLOOR_BUDGET else "meets"
        lines.append(f"floor_lowest_corner_pct_fs = {value['floor']:.4f}   (K {step:+.2f}%, lowest corner "
                     f"{lowest:+g}%): {state} the {FLOOR_BUDGET}% FS budget")
    else:
        lines.append("no corner K given, so the floor is not judged at the lowest corner")
    return lines


def summary(pole, sweep, fine, window, wrap, corners):
    floors = dict(sweep)
    floors.update(fine)
    failed = [step for step, value in sweep.items() if not value["passed"]]
    print(f"\nsummary, ring pole {pole:g} MHz")
    print(f"function_worst = {min(v['function'] for v in sweep.values()):.4f}")
    print(f"inl_worst_pct_fs = {max(v['inl'] for v in floors.values()):.4f}")
    print(f"window_worst_pct_fs = {max(v['window'] for v in floors.values()):.4f}   "
          f"(per-sample model {PER_SAMPLE_WINDOW_ERROR})")
    for line in floor_summary(floors, corners):
        print(line)
    print(f"recovery_worst_samples = {show(worst(list(sweep.values()), key=lambda v: count_key(v['recovery']))[1]['recovery'])}")
    print(f"recovery_own_worst_samples = {show(worst(list(sweep.values()), key=lambda v: count_key(v['own']))[1]['own'])}")
    print(f"overdrive_high_lowest_code = {min(v['high'] for v in sweep.values()):.4f}")
    print(f"overdrive_low_highest_code = {max(v['low'] for v in sweep.values()):.4f}")
    print(f"wake_worst_us = {show(worst(list(sweep.values()), key=lambda v: count_key(v['wake_us']))[1]['wake_us'], '{:.2f}')}")
    print(f"review1_any_worst_pct_fs = {window['any']:.4f}")
    print(f"review2_lowest_code = {min(value['lowest'] for value in wrap.values()):.4f}")
    print(f"benches fail at K {', '.join(f'{step:+.0f}%' for step in failed) or 'none'}", flush=True)


def pair_rings(rings, mismatch, offset):
    """The pair with a K mismatch in % and a free-running offset in MHz split evenly between the rings."""
    ring_p, ring_n = rings
    return (ring_p._replace(scale=ring_p.scale * (1.0 + mismatch / 200.0), offset=ring_p.offset + offset / 2.0),
            ring_n._replace(scale=ring_n.scale * (1.0 - mismatch / 200.0), offset=ring_n.offset - offset / 2.0))


def pair_grid(args):
    return [(mismatch, offset) for mismatch in args.pair_mismatch for offset in args.pair_offsets]


def pair_points(runner, steps, grid):
    """Each K step and pair mismatch in turn, with the runner's rings set to that pair."""
    base = runner.rings
    try:
        for step in steps:
            for mismatch, offset in grid:
                runner.rings = pair_rings(base, mismatch, offset)
                yield step, gain_of(step), mismatch, offset
    finally:
        runner.rings = base


def pair_floor_sweep(runner, phases, steps, pole, grid):
    """Linearity bench over K and the pair's mismatch, worst of the start phases."""
    print(f"\npair floor, ring pole {pole:g} MHz: linearity bench over {len(phases)} start phases")
    print(f"{'K':>7} {'dK':>6} {'df0':>7} {'inl':>7} {'phase':>6} {'floor':>7} {'phase':>6} {'mid':>8}")
    results = {}
    for step, gain, mismatch, offset in pair_points(runner, steps, grid):
        figures = runner.map(
            lambda phase: linearity_figures(runner.record(linearity_case(gain, phase, pole)), gain), phases)
        point = linearity_point(figures)
        results[(step, mismatch, offset)] = point
        print(f"{step:+6.2f}% {mismatch:+5.1f}% {offset:+7.3f} {point['inl']:7.4f} {point['inl_phase']:6d} "
              f"{point['floor']:7.4f} {point['floor_phase']:6d} {point['deviations'][1]:8.4f}", flush=True)
    return results


def pair_recovery_sweep(runner, phases, steps, pole, grid):
    """Recovery bench over K and the pair's mismatch, worst of the start phases."""
    print(f"\npair recovery, ring pole {pole:g} MHz: recovery bench over {len(phases)} start phases")
    print(f"{'K':>7} {'dK':>6} {'df0':>7} {'recovery':>9} {'phase':>6} {'own':>5} {'wander':>7} {'phase':>6}  result")
    results = {}
    for step, gain, mismatch, offset in pair_points(runner, steps, grid):
        figures = runner.map(lambda phase: recovery_figures(runner.record(recovery_case(gain, phase, pole))),
                             phases)
        index, slowest = worst(figures, key=lambda f: count_key(f["samples"]))
        wander_index, widest = worst(figures, key=lambda f: f["wander"])
        own = worst(figures, key=lambda f: count_key(f["own"]))[1]["own"]
        passed = slowest["samples"] is not None and slowest["samples"] <= RECOVERY_MAX
        results[(step, mismatch, offset)] = {"recovery": slowest["samples"], "own": own,
                                             "wander": widest["wander"], "passed": passed}
        print(f"{step:+6.2f}% {mismatch:+5.1f}% {offset:+7.3f} {show(slowest['samples']):>9} {index:6d} "
              f"{show(own):>5} {widest['wander']:7.3f} {wander_index:6d}  {verdict(passed)}", flush=True)
    return results


def pair_summary(floors, recoveries):
    """Worst figures of the pair sweeps."""
    lines = []
    if floors:
        key, point = worst(list(floors.items()), key=lambda item: item[1]["inl"])[1]
        lines.append(f"pair_inl_worst_pct_fs = {point['inl']:.4f}   (K {key[0]:+.2f}%, dK {key[1]:+.1f}%, "
                     f"df0 {key[2]:+.3f} MHz)")
        key, point = worst(list(floors.items()), key=lambda item: item[1]["floor"])[1]
        lines.append(f"pair_floor_worst_pct_fs = {point['floor']:.4f}   (K {key[0]:+.2f}%, dK {key[1]:+.1f}%, "
                     f"df0 {key[2]:+.3f} MHz)")
    if recoveries:
        key, point = worst(list(recoveries.items()), key=lambda item: count_key(item[1]["recovery"]))[1]
        lines.append(f"pair_recovery_worst_samples = {show(point['recovery'])}   (K {key[0]:+.2f}%, "
                     f"dK {key[1]:+.1f}%, df0 {key[2]:+.3f} MHz)")
        key, point = worst(list(recoveries.items()), key=lambda item: item[1]["wander"])[1]
        lines.append(f"pair_wander_worst_pct = {point['wander']:.4f}   (K {key[0]:+.2f}%, dK {key[1]:+.1f}%, "
                     f"df0 {key[2]:+.3f} MHz)")
    return lines


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--binary", default=os.path.join(ROOT, "build", "model", "ustov_loop_sweep_tb.vvp"))
    parser.add_argument("--phases", type=int, default=PHASE_COUNT, help="start phases (40)")
    parser.add_argument("--poles", type=float, nargs="+", default=list(POLES_MHZ),
                        help="ctl poles of the rings in MHz, 0 for none (2 5)")
    parser.add_argument("--corner-k", type=float, nargs="*", default=[],
                        help="each corner's measured K in %% of nominal, for the tenth steps about it")
    parser.add_argument("--k", type=float, nargs="+", default=None,
                        help="whole-bench K points in %% instead of -40 to +50 in 1%% steps")
    parser.add_argument("--log", help="also write the report to this file")
    parser.add_argument("--workers", type=int, default=WORKERS, help="vvp runs at once (3)")
    parser.add_argument("--mode", choices=("full", "floor", "recovery"), default="full",
                        help="every bench and review case, or only the linearity or recovery bench over the pair grid")
    parser.add_argument("--scale", type=float, nargs=2, default=[1.0, 1.0], metavar=("P", "N"),
                        help="each ring's share of K (1 1)")
    parser.add_argument("--offset", type=float, nargs=2, default=[0.0, 0.0], metavar=("P", "N"),
                        help="each ring's free-running error in MHz at nominal K (0 0)")
    parser.add_argument("--timing-p", type=float, nargs=3, default=None, metavar=("DUTY", "LAG", "TAP_DUTY"),
                        help="duty cycle of ph_p, lag of qd_p's rise and duty cycle of qd_p, in cycles")
    parser.add_argument("--timing-n", type=float, nargs=3, default=None, metavar=("DUTY", "LAG", "TAP_DUTY"),
                        help="the same for VCO_n")
    parser.add_argument("--dac-scale", type=float, default=1.0,
                        help="DAC strength a cell against the input gain, 1 for the design point's d = 0.5 g / 5")
    parser.add_argument("--pair-mismatch", type=float, nargs="+", default=[0.0],
                        help="K mismatch of ring p over ring n in %%, split evenly, for the floor and recovery modes")
    parser.add_argument("--pair-offsets", type=float, nargs="+", default=[0.0],
                        help="free-running offset of ring p over ring n in MHz, split evenly")
    args = parser.parse_args(argv)
    if args.phases < 1:
        parser.error(f"--phases {args.phases}: at least one start phase is needed")
    if any(pole < 0 for pole in args.poles):
        parser.error("--poles: a ring pole cannot be negative")
    for value in list(args.corner_k) + list(args.k or []):
        if not K_SANE[0] < value < K_SANE[1]:
            parser.error(f"K {value:+g}% is outside {K_SANE[0]:+g}% to {K_SANE[1]:+g}%")
    if args.dac_scale <= 0.0:
        parser.error(f"--dac-scale {args.dac_scale}: the DAC scale must be positive")
    if args.workers < 1:
        parser.error(f"--workers {args.workers}: at least one worker is needed")
    if args.mode != "full" and args.k is None and not args.corner_k:
        parser.error(f"--mode {args.mode} needs --k or --corner-k")
    if any(abs(value) >= 50.0 for value in args.pair_mismatch):
        parser.error("--pair-mismatch: a K mismatch must stay within +-50%")
    rings = []
    for side, timing, scale, offset in zip("pn", (args.timing_p, args.timing_n), args.scale, args.offset):
        ring = Ring(scale=scale, offset=offset)
        if timing is not None:
            ring = ring._replace(duty=timing[0], lag=timing[1], tap_duty=timing[2])
        try:
            rings.append(check_ring(ring, f"ring {side}"))
        except MeasureError as error:
            parser.error(str(error))
    args.rings = tuple(rings)
    return args


def main(argv=None):
    args = parse_arguments(argv)
    runner = Runner(args.binary, args.rings, args.workers, args.dac_scale)
    if args.log:
        sys.stdout = Tee(args.log)

    phases = start_phases(args.phases)
    coarse = [float(step) for step in range(K_LOWEST, K_HIGHEST + 1)] if args.k is None else sorted(args.k)
    fine = [step for step in fine_steps([0.0] + list(args.corner_k)) if step not in coarse]
    started = datetime.datetime.now(datetime.timezone.utc)
    print(f"loop sweep: {len(phases)} start phases from seed {SEED}, {runner.workers} vvp runs at once, "
          f"started {started:%Y-%m-%d %H:%M} UTC")
    print(f"ring poles {', '.join(f'{pole:g}' for pole in args.poles)} MHz, tap lag {TAP_LAG:.4f} cycle, "
          f"edge delays {', '.join(f'{delay:g}' for delay in EDGE_DELAYS_NS)} ns (ph_p, qd_p, ph_n, qd_n)")
    for side, ring in zip("pn", runner.rings):
        print(f"ring {side}: scale {ring.scale:g}, offset {ring.offset:+g} MHz, duty {ring.duty:.4f}, "
              f"tap lag {ring.lag:.4f}, tap duty {ring.tap_duty:.4f}")
    print(f"DAC scale {runner.dac_scale:g}; corner K {', '.join(f'{value:+g}%' for value in args.corner_k) or 'none given'}; "
          f"{len(coarse)} whole-bench points and {len(fine)} tenth steps")

    # Run only one bench over the pair grid
    if args.mode != "full":
        steps = sorted(set(coarse if args.k is not None else []) | set(fine_steps(args.corner_k, reach=FINE_REACH)
                                                                        if args.corner_k else set()))
        grid = pair_grid(args)
        print(f"mode {args.mode}: {len(steps)} K points, K mismatch {', '.join(f'{m:+g}%' for m in args.pair_mismatch)}, "
              f"offsets {', '.join(f'{o:+g}' for o in args.pair_offsets)} MHz")
        for pole in args.poles:
            check_model(runner, pole)
            if args.mode == "floor":
                lines = pair_summary(pair_floor_sweep(runner, phases, steps, pole, grid), {})
            else:
                lines = pair_summary({}, pair_recovery_sweep(runner, phases, steps, pole, grid))
            print(f"\nsummary, ring pole {pole:g} MHz")
            for line in lines:
                print(line)
        finished = datetime.datetime.now(datetime.timezone.utc)
        print(f"vvp runs = {runner.count}, finished {finished:%Y-%m-%d %H:%M} UTC")
        return

    for pole in args.poles:
        check_model(runner, pole)
        sweep = bench_sweep(runner, phases, coarse, pole)
        floors = floor_sweep(runner, phases, fine, pole)
        window = review_window(runner, args.phases, pole)
        wrap = review_wrap(runner, phases, pole)
        summary(pole, sweep, floors, window, wrap, args.corner_k)

    finished = datetime.datetime.now(datetime.timezone.utc)
    print(f"vvp runs = {runner.count}, finished {finished:%Y-%m-%d %H:%M} UTC")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"loop_sweep.py: {error}")
