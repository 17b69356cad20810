# Command testbench tests

import os
import subprocess
import sys

import pytest

from parzel.stages import CLOCK_SCALE, phase_sources


@pytest.mark.parametrize("command", ["pair-trim", "ramp", "select-memory", "stage12-settling"])
def test_command_benches_refuse_to_run_outside_signoff(command):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "parzel", command], capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "run under signoff" in result.stderr


def test_phase_sources_keep_the_order_of_the_edges():
    # PH2E falls before PH2, PH1 rises after PH2 falls, and the late phase follows PH2.
    lines = {line.split()[0]: line for line in phase_sources(2, 1.8, CLOCK_SCALE["ss"])}

    def edges(name, level):
        words = lines[name].split("pwl(")[1].rstrip(")").split()
        points = list(zip(map(float, words[0::2]), map(float, words[1::2])))
        return [later[0] for earlier, later in zip(points, points[1:]) if later[1] == level and earlier[1] != level]

    assert edges("vph2e", 0)[0] < edges("vph2", 0)[0] < edges("vph1", 1.8)[0]
    assert edges("vph2", 1.8)[0] < edges("vph2l", 1.8)[0] < edges("vstbb", 1.8)[0] < edges("vdlb", 1.8)[0]
    assert edges("vph2", 1.8)[0] - edges("vph1", 0)[0] == pytest.approx(0.66e-9 * 1.65)


def test_stage2_reads_fall_just_before_the_sampling_edges():
    from parzel.stages import stage2_reads
    # tt: stage 2 samples position 0 when PH2E falls 4.0 ns after the CLK edge at 50 ns,
    # and stage 3 samples stage 2's outputs 25 ns later
    read_in, read_out = stage2_reads([0, 1], 1.0)
    assert read_in == pytest.approx([53.9e-9, 103.9e-9])
    assert read_out == pytest.approx([78.9e-9, 128.9e-9])
    # ss: each read lies within 0.25 ns before the middle of the PH2E fall (input) or of the
    # PH1 fall less EARLY (output), as the phase sources of the benches make them
    lines = {line.split()[0]: line for line in phase_sources(3, 1.8, CLOCK_SCALE["ss"])}

    def falls(name):
        words = lines[name].split("pwl(")[1].rstrip(")").split()
        points = list(zip(map(float, words[0::2]), map(float, words[1::2])))
        return [(earlier[0] + later[0]) / 2 for earlier, later in zip(points, points[1:])
                if later[1] == 0 and earlier[1] != 0]

    read_in, read_out = stage2_reads([0], CLOCK_SCALE["ss"])
    ph2e_fall = [time for time in falls("vph2e") if time > 50e-9][0]
    ph1_fall = [time for time in falls("vph1") if time > 50e-9][0]
    assert ph2e_fall - 0.25e-9 < read_in[0] < ph2e_fall
    assert ph1_fall - 0.2e-9 * 1.65 - 0.25e-9 < read_out[0] < ph1_fall - 0.2e-9 * 1.65
