# ---------------------------------------------------------------
# corners.py   model headers for the crossings of the ranges
# ---------------------------------------------------------------
import re
from dataclasses import dataclass

from .residue import MeasurementError

PROCESSES = ("tt", "ss", "ff")
PASSIVES = ("typ", "bcs", "wcs")


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    passives: str
    vdd: float
    temp: float


# Slow and cold is a corner of its own (ss_cold), so it is not repeated here
CROSSINGS = (
    Crossing("ff_low_hot",      "ff", "bcs", 1.14,  85.0),
    Crossing("ff_high_cold",    "ff", "bcs", 1.26, -20.0),
    Crossing("ss_bcs_low_hot",  "ss", "bcs", 1.14,  85.0),
    Crossing("ss_bcs_low_cold", "ss", "bcs", 1.14, -20.0),
    Crossing("ff_wcs_high_cold", "ff", "wcs", 1.26, -20.0),
    Crossing("ff_wcs_high_hot",  "ff", "wcs", 1.26,  85.0),
)

# (pattern, replacement builder) for every line a header must hold once
SECTIONS = (
    (re.compile(r"^(\.lib\s+\S*cornerMOSlv\.lib\s+)mos_\w+\s*$", re.I), lambda c: f"mos_{c.process}"),
    (re.compile(r"^(\.lib\s+\S*cornerMOShv\.lib\s+)mos_\w+\s*$", re.I), lambda c: f"mos_{c.process}"),
    (re.compile(r"^(\.lib\s+\S*cornerRES\.lib\s+)res_\w+\s*$", re.I), lambda c: f"res_{c.passives}"),
    (re.compile(r"^(\.lib\s+\S*cornerCAP\.lib\s+)cap_\w+\s*$", re.I), lambda c: f"cap_{c.passives}"),
    (re.compile(r"^(\.lib\s+\S*cornerHBT\.lib\s+)hbt_\w+\s*$", re.I), lambda c: f"hbt_{c.passives}"),
    (re.compile(r"^(\.lib\s+\S*cornerDIO\.lib\s+)dio_\w+\s*$", re.I), lambda c: f"dio_{c.process}"),
    (re.compile(r"^(\.temp\s+)\S+\s*$", re.I), lambda c: f"{c.temp:g}"),
    (re.compile(r"^(\.param\s+vdd\s*=\s*)\S+\s*$", re.I), lambda c: f"{c.vdd:g}"),
)


def crossing_header(header, crossing):
    """The sign-off header with its model sections, temperature and supply set to a crossing."""
    if crossing.process not in PROCESSES or crossing.passives not in PASSIVES:
        raise MeasurementError(f"unknown crossing {crossing}")
    lines = header.splitlines()
    for pattern, value in SECTIONS:
        hits = [index for index, line in enumerate(lines) if pattern.match(line.strip())]
        if len(hits) != 1:
            raise MeasurementError(f"header has {len(hits)} lines for {pattern.pattern}")
        index = hits[0]
        lines[index] = pattern.sub(lambda match: match.group(1) + value(crossing), lines[index].strip())
    return "\n".join(lines) + "\n"
