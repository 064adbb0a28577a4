"""Channel bench measurements"""

import math
import re
import sys

import numpy as np

Q_E = 1.602176634e-19
K_B = 1.380649e-23

# 12.5 fF a unit with the array's wiring, 8 in Cf and 4 in Ctest, and 4 in Cf1 in high gain
UNIT_F = 12.5e-15
CF_F = 8 * UNIT_F
CF1_F = 4 * UNIT_F
CTEST_F = 4 * UNIT_F
IDEAL_TEST_GAIN = 2 * CTEST_F / CF_F
IDEAL_TEST_GAIN_HG = 2 * CTEST_F / CF1_F

# 2 pA for 1.65 ms, the typical frame
FRAME_CURRENT_A = 2e-12
T_INT_S = 1.65e-3
IDEAL_SIGNAL_V = 2 * FRAME_CURRENT_A * T_INT_S / CF_F

_FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)")
_FAILED = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=?\s*failed", re.IGNORECASE)


class ExtractError(ValueError):
    """A bench result that is missing, garbled or inconsistent."""


def read_figures(text):
    """Return the last value printed under each name in an ngspice log."""
    figures = {}
    failed = set()
    for line in text.splitlines():
        match = _FAILED.match(line)
        if match:
            failed.add(match.group(1).lower())
            continue
        match = _FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    # A failed meas keeps its old value, so a name that failed anywhere is dropped.
    for name in failed:
        figures.pop(name, None)
    return figures


def require(figures, names):
    values = {}
    for name in names:
        if name not in figures:
            raise ExtractError(f"missing figure {name}")
        value = figures[name]
        if not math.isfinite(value):
            raise ExtractError(f"figure {name} is not finite")
        values[name] = value
    return values


def printed_values(text, name):
    """Every value printed under name in a log, in order."""
    values = []
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match and match.group(1).lower() == name:
            values.append(float(match.group(2)))
    if not values:
        raise ExtractError(f"no {name} in the log")
    if not all(math.isfinite(value) for value in values):
        raise ExtractError(f"{name} is not finite")
    return values


def signal_report(text):
    """Lines comparing the two frames' CDS outputs with 2It/Cf."""
    values = printed_values(text, "signal_mv")
    if len(values) != 2:
        raise ExtractError(f"{len(values)} signal_mv values where a frame run prints two")
    ideal = 1e3 * IDEAL_SIGNAL_V
    return [f"CDS differential output, {frame} frame: {value:.2f} mV against 2It/Cf = {ideal:.2f} mV"
            f" ({100 * (value / ideal - 1):+.2f}%)" for frame, value in zip(("first", "second"), values)]


def testmode_report(figures, corner):
    gain = require(figures, ["gain_vv"])["gain_vv"]
    return [f"test-mode gain {gain:.4f} V/V per volt of step against 2*Ctest/Cf = {IDEAL_TEST_GAIN:.4f} V/V"
            f" ({100 * (gain / IDEAL_TEST_GAIN - 1):+.2f}%) at {corner}"]


def wake_report(figures, corner):
    wake = require(figures, ["wake_us"])["wake_us"]
    return [f"wake-up to within 1 mV of the reset level: {wake:.2f} us (limit 20 us) at {corner}"]


def side_outputs(samples, suffix=""):
    """Each side's signal sample less its reset sample, in volts, as (side A, side B).

    samples holds held_ra, held_sa, held_rb, held_sb (the four outputs read during
    read-out) and t_sh1, t_sh2 (the falling edges that took them), each name followed by
    suffix. The earlier edge is the reset level, whatever its label.
    """
    names = ["held_ra", "held_sa", "held_rb", "held_sb", "t_sh1", "t_sh2"]
    held = require(samples, [name + suffix for name in names])
    held = {name: held[name + suffix] for name in names}
    if held["t_sh1"] == held["t_sh2"]:
        raise ExtractError("both samples were taken at the same instant")
    side_a = held["held_sa"] - held["held_ra"]
    side_b = held["held_sb"] - held["held_rb"]
    if held["t_sh2"] < held["t_sh1"]:
        side_a, side_b = -side_a, -side_b
    return side_a, side_b


