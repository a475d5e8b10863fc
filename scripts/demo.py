#!/usr/bin/env python3
"""Inspilo demo: band-pass and low-pass responses at tt"""
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from macro_ac import ROOT, run_ac  # noqa: E402

OUT = ROOT / "build" / "response.png"


def plot(freq, bpo, lpo):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    peak = np.argmax(np.abs(bpo))
    print(f"demo: band-pass peak {20 * np.log10(abs(bpo[peak])):.2f} dB at {freq[peak] / 1e3:.0f} kHz")

    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.2), dpi=100)
    magnitude.semilogx(freq, 20 * np.log10(np.abs(bpo)), label="BPO / IIN")
    magnitude.semilogx(freq, 20 * np.log10(np.abs(lpo)), label="LPO / IIN")
    magnitude.set_ylim(-50, 5)
    magnitude.set_ylabel("gain (dB)")
    magnitude.grid(True, which="both", alpha=0.3)
    magnitude.legend()
    magnitude.set_title("Inspilo at tt, code 16 (schematic, ngspice AC)")
    phase.semilogx(freq, np.degrees(np.unwrap(np.angle(bpo))), label="BPO")
    phase.semilogx(freq, np.degrees(np.unwrap(np.angle(lpo))), label="LPO")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    OUT.parent.mkdir(exist_ok=True)
    figure.savefig(OUT)
    print(f"demo: wrote {OUT.relative_to(ROOT)}")


if __name__ == "__main__":
    print("demo: simulating the macro at tt, code 16")
    with tempfile.TemporaryDirectory() as folder:
        plot(*run_ac(Path(folder)))
