#!/usr/bin/env python3
# ---------------------------------------------------------------
# decision.py   comparator thresholds inside the running stage
# ---------------------------------------------------------------
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from stage import PERIOD_NS, WARMUP_EDGES, WARMUP_LEVEL, edge_ns, stage_deck  # noqa: E402
from thurs.decision import (BracketSearch, largest_magnitude, latch_high,  # noqa: E402
                            threshold_shifts, window_extreme)
from thurs.ngspice import Session, block_deck, check_log, read_values, run_batch  # noqa: E402
from thurs.residue import MeasurementError  # noqa: E402

# ---------------------------------------------------------------
# Levels and search
# ---------------------------------------------------------------
PREDECESSOR_V  = 0.37
FIRST_STRIDE_V = 0.016
STRIDE_V       = 0.002
RESOLUTION_V   = 0.002
MAX_PROBES     = 10
SETTLED_V      = 1e-4
SOURCE_CM_V    = 0.6

# The stage's own decision bits are read, not the comparator latches. A
# comparator that resolves after the capture hands the flop its previous
# decision, and that is the one the residue gets. The bits are settled 6 ns
# after the edge at every corner, and the input then has 19 ns to settle.
DECIDED_NS     = 6.0

# Every probe lies near one threshold and follows a full-scale predecessor.
# The classes cover both comparators on both paths, each after a predecessor
# of its own sign and of the other sign. The first class searches from the
# static threshold, and each later one starts from the class it names, where
# the shift has already been found. Four classes cannot separate every cause:
# a same-sign probe is always on path A and an opposite-sign one on path B, so
# a difference between them may come from either. The two comparators have
# moved by mirrored amounts within 1 mV in each class, so a low class starts
# from the high class on its own path.
CLASSES = (
    ("high_same",     "high", +PREDECESSOR_V, "a", None),
    ("low_same",      "low",  -PREDECESSOR_V, "a", "high_same"),
    ("high_opposite", "high", -PREDECESSOR_V, "b", "high_same"),
    ("low_opposite",  "low",  +PREDECESSOR_V, "b", "high_opposite"),
)
WINDOWS  = {"high": (0.0, 0.25), "low": (-0.25, 0.0)}
OUTPUTS  = {"high": "xdut.qh", "low": "xdut.ql"}
COMPARATOR_OF = {name: comparator for name, comparator, *_ in CLASSES}
LATCHES  = {"high": "xdut.xcomph", "low": "xdut.xcompl"}
LAST_EDGE = WARMUP_EDGES + len(CLASSES) * (2 * MAX_PROBES + 1) + 2

SAVED = ("save v(vinp) v(vinn) v(vdiff) v(dh) v(dl) v(pha) v(xdut.lat) v(xdut.qh) v(xdut.ql)"
         " v(xdut.xcomph.outp) v(xdut.xcomph.outn) v(xdut.xcompl.outp) v(xdut.xcompl.outn)")


def path_of(edge):
    return "a" if edge % 2 == 0 else "b"


def stop_ns(edge):
    """Where the run pauses after an edge and the input moves to its next level."""
    return edge_ns(edge) + DECIDED_NS