def cds_output(samples, suffix=""):
    """Differential CDS output in volts, side A less side B."""
    side_a, side_b = side_outputs(samples, suffix)
    return side_a - side_b


def cmrr_db(dark, differential, common):
    """Common-mode rejection from three CDS outputs, the dark one subtracted from both."""
    wanted = differential - dark
    unwanted = common - dark
    if not all(math.isfinite(value) for value in (dark, differential, common)):
        raise ExtractError("frame outputs are not finite")
    if wanted == 0 or unwanted == 0:
        raise ExtractError("a frame gave exactly the dark output, so the ratio is undefined")
    return 20.0 * math.log10(abs(wanted) / abs(unwanted))


# frames in which each cmrr output rises and falls
SIDE_DIRECTIONS = {
    "a": {"rise": ("diff", "ocm"), "fall": ("cm",)},
    "b": {"rise": ("ocm",), "fall": ("diff", "cm")},
}


def side_symmetry(responses):
    """Worst mismatch of one side's rising and falling responses, in percent of their mean.

    responses maps (side, frame) to that side's response in volts, dark frame already
    subtracted, for the sides and frames of SIDE_DIRECTIONS. Returns the figure and the
    worst (side, rising frame, falling frame).
    """
    worst, worst_pair = None, None
    for side, frames in SIDE_DIRECTIONS.items():

        # check every response is there
        for frame in (*frames["rise"], *frames["fall"]):
            if (side, frame) not in responses:
                raise ExtractError(f"no response of side {side} in the {frame} frame")
            if not math.isfinite(responses[side, frame]):
                raise ExtractError(f"the response of side {side} in the {frame} frame is not finite")

        # compare every rise with every fall
        for rise in frames["rise"]:
            for fall in frames["fall"]:
                up, down = responses[side, rise], responses[side, fall]
                if not up > 0 or not down < 0:
                    raise ExtractError(f"side {side} moved the wrong way: {up:+.6g} V in the {rise} frame,"
                                       f" {down:+.6g} V in the {fall} frame")
                mean = (abs(up) + abs(down)) / 2
                percent = 100 * abs(abs(up) - abs(down)) / mean
                if worst is None or percent > worst:
                    worst, worst_pair = percent, (side, rise, fall)
    return worst, worst_pair


def side_responses(figures, frames=("diff", "cm", "ocm")):
    """Each side's response in each frame, its signal less reset sample less the dark frame's."""
    dark_a, dark_b = side_outputs(figures, "_dark")
    responses = {}
    for frame in frames:
        side_a, side_b = side_outputs(figures, "_" + frame)
        responses["a", frame] = side_a - dark_a
        responses["b", frame] = side_b - dark_b
    return responses


