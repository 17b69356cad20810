# Production trim through the pins

import dataclasses

import numpy

from . import MeasurementError

LOWEST_INPUT = -0.6
HIGHEST_INPUT = 0.6
RESOLUTION = 2e-6


@dataclasses.dataclass(frozen=True)
class Trim:
    name: str
    low: int
    high: int
    start: int


# Pin groups in the order of the top cell: offsets two's complement, gains unsigned with 16 at mid
TRIMS = (
    Trim("os1", -16, 15, 0), Trim("g1", 0, 31, 16),
    Trim("osh2", -16, 15, 0), Trim("osl2", -16, 15, 0), Trim("g2", 0, 31, 16),
    Trim("osh3", -16, 15, 0), Trim("osl3", -16, 15, 0),
    Trim("osh4", -16, 15, 0), Trim("osl4", -16, 15, 0),
    Trim("osh5", -8, 7, 0), Trim("osl5", -8, 7, 0),
)

# Codes where stage 1 changes interval and where stages 2 to 4 decide
FLASH_CODES = (96, 160)
BOUNDARIES = {2: (64, 128, 192), 3: (32, 224), 4: tuple(range(16, 256, 32)), 5: tuple(range(8, 256, 16))}
SIDE_CODES = 15

# Stage 5's boundaries are 16 codes apart, so its lines stop short of the next one
SIDE_CODES_S5 = 7

# Jacobian step in codes, and the largest number of corrections
PROBE = 4
CORRECTIONS = 4


class TrimError(MeasurementError):
    """The procedure could not bring a trim to its target."""


def transition(pins, trims, code, low=LOWEST_INPUT, high=HIGHEST_INPUT, resolution=RESOLUTION):
    """Input at which the output first reaches code, by bisection on the input pins."""
    if pins.code(low, trims) >= code:
        raise TrimError(f"code {code} is already reached at {low:g} V")
    if pins.code(high, trims) < code:
        raise TrimError(f"code {code} is never reached up to {high:g} V")
    while high - low > resolution:
        middle = (low + high) / 2
        if pins.code(middle, trims) >= code:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def needed_codes():
    codes = set()
    for flash in FLASH_CODES:
        codes.update(range(flash - 12, flash - 4))
        codes.update(range(flash + 5, flash + 13))
    codes.update(range(100, 125))
    codes.update(range(132, 157))
    for boundaries in BOUNDARIES.values():
        for boundary in boundaries:
            codes.update(code for code in range(boundary - SIDE_CODES, boundary + SIDE_CODES + 1) if 1 <= code <= 255)
    codes.update(range(2, 31))
    codes.update(range(34, 63))
    codes.update(range(194, 223))
    codes.update(range(226, 255))
    codes.update((32, 224))
    return sorted(codes)


def levels(pins, trims):
    """Transition levels of every code the features read."""
    return {code: transition(pins, trims, code) for code in needed_codes()}


def _line(level, codes):
    codes = numpy.asarray(list(codes), dtype=float)
    values = numpy.array([level[int(code)] for code in codes])
    slope, intercept = numpy.polyfit(codes, values, 1)
    return slope, intercept


def _at(line, code):
    slope, intercept = line
    return slope * code + intercept


def flash_step(level, lsb):
    """Jump of the code at the stage-1 interval change, in LSB, from lines on either side."""
    steps = []
    for flash in FLASH_CODES:
        below = _line(level, range(flash - 12, flash - 4))
        above = _line(level, range(flash + 5, flash + 13))
        steps.append((_at(below, flash) - _at(above, flash)) / lsb)
    return float(numpy.mean(steps))


def width_difference(level, lsb, first, second):
    """Mean code width over the second range less that over the first, times 32, in LSB."""
    return 32 * (_line(level, second)[0] - _line(level, first)[0]) / lsb


def high_error(level, lsb, boundary, side=SIDE_CODES):
    """H's error at a boundary: the codes above it start late (positive) or early, in LSB."""
    above = _line(level, range(boundary + 1, boundary + side + 1))
    return (level[boundary] - _at(above, boundary)) / lsb


def low_error(level, lsb, boundary, side=SIDE_CODES):
    """L's error at a boundary: the codes below it end early (positive) or late, in LSB."""
    below = _line(level, range(boundary - side, boundary))
    return (level[boundary] - _at(below, boundary)) / lsb


def features(level):
    """The figure that each trim steers, in the order of TRIMS, each zero on a perfect transfer."""
    lsb = (level[224] - level[32]) / 192
    if not lsb > 0:
        raise TrimError("the transfer does not rise from code 32 to code 224")

    def mean(function, stage):
        side = SIDE_CODES_S5 if stage == 5 else SIDE_CODES
        return float(numpy.mean([function(level, lsb, boundary, side) for boundary in BOUNDARIES[stage]]))

    return numpy.array([
        flash_step(level, lsb),
        width_difference(level, lsb, range(100, 125), range(132, 157)),
        mean(high_error, 2), mean(low_error, 2),
        (width_difference(level, lsb, range(2, 31), range(34, 63))
         + width_difference(level, lsb, range(194, 223), range(226, 255))) / 2,
        mean(high_error, 3), mean(low_error, 3),
        mean(high_error, 4), mean(low_error, 4),
        mean(high_error, 5), mean(low_error, 5),
    ])


