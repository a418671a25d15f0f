# ============================================================================
# command.py
# Shared entry of the bench post commands
# ============================================================================

import os
import sys
from pathlib import Path

from .wrdata import MeasurementError


def run(command, argv, default, compute, note=None):
    """Print compute(path) as name = value lines; return the exit status.

    The path is the one argument, else default inside $SIGNOFF_DIR. Integers
    print as they are and other values with four decimals.
    """
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print(f"usage: python3 -m ankaline_meas.{command} [{default}]", file=sys.stderr)
        return 2
    if argv:
        path = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / default
    else:
        print(f"{command}: no file given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        figures = compute(path)
    except MeasurementError as error:
        print(f"{command}: {error}", file=sys.stderr)
        return 1

    if note:
        print(note)
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0
