"""Junction check parser"""
import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("check_junctions", ROOT / "scripts" / "check_junctions.py")
check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check)

GOOD = """
 PSP103VA: A simulator independent device loaded with OSDI
     device n.x1.xmp5.nsg13_hv_pm n.x1.xmn3.nsg13_hv_nm
      model x1.xmp5:sg13g2_hv_pmo x1.xmn3:sg13g2_hv_nmo
         as              1.36e-13               6.8e-13
         ad              1.36e-13               6.8e-13
         ps              1.4e-06                3.2e-06
         pd              1.4e-06                3.2e-06

 r3_cmc: A simulator independent device loaded with OSDI
     device         n.x1.xrb7.nr1
         as             ?????????
"""


def test_good_output_passes():
    devices = check.parse_show(GOOD)
    assert sorted(devices) == ["n.x1.xmn3.nsg13_hv_nm", "n.x1.xmp5.nsg13_hv_pm"]
    assert devices["n.x1.xmn3.nsg13_hv_nm"]["as"] == 6.8e-13
    assert check.problems(devices) == []


def test_zero_area_fails_in_either_column():
    for column in (0, 1):
        values = ["1.36e-13", "6.8e-13"]
        values[column] = "0"
        text = GOOD.replace("ad              1.36e-13               6.8e-13",
                            f"ad              {values[0]}               {values[1]}")
        found = check.problems(check.parse_show(text))
        assert len(found) == 1 and "ad = 0.0" in found[0]


def test_unreadable_value_fails():
    text = GOOD.replace("pd              1.4e-06                3.2e-06", "pd              1.4e-06                ?????????")
    found = check.problems(check.parse_show(text))
    assert found == ["n.x1.xmn3.nsg13_hv_nm: pd = None"]


def test_no_devices_fails():
    assert check.problems(check.parse_show("no PSP here")) == ["no PSP device found in the ngspice output"]
