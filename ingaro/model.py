"""Pipeline model at one corner, with its stage parameters from block runs."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import linearity, measure, post, unit_caps
from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build" / "model" / "obj" / "model_top"
MATCH = ROOT / "build" / "model" / "match" / "match_top"
SEEDS = range(1, 21)
BOLTZMANN = 1.380649e-23
# cap_cmim mismatch of the kit: sigma(dC/C) = 1% / sqrt(area in um2)
CAP_SIGMA_UM = 0.01
THRESHOLD_NAMES = ["n5", "n3", "n1", "p1", "p3", "p5"]
THRESHOLDS = [-0.3125, -0.1875, -0.0625, 0.0625, 0.1875, 0.3125]
UNIT = 100e-15
SINE_CYCLES = 1983
SINE_SAMPLES = 4096
# Keep the residue rows' warm-up. With six, the harness's configuration words stayed low all run.
WARM_UP_CONVERSIONS = 10
# input of the core run's full residues, D = +/-3 at +/-0.49 V of residue
FULL_INPUT = 0.4975
FULL_CONVERSIONS = 8
# trim and swap of the model testbench's runs: both, the swap alone, neither
MODES = ("trimmed", "untrimmed", "held")

# phases of the model testbench's log
WARM_UP, TRIM, GAP, RAMP, SINE, FLUSH = range(6)


def figures(text, names):
    """Values printed as 'name = number', every one of names required."""
    found = {}
    for match in re.finditer(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$", text, re.MULTILINE):
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise MeasureError(f"the run printed no value for {' '.join(missing)}")
    return {name: found[name] for name in names}


def spice_init(folder, header):
    """A .spiceinit beside the decks with the kit's compiled models, found from the header's libraries."""
    libraries = re.findall(r"^\.lib\s+(\S+)", Path(header).read_text(), re.MULTILINE)
    if not libraries:
        raise MeasureError(f"{header} names no model library")
    osdi = sorted((Path(libraries[0]).parent.parent / "osdi").glob("*.osdi"))
    if not osdi:
        raise MeasureError(f"no compiled device models beside {libraries[0]}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(folder, name, title, body):
    """Run one deck in the folder and return its output; a failed run stops the bench."""
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {title}\n{body}\n.end\n")
    print(f"simulating {title}", flush=True)
    before = child_seconds()
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    print(f"  {child_seconds() - before:.1f} s of CPU", flush=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0:
        raise MeasureError(f"ngspice exited with {run.returncode} on {deck.name}")
    for line in log.splitlines():
        if re.search(r"timestep too small|simulation\(s\) aborted|^error", line, re.IGNORECASE):
            raise MeasureError(f"{deck.name}: {line.strip()}")
    return log


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def includes(header, netlist, *files):
    return "\n".join([f".include {header}", f".include {netlist}"] + [f".include {path}" for path in files])


def ota_parameters(folder, header, netlist):
    """DC gain, input capacitance and amplify noise of the OTA schematic."""
    log = simulate(folder, "ota", "OTA in amplify for the model",
                   includes(header, netlist, ROOT / "benches" / "model_ota.sp"))
    found = figures(log, ["cm_offset_mv", "dc_gain_db", "cin_ff", "amplify_noise_uv"])
    if abs(found["cm_offset_mv"]) > 200:
        raise MeasureError(f"the OTA's operating point is off by {found['cm_offset_mv']:.0f} mV of common mode")
    return found


def thresholds(folder, header, netlist):
    """The six thresholds of the sub-ADC, in V."""
    log = simulate(folder, "subadc", "sub-ADC thresholds for the model",
                   includes(header, netlist, ROOT / "benches" / "model_subadc.sp"))
    if "error:" in log:
        raise MeasureError("a threshold lies outside its search range")
    found = figures(log, [f"err_{name}_mv" for name in THRESHOLD_NAMES])
    return [nominal + found[f"err_{name}_mv"] * 1e-3 for nominal, name in zip(THRESHOLDS, THRESHOLD_NAMES)]


def core_record(folder, header, netlist, name, idle, ramp, warmup, full=1):
    """Conversions of the extracted core: zero input in the four configurations, then the full residues
    and the ramp if asked."""
    run = folder / name
    run.mkdir(exist_ok=True)
    spice_init(run, header)
    mode = "5 MS/s" if idle else "20 MS/s"
    body = includes(header, netlist) + f"\n.param idle={idle}\n.param ramp={ramp}\n.param full={full}\n"
    body += f".param warmup={warmup}\n"
    body += f".include {ROOT / 'benches' / 'model_core.sp'}"
    simulate(run, "core", f"extracted core at {mode}" + (" over the ramp" if ramp else " at zero input"), body)
    return post.conversions(measure.read_wave(run / "wave.txt"))


def zero_input_offsets(record):
    """Residue of the last zero-input conversion of each configuration, in V."""
    zero = np.abs(record["vin"]) < 1e-6
    offsets = []
    for k in range(4):
        chosen = np.nonzero(zero & (record["config"] == k))[0]
        if chosen.size == 0:
            raise MeasureError(f"configuration {k} has no zero-input conversion")
        offsets.append(float(record["output"][chosen[-1]]))
    return offsets


def full_residues(record):
    """Indices of the core run's full-residue conversions, D = +3 and -3 in every configuration."""
    chosen = np.nonzero(np.abs(np.abs(record["vin"]) - FULL_INPUT) < 1e-4)[0]
    if chosen.size != FULL_CONVERSIONS:
        raise MeasureError(f"the core run holds {chosen.size} full-residue conversions, not {FULL_CONVERSIONS}")
    code = record["code"][chosen]
    if np.any(code != np.where(record["vin"][chosen] > 0, 6, 0)):
        raise MeasureError("a full-residue conversion does not carry D = +3 above zero and D = -3 below")
    for k in range(4):
        if sorted(code[record["config"][chosen] == k]) != [0, 6]:
            raise MeasureError(f"configuration {k} lacks a full residue of each sign")
    return chosen


