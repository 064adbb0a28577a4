"""Model equations against known answers"""

import json
import math

import numpy as np
import pytest

from shipro import characterise, model
from shipro.extract import K_B, Q_E

CF = 100e-15
CTEST = 50e-15
CSELF = 250e-15
CAB = 0.5e-15


def synthetic(a0=1e9, follower_gain=1.0, stray=0.0, leak=(0.0, 0.0), cubic=0.0, hold_v2=4e-9,
              follower_v2=3e-9, white=(50e-9) ** 2, flicker=0.0, hold_pole=None):
    """A symmetric channel whose answers follow by hand."""
    levels = np.linspace(-0.8, 0.8, 161)
    error = -levels / a0 - cubic * levels ** 3
    freq = np.logspace(0, 7, 141)
    sides = {}
    for name, current in zip("ab", leak):
        sides[f"side_{name}"] = {
            "cf": CF, "ctest": CTEST, "cstray": stray, "cout_other": 0.0, "cself": CSELF,
            "csupply": 0.0, "gm": 20e-6, "gout": 20e-6 / a0, "cload": 0.6e-12, "leak": current,
            "supply_offset": 0.0, "transfer_out": levels.tolist(), "transfer_error": error.tolist(),
        }
    follower_in = np.linspace(0.0, 3.0, 301)
    hold_freq = np.logspace(3, 9, 61)
    hold_gain = np.ones_like(hold_freq) if hold_pole is None else 1 / np.sqrt(1 + (hold_freq / hold_pole) ** 2)
    return {
        "corner": "tt", "temp_c": 27.0, "vref": 1.1, "vth": 1.1, "vtl": 0.6, "c_between": CAB,
        **sides,
        "follower_in": follower_in.tolist(),
        "follower_out": (follower_gain * follower_in + 0.6).tolist(),
        "hold_freq": hold_freq.tolist(), "hold_gain": hold_gain.tolist(),
        "hold_noise_v2": hold_v2, "follower_noise_v2": follower_v2,
        "noise_freq": freq.tolist(), "noise_density": np.sqrt(white + flicker / freq).tolist(),
        "cap_sigma_um": 0.01,
    }


def build(**options):
    return model.parameters_from_dict(synthetic(**options))


# Charge gain

def test_ideal_test_gain_is_two_ctest_over_cf():
    assert model.test_gain(build()) == pytest.approx(2 * CTEST / CF, rel=1e-7)


def test_ideal_signal_is_two_it_over_cf():
    volts = model.signal_output(build(), 2e-12, 1.65e-3)
    assert volts == pytest.approx(2 * 2e-12 * 1.65e-3 / CF, rel=1e-7)


def test_single_ctia_gives_half_the_signal():
    params = build()
    single = model.signal_output(params, 2e-12, 1.65e-3, single=True)
    assert single == pytest.approx(2e-12 * 1.65e-3 / CF, rel=1e-7)


def test_finite_gain_counts_the_detector_twice():
    a0 = 1000.0
    expected = 2 * CTEST / (CF + (CSELF + CAB + 2 * model.C_DETECTOR) / a0)
    assert model.test_gain(build(a0=a0)) == pytest.approx(expected, rel=1e-6)


def test_follower_gain_scales_the_output():
    assert model.test_gain(build(follower_gain=0.9)) == pytest.approx(0.9 * 2 * CTEST / CF, rel=1e-6)


def test_other_plate_takes_charge_away():
    stray = 1e-15
    assert model.test_gain(build(stray=stray)) == pytest.approx(2 * (CTEST - stray) / CF, rel=1e-6)


def test_common_leakage_cancels_and_a_difference_shows():
    equal = build(leak=(-20e-15, -20e-15))
    assert model.test_gain(equal) == pytest.approx(2 * CTEST / CF, rel=1e-7)
    unequal = build(leak=(-20e-15, 0.0))
    step = 0.5
    expected = 2 * CTEST / CF + 20e-15 * model.T_TEST / CF / step
    assert model.test_gain(unequal) == pytest.approx(expected, rel=1e-6)


def test_gain_terms_name_the_follower():
    full, parts = model.test_gain_terms(build(follower_gain=0.99))
    assert parts["follower"] == pytest.approx(-1.0, abs=1e-3)
    assert parts["gain"] == pytest.approx(0.0, abs=1e-4)


def test_mismatch_sigma_of_unit_capacitors():
    unit = 0.01 / 2.79
    expected = unit * math.sqrt(1 / 4 + 1 / 8) / math.sqrt(2)
    assert model.mismatch_sigma(build()) == pytest.approx(expected, rel=1e-9)


def high_gain(**options):
    data = synthetic(**options)
    for name in "ab":
        data[f"side_{name}"]["cf"] = CF / 2
    data["vth"] = data["vtl"] + 0.25
    data["high_gain"] = 1
    return model.parameters_from_dict(data)


