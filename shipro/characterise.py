"""Model bench: block parameters, the model's test gain and a transistor test frame"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from shipro import extract, model

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
PORTS = ("vina", "vinb", "vouta", "voutb", "vpla", "vplb")
OMEGA = 2 * math.pi * 1e3
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

_INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


class BenchError(RuntimeError):
    """A block simulation that failed or printed too little."""


# Decks

def _defines(path):
    return {name.lower() for name in _SUBCKT.findall(path.read_text())}


def expand(path, cells, seen=()):
    """Deck lines with project includes written in place, except those that define a cell."""
    lines = []
    for line in path.read_text().splitlines():
        match = _INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        target = Path(match.group(1).strip("'\""))
        if target.is_absolute():
            lines.append(line)
            continue
        target = ROOT / target
        if not target.is_file():
            raise BenchError(f"{path.name} includes {match.group(1)}, which does not exist")
        if _defines(target) & cells:
            lines.append(f"* {match.group(1)} comes from the cell netlist")
            continue
        if target in seen:
            raise BenchError(f"{target} includes itself")
        lines.extend(expand(target, cells, seen + (target,)))
    return lines


def compose(deck, header, netlist, params=None):
    """A runnable deck: title, the signoff header and cells, the bench's parameters, then the deck's body.

    A deck that drives the channel through kit buffers also gets the kit's cell netlists.
    """
    cells = _defines(Path(netlist))
    body = expand(deck, cells)
    top = [body[0], f".include {header}", f".include {netlist}"]
    if any(re.search(r"\bsg13g2_\w+_\d", line) for line in body if not line.startswith("*")):
        top.append(f".include {KIT_CELLS}")
    top.extend(f".param {name}={value!r}" for name, value in (params or {}).items())
    return "\n".join([*top, *body[1:]]) + "\n"


def simulate(deck, run_dir, header, netlist, params=None, name=None):
    """Run one deck in run_dir under name (the deck's own by default) and return its log."""
    name = name or deck.stem
    (run_dir / f"{name}.sp").write_text(compose(deck, header, netlist, params))
    env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), PDK="ihp-sg13g2", ROOT=str(ROOT))
    init = Path(env["PDK_ROOT"]) / env["PDK"] / "libs.tech" / "ngspice" / ".spiceinit"
    # Copy the start-up file once, since frames may run side by side in one folder.
    if not (run_dir / ".spiceinit").exists():
        shutil.copy(init, run_dir / ".spiceinit")
    print(f"simulate {name}", flush=True)
    with open(run_dir / f"{name}.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run_dir, env=env, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    text = (run_dir / f"{name}.log").read_text()
    errors = [line for line in text.splitlines() if re.match(r"^\s*(Error|.*[Ee]rror:)", line)]
    if status != 0 or errors:
        raise BenchError(f"{name} failed (status {status}): {errors[:3]}")
    return text


# Readings

def model_lines(text):
    """The 'model ...' lines that a deck echoes, split into words."""
    return [line.split()[1:] for line in text.splitlines() if line.startswith("model ")]


def _value(word):
    try:
        value = float(word)
    except ValueError as error:
        raise BenchError(f"unreadable number {word!r}") from error
    if not math.isfinite(value):
        raise BenchError(f"number {word!r} is not finite")
    return value


def scalars(lines):
    values = {}
    for words in lines:
        if len(words) == 2:
            values[words[0]] = _value(words[1])
    return values


def admittances(lines):
    """Admittance into the core at each port for a volt at each driven port.

    A source's current flows from the port into the source, so the core takes its negative.
    """
    table = {}
    for words in lines:
        if words[0] == "y":
            if len(words) != 5:
                raise BenchError(f"admittance line {' '.join(words)} is garbled")
            driven, port = words[1].lower(), words[2].lower()
            table[(port, driven)] = -complex(_value(words[3]), _value(words[4]))
    for driven in PORTS + ("vdda",):
        for port in PORTS:
            if (port, driven) not in table:
                raise BenchError(f"no admittance of {port} for a drive at {driven}")
    return table


def table(path, columns):
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    if data.shape[1] != columns or data.shape[0] < 4 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path} does not hold {columns} finite columns")
    return data


