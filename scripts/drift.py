#!/usr/bin/env python3
"""f0 drift of the 27 C trim code over temperature"""
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from macro_ac import peak_khz, run_ac  # noqa: E402

# code chosen by the trim bench at tt, 27 C
CODE_27C = 14
NAMES = {-40: "f0_minus40c_khz", 27: "f0_27c_khz", 85: "f0_85c_khz"}


def main():
    print(f"drift: code {CODE_27C}, tt, 3.3 V, schematic")
    results = {}
    for temp in (-40, 27, 85):
        with tempfile.TemporaryDirectory() as folder:
            results[temp] = peak_khz(*run_ac(Path(folder), code=CODE_27C, temp=temp)[:2])
        print(f"{NAMES[temp]} = {results[temp]:.1f}")
    for temp in (-40, 85):
        print(f"drift from 27 C to {temp} C: {100 * (results[temp] / results[27] - 1):+.2f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
