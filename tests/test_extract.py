"""Extractor known answers"""

import math

import numpy as np
import pytest

from shipro import extract

FRAME_LOG = """
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
t_sh1               =  4.000000e-05
t_sh2               =  1.690000e-03
held_ra               =  2.005000e+00
held_sa               =  2.038000e+00
held_rb               =  2.004000e+00
held_sb               =  1.971000e+00
"""


def test_cds_known_answer():
    figures = extract.read_figures(FRAME_LOG)
    assert extract.cds_output(figures) == pytest.approx(0.066, abs=1e-9)


def test_cds_swapped_sample_order_gives_same_answer():
    figures = extract.read_figures(FRAME_LOG)
    swapped = dict(figures)
    swapped["held_ra"], swapped["held_sa"] = figures["held_sa"], figures["held_ra"]
    swapped["held_rb"], swapped["held_sb"] = figures["held_sb"], figures["held_rb"]
    swapped["t_sh1"], swapped["t_sh2"] = figures["t_sh2"], figures["t_sh1"]
    assert extract.cds_output(swapped) == pytest.approx(0.066, abs=1e-9)


def test_cds_sign_follows_sides():
    figures = extract.read_figures(FRAME_LOG)
    mirrored = dict(figures)
    mirrored["held_ra"], mirrored["held_rb"] = figures["held_rb"], figures["held_ra"]
    mirrored["held_sa"], mirrored["held_sb"] = figures["held_sb"], figures["held_sa"]
    assert extract.cds_output(mirrored) == pytest.approx(-0.066, abs=1e-9)


def test_cds_missing_sample_fails():
    figures = extract.read_figures(FRAME_LOG)
    del figures["held_sb"]
    with pytest.raises(extract.ExtractError):
        extract.cds_output(figures)


def test_failed_measure_is_dropped():
    figures = extract.read_figures(FRAME_LOG + "held_sb failed!\n")
    assert "held_sb" not in figures
    with pytest.raises(extract.ExtractError):
        extract.cds_output(figures)


def test_garbled_log_fails():
    garbled = FRAME_LOG.replace("1.971000e+00", "nan").replace("held_ra  ", "outra_x")
    with pytest.raises(extract.ExtractError):
        extract.cds_output(extract.read_figures(garbled))


def test_same_instant_fails():
    figures = extract.read_figures(FRAME_LOG)
    figures["t_sh2"] = figures["t_sh1"]
    with pytest.raises(extract.ExtractError):
        extract.cds_output(figures)


def test_gain_known_answer():
    gain, error = extract.test_gain(0.49, 1.1, 0.6)
    assert gain == pytest.approx(0.98)
    assert error == pytest.approx(-2.0)
    assert extract.IDEAL_TEST_GAIN == pytest.approx(1.0)


def test_gain_swapped_levels_fail():
    with pytest.raises(extract.ExtractError):
        extract.test_gain(0.49, 0.6, 1.1)


def test_gain_not_finite_fails():
    with pytest.raises(extract.ExtractError):
        extract.test_gain(float("nan"), 1.1, 0.6)


def _single_pole(s0, corner, decades=(-1, 9), per_decade=200):
    freq = np.logspace(decades[0], decades[1], (decades[1] - decades[0]) * per_decade + 1)
    return freq, np.sqrt(s0 / (1 + (freq / corner) ** 2))


@pytest.mark.parametrize("corner", [100.0, 1e4, 1e6])
def test_cds_variance_single_pole(corner):
    s0, t_int = 1e-12, 1.65e-3
    freq, density = _single_pole(s0, corner)
    expected = s0 * math.pi * corner * (1 - math.exp(-2 * math.pi * corner * t_int))
    assert extract.cds_noise_variance(freq, density, t_int) == pytest.approx(expected, rel=0.01)


def test_cds_variance_integrator():
    # a white current on a capacitor: density A/f, CDS variance 2 pi^2 T A^2
    amplitude, t_int = 1e-6, 1.65e-3
    freq = np.logspace(-2, 8, 2001)
    value = extract.cds_noise_variance(freq, amplitude / freq, t_int)
    assert value == pytest.approx(2 * math.pi ** 2 * t_int * amplitude ** 2, rel=0.01)


def test_noise_electrons_conversion():
    # 1 mV of CDS output at Cf = 100 fF
    volts = 1e-3
    assert extract.volts_to_electrons(volts) == pytest.approx(volts * 100e-15 / (2 * extract.Q_E))
    assert extract.volts_to_electrons(volts) == pytest.approx(312.075, rel=1e-4)


