"""Datasheet plots"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from shipro import extract, model

CORNERS = ("tt", "ss_0C", "ff_70C")


def plot_noise(spec_dir, out_dir):
    run = spec_dir / "noise" / "tt_temp_70"
    freq, density = extract.read_spectrum(run / "noise_ctia.txt")
    follower_freq, follower_density = extract.read_spectrum(run / "noise_follower.txt")
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    axes.loglog(freq, density * 1e9, label="signal holds, A minus B")
    axes.loglog(follower_freq, follower_density * 1e9, label="one follower output")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise density (nV/sqrt(Hz))")
    axes.set_title("Output noise, tt, 70 C, extracted core (noise bench)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out_dir / "noise.png")
    print(f"wrote {out_dir / 'noise.png'}")


def plot_wake(spec_dir, out_dir):
    data = np.loadtxt(spec_dir / "wake" / "tt" / "wake.txt")
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    axes.plot(data[:, 0] * 1e6, data[:, 1], label="outA")
    axes.plot(data[:, 2] * 1e6, data[:, 3], "--", label="outB")
    for release in (50, 250):
        axes.axvline(release, color="grey", lw=0.8)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("CTIA output in reset (V)")
    axes.set_title("Wake-up from a leaked and a short power-down, tt", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out_dir / "wake.png")
    print(f"wrote {out_dir / 'wake.png'}")


def plot_linearity(spec_dir, params, out_dir):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.8), dpi=100, sharex=True)
    for corner in CORNERS:
        data = np.loadtxt(spec_dir / "linearity" / corner / "linearity.txt", skiprows=1, ndmin=2)
        charge = data[:, 0] * extract.T_INT_S
        slope, offset = np.polyfit(data[:, 0], data[:, 2], 1)
        line = slope * data[:, 0] + offset
        full = min(abs(line[0]), abs(line[-1]))
        shown = top.plot(charge * 1e15, data[:, 2] * 1e3, "o-", label=f"{corner}, second frame")
        top.plot(charge * 1e15, data[:, 1] * 1e3, "x", color=shown[0].get_color())
        bottom.plot(charge * 1e15, 100 * (data[:, 2] - line) / full, "o-", color=shown[0].get_color())
        bottom.plot(charge * 1e15, 100 * (data[:, 1] - line) / full, "x", color=shown[0].get_color())
    model_charge, model_volts, _, grid, values = model.full_scale(params, extract.T_INT_S)
    top.plot(grid * 1e15, values * 1e3, "k:", lw=0.8, label=f"model, {params.corner}")
    top.set_ylabel("CDS output (mV)")
    top.set_title("Transfer of both signs, extracted core (linearity bench)")
    top.legend(fontsize=7)
    bottom.set_xlabel("input charge (fC)")
    bottom.set_ylabel("departure (% of full scale)")
    bottom.text(0.02, 0.05, "o second frame, x first frame after a leaked idle", transform=bottom.transAxes, fontsize=7)
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out_dir / "linearity.png")
    print(f"wrote {out_dir / 'linearity.png'}")


def plot_noise_terms(params, spec_dir, out_dir):
    freq = np.logspace(0, 7, 300)
    follower = params.follower_gain ** 2
    detector = (2 * extract.K_B * params.kelvin * 2 / model.R_DETECTOR
                / (2 * np.pi * freq * params.sides["a"].cf) ** 2)
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for part in ("white", "flicker"):
        psd = 2 * follower * model.ota_output_psd(params, freq, part)
        axes.loglog(freq, np.sqrt(psd) * 1e9, label=f"model: OTA {part}, both sides")
    axes.loglog(freq, np.sqrt(4 * follower * detector) * 1e9, label="model: detector resistor")
    bench = spec_dir / "noise" / "tt_temp_70" / "noise_ctia.txt"
    if bench.is_file():
        bench_freq, density = extract.read_spectrum(bench)
        axes.loglog(bench_freq, density * 1e9, "k:", label="noise bench, 70 C")
    axes.set_xlim(1, 1e7)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("density at the holds, A minus B (nV/sqrt(Hz))")
    axes.set_title(f"Noise terms ahead of the CDS, {params.corner}, {params.temp_c:g} C")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out_dir / "noise_terms.png")
    print(f"wrote {out_dir / 'noise_terms.png'}")


def plot_test_gain(spec_dir, params, out_dir):
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for index, corner in enumerate(CORNERS):
        errors = []
        for run in sorted((spec_dir / "testmode").glob(f"{corner}_sample_*")):
            figures = extract.read_figures((run / "post.log").read_text())
            errors.append(figures["gain_err_pct"])
        if not errors:
            raise SystemExit(f"no test-mode samples at {corner} in {spec_dir}")
        axes.plot(np.full(len(errors), index), errors, "o", alpha=0.6)
        axes.errorbar(index + 0.2, np.mean(errors), yerr=3 * np.std(errors, ddof=1), fmt="s", capsize=4,
                      color="k")
    mean = 100 * (model.test_gain(params) / model.IDEAL_TEST_GAIN - 1)
    band = 300 * model.mismatch_sigma(params)
    axes.axhspan(mean - band, mean + band, color="tab:green", alpha=0.15, label="model at tt, 3 sigma of MIM mismatch")
    axes.axhline(2, color="r", lw=0.8)
    axes.axhline(-2, color="r", lw=0.8)
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("test-mode gain error (%)")
    axes.set_title("Test-gain spread, 10 mismatch samples, extracted core")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(out_dir / "test_gain.png")
    print(f"wrote {out_dir / 'test_gain.png'}")


def plot_loop(spec_dir, out_dir):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(5.5, 4.6), dpi=100, sharex=True)
    for state in ("reset", "sample", "hold"):
        data = np.loadtxt(spec_dir / "stability" / "tt" / f"loop_{state}", skiprows=1)
        gain.semilogx(data[:, 0], data[:, 1], label=state)
        phase.semilogx(data[:, 0], data[:, 2], label=state)
    gain.axhline(0, color="grey", lw=0.8)
    gain.set_ylabel("loop gain (dB)")
    gain.set_title("CTIA common-mode loop, tt, extracted core")
    phase.set_ylabel("loop phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (gain, phase):
        axes.grid(True, which="both", alpha=0.3)
    gain.legend()
    figure.tight_layout()
    figure.savefig(out_dir / "loop.png")
    print(f"wrote {out_dir / 'loop.png'}")


def main(argv):
    spec_dir = Path(argv[0]) if argv else Path("build/signoff/shipro/spec")
    out_dir = Path(__file__).resolve().parent
    if not spec_dir.is_dir():
        raise SystemExit(f"no signoff results in {spec_dir}; run signoff first")
    params = model.load_parameters(spec_dir / "model" / "tt" / "parameters.json")
    plot_noise(spec_dir, out_dir)
    plot_wake(spec_dir, out_dir)
    plot_linearity(spec_dir, params, out_dir)
    plot_noise_terms(params, spec_dir, out_dir)
    plot_test_gain(spec_dir, params, out_dir)
    plot_loop(spec_dir, out_dir)


if __name__ == "__main__":
    main(sys.argv[1:])
