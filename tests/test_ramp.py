# Ramp bench tests

from pathlib import Path

import numpy
import pytest

from parzel import MeasurementError
from parzel.blocks import DUALS
from parzel.production import TRIMS
from parzel.ramp import (ENDS, GROUPS, RESTING, SEARCH_TRIMS, SEARCHED, SEGMENTS, STAIRCASES, WARM, Converter, Level, Reading, anchor,
                         check_ramp, deck, first_levels, later_levels, ramp_levels, read_levels, run_stop, search,
                         code_bits, stage_pairs, stage_thresholds, trim_levels)
from parzel.stages import PERIOD

ROOT = Path(__file__).resolve().parents[1]
CODES = {"os1": -3, "g1": 19, "osh2": 5, "osl2": -16, "g2": 0, "osh3": 15, "osl3": -1, "osh4": 1, "osl4": -2,
         "osh5": -3, "osl5": 7}


class Recorder:
    def __init__(self):
        self.altered = {}

    def alter(self, source, value):
        self.altered[source] = value


def test_deck_wires_every_trim_pin_in_the_top_cell_order():
    print("ramp deck: pins against the top cell")
    ports = []
    inside = False
    for line in (ROOT / "spice" / "parzel.sp").read_text().splitlines():
        if line.startswith(".subckt parzel"):
            inside = True
            ports += line.split()[2:]
        elif inside and line.startswith("+"):
            ports += line.split()[1:]
        elif inside:
            break
    text = deck("/run", "h", "n", "/run/spice", 1.8).replace("\n+", " ")
    line = next(line for line in text.splitlines() if line.startswith("xdut "))
    pins = line.split()[1:-1]
    assert len(pins) == len(ports) == 70
    assert [pin.lower() for pin in pins] == [port.lower() for port in ports]


def test_trim_levels_give_each_group_its_bits():
    print("ramp codes: bits of every group")
    levels = trim_levels(CODES, 1.62)
    assert len(levels) == 53
    assert [levels[f"vtrim_os1_{bit}"] for bit in range(5)] == [1.62, 0.0, 1.62, 1.62, 1.62]
    assert [levels[f"vtrim_g1_{bit}"] for bit in range(5)] == [1.62, 1.62, 0.0, 0.0, 1.62]
    assert [levels[f"vtrim_osl2_{bit}"] for bit in range(5)] == [0.0, 0.0, 0.0, 0.0, 1.62]
    assert [levels[f"vtrim_g2_{bit}"] for bit in range(5)] == [0.0] * 5
    assert [levels[f"vtrim_osh3_{bit}"] for bit in range(5)] == [1.62, 1.62, 1.62, 1.62, 0.0]
    assert [levels[f"vtrim_osl3_{bit}"] for bit in range(5)] == [1.62] * 5
    assert [levels[f"vtrim_osh4_{bit}"] for bit in range(5)] == [1.62, 0.0, 0.0, 0.0, 0.0]
    assert [levels[f"vtrim_osl4_{bit}"] for bit in range(5)] == [0.0, 1.62, 1.62, 1.62, 1.62]
    # stage 5 has four bits a trim
    assert [levels[f"vtrim_osh5_{bit}"] for bit in range(4)] == [1.62, 0.0, 1.62, 1.62]
    assert [levels[f"vtrim_osl5_{bit}"] for bit in range(4)] == [1.62, 1.62, 1.62, 0.0]
    assert "vtrim_osl5_4" not in levels


def test_trim_levels_refuse_a_missing_or_impossible_code():
    print("ramp codes: missing and out of range")
    missing = {name: code for name, code in CODES.items() if name != "osl4"}
    with pytest.raises(MeasurementError, match="osl4"):
        trim_levels(missing, 1.8)
    with pytest.raises(MeasurementError):
        trim_levels(dict(CODES, g2=32), 1.8)
    with pytest.raises(MeasurementError):
        trim_levels(dict(CODES, osh3=16), 1.8)


