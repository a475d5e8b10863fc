"""Margin bench measurement tests"""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from margin import MarginError, device_nets, parse_cases, worst  # noqa: E402

NETLIST = """.subckt exccii VDD VSS Y X1
XMP1 sp1_s sp1 VDD VDD sg13_hv_pmos w=8u l=1u ng=2 m=1
XMN1 sn1_s sn1 VSS VSS sg13_hv_nmos w=4u l=1u ng=2 m=1
XMBNM tbn vbn VSS VSS sg13_hv_nmos w=0.5u l=10u ng=1 m=1
XDUM VSS VSS VSS VSS sg13_hv_nmos w=2.5u l=2u ng=1 m=1
.ends exccii
.subckt iout VDD VSS IN OUT
XMP3 DP PC XP1 VDD sg13_hv_pmos w=8u l=0.5u ng=4 m=1
.ends iout
"""


def show_block(values):
    names = " ".join(f"n.xdut.{path}.nsg1" for path in values)
    vds = " ".join(f"{pair[0]}" for pair in values.values())
    vdss = " ".join(f"{pair[1]}" for pair in values.values())
    return f"     device {names}\n        vds {vds}\n       vdss {vdss}\n"


def log_text(cases):
    text = "Circuit: margin\n"
    for label, values in cases:
        text += f"margin case: {label}\n" + show_block(values)
    return text


def make_cases(first, second):
    return [("code 0, input dc -1u", first), ("code 31, input dc 1u", second)]


# Known answer

@pytest.mark.parametrize("order", ["lpo_worst_first", "core_worst_first"])
def test_least_margin_over_cases_and_cells(order):
    core_low = {"xcore.xmp1": (0.30, 0.20), "xcore.xmn1": (0.50, 0.10), "xlpo.xmp3": (0.40, 0.10)}
    lpo_low = {"xcore.xmp1": (0.50, 0.20), "xcore.xmn1": (0.50, 0.10), "xlpo.xmp3": (0.15, 0.10)}
    cases = make_cases(lpo_low, core_low) if order == "lpo_worst_first" else make_cases(core_low, lpo_low)
    margin, case, path, pins = worst(parse_cases(log_text(cases)), device_nets(NETLIST))
    print(f"{order}: {margin:.3f} V at {case}, {path}")
    assert margin == pytest.approx(0.05)
    assert path == "xdut.xlpo.xmp3"
    assert pins == ("DP", "PC", "XP1")


def test_negative_margin_and_pmos_signs():
    values = {"xcore.xmp1": (-0.10, -0.25), "xcore.xmn1": (0.50, 0.10)}
    margin, _, path, _ = worst(parse_cases(log_text(make_cases(values, values))), device_nets(NETLIST))
    assert margin == pytest.approx(-0.15)
    assert path == "xdut.xcore.xmp1"


def test_triode_bias_devices_and_dummies_are_left_out():
    values = {"xcore.xmbnm": (0.01, 0.20), "xcore.xdum": (0.0, 0.08), "xcore.xmn1": (0.40, 0.10)}
    margin, _, path, _ = worst(parse_cases(log_text(make_cases(values, values))), device_nets(NETLIST))
    assert margin == pytest.approx(0.30)
    assert path == "xdut.xcore.xmn1"


def test_other_blocks_are_left_out():
    values = {"xdac.xmu0": (0.0, 0.2), "xcore.xmn1": (0.40, 0.10)}
    margin, _, path, _ = worst(parse_cases(log_text(make_cases(values, values))), device_nets(NETLIST))
    assert path == "xdut.xcore.xmn1"
    assert margin == pytest.approx(0.30)


# Bad input

def test_missing_vdss_fails():
    text = "margin case: code 0\n     device n.xdut.xcore.xmn1.nsg1\n        vds 0.4\n"
    with pytest.raises(MarginError, match="vdss missing"):
        worst(parse_cases(text), device_nets(NETLIST))


def test_garbled_row_fails():
    text = ("margin case: code 0\n     device n.xdut.xcore.xmn1.nsg1 n.xdut.xcore.xmp1.nsg1\n"
            "        vds 0.4\n")
    with pytest.raises(MarginError, match="unparsed"):
        parse_cases(text)


def test_no_case_fails():
    with pytest.raises(MarginError):
        worst(parse_cases("Circuit: margin\n"), device_nets(NETLIST))


def test_missing_log_fails_through_the_script(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "margin.py")], capture_output=True,
                          text=True, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    print(done.stderr)
    assert done.returncode == 1
    assert "run.log" in done.stderr and "margin_v" not in done.stdout


def test_wrong_case_count_fails_through_the_script(tmp_path):
    values = {"xcore.xmn1": (0.40, 0.10)}
    (tmp_path / "run.log").write_text(log_text(make_cases(values, values)))
    (tmp_path / "cells.spice").write_text(NETLIST)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "margin.py")], capture_output=True,
                          text=True, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert done.returncode == 1
    assert "4 expected" in done.stderr
