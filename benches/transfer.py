"""Cubic fit of the transconductor's static transfer"""

import math
import os
import sys

FULL_SCALE_V = 0.4
SPAN_FS = 0.9
SPAN_TOLERANCE_FS = 1e-3
LEAST_LEVELS = 9
TONE_FS = 0.5
HD_FLOOR_DBC = -200.0
RECORD = "transfer.txt"
COLUMNS = ("input", "diff_current", "tail_p", "tail_n")


class TransferError(Exception):
    pass


def read_transfer(path):
    """Columns of the wrdata record, keyed by name; lines starting with # are notes."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip() and not line.lstrip().startswith("#")]
    except OSError as error:
        raise TransferError(f"cannot read the record: {error}") from None
    if len(lines) < 2:
        raise TransferError(f"{path} has no data rows")
    names = [name.lower() for name in lines[0]]
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise TransferError(f"{path} lacks the column(s) {', '.join(missing)}; it has {', '.join(names)}")
    table = {name: [] for name in names}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise TransferError(f"{path} line {number} has {len(row)} fields, {len(names)} expected")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise TransferError(f"{path} line {number} holds a field that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise TransferError(f"{path} line {number} holds a value that is not finite")
        for name, value in zip(names, values):
            table[name].append(value)
    return table


def levels(table):
    """Rows sorted by input, as (u, differential current, tail p, tail n) with u in full scales."""
    rows = sorted(zip(*(table[name] for name in COLUMNS)))
    inputs = [row[0] for row in rows]
    if len(set(inputs)) != len(inputs):
        raise TransferError("the record holds one input level twice")
    if len(inputs) < LEAST_LEVELS:
        raise TransferError(f"{len(inputs)} input levels, at least {LEAST_LEVELS} needed")
    low, high = inputs[0] / FULL_SCALE_V, inputs[-1] / FULL_SCALE_V
    for end, name in ((low, "lowest"), (high, "highest")):
        if abs(abs(end) - SPAN_FS) > SPAN_TOLERANCE_FS:
            raise TransferError(f"the {name} level sits at {end:+.4f} FS, the fit needs +-{SPAN_FS} FS")
    if low > 0 or high < 0:
        raise TransferError("the levels do not straddle zero")
    return [(row[0] / FULL_SCALE_V,) + tuple(row[1:]) for row in rows]


def tail_sag(rows):
    """Largest fall of the two tails together from mid-scale to either end, and that end in FS."""
    middle = min(rows, key=lambda row: abs(row[0]))
    if abs(middle[0]) > SPAN_TOLERANCE_FS:
        raise TransferError(f"no level at mid-scale, the nearest sits at {middle[0]:+.4f} FS")
    total = middle[2] + middle[3]
    ends = [(total - (row[2] + row[3]), row[0]) for row in (rows[0], rows[-1])]
    return max(ends)


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda i: abs(rows[i][column]))
        if abs(rows[pivot][column]) < 1e-12:
            raise TransferError("the levels cannot determine a cubic")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for i in range(column + 1, size):
            factor = rows[i][column] / rows[column][column]
            for j in range(column, size + 1):
                rows[i][j] -= factor * rows[column][j]
    result = [0.0] * size
    for i in reversed(range(size)):
        result[i] = (rows[i][size] - sum(rows[i][j] * result[j] for j in range(i + 1, size))) / rows[i][i]
    return result


def fit_cubic(inputs, outputs):
    """Least-squares c0..c3 of outputs = c0 + c1 u + c2 u^2 + c3 u^3."""
    powers = [[u ** k for k in range(4)] for u in inputs]
    normal = [[sum(row[i] * row[j] for row in powers) for j in range(4)] for i in range(4)]
    right = [sum(row[i] * y for row, y in zip(powers, outputs)) for i in range(4)]
    return solve(normal, right)


def harmonic_dbc(coefficients, amplitude=TONE_FS):
    """HD2 and HD3 of a tone of the given amplitude through the cubic, in dBc."""
    _, c1, c2, c3 = coefficients
    fundamental = abs(c1 * amplitude + 0.75 * c3 * amplitude ** 3)
    if fundamental == 0:
        raise TransferError("the fit has no fundamental")

    def dbc(part):
        return max(HD_FLOOR_DBC, 20 * math.log10(part / fundamental)) if part > 0 else HD_FLOOR_DBC

    return dbc(abs(0.5 * c2 * amplitude ** 2)), dbc(abs(0.25 * c3 * amplitude ** 3))


def figures(table):
    rows = levels(table)
    inputs = [row[0] for row in rows]
    currents = [row[1] * 1e6 for row in rows]
    coefficients = fit_cubic(inputs, currents)
    c0, c1, c2, c3 = coefficients
    hd2, hd3 = harmonic_dbc(coefficients)
    residual = max(abs(y - sum(c * u ** k for k, c in enumerate(coefficients))) for u, y in zip(inputs, currents))
    sag, sag_end = tail_sag(rows)
    return [
        ("gm_levels", len(rows)),
        ("gm_c0_ua", c0),
        ("gm_c1_ua", c1),
        ("gm_c2_ua", c2),
        ("gm_c3_ua", c3),
        ("gm_c3_over_c1", c3 / c1),
        ("gm_hd2_dbc", hd2),
        ("gm_hd3_dbc", hd3),
        ("gm_fit_residual_na", residual * 1e3),
        ("tail_p_neg_ua", rows[0][2] * 1e6),
        ("tail_p_pos_ua", rows[-1][2] * 1e6),
        ("tail_n_neg_ua", rows[0][3] * 1e6),
        ("tail_n_pos_ua", rows[-1][3] * 1e6),
        ("tail_sag_na", sag * 1e9),
        ("tail_sag_at_fs", sag_end),
    ]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("transfer: SIGNOFF_DIR is not set, so the bench's run folder is unknown", file=sys.stderr)
        return 1
    path = os.path.join(folder, RECORD)
    print(f"transfer: fitting {path}", file=sys.stderr)
    try:
        results = figures(read_transfer(path))
    except TransferError as error:
        print(f"transfer: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
