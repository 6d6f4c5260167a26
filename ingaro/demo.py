"""Ramp and sine through the stage at the typical corner: code and residue, as a table and a plot."""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, post

RUNS = {"stage_ramp": "ramp", "stage_sine": "sine"}


def run_folder(bench, corner, reuse):
    folder = Path("build/signoff") / f"ingaro.sim.{bench}" / "spec" / bench / corner
    if reuse and reuse != "build/signoff":
        folder = Path(reuse) / bench / corner
    return folder


def simulate(corner, reuse):
    """Run the benches side by side, each in its own run folder on one core, and return their folders."""
    folders = {bench: run_folder(bench, corner, reuse) for bench in RUNS}
    started = {}
    for bench, folder in folders.items():
        if reuse and (folder / "wave.txt").exists():
            print(f"reading the earlier run of {bench} at {corner}", flush=True)
            continue
        print(f"simulating {bench} at {corner}", flush=True)
        started[bench] = subprocess.Popen(["signoff", "sim", "signoff/ingaro.toml", bench, "--corner", corner, "-j", "1"],
                                          text=True, stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    for bench, process in started.items():
        out, err = process.communicate()
        lines = out.strip().split("\n")
        print(lines[-3] if len(lines) >= 3 else err, flush=True)
    for bench, folder in folders.items():
        if not (folder / "wave.txt").exists():
            sys.exit(f"{bench} left no waveform in {folder}")
    return folders


def table(name, record):
    estimate = measure.reconstruct(record["code"], record["residue"])
    print(f"\n{name}: {record['end'].size} conversions")
    print(" n  config  vin (mV)  code  residue (mV)  estimate (mV)")
    for index in range(record["end"].size):
        print(f"{index:2d}  {record['config'][index]:6d}  {record['vin'][index] * 1e3:8.2f}  {record['code'][index]:4d}"
              f"  {record['residue'][index] * 1e3:12.2f}  {estimate[index] * 1e3:13.2f}")


def plot(records, path, corner="tt"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4))
    for axis, (name, record) in zip(axes, records.items()):
        estimate = measure.reconstruct(record["code"], record["residue"])
        index = np.arange(record["end"].size)
        label = "conversion"
        if name == "sine":
            # show the 64 samples of 31 cycles in the order of their phase, as one cycle
            index = (post.SINE_CYCLES * index) % index.size
            label = "sample, ordered by phase"
        order = np.argsort(index)
        axis.step(index[order], (record["code"][order] - 3) * 0.125, where="mid", label="D Vref / 4 (V)")
        axis.plot(index[order], record["residue"][order], "o", markersize=3, label="residue (V)")
        axis.plot(index[order], estimate[order], "-", linewidth=0.8, label="reconstructed input (V)")
        axis.set_title(f"{name} at 20 MS/s, extracted core, {corner}")
        axis.set_xlabel(label)
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    print(f"plot written to {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ingaro.demo")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--plot", default="build/demo/stage_demo.png")
    parser.add_argument("--reuse", nargs="?", const="build/signoff", help="read the runs that signoff sim left (or the spec folder given), where there are any")
    args = parser.parse_args(argv)
    records = {}
    folders = simulate(args.corner, args.reuse)
    for bench, name in RUNS.items():
        records[name] = post.last(post.conversions(measure.read_wave(folders[bench] / "wave.txt")), post.RECORD)
        table(name, records[name])
    Path(args.plot).parent.mkdir(parents=True, exist_ok=True)
    plot(records, args.plot, args.corner)


if __name__ == "__main__":
    main()