def test_high_gain_terms_are_read_against_two_ctest_over_cf1():
    params = high_gain(follower_gain=0.99)
    assert model.test_gain(params) == pytest.approx(2 * CTEST / (CF / 2) * 0.99, rel=1e-6)
    full, parts = model.test_gain_terms(params)
    # The ratio term compares the extracted Cf1 with its nominal 50 fF, not with the 100 fF of Cf.
    assert parts["ratio"] == pytest.approx(0.0, abs=1e-6)
    assert parts["follower"] == pytest.approx(-1.0, abs=1e-3)
    full, lines = model.gain_report(params)
    assert "2 Ctest/Cf1 = 2.00000" in lines[0]


def test_mismatch_sigma_of_the_high_gain():
    unit = 0.01 / 2.79
    expected = unit * math.sqrt(1 / 4 + 1 / 4) / math.sqrt(2)
    assert model.mismatch_sigma(high_gain()) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("value", [2, 0.5, "yes"])
def test_bad_high_gain_flag_fails(value):
    data = synthetic()
    data["high_gain"] = value
    with pytest.raises(model.ModelError):
        model.parameters_from_dict(data)


def test_full_scale_of_both_signs_takes_the_narrower():
    # A transfer that bends 0.3 V below its reset level and 0.5 V above it limits the negative
    # sign on side A's bottom and the positive sign on side B's bottom alike, so both give 0.3 Cf.
    params = build(a0=1e4, cubic=1e-4 / (3 * 0.4 ** 2))
    for side in params.sides.values():
        bend = np.where(side.transfer_out < 0, 1e-4 / (3 * 0.3 ** 2), 1e-4 / (3 * 0.5 ** 2))
        side.transfer_error = -side.transfer_out / 1e4 - bend * side.transfer_out ** 3
    charge, volts, linearity, grid, _ = model.full_scale(params, 1.65e-3)
    assert 0.29 * CF * (1 - 1e-9) <= charge <= 0.3 * CF * (1 + 1e-9)
    assert grid[0] < 0 < grid[-1]


def test_full_scale_of_a_cubic_output_stage():
    # With A0 = 1e4 the OTA's gain halves 0.4 V either side of its reset level, and the
    # transfer's 10 mV grid puts the edge of the swing at 0.39 V or 0.4 V.
    params = build(a0=1e4, cubic=1e-4 / (3 * 0.4 ** 2))
    charge, volts, linearity, _, _ = model.full_scale(params, 1.65e-3)
    assert 0.39 * CF * (1 - 1e-9) <= charge <= 0.4 * CF * (1 + 1e-9)
    assert volts == pytest.approx(2 * charge / CF, rel=2e-3, abs=0)
    assert 0 < linearity < 1


def test_full_scale_takes_the_narrower_swing():
    narrow = build(a0=1e4, cubic=1e-4 / (3 * 0.3 ** 2))
    wide = build(a0=1e4, cubic=1e-4 / (3 * 0.5 ** 2))
    assert 0.29 * CF * (1 - 1e-9) <= model.full_scale(narrow, 1.65e-3)[0] <= 0.3 * CF * (1 + 1e-9)
    assert 0.49 * CF * (1 - 1e-9) <= model.full_scale(wide, 1.65e-3)[0] <= 0.5 * CF * (1 + 1e-9)


def test_output_outside_the_ota_range_fails():
    with pytest.raises(model.ModelError):
        model.signal_output(build(), 2e-9, 1.65e-3)


# Noise

def test_noise_gain_counts_the_detector_twice_in_the_dual_readout():
    params = build()
    assert model.noise_gain(params) == pytest.approx((CSELF + CAB + 2 * model.C_DETECTOR) / CF)
    assert model.noise_gain(params, single=True) == pytest.approx((CSELF + model.C_DETECTOR) / CF)


def test_hold_and_detector_terms():
    params = build(hold_v2=4e-9, follower_v2=3e-9)
    t_int = 1.65e-3
    dual = model.term_variances(params, t_int)
    single = model.term_variances(params, t_int, single=True)
    assert dual["hold_ktc"] == pytest.approx(4 * 4e-9)
    assert single["hold_ktc"] == pytest.approx(2 * 4e-9)
    assert dual["follower"] == pytest.approx(4 * 3e-9)
    charge_v2 = 2 * K_B * 300.15 * t_int / model.R_DETECTOR
    assert single["detector"] == pytest.approx(charge_v2 / CF ** 2)
    assert dual["detector"] == pytest.approx(4 * charge_v2 / CF ** 2)


def test_white_ota_noise_through_cds():
    white = (50e-9) ** 2
    params = build(white=white)
    t_int = 1.65e-3
    corner = model.loop_corner(params)
    gain = model.noise_gain(params)
    # Two samples of a single-pole white noise, uncorrelated t_int apart, on both sides
    expected = 2 * 2 * white * gain ** 2 * corner * math.pi / 2
    assert model.term_variances(params, t_int)["ota_white"] == pytest.approx(expected, rel=0.02)


