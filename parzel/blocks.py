# Block-level trim searches

import dataclasses
import sys
import time as clock
from pathlib import Path

import numpy

from . import FULL_SCALE, MeasurementError
from . import pair_trim
from .ngspice import Session, SimulationError, signoff_files
from .pair_trim import COMMON_DROP, LEVEL_CHANGE, LOAD_FARADS, SEARCH_TEMP, SEARCH_VDD, SOURCE_OHMS
from .stages import (PERIOD, SPAN, bench_lines, differential, dual_residue_points, fit_pair, logic,
                     move_to, position_source, sampling_reads)
from .trim import GAIN_CODES, GAIN_MID, OFFSET_CODES, fit_residue, gain_mismatch, threshold, twos_complement, unsigned
from .trim import search as trim_search

# Stage-1 inputs: k = 0 near H's zero at -FS/2, k = 2 near L's zero at +FS/2
STAGE1_WARM = [-0.3, 0.3]
STAGE1_HIGH = [-0.49, -0.47, -0.35, -0.20]
STAGE1_LOW = [0.49, 0.47, 0.35, 0.20]
STAGE1_FIT = STAGE1_HIGH + STAGE1_LOW
STAGE1_SOURCE_OHMS = 200
# A stage-1 level starts 40 ns into the cycle before the one that samples it, after both sampling edges
STAGE1_CHANGE = 40e-9 - PERIOD

# Stage-1 steps a code: the L offset trim moves L's zero by 0.5 mV at the amplifier input, about
# 1.05 mV of input at alpha1 0.47; a gain code lowers H's gain by about 0.2 %
STAGE1_OFFSET_STEP = 1.05e-3
STAGE1_GAIN_STEP = -0.002

# Stage 5's input: three 60 fF halves, two 30 fF interpolator capacitors and wire
SMALL_LOAD_FARADS = 260e-15

@dataclasses.dataclass(frozen=True)
class Dual:
    """Phases and design figures of a stage with one offset trim on each amplifier."""
    track: str
    hold: str
    strobe: str
    deadline: str
    load: float
    step: float
    staircase: tuple

    def change(self):
        """Time into a cycle at which the drive changes, while the previous stage tracks."""
        return LEVEL_CHANGE + (PERIOD / 2 if self.track == "ph1" else 0.0)


# offset_trim_s34 moves its top plate by about 1.2 mV a code, about 1.5 mV of M at alpha 0.8
DUALS = {
    3: Dual("ph1", "ph2", "stba", "dla", LOAD_FARADS, 1.5e-3,
            tuple(0.5 + millivolts * 1e-3 / SPAN for millivolts in range(-16, 17, 2))),
    4: Dual("ph2", "ph1", "stbb", "dlb", SMALL_LOAD_FARADS, 1.5e-3,
            tuple(0.5 + millivolts * 1e-3 / SPAN for millivolts in range(-24, 25, 3))),
}
DUAL_VECTORS = ["v(hip)", "v(hin)", "v(lip)", "v(lin)", "v(hp)", "v(hn)", "v(lp)", "v(ln)", "v(d)", "v(ph1e)",
                "v(ph2e)", "v(vdd)"]
STAGE1_VECTORS = ["v(vinp)", "v(vinn)", "v(hp)", "v(hn)", "v(lp)", "v(ln)", "v(high)", "v(low)", "v(ph1e)",
                  "v(ph2e)", "v(vdd)"]
GAIN_GROUPS = ("g",)


def trim_sources(groups):
    return [f"vtrim_{name}{bit} {name}{bit} 0 dc 0" for name in groups for bit in range(5)]


def trim_pins(groups):
    return " ".join(f"{name}{bit}" for name in groups for bit in range(5))


