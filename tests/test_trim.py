# Trim search tests

import re

import numpy
import pytest

from parzel import MeasurementError
from parzel.stages import dual_residue_points
from parzel.trim import (Residue, fit_residue, gain_mismatch, search, secant, solve, step, threshold, twos_complement,
                         unsigned)


def test_fit_residue_gain_and_zero():
    x = numpy.array([0.008, 0.02, 0.04])
    residue = fit_residue(x, 2.5 * (x - 0.003))
    assert residue.gain == pytest.approx(2.5)
    assert residue.zero == pytest.approx(0.003)
    negative = fit_residue(-x, 2.5 * (-x - 0.003))
    assert negative.zero == pytest.approx(0.003)
    falling = fit_residue(x, -2.5 * (x - 0.003))
    assert falling.gain == pytest.approx(-2.5)
    assert falling.zero == pytest.approx(0.003)


def test_gain_mismatch_sign():
    assert gain_mismatch(Residue(2.02, 0), Residue(2.0, 0)) == pytest.approx(0.01)
    assert gain_mismatch(Residue(2.0, 0), Residue(2.02, 0)) == pytest.approx(-0.0099, abs=1e-4)


def test_solve_follows_the_sign_of_the_step():
    assert solve(16, 0.01, 0.0, 0.002, (0, 31)) == 11
    assert solve(16, 0.01, 0.0, -0.002, (0, 31)) == 21
    assert solve(0, -3.2e-3, 0.0, 1.3e-3, (-8, 7)) == 2


def test_solve_clamps_to_the_code_range():
    assert solve(16, 0.1, 0.0, 0.002, (0, 31)) == 0
    assert solve(0, 0.1, 0.0, -0.001, (-8, 7)) == 7


def test_secant_uses_a_sane_measured_step():
    assert secant(16, 0.010, 10, -0.002, 0.0023) == pytest.approx(0.002)
    assert secant(0, 3e-3, 2, 0.5e-3, -1.25e-3) == pytest.approx(-1.25e-3)


def test_secant_falls_back_to_the_design_step():
    assert secant(16, 0.01, 16, 0.02, 0.0023) == 0.0023
    assert secant(16, 0.010, 10, 0.012, 0.0023) == 0.0023
    assert secant(16, 0.010, 10, -0.050, 0.0023) == 0.0023


def test_step_refuses_a_dead_trim():
    assert step(1.0, 1.2, 4) == pytest.approx(0.05)
    with pytest.raises(MeasurementError):
        step(1.0, 1.0, 4)
    with pytest.raises(MeasurementError):
        step(1.0, 1.1, 0)


def test_codes_to_bits():
    assert twos_complement(-16) == [0, 0, 0, 0, 1]
    assert twos_complement(-1) == [1, 1, 1, 1, 1]
    assert twos_complement(5) == [1, 0, 1, 0, 0]
    assert twos_complement(15) == [1, 1, 1, 1, 0]
    assert unsigned(16) == [0, 0, 0, 0, 1]
    with pytest.raises(MeasurementError):
        twos_complement(16)
    with pytest.raises(MeasurementError):
        twos_complement(-17)
    with pytest.raises(MeasurementError):
        unsigned(32)


def test_threshold_between_the_flip():
    x = numpy.arange(-5, 6) * 1e-3
    decisions = (x > 1.5e-3).astype(int)
    assert threshold(x, decisions) == pytest.approx(1.5e-3)
    assert threshold(x[::-1], decisions[::-1]) == pytest.approx(1.5e-3)


def test_threshold_in_the_middle_of_disagreeing_decisions():
    # The decisions at -1 and 0 mV disagree; a cut at -1.5 or at +0.5 mV misreads one
    # each, and every other cut more, so the threshold is their mean, -0.5 mV.
    x = numpy.arange(-5, 6) * 1e-3
    decisions = numpy.array([0, 0, 0, 0, 1, 0, 1, 1, 1, 1, 1])
    assert threshold(x, decisions) == pytest.approx(-0.5e-3)
    shifted = numpy.array([0, 0, 0, 0, 0, 0, 0, 1, 0, 1, 1])
    assert threshold(x, shifted) == pytest.approx(2.5e-3)
    assert threshold(x[::-1], shifted[::-1]) == pytest.approx(2.5e-3)


def test_threshold_reports_how_many_decisions_disagree(capsys):
    x = numpy.arange(-5, 6) * 1e-3
    threshold(x, (x > 1.5e-3).astype(int))
    assert "0 of 11 decisions disagree with the cut at +1.50 mV" in capsys.readouterr().out
    # ones at -4, +2 and +5 mV: the cut at +4.5 mV misreads the first two, every other cut more
    scattered = numpy.array([0, 1, 0, 0, 0, 0, 0, 1, 0, 0, 1])
    threshold(x[::-1], scattered[::-1])
    assert "2 of 11 decisions disagree with the cut at +4.50 mV" in capsys.readouterr().out


def test_threshold_refuses_swapped_or_constant_decisions():
    x = numpy.arange(-5, 6) * 1e-3
    with pytest.raises(MeasurementError):
        threshold(x, (x < 0).astype(int))
    with pytest.raises(MeasurementError):
        threshold(x, numpy.ones(11, dtype=int))


