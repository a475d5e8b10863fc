"""Netlist check tests"""
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "check_netlist.py"
TOP = ROOT / "spice" / "inspilo.spice"
spec = importlib.util.spec_from_file_location("check_netlist", SCRIPT)
check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check)

LEAF = """** small leaf
.subckt vmid VDD VSS VMID
*.PININFO VDD:B VSS:B VMID:B
XR1 VDD mid VSS rhigh w=0.5e-6 l=77.1e-6 m=1 b=0
XR2 mid VSS VSS rhigh w=0.5e-6 l=77.1e-6 m=1 b=0
XC1 mid VSS cap_cmim w=25.8e-6 l=25.8e-6 m=1
XMN VMID mid VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
XMP VMID mid VDD VDD sg13_hv_pmos w=4u l=1u
+ ng=2 m=1
XRL VMID VSS VSS rppd w=0.5e-6 l=10e-6 m=1 b=0
.ends
"""


def run_check(*paths):
    completed = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                               capture_output=True, text=True, timeout=60)
    print(f"check_netlist: exit {completed.returncode}")
    print(completed.stdout + completed.stderr)
    return completed


def planted(tmp_path, text, line, before=".ends"):
    lines = text.splitlines()
    index = max(number for number, item in enumerate(lines) if item.startswith(before))
    lines.insert(index, line)
    path = tmp_path / "planted.spice"
    path.write_text("\n".join(lines) + "\n")
    return path, index + 1


def expect_failure(path, number, *words):
    completed = run_check(path)
    assert completed.returncode == 1
    assert f"{path}: FAIL" in completed.stderr
    assert "netlist checked" not in completed.stdout
    assert f"line {number}:" in completed.stderr
    for word in words:
        assert word in completed.stderr
    return completed


# Clean netlists

def test_clean_leaf_passes(tmp_path):
    path = tmp_path / "vmid.spice"
    path.write_text(LEAF)
    completed = run_check(path)
    assert completed.returncode == 0
    assert f"{path}: netlist checked, 6 elements" in completed.stdout


def test_top_level_passes():
    completed = run_check(TOP)
    assert completed.returncode == 0
    assert "netlist checked, 15 elements" in completed.stdout


def test_wire_load_list_matches_top_level():
    names = {line.split()[0].lower() for line in TOP.read_text().splitlines() if line.lower().startswith("c")}
    assert names == check.WIRE_LOADS


# One planted element of each kind

def test_voltage_source_fails(tmp_path):
    path, number = planted(tmp_path, LEAF, "vbias mid VSS 1.65")
    expect_failure(path, number, "V element vbias")


def test_b_source_fails(tmp_path):
    path, number = planted(tmp_path, LEAF, "B1 VMID VSS i=1u*v(mid)")
    expect_failure(path, number, "B element B1")


def test_plain_resistor_fails(tmp_path):
    path, number = planted(tmp_path, LEAF, "R1 VMID VSS 10k")
    expect_failure(path, number, "R element R1")


def test_e_source_fails(tmp_path):
    path, number = planted(tmp_path, LEAF, "E1 VMID VSS mid VSS 1")
    expect_failure(path, number, "E element E1")


def test_unknown_subcircuit_fails(tmp_path):
    path, number = planted(tmp_path, LEAF, "Xbuf mid VMID VDD VSS ideal_buffer")
    expect_failure(path, number, "ideal_buffer is neither a kit device nor a project cell")


def test_extra_capacitor_on_top_level_fails(tmp_path):
    path, number = planted(tmp_path, TOP.read_text(), "cw_extra nodea VSS 20f")
    expect_failure(path, number, "C element cw_extra")


def test_multiplied_own_cell_fails(tmp_path):
    path, number = planted(tmp_path, TOP.read_text(), "xlpo2 VDD VSS lpin LPO iout m=2")
    expect_failure(path, number, "m= on own cell iout")


def test_low_voltage_device_fails(tmp_path):
    path, number = planted(tmp_path, LEAF, "XMLV VMID mid VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1")
    expect_failure(path, number, "low-voltage device sg13_lv_nmos")


