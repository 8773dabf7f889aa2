#!/usr/bin/env python3
"""Comparator layout rule bench."""

import argparse
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from lulsar import layout_rules  # noqa: E402

DEFAULT_GDS = os.path.join("build", "layout", "lulsar_comparator.gds")
DEFAULT_CELL = "lulsar_comparator"

SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def netlist_cells(path):
    """Return the subcircuit names of the netlist under test."""
    try:
        with open(path) as handle:
            return SUBCIRCUIT.findall(handle.read())
    except OSError as error:
        raise layout_rules.LayoutRuleError(
            f"cannot read netlist {path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Print the LU.b tie distance and the wide-line space "
                    "margins of the drawn comparator.")
    parser.add_argument("gds", nargs="?",
                        default=os.path.join(ROOT, DEFAULT_GDS),
                        help=f"layout to check (default {DEFAULT_GDS})")
    parser.add_argument("--cell", default=DEFAULT_CELL,
                        help=f"cell to check (default {DEFAULT_CELL})")
    args = parser.parse_args(argv)

    # Check that the cell measured is the one signoff has under test
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        try:
            cells = netlist_cells(netlist)
        except layout_rules.LayoutRuleError as error:
            print(f"layout_rules: {error}", file=sys.stderr)
            return 1
        if args.cell not in cells:
            print(f"layout_rules: the netlist under test {netlist} holds no "
                  f"subcircuit {args.cell}", file=sys.stderr)
            return 1

    print(f"note: checking cell {args.cell} of {args.gds}")
    lines, errors = layout_rules.report(args.gds, args.cell)
    return layout_rules.emit(lines, errors)


if __name__ == "__main__":
    sys.exit(main())