def test_noise_electrons_ktc_part():
    freq = np.logspace(0, 6, 601)
    quiet = (freq, np.full_like(freq, 1e-15))
    total, parts = extract.noise_electrons(quiet, quiet, 1.65e-3, 70.0)
    kt = extract.K_B * 343.15
    expected = math.sqrt(4 * kt / 1e-12) * 100e-15 / (2 * extract.Q_E)
    assert parts["hold_ktc"] == pytest.approx(expected, rel=1e-6)
    assert total >= parts["hold_ktc"]


def test_noise_spectrum_garbled_fails():
    freq = np.logspace(0, 6, 601)
    density = np.full_like(freq, 1e-9)
    density[10] = np.nan
    with pytest.raises(extract.ExtractError):
        extract.cds_noise_variance(freq, density, 1.65e-3)
    with pytest.raises(extract.ExtractError):
        extract.cds_noise_variance(freq[::-1], density, 1.65e-3)


def test_missing_spectrum_file_fails(tmp_path):
    with pytest.raises(extract.ExtractError):
        extract.read_spectrum(tmp_path / "absent.txt")


def test_cmrr_known_answer():
    assert extract.cmrr_db(0.002, 0.068, 0.00266) == pytest.approx(40.0, abs=1e-6)


def test_cmrr_subtracts_dark_from_both():
    # without the dark subtraction this would read 20*log10(68/2.66), about 28 dB
    assert extract.cmrr_db(0.002, 0.068, 0.00266) > 30


def test_cmrr_sign_of_common_response_does_not_matter():
    assert extract.cmrr_db(0.002, 0.068, 0.00134) == pytest.approx(40.0, abs=1e-6)


def test_cmrr_undefined_fails():
    with pytest.raises(extract.ExtractError):
        extract.cmrr_db(0.002, 0.068, 0.002)


# Side symmetry

# side outputs in mV: dark, then responses of 33.0, -32.0, 33.5 (side A) and -33.0, -33.2, 33.1 (side B)
SIDE_MV = {"dark": (1.0, -0.5), "diff": (34.0, -33.5), "cm": (-31.0, -33.7), "ocm": (34.5, 32.6)}


def _side_log(outputs=SIDE_MV):
    lines = []
    for frame, (side_a, side_b) in outputs.items():
        lines += [f"t_sh1_{frame} = 4.0e-05", f"t_sh2_{frame} = 1.69e-03",
                  f"held_ra_{frame} = 1.0", f"held_sa_{frame} = {1.0 + side_a / 1e3!r}",
                  f"held_rb_{frame} = 1.1", f"held_sb_{frame} = {1.1 + side_b / 1e3!r}"]
    return "\n".join(lines) + "\n"


def test_side_responses_subtract_dark():
    responses = extract.side_responses(extract.read_figures(_side_log()))
    expected = {("a", "diff"): 33.0, ("a", "cm"): -32.0, ("a", "ocm"): 33.5,
                ("b", "diff"): -33.0, ("b", "cm"): -33.2, ("b", "ocm"): 33.1}
    assert {key: 1e3 * volts for key, volts in responses.items()} == pytest.approx(expected, abs=1e-9)


def test_side_symmetry_known_answer():
    responses = extract.side_responses(extract.read_figures(_side_log()))
    percent, pair = extract.side_symmetry(responses)
    # side A, 33.5 mV up against 32.0 mV down: 1.5 over a mean of 32.75
    assert percent == pytest.approx(100 * 1.5 / 32.75, rel=1e-6)
    assert pair == ("a", "ocm", "cm")


def _responses(a_diff=33.0, a_cm=-33.0, a_ocm=33.0, b_diff=-33.0, b_cm=-33.0, b_ocm=33.0):
    values = {("a", "diff"): a_diff, ("a", "cm"): a_cm, ("a", "ocm"): a_ocm,
              ("b", "diff"): b_diff, ("b", "cm"): b_cm, ("b", "ocm"): b_ocm}
    return {key: value / 1e3 for key, value in values.items()}


