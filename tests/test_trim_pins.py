# Pin-level trim check tests

import numpy
import pytest

import test_production
from parzel import LSB, MeasurementError
from parzel.pair_trim import OFFSET_STEP
from parzel.production import TRIMS, stage2_codes, transition
from parzel.stages import PERIOD
import parzel.ramp
import parzel.trim_pins
from parzel.ramp import Search
from parzel.trim_pins import (BRACKET, RESOLUTION, ROUNDS, Bisection, Pins, bisect, check, merge, moves,
                              nominal, read_codes, split)
from parzel.waveforms import Table

# Code-width errors in LSB, small enough that the transfer stays monotonic
WIDTHS = (0.0, 0.3, -0.2, 0.45, -0.4, 0.1)


def staircase():
    """Transition level of every code: an offset of up to 2.5 LSB either way plus the width errors."""
    return {code: nominal(code) + (2.5 * numpy.sin(2 * numpy.pi * code / 256) + WIDTHS[code % len(WIDTHS)]) * LSB
            for code in range(1, 256)}


class Counter:
    """A monotonic converter with the given transition levels, counting its inputs."""

    def __init__(self, edges):
        self.edges = numpy.array(sorted(edges.values()))
        self.rounds = []

    def __call__(self, inputs):
        self.rounds.append(len(inputs))
        return [int(numpy.searchsorted(self.edges, value, side="right")) for value in inputs]


def test_bisection_finds_known_transitions_of_either_sign():
    print("bisection: known transitions")
    codes = list(range(40, 60)) + [128, 129, 200]
    edges = staircase()
    assert max(edges[code] - nominal(code) for code in codes) > 2.5 * LSB
    assert min(edges[code] - nominal(code) for code in codes) < -2.5 * LSB
    converter = Counter(edges)
    found = bisect(converter, codes)
    assert len(converter.rounds) == ROUNDS == 6
    assert converter.rounds[0] == len(set(range(40 - BRACKET, 60 + BRACKET)) | set(range(125, 133))
                                      | set(range(197, 204)))
    assert converter.rounds[1:] == [len(codes)] * (ROUNDS - 1)
    # a swapped edge or one round too few would leave an LSB or RESOLUTION of error
    for code in codes:
        assert abs(found[code] - edges[code]) <= RESOLUTION * LSB / 2, code


def test_bisection_resolution_is_a_tenth_of_an_offset_step():
    print("bisection: resolution")
    assert RESOLUTION * LSB == pytest.approx(OFFSET_STEP / 10)
    assert 1 / 2 ** (ROUNDS - 1) <= RESOLUTION < 2 / 2 ** (ROUNDS - 1)


@pytest.mark.parametrize("shift", [BRACKET + 0.2, -BRACKET - 0.2])
def test_transition_beyond_its_bracket_fails_with_its_code(shift):
    print(f"bisection: bracket missed by {shift:+g} LSB")
    edges = {code: nominal(code) + shift * LSB for code in range(1, 256)}
    with pytest.raises(MeasurementError, match="100"):
        bisect(Counter(edges), [100])


def test_garbled_outputs_fail():
    print("bisection: garbled outputs")
    bisection = Bisection([10, 11])
    with pytest.raises(MeasurementError):
        bisection.levels()
    with pytest.raises(MeasurementError, match="output codes"):
        bisection.take([10] * (len(bisection.grid()) - 1))
    with pytest.raises(MeasurementError):
        bisection.take([10.5] * len(bisection.grid()))
    with pytest.raises(MeasurementError):
        bisection.take([256] * len(bisection.grid()))
    with pytest.raises(MeasurementError):
        Bisection([10, 10])
    with pytest.raises(MeasurementError):
        Bisection([0, 10])


def test_split_alternates_and_merge_restores_the_order():
    print("split and merge")
    inputs = [0.1, 0.2, 0.3, 0.4, 0.5]
    parts = split(inputs)
    assert parts == [[0.1, 0.3, 0.5], [0.2, 0.4]]
    assert merge(parts) == inputs


def code_table(inputs, codes, vdd=1.8, warm=3, late=0, pin_error=0.0, half_bit=None):
    """D[7:0] and the input pins of a run, each code at its own cycle, optionally a few cycles late."""
    time = numpy.arange(0, (warm + len(inputs) + 8) * PERIOD, 1e-9)
    cycle = numpy.floor(time / PERIOD).astype(int)
    applied = numpy.zeros(len(time))
    level_index = cycle - warm
    inside = (level_index >= 0) & (level_index < len(inputs))
    applied[inside] = numpy.asarray(inputs)[level_index[inside]] + pin_error
    output_index = cycle - 5 - late - warm
    output = numpy.zeros(len(time), dtype=int)
    valid = (output_index >= 0) & (output_index < len(codes))
    output[valid] = numpy.asarray(codes)[output_index[valid]]
    columns = [time, 0.9 + applied / 2, 0.9 - applied / 2]
    for bit in range(8):
        column = ((output >> bit) & 1) * vdd
        if half_bit == bit:
            column = numpy.full(len(time), vdd / 2)
        columns.append(column)
    names = ["time", "v(vinp)", "v(vinn)"] + [f"v(d{bit})" for bit in range(8)]
    return Table(names, numpy.column_stack(columns), "synthetic")