def model_residues(folder, name, stage_path, vin, config):
    """The stage model's code and residue at each input and configuration."""
    if not MATCH.exists():
        raise MeasureError(f"no compiled stage model at {MATCH}; run make model")
    inputs = folder / f"{name}_inputs.txt"
    inputs.write_text("".join(f"{level:.9e} {int(k)}\n" for level, k in zip(vin, config)))
    output = folder / f"{name}_model.txt"
    run = subprocess.run([str(MATCH), f"+inputs={inputs}", f"+out={output}", f"+stage_params={stage_path}"],
                         cwd=folder, capture_output=True, text=True)
    if run.returncode != 0 or not output.exists():
        raise MeasureError(f"the stage model failed: {(run.stdout + run.stderr).strip()[-300:]}")
    rows = np.loadtxt(output, ndmin=2)
    if rows.shape != (len(vin), 4):
        raise MeasureError(f"the stage model gave {rows.shape[0]} conversions for {len(vin)} inputs")
    return rows[:, 2], rows[:, 3]


def settling_fit(measured, finite, previous):
    """Fit of the measured full residues, offsets removed: ratio times the model's finite-gain residue,
    plus memory times the residue of the conversion before, plus a common offset."""
    measured, finite, previous = (np.asarray(values, dtype=float) for values in (measured, finite, previous))
    if measured.size == 0 or measured.shape != finite.shape or measured.shape != previous.shape:
        raise MeasureError(f"{measured.size} measured residues against {finite.size} of the model "
                           f"and {previous.size} before them")
    if not all(np.all(np.isfinite(values)) for values in (measured, finite, previous)):
        raise MeasureError("a full residue is not finite")
    if not (np.any(finite > 0.1) and np.any(finite < -0.1)):
        raise MeasureError("the full residues do not reach 0.1 V of both signs")
    design = np.column_stack([finite, previous, np.ones_like(finite)])
    if measured.size < 4 or np.linalg.cond(design) > 100:
        raise MeasureError("the full residues can't tell the settling from the memory and the offset")
    (ratio, memory, offset), *_ = np.linalg.lstsq(design, measured, rcond=None)
    if not 0.5 < ratio < 2:
        raise MeasureError(f"the core's full residues are {ratio:.4f} times the model's")
    return float(ratio), float(memory), float(offset)


