# ============================================================================
# logic.py
# Icarus testbenches of the calibration logic
# ============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .wrdata import MeasurementError

ROOT  = Path(__file__).resolve().parents[2]
RTL   = ROOT / "rtl" / "ankaline_cal.sv"
CASES = ROOT / "tests" / "cases"

# ---------------------------------------------------------------- testbenches
# Each testbench is compiled from its sources and the RTL, and run in a
# folder of its own with its plusargs, where {cases} stands for the folder
# of model parameter sets. It must print each figure listed beside it
# exactly once, as name = integer.
TESTBENCHES = {
    "logic_reset": ([ROOT / "benches" / "logic_reset.sv"], ("reset_unknowns",), ()),
    "logic_climb": ([ROOT / "benches" / "logic_climb.sv", ROOT / "benches" / "model_loop.sv",
                     ROOT / "model" / "ankaline_model.sv"],
                    ("failures",), ("+cases={cases}",)),
}

FIGURE_LINE = re.compile(r"^([a-z][a-z_0-9]*) = (-?[0-9]+)$")
STEP_LIMIT  = 600


# ---------------------------------------------------------------- figures
def read_figures(text, names):
    """Integer figures from the lines of a simulation log, by name.

    Every name must appear once. A line that begins with a wanted name but
    does not parse is an error, as is a name printed twice.
    """
    found = {}
    for line in text.splitlines():
        line = line.strip()
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            name = match.group(1)
            if name in found:
                raise MeasurementError(f"{name} printed twice")
            found[name] = int(match.group(2))
        elif any(re.match(rf"{name}\b", line) for name in names):
            raise MeasurementError(f"garbled figure line: {line!r}")

    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"no figure line for {', '.join(missing)}")
    return found


# ---------------------------------------------------------------- simulation
def step(arguments, folder, log):
    """Run one tool in folder, keep its output in log, return the output."""
    if shutil.which(arguments[0]) is None:
        raise MeasurementError(f"{arguments[0]} is not on PATH")
    try:
        result = subprocess.run(arguments, cwd=folder, capture_output=True, text=True,
                                timeout=STEP_LIMIT)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{arguments[0]} did not finish in {STEP_LIMIT} s") from None

    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        tail = "\n".join(output.splitlines()[-10:])
        raise MeasurementError(f"{arguments[0]} exited with {result.returncode}, see {log}\n{tail}")
    return output


def simulate(name, sources, rtl, folder, figures, plusargs=()):
    """Compile sources with rtl, run them in folder/name, return the figures."""
    sources = [Path(source).resolve() for source in [*sources, rtl]]
    for source in sources:
        if not source.is_file():
            raise MeasurementError(f"{source}: no such file")

    work = Path(folder) / name
    work.mkdir(parents=True, exist_ok=True)
    step(["iverilog", "-g2012", "-o", f"{name}.vvp", *map(str, sources)], work,
         work / "compile.log")
    output = step(["vvp", "-N", f"{name}.vvp", *plusargs], work, work / "simulate.log")
    try:
        return read_figures(output, figures)
    except MeasurementError as error:
        raise MeasurementError(f"{name}: {error}") from None


# ---------------------------------------------------------------- command
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ankaline_meas.logic")
    parser.add_argument("--rtl", type=Path, default=RTL, help="RTL of ankaline_cal")
    parser.add_argument("--cases", type=Path, default=CASES, help="folder of model parameter sets")
    parser.add_argument("--bench", choices=sorted(TESTBENCHES), action="append",
                        help="run only this testbench (repeatable)")
    arguments = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    cases   = str(arguments.cases.resolve())
    benches = arguments.bench or list(TESTBENCHES)

    results = {}
    try:
        for name in benches:
            sources, figures, plusargs = TESTBENCHES[name]
            plusargs = [plusarg.format(cases=cases) for plusarg in plusargs]
            results.update(simulate(name, sources, arguments.rtl, folder, figures, plusargs))
    except MeasurementError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
