#!/usr/bin/env python3
# ---------------------------------------------------------------
# logic.py   Icarus runs of the logic bench and reset test
# ---------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

RTL    = sorted((ROOT / "rtl").glob("*.sv"))
MODEL  = [ROOT / "model" / f"{name}.sv"
          for name in ("thurs_model_params", "thurs_stage_model", "thurs_backend_model", "thurs_adc_model")]
PARAMS = ROOT / "benches" / "logic_params.txt"

# Each testbench is compiled ahead of the RTL, whose modules then take its timescale
RUNS = (
    ("bench", "thurs_logic_tb",       [ROOT / "benches" / "logic_tb.sv", *MODEL, *RTL], ("failures",)),
    ("reset", "thurs_logic_reset_tb", [ROOT / "benches" / "logic_reset_tb.sv", *RTL],  ("failures", "reset_unknowns")),
)


class BenchError(Exception):
    pass


def run(command, folder, log):
    with open(folder / log, "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        handle.write(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {folder / log}")
    return result.stdout


def read_counts(text, names, log):
    counts = {}
    for name in names:
        found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{log}: {len(found)} lines of {name}")
        counts[name] = int(found[0])
    if re.search(r"^(FATAL|ERROR|VVP Error)", text, re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"{log}: the simulator reported an error")
    return counts


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    totals = {"failures": 0, "reset_unknowns": 0}
    try:
        for name, top, sources, figures in RUNS:
            missing = [str(source) for source in sources if not source.is_file()]
            if missing:
                raise BenchError(f"missing sources: {', '.join(missing)}")
            image = f"{name}.vvp"
            run(["iverilog", "-g2012", "-o", image, "-s", top, *map(str, sources)], folder, f"{name}_compile.log")
            text = run(["vvp", "-n", image, f"+params={PARAMS}"], folder, f"{name}.log")
            for figure, value in read_counts(text, figures, f"{name}.log").items():
                totals[figure] += value
            for line in text.splitlines():
                if line.startswith(("FAIL", "UNKNOWN")):
                    print(line)
    except (BenchError, OSError) as problem:
        print(f"logic bench failed: {problem}", file=sys.stderr)
        return 1
    print(f"failures = {totals['failures']}")
    print(f"reset_unknowns = {totals['reset_unknowns']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
