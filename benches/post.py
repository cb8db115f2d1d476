"""Ustov whole-channel bench figures"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402
import transfer  # noqa: E402
from measure import MeasureError  # noqa: E402

# The logic raises valid 16 samples after reset, so four more give the loop 20 samples to settle.
SETTLE_SAMPLES = 4
IDEAL_SPAN = 5.0
WINDOW = len(measure.WINDOW_WEIGHTS)
REFERENCE_WINDOWS = 33
FULL_SCALE_V = 0.4
RESET_CELLS = 4

# Linearity takes the worst of these window starts, counted from the settled sample
WINDOW_OFFSETS = (0, 4, 8, 12, 16)

# Recovery and wake settle into 0.5% of the measured span, which the +50% FS reference gives
# as 4 (reference - 4) because the loop's mid-scale code is 4.
BAND_FRACTION = 0.005
MID_CODE = 4.0
REFERENCE_U = 0.5
SMALLEST_SPAN = 2.0

# A record that ends outside the band reads as one sample past its end, which lies beyond the
# specification's limit only when the record after the switch or wake is twice that long.
UNSETTLED_RECORD_SAMPLES = 200
UNSETTLED_RECORD_US = 200.0

# The static transfer runs nine levels from -90% to +90% FS
TRANSFER_LEVELS = 9


def record(name):
    """A record of the bench, which must start from the logic's reset state."""
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)
    if not os.path.exists(path):
        raise MeasureError(f"record {name} was not written")
    table = measure.read_table(path)
    cells = measure.cells_at_first_reset(table)
    if cells != RESET_CELLS:
        raise MeasureError(f"{name}: the DAC holds {cells} cells on ctlp at the end of the first reset, "
                           f"{RESET_CELLS} expected")
    return table


def measured_span(reference):
    """Code span from -FS to +FS that the +50% FS reference implies."""
    span = (reference - MID_CODE) / (REFERENCE_U / 2)
    if span < SMALLEST_SPAN:
        raise MeasureError(f"reference code {reference:.4f} lies too near mid-scale to give a span")
    return span


def settling_band(reference):
    """Band of 0.5% of the measured span about the reference."""
    return BAND_FRACTION * measured_span(reference)


class Segment:
    """Samples of one run from reset release to the next reset."""

    def __init__(self, table, samples, indices):
        edges = measure.falling_edges(table, "clk_s")
        positive, negative = measure.column(table, "inp_src"), measure.column(table, "inn_src")
        self.samples = [samples[i] for i in indices]
        self.inputs = [positive[edges[i]] - negative[edges[i]] for i in indices]

    def codes(self):
        return measure.valid_codes(self.samples)

    def settled_average(self, what, offset=0):
        _, codes = self.codes()
        needed = SETTLE_SAMPLES + offset + WINDOW
        if len(codes) < needed:
            raise MeasureError(f"{what}: {len(codes)} valid codes, {needed} needed")
        return measure.triangular_average(codes, SETTLE_SAMPLES + offset)

    def reference(self):
        """Mean of every window of a settled run, so the reference does not hang on where one window falls."""
        _, codes = self.codes()
        needed = SETTLE_SAMPLES + WINDOW + REFERENCE_WINDOWS - 1
        if len(codes) < needed:
            raise MeasureError(f"reference: {len(codes)} valid codes, {needed} needed")
        averages = measure.sliding_triangular_average(codes[SETTLE_SAMPLES:])
        return sum(averages) / len(averages)


def segments(name, count):
    """The record's runs from reset, exactly count of them."""
    table = record(name)
    samples = measure.codes_at_samples(table)
    found = [Segment(table, samples, indices) for indices in measure.reset_segments(table)]
    if len(found) != count:
        raise MeasureError(f"{name}: expected {count} runs from reset, found {len(found)}")
    return table, found


def level_runs(count):
    """Runs of the level record by rising input."""
    _, runs = segments("levels.txt", count)
    levels = sorted(((run.inputs[-1], run) for run in runs), key=lambda pair: pair[0])
    for (low, _), (high, _) in zip(levels, levels[1:]):
        if high - low < 0.01 * FULL_SCALE_V:
            raise MeasureError(f"two levels share an input of {low:.4f} V")
    return levels


