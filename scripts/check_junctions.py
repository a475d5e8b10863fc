#!/usr/bin/env python3
"""Junction areas as ngspice sees them"""
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from macro_ac import CELLS, PDK, ROOT, write_spiceinit  # noqa: E402
KEYS = ("as", "ad", "ps", "pd")


def parse_show(text):
    """Map each PSP device to its junction values from the text of 'show'"""
    devices = {}
    for block in re.split(r"\n\s*\n", text):
        if "PSP103" not in block:
            continue
        names = []
        for line in block.splitlines():
            words = line.split()
            if not words:
                continue
            if words[0] == "device":
                names = words[1:]
                for name in names:
                    devices.setdefault(name, {})
            elif words[0] in KEYS and names:
                for name, value in zip(names, words[1:]):
                    try:
                        devices[name][words[0]] = float(value)
                    except ValueError:
                        devices[name][words[0]] = None
    return devices


def problems(devices):
    found = []
    if not devices:
        found.append("no PSP device found in the ngspice output")
    for name, values in sorted(devices.items()):
        for key in KEYS:
            value = values.get(key)
            if value is None or value <= 0:
                found.append(f"{name}: {key} = {value}")
    return found


def show_macro(folder):
    write_spiceinit(folder, extra=("set width=400",))
    models = PDK / "libs.tech/ngspice/models"
    cells = "\n".join(f".include {ROOT / 'build' / (cell + '.spice')}" for cell in CELLS)
    deck = f"""junction areas of the macro
.lib {models / 'cornerMOShv.lib'} mos_tt
.lib {models / 'cornerRES.lib'} res_typ
.lib {models / 'cornerCAP.lib'} cap_typ
.param vdd=3.3
{cells}
.include {ROOT / 'spice/inspilo.spice'}
.include {ROOT / 'benches/env.sp'}
.param code=16 vac=0 vstart={{vdd}} tramp=1n iref27=1u
iin cath IIN dc 0.5u
.control
op
show all : as ad ps pd
.endc
.end
"""
    (folder / "junctions.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "junctions.sp"], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit("check_junctions: ngspice failed:\n" + done.stdout[-1500:] + done.stderr[-1500:])
    return done.stdout


def main():
    with tempfile.TemporaryDirectory() as folder:
        devices = parse_show(show_macro(Path(folder)))
    found = problems(devices)
    if found:
        print("check_junctions: FAIL", file=sys.stderr)
        for line in found:
            print("  " + line, file=sys.stderr)
        return 1
    print(f"check_junctions: {len(devices)} MOS devices, every as, ad, ps and pd above zero")
    return 0


if __name__ == "__main__":
    sys.exit(main())
