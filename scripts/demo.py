#!/usr/bin/env python3
"""Inspilo demo: band-pass and low-pass responses at tt"""
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
OSDI = PDK / "libs.tech/ngspice/osdi"
OUT = ROOT / "doc" / "response.png"


def run(folder):
    init = ["set num_threads=1", "set ng_nomodcheck", f"setcs sourcepath = ( $sourcepath {ROOT} )"]
    init += [f"osdi {OSDI / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    cells = "\n".join(f".include {ROOT / 'build' / (cell + '.spice')}" for cell in
                      ("exccii", "tdac", "cfilt", "vmid", "iout"))
    deck = f"""Inspilo demo at tt, mid code
.lib {MODELS / 'cornerMOShv.lib'} mos_tt
.lib {MODELS / 'cornerRES.lib'} res_typ
.lib {MODELS / 'cornerCAP.lib'} cap_typ
.temp 27
.param vdd=3.3
{cells}
.include {ROOT / 'spice/inspilo.spice'}
.include {ROOT / 'benches/env.sp'}
.param code=16 vac=0 vstart={{vdd}} tramp=1n iref27=1u
iin cath IIN dc 0.5u ac 1
.option method=gear reltol=1e-4
.control
ac dec 100 10k 100meg
wrdata response.dat i(vbpo) i(vlpo)
.endc
.end
"""
    (folder / "demo.sp").write_text(deck)
    print("demo: simulating the macro at tt, code 16")
    done = subprocess.run(["ngspice", "-b", "demo.sp"], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0 or not (folder / "response.dat").exists():
        sys.stderr.write(done.stdout[-2000:] + done.stderr[-2000:])
        raise SystemExit("demo: ngspice failed")
    return np.loadtxt(folder / "response.dat")


def plot(data):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq = data[:, 0]
    bpo = data[:, 1] + 1j * data[:, 2]
    lpo = data[:, 4] + 1j * data[:, 5]
    peak = np.argmax(np.abs(bpo))
    print(f"demo: band-pass peak {20 * np.log10(abs(bpo[peak])):.2f} dB at {freq[peak] / 1e3:.0f} kHz")

    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.2), dpi=100)
    magnitude.semilogx(freq, 20 * np.log10(np.abs(bpo)), label="BPO / IIN")
    magnitude.semilogx(freq, 20 * np.log10(np.abs(lpo)), label="LPO / IIN")
    magnitude.set_ylim(-50, 5)
    magnitude.set_ylabel("gain (dB)")
    magnitude.grid(True, which="both", alpha=0.3)
    magnitude.legend()
    magnitude.set_title("Inspilo at tt, code 16 (schematic, ngspice AC)")
    phase.semilogx(freq, np.degrees(np.unwrap(np.angle(bpo))), label="BPO")
    phase.semilogx(freq, np.degrees(np.unwrap(np.angle(lpo))), label="LPO")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    OUT.parent.mkdir(exist_ok=True)
    figure.savefig(OUT)
    print(f"demo: wrote {OUT.relative_to(ROOT)}")


if __name__ == "__main__":
    with tempfile.TemporaryDirectory() as folder:
        plot(run(Path(folder)))
