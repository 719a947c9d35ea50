"""Long records of the channel from the model, run outside CI by make.

    python3 scripts/records.py thd --runs DIR --log THD_LOG --doc MD --png PNG --command TEXT
    python3 scripts/records.py yield --runs DIR [--samples SAMPLES] --doc MD --png PNG --command TEXT
    python3 scripts/records.py crossings --runs DIR --transistors doc/crossings.md --doc MD --png PNG --command TEXT

DIR holds one folder a corner with the params.json that the model bench wrote there. SAMPLES holds the
typ_sample_N folders of the calibration_mismatch bench, each with the command.log of its run.
"""

import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import model
from crossings import ReportError, crossings, read_figures

CORNERS = ("typ", "slow", "fast")
TARGET_HZ = 1e6

# harmonics 2 to 10 against the fundamental, as the transistors' thd bench counts them
HARMONICS = 10
RECORD_PERIODS = 32
SETTLE_PERIODS = 2
SAMPLES_PER_PERIOD = 64
AMPLITUDES_MVPP = (10, 20, 50, 100, 150, 200, 250, 300, 400)
FREQUENCIES_KHZ = (10, 20, 30, 50, 70, 100, 150, 200, 300)
SPEC_POINT = (100, 100)
THD_LIMIT_PCT = 2.0
THD_STRETCH_PCT = 0.7
# the model's THD agrees with the transistors' when within this factor of it either way
THD_AGREEMENT = 2.0

DRAWS = 10000
SEED = 20251
NOISE_SEED = 20252
BANDS_PCT = (5.0, 2.0)
PERCENTILE = 99.7

AGREEMENT_PCT = 3.0
MODEL_FIGURES = ("f0_code0_mhz", "f0_code127_mhz", "f0_cal_mhz")


class RecordError(Exception):
    pass


# measurements

def thd_percent(samples, periods, harmonics=HARMONICS):
    """THD of a record that holds exactly `periods` whole periods, sampled evenly: harmonics 2 to
    `harmonics` against the fundamental, from the bins of a coherent FFT."""
    samples = np.asarray(samples, float)
    if samples.ndim != 1 or periods < 1 or len(samples) % periods:
        raise RecordError(f"a record of {samples.size} samples is not {periods} whole periods")
    if not np.all(np.isfinite(samples)):
        raise RecordError("the record holds a value that is not a number")
    if len(samples) // periods <= 2 * harmonics:
        raise RecordError(f"{len(samples) // periods} samples a period cannot hold harmonic {harmonics}")
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    fundamental = spectrum[periods]
    if fundamental <= 1e-12 * max(1.0, np.abs(samples).max()):
        raise RecordError("the record has no fundamental")
    rest = spectrum[[periods * order for order in range(2, harmonics + 1)]]
    return 100.0 * math.sqrt(float(np.sum(rest ** 2))) / float(fundamental)


def model_thd(channel, code, vpp_mv, freq_hz, periods=RECORD_PERIODS):
    """THD of vout from the model's large-signal state equations for a sine of vpp_mv at freq_hz about
    VDD/2, over `periods` whole periods after SETTLE_PERIODS of settling."""
    count = (SETTLE_PERIODS + periods) * SAMPLES_PER_PERIOD
    time = np.arange(count + 1) / (SAMPLES_PER_PERIOD * freq_hz)
    vin = channel.vdd / 2 + 0.5e-3 * vpp_mv * np.sin(2 * np.pi * freq_hz * time)
    vout = np.asarray(channel.transient(code, time, vin), float)
    if vout.shape != time.shape:
        raise RecordError(f"the model's transient returned {vout.shape} values for {time.shape} times")
    return thd_percent(vout[SETTLE_PERIODS * SAMPLES_PER_PERIOD:count], periods)


