# Whole-converter ramp bench

import os
import time as clock
from pathlib import Path

import numpy

from . import LSB, MeasurementError
from .blocks import search_blocks
from .measure import best_fit_inl, missing_codes
from .ngspice import Session, signoff_files
from .stages import PERIOD, SUPPLIES, corner_vdd, differential, logic, spice_copy
from .trim import twos_complement, unsigned

RAMP_SAMPLES = 128
RAMP_FIRST_CODE = 96
RAMP_CODES = 64
RAMP_WARM = 3
LATENCY_CYCLES = 5
# Trim groups in the top cell's order
GROUPS = ("os1", "g1", "osh2", "osl2", "g2", "osh3", "osl3", "osh4", "osl4")
GAINS = ("g1", "g2")
CODE_PINS = [f"v(d{bit})" for bit in range(8)]

# Every comparator latch starts at Q = 0, since the operating point may leave it metastable
NODESETS = [".nodeset v(xdut.high)=0 v(xdut.xs1.high_b)={vdd} v(xdut.low)=0 v(xdut.xs1.low_b)={vdd}"]
NODESETS += [f".nodeset v(xdut.dec{stage})=0 v(xdut.xs{stage}.d_b)={{vdd}}" for stage in range(2, 9)]


def levels_pwl(levels, common, sign):
    """PWL points of one input pin: level n of the list from 40 ns into cycle n - 1."""
    points = [0.0, common + sign * levels[0] / 2]
    previous = levels[0]
    for index, level in enumerate(levels[1:], start=1):
        time = (index - 1) * PERIOD + 40e-9
        points += [time, common + sign * previous / 2, time + 1e-9, common + sign * level / 2]
        previous = level
    return points


def ramp_levels():
    """Input of each ramp sample: the middle 64 codes, two samples a code."""
    start = RAMP_FIRST_CODE * LSB - 0.5
    return start + (numpy.arange(RAMP_SAMPLES) + 0.5) * RAMP_CODES * LSB / RAMP_SAMPLES


def trim_levels(codes, vdd):
    """Level of every trim pin's source for the codes of each group, gains unsigned and offsets two's complement."""
    missing = [group for group in GROUPS if group not in codes]
    if missing:
        raise MeasurementError(f"no trim code for {', '.join(missing)}")
    levels = {}
    for group in GROUPS:
        bits = unsigned(codes[group]) if group in GAINS else twos_complement(codes[group])
        levels.update({f"vtrim_{group}_{bit}": vdd if level else 0.0 for bit, level in enumerate(bits)})
    return levels


def deck(folder, header, netlist, spice, vdd):
    trims = [f"vtrim_{group}_{bit} trim_{group}_{bit} 0 dc 0" for group in GROUPS for bit in range(5)]
    pins = " ".join(f"trim_{group}_{bit}" for group in GROUPS for bit in range(5))
    return "\n".join([
        "* Ramp bench with block-level trim codes",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{spice}/parzel.sp"',
        SUPPLIES,
        "vinp_src inp_src 0 pwl(0 {vincm} 1 {vincm})",
        "vinn_src inn_src 0 pwl(0 {vincm} 1 {vincm})",
        "rinp inp_src vinp 200",
        "rinn inn_src vinn 200",
        *trims,
        f"xdut vdd vss vinp vinn vrefp vrefn ibias clk rst_n {pins}",
        "+ d0 d1 d2 d3 d4 d5 d6 d7 parzel",
        *NODESETS,
        ".end", ""])


class Converter:
    def __init__(self, session, vdd, common):
        self.session = session
        self.vdd = vdd
        self.common = common

    def apply(self, levels):
        for pin, sign in (("vinp_src", 1), ("vinn_src", -1)):
            points = " ".join(f"{value:.7g}" for value in levels_pwl(levels, self.common, sign))
            self.session.command(f"alter @{pin}[pwl] = [ {points} ]")

    def set_codes(self, codes):
        for source, level in trim_levels(codes, self.vdd).items():
            self.session.alter(source, level)

    def ramp(self, codes):
        levels = [0.0] * RAMP_WARM + list(ramp_levels())
        self.apply(levels)
        self.set_codes(codes)
        print("ramp: " + ", ".join(f"{group} {codes[group]}" for group in GROUPS), flush=True)
        stop = (len(levels) + LATENCY_CYCLES + 1) * PERIOD + 30e-9
        table = self.session.run(f"tran 0.2n {stop:.4e}", ["v(vinp)", "v(vinn)"] + CODE_PINS, "ramp")
        sample = numpy.arange(RAMP_WARM, len(levels))
        vin = differential(table, "vinp", "vinn", sample * PERIOD + 20e-9)
        read = (sample + LATENCY_CYCLES) * PERIOD + 25e-9
        codes_out = sum(logic(table, f"d{bit}", read, self.vdd) << bit for bit in range(8))
        return vin, codes_out


def main():
    header, netlist, folder = signoff_files()
    root = Path.cwd()
    vdd = corner_vdd()
    figures, _ = search_blocks(root, header, netlist, folder)
    codes = {group: figures[f"trim_{group}"] for group in GROUPS}

    # Ramp on the whole converter at the corner, with the codes frozen
    spice = spice_copy(root, folder, cosim="build/rtl/align_correct_cosim")
    path = folder / "ramp.sp"
    path.write_text(deck(folder, header, netlist, spice, vdd))
    start = clock.monotonic()
    with Session(path, folder) as session:
        session.command("save " + " ".join(["v(vinp)", "v(vinn)"] + CODE_PINS))
        converter = Converter(session, vdd, float(os.environ.get("SIGNOFF_VINCM", "0.9")))
        vin, codes_out = converter.ramp(codes)
    print(f"ramp: converted in {clock.monotonic() - start:.0f} s", flush=True)

    with open(folder / "ramp_codes.txt", "w") as out:
        for value, code in zip(vin, codes_out):
            out.write(f"{value:+.6f} {code}\n")
    figures["inl_lsb"] = best_fit_inl(vin, codes_out)
    figures["missing_codes"] = len(missing_codes(codes_out, RAMP_FIRST_CODE, RAMP_FIRST_CODE + RAMP_CODES - 1))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
