"""Ustov code measurements"""

import math

WINDOW_WEIGHTS = tuple(range(1, 17)) + tuple(range(16, 0, -1))
FULL_SCALE_FRACTION = 0.8


class MeasureError(ValueError):
    """Raised when a record cannot give the figure asked of it."""


def _finite(values, what):
    values = list(values)
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{what}: not a finite number: {value!r}")
    return values


def triangular_average(codes, start):
    """Average of 32 codes from start, weighted 1..16, 16..1 (sum 272)."""
    codes = _finite(codes, "triangular_average")
    if start < 0 or start + len(WINDOW_WEIGHTS) > len(codes):
        raise MeasureError(
            f"triangular_average: window {start}..{start + 31} is outside {len(codes)} codes")
    window = codes[start:start + len(WINDOW_WEIGHTS)]
    return sum(w * c for w, c in zip(WINDOW_WEIGHTS, window)) / sum(WINDOW_WEIGHTS)


def sliding_triangular_average(codes):
    """Triangular average ending at every sample that has 32 codes behind it."""
    codes = _finite(codes, "sliding_triangular_average")
    span = len(WINDOW_WEIGHTS)
    return [triangular_average(codes, end - span) for end in range(span, len(codes) + 1)]


def step_uniformity(levels):
    """Smallest step of the averaged code over the mean step.

    The levels are ordered by rising input. A code that rises evenly gives 1,
    one that falls evenly gives -1, and a stuck code gives 0.
    """
    levels = _finite(levels, "step_uniformity")
    if len(levels) < 3:
        raise MeasureError("step_uniformity: needs at least three levels")
    steps = [b - a for a, b in zip(levels, levels[1:])]
    mean_step = (levels[-1] - levels[0]) / len(steps)
    if mean_step == 0:
        return 0.0
    return min(steps) / abs(mean_step)


def full_scale_span(low, high):
    """Code span between -FS and +FS from the levels at 10% and 90% of FS."""
    low, high = _finite((low, high), "full_scale_span")
    return (high - low) / FULL_SCALE_FRACTION


def end_point_inl(low, mid, high):
    """Deviation of the 50% level from the line through 10% and 90%, in % FS."""
    low, mid, high = _finite((low, mid, high), "end_point_inl")
    span = full_scale_span(low, high)
    if span == 0:
        raise MeasureError("end_point_inl: the end levels are equal, so full scale is zero")
    return 100.0 * abs(mid - (low + high) / 2) / abs(span)


def gain_error_pct(low, high, ideal_span):
    """Measured full-scale span against the ideal one, in %."""
    low, high, ideal_span = _finite((low, high, ideal_span), "gain_error_pct")
    if ideal_span <= 0:
        raise MeasureError("gain_error_pct: the ideal span must be positive")
    return 100.0 * (full_scale_span(low, high) / ideal_span - 1)


def settle_index(series, reference, tolerance):
    """First index from which every value stays within tolerance of reference."""
    series = _finite(series, "settle_index")
    reference, tolerance = _finite((reference, tolerance), "settle_index")
    if not series:
        raise MeasureError("settle_index: empty record")
    if tolerance <= 0:
        raise MeasureError("settle_index: tolerance must be positive")
    if abs(series[-1] - reference) > tolerance:
        raise MeasureError(
            f"settle_index: record ends {series[-1] - reference:+.4f} from the reference, "
            f"outside +-{tolerance:.4f}")
    index = len(series)
    while index > 0 and abs(series[index - 1] - reference) <= tolerance:
        index -= 1
    return index


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"read_table: {error}") from None
    if len(lines) < 2:
        raise MeasureError(f"read_table: {path} has no data rows")
    names = [name.lower() for name in lines[0]]
    columns = {name: [] for name in names}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise MeasureError(f"read_table: {path} line {number} has {len(row)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise MeasureError(f"read_table: {path} line {number} is not numeric") from None
        for name, value in zip(names, _finite(values, f"read_table line {number}")):
            columns[name].append(value)
    return columns


def column(table, name):
    for key in (name, f"v({name})"):
        if key in table:
            return table[key]
    raise MeasureError(f"missing column {name}; the table has {', '.join(sorted(table))}")


def _logic(value, high, what):
    if value > 0.8 * high:
        return 1
    if value < 0.2 * high:
        return 0
    raise MeasureError(f"{what} sits at {value:.3f} V, between logic levels")


def falling_edges(table, name):
    """Row indices just after each falling edge of a logic column."""
    values = column(table, name)
    high = max(values)
    if high <= 0:
        raise MeasureError(f"{name} never rises")
    return [index for index in range(1, len(values))
            if values[index - 1] >= high / 2 > values[index]]


def codes_at_samples(table, bits=4):
    """Time, output code and valid at every falling edge of clk_s."""
    edges = falling_edges(table, "clk_s")
    if not edges:
        raise MeasureError("clk_s has no falling edge")
    high = max(column(table, "clk_s"))
    time = column(table, "time")
    code_bits = [column(table, f"code{bit}") for bit in range(bits)]
    valid = column(table, "valid")
    samples = []
    for index in edges:
        code = sum(_logic(levels[index], high, f"code{bit}") << bit
                   for bit, levels in enumerate(code_bits))
        samples.append((time[index], code, _logic(valid[index], high, "valid")))
    return samples


def valid_codes(samples):
    """Times and codes from the first valid sample on, which must stay valid."""
    first = next((i for i, (_, _, valid) in enumerate(samples) if valid), None)
    if first is None:
        raise MeasureError("valid never rises")
    times, codes = [], []
    for time, code, valid in samples[first:]:
        if not valid:
            raise MeasureError("valid falls again during the record")
        times.append(time)
        codes.append(code)
    return times, codes


def rising_edges(table, name):
    """Row indices just after each rising edge of a logic column."""
    values = column(table, name)
    high = max(values)
    if high <= 0:
        raise MeasureError(f"{name} never rises")
    return [index for index in range(1, len(values))
            if values[index - 1] < high / 2 <= values[index]]


def cells_at_first_reset(table, name="rst_n", cells=8):
    """Number of DAC select lines high on the last row before reset is first released."""
    levels = column(table, name)
    high = max(levels)
    held = next((index for index, value in enumerate(levels) if value < high / 2), None)
    if held is None:
        raise MeasureError(f"{name} is never asserted")
    release = next((index for index in rising_edges(table, name) if index > held), None)
    if release is None:
        raise MeasureError(f"{name} is never released")
    row = release - 1
    return sum(_logic(column(table, f"xch.sel{cell}")[row], high, f"sel{cell}") for cell in range(cells))


def reset_segments(table, name="rst_n"):
    """Sample indices of each run of clk_s falling edges with reset released."""
    edges = falling_edges(table, "clk_s")
    levels = column(table, name)
    high = max(column(table, "clk_s"))
    segments = []
    previous = 0
    for sample, row in enumerate(edges):
        released = _logic(levels[row], high, name)
        if released and not previous:
            segments.append([])
        if released:
            segments[-1].append(sample)
        previous = released
    if not segments:
        raise MeasureError(f"{name} is never released")
    return segments
