# ---------------------------------------------------------------
# decision.py   comparator thresholds from in-stage decisions
# ---------------------------------------------------------------
import math

from .residue import MeasurementError

HIGH_FRACTION = 0.8
LOW_FRACTION = 0.2


def _finite(*values):
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"not a finite number: {value!r}")


def latch_high(value, supply):
    """True for a high latch output, False for a low one."""
    _finite(value, supply)
    if supply <= 0:
        raise MeasurementError(f"supply {supply} V")
    if value > HIGH_FRACTION * supply:
        return True
    if value < LOW_FRACTION * supply:
        return False
    raise MeasurementError(f"latch output {value:.3f} V is neither high nor low")


# ---------------------------------------------------------------
# Threshold search
# ---------------------------------------------------------------
class BracketSearch:
    """Input level at which one comparator's output turns high.

    Probes step away from the guess with a doubling stride until the decision
    changes, and then halve the bracket. Only probed levels bound it, so a
    search that reaches a window edge without a change stays undecided.
    """

    def __init__(self, guess, stride, resolution, lowest, highest, max_probes):
        _finite(guess, stride, resolution, lowest, highest)
        if not (stride > 0 and resolution > 0 and lowest < highest and max_probes > 1):
            raise MeasurementError("bad search settings")
        if not lowest <= guess <= highest:
            raise MeasurementError(f"guess {guess} outside {lowest} to {highest}")
        self.guess = guess
        self.stride = stride
        self.resolution = resolution
        self.lowest = lowest
        self.highest = highest
        self.max_probes = max_probes
        self.below = None
        self.above = None
        self.probes = []

    @property
    def done(self):
        return (self.below is not None and self.above is not None
                and self.above - self.below <= self.resolution * (1 + 1e-9))

    def next_level(self):
        if self.done:
            raise MeasurementError("search is already closed")
        if len(self.probes) >= self.max_probes:
            raise MeasurementError(f"no bracket after {len(self.probes)} probes")
        if not self.probes:
            return self.guess
        if self.below is not None and self.above is not None:
            return (self.below + self.above) / 2

        # one side only, so step outward
        if self.above is None:
            if self.below >= self.highest:
                raise MeasurementError(f"still low at the window edge {self.highest}")
            level = min(self.below + self.stride, self.highest)
        else:
            if self.above <= self.lowest:
                raise MeasurementError(f"still high at the window edge {self.lowest}")
            level = max(self.above - self.stride, self.lowest)
        self.stride *= 2
        return level

    def record(self, level, high):
        _finite(level)
        if not isinstance(high, bool):
            raise MeasurementError(f"decision {high!r} is not a bool")
        if high:
            if self.below is not None and level <= self.below:
                raise MeasurementError(f"high at {level} but low at {self.below}")
            if self.above is None or level < self.above:
                self.above = level
        else:
            if self.above is not None and level >= self.above:
                raise MeasurementError(f"low at {level} but high at {self.above}")
            if self.below is None or level > self.below:
                self.below = level
        self.probes.append((level, high))

    def bracket(self):
        if not self.done:
            raise MeasurementError("bracket not closed")
        return self.below, self.above

    def threshold(self):
        below, above = self.bracket()
        return (below + above) / 2


# ---------------------------------------------------------------
# Figures
# ---------------------------------------------------------------
def largest_magnitude(values):
    """The signed value farthest from zero; the first of equals."""
    values = list(values)
    if not values:
        raise MeasurementError("no values")
    _finite(*values)
    worst = values[0]
    for value in values[1:]:
        if abs(value) > abs(worst):
            worst = value
    return worst


def window_extreme(minimum, maximum):
    """Signed extreme of a disturbance from its minimum and maximum in the window."""
    _finite(minimum, maximum)
    if minimum > maximum:
        raise MeasurementError(f"minimum {minimum} above maximum {maximum}")
    return largest_magnitude([minimum, maximum])


def threshold_shifts(brackets, statics):
    """Figures in mV from closed brackets {name: (comparator, below, above)}.

    The shift of a class is its bracket middle less the comparator's static
    threshold. The worst shift takes the bracket edge farther from the static
    threshold, so the resolution counts against it.
    """
    if not brackets:
        raise MeasurementError("no brackets")
    figures = {}
    worst = None
    for name, (comparator, below, above) in brackets.items():
        if comparator not in statics:
            raise MeasurementError(f"no static threshold for comparator {comparator}")
        static = statics[comparator]
        _finite(below, above, static)
        if not below < above:
            raise MeasurementError(f"{name}: bracket {below} to {above} is not open upward")
        middle = (below + above) / 2
        figures[f"threshold_{name}_mv"] = 1e3 * middle
        figures[f"shift_{name}_mv"] = 1e3 * (middle - static)
        edge = max(abs(below - static), abs(above - static))
        if worst is None or edge > worst:
            worst = edge
    figures["threshold_shift_mv"] = 1e3 * worst
    return figures