def convert():
    averages = []
    for level, run in level_runs(5):
        average = run.settled_average(f"level {level:+.3f} V")
        averages.append(average)
        print(f"code_at_{100 * level / FULL_SCALE_V:+.0f}pct_fs = {average:.4f}")
    print(f"step_uniformity = {measure.step_uniformity(averages):.4f}")


def linearity():
    runs = [run for _, run in level_runs(3)]
    windows = []
    for offset in WINDOW_OFFSETS:
        low, mid, high = (run.settled_average(f"level {index + 1}", offset) for index, run in enumerate(runs))
        inl = measure.end_point_inl(low, mid, high)
        print(f"inl_window_{offset} = {inl:.4f}")
        windows.append((low, mid, high))
    means = [sum(levels) / len(windows) for levels in zip(*windows)]
    for percent, value in zip((10, 50, 90), means):
        print(f"code_{percent}pct = {value:.4f}")
    worst = max(measure.end_point_inl(*levels) for levels in windows)
    print(f"inl_pct_fs = {worst:.4f}")
    print(f"gain_error_pct = {measure.gain_error_pct(means[0], means[2], IDEAL_SPAN):.3f}")


def transfer_levels():
    """Level means, their end-point deviations and the worst single window, nine or more levels."""
    runs = level_runs(TRANSFER_LEVELS)
    inputs = [level / FULL_SCALE_V for level, _ in runs]
    windows = [[run.settled_average(f"level {level:+.3f} V", offset) for offset in WINDOW_OFFSETS]
               for level, run in runs]
    means = [sum(averages) / len(averages) for averages in windows]
    span = (means[-1] - means[0]) / (inputs[-1] - inputs[0])
    if span == 0:
        raise MeasureError("transfer: the end levels are equal")

    def deviation(code, u, low, high):
        line = low + (high - low) * (u - inputs[0]) / (inputs[-1] - inputs[0])
        return 100.0 * abs(code - line) / abs(2 * span)

    level_worst = max(deviation(code, u, means[0], means[-1]) for code, u in zip(means, inputs))
    window_worst = max(deviation(averages[k], u, windows[0][k], windows[-1][k])
                       for k in range(len(WINDOW_OFFSETS)) for averages, u in zip(windows, inputs))
    return inputs, means, span, level_worst, window_worst


def static_transfer():
    inputs, means, span, level_worst, window_worst = transfer_levels()
    for u, code in zip(inputs, means):
        print(f"code_at_{100 * u:+.1f}pct_fs = {code:.4f}")
    try:
        coefficients = transfer.fit_cubic(inputs, means)
        hd2, hd3 = transfer.harmonic_dbc(coefficients)
    except transfer.TransferError as error:
        raise MeasureError(f"transfer: {error}") from None
    print(f"span_codes = {2 * span:.4f}")
    print(f"level_deviation_pct_fs = {level_worst:.4f}")
    print(f"window_deviation_pct_fs = {window_worst:.4f}")
    print(f"c3_over_c1 = {coefficients[3] / coefficients[1]:.6f}")
    print(f"hd2_dbc = {hd2:.2f}")
    print(f"hd3_dbc = {hd3:.2f}")


def phase(inputs, low, high, after=0):
    """First and last sample index, from after on, with the input inside (low, high)."""
    inside = [i for i in range(after, len(inputs)) if low < inputs[i] < high]
    if not inside:
        raise MeasureError(f"no sample with input between {low} and {high} V")
    first = inside[0]
    last = first
    while last + 1 < len(inputs) and low < inputs[last + 1] < high:
        last += 1
    return first, last


def valid_part(run):
    """Codes and inputs of a run from its first valid sample."""
    first = next((i for i, (_, _, valid) in enumerate(run.samples) if valid), None)
    if first is None:
        raise MeasureError("valid never rises")
    times, codes = measure.valid_codes(run.samples[first:])
    return times, codes, run.inputs[first:]


def overdrive_phases(inputs):
    """First and last sample of the +150% FS, -150% FS and closing +50% FS phases."""
    high = phase(inputs, 0.5, 0.7)
    low = phase(inputs, -0.7, -0.5, high[1] + 1)
    end = phase(inputs, 0.1, 0.3, low[1] + 1)
    return high, low, end