@pytest.mark.parametrize("line", [
    "I1 VDD mid 1u", "F1 VMID VSS vsense 2", "G1 VMID VSS mid VSS 1m", "H1 VMID VSS vsense 1k",
    "L1 VMID VSS 1u", "D1 mid VSS dmod", "Q1 VMID mid VSS npn", "M1 VMID mid VSS VSS nmos w=1u l=1u",
    "K1 L1 L2 0.9", "T1 VMID VSS mid VSS z0=50 td=1n", "A1 mid VMID amp", "S1 VMID VSS mid VSS sw",
    "W1 VMID VSS vsense sw", "C9 mid VSS 1p",
], ids=lambda line: line[0])
def test_other_elements_fail(tmp_path, line):
    path, number = planted(tmp_path, LEAF, line)
    expect_failure(path, number, f"{line[0]} element {line.split()[0]}")


# Hidden or misplaced elements

def test_element_on_continuation_lines_fails(tmp_path):
    path, number = planted(tmp_path, LEAF, "vbias mid\n+ VSS 1.65")
    expect_failure(path, number, "V element vbias")


def test_element_after_inline_comment_fails(tmp_path):
    path, number = planted(tmp_path, LEAF, "R1 VMID VSS 10k ; load")
    expect_failure(path, number, "R element R1")


def test_upper_case_kit_device_passes(tmp_path):
    path, _ = planted(tmp_path, LEAF, "XMN2 VMID mid VSS VSS SG13_HV_NMOS W=2u L=1u NG=1 M=1")
    assert run_check(path).returncode == 0


def test_wire_load_in_a_leaf_fails(tmp_path):
    path, number = planted(tmp_path, LEAF, "cw_iin VMID VSS 250f")
    expect_failure(path, number, "wire load cw_iin outside inspilo")


def test_include_fails(tmp_path):
    path, number = planted(tmp_path, LEAF, ".include ideal.spice")
    expect_failure(path, number, ".include is not allowed")


def test_element_outside_subckt_fails(tmp_path):
    path = tmp_path / "outside.spice"
    path.write_text(LEAF + "vbias VMID VSS 1.65\n")
    expect_failure(path, 12, "outside any .subckt")


# MOS checks

@pytest.mark.parametrize("line, words", [
    ("XMA VMID mid VSS VSS sg13_hv_nmos l=1u ng=1 m=1", "w missing"),
    ("XMA VMID mid VSS VSS sg13_hv_nmos w=1u ng=1 m=1", "l missing"),
    ("XMA VMID mid VSS VSS sg13_hv_pmos w=1u l=1u m=1", "ng missing"),
    ("XMA VMID mid VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0 m=1", "as=0 given"),
    ("XMA VMID mid VSS VSS sg13_hv_nmos w=1u l=1u ng=1 pd=0u m=1", "pd=0 given"),
    ("XMA VMID mid VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=2", "m other than 1 on a MOS"),
    ("XMA VMID mid VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ad={area} m=1", "ad={area} is not a number"),
], ids=["no w", "no l", "no ng", "as zero", "pd zero", "m of 2", "ad expression"])
def test_mos_rules(tmp_path, line, words):
    path, number = planted(tmp_path, LEAF, line)
    expect_failure(path, number, words)


def test_nonzero_junction_areas_pass(tmp_path):
    line = "XMA VMID mid VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=1p ad=1.36e-13 m=1"
    path, _ = planted(tmp_path, LEAF, line)
    assert run_check(path).returncode == 0


# Broken files

def test_no_subckt_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing\n")
    completed = run_check(path)
    assert completed.returncode == 1
    assert "no .subckt line" in completed.stderr


def test_missing_ends_fails(tmp_path):
    path = tmp_path / "open.spice"
    path.write_text(LEAF.replace(".ends\n", ""))
    completed = run_check(path)
    assert completed.returncode == 1
    assert ".subckt vmid has no .ends" in completed.stderr


def test_empty_subckt_fails(tmp_path):
    path = tmp_path / "hollow.spice"
    path.write_text(".subckt vmid VDD VSS VMID\n.ends\n")
    completed = run_check(path)
    assert completed.returncode == 1
    assert "holds no element" in completed.stderr


def test_missing_file_fails(tmp_path):
    completed = run_check(tmp_path / "absent.spice")
    assert completed.returncode == 1
    assert "absent.spice: FAIL" in completed.stderr


def test_no_file_given_fails():
    assert run_check().returncode == 2


def test_every_file_is_checked(tmp_path):
    bad, _ = planted(tmp_path, LEAF, "R1 VMID VSS 10k")
    completed = run_check(bad, TOP)
    assert completed.returncode == 1
    assert f"{TOP}: netlist checked" in completed.stdout
    assert f"{bad}: FAIL" in completed.stderr
