# Clocked-chain comparator bench tests

from pathlib import Path

import numpy
import pytest

from parzel import MeasurementError, chain
from parzel.chain import (PERIOD, PROBE, STAGES, STAIRCASE, WARM, deck, figures, level_changes, positions,
                          stage_instance)
from parzel.waveforms import Table

ROOT = Path(__file__).resolve().parents[1]


def test_levels_change_while_the_previous_pair_is_reset():
    # even stages follow an odd stage that resets in the first half of the period, odd ones the other way round
    assert level_changes(2)[1] == pytest.approx(PERIOD + 15e-9)
    assert level_changes(3)[1] == pytest.approx(PERIOD + 40e-9)


def test_deck_drives_the_previous_pair_with_the_right_sign():
    text = deck(ROOT, "h", "n", 3)
    assert "xprevious in_gate_hp in_gate_hn in_gate_lp in_gate_ln vbn vbc vss vss vss vss vdd in_hp" in text
    assert "ph2 ph2b vdd vss pair_s2" in text
    assert "stage_dual_trim" in text and 'spice/stage_dual_trim.sp"' in text
    # H = f S comes from a negative gate difference, since every amplifier inverts
    assert "bin_gate_hp in_gate_hp 0 v = v(vtop) + -0.1 * (v(position) + (0))" in text
    assert "rposition position 0 1000" in text.splitlines()
    assert "pair_s57" in deck(ROOT, "h", "n", 8) and "ph1 ph1b vdd vss pair_s57" in deck(ROOT, "h", "n", 8)


def test_stage_comes_from_the_top_cell_with_its_ports_renamed():
    line, subcircuit = stage_instance(ROOT, 2)
    assert subcircuit == "stage_trim"
    fields = line.split()
    assert fields[:5] == ["xs", "in_hp", "in_hn", "in_lp", "in_ln"]
    assert fields[-8:] == ["out_hp", "out_hn", "out_lp", "out_ln", "d", "vdd", "vss", "stage_trim"]
    # offsets at zero and the gain at 16, bit 4 alone
    assert fields.count("vdd") == 2 and not any(field.startswith("trim_") for field in fields)
    last, _ = stage_instance(ROOT, 8)
    assert last.split()[-4:] == ["d", "vdd", "vss", "stage_last"]


def test_stage_missing_from_the_top_cell_fails(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "parzel.sp").write_text("* top\nxs2 a b c d stage_trim\n")
    with pytest.raises(MeasurementError):
        stage_instance(tmp_path, 3)


def chain_record(stage, fraction, offset, rise=None):
    """Strobe and sampling lines of an even stage, M stepping to each position's value by the strobe."""
    time = numpy.arange(0, (len(positions()) + 1) * PERIOD + 30e-9, 0.05e-9)
    changes = level_changes(stage)
    strobe = numpy.zeros_like(time)
    sample = numpy.zeros_like(time)
    m = numpy.zeros_like(time)
    decision = numpy.zeros_like(time)
    for index, (change, position) in enumerate(zip(changes, positions())):
        settled = (position - 0.5) * 0.5
        hold = change + 10e-9
        strobe[(time > hold + 8e-9) & (time < hold + 20e-9)] = 1.8
        sample[(time > change + 10e-9) & (time < change + 38e-9)] = 1.8
        window = (time >= hold) & (time < change + PERIOD)
        m[window] = numpy.where(time[window] < hold + 9e-9, fraction * settled, settled)
        decision[window & (time >= hold + 8e-9)] = 1.8 if settled * fraction > offset * fraction else 0.0
    zero = numpy.zeros_like(time)
    names = ["time", "v(in_hp)", "v(in_hn)", "v(in_lp)", "v(in_ln)", "v(d)", "v(stbb)", "v(stba)", "v(ph2e)",
             "v(ph1e)", "v(vdd)"]
    columns = [time, m, zero, m, zero, decision, strobe, zero, sample, zero, zero + 1.8]
    return Table(names, numpy.column_stack(columns), "test")


def test_figures_of_a_known_chain():
    fraction, level = figures(chain_record(2, 0.8, 3e-3), 2)
    assert fraction == pytest.approx(0.8, abs=0.01)
    assert level == pytest.approx(3e-3, abs=1.1e-3)
    fraction, level = figures(chain_record(2, 0.5, -5e-3), 2)
    assert fraction == pytest.approx(0.5, abs=0.01)
    assert level == pytest.approx(-5e-3, abs=1.1e-3)


def test_figures_refuse_a_dead_probe():
    table = chain_record(2, 0.8, 0.0)
    table.data[:, 1] = 0.0
    table.data[:, 3] = 0.0
    with pytest.raises(MeasurementError):
        figures(table, 2)


class RecordingSession:
    """Stands in for ngspice: keeps every command and answers each run with a known chain."""

    def __init__(self, commands):
        self.commands = commands

    def __call__(self, deck_path, folder):
        return self

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        return False

    def command(self, line):
        self.commands.append(line)

    def run(self, analysis, vectors, name):
        self.commands.append(analysis)
        return chain_record(2, 0.8, 3e-3)


def test_main_tightens_reltol_before_the_first_run(tmp_path, monkeypatch, capsys):
    commands = []
    monkeypatch.setattr(chain, "Session", RecordingSession(commands))
    for name, value in (("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"), ("SIGNOFF_DIR", str(tmp_path))):
        monkeypatch.setenv(name, value)
    monkeypatch.chdir(ROOT)
    chain.main(2)
    runs = [index for index, line in enumerate(commands) if line.startswith("tran")]
    assert len(runs) == 2
    assert "option reltol=0.0003" in commands[:runs[0]]
    assert not any(line.startswith("option reltol") for line in commands[runs[0]:])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["offset_27_mv"]) == pytest.approx(3.0, abs=1.1)
    assert float(printed["fs"]) == pytest.approx(0.8, abs=0.01)
