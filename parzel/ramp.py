# Whole-converter ramp bench

import argparse
import dataclasses
import os
import sys
import time as clock
from pathlib import Path

import numpy

from . import FULL_SCALE, LSB, MeasurementError
from .blocks import (DUALS, STAGE1_GAIN_STEP, STAGE1_OFFSET_STEP, dual_figures, offset_difference, stage1_figures,
                     stage1_pair, stage2_figures)
from .measure import best_fit_inl, fit_line, missing_codes
from .ngspice import Session, SimulationError, cpu_seconds, signoff_files
from .pair_trim import GAIN_STEP, OFFSET_STEP, SEARCH_TEMP, SEARCH_VDD
from .production import TRIMS, solve_codes
from .stages import (PERIOD, SUPPLIES, corner_vdd, differential, dual_residue_points, fit_pair, logic, sampling_reads,
                     spice_copy, move_to)
from .trim import Residue, gain_mismatch, secant, threshold, trim_error, twos_complement, unsigned

RAMP_SAMPLES = 128
RAMP_FIRST_CODE = 96
RAMP_CODES = 64
RAMP_WARM = 3
LATENCY_CYCLES = 5
GROUPS = tuple(trim.name for trim in TRIMS)
CODE_PINS = [f"v(d{bit})" for bit in range(8)]
RAMP_VECTORS = ["v(vinp)", "v(vinn)"] + CODE_PINS

# Every comparator latch starts at Q = 0, since the operating point may leave it metastable
NODESETS = [".nodeset v(xdut.high)=0 v(xdut.xs1.high_b)={vdd} v(xdut.low)=0 v(xdut.xs1.low_b)={vdd}"]
NODESETS += [f".nodeset v(xdut.dec{stage})=0 v(xdut.xs{stage}.d_b)={{vdd}}" for stage in range(2, 9)]

SEARCHED_STAGES = (1, 2, 3, 4)
SEARCH_VECTORS = (["v(vinp)", "v(vinn)", "v(vdd)", "v(xdut.ph1e)", "v(xdut.ph2e)", "v(xdut.high)", "v(xdut.low)"]
                  + [f"v(xdut.{side}{stage}{end})" for stage in SEARCHED_STAGES for side in "hl" for end in "pn"]
                  + [f"v(xdut.dec{stage})" for stage in SEARCHED_STAGES[1:]])
SAMPLING_PHASES = ("xdut.ph2e", "xdut.ph1e")
DAC_STEP = FULL_SCALE / 4


@dataclasses.dataclass(frozen=True)
class Figure:
    """The figure that one trim steers: stage 1's offset difference, a gain mismatch, or H's or L's zero."""
    trim: str
    stage: int
    kind: str
    step: float


# One figure for each trim group, in the order of TRIMS, with the design change for one code
SEARCHED = (
    Figure("os1", 1, "difference", STAGE1_OFFSET_STEP), Figure("g1", 1, "gain", STAGE1_GAIN_STEP),
    Figure("osh2", 2, "high", OFFSET_STEP), Figure("osl2", 2, "low", OFFSET_STEP), Figure("g2", 2, "gain", GAIN_STEP),
    Figure("osh3", 3, "high", DUALS[3].step), Figure("osl3", 3, "low", DUALS[3].step),
    Figure("osh4", 4, "high", DUALS[4].step), Figure("osl4", 4, "low", DUALS[4].step),
)
DESIGN_STEPS = numpy.array([figure.step for figure in SEARCHED])

# Stage 5's trims are not searched here and stay at their start codes
SEARCH_TRIMS = tuple(trim for figure in SEARCHED for trim in TRIMS if trim.name == figure.trim)
RESTING = {trim.name: trim.start for trim in TRIMS if trim not in SEARCH_TRIMS}


@dataclasses.dataclass(frozen=True)
class Level:
    """One DC input of a search run, the stages whose amplifiers it fits and the stage whose threshold it brackets."""
    vin: float
    fits: tuple = ()
    staircase: int = 0

    @property
    def depth(self):
        return max(self.fits + (self.staircase,))


WARM = Level(0.0)

# Stage 1 next to each zero-crossing and 0.22 V from it, which stage 2 sees at about 0.24 V and 0.03 V of M
ENDS = (Level(-0.49, (1, 2, 3, 4)), Level(0.49, (1, 2, 3, 4)), Level(-0.28, (1, 2, 3)), Level(0.28, (1, 2, 3)))

