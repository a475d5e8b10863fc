#!/usr/bin/env python3
"""Model bench"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from inspilo import measure, model_fit, model_runs, nodesets  # noqa: E402

ROOT = Path.cwd()
RUN = Path(os.environ["SIGNOFF_DIR"])
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]

# Compare at mid code with no input DC, because the model has no DC shift of Rx.
CODE = 16


def main():
    temp = float(os.environ["SIGNOFF_TEMP"])
    print(f"model bench at {os.environ.get('SIGNOFF_CORNER', '?')}, code {CODE}", flush=True)
    try:
        # fit the model from the block benches on this corner's netlists
        card, top, left_out, dac_residual, _ = model_runs.fit(RUN, HEADER, NETLIST, temp)
        (RUN / "model_card.txt").write_text(card + "\n")
        print(f"  DAC fit residual {dac_residual:.2e} of the reference; wire loads on no model "
              f"node: {', '.join(left_out)}", flush=True)

        # sweep the model and the transistors at the same code
        model_f0, model_q = model_runs.f0_q(model_runs.sweep(RUN, "model_ac", HEADER, card, top, CODE))
        print(f"  model swept: {model_f0 / 1e3:.2f} kHz", flush=True)
        cells, top = f".include {NETLIST}", f".include {ROOT / 'spice/inspilo.spice'}"
        seed = model_runs.seed(RUN, HEADER, cells, top, CODE)
        macro_f0, macro_q = model_runs.f0_q(model_runs.sweep(RUN, "macro_ac", HEADER, cells, top, CODE, seed=seed))
    except (model_runs.RunError, model_fit.FitError, measure.MeasureError, nodesets.NodesetError) as error:
        print(f"model bench: error: {error}", file=sys.stderr)
        return 1

    print(f"model_f0_khz = {model_f0 / 1e3:.2f}")
    print(f"model_q = {model_q:.4f}")
    print(f"macro_f0_khz = {macro_f0 / 1e3:.2f}")
    print(f"macro_q = {macro_q:.4f}")
    print(f"f0_err_pct = {abs(model_f0 - macro_f0) / macro_f0 * 100:.3f}")
    print(f"  the model's f0 is {100 * (model_f0 - macro_f0) / macro_f0:+.3f} % from the transistors', "
          f"its Q {100 * (model_q - macro_q) / macro_q:+.2f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
