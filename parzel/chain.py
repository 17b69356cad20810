# Clocked-chain comparator bench

"""A stage's comparator behind the pair that drives it in the converter.

The previous stage's pair starts each hold from zero and rises into the stage's
interpolator and select array, so at the strobe M has reached only a fraction f_s
of the value that the stage samples. The bench finds the comparator's threshold
in terms of that sampled M, which is c / f_s, and f_s itself, at 27 C and 1.8 V and
at the corner, with the same mismatch draw.
"""

import dataclasses
import os
from pathlib import Path

import numpy

from . import MeasurementError
from .ngspice import Session, signoff_files
from .stages import (DECISION_RELTOL, PERIOD, READ_AHEAD, SPAN, bench_lines, corner_vdd, falling_edges, first_after, logic,
                     move_to, position_source)
from .trim import threshold


@dataclasses.dataclass(frozen=True)
class Chain:
    previous: str
    gain_pins: bool
    even: bool


STAGES = {2: Chain("pair_s1", True, True), 3: Chain("pair_s2", True, False), 4: Chain("pair_s34", False, True),
          5: Chain("pair_s34", False, False), 6: Chain("pair_s57", False, True), 7: Chain("pair_s57", False, False),
          8: Chain("pair_s57", False, True)}


def top_instance(root, stage):
    """The stage's instance line from the top cell, as node names and the subcircuit."""
    text = (Path(root) / "spice" / "parzel.sp").read_text().replace("\n+", " ")
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == f"xs{stage}":
            return [node.lower() for node in fields[1:-1]], fields[-1]
    raise MeasurementError(f"the top cell has no instance xs{stage}")


def stage_instance(root, stage):
    """The stage as the top cell places it, with its ports renamed for the bench.

    Inputs become in_*, outputs out_* and the decision d. Trims rest at mid code:
    offsets at zero and gains at 16, which is bit 4 alone.
    """
    nodes, subcircuit = top_instance(root, stage)
    names = dict(zip(nodes[:4], ("in_hp", "in_hn", "in_lp", "in_ln")))
    names.update({f"h{stage}p": "out_hp", f"h{stage}n": "out_hn", f"l{stage}p": "out_lp", f"l{stage}n": "out_ln",
                  f"dec{stage}": "d"})
    for node in nodes:
        if node.startswith("trim_"):
            names[node] = "vdd" if node.startswith("trim_g") and node.endswith("_4") else "vss"
    return "xs " + " ".join(names.get(node, node) for node in nodes) + " " + subcircuit, subcircuit


# Positions f of the span at the previous pair's outputs: two to warm up, one large M for f_s,
# then a staircase of M around zero
NOMINAL_GAIN = 2.5
WARM = [0.3, 0.7]
PROBE = [0.9]
STAIRCASE = [0.5 + millivolts * 1e-3 / SPAN for millivolts in range(-10, 11, 2)]
SEARCH_VDD = 1.8
SEARCH_TEMP = 27.0
LEVEL_CHANGE = 15e-9


def positions():
    return WARM + PROBE + STAIRCASE


def level_shift(stage):
    """How far into its cycle each position is applied, while the previous pair is reset."""
    return LEVEL_CHANGE + (0.0 if STAGES[stage].even else PERIOD / 2)


def level_changes(stage):
    """Times at which each position is applied."""
    return numpy.arange(len(positions())) * PERIOD + level_shift(stage)