def test_converter_alters_every_trim_source_at_the_corner_supply():
    print("ramp codes: sources altered")
    session = Recorder()
    Converter(session, 1.98, 0.9).set_codes(CODES)
    assert set(session.altered) == {f"vtrim_{trim.name}_{bit}" for trim in TRIMS for bit in range(code_bits(trim))}
    assert len(session.altered) == 53
    assert set(session.altered.values()) == {0.0, 1.98}


# Whole-converter trim search on a synthetic die

def decide(middle, level):
    return 1 if middle > level else 0


class Die:
    """Stages 1 to 4 as straight lines with comparator thresholds, each trim moving its figure by a true step.

    planted holds the codes that put each figure exactly on its target, so a search
    that works returns them within one step. scale multiplies every design step,
    and shift moves the whole transfer at the input.
    """

    def __init__(self, planted, thresholds=(0.0, 1.5e-3, -3.0e-3, 5.0e-3), scale=1.2, shift=0.0, stuck=None,
                 spoiled=None):
        self.planted = planted
        self.spoiled = spoiled
        self.thresholds = thresholds
        self.steps = {figure.trim: figure.step * scale for figure in SEARCHED}
        self.shift = shift
        self.stuck = stuck
        self.runs = []

    def lines(self, codes):
        step, planted = self.steps, self.planted
        lines = {1: [1.0 * (1 + step["g1"] * (codes["g1"] - planted["g1"])), -0.5 + self.shift,
                     1.0, 0.5 + self.shift + step["os1"] * (codes["os1"] - planted["os1"])]}
        for stage in (2, 3, 4):
            level = self.thresholds[stage - 1]
            gain = 2.1 * (1 + step["g2"] * (codes["g2"] - planted["g2"])) if stage == 2 else 2.1
            spoil = 10e-3 if stage == 3 and len(self.runs) == self.spoiled else 0.0
            lines[stage] = [gain, level + spoil + step[f"osh{stage}"] * (codes[f"osh{stage}"] - planted[f"osh{stage}"]),
                            2.1, level + step[f"osl{stage}"] * (codes[f"osl{stage}"] - planted[f"osl{stage}"])]
        return lines

    def __call__(self, levels, codes):
        self.runs.append((list(levels), dict(codes)))
        lines = self.lines(codes)
        count = len(levels)
        vin, k = numpy.full(count, numpy.nan), numpy.full(count, numpy.nan)
        high, low, decision = (numpy.full((count, 5), numpy.nan) for _ in range(3))
        for index, level in enumerate(levels):
            if level.depth < 1:
                continue
            vin[index] = level.vin
            k[index] = int(level.vin > -0.125) + int(level.vin > 0.125)
            gain_h, zero_h, gain_l, zero_l = lines[1]
            upper = gain_h * (level.vin - zero_h - 0.25 * k[index])
            lower = gain_l * (level.vin - zero_l + 0.25 * (2 - k[index]))
            high[index, 1], low[index, 1] = upper, lower
            for stage in range(2, level.depth + 1):
                middle = (upper + lower) / 2
                bit = decide(middle, self.thresholds[stage - 1])
                if self.stuck == stage:
                    bit = 0
                gain_h, zero_h, gain_l, zero_l = lines[stage]
                if bit:
                    upper, lower = gain_h * (middle - zero_h), gain_l * (lower - zero_l)
                else:
                    upper, lower = gain_h * (upper - zero_h), gain_l * (middle - zero_l)
                high[index, stage], low[index, stage], decision[index, stage] = upper, lower, bit
        return Reading(vin, k, high, low, decision)


def planted_codes(sign):
    return {"os1": 5 * sign, "g1": 16 + 3 * sign, "osh2": -4 * sign, "osl2": 6 * sign, "g2": 16 - 4 * sign,
            "osh3": 3 * sign, "osl3": -5 * sign, "osh4": -2 * sign, "osl4": 4 * sign}