# ---------------------------------------------------------------
# Static thresholds from the comparator deck
# ---------------------------------------------------------------
def static_thresholds(folder):
    """Both thresholds with a clean static input at this corner, in V."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = block_deck(ROOT / "benches" / "comparator.sp", os.environ["SIGNOFF_HEADER"],
                      os.environ["SIGNOFF_NETLIST"], ROOT, folder)
    values = run_batch(deck, ["threshold_high_mv", "threshold_low_mv"])
    return {"high": 1e-3 * values["threshold_high_mv"], "low": 1e-3 * values["threshold_low_mv"]}


# ---------------------------------------------------------------
# Stage deck
# ---------------------------------------------------------------
def write_deck(folder):
    lines = stage_deck("THURS comparator thresholds inside the stage", [
        "* level source, altered between phases; 1k and 0.3p give it a 0.3 ns edge",
        f"vlevel vlevel 0 dc {WARMUP_LEVEL}",
        "redge  vlevel vdiff 1k",
        "cedge  vdiff  0     0.3p",
    ])
    deck = folder / "decision_run.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


class Run:
    """One paused transient, moved on one phase at a time."""

    def __init__(self, session, supply):
        self.session = session
        self.supply = supply
        self.edge = 0
        self.levels = {0: WARMUP_LEVEL}
        # The switched-capacitor nodes have no operating point, so the run
        # starts from the bench's initial conditions during reset.
        self._send(["set num_threads=1", SAVED, f"stop when time > {stop_ns(0):.4f}n",
                    f"tran 20p {edge_ns(LAST_EDGE):.4f}n 0 0.5n uic"])

    def _send(self, lines):
        text = self.session.command(lines)
        check_log(text)
        return text

    def step(self, level):
        """Apply the level for the next edge and run to the pause after it."""
        self.levels[self.edge + 1] = level
        self.edge += 1
        if self.edge > LAST_EDGE:
            raise MeasurementError("the run is out of phases")
        self._send([f"alter vlevel dc = {level:.6f}", "delete all",
                    f"stop when time > {stop_ns(self.edge):.4f}n", "resume"])

    def bits(self, comparator):
        """The stage's dh and dl and the comparator's own latch at the pause."""
        names = [f"{quantity}{self.edge}" for quantity in ("sdh", "sdl", "q")]
        nodes = ("v(dh)", "v(dl)", f"v({OUTPUTS[comparator]})")
        text = self._send([f"meas tran {name} find {node} at={stop_ns(self.edge):.4f}n"
                           for name, node in zip(names, nodes)])
        values = read_values(text, names)
        return tuple(latch_high(values[name], self.supply) for name in names)

    def finish(self):
        """Run on to the middle of the last phase, where dh and dl are read."""
        self._send(["delete all", f"stop when time > {edge_ns(self.edge) + PERIOD_NS / 2 + 0.5:.4f}n",
                    "resume"])

    def measure(self, lines, names):
        return read_values(self._send(lines), names)


def probe(run, level, comparator):
    """Whether the stage put the level above the comparator's threshold, and the latch's own view."""
    high_bit, low_bit, latch = run.bits(comparator)
    # the other comparator sees 0.2 V of overdrive
    if (comparator == "high" and low_bit) or (comparator == "low" and high_bit):
        raise MeasurementError(f"edge {run.edge}: the other comparator decided against {level:+.4f} V")
    above = high_bit if comparator == "high" else not low_bit
    return above, latch


def class_search(name, comparator, source, statics, searches):
    lowest, highest = WINDOWS[comparator]
    if source is None:
        return BracketSearch(statics[comparator], FIRST_STRIDE_V, RESOLUTION_V, lowest, highest, MAX_PROBES)
    shift = searches[source].threshold() - statics[COMPARATOR_OF[source]]
    # a low class from a high one takes the mirror of its shift
    if COMPARATOR_OF[source] != comparator:
        shift = -shift
    guess = min(max(statics[comparator] + shift, lowest), highest)
    return BracketSearch(guess, STRIDE_V, RESOLUTION_V, lowest, highest, MAX_PROBES)


def search_all(run, statics):
    """Each class in turn to its resolution, with a spare phase where the path must change."""
    probes = []
    searches = {}
    while run.edge + 2 < WARMUP_EDGES:
        run.step(WARMUP_LEVEL)
    for name, comparator, predecessor, path, source in CLASSES:
        search = class_search(name, comparator, source, statics, searches)
        while not search.done:
            level = search.next_level()
            if path_of(run.edge + 2) != path:
                run.step(predecessor)
            run.step(predecessor)
            run.step(level)
            high, latch = probe(run, level, comparator)
            search.record(level, high)
            probes.append((run.edge, name, comparator, level, high, latch))
        searches[name] = search
    return searches, probes


# ---------------------------------------------------------------
# Checks and the evaluation window
# ---------------------------------------------------------------
def stage_decision(high, low):
    if high and low:
        raise MeasurementError("both decision bits set")
    return 1 if high else (-1 if low else 0)


def window_figures(run, probes):
    half = run.supply / 2
    lines, names = [], []
    edges = sorted(run.levels)
    for edge in edges[WARMUP_EDGES:]:
        middle = edge_ns(edge) + PERIOD_NS / 2
        for quantity, node, time in (("dh", "v(dh)", middle), ("dl", "v(dl)", middle),
                                     ("pha", "v(pha)", middle), ("vd", "v(vdiff)", edge_ns(edge))):
            lines.append(f"meas tran {quantity}{edge} find {node} at={time:.4f}n")
            names.append(f"{quantity}{edge}")
    for edge, *_ in probes:
        lines.append(f"meas tran tlat{edge} when v(xdut.lat)={half:.4f} rise=1 from={edge_ns(edge) - 1.0:.4f}n")
        names.append(f"tlat{edge}")
    values = run.measure(lines, names)

    # every edge: path, settled level, the stage's own decision
    for edge in edges[WARMUP_EDGES:]:
        if (values[f"pha{edge}"] > half) != (path_of(edge) == "a"):
            raise MeasurementError(f"edge {edge}: pha does not match path {path_of(edge)}")
        if abs(values[f"vd{edge}"] - run.levels[edge]) > SETTLED_V:
            raise MeasurementError(f"edge {edge}: input {values[f'vd{edge}']:.5f} V, level {run.levels[edge]:.5f} V")
    judged = {edge: (comparator, high) for edge, _, comparator, _, high, _ in probes}
    for edge in edges[WARMUP_EDGES:]:
        decision = stage_decision(latch_high(values[f"dh{edge}"], run.supply),
                                  latch_high(values[f"dl{edge}"], run.supply))
        level = run.levels[edge]
        if edge in judged:
            comparator, high = judged[edge]
            expected = (1 if high else 0) if comparator == "high" else (0 if high else -1)
        elif abs(level) > 0.2:
            expected = 1 if level > 0 else -1
        else:
            continue
        if decision != expected:
            raise MeasurementError(f"edge {edge}: the stage decided {decision:+d} at {level:+.4f} V, expected {expected:+d}")

    # the window runs from the latch clock to the decision of the probed comparator
    lines = ["let vcmdev = (v(vinp) + v(vinn)) / 2 - " + f"{SOURCE_CM_V}",
             "let vdifdev = v(vinp) - v(vinn) - v(vdiff)"]
    for comparator, latch in LATCHES.items():
        lines.append(f"let sep{comparator[0]} = abs(v({latch}.outp) - v({latch}.outn))")
    names = []
    for edge, _, comparator, *_ in probes:
        lines.append(f"meas tran tdec{edge} when sep{comparator[0]}={half:.4f} rise=1 "
                     f"from={values[f'tlat{edge}']:.6e}")
        names.append(f"tdec{edge}")
    values.update(run.measure(lines, names))
    lines, names = [], []
    for edge, *_ in probes:
        start, end = values[f"tlat{edge}"], values[f"tdec{edge}"]
        if not edge_ns(edge) * 1e-9 < start < end:
            raise MeasurementError(f"edge {edge}: no evaluation window")
        for quantity, vector in (("cm", "vcmdev"), ("df", "vdifdev")):
            for kind in ("min", "max"):
                lines.append(f"meas tran {quantity}{kind}{edge} {kind} {vector} from={start:.6e} to={end:.6e}")
                names.append(f"{quantity}{kind}{edge}")
    values.update(run.measure(lines, names))

    figures = {}
    by_class = {}
    for edge, name, *_ in probes:
        by_class.setdefault(name, []).append(edge)
    for name, class_edges in by_class.items():
        for quantity, label in (("cm", "input_cm"), ("df", "input_diff")):
            extremes = [window_extreme(values[f"{quantity}min{edge}"], values[f"{quantity}max{edge}"])
                        for edge in class_edges]
            figures[f"{label}_{name}_mv"] = 1e3 * largest_magnitude(extremes)
    for label in ("input_cm", "input_diff"):
        figures[f"{label}_mv"] = largest_magnitude([figures[f"{label}_{name}_mv"] for name in by_class])
    figures["latch_ns"] = max(1e9 * values[f"tlat{edge}"] - edge_ns(edge) for edge, *_ in probes)
    figures["evaluation_ns"] = max(1e9 * (values[f"tdec{edge}"] - values[f"tlat{edge}"]) for edge, *_ in probes)
    return figures


# ---------------------------------------------------------------
# Run
# ---------------------------------------------------------------
def run(folder, supply):
    # The shift is taken against the same comparator's static threshold at this
    # corner, so the comparator row keeps the static error and this bench adds
    # only what the stage does to it.
    statics = static_thresholds(folder / "static")
    deck = write_deck(folder)
    session = Session(deck, folder / "decision_ngspice.log")
    try:
        stage_run = Run(session, supply)
        searches, probes = search_all(stage_run, statics)
        stage_run.finish()
        windows = window_figures(stage_run, probes)
        stage_run.measure([f"wrdata {folder / 'decision_waves.txt'} v(vinp) v(vinn) v(vdiff) v(xdut.lat) v(xdut.qh) v(xdut.ql)"
                           " v(dh) v(dl) v(xdut.xcomph.outp) v(xdut.xcomph.outn)"
                           " v(xdut.xcompl.outp) v(xdut.xcompl.outn)"], [])
    finally:
        status = session.close()
    if status != 0:
        raise MeasurementError(f"ngspice exited with {status}")

    brackets = {name: (comparator, *searches[name].bracket()) for name, comparator, *_ in CLASSES}
    shifts = threshold_shifts(brackets, statics)
    with open(folder / "probes.txt", "w") as table:
        for edge, name, comparator, level, high, latch in probes:
            table.write(f"{edge:3d} {path_of(edge)} {stage_run.levels[edge - 1]:+.4f} {name:14s} "
                        f"{level:+.5f} {int(high)} {int(latch)}\n")

    print(f"static_high_mv = {1e3 * statics['high']:.2f}")
    print(f"static_low_mv = {1e3 * statics['low']:.2f}")
    for name, *_ in CLASSES:
        print(f"threshold_{name}_mv = {shifts[f'threshold_{name}_mv']:.2f}")
        print(f"shift_{name}_mv = {shifts[f'shift_{name}_mv']:.2f}")
    for name, value in windows.items():
        print(f"{name} = {value:.4g}")
    print(f"probes = {len(probes)}")
    # probes where the comparator resolved only after the stage captured it
    print(f"late_decisions = {sum(1 for *_, high, latch in probes if high != latch)}")
    print(f"threshold_shift_mv = {shifts['threshold_shift_mv']:.2f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"decision bench: {stage_run.edge + 1} phases, {used.ru_utime + used.ru_stime:.0f} CPU seconds in ngspice")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        run(folder, float(os.environ["SIGNOFF_VDD"]))
    except (MeasurementError, KeyError, OSError) as problem:
        print(f"decision bench failed: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