def deck(root, header, netlist, stage):
    """The previous pair driven at its gates, resetting in its track phase, into the stage."""
    chain = STAGES[stage]
    instance, subcircuit = stage_instance(root, stage)
    levels = positions()
    track = ("ph1", "ph1b") if chain.even else ("ph2", "ph2b")
    # Each amplifier inverts, so a gate drive of -H / G gives H at its output
    drive = []
    for pin, sign, shift in (("in_gate_hp", -1, 0.0), ("in_gate_hn", 1, 0.0), ("in_gate_lp", -1, -1.0),
                             ("in_gate_ln", 1, -1.0)):
        drive.append(f"b{pin} {pin} 0 v = v(vtop) + {sign * SPAN / 2 / NOMINAL_GAIN:g} * (v(position) + ({shift:g}))")
    gains = " ".join(["vss", "vss", "vss", "vss", "vdd"]) + " " if chain.gain_pins else ""
    return "\n".join([
        *bench_lines(header, netlist, f"* Clocked-chain comparator bench, stage {stage}",
                     [f"{root}/spice/{subcircuit}.sp"]),
        *position_source(levels, level_shift(stage)),
        *drive,
        f"xprevious in_gate_hp in_gate_hn in_gate_lp in_gate_ln vbn vbc {gains}in_hp in_hn in_lp in_ln "
        f"{track[0]} {track[1]} vdd vss {chain.previous}",
        instance,
        *(f"c{node} {node} 0 300f" for node in ("out_hp", "out_hn", "out_lp", "out_ln") if stage < 8),
        ".nodeset v(d)=0 v(xs.d_b)={vdd}",
        ".end", ""])


def reads(table, stage):
    """Strobe and sampling instants of each position, from the stage's own phase lines."""
    chain = STAGES[stage]
    time = table["time"]
    half = table["v(vdd)"] / 2
    strobe_node, sample_node = ("v(stbb)", "v(ph2e)") if chain.even else ("v(stba)", "v(ph1e)")
    rises = falling_edges(time, -(table[strobe_node] - half), 0.0)
    samples = falling_edges(time, table[sample_node] - half, 0.0)
    strobe = first_after(rises, level_changes(stage) + 1e-9)
    sample = first_after(samples, strobe) - READ_AHEAD
    return strobe, sample


def middle(table, times):
    h = table.at("v(in_hp)", times) - table.at("v(in_hn)", times)
    l = table.at("v(in_lp)", times) - table.at("v(in_ln)", times)
    return (h + l) / 2


def figures(table, stage):
    """f_s from the large position, and the threshold c / f_s in sampled M from the staircase."""
    strobe, sample = reads(table, stage)
    vdd = float(table["v(vdd)"][-1])
    probe = len(WARM)
    settled = middle(table, sample[probe:probe + 1])[0]
    if abs(settled) < 0.05:
        raise MeasurementError(f"M is only {settled * 1e3:.1f} mV at the probe position")
    fraction = middle(table, strobe[probe:probe + 1])[0] / settled
    stairs = slice(probe + 1, None)
    decisions = logic(table, "d", sample[stairs], vdd)
    level = threshold(middle(table, sample[stairs]), decisions)
    return fraction, level


def main(stage):
    if stage not in STAGES:
        raise MeasurementError(f"no clocked chain for stage {stage}")
    header, netlist, folder = signoff_files()
    vdd = corner_vdd()
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    path = folder / f"chain_s{stage}.sp"
    path.write_text(deck(Path.cwd(), header, netlist, stage))
    vectors = ["v(in_hp)", "v(in_hn)", "v(in_lp)", "v(in_ln)", "v(d)", "v(stba)", "v(stbb)", "v(ph1e)", "v(ph2e)",
               "v(vdd)"]
    results = {}
    with Session(path, folder) as session:
        session.command(f"option reltol={DECISION_RELTOL:g}")
        session.command("save " + " ".join(vectors))
        for name, (run_vdd, run_temp) in (("search", (SEARCH_VDD, SEARCH_TEMP)), ("corner", (vdd, temp))):
            move_to(session, run_vdd, run_temp)
            print(f"chain: stage {stage} at {run_vdd:g} V and {run_temp:g} C", flush=True)
            stop = (len(positions()) + 1) * PERIOD + 30e-9
            table = session.run(f"tran 0.2n {stop:.4e}", vectors, f"chain_{name}")
            results[name] = figures(table, stage)
    (fraction_27, level_27), (fraction, level) = results["search"], results["corner"]
    values = {"fs_27": fraction_27, "fs": fraction, "offset_27_mv": level_27 * 1e3, "offset_mv": level * 1e3,
              "drift_mv": (level - level_27) * 1e3}
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
