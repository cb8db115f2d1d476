"""Ustov model parameters from the block benches"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402
import transfer  # noqa: E402
from measure import MeasureError  # noqa: E402

FULL_SCALE_V = 0.4
CELLS = 8
CELLS_ON_CTLP = (0, 1, 2, 3)
SAMPLE_HZ = 1.0e6

# Bands of the noise decks, in Hz
BAND_LOW_HZ = 0.5
BAND_HIGH_HZ = 500.0
FLOOR_LOW_HZ = 9.0e3
FLOOR_HIGH_HZ = 11.0e3

# Level timing of benches/vco_transfer.sp, which the command passes to the deck
VCO_START_S = 0.8e-6
VCO_STEP_S = 2.4e-6
VCO_LEVELS = 5
VCO_SETTLE_S = 0.25e-6
LEAST_PERIODS = 4


class ParameterError(ValueError):
    """Raised when a block bench's record or figures cannot give a model parameter."""


def polynomial(coefficients, x):
    return sum(c * x ** k for k, c in enumerate(coefficients))


# Transconductor

def gm_parameters(path):
    """Cubic fits of the differential and common-mode control currents in uA, before the DAC.

    gm_core_transfer reads each side's current from the transconductor's own devices, pair drain
    less fixed sink, with the drawn core as its load and its bias.
    """
    try:
        table = transfer.read_transfer(path)
    except transfer.TransferError as error:
        raise ParameterError(f"gm_core_transfer: {error}") from None
    missing = [name for name in ("ctlp_gm", "ctln_gm") if name not in table]
    if missing:
        raise ParameterError(f"gm_core_transfer record lacks {', '.join(missing)}")
    try:
        rows = transfer.levels(table)
    except transfer.TransferError as error:
        raise ParameterError(f"gm_core_transfer: {error}") from None
    order = sorted(range(len(table["input"])), key=lambda i: table["input"][i])
    inputs = [row[0] for row in rows]
    side_p = [1e6 * table["ctlp_gm"][i] for i in order]
    side_n = [1e6 * table["ctln_gm"][i] for i in order]
    try:
        difference = transfer.fit_cubic(inputs, [p - n for p, n in zip(side_p, side_n)])
        common = transfer.fit_cubic(inputs, [(p + n) / 2 for p, n in zip(side_p, side_n)])
    except transfer.TransferError as error:
        raise ParameterError(f"gm_core_transfer: {error}") from None
    if difference[1] <= 0:
        raise ParameterError(f"gm_core_transfer: differential gain {difference[1]:.4f} uA is not positive")
    middle = min(rows, key=lambda row: abs(row[0]))
    parameters = {f"gm_c{k}_ua": value for k, value in enumerate(difference)}
    parameters.update({f"gm_cm{k}_ua": value for k, value in enumerate(common)})
    parameters["gm_tail_p_ua"] = 1e6 * middle[2]
    parameters["gm_tail_n_ua"] = 1e6 * middle[3]
    return parameters


# DAC cells

def dac_parameters(figures):
    units = {}
    for cell in range(CELLS):
        name = f"dac_unit_ua_{cell}"
        if name not in figures:
            raise ParameterError(f"dac_units did not print {name}")
        value = figures[name]
        if not 0.05 < value < 1.0:
            raise ParameterError(f"DAC cell {cell} reads {value:.4f} uA, outside 0.05 to 1 uA")
        units[name] = value
    return units


# Rings

def read_columns(path, names):
    """Columns of a wrdata record by name, at least two rows."""
    try:
        table = measure.read_table(path)
    except MeasureError as error:
        raise ParameterError(str(error)) from None
    missing = [name for name in names if name not in table]
    if missing:
        raise ParameterError(f"{path} lacks {', '.join(missing)}")
    if len(table[names[0]]) < 2:
        raise ParameterError(f"{path} has fewer than two data rows")
    return {name: table[name] for name in names}


