# Stage-2 pair trim bench

import os
from pathlib import Path

import numpy

from . import MeasurementError
from .ngspice import Session, cpu_seconds, signoff_files
from .stages import (DECISION_RELTOL, PERIOD, SPAN, bench_lines, corner_vdd, dual_residue_points, fit_pair, logic,
                     position_source, move_to, sampling_reads)
from .trim import (GAIN_CODES, GAIN_MID, OFFSET_CODES, SEARCH_RUNS, gain_mismatch, secant, solve, threshold,
                   twos_complement, unsigned)

WARM = [0.3]
FIT = [0.02, 0.06, 0.52, 0.56, 0.48, 0.44, 0.98, 0.94]
STAIRCASE = [0.5 + millivolts * 1e-3 / SPAN for millivolts in range(-12, 13, 2)]
LOAD_FARADS = 660e-15

# Codes are found here and then frozen for the corner
SEARCH_VDD = 1.8
SEARCH_TEMP = 27.0

# One offset code moves either zero-crossing by about 1.27 mV of M at the stage input (offset_trim_s2
# with 1.22 um units, tt), and one gain code lowers the gain ratio by about 0.23 %, because H's trim
# section lowers its load
OFFSET_STEP = 1.27e-3
GAIN_STEP = -0.0023
DESIGN_STEPS = (GAIN_STEP, OFFSET_STEP, OFFSET_STEP)
MID_CODES = (GAIN_MID, 0, 0)

# Stage 1's output resistance and common mode below VDD
SOURCE_OHMS = 7e3
COMMON_DROP = 0.8

# The level of a position changes this far into its cycle, while stage 1 is reset
LEVEL_CHANGE = 15e-9


TRIMS = ("osh", "osl", "g")
VECTORS = ["v(h1p)", "v(h1n)", "v(l1p)", "v(l1n)", "v(h2p)", "v(h2n)", "v(l2p)", "v(l2n)", "v(d2)", "v(ph1e)",
           "v(ph2e)", "v(vdd)"]


def planted_stage(root, folder, high_mv, low_mv):
    """A copy of stage 2 with a planted offset in series with the P input of each amplifier."""
    text = (Path(root) / "spice" / "stage_trim.sp").read_text()
    original = "xpair tophp tophn toplp topln VBN VBC"
    if original not in text:
        raise MeasurementError("stage 2 no longer instantiates its pair as the planted copy expects")
    text = text.replace(original, "xpair plant_hp tophn plant_lp topln VBN VBC")
    text = text.replace(".ends stage_trim", f"vplant_h plant_hp tophp dc {high_mv * 1e-3:g}\n"
                        f"vplant_l plant_lp toplp dc {low_mv * 1e-3:g}\n.ends stage_trim")
    path = Path(folder) / "stage_trim_planted.sp"
    path.write_text(text)
    return path


def deck(root, header, netlist, positions=None, stage=None):
    """Stage 2 behind clockgen, driven as stage 1 drives it.

    Each position f gives H1 = f S and L1 = (f - 1) S. The drive is zero while stage 1
    tracks (PH1) and steps to the level when PH2 starts, through stage 1's output
    resistance into stage 2's input, so the comparator sees M rise as in the chain.
    Clock, reset and drive follow the supply node, because the supply is altered
    between the search and the measurement.

    The position node carries a resistor to ground. Without it the node has no
    conductance of its own, and with KLU every timepoint took about 16 Newton
    iterations instead of 4, and the operating point could fall back to ngspice's
    10 us transient.
    """
    if positions is None:
        positions = WARM + FIT + STAIRCASE
    drive = []
    for node, sign, shift in (("h1p", 1, 0.0), ("h1n", -1, 0.0), ("l1p", 1, -1.0), ("l1n", -1, -1.0)):
        drive += [f"b{node} {node}_src 0 v = v(vdd) - {COMMON_DROP:g} + {sign * SPAN / 2:g} * (v(position) + "
                  f"({shift:g})) * v(ph2) / max(v(vdd), 0.5)",
                  f"r{node} {node}_src {node} {SOURCE_OHMS:g}"]
    trims = [f"vtrim_{name}{bit} {name}{bit} 0 dc 0" for name in TRIMS for bit in range(5)]
    loads = [f"c{node} {node} 0 {LOAD_FARADS:g}" for node in ("h2p", "h2n", "l2p", "l2n")]
    return "\n".join([
        *bench_lines(header, netlist, "* Stage 2 trim bench", [stage or Path(root) / "spice" / "stage_trim.sp"]),
        *position_source(positions, LEVEL_CHANGE),
        *drive, *trims,
        "xs2 h1p h1n l1p l1n vcm vtop vbn vbc vtl vth ph1 ph1b ph2 ph2b ph2e ph2eb ph2l ph2lb stbb dlb",
        "+ osh0 osh1 osh2 osh3 osh4 osl0 osl1 osl2 osl3 osl4 g0 g1 g2 g3 g4 h2p h2n l2p l2n d2 vdd vss stage_trim",
        *loads,
        ".nodeset v(d2)=0 v(xs2.d_b)={vdd}",
        ".end", ""])


