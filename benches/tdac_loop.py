#!/usr/bin/env python3
"""Share loop gain"""
import os
import re
import subprocess
import sys
from pathlib import Path

RUN = Path(os.environ["SIGNOFF_DIR"])
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]

DECK = """Inspilo tdac share loop gain, broken at the pass gate
.include {header}
.include {netlist}
.param code=16 iref27=1u
vsup VDD 0 dc {{vdd}}
.include {root}/benches/iref.sp
vd0 D0 0 dc 0
vd1 D1 0 dc 0
vd2 D2 0 dc 0
vd3 D3 0 dc 0
vd4 D4 0 dc {{vdd}}
viset ISET 0 dc {{vdd-0.85}}
vib1 IB1 0 dc 1.5
vib2 IB2 0 dc 1.5
xdut VDD 0 IREF D0 D1 D2 D3 D4 ISET IB1 IB2 tdac
.control
set noaskquit
op
ac dec 50 10 100meg
let loop = -v(xdut.vpass)/v(xdut.vpass_loop)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac loop_dc_db find loop_db at=10
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=unity_hz
let margin_deg = 180 + phase_deg
let unity_khz = unity_hz/1e3
echo "loop_dc_db = $&loop_dc_db"
echo "unity_khz = $&unity_khz"
echo "phase_margin_deg = $&margin_deg"
.endc
.end
"""


def break_loop(text):
    """Copy the netlist with the pass gate fed through a 1 GH / 1 F break"""
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if re.match(r"\s*\.subckt\s+tdac\s", line, re.I))
    end = next(i for i in range(start, len(lines)) if re.match(r"\s*\.ends", lines[i], re.I))

    # find the pass device by its gate on vpass and its source on vshare
    found = 0
    for i in range(start + 1, end):
        tokens = lines[i].split()
        if len(tokens) > 5 and tokens[0][0] in "xXmM" and tokens[2] == "vpass" and tokens[3] == "vshare":
            tokens[2] = "vpass_loop"
            lines[i] = " ".join(tokens)
            found += 1
    if found != 1:
        raise SystemExit(f"tdac loop bench: found {found} pass devices, expected one")

    # close the loop at DC only, and inject the tone on the gate side
    lines[end:end] = ["lbreak vpass vpass_loop 1e9", "cbreak vpass_loop loop_in 1",
                      "vloop loop_in 0 dc 0 ac 1"]
    return "\n".join(lines) + "\n"


def main():
    print(f"tdac loop gain at {os.environ.get('SIGNOFF_CORNER', '?')}", flush=True)
    netlist = RUN / "tdac_loop_netlist.spice"
    netlist.write_text(break_loop(Path(NETLIST).read_text()))
    deck = RUN / "tdac_loop.sp"
    deck.write_text(DECK.format(header=HEADER, netlist=netlist, root=Path.cwd()))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=RUN, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (RUN / "tdac_loop.log").write_text(log)
    if done.returncode != 0 or "error" in done.stderr.lower():
        print("tdac loop bench: ngspice failed, see tdac_loop.log", file=sys.stderr)
        return 1
    figures = re.findall(r"^(loop_dc_db|unity_khz|phase_margin_deg) = (\S+)$", log, re.M)
    if len(figures) != 3:
        print("tdac loop bench: a measure failed, see tdac_loop.log", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
