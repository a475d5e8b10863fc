#!/usr/bin/env python3
"""Saturation margin from the operating points of the margin deck"""
import os
import re
import sys
from pathlib import Path

# cells whose every MOS must stay saturated
HIERARCHY = ("xdut.xcore.", "xdut.xlpo.", "xdut.xbpo.")

# drains of the cascode bias generators, whose lower devices run in triode by design; dummies,
# with drain and source on one net, carry no current and are left out as well
TRIODE_DRAINS = {"tbn", "tbp", "tbp2"}


class MarginError(Exception):
    pass


def device_nets(netlist_text):
    """Drain, gate and source nets of each MOS, by instance path below xdut"""
    text = re.sub(r"\n\+", " ", netlist_text)
    cells = {}
    name = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            name = words[1].lower()
            cells[name] = {}
        elif head == ".ends":
            name = None
        elif name and head[0] == "x" and len(words) > 5 and re.match(r"sg13_hv_[np]mos$", words[5].lower()):
            cells[name][head] = tuple(words[1:4])
    nets = {}
    for prefix, cell in (("xdut.xcore.", "exccii"), ("xdut.xlpo.", "iout"), ("xdut.xbpo.", "iout")):
        for instance, pins in cells.get(cell, {}).items():
            nets[prefix + instance] = pins
    return nets


def parse_cases(log_text):
    """Per case, vds and vdss of every PSP device, keyed by its instance path"""
    cases = []
    current = None
    names = []
    for line in log_text.splitlines():
        marker = re.match(r"\s*margin case: (.*)", line)
        if marker:
            current = {"case": marker.group(1).strip(), "devices": {}}
            cases.append(current)
            names = []
            continue
        words = line.split()
        if current is None or not words:
            continue
        if words[0] == "device":
            names = words[1:]
        elif words[0] in ("vds", "vdss") and names:
            if len(words) - 1 != len(names):
                raise MarginError(f"unparsed line in case {current['case']}: {line.strip()[:80]}")
            for name, value in zip(names, words[1:]):
                match = re.match(r"n\.(.*?)\.n", name)
                if not match:
                    continue
                path = match.group(1) if name.count(".") > 1 else name
                if "?" in value:
                    continue
                current["devices"].setdefault(path, {})[words[0]] = float(value)
    return cases


def worst(cases, nets):
    """Least vds - vdss over the listed cells, with its case and device"""
    best = None
    for case in cases:
        devices = {path: values for path, values in case["devices"].items()
                   if path.startswith(HIERARCHY)
                   and not (path in nets and (nets[path][0].lower() in TRIODE_DRAINS
                                              or nets[path][0].lower() == nets[path][2].lower()))}
        if not devices:
            raise MarginError(f"no device of the core or output stages in case {case['case']}")
        for path, values in devices.items():
            if "vds" not in values or "vdss" not in values:
                raise MarginError(f"{path}: vds or vdss missing in case {case['case']}")
            margin = abs(values["vds"]) - abs(values["vdss"])
            if best is None or margin < best[0]:
                best = (margin, case["case"], path)
    if best is None:
        raise MarginError("no margin case found in the log")
    margin, case, path = best
    return margin, case, path, nets.get(path)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    try:
        if not log.exists():
            raise MarginError(f"{log} not found")
        cases = parse_cases(log.read_text())
        if len(cases) != 4:
            raise MarginError(f"{len(cases)} operating points in the log, 4 expected")
        cells = folder / "cells.spice"
        if not cells.exists():
            raise MarginError(f"{cells} not found")
        nets = device_nets(cells.read_text())
        margin, case, path, pins = worst(cases, nets)
    except MarginError as error:
        print(f"margin: error: {error}", file=sys.stderr)
        return 1
    where = f" (drain {pins[0]}, gate {pins[1]}, source {pins[2]})" if pins else ""
    print(f"least margin at {case}: {path}{where}")
    print(f"margin_v = {margin:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