# Grids of the first run around M3 = 0 (k = 2, d2 = 1) and M4 = 0 (k = 1, d2 = 1, d3 = 0), about 30 mV
# of M apart and wide enough for the untrimmed offsets ahead of each stage
GRID3 = tuple(Level(vin, (3, 4)) for vin in (0.345, 0.36, 0.375, 0.39, 0.405))
GRID4 = tuple(Level(vin, (4,)) for vin in (0.04375, 0.05125, 0.05875, 0.06625, 0.07375, 0.08125))

# Later runs place their levels at these values of M, on the segment that k and the decisions
# ahead of each stage select. The staircases are finest in the middle, about 1.7 offset steps apart.
SEGMENTS = {2: (1,), 3: (2, 1), 4: (1, 1, 0)}
NEAR_LEVELS = {3: 25e-3, 4: 30e-3}
STAIRCASES = {stage: tuple(sorted(sign * value * 1e-3 for value in magnitudes for sign in (-1, 1)))
              for stage, magnitudes in ((2, (0.8, 2.4, 4.2, 6.5, 10.0)), (3, (1.3, 3.8, 6.7, 10.4)),
                                        (4, (1.8, 5.3, 9.2, 14.3)))}

# Fit points lie within NEAR or beyond LARGE of zero, so that H and L see the same compression
NEAR = 0.06
LARGE = 0.15
THRESHOLD_WINDOW = 0.05
SEARCH_RUNS = 3


def in_order(levels, staircases=()):
    """The warm level and the ends first, so that every run fits stages 1 and 2 at the same instants.

    Every run starts from the operating point, and the residue span then drifts by about 4 %
    over the first 1.5 us, so runs are compared only at equal positions. The staircases come
    last, deepest reads first, so that the run can stop soon after its last level.
    """
    return [WARM] + list(ENDS) + list(levels) + sorted(staircases, key=lambda level: -level.depth)


def first_levels():
    return in_order(GRID3 + GRID4)


def run_stop(levels):
    """End of a run: 40 ns after the last level's deepest read should have started."""
    return max(index * PERIOD + level.depth * PERIOD / 2 for index, level in enumerate(levels)) + 40e-9


@dataclasses.dataclass
class Reading:
    """Per level: input, k, each stage's outputs and decision, NaN beyond the level's depth."""
    vin: numpy.ndarray
    k: numpy.ndarray
    high: numpy.ndarray
    low: numpy.ndarray
    decision: numpy.ndarray

    def middle(self, stage):
        """M at the input of stage 2 or later."""
        return (self.high[:, stage - 1] + self.low[:, stage - 1]) / 2

    def path(self, index, length):
        """k and the decisions of stages 2 onwards, length entries in all."""
        return (int(self.k[index]),) + tuple(int(value) for value in self.decision[index, 2:length + 1])


def level_reads(table, depths):
    """Read instants of each level: column j holds the edge on which stage j samples it, READ_AHEAD early."""
    depths = numpy.asarray(depths)
    reads = numpy.full((len(depths), max(SEARCHED_STAGES) + 2), numpy.nan)
    starts = numpy.arange(len(depths)) * PERIOD
    for stage in SEARCHED_STAGES:
        deep = depths >= stage
        if not deep.any():
            break
        sample, after = SAMPLING_PHASES[stage % 2], SAMPLING_PHASES[(stage + 1) % 2]
        reads[deep, stage], reads[deep, stage + 1] = sampling_reads(table, starts[deep], sample, after)
        starts = reads[:, stage]
    return reads


