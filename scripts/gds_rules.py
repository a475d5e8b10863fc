"""Shared GDS reading for the layout rule scripts"""
import argparse
import os
import re
import sys

import klayout.db as db


class MeasureError(Exception):
    pass


def load_top(path, top_name):
    if not os.path.isfile(path):
        raise MeasureError(f"no such file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise MeasureError(f"{path} has no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = " ".join(top.name for top in tops) or "none"
            raise MeasureError(f"{path} has {len(tops)} top cells ({names}), name one with --top")
        cell = tops[0]
    if cell.bbox().empty():
        raise MeasureError(f"top cell {cell.name} of {path} is empty")
    return layout, cell


def check_netlist(path, cell_name):
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"cannot read netlist {path}: {error}")
    if not re.search(rf"^\s*\.subckt\s+{re.escape(cell_name)}\s", text, re.IGNORECASE | re.MULTILINE):
        raise MeasureError(f"netlist {path} defines no subcircuit {cell_name}, so the GDS is another cell's")


def open_cell(name, description):
    """Parse the command line, then load and check the top cell, or exit 1 naming the fault"""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, when the file holds several")
    parser.add_argument("--netlist", help="netlist of the same cell, which must define the top cell")
    args = parser.parse_args()
    try:
        layout, cell = load_top(args.gds, args.top)
        print(f"{name}: {args.gds}, top cell {cell.name}")
        if args.netlist:
            check_netlist(args.netlist, cell.name)
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
    return layout, cell