def _curve(x, y, what, least=4):
    """Two matching finite arrays, or an error naming what they were meant to be."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < least:
        raise ExtractError(f"{what} needs matching arrays of at least {least} points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ExtractError(f"{what} holds non-finite values")
    return x, y


def swing_window(level, error, drop_db=6.0):
    """Ends of the output range around the reset level where the OTA's DC gain stays within drop_db of its peak.

    level is the output less its reset level, on a rising grid, and error the input offset that holds
    the output there. The gain is the inverse of the slope of error against level.
    """
    level, error = _curve(level, error, "static transfer")
    if np.any(np.diff(level) <= 0):
        raise ExtractError("output levels of the static transfer must rise")
    slope = np.abs(np.gradient(error, level))
    if np.any(slope == 0):
        raise ExtractError("the static transfer has a level with no input error slope")
    gain = 1.0 / slope
    floor = gain.max() / 10 ** (drop_db / 20)
    centre = int(np.argmin(np.abs(level)))
    if gain[centre] < floor:
        raise ExtractError("the OTA is outside its linear swing at its reset level")
    low = high = centre
    while low > 0 and gain[low - 1] >= floor:
        low -= 1
    while high < level.size - 1 and gain[high + 1] >= floor:
        high += 1
    if low == 0 or high == level.size - 1:
        raise ExtractError("the static transfer ends inside the linear swing")
    return float(level[low]), float(level[high])


def full_scale_charge(cf, swing, sign=1, start=None):
    """Largest input charge of one sign that keeps both CTIA outputs in their linear swing, and the side that sets it.

    cf maps each side to its Cf and swing to its (low, high) ends about the reset level that the
    held-port core settles to, and start to the level, on the same scale, from which that side
    integrates (0 for both when a frame starts where the core resets). A positive charge raises
    side A's output by Q/Cf and lowers side B's, and a negative charge does the reverse.
    """
    if sign not in (1, -1):
        raise ExtractError("the sign of a full-scale charge is +1 or -1")
    start = {"a": 0.0, "b": 0.0} if start is None else start
    try:
        values = ([float(cf[side]) for side in "ab"] + [float(end) for side in "ab" for end in swing[side]]
                  + [float(start[side]) for side in "ab"])
    except (KeyError, TypeError, ValueError) as error:
        raise ExtractError(f"full-scale inputs need Cf, both swing ends and the start of sides a and b ({error})")
    if not all(math.isfinite(value) for value in values):
        raise ExtractError("full-scale inputs are not finite")
    for side in "ab":
        low, high = swing[side]
        if cf[side] <= 0 or not low < start[side] < high:
            raise ExtractError(f"side {side} needs a positive Cf and a start inside its swing")
    rising, falling = ("a", "b") if sign == 1 else ("b", "a")
    charges = {rising: cf[rising] * (swing[rising][1] - start[rising]),
               falling: cf[falling] * (start[falling] - swing[falling][0])}
    side = min(charges, key=charges.get)
    return charges[side], side


def integration_share(figures):
    """Part of the charge that reaches the outputs between reset opening and the signal sample that CDS reads."""
    times = require(figures, ["t_open_2", "t_sh1_2", "t_sh2_2"])
    if not times["t_open_2"] <= times["t_sh1_2"] < times["t_sh2_2"]:
        raise ExtractError("reset must open before the reset sample, and that before the signal sample")
    return (times["t_sh2_2"] - times["t_sh1_2"]) / (times["t_sh2_2"] - times["t_open_2"])


def start_levels(figures):
    """Each output's start at the reset sample less vref, in volts, from a frame's printed levels."""
    values = require(figures, ["start_a", "start_b", "vref_start"])
    return {side: values[f"start_{side}"] - values["vref_start"] for side in "ab"}


def _frame_points(points, least=2):
    points = [tuple(float(value) for value in point) for point in points]
    if len(points) < least or any(len(point) != 3 for point in points):
        raise ExtractError(f"linearity needs at least {least} points of current, first and second frame")
    if not all(math.isfinite(value) for point in points for value in point):
        raise ExtractError("linearity points are not finite")
    return sorted(points)


def frame_history(points, least_current=2e-12):
    """Largest difference of the first and second frame as a percentage of the second, and its current.

    points holds (current, first frame output, second frame output) for currents of either sign;
    currents smaller in magnitude than least_current are left out.
    """
    chosen = [point for point in _frame_points(points, 1) if abs(point[0]) >= least_current]
    if not chosen:
        raise ExtractError("no point at or above the least current")
    if any(second == 0 for _, _, second in chosen):
        raise ExtractError("a second frame read exactly zero")
    differences = {current: 100.0 * abs(first - second) / abs(second) for current, first, second in chosen}
    current = max(differences, key=differences.get)
    return differences[current], current


def linearity_error(points, full_scale, negative_full_scale=None):
    """Largest departure of either frame from the line through the second frames, in percent of full scale.

    points holds (current, first frame output, second frame output) up to full_scale, the full-scale
    current, and down to negative_full_scale where the sweep runs both signs. The line is fitted by
    least squares through every second frame and read at each full scale, and the smaller of those
    outputs is the one that the departure is taken against.
    """
    points = _frame_points(points, 3)
    current = np.array([point[0] for point in points])
    ends = [full_scale] if negative_full_scale is None else [full_scale, negative_full_scale]
    if negative_full_scale is not None and not negative_full_scale < 0 < full_scale:
        raise ExtractError("a sweep of both signs needs a negative and a positive full scale")
    if current.max() > full_scale * (1 + 1e-9):
        raise ExtractError("a point lies beyond full scale")
    if negative_full_scale is not None and current.min() < negative_full_scale * (1 + 1e-9):
        raise ExtractError("a point lies beyond the negative full scale")
    if np.unique(current).size < 2:
        raise ExtractError("the line needs two different currents")
    first = np.array([point[1] for point in points])
    second = np.array([point[2] for point in points])
    slope, offset = np.polyfit(current, second, 1)
    full_output = min((slope * end + offset for end in ends), key=abs)
    if full_output == 0:
        raise ExtractError("the line reads zero at full scale")
    line = slope * current + offset
    departure = np.maximum(np.abs(first - line), np.abs(second - line))
    worst = int(np.argmax(departure))
    return 100.0 * departure[worst] / abs(full_output), float(current[worst]), float(full_output)


def sample_settling(figures):
    """Unsettled part of the signal samples of both frames, in percent of their steps, and the largest input move in volts.

    A hold lags its CTIA output as it opens by the ramp's slope times its time constant and by
    whatever is left of its own step. The second frame's reset hold has tracked the same ramp for a
    whole period from a settled reset level, so its lag stands for the ramp's alone, and each
    signal hold's lag beyond it is what that sample had left to settle.
    """
    names = [f"{kind}_{hold}{side}{suffix}" for kind in ("lag", "hold", "in") for hold in "rs"
             for side in "ab" for suffix in ("", "_2")]
    values = require(figures, names)
    settle = []
    moves = []
    for suffix in ("", "_2"):
        for side in "ab":
            step = values[f"hold_s{side}{suffix}"] - values[f"hold_r{side}{suffix}"]
            if step == 0:
                raise ExtractError(f"side {side} has no signal step")
            unsettled = values[f"lag_s{side}{suffix}"] - values[f"lag_r{side}_2"]
            settle.append(100.0 * abs(unsettled) / abs(step))
            moves.append(abs(values[f"in_s{side}{suffix}"] - values[f"in_r{side}{suffix}"]))
    return max(settle), max(moves)


def settling_time(time, value, release, end, band=1e-3, final_window=20e-6):
    """Time from release until value stays within band of its final level.

    The final level is the mean over the last final_window before end. The result is an
    error when the value is still outside the band inside that window.
    """
    time, value = _curve(time, value, "waveform")
    if not time[0] <= release < end - final_window <= time[-1]:
        raise ExtractError("release and end do not fit the waveform")
    inside = (time >= release) & (time <= end)
    window = (time >= end - final_window) & (time <= end)
    if np.count_nonzero(window) < 2:
        raise ExtractError("too few points in the final window")
    final = np.mean(value[window])
    outside = inside & (np.abs(value - final) > band)
    if not np.any(outside):
        return 0.0
    last = time[outside][-1]
    if last >= end - final_window:
        raise ExtractError("the value had not settled by the end of its window")
    # next sample after the last excursion
    after = time[inside & (time > last)]
    return float(after[0] - release)


def test_gain(cds_volts, vth, vtl, ideal=IDEAL_TEST_GAIN):
    """Charge gain per volt of plate step, and its error against the ideal (2 Ctest/Cf) in percent."""
    step = vth - vtl
    if not all(math.isfinite(value) for value in (cds_volts, vth, vtl)):
        raise ExtractError("test frame figures are not finite")
    if step <= 0:
        raise ExtractError(f"plate step {step:.4g} V is not positive (vth below vtl)")
    gain = cds_volts / step
    return gain, 100.0 * (gain / ideal - 1.0)


def core_test_gain(figures):
    """Differential gain of the core per volt of opposite plate steps, and its error in percent.

    figures holds out_a, out_b, plate_a and plate_b, each with _before and _after. The step is
    half of plate B's rise less plate A's, so each plate moving by 0.5 V gives 0.5 V. When the
    bench also prints hg_level above hgb_level, the core ran in high gain and the ideal is
    2*Ctest/Cf1.
    """
    names = [f"{node}_{when}" for node in ("out_a", "out_b", "plate_a", "plate_b")
             for when in ("before", "after")]
    values = require(figures, names)
    delta = {node: values[f"{node}_after"] - values[f"{node}_before"]
             for node in ("out_a", "out_b", "plate_a", "plate_b")}
    step = 0.5 * (delta["plate_b"] - delta["plate_a"])
    if step <= 0:
        raise ExtractError(f"plate step {step:.4g} V is not positive (plate B must rise, plate A fall)")
    gain = (delta["out_a"] - delta["out_b"]) / step
    return step, gain, 100.0 * (gain / test_ideal(figures) - 1.0)


def high_gain(figures):
    """True when a bench printed the core's gain pins with hg above hgb."""
    if "hg_level" not in figures and "hgb_level" not in figures:
        return False
    levels = require(figures, ["hg_level", "hgb_level"])
    return levels["hg_level"] > levels["hgb_level"]


