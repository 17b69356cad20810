# Clocked stage benches

import os
from pathlib import Path

import numpy

from . import MeasurementError
from .trim import fit_residue

# The clock period of the corner; benches that run outside signoff get the 20 MHz of every corner
PERIOD = 1.0 / float(os.environ.get("SIGNOFF_FCLK", "20e6"))
SPAN = 0.5
SUPPLIES = """\
vvdd vdd 0 {vdd}
vvss vss 0 0
vvrefp vrefp_src 0 {vrefp}
rrefp vrefp_src vrefp 10
vvrefn vrefn_src 0 {vrefn}
rrefn vrefn_src vrefn 10
ibias vdd ibias {ibias}
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 60n 0 61n {vdd})
rrst rst_src rst_n 50
"""


# clockgen's outputs, and the line loads that the stages put on them
CLOCK_OUTPUTS = ["ph1", "ph1b", "ph1e", "ph1eb", "ph2", "ph2b", "ph2e", "ph2eb", "ft", "ftb", "fte", "fteb", "fh",
                 "fhb", "fstb", "fdl", "stba", "dla", "stbb", "dlb", "ph1l", "ph1lb", "ph2l", "ph2lb"]
PHASE_LOADS = {"ph1": 1e-12, "ph1b": 1e-12, "ph1e": 1e-12, "ph1eb": 1e-12, "ph2": 1e-12, "ph2b": 1e-12,
               "ph2e": 1e-12, "ph2eb": 1e-12}


def supply_lines():
    """Supplies and references through their source impedance, the bias cell and the ladder."""
    return ["vvdd vdd 0 {vdd}", "vvss vss 0 0",
            "vvrefp vrefp_src 0 {vrefp}", "rrefp vrefp_src vrefp 10",
            "vvrefn vrefn_src 0 {vrefn}", "rrefn vrefn_src vrefn 10",
            "ibias vdd ibias {ibias}",
            "xbias ibias vbn vbc vtop vdd vss bias",
            "xladder vrefp vrefn vcm vtl vth vdd vss ladder"]


def bench_lines(header, netlist, title, includes):
    """Head of a stage bench: supplies, bias, ladder and clockgen with its line loads.

    A bench that alters the supply alters CLK and RST_N with it (supply_commands).
    """
    return [title, f'.include "{header}"', f'.include "{netlist}"',
            *(f'.include "{path}"' for path in includes),
            *supply_lines(),
            "vclk clk_src 0 pulse(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})",
            "rclk clk_src clk 50",
            "vrst rst_src 0 pwl(0 0 60n 0 61n {vdd})",
            "rrst rst_src rst_n 50",
            "xclock clk rst_n " + " ".join(CLOCK_OUTPUTS) + " vdd vss clockgen",
            *(f"c{name} {name} 0 {PHASE_LOADS.get(name, 0.3e-12):g}" for name in CLOCK_OUTPUTS)]


def supply_commands(vdd):
    """ngspice commands that move the supply, CLK and RST_N of bench_lines to another supply."""
    return [f"alter vvdd dc={vdd!r}",
            f"alter @vclk[pulse] = [ 0 {vdd!r} 0 1e-09 1e-09 {PERIOD / 2 - 1e-9:.6e} {PERIOD:.6e} ]",
            f"alter @vrst[pwl] = [ 0 0 6e-08 0 6.1e-08 {vdd!r} ]"]


def move_to(session, vdd, temp):
    """Supply and temperature of the runs that follow in a session; the mismatch draw stays."""
    session.command(f"option temp={temp:g}")
    for line in supply_commands(vdd):
        session.command(line)


# Stage benches that read decisions on a few mV, or residues to 0.1 mV, tighten reltol in their own session.
# At the sign-off 1e-3 ngspice crosses the comparator's regeneration in two or three 0.2 ns steps, and a decision
# then follows its truncation error; 3e-4 gives the decisions and residues of 1e-5 at 1.7 times the iterations.
DECISION_RELTOL = 3e-4


