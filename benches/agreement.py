"""Ustov model against the whole channel on transistors, averaged code at 10, 50 and 90% FS"""

import math
import os
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import blockrun  # noqa: E402
import measure  # noqa: E402
import model_params  # noqa: E402
import sndr  # noqa: E402
import spectrum  # noqa: E402
from measure import MeasureError  # noqa: E402

FULL_SCALE_V = 0.4
LEVELS = ((10, -0.8), (50, 0.0), (90, 0.8))
RESET_CELLS = 4
RUN_US = 69.0

# As linearity: four samples after valid rises, then the mean of five window positions
SETTLE_SAMPLES = 4
WINDOW_OFFSETS = (0, 4, 8, 12, 16)


def level_average(codes):
    """Mean of the triangular averages at each window position after settling."""
    needed = SETTLE_SAMPLES + WINDOW_OFFSETS[-1] + len(measure.WINDOW_WEIGHTS)
    if len(codes) < needed:
        raise MeasureError(f"{len(codes)} valid codes, {needed} needed")
    averages = [measure.triangular_average(codes, SETTLE_SAMPLES + offset) for offset in WINDOW_OFFSETS]
    return sum(averages) / len(averages)


def model_error_pct_fs(model, transistor):
    """Largest difference of the level averages in % of the transistors' full-scale span, and each difference.

    Both lists hold the averages at 10, 50 and 90% FS in that order.
    """
    if len(model) != len(LEVELS) or len(transistor) != len(LEVELS):
        raise MeasureError(f"{len(model)} model and {len(transistor)} transistor levels, {len(LEVELS)} expected")
    for value in list(model) + list(transistor):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"level average {value!r} is not a finite number")
    span = measure.full_scale_span(transistor[0], transistor[-1])
    if span == 0:
        raise MeasureError("the transistors' end levels are equal, so full scale is zero")
    differences = [100.0 * (m - t) / abs(span) for m, t in zip(model, transistor)]
    return max(abs(value) for value in differences), differences


def transistor_codes(path):
    """Valid codes of a one-level record, which must start from the reset state."""
    table = measure.read_table(path)
    cells = measure.cells_at_first_reset(table)
    if cells != RESET_CELLS:
        raise MeasureError(f"{path}: the DAC holds {cells} cells on ctlp at the end of the first reset, "
                           f"{RESET_CELLS} expected")
    samples = measure.codes_at_samples(table)
    runs = measure.reset_segments(table)
    if len(runs) != 1:
        raise MeasureError(f"{path}: {len(runs)} runs from reset, one expected")
    _, codes = measure.valid_codes([samples[i] for i in runs[0]])
    return codes


def model_codes(path):
    """Valid codes of a model record from the first valid sample on."""
    rows = spectrum.read_record(path)
    first = next((i for i, (_, _, valid) in enumerate(rows) if valid), None)
    if first is None:
        raise MeasureError(f"{path}: valid never rises")
    return spectrum.settled_codes(rows, 0, len(rows) - first)


def main():
    started = time.time()
    root = os.getcwd()
    _, _, folder = blockrun.environment()
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)

    # run the block benches and derive the model's parameters
    _, params_path = sndr.model_parameters(folder, root, "agreement", seed)

    # run the whole channel at the three levels, three ngspice runs at once
    decks = [blockrun.prepare("benches/agreement.sp", folder, f"level_{percent}pct",
                              {"level": f"{fraction * FULL_SCALE_V:.4f}"}, root)
             for percent, fraction in LEVELS]
    blockrun.run(decks)
    transistor = [level_average(transistor_codes(os.path.join(folder, f"level_{percent}pct", "level.txt")))
                  for percent, _ in LEVELS]

    # run the model at the same levels from the same reset
    binary = sndr.compile_model(folder, root)
    model = []
    for percent, fraction in LEVELS:
        record = os.path.join(folder, f"model_{percent}pct.txt")
        sndr.run_model(binary, folder, params_path, seed, record, level_fs=fraction, stop_us=f"{RUN_US:.1f}")
        model.append(level_average(model_codes(record)))

    worst, differences = model_error_pct_fs(model, transistor)
    for (percent, _), m, t, difference in zip(LEVELS, model, transistor, differences):
        print(f"code_{percent}pct_transistor = {t:.4f}")
        print(f"code_{percent}pct_model = {m:.4f}")
        print(f"difference_{percent}pct_fs = {difference:.4f}")
    print(f"span_codes_transistor = {measure.full_scale_span(transistor[0], transistor[-1]):.4f}")
    print(f"span_codes_model = {measure.full_scale_span(model[0], model[-1]):.4f}")
    print(f"model_error_pct_fs = {worst:.4f}")
    children = os.times()
    print(f"agreement: {time.time() - started:.0f} s wall, {children.children_user + children.children_system:.0f} "
          f"CPU s in ngspice, Icarus and the compiler", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blockrun.RunError, model_params.ParameterError, spectrum.SpectrumError, MeasureError,
            subprocess.CalledProcessError, OSError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        sys.exit(1)
