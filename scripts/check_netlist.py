#!/usr/bin/env python3
"""Netlist sanity check"""
import re
import sys
from pathlib import Path

TOP_CELL = "inspilo"
OWN_CELLS = {"exccii", "tdac", "cfilt", "vmid", "iout", TOP_CELL}
KIT_MOS = {"sg13_hv_nmos", "sg13_hv_pmos"}
KIT_DEVICES = KIT_MOS | {"cap_cmim", "rhigh", "rppd"}

# estimated wire loads of the top level, the only plain capacitors allowed in the IP
WIRE_LOADS = {"cw_nodea", "cw_iin", "cw_vmid", "cw_iset", "cw_lpin", "cw_bpin", "cw_lpo", "cw_bpo",
              "cw_iref"}

ALLOWED_CARDS = {".subckt", ".ends", ".end", ".param"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "": 1.0}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*",
                         text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE[match.group(2) or ""]


def logical_lines(text):
    """Join continuation lines, keeping the number of each first line"""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        # Drop inline comments, which ngspice starts with ';' or with '$' after a blank
        line = re.sub(r";.*$|\s\$.*$", "", line).rstrip()
        stripped = line.lstrip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                joined.append((number, stripped))
            else:
                joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:].strip())
            continue
        joined.append((number, stripped))
    return joined


def instance_parts(line):
    tokens = re.sub(r"\s*=\s*", "=", line).split()
    positional = [token for token in tokens if "=" not in token]
    params = {}
    for token in tokens:
        if "=" in token:
            key, value = token.split("=", 1)
            params[key.lower()] = value
    return positional, params


def check_instance(number, line, cell, problems):
    positional, params = instance_parts(line)
    where = f"line {number}"
    if len(positional) < 2:
        problems.append(f"{where}: instance without a subcircuit: {line}")
        return
    model = positional[-1].lower()

    # own cells are repeated, never multiplied
    if model in OWN_CELLS:
        if "m" in params:
            problems.append(f"{where}: m= on own cell {model}: {line}")
        if model == cell:
            problems.append(f"{where}: {model} instantiates itself: {line}")
        return

    if model.startswith("sg13_lv"):
        problems.append(f"{where}: low-voltage device {model}: {line}")
        return
    if model not in KIT_DEVICES:
        problems.append(f"{where}: {model} is neither a kit device nor a project cell: {line}")
        return

    # kit MOS need sizes, and junction areas left for the kit to compute
    if model in KIT_MOS:
        for key in ("w", "l", "ng"):
            if key not in params:
                problems.append(f"{where}: {key} missing: {line}")
        for key in ("as", "ad", "ps", "pd", "m"):
            if key not in params:
                continue
            try:
                value = spice_number(params[key])
            except ValueError:
                problems.append(f"{where}: {key}={params[key]} is not a number: {line}")
                continue
            if key == "m" and value != 1:
                problems.append(f"{where}: m other than 1 on a MOS: {line}")
            elif key != "m" and value == 0:
                problems.append(f"{where}: {key}=0 given: {line}")


def problems_in(text):
    problems = []
    cell = None
    cells = []
    elements = {}
    for number, line in logical_lines(text):
        words = line.split()
        card = words[0].lower()
        where = f"line {number}"

        # Track the subcircuit the line belongs to
        if card.startswith("."):
            if card not in ALLOWED_CARDS:
                problems.append(f"{where}: {card} is not allowed in the IP netlist: {line}")
            elif card == ".subckt":
                if cell is not None:
                    problems.append(f"{where}: .subckt inside .subckt {cell}: {line}")
                cell = words[1].lower() if len(words) > 1 else "?"
                cells.append(cell)
                elements[cell] = 0
            elif card == ".ends":
                if cell is None:
                    problems.append(f"{where}: .ends without .subckt")
                cell = None
            continue

        if cell is None:
            problems.append(f"{where}: element outside any .subckt: {line}")
            continue
        elements[cell] += 1

        # Allow kit devices, project cells and the listed wire loads only
        kind = card[0]
        if kind == "x":
            check_instance(number, line, cell, problems)
        elif kind == "c" and card in WIRE_LOADS and cell == TOP_CELL:
            continue
        elif kind == "c" and card in WIRE_LOADS:
            problems.append(f"{where}: wire load {words[0]} outside {TOP_CELL}: {line}")
        else:
            problems.append(f"{where}: {kind.upper()} element {words[0]} is not allowed in the IP: {line}")

    if not cells:
        problems.append("no .subckt line")
    if cell is not None:
        problems.append(f".subckt {cell} has no .ends")
    for name, count in elements.items():
        if count == 0:
            problems.append(f".subckt {name} holds no element")
    return problems, sum(elements.values())


def check(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as exc:
        problems, count = [f"cannot be read: {exc}"], 0
    else:
        problems, count = problems_in(text)

    if problems:
        print(f"{path}: FAIL", file=sys.stderr)
        for problem in problems:
            print("  " + problem, file=sys.stderr)
        return 1
    print(f"{path}: netlist checked, {count} elements")
    return 0


def main(paths):
    if not paths:
        print("usage: check_netlist.py FILE...", file=sys.stderr)
        return 2
    return max([check(path) for path in paths])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
