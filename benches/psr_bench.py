#!/usr/bin/env python3
"""Supply rejection bench: the whole macro, then each block's supply alone"""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from inspilo import model_runs  # noqa: E402
from macro_ac import write_spiceinit  # noqa: E402

ROOT = Path.cwd()
RUN = Path(os.environ["SIGNOFF_DIR"])
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]

DECK = ROOT / "benches/psr.sp"
TOP = ROOT / "spice/inspilo.spice"

# instances of the top level on each block's supply; every instance on VDD must be named here
BLOCKS = {"exccii": ("xcore",), "tdac": ("xdac",), "vmid": ("xmid",), "iout": ("xlpo", "xbpo")}


class BenchError(RuntimeError):
    pass


def log(text):
    print(text, flush=True)


# the top level with every block but the named one on a quiet supply
def split_top(text, block):
    toned = BLOCKS[block]
    known = {name for names in BLOCKS.values() for name in names}
    lines, seen = [], set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and len(words) > 1 and words[1] == "VDD":
            if words[0] not in known:
                raise BenchError(f"{TOP}: instance {words[0]} is on VDD but on no block's supply here")
            seen.add(words[0])
            if words[0] not in toned:
                words[1] = "vdd_quiet"
                line = " ".join(words)
        lines.append(line)
        if line.startswith(".subckt inspilo "):
            lines.append("vquiet_blocks vdd_quiet VSS dc {vdd}")
    if seen != known:
        raise BenchError(f"{TOP}: no instance {', '.join(sorted(known - seen))} on VDD")
    return "\n".join(lines) + "\n"


# the psr deck with the sign-off's models, on another top level and at a fixed code if given
def deck(top=None, code=None):
    text = DECK.read_text()
    lines = text.splitlines()
    text = "\n".join([lines[0], f".include {HEADER}", f".include {NETLIST}", *lines[1:]]) + "\n"
    if top is not None:
        text = replace(text, ".include spice/inspilo.spice", f".include {top}")
    if code is not None:
        text = replace(text, ".include benches/trimmed_code.sp", "")
        text = replace(text, ".param code=16 ", f".param code={code} ")
    return text


def replace(text, old, new):
    if old not in text:
        raise BenchError(f"{DECK} has no '{old}'")
    return text.replace(old, new, 1)


def figure(output, name, source):
    found = re.findall(rf"^{name} = (\S+)$", output, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{source}: {len(found)} values of {name}")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"{source}: {name} = {found[0]} is not a number") from None


def main():
    write_spiceinit(RUN)
    log(f"psr bench at {os.environ.get('SIGNOFF_CORNER', '?')}, seed {os.environ.get('SIGNOFF_SEED') or 'none'}")
    try:
        # whole macro, at the code nearest 1.00 MHz
        # A deck that finds no operating point from zero is run again with the slow fallback,
        # as one mismatch sample of the extracted core needed.
        output = model_runs.simulate(RUN, "psr_macro", deck(), log)
        code = int(figure(output, "code", "psr_macro"))
        whole = figure(output, "iin_peak_na", "psr_macro")
        print(f"code = {code}")
        print(f"bp_peak_gain = {figure(output, 'bp_peak_gain', 'psr_macro'):.5f}")
        print(f"iin_peak_na = {whole:.3f}")

        # each block's supply alone, the others quiet, at the same code
        text = TOP.read_text()
        shares = {}
        for block in BLOCKS:
            top = RUN / f"inspilo_{block}_toned.spice"
            top.write_text(split_top(text, block))
            output = model_runs.simulate(RUN, f"psr_{block}", deck(top, code), log)
            shares[block] = figure(output, "iin_peak_na", f"psr_{block}")
            print(f"iin_{block}_na = {shares[block]:.3f}")
        print(f"iin_block_sum_na = {sum(shares.values()):.3f}")
    except (BenchError, model_runs.RunError) as error:
        print(f"psr bench: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
