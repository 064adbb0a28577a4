"""Linearity bench: frame pairs of both signs from 0.5 pA to full scale"""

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


def core_swing(run_dir, header, netlist):
    """Each side's linear swing about its reset level and its Cf, from the drawn core with its ports held."""
    core = characterise.model_lines(characterise.simulate(CORE_DECK, run_dir, header, netlist, {"high_gain": 0}))
    y = characterise.admittances(core)
    swing = {}
    cf = {}
    for side in "ab":
        level, error = characterise.static_error(run_dir / f"transfer_{side}.txt")
        swing[side] = extract.swing_window(level, error)
        cf[side] = -y[(f"vin{side}", f"vout{side}")].imag / characterise.OMEGA
    return swing, cf


def full_scale(swing, cf, start, share):
    """Full-scale charge of each sign and the side that sets it.

    Each output integrates from where it starts when reset opens, but CDS reads only share of that
    charge, so the room from the start holds share of the full-scale charge.
    """
    charges = {}
    for sign in (1, -1):
        charge, side = extract.full_scale_charge(cf, swing, sign, start)
        charges[sign] = (share * charge, side)
    return charges


def run_frames(run_dir, header, netlist, currents):
    """Frame pairs at the given currents, one ngspice process to a core, because each takes minutes."""
    with ThreadPoolExecutor(max_workers=min(len(currents), os.cpu_count() or 1)) as pool:
        return list(pool.map(lambda current: frame_pair(run_dir, header, netlist, current), currents))


def frame_pair(run_dir, header, netlist, current):
    """First and second frame outputs in volts at one detector current, and the frames' figures."""
    name = f"frame_{'minus_' if current < 0 else ''}{1e12 * abs(current):.3f}pA".replace(".", "p")
    text = characterise.simulate(FRAME_DECK, run_dir, header, netlist, {"iin": current}, name)
    figures = extract.read_figures(text)
    return extract.cds_output(figures), extract.cds_output(figures, "_2"), figures


def main(argv):
    run_dir, header, netlist = characterise.command_bench(argv, "shipro.linearity")

    # Read the linear swing on the drawn core
    swing, cf = core_swing(run_dir, header, netlist)
    for name in "ab":
        print(f"swing_{name}: {1e3 * swing[name][0]:.1f} to {1e3 * swing[name][1]:+.1f} mV about reset,"
              f" cf {1e15 * cf[name]:.2f} fF")

    # Run the fixed currents of both signs, whose smallest frames give the start levels
    fixed = sorted(sign * current for sign in (1, -1) for current in CURRENTS_A)
    pairs = dict(zip(fixed, run_frames(run_dir, header, netlist, fixed)))
    smallest = [pairs[sign * CURRENTS_A[0]][2] for sign in (1, -1)]
    starts = [extract.start_levels(figures) for figures in smallest]
    start = {side: 0.5 * (starts[0][side] + starts[1][side]) for side in "ab"}
    share = min(extract.integration_share(figures) for figures in smallest)
    for name in "ab":
        print(f"start_{name}_mv = {1e3 * start[name]:.3f}")
    print(f"integration share read by CDS: {share:.5f}")

    # Find full scale of each sign from the start levels
    charges = full_scale(swing, cf, start, share)
    tops = {}
    for sign, label in ((1, "positive"), (-1, "negative")):
        charge, side = charges[sign]
        tops[sign] = sign * charge / extract.T_INT_S
        print(f"full scale of {label} current set by side {side}: {1e15 * charge:.3f} fC, {1e12 * tops[sign]:+.3f} pA")
        print(f"full_scale_{label}_fc = {1e15 * charge:.3f}")
    print(f"full_scale_fc = {1e15 * min(charge for charge, _ in charges.values()):.3f}")

    # Run the frame pairs at full scale, and a finer sweep where asked (make linearity-sweep)
    extra = list(tops.values())
    if os.environ.get("LINEARITY_POINTS"):
        for sign, top in tops.items():
            chosen = sweep_currents(int(os.environ["LINEARITY_POINTS"]), abs(top))
            print(f"sweep of {len(chosen)} points below full scale, sign {sign:+d}")
            extra += [sign * current for current in chosen if sign * current not in pairs]
    pairs.update(zip(extra, run_frames(run_dir, header, netlist, extra)))
    currents = []
    for current in sorted(pairs):
        if not tops[-1] <= current <= tops[1]:
            print(f"{1e12 * current:+g} pA lies beyond full scale at this corner and is left out")
        else:
            currents.append(current)
    points = []
    settling = []
    for current in currents:
        first, second, figures = pairs[current]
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
