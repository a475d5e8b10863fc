#!/usr/bin/env python3
"""Model records: the trim over every code, and f0 of the 27 C code against temperature"""
import math
import os
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
from inspilo import measure, model_fit, model_runs, trim  # noqa: E402
from macro_ac import write_spiceinit  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
EXTRACTED = ROOT / "build/extracted"
WORK = ROOT / "build/model_records"
REPORT = ROOT / "doc/model_records.md"
DATA = ROOT / "doc/model_records.csv"
TEMPS = sorted(set(range(-40, 86, 5)) | {27})
WORKERS = int(os.environ.get("JOBS", "8"))


def corners():
    limits = tomllib.loads((ROOT / "signoff/inspilo.limits.toml").read_text())
    return {c["name"]: c for c in limits["corner"]}


def header(folder, corner, temp, vdd=None):
    models = PDK / "libs.tech/ngspice/models"
    process = corner["process"]
    passives = corner.get("res", "typ")
    vdd = corner["vdd"] if vdd is None else vdd
    text = f"""* {corner['name']} at {temp} C, {vdd} V
.lib {models / 'cornerMOSlv.lib'} mos_{process}
.lib {models / 'cornerMOShv.lib'} mos_{process}
.lib {models / 'cornerRES.lib'} res_{passives}
.lib {models / 'cornerCAP.lib'} cap_{corner.get('cap', 'typ')}
.lib {models / 'cornerHBT.lib'} hbt_{corner.get('hbt', 'typ')}
.lib {models / 'cornerDIO.lib'} dio_{process}
.include {models / 'sg13g2_bondpad.lib'}
.option method=gear reltol=1e-4 pivrel=1e-2
.temp {temp}
.param vdd={vdd}
"""
    path = Path(folder) / "header.spice"
    path.write_text(text)
    return path


def netlist(folder):
    path = Path(folder) / "cells.spice"
    parts = [(EXTRACTED / f"{cell}.spice").read_text() for cell in ("exccii", "tdac", "cfilt")]
    parts += [(ROOT / "build" / f"{cell}.spice").read_text() for cell in ("vmid", "iout")]
    path.write_text("\n".join(parts))
    return path


def prepare(name):
    folder = WORK / name
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, extra=[f"osdi {ROOT / 'build/inspilo.osdi'}"])
    return folder


def fitted(corner, temp, tag):
    folder = prepare(f"{corner['name']}_{tag}")
    head = header(folder, corner, temp)
    card, top, _, _, params = model_runs.fit(folder, head, netlist(folder), temp)
    return folder, head, card, top


def trim_over_codes(job):
    """Every code's f0, Q and LPO phase, and the production trim, on the model at a corner"""
    name, temp = job
    corner = corners()[name]
    temp = corner["temp"] if temp is None else temp
    try:
        folder, head, card, top = fitted(corner, temp, f"codes{temp:+d}")
        rows = []
        for code in range(32):
            f0, q = model_runs.f0_q(model_runs.sweep(folder, f"env_{code:02d}", head, card, top, code))
            freq, _, lpo = model_runs.sweep(folder, f"tester_{code:02d}", head, card, top, code,
                                            environment="tester.sp")
            phase = math.degrees(np.angle(np.interp(trim.TONE_HZ, freq, lpo)))
            rows.append((code, f0, q, phase))
        phases = {code: phase for code, _, _, phase in rows}
        result = trim.search(lambda code: phases[code], log=lambda text: None)
        return {"corner": name, "temp": temp, "rows": rows, "code": result.code,
                "residual_pct": result.residual_pct, "error": None}
    except (model_runs.RunError, model_fit.FitError, measure.MeasureError, trim.TrimError) as error:
        return {"corner": name, "temp": temp, "rows": [], "code": None, "residual_pct": None,
                "error": str(error)}


def f0_at(job):
    """f0 and Q of the model at one temperature and code"""
    name, temp, code = job
    corner = corners()[name]
    try:
        folder, head, card, top = fitted(corner, temp, f"t{temp:+d}")
        f0, q = model_runs.f0_q(model_runs.sweep(folder, "env", head, card, top, code))
        return name, temp, f0, q, None
    except (model_runs.RunError, model_fit.FitError, measure.MeasureError) as error:
        return name, temp, None, None, str(error)


