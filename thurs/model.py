# ---------------------------------------------------------------
# model.py   runs the real-number model and reads its records
# ---------------------------------------------------------------
import math
import numbers
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .residue import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("thurs_model_params.sv", "thurs_stage_model.sv", "thurs_backend_model.sv", "thurs_adc_model.sv", "thurs_model_tb.sv")

SINE = 1
LEVELS = 2


@dataclass
class Conversion:
    index: int
    path: str
    vin: float
    sampled: float
    decision: int
    residue: float
    backend: int
    code: int


def write_parameters(path, values):
    """One `name value` line each, in the order given."""
    lines = []
    for name, value in values.items():
        if isinstance(value, bool):
            raise MeasurementError(f"model parameter {name} is {value!r}")
        if isinstance(value, numbers.Integral):
            lines.append(f"{name:<20} {int(value)}")
        elif isinstance(value, numbers.Real) and math.isfinite(value):
            lines.append(f"{name:<20} {float(value)!r}")
        else:
            raise MeasurementError(f"model parameter {name} is {value!r}")
    Path(path).write_text("\n".join(lines) + "\n")


def level_stimulus(levels):
    stimulus = {"mode": LEVELS, "levels": len(levels)}
    stimulus.update({f"level{index}": float(level) for index, level in enumerate(levels)})
    return stimulus


def compile_model(folder):
    binary = Path(folder) / "thurs_model.vvp"
    sources = [str(ROOT / "model" / name) for name in SOURCES]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0 or not binary.exists():
        raise MeasurementError(f"model does not compile: {result.stderr.strip()[:400]}")
    return binary


def run_model(binary, parameters, folder, name):
    """Write the parameter file, run the model and return its conversions."""
    folder = Path(folder)
    parameter_file = folder / f"{name}_parameters.txt"
    record = folder / f"{name}_record.txt"
    write_parameters(parameter_file, parameters)
    record.unlink(missing_ok=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={parameter_file}", f"+out={record}"],
                            capture_output=True, text=True)
    (folder / f"{name}_model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise MeasurementError(f"model run {name} failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return read_record(record)


def read_record(path):
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"no model record {path.name}")
    conversions = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 8:
            raise MeasurementError(f"{path.name}:{number}: expected 8 fields")
        try:
            conversion = Conversion(int(fields[0]), "ab"[int(fields[1])], float(fields[2]), float(fields[3]),
                                    int(fields[4]), float(fields[5]), int(fields[6]), int(fields[7]))
        except (ValueError, IndexError) as problem:
            raise MeasurementError(f"{path.name}:{number}: {problem}") from None
        values = (conversion.vin, conversion.sampled, conversion.residue)
        if not all(math.isfinite(value) for value in values) or conversion.decision not in (-1, 0, 1):
            raise MeasurementError(f"{path.name}:{number}: garbled conversion")
        if not 0 <= conversion.backend <= 511 or not 0 <= conversion.code <= 1023:
            raise MeasurementError(f"{path.name}:{number}: code out of range")
        conversions.append(conversion)
    if not conversions:
        raise MeasurementError(f"model record {path.name} is empty")
    return conversions