def stage1_deck(root, header, netlist, levels=None):
    """Stage 1 behind clockgen, its input through 200 ohm as in the convert bench."""
    if levels is None:
        levels = STAGE1_WARM + STAGE1_FIT
    return "\n".join([
        *bench_lines(header, netlist, "* Stage 1 block trim bench", [Path(root) / "spice" / "stage_conv.sp"]),
        *position_source(levels, STAGE1_CHANGE, "level"),
        "binp inp_src 0 v = {vincm} + v(level) / 2",
        "binn inn_src 0 v = {vincm} - v(level) / 2",
        f"rinp inp_src vinp {STAGE1_SOURCE_OHMS}",
        f"rinn inn_src vinn {STAGE1_SOURCE_OHMS}",
        *trim_sources(("os", "g")),
        "xs1 vinp vinn vrefp vrefn vcm vtop vbn vbc vtl vth ph1 ph1b ph1e ph1eb ph2 ph2b",
        "+ ft ftb fte fteb fh fhb fstb fdl " + trim_pins(("os", "g")) + " hp hn lp ln high low vdd vss stage_conv",
        *(f"c{node} {node} 0 {LOAD_FARADS:g}" for node in ("hp", "hn", "lp", "ln")),
        ".nodeset v(high)=0 v(xs1.high_b)={vdd} v(low)=0 v(xs1.low_b)={vdd}",
        ".end", ""])


def dual_positions(stage):
    return pair_trim.WARM + pair_trim.FIT + list(DUALS[stage].staircase)


def dual_deck(root, header, netlist, stage, positions=None):
    """Stage 3 or 4 driven as the previous pair drives it.

    Each position f gives H = f S and L = (f - 1) S. The drive is zero while the previous
    stage tracks and steps to the level when its hold starts, through the previous pair's
    output resistance into the stage, so the comparator sees M rise as in the chain.
    """
    dual = DUALS[stage]
    if positions is None:
        positions = dual_positions(stage)
    drive = []
    for node, sign, shift in (("hip", 1, 0.0), ("hin", -1, 0.0), ("lip", 1, -1.0), ("lin", -1, -1.0)):
        drive += [f"b{node} {node}_src 0 v = v(vdd) - {COMMON_DROP:g} + {sign * SPAN / 2:g} * (v(position) + "
                  f"({shift:g})) * v({dual.track}) / max(v(vdd), 0.5)",
                  f"r{node} {node}_src {node} {SOURCE_OHMS:g}"]
    track = dual.track
    phases = f"{track} {track}b {track}e {track}eb {track}l {track}lb {dual.hold} {dual.hold}b {dual.strobe} {dual.deadline}"
    return "\n".join([
        *bench_lines(header, netlist, f"* Stage {stage} block trim bench",
                      [Path(root) / "spice" / "stage_dual_trim.sp"]),
        *position_source(positions, dual.change()),
        *drive,
        *trim_sources(("osh", "osl")),
        f"xs{stage} hip hin lip lin vcm vtop vbn vbc vtl vth {phases}",
        "+ " + trim_pins(("osh", "osl")) + " hp hn lp ln d vdd vss stage_dual_trim",
        *(f"c{node} {node} 0 {dual.load:g}" for node in ("hp", "hn", "lp", "ln")),
        f".nodeset v(d)=0 v(xs{stage}.d_b)={{vdd}}",
        ".end", ""])


def stage1_points(table, positions):
    """Input, H and L and k of each stage-1 position, k as the DAC holds it while stage 2 samples."""
    read_in, read_out = sampling_reads(table, numpy.asarray(positions) * PERIOD, "ph1e", "ph2e")
    vdd = float(table.at("v(vdd)", read_out[:1])[0])
    k = 1 - logic(table, "low", read_out, vdd) + logic(table, "high", read_out, vdd)
    return (differential(table, "vinp", "vinn", read_in), differential(table, "hp", "hn", read_out),
            differential(table, "lp", "ln", read_out), k)


def stage1_pair(vin, high, low, k):
    """H's line from the points at k = 0 and L's from those at k = 2."""
    vin, high, low, k = (numpy.asarray(values, dtype=float) for values in (vin, high, low, k))
    bottom, top = k == 0, k == 2
    if bottom.sum() < 2 or top.sum() < 2:
        raise MeasurementError(f"stage 1 gave k = {[int(value) for value in k]} at the fit inputs")
    return fit_residue(vin[bottom], high[bottom]), fit_residue(vin[top], low[top])


def offset_difference(high, low):
    """Distance of L's zero at k = 2 from H's zero at k = 0, less its ideal FS."""
    return low.zero - high.zero - FULL_SCALE