def cds_noise_variance(freq, density, t_int, flat_cycles=50, points_per_cycle=40):
    """Variance of a CDS sample pair taken t_int apart, from a one-sided noise density.

    density is in V/sqrt(Hz) on the frequency grid of a .noise run. The CDS transfer is
    4 sin^2(pi f t_int). Below flat_cycles/t_int it is applied on a fine linear grid; above,
    its mean of 2 is used, because the log grid cannot follow its ripple there.
    """
    freq, density = _curve(freq, density, "noise spectrum")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ExtractError("noise frequencies must rise from above zero")
    if t_int <= 0:
        raise ExtractError("integration time must be positive")

    psd = density ** 2
    log_f = np.log(freq)
    log_psd = np.log(np.maximum(psd, 1e-300))

    # fine grid across the ripple of the CDS transfer
    f_split = min(flat_cycles / t_int, freq[-1])
    f_low = max(freq[0], 0.0)
    count = int(math.ceil((f_split - f_low) * t_int * points_per_cycle)) + 1
    fine = np.linspace(f_low, f_split, max(count, 2))
    fine_psd = np.exp(np.interp(np.log(fine), log_f, log_psd))
    transfer = 4.0 * np.sin(math.pi * fine * t_int) ** 2
    low_part = np.trapezoid(fine_psd * transfer, fine)

    # mean transfer above the split
    upper = freq > f_split
    grid = np.concatenate(([f_split], freq[upper]))
    grid_psd = np.exp(np.interp(np.log(grid), log_f, log_psd))
    high_part = 2.0 * np.trapezoid(grid_psd, grid)
    return low_part + high_part