def read_levels(table, depths):
    """Input, k, residues and decisions of every level of a run, each at its own sampling edge."""
    depths = numpy.asarray(depths)
    reads = level_reads(table, depths)
    count, columns = len(depths), max(SEARCHED_STAGES) + 1
    used = depths >= 1
    vdd = float(table.at("v(vdd)", reads[used, 1][:1])[0])
    vin, k = numpy.full(count, numpy.nan), numpy.full(count, numpy.nan)
    high, low, decision = (numpy.full((count, columns), numpy.nan) for _ in range(3))
    vin[used] = differential(table, "vinp", "vinn", reads[used, 1])
    k[used] = (1 - logic(table, "xdut.low", reads[used, 2], vdd) + logic(table, "xdut.high", reads[used, 2], vdd))
    for stage in SEARCHED_STAGES:
        deep = depths >= stage
        times = reads[deep, stage + 1]
        high[deep, stage] = differential(table, f"xdut.h{stage}p", f"xdut.h{stage}n", times)
        low[deep, stage] = differential(table, f"xdut.l{stage}p", f"xdut.l{stage}n", times)
        if stage > 1:
            decision[deep, stage] = logic(table, f"xdut.dec{stage}", times, vdd)
    return Reading(vin, k, high, low, decision)


def stage_pairs(reading, levels):
    """H and L of every stage, each fitted from the stage's own fit levels."""
    pairs = {}
    chosen = [index for index, level in enumerate(levels) if 1 in level.fits]
    pairs[1] = stage1_pair(reading.vin[chosen], reading.high[chosen, 1], reading.low[chosen, 1], reading.k[chosen])
    for stage in SEARCHED_STAGES[1:]:
        middle = reading.middle(stage)
        chosen = [index for index, level in enumerate(levels)
                  if stage in level.fits and (abs(middle[index]) <= NEAR or abs(middle[index]) >= LARGE)]
        try:
            pairs[stage] = fit_pair(*dual_residue_points(
                reading.high[chosen, stage - 1], reading.low[chosen, stage - 1], reading.high[chosen, stage],
                reading.low[chosen, stage], reading.decision[chosen, stage]))
        except MeasurementError as error:
            raise MeasurementError(f"stage {stage}: {error}") from None
    return pairs


def stage_thresholds(reading):
    """Comparator threshold of stages 2 to 4 from every level whose M lies within THRESHOLD_WINDOW of zero."""
    found = {}
    for stage in SEARCHED_STAGES[1:]:
        middle = reading.middle(stage)
        near = numpy.isfinite(middle) & (numpy.abs(numpy.nan_to_num(middle, nan=1.0)) <= THRESHOLD_WINDOW)
        try:
            found[stage] = threshold(middle[near], reading.decision[near, stage])
        except MeasurementError as error:
            raise MeasurementError(f"stage {stage}: {error}") from None
    return found


def figure_values(pairs):
    values = []
    for figure in SEARCHED:
        high, low = pairs[figure.stage]
        if figure.kind == "difference":
            values.append(offset_difference(high, low))
        elif figure.kind == "gain":
            values.append(gain_mismatch(high, low))
        else:
            values.append((high if figure.kind == "high" else low).zero)
    return numpy.array(values)


def figure_targets(thresholds):
    """Zero for the offset difference and the gain mismatches, the stage's threshold for a zero-crossing."""
    return numpy.array([thresholds.get(figure.stage, 0.0) if figure.kind in ("high", "low") else 0.0
                        for figure in SEARCHED])


def moved(pairs, changes):
    """The lines after each figure moves by its change; the stage-1 trim moves L's zero."""
    lines = {stage: [Residue(line.gain, line.zero) for line in pair] for stage, pair in pairs.items()}
    for figure, change in zip(SEARCHED, changes):
        if figure.stage not in lines:
            continue
        high, low = lines[figure.stage]
        if figure.kind == "gain":
            high.gain = low.gain * (high.gain / low.gain + change)
        elif figure.kind == "high":
            high.zero += change
        else:
            low.zero += change
    return {stage: tuple(pair) for stage, pair in lines.items()}


def chain_middle(vin, path, pairs):
    """M at the input of stage len(path) + 1 from the fitted lines, with k and the decisions of path."""
    k = path[0]
    high, low = pairs[1]
    upper = high.gain * (vin - high.zero - DAC_STEP * k)
    lower = low.gain * (vin - low.zero + DAC_STEP * (2 - k))
    for stage, decision in enumerate(path[1:], start=2):
        middle = (upper + lower) / 2
        high, low = pairs[stage]
        if decision:
            upper, lower = high.gain * (middle - high.zero), low.gain * (lower - low.zero)
        else:
            upper, lower = high.gain * (upper - high.zero), low.gain * (middle - low.zero)
    return (upper + lower) / 2


