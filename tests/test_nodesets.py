"""Node sets read from ASCII raw files made here"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from inspilo import nodesets  # noqa: E402


def raw(folder, variables, values):
    lines = ["Title: seed", "Plotname: Operating Point", "Flags: real",
             f"No. Variables: {len(variables)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(variables)]
    lines += ["Values:", " 0\t" + "\n\t".join(values)]
    path = Path(folder) / "seed.raw"
    path.write_text("\n".join(lines) + "\n")
    return path


VARIABLES = [("v(xdut.nodea)", "voltage"), ("v(xdut.vmid)", "voltage"), ("iin", "voltage"),
             ("xdut.xcore.x1.n1#dint", "voltage"), ("vsup#branch", "current")]


def test_voltages_and_lines(tmp_path):
    path = raw(tmp_path, VARIABLES, ["1.4852", "1.4848", "1.4846", "0.2", "-6.9e-05"])
    voltages = nodesets.read_voltages(path)
    assert voltages["xdut.nodea"] == pytest.approx(1.4852)
    assert voltages["iin"] == pytest.approx(1.4846)
    assert "vsup#branch" not in voltages
    text = nodesets.lines(voltages)
    assert text == ".nodeset v(xdut.nodea)=1.4852\n.nodeset v(xdut.vmid)=1.4848\n"


def test_unequal_values_keep_their_nodes(tmp_path):
    path = raw(tmp_path, VARIABLES[:2], ["0.25", "2.5"])
    text = nodesets.lines(nodesets.read_voltages(path))
    assert "v(xdut.nodea)=0.25\n" in text
    assert "v(xdut.vmid)=2.5\n" in text


def test_nan_is_refused(tmp_path):
    path = raw(tmp_path, VARIABLES, ["nan", "1.4848", "1.4846", "0.2", "0"])
    with pytest.raises(nodesets.NodesetError, match="xdut.nodea"):
        nodesets.read_voltages(path)


def test_short_or_garbled_files_are_refused(tmp_path):
    path = raw(tmp_path, VARIABLES, ["1.4852", "1.4848"])
    with pytest.raises(nodesets.NodesetError, match="5 variables but 2 values"):
        nodesets.read_voltages(path)
    path.write_text("binary junk\n")
    with pytest.raises(nodesets.NodesetError, match="not an ASCII raw file"):
        nodesets.read_voltages(path)


def test_no_macro_node_is_refused(tmp_path):
    path = raw(tmp_path, [("iin", "voltage")], ["1.48"])
    with pytest.raises(nodesets.NodesetError, match="no node under xdut"):
        nodesets.lines(nodesets.read_voltages(path))


def test_dac_bit_slices_are_left_out(tmp_path):
    # the bit slices follow the code, so a seed taken at one code must not pin them at another
    variables = [("v(xdut.xdac.off0)", "voltage"), ("v(xdut.xdac.on4)", "voltage"),
                 ("v(xdut.xdac.s2)", "voltage"), ("v(xdut.xdac.n3)", "voltage"),
                 ("v(xdut.xdac.nib1)", "voltage"), ("v(xdut.xdac.vgate)", "voltage"),
                 ("v(xdut.xcore.n1)", "voltage")]
    path = raw(tmp_path, variables, ["3.3", "0", "1.9", "2.3", "0.39", "0.82", "1.1"])
    text = nodesets.lines(nodesets.read_voltages(path))
    assert text == (".nodeset v(xdut.xcore.n1)=1.1\n.nodeset v(xdut.xdac.nib1)=0.39\n"
                    ".nodeset v(xdut.xdac.vgate)=0.82\n")
    every = nodesets.lines(nodesets.read_voltages(path), leave_out=None)
    assert "v(xdut.xdac.off0)=3.3\n" in every and "v(xdut.xdac.n3)=2.3\n" in every
