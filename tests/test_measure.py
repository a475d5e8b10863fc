"""Band-pass measurement tests"""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from inspilo.measure import MeasureError, bandpass_f0_q, peak_khz  # noqa: E402


def log_grid(start, stop, per_decade):
    count = int(round(per_decade * math.log10(stop / start)))
    return start * 10 ** (np.arange(count + 1) / per_decade)


# trim bench sweep and macro AC sweep
TRIM_GRID = log_grid(200e3, 5e6, 400)
MACRO_GRID = log_grid(10e3, 100e6, 100)


def biquad(freq, f0, q, lag_deg=0.0, gain=1.0):
    s = 1j * freq / f0
    denominator = s * s + s / q + 1
    bandpass = gain * (s / q) / denominator
    lowpass = np.exp(-1j * math.radians(lag_deg)) / denominator
    return bandpass, lowpass


def off_grid(freq, f0):
    nearest = np.min(np.abs(np.log(freq / f0)))
    step = np.log(freq[1] / freq[0])
    return nearest / step


# Known answers

@pytest.mark.parametrize("q", [0.7, 1.0, 1.4])
@pytest.mark.parametrize("f0", [1.0e6, 1.0037e6, 987.3e3, 701.1e3, 1.2345e6])
def test_bandpass_known_f0_and_q(f0, q):
    bandpass, lowpass = biquad(TRIM_GRID, f0, q)
    measured_f0, measured_q, lp_phase = bandpass_f0_q(TRIM_GRID, bandpass, lowpass)
    print(f"f0 {f0 / 1e3:.1f} kHz ({off_grid(TRIM_GRID, f0):.2f} step off the grid), Q {q}: "
          f"measured {measured_f0 / 1e3:.3f} kHz, Q {measured_q:.4f}, LP phase {lp_phase:.3f} deg")
    assert measured_f0 == pytest.approx(f0, rel=2e-4)
    assert measured_q == pytest.approx(q, rel=1e-3)
    assert lp_phase == pytest.approx(-90.0, abs=0.05)


def test_grids_put_f0_off_grid():
    assert 0.2 < off_grid(TRIM_GRID, 1.0037e6) < 0.5
    assert 0.2 < off_grid(MACRO_GRID, 1.0087e6) < 0.5


@pytest.mark.parametrize("lag", [0.0, 6.62, 15.0])
def test_bandpass_lp_phase_carries_lag(lag):
    bandpass, lowpass = biquad(TRIM_GRID, 1.0037e6, 1.0, lag_deg=lag)
    lp_phase = bandpass_f0_q(TRIM_GRID, bandpass, lowpass)[2]
    print(f"lag {lag} deg: LP phase {lp_phase:.3f} deg")
    assert lp_phase == pytest.approx(-90.0 - lag, abs=0.05)


def test_bandpass_q_ignores_gain():
    bandpass, lowpass = biquad(TRIM_GRID, 1.0037e6, 1.0, gain=0.9)
    assert bandpass_f0_q(TRIM_GRID, bandpass, lowpass)[1] == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("q", [0.7, 1.0, 1.4])
@pytest.mark.parametrize("f0", [1.0e6, 1.0087e6, 987.3e3, 33.3e3, 21.7e6])
def test_peak_known_f0(f0, q):
    bandpass, _ = biquad(MACRO_GRID, f0, q)
    measured = peak_khz(MACRO_GRID, bandpass)
    print(f"f0 {f0 / 1e3:.1f} kHz, Q {q}: peak at {measured:.3f} kHz")
    assert measured == pytest.approx(f0 / 1e3, rel=2e-4)


def test_peak_is_shared_with_the_macro_runs():
    sys.path.insert(0, str(ROOT / "scripts"))
    import macro_ac
    assert macro_ac.peak_khz is peak_khz


# No peak inside the sweep

@pytest.mark.parametrize("f0", [100e3, 201e3, 4.98e6, 10e6])
def test_bandpass_refuses_peak_at_sweep_end(f0):
    bandpass, lowpass = biquad(TRIM_GRID, f0, 1.0)
    with pytest.raises(MeasureError, match="no band-pass peak inside the sweep"):
        bandpass_f0_q(TRIM_GRID, bandpass, lowpass)


@pytest.mark.parametrize("f0, side", [(300e3, "below"), (3.5e6, "above")])
def test_bandpass_refuses_edge_outside_sweep(f0, side):
    bandpass, lowpass = biquad(TRIM_GRID, f0, 1.0)
    with pytest.raises(MeasureError, match=f"edge {side} the peak lies outside the sweep"):
        bandpass_f0_q(TRIM_GRID, bandpass, lowpass)


@pytest.mark.parametrize("f0", [5e3, 200e6])
def test_peak_refuses_peak_at_sweep_end(f0):
    bandpass, _ = biquad(MACRO_GRID, f0, 1.0)
    with pytest.raises(MeasureError, match="no band-pass peak inside the sweep"):
        peak_khz(MACRO_GRID, bandpass)


def test_peak_refuses_flat_response():
    with pytest.raises(MeasureError):
        peak_khz(MACRO_GRID, np.ones(MACRO_GRID.size))


# Garbled input

def garble(kind):
    freq = TRIM_GRID.copy()
    bandpass, lowpass = biquad(freq, 1.0037e6, 1.0)
    if kind == "nan in bpo":
        bandpass[100] = np.nan
    elif kind == "inf in lpo":
        lowpass[300] = np.inf
    elif kind == "nan in freq":
        freq[5] = np.nan
    elif kind == "short bpo":
        bandpass = bandpass[:-1]
    elif kind == "long lpo":
        lowpass = np.append(lowpass, lowpass[-1])
    elif kind == "freq falls":
        freq = freq[::-1].copy()
    elif kind == "freq repeats":
        freq[200] = freq[199]
    elif kind == "negative freq":
        freq[0] = -freq[0]
    elif kind == "four points":
        freq, bandpass, lowpass = freq[:4], bandpass[:4], lowpass[:4]
    elif kind == "two columns":
        freq = np.column_stack([freq, freq])
    return freq, bandpass, lowpass


KINDS = ["nan in bpo", "inf in lpo", "nan in freq", "short bpo", "long lpo", "freq falls",
         "freq repeats", "negative freq", "four points", "two columns"]


@pytest.mark.parametrize("kind", KINDS)
def test_bandpass_refuses_garbled_input(kind):
    with pytest.raises(MeasureError) as info:
        bandpass_f0_q(*garble(kind))
    print(f"{kind}: {info.value}")


@pytest.mark.parametrize("kind", [kind for kind in KINDS if "lpo" not in kind])
def test_peak_refuses_garbled_input(kind):
    freq, bandpass, _ = garble(kind)
    with pytest.raises(MeasureError) as info:
        peak_khz(freq, bandpass)
    print(f"{kind}: {info.value}")


def test_measure_error_is_a_value_error():
    assert issubclass(MeasureError, ValueError)
