# ---------------------------------------------------------------
# model_params.py   model parameters from block runs at a corner
# ---------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import stage  # noqa: E402
from thurs.ngspice import Session, block_deck, run_batch  # noqa: E402
from thurs.residue import MeasurementError, REFERENCE_V, fit_paths  # noqa: E402

# ---------------------------------------------------------------
# Timing of the stage bench's clock
# ---------------------------------------------------------------
# The residue is read 0.1 ns before the next edge. The first 3 ns of each phase
# go to the gaps, the input switches, the decision and the DAC, which the plan's
# phase budget allows at ss_cold, so the loop settles for the rest.
PHASE_START_NS = 3.0
SETTLE_TIME_S = (stage.PERIOD_NS - PHASE_START_NS - stage.SETTLE_READ_NS) * 1e-9

# Switch bench at a coarser step: TMAX 25 ps and reltol 1e-4 moved its
# resistances by 0.02 ohm and its delays by 0.01 ps at tt, in a third of the time.
SWITCH_EDITS = (
    (".option method=gear reltol=1e-5 vntol=1e-7", ".option method=gear reltol=1e-4 vntol=1e-6"),
    ("tran 5p 42n", "tran 5p 42n 0 25p"),
)
SWITCH_LEVELS_V = (0.4, 0.5, 0.6, 0.7, 0.8)

# The stability deck turned into a step of the amplifying configuration: its CS
# plates are split by side and stepped by +-0.4 V through 50 ohm, so the OTA
# must move its outputs by 0.8 V. The slew rate is the fastest slope between
# 20% and 80% of the step, after the kick of the summing nodes. The
# operating-point servos become 1 Mohm resistors, because a 1e15 H inductor
# stops the transient at its first step. They still hold the operating point,
# which at ff_hot latched with 1 Tohm, and move the output by under 20 mV in
# the 14 ns after the step.
STEP_V = 0.8
STEP_EDITS = (
    ("xcsp   sump   dac    cap_cmim w=18u l=18u",
     "xcsp   sump   dacp   cap_cmim w=18u l=18u\n"
     f"vdacp  dacps  0      pulse(0.6 {0.6 + STEP_V / 2} 2n 50p 50p 30n 60n)\nrdacp  dacps  dacp   50"),
    ("xcsn   sumn   dac    cap_cmim w=18u l=18u",
     "xcsn   sumn   dacn   cap_cmim w=18u l=18u\n"
     f"vdacn  dacns  0      pulse(0.6 {0.6 - STEP_V / 2} 2n 50p 50p 30n 60n)\nrdacn  dacns  dacn   50"),
    ("ldcp   dcsp   sump   1e15", "rdcp   dcsp   sump   1e6"),
    ("ldcn   dcsn   sumn   1e15", "rdcn   dcsn   sumn   1e6"),
    ("ldcc   dccmc  xcmfb.cmc 1e15", "rdcc   dccmc  xcmfb.cmc 1e6"),
    ("ldpa   dcp1a  xota.p1a  1e15", "rdpa   dcp1a  xota.p1a  1e6"),
    ("ldpb   dcp1b  xota.p1b  1e15", "rdpb   dcp1b  xota.p1b  1e6"),
    (".control", "\n".join([
        ".control",
        "set num_threads=1",
        "save voutp voutn",
        "tran 5p 16n 0 10p",
        "let vstep = v(voutp) - v(voutn) - (v(voutp)[0] - v(voutn)[0])",
        f"meas tran tstep20 when vstep = {-0.2 * STEP_V} fall = 1",
        f"meas tran tstep80 when vstep = {-0.8 * STEP_V} fall = 1",
        "let dstep = deriv(vstep)",
        "meas tran fastest min dstep from = $&tstep20 to = $&tstep80",
        "let slew_v_per_ns = -fastest * 1e-9",
        'echo "slew_v_per_ns = $&slew_v_per_ns"',
        "wrdata $inputdir/step.txt vstep",
        "quit"])),
)
SWITCH_COMMON_V = 0.6


def sub_folder(folder, name):
    path = Path(folder) / name
    path.mkdir(parents=True, exist_ok=True)
    return path


def block_run(folder, bench, names, edits=()):
    deck = block_deck(ROOT / "benches" / f"{bench}.sp", os.environ["SIGNOFF_HEADER"],
                      os.environ["SIGNOFF_NETLIST"], ROOT, sub_folder(folder, bench), edits)
    return run_batch(deck, names), deck.parent


# ---------------------------------------------------------------
# Gain, DAC step, offsets and memory of each path
# ---------------------------------------------------------------
def stage_parameters(folder, supply, temperature):
    """The stage bench's 8 levels a path at codes 64, at the corner's supply and temperature."""
    folder = sub_folder(folder, "stage")
    plan = stage.sample_plan(len(stage.LEVELS_A))
    deck = stage.write_deck(folder, plan)
    session = Session(deck, folder / "stage_ngspice.log")
    try:
        session.command(["set num_threads=1"])
        samples, _ = stage.simulate(session, plan, "m", (stage.TRIM_MIDDLE, stage.TRIM_MIDDLE),
                                    supply, temperature)
    finally:
        status = session.close()
    if status != 0:
        raise MeasurementError(f"ngspice exited with {status}")

    fits = fit_paths(samples)
    parameters = {}
    for path in ("a", "b"):
        fit = fits[path]
        parameters[f"gain_{path}"] = fit.gain
        parameters[f"dac_{path}"] = fit.dac_step_v
        parameters[f"offset_{path}"] = (fit.offsets_v[1] + fit.offsets_v[-1]) / 2.0
        parameters[f"zero_offset_{path}"] = fit.zero_offset_v
        parameters[f"memory_{path}"] = fit.memory
        parameters[f"decision_memory_{path}"] = fit.decision_memory_v
    return parameters, samples


