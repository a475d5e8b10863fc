#!/usr/bin/env python3
"""Inversion level of the exccii followers and sensing lines"""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from macro_ac import PDK, write_spiceinit  # noqa: E402

REPORT = ROOT / "doc/inversion.md"
NETLIST = ROOT / "build/exccii.spice"
UT_PER_KELVIN = 8.617333e-5
CODE = 16

# (corner, process, temperature, supply)
CORNERS = (("tt", "tt", 27, 3.3), ("ss_cold", "ss", -40, 3.0))
PASSIVES = {"tt": "typ", "ss": "wcs", "ff": "bcs"}

# followers, their drain cascodes, and the sensing-line diodes with their cascodes
DEVICES = (("M1", "n"), ("M2", "n"), ("M3", "n"), ("M4", "p"), ("M5", "p"), ("M6", "p"),
           ("MC1", "n"), ("MC2", "n"), ("MC3", "n"),
           ("MP1", "p"), ("MP1C", "p"), ("MN1", "n"), ("MN1C", "n"),
           ("MP2", "p"), ("MP2C", "p"), ("MN2", "n"), ("MN2C", "n"))
FIELDS = ("ids", "gm", "gmb", "gds", "vgs", "vth")


def deck(process, temp, vdd):
    models = PDK / "libs.tech/ngspice/models"
    lines = [f"exccii operating point at {process}, {temp} C, {vdd} V",
             f".lib {models / 'cornerMOShv.lib'} mos_{process}",
             f".lib {models / 'cornerRES.lib'} res_{PASSIVES[process]}",
             f".lib {models / 'cornerCAP.lib'} cap_{PASSIVES[process]}",
             f".include {NETLIST}",
             f".temp {temp}",
             "xcore VDD 0 Y X1 X2 Z1P Z1N Z1L Z2P Z2N ISET VCN exccii",
             f"vsup VDD 0 dc {vdd}",
             f"vy Y 0 dc {0.45 * vdd}",
             f"vcn VCN 0 dc {0.85 * vdd}",
             f"iset ISET 0 dc {(36 + CODE) / 16 * 1e-6 * (273.15 + temp) / 300.15}",
             "vx1 X1 Y 0", "vx2 X2 Y 0", f"vhold hold 0 dc {0.45 * vdd}"]
    lines += [f"v{pin} hold {pin} 0" for pin in ("Z1P", "Z1N", "Z1L", "Z2P", "Z2N")]
    lines += [".control", "op"]
    for name, kind in DEVICES:
        for field in FIELDS:
            lines.append(f"echo \"{name} {field} $&@n.xcore.x{name.lower()}.nsg13_hv_{kind}mos[{field}]\"")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(corner, process, temp, vdd):
    with tempfile.TemporaryDirectory() as folder:
        write_spiceinit(folder)
        (Path(folder) / "op.sp").write_text(deck(process, temp, vdd))
        result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=600, env={**os.environ, "PDK_ROOT": str(PDK.parent)})
    if result.returncode != 0:
        raise SystemExit(f"inversion: ngspice failed at {corner}\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    values = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(M\w+) (\w+) (\S+)", line.strip())
        if match:
            values[match.group(1), match.group(2)] = float(match.group(3))
    missing = [f"{name} {field}" for name, _ in DEVICES for field in FIELDS if (name, field) not in values]
    if missing:
        raise SystemExit(f"inversion: no value for {', '.join(missing[:4])} at {corner}")
    rows = {}
    for name, _ in DEVICES:
        ids = abs(values[name, "ids"])
        # a follower is driven at its source, so its transconductance there is gm + gmb + gds
        gms = values[name, "gm"] + values[name, "gmb"] + values[name, "gds"]
        ut = UT_PER_KELVIN * (273.15 + temp)
        overdrive = abs(values[name, "vgs"]) - abs(values[name, "vth"])
        rows[name] = (ids * 1e6, values[name, "gm"] * ut / ids, gms * ut / ids, overdrive)
    return rows


def main():
    tables = {}
    for corner in CORNERS:
        print(f"inversion: {corner[0]}", flush=True)
        tables[corner[0]] = run(*corner)
    lines = ["# Inversion level of the followers and sensing lines", "",
             "Operating point of the exccii schematic at code 16, with Y at 0.45 VDD, VCN at 0.85 VDD and the",
             "x terminals held on Y, from `make inversion` (`scripts/inversion.py`). gm UT / I is 1 in deep weak",
             "inversion (times 1/n) and falls as the device enters strong inversion; gms UT / I is the",
             "source-driven figure that sets a follower's Rx. The overdrive is vgs - vth as PSP reports it.", ""]
    for name, rows in tables.items():
        lines += [f"## {name}", "", "| Device | I (uA) | gm UT / I | gms UT / I | vgs - vth (V) |",
                  "|---|---|---|---|---|"]
        lines += [f"| {device} | {i:.3f} | {gm:.3f} | {gms:.3f} | {vov:+.3f} |"
                  for device, (i, gm, gms, vov) in rows.items()]
        lines.append("")
    REPORT.write_text("\n".join(lines))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