def static_error(path, step=1e-3):
    """Input offset that holds the output at each level, from currents at two input offsets."""
    data = table(path, 2)
    half = data.shape[0] // 2
    if data.shape[0] != 2 * half or not np.allclose(data[:half, 0], data[half:, 0]):
        raise BenchError(f"{path} does not hold two equal sweeps")
    level = data[:half, 0]
    current = -data[:half, 1]
    slope = (-data[half:, 1] - current) / step
    if np.any(slope == 0):
        raise BenchError(f"{path} has an input with no effect on the output")
    error = -current / slope

    # Keep the span around the reset level where the OTA still has 20 dB of gain, since the
    # linear reading of the input offset means nothing once the output stage has collapsed.
    gain = -np.gradient(level, error)
    centre = int(np.argmin(np.abs(level)))
    if not gain[centre] > 10:
        raise BenchError(f"{path}: the OTA has no gain at its reset level")
    low = high = centre
    while low > 0 and gain[low - 1] > 10:
        low -= 1
    while high < half - 1 and gain[high + 1] > 10:
        high += 1
    return level[low:high + 1], error[low:high + 1]


def side_parameters(y, name, other, leak):
    """One side's capacitances, gm and output conductance from the admittance table."""
    inp, out, plate = f"vin{name}", f"vout{name}", f"vpl{name}"
    other_out, other_plate = f"vout{other}", f"vpl{other}"

    def mutual(port, driven):
        return -y[(port, driven)].imag / OMEGA

    gm = y[(out, inp)].real
    gout = y[(out, out)].real
    if gm <= 0 or gout <= 0:
        raise BenchError(f"side {name}: gm {gm:.3g} S or output conductance {gout:.3g} S is not positive")
    return {
        "cf": mutual(inp, out),
        "ctest": mutual(inp, plate),
        "cstray": mutual(inp, other_plate),
        "cout_other": mutual(inp, other_out),
        "cself": y[(inp, inp)].imag / OMEGA,
        "csupply": mutual(inp, "vdda"),
        "gm": gm,
        "gout": gout,
        "cload": y[(out, out)].imag / OMEGA,
        "leak": leak,
        # Move of the input per volt of VDDA, mostly vref, which the bias divides from VDDA.
        "supply_offset": -y[(out, "vdda")].real / gm,
    }