def test_searched_figures_follow_the_trim_groups():
    print("search: one figure a trim group, in pin order")
    assert [figure.trim for figure in SEARCHED] == [trim.name for trim in SEARCH_TRIMS]
    assert [trim.name for trim in TRIMS] == list(GROUPS)
    # stage 5 rests at mid code in the ramp
    assert RESTING == {"osh5": 0, "osl5": 0}


@pytest.mark.parametrize("shift", [-8e-3, 0.0, 8e-3])
def test_first_run_fits_every_amplifier_near_zero_and_near_0_23_v(shift):
    print(f"first run: fit points with the transfer moved {shift * 1e3:+.0f} mV")
    die = Die(planted_codes(1), shift=shift)
    levels = first_levels()
    reading = die(levels, {trim.name: trim.start for trim in TRIMS})
    chosen = [index for index, level in enumerate(levels) if 1 in level.fits]
    for side, column, k in (("H", reading.high[:, 1], 0), ("L", reading.low[:, 1], 2)):
        values = numpy.abs([column[index] for index in chosen if reading.k[index] == k])
        assert values.min() <= 0.05 and 0.2 <= values.max() <= 0.26, (side, values)
    for stage in (2, 3, 4):
        middle = reading.middle(stage)
        for bit in (0, 1):
            points = [abs(middle[index]) for index, level in enumerate(levels)
                      if stage in level.fits and reading.decision[index, stage] == bit]
            assert min(points) <= 0.05, (stage, bit, points)
            assert any(0.2 <= point <= 0.26 for point in points), (stage, bit, points)


@pytest.mark.parametrize("sign", [1, -1])
def test_later_runs_bracket_each_threshold_with_a_fine_staircase(sign):
    print(f"second run: staircases around planted offsets, sign {sign:+d}")
    die = Die(planted_codes(sign), shift=6e-3 * sign)
    start = {trim.name: trim.start for trim in TRIMS}
    first = first_levels()
    reading = die(first, start)
    pairs = stage_pairs(reading, first)
    anchors = {stage: anchor(reading, stage) for stage in SEGMENTS}
    levels = later_levels(anchors, pairs, pairs, True)
    later = die(levels, start)
    for stage in (2, 3, 4):
        middle = later.middle(stage)
        stairs = numpy.array([middle[index] for index, level in enumerate(levels) if level.staircase == stage])
        assert stairs == pytest.approx(STAIRCASES[stage], abs=0.2e-3), stage
    found = stage_thresholds(later)
    for stage in (2, 3, 4):
        steps = numpy.diff(STAIRCASES[stage])
        assert abs(found[stage] - die.thresholds[stage - 1]) <= steps.max() / 2, stage
    stairs = [level.staircase for level in levels if level.staircase]
    assert levels[:5] == [WARM, *ENDS] == first[:5]
    assert stairs == sorted(stairs, reverse=True) and not any(level.staircase for level in levels[:-len(stairs)])


@pytest.mark.parametrize("sign, scale", [(1, 1.2), (-1, 1.2), (1, 0.8), (-1, 0.8)])
def test_search_finds_planted_codes_of_either_sign(sign, scale):
    print(f"search: planted codes of sign {sign:+d}, true steps {scale:g} of the design")
    planted = planted_codes(sign)
    die = Die(planted, thresholds=(0.0, 1.5e-3 * sign, -3.0e-3 * sign, 5.0e-3 * sign), scale=scale,
              shift=-5e-3 * sign)
    result = search(die)
    for name, code in planted.items():
        assert abs(result.codes[name] - code) <= 1, (name, result.codes[name], code)
    assert result.runs == len(die.runs) <= 3
    assert die.runs[0][1] == {trim.name: trim.start for trim in TRIMS}
    assert sum(level.staircase > 0 for level in die.runs[0][0]) == 0
    assert sum(level.staircase > 0 for level in die.runs[1][0]) == sum(map(len, STAIRCASES.values()))
    figures = result.figures
    assert figures["search_s2_threshold_mv"] == pytest.approx(1.5 * sign, abs=0.8)
    assert figures["search_s4_threshold_mv"] == pytest.approx(5.0 * sign, abs=1.8)
    assert abs(figures["search_s3_offset_h_mv"]) <= scale * DUALS[3].step * 1e3
    raw_zero = die.thresholds[2] - planted["osl3"] * scale * DUALS[3].step
    assert figures["search_s3_offset_l_raw_mv"] == pytest.approx(raw_zero * 1e3 - figures["search_s3_threshold_mv"])
    assert abs(figures["search_s1_gain_mismatch"]) <= scale * abs(SEARCHED[1].step)
    assert {trim.name: figures[f"trim_{trim.name}"] for trim in SEARCH_TRIMS} == {
        name: code for name, code in result.codes.items() if name not in RESTING}
    assert result.codes["osh5"] == result.codes["osl5"] == 0