@pytest.mark.parametrize("changes, pair, expected", [
    ({"a_diff": 34.0, "b_cm": -33.5}, ("a", "diff", "cm"), 100 / 33.5),
    ({"a_diff": 33.5, "b_cm": -34.0}, ("b", "ocm", "cm"), 100 / 33.5),
    ({"b_diff": -32.0, "a_ocm": 33.5}, ("b", "ocm", "diff"), 100 / 32.5),
    ({"b_diff": -32.5, "a_ocm": 32.0}, ("a", "ocm", "cm"), 100 / 32.5),
])
def test_side_symmetry_picks_worst_in_either_order(changes, pair, expected):
    percent, worst = extract.side_symmetry(_responses(**changes))
    assert worst == pair
    assert percent == pytest.approx(expected, rel=1e-6)


def test_side_symmetry_equal_sides_read_zero():
    assert extract.side_symmetry(_responses())[0] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("name", ["a_diff", "a_cm", "b_ocm", "b_diff"])
def test_side_symmetry_wrong_direction_fails(name):
    value = _responses()[name[0], name[2:]]
    with pytest.raises(extract.ExtractError):
        extract.side_symmetry(_responses(**{name: -1e3 * value}))


def test_side_symmetry_missing_or_garbled_response_fails():
    responses = _responses()
    del responses["b", "ocm"]
    with pytest.raises(extract.ExtractError):
        extract.side_symmetry(responses)
    with pytest.raises(extract.ExtractError):
        extract.side_symmetry(_responses(a_cm=float("nan")))