def main():
    names = list(corners())
    missing = [cell for cell in ("exccii", "tdac", "cfilt") if not (EXTRACTED / f"{cell}.spice").exists()]
    missing += [f"build/{cell}.spice" for cell in ("vmid", "iout") if not (ROOT / "build" / f"{cell}.spice").exists()]
    if missing or not (ROOT / "build/inspilo.osdi").exists():
        sys.exit(f"model records: missing {', '.join(missing) or 'build/inspilo.osdi'} (make model-records builds them)")

    # trim every corner over all codes, at its own temperature and at 27 C
    print(f"trim over 32 codes at {', '.join(names)}, each at its own temperature and at 27 C", flush=True)
    at27 = [name for name in names if corners()[name]["temp"] != 27]
    with ProcessPoolExecutor(WORKERS) as pool:
        results = list(pool.map(trim_over_codes, [(name, None) for name in names] + [(name, 27) for name in at27]))
    trims = results[:len(names)]
    trims27 = [r for r in trims if r["temp"] == 27] + results[len(names):]
    trims27.sort(key=lambda r: names.index(r["corner"]))
    for result in results:
        print(f"  {result['corner']} at {result['temp']} C: code {result['code']}"
              + (f", error: {result['error']}" if result["error"] else ""), flush=True)

    # f0 of the 27 C code against temperature at each process corner
    jobs = [(r["corner"], temp, r["code"]) for r in trims27 if r["code"] is not None for temp in TEMPS]
    print(f"f0 against temperature: {len(jobs)} fits", flush=True)
    with ProcessPoolExecutor(WORKERS) as pool:
        drift = list(pool.map(f0_at, jobs))
    failed = [d for d in drift if d[4]]
    print(f"  {len(drift) - len(failed)} ran, {len(failed)} failed", flush=True)

    write(results, trims27, drift)
    print(f"wrote {REPORT.relative_to(ROOT)} and {DATA.relative_to(ROOT)}")
    return 1 if failed or any(r["error"] for r in results) else 0


def write(results, trims27, drift):
    lines = ["# Model records", "",
             "Generated by `make model-records` (scripts/model_records.py). Every figure comes from the",
             "Verilog-A model (model/inspilo.va), fitted at each point from the exccii, tdac and cfilt",
             "block benches on their extracted layouts, with vmid and iout left out of the model. The",
             "production trim (inspilo/trim.py) reads the LPO phase at 1.00 MHz into the tester load,",
             "f0 and Q are read on BPO with the photodiode and no input DC.", ""]

    lines += ["## Trim over every code", "",
              "| corner | temperature (C) | trim code | residual (%) | f0 at trim code (kHz) | Q at trim code | f0 at code 0 (kHz) | f0 at code 31 (kHz) |",
              "|---|---|---|---|---|---|---|---|"]
    for result in results:
        if result["error"]:
            lines.append(f"| {result['corner']} | {result['temp']} | failed: {result['error']} | | | | | |")
            continue
        rows = {code: (f0, q) for code, f0, q, _ in result["rows"]}
        f0, q = rows[result["code"]]
        lines.append(f"| {result['corner']} | {result['temp']} | {result['code']} | {result['residual_pct']:.2f} | "
                     f"{f0 / 1e3:.1f} | {q:.3f} | {rows[0][0] / 1e3:.1f} | {rows[31][0] / 1e3:.1f} |")

    lines += ["", "## f0 of the 27 C code against temperature", "",
              "Each process corner, with its own supply and passives, is trimmed at 27 C and held at that code.", "",
              "| corner | code | f0 at -40 C (kHz) | f0 at 27 C (kHz) | f0 at 85 C (kHz) | least (kHz) | most (kHz) | failed points |",
              "|---|---|---|---|---|---|---|---|"]
    for result in trims27:
        name = result["corner"]
        points = {temp: f0 for n, temp, f0, _, error in drift if n == name and not error}
        failed = [f"{temp} C" for n, temp, _, _, error in drift if n == name and error]
        if not points:
            lines.append(f"| {name} | {result['code']} | | | | | | all |")
            continue
        values = list(points.values())
        cell = lambda temp: f"{points[temp] / 1e3:.1f}" if temp in points else "failed"  # noqa: E731
        lines.append(f"| {name} | {result['code']} | {cell(-40)} | {cell(27)} | {cell(85)} | "
                     f"{min(values) / 1e3:.1f} | {max(values) / 1e3:.1f} | {', '.join(failed) or 'none'} |")
    errors = [(n, t, e) for n, t, _, _, e in drift if e]
    if errors:
        lines += ["", "Failed points:", ""] + [f"- {n} at {t} C: {e}" for n, t, e in errors]
    REPORT.write_text("\n".join(lines) + "\n")

    with open(DATA, "w") as out:
        out.write("# generated by scripts/model_records.py from the model\n")
        out.write("record,corner,code,temp_c,f0_hz,q,lpo_phase_deg\n")
        for result in results:
            for code, f0, q, phase in result["rows"]:
                out.write(f"code,{result['corner']},{code},{result['temp']},{f0:.2f},{q:.5f},{phase:.4f}\n")
        for name, temp, f0, q, error in drift:
            if not error:
                code = next(r["code"] for r in trims27 if r["corner"] == name)
                out.write(f"temperature,{name},{code},{temp},{f0:.2f},{q:.5f},\n")


if __name__ == "__main__":
    sys.exit(main())