@pytest.mark.parametrize("spoiled, kept", [(2, 3), (3, 2)])
def test_search_keeps_the_run_nearest_its_targets(spoiled, kept):
    print(f"search: run {spoiled} moved 10 mV off, run {kept} kept")
    die = Die(planted_codes(1), spoiled=spoiled)
    result = search(die)
    assert len(die.runs) == 3
    assert result.codes == die.runs[kept - 1][1]


def test_search_of_a_perfect_die_stays_at_mid_codes():
    print("search: perfect die")
    planted = {trim.name: trim.start for trim in TRIMS}
    result = search(Die(planted, thresholds=(0.0, 0.0, 0.0, 0.0)))
    for name, code in planted.items():
        assert abs(result.codes[name] - code) <= 1, name


def test_staircase_that_never_changes_decision_fails():
    print("search: a decision that never changes")
    die = Die(planted_codes(1))
    first = first_levels()
    reading = die(first, planted_codes(1))
    pairs = stage_pairs(reading, first)
    levels = later_levels({stage: anchor(reading, stage) for stage in SEGMENTS}, pairs, pairs, True)
    reading = die(levels, planted_codes(1))
    assert set(stage_thresholds(reading)) == {2, 3, 4}
    reading.decision[:, 3] = numpy.where(numpy.isfinite(reading.decision[:, 3]), 1, numpy.nan)
    with pytest.raises(MeasurementError, match="stage 3"):
        stage_thresholds(reading)
    with pytest.raises(MeasurementError):
        search(Die(planted_codes(1), stuck=3))


def test_run_stops_after_the_deepest_read_of_its_last_levels():
    print("search: run length")
    levels = first_levels()
    assert levels[0] == WARM and WARM.depth == 0
    assert run_stop(levels) == pytest.approx(15 * PERIOD + 4 * PERIOD / 2 + 40e-9)
    assert run_stop(levels[:-1]) == pytest.approx(14 * PERIOD + 4 * PERIOD / 2 + 40e-9)
    assert run_stop([WARM, Level(0.1, staircase=2)]) == pytest.approx(PERIOD + PERIOD + 40e-9)


def phase_record(values, periods=4, step=0.05e-9):
    """Table of a whole-converter run: PH1E falls 29 ns into each period and PH2E 4 ns into the next.

    values maps a node to {read time: value}; each value holds for the 5 ns before its
    read and the node sits at 9 V elsewhere, so a read at a wrong edge shows.
    """
    time = numpy.arange(0, periods * PERIOD, step)
    phase = numpy.mod(time, PERIOD)
    data = {"time": time, "v(vdd)": numpy.full(time.shape, 1.8),
            "v(xdut.ph1e)": numpy.clip(numpy.minimum(phase - 4.5e-9, 29e-9 - phase) / 0.2e-9, 0, 1) * 1.8,
            "v(xdut.ph2e)": numpy.clip(numpy.minimum(numpy.mod(time - 29.5e-9, PERIOD), 24.5e-9
                                                     - numpy.mod(time - 29.5e-9, PERIOD)) / 0.2e-9, 0, 1) * 1.8}
    for node, reads in values.items():
        signal = numpy.full(time.shape, 9.0 if not node.startswith(("xdut.dec", "xdut.high", "xdut.low")) else 0.9)
        for read, value in reads.items():
            signal[(time > read - 5e-9) & (time <= read + step / 2)] = value
        data[f"v({node})"] = signal
    from parzel.waveforms import Table
    return Table(list(data), numpy.column_stack(list(data.values())), "test")


