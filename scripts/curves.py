"""Datasheet curves"""

import argparse
import glob
import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import numpy  # noqa: E402

import model_params  # noqa: E402
import sndr  # noqa: E402
import spectrum  # noqa: E402

CORNERS = ("tt", "ss_1v62_0c", "ff_1v98_85c")
COLOURS = {"tt": "tab:blue", "ss_1v62_0c": "tab:green", "ff_1v98_85c": "tab:red"}
LEVEL_LINE = re.compile(r"^code_at_([+-][0-9.]+)pct_fs = ([-+0-9.eE]+)$")


class CurveError(Exception):
    pass


def one_file(pattern, what):
    """The single file that a run folder holds under a pattern."""
    found = sorted(glob.glob(pattern, recursive=True))
    if len(found) != 1:
        raise CurveError(f"{what}: expected one file matching {pattern}, found {len(found)}")
    return found[0]


def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise CurveError("matplotlib is missing; scripts/install-deps.sh --curves installs python3-matplotlib") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


# Output spectrum of the model's sndr record
def plot_spectrum(run_folder, out_path):
    record = one_file(os.path.join(run_folder, "**", "sndr", "tt", "sndr_codes.txt"), "spectrum")
    print(f"curves: spectrum from {record}")
    codes = spectrum.settled_codes(spectrum.read_record(record), sndr.SETTLE_SAMPLES, sndr.RECORD_SAMPLES)
    # Take out the mean code, so the tone and not the window's leakage of the mean sets 0 dB
    mean = sum(codes) / len(codes)
    power = numpy.asarray(spectrum.power_spectrum([code - mean for code in codes]))
    size = len(codes)
    frequency = numpy.arange(len(power)) * sndr.SAMPLE_HZ / size
    level = 10 * numpy.log10(numpy.maximum(power / power[spectrum.DC_BINS:].max(), 1e-30))
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.semilogx(frequency[1:], level[1:], linewidth=0.6, color="tab:blue")
    axis.axvline(sndr.BAND_HZ, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlim(frequency[1], sndr.SAMPLE_HZ / 2)
    axis.set_ylim(-160, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("power (dB re tone)")
    axis.set_title(f"Model output at tt, -6 dBFS tone, {size} samples, Hann window", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out_path)
    print(f"curves: wrote {out_path}")


# Static transfer of the whole channel
def read_levels(log_path):
    levels = []
    with open(log_path) as handle:
        for line in handle:
            match = LEVEL_LINE.match(line.strip())
            if match:
                levels.append((float(match.group(1)) / 100.0, float(match.group(2))))
    if len(levels) < 9:
        raise CurveError(f"{log_path} holds {len(levels)} levels, nine expected")
    return sorted(levels)


def plot_transfer(transfer_folder, out_path):
    plt = pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.2), dpi=100, sharex=True)
    for corner in CORNERS:
        log_path = one_file(os.path.join(transfer_folder, corner, "**", "post.log"), f"transfer at {corner}")
        levels = read_levels(log_path)
        print(f"curves: transfer at {corner} from {log_path}")
        inputs = [u for u, _ in levels]
        codes = [code for _, code in levels]
        (u0, code0), (u1, code1) = levels[0], levels[-1]
        slope = (code1 - code0) / (u1 - u0)
        span = 2 * slope
        deviation = [100 * (code - (code0 + slope * (u - u0))) / span for u, code in levels]
        upper.plot([100 * u for u in inputs], codes, marker="o", markersize=3, color=COLOURS[corner], label=corner)
        lower.plot([100 * u for u in inputs], deviation, marker="o", markersize=3, color=COLOURS[corner], label=corner)
    upper.set_ylabel("mean code")
    upper.legend(fontsize=8)
    upper.grid(True, linewidth=0.3)
    lower.axhline(0.25, color="grey", linestyle="--", linewidth=0.8)
    lower.axhline(-0.25, color="grey", linestyle="--", linewidth=0.8)
    lower.set_xlabel("input (% FS)")
    lower.set_ylabel("end-point deviation (% FS)")
    lower.grid(True, linewidth=0.3)
    figure.suptitle("Whole channel, averaged code at nine DC levels", fontsize=9)
    figure.tight_layout()
    figure.savefig(out_path)
    print(f"curves: wrote {out_path}")


# Input-referred noise density that the model takes from .noise
def read_parameters(path):
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip() or line.startswith("#"):
                continue
            fields = line.split()
            try:
                values[fields[0]] = float(fields[1])
            except (ValueError, IndexError):
                raise CurveError(f"{path} line {number} is not a name and a number") from None
    return values


def plot_noise(run_folder, out_path):
    plt = pyplot()
    frequency = numpy.logspace(math.log10(model_params.BAND_LOW_HZ), math.log10(model_params.BAND_HIGH_HZ), 200)
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner in CORNERS:
        path = one_file(os.path.join(run_folder, "**", "sndr", corner, "model_params.txt"), f"noise at {corner}")
        print(f"curves: noise at {corner} from {path}")
        values = read_parameters(path)
        try:
            groups = {
                "gm and DAC": (values["noise_front_end_flicker_v2"], values["noise_front_end_white_v2_per_hz"]),
                "VCO control path": (values["noise_vco_flicker_v2"], values["noise_vco_white_v2_per_hz"]),
            }
        except KeyError as missing:
            raise CurveError(f"{path} lacks {missing}") from None
        for (name, (flicker, white)), style in zip(groups.items(), ("-", ":")):
            density = numpy.sqrt(flicker / frequency + white)
            axis.loglog(frequency, 1e9 * density, linestyle=style, color=COLOURS[corner], label=f"{name}, {corner}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/√Hz)")
    axis.set_title("Noise density from .noise, as the model takes it (A/f + B)", fontsize=9)
    axis.legend(fontsize=7, ncol=2)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out_path)
    print(f"curves: wrote {out_path}")


def main(argv):
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from recorded runs")
    parser.add_argument("curve", choices=("spectrum", "transfer", "noise"))
    parser.add_argument("source", help="the run folder that holds the curve's record")
    parser.add_argument("output", help="the PNG to write")
    args = parser.parse_args(argv)
    if not os.path.isdir(args.source):
        print(f"curves: no folder {args.source}", file=sys.stderr)
        return 2
    draw = {"spectrum": plot_spectrum, "transfer": plot_transfer, "noise": plot_noise}[args.curve]
    try:
        draw(args.source, args.output)
    except (CurveError, spectrum.SpectrumError, OSError) as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
