# Block-level trim search tests

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from parzel import MeasurementError
from parzel.blocks import (DUALS, STAGE1_CHANGE, STAGE1_GAIN_STEP, STAGE1_OFFSET_STEP, Block, dual_deck, dual_figures,
                           dual_points, offset_difference, search_dual, search_stage1, stage1_deck, stage1_figures,
                           stage1_pair, stage1_points, stage2_figures)
from parzel.stages import PERIOD, READ_AHEAD, level_pwl, sampling_reads
from parzel.trim import Residue
from parzel.waveforms import Table

ROOT = Path(__file__).resolve().parents[1]
STEP = 0.05e-9


def square(time, start, width, vdd=1.8, edge=0.2e-9):
    """High pulses of the given width, one a period from start, with linear edges."""
    phase = numpy.mod(time - start, PERIOD)
    return numpy.clip(numpy.minimum(phase, width - phase) / edge, 0, 1) * vdd


def phases(time, vdd=1.8):
    """PH1E high from 4.5 to 29 ns into each period and PH2E from 29.5 to 54 ns, about as clockgen makes them at tt."""
    return square(time, 4.5e-9, 24.5e-9, vdd), square(time, 29.5e-9, 24.5e-9, vdd)


def held(time, ends, values, other, width=5e-9):
    """values[i] in the width before ends[i], and other everywhere else, so a read at a wrong edge shows."""
    signal = numpy.full(time.shape, float(other))
    for end, value in zip(ends, values):
        signal[(time > end - width) & (time <= end + STEP / 2)] = value
    return signal


def record(columns, periods):
    time = numpy.arange(0, periods * PERIOD, STEP)
    ph1e, ph2e = phases(time)
    data = {"time": time, "v(ph1e)": ph1e, "v(ph2e)": ph2e, "v(vdd)": numpy.full(time.shape, 1.8)}
    data.update({name: make(time) for name, make in columns.items()})
    return Table(list(data), numpy.column_stack(list(data.values())), "test")


def pwl_points(text):
    words = text.removeprefix("pwl(").removesuffix(")").split()
    return list(zip(map(float, words[0::2]), map(float, words[1::2])))


class Recorder:
    """Stands in for an ngspice session."""

    def __init__(self):
        self.altered = {}
        self.commands = []

    def alter(self, source, value):
        self.altered[source] = value

    def command(self, line):
        self.commands.append(line)


def test_levels_change_while_the_previous_stage_tracks():
    # stage 1's level m starts 40 ns into cycle m - 1, stage 3's 40 ns into cycle m, stage 4's 15 ns into it
    print("levels: stage 1, 3 and 4 change times")
    points = pwl_points(level_pwl([0.3, -0.49, 0.2], STAGE1_CHANGE))
    assert points[0] == (0.0, 0.3)
    assert points[1] == pytest.approx((40e-9, 0.3))
    assert points[2] == pytest.approx((41e-9, -0.49))
    assert points[-1] == pytest.approx((PERIOD + 41e-9, 0.2))
    assert DUALS[3].change() == pytest.approx(40e-9)
    assert DUALS[4].change() == pytest.approx(15e-9)
    assert pwl_points(level_pwl([0.3, 0.5], DUALS[3].change()))[1][0] == pytest.approx(PERIOD + 40e-9)


def test_stage1_deck_drives_the_real_stage_through_200_ohm():
    print("deck: stage 1")
    text = stage1_deck(ROOT, "header.spice", "netlist.spice")
    lines = text.splitlines()
    assert lines[0].startswith("* ") and lines[-1] == ".end"
    assert f'.include "{ROOT}/spice/stage_conv.sp"' in text
    assert "binp inp_src 0 v = {vincm} + v(level) / 2" in text
    assert "binn inn_src 0 v = {vincm} - v(level) / 2" in text
    assert "rinp inp_src vinp 200" in text and "rinn inn_src vinn 200" in text
    assert "+ ft ftb fte fteb fh fhb fstb fdl os0 os1 os2 os3 os4 g0 g1 g2 g3 g4 hp hn lp ln high low vdd vss " \
           "stage_conv" in text
    assert "xclock clk rst_n" in text and "vclk clk_src 0 pulse(0 {vdd} 0 1n 1n" in text
    assert "vvdd vdd 0 {vdd}" in text
    assert "chp hp 0 6.6e-13" in text


