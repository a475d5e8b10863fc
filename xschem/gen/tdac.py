#!/usr/bin/env python3
"""Write xschem/tdac.sch"""
import sys

NMOS = "sg13g2_pr/sg13_hv_nmos.sym"
PMOS = "sg13g2_pr/sg13_hv_pmos.sym"

# pin offsets of the kit symbols
PINS = {
    NMOS: {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    PMOS: {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
    "sg13g2_pr/rhigh.sym": {"p": (0, -30), "m": (0, 30)},
    "sg13g2_pr/cap_cmim.sym": {"p": (0, -30), "m": (0, 30)},
}

PORTS = ["VDD", "VSS", "IREF", "D0", "D1", "D2", "D3", "D4", "ISET", "IB1", "IB2"]

SIZE = dict(
    unit_w="1u", unit_l="40u",
    casc_w=1, casc_l="1u",
    switch_w="0.5u", switch_l="0.45u",
    inv_nw="0.5u", inv_nl="0.45u", inv_pw="1u", inv_pl="0.4u",
    res_w="0.5e-6", res_l="34e-6",
    cap_w="26e-6", cap_l="26e-6",
    vc_w="1u", vc_l="80u",
    pm_w="1u", pm_l="10u",
)


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}",
                      "V {}", "S {}", "E {}"]
        self.label = 0

    def pin_label(self, x, y, net, right):
        self.label += 1
        flip = 1 if right else 0
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.label} lab={net}}}")

    def text(self, x, y, words):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 0 0.2 0.2 {{}}")

    def mos(self, symbol, x, y, name, d, g, s, b, w, l, ng, note):
        model = "sg13_hv_pmos" if symbol == PMOS else "sg13_hv_nmos"
        self.text(x - 40, y - 80, note)
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name} l={l} w={w} ng={ng} m=1 "
                          f"model={model} spiceprefix=X}}")
        pins = PINS[symbol]
        for pin, net in (("d", d), ("g", g), ("s", s), ("b", b)):
            px, py = pins[pin]
            self.pin_label(x + px, y + py, net, pin != "g")

    def two_pin(self, symbol, x, y, attributes, p, m, note):
        self.text(x - 40, y - 80, note)
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
        for pin, net in (("p", p), ("m", m)):
            px, py = PINS[symbol][pin]
            self.pin_label(x + px, y + py, net, True)