def differential_reads(positive, negative, reads):
    return {positive: {time: value / 2 for time, value in reads.items()},
            negative: {time: -value / 2 for time, value in reads.items()}}


def test_read_levels_takes_each_stage_at_its_own_sampling_edge():
    print("reading: every stage at its own edge")
    ns = 1e-9
    values = {}
    values.update(differential_reads("vinp", "vinn", {79 * ns: 0.2, 129 * ns: 0.1}))
    for stage, reads in ((1, {104 * ns: (0.21, -0.29), 154 * ns: (0.11, -0.39)}),
                         (2, {129 * ns: (0.42, -0.08), 179 * ns: (0.02, -0.48)}),
                         (3, {154 * ns: (0.34, -0.16)}), (4, {179 * ns: (0.18, -0.32)})):
        values.update(differential_reads(f"xdut.h{stage}p", f"xdut.h{stage}n",
                                         {time: pair[0] for time, pair in reads.items()}))
        values.update(differential_reads(f"xdut.l{stage}p", f"xdut.l{stage}n",
                                         {time: pair[1] for time, pair in reads.items()}))
    values["xdut.high"] = {104 * ns: 1.8, 154 * ns: 0.0}
    values["xdut.low"] = {104 * ns: 0.0, 154 * ns: 0.0}
    values["xdut.dec2"] = {129 * ns: 1.8, 179 * ns: 0.0}
    values["xdut.dec3"] = {154 * ns: 0.0}
    values["xdut.dec4"] = {179 * ns: 1.8}
    table = phase_record(values)
    levels = [WARM, Level(0.2, (1, 2, 3, 4)), Level(0.1, (), 2)]
    reading = read_levels(table, [level.depth for level in levels])
    assert numpy.isnan(reading.vin[0])
    assert reading.vin[1:] == pytest.approx([0.2, 0.1])
    assert list(reading.k[1:]) == [2, 1]
    assert reading.high[1, 1:] == pytest.approx([0.21, 0.42, 0.34, 0.18])
    assert reading.low[1, 1:] == pytest.approx([-0.29, -0.08, -0.16, -0.32])
    assert reading.high[2, 1:3] == pytest.approx([0.11, 0.02]) and numpy.isnan(reading.high[2, 3:]).all()
    assert list(reading.decision[1, 2:]) == [1, 0, 1]
    assert reading.decision[2, 2] == 0 and numpy.isnan(reading.decision[2, 3])
    assert reading.middle(3)[1] == pytest.approx(0.17)
    assert reading.path(1, 3) == (2, 1, 0)

    # the run must reach the last level's deepest edge, and every column must be there
    with pytest.raises(MeasurementError):
        read_levels(table, [0, 4, 4])
    del values["xdut.dec3"]
    with pytest.raises(MeasurementError):
        read_levels(phase_record(values), [level.depth for level in levels])


def test_ramp_codes_must_follow_the_ramp():
    print("ramp: output codes against the input")
    vin = ramp_levels()
    codes = numpy.floor((vin + 0.5) * 256).astype(int)
    check_ramp(vin, codes)
    # a dead output, a falling one and one at half or twice the rate all fail
    for wrong in (numpy.zeros_like(codes), codes[::-1], codes // 2, codes * 2):
        with pytest.raises(MeasurementError):
            check_ramp(vin, wrong)
