#!/usr/bin/env python3
# ---------------------------------------------------------------
# plots.py   datasheet curves from the bench run folders
# ---------------------------------------------------------------
import argparse
import io
import math
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model_params import read_trim_gains  # noqa: E402
from thurs.model import compile_model, level_stimulus, run_model  # noqa: E402
from thurs.residue import MeasurementError  # noqa: E402
from thurs.spectrum import HARMONICS, coherent_spectrum, folded_bin, power_spectrum_dbfs  # noqa: E402

# ---------------------------------------------------------------
# Figure settings
# ---------------------------------------------------------------
SIZE_IN       = (6.4, 4.0)
TALL_SIZE_IN  = (6.4, 4.8)
DPI           = 100
FOOT_SIZE     = 6.5
FOOT_ROOM     = 0.06
PATH_COLOURS  = {"a": "tab:blue", "b": "tab:orange"}
LARGEST_PNG_B = 60_000
PALETTE       = 64

RAMP_LEVELS   = 801
RAMP_SPAN_V   = 0.4
TONE_KEYS     = ("mode", "fs", "fin", "amplitude", "samples")
SPAN_MHZ      = 20.0

# Stretched-phase timing of the settling deck (its measures read 0.1 ns before an edge)
STRETCH_START_NS  = 187.5
READ_20_NS        = 207.4
READ_25_NS        = 212.4
READ_END_NS       = 287.4
SETTLING_LIMIT_MV = 0.4
ZOOM_MV           = 1.0


class PlotError(Exception):
    pass


# ---------------------------------------------------------------
# Run folders and their files
# ---------------------------------------------------------------
def bench_folder(run, bench):
    """The one corner folder of a bench under a `signoff sim --out` folder."""
    corners = sorted(path for path in (Path(run) / "spec" / bench).glob("*") if path.is_dir())
    if len(corners) != 1:
        raise PlotError(f"{run}: expected one corner folder of bench {bench}, found {len(corners)}")
    return corners[0], corners[0].name


def netlist_kind(folder):
    """Extracted layout or schematic of the core, from the cells that signoff gave the run."""
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise PlotError(f"missing file {cells}")
    for line in cells.read_text().splitlines():
        if line.startswith("* thurs_core"):
            return "extracted core" if "extracted" in line else "schematic core"
    raise PlotError(f"{cells}: no thurs_core in the run")


