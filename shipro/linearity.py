"""Linearity bench: frame pairs from 0.5 pA to full scale"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from shipro import characterise, extract

ROOT = Path(__file__).resolve().parents[1]
CORE_DECK = ROOT / "benches" / "model" / "core.sp"
FRAME_DECK = ROOT / "benches" / "linearity" / "frame.sp"
CURRENTS_A = (0.5e-12, 2e-12, 6e-12, 20e-12)


def sweep_currents(count, top):
    """count currents spaced evenly in logarithm from 0.5 pA up to, but not at, full scale."""
    if count < 2:
        raise characterise.BenchError("a sweep needs at least two points below full scale")
    return tuple(float(current) for current in np.geomspace(CURRENTS_A[0], top, count + 1)[:-1])


def full_scale(run_dir, header, netlist):
    """Full-scale charge and the side that sets it for each sign, each side's linear swing and Cf, from the drawn core."""
    core = characterise.model_lines(characterise.simulate(CORE_DECK, run_dir, header, netlist, {"high_gain": 0}))
    y = characterise.admittances(core)
    swing = {}
    cf = {}
    for side in "ab":
        level, error = characterise.static_error(run_dir / f"transfer_{side}.txt")
        swing[side] = extract.swing_window(level, error)
        cf[side] = -y[(f"vin{side}", f"vout{side}")].imag / characterise.OMEGA
    charges = {sign: extract.full_scale_charge(cf, swing, sign) for sign in (1, -1)}
    return charges, swing, cf


def frame_pair(run_dir, header, netlist, current):
    """First and second frame outputs in volts at one detector current, and the frames' figures."""
    name = f"frame_{'minus_' if current < 0 else ''}{1e12 * abs(current):.3f}pA".replace(".", "p")
    text = characterise.simulate(FRAME_DECK, run_dir, header, netlist, {"iin": current}, name)
    figures = extract.read_figures(text)
    return extract.cds_output(figures), extract.cds_output(figures, "_2"), figures


def main(argv):
    run_dir, header, netlist = characterise.command_bench(argv, "shipro.linearity")

    # Find full scale of each sign on the drawn core
    charges, swing, cf = full_scale(run_dir, header, netlist)
    for name in "ab":
        print(f"swing_{name}: {1e3 * swing[name][0]:.1f} to {1e3 * swing[name][1]:+.1f} mV about reset,"
              f" cf {1e15 * cf[name]:.2f} fF")
    tops = {}
    for sign, label in ((1, "positive"), (-1, "negative")):
        charge, side = charges[sign]
        tops[sign] = sign * charge / extract.T_INT_S
        print(f"full scale of {label} current set by side {side}: {1e15 * charge:.3f} fC, {1e12 * tops[sign]:+.3f} pA")
        print(f"full_scale_{label}_fc = {1e15 * charge:.3f}")
    print(f"full_scale_fc = {1e15 * min(charge for charge, _ in charges.values()):.3f}")

    # Run the frame pairs of both signs up to full scale
    # LINEARITY_POINTS asks for a finer sweep than CI runs (make linearity-sweep).
    currents = []
    for sign, top in tops.items():
        chosen = CURRENTS_A
        if os.environ.get("LINEARITY_POINTS"):
            chosen = sweep_currents(int(os.environ["LINEARITY_POINTS"]), abs(top))
            print(f"sweep of {len(chosen)} points below full scale, sign {sign:+d}")
        for current in chosen:
            if current >= abs(top):
                print(f"{1e12 * sign * current:+g} pA lies beyond full scale at this corner and is not run")
        currents += sorted({*(sign * current for current in chosen if current < abs(top)), top})
    currents.sort()
    # Run the frames side by side, one ngspice process to a core, because each takes minutes on the
    # extracted blocks.
    with ThreadPoolExecutor(max_workers=min(len(currents), os.cpu_count() or 1)) as pool:
        pairs = list(pool.map(lambda current: frame_pair(run_dir, header, netlist, current), currents))
    points = []
    settling = []
    for current, (first, second, figures) in zip(currents, pairs):
        points.append((current, first, second))
        print(f"point {1e12 * current:+.3f} pA: first {1e3 * first:.4f} mV, second {1e3 * second:.4f} mV", flush=True)
        if current in tops.values():
            settling.append(extract.sample_settling(figures))
    settle_pct = max(settle for settle, _ in settling)
    input_move = max(move for _, move in settling)

    # Judge history, line and settling
    history, worst_history = extract.frame_history(points)
    linearity, worst_line, output = extract.linearity_error(points, tops[1], tops[-1])
    print(f"worst history at {1e12 * worst_history:+.3f} pA, worst departure at {1e12 * worst_line:+.3f} pA")
    print(f"full_scale_mv = {1e3 * output:.3f}")
    print(f"frame_history_pct = {history:.5f}")
    print(f"linearity_pct = {linearity:.5f}")
    print(f"settle_pct = {settle_pct:.5f}")
    print(f"input_move_uv = {1e6 * input_move:.3f}")

    with open(run_dir / "linearity.txt", "w") as table:
        table.write("current_a first_v second_v\n")
        for current, first, second in points:
            table.write(f"{current:.6e} {first:.9e} {second:.9e}\n")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (characterise.BenchError, extract.ExtractError) as error:
        print(f"linearity bench error: {error}", file=sys.stderr)
        sys.exit(1)
