#!/usr/bin/env python3
"""Model plots for the datasheet"""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DATA = ROOT / "doc/model_records.csv"
COLORS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
FOOTER = "Verilog-A model fitted from the extracted exccii, tdac and cfilt (make model-records)"


def rows():
    if not DATA.exists():
        sys.exit(f"model plots: {DATA.relative_to(ROOT)} is missing, run make model-records first")
    with open(DATA) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return list(csv.DictReader(lines))


def figure():
    fig, axis = plt.subplots(figsize=(8, 5), dpi=100)
    fig.text(0.01, 0.01, FOOTER, fontsize=7, color="gray")
    return fig, axis


def main():
    data = rows()

    # plot f0 against code at each corner's own temperature
    print("plotting f0 against code")
    fig, axis = figure()
    corner_temps = {}
    for row in data:
        if row["record"] == "code":
            corner_temps.setdefault(row["corner"], set()).add(int(row["temp_c"]))
    for corner, temps in corner_temps.items():
        temp = min(temps, key=lambda t: abs(t - 27)) if corner == "tt" else max(temps, key=lambda t: abs(t - 27))
        points = sorted((int(r["code"]), float(r["f0_hz"])) for r in data
                        if r["record"] == "code" and r["corner"] == corner and int(r["temp_c"]) == temp)
        axis.plot([c for c, _ in points], [f / 1e3 for _, f in points], "o-", ms=3,
                  color=COLORS.get(corner), label=f"{corner} ({temp} C)")
    axis.axhline(1000, color="gray", lw=0.8, ls="--")
    axis.set_xlabel("trim code")
    axis.set_ylabel("f0 (kHz)")
    axis.set_title("f0 against trim code, no input DC")
    axis.grid(alpha=0.3)
    axis.legend()
    fig.savefig(ROOT / "doc/plot_f0_code.png")
    plt.close(fig)

    # plot f0 of the 27 C code against temperature
    print("plotting f0 against temperature")
    fig, axis = figure()
    for corner in COLORS:
        points = sorted((int(r["temp_c"]), float(r["f0_hz"]), r["code"]) for r in data
                        if r["record"] == "temperature" and r["corner"] == corner)
        if points:
            axis.plot([t for t, _, _ in points], [f / 1e3 for _, f, _ in points], "o-", ms=3,
                      color=COLORS[corner], label=f"{corner} process, code {points[0][2]}")
    for limit in (970, 1030):
        axis.axhline(limit, color="gray", lw=0.8, ls="--")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("f0 (kHz)")
    axis.set_title("f0 of the code trimmed at 27 C against temperature")
    axis.grid(alpha=0.3)
    axis.legend()
    fig.savefig(ROOT / "doc/plot_f0_temperature.png")
    plt.close(fig)
    print("wrote doc/plot_f0_code.png and doc/plot_f0_temperature.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
