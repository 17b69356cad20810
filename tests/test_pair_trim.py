# Stage-2 pair trim bench tests

import os

import numpy
import pytest

from parzel import MeasurementError
from parzel.ngspice import cpu_seconds
from parzel.pair_trim import (GAIN_STEP, LEVEL_CHANGE, MID_CODES, OFFSET_STEP, PERIOD, corner_pairs, deck,
                              pair_error, search, solve_codes)
from parzel.stages import READ_AHEAD, falling_edges, first_after, level_pwl, sampling_reads
from parzel.trim import Residue
from parzel.waveforms import Table


def stage2_reads(table, positions):
    """Stage 2's reads as pair_trim takes them: after the next CLK rise, on PH2E, then PH1E."""
    return sampling_reads(table, (numpy.asarray(positions) + 1) * PERIOD, "ph2e", "ph1e")


def square(time, start, width, vdd=1.8, edge=0.2e-9):
    """A train of high pulses of the given width, one a period from start."""
    phase = numpy.mod(time - start, PERIOD)
    return numpy.where(phase < width, vdd, 0.0) if edge == 0 else numpy.clip(
        numpy.minimum(phase, width - phase) / edge, 0, 1) * vdd


def test_falling_edges_interpolate_and_ignore_rises():
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    values = numpy.array([0.0, 1.0, 1.0, 0.0, 1.0, 0.5])
    # falls through 0.75 between 2 and 3 and between 4 and 5, but through 0.4 only once
    assert falling_edges(time, values, 0.75) == pytest.approx([2.25, 4.5])
    assert falling_edges(time, values, 0.4) == pytest.approx([2.6])
    assert falling_edges(time, -values, -0.5).size == 2


def test_first_after_picks_the_next_edge_and_fails_past_the_end():
    edges = [10.0, 20.0, 30.0]
    assert list(first_after(edges, [5.0, 10.0, 25.0])) == [10.0, 20.0, 30.0]
    with pytest.raises(MeasurementError):
        first_after(edges, [31.0])


def test_sampling_reads_follow_the_phase_edges():
    # PH2E falls 4 ns after each CLK rise and PH1E falls 29 ns after it; the reads of a
    # position come just before the first such edges after the next CLK rise
    time = numpy.arange(0, 6 * PERIOD, 0.05e-9)
    vdd = numpy.full(time.shape, 1.62)
    ph2e = square(time, 29.5e-9, 24.5e-9, 1.62)
    ph1e = square(time, 4.5e-9, 24.5e-9, 1.62)
    table = Table(["time", "v(ph2e)", "v(ph1e)", "v(vdd)"], numpy.column_stack([time, ph2e, ph1e, vdd]), "test")
    read_in, read_out = stage2_reads(table, [0, 2])
    assert read_in == pytest.approx(numpy.array([53.9e-9, 153.9e-9]) - READ_AHEAD, abs=0.05e-9)
    assert read_out == pytest.approx(numpy.array([78.9e-9, 178.9e-9]) - READ_AHEAD, abs=0.05e-9)
    # swapping the phases moves the input read half a period later, so a swapped edge shows
    swapped = Table(["time", "v(ph2e)", "v(ph1e)", "v(vdd)"], numpy.column_stack([time, ph1e, ph2e, vdd]), "test")
    assert stage2_reads(swapped, [0])[0][0] == pytest.approx(78.9e-9 - READ_AHEAD, abs=0.05e-9)


def test_sampling_reads_refuse_a_missing_column():
    time = numpy.arange(0, 2 * PERIOD, 1e-9)
    table = Table(["time", "v(ph2e)", "v(vdd)"], numpy.column_stack([time, time * 0, time * 0 + 1.8]), "test")
    with pytest.raises(MeasurementError):
        stage2_reads(table, [0])