def dual_points(table, stage, positions):
    """Input residues, output residues and decision of each position of stage 3 or 4."""
    dual = DUALS[stage]
    read_in, read_out = sampling_reads(table, (numpy.asarray(positions) + 1) * PERIOD, f"{dual.track}e",
                                       f"{dual.hold}e")
    vdd = float(table.at("v(vdd)", read_out[:1])[0])
    return (differential(table, "hip", "hin", read_in), differential(table, "lip", "lin", read_in),
            differential(table, "hp", "hn", read_out), differential(table, "lp", "ln", read_out),
            logic(table, "d", read_out, vdd))


class Block:
    """One stage in its own ngspice session, at 27 C and 1.8 V."""

    def __init__(self, session, stage):
        self.session = session
        self.stage = stage
        self.vdd = SEARCH_VDD
        self.runs = 0
        self.level = None

    def search_conditions(self):
        move_to(self.session, SEARCH_VDD, SEARCH_TEMP)
        self.vdd = SEARCH_VDD

    def set_codes(self, codes):
        for name, code in codes.items():
            bits = unsigned(code) if name in GAIN_GROUPS else twos_complement(code)
            for bit, level in enumerate(bits):
                self.session.alter(f"vtrim_{name}{bit}", self.vdd if level else 0.0)

    def run(self, codes, cycles, vectors):
        self.set_codes(codes)
        self.runs += 1
        listed = ", ".join(f"{name} {code}" for name, code in codes.items())
        print(f"blocks: stage {self.stage} run {self.runs}, codes {listed}", flush=True)
        stop = (cycles + 1) * PERIOD + 30e-9
        return self.session.run(f"tran 0.2n {stop:.4e}", vectors, f"s{self.stage}_run{self.runs}")


class Stage1(Block):
    def __init__(self, session):
        super().__init__(session, 1)

    def measure(self, codes):
        """H and L of stage 1 at an offset and gain code."""
        levels = STAGE1_WARM + STAGE1_FIT
        table = self.run({"os": codes[0], "g": codes[1]}, len(levels), STAGE1_VECTORS)
        vin, high, low, k = stage1_points(table, numpy.arange(len(STAGE1_WARM), len(levels)))
        return stage1_pair(vin, high, low, k)


class Stage34(Block):
    def measure(self, codes, with_staircase=False):
        """Both residues at the H and L offset codes; the staircase also gives the comparator threshold."""
        cycles = len(pair_trim.WARM) + len(pair_trim.FIT) + (len(DUALS[self.stage].staircase) if with_staircase else 0)
        table = self.run({"osh": codes[0], "osl": codes[1]}, cycles, DUAL_VECTORS)
        h_in, l_in, h_out, l_out, decisions = dual_points(table, self.stage,
                                                          numpy.arange(len(pair_trim.WARM), cycles))
        fitted = slice(0, len(pair_trim.FIT))
        high, low = fit_pair(*dual_residue_points(h_in[fitted], l_in[fitted], h_out[fitted], l_out[fitted],
                                                  decisions[fitted]))
        level = None
        if with_staircase:
            stairs = slice(len(pair_trim.FIT), None)
            level = threshold((h_in[stairs] + l_in[stairs]) / 2, decisions[stairs])
        return high, low, level


def search_stage1(block):
    """Offset and gain codes of stage 1 from the mid codes; returns the first and the kept pair and the codes."""

    def measure(codes, first):
        high, low = block.measure(codes)
        return (offset_difference(high, low), gain_mismatch(high, low)), (0.0, 0.0), (high, low)

    return trim_search(measure, (0, GAIN_MID), (STAGE1_OFFSET_STEP, STAGE1_GAIN_STEP), (OFFSET_CODES, GAIN_CODES))


def search_dual(block, design_step):
    """H and L offset codes that put each zero-crossing on the comparator threshold."""

    def measure(codes, first):
        high, low, level = block.measure(codes, with_staircase=first)
        if first:
            block.level = level
        return (high.zero, low.zero), (block.level, block.level), (high, low)

    return trim_search(measure, (0, 0), (design_step, design_step), (OFFSET_CODES, OFFSET_CODES))