def thd_agreement(model_pct, transistor_pct):
    """Ratio of the model's THD to the transistors' and whether it lies within THD_AGREEMENT either way."""
    if not transistor_pct > 0 or not model_pct >= 0:
        raise RecordError(f"THD of {model_pct} against {transistor_pct} cannot be compared")
    ratio = model_pct / transistor_pct
    return ratio, 1 / THD_AGREEMENT <= ratio <= THD_AGREEMENT


def nearest_code(channel):
    f0 = np.array([channel.f0_hz(code) for code in range(128)])
    if not np.any(np.isfinite(f0)):
        raise RecordError("the model has no f0 at any code")
    code = int(np.nanargmin(np.abs(f0 - TARGET_HZ)))
    return code, float(f0[code])


def yield_figures(f0_hz, target_hz=TARGET_HZ):
    """Fractions of draws within each band of the target, and the 99.7th percentile of |error| in %. A
    draw without f0 counts as outside every band. The percentile is the draw at or above its rank, never
    an interpolation between two draws."""
    f0 = np.asarray(f0_hz, float)
    if f0.ndim != 1 or f0.size == 0:
        raise RecordError("no calibrated f0 to judge")
    error = np.abs(f0 / target_hz - 1.0) * 100.0
    missing = ~np.isfinite(error)
    error = np.where(missing, np.inf, error)
    figures = {"draws": int(f0.size), "no_f0": int(missing.sum()),
               "percentile_pct": float(np.percentile(error, PERCENTILE, method="higher"))}
    for band in BANDS_PCT:
        figures[f"within_{band:g}"] = float(np.mean(error <= band))
    signed = 100.0 * (f0[~missing] / target_hz - 1.0)
    figures["mean_pct"] = float(signed.mean()) if signed.size else float("nan")
    figures["sigma_pct"] = float(signed.std()) if signed.size else float("nan")
    return figures


SAMPLE_FOLDER = re.compile(r"^typ_sample_(\d+)$")
F0_LINE = re.compile(r"^\s*f0_cal_mhz\s*=\s*(\S+)\s*$")


def transistor_samples(folder):
    """Calibrated f0 in Hz of each mismatch sample of the transistors, by sample number, from the
    f0_cal_mhz line of its command.log. A sample whose run printed no f0 is None, so it counts as outside
    every band."""
    if not os.path.isdir(folder):
        raise RecordError(f"{folder}: no such folder")
    numbers = sorted(int(match.group(1)) for match in map(SAMPLE_FOLDER.match, os.listdir(folder)) if match)
    if not numbers:
        raise RecordError(f"{folder}: no typ_sample_N folders")
    samples = {}
    for number in numbers:
        log = os.path.join(folder, f"typ_sample_{number}", "command.log")
        if not os.path.isfile(log):
            raise RecordError(f"{log}: no such file")
        values = [match.group(1) for match in map(F0_LINE.match, open(log)) if match]
        if len(values) > 1:
            raise RecordError(f"{log}: {len(values)} f0_cal_mhz lines")
        try:
            samples[number] = float(values[0]) * 1e6 if values else None
        except ValueError:
            raise RecordError(f"{log}: f0_cal_mhz is not a number: {values[0]}")
    return samples