def settling(folder, record, offsets, units, ota):
    """Settling factor of the amplify window, held at most 1, with the unclamped ratio and the memory
    of the last residue that the fit takes out.

    The extracted core's full residues, offsets removed, are compared with the model's own residue at
    the OTA schematic's gain, so the factor takes the core's loss against that gain. It never takes a
    gain above the OTA run's: the core is drawn and keeps its gain under a fault of the OTA schematic,
    and a factor above 1 would hand that gain back to the model."""
    chosen = full_residues(record)
    stage = {"gain": 10 ** (ota["dc_gain_db"] / 20), "cin": ota["cin_ff"] * 1e-15, "settle": 1.0,
             "vos": [0.0] * 4, "thresholds": THRESHOLDS, "noise_rms": 0.0}
    stage_path = folder / "finite_gain.stage"
    stage_file(stage_path, {net: value for net, (value, _, _) in units.items()}, stage, False, 1)
    config = record["config"][chosen]
    code, finite = model_residues(folder, "finite_gain", stage_path, record["vin"][chosen], config)
    if np.any(code != record["code"][chosen]):
        raise MeasureError("the model's stage code differs from the core's at a full residue")
    measured = record["output"][chosen] - np.asarray(offsets)[config.astype(int)]
    ratio, memory, _ = settling_fit(measured, finite, record["output"][chosen - 1])
    return min(1.0, ratio), ratio, memory


def trim_shift_mv(fast, idle):
    """Largest change of a configuration's offset less the mean of the four from 20 to 5 MS/s, in mV."""
    fast, idle = np.asarray(fast, dtype=float), np.asarray(idle, dtype=float)
    if fast.shape != (4,) or idle.shape != (4,) or not (np.all(np.isfinite(fast)) and np.all(np.isfinite(idle))):
        raise MeasureError("the offsets of both modes need four finite values each")
    return float(np.max(np.abs((fast - fast.mean()) - (idle - idle.mean()))) * 1e3)


def unit_capacitances(folder, header, netlist):
    """Each extracted unit's capacitance at this corner and its cap_cmim plate area in um2."""
    sizes = unit_caps.units(Path(netlist).read_text())
    (folder / "units.sp").write_text(unit_caps.deck(header, sizes))
    print("simulating the eight unit capacitors", flush=True)
    run = subprocess.run(["ngspice", "-b", "units.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "units.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasureError(f"ngspice exited with {run.returncode} on units.sp")
    values = unit_caps.simulated(run.stdout, len(sizes))
    return {net: (value, wiring, w * l * 1e12) for (net, (w, l, wiring)), value in zip(sizes.items(), values)}


def drawn_units(units, seed):
    """Unit capacitors with the kit's mismatch drawn on each cap_cmim, the wiring left as extracted."""
    rng = np.random.default_rng(seed)
    drawn = {}
    for net, (value, wiring, area) in units.items():
        drawn[net] = wiring + (value - wiring) * (1 + CAP_SIGMA_UM / math.sqrt(area) * rng.standard_normal())
    return drawn


def stage_file(path, caps, stage, noise_on, seed):
    lines = [f"cap_{net[4:]} {value:.9e}" for net, value in caps.items()]
    lines += [f"gain {stage['gain']:.9e}", f"cin {stage['cin']:.9e}", f"settle {stage['settle']:.9e}", "vref 0.5"]
    lines += [f"vos{k} {value:.9e}" for k, value in enumerate(stage["vos"])]
    lines += [f"threshold{j} {value:.9e}" for j, value in enumerate(stage["thresholds"])]
    lines += [f"noise_rms {stage['noise_rms']:.9e}", f"noise_on {int(noise_on)}", f"noise_seed {seed}"]
    Path(path).write_text("\n".join(lines) + "\n")


def run_model(folder, name, stage_path, options=()):
    """One run of the compiled model testbench; returns its log as columns."""
    if not MODEL.exists():
        raise MeasureError(f"no compiled model at {MODEL}; run make model")
    log_path = folder / f"{name}.txt"
    run = subprocess.run([str(MODEL), f"+stage_params={stage_path}", f"+out={log_path}", *options],
                         cwd=folder, capture_output=True, text=True)
    if run.returncode != 0 or not log_path.exists():
        raise MeasureError(f"the model run {name} failed: {(run.stdout + run.stderr).strip()[-300:]}")
    return read_log(log_path)


def read_log(path):
    """Columns of the model testbench's log, checked for a configuration that was not one-hot."""
    text = Path(path).read_text()
    match = re.match(r"# bad_cfg (\d+)\n", text)
    if not match:
        raise MeasureError(f"{path} does not begin with its configuration count")
    if int(match.group(1)) != 0:
        raise MeasureError(f"the stage saw {match.group(1)} configurations that were not one-hot")
    try:
        rows = np.loadtxt(path, comments="#", ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} has a line that is not numbers: {error}") from None
    if rows.size == 0 or rows.shape[1] != 7:
        raise MeasureError(f"{path} does not hold seven columns")
    names = ["conversion", "phase", "vin", "d1", "config", "b", "word"]
    return {name: rows[:, index] for index, name in enumerate(names)}


def corrections(log, configs=range(4)):
    """The correction c_k of each configuration, in quarter LSB, read back from the words after trim."""
    after = (log["phase"] == RAMP) | (log["phase"] == SINE)
    word = log["word"][after]
    unclipped = (word > 0) & (word < 2047)
    found = 4 * (64 * log["d1"][after] + log["b"][after]) - word
    result = []
    for k in configs:
        values = np.unique(found[unclipped & (log["config"][after] == k)])
        if values.size != 1:
            raise MeasureError(f"configuration {k} shows {values.size} corrections after trim")
        result.append(int(values[0]))
    return result


def mode_corrections(log, mode):
    """Corrections of a run, checked against its mode: none without the trim, configuration 0 alone
    with the swap held."""
    if mode not in MODES:
        raise MeasureError(f"no model mode {mode}")
    after = (log["phase"] == RAMP) | (log["phase"] == SINE)
    held = np.all(log["config"][after] == 0)
    if (mode == "held") != held:
        raise MeasureError(f"a {mode} run {'rotated' if mode == 'held' else 'held'} its configuration")
    trims = corrections(log, [0] if held else range(4))
    if mode != "trimmed" and any(trims):
        raise MeasureError(f"a {mode} run applied corrections {trims}")
    return trims


def converter_figures(log):
    """DNL on the 9-bit code and INL on the word over the ramp, SNDR on the word over the sine."""
    ramp = log["phase"] == RAMP
    sine = log["phase"] == SINE
    if sine.sum() != SINE_SAMPLES:
        raise MeasureError(f"the sine holds {sine.sum()} samples, not {SINE_SAMPLES}")
    dnl = linearity.dnl(linearity.code_of_word(log["word"][ramp]))
    inl = linearity.inl(log["vin"][ramp], log["word"][ramp])
    sndr = linearity.sndr_db(log["word"][sine] / 4, SINE_CYCLES)
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl))), sndr


