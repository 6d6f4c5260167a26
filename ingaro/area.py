"""Device area of each leaf cell, from its netlist."""

import argparse
import re
import sys
from pathlib import Path

from .measure import MeasureError
from .measure import spice_number as number

MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
PLATES = {"cap_cmim", "rppd", "rhigh", "rsil"}


def cell_sizes(lef_path):
    """Width times height of every macro in a LEF file, in um2."""
    try:
        text = Path(lef_path).read_text()
    except OSError as error:
        raise MeasureError(f"can't read {lef_path}: {error}") from None
    sizes = {}
    for name, width, height in re.findall(r"MACRO\s+(\S+).*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", text, re.S):
        sizes[name] = float(width) * float(height)
    if not sizes:
        raise MeasureError(f"{lef_path} holds no macro with a size")
    return sizes


def device_area(path, cells):
    """Gate area of MOS devices, plate area of capacitors and resistors, footprint of kit cells, in um2."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None

    # join continuation lines
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    area = 0.0
    count = 0
    for line in joined:
        if not line[:1].lower() == "x":
            continue
        words = line.split()
        params = dict(word.split("=", 1) for word in words if "=" in word)
        names = [word for word in words[1:] if "=" not in word]
        if not names:
            raise MeasureError(f"{path}: no model on '{line}'")
        model = names[-1]
        copies = number(params.get("m", "1"))
        if model in MOS or model in PLATES:
            if "w" not in params or "l" not in params:
                raise MeasureError(f"{path}: {model} without w and l on '{line}'")
            area += copies * number(params["w"]) * number(params["l"]) * 1e12
        elif model in cells:
            area += copies * cells[model]
        else:
            raise MeasureError(f"{path}: unknown device {model}")
        count += 1
    if count == 0:
        raise MeasureError(f"{path} holds no device")
    return area


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ingaro.area")
    parser.add_argument("netlists", nargs="+")
    parser.add_argument("--lef", required=True)
    args = parser.parse_args(argv)
    try:
        cells = cell_sizes(args.lef)
        print("| Cell | Device area (um2) |")
        print("|---|---|")
        for path in args.netlists:
            print(f"| {Path(path).stem} | {device_area(path, cells):.0f} |")
    except MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