def test_snr_gain_term_by_term():
    # With the hold's track pole far below the loop's, the OTA term scales with its noise gain.
    params = build(flicker=1e-10, hold_pole=3e4)
    lines, total_db, _ = model.snr_report(params, 2e-12, 1.65e-3, frames=2000, seed=3)
    gains = {line.split()[0]: float(line.split()[-1]) for line in lines[2:7]}
    assert gains["hold_ktc"] == pytest.approx(10 * math.log10(2), abs=0.01)
    assert gains["follower"] == pytest.approx(10 * math.log10(2), abs=0.01)
    assert gains["detector"] == pytest.approx(0.0, abs=0.01)
    ratio = (CSELF + model.C_DETECTOR) / (CSELF + CAB + 2 * model.C_DETECTOR)
    assert gains["ota_white"] == pytest.approx(10 * math.log10(2) + 20 * math.log10(ratio), abs=0.1)
    assert 0 < total_db < 10 * math.log10(2)


def test_records_follow_the_variances():
    params = build(flicker=1e-10)
    t_int = 1.65e-3
    recorded = model.record_terms(params, t_int, frames=10000, seed=7)
    expected = model.term_variances(params, t_int)
    for name, std in recorded.items():
        assert std == pytest.approx(math.sqrt(expected[name]), rel=0.05), name


def test_records_repeat_with_their_seed():
    params = build()
    first = model.record_terms(params, 1.65e-3, frames=500, seed=11)
    assert model.record_terms(params, 1.65e-3, frames=500, seed=11) == first


def test_volts_per_electron():
    assert model.volts_per_electron(build(), 1.65e-3) == pytest.approx(2 * Q_E / CF, rel=1e-6)


# Parameter file

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(synthetic()))
    assert model.test_gain(model.load_parameters(path)) == pytest.approx(1.0, rel=1e-7)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.load_parameters(tmp_path / "nothing.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(synthetic())[:-40])
    with pytest.raises(model.ModelError):
        model.load_parameters(path)


@pytest.mark.parametrize("change", [
    lambda d: d["side_a"].pop("cf"),
    lambda d: d["side_b"].__setitem__("gm", "fast"),
    lambda d: d["side_a"].__setitem__("ctest", float("nan")),
    lambda d: d.__setitem__("vth", 0.1),
    lambda d: d.__setitem__("follower_out", [1.0, 2.0]),
    lambda d: d.__setitem__("hold_freq", [1e9, 1e7, 1e5, 1e3]),
    lambda d: d.pop("side_b"),
])
def test_bad_parameters_fail(change):
    data = synthetic()
    change(data)
    with pytest.raises(model.ModelError):
        model.parameters_from_dict(data)


# Block readings

def _admittance_lines():
    lines = []
    for driven in characterise.PORTS + ("vdda",):
        for port in characterise.PORTS:
            lines.append(["y", driven, port, "0", "0"])
    return lines


def test_admittance_sign_and_capacitance():
    lines = _admittance_lines()
    # 100 fF from outA to inA: a volt on outA draws j w C out of the inA source
    lines[[i for i, w in enumerate(lines) if w[1] == "vouta" and w[2] == "vina"][0]][4] = str(
        characterise.OMEGA * 100e-15)
    table = characterise.admittances(lines)
    assert -table[("vina", "vouta")].imag / characterise.OMEGA == pytest.approx(100e-15, rel=1e-6, abs=0)


def test_admittance_missing_drive_fails():
    lines = [w for w in _admittance_lines() if w[1] != "vplb"]
    with pytest.raises(characterise.BenchError):
        characterise.admittances(lines)


def test_admittance_garbled_line_fails():
    lines = _admittance_lines()
    lines[3] = ["y", "vina", "vouta", "0.1"]
    with pytest.raises(characterise.BenchError):
        characterise.admittances(lines)


def test_static_error_of_a_linear_ota(tmp_path):
    a0, gm = 1e4, 20e-6
    levels = np.linspace(-1.0, 1.0, 201)
    rows = []
    for offset in (0.0, 1e-3):
        # The source takes what the core drives out of its output, the negative of gout x + gm vin.
        rows += list(zip(levels, -(gm * offset + gm / a0 * levels)))
    path = tmp_path / "transfer.txt"
    path.write_text("v-sweep i(vouta)\n" + "\n".join(f"{x:.6e} {y:.12e}" for x, y in rows))
    level, error = characterise.static_error(path)
    assert np.allclose(error, -level / a0, atol=1e-12)


def test_compose_leaves_cells_to_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ctia_core a b\n.ends\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include spice/ctia_core.spice\n.include benches/supply.spice\n.end\n")
    text = characterise.compose(deck, "header.spice", str(netlist))
    assert "comes from the cell netlist" in text
    assert "vdda vdda 0 {vdd}" in text
    assert text.splitlines()[0] == "title"
