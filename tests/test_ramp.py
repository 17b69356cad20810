# Ramp bench tests

from pathlib import Path

import pytest

from parzel import MeasurementError
from parzel.ramp import GROUPS, Converter, deck, trim_levels

ROOT = Path(__file__).resolve().parents[1]
CODES = {"os1": -3, "g1": 19, "osh2": 5, "osl2": -16, "g2": 0, "osh3": 15, "osl3": -1, "osh4": 1, "osl4": -2}


class Recorder:
    def __init__(self):
        self.altered = {}

    def alter(self, source, value):
        self.altered[source] = value


def test_deck_wires_every_trim_pin_in_the_top_cell_order():
    print("ramp deck: pins against the top cell")
    ports = []
    inside = False
    for line in (ROOT / "spice" / "parzel.sp").read_text().splitlines():
        if line.startswith(".subckt parzel"):
            inside = True
            ports += line.split()[2:]
        elif inside and line.startswith("+"):
            ports += line.split()[1:]
        elif inside:
            break
    text = deck("/run", "h", "n", "/run/spice", 1.8).replace("\n+", " ")
    line = next(line for line in text.splitlines() if line.startswith("xdut "))
    pins = line.split()[1:-1]
    assert len(pins) == len(ports) == 62
    assert [pin.lower() for pin in pins] == [port.lower() for port in ports]


def test_trim_levels_give_each_group_its_bits():
    print("ramp codes: bits of every group")
    levels = trim_levels(CODES, 1.62)
    assert len(levels) == 45
    assert [levels[f"vtrim_os1_{bit}"] for bit in range(5)] == [1.62, 0.0, 1.62, 1.62, 1.62]
    assert [levels[f"vtrim_g1_{bit}"] for bit in range(5)] == [1.62, 1.62, 0.0, 0.0, 1.62]
    assert [levels[f"vtrim_osl2_{bit}"] for bit in range(5)] == [0.0, 0.0, 0.0, 0.0, 1.62]
    assert [levels[f"vtrim_g2_{bit}"] for bit in range(5)] == [0.0] * 5
    assert [levels[f"vtrim_osh3_{bit}"] for bit in range(5)] == [1.62, 1.62, 1.62, 1.62, 0.0]
    assert [levels[f"vtrim_osl3_{bit}"] for bit in range(5)] == [1.62] * 5
    assert [levels[f"vtrim_osh4_{bit}"] for bit in range(5)] == [1.62, 0.0, 0.0, 0.0, 0.0]
    assert [levels[f"vtrim_osl4_{bit}"] for bit in range(5)] == [0.0, 1.62, 1.62, 1.62, 1.62]


def test_trim_levels_refuse_a_missing_or_impossible_code():
    print("ramp codes: missing and out of range")
    missing = {name: code for name, code in CODES.items() if name != "osl4"}
    with pytest.raises(MeasurementError, match="osl4"):
        trim_levels(missing, 1.8)
    with pytest.raises(MeasurementError):
        trim_levels(dict(CODES, g2=32), 1.8)
    with pytest.raises(MeasurementError):
        trim_levels(dict(CODES, osh3=16), 1.8)


def test_converter_alters_every_trim_source_at_the_corner_supply():
    print("ramp codes: sources altered")
    session = Recorder()
    Converter(session, 1.98, 0.9).set_codes(CODES)
    assert set(session.altered) == {f"vtrim_{group}_{bit}" for group in GROUPS for bit in range(5)}
    assert set(session.altered.values()) == {0.0, 1.98}