def band_variance(freq, density):
    """Variance of a noise density over its whole grid (a sample read once)."""
    freq, density = _curve(freq, density, "noise spectrum", least=2)
    return float(np.trapezoid(density ** 2, freq))


def volts_to_electrons(volts, cf=CF_F):
    """Input-referred charge of a differential CDS output: V Cf / 2 over q."""
    return volts * cf / (2.0 * Q_E)


def noise_electrons(ctia, follower, t_int, temp_c, hold_c=1e-12, followers=4, holds=4, cf=CF_F):
    """Input-referred noise in electrons rms, with its parts.

    ctia is (freq, density) of the differential CTIA output, sampled through CDS;
    follower is (freq, density) at one source-follower output with its hold node held,
    read once for each of the four outputs; the hold capacitors add kT/C each.
    """
    kelvin = temp_c + 273.15
    parts_v2 = {
        "ctia": cds_noise_variance(ctia[0], ctia[1], t_int),
        "followers": followers * band_variance(follower[0], follower[1]),
        "hold_ktc": holds * K_B * kelvin / hold_c,
    }
    parts_e = {name: volts_to_electrons(math.sqrt(value), cf) for name, value in parts_v2.items()}
    total = volts_to_electrons(math.sqrt(sum(parts_v2.values())), cf)
    return total, parts_e


