# Pin-level trim check of stage 2

import concurrent.futures
import math
import time as clock

import numpy

from . import LSB, MeasurementError
from .ngspice import Session, cpu_seconds
from .pair_trim import GAIN_STEP, OFFSET_STEP, SEARCH_TEMP, SEARCH_VDD
from .production import STAGE2_TRIMS, TrimError, stage2_codes, stage2_features, stage2_step
from .ramp import LATENCY_CYCLES, RAMP_VECTORS, RAMP_WARM, Converter, Search, bench_deck, search
from .stages import PERIOD, differential, logic

# Brackets reach this many LSB either side of each nominal transition level
BRACKET = 3

# Levels are wanted to a tenth of an offset step referred to the input. The gain figure
# averages 116 levels, so this also holds its error to about a tenth of a gain step.
RESOLUTION = OFFSET_STEP / LSB / 10

# The first round reads a grid of whole LSB, and every later round halves each interval
ROUNDS = 1 + math.ceil(math.log2(1 / RESOLUTION))
PROCESSES = 2

# An input pin read further than this from its applied level means the slots are misplaced
PIN_TOLERANCE = LSB / 2

# Change of each stage-2 figure for one code, in LSB, in the order of STAGE2_TRIMS. One code
# moves H's or L's zero-crossing up by OFFSET_STEP of M, which is about the input at stage 2,
# and the codes next to the boundary then start or end that much later. The width difference
# is 32 times the gain mismatch.
DESIGN_MATRIX = numpy.diag([-OFFSET_STEP / LSB, -OFFSET_STEP / LSB, 32 * GAIN_STEP])


def nominal(code):
    """Input at which a perfect converter first reaches code."""
    return -0.5 + code * LSB


class Bisection:
    """Transition levels of many codes together, one input level for each code a round.

    The first round converts the nominal level of every code and every whole-LSB
    point that the brackets reach, checks that each bracket holds its transition
    and narrows it to one LSB. Every later round halves every interval.
    """

    def __init__(self, codes, bracket=BRACKET):
        codes = list(codes)
        if not codes or len(set(codes)) != len(codes) or any(not 1 <= code <= 255 for code in codes):
            raise MeasurementError("the codes to bisect must be distinct whole numbers from 1 to 255")
        self.codes = sorted(int(code) for code in codes)
        self.bracket = bracket
        self.low = {}
        self.high = {}
        self.rounds = 0

    def grid(self):
        """Grid points of the first round: each code's own first, in code order, then the rest of the brackets."""
        reached = {point for code in self.codes for point in range(code - self.bracket, code + self.bracket + 1)}
        return self.codes + sorted(reached - set(self.codes))

    def inputs(self):
        """Input levels of the next round."""
        if self.rounds == 0:
            return [nominal(point) for point in self.grid()]
        return [(self.low[code] + self.high[code]) / 2 for code in self.codes]

    def take(self, outputs):
        """Narrow every interval with the output codes of the round's inputs, in their order."""
        expected = len(self.grid()) if self.rounds == 0 else len(self.codes)
        outputs = list(outputs)
        if len(outputs) != expected:
            raise MeasurementError(f"round {self.rounds + 1} has {len(outputs)} output codes for {expected} inputs")
        if any(not isinstance(value, (int, numpy.integer)) or not 0 <= value <= 255 for value in outputs):
            raise MeasurementError(f"round {self.rounds + 1}: an output code is not a whole number from 0 to 255")
        if self.rounds == 0:
            self._take_grid(dict(zip(self.grid(), outputs)))
        else:
            for code, output, middle in zip(self.codes, outputs, self.inputs()):
                if output >= code:
                    self.high[code] = middle
                else:
                    self.low[code] = middle
        self.rounds += 1

    def _take_grid(self, read):
        missed = []
        for code in self.codes:
            points = range(code - self.bracket, code + self.bracket + 1)
            if read[points[0]] >= code or read[points[-1]] < code:
                missed.append(f"{code} (reads {read[points[0]]} and {read[points[-1]]} at the ends)")
                continue
            upper = min(point for point in points if read[point] >= code)
            self.low[code], self.high[code] = nominal(upper - 1), nominal(upper)
        if missed:
            raise MeasurementError(f"{len(missed)} brackets of +-{self.bracket} LSB miss their transition: "
                                   + ", ".join(missed[:5]))

    def width(self):
        """Widest interval left, in volts."""
        if self.rounds == 0:
            return 2 * self.bracket * LSB
        return max(self.high[code] - self.low[code] for code in self.codes)

    def levels(self):
        if self.rounds == 0:
            raise MeasurementError("no round has been taken")
        return {code: (self.low[code] + self.high[code]) / 2 for code in self.codes}


def bisect(convert, codes, rounds=ROUNDS, bracket=BRACKET):
    """Transition levels of codes after a fixed count of rounds; convert(inputs) gives the output codes."""
    bisection = Bisection(codes, bracket)
    for count in range(rounds):
        inputs = bisection.inputs()
        bisection.take(convert(inputs))
        print(f"trim-pins: round {count + 1} of {rounds}, {len(inputs)} levels, "
              f"widest interval {bisection.width() / LSB:.4f} LSB", flush=True)
    return bisection.levels()


def split(inputs, parts=PROCESSES):
    """Alternate inputs between the processes, so that neighbouring codes sit at the same time in each."""
    return [inputs[part::parts] for part in range(parts)]


