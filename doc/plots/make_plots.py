"""Datasheet plots"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from shipro import extract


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
    axes.set_title("Wake from a leaked and a short power-down, tt, extracted core")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out_dir / "wake.png")
    print(f"wrote {out_dir / 'wake.png'}")


def main(argv):
    spec_dir = Path(argv[0]) if argv else Path("build/signoff/shipro/spec")
    out_dir = Path(__file__).resolve().parent
    if not spec_dir.is_dir():
        raise SystemExit(f"no signoff results in {spec_dir}; run signoff first")
    plot_noise(spec_dir, out_dir)
    plot_wake(spec_dir, out_dir)


if __name__ == "__main__":
    main(sys.argv[1:])
