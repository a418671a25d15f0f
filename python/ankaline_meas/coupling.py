# ============================================================================
# coupling.py
# Path-node coupling in an extracted two-port core
# ============================================================================

import argparse
import re
import sys
from itertools import combinations
from pathlib import Path

from .wrdata import MeasurementError

PATHS     = ("path0", "path1", "path2", "path3")
TERMINALS = ("a", "b")
SCALES    = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
             "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE     = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?",
                       re.IGNORECASE)


# ---------------------------------------------------------------- netlist
def spice_value(text):
    """A SPICE number with an optional scale and a trailing F, in farads."""
    match = VALUE.fullmatch(text)
    if match is None:
        raise ValueError(text)
    number, scale = match.groups()
    return float(number) * SCALES[scale.lower()] if scale else float(number)


def read_capacitors(path):
    """Total capacitance of every node pair, and every node named.

    Capacitors between the same two nodes add up, in whichever order their
    nodes are written. Returns ({frozenset of two nodes: farads}, nodes).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")

    pairs = {}
    nodes = set()
    with path.open("r", encoding="ascii", errors="replace") as stream:
        for number, line in enumerate(stream, start=1):
            fields = line.split()
            if not fields or fields[0].startswith(("*", "+", ".end")):
                continue
            if fields[0].lower() == ".subckt":
                nodes.update(field for field in fields[2:] if "=" not in field)
                continue
            if fields[0].startswith("."):
                continue
            nodes.update(field for field in fields[1:] if "=" not in field)
            if fields[0][0] not in "cC":
                continue
            if len(fields) < 4:
                raise MeasurementError(f"{path}: line {number} is a capacitor without a value")
            try:
                farads = spice_value(fields[3])
            except ValueError:
                raise MeasurementError(
                    f"{path}: line {number} has capacitance '{fields[3]}', not a number") from None
            if farads < 0:
                raise MeasurementError(f"{path}: line {number} has a negative capacitance")
            if fields[1] == fields[2]:
                continue
            key = frozenset(fields[1:3])
            pairs[key] = pairs.get(key, 0.0) + farads
    return pairs, nodes


# ---------------------------------------------------------------- figures
def coupling(path):
    """Capacitance of each path node to the others and to a and b, in fF.

    Returns (rows, worst): rows lists (node, node, fF) for every pair of
    paths and then every path against a and b; worst is the row of the
    largest path-to-path capacitance. A pair with no capacitor between its
    nodes reads 0.
    """
    pairs, nodes = read_capacitors(path)
    missing = [node for node in PATHS + TERMINALS if node not in nodes]
    if missing:
        raise MeasurementError(f"{path}: names no node {', '.join(missing)}")

    rows = [(first, second, 1e15 * pairs.get(frozenset((first, second)), 0.0))
            for first, second in combinations(PATHS, 2)]
    worst = max(rows, key=lambda row: row[2])
    rows += [(node, terminal, 1e15 * pairs.get(frozenset((node, terminal)), 0.0))
             for node in PATHS for terminal in TERMINALS]
    return rows, worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ankaline_meas.coupling")
    parser.add_argument("netlist")
    parser.add_argument("--max-ff", type=float, help="largest path-to-path capacitance allowed")
    arguments = parser.parse_args(argv)

    try:
        rows, worst = coupling(arguments.netlist)
    except MeasurementError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1

    print("nodes           C (fF)")
    for first, second, femtofarads in rows:
        print(f"{first:<6} {second:<6} {femtofarads:9.2f}")
    first, second, femtofarads = worst
    print(f"largest path to path: {first} {second} {femtofarads:.2f} fF")
    if arguments.max_ff is not None and femtofarads > arguments.max_ff:
        print(f"coupling: {first} to {second} is {femtofarads:.2f} fF, above {arguments.max_ff:g} fF",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