def rising_crossings(time, wave, threshold, start, stop):
    """Interpolated times at which wave rises through threshold within (start, stop)."""
    crossings = []
    for i in range(1, len(time)):
        if time[i] <= start or time[i - 1] >= stop:
            continue
        if wave[i - 1] < threshold <= wave[i]:
            at = time[i - 1] + (threshold - wave[i - 1]) * (time[i] - time[i - 1]) / (wave[i] - wave[i - 1])
            if start < at < stop:
                crossings.append(at)
    return crossings


def frequency_mhz(time, wave, threshold, start, stop):
    crossings = rising_crossings(time, wave, threshold, start, stop)
    if len(crossings) < LEAST_PERIODS + 1:
        raise ParameterError(f"{len(crossings)} rising edges between {start * 1e6:.2f} and {stop * 1e6:.2f} us, "
                             f"{LEAST_PERIODS + 1} needed")
    # Fit a line through every edge time, because the transient's step moves each edge by about a nanosecond
    count = len(crossings)
    middle = (count - 1) / 2
    mean_time = sum(crossings) / count
    period = (sum((index - middle) * (at - mean_time) for index, at in enumerate(crossings))
              / sum((index - middle) ** 2 for index in range(count)))
    return 1 / period / 1e6


def mean_over(time, values, start, stop):
    """Time average of a record between start and stop, by trapezoids."""
    area = 0.0
    for i in range(1, len(time)):
        low, high = max(time[i - 1], start), min(time[i], stop)
        if high <= low:
            continue
        slope = (values[i] - values[i - 1]) / (time[i] - time[i - 1])
        area += (high - low) * (values[i - 1] + slope * ((low + high) / 2 - time[i - 1]))
    if stop <= start or area == 0.0:
        raise ParameterError(f"no record between {start * 1e6:.2f} and {stop * 1e6:.2f} us")
    return area / (stop - start)


def ring_levels(path, units):
    """Net control current (uA) and frequency (MHz) of each ring at each level of the record."""
    columns = read_columns(path, ("time", "v(vdda)", "v(php)", "v(phn)", "feed_p", "feed_n"))
    time = columns["time"]
    if time[-1] < VCO_START_S + VCO_LEVELS * VCO_STEP_S - 1e-9:
        raise ParameterError(f"vco_transfer record ends at {time[-1] * 1e6:.2f} us, before its last level")
    threshold = columns["v(vdda)"][-1] / 2
    sink_p = sum(units[f"dac_unit_ua_{cell}"] for cell in CELLS_ON_CTLP)
    sink_n = sum(units[f"dac_unit_ua_{cell}"] for cell in range(CELLS) if cell not in CELLS_ON_CTLP)
    levels = {"p": [], "n": []}
    for level in range(VCO_LEVELS):
        stop = VCO_START_S + (level + 1) * VCO_STEP_S
        start = stop - VCO_STEP_S + VCO_SETTLE_S
        for side, wave, feed, sink in (("p", "v(php)", "feed_p", sink_p), ("n", "v(phn)", "feed_n", sink_n)):
            current = 1e6 * mean_over(time, columns[feed], start, stop) - sink
            levels[side].append((current, frequency_mhz(time, columns[wave], threshold, start, stop)))
    return levels


