# Interactive ngspice session

import os
import subprocess
from pathlib import Path

from . import MeasurementError
from .waveforms import read_table


class SimulationError(Exception):
    """ngspice failed, stopped or reported an error."""


# A second transient in one process leaves the logic's co-simulation without inputs, and ngspice only warns
REFUSED_WARNINGS = ("timestep too small", "mismatched xspice/co-simulator")


def refused(text):
    """Whether a line of ngspice's output voids the command."""
    lowered = text.strip().lower()
    return lowered.startswith(("error", "fatal")) or any(warning in lowered for warning in REFUSED_WARNINGS)


def cpu_seconds(process):
    """CPU time that a running child process has used so far."""
    try:
        fields = Path(f"/proc/{process.pid}/stat").read_text().rsplit(")", 1)[1].split()
    except OSError as error:
        raise MeasurementError(f"no CPU time for process {process.pid}: {error}") from None
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


class Session:
    """One ngspice process in pipe mode, so that one mismatch draw serves a whole trim search.

    Sources are changed with alter, which keeps the draw; every run writes its
    vectors to a table in the run folder.
    """

    def __init__(self, deck, folder, log_name="ngspice.log", steps_limit=200000):
        self.folder = Path(folder)
        self.log = open(self.folder / log_name, "w")
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.count = 0
        self.steps_limit = steps_limit
        self.command("set num_threads=1")

    def command(self, line):
        """Send one command and wait for ngspice to finish it; refuse any error it prints."""
        self.count += 1
        marker = f"parzel_done_{self.count}"
        self.process.stdin.write(f"{line}\necho {marker}\n")
        self.process.stdin.flush()
        output = []
        for _ in range(self.steps_limit):
            text = self.process.stdout.readline()
            if not text:
                raise SimulationError(f"ngspice stopped during '{line}'; see {self.log.name}")
            self.log.write(text)
            if text.strip().endswith(marker) and "echo" not in text:
                break
            output.append(text)
        else:
            raise SimulationError(f"no end of '{line}' after {self.steps_limit} lines")
        errors = [text.strip() for text in output if refused(text)]
        if errors:
            raise SimulationError(f"'{line}': {errors[0]}")
        return output

    def alter(self, source, value):
        self.command(f"alter {source} dc={value!r}")

    def run(self, analysis, vectors, name):
        """Run an analysis and return the named vectors as a table."""
        self.command(analysis)
        path = self.folder / f"{name}.txt"
        path.unlink(missing_ok=True)
        self.command("set wr_singlescale")
        self.command("set wr_vecnames")
        self.command(f"wrdata {path.name} {' '.join(vectors)}")
        try:
            table = read_table(path)
        except MeasurementError as error:
            raise SimulationError(f"{analysis}: {error}") from None
        self.command("destroy all")
        return table

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=60)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


def signoff_files():
    """The header and netlist that signoff gives a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"run under signoff: {', '.join(missing)} not set")
    return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])
