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
from inspilo import trim  # noqa: E402
from macro_ac import write_spiceinit  # noqa: E402

ROOT = Path.cwd()
RUN = Path(os.environ["SIGNOFF_DIR"])
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]

TRIM_DC = 0.5e-6
TONE_PEAK = 0.5e-6
SETTLE = 5e-6
RECORD = 4e-6


def deck(title, code, source, control, environment="env.sp"):
    return f"""{title}
.include {HEADER}
.include {NETLIST}
.include {ROOT / 'spice/inspilo.spice'}
.include {ROOT / 'benches' / environment}
.param code={code} vac=0 vstart={{vdd}} tramp=1n iref27=1u
{source}
.option method=gear reltol=1e-4
.control
set noaskquit
{control}
.endc
.end
"""


def simulate(name, text):
    path = RUN / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=RUN, capture_output=True, text=True)
    (RUN / f"{name}.log").write_text(done.stdout + done.stderr)
    failed = done.returncode != 0 or "simulation interrupted" in done.stdout.lower()
    if failed or "error" in done.stderr.lower():
        raise trim.TrimError(f"ngspice failed on {path.name} (see {name}.log)")


# record one code under the tester's tone
def record(code):
    name = f"code_{code:02d}"
    source = (f"vsense src IIN 0\n"
              f"iin 0 src dc {TRIM_DC} sin({TRIM_DC} {TONE_PEAK} {trim.TONE_HZ} 0 0 0)")
    control = (f"tran 2n {SETTLE + RECORD}\n"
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


# AC sweep at the chosen code: f0 and Q from the BPO peak, LPO phase there
def sweep(code, dc):
    name = f"ac_{code:02d}_{int(round(dc * 1e9))}n"
    source = f"iin cath IIN dc {dc} ac 1"
    control = ("ac dec 400 200k 5meg\n"
               f"wrdata {name}.dat i(vbpo) i(vlpo)")
    simulate(name, deck(f"trim sweep at code {code}", code, source, control))
    data = np.loadtxt(RUN / f"{name}.dat")
    freq = data[:, 0]
    bpo = data[:, 1] + 1j * data[:, 2]
    lpo = data[:, 4] + 1j * data[:, 5]
    gain = np.abs(bpo)
    peak_index = int(np.argmax(gain))
    if peak_index in (0, len(gain) - 1):
        raise trim.TrimError(f"no band-pass peak inside the sweep at code {code}")

    # fit a parabola in log frequency around the peak
    around = slice(peak_index - 2, peak_index + 3)
    coeffs = np.polyfit(np.log(freq[around]), gain[around], 2)
    log_f0 = -coeffs[1] / (2 * coeffs[0])
    f0 = math.exp(log_f0)
    peak = np.polyval(coeffs, log_f0)

    # interpolate the -3 dB edges on each side
    half = peak / math.sqrt(2)
    low = np.interp(half, gain[:peak_index + 1], freq[:peak_index + 1])
    high = np.interp(-half, -gain[peak_index:], freq[peak_index:])
    lp_phase = math.degrees(np.angle(np.interp(f0, freq, lpo)))
    return f0, f0 / (high - low), lp_phase


def main():
    write_spiceinit(RUN)
    print(f"trim bench at {os.environ.get('SIGNOFF_CORNER', '?')}, seed {os.environ.get('SIGNOFF_SEED') or 'none'}")
    try:
        result = trim.search(record, lag_deg=trim.trim_lag_deg(), log=lambda text: print("  " + text))
        print(f"code = {result.code}")
        print(f"residual_pct = {result.residual_pct:.3f}")

        # judge the trimmed part with the photodiode, at both ends of the residual input DC
        for dc in (0.0, 1e-6):
            f0, q, lp_phase = sweep(result.code, dc)
            print(f"  at {dc * 1e6:.1f} uA DC")
            print(f"f0_khz = {f0 / 1e3:.2f}")
            print(f"q = {q:.4f}")
            print(f"lp_lag_deg = {-(lp_phase + 90.0):.3f}")
    except trim.TrimError as error:
        print(f"trim bench: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