def sampled_noise(temperature, sampled):
    """kT/C of the four units of a side, both sides, amplified by four to the residue, in V rms."""
    if sampled <= 0 or temperature <= -273.15:
        raise MeasureError(f"no kT/C for {sampled:g} F at {temperature:g} C")
    return 4 * math.sqrt(2 * BOLTZMANN * (temperature + 273.15) / sampled)


def block_parameters(folder, header, netlist, temperature):
    """Every stage parameter of the model at this corner."""
    ota = ota_parameters(folder, header, netlist)
    levels = thresholds(folder, header, netlist)
    units = unit_capacitances(folder, header, netlist)
    record = core_record(folder, header, netlist, "core_fast", 0, 0, WARM_UP_CONVERSIONS)
    fast = zero_input_offsets(record)
    settle, ratio, memory = settling(folder, record, fast, units, ota)

    sampled = sum(value for net, (value, _, _) in units.items() if net.startswith("bot_p"))
    ktc = sampled_noise(temperature, sampled)
    noise = math.hypot(ota["amplify_noise_uv"] * 1e-6, ktc)
    stage = {"gain": 10 ** (ota["dc_gain_db"] / 20), "cin": ota["cin_ff"] * 1e-15, "settle": settle,
             "settle_ratio": ratio, "memory": memory, "vos": fast, "thresholds": levels, "noise_rms": noise}
    return stage, units, ota, ktc


