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

# a part is trimmed once on the tester, at 27 C and 3.3 V, at its own process and passives
TRIM_AT = (27.0, 3.3)

# input DC where f0 lies midway between 0 and 1 uA of residual DC
TRIM_DC = 0.7e-6

# net DC into IIN, the photodiode's shunt current included
JUDGE_DC = (-1e-6, 0.0, 1e-6)

# the field: every temperature and supply the part meets with the one code
FIELD_TEMPS = (-40.0, 27.0, 85.0)
FIELD_VDDS = (3.0, 3.3, 3.6)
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
def operating_point(code, dc, start=None, at=TRIM_AT):
    return model_runs.seed(RUN, HEADER, CELLS, TOP, code, dc, start, log, at)


# record one code under the tester's tone, at the tester's temperature and supply
def record(code, seed):
    name = f"code_{code:02d}"
    source = (f"vsense src IIN 0\n"
              f"iin 0 src dc {TRIM_DC} sin({TRIM_DC} {TONE_PEAK} {trim.TONE_HZ} 0 0 0)")
    control = (f"tran {RECORD_STEP} {SETTLE + RECORD}\n"
               f"linearize i(vsense) i(vlpo)\n"
               f"wrdata {name}.dat i(vsense) i(vlpo)")
    model_runs.simulate(RUN, name, model_runs.macro_deck(name, HEADER, CELLS, TOP, code, source, control,
                                                         "tester.sp", seed, TRIM_AT), log)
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
def sweep(code, dc, seed, environment="env.sp", at=TRIM_AT):
    name = f"ac_{Path(environment).stem}_{code:02d}_{int(round(dc * 1e9))}n{model_runs.tag(at)}"
    return model_runs.sweep(RUN, name, HEADER, CELLS, TOP, code, dc, environment, seed=seed, log=log, at=at,
                            net_dc=environment == "env.sp")


def response(code, dc, seed, at=TRIM_AT):
    freq, bpo, lpo = sweep(code, dc, seed, at=at)
    try:
        return measure.bandpass_f0_q(freq, bpo, lpo)
    except measure.MeasureError as error:
        raise trim.TrimError(f"{error} at code {code}, {at[0]:g} C, {at[1]:g} V") from None


# f0 and Q of the trimmed code at one temperature and supply, over the residual input DC
def judge(code, seed, at):
    if at != TRIM_AT:
        seed = operating_point(code, TRIM_DC, seed, at)
    points = []
    for dc in JUDGE_DC:
        f0, q, _ = response(code, dc, seed, at)
        log(f"  {at[0]:+g} C, {at[1]:g} V, {dc * 1e6:+.1f} uA DC: f0 {f0 / 1e3:.2f} kHz, Q {q:.4f}")
        points.append((f0, q))
    return points, seed


def corner_at():
    return float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])


def main():
    write_spiceinit(RUN)
    sample = os.environ.get("SIGNOFF_SEED") or ""
    own = corner_at()
    print(f"trim bench at {os.environ.get('SIGNOFF_CORNER', '?')}, seed {sample or 'none'}, "
          f"trimmed at {TRIM_AT[0]:g} C and {TRIM_AT[1]:g} V, judged at {own[0]:g} C and {own[1]:g} V")
    try:
        first = operating_point(16, SEED_DC)
        result = trim.search(lambda code: record(code, first), log=lambda text: log("  " + text))
        print(f"code = {result.code}")
        print(f"residual_pct = {result.residual_pct:.3f}")

        # distance of both codes of the final pair from the target, so that a near tie shows
        print(f"kept_error_deg = {result.error_deg:.3f}")
        print(f"other_code = {result.other_code}")
        print(f"other_error_deg = {result.other_error_deg:.3f}")

        # lag from x1 to the LPO pin into the tester's own load, at the photodiode's f0
        seed = operating_point(result.code, TRIM_DC, first)
        f0, _, _ = response(result.code, TRIM_DC, seed)
        freq, _, lpo = sweep(result.code, TRIM_DC, seed, "tester.sp")
        lag = -(math.degrees(np.angle(np.interp(f0, freq, lpo))) + 90.0)
        print(f"lp_lag_deg = {lag:.3f}")

        # judge the trimmed code at the corner's own temperature and supply
        judged = {own: judge(result.code, seed, own)}
        for f0, q in judged[own][0]:
            print(f"f0_khz = {f0 / 1e3:.2f}")
            print(f"q = {q:.4f}")

        # the same code over the field, AC sweeps only; the mismatch samples judge the corner alone
        if sample:
            return 0
        # Each point starts from a neighbour that differs in temperature or supply alone, because
        # a start from 27 C and 3.3 V fell back to the slow transient operating point at -40 C, 3.6 V.
        for temp in sorted(FIELD_TEMPS, key=lambda value: abs(value - TRIM_AT[0])):
            for vdd in sorted(FIELD_VDDS, key=lambda value: abs(value - TRIM_AT[1])):
                at = (temp, vdd)
                if at == TRIM_AT:
                    start = seed
                else:
                    start = judged[(temp, TRIM_AT[1])][1] if vdd != TRIM_AT[1] else judged[TRIM_AT][1]
                if at not in judged:
                    judged[at] = judge(result.code, start, at)
                for f0, q in judged[at][0]:
                    print(f"f0_field_khz = {f0 / 1e3:.2f}")
                    print(f"q_field = {q:.4f}")

        # Scale the field to a part that the trim leaves half a code low or high, by this part's
        # own residual and the step between the final pair, because a corner near a tie can round
        # either way.
        field = [f0 for points, _ in judged.values() for f0, _ in points]
        step_pct = abs(result.other_error_deg - result.error_deg) * trim.percent_per_degree()
        centred = 1 + result.residual_pct / 100
        print(f"code_step_pct = {step_pct:.3f}")
        print(f"f0_field_half_code_low_khz = {min(field) * (1 - step_pct / 200) / centred / 1e3:.2f}")
        print(f"f0_field_half_code_high_khz = {max(field) * (1 + step_pct / 200) / centred / 1e3:.2f}")
    except (trim.TrimError, model_runs.RunError, nodesets.NodesetError) as error:
        print(f"trim bench: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
