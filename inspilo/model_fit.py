"""Model parameters from the block benches"""
import math
import re

import numpy as np

OMEGA = 2 * math.pi * 1e6
CODES = (0, 16, 31)
COPIES = {"z1p": 1, "z1n": 1, "z1l": 1, "z2p": 2, "z2n": 2}
OUTPUTS = ("z1p", "z1n", "z2n")
UNITS = 16   # the exccii bench's ISET is (36 + code) / 16 of the reference

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SECTION = re.compile(r"^\s*code\s+(\S+)\s*$")


class FitError(ValueError):
    pass


def _number(name, text, source):
    try:
        value = float(text)
    except ValueError:
        raise FitError(f"{source}: {name} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FitError(f"{source}: {name} is {text}")
    return value


def figures(text, names, source):
    """Every printed value of the given names, in order, as {name: [values]}"""
    found = {name: [] for name in names}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in found:
            found[match.group(1)].append(_number(match.group(1), match.group(2), source))
    return found


def _one(found, name, source):
    values = found[name]
    if len(values) != 1:
        raise FitError(f"{source}: expected one {name}, found {len(values)}")
    return values[0]


def exccii_names():
    names = ["rx1_kohm", "xx1_kohm", "rx2_kohm", "xx2_kohm"]
    for copy in COPIES:
        names += [f"{copy}_gain", f"{copy}_quad", f"g{copy}_us", f"c{copy}_ff"]
    return names


def read_exccii(text, source="exccii bench"):
    """{code: {name: value}} for codes 0, 16 and 31"""
    names = exccii_names()
    sections, current = {}, None
    for line in text.splitlines():
        match = SECTION.match(line)
        if match:
            current = int(_number("code", match.group(1), source))
            if current in sections:
                raise FitError(f"{source}: code {current} printed twice")
            sections[current] = []
        elif current is not None:
            sections[current].append(line)
    result = {}
    for code in CODES:
        if code not in sections:
            raise FitError(f"{source}: no figures for code {code}")
        found = figures("\n".join(sections[code]), names, f"{source}, code {code}")
        result[code] = {name: _one(found, name, f"{source}, code {code}") for name in names}
    return result


def read_tdac(text, source="tdac bench"):
    found = figures(text, ["iset_ua", "ib1_ua", "ib2_ua", "iref_ua", "vref_v"], source)
    if len(found["iset_ua"]) != 32:
        raise FitError(f"{source}: expected ISET at 32 codes, found {len(found['iset_ua'])}")
    result = {name: _one(found, name, source) for name in ("ib1_ua", "ib2_ua", "iref_ua", "vref_v")}
    result["iset_ua"] = found["iset_ua"]
    if result["iref_ua"] <= 0:
        raise FitError(f"{source}: reference pin current {result['iref_ua']} uA is not positive")
    return result


def read_cfilt(text, source="cfilt bench"):
    found = figures(text, ["c1_pf", "c2_pf"], source)
    result = {name: _one(found, name, source) for name in ("c1_pf", "c2_pf")}
    for name, value in result.items():
        if value <= 0:
            raise FitError(f"{source}: {name} = {value} is not positive")
    return result


def copy_pole(gain, quad, omega=OMEGA):
    """(G, tau) of G / (1 + j omega tau) equal to gain + j quad at omega

    A copy is read against the current into its x terminal, as the exccii bench prints it."""
    if gain == 0:
        raise FitError("a copy with zero in-phase gain has no pole form")
    return gain + quad * quad / gain, -quad / (gain * omega)


def x_admittance(r_kohm, x_kohm, omega=OMEGA):
    """(Rx, Cx) of the parallel form 1/Rx + j omega Cx equal to 1 / (R + jX)

    Cx comes out negative where Zx is inductive. The parallel form keeps the current that the
    copies follow equal to the current into x."""
    z = complex(r_kohm, x_kohm) * 1e3
    if z.real <= 0:
        raise FitError(f"x impedance {r_kohm} + j{x_kohm} kOhm has no positive resistance")
    y = 1 / z
    return 1 / y.real, y.imag / omega


def quadratic(us, values):
    """(p0, p1, p2) with p0 + p1 u + p2 u^2 through the three points

    Each ISET-dependent parameter is such a quadratic in u = ln(ISET / ISET(16)) through codes
    0, 16 and 31 (ln Rx for the resistances)."""
    us = np.asarray(us, dtype=float)
    if len(set(us.tolist())) != 3:
        raise FitError(f"three distinct points needed, got u = {us.tolist()}")
    coeffs = np.linalg.solve(np.vander(us, 3, increasing=True), np.asarray(values, dtype=float))
    return tuple(float(c) for c in coeffs)


def fit_tdac(tdac):
    """Base and bit weights of ISET over the reference pin current, by least squares"""
    codes = np.arange(32)
    bits = (codes[:, None] >> np.arange(5)) & 1
    design = np.hstack([np.ones((32, 1)), bits])
    ratio = np.asarray(tdac["iset_ua"]) / tdac["iref_ua"]
    coeffs, *_ = np.linalg.lstsq(design, ratio, rcond=None)
    worst = float(np.max(np.abs(design @ coeffs - ratio)))
    params = {"base": coeffs[0]}
    params.update({f"w{bit}": coeffs[bit + 1] for bit in range(5)})
    params["ped1"] = tdac["ib1_ua"] / tdac["iref_ua"]
    params["ped2"] = tdac["ib2_ua"] / tdac["iref_ua"]
    params["vref"] = tdac["vref_v"]
    return {name: float(value) for name, value in params.items()}, worst


def fit(exccii, tdac, cfilt, iref_ua):
    """Model parameters for model/inspilo.va, and the worst residual of the DAC fit

    exccii, tdac, cfilt: what read_exccii, read_tdac and read_cfilt return; iref_ua: the
    reference that the exccii bench scaled its ISET from.
    """
    params, dac_residual = fit_tdac(tdac)
    params["iset_ref"] = (36 + 16) / UNITS * iref_ua * 1e-6
    us = [math.log((36 + code) / (36 + 16)) for code in CODES]

    for side in (1, 2):
        rx, cx = zip(*(x_admittance(exccii[c][f"rx{side}_kohm"], exccii[c][f"xx{side}_kohm"])
                       for c in CODES))
        for k, value in enumerate(quadratic(us, [math.log(r) for r in rx])):
            params[f"lnrx{side}_{k}"] = value
        for k, value in enumerate(quadratic(us, cx)):
            params[f"cx{side}_{k}"] = value

    for copy in COPIES:
        gains, taus = zip(*(copy_pole(exccii[c][f"{copy}_gain"], exccii[c][f"{copy}_quad"])
                            for c in CODES))
        short = copy[1:]   # z1p -> 1p
        for k, value in enumerate(quadratic(us, gains)):
            params[f"g{short}_{k}"] = value
        for k, value in enumerate(quadratic(us, taus)):
            params[f"t{short}_{k}"] = value

    for copy in OUTPUTS:
        params[f"g{copy}"] = exccii[16][f"g{copy}_us"] * 1e-6
        params[f"c{copy}"] = exccii[16][f"c{copy}_ff"] * 1e-15

    params["c1"] = cfilt["c1_pf"] * 1e-12
    params["c2"] = cfilt["c2_pf"] * 1e-12
    return params, dac_residual


WIRE = re.compile(r"^\s*(cw_\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9}


def wire_loads(netlist_text):
    """{name: (node, farads)} of the top level's cw_* capacitors"""
    loads = {}
    for line in netlist_text.splitlines():
        match = WIRE.match(line)
        if not match:
            continue
        name, node, ground, value = match.groups()
        if ground.upper() != "VSS":
            raise FitError(f"wire load {name} is not to VSS: {line.strip()}")
        number = re.fullmatch(r"([0-9.]+(?:e-?\d+)?)([fpn]?)", value.lower())
        if not number:
            raise FitError(f"wire load {name} has a value I can't read: {value}")
        loads[name.lower()] = (node, float(number.group(1)) * SUFFIX.get(number.group(2), 1.0))
    return loads


def model_line(name, params):
    """A .model card for the OSDI module"""
    body = " ".join(f"{key}={value:.9g}" for key, value in sorted(params.items()))
    return f".model {name} inspilo_model {body}"


# the model's nodes by their top-level names: its pins, node A and the mid-rail
MODEL_NODES = ("VDD", "VSS", "IIN", "LPO", "BPO", "IREF", "D0", "D1", "D2", "D3", "D4", "nodea", "vmid")


def model_top(netlist_text, model_name):
    """The macro as the model: a subcircuit inspilo with the top level's wire loads on the nodes
    that the model has, and the names of the loads it leaves out (on nodes inside other blocks)"""
    loads = wire_loads(netlist_text)
    if not loads:
        raise FitError("the top level has no cw_* wire loads")
    lines = [".subckt inspilo VDD VSS IIN LPO BPO IREF D0 D1 D2 D3 D4",
             f"nmacro {' '.join(MODEL_NODES)} {model_name}"]
    left_out = []
    known = {node.lower() for node in MODEL_NODES}
    for name, (node, farads) in sorted(loads.items()):
        if node.lower() in known:
            lines.append(f"{name} {node} VSS {farads:.6g}")
        else:
            left_out.append(name)
    lines.append(".ends inspilo")
    return "\n".join(lines) + "\n", left_out
