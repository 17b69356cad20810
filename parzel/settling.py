# Stage 1 and 2 settling bench

"""Held H1 and L1 at stage 2's sampling instant against their settled values.

Both amplifiers of stage 1 start from zero and must settle by the same fraction,
whatever the gain code and whichever half the stage-2 select gives each of them
(design review R4). Each run converts a DC input for a few periods, then stretches
one low half of CLK, so stage 1 holds the same sample long enough to settle.
"""

from pathlib import Path

from . import MeasurementError
from .ngspice import Session, signoff_files
from .stages import PERIOD, READ_AHEAD, corner_vdd, falling_edges, first_after, supply_lines
from .trim import twos_complement, unsigned

NORMAL_PERIODS = 4
STRETCH = 400e-9
INPUTS = (0.03, -0.03)
GAIN_CODES = (0, 31)
VECTORS = ["v(h1p)", "v(h1n)", "v(l1p)", "v(l1n)", "v(ph2e)", "v(vdd)"]
TRIM_NAMES = ("os1", "g1", "osh2", "osl2", "g2")


def clock_pwl(vdd):
    """CLK with NORMAL_PERIODS periods of 50 ns, then one low half stretched by STRETCH."""
    points = [(0.0, 0.0)]
    half = PERIOD / 2
    for cycle in range(NORMAL_PERIODS + 1):
        start = cycle * PERIOD
        low_end = start + PERIOD + (STRETCH if cycle == NORMAL_PERIODS else 0.0)
        points += [(start, 0.0), (start + 1e-9, vdd), (start + half, vdd), (start + half + 1e-9, 0.0)]
        if cycle == NORMAL_PERIODS:
            points += [(low_end, 0.0), (low_end + 1e-9, vdd)]
    return "pwl(" + " ".join(f"{time:.4e} {value:g}" for time, value in points[1:]) + ")"


def deck(root, header, netlist, vdd, vin, gain):
    """Stages 1 and 2 behind clockgen, offsets at 0 and both gain trims at the given code."""
    codes = {"os1": 0, "g1": gain, "osh2": 0, "osl2": 0, "g2": gain}
    bits = []
    for name, code in codes.items():
        levels = unsigned(code) if name.startswith("g") else twos_complement(code)
        bits += [f"vtrim_{name}{bit} {name}{bit} 0 dc {vdd if level else 0:g}" for bit, level in enumerate(levels)]
    pins = {name: " ".join(f"{name}{bit}" for bit in range(5)) for name in TRIM_NAMES}
    return "\n".join([
        "* Stage 1 and 2 settling bench",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{root}/spice/stage_conv.sp"',
        f'.include "{root}/spice/stage_trim.sp"',
        *supply_lines(),
        f"vclk clk_src 0 {clock_pwl(vdd)}",
        "rclk clk_src clk 50",
        "vrst rst_src 0 pwl(0 0 60n 0 61n {vdd})",
        "rrst rst_src rst_n 50",
        "xclock clk rst_n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb ft ftb fte fteb fh fhb fstb fdl",
        "+ stba dla stbb dlb ph1l ph1lb ph2l ph2lb vdd vss clockgen",
        *(f"c{name} {name} 0 0.3p" for name in ("ft", "ftb", "fte", "fteb", "fh", "fhb", "fstb", "fdl", "stba",
                                                "dla", "stbb", "dlb", "ph1l", "ph1lb", "ph2l", "ph2lb")),
        f"vinp_src inp_src 0 dc {{vincm + {vin / 2:g}}}",
        f"vinn_src inn_src 0 dc {{vincm - {vin / 2:g}}}",
        "rinp inp_src vinp 200",
        "rinn inn_src vinn 200",
        *bits,
        "xs1 vinp vinn vrefp vrefn vcm vtop vbn vbc vtl vth ph1 ph1b ph1e ph1eb ph2 ph2b",
        "+ ft ftb fte fteb fh fhb fstb fdl " + pins["os1"] + " " + pins["g1"],
        "+ h1p h1n l1p l1n high low vdd vss stage_conv",
        "xs2 h1p h1n l1p l1n vcm vtop vbn vbc vtl vth ph1 ph1b ph2 ph2b ph2e ph2eb ph2l ph2lb stbb dlb",
        "+ " + " ".join(pins[name] for name in ("osh2", "osl2", "g2")) + " h2p h2n l2p l2n d2 vdd vss stage_trim",
        *(f"c{node} {node} 0 660f" for node in ("h2p", "h2n", "l2p", "l2n")),
        ".nodeset v(high)=0 v(xs1.high_b)={vdd} v(low)=0 v(xs1.low_b)={vdd} v(d2)=0 v(xs2.d_b)={vdd}",
        ".end", ""])


def fractions(table):
    """H1 and L1 at the last normal sampling edge over their values at the end of the stretched hold."""
    time = table["time"]
    edges = falling_edges(time, table["v(ph2e)"] - table["v(vdd)"] / 2, 0.0)
    normal = first_after(edges, [(NORMAL_PERIODS - 1) * PERIOD + PERIOD / 2])[0] - READ_AHEAD
    settled = first_after(edges, [NORMAL_PERIODS * PERIOD + PERIOD / 2 + STRETCH / 2])[0] - READ_AHEAD
    if settled - normal < STRETCH:
        raise MeasurementError("the stretched hold is missing from the record")

    def residue(positive, negative, at):
        return float(table.at(f"v({positive})", [at])[0] - table.at(f"v({negative})", [at])[0])

    high = residue("h1p", "h1n", normal) / residue("h1p", "h1n", settled)
    low = residue("l1p", "l1n", normal) / residue("l1p", "l1n", settled)
    return high, low


def main():
    header, netlist, folder = signoff_files()
    root = Path.cwd()
    vdd = corner_vdd()
    figures = {}
    worst = 0.0
    for code in GAIN_CODES:
        for vin in INPUTS:
            name = f"g{code}_{'plus' if vin > 0 else 'minus'}"
            path = folder / f"settling_{name}.sp"
            path.write_text(deck(root, header, netlist, vdd, vin, code))
            print(f"stage12_settling: gain code {code}, input {vin:+g} V", flush=True)
            with Session(path, folder, log_name=f"ngspice_{name}.log") as session:
                session.command("save " + " ".join(VECTORS))
                stop = NORMAL_PERIODS * PERIOD + PERIOD + STRETCH + 10e-9
                table = session.run(f"tran 0.1n {stop:.4e}", VECTORS, name)
            high, low = fractions(table)
            figures[f"fraction_h_{name}"] = high
            figures[f"fraction_l_{name}"] = low
            worst = max(worst, abs(high / low - 1))
    figures["mismatch_pct"] = worst * 100
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
