#!/usr/bin/env python3
"""Trim bench: production trim on the transistor-level macro"""
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from inspilo import measure, nodesets, trim  # noqa: E402
from macro_ac import write_spiceinit  # noqa: E402

ROOT = Path.cwd()
RUN = Path(os.environ["SIGNOFF_DIR"])
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]

# input DC where f0 lies midway between 0 and 1 uA of residual DC
TRIM_DC = 0.7e-6
TONE_PEAK = 0.5e-6
SETTLE = 5e-6
RECORD = 4e-6
# 5 ns steps read the LPO phase within 0.04 degrees of 2 ns steps (tt, code 14, extracted core)
# in a third of the time
RECORD_STEP = 5e-9


NODESETS = RUN / "nodesets.spice"


def deck(title, code, source, control, environment="env.sp"):
    seed = f".include {NODESETS}" if NODESETS.exists() else ""
    return f"""{title}
.include {HEADER}
.include {NETLIST}
.include {ROOT / 'spice/inspilo.spice'}
.include {ROOT / 'benches' / environment}
{seed}
.param code={code} vac=0 vstart={{vdd}} tramp=1n iref27=1u
{source}
.option method=gear reltol=1e-4 pivrel=1e-2
.control
set noaskquit
{control}
.endc
.end
"""


# Some fresh decks find no operating point (doc/failures/extracted-macro-operating-point.md). Rerun
# such a deck once with ngspice's fallback transient operating point at 5 ns steps, which settles
# them at the cost of a few minutes.
SLOW_FALLBACK = "optran 1 1 1 5n 150u 0"


def run_deck(name, text):
    path = RUN / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=RUN, capture_output=True, text=True)
    (RUN / f"{name}.log").write_text(done.stdout + done.stderr)
    failed = done.returncode != 0 or "simulation interrupted" in done.stdout.lower()
    return not (failed or "error" in done.stderr.lower())


def simulate(name, text):
    if run_deck(name, text):
        return
    print(f"  {name}: no operating point, rerun with a 5 ns fallback", flush=True)
    if not run_deck(f"{name}_slow", text.replace("set noaskquit\n", f"set noaskquit\n{SLOW_FALLBACK}\n", 1)):
        raise trim.TrimError(f"ngspice failed on {name}.sp and {name}_slow.sp (see their logs)")


# Seed later decks from an operating point at the trim's DC. A seed holds across the input DC
# but not across codes, so the judging sweeps get one at the trimmed code.
def seed_operating_point(code):
    name = f"seed_{code:02d}"
    source = f"iin cath IIN dc {TRIM_DC}"
    control = f"op\nset filetype=ascii\nwrite {name}.raw"
    simulate(name, deck(f"trim seed at code {code}", code, source, control))
    NODESETS.write_text(nodesets.lines(nodesets.read_voltages(RUN / f"{name}.raw")))


# record one code under the tester's tone
def record(code):
    name = f"code_{code:02d}"
    source = (f"vsense src IIN 0\n"
              f"iin 0 src dc {TRIM_DC} sin({TRIM_DC} {TONE_PEAK} {trim.TONE_HZ} 0 0 0)")
    control = (f"tran {RECORD_STEP} {SETTLE + RECORD}\n"
               f"linearize i(vsense) i(vlpo)\n"
               f"wrdata {name}.dat i(vsense) i(vlpo)")
    simulate(name, deck(f"trim record at code {code}", code, source, control, "tester.sp"))
    data = np.loadtxt(RUN / f"{name}.dat")
    keep = data[:, 0] >= SETTLE
    csv = RUN / f"{name}.csv"
    with open(csv, "w") as out:
        out.write("# trim bench record, transistor-level macro\n")
        out.write(",".join(trim.HEADER) + "\n")
        for t, iin, lpo in zip(data[keep, 0], data[keep, 1], data[keep, 3]):
            out.write(f"{t:.12e},{iin:.12e},{lpo:.12e}\n")
    return trim.tone_phase_deg(trim.read_record(csv))


# AC sweep at the chosen code, in the photodiode or the tester environment
def sweep(code, dc, environment="env.sp"):
    name = f"ac_{Path(environment).stem}_{code:02d}_{int(round(dc * 1e9))}n"
    if environment == "tester.sp":
        source = f"vsense src IIN 0\niin 0 src dc {dc} ac 1"
    else:
        source = f"iin cath IIN dc {dc} ac 1"
    control = ("ac dec 400 200k 5meg\n"
               f"wrdata {name}.dat i(vbpo) i(vlpo)")
    simulate(name, deck(f"trim sweep at code {code}", code, source, control, environment))
    data = np.loadtxt(RUN / f"{name}.dat")
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5]


def response(code, dc):
    freq, bpo, lpo = sweep(code, dc)
    try:
        return measure.bandpass_f0_q(freq, bpo, lpo)
    except measure.MeasureError as error:
        raise trim.TrimError(f"{error} at code {code}") from None


def main():
    write_spiceinit(RUN)
    print(f"trim bench at {os.environ.get('SIGNOFF_CORNER', '?')}, seed {os.environ.get('SIGNOFF_SEED') or 'none'}")
    try:
        seed_operating_point(16)
        result = trim.search(record, log=lambda text: print("  " + text))
        print(f"code = {result.code}")
        print(f"residual_pct = {result.residual_pct:.3f}")

        # lag from x1 to the LPO pin into the tester's own load, at the photodiode's f0
        seed_operating_point(result.code)
        f0, _, _ = response(result.code, TRIM_DC)
        freq, _, lpo = sweep(result.code, TRIM_DC, "tester.sp")
        lag = -(math.degrees(np.angle(np.interp(f0, freq, lpo))) + 90.0)
        print(f"lp_lag_deg = {lag:.3f}")

        # judge the trimmed part with the photodiode, over the residual input DC
        for dc in (-1e-6, 0.0, 1e-6):
            f0, q, _ = response(result.code, dc)
            print(f"  at {dc * 1e6:+.1f} uA DC")
            print(f"f0_khz = {f0 / 1e3:.2f}")
            print(f"q = {q:.4f}")
    except (trim.TrimError, nodesets.NodesetError) as error:
        print(f"trim bench: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