def ring_fit(points):
    """Frequency of one ring as a cubic in its control current about the middle level."""
    points = sorted(points)
    currents = [current for current, _ in points]
    if len(set(round(current, 6) for current in currents)) != len(currents):
        raise ParameterError("two ring levels share one control current")
    frequencies = [frequency for _, frequency in points]
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise ParameterError(f"ring frequency does not rise with its control current: {frequencies}")
    center = currents[len(currents) // 2]
    try:
        coefficients = transfer.fit_cubic([current - center for current in currents], frequencies)
    except transfer.TransferError as error:
        raise ParameterError(f"ring fit: {error}") from None
    return center, coefficients


def falling_crossings(time, wave, threshold, start, stop):
    return rising_crossings(time, [-value for value in wave], -threshold, start, stop)


def ring_timing(time, ph, qd, threshold, start, stop):
    """Duty cycle of ph, lag of the qd rise after the ph rise, and duty cycle of qd, in cycles."""
    ph_rise = rising_crossings(time, ph, threshold, start, stop)
    ph_fall = falling_crossings(time, ph, threshold, start, stop)
    qd_rise = rising_crossings(time, qd, threshold, start, stop)
    qd_fall = falling_crossings(time, qd, threshold, start, stop)
    if len(ph_rise) < LEAST_PERIODS + 1:
        raise ParameterError(f"{len(ph_rise)} rising edges of ph, {LEAST_PERIODS + 1} needed for the ring timing")
    period = (ph_rise[-1] - ph_rise[0]) / (len(ph_rise) - 1)

    def after(edges, since):
        later = [edge for edge in edges if edge > since]
        if not later:
            raise ParameterError("ring timing: an edge is missing at the end of the window")
        return later[0]

    duty, lag, tap_duty = [], [], []
    for rise in ph_rise[:-1]:
        duty.append((after(ph_fall, rise) - rise) / period)
        tap_rise = after(qd_rise, rise)
        lag.append((tap_rise - rise) / period)
        tap_duty.append((after(qd_fall, tap_rise) - tap_rise) / period)
    timing = tuple(sum(values) / len(values) for values in (duty, lag, tap_duty))
    duty, lag, tap_duty = timing
    if not 0 < lag < duty < lag + tap_duty < 1:
        raise ParameterError(f"ring timing out of order: duty {duty:.4f}, tap lag {lag:.4f}, tap duty {tap_duty:.4f}")
    return timing


def shared_curvature_fit(points, curvature):
    """Offset and slope of one ring about its middle level with the pair's k2 and k3 held."""
    points = sorted(points)
    center = points[len(points) // 2][0]
    k2, k3 = curvature
    xs = [current - center for current, _ in points]
    ys = [frequency - k2 * x ** 2 - k3 * x ** 3 for x, (_, frequency) in zip(xs, points)]
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sum((x - mean_x) ** 2 for x in xs)
    return center, (mean_y - slope * mean_x, slope, k2, k3)


def ring_parameters(path, units):
    """Each ring's timing, free-running frequency and gain, and the pair's curvature.

    The transient moves each level's frequency by a few tenths of a percent, which leaves the
    curvature of one ring uncertain by about a quarter. The pair therefore shares the mean of
    the two rings' k2 and k3, so that a difference of that noise does not read as HD2, and
    each ring keeps its own f0 and k1.
    """
    columns = read_columns(path, ("time", "v(vdda)", "v(php)", "v(qdp)", "v(phn)", "v(qdn)"))
    threshold = columns["v(vdda)"][-1] / 2
    middle = VCO_LEVELS // 2
    stop = VCO_START_S + (middle + 1) * VCO_STEP_S
    start = stop - VCO_STEP_S + VCO_SETTLE_S
    parameters = {}
    for side in ("p", "n"):
        timing = ring_timing(columns["time"], columns[f"v(ph{side})"], columns[f"v(qd{side})"], threshold, start, stop)
        for name, value in zip(("duty", "tap_lag", "tap_duty"), timing):
            parameters[f"ring_{side}_{name}"] = value
    levels = ring_levels(path, units)
    own = {side: ring_fit(points)[1] for side, points in levels.items()}
    curvature = tuple((own["p"][k] + own["n"][k]) / 2 for k in (2, 3))
    for side, points in levels.items():
        center, (f0, k1, k2, k3) = shared_curvature_fit(points, curvature)
        for index, (current, frequency) in enumerate(points):
            parameters[f"ring_{side}_level{index}_ua"] = current
            parameters[f"ring_{side}_level{index}_mhz"] = frequency
        parameters.update({
            f"ring_{side}_center_ua": center,
            f"ring_{side}_f0_mhz": f0,
            f"ring_{side}_k1_mhz_per_ua": k1,
            f"ring_{side}_k2_mhz_per_ua2": k2,
            f"ring_{side}_k3_mhz_per_ua3": k3,
            f"ring_{side}_own_k2_mhz_per_ua2": own[side][2],
            f"ring_{side}_own_k3_mhz_per_ua3": own[side][3],
        })
    return parameters


# Noise

def flicker_and_white(band_v2, floor_v2_per_hz):
    """A (V^2) and B (V^2/Hz) of a density A/f + B from its 0.5 to 500 Hz power and its 9 to 11 kHz mean density."""
    if band_v2 <= 0 or floor_v2_per_hz < 0:
        raise ParameterError(f"noise power {band_v2} V^2 and floor {floor_v2_per_hz} V^2/Hz")
    width = BAND_HIGH_HZ - BAND_LOW_HZ
    floor_share = math.log(FLOOR_HIGH_HZ / FLOOR_LOW_HZ) / (FLOOR_HIGH_HZ - FLOOR_LOW_HZ)
    flicker = (band_v2 - width * floor_v2_per_hz) / (math.log(BAND_HIGH_HZ / BAND_LOW_HZ) - width * floor_share)
    if flicker <= 0:
        return 0.0, band_v2 / width
    return flicker, floor_v2_per_hz - flicker * floor_share


def band_power(flicker, white, low_hz, high_hz):
    """Power of A/f + B between two frequencies."""
    if not 0 < low_hz <= high_hz:
        raise ParameterError(f"band {low_hz} to {high_hz} Hz")
    return flicker * math.log(high_hz / low_hz) + white * (high_hz - low_hz)


def noise_parameters(front_end, vco, gain_ua):
    """Input-referred and per-ctl-node noise of the transconductor and DAC, and of the VCO control path.

    front_end takes the worst of codes 4, 6 and 8 by its 0.5 to 500 Hz power, as the input_noise row does.
    The VCO path takes the diode's shape for the starving devices, which the deck gives a diode unit's noise.
    """
    worst = None
    for code in (4, 6, 8):
        names = (f"front_end_noise_uvrms_code{code}", f"front_end_density_nv_10khz_code{code}")
        for name in names:
            if name not in front_end:
                raise ParameterError(f"noise did not print {name}")
        band, density = (front_end[name] for name in names)
        if worst is None or band > worst[1]:
            worst = (code, band, density)
    code, band, density = worst
    flicker_fe, white_fe = flicker_and_white((band * 1e-6) ** 2, (density * 1e-9) ** 2)

    names = ("vco_noise_uvrms", "vco_noise_diode_uvrms", "vco_noise_diode_density_nv_10khz")
    for name in names:
        if name not in vco:
            raise ParameterError(f"vco_noise did not print {name}")
    total, diode, diode_density = (vco[name] for name in names)
    flicker_d, white_d = flicker_and_white((diode * 1e-6) ** 2, (diode_density * 1e-9) ** 2)
    scale = (total / diode) ** 2
    flicker_vco, white_vco = flicker_d * scale, white_d * scale

    # Each node takes half the differential current noise, Gm = c1 / 0.4 V
    transconductance = gain_ua * 1e-6 / FULL_SCALE_V
    flicker_v2 = flicker_fe + flicker_vco
    white_v2 = white_fe + white_vco
    return {
        "noise_front_end_code": code,
        "noise_front_end_flicker_v2": flicker_fe,
        "noise_front_end_white_v2_per_hz": white_fe,
        "noise_vco_flicker_v2": flicker_vco,
        "noise_vco_white_v2_per_hz": white_vco,
        "noise_flicker_v2": flicker_v2,
        "noise_white_v2_per_hz": white_v2,
        "noise_band_uvrms": 1e6 * math.sqrt(band_power(flicker_v2, white_v2, BAND_LOW_HZ, BAND_HIGH_HZ)),
        "noise_node_flicker_a2": transconductance ** 2 * flicker_v2 / 2,
        "noise_node_white_a2_per_hz": transconductance ** 2 * white_v2 / 2,
    }


def write(path, parameters, source):
    """Write the parameter file, one name and value a line, after a line that says where it comes from."""
    with open(path, "w") as handle:
        handle.write(f"# Generated by benches/model_params.py from the block benches of {source}; do not edit\n")
        for name in sorted(parameters):
            handle.write(f"{name} {parameters[name]:.9g}\n")


if __name__ == "__main__":
    sys.exit("model_params is a module for the sndr and agreement benches")
