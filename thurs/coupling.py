# ---------------------------------------------------------------
# coupling.py   extracted coupling from the trim bit nets to the summing nodes
# ---------------------------------------------------------------
"""Reads the capacitors of an extracted netlist and finds the largest coupling
between any trim bit net (and its inverted net) and any summing-side plate net
(DR-13). Run as `python3 -m thurs.coupling [NETLIST]`; without NETLIST it reads
$SIGNOFF_NETLIST. It prints `coupling_ff = VALUE` and a listing per bit net.
"""
import math
import os
import re
import sys
from collections import defaultdict

BIT_NETS = tuple(f"{stem}{k}" for stem in ("trima", "trimb", "tba", "tbb") for k in range(7))
SUM_NETS = ("sap", "san", "sbp", "sbn")
CELL = "thurs_core"

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$")


class NetlistError(Exception):
    """The netlist is missing, garbled or lacks the nets that the figure needs."""


def spice_value(text):
    """A SPICE number such as 1.2e-15, 0.35f or 4.1fF, in base units."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    value = float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)
    if not math.isfinite(value):
        raise NetlistError(f"not a finite number: {text!r}")
    return value


def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("a continuation line starts the netlist")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def net_name(node):
    """The net of a node: lower case, without the '__N' of a net's pieces."""
    return node.lower().split("__")[0]


def read_capacitors(text, cell=CELL):
    """(net, net, farads) of every capacitor in cell's subcircuit, or in the whole text if it has none."""
    inside, found = False, []
    lines = logical_lines(text)
    has_cell = any(line.lower().split()[:2] == [".subckt", cell] for line in lines)
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
            continue
        if head == ".ends":
            inside = False
            continue
        if has_cell and not inside:
            continue
        if head.startswith("c"):
            if len(words) < 4:
                raise NetlistError(f"a capacitor without a value: {line!r}")
            value = words[3]
            if "=" in value:
                value = value.split("=", 1)[1]
            found.append((net_name(words[1]), net_name(words[2]), spice_value(value)))
    if not found:
        raise NetlistError("the netlist holds no capacitor")
    return found


def couplings(capacitors, group_a, group_b):
    """{(a, b): farads} summed over parallel capacitors, a in group_a and b in group_b, in either order."""
    group_a, group_b = set(group_a), set(group_b)
    total = defaultdict(float)
    for one, two, farads in capacitors:
        if one in group_a and two in group_b:
            total[one, two] += farads
        elif two in group_a and one in group_b:
            total[two, one] += farads
    return dict(total)


def worst_coupling(capacitors, group_a=BIT_NETS, group_b=SUM_NETS):
    """(farads, a, b) of the largest coupling; every net of both groups must be in the netlist."""
    present = {net for one, two, _ in capacitors for net in (one, two)}
    missing = [net for net in (*group_a, *group_b) if net not in present]
    if missing:
        raise NetlistError(f"nets missing from the netlist: {', '.join(missing[:8])}")
    pairs = couplings(capacitors, group_a, group_b)
    if not pairs:
        return 0.0, None, None
    (a, b), farads = max(pairs.items(), key=lambda item: (item[1], item[0]))
    return farads, a, b


def report(text):
    """Lines to print: a listing per bit net, then the figure."""
    capacitors = read_capacitors(text)
    farads, a, b = worst_coupling(capacitors)
    pairs = couplings(capacitors, BIT_NETS, SUM_NETS)
    lines = ["# coupling in fF from each bit net to " + ", ".join(SUM_NETS)]
    for bit in BIT_NETS:
        values = "  ".join(f"{pairs.get((bit, node), 0.0) * 1e15:.4f}" for node in SUM_NETS)
        lines.append(f"# {bit:7} {values}")
    lines.append(f"# largest: {a} to {b}" if a else "# largest: none")
    lines.append(f"coupling_ff = {farads * 1e15:.5g}")
    return lines


def main(argv):
    path = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_NETLIST")
    if not path:
        print("coupling: give a netlist or set SIGNOFF_NETLIST", file=sys.stderr)
        return 2
    try:
        with open(path) as handle:
            text = handle.read()
        print("\n".join(report(text)))
    except (OSError, NetlistError) as problem:
        print(f"coupling: {path}: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