def merge(outputs):
    """Output codes of split inputs back in their first order."""
    merged = [None] * sum(len(part) for part in outputs)
    for part, values in enumerate(outputs):
        merged[part::len(outputs)] = values
    return merged


def read_codes(table, inputs, vdd, warm=RAMP_WARM):
    """Output code of every input level of a run, each checked at the input pins first."""
    samples = numpy.arange(warm, warm + len(inputs))
    pins = differential(table, "vinp", "vinn", samples * PERIOD + 20e-9)
    error = numpy.abs(pins - numpy.asarray(inputs, dtype=float))
    if numpy.max(error) > PIN_TOLERANCE:
        worst = int(numpy.argmax(error))
        raise MeasurementError(f"input {worst} reads {pins[worst]:+.5f} V at the pins for {inputs[worst]:+.5f} V")
    read = (samples + LATENCY_CYCLES) * PERIOD + 25e-9
    codes = sum(logic(table, f"d{bit}", read, vdd) << bit for bit in range(8))
    return [int(code) for code in codes]


class Pins:
    """The whole converter at fixed trim codes, driven and read at its pins only.

    The logic's co-simulation answers only in the first transient of an ngspice
    process, so every part of every round gets a process of its own on the same deck.
    """

    def __init__(self, path, folder, common, codes):
        self.path = path
        self.folder = folder
        self.common = common
        self.codes = codes
        self.runs = 0
        self.cpu = 0.0
        self.round_cpu = []

    def run(self, name, inputs):
        with Session(self.path, self.folder, log_name=f"ngspice_{name}.log") as session:
            session.command("save " + " ".join(RAMP_VECTORS))
            converter = Converter(session, SEARCH_VDD, self.common)
            converter.conditions(SEARCH_VDD, SEARCH_TEMP)
            levels = [0.0] * RAMP_WARM + list(inputs)
            converter.apply(levels)
            converter.set_codes(self.codes)
            stop = (len(levels) + LATENCY_CYCLES + 1) * PERIOD + 30e-9
            table = session.run(f"tran 0.2n {stop:.4e}", RAMP_VECTORS, name)
            cpu = cpu_seconds(session.process)
        return read_codes(table, inputs, SEARCH_VDD), cpu

    def convert(self, inputs):
        self.runs += 1
        start = clock.monotonic()
        parts = split(inputs)
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(parts)) as pool:
            futures = [pool.submit(self.run, f"round{self.runs}_{index + 1}", part) for index, part in enumerate(parts)]
            results = [future.result() for future in futures]
        cpu = sum(result[1] for result in results)
        self.round_cpu.append(cpu)
        self.cpu += cpu
        print(f"trim-pins: round {self.runs} took {clock.monotonic() - start:.0f} s and {cpu:.0f} s of CPU "
              f"in {len(parts)} processes", flush=True)
        return merge([result[0] for result in results])


def moves(block, pins):
    """Each stage-2 code that the pins choose less the block-level one, and the largest size of them."""
    changes = {name: pins[name] - block[name] for name in STAGE2_TRIMS}
    return changes, max(abs(change) for change in changes.values())


def check(levels, block):
    """The stage-2 codes that the procedure chooses from the levels, and their moves."""
    figures = stage2_features(levels)
    chosen = stage2_step(levels, block, DESIGN_MATRIX)
    changes, largest = moves(block, chosen)
    return figures, chosen, changes, largest


def main():
    path, folder, _, common = bench_deck()
    print(f"trim-pins: {len(stage2_codes())} transitions, {ROUNDS} rounds, brackets of +-{BRACKET} LSB, "
          f"resolution {RESOLUTION:.4f} LSB", flush=True)

    # Search the die's codes at block level
    runs = Search(path, folder, common)
    start = clock.monotonic()
    result = search(runs.convert)
    search_cpu = runs.cpu
    print(f"trim-pins: searched in {result.runs} runs, {clock.monotonic() - start:.0f} s, {search_cpu:.0f} s of CPU",
          flush=True)
    for name, value in result.figures.items():
        print(f"{name} = {value:.6g}", flush=True)

    # Bisect the stage-2 transitions through the pins
    pins = Pins(path, folder, common, result.codes)
    levels = bisect(pins.convert, stage2_codes())
    with open(folder / "trim_pins_levels.txt", "w") as out:
        for code, level in levels.items():
            out.write(f"{code} {level:+.7f}\n")

    # Feed the stage-2 step
    try:
        figures, chosen, changes, largest = check(levels, result.codes)
    except TrimError as error:
        raise MeasurementError(f"the stage-2 step refused the levels: {error}") from None
    for name, value in zip(("high_error_lsb", "low_error_lsb", "width_difference_lsb"), figures):
        print(f"s2_{name} = {value:.6g}")
    for name in STAGE2_TRIMS:
        print(f"trim_{name}_block = {result.codes[name]}")
        print(f"trim_{name}_pins = {chosen[name]}")
        print(f"code_move_{name} = {changes[name]}")
    print(f"code_moves_max = {largest}")
    print(f"search_cpu_s = {search_cpu:.0f}")
    print(f"round_cpu_s = {max(pins.round_cpu):.0f}")
    print(f"cpu_s = {search_cpu + pins.cpu:.0f}")