def test_cmrr_sides_prints_figure_and_keeps_cmrr(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(_side_log())
    extract.main(["cmrr", str(log)])
    plain = extract.read_figures(capsys.readouterr().out)
    extract.main(["cmrr_sides", str(log)])
    out = capsys.readouterr().out
    sides = extract.read_figures(out)
    assert sides["cmrr_db"] == plain["cmrr_db"]
    assert sides["side_symmetry_pct"] == pytest.approx(100 * 1.5 / 32.75, abs=1e-4)
    assert sides["side_b_ocm_mv"] == pytest.approx(33.1, abs=1e-4)
    assert "side a, rising in the ocm frame against falling in the cm frame" in out


def test_cmrr_sides_without_fourth_frame_fails(tmp_path):
    log = tmp_path / "run.log"
    outputs = {frame: value for frame, value in SIDE_MV.items() if frame != "ocm"}
    log.write_text(_side_log(outputs))
    extract.main(["cmrr", str(log)])
    with pytest.raises(extract.ExtractError):
        extract.main(["cmrr_sides", str(log)])
    log.write_text(_side_log() + "held_sb_ocm failed\n")
    with pytest.raises(extract.ExtractError):
        extract.main(["cmrr_sides", str(log)])


def _exponential(tau, release=20e-6, end=150e-6, step=0.2):
    time = np.linspace(0, end, 15001)
    value = np.where(time < release, 0.0, 1.1 - step * np.exp(-(time - release) / tau))
    return time, value


@pytest.mark.parametrize("tau", [1e-6, 3e-6])
def test_settling_known_answer(tau):
    time, value = _exponential(tau)
    expected = tau * math.log(0.2 / 1e-3)
    assert extract.settling_time(time, value, 20e-6, 150e-6) == pytest.approx(expected, abs=2e-8)


def test_settling_from_above_and_below_agree():
    time, rising = _exponential(2e-6)
    falling = 2.2 - rising
    assert extract.settling_time(time, rising, 20e-6, 150e-6) == pytest.approx(
        extract.settling_time(time, falling, 20e-6, 150e-6))


def test_settling_not_settled_fails():
    time, value = _exponential(40e-6)
    with pytest.raises(extract.ExtractError):
        extract.settling_time(time, value, 20e-6, 150e-6)


def test_settling_window_outside_waveform_fails():
    time, value = _exponential(1e-6)
    with pytest.raises(extract.ExtractError):
        extract.settling_time(time, value, 20e-6, 400e-6)


@pytest.mark.parametrize("order", [(61.0, 75.0, 88.0), (88.0, 75.0, 61.0), (75.0, 88.0, 61.0)])
def test_smallest_margin_in_any_order(order):
    figures = dict(zip(["pm_reset", "pm_sample", "pm_hold"], order))
    margin, _ = extract.smallest_margin(figures)
    assert margin == 61.0


def test_smallest_margin_missing_state_fails():
    with pytest.raises(extract.ExtractError):
        extract.smallest_margin({"pm_reset": 70.0, "pm_sample": 65.0})


@pytest.mark.parametrize("order", [(15.6e-6, 9.4e-6), (9.4e-6, 15.6e-6)])
def test_slowest_wake_in_either_order(order):
    settles = dict(zip(["wake1_a", "wake2_a"], order))
    name, value = extract.slowest(settles)
    assert value == 15.6e-6
    assert settles[name] == 15.6e-6


def test_slowest_of_nothing_fails():
    with pytest.raises(extract.ExtractError):
        extract.slowest({})


# Core test gain

CORE_FIGURES = {
    "out_a_before": 1.10, "out_a_after": 1.35,
    "out_b_before": 1.10, "out_b_after": 0.85,
    "plate_a_before": 1.00, "plate_a_after": 0.50,
    "plate_b_before": 0.50, "plate_b_after": 1.00,
}


def test_core_gain_known_answer():
    step, gain, error = extract.core_test_gain(CORE_FIGURES)
    assert step == pytest.approx(0.5)
    assert gain == pytest.approx(1.0)
    assert error == pytest.approx(0.0, abs=1e-9)


def test_core_gain_catches_half_gain():
    figures = dict(CORE_FIGURES, out_a_after=1.225, out_b_after=0.975)
    _, gain, error = extract.core_test_gain(figures)
    assert gain == pytest.approx(0.5)
    assert error == pytest.approx(-50.0)


def test_core_gain_swapped_plates_fail():
    figures = dict(CORE_FIGURES)
    figures["plate_a_before"], figures["plate_a_after"] = 0.50, 1.00
    figures["plate_b_before"], figures["plate_b_after"] = 1.00, 0.50
    with pytest.raises(extract.ExtractError):
        extract.core_test_gain(figures)


def test_core_gain_missing_input_fails():
    figures = dict(CORE_FIGURES)
    del figures["out_b_after"]
    with pytest.raises(extract.ExtractError):
        extract.core_test_gain(figures)


def test_core_gain_high_gain_ideal():
    figures = dict(CORE_FIGURES, hg_level=3.3, hgb_level=0.0, plate_a_before=0.75, plate_b_after=0.75)
    step, gain, error = extract.core_test_gain(figures)
    assert step == pytest.approx(0.25)
    assert gain == pytest.approx(2.0)
    assert error == pytest.approx(0.0, abs=1e-9)


def test_core_gain_default_pins_keep_default_ideal():
    figures = dict(CORE_FIGURES, hg_level=0.0, hgb_level=3.3)
    _, _, error = extract.core_test_gain(figures)
    assert error == pytest.approx(0.0, abs=1e-9)


def test_testmode_gain_ideal_follows_gain_pins():
    frame = {"held_ra": 1.0, "held_sa": 1.25, "held_rb": 1.0, "held_sb": 0.75, "t_sh1": 1e-4, "t_sh2": 2e-4}
    default = dict(frame, vth_pad=1.1, vtl_pad=0.6, hg_level=0.0, hgb_level=3.3)
    _, _, gain, error = extract.testmode_gain(default)
    assert gain == pytest.approx(1.0)
    assert error == pytest.approx(0.0, abs=1e-9)
    high = dict(frame, vth_pad=0.85, vtl_pad=0.6, hg_level=3.3, hgb_level=0.0)
    _, _, gain, error = extract.testmode_gain(high)
    assert gain == pytest.approx(2.0)
    assert error == pytest.approx(0.0, abs=1e-9)
    stuck = dict(high, held_sa=1.125, held_sb=0.875)
    _, _, _, error = extract.testmode_gain(stuck)
    assert error == pytest.approx(-50.0)


def test_test_frame_log_without_the_zero_frame(tmp_path, capsys):
    # The high-gain deck runs the test frame alone; the default deck's kind still needs its zero frame.
    figures = {"held_ra": 1.0, "held_sa": 1.125, "held_rb": 1.0, "held_sb": 0.875, "t_sh1": 1e-4, "t_sh2": 2e-4,
               "vth_pad": 0.85, "vtl_pad": 0.6, "hg_level": 3.3, "hgb_level": 0.0}
    log = tmp_path / "run.log"
    log.write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    extract.main(["test_frame", str(log)])
    out = capsys.readouterr().out
    assert "gain_err_pct = -50.0000" in out and "zero_mv" not in out
    with pytest.raises(extract.ExtractError):
        extract.main(["testmode", str(log)])


# Excursions beyond the rails

def _pulse(width, height, step=1e-9, length=1e-6):
    time = np.arange(0.0, length, step)
    value = np.where((time >= 0.3e-6) & (time < 0.3e-6 + width), height, 1.0)
    return time, value


def test_rail_excursion_counts_a_held_excursion():
    time, value = _pulse(50e-9, 3.5)
    assert extract.rail_excursion(time, value, 0.0, 3.3) == pytest.approx(0.2, abs=1e-6)
    time, value = _pulse(50e-9, -0.3)
    assert extract.rail_excursion(time, value, 0.0, 3.3) == pytest.approx(0.3, abs=1e-6)


def test_rail_excursion_ignores_an_edge_spike():
    time, value = _pulse(3e-9, -0.33)
    assert extract.rail_excursion(time, value, 0.0, 3.3) < 0.05


def test_rail_excursion_skips_its_window():
    time, value = _pulse(50e-9, 3.8)
    assert extract.rail_excursion(time, value, 0.0, 3.3, skip=[(0.2e-6, 0.4e-6)]) == 0.0


def test_rail_excursion_skips_only_inside_its_windows():
    time, value = _pulse(50e-9, 3.8)
    windows = [(0.0, 0.1e-6), (0.5e-6, 0.6e-6)]
    assert extract.rail_excursion(time, value, 0.0, 3.3, skip=windows) == pytest.approx(0.5, abs=1e-6)
    assert extract.rail_excursion(time, value, 0.0, 3.3, skip=windows[::-1] + [(0.25e-6, 0.4e-6)]) == 0.0


def test_rail_excursion_rejects_bad_time():
    time, value = _pulse(50e-9, 3.5)
    with pytest.raises(extract.ExtractError):
        extract.rail_excursion(time[::-1], value, 0.0, 3.3)
    with pytest.raises(extract.ExtractError):
        extract.rail_excursion(time, value[:-1], 0.0, 3.3)


def test_rails_table_reports_worst_node_in_both_orders(tmp_path, capsys):
    time = np.linspace(0, 1e-6, 1001)
    low = np.where((time > 0.5e-6) & (time < 0.6e-6), -0.15, 0.5)
    high = np.where((time > 0.5e-6) & (time < 0.6e-6), 3.35, 1.0)
    for first, second in ((low, high), (high, low)):
        table = np.column_stack([time, np.full_like(time, 3.3), first, second])
        path = tmp_path / "rails.txt"
        np.savetxt(path, table, header="time v(vdda) v(n1) v(n2)", comments="")
        extract.main(["rails", str(path), "0", "0"])
        figures = extract.read_figures(capsys.readouterr().out)
        assert figures["rail_excursion_mv"] == pytest.approx(150.0, abs=0.5)
        assert figures["above_rail_mv"] == pytest.approx(50.0, abs=0.5)


def test_rails_table_without_header_fails(tmp_path):
    path = tmp_path / "rails.txt"
    np.savetxt(path, np.zeros((10, 3)))
    with pytest.raises(extract.ExtractError):
        extract.main(["rails", str(path), "0", "0"])


# Supply step

STEP_LOG = FRAME_LOG.replace("t_sh1 ", "t_sh1_ref ").replace("t_sh2 ", "t_sh2_ref ").replace(
    "held_ra ", "held_ra_ref ").replace("held_sa ", "held_sa_ref ").replace(
    "held_rb ", "held_rb_ref ").replace("held_sb ", "held_sb_ref ")


def test_supply_step_known_answer(tmp_path, capsys):
    stepped = STEP_LOG.replace("_ref", "_step").replace("2.038000e+00", "2.039000e+00")
    log = tmp_path / "run.log"
    log.write_text(STEP_LOG + stepped)
    extract.main(["supply_step", str(log), "1e-3", "1.001e-3"])
    figures = extract.read_figures(capsys.readouterr().out)
    assert figures["supply_step_mv"] == pytest.approx(1.0, abs=1e-6)


def test_supply_step_outside_integration_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(STEP_LOG + STEP_LOG.replace("_ref", "_step"))
    with pytest.raises(extract.ExtractError):
        extract.main(["supply_step", str(log), "2e-3", "2.001e-3"])


def test_frame_prints_both_frames(tmp_path, capsys):
    second = FRAME_LOG
    for name in ("t_sh1", "t_sh2", "held_ra", "held_sa", "held_rb", "held_sb"):
        second = second.replace(f"{name} ", f"{name}_2 ")
    second = second.replace("2.038000e+00", "2.037000e+00")
    log = tmp_path / "run.log"
    log.write_text(FRAME_LOG + second)
    extract.main(["frame", str(log)])
    values = [float(line.split("=")[1]) for line in capsys.readouterr().out.splitlines()
              if line.startswith("signal_mv")]
    assert values == pytest.approx([66.0, 65.0], abs=1e-3)


def test_frame_missing_second_frame_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(FRAME_LOG)
    with pytest.raises(extract.ExtractError):
        extract.main(["frame", str(log)])


# Make-target reports

def test_signal_report_known_answer():
    lines = extract.signal_report("first frame:\nsignal_mv = 66.0000\nsecond frame:\nsignal_mv = 64.6800\n")
    assert lines[0].endswith("66.00 mV against 2It/Cf = 66.00 mV (+0.00%)")
    assert lines[1].startswith("CDS differential output, second frame: 64.68 mV")
    assert lines[1].endswith("(-2.00%)")


def test_signal_report_needs_two_frames():
    with pytest.raises(extract.ExtractError):
        extract.signal_report("signal_mv = 66.0000\n")
    with pytest.raises(extract.ExtractError):
        extract.signal_report("dark_mv = 0.0100\n")


def test_testmode_and_wake_reports_known_answers():
    gain = extract.testmode_report({"gain_vv": 0.98}, "ss_0C")[0]
    assert "0.9800 V/V" in gain and "(-2.00%) at ss_0C" in gain
    wake = extract.wake_report({"wake_us": 5.25}, "ff_70C")[0]
    assert "5.25 us (limit 20 us) at ff_70C" in wake


def test_reports_missing_figure_fail():
    with pytest.raises(extract.ExtractError):
        extract.testmode_report({"gain_err_pct": 0.1}, "tt")
    with pytest.raises(extract.ExtractError):
        extract.wake_report({}, "tt")


def test_report_command_reads_post_log(tmp_path, capsys):
    log = tmp_path / "post.log"
    log.write_text("wake1_a_us = 4.100\nslowest: wake1_a\nwake_us = 4.100\n")
    extract.main(["report", "wake", str(log), "tt"])
    assert "4.10 us" in capsys.readouterr().out


def test_report_command_missing_log_fails(tmp_path):
    for kind in ("typ", "testmode", "wake"):
        with pytest.raises(extract.ExtractError):
            extract.main(["report", kind, str(tmp_path / "post.log"), "tt"])


# Linearity

def _transfer(high, low, peak=2.5e4, steps=601):
    """Static transfer of an OTA whose gain halves at high above and low below its reset level."""
    level = np.linspace(-1.0, 1.0, steps)
    edge = np.where(level > 0, high, -low)
    gain = peak / (1 + (level / edge) ** 8)
    error = np.concatenate(([0.0], np.cumsum(np.diff(level) / (0.5 * (gain[1:] + gain[:-1])))))
    return level, error - np.interp(0.0, level, error)


def test_swing_window_known_answer():
    low, high = extract.swing_window(*_transfer(0.4, 0.6))
    assert high == pytest.approx(0.4, abs=0.005)
    assert low == pytest.approx(-0.6, abs=0.005)


def test_swing_window_falling_levels_fail():
    level, error = _transfer(0.4, 0.6)
    with pytest.raises(extract.ExtractError):
        extract.swing_window(level[::-1], error[::-1])


def test_swing_window_open_at_an_end_fails():
    level, error = _transfer(2.0, 0.6)
    with pytest.raises(extract.ExtractError):
        extract.swing_window(level, error)


def test_full_scale_takes_the_narrower_side():
    cf = {"a": 100e-15, "b": 100e-15}
    assert extract.full_scale_charge(cf, {"a": (-0.6, 0.4), "b": (-0.6, 0.6)}) == (pytest.approx(40e-15, rel=1e-9, abs=0), "a")
    assert extract.full_scale_charge(cf, {"a": (-0.6, 0.6), "b": (-0.4, 0.6)}) == (pytest.approx(40e-15, rel=1e-9, abs=0), "b")


def test_full_scale_of_each_sign_uses_the_other_ends():
    # A positive charge raises side A and lowers side B, and a negative charge the reverse, so the
    # narrow top of side A sets the positive full scale and the narrow bottom of side A the negative.
    cf = {"a": 90e-15, "b": 110e-15}
    swing = {"a": (-0.3, 0.25), "b": (-0.5, 0.45)}
    assert extract.full_scale_charge(cf, swing, 1) == (pytest.approx(22.5e-15, rel=1e-9, abs=0), "a")
    assert extract.full_scale_charge(cf, swing, -1) == (pytest.approx(27e-15, rel=1e-9, abs=0), "a")
    swapped = {"a": swing["b"], "b": swing["a"]}
    cf_swapped = {"a": cf["b"], "b": cf["a"]}
    assert extract.full_scale_charge(cf_swapped, swapped, 1) == (pytest.approx(27e-15, rel=1e-9, abs=0), "b")
    assert extract.full_scale_charge(cf_swapped, swapped, -1) == (pytest.approx(22.5e-15, rel=1e-9, abs=0), "b")


def test_full_scale_from_a_centred_start():
    # Outputs that start 0.15 V below the reset level have that much more room above and less below.
    cf = {"a": 100e-15, "b": 100e-15}
    swing = {"a": (-0.55, 0.25), "b": (-0.55, 0.25)}
    start = {"a": -0.15, "b": -0.16}
    assert extract.full_scale_charge(cf, swing, 1, start) == (pytest.approx(39e-15, rel=1e-9, abs=0), "b")
    assert extract.full_scale_charge(cf, swing, -1, start) == (pytest.approx(40e-15, rel=1e-9, abs=0), "a")
    swapped = {"a": start["b"], "b": start["a"]}
    assert extract.full_scale_charge(cf, swing, 1, swapped) == (pytest.approx(40e-15, rel=1e-9, abs=0), "b")
    assert extract.full_scale_charge(cf, swing, -1, swapped) == (pytest.approx(39e-15, rel=1e-9, abs=0), "a")
    with pytest.raises(extract.ExtractError):
        extract.full_scale_charge(cf, swing, 1, {"a": -0.6, "b": 0.0})
    with pytest.raises(extract.ExtractError):
        extract.full_scale_charge(cf, swing, 1, {"a": -0.15})


def test_start_levels_and_integration_share():
    figures = {"start_a": 0.92, "start_b": 0.93, "vref_start": 1.095,
               "t_open_2": 1.79e-3, "t_sh1_2": 1.81e-3, "t_sh2_2": 3.46e-3}
    start = extract.start_levels(figures)
    assert start["a"] == pytest.approx(-0.175) and start["b"] == pytest.approx(-0.165)
    assert extract.integration_share(figures) == pytest.approx(1650 / 1670)
    with pytest.raises(extract.ExtractError):
        extract.start_levels({key: value for key, value in figures.items() if key != "vref_start"})
    with pytest.raises(extract.ExtractError):
        extract.integration_share(dict(figures, t_open_2=1.82e-3))
    with pytest.raises(extract.ExtractError):
        extract.integration_share(dict(figures, t_sh2_2=float("nan")))


def test_full_scale_wrong_or_missing_input_fails():
    cf = {"a": 100e-15, "b": 100e-15}
    with pytest.raises(extract.ExtractError):
        extract.full_scale_charge(cf, {"a": (-0.6, 0.4), "b": (0.1, 0.6)})
    with pytest.raises(extract.ExtractError):
        extract.full_scale_charge(cf, {"a": (-0.6, 0.4)})
    with pytest.raises(extract.ExtractError):
        extract.full_scale_charge({"a": 100e-15, "b": float("nan")}, {"a": (-0.6, 0.4), "b": (-0.6, 0.6)})
    with pytest.raises(extract.ExtractError):
        extract.full_scale_charge(cf, {"a": (-0.6, 0.4), "b": (-0.6, 0.6)}, 0)


def test_frame_history_known_answer_both_orders():
    points = [(0.5e-12, 0.0165, 0.0160), (2e-12, 0.0662, 0.0660), (20e-12, 0.6606, 0.6600)]
    for order in (points, points[::-1]):
        history, current = extract.frame_history(order)
        assert history == pytest.approx(0.30303, abs=1e-4)
        assert current == 2e-12
    swapped = [(2e-12, 0.0661, 0.0660), (20e-12, 0.6630, 0.6600)]
    assert extract.frame_history(swapped) == (pytest.approx(0.45455, abs=1e-4), 20e-12)


def test_frame_history_without_points_fails():
    with pytest.raises(extract.ExtractError):
        extract.frame_history([(0.5e-12, 0.0165, 0.0160)])


def test_frame_history_takes_both_signs():
    points = [(-20e-12, -0.6630, -0.6600), (-2e-12, -0.0661, -0.0660), (0.5e-12, 0.0170, 0.0160),
              (2e-12, 0.0661, 0.0660), (20e-12, 0.6606, 0.6600)]
    for order in (points, points[::-1]):
        assert extract.frame_history(order) == (pytest.approx(0.45455, abs=1e-4), -20e-12)


def test_linearity_known_answer_both_orders():
    slope = 33e9
    currents = [0.5e-12, 2e-12, 6e-12, 20e-12]
    points = [(current, slope * current, slope * current) for current in currents]
    points[2] = (6e-12, slope * 6e-12 + 0.00066, slope * 6e-12)
    for order in (points, points[::-1]):
        error, current, output = extract.linearity_error(order, 20e-12)
        assert error == pytest.approx(0.1, abs=1e-9)
        assert current == 6e-12
        assert output == pytest.approx(0.66)
    bowed = [(current, slope * current, slope * current) for current in currents]
    bowed[1] = (2e-12, slope * 2e-12, slope * 2e-12 + 0.004)
    error, current, output = extract.linearity_error(bowed, 20e-12)
    # A bump of 4 mV at 2 pA leaves 1 - 0.3607 of itself in its residual, and moves the line's
    # full-scale reading by -0.0282 of itself (least-squares leverage on these four currents).
    assert current == 2e-12
    assert output == pytest.approx(0.66 - 0.0282 * 0.004, abs=1e-6)
    assert error == pytest.approx(100 * 0.004 * (1 - 0.3607) / output, rel=1e-3)


def test_linearity_of_both_signs_against_the_smaller_full_scale():
    slope = 33e9
    currents = [-15e-12, -6e-12, -0.5e-12, 0.5e-12, 6e-12, 20e-12]
    points = [(current, slope * current, slope * current) for current in currents]
    points[1] = (-6e-12, slope * -6e-12 - 0.000495, slope * -6e-12)
    for order in (points, points[::-1]):
        error, current, output = extract.linearity_error(order, 20e-12, -15e-12)
        assert error == pytest.approx(0.1, abs=1e-9)
        assert current == -6e-12
        assert output == pytest.approx(-0.495)
    # Read against the positive end alone the same departure is 0.075%.
    assert extract.linearity_error(points, 20e-12)[0] == pytest.approx(0.075, abs=1e-9)


def test_linearity_point_beyond_full_scale_fails():
    points = [(current, 33e9 * current, 33e9 * current) for current in (0.5e-12, 2e-12, 20e-12)]
    with pytest.raises(extract.ExtractError):
        extract.linearity_error(points, 10e-12)
    with pytest.raises(extract.ExtractError):
        extract.linearity_error(points[:2], 20e-12)
    both = [(-20e-12, -0.66, -0.66)] + points
    with pytest.raises(extract.ExtractError):
        extract.linearity_error(both, 20e-12, -10e-12)
    with pytest.raises(extract.ExtractError):
        extract.linearity_error(both, 20e-12, 10e-12)


SETTLE = {"lag_ra": -150e-6, "lag_rb": -300e-6, "lag_sa": 60e-6, "lag_sb": -20e-6,
          "hold_ra": 1.10, "hold_rb": 1.10, "hold_sa": 1.50, "hold_sb": 0.70,
          "in_ra": 1.1000, "in_rb": 1.1000, "in_sa": 1.10002, "in_sb": 1.10005,
          "lag_ra_2": 20e-6, "lag_rb_2": -20e-6, "lag_sa_2": 24e-6, "lag_sb_2": -20e-6,
          "hold_ra_2": 1.10, "hold_rb_2": 1.10, "hold_sa_2": 1.50, "hold_sb_2": 0.70,
          "in_ra_2": 1.1000, "in_rb_2": 1.1000, "in_sa_2": 1.10001, "in_sb_2": 1.10001}


def test_sample_settling_known_answer():
    settle, move = extract.sample_settling(SETTLE)
    assert settle == pytest.approx(0.01)
    assert move == pytest.approx(50e-6)
    mirrored = dict(SETTLE, lag_sa=20e-6, lag_sb=-60e-6)
    assert extract.sample_settling(mirrored)[0] == pytest.approx(0.01)
    second = dict(SETTLE, lag_sa=20e-6, lag_sb_2=-80e-6)
    assert extract.sample_settling(second)[0] == pytest.approx(0.015)


def test_sample_settling_missing_or_flat_fails():
    with pytest.raises(extract.ExtractError):
        extract.sample_settling({key: value for key, value in SETTLE.items() if key != "lag_rb_2"})
    with pytest.raises(extract.ExtractError):
        extract.sample_settling(dict(SETTLE, hold_sa=1.10))