# Load on the node that carries a bench's drive level; without it KLU's Newton crawls and the operating point fails
POSITION_OHMS = 1e3


def position_source(levels, change, node="position"):
    """The node that carries a stage bench's drive level: its source and its load."""
    return [f"v{node} {node} 0 {level_pwl(levels, change)}", f"r{node} {node} 0 {POSITION_OHMS:g}"]


def level_pwl(levels, change):
    """PWL of a list of levels: level m holds from m periods plus change on, with 1 ns edges."""
    points = [(0.0, levels[0])]
    for index, value in enumerate(levels[1:], start=1):
        time = index * PERIOD + change
        points += [(time, levels[index - 1]), (time + 1e-9, value)]
    return "pwl(" + " ".join(f"{time:.4e} {value:.7f}" for time, value in points) + ")"


# A residue is read this long before the edge that samples it
READ_AHEAD = 0.1e-9


def corner_vdd():
    return float(os.environ.get("SIGNOFF_VDD", "1.8"))


def falling_edges(time, values, level):
    """Times at which a waveform falls through level, linearly interpolated."""
    time, values = numpy.asarray(time, dtype=float), numpy.asarray(values, dtype=float)
    above = values > level
    index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (values[index] - level) / (values[index] - values[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_after(edges, times):
    """The first edge after each of the given times."""
    edges = numpy.asarray(edges, dtype=float)
    found = []
    for time in numpy.atleast_1d(times):
        later = edges[edges > time]
        if later.size == 0:
            raise MeasurementError(f"no sampling edge after {time * 1e9:.1f} ns")
        found.append(later[0])
    return numpy.asarray(found)


def sampling_reads(table, starts, sample_phase, next_phase):
    """Read times of each position: the stage's input at the first fall of sample_phase after its
    start, its outputs at the next fall of next_phase, each READ_AHEAD early."""
    time = table["time"]
    half = table["v(vdd)"] / 2
    sample_in = first_after(falling_edges(time, table[f"v({sample_phase})"] - half, 0.0), starts)
    sample_out = first_after(falling_edges(time, table[f"v({next_phase})"] - half, 0.0), sample_in)
    return sample_in - READ_AHEAD, sample_out - READ_AHEAD


def differential(table, positive, negative, times):
    return table.at(f"v({positive})", times) - table.at(f"v({negative})", times)


def logic(table, node, times, vdd):
    level = table.at(f"v({node})", times)
    if numpy.any((level > 0.2 * vdd) & (level < 0.8 * vdd)):
        raise MeasurementError(f"{node} is between logic levels when read")
    return (level > vdd / 2).astype(int)


def dual_residue_points(h_in, l_in, h_out, l_out, decisions):
    """Each amplifier's input and output in the configuration that sets its zero-crossing.

    The stage passes (M, L) when d = 1 and (H, M) when d = 0, so H crosses zero
    next to the comparator threshold only with d = 1, and L only with d = 0.
    """
    middle = (h_in + l_in) / 2
    high, low = decisions == 1, decisions == 0
    if high.sum() < 2 or low.sum() < 2:
        raise MeasurementError(f"need two points of each decision, got {int(high.sum())} and {int(low.sum())}")
    return (middle[high], h_out[high]), (middle[low], l_out[low])


def fit_pair(points_high, points_low):
    return fit_residue(*points_high), fit_residue(*points_low)


def spice_copy(root, folder, cosim=None):
    """Copy spice/ into the run folder, pointing the logic at a link there.

    ngspice lowers the case of a path in sim_args, so the link has a lower-case name.
    """
    target = Path(folder) / "spice"
    target.mkdir(exist_ok=True)
    for path in (Path(root) / "spice").glob("*.sp"):
        text = path.read_text()
        if cosim:
            text = text.replace("$ROOT/build/rtl/align_correct_cosim", "./align_logic")
        (target / path.name).write_text(text)
    if cosim:
        link = Path(folder) / "align_logic"
        link.unlink(missing_ok=True)
        link.symlink_to(Path(root) / cosim)
    return target