# ---------------------------------------------------------------
# Trim step of each path from the extracted arrays
# ---------------------------------------------------------------
def trim_parameters(folder):
    _, run_folder = block_run(folder, "trim", ["step_nominal_pct"])
    table = read_trim_gains(run_folder / "trim_gain.txt")
    parameters = {}
    for path, (positive, negative) in (("a", ("g_ap", "g_an")), ("b", ("g_bp", "g_bn"))):
        gain = (table[positive] + table[negative]) / 2.0
        parameters[f"trim_step_{path}"] = (gain[0] - gain[127]) / 127.0 / gain[64]
    return parameters


def read_trim_gains(path):
    """ngspice's printed table: index, then the columns named in its header."""
    rows, names = [], None
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields[:1] == ["Index"]:
            names = fields[1:]
            continue
        if names and fields and fields[0].isdigit():
            rows.append([float(value) for value in fields[1:]])
    if not names or len(rows) != 128 or any(len(row) != len(names) for row in rows):
        raise MeasurementError(f"{Path(path).name}: expected 128 rows of {names}")
    columns = np.array(rows).T
    return {name: columns[index] for index, name in enumerate(names)}


# ---------------------------------------------------------------
# Closed loop, tracking, comparators and noise
# ---------------------------------------------------------------
def loop_parameters(folder):
    """Two-pole closed loop with the measured crossover and phase margin, and the slew rate."""
    values, _ = block_run(folder, "stability", ["margin_deg", "beta_fu_mhz"])
    parameters = two_pole(values["beta_fu_mhz"] * 1e6, values["margin_deg"])
    step, _ = block_run(sub_folder(folder, "step"), "stability", ["slew_v_per_ns"], STEP_EDITS)
    parameters["slew"] = step["slew_v_per_ns"] * 1e9
    return parameters


def two_pole(crossover_hz, margin_deg):
    """Closed-loop natural frequency and damping of L(s) = K / (s (1 + s/p2))."""
    if not (crossover_hz > 0 and 0 < margin_deg < 90):
        raise MeasurementError(f"no two-pole loop for {crossover_hz} Hz and {margin_deg} deg")
    crossover = 2 * math.pi * crossover_hz
    pole = crossover * math.tan(math.radians(margin_deg))
    gain = crossover * math.sqrt(1 + (crossover / pole) ** 2)
    natural = math.sqrt(gain * pole)
    return {"wn": natural, "zeta": pole / (2 * natural)}


def switch_parameters(folder):
    """Input switch resistance against level, and the capacitance behind its tracking delay."""
    _, run_folder = block_run(folder, "switch", ["input_ron_max_ohm"], SWITCH_EDITS)
    resistance, delay = [], []
    for line in (run_folder / "run.log").read_text().splitlines():
        if line.startswith("level ") and " input " in line:
            words = line.replace(",", "").split()
            resistance.append(float(words[words.index("input") + 1]))
            delay.append(float(words[words.index("delay") + 1]) * 1e-12)
    if len(resistance) != len(SWITCH_LEVELS_V):
        raise MeasurementError(f"switch bench gave {len(resistance)} levels, expected {len(SWITCH_LEVELS_V)}")

    # Each side's switch sees half the differential level, of opposite sign, so
    # the odd term of one side cancels against the other's.
    offset = np.array(SWITCH_LEVELS_V) - SWITCH_COMMON_V
    c2, c1, c0 = np.polyfit(offset, resistance, 2)
    middle = SWITCH_LEVELS_V.index(SWITCH_COMMON_V)
    return {"ron0": c0, "ron1": 0.0, "ron2": c2 / 4.0, "csample": delay[middle] / resistance[middle]}


def comparator_parameters(folder):
    values, _ = block_run(folder, "comparator", ["threshold_high_mv", "threshold_low_mv"])
    return {"vth_high": values["threshold_high_mv"] * 1e-3, "vth_low": values["threshold_low_mv"] * 1e-3}


def noise_parameters(folder):
    values, _ = block_run(folder, "noise", ["input_uv"])
    return {"noise_rms": values["input_uv"] * 1e-6}


# ---------------------------------------------------------------
# Every parameter at the corner
# ---------------------------------------------------------------
# At DC levels, code 64 and without noise, the trim step, the tracking and the
# noise leave the residue unchanged, so a DC run leaves out their block runs.
DC_ONLY = {"trim_step_a": 0.0, "trim_step_b": 0.0, "ron0": 0.0, "ron1": 0.0, "ron2": 0.0,
           "csample": 0.0, "noise_rms": 0.0}


def corner_parameters(folder, supply, temperature, dc_only=False):
    parameters = {"vr": REFERENCE_V}
    stage_values, samples = stage_parameters(folder, supply, temperature)
    parameters.update(stage_values)
    parameters.update(loop_parameters(folder))
    parameters["settle_time"] = SETTLE_TIME_S
    parameters.update(comparator_parameters(folder))
    if dc_only:
        parameters.update(DC_ONLY)
    else:
        parameters.update(trim_parameters(folder))
        parameters.update(switch_parameters(folder))
        parameters.update(noise_parameters(folder))
    return parameters, samples


# ---------------------------------------------------------------
# Command bench entry
# ---------------------------------------------------------------
def bench_main(name, run):
    """Run at the sign-off's corner; any failure to measure exits non-zero."""
    try:
        run(Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except (MeasurementError, KeyError, OSError, ValueError) as problem:
        print(f"{name} bench failed: {problem}", file=sys.stderr)
        return 1
    return 0
