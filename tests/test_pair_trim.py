# Stage-2 pair trim bench tests

import numpy
import pytest

from parzel import MeasurementError
from parzel.pair_trim import LEVEL_CHANGE, PERIOD, deck, level_pwl, match_zeros
from parzel.stages import READ_AHEAD, falling_edges, first_after, sampling_reads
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


def test_match_zeros_moves_low_onto_high():
    runs = []

    def measure(codes):
        runs.append(codes)
        return Residue(1.7, -0.70e-3), Residue(1.7, 0.58e-3 + 1.25e-3 * (codes[2] - 1))

    # H at -0.70 mV and L at +0.58 mV: L moves one code down, onto H
    pair, codes = match_zeros(measure, (15, 2, 1), (Residue(1.7, -0.70e-3), Residue(1.7, 0.58e-3)))
    assert runs == [(15, 2, 0)]
    assert codes == (15, 2, 0)
    assert pair[1].zero == pytest.approx(-0.67e-3)
    # the same gap the other way round moves L one code up
    runs.clear()
    match_zeros(measure, (15, 2, 1), (Residue(1.7, 0.58e-3), Residue(1.7, -0.70e-3)))
    assert runs == [(15, 2, 2)]


def test_match_zeros_refuses_a_move_that_spoils_the_gain():
    def spoiled(codes):
        return Residue(1.7, -0.70e-3), Residue(1.7 / 1.006, -0.69e-3)

    start = (Residue(1.7, -0.70e-3), Residue(1.7 / 1.0007, 0.58e-3))
    pair, codes = match_zeros(spoiled, (15, 2, 1), start)
    assert codes == (15, 2, 1) and pair == start

    # the same move with the gain kept is taken
    def kept(codes):
        return Residue(1.7, -0.70e-3), Residue(1.7 / 1.0007, -0.69e-3)

    pair, codes = match_zeros(kept, (15, 2, 1), start)
    assert codes == (15, 2, 0)


def test_match_zeros_keeps_the_better_run_and_skips_a_close_pair():
    runs = []

    def worse(codes):
        runs.append(codes)
        return Residue(1.7, -0.70e-3), Residue(1.7, -2.5e-3)

    start = (Residue(1.7, -0.70e-3), Residue(1.7, 0.58e-3))
    pair, codes = match_zeros(worse, (15, 2, 1), start)
    assert codes == (15, 2, 1) and pair == start
    runs.clear()
    close = (Residue(1.7, -0.20e-3), Residue(1.7, 0.20e-3))
    pair, codes = match_zeros(worse, (15, 2, 1), close)
    assert runs == [] and codes == (15, 2, 1)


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
