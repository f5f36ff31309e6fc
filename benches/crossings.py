#!/usr/bin/env python3
# ---------------------------------------------------------------
# crossings.py   block benches at the crossings of the ranges
# ---------------------------------------------------------------
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from thurs.corners import CROSSINGS, crossing_header  # noqa: E402
from thurs.ngspice import block_deck, run_batch  # noqa: E402
from thurs.residue import MeasurementError  # noqa: E402

# ---------------------------------------------------------------
# Benches, the figures read from each, and where each runs
# ---------------------------------------------------------------
# The review found the OTA's PMOS cascodes short of headroom with ss devices
# and bcs resistors at 1.14 V and 85 C, and the gap between the amplify phases
# shortest with ff devices at 1.26 V and -20 C. The clock generator also runs
# at the ss and bcs crossing, where its RC window is shortest against slow gates.
BENCHES = (
    ("ota_op",   ("headroom_min_mv",),         ("ss_bcs_low_hot",)),
    ("clockgen", ("gap_min_ns", "gap_max_ns"), ("ff_high_cold", "ss_bcs_low_hot")),
)
WORST = {"headroom_min_mv": min, "gap_min_ns": min, "gap_max_ns": max}


def run_case(bench, names, crossing, base_header):
    folder = Path(os.environ["SIGNOFF_DIR"]) / f"{bench}_{crossing.name}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(crossing_header(base_header, crossing))
    deck = block_deck(ROOT / "benches" / f"{bench}.sp", header, os.environ["SIGNOFF_NETLIST"], ROOT, folder)
    return run_batch(deck, names)


def main():
    base_header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    crossings = {crossing.name: crossing for crossing in CROSSINGS}
    worst = {}
    try:
        for bench, names, cases in BENCHES:
            for case in cases:
                values = run_case(bench, names, crossings[case], base_header)
                for name in names:
                    print(f"{bench}_{case}_{name} = {values[name]:.5g}")
                    worst.setdefault(name, []).append(values[name])
    except (MeasurementError, KeyError, OSError) as problem:
        print(f"crossings bench failed: {problem}", file=sys.stderr)
        return 1
    for name, values in worst.items():
        print(f"crossing_{name} = {WORST[name](values):.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
