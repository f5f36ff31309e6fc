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
from thurs.residue import (MeasurementError, Sample, decision_from_bits, fit_paths,  # noqa: E402
                           pair_figures, pick_hold_differences, stage_figures)
from thurs.trim import ramped_record, trim_codes  # noqa: E402

# ---------------------------------------------------------------
# Timing and levels
# ---------------------------------------------------------------
PERIOD_NS      = 25.0
FIRST_EDGE_NS  = 37.5
WARMUP_EDGES   = 2
WARMUP_LEVEL   = -0.3
INPUT_DELAY_NS = 3.0
INPUT_RAMP_NS  = 1.0
SETTLE_READ_NS = 0.1
PICK_VDD       = 1.2
PICK_TEMP      = 27.0
TRIM_MIDDLE    = 64
TRIM_STEP_PCT  = 0.0315

# Path A amplifies after even edges. Each list holds 8 levels with every
# decision at least twice. The order makes each sample's predecessor, the other
# path's residue, take both signs and nearly independent of its own level and
# decision, so that memory cannot pass for gain or offset.
LEVELS_A = [0.16, -0.04, -0.15, 0.34, -0.36, 0.05, 0.27, -0.24]
LEVELS_B = [-0.06, -0.35, -0.27, 0.14, 0.23, 0.03, 0.33, -0.17]

# Only what the measures read
SAVED = ("save v(voutp) v(voutn) v(dh) v(dl) v(pha) v(avdd) v(dvdd) v(vrefp_s) v(vrefn_s) v(vcm_s)"
         " i(vavdd) i(vdvdd) i(vrefp_src) i(vrefn_src) i(vcm_src)")

# Trap takes about a quarter fewer Newton iterations than gear here and moved no
# residue by more than 6 uV. A charge tolerance of 30 aC (default 10 aC) saves
# another quarter and moved no residue by more than 6 uV. abstol 0.1 nA and
# vntol 10 uV save about 3% of the iterations and moved no residue by more than
# 0.1 uV. reltol stays at 1e-4: 2e-4 saved 15% but moved one seed's offset
# difference by 34 uV.
METHOD = ".option method=trap reltol=1e-4 chgtol=3e-14 abstol=1e-10 vntol=1e-5"


def sample_plan(per_path):
    """Edge, path, level and whether it is judged, warm-up edges first."""
    plan = [(edge, "a" if edge % 2 == 0 else "b", WARMUP_LEVEL, False) for edge in range(WARMUP_EDGES)]
    for index in range(2 * per_path):
        edge = WARMUP_EDGES + index
        path = "a" if edge % 2 == 0 else "b"
        level = (LEVELS_A if path == "a" else LEVELS_B)[index // 2]
        plan.append((edge, path, level, True))
    return plan


def edge_ns(edge):
    return FIRST_EDGE_NS + PERIOD_NS * edge


def input_pwl(plan):
    points = [(0.0, 0.0)]
    level = 0.0
    for edge, _, new_level, _ in plan:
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
def stage_deck(title, input_lines):
    """The stage in its fixture at code 64, driven by the given input source lines."""
    trims = " ".join(trim_params(TRIM_MIDDLE, TRIM_MIDDLE))
    return [
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'circuit' / 'thurs_stage.spice'}",
        f".include {ROOT / 'benches' / 'stage_fixture.spice'}",
        f".include {ROOT / 'benches' / 'stage_trim.spice'}",
        f".param {trims}",
        *input_lines,
        "vclk clk_s 0 pulse(0 {vdd} 12.5n 50p 50p 12.45n 25n)",
        f".include {ROOT / 'benches' / 'stage_start.spice'}",
        METHOD,
        ".end",
    ]


def write_deck(folder, plan):
    lines = stage_deck("THURS stage residue run", [f"vdiff vdiff 0 pwl({input_pwl(plan)})"])
    deck = folder / "stage_run.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def transient(plan):
    # The switched-capacitor nodes have no operating point, so the run starts
    # from the bench's initial conditions during reset. TMAX defaults to TSTEP,
    # which would hold every step at 20 ps; 1 ns moved no residue by more than
    # 1.2 uV against 0.5 ns. The run ends 0.1 ns after the last edge, ahead of
    # that edge's switching.
    return f"tran 20p {edge_ns(plan[-1][0] + 1) + 0.1:.3f}n 0 1n uic"


def measure_commands(plan, tag):
    commands = ["let vres = v(voutp) - v(voutn)",
                "let pwr = -(v(avdd)*i(vavdd) + v(dvdd)*i(vdvdd) + v(vrefp_s)*i(vrefp_src)"
                " + v(vrefn_s)*i(vrefn_src) + v(vcm_s)*i(vcm_src))"]
    names = []
    for edge, _, _, _ in plan:
        end = edge_ns(edge + 1) - SETTLE_READ_NS
        middle = edge_ns(edge) + PERIOD_NS / 2
        for quantity, node, time in (("res", "vres", end), ("dh", "v(dh)", middle),
                                     ("dl", "v(dl)", middle), ("pha", "v(pha)", middle)):
            name = f"{tag}{quantity}{edge}"
            commands.append(f"meas tran {name} find {node} at={time:.4f}n")
            names.append(name)
    judged = [step for step in plan if step[3]]
    first, last = edge_ns(judged[0][0]), edge_ns(judged[-1][0] + 1)
    commands.append(f"meas tran {tag}power avg pwr from={first:.4f}n to={last:.4f}n")
    names.append(f"{tag}power")
    return commands, names


