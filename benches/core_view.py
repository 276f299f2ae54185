"""Prints the count of wiring capacitors in the core that a deck ran, 0 for the schematic."""

import os
from pathlib import Path

from shaper_measure import count_capacitors, run_script


def main():
    netlist = Path(os.environ["SIGNOFF_DIR"]) / "cells.spice"
    print(f"core_caps = {count_capacitors(netlist.read_text(), 'shaper_core')}")


if __name__ == "__main__":
    run_script(main)