def top_cell_phases(stage):
    """Phase ports of stage 3 or 4 in the top cell, from VTH to the first trim pin."""
    text = (ROOT / "spice" / "parzel.sp").read_text().replace("\n+", " ")
    line = next(line for line in text.splitlines() if line.startswith(f"xs{stage} "))
    return re.search(r" vth (.*?) TRIM_", line).group(1).split()


@pytest.mark.parametrize("stage", [3, 4])
def test_dual_deck_takes_the_phases_of_the_top_cell(stage):
    print(f"deck: stage {stage} phases against the top cell")
    text = dual_deck(ROOT, "h", "n", stage)
    line = next(line for line in text.splitlines() if line.startswith(f"xs{stage} "))
    assert line.split()[11:21] == top_cell_phases(stage)
    assert f'.include "{ROOT}/spice/stage_dual_trim.sp"' in text
    assert "+ osh0 osh1 osh2 osh3 osh4 osl0 osl1 osl2 osl3 osl4 hp hn lp ln d vdd vss stage_dual_trim" in text
    assert f".nodeset v(d)=0 v(xs{stage}.d_b)={{vdd}}" in text


def test_dual_deck_gates_the_drive_with_the_previous_hold():
    print("deck: drive gating and sign")
    three = dual_deck(ROOT, "h", "n", 3, positions=[0.3, 0.5]).splitlines()
    four = dual_deck(ROOT, "h", "n", 4, positions=[0.3, 0.5]).splitlines()
    drive3 = [line for line in three if line.startswith(("bhip", "blin"))]
    drive4 = [line for line in four if line.startswith(("bhip", "blin"))]
    assert all(line.endswith("* v(ph1) / max(v(vdd), 0.5)") for line in drive3)
    assert all(line.endswith("* v(ph2) / max(v(vdd), 0.5)") for line in drive4)
    # H = f S on its positive pin, L = (f - 1) S falls on its negative pin
    assert "+ 0.25 * (v(position) + (0))" in drive3[0]
    assert "+ -0.25 * (v(position) + (-1))" in drive3[1]
    assert "rhip hip_src hip 7000" in three
    assert "chp hp 0 6.6e-13" in three and "chp hp 0 2.6e-13" in four


def test_sampling_reads_follow_each_stage_edges():
    print("reads: stage 3 and stage 4 edges")
    table = record({}, 6)
    starts = (numpy.array([0, 2]) + 1) * PERIOD
    # PH1E falls 28.9 ns into the period and PH2E 3.9 ns into the next: stage 3 samples on
    # the first and its outputs are read on the second, stage 4 the other way round
    read_in, read_out = sampling_reads(table, starts, "ph1e", "ph2e")
    assert read_in == pytest.approx(numpy.array([78.9e-9, 178.9e-9]) - READ_AHEAD, abs=0.02e-9)
    assert read_out == pytest.approx(numpy.array([103.9e-9, 203.9e-9]) - READ_AHEAD, abs=0.02e-9)
    read_in, read_out = sampling_reads(table, starts, "ph2e", "ph1e")
    assert read_in == pytest.approx(numpy.array([53.9e-9, 153.9e-9]) - READ_AHEAD, abs=0.02e-9)
    assert read_out == pytest.approx(numpy.array([78.9e-9, 178.9e-9]) - READ_AHEAD, abs=0.02e-9)


def test_sampling_reads_refuse_a_missing_phase_or_a_short_record():
    print("reads: missing input")
    table = record({}, 3)
    with pytest.raises(MeasurementError):
        sampling_reads(table, [PERIOD], "ph1l", "ph2e")
    with pytest.raises(MeasurementError):
        sampling_reads(table, [2 * PERIOD], "ph1e", "ph2e")


