#!/usr/bin/env python3
# ---------------------------------------------------------------
# stage.py   full-speed residue run, trim pick and hold
# ---------------------------------------------------------------
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from thurs.ngspice import Session, check_log, read_values  # noqa: E402
from thurs.residue import Sample, decision_from_bits, pick_code, stage_figures, MeasurementError  # noqa: E402

# ---------------------------------------------------------------
# Timing and levels
# ---------------------------------------------------------------
PERIOD_NS      = 25.0
FIRST_EDGE_NS  = 37.5
RESET_NS       = 30.0
WARMUP_EDGES   = 2
INPUT_DELAY_NS = 3.0
INPUT_RAMP_NS  = 1.0
SETTLE_READ_NS = 0.1
PICK_VDD       = 1.2
PICK_TEMP      = 27.0
TRIM_STEP_PCT  = 0.0315

# Each path gets all 16 levels, in orders that make full-scale steps on both paths
# The first eight of each list also serve the shorter trim-pick run.
LEVELS_A = [-0.375, 0.37, -0.05, 0.25, -0.26, 0.08, -0.2, 0.31,
            -0.14, 0.13, -0.09, 0.19, -0.32, 0.04, -0.01, 0.0]
LEVELS_B = [0.33, -0.34, 0.06, -0.22, 0.21, -0.07, 0.16, -0.28,
            0.11, -0.12, 0.02, -0.17, 0.27, -0.03, -0.11, 0.105]
PICK_SAMPLES = 16

# Only what the measures read
SAVED = ("save v(voutp) v(voutn) v(dh) v(dl) v(avdd) v(dvdd) v(vrefp_s) v(vrefn_s) v(vcm_s)"
         " i(vavdd) i(vdvdd) i(vrefp_src) i(vrefn_src) i(vcm_src)")


def sample_plan():
    """Edge index, path and level of every measured sample."""
    plan = []
    for index in range(2 * len(LEVELS_A)):
        edge = WARMUP_EDGES + index
        path = "a" if edge % 2 == 0 else "b"
        level = (LEVELS_A if path == "a" else LEVELS_B)[index // 2]
        plan.append((edge, path, level))
    return plan


def edge_ns(edge):
    return FIRST_EDGE_NS + PERIOD_NS * edge


def input_pwl(plan):
    points = [(0.0, 0.0)]
    level = 0.0
    for edge, _, new_level in plan:
        start = edge_ns(edge - 1) + INPUT_DELAY_NS
        points += [(start, level), (start + INPUT_RAMP_NS, new_level)]
        level = new_level
    return " ".join(f"{time:.4f}n {value:.6f}" for time, value in points)


def trim_params(code_a, code_b):
    bits = []
    for name, code in (("ta", code_a), ("tb", code_b)):
        bits += [f"{name}{bit}={(code >> bit) & 1}" for bit in range(7)]
    return bits


# ---------------------------------------------------------------
# Deck
# ---------------------------------------------------------------
def write_deck(folder, plan):
    differential = input_pwl(plan)
    trims = " ".join(trim_params(64, 64))
    lines = [
        "THURS stage residue run",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'circuit' / 'thurs_stage.spice'}",
        f".include {ROOT / 'benches' / 'stage_fixture.spice'}",
        f".include {ROOT / 'benches' / 'stage_trim.spice'}",
        f".param {trims}",
        f"vdiff vdiff 0 pwl({differential})",
        "vclk clk_s 0 pulse(0 {vdd} 12.5n 50p 50p 12.45n 25n)",
        f".include {ROOT / 'benches' / 'stage_start.spice'}",
        ".option method=gear reltol=1e-4",
        ".end",
    ]
    deck = folder / "stage_run.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def transient(plan):
    # The operating point of the switched-capacitor nodes is undefined, so the run
    # starts from the bench's initial conditions during reset.
    # TMAX defaults to TSTEP, which would hold every step at 20 ps.
    return f"tran 20p {edge_ns(plan[-1][0] + 1) + 1.0:.3f}n 0 0.5n uic"


