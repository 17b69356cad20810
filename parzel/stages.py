# Clocked stage benches

import os
from pathlib import Path

import numpy

from . import MeasurementError
from .trim import fit_residue

PERIOD = 50e-9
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


def level_pwl(levels, change):
    """PWL of a list of levels: level m holds from m periods plus change on, with 1 ns edges."""
    points = [(0.0, levels[0])]
    for index, value in enumerate(levels[1:], start=1):
        time = index * PERIOD + change
        points += [(time, levels[index - 1]), (time + 1e-9, value)]
    return "pwl(" + " ".join(f"{time:.4e} {value:.7f}" for time, value in points) + ")"


# Delay of clockgen's standard-cell chains against tt, from its own testbench at each corner
CLOCK_SCALE = {"tt": 1.0, "ss": 1.65, "ff": 0.77}

# clockgen's timing at tt (clockgen notes): a phase starts LEAD after its CLK edge and the
# other phase GAP later; the early phases fall EARLY before their phase; the late phase,
# strobe and deadline follow the phase's start. Each scales with CLOCK_SCALE.
LEAD, GAP, EARLY = 4.2e-9, 0.66e-9, 0.2e-9
LATE, STROBE, DEADLINE = 2.5e-9, 4.1e-9, 9.2e-9
# A residue is read this long before the sampling edge that takes it
READ_AHEAD = 0.1e-9
# The stage-2 decision of a position is read this long after the next rising CLK edge,
# while its latch holds it (the next strobe comes after the middle of the period)
DECISION_READ = 20e-9


def corner_vdd():
    return float(os.environ.get("SIGNOFF_VDD", "1.8"))


def clock_scale():
    process = os.environ.get("SIGNOFF_PROCESS", "tt")
    if process not in CLOCK_SCALE:
        raise MeasurementError(f"no clock timing for process {process}")
    return CLOCK_SCALE[process]


def phase_sources(cycles, vdd, scale):
    """PWL sources of the phases that an even stage uses, timed as clockgen makes them.

    CLK rises at 0 and falls at half the period. Each source drives its line
    through 50 ohm with 0.2 ns edges.
    """
    edge = 0.2e-9
    half = PERIOD / 2
    lead, gap, early = LEAD * scale, GAP * scale, EARLY * scale
    late, strobe, deadline = LATE * scale, STROBE * scale, DEADLINE * scale
    events = {name: [] for name in ("ph1", "ph2", "ph2e", "ph2l", "stbb", "dlb")}
    for cycle in range(cycles + 1):
        start = cycle * PERIOD
        # PH2 ends and PH1 starts after the rising CLK edge; PH1 ends after the falling one
        events["ph2e"].append((start + lead - early, 0))
        events["ph2"].append((start + lead, 0))
        events["ph2l"].append((start + lead, 0))
        events["stbb"].append((start + lead, 0))
        events["dlb"].append((start + lead, 0))
        events["ph1"].append((start + lead + gap, 1))
        events["ph1"].append((start + half + lead, 0))
        rise = start + half + lead + gap
        for name in ("ph2", "ph2e"):
            events[name].append((rise, 1))
        events["ph2l"].append((rise + late, 1))
        events["stbb"].append((rise + strobe, 1))
        events["dlb"].append((rise + deadline, 1))
    initial = {"ph1": 0, "ph2": 1, "ph2e": 1, "ph2l": 1, "stbb": 0, "dlb": 0}
    lines = []
    for name, changes in events.items():
        for suffix, invert in (("", False), ("b", True)):
            if suffix and name in ("stbb", "dlb"):
                continue
            level = initial[name] ^ invert
            points = [(0.0, level)]
            for time, value in changes:
                value ^= invert
                if value != level:
                    points += [(time, level), (time + edge, value)]
                    level = value
            text = " ".join(f"{time:.4e} {vdd * value:g}" for time, value in points)
            lines += [f"v{name}{suffix} {name}{suffix}_src 0 pwl({text})", f"r{name}{suffix} {name}{suffix}_src {name}{suffix} 50"]
    return lines


def stage2_reads(positions, scale):
    """Instants at which a position's residues are read: stage 2's input and its outputs.

    Position m is held by stage 1 in the second half of cycle m. Stage 2 samples it
    when PH2E falls after the next rising CLK edge, and stage 3 samples stage 2's
    outputs when PH1E falls half a period later. Each is read READ_AHEAD before its edge.
    """
    start = (numpy.asarray(positions) + 1) * PERIOD
    edge = (LEAD - EARLY) * scale - READ_AHEAD
    return start + edge, start + PERIOD / 2 + edge


def stage2_residues(table, positions, scale, vdd, prefix=""):
    """Stage 2's input residues, output residues and decision for each position of a run."""
    read_in, read_out = stage2_reads(positions, scale)
    decision_at = (numpy.asarray(positions) + 1) * PERIOD + DECISION_READ
    return (differential(table, f"{prefix}h1p", f"{prefix}h1n", read_in),
            differential(table, f"{prefix}l1p", f"{prefix}l1n", read_in),
            differential(table, f"{prefix}h2p", f"{prefix}h2n", read_out),
            differential(table, f"{prefix}l2p", f"{prefix}l2n", read_out),
            logic(table, f"{prefix}dec2" if prefix else "d2", decision_at, vdd))


def pwl(levels, start, edge=1e-9, initial=None):
    """A PWL source that takes levels[m] from start + m * PERIOD on."""
    points = [(0.0, levels[0] if initial is None else initial)]
    previous = points[0][1]
    for index, level in enumerate(levels):
        time = start + index * PERIOD
        points += [(time, previous), (time + edge, level)]
        previous = level
    return "pwl(" + " ".join(f"{time:.4e} {value:.7f}" for time, value in points) + ")"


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
