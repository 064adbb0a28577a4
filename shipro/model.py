"""Channel model of gain errors and noise"""

import argparse
import json
import math
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import optimize

from shipro.extract import (CF1_F, CF_F, CTEST_F, IDEAL_TEST_GAIN, IDEAL_TEST_GAIN_HG, UNIT_F, K_B, Q_E, cds_noise_variance, full_scale_charge,
                            swing_window)

# MIM unit of 2.79 um by 2.79 um
UNIT_AREA_UM2 = 2.79 ** 2

# bench detector and frame timing
C_DETECTOR = 90e-15
R_DETECTOR = 180e9
CLOCK_PERIOD = 10e-6
T_TEST = 4 * CLOCK_PERIOD
FRAME_PERIODS = 175

SIDES = ("a", "b")


class ModelError(ValueError):
    """A parameter file that is missing, garbled or out of range."""


@dataclass
class Side:
    """One CTIA with its CDS path, as measured at its ports."""

    cf: float            # input to own output
    ctest: float         # own plate to input
    cstray: float        # other side's plate to input
    cout_other: float    # other side's output to input
    cself: float         # everything at the input, Cf and Ctest included
    csupply: float       # VDDA to input
    gm: float
    gout: float
    cload: float         # everything at the output while its port is held
    leak: float          # current into the input node, A
    supply_offset: float # input move per volt of VDDA, vref included
    transfer_out: np.ndarray = field(repr=False)    # output offset from vref, V
    transfer_error: np.ndarray = field(repr=False)  # input offset that holds it, V

    @property
    def a0(self):
        return self.gm / self.gout

    def input_error(self, offset):
        """Static input offset (inA minus vref) that holds the output at offset from vref."""
        return np.interp(offset, self.transfer_out, self.transfer_error)


@dataclass
class Parameters:
    corner: str
    temp_c: float
    vref: float
    vth: float
    vtl: float
    c_between: float     # inA to inB inside the core
    sides: dict
    follower_in: np.ndarray = field(repr=False)
    follower_out: np.ndarray = field(repr=False)
    hold_freq: np.ndarray = field(repr=False)
    hold_gain: np.ndarray = field(repr=False)
    hold_noise_v2: float = 0.0
    follower_noise_v2: float = 0.0
    noise_freq: np.ndarray = field(repr=False, default=None)
    noise_density: np.ndarray = field(repr=False, default=None)   # one OTA, V/sqrt(Hz)
    cap_sigma_um: float = 0.01  # relative MIM sigma of 1 um2
    high_gain: bool = False     # Cf1 alone and the half test step

    @property
    def cf_nominal(self):
        return CF1_F if self.high_gain else CF_F

    @property
    def ideal_test_gain(self):
        return IDEAL_TEST_GAIN_HG if self.high_gain else IDEAL_TEST_GAIN

    @property
    def kelvin(self):
        return self.temp_c + 273.15

    def follower(self, volts):
        return np.interp(volts, self.follower_in, self.follower_out)

    @property
    def follower_gain(self):
        return float(np.gradient(self.follower_out, self.follower_in)[np.argmin(abs(self.follower_in - self.vref))])


# Parameter file

_SIDE_KEYS = ("cf", "ctest", "cstray", "cout_other", "cself", "csupply", "gm", "gout", "cload", "leak",
              "supply_offset")
_TOP_KEYS = ("corner", "temp_c", "vref", "vth", "vtl", "c_between", "hold_noise_v2", "follower_noise_v2",
             "cap_sigma_um")
_CURVES = ("follower_in", "follower_out", "hold_freq", "hold_gain", "noise_freq", "noise_density")


def _number(data, key, where):
    if key not in data:
        raise ModelError(f"parameter {where}{key} is missing")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"parameter {where}{key} is not a finite number: {value!r}")
    return float(value)


