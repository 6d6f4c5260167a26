"""Match of the unit capacitors in the extracted MDAC core."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from ingaro.measure import MeasureError, run_command, spice_number

UNITS = [f"bot_{side}{k}" for side in "pn" for k in range(4)]
FREQUENCY = 1e6




def subcircuit(netlist, name):
    lines, inside = [], False
    for line in netlist.splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return lines
        elif inside:
            lines.append(line)
    raise MeasureError(f"no complete subcircuit {name} in the netlist")


def units(netlist, cell="mdac_core"):
    """Each unit's cap_cmim size and the wiring capacitance between its two plates."""
    found = {}
    wiring = {net: 0.0 for net in UNITS}
    for line in subcircuit(netlist, cell):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0][0] in "xX" and "cap_cmim" in words:
            top, bottom = words[1], words[2]
            if bottom not in UNITS:
                continue
            if top != "top_" + bottom[4]:
                raise MeasureError(f"unit {bottom} has its top plate on {top}")
            if bottom in found:
                raise MeasureError(f"unit {bottom} is drawn twice")
            sizes = dict(word.split("=") for word in words if "=" in word)
            if "w" not in sizes or "l" not in sizes:
                raise MeasureError(f"unit {bottom} has no w or l")
            found[bottom] = (spice_number(sizes["w"]), spice_number(sizes["l"]))
        elif words[0][0] in "cC" and len(words) >= 4:
            nets = set(words[1:3])
            for net in UNITS:
                if nets == {net, "top_" + net[4]}:
                    wiring[net] += spice_number(words[3])
    missing = [net for net in UNITS if net not in found]
    if missing:
        raise MeasureError(f"no unit capacitor on {' '.join(missing)}")
    return {net: (found[net][0], found[net][1], wiring[net]) for net in UNITS}


def spread(capacitances):
    """Largest difference between two units, on each side's own top plate."""
    if len(capacitances) < 2:
        raise MeasureError("fewer than two units")
    values = list(capacitances.values())
    return max(values) - min(values)


def deck(header, sizes):
    lines = ["* unit capacitors of the extracted core", f".include {header}"]
    for k, (net, (w, l, c)) in enumerate(sizes.items()):
        lines += [
            f"Vb{k} b{k} 0 dc 0 ac 1",
            f"Vt{k} t{k} 0 dc 0",
            f"X{k} t{k} b{k} cap_cmim w={w:.6g} l={l:.6g}",
        ]
        if c > 0:
            lines.append(f"C{k} t{k} b{k} {c:.6g}")
    lines += [".control", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for k in range(len(sizes)):
        lines.append(f"print imag(i(vt{k}))")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulated(log, count):
    found = {}
    for match in re.finditer(r"imag\(i\(vt(\d+)\)\)\s*=\s*([-+0-9.eE]+)", log):
        found[int(match.group(1))] = abs(float(match.group(2))) / (2 * math.pi * FREQUENCY)
    if sorted(found) != list(range(count)):
        raise MeasureError("the capacitor run printed no value for some units")
    return [found[k] for k in range(count)]


def main():
    for key in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        if not os.environ.get(key):
            raise MeasureError(f"{key} is not set")
    sizes = units(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    folder = Path(os.environ["SIGNOFF_DIR"])
    (folder / "units.sp").write_text(deck(os.environ["SIGNOFF_HEADER"], sizes))
    print("simulating the eight unit capacitors")
    run = subprocess.run(["ngspice", "-b", "units.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "units.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasureError(f"ngspice exited with {run.returncode}")
    values = dict(zip(sizes, simulated(run.stdout, len(sizes))))
    for net, c in values.items():
        print(f"{net}_ff = {c * 1e15:.4f}")
    print(f"spread_af = {spread(values) * 1e18:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(run_command(main))
