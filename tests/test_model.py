# ---------------------------------------------------------------
# test_model.py   known answers for the real-number model
# ---------------------------------------------------------------
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
VR = 0.4
LSB = 2 * VR / 512

IDEAL = {
    "vr": VR,
    "gain_a": 2.0, "gain_b": 2.0,
    "trim_step_a": 0.000315, "trim_step_b": 0.000315,
    "dac_a": 0.4, "dac_b": 0.4,
    "offset_a": 0.0, "offset_b": 0.0,
    "zero_offset_a": 0.0, "zero_offset_b": 0.0,
    "memory_a": 0.0, "memory_b": 0.0,
    "decision_memory_a": 0.0, "decision_memory_b": 0.0,
    "wn": 2 * math.pi * 170e6, "zeta": 0.6, "slew": 400e6, "settle_time": 1e-6,
    "ron0": 0.0, "ron1": 0.0, "ron2": 0.0, "csample": 1.2e-12,
    "vth_high": 0.1, "vth_low": -0.1,
    "noise_rms": 0.0, "seed": 1,
    "trim_a": 64, "trim_b": 64,
}

# Every level but the clipped pair is converted on both paths
LEVELS = [0.05, 0.2, -0.2, 0.05, 0.2, -0.2, 0.07, 0.13, -0.31, 0.45, -0.45, 0.07, 0.13, -0.31]


def write_params(path, params, levels=None):
    lines = [f"{name} {value!r}" for name, value in params.items()]
    if levels is not None:
        lines.append("mode 2")
        lines.append(f"levels {len(levels)}")
        lines += [f"level{k} {level!r}" for k, level in enumerate(levels)]
    path.write_text("\n".join(lines) + "\n")


def make_run(params_file, out_file):
    return subprocess.run(["make", "-s", "-C", str(REPO), "model-run",
                           f"PARAMS={params_file}", f"OUT={out_file}"],
                          capture_output=True, text=True, timeout=120)


def run_model(tmp_path, levels=None, name="run", **changes):
    params = dict(IDEAL, **changes)
    params_file = tmp_path / f"{name}_params.txt"
    out_file = tmp_path / f"{name}_out.txt"
    write_params(params_file, params, levels)
    result = make_run(params_file, out_file)
    assert result.returncode == 0, result.stdout + result.stderr
    names = ["index", "path", "vin", "sampled", "decision", "residue", "backend", "code"]
    table = np.loadtxt(out_file, ndmin=2)
    return {column: table[:, k] for k, column in enumerate(names)}


def ideal_decision(v):
    return np.where(v > 0.1, 1, np.where(v < -0.1, -1, 0))


def back_end(residue):
    return np.clip(np.floor(residue / LSB) + 256, 0, 511)


def step_error(t, wn, zeta):
    """Normalised error of the two-pole step response, from its complex poles."""
    if zeta == 1.0:
        return (1 + wn * t) * math.exp(-wn * t)
    root = np.sqrt(complex(zeta * zeta - 1))
    first, second = wn * (-zeta + root), wn * (-zeta - root)
    return ((second * np.exp(first * t) - first * np.exp(second * t)) / (second - first)).real


def settled_chain(targets, settle_time, wn, zeta, slew):
    """Residues from targets, each settling from the one before (0 after reset)."""
    previous, residues = 0.0, []
    for target in targets:
        step = target - previous
        linear = slew / (2 * zeta * wn)
        if abs(step) <= linear:
            residue = target - step * step_error(settle_time, wn, zeta)
        elif (abs(step) - linear) / slew >= settle_time:
            residue = previous + math.copysign(slew * settle_time, step)
        else:
            remaining = settle_time - (abs(step) - linear) / slew
            residue = target - math.copysign(linear, step) * step_error(remaining, wn, zeta)
        residues.append(residue)
        previous = residue
    return np.array(residues)


@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    return run_model(tmp_path_factory.mktemp("ideal"), LEVELS)


# Ideal stage and back end
def test_ideal_residues_follow_two_v_minus_d_vr(ideal):
    v = np.array(LEVELS)
    decision = ideal_decision(v)
    assert np.array_equal(ideal["index"], np.arange(len(v)))
    assert np.array_equal(ideal["path"], np.arange(len(v)) % 2)
    assert np.array_equal(ideal["vin"], v)
    assert np.array_equal(ideal["sampled"], v)
    assert np.array_equal(ideal["decision"], decision)
    assert np.max(np.abs(ideal["residue"] - (2 * v - 0.4 * decision))) < 1e-9