def mim_sigma(header):
    """Relative sigma of a 1 um2 MIM capacitor, from the kit's mismatch model."""
    text = Path(header).read_text()
    match = re.search(r"^\.lib\s+(\S+cornerCAP\.lib)", text, re.MULTILINE)
    if not match:
        raise BenchError("the header names no capacitor corner library")
    library = Path(match.group(1)).with_name("capacitors_mod_mismatch.lib")
    found = re.search(r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([0-9.eE+-]+)\s*,", library.read_text())
    if not found:
        raise BenchError(f"{library} gives no MIM area mismatch")
    return _value(found.group(1))


def core_ports(run_dir, header, netlist, high_gain=0):
    """Levels, port admittances and side parameters of the core in one gain."""
    name = "core_hg" if high_gain else "core"
    core = model_lines(simulate(DECKS / "core.sp", run_dir, header, netlist, {"high_gain": high_gain}, name))
    levels = scalars(core)
    for key in ("vref", "vth", "vtl", "leak_a", "leak_b"):
        if key not in levels:
            raise BenchError(f"the core deck printed no {key}")
    y = admittances(core)
    sides = {}
    for name, other in (("a", "b"), ("b", "a")):
        # The source's current leaves the input, so the core's leakage into it is its negative.
        side = side_parameters(y, name, other, -levels[f"leak_{name}"])
        level, error = static_error(run_dir / f"transfer_{name}.txt")
        side["transfer_out"] = level.tolist()
        side["transfer_error"] = error.tolist()
        sides[f"side_{name}"] = side
    return levels, y, sides


def characterise(run_dir, header, core, cds_text):
    """Write the parameter file from the core's ports, the core's noise run and the CDS deck's log."""
    levels, y, sides = core
    noise = table(run_dir / "noise_ota.txt", 2)

    cds = scalars(model_lines(cds_text))
    for key in ("hold_noise_v", "follower_noise_v"):
        if key not in cds:
            raise BenchError(f"the CDS deck printed no {key}")
    follower = table(run_dir / "follower.txt", 2)
    hold = table(run_dir / "hold_ac.txt", 3)

    parameters = {
        "corner": os.environ.get("SIGNOFF_CORNER", "unnamed"),
        "temp_c": float(os.environ.get("SIGNOFF_TEMP", "27")),
        "vref": levels["vref"],
        "vth": levels["vth"],
        "vtl": levels["vtl"],
        "c_between": -y[("vina", "vinb")].imag / OMEGA,
        **sides,
        "follower_in": (levels["vref"] + follower[:, 0]).tolist(),
        "follower_out": follower[:, 1].tolist(),
        "hold_freq": hold[:, 0].tolist(),
        "hold_gain": hold[:, 1].tolist(),
        "hold_noise_v2": cds["hold_noise_v"] ** 2,
        "follower_noise_v2": cds["follower_noise_v"] ** 2,
        # Only uncorrelated noise is left in the output difference, and one OTA carries half.
        "noise_freq": noise[:, 0].tolist(),
        "noise_density": (noise[:, 1] / math.sqrt(2)).tolist(),
        "cap_sigma_um": mim_sigma(header),
    }
    path = run_dir / "parameters.json"
    path.write_text(json.dumps(parameters, indent=1))
    return path


def high_gain_parameters(run_dir, path, core_hg):
    """Parameter file of the high gain: the core's ports with hg high and the half test step."""
    levels, y, sides = core_hg
    parameters = json.loads(Path(path).read_text())
    parameters.update(sides)
    parameters["c_between"] = -y[("vina", "vinb")].imag / OMEGA
    # The bias block puts the midpoint of its step resistor on vth in high gain.
    parameters["vth"] = parameters["vtl"] + 0.5 * (parameters["vth"] - parameters["vtl"])
    parameters["high_gain"] = 1
    path = run_dir / "parameters_hg.json"
    path.write_text(json.dumps(parameters, indent=1))
    return path


def transistor_gain(run_dir, header, netlist, deck="testmode.sp"):
    """Test gain of the whole channel on transistors, from its test frame."""
    text = simulate(ROOT / "benches" / deck, run_dir, header, netlist)
    _, _, gain, _ = extract.testmode_gain(extract.read_figures(text))
    return gain


def command_bench(argv, program):
    """Run folder, signoff header and cell netlist of a command bench, from its argument and environment."""
    if len(argv) != 1:
        raise SystemExit(f"usage: python -m {program} RUN_DIR")
    run_dir = Path(argv[0])
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SystemExit("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells")
    run_dir.mkdir(parents=True, exist_ok=True)
    return run_dir, header, netlist


def main(argv):
    run_dir, header, netlist = command_bench(argv, "shipro.characterise")

    # Run the test frames, the core's noise and the CDS deck beside the two core runs, which share
    # their transfer files and so run one after the other
    with ThreadPoolExecutor(max_workers=4) as pool:
        frame = pool.submit(transistor_gain, run_dir, header, netlist)
        frame_hg = pool.submit(transistor_gain, run_dir, header, netlist, "testmode_hg.sp")
        noise_run = pool.submit(simulate, DECKS / "core_noise.sp", run_dir, header, netlist)
        cds_run = pool.submit(simulate, DECKS / "cds.sp", run_dir, header, netlist)
        core = core_ports(run_dir, header, netlist)
        core_hg = core_ports(run_dir, header, netlist, high_gain=1)
        noise_run.result()
        path = characterise(run_dir, header, core, cds_run.result())
        measured = frame.result()
        measured_hg = frame_hg.result()

    params = model.load_parameters(path)
    predicted, lines = model.gain_report(params)
    print("\n".join(lines))
    print(f"model_gain_vv = {predicted:.6f}")
    print(f"transistor_gain_vv = {measured:.6f}")
    print(f"model_test_gain_err_pct = {100 * (predicted / model.IDEAL_TEST_GAIN - 1):.4f}")
    print(f"gain_dev_pct = {abs(100 * (predicted / measured - 1)):.4f}")

    # Compare the high gain, whose ideal is 2 Ctest/Cf1
    params_hg = model.load_parameters(high_gain_parameters(run_dir, path, core_hg))
    predicted_hg, lines = model.gain_report(params_hg)
    print("high gain")
    print("\n".join(lines))
    print(f"model_gain_hg_vv = {predicted_hg:.6f}")
    print(f"transistor_gain_hg_vv = {measured_hg:.6f}")
    print(f"model_test_gain_hg_err_pct = {100 * (predicted_hg / extract.IDEAL_TEST_GAIN_HG - 1):.4f}")
    print(f"gain_dev_hg_pct = {abs(100 * (predicted_hg / measured_hg - 1)):.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, model.ModelError, extract.ExtractError) as error:
        print(f"model bench error: {error}", file=sys.stderr)
        sys.exit(1)