def print_parameters(stage, units, ota, ktc):
    print(f"ota_gain_db = {ota['dc_gain_db']:.3f}")
    print(f"ota_cin_ff = {ota['cin_ff']:.3f}")
    print_settling(stage)
    for net, (value, _, _) in units.items():
        print(f"unit_{net[4:]}_ff = {value * 1e15:.4f}")
    for k in range(4):
        print(f"vos{k}_mv = {stage['vos'][k] * 1e3:.4f}")
    spread = (max(stage["vos"]) - min(stage["vos"])) * 1e3
    print(f"vos_spread_mv = {spread:.4f}")
    for name, value in zip(THRESHOLD_NAMES, stage["thresholds"]):
        print(f"threshold_{name}_mv = {value * 1e3:.2f}")
    # ngspice has no periodic noise analysis, so both terms are estimates
    print("noise at the residue, an estimate: .noise of the OTA in amplify (1 kHz to 10 GHz) and kT/C of the sampling")
    print(f"noise_amplify_uv = {ota['amplify_noise_uv']:.1f}")
    print(f"noise_ktc_uv = {ktc * 1e6:.1f}")
    print(f"noise_residue_uv = {stage['noise_rms'] * 1e6:.1f}")


def print_settling(stage):
    # the factor is held at most 1, and the ratio behind it is printed unclamped
    print(f"settle_error_ppm = {(1 - stage['settle']) * 1e6:.1f}")
    print(f"settle_unclamped_ppm = {(1 - stage['settle_ratio']) * 1e6:.1f}")
    print(f"memory_ppm = {stage['memory'] * 1e6:.1f}")


def without_trim(log):
    """The run's words with its corrections taken out. The trim acts on the words alone, so these are
    exactly the words of the same run with the trim off."""
    untrimmed = dict(log)
    untrimmed["word"] = np.clip(4 * (64 * log["d1"] + log["b"]), 0, 2047)
    return untrimmed


def seed_runs(folder, stage, units, seeds, noise_on, mode="trimmed"):
    """Model runs over the seeds in one mode: DNL, INL and SNDR of each, and for trimmed runs with noise
    the same of their words with the corrections taken out."""
    results, untrimmed = [], []
    for seed in seeds:
        name = f"seed{seed:02d}" + ("" if noise_on else "_quiet") + ("" if mode == "trimmed" else f"_{mode}")
        stage_path = folder / f"{name}.stage"
        stage_file(stage_path, drawn_units(units, seed), stage, noise_on, seed)
        log = run_model(folder, name, stage_path, [f"+mode={mode}"])
        trims = mode_corrections(log, mode)
        results.append(converter_figures(log))
        line = (f"seed {seed:2d} {mode}{'' if noise_on else ' quiet'}: DNL {results[-1][0]:.3f} LSB, "
                f"INL {results[-1][1]:.3f} LSB, SNDR {results[-1][2]:.2f} dB, corrections {trims} quarter LSB")
        if mode == "trimmed" and noise_on:
            untrimmed.append(converter_figures(without_trim(log)))
            line += (f"; untrimmed DNL {untrimmed[-1][0]:.3f} LSB, INL {untrimmed[-1][1]:.3f} LSB, "
                     f"SNDR {untrimmed[-1][2]:.2f} dB")
        print(line, flush=True)
    return np.array(results), np.array(untrimmed)


def tone_trial(folder):
    """Trim runs with the calibration sine and with a tone at fs/4, on nominal stage parameters."""
    folder.mkdir(parents=True, exist_ok=True)
    units = {net: (UNIT, 0.0, 8.2 * 8.2) for net in unit_caps.UNITS}
    caps = "".join(f"cap_{net[4:]} {value:.9e}\n" for net, value in drawn_units(units, 1).items())

    # offsets of a quarter LSB apart, so that a right trim shows in the corrections
    offsets_lsb = [0.75, -0.5, 0.25, -1.0]
    offsets = "".join(f"vos{k} {value * 0.5 / 64:.9e}\n" for k, value in enumerate(offsets_lsb))
    print(f"configuration offsets {offsets_lsb} LSB at the residue, nominal stage otherwise", flush=True)
    cases = [("calibration sine, 1001 cycles in 16384, no offsets", 1001, ""),
             ("calibration sine, 1001 cycles in 16384", 1001, offsets),
             ("tone at fs/4, 4096 cycles in 16384", 4096, offsets)]
    for index, (title, cycles, extra) in enumerate(cases):
        stage_path = folder / f"tone{index}.stage"
        stage_path.write_text(caps + extra)
        log = run_model(folder, f"tone{index}", stage_path, [f"+cal_cycles={cycles}"])
        sndr = converter_figures(log)[2]
        print(f"{title}: corrections {corrections(log)} quarter LSB, SNDR {sndr:.2f} dB", flush=True)
    return 0


