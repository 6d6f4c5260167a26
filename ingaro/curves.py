"""Datasheet tables and curves from a sign-off run."""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import linearity, measure, model, post
from .measure import MeasureError

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
FIELDS = ["row", "where", "value", "unit", "netlist"]
MODES = {"idle=0": "20 MS/s", "idle=1": "5 MS/s"}
POWER_PARTS = {"supply_mw": "vdd", "dac_mw": "vrefp, vrefn", "ladder_mw": "lrefp, lrefn", "common_mw": "vcm"}

# benches that no analog corner bears on
NO_CORNERS = ("logic_sim", "logic_reset", "logic_flow")

# where each bench's figure comes from, in the datasheet's words
SOURCES = {
    "stage_ramp": "extracted core", "stage_sine": "extracted core", "residue": "extracted core",
    "stage_power": "extracted core", "overrange": "extracted core", "mode_change": "extracted core",
    "sfdr": "extracted core", "phases": "extracted core", "core_residue": "extracted core",
    "unit_caps": "extracted core", "ota_loop": "extracted core", "ota_cm": "schematic",
    "ota_offset": "schematic", "subadc_mc": "schematic", "comparator_gain": "schematic",
    "comparator_skew": "schematic", "bias_startup": "schematic", "model": "model",
    "model_match": "model and extracted core", "logic_sim": "model and RTL", "logic_reset": "RTL",
    "logic_flow": "routed logic",
}


def read_values(path):
    """Figures of a run's spec/values.csv, one dictionary a line."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no values file {path}")
    lines = path.read_text().splitlines()
    reader = csv.reader(lines)
    if next(reader, None) != FIELDS:
        raise MeasureError(f"{path} does not begin with the header {','.join(FIELDS)}")
    rows = []
    for number, fields in enumerate(reader, start=2):
        if len(fields) != len(FIELDS):
            raise MeasureError(f"line {number} of {path} has {len(fields)} fields")
        try:
            value = float(fields[2])
        except ValueError:
            raise MeasureError(f"line {number} of {path} has no number: {fields[2]!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"line {number} of {path} holds {fields[2]}")
        # a place reads "tt", "tt idle=1" or "tt idle=1, 3sigma of 30 samples"
        place, _, statistic = fields[1].partition(", ")
        corner, _, condition = place.partition(" ")
        rows.append({"row": fields[0], "corner": corner, "condition": condition, "statistic": statistic,
                     "value": value, "unit": fields[3]})
    if not rows:
        raise MeasureError(f"{path} holds no figures")
    return rows


def read_rows(path):
    """The [[spec]] rows of a configuration file, in their order."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no configuration {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path} can't be read: {error}") from None
    rows = data.get("spec", [])
    for row in rows:
        if "name" not in row or "figure" not in row or not ("min" in row or "max" in row):
            raise MeasureError(f"a row of {path} lacks its name, figure or limit")
    return rows


def figures_of(values, name):
    found = [entry for entry in values if entry["row"] == name]
    if not found:
        raise MeasureError(f"the run has no figure of the row {name}")
    return found


def badness(row, value):
    """How far a figure lies toward its limit: larger is worse."""
    if "min" in row and "max" in row:
        return abs(value - (row["min"] + row["max"]) / 2)
    return value if "max" in row else -value


def worst(row, found):
    """The figure nearest the row's limit, the first of equals."""
    return max(found, key=lambda entry: badness(row, entry["value"]))


def where(entry):
    parts = [entry["corner"], MODES.get(entry["condition"], entry["condition"]), entry["statistic"]]
    return ", ".join(part for part in parts if part)


def number(value):
    if value == 0:
        return "0"
    digits = max(0, 2 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{min(digits, 4)}f}"


def limit(row):
    """The row's limit as the configuration writes it."""
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    return f"at least {row['min']:g}{unit}"


def source(row):
    """Where the figure comes from. The run's own netlist column reads schematic for every bench of a
    models configuration, the extracted core's included, so the benches are named here."""
    bench = row["figure"].split(".")[0]
    if bench not in SOURCES:
        raise MeasureError(f"no source is known for the bench {bench}")
    return SOURCES[bench]


