# Command testbench tests

import os
import subprocess
import sys

import pytest


@pytest.mark.parametrize("command", ["pair-trim", "ramp", "select-memory", "stage12-settling"])
def test_command_benches_refuse_to_run_outside_signoff(command):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "parzel", command], capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "run under signoff" in result.stderr
