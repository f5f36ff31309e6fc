#!/usr/bin/env python3
# ---------------------------------------------------------------
# agreement.py   model against the transistor stage at 16 levels
# ---------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import stage  # noqa: E402
from model_params import bench_main, corner_parameters, sub_folder  # noqa: E402
from thurs.agreement import residue_difference_mv  # noqa: E402
from thurs.model import compile_model, level_stimulus, run_model  # noqa: E402
from thurs.ngspice import Session  # noqa: E402
from thurs.residue import MeasurementError  # noqa: E402

# ---------------------------------------------------------------
# Levels
# ---------------------------------------------------------------
# None of these is a level of the parameter run. Path A's residues alternate
# between about +-0.38 V and always follow a residue of B of the other sign,
# so A takes full 0.8 V output steps and its slewing and ringing are compared.
LEVELS_A = [0.39, -0.19, 0.19, -0.39, 0.05, -0.26, 0.32, -0.02]
LEVELS_B = [0.19, -0.39, 0.39, -0.17, 0.28, -0.06, 0.15, -0.33]
CODES = (stage.TRIM_MIDDLE, stage.TRIM_MIDDLE)


def agreement_plan():
    plan = [(edge, "a" if edge % 2 == 0 else "b", stage.WARMUP_LEVEL, False)
            for edge in range(stage.WARMUP_EDGES)]
    for index in range(2 * len(LEVELS_A)):
        edge = stage.WARMUP_EDGES + index
        path = "a" if edge % 2 == 0 else "b"
        plan.append((edge, path, (LEVELS_A if path == "a" else LEVELS_B)[index // 2], True))
    return plan


def transistor_run(folder, plan, supply, temperature):
    folder = sub_folder(folder, "agreement")
    deck = stage.write_deck(folder, plan)
    session = Session(deck, folder / "stage_ngspice.log")
    try:
        session.command(["set num_threads=1"])
        samples, _ = stage.simulate(session, plan, "g", CODES, supply, temperature)
    finally:
        status = session.close()
    if status != 0:
        raise MeasurementError(f"ngspice exited with {status}")
    return samples


def model_run(folder, parameters, plan):
    # The transistors make no noise in a transient, and the parameters carry none
    stimulus = dict(parameters, seed=1, trim_a=CODES[0], trim_b=CODES[1])
    stimulus.update(level_stimulus([level for _, _, level, _ in plan]))
    record = run_model(compile_model(folder), stimulus, folder, "agreement")
    if len(record) != len(plan):
        raise MeasurementError(f"model record holds {len(record)} conversions for {len(plan)} levels")
    samples = []
    for conversion, (_, path, level, judged) in zip(record, plan):
        if conversion.path != path or abs(conversion.vin - level) > 1e-9:
            raise MeasurementError(f"model conversion {conversion.index} is not {path} at {level} V")
        if judged:
            samples.append((path, level, conversion.residue, conversion.decision))
    return samples


def run(folder, supply, temperature):
    parameters, _ = corner_parameters(folder, supply, temperature, dc_only=True)
    plan = agreement_plan()
    transistor = transistor_run(folder, plan, supply, temperature)
    model = model_run(folder, parameters, plan)

    for sample, (path, level, _, decision) in zip(transistor, model):
        if sample.decision != decision:
            raise MeasurementError(f"path {path} at {level} V: the transistors decide {sample.decision:+d}, "
                                   f"the model {decision:+d}")
    worst, differences = residue_difference_mv([(s.path, s.vin, s.residue) for s in transistor],
                                               [(path, level, residue) for path, level, residue, _ in model])
    with open(folder / "differences.txt", "w") as table:
        for path, level, difference in differences:
            table.write(f"{path} {level:+.3f} {difference:+.4f}\n")
    with open(folder / "residues.txt", "w") as table:
        for sample, (_, _, residue, _) in zip(transistor, model):
            table.write(f"{sample.path} {sample.vin:+.3f} {sample.decision:+d} {sample.residue:+.6f} {residue:+.6f}\n")
    for path in ("a", "b"):
        print(f"residue_difference_{path}_mv = {max(abs(d) for p, _, d in differences if p == path):.4f}")
    print(f"residue_difference_mv = {worst:.4f}")


if __name__ == "__main__":
    sys.exit(bench_main("agreement", run))