def print_offsets(offsets):
    """Each configuration's offset, the same less the mean of the four, and the common offset."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.shape != (4,) or not np.all(np.isfinite(offsets)):
        raise MeasureError("the offsets need four finite values")
    for k, value in enumerate(offsets):
        print(f"vos{k}_mv = {value * 1e3:.4f}")
    for k, value in enumerate(offsets - offsets.mean()):
        print(f"vos{k}_less_mean_mv = {value * 1e3:.4f}")
    print(f"vos_common_mv = {offsets.mean() * 1e3:.4f}")
    print(f"vos_spread_mv = {(offsets.max() - offsets.min()) * 1e3:.4f}")


OFFSET_NAMES = [f"vos{k}_less_mean_mv" for k in range(4)] + ["vos_common_mv"]


def offset_table(folder):
    """Offsets less their mean and the common offset of every sample run of the offsets bench."""
    runs = []
    for path in Path(folder).glob("*_sample_*"):
        match = re.fullmatch(r".*_sample_(\d+)", path.name)
        if match and path.is_dir():
            runs.append((int(match.group(1)), path))
    if not runs:
        raise MeasureError(f"no sample runs in {folder}")
    rows = []
    for seed, path in sorted(runs):
        log = path / "command.log"
        if not log.is_file():
            raise MeasureError(f"sample {seed} has no {log.name}")
        found = figures(log.read_text(), OFFSET_NAMES)
        rows.append([seed] + [found[name] for name in OFFSET_NAMES])
    return np.array(rows)


def print_offset_table(rows):
    print("seed   vos0 - mean  vos1 - mean  vos2 - mean  vos3 - mean  common (mV at the residue)")
    for row in rows:
        print(f"{int(row[0]):4d}  " + "  ".join(f"{value:+11.4f}" for value in row[1:5]) + f"  {row[5]:+9.3f}")
    spread = np.abs(rows[:, 1:5])
    worst = int(np.argmax(spread.max(axis=1)))
    print(f"largest |offset less mean|: {spread.max():.4f} mV, seed {int(rows[worst, 0])}")
    print(f"common offset: {rows[:, 5].min():+.3f} to {rows[:, 5].max():+.3f} mV over {len(rows)} seeds")


def signoff_run():
    """Corner folder, header and netlist of a command run of signoff."""
    for key in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        if not os.environ.get(key):
            raise MeasureError(f"{key} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    spice_init(folder, header)
    return folder, header, netlist


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tone", action="store_true",
                        help="compare a trim run on a tone at fs/4 with one on the calibration sine")
    parser.add_argument("--offsets", action="store_true",
                        help="print the configuration offsets of the extracted core at zero input alone")
    parser.add_argument("--offset-table", metavar="FOLDER",
                        help="tabulate the offsets of the sample runs of the offsets bench in FOLDER")
    options = parser.parse_args(argv)
    if options.tone:
        return tone_trial(ROOT / "build" / "model" / "tone")
    if options.offset_table:
        print_offset_table(offset_table(options.offset_table))
        return 0

    folder, header, netlist = signoff_run()
    if options.offsets:
        record = core_record(folder, header, netlist, "core_offsets", 0, 0, WARM_UP_CONVERSIONS, full=0)
        print_offsets(zero_input_offsets(record))
        return 0

    stage, units, ota, ktc = block_parameters(folder, header, netlist, float(os.environ["SIGNOFF_TEMP"]))
    print_parameters(stage, units, ota, ktc)

    before = child_seconds()
    noisy, untrimmed = seed_runs(folder, stage, units, SEEDS, True)
    quiet, _ = seed_runs(folder, stage, units, SEEDS, False)
    held, _ = seed_runs(folder, stage, units, SEEDS, True, "held")
    print(f"model runs: {child_seconds() - before:.1f} s of CPU", flush=True)
    print_converter(noisy, "")
    print(f"dnl_quiet_lsb = {linearity.worst(quiet[:, 0]):.4f}")
    print_converter(untrimmed, "_untrimmed")
    print_converter(held, "_held")
    return 0


def print_converter(results, suffix):
    print(f"dnl{suffix}_lsb = {linearity.worst(results[:, 0]):.4f}")
    print(f"inl{suffix}_lsb = {linearity.worst(results[:, 1]):.4f}")
    print(f"sndr{suffix}_db = {linearity.worst(results[:, 2], largest=False):.3f}")


if __name__ == "__main__":
    sys.exit(measure.run_command(main))
