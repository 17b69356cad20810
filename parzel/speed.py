# Simulation cost of two runs

import re
from pathlib import Path

from . import MeasurementError

FIGURES = {
    "analysis_s": r"Total analysis time \(seconds\) = ([-+0-9.eE]+)",
    "elapsed_s": r"Total elapsed time \(seconds\) = ([-+0-9.eE]+)",
    "timepoints": r"Accepted timepoints = ([0-9]+)",
    "iterations": r"Transient iterations = ([0-9]+)",
    "equations": r"Circuit Equations = ([0-9]+)",
}


def cost(path):
    """ngspice's own rusage figures from the log of one run, refusing a log that lacks any."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such log")
    text = path.read_text(errors="replace")
    figures = {}
    for name, pattern in FIGURES.items():
        found = re.findall(pattern, text)
        if len(found) != 1:
            raise MeasurementError(f"{path}: expected one '{pattern.split(' ')[0]} ...' line, found {len(found)}")
        figures[name] = float(found[0])
    if figures["analysis_s"] <= 0 or figures["timepoints"] <= 0:
        raise MeasurementError(f"{path}: the run did no analysis")
    return figures


def ratio(base, new):
    """How many times cheaper the new run is, in analysis time, with both runs' figures."""
    before, after = cost(base), cost(new)
    return before["analysis_s"] / after["analysis_s"], before, after