def stage1_figures(raw, trimmed, codes):
    return {"trim_os1": codes[0], "trim_g1": codes[1],
            "search_s1_offset_diff_raw_mv": offset_difference(*raw) * 1e3,
            "search_s1_gain_mismatch_raw": gain_mismatch(*raw),
            "search_s1_offset_diff_mv": offset_difference(*trimmed) * 1e3,
            "search_s1_gain_mismatch": gain_mismatch(*trimmed)}


def stage2_figures(raw, trimmed, level, codes):
    gain, high, low = codes
    return {"trim_osh2": high, "trim_osl2": low, "trim_g2": gain,
            "search_s2_threshold_mv": level * 1e3,
            "search_s2_offset_h_raw_mv": (raw[0].zero - level) * 1e3,
            "search_s2_offset_l_raw_mv": (raw[1].zero - level) * 1e3,
            "search_s2_gain_mismatch_raw": gain_mismatch(*raw),
            "search_s2_offset_h_mv": (trimmed[0].zero - level) * 1e3,
            "search_s2_offset_l_mv": (trimmed[1].zero - level) * 1e3,
            "search_s2_gain_mismatch": gain_mismatch(*trimmed)}


def dual_figures(stage, raw, trimmed, level, codes):
    return {f"trim_osh{stage}": codes[0], f"trim_osl{stage}": codes[1],
            f"search_s{stage}_threshold_mv": level * 1e3,
            f"search_s{stage}_offset_h_raw_mv": (raw[0].zero - level) * 1e3,
            f"search_s{stage}_offset_l_raw_mv": (raw[1].zero - level) * 1e3,
            f"search_s{stage}_offset_h_mv": (trimmed[0].zero - level) * 1e3,
            f"search_s{stage}_offset_l_mv": (trimmed[1].zero - level) * 1e3}


def run_stage(stage, root, header, netlist, folder):
    """One stage's search in its own session; returns its figures, trim codes among them."""
    if stage == 1:
        text = stage1_deck(root, header, netlist)
    elif stage == 2:
        text = pair_trim.deck(root, header, netlist)
    elif stage in DUALS:
        text = dual_deck(root, header, netlist, stage)
    else:
        raise MeasurementError(f"no block search for stage {stage}")
    path = Path(folder) / f"block_s{stage}.sp"
    path.write_text(text)
    with Session(path, folder, log_name=f"ngspice_s{stage}.log") as session:
        if stage == 1:
            session.command("save " + " ".join(STAGE1_VECTORS))
            block = Stage1(session)
            block.search_conditions()
            return stage1_figures(*search_stage1(block))
        if stage == 2:
            session.command("save " + " ".join(pair_trim.VECTORS))
            block = pair_trim.Stage2(session, SEARCH_VDD, SEARCH_TEMP)
            block.conditions(SEARCH_VDD, SEARCH_TEMP)
            return stage2_figures(*pair_trim.search(block))
        session.command("save " + " ".join(DUAL_VECTORS))
        block = Stage34(session, stage)
        block.search_conditions()
        raw, trimmed, codes = search_dual(block, DUALS[stage].step)
        return dual_figures(stage, raw, trimmed, block.level, codes)


def search_blocks(root, header, netlist, folder, stages=(1, 2, 3, 4)):
    """Every stage's search in turn; returns the figures and each search's time in seconds."""
    figures, times = {}, {}
    for stage in stages:
        print(f"blocks: stage {stage} search at {SEARCH_TEMP:g} C and {SEARCH_VDD:g} V", flush=True)
        start = clock.monotonic()
        figures.update(run_stage(stage, root, header, netlist, folder))
        times[stage] = clock.monotonic() - start
        print(f"blocks: stage {stage} searched in {times[stage]:.0f} s", flush=True)
    return figures, times


def main(argv):
    """Search the stages named on the command line alone, under signoff."""
    try:
        stages = [int(word) for word in argv]
    except ValueError:
        print(f"parzel.blocks: stages are numbers, not {' '.join(argv)}", file=sys.stderr)
        return 2
    if not stages:
        print("parzel.blocks: name at least one stage", file=sys.stderr)
        return 2
    try:
        header, netlist, folder = signoff_files()
        figures, _ = search_blocks(Path.cwd(), header, netlist, folder, stages)
    except (MeasurementError, SimulationError) as error:
        print(f"parzel.blocks: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
