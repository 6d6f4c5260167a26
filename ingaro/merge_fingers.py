"""Merge the fingers of each extracted MOS device into one instance."""

import argparse
import re
import sys
from pathlib import Path

from ingaro.measure import MeasureError, run_command, spice_number

SUMMED = ("w", "as", "ad", "ps", "pd")




def joined(lines):
    """Netlist lines with their continuation lines appended."""
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip("\n"))
    return out


def parse_mos(line, models):
    words = line.split()
    if not words or words[0][0] not in "xX" or len(words) < 6 or words[5] not in models:
        return None
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise MeasureError(f"unreadable device line: {line}")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise MeasureError(f"device without {key}: {line}")
    return {"name": words[0], "d": words[1], "g": words[2], "s": words[3], "b": words[4],
            "model": words[5], "params": params}


def merge(devices):
    """One device for each group of fingers with the same model, gate, bulk, length and pair of nets."""
    groups = {}
    for device in devices:
        key = (device["model"], device["g"], device["b"], frozenset((device["d"], device["s"])),
               device["params"]["l"], tuple(sorted((k, v) for k, v in device["params"].items()
                                                   if k not in SUMMED + ("ng", "m"))))
        groups.setdefault(key, []).append(device)
    merged = []
    for fingers in groups.values():
        first = fingers[0]
        drain = first["d"]
        totals = {"w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        count = 0
        for finger in fingers:
            params = finger["params"]
            if spice_number(params.get("m", "1")) != 1:
                raise MeasureError(f"device {finger['name']} has m other than 1")
            count += int(spice_number(params.get("ng", "1")))
            totals["w"] += spice_number(params["w"])
            # a finger drawn the other way round has its source on the merged drain
            flipped = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
            for key in ("ad", "as", "pd", "ps"):
                key_here = key if finger["d"] == drain else flipped[key]
                totals[key] += spice_number(params.get(key_here, "0"))
        params = dict(first["params"])
        params["ng"] = str(count)
        for key, value in totals.items():
            if key == "w" or key in first["params"]:
                params[key] = f"{value:.6g}"
        merged.append({**first, "params": params})
    return merged


def format_device(device):
    params = " ".join(f"{k}={v}" for k, v in device["params"].items())
    return f"{device['name']} {device['d']} {device['g']} {device['s']} {device['b']} {device['model']} {params}"


def rewrite(text, models=("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")):
    """The netlist with the MOS fingers of every subcircuit merged, and the count before and after."""
    out, block, before, after = [], [], 0, 0
    inside = False
    for line in joined(text.splitlines()):
        words = line.split()
        if words[:1] == [".subckt"]:
            inside, block = True, []
            out.append(line)
            continue
        if inside and words[:1] == [".ends"]:
            devices = [d for d in (parse_mos(l, models) for l in block) if d]
            others = [l for l in block if not parse_mos(l, models)]
            merged = merge(devices)
            before += len(devices)
            after += len(merged)
            out.extend(format_device(d) for d in merged)
            out.extend(others)
            out.append(line)
            inside = False
            continue
        (block if inside else out).append(line)
    if inside:
        raise MeasureError("a subcircuit has no .ends")
    if before == 0:
        raise MeasureError("no MOS device in the netlist")
    return "\n".join(out) + "\n", before, after


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    if not args.netlist.exists():
        raise MeasureError(f"{args.netlist} is missing")
    text, before, after = rewrite(args.netlist.read_text())
    args.output.write_text("* Written by python3 -m ingaro.merge_fingers from " + args.netlist.name + "\n" + text)
    print(f"merged {before} MOS fingers into {after} devices in {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(run_command(main))