def test_level_pwl_changes_inside_the_track_phase():
    words = level_pwl([0.3, 0.02, 0.98], LEVEL_CHANGE).removeprefix("pwl(").removesuffix(")").split()
    points = list(zip(map(float, words[0::2]), map(float, words[1::2])))
    assert points[0] == (0.0, 0.3)
    assert points[1] == pytest.approx((PERIOD + 15e-9, 0.3))
    assert points[2] == pytest.approx((PERIOD + 16e-9, 0.02))
    assert points[-1] == pytest.approx((2 * PERIOD + 16e-9, 0.98))


def test_deck_gates_the_drive_with_the_hold_phase_of_stage_1():
    text = deck("/root", "header.spice", "netlist.spice", positions=[0.3, 0.5])
    drive = [line for line in text.splitlines() if line.startswith("bh1p") or line.startswith("bl1n")]
    assert len(drive) == 2
    assert all("v(ph2) / max(v(vdd), 0.5)" in line for line in drive)
    # H1 rises with the position, L1 = (f - 1) S falls on its negative pin
    assert "+0.25 * (v(position) + (0))" in drive[0].replace(" 0.25", " +0.25")
    assert "-0.25 * (v(position) + (-1))" in drive[1]
    assert "xclock clk rst_n" in text and "stage_trim" in text


def test_deck_loads_the_position_node():
    lines = deck("/root", "header.spice", "netlist.spice", positions=[0.3, 0.5]).splitlines()
    assert [line for line in lines if line.startswith("rposition")] == ["rposition position 0 1000"]
    assert sum(line.startswith("vposition position 0 pwl(") for line in lines) == 1


class FakeStage:
    """A stage whose figures move linearly with its codes.

    The gain mismatch is mismatch + gain_step (g - 16), H's zero is zero_high +
    offset_step * code_h plus coupling (g - 16), and L's zero is zero_low +
    offset_step * code_l. The staircase gives level.
    """

    def __init__(self, mismatch, zero_high, zero_low, level=1e-3, gain_step=GAIN_STEP, offset_step=OFFSET_STEP,
                 coupling=0.0):
        self.mismatch, self.zero_high, self.zero_low, self.level = mismatch, zero_high, zero_low, level
        self.gain_step, self.offset_step, self.coupling = gain_step, offset_step, coupling
        self.runs = []
        self.conditions_set = []

    def conditions(self, vdd, temp):
        self.conditions_set.append((vdd, temp))

    def measure(self, codes, with_staircase=False):
        self.runs.append((tuple(codes), with_staircase))
        gain, code_high, code_low = codes
        ratio = 1 + self.mismatch + self.gain_step * (gain - 16)
        high = Residue(2.0 * ratio, self.zero_high + self.offset_step * code_high + self.coupling * (gain - 16))
        low = Residue(2.0, self.zero_low + self.offset_step * code_low)
        return high, low, self.level if with_staircase else None


def test_solve_codes_puts_low_on_the_expected_zero_of_high():
    # From +1.05 %, -6.1 mV and +3.3 mV against a 1 mV threshold, with steps of -0.23 % and
    # 1.27 mV: gain code +5, H +6 codes (to +1.52 mV) and L -1 code (to +2.03 mV), not -2
    # (to +0.76 mV, nearer the threshold but 0.76 mV from H)
    steps = (-0.0023, 1.27e-3, 1.27e-3)
    pair = (Residue(2.0 * 1.0105, -6.1e-3), Residue(2.0, 3.3e-3))
    assert solve_codes(MID_CODES, pair, 1e-3, steps) == (21, 6, -1)
    # the same stage the other way round
    mirrored = (Residue(2.0 * 0.9895, 8.1e-3), Residue(2.0, -3.3e-3))
    assert solve_codes(MID_CODES, mirrored, 1e-3, steps) == (11, -6, 3)
    # from codes already away from the middle, the moves are the same
    assert solve_codes((18, 2, -4), pair, 1e-3, steps) == (23, 8, -5)