def table_lines(rows, values):
    """Rows of a table: name, limit, typical, worst with its corner, source and bench."""
    lines = []
    for row in rows:
        found = figures_of(values, row["name"])
        bench = row["figure"].split(".")[0]
        worst_entry = worst(row, found)
        stretch = " (stretch)" if row.get("stretch") else ""
        if bench in NO_CORNERS:
            typical, place = "", "no process corner"
        else:
            at_tt = [entry for entry in found if entry["corner"] == "tt"]
            typical = number(worst(row, at_tt)["value"]) if at_tt else ""
            place = where(worst_entry)
        lines.append([f"``{row['name']}``{stretch}", limit(row), typical, number(worst_entry["value"]), place,
                      source(row), f"``{bench}``"])
    return lines


def rst_table(title, lines):
    header = ["Row", "Limit", "Typical (tt)", "Worst", "Worst at", "From", "Bench"]
    text = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for line in [header] + lines:
        text.append(f"   * - {line[0]}")
        text.extend(f"     - {cell}" if cell else "     -" for cell in line[1:])
    return "\n".join(text) + "\n"


def markdown_table(lines):
    header = ["Row", "Limit", "Typical (tt)", "Worst", "Worst at", "From", "Bench"]
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for line in lines:
        text.append("| " + " | ".join(cell.replace("``", "`") for cell in line) + " |")
    return "\n".join(text) + "\n"


def table_rows(project, runs):
    """Lines of the specification's rows and of the project's own, over the runs of each configuration."""
    specification, own = [], []
    for config, folder in runs.items():
        values = read_values(Path(folder) / "spec" / "values.csv")
        specification += table_lines(read_rows(project / "signoff" / f"{config}.limits.toml"), values)
        own += table_lines(read_rows(project / "signoff" / f"{config}.toml"), values)
    return specification, own


def tables(project, run_label, runs):
    """The generated tables of the datasheet: the specification's rows and the project's own."""
    specification, own = table_rows(project, runs)
    text = [f".. Generated by python3 -m ingaro.curves from the {run_label}. Do not edit.", ""]
    text.append(rst_table(f"Rows of the specification, {run_label}", specification))
    text.append(rst_table(f"Rows of the project's own, {run_label}", own))
    return "\n".join(text)


# curves

def model_seeds(folder):
    """DNL, INL and SNDR of every seed of a model run, with noise, from its logs."""
    logs = sorted(Path(folder).glob("seed[0-9][0-9].txt"))
    if not logs:
        raise MeasureError(f"no seed logs in {folder}")
    seeds = []
    for path in logs:
        log = model.read_log(path)
        ramp = log["phase"] == model.RAMP
        sine = log["phase"] == model.SINE
        codes = linearity.code_of_word(log["word"][ramp])
        centres, inl = linearity.inl_profile(log["vin"][ramp], log["word"][ramp])
        seeds.append({"seed": int(path.stem[4:]), "dnl": linearity.dnl(codes), "inl_codes": centres, "inl": inl,
                      "sine": log["word"][sine] / linearity.WORD_STEPS})
    return seeds


def worst_seed(seeds, key):
    """The seed with the largest |key| anywhere, the first of equals."""
    return max(seeds, key=lambda seed: float(np.max(np.abs(seed[key]))))


def spectrum_dbfs(values, full_scale=linearity.CODES):
    """Power of each bin of a coherent record in dB below a full-scale sine (amplitude full_scale / 2)."""
    values = np.asarray(values, dtype=float)
    if values.size < 8 or not np.all(np.isfinite(values)):
        raise MeasureError("too few or garbled samples for a spectrum")
    amplitude = 2 * np.abs(np.fft.rfft(values - values.mean())) / values.size
    amplitude[0] = 0
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(amplitude / (full_scale / 2))
    return np.arange(amplitude.size) / values.size, np.maximum(level, -160.0)


def largest_conversion(wave):
    """Times and differential output of the measured conversion whose ideal residue is largest."""
    record = post.conversions(wave)
    if "output" not in record:
        raise MeasureError("the waveform has no amplifier output")
    ideal = 4 * record["vin"] - (record["code"] - 3) * measure.VREF
    index = int(np.argmax(np.abs(ideal)))
    time = measure.column(wave, "time")
    ph2 = measure.column(wave, "v(ph2)")
    rises = measure.crossings(time, ph2, 0.5 * ph2.max(), 1)
    rises = rises[rises < record["end"][index]]
    if rises.size == 0:
        raise MeasureError("the chosen conversion has no ph2 rise in the waveform")
    start, end = rises[-1], record["end"][index]
    inside = (time >= start - 2e-9) & (time <= end + 1e-9)
    output = measure.column(wave, "v(outp)")[inside] - measure.column(wave, "v(outn)")[inside]
    final = float(measure.sample(time, measure.column(wave, "v(outp)") - measure.column(wave, "v(outn)"), end - 0.2e-9))
    return {"time": time[inside] - start, "output": output, "amplify": end - start, "ideal": float(ideal[index]),
            "final": final}