def read_crossings_table(path):
    """Transistor figures of doc/crossings.md by (crossing, figure), from its table of rows."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such file")
    found = {}
    rows = 0
    for line in open(path):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 5 or not line.startswith("| ") or cells[0] in ("Crossing", "---"):
            continue
        rows += 1
        name, figure, value = cells[:3]
        if value:
            try:
                found[name, figure] = float(value)
            except ValueError:
                raise RecordError(f"{path}: {name} {figure} is not a number: {value}")
    if not rows:
        raise RecordError(f"{path}: no table of rows")
    return found


def load_channel(folder):
    path = os.path.join(folder, "params.json")
    try:
        return model.load(path)
    except model.ParamsError as error:
        raise RecordError(str(error))


def read_log(path):
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such file")
    lines = open(path).readlines()
    try:
        figures = read_figures(lines)
    except ReportError as error:
        raise RecordError(f"{path}: {error}")
    failed = [line.strip() for line in lines if re.match(r"^\w+ \w+: the (command|deck) of bench", line.strip())]
    return figures, failed


# records

def model_version():
    """The last commit that changed the model or its fit, or 'unknown' outside a git checkout."""
    try:
        text = subprocess.run(["git", "log", "-1", "--format=%h %cs", "--", "model", "scripts/model_fit.py",
                               "scripts/bench.py", "benches"], cwd=ROOT, capture_output=True, text=True,
                              timeout=30).stdout.strip()
    except (OSError, subprocess.SubprocessError):
        text = ""
    return text or "unknown"


def header(command, title):
    return [f"This file is generated by `{command}` (scripts/records.py) and is not edited by hand.", "",
            f"# {title}", "", f"Model and model bench as of commit {model_version()}.", ""]


def thd_record(args):
    failures = []
    channels = {}
    for corner in CORNERS:
        try:
            channels[corner] = load_channel(os.path.join(args.runs, corner))
        except RecordError as error:
            failures.append(f"{corner}: no model ({error})")
    try:
        transistor, failed_runs = read_log(args.log)
        failures += failed_runs
    except RecordError as error:
        transistor = {}
        failures.append(f"transistors' THD: {error}")

    codes, amplitude, frequency, point = {}, {}, {}, {}
    for corner, channel in channels.items():
        try:
            codes[corner] = nearest_code(channel)
            code = codes[corner][0]
            amplitude[corner] = [model_thd(channel, code, vpp, SPEC_POINT[1] * 1e3) for vpp in AMPLITUDES_MVPP]
            frequency[corner] = [model_thd(channel, code, SPEC_POINT[0], khz * 1e3) for khz in FREQUENCIES_KHZ]
            own = transistor.get(("thd", corner), {}).get("code_ac")
            if own is not None:
                point[corner] = (int(own), model_thd(channel, int(own), SPEC_POINT[0], SPEC_POINT[1] * 1e3))
        except (RecordError, ValueError, FloatingPointError) as error:
            failures.append(f"{corner}: the model's THD failed ({error})")
            amplitude.pop(corner, None)
            frequency.pop(corner, None)

    lines = header(args.command, "THD records of the model")
    lines += [
        "THD is computed from the model's large-signal state equations in the square-root domain "
        "(Channel.transient), driven by a sine about VDD/2 at the code nearest 1 MHz by the model's own f0 "
        f"(done high). Each record is {RECORD_PERIODS} whole periods after {SETTLE_PERIODS} periods of settling, "
        f"sampled {SAMPLES_PER_PERIOD} times a period, so the FFT is coherent, and harmonics 2 to {HARMONICS} are "
        "counted against the fundamental, as in the transistors' thd bench. The parameters of each corner are "
        f"the params.json of the model bench run at that corner (`signoff sim signoff/lift.toml model`, "
        f"in {args.runs}/CORNER). Every THD figure in the first two tables comes from the model.", ""]
    lines += ["## Codes", "", "| Corner | Code nearest 1 MHz (model) | Model f0 at that code (MHz) |", "|---|---|---|"]
    for corner in CORNERS:
        if corner in codes:
            lines.append(f"| {corner} | {codes[corner][0]} | {codes[corner][1] / 1e6:.4f} |")
        else:
            lines.append(f"| {corner} | failed | |")
    lines += ["", f"## THD against amplitude at {SPEC_POINT[1]} kHz (model, %)", "",
              "| Amplitude (mVpp) | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 1) + "|"]
    for index, vpp in enumerate(AMPLITUDES_MVPP):
        cells = [f"{amplitude[corner][index]:.3f}" if corner in amplitude else "failed" for corner in CORNERS]
        lines.append(f"| {vpp} | " + " | ".join(cells) + " |")
    lines += ["", f"## THD against frequency at {SPEC_POINT[0]} mVpp (model, %)", "",
              "| Frequency (kHz) | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 1) + "|"]
    for index, khz in enumerate(FREQUENCIES_KHZ):
        cells = [f"{frequency[corner][index]:.3f}" if corner in frequency else "failed" for corner in CORNERS]
        lines.append(f"| {khz} | " + " | ".join(cells) + " |")

    lines += ["", "## Model against the transistors at 100 mVpp and 100 kHz", "",
              "The transistors' figures are from `signoff sim signoff/lift.toml thd` at each corner (the whole "
              "channel with the drawn core extracted and the other blocks on their schematics, 2 periods, "
              f"log {args.log}). The model is run at the transistors' own code for this row.", "",
              "| Corner | Code | Transistors, extracted core (%) | Model (%) | Model over transistors | "
              f"Agreement (within a factor of {THD_AGREEMENT:g}) | "
              f"Transistors against {THD_LIMIT_PCT:g} % ({THD_STRETCH_PCT:g} % stretch at typ) |", "|---|---|---|---|---|---|---|"]
    misses = []
    points = {}
    for corner in CORNERS:
        measured = transistor.get(("thd", corner), {}).get("thd_pct")
        if corner not in point or measured is None:
            lines.append(f"| {corner} | | {'' if measured is None else f'{measured:.3f}'} | "
                         f"{'' if corner not in point else f'{point[corner][1]:.3f}'} | | not compared | |")
            failures.append(f"{corner}: no comparison at the specification's point "
                            f"({'no transistor figure' if measured is None else 'no model figure'})")
            continue
        code, value = point[corner]
        limit = THD_STRETCH_PCT if corner == "typ" else THD_LIMIT_PCT
        status = "met" if measured <= limit else "missed"
        if status == "missed":
            misses.append(f"{corner}: the transistors' THD is above {limit:g} % at the specification's point")
        ratio, agrees = thd_agreement(value, measured)
        if not agrees:
            misses.append(f"{corner}: the model's THD is {ratio:.3g} times the transistors' at the specification's "
                          "point, outside a factor of 2, so the model's THD figures do not stand for the transistors "
                          "at this corner")
        points[corner] = measured
        lines.append(f"| {corner} | {code} | {measured:.3f} | {value:.3f} | {ratio:.3g} | "
                     f"{'agrees' if agrees else 'disagrees'} | {status} |")

    over = []
    for corner in CORNERS:
        for vpp, value in zip(AMPLITUDES_MVPP, amplitude.get(corner, [])):
            if value > THD_LIMIT_PCT:
                over.append(f"{corner} at {vpp} mVpp ({value:.2f} %)")
    lines += ["", "## Misses and failures", ""]
    if over:
        lines.append("The model's THD passes 2 % at: " + ", ".join(over) + ". The specification's limit stands "
                     "at 100 mVpp only, so these are recorded and judge nothing.")
        lines.append("")
    entries = misses + failures
    lines += [f"- {entry}" for entry in entries] if entries else ["No run failed, and the model agrees with the "
                                                                 "transistors at every corner."]
    write(args.doc, lines)
    plot_thd(args.png, amplitude, frequency, points)
    return 1 if failures else 0


def yield_record(args):
    failures = []
    results = {}
    for corner in CORNERS:
        try:
            channel = load_channel(os.path.join(args.runs, corner))
        except RecordError as error:
            failures.append(f"{corner}: no model ({error})")
            continue
        try:
            results[corner] = {mode: calibrated(channel, args.draws, noise) for mode, noise in
                               (("noise", True), ("quiet", False))}
            results[corner]["nominal"] = model.loop.calibrate(channel)
        except (RecordError, ValueError, FloatingPointError) as error:
            failures.append(f"{corner}: calibration of the draws failed ({error})")
            results.pop(corner, None)

    lines = header(args.command, "Calibration yield of the model")
    lines += [
        f"Each corner's channel is loaded from the params.json of its model bench run ({args.runs}/CORNER), and "
        f"{args.draws} mismatch samples are drawn from it (model.mismatch.draw, numpy seed {SEED}: DAC unit cells, "
        "the cells' averager offsets, the mean's offset and the comparator's offset). Each sample is calibrated "
        "by model.loop.calibrate, the search of lift_control (seven bits from the MSB, four tone periods a bit, "
        "votes at the strobes of the last two periods, three or four clear votes clear the bit, a 2:2 tie keeps "
        "it), and its f0 is the model's f0 at the final code with done high. The first rows add the output "
        f"noise of the noise bench's .noise estimate to each strobe (seed {NOISE_SEED}); the second rows leave it "
        "out, as the transistors' noiseless runs do. Every figure here comes from the model. How the model forms "
        "the levels at the strobes is described in doc/notes/lift_model.md, and model_crossings.md compares the "
        "model's calibrated f0 with the transistors' where both exist.", "",
        "| Corner | Noise at the strobes | Draws | Within 5 % | Within 2 % | 99.7th percentile of abs error (%) | "
        "Mean error (%) | Sigma (%) | Draws without f0 | Nominal code, f0 (MHz) |",
        "|---|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        if corner not in results:
            lines.append(f"| {corner} | | failed | | | | | | | |")
            continue
        code, f0 = results[corner]["nominal"]
        for mode in ("noise", "quiet"):
            figures = yield_figures(results[corner][mode][1])
            lines.append(
                f"| {corner} | {'yes' if mode == 'noise' else 'no'} | {figures['draws']} | "
                f"{100 * figures['within_5']:.2f} % | {100 * figures['within_2']:.2f} % | "
                f"{figures['percentile_pct']:.2f} | {figures['mean_pct']:+.2f} | {figures['sigma_pct']:.2f} | "
                f"{figures['no_f0']} | {code}, {f0 / 1e6:.4f} |")
            if figures["within_5"] < 1.0:
                failures.append(f"{corner} ({'with' if mode == 'noise' else 'without'} noise): "
                                f"{round((1 - figures['within_5']) * figures['draws'])} of {figures['draws']} "
                                "draws calibrate outside 5 %")
    if args.samples:
        lines += transistor_comparison(args.samples, results.get("typ"), failures)
    lines += ["", "![calibrated f0 over the mismatch draws](../yield.png)", "", "## Misses and failures", ""]
    lines += [f"- {entry}" for entry in failures] if failures else ["None."]
    write(args.doc, lines)
    plot_yield(args.png, {corner: results[corner]["noise"][1] for corner in results})
    return 1 if any("failed" in entry or "no model" in entry for entry in failures) else 0


def transistor_comparison(folder, typ, failures):
    """The transistors' mismatch samples at typ beside the model's noiseless draws at typ."""
    lines = ["", "## Against the transistors' mismatch samples", "",
             f"The transistors' samples are the runs of the calibration_mismatch bench in {folder}: the whole "
             "channel with the drawn core extracted, the logic in the loop, and the kit's mismatch sections on, "
             "each sample calibrating with its own offsets and its f0 read from the tones after done. The model's "
             "column is the noiseless row of typ above.", "",
             "| | Samples | Within 5 % | Least f0 (MHz) | Greatest f0 (MHz) | Mean error (%) | Sigma (%) |",
             "|---|---|---|---|---|---|---|"]
    try:
        samples = transistor_samples(folder)
    except RecordError as error:
        failures.append(f"transistor samples: {error}")
        return lines + ["| transistors | failed | | | | | |"]
    f0 = np.array([np.nan if value is None else value for value in samples.values()])
    rows = [("transistors", f0)]
    if typ is not None:
        rows.append(("model", np.asarray(typ["quiet"][1], float)))
    for name, values in rows:
        figures = yield_figures(values)
        found = values[np.isfinite(values)]
        least, greatest = (f"{found.min() / 1e6:.4f}", f"{found.max() / 1e6:.4f}") if found.size else ("", "")
        lines.append(f"| {name} | {figures['draws']} | {100 * figures['within_5']:.1f} % | {least} | {greatest} | "
                     f"{figures['mean_pct']:+.2f} | {figures['sigma_pct']:.2f} |")
    missing = [number for number, value in samples.items() if value is None]
    if missing:
        failures.append("transistor samples without f0: " + ", ".join(str(number) for number in missing))
    return lines


def calibrated(channel, draws, noise):
    rng = np.random.default_rng(SEED)
    noise_rng = np.random.default_rng(NOISE_SEED) if noise else None
    codes = np.empty(draws, int)
    f0 = np.empty(draws)
    for index in range(draws):
        codes[index], f0[index] = model.loop.calibrate(model.mismatch.draw(channel, rng), noise_rng)
    return codes, f0


def crossings_record(args):
    failures = []
    try:
        transistor = read_crossings_table(args.transistors)
    except RecordError as error:
        transistor = {}
        failures.append(f"transistors' crossings: {error}")
    if args.log:
        try:
            failures += read_log(args.log)[1]
        except RecordError as error:
            failures.append(f"model runs: {error}")
    names = [name for name, *_ in crossings()]
    found, missing = {}, []
    for name in names:
        folder = os.path.join(args.runs, name)
        if not os.path.isdir(folder):
            missing.append(name)
            continue
        try:
            channel = load_channel(folder)
            found[name] = {"f0_code0_mhz": channel.f0_hz(0) / 1e6, "f0_code127_mhz": channel.f0_hz(127) / 1e6,
                           "f0_cal_mhz": model.loop.calibrate(channel)[1] / 1e6}
        except (RecordError, ValueError, FloatingPointError) as error:
            failures.append(f"{name}: {error}")

    lines = header(args.command, "The model at the crossings of the box")
    lines += [
        "The model bench runs at each crossing listed below (`signoff sim` of the crossings' configuration that "
        f"scripts/crossings.py writes, in {args.runs}/CROSSING), and the model built from each run's params.json "
        "gives f0 at codes 0 and 127 with done high and the calibrated f0 of model.loop.calibrate without "
        f"mismatch. They are compared with the transistors' figures of {args.transistors} (drawn core extracted, "
        "other blocks on their schematics) wherever both exist; the transistors give code 0 at iref 5.5 uA, code "
        f"127 at 4.5 uA and the calibrated f0 at four crossings only. A difference above {AGREEMENT_PCT:g} % "
        "(the specification's bound for the model's f0) is a miss.", "",
        "| Crossing | Figure | Transistors (MHz) | Model (MHz) | Model less transistors (%) | Agreement |",
        "|---|---|---|---|---|---|"]
    compared = []
    for name in names:
        for figure in MODEL_FIGURES:
            value = found.get(name, {}).get(figure)
            measured = transistor.get((name, figure))
            if value is None or measured is None:
                continue
            difference = 100.0 * (value / measured - 1.0)
            status = "met" if abs(difference) <= AGREEMENT_PCT else "missed"
            compared.append((name, figure, measured, value, difference))
            if status == "missed":
                failures.append(f"{name} {figure}: the model is {difference:+.2f} % off the transistors")
            lines.append(f"| {name} | {figure} | {measured:.4g} | {value:.4g} | {difference:+.2f} | {status} |")
    if not compared:
        failures.append("no crossing has both a model figure and a transistor figure")
    lines += ["", "## Model figures where the transistors have none", "",
              "| Crossing | f0 at code 0 (MHz) | f0 at code 127 (MHz) | Calibrated f0 (MHz) |", "|---|---|---|---|"]
    for name in names:
        if name in found:
            values = found[name]
            lines.append(f"| {name} | {values['f0_code0_mhz']:.4g} | {values['f0_code127_mhz']:.4g} | "
                         f"{values['f0_cal_mhz']:.4g} |")
    lines += ["", "## Crossings not run", ""]
    lines.append(", ".join(missing) + "." if missing else "None.")
    lines += ["", "## Misses and failures", ""]
    lines += [f"- {entry}" for entry in failures] if failures else ["None."]
    write(args.doc, lines)
    plot_crossings(args.png, compared)
    return 1 if not compared else 0


# output

def write(path, lines):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def figure_axes(columns):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(1, columns, figsize=(4.2 * columns, 3.0), dpi=100)
    return plt, figure, np.atleast_1d(axes)


def plot_thd(path, amplitude, frequency, points):
    plt, figure, axes = figure_axes(2)
    for index, corner in enumerate(CORNERS):
        color = f"C{index}"
        if corner in amplitude:
            axes[0].plot(AMPLITUDES_MVPP, amplitude[corner], marker="o", markersize=3, color=color,
                         label=f"{corner}, model")
        if corner in frequency:
            axes[1].plot(FREQUENCIES_KHZ, frequency[corner], marker="o", markersize=3, color=color,
                         label=f"{corner}, model")
        if corner in points:
            axes[0].plot(SPEC_POINT[0], points[corner], "x", color=color, label=f"{corner}, extracted core")
            axes[1].plot(SPEC_POINT[1], points[corner], "x", color=color)
    axes[0].set(xlabel="amplitude (mVpp) at 100 kHz", ylabel="THD (%)", xscale="log", yscale="log")
    axes[1].set(xlabel="frequency (kHz) at 100 mVpp", ylabel="THD (%)", xscale="log", yscale="log")
    for axis in axes:
        axis.axhline(THD_LIMIT_PCT, color="grey", linestyle="--", linewidth=0.8)
        axis.grid(True, linewidth=0.3)
        if axis.get_legend_handles_labels()[0]:
            axis.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_yield(path, f0_by_corner):
    plt, figure, axes = figure_axes(1)
    bins = np.linspace(-8, 8, 81)
    for corner, f0 in f0_by_corner.items():
        error = 100.0 * (np.asarray(f0) / TARGET_HZ - 1.0)
        axes[0].hist(np.clip(error[np.isfinite(error)], -8, 8), bins=bins, histtype="step", label=corner)
    for band in BANDS_PCT:
        for sign in (-1, 1):
            axes[0].axvline(sign * band, color="grey", linestyle="--" if band == 5 else ":", linewidth=0.8)
    axes[0].set(xlabel="calibrated f0 less 1 MHz (%), model", ylabel="draws")
    axes[0].set_title("mismatch draws, noise at the strobes", fontsize=9)
    if f0_by_corner:
        axes[0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_crossings(path, compared):
    plt, figure, axes = figure_axes(1)
    for index, figure_name in enumerate(MODEL_FIGURES):
        points = [(measured, value) for _, name, measured, value, _ in compared if name == figure_name]
        if points:
            measured, value = zip(*points)
            axes[0].plot(measured, 100.0 * (np.array(value) / np.array(measured) - 1.0), "o", label=figure_name)
    for sign in (-1, 1):
        axes[0].axhline(sign * AGREEMENT_PCT, color="grey", linestyle="--", linewidth=0.8)
    axes[0].set(xlabel="transistors' f0 (MHz)", ylabel="model less transistors (%)")
    axes[0].grid(True, linewidth=0.3)
    if compared:
        axes[0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(prog="records.py")
    parser.add_argument("record", choices=("thd", "yield", "crossings"))
    parser.add_argument("--runs", required=True)
    parser.add_argument("--doc", required=True)
    parser.add_argument("--png", required=True)
    parser.add_argument("--command", required=True)
    parser.add_argument("--log")
    parser.add_argument("--transistors")
    parser.add_argument("--samples")
    parser.add_argument("--draws", type=int, default=DRAWS)
    args = parser.parse_args(argv[1:])
    if args.record == "thd" and not args.log:
        parser.error("thd needs --log")
    if args.record == "crossings" and not args.transistors:
        parser.error("crossings needs --transistors")
    record = {"thd": thd_record, "yield": yield_record, "crossings": crossings_record}[args.record]
    status = record(args)
    print(f"records: wrote {args.doc} and {args.png}" + ("; failures recorded there" if status else ""))
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
