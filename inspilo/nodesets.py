"""Node sets from a converged operating point"""
import math
import re
from pathlib import Path

# ngspice's Newton, gmin and source stepping often fail from zero on the extracted core, while a
# start from a nearby solution converges in a few iterations, so a first operating point at an
# easy bias seeds every later deck of the same corner and sample.
VARIABLE = re.compile(r"^\s*\d+\s+(\S+)\s+(\S+)\s*$")

# The DAC's bit slices (each bit's inverter pair, its switch and its unit drain) sit at levels set
# by the code. Set to another code's levels they stop Newton at codes where every other node of a
# mid-code seed would converge, so the node sets leave them out and a seed serves every code.
CODE_NODES = re.compile(r"\.xdac\.(?:off|on|s|n)[0-4]$")


class NodesetError(ValueError):
    pass


def read_voltages(path):
    """{node: volts} from an ASCII raw file of one operating point"""
    text = Path(path).read_text()
    if "Variables:" not in text or "Values:" not in text:
        raise NodesetError(f"{path}: not an ASCII raw file")
    head, values = text.split("Values:", 1)
    variables = [VARIABLE.match(line) for line in head.split("Variables:", 1)[1].splitlines()]
    variables = [match.groups() for match in variables if match]
    numbers = values.split()[1:]
    if not variables or len(numbers) != len(variables):
        raise NodesetError(f"{path}: {len(variables)} variables but {len(numbers)} values; "
                           "write one operating point")
    voltages = {}
    for (name, kind), number in zip(variables, numbers):
        if kind != "voltage":
            continue
        value = float(number)
        if not math.isfinite(value):
            raise NodesetError(f"{path}: {name} is {number}")
        voltages[name[2:-1] if name.startswith("v(") else name] = value
    return voltages


def lines(voltages, prefix="xdut.", leave_out=CODE_NODES):
    """.nodeset lines for the nodes inside the macro, leaving out device-internal nodes and the
    nodes that follow the code"""
    keep = sorted(name for name in voltages if name.startswith(prefix) and "#" not in name
                  and not (leave_out and leave_out.search(name)))
    if not keep:
        raise NodesetError(f"no node under {prefix} to set")
    return "".join(f".nodeset v({name})={voltages[name]:.9g}\n" for name in keep)