def stage2_points(table, positions):
    """Stage 2's input residues, output residues and decision for each position of a run."""
    # Stage 2 samples a position after the next CLK rise, and stage 3 samples its outputs half a period later
    read_in, read_out = sampling_reads(table, (numpy.asarray(positions) + 1) * PERIOD, "ph2e", "ph1e")
    vdd = float(table.at("v(vdd)", read_out[:1])[0])

    def differential(positive, negative, times):
        return table.at(f"v({positive})", times) - table.at(f"v({negative})", times)

    return (differential("h1p", "h1n", read_in), differential("l1p", "l1n", read_in),
            differential("h2p", "h2n", read_out), differential("l2p", "l2n", read_out),
            logic(table, "d2", read_out, vdd))


class Stage2:
    def __init__(self, session, corner_vdd, corner_temp):
        self.session = session
        self.corner = (corner_vdd, corner_temp)
        self.vdd = corner_vdd
        self.codes = None
        self.runs = 0
        self.level = None
        self.simulated = 0.0

    def conditions(self, vdd, temp):
        """Supply and temperature of the runs that follow; the mismatch draw stays."""
        move_to(self.session, vdd, temp)
        self.vdd = vdd
        if self.codes is not None:
            self.set_codes(*self.codes)
        print(f"pair_trim: now at {vdd:g} V and {temp:g} C", flush=True)

    def set_codes(self, gain, offset_high, offset_low):
        self.codes = (gain, offset_high, offset_low)
        bits = {f"g{bit}": level for bit, level in enumerate(unsigned(gain))}
        bits.update({f"osh{bit}": level for bit, level in enumerate(twos_complement(offset_high))})
        bits.update({f"osl{bit}": level for bit, level in enumerate(twos_complement(offset_low))})
        for name, level in bits.items():
            self.session.alter(f"vtrim_{name}", self.vdd if level else 0.0)

    def measure(self, codes, with_staircase=False):
        """Fit both residues at the given codes; the staircase also gives the comparator threshold."""
        self.set_codes(*codes)
        cycles = len(WARM) + len(FIT) + (len(STAIRCASE) if with_staircase else 0)
        stop = (cycles + 1) * PERIOD + 30e-9
        self.runs += 1
        print(f"pair_trim: run {self.runs}, codes gain {codes[0]} offsets {codes[1]} {codes[2]}", flush=True)
        before = cpu_seconds(self.session.process)
        table = self.session.run(f"tran 0.2n {stop:.4e}", VECTORS, f"run{self.runs}")
        self.simulated += stop
        print(f"pair_trim: run {self.runs} simulated {stop * 1e6:.2f} us in "
              f"{cpu_seconds(self.session.process) - before:.0f} s of CPU", flush=True)
        h_in, l_in, h_out, l_out, decisions = stage2_points(table, numpy.arange(len(WARM), cycles))
        fitted = slice(0, len(FIT))
        high, low = fit_pair(*dual_residue_points(h_in[fitted], l_in[fitted], h_out[fitted], l_out[fitted],
                                                  decisions[fitted]))
        found = None
        if with_staircase:
            stairs = slice(len(FIT), None)
            found = threshold((h_in[stairs] + l_in[stairs]) / 2, decisions[stairs])
        return high, low, found


def steered(pair):
    """The figures that the three codes steer: gain mismatch, H's zero and L's zero."""
    high, low = pair
    return gain_mismatch(high, low), high.zero, low.zero


def solve_codes(codes, pair, level, steps):
    """Codes that bring the gain mismatch to zero, H's zero onto the threshold and L's zero onto H's.

    L aims at the zero that H is expected to reach, not at the threshold, because
    their difference is what counts, and two zeros each rounded onto the threshold
    can end a whole step apart.
    """
    mismatch, zero_high, zero_low = steered(pair)
    if not numpy.all(numpy.isfinite([mismatch, zero_high, zero_low, level])):
        raise MeasurementError(f"a steered figure is not a number: {mismatch}, {zero_high}, {zero_low}, {level}")
    gain = solve(codes[0], mismatch, 0.0, steps[0], GAIN_CODES)
    high = solve(codes[1], zero_high, level, steps[1], OFFSET_CODES)
    expected = zero_high + (high - codes[1]) * steps[1]
    low = solve(codes[2], zero_low, expected, steps[2], OFFSET_CODES)
    return gain, high, low