def test_read_codes_takes_each_code_at_its_own_cycle():
    print("read codes: known answer")
    inputs = [-0.2, -0.1, 0.0, 0.1, 0.2]
    codes = [77, 101, 128, 153, 179]
    assert read_codes(code_table(inputs, codes), inputs, 1.8) == codes
    # a code stream one cycle late is read as the neighbours' codes
    assert read_codes(code_table(inputs, codes, late=1), inputs, 1.8) != codes


def test_read_codes_refuses_a_wrong_pin_level_or_a_bit_between_levels():
    print("read codes: garbled")
    inputs = [-0.2, -0.1, 0.0]
    codes = [77, 101, 128]
    with pytest.raises(MeasurementError, match="pins"):
        read_codes(code_table(inputs, codes, pin_error=3e-3), inputs, 1.8)
    with pytest.raises(MeasurementError, match="d3"):
        read_codes(code_table(inputs, codes, half_bit=3), inputs, 1.8)
    table = code_table(inputs, codes)
    short = Table(table.names[:-1], table.data[:, :-1], "synthetic")
    with pytest.raises(MeasurementError, match="d7"):
        read_codes(short, inputs, 1.8)


def test_pins_merge_the_processes_of_a_round(monkeypatch):
    print("pins: two processes a round")
    seen = []

    def run(self, name, inputs):
        seen.append(name)
        return [int(value * 1000) for value in inputs], 10.0

    monkeypatch.setattr(Pins, "run", run)
    pins = Pins("deck.sp", ".", 0.9, {})
    assert pins.convert([0.001, 0.002, 0.003, 0.004]) == [1, 2, 3, 4]
    assert sorted(seen) == ["round1_1", "round1_2"]
    assert pins.cpu == 20.0 and pins.round_cpu == [20.0]


@pytest.mark.parametrize("first, second", [(2, -3), (-3, 2)])
def test_largest_move_is_picked_in_either_order(first, second):
    print(f"moves: {first}, {second}")
    block = {"osh2": 0, "osl2": 0, "g2": 16}
    changes, largest = moves(block, {"osh2": first, "osl2": second, "g2": 16})
    assert changes == {"osh2": first, "osl2": second, "g2": 0}
    assert largest == 3


class Circuit(test_production.Transfer):
    """The transfer of the production tests with the circuit's offset trims.

    One code moves H's or L's zero-crossing up by OFFSET_STEP, the opposite way to
    the transfer's own trims, so the codes are turned round on the way in.
    """

    def code(self, vin, trims):
        return super().code(vin, dict(trims, osh2=-trims["osh2"], osl2=-trims["osl2"]))


@pytest.mark.parametrize("sign", [1, -1])
def test_check_moves_codes_that_are_off_back(monkeypatch, sign):
    print(f"check: block-level codes off, sign {sign:+d}")
    monkeypatch.setitem(test_production.OFFSET_STEPS, "osh2", OFFSET_STEP)
    monkeypatch.setitem(test_production.OFFSET_STEPS, "osl2", OFFSET_STEP)
    # the die is trimmed exactly at osh2 = -3 sign, osl2 = 2 sign, g2 = 16 + 2 sign
    transfer = Circuit({"osh2": 3 * sign, "osl2": -2 * sign, "g2": 16 + 2 * sign})
    block = {trim.name: trim.start for trim in TRIMS}
    block.update(osh2=-3 * sign + 2, osl2=2 * sign - 1, g2=16 + 2 * sign + 2)
    levels = {code: transition(transfer, block, code) for code in stage2_codes()}
    _, chosen, changes, largest = check(levels, block)
    assert chosen == {"osh2": -3 * sign, "osl2": 2 * sign, "g2": 16 + 2 * sign}
    assert changes == {"osh2": -2, "osl2": 1, "g2": -2}
    assert largest == 2


def test_every_search_run_gets_a_process_of_its_own(monkeypatch):
    print("search: one process a run")
    opened = []

    class Process:
        pid = 0

    class FakeSession:
        def __init__(self, path, folder, log_name):
            opened.append(log_name)
            self.process = Process()
            self.commands = []

        def command(self, line):
            self.commands.append(line)

        def __enter__(self):
            return self

        def __exit__(self, *exception):
            pass

    class FakeConverter:
        def __init__(self, session, vdd, common):
            self.session = session
            self.runs = None

        def conditions(self, vdd, temp):
            self.session.command(f"option temp={temp:g}")

        def convert(self, levels, codes):
            return (self.runs, levels, codes)

    monkeypatch.setattr(parzel.ramp, "Session", FakeSession)
    monkeypatch.setattr(parzel.ramp, "Converter", FakeConverter)
    monkeypatch.setattr(parzel.ramp, "cpu_seconds", lambda process: 5.0)
    runs = Search("deck.sp", ".", 0.9)
    assert runs.convert([0.1], {"os1": 0}) == (0, [0.1], {"os1": 0})
    assert runs.convert([0.2], {"os1": 1}) == (1, [0.2], {"os1": 1})
    assert opened == ["ngspice_search1.log", "ngspice_search2.log"]
    assert runs.cpu == 10.0