def read_spectrum(path):
    """Read a two-column wrdata file (frequency, density)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ExtractError(f"cannot read spectrum {path}: {error}") from error
    if data.shape[1] < 2 or data.shape[0] < 4:
        raise ExtractError(f"spectrum {path} has too few rows or columns")
    return data[:, 0], data[:, 1]


def rail_excursion(time, value, low, high, edge=10e-9, skip=()):
    """Largest excursion beyond the rails that lasts at least one edge time, in volts.

    The excursion is how far value lies above high or below low. Instants inside any window
    of skip (pairs of start and end times) count as none.
    """
    time, value = _curve(time, value, "node waveform")
    if np.any(np.diff(time) <= 0):
        raise ExtractError("node waveform time is not increasing")
    if time[-1] - time[0] < edge:
        raise ExtractError("node waveform is shorter than one edge")
    beyond = np.maximum(np.maximum(value - high, low - value), 0.0)
    for start, end in skip:
        beyond[(time >= start) & (time <= end)] = 0.0
    # Resample at a tenth of the edge, so a window of 11 points spans one edge.
    grid = np.arange(time[0], time[-1], edge / 10)
    resampled = np.interp(grid, time, beyond)
    held = np.lib.stride_tricks.sliding_window_view(resampled, 11).min(axis=1)
    return float(held.max())


def read_table(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise ExtractError(f"cannot read table {path}: {error}") from error
    if len(names) < 2 or data.shape[1] != len(names) or data.shape[0] < 4:
        raise ExtractError(f"table {path} has no header matching its columns")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def slowest(settles):
    """Name and value of the longest settling time."""
    if not settles:
        raise ExtractError("no settling times")
    name = max(settles, key=settles.get)
    return name, settles[name]


def smallest_margin(figures, modes=("reset", "sample", "hold")):
    """Smallest phase margin over the loop states, each of which must be present."""
    margins = require(figures, [f"pm_{mode}" for mode in modes])
    worst = min(margins, key=margins.get)
    return margins[worst], worst.removeprefix("pm_")


def _log_text(path):
    try:
        return open(path).read()
    except OSError as error:
        raise ExtractError(f"cannot read {path}: {error}") from error


def _log_figures(path):
    return read_figures(_log_text(path))


def _two_frames(log_path, name, magnitude=False):
    figures = _log_figures(log_path)
    for frame, suffix in (("first", ""), ("second", "_2")):
        millivolts = 1e3 * cds_output(figures, suffix)
        print(f"{frame} frame:")
        print(f"{name} = {abs(millivolts) if magnitude else millivolts:.4f}")


def _frame(log_path):
    _two_frames(log_path, "signal_mv")


def _dark(log_path):
    _two_frames(log_path, "dark_mv", magnitude=True)


def _core_gain(log_path):
    figures = _log_figures(log_path)
    step, gain, error = core_test_gain(figures)
    print(f"gain mode: {'high' if high_gain(figures) else 'default'}")
    print(f"step_mv = {1e3 * step:.4f}")
    print(f"gain_vv = {gain:.6f}")
    print(f"gain_err_pct = {error:.4f}")


def _supply_step(log_path, step_from, step_to):
    figures = _log_figures(log_path)
    reference = cds_output(figures, "_ref")
    stepped = cds_output(figures, "_step")
    times = require(figures, ["t_sh1_step", "t_sh2_step"])
    if not times["t_sh1_step"] < step_from < step_to < times["t_sh2_step"]:
        raise ExtractError("the supply step does not fall inside the stepped frame's integration")
    print(f"reference_mv = {1e3 * reference:.4f}")
    print(f"stepped_mv = {1e3 * stepped:.4f}")
    print(f"supply_step_mv = {abs(1e3 * (stepped - reference)):.4f}")


def _cmrr(log_path, sides=False):
    figures = _log_figures(log_path)
    outputs = {name: cds_output(figures, "_" + name) for name in ("dark", "diff", "cm")}
    for name, volts in outputs.items():
        print(f"{name}_mv = {1e3 * volts:.4f}")
    print(f"cmrr_db = {cmrr_db(outputs['dark'], outputs['diff'], outputs['cm']):.3f}")
    if not sides:
        return

    # judge each side's rises against its falls
    responses = side_responses(figures)
    for (side, frame), volts in responses.items():
        print(f"side_{side}_{frame}_mv = {1e3 * volts:.4f}")
    percent, (side, rise, fall) = side_symmetry(responses)
    print(f"worst pair: side {side}, rising in the {rise} frame against falling in the {fall} frame")
    print(f"side_symmetry_pct = {percent:.4f}")


def _stability(log_path):
    margin, mode = smallest_margin(_log_figures(log_path))
    print(f"pm_deg = {margin:.3f}")
    print(f"worst state: {mode}")


def testmode_gain(figures):
    """CDS output, pad levels, gain and gain error of a test frame's printed figures."""
    volts = cds_output(figures)
    pads = require(figures, ["vth_pad", "vtl_pad"])
    gain, error = test_gain(volts, pads["vth_pad"], pads["vtl_pad"], test_ideal(figures))
    return volts, pads, gain, error