def pair_error(pair, level):
    """Distance of a run from its targets, in design steps of the worst figure."""
    mismatch, zero_high, zero_low = steered(pair)
    return max(abs(mismatch / GAIN_STEP), abs(zero_high - level) / OFFSET_STEP,
               abs(zero_high - zero_low) / OFFSET_STEP)


def search(stage, runs=SEARCH_RUNS):
    """Trim codes from one run at the mid codes and a joint solve, then secant corrections.

    The first run also takes the comparator threshold from its staircase. The
    first solve uses the design steps and each later one the step seen between the
    last two runs. The search stops when it solves for codes it has already run, or
    after runs runs, and keeps the run nearest its targets. Returns the mid-code
    pair, the kept pair, the threshold and the kept codes.
    """
    high, low, level = stage.measure(MID_CODES, with_staircase=True)
    stage.level = level
    history = [(MID_CODES, (high, low))]
    steps = DESIGN_STEPS
    codes = solve_codes(MID_CODES, (high, low), level, steps)
    while len(history) < runs and all(codes != done for done, _ in history):
        pair = stage.measure(codes)[:2]
        last_codes, last_pair = history[-1]
        steps = tuple(secant(*row) for row in zip(last_codes, steered(last_pair), codes, steered(pair), DESIGN_STEPS))
        history.append((codes, pair))
        codes = solve_codes(codes, pair, level, steps)
    best_codes, best = min(history, key=lambda run: pair_error(run[1], level))
    return history[0][1], best, level, best_codes


def corner_pairs(stage, vdd, temp, searched):
    """Untrimmed and trimmed pairs at the corner's own supply and temperature.

    Where the corner is the search's own condition (tt), the search's runs at the
    mid codes and at the kept codes are the same simulations, so they are used.
    """
    raw, trimmed, _, codes = searched
    if (vdd, temp) == (SEARCH_VDD, SEARCH_TEMP):
        print("pair_trim: the corner is the search condition, so its runs are reused", flush=True)
        return raw, trimmed
    stage.conditions(vdd, temp)
    return stage.measure(MID_CODES)[:2], stage.measure(codes)[:2]


def main(plant=None):
    """Search at 27 C and 1.8 V, then measure at the corner; plant = (H, L) offsets in mV, if any."""
    header, netlist, folder = signoff_files()
    root = Path.cwd()
    vdd = corner_vdd()
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    stage = planted_stage(root, folder, *plant) if plant else None
    path = folder / "pair_trim.sp"
    path.write_text(deck(root, header, netlist, stage=stage))
    with Session(path, folder) as session:
        session.command(f"option reltol={DECISION_RELTOL:g}")
        session.command("save " + " ".join(VECTORS))
        stage = Stage2(session, vdd, temp)

        # Search at 27 C and 1.8 V
        stage.conditions(SEARCH_VDD, SEARCH_TEMP)
        searched = search(stage)

        # Measure at the corner, untrimmed and with the frozen codes
        (raw_high, raw_low), (high, low) = corner_pairs(stage, vdd, temp, searched)
        cpu = cpu_seconds(session.process)
    print(f"pair_trim: {stage.runs} runs, {stage.simulated * 1e6:.2f} us simulated in {cpu:.0f} s of CPU",
          flush=True)

    start, found, level, codes = searched
    figures = {
        "search_threshold_mv": level * 1e3,
        "search_gain_mismatch_raw": gain_mismatch(*start),
        "search_offset_diff_raw_mv": (start[0].zero - start[1].zero) * 1e3,
        "search_gain_mismatch": gain_mismatch(*found),
        "search_offset_h_mv": (found[0].zero - level) * 1e3,
        "search_offset_l_mv": (found[1].zero - level) * 1e3,
        "gain_mismatch_raw": gain_mismatch(raw_high, raw_low),
        "offset_diff_raw_mv": (raw_high.zero - raw_low.zero) * 1e3,
        "gain_code": codes[0],
        "offset_h_code": codes[1],
        "offset_l_code": codes[2],
        "gain_h": high.gain,
        "gain_l": low.gain,
        "gain_mismatch": abs(gain_mismatch(high, low)),
        "offset_diff_mv": abs(high.zero - low.zero) * 1e3,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