def _curve(data, key, where, least=4):
    if key not in data:
        raise ModelError(f"curve {where}{key} is missing")
    try:
        values = np.asarray(data[key], dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelError(f"curve {where}{key} is not a list of numbers") from error
    if values.ndim != 1 or values.size < least or not np.all(np.isfinite(values)):
        raise ModelError(f"curve {where}{key} needs at least {least} finite values")
    return values


def _rising(values, name):
    if np.any(np.diff(values) <= 0):
        raise ModelError(f"curve {name} must rise")


def parameters_from_dict(data):
    """Check a parameter set and build it."""
    if not isinstance(data, dict):
        raise ModelError("parameters must be a table")
    top = {key: _number(data, key, "") for key in _TOP_KEYS if key != "corner"}
    corner = data.get("corner")
    if not isinstance(corner, str) or not corner:
        raise ModelError("parameter corner is missing")
    sides = {}
    for name in SIDES:
        side = data.get(f"side_{name}")
        if not isinstance(side, dict):
            raise ModelError(f"side {name} is missing")
        values = {key: _number(side, key, f"side_{name}.") for key in _SIDE_KEYS}
        out = _curve(side, "transfer_out", f"side_{name}.")
        error = _curve(side, "transfer_error", f"side_{name}.")
        if out.shape != error.shape:
            raise ModelError(f"side {name} transfer curves differ in length")
        _rising(out, f"side_{name}.transfer_out")
        for key in ("cf", "ctest", "cself", "gm", "gout", "cload"):
            if values[key] <= 0:
                raise ModelError(f"parameter side_{name}.{key} must be positive")
        sides[name] = Side(**values, transfer_out=out, transfer_error=error)
    curves = {key: _curve(data, key, "") for key in _CURVES}
    for pair in (("follower_in", "follower_out"), ("hold_freq", "hold_gain"), ("noise_freq", "noise_density")):
        if curves[pair[0]].shape != curves[pair[1]].shape:
            raise ModelError(f"curves {pair[0]} and {pair[1]} differ in length")
        _rising(curves[pair[0]], pair[0])
    if top["vth"] <= top["vtl"]:
        raise ModelError("vth must lie above vtl")
    for key in ("hold_noise_v2", "follower_noise_v2", "cap_sigma_um"):
        if top[key] < 0:
            raise ModelError(f"parameter {key} must not be negative")
    high_gain = data.get("high_gain", 0)
    if high_gain not in (0, 1) or isinstance(high_gain, float):
        raise ModelError(f"parameter high_gain must be 0 or 1: {high_gain!r}")
    return Parameters(corner=corner, sides=sides, **{k: v for k, v in top.items()}, **curves,
                      high_gain=bool(high_gain))


def load_parameters(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read parameter file {path}: {error}") from error
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"parameter file {path} is not JSON: {error}") from error
    return parameters_from_dict(data)


# Charge transfer

@dataclass
class Terms:
    """Which departures from the ideal CTIA the transfer includes."""

    ratio: bool = True       # extracted Cf and Ctest
    gain: bool = True        # finite OTA gain
    stray: bool = True       # other plate, other output, core coupling
    follower: bool = True    # follower transfer
    dark: bool = True        # leakage into the inputs
    mismatch: float = 0.0    # Ctest/Cf of side A high and B low by this fraction


def _side_caps(params, name, terms):
    """Cf, Ctest, the strays and the whole input capacitance of one side under terms."""
    side = params.sides[name]
    cf, ctest = (side.cf, side.ctest) if terms.ratio else (params.cf_nominal, CTEST_F)
    ctest *= 1.0 + (terms.mismatch if name == "a" else -terms.mismatch)
    stray, cross, between = side.cstray, side.cout_other, params.c_between
    cself = side.cself - side.cf - side.ctest + cf + ctest
    if not terms.stray:
        cself -= stray + cross + between
        stray = cross = between = 0.0
    return cf, ctest, stray, cross, between, cself


def outputs(params, charge, plates=(0.0, 0.0), supply=0.0, detector=C_DETECTOR, terms=Terms(),
            single=False):
    """Output moves of both CTIAs from their reset level.

    charge is the charge added to each input node (C), plates the moves of plates A and B,
    supply the move of VDDA. Each input node keeps its charge,
        sum_j C_ij (dv_i - dv_j) + C_det (dv_i - dv_other) = dq_i,
    which for side A reads
        Cf dout_A + C_x dout_B = (C_self + C_det) dv_A - (C_ab + C_det) dv_B
                                 - Ctest dpl_A - C_stray dpl_B - C_sup dvdd - dq_A,
    and each input sits at vref plus the OTA's static error at its output level,
        dv_in = e(out) - e(out_reset) + supply_offset dvdd.
    With single, side A stands alone and the detector goes to ground.
    """
    reset = {name: 0.0 for name in SIDES}
    if terms.gain:
        for name in SIDES:
            side = params.sides[name]
            reset[name] = optimize.brentq(lambda x: x - side.input_error(x), -0.5, 0.5)

    caps = {name: _side_caps(params, name, terms) for name in SIDES}

    def balance(moves):
        """Charge balance residual of both sides for output moves (V), scaled to volts."""
        inputs = {name: 0.0 for name in SIDES}
        if terms.gain:
            for index, name in enumerate(SIDES):
                side = params.sides[name]
                inputs[name] = (float(side.input_error(reset[name] + moves[index]) - side.input_error(reset[name]))
                                + side.supply_offset * supply)
        residual = np.zeros(2)
        for index, name in enumerate(SIDES):
            other = SIDES[1 - index]
            cf, ctest, stray, cross, between, cself = caps[name]
            own_plate, other_plate = plates if name == "a" else plates[::-1]
            rhs = ((cself + detector) * inputs[name] - ctest * own_plate - stray * other_plate
                   - params.sides[name].csupply * supply - charge[index])
            left = cf * moves[index]
            if not single:
                rhs -= (between + detector) * inputs[other]
                left += cross * moves[1 - index]
            residual[index] = (left - rhs) / cf
        return residual

    # Start from the ideal integrator, then let the OTA's static error move the inputs.
    start = np.array([(-charge[index] - caps[name][1] * plates[index]) / params.sides[name].cf
                      for index, name in enumerate(SIDES)])
    solution = optimize.root(balance, start, method="hybr", options={"xtol": 1e-13})
    # hybr can report no progress from a start that already balances, so judge the residual.
    if np.max(np.abs(balance(solution.x))) > 1e-9:
        raise ModelError(f"charge balance did not converge: {solution.message}")
    moves = {name: float(solution.x[i]) for i, name in enumerate(SIDES)}
    if terms.gain:
        for name in SIDES:
            side = params.sides[name]
            if not side.transfer_out[0] <= reset[name] + moves[name] <= side.transfer_out[-1]:
                raise ModelError(f"output {name.upper()} leaves the OTA's range")
    return moves, reset


def cds_output(params, moves, reset, terms=Terms(), single=False):
    """Differential CDS output (V): each side's signal sample less its reset sample."""
    sides = ("a",) if single else SIDES
    result = 0.0
    for sign, name in zip((1.0, -1.0), sides):
        start = params.vref + reset[name]
        end = start + moves[name]
        if terms.follower:
            result += sign * float(params.follower(end) - params.follower(start))
        else:
            result += sign * moves[name]
    return result


def test_gain(params, terms=Terms()):
    """CDS output per volt of plate step in a test frame."""
    step = params.vth - params.vtl
    leak = [params.sides[n].leak * T_TEST if terms.dark else 0.0 for n in SIDES]
    moves, reset = outputs(params, leak, plates=(-step, step), terms=terms)
    return cds_output(params, moves, reset, terms) / step


def signal_output(params, current, t_int, terms=Terms(), single=False):
    """CDS output (V) for a detector current out of inA and into inB for t_int."""
    charge = current * t_int
    leak = [params.sides[n].leak * t_int if terms.dark else 0.0 for n in SIDES]
    moves, reset = outputs(params, [leak[0] - charge, leak[1] + charge], terms=terms, single=single)
    return cds_output(params, moves, reset, terms, single)


def test_gain_terms(params):
    """Test gain and the part of its error that each term gives, in percent of the ideal.

    Each term is the change in gain when it alone is left out of the full transfer.
    """
    full = test_gain(params)
    parts = {}
    for name in ("ratio", "gain", "stray", "follower", "dark"):
        without = test_gain(params, Terms(**{name: False}))
        parts[name] = 100.0 * (full - without) / params.ideal_test_gain
    return full, parts


def mismatch_sigma(params):
    """Relative sigma of the differential test gain from random MIM mismatch.

    Each unit of w x l um2 carries sigma/sqrt(area). Ctest has 4 units and Cf 8 in each side (Cf1
    alone 4 in high gain), and the two sides average.
    """
    unit = params.cap_sigma_um / math.sqrt(UNIT_AREA_UM2)
    side = unit * math.sqrt(1 / 4 + UNIT_F / params.cf_nominal)
    return side / math.sqrt(2)


def full_scale(params, t_int, points=200):
    """Full-scale input charge, the output there and the linearity up to it, over both signs.

    Full scale is the largest charge of either sign for which both CTIA outputs stay in the OTA's
    linear swing, where its DC gain is within 6 dB of its peak; a positive charge raises side A by
    Q/Cf and lowers side B, and a negative charge does the reverse. Linearity is the largest
    departure from the least-squares line through the transfer from the negative to the positive
    full scale, in percent of that line's output at the smaller of the two.
    """
    swing = {name: swing_window(side.transfer_out, side.transfer_error)
             for name, side in params.sides.items()}
    cf = {name: side.cf for name, side in params.sides.items()}
    q_positive, _ = full_scale_charge(cf, swing, 1)
    q_negative, _ = full_scale_charge(cf, swing, -1)
    grid = np.linspace(-q_negative, q_positive, points)
    values = np.array([signal_output(params, q / t_int, t_int, Terms(dark=False)) if q != 0 else 0.0
                       for q in grid])
    slope, offset = np.polyfit(grid, values, 1)
    line = slope * grid + offset
    linearity = 100.0 * np.max(np.abs(values - line)) / min(abs(line[0]), abs(line[-1]))
    q_full = min(q_positive, q_negative)
    v_full = values[-1] if q_positive <= q_negative else values[0]
    return q_full, v_full, linearity, grid, values


# Noise

def ota_fit(params, white_band=(1e5, 1e6), flicker_band=(1.0, 10.0)):
    """White level (V2/Hz) and flicker coefficient (V2) of one OTA's input noise."""
    freq, density = params.noise_freq, params.noise_density
    psd = density ** 2
    band = (freq >= white_band[0]) & (freq <= white_band[1])
    low = (freq >= flicker_band[0]) & (freq <= flicker_band[1])
    if np.count_nonzero(band) < 2 or np.count_nonzero(low) < 2:
        raise ModelError("the OTA noise spectrum does not cover its fit bands")
    white = float(np.median(psd[band]))
    flicker = float(np.median((psd[low] - white) * freq[low]))
    return white, max(flicker, 0.0)


def noise_gain(params, single=False):
    """Low-frequency gain from one OTA's input noise to the output difference.

    The detector lies between the inputs, so for the dual readout its capacitance counts twice:
        (v_outA - v_outB) = (e_A - e_B) (C_self + C_between + 2 C_det) / C_f
    A single CTIA sees C_det to ground once.
    """
    side = params.sides["a"]
    if single:
        return (side.cself + C_DETECTOR) / side.cf
    return (side.cself + params.c_between + 2 * C_DETECTOR) / side.cf


def loop_corner(params, single=False):
    side = params.sides["a"]
    return side.gm / (2 * math.pi * side.cload * noise_gain(params, single))


def hold_response(params, freq):
    """Power transfer of the hold's track bandwidth."""
    gain = np.interp(np.log(freq), np.log(params.hold_freq), params.hold_gain,
                     left=params.hold_gain[0], right=0.0)
    return (gain / params.hold_gain[0]) ** 2


def ota_output_psd(params, freq, part, single=False):
    """One side's OTA noise at its hold node, V2/Hz, for part 'white' or 'flicker'."""
    white, flicker = ota_fit(params)
    source = np.full_like(freq, white) if part == "white" else flicker / freq
    shaping = noise_gain(params, single) ** 2 / (1 + (freq / loop_corner(params, single)) ** 2)
    return source * shaping * hold_response(params, freq)


NOISE_GRID = np.logspace(-1, 9, 2001)


def term_variances(params, t_int, single=False):
    """Variance (V2) of each noise term in the differential CDS output."""
    sides = 1 if single else 2
    follower = params.follower_gain ** 2
    variances = {}
    for part in ("white", "flicker"):
        psd = ota_output_psd(params, NOISE_GRID, part, single)
        variances[f"ota_{part}"] = sides * follower * cds_noise_variance(NOISE_GRID, np.sqrt(psd), t_int)
    variances["hold_ktc"] = sides * 2 * follower * params.hold_noise_v2
    variances["follower"] = sides * 2 * params.follower_noise_v2
    # The detector's current noise leaves one input and enters the other, as the signal does.
    charge_v2 = 2 * K_B * params.kelvin * t_int / R_DETECTOR
    gain = 1 if single else 2
    variances["detector"] = (gain * params.follower_gain / params.sides["a"].cf) ** 2 * charge_v2
    return variances


def volts_per_electron(params, t_int, single=False):
    return abs(signal_output(params, Q_E / t_int * 1e3, t_int, Terms(dark=False), single)) / 1e3


# Long records

def _colored(rng, psd_function, dt, count):
    """Gaussian record of count samples dt apart with one-sided PSD psd_function.

    The part of the spectrum below the Nyquist frequency is shaped in the frequency domain,
    and the rest is added as independent samples, since it decorrelates within one step.
    """
    size = 1 << int(math.ceil(math.log2(count)))
    freq = np.fft.rfftfreq(size, dt)
    df = freq[1]
    psd = np.zeros_like(freq)
    psd[1:] = psd_function(freq[1:])
    spectrum = (rng.standard_normal(freq.size) + 1j * rng.standard_normal(freq.size)) * np.sqrt(psd) * size * np.sqrt(df) / 2
    record = np.fft.irfft(spectrum, n=size)[:count]
    grid = NOISE_GRID[NOISE_GRID > 0.5 / dt]
    above = np.trapezoid(psd_function(grid), grid)
    return record + rng.standard_normal(count) * math.sqrt(max(above, 0.0))


def record_terms(params, t_int, frames=10000, seed=1, single=False):
    """Standard deviation of each noise term over a seeded record of frames (V)."""
    rng = np.random.default_rng(seed)
    periods = int(round(t_int / CLOCK_PERIOD))
    count = frames * FRAME_PERIODS
    starts = np.arange(frames) * FRAME_PERIODS
    sides = 1 if single else 2
    follower = params.follower_gain
    records = {}
    for part in ("white", "flicker"):
        total = np.zeros(frames)
        for sign in (1.0, -1.0)[:sides]:
            wave = _colored(rng, lambda f: ota_output_psd(params, f, part, single), CLOCK_PERIOD, count)
            total += sign * follower * (wave[starts + periods] - wave[starts])
        records[f"ota_{part}"] = total
    holds = rng.standard_normal((frames, 2 * sides)) * math.sqrt(params.hold_noise_v2) * follower
    records["hold_ktc"] = holds.sum(axis=1)
    reads = rng.standard_normal((frames, 2 * sides)) * math.sqrt(params.follower_noise_v2)
    records["follower"] = reads.sum(axis=1)
    current = rng.standard_normal((frames, periods)) * math.sqrt(2 * K_B * params.kelvin / R_DETECTOR / CLOCK_PERIOD)
    charge = current.sum(axis=1) * CLOCK_PERIOD
    records["detector"] = (1 if single else 2) * follower * charge / params.sides["a"].cf
    return {name: float(np.std(values)) for name, values in records.items()}


def common_errors(params, t_int, supply_step=0.05):
    """Output errors of common leakage and a supply step, one CTIA against the dual readout (V)."""
    errors = {}
    for single in (True, False):
        leak = [params.sides[n].leak * t_int for n in SIDES]
        moves, reset = outputs(params, leak, single=single)
        dark = cds_output(params, moves, reset, single=single)
        moves, reset = outputs(params, [0.0, 0.0], supply=supply_step, single=single)
        supply = cds_output(params, moves, reset, single=single)
        errors["single" if single else "dual"] = {"leakage": dark, "supply": supply}
    return errors


# Report

def snr_report(params, current, t_int, frames=10000, seed=1):
    """Lines of the dual readout's SNR against one CTIA, term by term, and the total gain in dB."""
    lines = []
    signal = {s: abs(signal_output(params, current, t_int, Terms(dark=False), s)) for s in (True, False)}
    per_e = {s: volts_per_electron(params, t_int, s) for s in (True, False)}
    analytic = {s: term_variances(params, t_int, s) for s in (True, False)}
    recorded = {s: record_terms(params, t_int, frames, seed + int(s), s) for s in (True, False)}
    lines.append(f"signal: {1e3 * signal[True]:.3f} mV one CTIA, {1e3 * signal[False]:.3f} mV dual")
    lines.append(f"{'term':<12}{'one CTIA e':>12}{'dual e':>10}{'record e':>10}{'SNR gain dB':>13}")
    totals = {True: 0.0, False: 0.0}
    for name in analytic[False]:
        single_v = math.sqrt(analytic[True][name])
        dual_v = math.sqrt(analytic[False][name])
        totals[True] += analytic[True][name]
        totals[False] += analytic[False][name]
        gain_db = 20 * math.log10((signal[False] / dual_v) / (signal[True] / single_v))
        lines.append(f"{name:<12}{single_v / per_e[True]:>12.2f}{dual_v / per_e[False]:>10.2f}"
                     f"{recorded[False][name] / per_e[False]:>10.2f}{gain_db:>13.2f}")
    total_db = 20 * math.log10((signal[False] / math.sqrt(totals[False]))
                               / (signal[True] / math.sqrt(totals[True])))
    lines.append(f"{'total':<12}{math.sqrt(totals[True]) / per_e[True]:>12.2f}"
                 f"{math.sqrt(totals[False]) / per_e[False]:>10.2f}{'':>10}{total_db:>13.2f}")
    errors = common_errors(params, t_int)
    for what, label in (("leakage", "common leakage"), ("supply", "50 mV VDDA step")):
        one = errors["single"][what] / per_e[True]
        dual = errors["dual"][what] / per_e[False]
        lines.append(f"{label}: {one:.1f} e on one CTIA, {dual:.3f} e left in the dual difference")
    return lines, total_db, math.sqrt(totals[False]) / per_e[False]


def gain_report(params):
    full, parts = test_gain_terms(params)
    ideal = params.ideal_test_gain
    feedback = "Cf1" if params.high_gain else "Cf"
    lines = [f"test gain: {full:.5f} V/V against 2 Ctest/{feedback} = {ideal:.5f} "
             f"({100 * (full / ideal - 1):+.3f}%)"]
    labels = {"ratio": f"Ctest/{feedback} as extracted", "gain": "finite OTA gain", "stray": "plate and input strays",
              "follower": "follower gain", "dark": "dark charge in the 40 us window"}
    for name, value in parts.items():
        lines.append(f"  {labels[name]:<32}{value:+.3f}%")
    sigma = mismatch_sigma(params)
    lines.append(f"  {'MIM mismatch, 3 sigma':<32}+/-{300 * sigma:.3f}%")
    return full, lines


# Command line

def run_bench(corner, root):
    """Run the model bench through signoff at corner and return its parameter file."""
    command = ["signoff", "sim", "signoff/shipro.toml", "model", "--corner", corner, "--samples", "0"]
    print(f"running {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=root, text=True, capture_output=True)
    sys.stdout.write(result.stdout)
    if result.returncode != 0:
        sys.stderr.write(result.stderr)
        raise ModelError(f"the model bench failed at {corner}")
    found = sorted(Path(root, "build/signoff/shipro.sim.model").glob(f"**/{corner}/parameters.json"))
    if len(found) != 1:
        raise ModelError(f"the model bench left {len(found)} parameter files for {corner}")
    return found[0]


def report(params, current, t_int, frames, seed):
    print(f"corner {params.corner}, {params.temp_c:g} C, {1e12 * current:g} pA for {1e3 * t_int:g} ms")
    for name in SIDES:
        side = params.sides[name]
        print(f"side {name.upper()}: Cf {1e15 * side.cf:.2f} fF, Ctest {1e15 * side.ctest:.2f} fF, "
              f"input {1e15 * side.cself:.1f} fF, A0 {20 * math.log10(side.a0):.1f} dB, "
              f"leakage {1e15 * side.leak:.2f} fA")
    white, flicker = ota_fit(params)
    print(f"OTA noise: {1e9 * math.sqrt(white):.2f} nV/rtHz white, flicker corner "
          f"{flicker / white if white else 0:.0f} Hz; noise gain {noise_gain(params):.2f} dual, "
          f"{noise_gain(params, True):.2f} one CTIA")
    output = signal_output(params, current, t_int)
    print(f"CDS output: {1e3 * output:.3f} mV against 2It/Cf = {2e3 * current * t_int / CF_F:.3f} mV")
    full, lines = gain_report(params)
    print("\n".join(lines))
    q_full, v_full, linearity, _, _ = full_scale(params, t_int)
    print(f"full scale: {1e15 * q_full:.1f} fC ({q_full / Q_E / 1e6:.2f} Me) at {1e3 * v_full:.1f} mV, "
          f"linearity {linearity:.3f}% of full scale")
    print(f"noise and SNR over {frames} frames, seed {seed}:")
    lines, total_db, noise_e = snr_report(params, current, t_int, frames, seed)
    print("\n".join(lines))
    print(f"snr_gain_db = {total_db:.3f}")
    return full, total_db, noise_e


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m shipro.model", description="Channel model of errors and noise")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--iin", type=float, default=2e-12, help="detector current, A")
    parser.add_argument("--tint", type=float, default=1.65e-3, help="integration time, s")
    parser.add_argument("--frames", type=int, default=10000)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    root = Path(__file__).resolve().parents[1]
    params = load_parameters(run_bench(args.corner, root))
    report(params, args.iin, args.tint, args.frames, args.seed)


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        print(f"model error: {error}", file=sys.stderr)
        sys.exit(1)
