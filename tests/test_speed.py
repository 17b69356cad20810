# Simulation cost tests

import pytest

from parzel import MeasurementError
from parzel.speed import cost, ratio

LOG = """Total elapsed time (seconds) = {elapsed}
Total iterations = 2251
Transient iterations = {iterations}
Circuit Equations = 3
Accepted timepoints = {timepoints}
Total analysis time (seconds) = {analysis}
Transient analysis time = 0.006
"""


def write(path, analysis, timepoints=1125, iterations=2248, elapsed=1.0):
    path.write_text(LOG.format(analysis=analysis, timepoints=timepoints, iterations=iterations, elapsed=elapsed))
    return path


def test_cost_reads_each_figure(tmp_path):
    figures = cost(write(tmp_path / "run.log", 2.5e3, timepoints=9000, iterations=61000))
    assert figures == {"analysis_s": 2500.0, "elapsed_s": 1.0, "timepoints": 9000, "iterations": 61000,
                       "equations": 3}


def test_ratio_in_both_orders(tmp_path):
    slow = write(tmp_path / "slow.log", 2000.0)
    fast = write(tmp_path / "fast.log", 400.0)
    assert ratio(slow, fast)[0] == pytest.approx(5.0)
    assert ratio(fast, slow)[0] == pytest.approx(0.2)


def test_cost_refuses_missing_or_doubled_figures(tmp_path):
    with pytest.raises(MeasurementError):
        cost(tmp_path / "absent.log")
    partial = tmp_path / "partial.log"
    partial.write_text("Total analysis time (seconds) = 3\n")
    with pytest.raises(MeasurementError):
        cost(partial)
    doubled = write(tmp_path / "doubled.log", 3.0)
    doubled.write_text(doubled.read_text() * 2)
    with pytest.raises(MeasurementError):
        cost(doubled)
    garbled = write(tmp_path / "garbled.log", 0.0)
    with pytest.raises(MeasurementError):
        cost(garbled)
