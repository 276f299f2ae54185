"""The sequencer's self-checking bench and its reset test, both in Icarus."""

import os
import subprocess
import sys
from pathlib import Path

from shaper_measure import MeasureError, printed_count

RTL = Path("rtl/sequencer.sv")


class SimulationError(RuntimeError):
    pass


def run(command, log):
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def simulate(top, folder):
    """Compile the sequencer with one testbench, run it and return what it printed."""
    image = folder / f"{top}.vvp"
    run(["iverilog", "-g2012", "-s", top, "-o", str(image), str(RTL), f"rtl/{top}.sv"], folder / f"{top}.compile.log")
    return run(["vvp", "-n", str(image)], folder / f"{top}.log")


def checked(log, top):
    if printed_count(log, "checks") == 0:
        raise MeasureError(f"{top} made no checks")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        bench = simulate("sequencer_tb", folder)
        checked(bench, "sequencer_tb")
        failures = printed_count(bench, "failures")
        reset = simulate("sequencer_reset_tb", folder)
        checked(reset, "sequencer_reset_tb")
        unknowns = printed_count(reset, "reset_unknowns")
    except (SimulationError, MeasureError, OSError) as error:
        print(f"error: {error}")
        sys.exit(1)
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    main()
