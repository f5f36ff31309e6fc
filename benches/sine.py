#!/usr/bin/env python3
# ---------------------------------------------------------------
# sine.py   coherent 9 MHz sine through the stage
# ---------------------------------------------------------------
import math
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import stage  # noqa: E402
from thurs.ngspice import Session, check_log, read_values  # noqa: E402
from thurs.residue import MeasurementError, REFERENCE_V  # noqa: E402
from thurs.sine import (Sine, SineSample, backend_word, check_record, fit_delays,  # noqa: E402
                        ideal_decision)
from thurs.spectrum import coherent_spectrum  # noqa: E402

# ---------------------------------------------------------------
# Tone
# ---------------------------------------------------------------
SAMPLE_RATE_HZ = 1e9 / stage.PERIOD_NS
POINTS         = 64
CYCLES         = 15
FREQUENCY_HZ   = SAMPLE_RATE_HZ * CYCLES / POINTS
AMPLITUDE_V    = REFERENCE_V * 10 ** (-0.5 / 20)

# Half a sample step off the grid, so no sample sits on a zero crossing or a
# peak. The phase is referred to the first judged edge and the source runs
# from t = 0, so vin is known at any time of the record.
FIRST_PHASE_RAD = math.pi / POINTS
FIRST_EDGE      = stage.WARMUP_EDGES


def tone():
    start = stage.edge_ns(FIRST_EDGE) * 1e-9
    phase = FIRST_PHASE_RAD - 2 * math.pi * FREQUENCY_HZ * start
    return Sine(AMPLITUDE_V, FREQUENCY_HZ, math.remainder(phase, 2 * math.pi))


def sine_plan(points, sine):
    """The stage bench's plan, each level the sine at its edge."""
    plan = []
    for edge in range(FIRST_EDGE + points):
        level = float(sine.value(stage.edge_ns(edge) * 1e-9))
        plan.append((edge, "a" if edge % 2 == 0 else "b", level, edge >= FIRST_EDGE))
    return plan


# ---------------------------------------------------------------
# Run
# ---------------------------------------------------------------
def write_deck(folder, sine):
    source = (f"vdiff vdiff 0 sin(0 {sine.amplitude:.6f} {sine.frequency:.6g} 0 0 "
              f"{math.degrees(sine.phase):.6f})")
    deck = folder / "sine_run.sp"
    deck.write_text("\n".join(stage.stage_deck("THURS stage sine run", [source])) + "\n")
    return deck


def simulate(folder, points, supply, temperature):
    sine = tone()
    plan = sine_plan(points, sine)
    commands, names = stage.measure_commands(plan, "s")
    codes = (stage.TRIM_MIDDLE, stage.TRIM_MIDDLE)
    session = Session(write_deck(folder, sine), folder / "sine_ngspice.log")
    try:
        session.command(["set num_threads=1"])
        text = session.command(stage.start_commands(codes, supply, temperature)
                               + [stage.transient(plan)] + commands
                               + [f"wrdata {folder / 'residue.txt'} vres v(pha) v(dh) v(dl)"])
    finally:
        status = session.close()
    if status != 0:
        raise MeasurementError(f"ngspice exited with {status}")
    check_log(text)
    values = read_values(text, names)

    # samples_from checks the path against pha and reads each decision
    judged = [step for step in plan if step[3]]
    samples = []
    for (edge, path, level, _), sample in zip(judged, stage.samples_from(values, plan, "s", supply)):
        samples.append(SineSample(edge, path, stage.edge_ns(edge) * 1e-9, level,
                                  sample.decision, sample.residue))
    check_record(samples, points)
    return sine, samples


# ---------------------------------------------------------------
# Figures
# ---------------------------------------------------------------
def run(folder, supply, temperature):
    sine, samples = simulate(folder, POINTS, supply, temperature)
    words = [backend_word(s.residue, s.decision) for s in samples]
    with open(folder / "samples.txt", "w") as table:
        for sample, word in zip(samples, words):
            table.write(f"{sample.edge:3d} {sample.path} {sample.vin:+.6f} {sample.decision:+d} "
                        f"{sample.residue:+.6f} {word:4d}\n")

    # The delay counts from the start of the clock source's rise, so it holds
    # the bottom-plate switch's lag behind the edge (negative) as well as the
    # input's tracking delay.
    fits = fit_delays(samples, sine)
    for path in ("a", "b"):
        print(f"gain_{path} = {fits[path].gain:.5f}")
        print(f"tracking_delay_{path}_ps = {1e12 * fits[path].delay_s:.2f}")
        print(f"misfit_{path}_mv = {1e3 * fits[path].worst_misfit_v:.4f}")
    print(f"residue_error_lsb = {max(fit.residue_error_lsb for fit in fits.values()):.3f}")

    # Devices are silent in a transient, so this SNDR holds quantisation and
    # distortion only.
    spectrum = coherent_spectrum(words, SAMPLE_RATE_HZ, FREQUENCY_HZ)
    print(f"signal_dbfs = {spectrum.signal_dbfs:.2f}")
    print(f"sndr_db = {spectrum.sndr_db:.2f}")
    print(f"sfdr_dbc = {spectrum.sfdr_dbc:.2f}")
    print(f"spur_bin = {spectrum.spur_bin}")
    print(f"image_dbc = {spectrum.image.level_dbc:.2f}")
    print(f"nyquist_dbc = {spectrum.nyquist.level_dbc:.2f}")

    # The stage's own part, (residue + D VR) / 2 at each edge before the back
    # end, and an ideal stage on the same edges for the quantisation alone
    estimate = [(s.residue + s.decision * REFERENCE_V) / 2 for s in samples]
    unquantised = coherent_spectrum(estimate, SAMPLE_RATE_HZ, FREQUENCY_HZ, volts=True)
    print(f"unquantised_sndr_db = {unquantised.sndr_db:.2f}")
    print(f"unquantised_sfdr_dbc = {unquantised.sfdr_dbc:.2f}")
    print(f"unquantised_spur_bin = {unquantised.spur_bin}")
    print(f"third_harmonic_dbc = {unquantised.harmonics[3].level_dbc:.2f}")
    ideal = [backend_word(2 * s.vin - ideal_decision(s.vin) * REFERENCE_V, ideal_decision(s.vin))
             for s in samples]
    print(f"ideal_sndr_db = {coherent_spectrum(ideal, SAMPLE_RATE_HZ, FREQUENCY_HZ).sndr_db:.2f}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"sine bench: {POINTS + FIRST_EDGE} phases, {used.ru_utime + used.ru_stime:.0f} CPU seconds in ngspice")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        run(folder, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except (MeasurementError, KeyError, OSError) as problem:
        print(f"sine bench failed: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