def stage1_record(vin, high, low, k, other_k):
    """Stage-1 runs whose positions 2 and 3 hold their values only just before their own edges."""
    ins = [129e-9, 179e-9]
    outs = [154e-9, 204e-9]
    low_level = [1.8 if value == 0 else 0.0 for value in k]
    high_level = [1.8 if value == 2 else 0.0 for value in k]
    other_low, other_high = (1.8 if other_k == 0 else 0.0), (1.8 if other_k == 2 else 0.0)
    return record({
        "v(vinp)": lambda time: held(time, ins, [0.9 + value / 2 for value in vin], 5.0),
        "v(vinn)": lambda time: held(time, ins, [0.9 - value / 2 for value in vin], -5.0),
        "v(hp)": lambda time: held(time, outs, [1.0 + value / 2 for value in high], 7.0),
        "v(hn)": lambda time: held(time, outs, [1.0 - value / 2 for value in high], -7.0),
        "v(lp)": lambda time: held(time, outs, [1.0 + value / 2 for value in low], 7.0),
        "v(ln)": lambda time: held(time, outs, [1.0 - value / 2 for value in low], -7.0),
        "v(high)": lambda time: held(time, outs, high_level, other_high),
        "v(low)": lambda time: held(time, outs, low_level, other_low),
    }, 6)


def test_stage1_points_read_input_and_outputs_at_their_edges():
    print("stage 1: points at the sampling edges")
    table = stage1_record([-0.49, 0.47], [0.022, 0.5], [-0.6, -0.066], [0, 2], 1)
    vin, high, low, k = stage1_points(table, [2, 3])
    assert vin == pytest.approx([-0.49, 0.47])
    assert high == pytest.approx([0.022, 0.5])
    assert low == pytest.approx([-0.6, -0.066])
    assert list(k) == [0, 2]
    # k = 1 - LOW + HIGH, so the two comparators count the opposite way
    swapped = stage1_record([-0.49, 0.47], [0.022, 0.5], [-0.6, -0.066], [2, 0], 1)
    assert list(stage1_points(swapped, [2, 3])[3]) == [2, 0]


def test_stage1_points_refuse_a_missing_column():
    print("stage 1: missing column")
    table = record({"v(vinp)": lambda time: time * 0, "v(vinn)": lambda time: time * 0}, 6)
    with pytest.raises(MeasurementError):
        stage1_points(table, [2])


def test_stage1_pair_and_offset_difference():
    print("stage 1: fit and offset difference")
    bottom = numpy.array([-0.49, -0.47, -0.35, -0.20])
    top = numpy.array([0.49, 0.47, 0.35, 0.20])
    vin = numpy.concatenate([bottom, top])
    # H crosses at -0.497 V with gain 2.2, L at +0.502 V with gain 2.2 * 0.99
    high = numpy.concatenate([2.2 * (bottom + 0.497), numpy.zeros(4)])
    low = numpy.concatenate([numpy.zeros(4), 2.2 * 0.99 * (top - 0.502)])
    k = [0] * 4 + [2] * 4
    pair = stage1_pair(vin, high, low, k)
    assert pair[0].zero == pytest.approx(-0.497) and pair[1].zero == pytest.approx(0.502)
    assert pair[0].gain == pytest.approx(2.2) and pair[1].gain == pytest.approx(2.2 * 0.99)
    assert offset_difference(*pair) == pytest.approx(-1e-3)
    assert offset_difference(Residue(2.2, -0.502), Residue(2.2, 0.503)) == pytest.approx(5e-3)
    # k = 1 everywhere leaves nothing to fit; a garbled value fails too
    with pytest.raises(MeasurementError):
        stage1_pair(vin, high, low, [1] * 8)
    with pytest.raises(MeasurementError):
        stage1_pair(vin, numpy.where(numpy.arange(8) == 1, numpy.nan, high), low, k)


def dual_record(stage, h_in, l_in, h_out, l_out, decisions):
    dual = DUALS[stage]
    # positions 0 and 1: the stage samples on its own early phase in the next period
    sample = {"ph1": [79e-9, 129e-9], "ph2": [54e-9, 104e-9]}
    ins, outs = sample[dual.track], [time + 25e-9 for time in sample[dual.track]]

    def pair(times, values, other):
        return (lambda time: held(time, times, [1.0 + value / 2 for value in values], other),
                lambda time: held(time, times, [1.0 - value / 2 for value in values], -other))

    columns = {}
    for (positive, negative), (times, values) in zip((("v(hip)", "v(hin)"), ("v(lip)", "v(lin)"), ("v(hp)", "v(hn)"),
                                                     ("v(lp)", "v(ln)")),
                                                    ((ins, h_in), (ins, l_in), (outs, h_out), (outs, l_out))):
        columns[positive], columns[negative] = pair(times, values, 9.0)
    columns["v(d)"] = lambda time: held(time, outs, [1.8 * value for value in decisions], 0.0 if decisions[0] else 1.8)
    return Table(*_table(columns, 5))


