#!/usr/bin/env python3
"""Trim bench: production trim on the transistor-level macro"""
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from inspilo import measure, model_runs, nodesets, trim  # noqa: E402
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

CELLS = f".include {NETLIST}"
TOP = f".include {ROOT / 'spice/inspilo.spice'}"

# The first operating point is taken at 1 uA of input DC, where it converges from zero on the
# extracted core in all but one (tt sample 9, rerun with the slow fallback) of the 23 sign-off
# trims, while between 0 and 0.4 uA it often does not
# (doc/failures/extracted-macro-operating-point.md). Its node sets seed every record, and an
# operating point of the trimmed code at the trim's DC seeds the judging sweeps.
SEED_DC = 1e-6


def log(text):
    print(text, flush=True)


# node sets from an operating point with the photodiode, from an earlier seed if one is given
def operating_point(code, dc, start=None):
    return model_runs.seed(RUN, HEADER, CELLS, TOP, code, dc, start, log)


# record one code under the tester's tone
def record(code, seed):
    name = f"code_{code:02d}"
    source = (f"vsense src IIN 0\n"
              f"iin 0 src dc {TRIM_DC} sin({TRIM_DC} {TONE_PEAK} {trim.TONE_HZ} 0 0 0)")
    control = (f"tran {RECORD_STEP} {SETTLE + RECORD}\n"
               f"linearize i(vsense) i(vlpo)\n"
               f"wrdata {name}.dat i(vsense) i(vlpo)")
    model_runs.simulate(RUN, name, model_runs.macro_deck(name, HEADER, CELLS, TOP, code, source, control,
                                                         "tester.sp", seed), log)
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
def sweep(code, dc, seed, environment="env.sp"):
    name = f"ac_{Path(environment).stem}_{code:02d}_{int(round(dc * 1e9))}n"
    return model_runs.sweep(RUN, name, HEADER, CELLS, TOP, code, dc, environment, seed=seed, log=log)


def response(code, dc, seed):
    freq, bpo, lpo = sweep(code, dc, seed)
    try:
        return measure.bandpass_f0_q(freq, bpo, lpo)
    except measure.MeasureError as error:
        raise trim.TrimError(f"{error} at code {code}") from None


def main():
    write_spiceinit(RUN)
    print(f"trim bench at {os.environ.get('SIGNOFF_CORNER', '?')}, seed {os.environ.get('SIGNOFF_SEED') or 'none'}")
    try:
        seed = operating_point(16, SEED_DC)
        result = trim.search(lambda code: record(code, seed), log=lambda text: log("  " + text))
        print(f"code = {result.code}")
        print(f"residual_pct = {result.residual_pct:.3f}")

        # lag from x1 to the LPO pin into the tester's own load, at the photodiode's f0
        seed = operating_point(result.code, TRIM_DC, seed)
        f0, _, _ = response(result.code, TRIM_DC, seed)
        freq, _, lpo = sweep(result.code, TRIM_DC, seed, "tester.sp")
        lag = -(math.degrees(np.angle(np.interp(f0, freq, lpo))) + 90.0)
        print(f"lp_lag_deg = {lag:.3f}")

        # judge the trimmed part with the photodiode, over the residual input DC
        for dc in (-1e-6, 0.0, 1e-6):
            f0, q, _ = response(result.code, dc, seed)
            print(f"  at {dc * 1e6:+.1f} uA DC")
            print(f"f0_khz = {f0 / 1e3:.2f}")
            print(f"q = {q:.4f}")
    except (trim.TrimError, model_runs.RunError, nodesets.NodesetError) as error:
        print(f"trim bench: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
