"""Band-pass response measurements"""
import math

import numpy as np

MIN_POINTS = 5


class MeasureError(ValueError):
    pass


def _checked(freq, **responses):
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or freq.size < MIN_POINTS:
        raise MeasureError(f"frequency must be one row of at least {MIN_POINTS} points, "
                           f"got shape {freq.shape}")
    if not np.all(np.isfinite(freq)) or np.any(freq <= 0):
        raise MeasureError(f"frequency has a NaN, inf or non-positive point at index "
                           f"{int(np.argmax(~np.isfinite(freq) | (freq <= 0)))}")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError(f"frequency does not rise at index {int(np.argmax(np.diff(freq) <= 0)) + 1}")

    arrays = []
    for name, values in responses.items():
        values = np.asarray(values, dtype=complex)
        if values.shape != freq.shape:
            raise MeasureError(f"{name} has shape {values.shape}, frequency has {freq.shape}")
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{name} has a NaN or inf point at index "
                               f"{int(np.argmax(~np.isfinite(values)))}")
        arrays.append(values)
    return freq, arrays


def _peak(freq, gain, half_width):
    index = int(np.argmax(gain))
    if index < half_width or index > len(gain) - 1 - half_width:
        raise MeasureError(f"no band-pass peak inside the sweep ({freq[0]:.4g} to {freq[-1]:.4g} Hz, "
                           f"highest gain at {freq[index]:.4g} Hz)")

    # Fit a parabola in log frequency around the peak
    around = slice(index - half_width, index + half_width + 1)
    coeffs = np.polyfit(np.log(freq[around]), gain[around], 2)
    if coeffs[0] >= 0:
        raise MeasureError(f"the gain around {freq[index]:.4g} Hz does not curve down")
    log_f0 = -coeffs[1] / (2 * coeffs[0])
    return index, math.exp(log_f0), float(np.polyval(coeffs, log_f0))


def _edge(freq, gain, index, level, step):
    # Walk out from the peak to the first point below the level, then interpolate linearly
    inner = index
    while gain[inner] >= level:
        outer = inner + step
        if not 0 <= outer < len(gain):
            side = "below" if step < 0 else "above"
            raise MeasureError(f"the -3 dB edge {side} the peak lies outside the sweep "
                               f"({freq[0]:.4g} to {freq[-1]:.4g} Hz)")
        if gain[outer] < level:
            fraction = (gain[inner] - level) / (gain[inner] - gain[outer])
            return freq[inner] + fraction * (freq[outer] - freq[inner])
        inner = outer
    raise MeasureError(f"the gain at {freq[index]:.4g} Hz is under its own -3 dB level")


def peak_khz(freq, bpo):
    """f0 from the BPO peak, refined by a parabola in log frequency"""
    freq, (bpo,) = _checked(freq, bpo=bpo)
    return _peak(freq, np.abs(bpo), half_width=1)[1] / 1e3


def bandpass_f0_q(freq, bpo, lpo):
    """f0 at the BPO peak, Q as f0 over the -3 dB width of BPO, and the LPO phase at f0 in degrees"""
    freq, (bpo, lpo) = _checked(freq, bpo=bpo, lpo=lpo)
    gain = np.abs(bpo)
    index, f0, peak = _peak(freq, gain, half_width=2)

    # Interpolate the -3 dB edges on each side
    half = peak / math.sqrt(2)
    low = _edge(freq, gain, index, half, -1)
    high = _edge(freq, gain, index, half, +1)
    lp_phase = math.degrees(np.angle(np.interp(f0, freq, lpo)))
    return f0, f0 / (high - low), lp_phase
