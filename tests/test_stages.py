# Stage bench helpers

import os
import subprocess
import sys

import pytest

from parzel.stages import move_to, position_source


class Recorder:
    def __init__(self):
        self.commands = []

    def command(self, line):
        self.commands.append(line)


def test_move_to_sets_temperature_then_supply_clock_and_reset():
    print("stages: conditions of a session")
    session = Recorder()
    move_to(session, 1.62, -40.0)
    assert session.commands[0] == "option temp=-40"
    assert session.commands[1] == "alter vvdd dc=1.62"
    assert session.commands[2].startswith("alter @vclk[pulse] = [ 0 1.62 0 1e-09 1e-09 2.400000e-08 5.000000e-08 ]")
    assert session.commands[3] == "alter @vrst[pwl] = [ 0 0 6e-08 0 6.1e-08 1.62 ]"


@pytest.mark.parametrize("fclk, period", [("25e6", 40e-9), ("20e6", 50e-9)])
def test_period_follows_the_corner_clock(fclk, period):
    print(f"stages: period at {fclk} Hz")
    code = "from parzel.stages import PERIOD; print(repr(PERIOD))"
    output = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True,
                            env={**os.environ, "SIGNOFF_FCLK": fclk}).stdout
    assert float(output) == pytest.approx(period)


def test_garbled_corner_clock_fails():
    print("stages: garbled clock")
    code = "import parzel.stages"
    result = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_FCLK": "fast"})
    assert result.returncode != 0


def test_position_node_carries_its_load():
    print("stages: drive-level node")
    lines = position_source([0.2, 0.8], 15e-9, "level")
    assert lines[0].startswith("vlevel level 0 pwl(0.0000e+00 0.2000000 6.5000e-08 0.2000000 6.6000e-08 0.8000000)")
    assert lines[1] == "rlevel level 0 1000"