def _table(columns, periods):
    table = record(columns, periods)
    return table.names, table.data, "test"


@pytest.mark.parametrize("stage", [3, 4])
def test_dual_points_read_each_stage_at_its_own_edges(stage):
    print(f"stage {stage}: points at the sampling edges")
    table = dual_record(stage, [0.26, 0.01], [-0.24, -0.49], [0.52, 0.02], [-0.48, -0.98], [1, 0])
    h_in, l_in, h_out, l_out, d = dual_points(table, stage, [0, 1])
    assert h_in == pytest.approx([0.26, 0.01])
    assert l_in == pytest.approx([-0.24, -0.49])
    assert h_out == pytest.approx([0.52, 0.02])
    assert l_out == pytest.approx([-0.48, -0.98])
    assert list(d) == [1, 0]
    # the other stage's edges miss every window
    with pytest.raises((MeasurementError, AssertionError)):
        other = dual_points(table, 7 - stage, [0, 1])
        assert other[0] == pytest.approx([0.26, 0.01])


class FakeStage1:
    """Stage 1 with a planted offset difference and gain mismatch, each moving by the design step."""

    def __init__(self, offset, mismatch, offset_step=STAGE1_OFFSET_STEP, gain_step=STAGE1_GAIN_STEP):
        self.offset, self.mismatch = offset, mismatch
        self.offset_step, self.gain_step = offset_step, gain_step
        self.codes = []

    def measure(self, codes):
        self.codes.append(tuple(codes))
        low_zero = 0.5 + self.offset + self.offset_step * codes[0]
        ratio = 1 + self.mismatch + self.gain_step * (codes[1] - 16)
        return Residue(2.2 * ratio, -0.5), Residue(2.2, low_zero)


@pytest.mark.parametrize("offset, mismatch, codes", [(4.2e-3, 0.012, (-4, 22)), (-4.2e-3, -0.012, (4, 10))])
def test_search_stage1_finds_both_codes_either_way(offset, mismatch, codes):
    print(f"stage 1 search: planted {offset * 1e3:+.1f} mV and {mismatch:+.3f}")
    block = FakeStage1(offset, mismatch)
    raw, trimmed, found = search_stage1(block)
    assert found == codes
    assert block.codes[0] == (0, 16)
    assert offset_difference(*raw) == pytest.approx(offset)
    assert abs(offset_difference(*trimmed)) < STAGE1_OFFSET_STEP / 2
    assert abs(trimmed[0].gain / trimmed[1].gain - 1) < abs(STAGE1_GAIN_STEP) / 2 + 1e-9


def test_search_stage1_follows_a_smaller_real_step():
    print("stage 1 search: real step 0.8 of the design")
    block = FakeStage1(8.4e-3, 0.0, offset_step=0.8 * STAGE1_OFFSET_STEP)
    _, trimmed, found = search_stage1(block)
    assert found[0] == -10
    assert abs(offset_difference(*trimmed)) < 0.8 * STAGE1_OFFSET_STEP / 2


class FakeDual:
    """Stage 3 or 4 with planted zeros and a comparator threshold, each code moving a zero by step."""

    def __init__(self, high, low, level, step):
        self.high, self.low, self.level_found, self.step = high, low, level, step
        self.level = None
        self.staircases = 0

    def measure(self, codes, with_staircase=False):
        self.staircases += with_staircase
        return (Residue(2.0, self.high + self.step * codes[0]), Residue(2.0, self.low + self.step * codes[1]),
                self.level_found if with_staircase else None)