def measure_commands(plan, tag):
    commands = ["let vres = v(voutp) - v(voutn)",
                "let pwr = -(v(avdd)*i(vavdd) + v(dvdd)*i(vdvdd) + v(vrefp_s)*i(vrefp_src)"
                " + v(vrefn_s)*i(vrefn_src) + v(vcm_s)*i(vcm_src))"]
    names = []
    for edge, _, _ in plan:
        end = edge_ns(edge + 1) - SETTLE_READ_NS
        middle = edge_ns(edge) + PERIOD_NS / 2
        for quantity, node, time in (("res", "vres", end), ("dh", "v(dh)", middle), ("dl", "v(dl)", middle)):
            name = f"{tag}{quantity}{edge}"
            commands.append(f"meas tran {name} find {node} at={time:.4f}n")
            names.append(name)
    first, last = edge_ns(plan[0][0]), edge_ns(plan[-1][0] + 1)
    commands.append(f"meas tran {tag}power avg pwr from={first:.4f}n to={last:.4f}n")
    names.append(f"{tag}power")
    return commands, names


def samples_from(values, plan, tag, supply):
    samples = []
    for edge, path, level in plan:
        high = values[f"{tag}dh{edge}"] > supply / 2
        low = values[f"{tag}dl{edge}"] > supply / 2
        samples.append(Sample(path, level, decision_from_bits(high, low), values[f"{tag}res{edge}"]))
    return samples


def run(folder, corner_vdd, corner_temp):
    plan = sample_plan()
    pick_plan = plan[:PICK_SAMPLES]
    deck = write_deck(folder, plan)
    session = Session(deck, folder / "stage_ngspice.log")
    try:
        pick_measures, pick_names = measure_commands(pick_plan, "p")
        text = session.command(["set num_threads=1", SAVED, f"alterparam vdd={PICK_VDD}", "reset",
                                f"option temp={PICK_TEMP}", transient(pick_plan)] + pick_measures)
        check_log(text)
        pick = samples_from(read_values(text, pick_names), pick_plan, "p", PICK_VDD)
        _, pick_fits = stage_figures(pick)
        code_a = pick_code(pick_fits["a"], TRIM_STEP_PCT)
        code_b = pick_code(pick_fits["b"], TRIM_STEP_PCT)
        print(f"pick_gain_error_a_pct = {pick_fits['a'].gain_error_pct:.4f}")
        print(f"pick_gain_error_b_pct = {pick_fits['b'].gain_error_pct:.4f}")
        print(f"trim_code_a = {code_a}")
        print(f"trim_code_b = {code_b}")

        hold_measures, hold_names = measure_commands(plan, "h")
        alter = [f"alterparam {setting}" for setting in trim_params(code_a, code_b)]
        text = session.command(alter + [f"alterparam vdd={corner_vdd}", "reset",
                                        f"option temp={corner_temp}", transient(plan)] + hold_measures)
        check_log(text)
        values = read_values(text, hold_names)
    finally:
        status = session.close()
    if status != 0:
        raise MeasurementError(f"ngspice exited with {status}")
    hold = samples_from(values, plan, "h", corner_vdd)
    figures, fits = stage_figures(hold)
    for path in ("a", "b"):
        print(f"gain_{path} = {fits[path].gain:.6f}")
        print(f"offset_{path}_mv = {fits[path].input_offset_mv:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    print(f"power_mw = {1e3 * values['hpower']:.5g}")
    with open(folder / "samples.txt", "w") as table:
        for sample in hold:
            table.write(f"{sample.path} {sample.vin:+.4f} {sample.decision:+d} {sample.residue:+.6f}\n")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        run(folder, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except (MeasurementError, KeyError, OSError) as problem:
        print(f"stage bench failed: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
