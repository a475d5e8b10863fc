"""Fit of the model's parameters on block results made here, with known Rx, gains and poles"""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from inspilo import model_fit  # noqa: E402

OMEGA = 2 * math.pi * 1e6

# known block: Rx falls as ISET^-0.9, each copy one pole whose delay falls with ISET
RX1_16, RX2_16 = 5.6e3, 4.6e3
GAINS = {"z1p": 1.002, "z1n": -1.004, "z1l": 0.998, "z2p": 0.917, "z2n": -1.006}
TAUS = {"z1p": 7e-9, "z1n": 8e-9, "z1l": 7.2e-9, "z2p": 5.5e-9, "z2n": 6.5e-9}
OUT_G = {"z1p": 0.006, "z1n": 0.007, "z1l": 0.0055, "z2p": 0.0075, "z2n": 0.0095}
OUT_C = {"z1p": 8.2, "z1n": 9.1, "z1l": 9.0, "z2p": 8.4, "z2n": 10.0}


def iset_ratio(code):
    return (36 + code) / 52


def rx(side, code):
    return (RX1_16 if side == 1 else RX2_16) * iset_ratio(code) ** -0.9


def tau(copy, code):
    return TAUS[copy] / iset_ratio(code)


def exccii_text(codes=(0, 16, 31), reactance_ohm=50.0, skip=None, garble=None, flip=None):
    lines = ["Circuit: exccii block"]
    for code in codes:
        lines.append(f"code {code}")
        for side in (1, 2):
            values = {f"rx{side}_kohm": rx(side, code) / 1e3, f"xx{side}_kohm": reactance_ohm / 1e3}
            for copy in (c for c in GAINS if c[1] == str(side)):
                a = GAINS[copy] / complex(1, OMEGA * tau(copy, code))
                values[f"{copy}_gain"] = a.real
                values[f"{copy}_quad"] = -a.imag if flip == copy else a.imag
            for name, value in values.items():
                if name == skip:
                    continue
                text = "abc" if name == garble else f"{value:.10g}"
                lines.append(f"{name} = {text}")
        for copy in GAINS:
            lines.append(f"g{copy}_us = {OUT_G[copy]}")
            lines.append(f"c{copy}_ff = {OUT_C[copy]}")
    return "\n".join(lines) + "\n"


def tdac_text(count=32, iref=1.02):
    weights = [0.0625, 0.125, 0.25, 0.5, 1.0]
    lines = []
    for code in range(count):
        ratio = 2.22 + sum(w for bit, w in enumerate(weights) if code >> bit & 1)
        lines.append(f"iset_ua = {ratio * iref:.10g}")
    lines += ["iset_code0_ua = 2.26", "ib1_ua = 6.1", "ib2_ua = 4.05",
              f"iref_ua = {iref}", "vref_v = 0.82"]
    return "\n".join(lines) + "\n"


CFILT = "c1_pf = 28.1\nc2_pf = 28.3\nratio = 0.993\n"


def fitted(**kwargs):
    exccii = model_fit.read_exccii(exccii_text(**kwargs))
    params, residual = model_fit.fit(exccii, model_fit.read_tdac(tdac_text()),
                                     model_fit.read_cfilt(CFILT), iref_ua=1.0)
    return params, residual


def at(params, prefix, code):
    u = math.log(iset_ratio(code))
    return params[f"{prefix}_0"] + params[f"{prefix}_1"] * u + params[f"{prefix}_2"] * u * u


@pytest.mark.parametrize("code", [0, 16, 31])
def test_rx_and_x_capacitance_at_each_code(code):
    params, _ = fitted()
    for side in (1, 2):
        r = rx(side, code)
        # the parallel form of R + jX
        expected_r = (r * r + 50.0 ** 2) / r
        expected_c = -50.0 / (r * r + 50.0 ** 2) / OMEGA
        assert math.exp(at(params, f"lnrx{side}", code)) == pytest.approx(expected_r, rel=1e-9)
        assert at(params, f"cx{side}", code) == pytest.approx(expected_c, rel=1e-6)