def test_ideal_codes_and_words(ideal):
    assert np.array_equal(ideal["backend"], back_end(ideal["residue"]))
    assert np.array_equal(ideal["code"], ideal["backend"] + 256 * (ideal["decision"] + 1))

    # 0.07, 0.13, -0.31, 0.45 and -0.45, the last two clipped
    assert list(ideal["backend"][6:11]) == [345, 166, 115, 511, 0]
    assert list(ideal["code"][6:11]) == [601, 678, 115, 1023, 0]


# Each path's own parameters
def test_gain_of_path_a_moves_only_a(tmp_path, ideal):
    run = run_model(tmp_path, LEVELS, gain_a=2.002)
    on_a = ideal["path"] == 0
    shift = run["residue"] - ideal["residue"]
    assert np.max(np.abs(shift[on_a] - 0.002 * ideal["vin"][on_a])) < 1e-9
    assert np.max(np.abs(shift[~on_a])) < 1e-12


def test_offset_of_path_b_moves_only_b(tmp_path, ideal):
    run = run_model(tmp_path, LEVELS, offset_b=0.0003, zero_offset_b=-0.0002)
    on_b = ideal["path"] == 1
    zero = ideal["decision"] == 0
    expected = np.where(on_b, 0.0003 + np.where(zero, -0.0002, 0.0), 0.0)
    assert np.max(np.abs(run["residue"] - ideal["residue"] - expected)) < 1e-9


def test_trim_code_70_lowers_gain_by_six_steps(tmp_path, ideal):
    run = run_model(tmp_path, LEVELS, trim_a=70, trim_b=58)
    on_a = ideal["path"] == 0
    factor = np.where(on_a, 1 - 6 * 0.000315, 1 + 6 * 0.000315)
    assert np.max(np.abs(run["residue"] - factor * ideal["residue"])) < 1e-9


def test_memory_of_path_a_carries_the_previous_residue_and_decision(tmp_path, ideal):
    run = run_model(tmp_path, LEVELS, memory_a=0.001, decision_memory_a=-0.0002)
    on_a = ideal["path"] == 0
    previous_residue = np.concatenate(([0.0], run["residue"][:-1]))
    previous_decision = np.concatenate(([0], ideal["decision"][:-1]))
    expected = np.where(on_a, 0.001 * previous_residue - 0.0002 * previous_decision, 0.0)
    assert np.max(np.abs(run["residue"] - ideal["residue"] - expected)) < 1e-9


# Sampling
def test_tracking_error_of_the_input_switch(tmp_path):
    fs, fin, amplitude = 40e6, 40e6 * 919 / 4096, 0.3776
    run = run_model(tmp_path, mode=1, fs=fs, fin=fin, amplitude=amplitude, samples=64,
                    ron0=60.0, ron1=10.0, ron2=20.0)
    phase = 2 * math.pi * fin * run["index"] / fs
    slope = 2 * math.pi * fin * amplitude * np.cos(phase)
    tau = (60 + 10 * run["vin"] + 20 * run["vin"] ** 2) * 1.2e-12
    assert np.max(np.abs(run["vin"] - amplitude * np.sin(phase))) < 1e-8
    assert np.max(np.abs(run["sampled"] - (run["vin"] - tau * slope))) < 1e-9
    assert np.max(np.abs(run["sampled"] - run["vin"])) > 1e-3


def test_noise_repeats_with_its_seed_and_has_its_rms(tmp_path):
    sine = dict(mode=1, fs=40e6, fin=40e6 * 919 / 4096, amplitude=0.3776, samples=4096,
                noise_rms=1e-3, seed=7)
    first = run_model(tmp_path, name="first", **sine)
    again = run_model(tmp_path, name="again", **sine)
    other = run_model(tmp_path, name="other", **dict(sine, seed=8))
    noise = first["sampled"] - first["vin"]
    assert np.array_equal(first["residue"], again["residue"])
    assert np.array_equal(first["sampled"], again["sampled"])
    assert not np.array_equal(first["sampled"], other["sampled"])
    assert np.sqrt(np.mean(noise ** 2)) == pytest.approx(1e-3, rel=0.1)
    assert abs(np.mean(noise)) < 1e-4
    decision = ideal_decision(first["sampled"])
    assert np.array_equal(first["decision"], decision)
    assert np.max(np.abs(first["residue"] - (2 * first["sampled"] - 0.4 * decision))) < 1e-8