def test_ideal(figures):
    """Ideal test gain of the mode that the bench printed: 2 Ctest/Cf1 in high gain, else 2 Ctest/Cf."""
    return IDEAL_TEST_GAIN_HG if high_gain(figures) else IDEAL_TEST_GAIN


def _testmode(log_path, zero=True):
    figures = _log_figures(log_path)
    volts, pads, gain, error = testmode_gain(figures)
    print(f"test_out_mv = {1e3 * volts:.4f}")
    print(f"step_mv = {1e3 * (pads['vth_pad'] - pads['vtl_pad']):.4f}")
    print(f"gain_vv = {gain:.6f}")
    print(f"ideal_vv = {test_ideal(figures):.6f}")
    print(f"gain_err_pct = {error:.4f}")
    if zero:
        print(f"zero_mv = {1e3 * cds_output(figures, '_zero'):.4f}")


def _wake(run_dir, releases):
    try:
        data = np.loadtxt(f"{run_dir}/wake.txt", ndmin=2)
    except (OSError, ValueError) as error:
        raise ExtractError(f"cannot read wake waveform: {error}") from error
    if data.shape[1] != 4:
        raise ExtractError("wake waveform needs time, outA, time, outB columns")
    settles = {}
    for number, (release, end) in enumerate(releases, start=1):
        for side, column in (("a", 1), ("b", 3)):
            settles[f"wake{number}_{side}"] = settling_time(data[:, 0], data[:, column], release, end)
    for name, settle in settles.items():
        print(f"{name}_us = {1e6 * settle:.3f}")
    name, worst = slowest(settles)
    print(f"slowest: {name}")
    print(f"wake_us = {1e6 * worst:.3f}")