def anchor(reading, stage):
    """Input and M of the level of a run on the segment of stage's staircase whose M lies nearest zero."""
    path = SEGMENTS[stage]
    middle = reading.middle(stage)
    found = [index for index in range(len(middle))
             if numpy.isfinite(middle[index]) and reading.path(index, len(path)) == path]
    if not found:
        raise MeasurementError(f"stage {stage}: no level of the first run has k and decisions {path}")
    best = min(found, key=lambda index: abs(middle[index]))
    return float(reading.vin[best]), float(middle[best])


def place(stage, values, found, before, after):
    """Inputs at which stage's M takes each value, from a measured anchor and the lines before and after new codes."""
    vin, middle = found
    path = SEGMENTS[stage]
    slope = (chain_middle(vin + 1e-3, path, after) - chain_middle(vin, path, after)) / 1e-3
    if not slope > 0:
        raise MeasurementError(f"stage {stage}: M does not rise with the input on its segment")
    expected = middle + chain_middle(vin, path, after) - chain_middle(vin, path, before)
    return [vin + (value - expected) / slope for value in values]


def later_levels(anchors, before, after, with_staircases):
    """Levels of a run after the first: the ends, near points of stages 3 and 4, and the staircases."""
    levels, staircases = [], []
    for stage, fits in ((3, (3, 4)), (4, (4,))):
        spread = NEAR_LEVELS[stage]
        levels += [Level(vin, fits) for vin in place(stage, (-spread, spread), anchors[stage], before, after)]
    if with_staircases:
        for stage in SEARCHED_STAGES[1:]:
            staircases += [Level(vin, (), stage) for vin in place(stage, STAIRCASES[stage], anchors[stage], before,
                                                                  after)]
    return in_order(levels, staircases)


@dataclasses.dataclass
class Run:
    codes: numpy.ndarray
    pairs: dict
    values: numpy.ndarray


@dataclasses.dataclass
class Result:
    codes: dict
    figures: dict
    runs: int


def code_names(codes):
    names = {trim.name: int(code) for trim, code in zip(SEARCH_TRIMS, codes)}
    return {name: names.get(name, RESTING.get(name)) for name in GROUPS}


def measure(convert, levels, codes):
    """One run at the codes: its reading and its fitted stages."""
    reading = convert(levels, code_names(codes))
    pairs = stage_pairs(reading, levels)
    return reading, Run(numpy.array(codes), pairs, figure_values(pairs))


def search(convert):
    """Trim codes of stages 1 to 4 on the die that convert simulates.

    convert(levels, codes) runs the levels at the codes and returns a Reading.
    The first run, at the mid codes, fits every stage and locates each staircase.
    The codes are solved together with the design steps, the second run adds the
    staircases that give the thresholds, and one refinement with the steps seen
    makes the third. The run nearest the targets is kept.
    """
    start = numpy.array([trim.start for trim in SEARCH_TRIMS])
    reading, first = measure(convert, first_levels(), start)
    anchors = {stage: anchor(reading, stage) for stage in SEGMENTS}

    # Solve with the design steps, every zero aimed at M = 0 until the thresholds are known
    matrix = numpy.diag(DESIGN_STEPS)
    codes = solve_codes(SEARCH_TRIMS, start, matrix, first.values - figure_targets({}), clamp=True)
    levels = later_levels(anchors, first.pairs, moved(first.pairs, matrix @ (codes - start)), True)
    reading, second = measure(convert, levels, codes)
    thresholds = stage_thresholds(reading)
    targets = figure_targets(thresholds)
    history = [first, second]

    # Refine once with the step that each figure showed
    seen = numpy.array([secant(*row) for row in zip(first.codes, first.values, second.codes, second.values,
                                                   DESIGN_STEPS)])
    codes = solve_codes(SEARCH_TRIMS, second.codes, numpy.diag(seen), second.values - targets, clamp=True)
    if len(history) < SEARCH_RUNS and not any(numpy.array_equal(codes, run.codes) for run in history):
        levels = later_levels(anchors, first.pairs, moved(second.pairs, seen * (codes - second.codes)), False)
        history.append(measure(convert, levels, codes)[1])

    # Keep the run nearest the targets
    best = min(history, key=lambda run: trim_error(run.values, targets, DESIGN_STEPS))
    chosen = code_names(best.codes)
    figures = {}
    figures.update(stage1_figures(first.pairs[1], best.pairs[1], (chosen["os1"], chosen["g1"])))
    figures.update(stage2_figures(first.pairs[2], best.pairs[2], thresholds[2],
                                  (chosen["g2"], chosen["osh2"], chosen["osl2"])))
    for stage in SEARCHED_STAGES[2:]:
        figures.update(dual_figures(stage, first.pairs[stage], best.pairs[stage], thresholds[stage],
                                    (chosen[f"osh{stage}"], chosen[f"osl{stage}"])))
    return Result(chosen, figures, len(history))