# OTA settling
def test_step_error_formula_matches_integration():
    wn, dt = 2 * math.pi * 170e6, 1e-12
    for zeta in (0.6, 1.0, 1.5):
        x, speed = 1.0, 0.0
        for _ in range(3500):
            acceleration = -2 * zeta * wn * speed - wn * wn * x
            speed += acceleration * dt
            x += speed * dt
        assert x == pytest.approx(step_error(3.5e-9, wn, zeta), abs=2e-3)


@pytest.mark.parametrize("zeta", [0.6, 1.0, 1.5])
def test_short_settling_leaves_the_two_pole_error(tmp_path, ideal, zeta):
    wn = 2 * math.pi * 170e6
    run = run_model(tmp_path, LEVELS, zeta=zeta, settle_time=3.5e-9, slew=1e15)
    expected = settled_chain(ideal["residue"], 3.5e-9, wn, zeta, 1e15)
    assert np.max(np.abs(run["residue"] - expected)) < 1e-9
    assert np.max(np.abs(run["residue"] - ideal["residue"])) > 1e-3
    if zeta < 1:
        # the loop overshoots at 3.5 ns, so the error opposes the step
        assert (run["residue"][1] - ideal["residue"][1]) * (ideal["residue"][1] - run["residue"][0]) > 0


def test_slew_limits_a_large_step(tmp_path):
    levels = [0.3, -0.3, 0.3]
    run = run_model(tmp_path, levels, slew=1e7, settle_time=19e-9)
    assert run["residue"] == pytest.approx([0.19, 0.0, 0.19], abs=1e-9)


def test_slew_then_linear_settling(tmp_path):
    wn = 2 * math.pi * 170e6
    run = run_model(tmp_path, LEVELS, slew=1e8, settle_time=5e-9)
    linear = run_model(tmp_path, LEVELS, name="linear", slew=1e15, settle_time=5e-9)
    targets = 2 * np.array(LEVELS) - 0.4 * ideal_decision(np.array(LEVELS))
    expected = settled_chain(targets, 5e-9, wn, 0.6, 1e8)
    assert np.max(np.abs(run["residue"] - expected)) < 1e-9
    assert np.max(np.abs(run["residue"] - linear["residue"])) > 1e-3


# Failures
def test_missing_parameter_fails(tmp_path):
    params = dict(IDEAL)
    del params["gain_b"]
    write_params(tmp_path / "params.txt", params, LEVELS)
    result = make_run(tmp_path / "params.txt", tmp_path / "out.txt")
    assert result.returncode != 0
    assert "gain_b is missing" in result.stdout + result.stderr


def test_missing_level_fails(tmp_path):
    write_params(tmp_path / "params.txt", IDEAL, LEVELS)
    text = (tmp_path / "params.txt").read_text().replace("level3 ", "levelx ")
    (tmp_path / "params.txt").write_text(text)
    assert make_run(tmp_path / "params.txt", tmp_path / "out.txt").returncode != 0


def test_missing_file_fails(tmp_path):
    result = make_run(tmp_path / "nothing.txt", tmp_path / "out.txt")
    assert result.returncode != 0
    assert "cannot open" in result.stdout + result.stderr


def test_unparsable_line_fails(tmp_path):
    write_params(tmp_path / "params.txt", IDEAL, LEVELS)
    with open(tmp_path / "params.txt", "a") as file:
        file.write("gain_a two\n")
    assert make_run(tmp_path / "params.txt", tmp_path / "out.txt").returncode != 0


def test_comments_and_blank_lines_are_read(tmp_path):
    write_params(tmp_path / "params.txt", IDEAL, LEVELS)
    text = (tmp_path / "params.txt").read_text().replace("gain_a 2.0\n", "# path A\n\ngain_a 2.0   # at code 64\n")
    (tmp_path / "params.txt").write_text(text)
    assert make_run(tmp_path / "params.txt", tmp_path / "out.txt").returncode == 0


# Typical run
def test_make_model_writes_the_typical_record():
    result = subprocess.run(["make", "-s", "-C", str(REPO), "model"], capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    table = np.loadtxt(REPO / "build/model/typical.txt", ndmin=2)
    assert table.shape == (4096, 8)
    assert np.array_equal(table[:, 1], np.arange(4096) % 2)
    assert np.array_equal(table[:, 7], table[:, 6] + 256 * (table[:, 4] + 1))
