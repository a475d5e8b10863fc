"""AC runs of the whole macro outside the sign-off"""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from inspilo.measure import peak_khz  # noqa: E402,F401

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
CELLS = ("exccii", "tdac", "cfilt", "vmid", "iout")


def write_spiceinit(folder, extra=()):
    """One thread, the kit's OSDI models and the project on the source path"""
    osdi = PDK / "libs.tech/ngspice/osdi"
    # the fallback transient operating point must outlast the vmid filter, as in signoff/inspilo.toml
    init = ["set num_threads=1", "set ng_nomodcheck", "optran 1 1 1 200n 300u 0", *extra,
            f"setcs sourcepath = ( $sourcepath {ROOT} )"]
    init += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (Path(folder) / ".spiceinit").write_text("\n".join(init) + "\n")


def run_ac(folder, code=16, temp=27, vdd=3.3, process="tt", passives="typ"):
    """BPO and LPO over IIN, as (freq, bpo, lpo) complex arrays"""
    models = PDK / "libs.tech/ngspice/models"
    write_spiceinit(folder)
    cells = "\n".join(f".include {ROOT / 'build' / (cell + '.spice')}" for cell in CELLS)
    deck = f"""Inspilo AC at {process}, {vdd} V, {temp} C, code {code}
.lib {models / 'cornerMOShv.lib'} mos_{process}
.lib {models / 'cornerRES.lib'} res_{passives}
.lib {models / 'cornerCAP.lib'} cap_{passives}
.temp {temp}
.param vdd={vdd}
{cells}
.include {ROOT / 'spice/inspilo.spice'}
.include {ROOT / 'benches/env.sp'}
.param code={code} vac=0 vstart={{vdd}} tramp=1n iref27=1u
iin cath IIN dc 0.5u ac 1
.option method=gear reltol=1e-4
.control
ac dec 100 10k 100meg
wrdata response.dat i(vbpo) i(vlpo)
.endc
.end
"""
    (folder / "ac.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "ac.sp"], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0 or not (folder / "response.dat").exists():
        raise SystemExit("ngspice failed:\n" + done.stdout[-2000:] + done.stderr[-2000:])
    data = np.loadtxt(folder / "response.dat")
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5]
