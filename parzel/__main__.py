# Command line of the measurements

import argparse
import os
import sys
from pathlib import Path

from . import MeasurementError, chain, pair_trim, ramp, select_memory, settling, speed, trim_pins
from .convert import figures
from .ngspice import SimulationError
from .waveforms import read_table


def convert(arguments):
    table = read_table(arguments.table)
    values, vin, codes = figures(table, arguments.period, arguments.warm, arguments.levels, arguments.vdd)
    for level, code in zip(vin, codes):
        print(f"vin {level:+.5f} V  code {code}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def speed_ratio(arguments):
    times, before, after = speed.ratio(arguments.base, arguments.new)
    for label, figures in (("base", before), ("new", after)):
        print(f"{label}: " + ", ".join(f"{name} {value:g}" for name, value in figures.items()))
    print(f"speed_ratio = {times:.3g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m parzel")
    commands = parser.add_subparsers(dest="command", required=True)
    run_folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # Convert bench
    command = commands.add_parser("convert", help="codes, worst code error and power of the convert bench")
    command.add_argument("--table", type=Path, default=run_folder / "convert.txt")
    command.add_argument("--period", type=float, default=50e-9)
    command.add_argument("--warm", type=int, default=2)
    command.add_argument("--levels", type=int, default=16)
    command.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    command.set_defaults(run=convert)

    # Stage-2 pair trim bench
    command = commands.add_parser("pair-trim", help="trim search and figures of the stage-2 pair, under signoff")
    command.add_argument("--plant", type=float, nargs=2, metavar=("H_MV", "L_MV"),
                         help="offsets planted at the H and L amplifier inputs")
    command.set_defaults(run=lambda arguments: pair_trim.main(arguments.plant))

    # Stage-2 select memory bench
    command = commands.add_parser("select-memory", help="stage-2 outputs of one input after opposite decisions, under signoff")
    command.set_defaults(run=lambda arguments: select_memory.main())

    # Stage 1 and 2 settling bench
    command = commands.add_parser("stage12-settling", help="held H1 and L1 against their settled values, under signoff")
    command.set_defaults(run=lambda arguments: settling.main())

    # Clocked-chain comparator bench
    command = commands.add_parser("chain", help="a stage's comparator behind the pair that drives it, under signoff")
    command.add_argument("--stage", type=int, required=True)
    command.set_defaults(run=lambda arguments: chain.main(arguments.stage))

    # Ramp bench
    command = commands.add_parser("ramp", help="trim searches of stages 1 to 4 on the whole converter, then the ramp, under signoff")
    command.set_defaults(run=lambda arguments: ramp.main())

    # Pin-level trim check
    command = commands.add_parser("trim-pins", help="stage-2 codes that the pins choose against the block-level search, under signoff")
    command.set_defaults(run=lambda arguments: trim_pins.main())

    # Simulation cost of two runs
    command = commands.add_parser("speed-ratio", help="ngspice's rusage of two runs and their ratio")
    command.add_argument("base", type=Path, help="log of the earlier design's run")
    command.add_argument("new", type=Path, help="log of this design's run")
    command.set_defaults(run=speed_ratio)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (MeasurementError, SimulationError) as error:
        print(f"parzel {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
