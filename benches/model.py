#!/usr/bin/env python3
# ---------------------------------------------------------------
# model.py   model parameters at a corner, trim and a 9 MHz tone
# ---------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import stage  # noqa: E402
from model_params import bench_main, corner_parameters  # noqa: E402
from thurs.model import SINE, compile_model, level_stimulus, run_model  # noqa: E402
from thurs.residue import MeasurementError  # noqa: E402
from thurs.spectrum import coherent_spectrum  # noqa: E402
from thurs.trim import Conversion, trim_codes  # noqa: E402

# ---------------------------------------------------------------
# Tone and trim record
# ---------------------------------------------------------------
SAMPLE_RATE = 40e6
POINTS = 4096
TONE_BIN = 919
TONE_DBFS = -0.5
FULL_SCALE_V = 0.4
TRIM_RAMP_STEPS = 64
BACKEND_LSB_V = 0.8 / 512
SEED = 1


def trim_levels():
    """The stage bench's level plan, repeated while the source ramps through one back-end LSB.

    A whole pass of the plan at each step keeps every level's predecessor the
    same as in the transistor run.
    """
    plan = stage.sample_plan(len(stage.LEVELS_A))
    levels = []
    for step in range(TRIM_RAMP_STEPS):
        shift = step * BACKEND_LSB_V / (2 * TRIM_RAMP_STEPS)
        levels += [(level + shift, judged) for _, _, level, judged in plan]
    return levels


def pick_codes(binary, parameters, folder):
    """Each path's code from the model's back-end codes, as a tester would pick it."""
    levels = trim_levels()
    stimulus = dict(parameters, trim_a=stage.TRIM_MIDDLE, trim_b=stage.TRIM_MIDDLE)
    stimulus.update(level_stimulus([level for level, _ in levels]))
    record = run_model(binary, stimulus, folder, "trim")
    if len(record) != len(levels):
        raise MeasurementError(f"trim record holds {len(record)} conversions for {len(levels)} levels")
    conversions = [Conversion(sample.path, sample.vin, sample.decision, sample.backend, judged)
                   for sample, (_, judged) in zip(record, levels)]
    return trim_codes(conversions, memory=True)


def tone_frequency():
    return SAMPLE_RATE * TONE_BIN / POINTS


def convert_tone(binary, parameters, codes, folder):
    stimulus = dict(parameters, trim_a=codes["a"], trim_b=codes["b"], mode=SINE, fs=SAMPLE_RATE,
                    fin=tone_frequency(), amplitude=FULL_SCALE_V * 10 ** (TONE_DBFS / 20), samples=POINTS)
    record = run_model(binary, stimulus, folder, "tone")
    if len(record) != POINTS:
        raise MeasurementError(f"tone record holds {len(record)} conversions, expected {POINTS}")
    with open(Path(folder) / "tone_codes.txt", "w") as table:
        for sample in record:
            table.write(f"{sample.index} {sample.path} {sample.code}\n")
    return coherent_spectrum([sample.code for sample in record], SAMPLE_RATE, tone_frequency())


def print_breakdown(spectrum):
    print(f"signal_dbfs = {spectrum.signal_dbfs:.3f}")
    print(f"noise_uv = {1e6 * spectrum.noise_rms:.2f}")
    print(f"noise_dbc = {spectrum.noise_dbc:.2f}")
    print(f"nyquist_dbc = {spectrum.nyquist.level_dbc:.2f}")
    print(f"nyquist_uv = {1e6 * spectrum.nyquist.rms:.2f}")
    print(f"image_dbc = {spectrum.image.level_dbc:.2f}")
    print(f"image_uv = {1e6 * spectrum.image.rms:.2f}")
    for order, tone in spectrum.harmonics.items():
        print(f"harmonic{order}_dbc = {tone.level_dbc:.2f}")
    print(f"spur_bin = {spectrum.spur_bin}")


def run(folder, supply, temperature):
    parameters, _ = corner_parameters(folder, supply, temperature)
    parameters["seed"] = SEED
    for name, value in parameters.items():
        print(f"model_{name} = {value:.6g}")

    binary = compile_model(folder)
    picks = pick_codes(binary, parameters, folder)
    codes = {path: pick.code for path, pick in picks.items()}
    for path, pick in picks.items():
        print(f"trim_code_{path} = {pick.code}")
        print(f"trim_gain_error_{path}_pct = {pick.gain_error_pct:.4f}")
        for (lower, upper), jump in pick.jumps_lsb.items():
            print(f"jump_{path}_{'low' if lower < 0 else 'high'}_lsb = {jump:.3f}")

    spectrum = convert_tone(binary, parameters, codes, folder)
    print_breakdown(spectrum)
    print(f"sndr_db = {spectrum.sndr_db:.3f}")
    print(f"sfdr_dbc = {spectrum.sfdr_dbc:.3f}")


if __name__ == "__main__":
    sys.exit(bench_main("model", run))
