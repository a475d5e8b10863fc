#!/usr/bin/env python3
"""Netlist sanity check"""
import re
import sys

OWN_CELLS = {"exccii", "tdac", "cfilt", "vmid", "iout"}
KIT_DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim", "rhigh", "rppd"}


def check(path):
    problems = []
    text = open(path).read()
    if not re.search(r"^\.subckt\s+\S+", text, re.M):
        problems.append("no .subckt line")

    # join continuation lines
    lines = re.sub(r"\n\+", " ", text).splitlines()
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        params = dict(re.findall(r"(\w+)\s*=\s*(\S+)", line))
        names = [w for w in words if "=" not in w]
        model = names[-1].lower() if names else ""

        # own cells are repeated, never multiplied
        if model in OWN_CELLS and "m" in params:
            problems.append(f"line {number}: m= on own cell {model}: {line}")

        # kit MOS need sizes, and junction areas left for the kit to compute
        if model in ("sg13_hv_nmos", "sg13_hv_pmos"):
            for key in ("w", "l", "ng"):
                if key not in params:
                    problems.append(f"line {number}: {key} missing: {line}")
            for key in ("as", "ad", "ps", "pd"):
                if key in params and float(re.sub(r"[a-zA-Z]+$", "", params[key]) or 0) == 0:
                    problems.append(f"line {number}: {key}=0 given: {line}")
            if params.get("m", "1") != "1":
                problems.append(f"line {number}: m other than 1 on a MOS: {line}")
        if model.startswith("sg13_lv"):
            problems.append(f"line {number}: low-voltage device: {line}")

    if problems:
        print(f"{path}: FAIL", file=sys.stderr)
        for problem in problems:
            print("  " + problem, file=sys.stderr)
        return 1
    print(f"{path}: netlist checked")
    return 0


if __name__ == "__main__":
    sys.exit(max(check(path) for path in sys.argv[1:]))
