# Stage-2 select memory bench

"""The same stage-2 input after opposite decisions.

If the select array first acted on the previous decision, the halves would charge
from the wrong residue for part of the phase, and the outputs of the same input
would differ with the previous decision. The bench feeds stage 2 the same DC
position after a cycle of each decision and compares its outputs, referred to the
stage input through each amplifier's gain from the same run.
"""

from pathlib import Path

import numpy

from . import MeasurementError
from .ngspice import Session, signoff_files
from .pair_trim import VECTORS, deck, stage2_points
from .stages import DECISION_RELTOL, PERIOD, SPAN

# Positions f of the span (H1 = f S, L1 = (f - 1) S); d = 1 above 0.5.
# 0.25 follows d = 1 at index 2 and d = 0 at index 4; 0.75 follows d = 0 at 6 and d = 1 at 8.
SEQUENCE = [0.3, 0.9, 0.25, 0.1, 0.25, 0.1, 0.75, 0.9, 0.75]
DECISIONS = [0, 1, 0, 0, 0, 0, 1, 1, 1]
# Stage 2 splits 128 LSBs of the converter over its span
LSB_VOLTS = SPAN / 128


def figures(h_in, l_in, h_out, l_out, decisions):
    """Output differences between opposite histories, referred to the stage input.

    The stage passes (M, L) when d = 1 and (H, M) when d = 0, so the high amplifier's
    gain comes from positions 0.9 and 0.75 (both d = 1), and the low amplifier's from
    0.1 and 0.25 (both d = 0).
    """
    arrays = [numpy.asarray(values, dtype=float) for values in (h_in, l_in, h_out, l_out, decisions)]
    if any(array.shape != (len(SEQUENCE),) for array in arrays):
        raise MeasurementError(f"need {len(SEQUENCE)} samples of each vector, got {[array.size for array in arrays]}")
    if not all(numpy.all(numpy.isfinite(array)) for array in arrays):
        raise MeasurementError("a sample is not a number")
    h_in, l_in, h_out, l_out, decisions = arrays
    if list(decisions.astype(int)) != DECISIONS:
        raise MeasurementError(f"decisions {list(decisions.astype(int))} differ from the planned {DECISIONS}")
    middle = (h_in + l_in) / 2
    gain_h = (h_out[7] - h_out[8]) / (middle[7] - middle[8])
    gain_l = (l_out[4] - l_out[3]) / (middle[4] - middle[3])
    if not (gain_h > 0.2 and gain_l > 0.2):
        raise MeasurementError(f"amplifier gains {gain_h:.3g} and {gain_l:.3g} are not those of a residue pair")
    shifts = {
        "memory_h_fall_mv": (h_out[2] - h_out[4]) / gain_h,
        "memory_l_fall_mv": (l_out[2] - l_out[4]) / gain_l,
        "memory_h_rise_mv": (h_out[6] - h_out[8]) / gain_h,
        "memory_l_rise_mv": (l_out[6] - l_out[8]) / gain_l,
    }
    values = {name: value * 1e3 for name, value in shifts.items()}
    worst = max(abs(value) for value in shifts.values())
    values.update({"gain_h": gain_h, "gain_l": gain_l, "memory_mv": worst * 1e3, "memory_lsb": worst / LSB_VOLTS})
    return values


def main():
    header, netlist, folder = signoff_files()
    path = folder / "select_memory.sp"
    path.write_text(deck(Path.cwd(), header, netlist, positions=SEQUENCE))
    with Session(path, folder) as session:
        session.command(f"option reltol={DECISION_RELTOL:g}")
        session.command("save " + " ".join(VECTORS))
        table = session.run(f"tran 0.2n {(len(SEQUENCE) + 1) * PERIOD + 30e-9:.4e}", VECTORS, "memory")
    values = figures(*stage2_points(table, numpy.arange(len(SEQUENCE))))
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