def levels_pwl(levels, common, sign):
    """PWL points of one input pin: level n of the list from 40 ns into cycle n - 1."""
    points = [0.0, common + sign * levels[0] / 2]
    previous = levels[0]
    for index, level in enumerate(levels[1:], start=1):
        time = (index - 1) * PERIOD + 40e-9
        points += [time, common + sign * previous / 2, time + 1e-9, common + sign * level / 2]
        previous = level
    return points


def ramp_levels():
    """Input of each ramp sample: the middle 64 codes, two samples a code."""
    start = RAMP_FIRST_CODE * LSB - 0.5
    return start + (numpy.arange(RAMP_SAMPLES) + 0.5) * RAMP_CODES * LSB / RAMP_SAMPLES


def code_bits(trim):
    return (trim.high - trim.low).bit_length()


def trim_levels(codes, vdd):
    """Level of every trim pin's source for the codes of each group, gains unsigned and offsets two's complement."""
    missing = [group for group in GROUPS if group not in codes]
    if missing:
        raise MeasurementError(f"no trim code for {', '.join(missing)}")
    levels = {}
    for trim in TRIMS:
        code, width = codes[trim.name], code_bits(trim)
        bits = unsigned(code, width) if trim.low == 0 else twos_complement(code, width)
        levels.update({f"vtrim_{trim.name}_{bit}": vdd if level else 0.0 for bit, level in enumerate(bits)})
    return levels


def deck(folder, header, netlist, spice, vdd):
    names = [f"{trim.name}_{bit}" for trim in TRIMS for bit in range(code_bits(trim))]
    return "\n".join([
        "* Ramp bench, trim search and ramp on one die",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{spice}/parzel.sp"',
        SUPPLIES,
        "vinp_src inp_src 0 pwl(0 {vincm} 1 {vincm})",
        "vinn_src inn_src 0 pwl(0 {vincm} 1 {vincm})",
        "rinp inp_src vinp 200",
        "rinn inn_src vinn 200",
        *(f"vtrim_{name} trim_{name} 0 dc 0" for name in names),
        "xdut vdd vss vinp vinn vrefp vrefn ibias clk rst_n " + " ".join(f"trim_{name}" for name in names),
        "+ d0 d1 d2 d3 d4 d5 d6 d7 parzel",
        *NODESETS,
        ".end", ""])


class Converter:
    def __init__(self, session, vdd, common):
        self.session = session
        self.vdd = vdd
        self.common = common
        self.runs = 0

    def conditions(self, vdd, temp):
        """Supply and temperature of the runs that follow; the mismatch draw stays."""
        move_to(self.session, vdd, temp)
        self.vdd = vdd
        print(f"ramp: now at {vdd:g} V and {temp:g} C", flush=True)

    def apply(self, levels):
        for pin, sign in (("vinp_src", 1), ("vinn_src", -1)):
            points = " ".join(f"{value:.7g}" for value in levels_pwl(levels, self.common, sign))
            self.session.command(f"alter @{pin}[pwl] = [ {points} ]")

    def set_codes(self, codes):
        for source, level in trim_levels(codes, self.vdd).items():
            self.session.alter(source, level)

    def convert(self, levels, codes):
        """One search run: the levels at the codes, read at every stage's sampling edges."""
        self.runs += 1
        self.apply([level.vin for level in levels])
        self.set_codes(codes)
        print(f"ramp: search run {self.runs}, {len(levels)} levels, "
              + ", ".join(f"{group} {codes[group]}" for group in GROUPS), flush=True)
        table = self.session.run(f"tran 0.2n {run_stop(levels):.4e}", SEARCH_VECTORS, f"search{self.runs}")
        return read_levels(table, [level.depth for level in levels])

    def ramp(self, codes):
        levels = [0.0] * RAMP_WARM + list(ramp_levels())
        self.apply(levels)
        self.set_codes(codes)
        print("ramp: " + ", ".join(f"{group} {codes[group]}" for group in GROUPS), flush=True)
        stop = (len(levels) + LATENCY_CYCLES + 1) * PERIOD + 30e-9
        table = self.session.run(f"tran 0.2n {stop:.4e}", RAMP_VECTORS, "ramp")
        sample = numpy.arange(RAMP_WARM, len(levels))
        vin = differential(table, "vinp", "vinn", sample * PERIOD + 20e-9)
        read = (sample + LATENCY_CYCLES) * PERIOD + 25e-9
        codes_out = sum(logic(table, f"d{bit}", read, self.vdd) << bit for bit in range(8))
        return vin, codes_out