def conversions_from(values, plan, tag, supply):
    """Every edge of a run, warm-up edges too, as (path, level, decision, residue, judged)."""
    conversions = []
    for edge, path, level, judged in plan:
        amplifying_a = values[f"{tag}pha{edge}"] > supply / 2
        if amplifying_a != (path == "a"):
            raise MeasurementError(f"edge {edge}: pha says path {'a' if amplifying_a else 'b'}, plan says {path}")
        high = values[f"{tag}dh{edge}"] > supply / 2
        low = values[f"{tag}dl{edge}"] > supply / 2
        conversions.append((path, level, decision_from_bits(high, low), values[f"{tag}res{edge}"], judged))
    return conversions


def samples_from(values, plan, tag, supply):
    samples = []
    previous = None
    previous_decision = None
    for path, level, decision, residue, judged in conversions_from(values, plan, tag, supply):
        if judged:
            if previous is None:
                raise MeasurementError("the first judged sample has no predecessor")
            samples.append(Sample(path, level, decision, residue, previous, previous_decision))
        previous, previous_decision = residue, decision
    return samples


def start_commands(codes, supply, temperature):
    # delete all also drops the save list, which then has to follow it
    alter = [f"alterparam {setting}" for setting in trim_params(*codes)]
    return alter + [f"alterparam vdd={supply}", "reset", f"option temp={temperature}", "delete all", SAVED]


def simulate(session, plan, tag, codes, supply, temperature):
    """One run from reset at fixed trim codes."""
    commands, names = measure_commands(plan, tag)
    text = session.command(start_commands(codes, supply, temperature) + [transient(plan)] + commands)
    check_log(text)
    values = read_values(text, names)
    return samples_from(values, plan, tag, supply), values


def print_fits(fits, tag):
    for path in ("a", "b"):
        fit = fits[path]
        print(f"{tag}gain_error_{path}_pct = {fit.gain_error_pct:.4f}")
        print(f"{tag}dac_step_{path}_v = {fit.dac_step_v:.6f}")
        print(f"{tag}offset_{path}_mv = {fit.input_offset_mv:.4f}")
        print(f"{tag}zero_offset_{path}_mv = {1e3 * fit.zero_offset_v:.4f}")
        print(f"{tag}memory_{path}_pct = {fit.memory_pct:.4f}")
        print(f"{tag}decision_memory_{path}_mv = {1e3 * fit.decision_memory_v:.4f}")
        print(f"{tag}misfit_{path}_mv = {1e3 * fit.worst_misfit_v:.4f}")


def same_conditions(supply, temperature):
    return abs(supply - PICK_VDD) < 1e-6 and abs(temperature - PICK_TEMP) < 1e-6


def run(folder, corner_vdd, corner_temp, seeded):
    plan = sample_plan(len(LEVELS_A))
    middle = (TRIM_MIDDLE, TRIM_MIDDLE)
    deck = write_deck(folder, plan)
    session = Session(deck, folder / "stage_ngspice.log")
    try:
        session.command(["set num_threads=1"])
        pick, pick_values = simulate(session, plan, "p", middle, PICK_VDD, PICK_TEMP)
        pick_fits = fit_paths(pick)
        # The warm-up edges stay in the record as predecessors of the first judged ones
        picks = trim_codes(ramped_record(conversions_from(pick_values, plan, "p", PICK_VDD)),
                           TRIM_STEP_PCT, memory=True)
        codes = (picks["a"].code, picks["b"].code)
        print_fits(pick_fits, "pick_")
        for path, trim in picks.items():
            print(f"trim_gain_error_{path}_pct = {trim.gain_error_pct:.4f}")
            print(f"trim_misfit_{path}_lsb = {trim.worst_misfit_lsb:.3f}")
        print(f"trim_code_a = {codes[0]}")
        print(f"trim_code_b = {codes[1]}")

        # A run from reset at the pick's codes and conditions repeats the pick
        unchanged = codes == middle and same_conditions(corner_vdd, corner_temp)
        if unchanged:
            hold, power = pick, pick_values["ppower"]
        else:
            hold, values = simulate(session, plan, "h", codes, corner_vdd, corner_temp)
            power = values["hpower"]
    finally:
        status = session.close()
    if status != 0:
        raise MeasurementError(f"ngspice exited with {status}")

    # A seed is judged on the paths against each other only, and its offset
    # difference is the untrimmed one, at the middle codes.
    if seeded:
        fits = fit_paths(hold)
        figures = {"gain_mismatch_pct": pair_figures(fits)["gain_mismatch_pct"],
                   "offset_difference_mv": pair_figures(pick_fits)["offset_difference_mv"]}
    else:
        figures, fits = stage_figures(hold)
        figures["power_mw"] = 1e3 * power
    print_fits(fits, "")

    # Only where the corner is the pick's own 1.2 V and 27 C does this test the fit;
    # elsewhere it holds the drift over supply and temperature too.
    differences = pick_hold_differences(pick_fits, fits, codes, TRIM_STEP_PCT, TRIM_MIDDLE)
    print(f"pick_hold_difference_a_pct = {differences['a']:.4f}")
    print(f"pick_hold_difference_b_pct = {differences['b']:.4f}")
    print(f"pick_hold_difference_pct = {differences['worst']:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    with open(folder / "samples.txt", "w") as table:
        for tag, samples in (("pick", pick), ("hold", hold)):
            for sample in samples:
                table.write(f"{tag} {sample.path} {sample.vin:+.4f} {sample.decision:+d} "
                            f"{sample.residue:+.6f} {sample.previous:+.6f} {sample.previous_decision:+d}\n")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        run(folder, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
            bool(os.environ.get("SIGNOFF_SEED", "").strip()))
    except (MeasurementError, KeyError, OSError) as problem:
        print(f"stage bench failed: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
