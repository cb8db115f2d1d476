"""Ustov SNDR on the real-number model, with parameters from the block benches of this run"""

import os
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import blockrun  # noqa: E402
import model_params  # noqa: E402
import spectrum  # noqa: E402

SAMPLE_HZ = 1.0e6
BAND_HZ = 500.0
RECORD_SAMPLES = 2 ** 17
TONE_BIN = 13
AMPLITUDE_FS = 0.5
FULL_SCALE_V = 0.4

# The logic raises valid 16 samples after the reset release at 1 us; 64 more settle the loop and ctl pole
SETTLE_SAMPLES = 64
RUN_US = 1.0 + 16 + SETTLE_SAMPLES + RECORD_SAMPLES + 8

MODEL_SOURCES = ("model/ustov_vco_model.sv", "model/ustov_bench_drive.sv", "model/ustov_model.sv",
                 "model/ustov_model_tb.sv")


def block_benches(folder, root):
    """Run the block decks, at most three at once, and return their figures."""
    step = f"{model_params.VCO_STEP_S * 1e6:g}u"
    start = f"{model_params.VCO_START_S * 1e6:g}u"
    first = [
        blockrun.prepare("benches/vco_transfer.sp", folder, "vco_transfer", {"step": step, "start": start}, root),
        blockrun.prepare("benches/vco_noise.sp", folder, "vco_noise", root=root),
        blockrun.prepare("benches/gm_core_transfer.sp", folder, "gm_core_transfer", root=root),
        blockrun.prepare("benches/noise.sp", folder, "noise", root=root),
    ]
    results = blockrun.run(first)

    # hold the DAC cells at the control voltage that vco_noise found
    ctl_v = blockrun.figure(results, "vco_noise", "ctl_v")
    dac = blockrun.prepare("benches/dac_units.sp", folder, "dac_units", {"ctl_hold": f"{ctl_v:.6f}"}, root)
    results.update(blockrun.run([dac]))
    return results


def parameters(results, folder):
    units = model_params.dac_parameters(results["dac_units"])
    values = dict(units)
    values.update(model_params.gm_parameters(os.path.join(folder, "gm_core_transfer", "transfer.txt")))
    values.update(model_params.ring_parameters(os.path.join(folder, "vco_transfer", "vco_transfer.txt"), units))
    values["ctl_pole_mhz"] = blockrun.figure(results, "vco_noise", "ctl_pole_mhz")
    values.update(model_params.noise_parameters(results["noise"], results["vco_noise"], values["gm_c1_ua"]))
    return values


def model_parameters(folder, root, bench, seed):
    """Run the block benches and write the generated parameter file; return its values and path."""
    values = parameters(block_benches(folder, root), folder)
    params_path = os.path.join(folder, "model_params.txt")
    corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")
    model_params.write(params_path, values, f"this {bench} run at {corner}, seed {seed}")
    return values, params_path


def compile_model(folder, root):
    rtl = sorted(os.path.join("rtl", name) for name in os.listdir(os.path.join(root, "rtl"))
                 if name.startswith("ustov_") and name.endswith(".sv"))
    binary = os.path.join(folder, "ustov_model_tb.vvp")
    command = ["iverilog", "-g2012", "-s", "ustov_model_tb", "-o", binary] + rtl + list(MODEL_SOURCES)
    subprocess.run(command, cwd=root, check=True)
    return binary


def run_model(binary, folder, params_path, seed, record, **case):
    """Run the model testbench once, failing on a non-zero exit or a missing end line."""
    arguments = [f"+{name}={value}" for name, value in case.items()]
    command = ["vvp", "-n", binary, f"+ustov_params={params_path}", f"+ustov_seed={seed}", f"+record={record}"]
    with open(os.path.join(folder, f"{os.path.splitext(os.path.basename(record))[0]}.log"), "w") as log:
        completed = subprocess.run(command + arguments, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(log.name) as handle:
        text = handle.read()
    if completed.returncode != 0 or "model run ended" not in text or "ERROR" in text:
        raise blockrun.RunError(f"model run failed (exit {completed.returncode}), see {log.name}")


def main():
    started = time.time()
    root = os.getcwd()
    _, _, folder = blockrun.environment()
    # the typical run has no mismatch sample and an empty seed, and takes noise seed 0
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)

    # run the block benches and derive the model's parameters
    values, params_path = model_parameters(folder, root, "sndr", seed)
    print(f"sndr: parameters written to {params_path}", flush=True)

    # run the model with a -6 dBFS coherent tone
    binary = compile_model(folder, root)
    tone_hz = TONE_BIN * SAMPLE_HZ / RECORD_SAMPLES
    print(f"sndr: model running {RUN_US:.0f} us, tone {tone_hz:.4f} Hz at {AMPLITUDE_FS} FS", flush=True)
    record = os.path.join(folder, "sndr_codes.txt")
    run_model(binary, folder, params_path, seed, record, tone_hz=f"{tone_hz:.9f}",
              amplitude_fs=AMPLITUDE_FS, stop_us=f"{RUN_US:.1f}")

    # measure the spectrum and add the noise below the first counted bin
    codes = spectrum.settled_codes(spectrum.read_record(record), SETTLE_SAMPLES, RECORD_SAMPLES)
    result = spectrum.measure(codes, SAMPLE_HZ, BAND_HZ, tone_hz)
    low_edge = result["low_edge_hz"]
    below_v2 = model_params.band_power(values["noise_flicker_v2"], values["noise_white_v2_per_hz"],
                                       model_params.BAND_LOW_HZ, low_edge)
    added, sndr_db = spectrum.with_input_noise(result, below_v2, AMPLITUDE_FS * FULL_SCALE_V)
    print(f"sndr: the noise from {model_params.BAND_LOW_HZ} Hz to {low_edge:.2f} Hz, below the record's first "
          f"counted bin, is added from the .noise integral ({below_v2 ** 0.5 * 1e6:.2f} uVrms at the input)")
    print(f"tone_bin = {result['tone_bin']}")
    print(f"tone_amplitude_codes = {result['amplitude']:.6f}")
    print(f"noise_model_band_uvrms = {values['noise_band_uvrms']:.4f}")
    print(f"noise_below_first_bin_uvrms = {below_v2 ** 0.5 * 1e6:.4f}")
    print(f"sndr_record_db = {result['sndr_db']:.3f}")
    print(f"sndr_db = {sndr_db:.3f}")
    children = os.times()
    print(f"sndr: {time.time() - started:.0f} s wall, {children.children_user + children.children_system:.0f} CPU s "
          f"in ngspice, Icarus and the compiler", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blockrun.RunError, model_params.ParameterError, spectrum.SpectrumError,
            subprocess.CalledProcessError, OSError) as error:
        print(f"sndr: {error}", file=sys.stderr)
        sys.exit(1)