def overdrive_codes(codes, high, low):
    """Averaged code over the last window of each overdrive."""
    ends = {}
    for name, (first, last) in (("overdrive_high_code", high), ("overdrive_low_code", low)):
        if last + 1 - first < WINDOW:
            raise MeasureError(f"{name}: overdrive shorter than one window")
        ends[name] = measure.triangular_average(codes, last + 1 - WINDOW)
    return ends


def ends_in_band(averages, reference, band):
    """Whether the last window of a record lies inside the band."""
    if not averages:
        raise MeasureError("no averaged code after the switch")
    return abs(averages[-1] - reference) <= band


def recovery():
    _, (overdrive, settled) = segments("recovery.txt", 2)
    reference = settled.reference()
    print(f"reference_code = {reference:.4f}")
    print(f"span_codes = {measured_span(reference):.4f}")
    band = settling_band(reference)
    _, codes, inputs = valid_part(overdrive)
    high, low, (end_first, _) = overdrive_phases(inputs)
    for name, value in overdrive_codes(codes, high, low).items():
        print(f"{name} = {value:.4f}")
    averages = measure.sliding_triangular_average(codes[end_first:])
    if not ends_in_band(averages, reference, band):
        recorded = len(codes) - end_first
        if recorded < UNSETTLED_RECORD_SAMPLES:
            raise MeasureError(f"recovery: record ends outside the band after {recorded} samples, "
                               f"{UNSETTLED_RECORD_SAMPLES} needed to read it as unsettled")
        print("recovery_settled = 0")
        print(f"recovery_samples = {recorded + 1}")
        return
    settled_at = measure.settle_index(averages, reference, band)
    print("recovery_settled = 1")
    print(f"recovery_samples = {settled_at + WINDOW}")


def wake_reference(table, settled):
    """Reference of the settled run, which comes first and stays awake all through.

    A channel that stalls in sleep holds mid-scale, so the wake run's level is away from it
    and the reference comes from its own run rather than from the wake run's tail.
    """
    time = measure.column(table, "time")
    sleep = measure.column(table, "sleep")
    high = max(measure.column(table, "clk_s"))
    reference_end = settled.samples[-1][0]
    if any(value > high / 2 for value, when in zip(sleep, time) if when <= reference_end):
        raise MeasureError("sleep is high during the reference run")
    return settled.reference()


def wake_release(table, waking):
    """Time of the one sleep release, and the waking run's valid times and codes after it."""
    releases = measure.falling_edges(table, "sleep")
    if len(releases) != 1:
        raise MeasureError(f"sleep is released {len(releases)} times, once expected")
    release = measure.column(table, "time")[releases[0]]
    times, codes = waking.codes()
    if times[0] < release:
        raise MeasureError("valid rises before sleep is released")
    return release, times, codes


def wake():
    table, (settled, waking) = segments("wake.txt", 2)
    reference = wake_reference(table, settled)
    print(f"reference_code = {reference:.4f}")
    print(f"span_codes = {measured_span(reference):.4f}")
    band = settling_band(reference)
    release, times, codes = wake_release(table, waking)
    averages = measure.sliding_triangular_average(codes)
    if not ends_in_band(averages, reference, band):
        past = (2 * times[-1] - times[-2] - release) * 1e6
        if past < UNSETTLED_RECORD_US:
            raise MeasureError(f"wake: record ends outside the band, one sample past it is {past:.1f} us after "
                               f"the release, {UNSETTLED_RECORD_US:.0f} us needed to read it as unsettled")
        print("wake_settled = 0")
        print(f"wake_us = {past:.2f}")
        return
    settled_at = measure.settle_index(averages, reference, band)
    print("wake_settled = 1")
    print(f"wake_us = {(times[settled_at + WINDOW - 1] - release) * 1e6:.2f}")


def reset_state():
    """Power and sleep only check that they start from the reset state."""
    record("reset.txt")
    print(f"reset_cells = {RESET_CELLS}")


BENCHES = {"convert": convert, "linearity": linearity, "recovery": recovery, "wake": wake,
           "power": reset_state, "sleep": reset_state, "transfer": static_transfer}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: post.py {'|'.join(BENCHES)}")
    try:
        BENCHES[sys.argv[1]]()
    except MeasureError as error:
        sys.exit(f"post.py {sys.argv[1]}: {error}")