def solve_codes(trims, codes, matrix, errors, clamp=False):
    """Codes that bring every figure onto its target to first order, solved together.

    errors holds each figure less its target, one figure for each trim, and
    matrix[i, j] the change of figure i for one code of trim j. A code beyond
    its trim's range is refused with the trim's name, or with clamp set to the
    end of the range.
    """
    errors = numpy.asarray(errors, dtype=float)
    if not numpy.all(numpy.isfinite(errors)):
        raise TrimError("a figure to be trimmed is not a number")
    wanted = numpy.asarray(codes, dtype=float) - numpy.linalg.solve(numpy.asarray(matrix, dtype=float), errors)
    rounded = numpy.round(wanted).astype(int)
    for trim, value in zip(trims, rounded):
        if not clamp and not trim.low - 0.5 <= value <= trim.high + 0.5:
            raise TrimError(f"{trim.name} needs code {value}, outside its range {trim.low} to {trim.high}")
    return numpy.array([min(trim.high, max(trim.low, value)) for trim, value in zip(trims, rounded)])


def evaluate(pins, codes):
    trims = dict(zip((trim.name for trim in TRIMS), codes))
    return features(levels(pins, trims))


def jacobian(pins, codes, base):
    """Change of every feature for one code of each trim, from a probe of PROBE codes."""
    columns = []
    for index, trim in enumerate(TRIMS):
        probe = list(codes)
        probe[index] = codes[index] + PROBE if codes[index] + PROBE <= trim.high else codes[index] - PROBE
        print(f"trim-pins: probing {trim.name} at code {probe[index]}", flush=True)
        columns.append((evaluate(pins, probe) - base) / (probe[index] - codes[index]))
    return numpy.column_stack(columns)


def procedure(pins, corrections=CORRECTIONS):
    """Trim codes of every trimmed amplifier from transition levels read through the pins.

    The features are linear in the codes to first order but coupled (stage 1's and
    stage 2's gain mismatch both show in the code widths next to code 128), so the
    codes are solved together: a Jacobian probed at the start codes, then corrections
    with it until no code moves. pins.code(vin, trims) converts one DC input.
    """
    codes = numpy.array([trim.start for trim in TRIMS])
    base = evaluate(pins, codes)
    matrix = jacobian(pins, codes, base)
    if numpy.linalg.matrix_rank(matrix) < len(TRIMS):
        dead = [trim.name for trim, column in zip(TRIMS, matrix.T) if not numpy.any(column)]
        raise TrimError(f"the features do not respond to every trim{': ' + ', '.join(dead) if dead else ''}")
    for count in range(corrections):
        rounded = solve_codes(TRIMS, codes, matrix, base)
        print(f"trim-pins: correction {count + 1}, codes {dict(zip((trim.name for trim in TRIMS), rounded))}",
              flush=True)
        if numpy.array_equal(rounded, codes):
            break
        codes = rounded
        base = evaluate(pins, codes)
    return dict(zip((trim.name for trim in TRIMS), (int(code) for code in codes))), base


# Stage-2 step alone
STAGE2_TRIMS = ("osh2", "osl2", "g2")
STAGE2_RANGES = ((2, 31), (34, 63), (194, 223), (226, 255))


def stage2_codes():
    """Codes whose transition levels the stage-2 figures read, the two that set the LSB among them."""
    codes = {32, 224}
    for boundary in BOUNDARIES[2]:
        codes.update(range(boundary - SIDE_CODES, boundary + SIDE_CODES + 1))
    for first, last in STAGE2_RANGES:
        codes.update(range(first, last))
    return sorted(codes)


def stage2_features(level):
    """H's and L's errors at the stage-2 boundaries and the stage-2 width difference, as in features."""
    missing = [code for code in stage2_codes() if code not in level]
    if missing:
        raise TrimError(f"no transition level for code {missing[0]} ({len(missing)} missing)")
    if not all(numpy.isfinite(level[code]) for code in stage2_codes()):
        raise TrimError("a transition level is not a number")
    lsb = (level[224] - level[32]) / 192
    if not lsb > 0:
        raise TrimError("the transfer does not rise from code 32 to code 224")
    ranges = [range(first, last) for first, last in STAGE2_RANGES]
    return numpy.array([
        float(numpy.mean([high_error(level, lsb, boundary) for boundary in BOUNDARIES[2]])),
        float(numpy.mean([low_error(level, lsb, boundary) for boundary in BOUNDARIES[2]])),
        (width_difference(level, lsb, ranges[0], ranges[1]) + width_difference(level, lsb, ranges[2], ranges[3])) / 2,
    ])


def stage2_step(level, codes, matrix):
    """Stage-2 codes that one correction of the procedure chooses from transition levels read at codes.

    matrix[i, j] is the change of stage-2 figure i for one code of trim j, both in the
    order of STAGE2_TRIMS. The other trims stay where they are.
    """
    trims = [trim for trim in TRIMS if trim.name in STAGE2_TRIMS]
    trims.sort(key=lambda trim: STAGE2_TRIMS.index(trim.name))
    missing = [name for name in STAGE2_TRIMS if name not in codes]
    if missing:
        raise TrimError(f"no code for {', '.join(missing)}")
    chosen = solve_codes(trims, [codes[name] for name in STAGE2_TRIMS], matrix, stage2_features(level))
    return {name: int(code) for name, code in zip(STAGE2_TRIMS, chosen)}