def _rails(path, skips):
    table = read_table(path)
    for name in ("time", "v(vdda)"):
        if name not in table:
            raise ExtractError(f"table {path} has no {name}")
    time = table.pop("time")
    vdda = table.pop("v(vdda)")
    high = float(np.min(vdda))
    if not table:
        raise ExtractError(f"table {path} holds no node")
    above = {name: rail_excursion(time, values, -np.inf, high, skip=skips)
             for name, values in table.items()}
    below = {name: rail_excursion(time, values, 0.0, np.inf, skip=skips)
             for name, values in table.items()}
    top = max(above, key=above.get)
    bottom = max(below, key=below.get)
    print(f"nodes: {len(table)}, worst above VDDA {top}, worst below ground {bottom}")
    print(f"above_rail_mv = {1e3 * above[top]:.2f}")
    print(f"below_rail_mv = {1e3 * below[bottom]:.2f}")
    print(f"rail_excursion_mv = {1e3 * max(above[top], below[bottom]):.2f}")


def _noise(run_dir, temp_c, t_int, cf=CF_F):
    ctia = read_spectrum(f"{run_dir}/noise_ctia.txt")
    follower = read_spectrum(f"{run_dir}/noise_follower.txt")
    total, parts = noise_electrons(ctia, follower, t_int, temp_c, cf=cf)
    for name, value in parts.items():
        print(f"noise_{name}_e = {value:.3f}")
    print(f"noise_e = {total:.3f}")


def _report(kind, log_path, corner):
    text = _log_text(log_path)
    if kind == "typ":
        lines = signal_report(text)
    else:
        lines = REPORTS[kind](read_figures(text), corner)
    print("\n".join(lines))


REPORTS = {"typ": signal_report, "testmode": testmode_report, "wake": wake_report}


def _pairs(words):
    """Numbers given on the command line as pairs of times."""
    times = [float(word) for word in words]
    return list(zip(times[::2], times[1::2]))


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: python -m shipro.extract frame|dark|cmrr|cmrr_sides|testmode|test_frame|stability|core_gain LOG | noise DIR TEMP_C T_INT [CF_F]"
                         " | supply_step LOG STEP_FROM STEP_TO | wake DIR RELEASE END [RELEASE END ...] | rails TABLE SKIP_FROM SKIP_TO [SKIP_FROM SKIP_TO ...]"
                         " | report typ|testmode|wake POST_LOG CORNER")
    kind = argv[0]
    if kind == "frame":
        _frame(argv[1])
    elif kind == "dark":
        _dark(argv[1])
    elif kind == "cmrr":
        _cmrr(argv[1])
    elif kind == "cmrr_sides":
        _cmrr(argv[1], sides=True)
    elif kind == "testmode":
        _testmode(argv[1])
    elif kind == "test_frame":
        _testmode(argv[1], zero=False)
    elif kind == "stability":
        _stability(argv[1])
    elif kind == "wake" and len(argv) >= 4 and len(argv) % 2 == 0:
        _wake(argv[1], _pairs(argv[2:]))
    elif kind == "core_gain":
        _core_gain(argv[1])
    elif kind == "supply_step" and len(argv) == 4:
        _supply_step(argv[1], float(argv[2]), float(argv[3]))
    elif kind == "rails" and len(argv) >= 4 and len(argv) % 2 == 0:
        _rails(argv[1], _pairs(argv[2:]))
    elif kind == "noise" and len(argv) in (4, 5):
        _noise(argv[1], float(argv[2]), float(argv[3]), *(float(word) for word in argv[4:]))
    elif kind == "report" and len(argv) == 4 and argv[1] in REPORTS:
        _report(argv[1], argv[2], argv[3])
    else:
        raise SystemExit(f"unknown measurement {' '.join(argv)}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ExtractError as error:
        print(f"extract error: {error}", file=sys.stderr)
        sys.exit(1)
