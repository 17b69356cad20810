# Trim search

import dataclasses

import numpy

from . import MeasurementError
from .measure import fit_line

GAIN_CODES = (0, 31)
GAIN_MID = 16
OFFSET_CODES = (-16, 15)


@dataclasses.dataclass
class Residue:
    """One amplifier's straight line: output = gain * (x - zero), x at the stage input."""
    gain: float
    zero: float


def fit_residue(x, y, near=0.05):
    """Gain and zero-crossing of one residue.

    The gain is the slope through every point; the zero comes from the points
    within near of it, each moved back along that slope, so that compression at
    the large points bends the gain a little but not the zero.
    """
    x, y = numpy.asarray(x, dtype=float), numpy.asarray(y, dtype=float)
    slope, intercept = fit_line(x, y)
    if slope == 0:
        raise MeasurementError("the residue does not move with its input")
    small = numpy.abs(x + intercept / slope) <= near
    if not small.any():
        raise MeasurementError(f"no point lies within {near * 1e3:g} mV of the zero-crossing")
    return Residue(slope, float(numpy.mean(x[small] - y[small] / slope)))


def gain_mismatch(high, low):
    """Signed gain mismatch of a pair, H against L."""
    return high.gain / low.gain - 1


def step(before, after, codes):
    """Change of a measured figure for one trim code, refused when it is too small to steer by."""
    if codes == 0:
        raise MeasurementError("the two runs used the same code")
    change = (after - before) / codes
    if change == 0:
        raise MeasurementError("the trim did not move its figure")
    return change


def secant(code, value, new_code, new_value, design):
    """Step per code seen between two runs, or the design step where that is unsafe to use.

    The measured step is used only when the codes differ and it has the design's
    sign and lies within a factor of three of it.
    """
    if new_code == code:
        return design
    seen = (new_value - value) / (new_code - code)
    if seen * design <= 0 or not abs(design) / 3 <= abs(seen) <= 3 * abs(design):
        return design
    return seen


def solve(code, value, target, per_code, limits):
    """The code that brings a figure from value to target, for a figure that moves per_code each code."""
    wanted = code + round((target - value) / per_code)
    return max(limits[0], min(limits[1], wanted))


def twos_complement(code, bits=5):
    """Bit levels, least significant first, of a signed offset code."""
    low, high = -(1 << (bits - 1)), (1 << (bits - 1)) - 1
    if not low <= code <= high:
        raise MeasurementError(f"offset code {code} is outside {low}..{high}")
    return [(code >> bit) & 1 for bit in range(bits)]


def unsigned(code, bits=5):
    if not 0 <= code < (1 << bits):
        raise MeasurementError(f"gain code {code} is outside 0..{(1 << bits) - 1}")
    return [(code >> bit) & 1 for bit in range(bits)]


def threshold(x, decisions):
    """Comparator threshold from a staircase: the cut that misreads the fewest decisions.

    A clean staircase turns from 0 to 1 once and gives the midpoint of that step.
    Where decisions near the threshold disagree, the cuts that misread the fewest
    are averaged, which lands in the middle of the uncertain region.
    """
    points = sorted(zip(numpy.asarray(x, dtype=float), numpy.asarray(decisions, dtype=int)))
    levels = [value for value, _ in points]
    seen = [decision for _, decision in points]
    if len(set(seen)) < 2:
        raise MeasurementError("the decision never changes over the staircase")
    cuts = [(levels[index] + levels[index + 1]) / 2 for index in range(len(levels) - 1)]
    misread = [sum(seen[:index + 1]) + (len(seen) - index - 1 - sum(seen[index + 1:])) for index in range(len(cuts))]
    reversed_misread = [len(seen) - count for count in misread]
    if min(reversed_misread) < min(misread):
        raise MeasurementError("the decisions fit a fall from 1 to 0 better than a rise, so no threshold fits "
                               f"(decisions as the input rises: {' '.join(map(str, seen))}, "
                               f"at {' '.join(f'{value * 1e3:+.2f}' for value in levels)} mV)")
    best = [cut for cut, count in zip(cuts, misread) if count == min(misread)]
    level = sum(best) / len(best)
    print(f"threshold: {min(misread)} of {len(seen)} decisions disagree with the cut at {level * 1e3:+.2f} mV",
          flush=True)
    return level


# A search that has not settled after this many runs keeps its best run
SEARCH_RUNS = 5


def trim_error(values, targets, design_steps):
    """Distance of a run from its targets, in design steps of the worst figure."""
    return max(abs(value - target) / abs(per_code) for value, target, per_code in zip(values, targets, design_steps))


def search(measure, start, design_steps, limits, runs=SEARCH_RUNS):
    """Trim codes from a run at the start codes, then secant corrections until the codes settle.

    measure(codes, first) runs the stage and returns the figures that the codes
    steer, their targets and the run's own detail; the first run also sets the
    targets that hold for the rest of the search. The first move uses the design
    steps, and each later one the step seen between the last two runs (secant).
    The search stops when the solved codes were already run, or after runs runs,
    and returns the run nearest its targets.
    """
    values, targets, before = measure(start, True)
    history = [(tuple(start), values, before)]
    codes = tuple(solve(*row) for row in zip(start, values, targets, design_steps, limits))
    while len(history) < runs and all(codes != done for done, _, _ in history):
        found, _, detail = measure(codes, False)
        last_codes, last_values, _ = history[-1]
        steps = tuple(secant(*row) for row in zip(last_codes, last_values, codes, found, design_steps))
        history.append((codes, found, detail))
        codes = tuple(solve(*row) for row in zip(codes, found, targets, steps, limits))
    best_codes, _, best = min(history, key=lambda run: trim_error(run[1], targets, design_steps))
    return before, best, best_codes