def check_ramp(vin, codes):
    """Refuse output codes that do not follow the ramp, so that a dead output never reads as a straight line."""
    slope, _ = fit_line(vin, codes)
    if not 0.6 / LSB <= slope <= 1.4 / LSB:
        raise MeasurementError(f"the output codes rise by {slope * LSB:.3g} codes an LSB of input, not about 1")


def bench_deck():
    """The bench's deck in the run folder, with the corner's supply and input common mode."""
    header, netlist, folder = signoff_files()
    vdd = corner_vdd()
    common = float(os.environ.get("SIGNOFF_VINCM", "0.9"))
    spice = spice_copy(Path.cwd(), folder, cosim="build/rtl/align_correct_cosim")
    path = folder / "ramp.sp"
    path.write_text(deck(folder, header, netlist, spice, vdd))
    return path, folder, vdd, common


class Search:
    """The ramp's search runs on the bench's deck, each in an ngspice process of its own.

    After the first transient of a process the logic's co-simulation is lost and the
    session refuses every later run, although the search reads no logic output.
    """

    def __init__(self, path, folder, common):
        self.path = path
        self.folder = folder
        self.common = common
        self.runs = 0
        self.cpu = 0.0

    def convert(self, levels, codes):
        self.runs += 1
        with Session(self.path, self.folder, log_name=f"ngspice_search{self.runs}.log") as session:
            session.command("save " + " ".join(SEARCH_VECTORS))
            converter = Converter(session, SEARCH_VDD, self.common)
            converter.conditions(SEARCH_VDD, SEARCH_TEMP)
            converter.runs = self.runs - 1
            reading = converter.convert(levels, codes)
            self.cpu += cpu_seconds(session.process)
        return reading


def main(search_only=False):
    path, folder, vdd, common = bench_deck()

    # Search at 27 C and 1.8 V
    runs = Search(path, folder, common)
    start = clock.monotonic()
    result = search(runs.convert)
    print(f"ramp: searched in {result.runs} runs, {clock.monotonic() - start:.0f} s, {runs.cpu:.0f} s of CPU",
          flush=True)
    for name, value in result.figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    if search_only:
        return

    # Convert the ramp at the corner, codes frozen. The logic's co-simulation answers only in
    # the first analysis of an ngspice process, so the ramp gets a process of its own on the
    # same deck, whose seed and netlist order give the same mismatch draw.
    with Session(path, folder, log_name="ngspice_ramp.log") as session:
        session.command("save " + " ".join(RAMP_VECTORS))
        start = clock.monotonic()
        vin, codes_out = Converter(session, vdd, common).ramp(result.codes)
    print(f"ramp: converted in {clock.monotonic() - start:.0f} s", flush=True)

    with open(folder / "ramp_codes.txt", "w") as out:
        for value, code in zip(vin, codes_out):
            out.write(f"{value:+.6f} {code}\n")
    check_ramp(vin, codes_out)
    print(f"inl_lsb = {best_fit_inl(vin, codes_out):.6g}")
    print(f"missing_codes = {len(missing_codes(codes_out, RAMP_FIRST_CODE, RAMP_FIRST_CODE + RAMP_CODES - 1))}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(prog="python3 -m parzel.ramp")
    parser.add_argument("--search-only", action="store_true", help="stop after the trim search")
    arguments = parser.parse_args()
    try:
        main(arguments.search_only)
    except (MeasurementError, SimulationError) as error:
        print(f"parzel.ramp: {error}", file=sys.stderr)
        sys.exit(1)