@pytest.mark.parametrize("code", [0, 16, 31])
def test_copy_gain_and_pole_at_each_code(code):
    params, _ = fitted()
    for copy in GAINS:
        short = copy[1:]
        assert at(params, f"g{short}", code) == pytest.approx(GAINS[copy], rel=1e-9)
        assert at(params, f"t{short}", code) == pytest.approx(tau(copy, code), rel=1e-9)


def test_rx_between_codes_follows_the_power_law():
    params, _ = fitted()
    # code 8 was not given to the fit: the quadratic in ln ISET must still be close
    assert math.exp(at(params, "lnrx1", 8)) == pytest.approx(rx(1, 8), rel=1e-3)


def test_a_quadrature_of_the_wrong_sign_gives_a_negative_pole():
    params, _ = fitted(flip="z1n")
    assert at(params, "t1n", 16) == pytest.approx(-TAUS["z1n"], rel=1e-9)
    good, _ = fitted()
    assert good["t1n_0"] > 0


def test_dac_weights_and_pedestals():
    params, residual = fitted()
    assert params["base"] == pytest.approx(2.22, abs=1e-9)
    for bit, weight in enumerate([0.0625, 0.125, 0.25, 0.5, 1.0]):
        assert params[f"w{bit}"] == pytest.approx(weight, abs=1e-9)
    assert residual < 1e-9
    assert params["ped1"] == pytest.approx(6.1 / 1.02)
    assert params["ped2"] == pytest.approx(4.05 / 1.02)
    assert params["iset_ref"] == pytest.approx(52 / 16 * 1e-6)


def test_outputs_and_capacitors():
    params, _ = fitted()
    assert params["gz1n"] == pytest.approx(0.007e-6)
    assert params["cz2n"] == pytest.approx(10.0e-15)
    assert params["c1"] == pytest.approx(28.1e-12)
    assert params["c2"] == pytest.approx(28.3e-12)


def test_copy_pole_known_values():
    gain, tau_s = model_fit.copy_pole(*_gq(-1.0, 10e-9))
    assert gain == pytest.approx(-1.0)
    assert tau_s == pytest.approx(10e-9)


def _gq(gain, tau_s):
    a = gain / complex(1, OMEGA * tau_s)
    return a.real, a.imag


@pytest.mark.parametrize("kwargs, message", [
    ({"codes": (0, 31)}, "no figures for code 16"),
    ({"skip": "z2p_quad"}, "expected one z2p_quad"),
    ({"garble": "rx1_kohm"}, "rx1_kohm = 'abc' is not a number"),
])
def test_bad_exccii_results_are_refused(kwargs, message):
    with pytest.raises(model_fit.FitError, match=message):
        model_fit.read_exccii(exccii_text(**kwargs))


def test_bad_tdac_and_cfilt_results_are_refused():
    with pytest.raises(model_fit.FitError, match="ISET at 32 codes, found 31"):
        model_fit.read_tdac(tdac_text(count=31))
    with pytest.raises(model_fit.FitError, match="expected one c2_pf"):
        model_fit.read_cfilt("c1_pf = 28.1\n")
    with pytest.raises(model_fit.FitError, match="c1_pf is nan"):
        model_fit.read_cfilt("c1_pf = nan\nc2_pf = 28\n")
    with pytest.raises(model_fit.FitError, match="is not positive"):
        model_fit.read_cfilt("c1_pf = -28\nc2_pf = 28\n")


def test_empty_block_result_is_refused():
    with pytest.raises(model_fit.FitError):
        model_fit.read_exccii("")


def test_model_top_keeps_the_loads_on_model_nodes():
    netlist = ("cw_nodea nodea VSS 120f\ncw_iin IIN VSS 250f\ncw_iset iset VSS 60f\n"
               "xcore VDD VSS vmid nodea IIN IIN nodea lpin bpin nodea iset exccii\n")
    top, left_out = model_fit.model_top(netlist, "m")
    assert "cw_nodea nodea VSS 1.2e-13" in top
    assert "cw_iin IIN VSS 2.5e-13" in top
    assert left_out == ["cw_iset"]
    with pytest.raises(model_fit.FitError, match="no cw_"):
        model_fit.model_top("xcore a b exccii\n", "m")
    with pytest.raises(model_fit.FitError, match="can't read"):
        model_fit.model_top("cw_a nodea VSS lots\n", "m")