def test_threshold_refuses_a_window_of_ones_and_names_the_decisions():
    # 0 0 1 1 1 1 1 0 0 0 0, as one die at ss_cold gave: no single rise fits it
    x = numpy.arange(-5, 6) * 1e-3
    decisions = numpy.array([0, 0, 1, 1, 1, 1, 1, 0, 0, 0, 0])
    with pytest.raises(MeasurementError, match="0 0 1 1 1 1 1 0 0 0 0"):
        threshold(x, decisions)
    with pytest.raises(MeasurementError, match="0 0 1 1 1 1 1 0 0 0 0"):
        threshold(x[::-1], decisions[::-1])


def test_threshold_error_names_the_levels_in_rising_order():
    x = numpy.arange(-5, 6) * 1e-3
    decisions = numpy.array([0, 0, 1, 1, 1, 1, 1, 0, 0, 0, 0])
    levels = "at -5.00 -4.00 -3.00 -2.00 -1.00 +0.00 +1.00 +2.00 +3.00 +4.00 +5.00 mV"
    with pytest.raises(MeasurementError, match=re.escape(levels)):
        threshold(x[::-1], decisions[::-1])


def test_dual_residue_points_pick_each_amplifier_input():
    # H is read where d = 1 and L where d = 0, both against M = (H + L) / 2.
    h_in = numpy.array([0.01, 0.03, 0.26, 0.29, 0.48, 0.49])
    l_in = numpy.array([-0.49, -0.47, -0.24, -0.21, -0.02, -0.01])
    decisions = numpy.array([0, 0, 1, 1, 1, 0])
    h_out = numpy.arange(6.0)
    l_out = -numpy.arange(6.0)
    (x_high, y_high), (x_low, y_low) = dual_residue_points(h_in, l_in, h_out, l_out, decisions)
    assert list(x_high) == pytest.approx([0.01, 0.04, 0.23])
    assert list(y_high) == [2.0, 3.0, 4.0]
    assert list(x_low) == pytest.approx([-0.24, -0.22, 0.24])
    assert list(y_low) == [0.0, -1.0, -5.0]


def test_dual_residue_points_refuse_one_sided_decisions():
    h_in = numpy.array([0.2, 0.3, 0.25])
    l_in = numpy.array([-0.3, -0.2, -0.25])
    with pytest.raises(MeasurementError):
        dual_residue_points(h_in, l_in, h_in, l_in, numpy.array([0, 1, 1]))


def test_fit_residue_zero_ignores_compression():
    # 1 % of cubic compression at 0.25 V lowers the fitted gain by about 1 %, which moves
    # the zero read from the 10 and 30 mV points by about 0.2 mV.
    x = numpy.array([0.01, 0.03, 0.22, 0.25])
    y = 2.5 * ((x - 0.002) - 0.16 * (x - 0.002) ** 3)
    residue = fit_residue(x, y)
    assert residue.zero == pytest.approx(0.002, abs=2.5e-4)
    assert residue.gain == pytest.approx(2.5, rel=0.01)
    with pytest.raises(MeasurementError):
        fit_residue(x[2:], y[2:])


def test_search_corrects_a_wrong_design_step():
    # A stage whose gain ratio falls 0.2 % a code from +1.2 % at code 16, and whose
    # zero rises 1.1 mV a code from -3 mV, against a 0.5 mV target.
    runs = []

    def measure(codes, first):
        runs.append(codes)
        gain, offset = codes
        values = (0.012 - 0.002 * (gain - 16), -3e-3 + 1.1e-3 * offset)
        return values, (0.0, 0.5e-3), codes

    before, after, codes = search(measure, (16, 0), (-0.0026, 1.4e-3), ((0, 31), (-8, 7)))
    assert codes == (22, 3)
    assert runs[0] == (16, 0) and runs[-1] == codes
    assert len(runs) == 3


def table_search(table, runs=5):
    """A one-figure search over a stage whose figure at each code is given by a table."""
    seen = []

    def measure(codes, first):
        seen.append(codes[0])
        return (table[codes[0]],), (0.0,), f"run at {codes[0]}"

    before, after, codes = search(measure, (16,), (0.0023,), ((0, 31),), runs=runs)
    return seen, before, after, codes


def test_search_keeps_its_best_run_when_a_correction_overshoots():
    # 16 -> 12 by the design step, 13 by the secant, 11 by the design step (the secant
    # of 9.4e-3 a code is refused), then 12 again: the best run is 13, not the last.
    table = {16: 0.0102, 12: -0.0054, 13: 0.004, 11: -0.009}
    seen, before, after, codes = table_search(table)
    assert seen == [16, 12, 13, 11]
    assert codes == (13,)
    assert after == "run at 13"
    assert before == "run at 16"


def test_search_stops_at_its_run_limit():
    table = {16: 0.0102, 12: -0.0054, 13: 0.004, 11: -0.009}
    seen, _, after, codes = table_search(table, runs=2)
    assert seen == [16, 12]
    assert codes == (12,)
    assert after == "run at 12"


def test_search_keeps_the_start_when_the_move_is_worse():
    # 16 -> 15 by the design step gives -3.5e-3, worse than the start's 2e-3; the secant leads back to 16
    seen, before, after, codes = table_search({16: 0.002, 15: -0.0035})
    assert seen == [16, 15]
    assert codes == (16,)
    assert after == before == "run at 16"


def test_search_needs_no_run_when_the_start_is_on_target():
    seen, before, after, codes = table_search({16: 0.0003})
    assert seen == [16]
    assert codes == (16,)
    assert after == before
