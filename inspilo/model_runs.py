"""Block benches, model fits and AC sweeps for the Verilog-A model"""
import subprocess
from pathlib import Path

import numpy as np

from inspilo import measure, model_fit, nodesets

ROOT = Path(__file__).resolve().parents[1]
MODEL_NAME = "inspilo_fit"


# Some fresh decks on the extracted core find no operating point
# (doc/failures/extracted-macro-operating-point.md). Such a deck is rerun once with ngspice's
# fallback transient operating point at 5 ns steps, which settles them at the cost of a few minutes.
SLOW_FALLBACK = "optran 1 1 1 5n 150u 0"


class RunError(RuntimeError):
    pass


def ngspice(folder, name, text):
    """Run one deck in the folder and return its output; any failure raises"""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or "simulation interrupted" in done.stdout.lower() \
            or "error" in done.stderr.lower():
        raise RunError(f"ngspice failed on {folder / name}.sp (see its log)")
    return log


def simulate(folder, name, text, log=print):
    """ngspice, and once more with the slow fallback if the deck finds no operating point"""
    try:
        return ngspice(folder, name, text)
    except RunError:
        log(f"  {name}: no operating point, rerun with a 5 ns fallback")
    if "set noaskquit\n" not in text:
        raise RunError(f"{name}: the deck has no control block to take the fallback")
    return ngspice(folder, f"{name}_slow", text.replace("set noaskquit\n", f"set noaskquit\n{SLOW_FALLBACK}\n", 1))


def block(folder, header, netlist, name):
    """A block bench with the given header and netlist in place of its own models"""
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:]]) + "\n"
    return ngspice(folder, f"block_{name}", text)


def fit(folder, header, netlist, temp_c):
    """Run the exccii, tdac and cfilt benches and fit the model at this corner

    Returns the .model card, the macro as the model (subcircuit text), the wire loads left out,
    the DAC fit's worst residual and the parameters."""
    iref_ua = (temp_c + 273.15) / 300.15   # the block benches' PTAT reference, 1 uA at 27 C
    exccii = model_fit.read_exccii(block(folder, header, netlist, "exccii"))
    tdac = model_fit.read_tdac(block(folder, header, netlist, "tdac"))
    cfilt = model_fit.read_cfilt(block(folder, header, netlist, "cfilt"))
    params, dac_residual = model_fit.fit(exccii, tdac, cfilt, iref_ua)
    card = model_fit.model_line(MODEL_NAME, params)
    top, left_out = model_fit.model_top((ROOT / "spice/inspilo.spice").read_text(), MODEL_NAME)
    return card, top, left_out, dac_residual, params


def conditions(at):
    """Lines that move the header's temperature and supply, for at = (temp_c, vdd_v)"""
    if at is None:
        return ""
    temp, vdd = at
    return f".temp {temp:g}\n.param vdd={vdd:g}"


def macro_deck(name, header, cells, top, code, source, control, environment="env.sp", seed=None, at=None):
    """A deck of the whole macro; at = (temp_c, vdd_v) moves the header's temperature and supply"""
    return f"""Inspilo {name} at code {code}
.include {header}
{conditions(at)}
{cells}
{top}
.include {ROOT / 'benches' / environment}
{f'.include {seed}' if seed else ''}
.param code={code} vac=0 vstart={{vdd}} tramp=1n iref27=1u
{source}
.control
set noaskquit
{control}
.endc
.end
"""


def tag(at):
    """File name part for a temperature and supply, empty for the header's own"""
    return "" if at is None else f"_{at[0]:+g}c_{at[1]:g}v"


def seed(folder, header, cells, top, code=16, dc=0.5e-6, start=None, log=print, at=None):
    """Node sets for the macro from one operating point, for later decks in the folder

    start is an earlier seed to begin from; the deck is rerun with the slow fallback if needed."""
    name = f"seed_{code:02d}_{int(round(dc * 1e9))}n{tag(at)}"
    text = macro_deck(name, header, cells, top, code, f"iin cath IIN dc {dc}",
                      f"op\nset filetype=ascii\nwrite {name}.raw", seed=start, at=at)
    simulate(folder, name, text, log)
    path = Path(folder) / f"{name}.spice"
    path.write_text(nodesets.lines(nodesets.read_voltages(Path(folder) / f"{name}.raw")))
    return path


# Set the photodiode's own current so that the pin takes exactly the net DC, because the shunt
# to the cathode bias adds about +0.1 uA. Two passes, since the pin moves a little with the source.
NET_DC_PASSES = """op
let source_dc = {dc} - (v(cath) - v(IIN)) / @rpd[resistance]
alter iin dc = source_dc
op
let source_dc = {dc} - (v(cath) - v(IIN)) / @rpd[resistance]
alter iin dc = source_dc
"""


def sweep(folder, name, header, cells, top, code, dc=0.0, environment="env.sp", points=400, seed=None,
          log=print, at=None, net_dc=False):
    """BPO and LPO over the input current, as (freq, bpo, lpo) complex arrays

    With net_dc, dc is the net DC into IIN rather than the photodiode source's own current."""
    if environment == "tester.sp":
        source = f"vsense src IIN 0\niin 0 src dc {dc} ac 1"
    else:
        source = f"iin cath IIN dc {dc} ac 1"
    control = f"ac dec {points} 200k 5meg\nwrdata {name}.dat i(vbpo) i(vlpo)"
    if net_dc:
        if environment == "tester.sp":
            raise ValueError("the tester's source has no shunt, so its DC is already the net DC")
        control = NET_DC_PASSES.format(dc=dc) + control
    simulate(folder, name, macro_deck(name, header, cells, top, code, source, control, environment, seed, at), log)
    data = np.loadtxt(Path(folder) / f"{name}.dat")
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5]


def f0_q(response):
    freq, bpo, lpo = response
    f0, q, _ = measure.bandpass_f0_q(freq, bpo, lpo)
    return f0, q