def text_lines(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"missing file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise PlotError(f"empty file {path}")
    return lines


def number(text, path):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{path}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{path}: non-finite value {text!r}")
    return value


def read_parameters(path):
    """`name value` lines, integers kept as integers."""
    values = {}
    for fields in text_lines(path):
        if len(fields) != 2:
            raise PlotError(f"{path}: line {' '.join(fields)!r} is not `name value`")
        name, text = fields
        try:
            values[name] = int(text)
        except ValueError:
            values[name] = number(text, path)
    return values


def read_printed(path, names):
    """Figures printed as `name = value` in a run's log."""
    values = {}
    for fields in text_lines(path):
        if len(fields) == 3 and fields[1] == "=" and fields[0] in names:
            values[fields[0]] = number(fields[2], path)
    missing = [name for name in names if name not in values]
    if missing:
        raise PlotError(f"{path}: no {', '.join(missing)}")
    return values


def commit():
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                capture_output=True, text=True, check=True)
        changed = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", ".", ":(exclude)doc/*.png"], cwd=ROOT)
    except (OSError, subprocess.CalledProcessError) as problem:
        raise PlotError(f"no commit to name: {problem}") from None
    return result.stdout.strip() + ("+modified" if changed.returncode else "")


# ---------------------------------------------------------------
# Figure helpers
# ---------------------------------------------------------------
def figure(size=SIZE_IN, **grid):
    plt.style.use("default")
    return plt.subplots(figsize=size, dpi=DPI, **grid)


def footnote(fig, *lines):
    fig.text(0.01, 0.01, "\n".join(lines), fontsize=FOOT_SIZE, color="0.35", ha="left", va="bottom")


def save(fig, path):
    """PNG in a palette of PALETTE colours, which keeps the plots small."""
    buffer = io.BytesIO()
    fig.savefig(buffer, dpi=DPI, format="png")
    plt.close(fig)
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=PALETTE).save(path, optimize=True)
    size = Path(path).stat().st_size
    if size > LARGEST_PNG_B:
        raise PlotError(f"{Path(path).name} is {size} bytes, over {LARGEST_PNG_B}")
    return path


# ---------------------------------------------------------------
# Model run: parameters, picked codes and tone record
# ---------------------------------------------------------------
class ModelRun:
    def __init__(self, run):
        self.folder, self.corner = bench_folder(run, "model")
        self.netlist = netlist_kind(self.folder)
        printed = read_printed(self.folder / "command.log", ("trim_code_a", "trim_code_b", "sndr_db", "sfdr_dbc"))
        self.codes = {"a": int(printed["trim_code_a"]), "b": int(printed["trim_code_b"])}
        self.sndr_db, self.sfdr_dbc = printed["sndr_db"], printed["sfdr_dbc"]
        self.tone = read_parameters(self.folder / "tone_parameters.txt")
        read_parameters(self.folder / "trim_parameters.txt")
        for path, code in self.codes.items():
            if self.tone.get(f"trim_{path}") != code or not 0 <= code <= 127:
                raise PlotError(f"{self.folder}: tone record ran at trim_{path} = {self.tone.get(f'trim_{path}')}, "
                                f"command.log picked {code}")
        missing = [key for key in TONE_KEYS + ("gain_a", "gain_b", "noise_rms") if key not in self.tone]
        if missing:
            raise PlotError(f"{self.folder}/tone_parameters.txt: no {', '.join(missing)}")
        self.codes_record = self.read_codes()

    def read_codes(self):
        path = self.folder / "tone_codes.txt"
        lines = text_lines(path)
        if len(lines) != self.tone["samples"]:
            raise PlotError(f"{path}: {len(lines)} codes for {self.tone['samples']} samples")
        codes = []
        for index, fields in enumerate(lines):
            if len(fields) != 3 or fields[0] != str(index) or fields[1] not in ("a", "b"):
                raise PlotError(f"{path}: line {index + 1} is not `{index} path code`")
            try:
                codes.append(int(fields[2]))
            except ValueError:
                raise PlotError(f"{path}: line {index + 1} has no integer code") from None
        return codes

    def model_parameters(self):
        parameters = {name: value for name, value in self.tone.items() if name not in TONE_KEYS}
        parameters["noise_rms"] = 0.0
        return parameters


# ---------------------------------------------------------------
# Residue transfer
# ---------------------------------------------------------------
def read_residues(folder):
    """Agreement levels: path, level, decision, transistor and model residue in V, model less transistor in mV.

    The difference is the bench's own, from differences.txt, because residues.txt
    is rounded to 1 uV.
    """
    path = folder / "residues.txt"
    rows = []
    for fields in text_lines(path):
        if len(fields) != 5 or fields[0] not in ("a", "b") or fields[2] not in ("-1", "+0", "0", "+1", "1"):
            raise PlotError(f"{path}: line {' '.join(fields)!r} is not `path level decision transistor model`")
        rows.append((fields[0], number(fields[1], path), int(fields[2]),
                     number(fields[3], path), number(fields[4], path)))
    for path_name in ("a", "b"):
        if sum(row[0] == path_name for row in rows) < 2:
            raise PlotError(f"{path}: too few levels on path {path_name}")

    # differences.txt holds transistor less model in mV
    differences = folder / "differences.txt"
    listed = {}
    for fields in text_lines(differences):
        if len(fields) != 3 or fields[0] not in ("a", "b"):
            raise PlotError(f"{differences}: line {' '.join(fields)!r} is not `path level difference_mv`")
        listed[(fields[0], round(number(fields[1], differences), 3))] = number(fields[2], differences)
    if len(listed) != len(rows):
        raise PlotError(f"{differences}: {len(listed)} levels against {len(rows)} in residues.txt")
    table = []
    for path_name, level, decision, transistor, model in rows:
        difference = listed.get((path_name, round(level, 3)))
        if difference is None or abs(difference - 1e3 * (transistor - model)) > 2e-3:
            raise PlotError(f"{path}: path {path_name} at {level} V does not match differences.txt")
        table.append((path_name, level, decision, transistor, model, -difference))
    return table


def ramp_residues(model, work):
    ramp = np.linspace(-RAMP_SPAN_V, RAMP_SPAN_V, RAMP_LEVELS)
    # Each level is converted on A and then on B, and two warm-up conversions lead
    levels = [float(ramp[0])] * 2 + [float(level) for level in np.repeat(ramp, 2)]
    stimulus = dict(model.model_parameters(), trim_a=model.codes["a"], trim_b=model.codes["b"])
    stimulus.update(level_stimulus(levels))
    try:
        record = run_model(compile_model(work), stimulus, work, "ramp")[2:]
    except MeasurementError as problem:
        raise PlotError(f"ramp through the model: {problem}") from None
    if len(record) != 2 * RAMP_LEVELS:
        raise PlotError(f"ramp record holds {len(record)} conversions, expected {2 * RAMP_LEVELS}")
    curves = {}
    for path in ("a", "b"):
        samples = [sample for sample in record if sample.path == path]
        if len(samples) != RAMP_LEVELS or any(abs(s.vin - v) > 1e-9 for s, v in zip(samples, ramp)):
            raise PlotError(f"ramp record of path {path} does not follow the ramp")
        vin = np.array([s.vin for s in samples])
        residue = np.array([s.residue for s in samples])
        decision = np.array([s.decision for s in samples])
        # break the line where the decision steps
        steps = np.flatnonzero(np.diff(decision)) + 1
        curves[path] = (np.insert(vin, steps, np.nan), np.insert(residue, steps, np.nan))
    return curves


def plot_residue(model, agreement_run, work, out, stamp):
    folder, corner = bench_folder(agreement_run, "agreement")
    netlist = netlist_kind(folder)
    rows = read_residues(folder)
    curves = ramp_residues(model, work)

    fig, (transfer, error) = figure(TALL_SIZE_IN, nrows=2, sharex=True,
                                    gridspec_kw={"height_ratios": [3, 1.3]})
    for path in ("a", "b"):
        vin, residue = curves[path]
        transfer.plot(vin, residue, color=PATH_COLOURS[path], linewidth=2.4 if path == "a" else 1.0,
                      label=f"model, path {path.upper()} (code {model.codes[path]})")
    for path in ("a", "b"):
        mine = sorted((row for row in rows if row[0] == path), key=lambda row: row[1])
        transfer.plot([r[1] for r in mine], [r[3] for r in mine], "o", markersize=5, markerfacecolor="none",
                      color=PATH_COLOURS[path], label=f"transistors, path {path.upper()} (code 64)")
        error.plot([r[1] for r in mine], [r[5] for r in mine], "o-", markersize=4,
                   linewidth=0.8, color=PATH_COLOURS[path], label=f"path {path.upper()}")
    worst = max(abs(r[5]) for r in rows)

    transfer.set_ylabel("Residue (V)")
    transfer.set_xlim(-RAMP_SPAN_V, RAMP_SPAN_V)
    transfer.grid(True, linewidth=0.3)
    transfer.legend(fontsize=7, loc="upper left", ncol=2)
    transfer.set_title(f"Residue transfer at {model.corner}", fontsize=10)
    error.axhline(0.0, color="0.5", linewidth=0.6)
    error.set_xlabel("Differential input (V)")
    error.set_ylabel("Difference (mV)")
    error.grid(True, linewidth=0.3)
    error.legend(fontsize=7, loc="best", ncol=2)
    error.set_title(f"Model less transistors, both at code 64: largest {worst:.3f} mV", fontsize=8)
    fig.tight_layout(rect=(0, FOOT_ROOM, 1, 1))
    footnote(fig, f"Line: real-number model, parameters from the model bench at {model.corner} ({model.netlist}), "
                  "noise off.", f"Markers: transistors of the agreement bench at {corner} ({netlist}). {stamp}")
    return save(fig, out / "residue_transfer.png"), worst


# ---------------------------------------------------------------
# Output spectrum
# ---------------------------------------------------------------
def plot_spectrum(model, name, out, stamp):
    fs, fin = model.tone["fs"], model.tone["fin"]
    try:
        figures = coherent_spectrum(model.codes_record, fs, fin)
        frequencies, dbfs = power_spectrum_dbfs(model.codes_record, fs)
    except MeasurementError as problem:
        raise PlotError(f"{model.folder}/tone_codes.txt: {problem}") from None
    if abs(figures.sndr_db - model.sndr_db) > 0.01 or abs(figures.sfdr_dbc - model.sfdr_dbc) > 0.01:
        raise PlotError(f"{model.folder}: tone codes give SNDR {figures.sndr_db:.3f} dB and SFDR "
                        f"{figures.sfdr_dbc:.3f} dBc, command.log {model.sndr_db} and {model.sfdr_dbc}")

    points = figures.points
    marks = [("fin", figures.signal_bin), ("fs/2", points // 2), ("fs/2 - fin", figures.image.bin)]
    marks += [(f"HD{order}", folded_bin(order * figures.signal_bin, points)) for order in HARMONICS[:2]]

    fig, axes = figure()
    mhz = frequencies / 1e6
    axes.plot(mhz[1:], dbfs[1:], color="tab:blue", linewidth=0.6)
    floor = math.floor(np.percentile(dbfs[1:], 1) / 10) * 10 - 10
    for label, index in marks:
        axes.plot(mhz[index], dbfs[index], "v", color="tab:red", markersize=5)
        axes.annotate(f"{label}\n{dbfs[index]:.1f}", (mhz[index], dbfs[index]), textcoords="offset points",
                      xytext=(-3, 7) if index == points // 2 else (0, 7), ha="right" if index == points // 2 else "center", fontsize=7)
    axes.set_xlim(0, SPAN_MHZ)
    axes.set_ylim(floor, 15)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Power (dBFS)")
    axes.grid(True, linewidth=0.3)
    axes.set_title(f"Output spectrum at {model.corner}: SNDR {figures.sndr_db:.2f} dB, "
                   f"SFDR {figures.sfdr_dbc:.2f} dBc", fontsize=10)
    fig.tight_layout(rect=(0, FOOT_ROOM, 1, 1))
    footnote(fig, f"Model bench at {model.corner}: real-number model, parameters from the {model.netlist}.",
             f"Codes A {model.codes['a']} and B {model.codes['b']}, {points} points, fin {fin / 1e6:.3f} MHz. {stamp}")
    return save(fig, out / name), figures


# ---------------------------------------------------------------
# Settling of the stretched phase
# ---------------------------------------------------------------
def plot_settling(run, out, stamp):
    folder, corner = bench_folder(run, "settling")
    netlist = netlist_kind(folder)
    path = folder / "settling_wave.txt"
    rows = text_lines(path)
    if any(len(fields) != 2 for fields in rows):
        raise PlotError(f"{path}: expected two columns, time and vres")
    wave = np.array([[number(text, path) for text in fields] for fields in rows])
    time_ns, vres = 1e9 * wave[:, 0], wave[:, 1]
    if np.any(np.diff(time_ns) <= 0) or time_ns[-1] < READ_END_NS:
        raise PlotError(f"{path}: time is not rising or stops before {READ_END_NS} ns")

    printed = read_printed(folder / "run.log", ("error_mv", "error_50_mv"))
    final = np.interp(READ_END_NS, time_ns, vres)
    error_25 = 1e3 * abs(np.interp(READ_25_NS, time_ns, vres) - final)
    error_20 = 1e3 * abs(np.interp(READ_20_NS, time_ns, vres) - final)
    if abs(error_25 - printed["error_mv"]) > 1e-3 or abs(error_20 - printed["error_50_mv"]) > 1e-3:
        raise PlotError(f"{path}: the waveform gives {error_25:.4f} and {error_20:.4f} mV, "
                        f"run.log {printed['error_mv']} and {printed['error_50_mv']}")

    fig, (whole, zoom) = figure(TALL_SIZE_IN, nrows=2, gridspec_kw={"height_ratios": [1, 1]})
    shown = time_ns >= STRETCH_START_NS - 30
    whole.plot(time_ns[shown], vres[shown], color="tab:blue", linewidth=0.9)
    whole.axvspan(STRETCH_START_NS, READ_END_NS + 0.1, color="0.92", zorder=0)
    whole.text(STRETCH_START_NS + 40, 0.0, "stretched phase", fontsize=7, color="0.4")
    whole.set_ylabel("Residue (V)")
    whole.set_xlabel("Time (ns)")
    whole.grid(True, linewidth=0.3)
    whole.set_title(f"Residue settling at {corner}, 0.8 V step", fontsize=10)

    near = (time_ns >= READ_20_NS - 8) & (time_ns <= READ_25_NS + 3)
    zoom.plot(time_ns[near], 1e3 * (vres[near] - final), color="tab:blue", linewidth=0.9)
    zoom.axhspan(-SETTLING_LIMIT_MV, SETTLING_LIMIT_MV, color="tab:green", alpha=0.12, zorder=0)
    zoom.axhline(0.0, color="0.5", linewidth=0.6)
    for read_ns, error, label in ((READ_20_NS, error_20, "20 ns"), (READ_25_NS, error_25, "25 ns")):
        offset = 1e3 * (np.interp(read_ns, time_ns, vres) - final)
        zoom.axvline(read_ns, color="tab:red", linewidth=0.7, linestyle="--")
        zoom.plot(read_ns, offset, "o", color="tab:red", markersize=4)
        zoom.annotate(f"{label}: {error:.3f} mV", (read_ns, offset), textcoords="offset points",
                      xytext=(-4, 8), ha="right", fontsize=7)
    zoom.set_ylim(-ZOOM_MV, ZOOM_MV)
    zoom.set_xlabel("Time (ns)")
    zoom.set_ylabel("vres - final (mV)")
    zoom.grid(True, linewidth=0.3)
    zoom.set_title(f"Against the value at {READ_END_NS:.1f} ns, shaded band ±{SETTLING_LIMIT_MV} mV limit",
                   fontsize=8)
    fig.tight_layout(rect=(0, FOOT_ROOM, 1, 1))
    footnote(fig, f"Settling bench at {corner}, transistors ({netlist}, other blocks schematic), "
                  "differential output.", stamp)
    return save(fig, out / "settling.png"), (error_25, error_20)


# ---------------------------------------------------------------
# Trim gain
# ---------------------------------------------------------------
def plot_trim(run, out, stamp):
    folder, corner = bench_folder(run, "trim")
    netlist = netlist_kind(folder)
    try:
        table = read_trim_gains(folder / "trim_gain.txt")
    except (MeasurementError, OSError, ValueError) as problem:
        raise PlotError(f"{folder}/trim_gain.txt: {problem}") from None
    gains = {"a": (table["g_ap"] + table["g_an"]) / 2, "b": (table["g_bp"] + table["g_bn"]) / 2}
    if not all(np.all(np.isfinite(gain)) and np.all(gain > 1) for gain in gains.values()):
        raise PlotError(f"{folder}/trim_gain.txt: gains out of range")

    fig, axes = figure()
    codes = np.arange(128)
    for path, gain in gains.items():
        axes.plot(codes, gain, color=PATH_COLOURS[path], linewidth=1.2,
                  label=f"path {path.upper()}, {gain[0]:.4f} to {gain[127]:.4f}")
    axes.axhline(2.0, color="0.3", linewidth=0.8, linestyle="--", label="gain 2")
    axes.axvline(64, color="0.6", linewidth=0.6, linestyle=":")
    axes.set_xlim(0, 127)
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Closed-loop gain (V/V)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    axes.set_title(f"Gain against trim code at {corner}", fontsize=10)
    fig.tight_layout(rect=(0, FOOT_ROOM, 1, 1))
    footnote(fig, f"Trim bench of the core sign-off at {corner}, {netlist}, p and n halves averaged.", stamp)
    return save(fig, out / "trim_gain.png"), gains


# ---------------------------------------------------------------
# Main
# ---------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from signoff sim run folders")
    parser.add_argument("--model", required=True, help="model bench at tt")
    parser.add_argument("--worst", required=True, help="model bench at the corner of lowest SNDR")
    parser.add_argument("--agreement", required=True, help="agreement bench at tt")
    parser.add_argument("--settling", required=True, help="settling bench at tt")
    parser.add_argument("--trim", required=True, help="trim bench of signoff/thurs_core.toml at tt")
    parser.add_argument("--work", required=True, help="folder for the ramp run and the drafts")
    parser.add_argument("--out", required=True, help="folder of the finished PNGs")
    arguments = parser.parse_args()

    work = Path(arguments.work)
    out = Path(arguments.out)
    try:
        work.mkdir(parents=True, exist_ok=True)
        stamp = f"Commit {commit()}."
        typical, worst = ModelRun(arguments.model), ModelRun(arguments.worst)

        # every figure is drawn in the work folder first, so a failure leaves out/ as it was
        drafts = []
        path, difference = plot_residue(typical, arguments.agreement, work, work, stamp)
        drafts.append(path)
        path, tt_figures = plot_spectrum(typical, "spectrum_tt.png", work, stamp)
        drafts.append(path)
        path, worst_figures = plot_spectrum(worst, "spectrum_worst.png", work, stamp)
        drafts.append(path)
        path, settling = plot_settling(arguments.settling, work, stamp)
        drafts.append(path)
        path, gains = plot_trim(arguments.trim, work, stamp)
        drafts.append(path)

        out.mkdir(parents=True, exist_ok=True)
        for draft in drafts:
            shutil.copyfile(draft, out / draft.name)
    except (PlotError, OSError) as problem:
        print(f"plots: {problem}", file=sys.stderr)
        return 1

    print(f"sndr_{typical.corner}_db = {tt_figures.sndr_db:.3f}")
    print(f"sfdr_{typical.corner}_dbc = {tt_figures.sfdr_dbc:.3f}")
    print(f"sndr_{worst.corner}_db = {worst_figures.sndr_db:.3f}")
    print(f"sfdr_{worst.corner}_dbc = {worst_figures.sfdr_dbc:.3f}")
    print(f"residue_difference_mv = {difference:.4f}")
    print(f"settling_error_mv = {settling[0]:.4f}")
    print(f"settling_error_50_mv = {settling[1]:.4f}")
    for path, gain in gains.items():
        print(f"gain_{path}_code0 = {gain[0]:.5f}  gain_{path}_code64 = {gain[64]:.5f}  "
              f"gain_{path}_code127 = {gain[127]:.5f}")
    for draft in drafts:
        print(f"wrote {out / draft.name} ({(out / draft.name).stat().st_size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