@pytest.mark.parametrize("stage", [3, 4])
def test_search_dual_puts_each_zero_on_the_threshold(stage):
    step = DUALS[stage].step
    print(f"stage {stage} search: H and L planted apart")
    block = FakeDual(-6.2 * step, 3.1 * step, 1.0 * step, step)
    raw, trimmed, codes = search_dual(block, step)
    assert codes == (7, -2)
    assert block.level == pytest.approx(step) and block.staircases == 1
    assert raw[0].zero == pytest.approx(-6.2 * step) and raw[1].zero == pytest.approx(3.1 * step)
    assert abs(trimmed[0].zero - step) < step / 2 and abs(trimmed[1].zero - step) < step / 2
    # the same offsets the other way round swap the codes
    _, _, swapped = search_dual(FakeDual(3.1 * step, -6.2 * step, step, step), step)
    assert swapped == (-2, 7)


def test_search_dual_refuses_a_run_without_a_threshold():
    print("stage 3 search: no threshold")

    class Broken(FakeDual):
        def measure(self, codes, with_staircase=False):
            raise MeasurementError("the decision never changes over the staircase")

    with pytest.raises(MeasurementError):
        search_dual(Broken(0, 0, 0, 1.5e-3), 1.5e-3)


def test_block_codes_set_gains_unsigned_and_offsets_twos_complement():
    print("codes: bits of each group")
    session = Recorder()
    block = Block(session, 1)
    block.set_codes({"os": -1, "g": 16})
    assert [session.altered[f"vtrim_os{bit}"] for bit in range(5)] == [1.8] * 5
    assert [session.altered[f"vtrim_g{bit}"] for bit in range(5)] == [0.0, 0.0, 0.0, 0.0, 1.8]
    block.set_codes({"osh": 5, "osl": -16})
    assert [session.altered[f"vtrim_osh{bit}"] for bit in range(5)] == [1.8, 0.0, 1.8, 0.0, 0.0]
    assert [session.altered[f"vtrim_osl{bit}"] for bit in range(5)] == [0.0, 0.0, 0.0, 0.0, 1.8]
    with pytest.raises(MeasurementError):
        block.set_codes({"os": 16})
    with pytest.raises(MeasurementError):
        block.set_codes({"g": -1})


def test_block_searches_at_27_c_and_1_8_v():
    print("conditions of the search")
    session = Recorder()
    Block(session, 3).search_conditions()
    assert session.commands[0] == "option temp=27"
    assert session.commands[1:] == ["alter vvdd dc=1.8",
                                    "alter @vclk[pulse] = [ 0 1.8 0 1e-09 1e-09 2.400000e-08 5.000000e-08 ]",
                                    "alter @vrst[pwl] = [ 0 0 6e-08 0 6.1e-08 1.8 ]"]


def test_figures_name_each_code_after_its_pin():
    print("figures: code names")
    pair = (Residue(2.2, -0.5), Residue(2.2, 0.501))
    assert stage1_figures(pair, pair, (-3, 19))["trim_os1"] == -3
    assert stage1_figures(pair, pair, (-3, 19))["trim_g1"] == 19
    assert stage1_figures(pair, pair, (-3, 19))["search_s1_offset_diff_mv"] == pytest.approx(1.0)
    pair = (Residue(2.0, 0.004), Residue(2.0, 0.001))
    second = stage2_figures(pair, pair, 0.002, (18, -2, 4))
    assert (second["trim_g2"], second["trim_osh2"], second["trim_osl2"]) == (18, -2, 4)
    assert second["search_s2_offset_h_mv"] == pytest.approx(2.0)
    assert second["search_s2_offset_l_mv"] == pytest.approx(-1.0)
    fourth = dual_figures(4, pair, pair, 0.002, (3, -5))
    assert (fourth["trim_osh4"], fourth["trim_osl4"]) == (3, -5)
    assert fourth["search_s4_threshold_mv"] == pytest.approx(2.0)


def test_block_command_refuses_bad_stages_and_runs_only_under_signoff():
    print("command: arguments and environment")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    for argv, code, words in (([], 2, "at least one"), (["three"], 2, "numbers"), (["3"], 1, "run under signoff")):
        result = subprocess.run([sys.executable, "-m", "parzel.blocks", *argv], capture_output=True, text=True,
                                env=environment, cwd=ROOT)
        assert result.returncode == code
        assert words in result.stderr