def build():
    sheet = Sheet()
    n, p = NMOS, PMOS
    size = SIZE

    # ports
    for index, port in enumerate(PORTS):
        sheet.lines.append(f"C {{iopin.sym}} -600 {-600 + 40 * index} 0 0 "
                           f"{{name=p{index + 1} lab={port}}}")

    # reference diode and gate filter
    row = -200
    sheet.mos(n, 0, row, "MREF", "IREF", "IREF", "VSS", "VSS", "16u", size["unit_l"], 16,
              "IREF diode, 16 unit fingers")
    sheet.two_pin("sg13g2_pr/rhigh.sym", 350, row,
                  f"name=RF w={size['res_w']} l={size['res_l']} model=rhigh body=VSS "
                  "spiceprefix=X b=0 m=1", "IREF", "vgate",
                  "100k, pole 36 to 50 kHz with the gates")
    sheet.two_pin("sg13g2_pr/cap_cmim.sym", 700, row,
                  f"name=CF model=cap_cmim w={size['cap_w']} l={size['cap_l']} m=1 spiceprefix=X",
                  "vgate", "VSS", "1 pF, low-loss return at 10 MHz")

    # cascode bias
    sheet.mos(n, 1050, row, "MBIAS", "pbias", "vgate", "VSS", "VSS", "2u", size["unit_l"], 2,
              "2 units, 125 nA for vcasc")
    sheet.mos(p, 1400, row, "MP1", "pbias", "pbias", "VDD", "VDD", size["pm_w"], size["pm_l"], 1,
              "125 nA mirror, long L")
    sheet.mos(p, 1750, row, "MP2", "vcasc", "pbias", "VDD", "VDD", size["pm_w"], size["pm_l"], 1,
              "125 nA mirror, long L")
    sheet.mos(n, 2100, row, "MVC", "vcasc", "vcasc", "VSS", "VSS", size["vc_w"], size["vc_l"], 1,
              "weak W/L, unit Vds 0.15 V over Vdsat")

    # output sinks for IB1 and IB2
    sheet.mos(n, 2450, row, "MIB1", "nib1", "vgate", "VSS", "VSS", "48u", "20u", 48,
              "96 units (6 x IREF), half L, ratio within 0.8 %")
    sheet.mos(n, 2450, row - 300, "MKB1", "IB1", "vcasc", "nib1", "VSS", "96u", size["casc_l"], 8,
              "unit cascode density")
    sheet.mos(n, 2800, row, "MIB2", "nib2", "vgate", "VSS", "VSS", "32u", "20u", 32,
              "64 units, half L, ratio within 0.8 %")
    sheet.mos(n, 2800, row - 300, "MKB2", "IB2", "vcasc", "nib2", "VSS", "64u", size["casc_l"], 8,
              "unit cascode density")

    # fixed base of 36 units
    y = 300
    cw = float(size["casc_w"])
    sheet.mos(n, 0, y - 300, "MCBASE", "ISET", "vcasc", "nbase", "VSS", f"{36 * cw:g}u",
              size["casc_l"], 36, "36 fingers, unit density")
    for index in range(36):
        x = 250 * (index % 12)
        sheet.mos(n, x, y + 300 * (index // 12), f"MUB{index}", "nbase", "vgate", "VSS", "VSS",
                  size["unit_w"], size["unit_l"], 1, "unit, 40 um2 for 0.85 % sigma")

    # binary bits with switch pairs and inverters
    y = 1500
    for bit in range(5):
        top = y + 900 * bit
        units = 2 ** bit
        on, off, drain, source = f"on{bit}", f"off{bit}", f"n{bit}", f"s{bit}"
        sheet.mos(p, 0, top, f"MIP{bit}a", off, f"D{bit}", "VDD", "VDD", size["inv_pw"],
                  size["inv_pl"], 1, "inverter, static")
        sheet.mos(n, 0, top + 300, f"MIN{bit}a", off, f"D{bit}", "VSS", "VSS", size["inv_nw"],
                  size["inv_nl"], 1, "inverter, static")
        sheet.mos(p, 250, top, f"MIP{bit}b", on, off, "VDD", "VDD", size["inv_pw"],
                  size["inv_pl"], 1, "inverter, static")
        sheet.mos(n, 250, top + 300, f"MIN{bit}b", on, off, "VSS", "VSS", size["inv_nw"],
                  size["inv_nl"], 1, "inverter, static")
        fingers = f"{units} finger{'s' if units > 1 else ''}"
        sheet.mos(n, 500, top, f"MC{bit}", "ISET", "vcasc", source, "VSS",
                  f"{units * cw:g}u", size["casc_l"], units, f"{fingers}, unit density")
        sheet.mos(n, 750, top + 300, f"MS{bit}", source, on, drain, "VSS", size["switch_w"],
                  size["switch_l"], 1, "small, low gate feedthrough")
        sheet.mos(n, 1000, top + 300, f"MD{bit}", "VDD", off, drain, "VSS", size["switch_w"],
                  size["switch_l"], 1, "dump switch, as its pair")
        for index in range(units):
            sheet.mos(n, 1250 + 250 * (index % 8), top + 300 + 300 * (index // 8),
                      f"MU{bit}_{index}", drain, "vgate", "VSS", "VSS",
                      size["unit_w"], size["unit_l"], 1, "unit, 40 um2")
    return "\n".join(sheet.lines) + "\n"


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "xschem/tdac.sch"
    with open(target, "w") as out:
        out.write(build().replace("E {}\n", "E {}\nT {Generated by xschem/gen/tdac.py, edit the script and rerun it} -600 -700 0 0 0.3 0.3 {}\n", 1))
    print(f"wrote {target}")