def power_parts(log_path):
    """Power of each supply and reference source, in mW, from a stage_power run's log."""
    path = Path(log_path)
    if not path.is_file():
        raise MeasureError(f"no log {path}")
    found = model.figures(path.read_text(), list(POWER_PARTS) + ["power_mw"])
    total = sum(found[name] for name in POWER_PARTS)
    # the deck prints five digits, so allow their rounding
    if abs(total - found["power_mw"]) > 2e-4 * max(1.0, abs(total)):
        raise MeasureError(f"the parts in {path} add up to {total:.4f} mW, not power_mw {found['power_mw']:.4f}")
    return found


def case_folder(run, bench, corner, condition=""):
    folder = Path(run) / "spec" / bench / (corner + ("_" + condition.replace("=", "_") if condition else ""))
    if not folder.is_dir():
        raise MeasureError(f"no run folder {folder}")
    return folder


def draw(run, out, label):
    """Every curve of the datasheet into out/."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    run, out = Path(run), Path(out)
    values = read_values(run / "spec" / "values.csv")
    note = f"{label}"

    # residue error over the corners
    print("drawing the residue error over the corners", flush=True)
    figure, axis = plt.subplots(figsize=(5.2, 3.0))
    for offset, (name, mode) in zip((-0.17, 0.17), (("residue_error", "20 MS/s"), ("residue_error_idle", "5 MS/s"))):
        found = {entry["corner"]: entry["value"] for entry in figures_of(values, name)}
        missing = [corner for corner in CORNERS if corner not in found]
        if missing:
            raise MeasureError(f"the row {name} has no figure at {', '.join(missing)}")
        axis.bar(np.arange(len(CORNERS)) + offset, [found[corner] for corner in CORNERS], 0.34, label=mode)
    axis.axhline(2.0, color="black", linewidth=0.8, linestyle="--", label="limit")
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("residue error (mV)")
    axis.set_ylim(0, 2.7)
    axis.set_title(f"Residue error, extracted core\n{note}", fontsize=8)
    axis.legend(fontsize=7, ncol=3, loc="upper center")
    save(figure, out / "residue_corners.png")

    # DNL and INL of the worst seed at the worst corner
    print("drawing the model's DNL and INL", flush=True)
    figure, axes = plt.subplots(2, 1, figsize=(6.0, 4.2), sharex=True)
    for axis, name, key in ((axes[0], "dnl_trimmed", "dnl"), (axes[1], "inl_trimmed", "inl")):
        entry = worst({"max": 1}, figures_of(values, name))
        seeds = model_seeds(case_folder(run, "model", entry["corner"]))
        chosen = worst_seed(seeds, key)
        figure_value = float(np.max(np.abs(chosen[key])))
        if abs(figure_value - entry["value"]) > 1e-3:
            raise MeasureError(f"the seed logs give {figure_value:.4f} LSB where {name} reads {entry['value']}")
        codes = np.arange(1, linearity.CODES - 1) if key == "dnl" else chosen["inl_codes"]
        axis.plot(codes, chosen[key], linewidth=0.6)
        axis.set_ylabel(f"{key.upper()} (LSB)")
        axis.set_title(f"{key.upper()} after trim, seed {chosen['seed']} at {entry['corner']}: "
                       f"{figure_value:.3f} LSB", fontsize=8)
        axis.grid(alpha=0.3)
    axes[1].set_xlabel("code")
    figure.suptitle(f"Model with the block parameters of the run, worst of 20 seeds\n{note}", fontsize=8)
    save(figure, out / "model_linearity.png")

    # spectrum near Nyquist of the worst seed
    print("drawing the model's spectrum", flush=True)
    entry = worst({"min": 1}, figures_of(values, "sndr_nyquist"))
    seeds = model_seeds(case_folder(run, "model", entry["corner"]))
    chosen = min(seeds, key=lambda seed: linearity.sndr_db(seed["sine"], model.SINE_CYCLES))
    sndr = linearity.sndr_db(chosen["sine"], model.SINE_CYCLES)
    if abs(sndr - entry["value"]) > 2e-3:
        raise MeasureError(f"the seed logs give {sndr:.3f} dB where sndr_nyquist reads {entry['value']}")
    frequency, level = spectrum_dbfs(chosen["sine"])
    figure, axis = plt.subplots(figsize=(6.0, 3.0))
    axis.plot(frequency, level, linewidth=0.6)
    axis.set_xlabel("frequency / fs")
    axis.set_ylabel("dBFS")
    axis.set_ylim(-120, 5)
    axis.set_title(f"Model output word, {model.SINE_CYCLES} cycles in {model.SINE_SAMPLES}, seed {chosen['seed']} at "
                   f"{entry['corner']}: SNDR {sndr:.2f} dB\n{note}", fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, out / "model_spectrum.png")

    # one conversion at the slow and the fast corner
    print("drawing the residue of one conversion", flush=True)
    figure, axes = plt.subplots(1, 2, figsize=(8.0, 3.0))
    for corner in ("ss_cold", "ff_hot"):
        case = largest_conversion(measure.read_wave(case_folder(run, "residue", corner, "idle=0") / "wave.txt"))
        axes[0].plot(case["time"] * 1e9, case["output"], linewidth=0.8, label=corner)
        settle = np.abs(case["output"] - case["final"]) * 1e3
        during = (case["time"] > 0) & (case["time"] < case["amplify"])
        axes[1].semilogy(case["time"][during] * 1e9, np.maximum(settle[during], 1e-3), linewidth=0.8, label=corner)
    axes[0].axvspan(0, case["amplify"] * 1e9, color="grey", alpha=0.15, label="ph2")
    axes[0].set_xlabel("time from ph2 rising (ns)")
    axes[0].set_ylabel("outp - outn (V)")
    axes[0].legend(fontsize=7)
    axes[1].axhline(2.0, color="black", linewidth=0.8, linestyle="--")
    axes[1].set_xlabel("time from ph2 rising (ns)")
    axes[1].set_ylabel("|output - final| (mV)")
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.suptitle(f"Largest residue of the residue bench at 20 MS/s, extracted core\n{note}", fontsize=8)
    save(figure, out / "residue_waveform.png")

    # power in both modes at tt
    print("drawing the power in both modes", flush=True)
    figure, axis = plt.subplots(figsize=(5.2, 3.0))
    bottom = np.zeros(2)
    parts = [power_parts(case_folder(run, "stage_power", "tt", condition) / "run.log") for condition in MODES]
    for name, pins in POWER_PARTS.items():
        heights = np.array([part[name] for part in parts])
        axis.bar(range(2), heights, 0.5, bottom=bottom, label=pins)
        bottom += heights
    for index, (part, cap) in enumerate(zip(parts, (3.0, 0.9))):
        axis.plot([index - 0.3, index + 0.3], [cap, cap], color="black", linestyle="--", linewidth=0.8)
        axis.text(index, part["power_mw"] + 0.05, f"{part['power_mw']:.2f} mW", ha="center", fontsize=7)
    axis.set_xticks(range(2), list(MODES.values()))
    axis.set_ylabel("power (mW)")
    axis.set_title(f"Stage power at tt by source, limits dashed, extracted core\n{note}", fontsize=8)
    axis.legend(fontsize=7)
    save(figure, out / "power.png")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    print(f"wrote {path}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ingaro.curves", description=__doc__)
    parser.add_argument("label", help="the run, as the datasheet names it")
    parser.add_argument("--stage", default="build/signoff/ingaro", help="folder of the stage's sign-off run")
    parser.add_argument("--core", default="build/signoff/mdac_core", help="folder of the core's sign-off run")
    parser.add_argument("--out", default="doc", help="folder of the curves and the generated tables")
    parser.add_argument("--markdown", action="store_true", help="print both tables in Markdown and draw nothing")
    options = parser.parse_args(argv)
    project = Path(__file__).resolve().parent.parent
    runs = {"ingaro": options.stage, "mdac_core": options.core}

    if options.markdown:
        for lines in table_rows(project, runs):
            print(markdown_table(lines))
        return 0
    print(f"reading the runs in {options.stage} and {options.core}", flush=True)
    text = tables(project, options.label, runs)
    path = Path(options.out) / "datasheet_tables.rst"
    path.write_text(text)
    print(f"wrote {path}", flush=True)
    draw(options.stage, options.out, options.label)
    return 0


if __name__ == "__main__":
    sys.exit(measure.run_command(main))