def test_solve_codes_refuses_a_figure_that_is_not_a_number():
    pair = (Residue(2.0, float("nan")), Residue(2.0, 0.0))
    with pytest.raises(MeasurementError):
        solve_codes(MID_CODES, pair, 0.0, (GAIN_STEP, OFFSET_STEP, OFFSET_STEP))


def test_search_confirms_the_design_steps_in_one_run():
    # The same stage as above in design steps: 4.57 gain steps, H 5.59 offset steps under the
    # threshold and L 1.81 over it
    level = 1e-3
    stage = FakeStage(-4.565 * GAIN_STEP, level - 5.59 * OFFSET_STEP, level + 1.81 * OFFSET_STEP, level=level)
    raw, trimmed, found, codes = search(stage)
    assert stage.runs == [(MID_CODES, True), ((21, 6, -1), False)]
    assert codes == (21, 6, -1)
    assert found == level
    assert raw[0].zero == pytest.approx(level - 5.59 * OFFSET_STEP)
    assert trimmed[1].zero - trimmed[0].zero == pytest.approx(0.40 * OFFSET_STEP)
    assert abs(trimmed[0].gain / trimmed[1].gain - 1) <= abs(GAIN_STEP) / 2

    mirrored = FakeStage(4.565 * GAIN_STEP, level + 5.59 * OFFSET_STEP, level - 1.81 * OFFSET_STEP, level=level)
    assert search(mirrored)[3] == (11, -6, 1)
    assert len(mirrored.runs) == 2


@pytest.mark.parametrize("scale", [0.6, 1.6])
@pytest.mark.parametrize("sign", [1, -1])
def test_search_corrects_a_wrong_offset_step(scale, sign):
    # The true offset step is 0.6 or 1.6 times the design step, and a gain code also moves
    # H's zero by 0.1 mV; the secant corrections must still bring every figure within half a step.
    step = OFFSET_STEP * scale
    stage = FakeStage(sign * 0.0071, sign * -9.3e-3, sign * 4.4e-3, level=sign * 0.7e-3, offset_step=step,
                      coupling=0.1e-3)
    _, trimmed, level, codes = search(stage)
    high, low = trimmed
    assert len(stage.runs) <= 5
    assert stage.runs[0] == (MID_CODES, True) and all(not staircase for _, staircase in stage.runs[1:])
    assert abs(high.zero - level) <= step / 2 + 1e-9
    assert abs(high.zero - low.zero) <= step / 2 + 1e-9
    assert abs(high.gain / low.gain - 1) <= abs(GAIN_STEP) / 2 + 1e-9


def test_search_keeps_its_best_run_and_stops_at_its_limit():
    # A gain trim 3.5 times as strong as designed: the measured step is refused as unsafe, every
    # move overshoots further, and after five runs the search keeps its start, the run nearest zero.
    stage = FakeStage(0.0105, 1e-3, 1e-3, gain_step=3.5 * GAIN_STEP)
    raw, trimmed, level, codes = search(stage)
    assert [run_codes[0] for run_codes, _ in stage.runs] == [16, 21, 8, 31, 0]
    assert codes == MID_CODES
    assert trimmed == raw
    assert pair_error(trimmed, level) == pytest.approx(0.0105 / abs(GAIN_STEP))


def test_pair_error_takes_the_worst_figure_either_way_round():
    on_target = (Residue(2.0, 1e-3), Residue(2.0, 1e-3))
    assert pair_error(on_target, 1e-3) == pytest.approx(0.0)
    gain_off = (Residue(2.0 * (1 - 2 * GAIN_STEP), 1e-3), Residue(2.0, 1e-3))
    assert pair_error(gain_off, 1e-3) == pytest.approx(2.0)
    apart = (Residue(2.0, 1e-3), Residue(2.0, 1e-3 - 3 * OFFSET_STEP))
    swapped = (Residue(2.0, 1e-3 - 3 * OFFSET_STEP), Residue(2.0, 1e-3))
    assert pair_error(apart, 1e-3) == pytest.approx(3.0)
    assert pair_error(swapped, 1e-3) == pytest.approx(3.0)


