"""Whole-channel transient runs for the command testbenches (pulse, wakeup)."""

import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from shaper_measure import MeasureError, count_capacitors, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
NEVER = 1.0


class SimulationError(RuntimeError):
    pass


@dataclass
class Stimulus:
    code: int = 2
    stop: float = 7e-6
    en_rise: float = 0.1e-6
    en_fall: float = NEVER
    pulse_start: float = NEVER
    pulse_amp: float = 0.3
    save: tuple = ("in", "out", "ready")


def deck(stimulus):
    saves = " ".join(f"v({node})" for node in stimulus.save)
    return f"""whole channel transient, trim code {stimulus.code:02b}
.include {os.environ["SIGNOFF_HEADER"]}
.include {os.environ["SIGNOFF_NETLIST"]}
.param code={stimulus.code} en_rise={stimulus.en_rise:.6g} en_fall={stimulus.en_fall:.6g}
.param pulse_start={stimulus.pulse_start:.6g} pulse_amp={stimulus.pulse_amp:.6g}
.include {ROOT}/benches/channel.spice
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["{ROOT}/build/rtl/sequencer.vvp"] delay=0.3n
.control
save {saves}
tran 0.5n {stimulus.stop:.6g} 0 4n
set wr_singlescale
set wr_vecnames
wrdata waves.txt {saves}
.endc
.end
"""


def run_deck(text, name):
    """Run one deck in its own folder under SIGNOFF_DIR, and return the folder and its log."""
    run_dir = Path(os.environ["SIGNOFF_DIR"]) / name
    run_dir.mkdir(parents=True, exist_ok=True)
    # signoff's own init carries the thread count, compatibility mode and the compiled model
    shutil.copy(Path(os.environ["SPICE_USERINIT_DIR"]) / ".spiceinit", run_dir / ".spiceinit")
    (run_dir / "run.sp").write_text(text)
    with open(run_dir / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run_dir, stdout=log, stderr=subprocess.STDOUT)
    log_text = (run_dir / "run.log").read_text(errors="replace")
    # a missing logic module leaves ngspice running with hold released, so its messages count as failures
    failed = [line for line in log_text.splitlines()
              if line.lower().startswith("error") or "Unable to open input file" in line or "mismatched XSPICE" in line]
    if result.returncode != 0 or failed:
        raise SimulationError(f"ngspice failed in {run_dir}, see run.log")
    return run_dir, log_text


def simulate(stimulus, name):
    """Run one transient in its own folder and return its waveforms."""
    run_dir, _ = run_deck(deck(stimulus), name)
    return read_wrdata(run_dir / "waves.txt", [f"v({node})" for node in stimulus.save])


def run_bench(main):
    """Run a testbench's main, and exit non-zero with the reason when a run or a measurement fails."""
    try:
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        print(f"core_caps = {count_capacitors(netlist, 'shaper_core')}")
        main()
    except (SimulationError, MeasureError, OSError, KeyError) as error:
        print(f"error: {error}")
        sys.exit(1)