def test_corner_pairs_reuse_the_search_runs_only_at_the_search_condition():
    searched = ((Residue(2.0, 0.0), Residue(2.0, 1e-3)), (Residue(2.0, 2e-3), Residue(2.0, 2e-3)), 1e-3, (17, 2, -3))
    stage = FakeStage(0.01, 0.0, 0.0)
    raw, trimmed = corner_pairs(stage, 1.8, 27.0, searched)
    assert (raw, trimmed) == searched[:2]
    assert stage.runs == [] and stage.conditions_set == []

    raw, trimmed = corner_pairs(stage, 1.62, -40.0, searched)
    assert stage.conditions_set == [(1.62, -40.0)]
    assert stage.runs == [(MID_CODES, False), ((17, 2, -3), False)]
    assert raw[0].zero == pytest.approx(0.0)
    assert trimmed[0].zero == pytest.approx(2 * OFFSET_STEP)
    assert trimmed[1].zero == pytest.approx(-3 * OFFSET_STEP)


def test_cpu_seconds_reads_a_running_process_and_refuses_a_missing_one():
    class Process:
        pid = os.getpid()

    before = cpu_seconds(Process())
    sum(range(3_000_000))
    assert cpu_seconds(Process()) > before >= 0

    class Gone:
        pid = "none"

    with pytest.raises(MeasurementError):
        cpu_seconds(Gone())


def test_planted_stage_puts_a_source_in_each_amplifier_input(tmp_path):
    from pathlib import Path
    from parzel.pair_trim import planted_stage
    root = Path(__file__).resolve().parents[1]
    text = planted_stage(root, tmp_path, 9.0, -4.5).read_text()
    assert "xpair plant_hp tophn plant_lp topln VBN VBC" in text
    assert "vplant_h plant_hp tophp dc 0.009" in text
    assert "vplant_l plant_lp toplp dc -0.0045" in text
    assert text.rstrip().endswith(".ends stage_trim")
    assert f'.include "{tmp_path}' in deck(root, "h", "n", stage=tmp_path / "stage_trim_planted.sp")


def test_planted_stage_refuses_a_changed_stage(tmp_path):
    from parzel.pair_trim import planted_stage
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "stage_trim.sp").write_text(".subckt stage_trim A\n.ends stage_trim\n")
    with pytest.raises(MeasurementError):
        planted_stage(tmp_path, tmp_path, 1.0, 1.0)


class FirstRun(Exception):
    """Raised by the recording session at the first transient."""


def recording_session(commands):
    class Process:
        pid = 0

    class Recording:
        def __init__(self, path, folder, *arguments, **options):
            self.process = Process()

        def __enter__(self):
            return self

        def __exit__(self, *exception):
            return False

        def command(self, line):
            commands.append(line)

        def alter(self, source, value):
            commands.append(f"alter {source} {value}")

        def run(self, analysis, vectors, name):
            commands.append(analysis)
            raise FirstRun()

    return Recording


@pytest.mark.parametrize("module_name", ["pair_trim", "select_memory"])
def test_decision_benches_tighten_reltol_before_the_first_run(tmp_path, monkeypatch, module_name):
    print(f"{module_name}: reltol set ahead of the first transient")
    import importlib
    module = importlib.import_module(f"parzel.{module_name}")
    commands = []
    monkeypatch.setattr(module, "Session", recording_session(commands))
    if hasattr(module, "cpu_seconds"):
        monkeypatch.setattr(module, "cpu_seconds", lambda process: 0.0)
    for name, value in (("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"), ("SIGNOFF_DIR", str(tmp_path))):
        monkeypatch.setenv(name, value)
    monkeypatch.chdir(os.path.join(os.path.dirname(__file__), ".."))
    with pytest.raises(FirstRun):
        module.main()
    first = next(index for index, line in enumerate(commands) if line.startswith("tran"))
    assert "option reltol=0.0003" in commands[:first]
