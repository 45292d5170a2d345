"""Type out the three leaf schematics (divider, comparator, bias) in xschem format."""
import sys
from pathlib import Path

from schgen import Sheet

SCRIPT = "scripts/sense_cells.py"


def mos(model, name, nets, width, length, fingers=1):
    return dict(model=model, name=name, nets=nets, W=width, L=length, nf=fingers)


# divider: 13 equal res_high_po units
DIVIDER_UNIT = dict(width=1.41, length=666)
DIVIDER_NODES = ["TOP"] + [f"STRING{index}" for index in range(1, 11)] + ["TAP", "LOWER", "VSS"]
# One unit of 23.2 um for both legs, so that their ratio tracks: 2 units
# (2.19 pF) across the upper leg, 9 (9.85 pF) across the lower one
DIVIDER_CAPS = {"C1": ("TAP", "TOP", 23.2, 2), "C2": ("TAP", "VSS", 23.2, 9)}
DIVIDER_LOADS = [("C3", "TAP", "20f"), ("C4", "TOP", "20f")]

# bias
BIAS_RESISTOR = dict(width=1.41, length=20)
BIAS_DIODE = mos("nfet_01v8", "M1", {"D": "NBIAS", "G": "NBIAS", "S": "VSS", "B": "VSS"}, 4, 2)
BIAS_CAP = 22.6
BIAS_CAP_UNITS = 2
BIAS_LOAD = "10f"

# comparator
NFET, PFET, LVT, HVT = "nfet_01v8", "pfet_01v8", "pfet_01v8_lvt", "pfet_01v8_hvt"
COMPARATOR = {device["name"]: device for device in [
    mos(NFET, "M1", {"D": "PBIAS", "G": "NBIAS", "S": "VSS", "B": "VSS"}, 1, 2),
    mos(PFET, "M2", {"S": "VDD", "G": "PBIAS", "D": "PBIAS", "B": "VDD"}, 4, 2, 2),
    mos(PFET, "M3", {"S": "VDD", "G": "PBIAS", "D": "TAIL", "B": "VDD"}, 46, 2, 23),
    mos(LVT, "M4", {"S": "TAIL", "G": "INP", "D": "DRAINP", "B": "VDD"}, 100, 2, 10),
    mos(LVT, "M5", {"S": "TAIL", "G": "INN", "D": "DRAINN", "B": "VDD"}, 100, 2, 10),
    mos(NFET, "M6", {"D": "DRAINP", "G": "DRAINP", "S": "VSS", "B": "VSS"}, 1, 4),
    mos(NFET, "M7", {"D": "DRAINP", "G": "DRAINN", "S": "VSS", "B": "VSS"}, 0.65, 4),
    mos(NFET, "M8", {"D": "DRAINN", "G": "DRAINP", "S": "VSS", "B": "VSS"}, 0.65, 4),
    mos(NFET, "M9", {"D": "DRAINN", "G": "DRAINN", "S": "VSS", "B": "VSS"}, 1, 4),
    mos(NFET, "M10", {"D": "DRAINP", "G": "OUT", "S": "HYST", "B": "VSS"}, 0.42, 0.15),
    mos(NFET, "M11", {"D": "DRAINN", "G": "SECOND", "S": "HYST", "B": "VSS"}, 0.42, 0.15),
    mos(NFET, "M12", {"D": "HYST", "G": "NBIAS", "S": "VSS", "B": "VSS"}, 0.42, 8),
    mos(PFET, "M13", {"S": "VDD", "G": "MIRROR", "D": "MIRROR", "B": "VDD"}, 0.84, 1),
    mos(PFET, "M14", {"S": "VDD", "G": "MIRROR", "D": "SECOND", "B": "VDD"}, 0.84, 1),
    mos(NFET, "M15", {"D": "MIRROR", "G": "DRAINP", "S": "TAIL2", "B": "VSS"}, 1, 1),
    mos(NFET, "M16", {"D": "SECOND", "G": "DRAINN", "S": "TAIL2", "B": "VSS"}, 1, 1),
    mos(NFET, "M17", {"D": "TAIL2", "G": "NBIAS", "S": "VSS", "B": "VSS"}, 2, 2),
    mos(HVT, "M18", {"S": "VDD", "G": "SECOND", "D": "OUT", "B": "VDD"}, 1, 0.15),
    mos(NFET, "M19", {"D": "OUT", "G": "SECOND", "S": "VSS", "B": "VSS"}, 0.5, 0.15),
]}
COMPARATOR_LOADS = [("DRAINP", "5f"), ("DRAINN", "5f"), ("TAIL", "5f"), ("SECOND", "3f"), ("MIRROR", "3f"),
                    ("PBIAS", "3f"), ("OUT", "3f"), ("TAIL2", "2f")]


def divider(path):
    sheet = Sheet("Output divider", SCRIPT)
    sheet.declare([("TOP", "inout"), ("TAP", "out"), ("VSS", "inout")])
    sheet.text("13 equal units, 11 above TAP and 2 below", 0, -160)

    # string from TOP down to VSS
    pins = []
    for index in range(13):
        nets = {"P": DIVIDER_NODES[index], "M": DIVIDER_NODES[index + 1], "B": "VSS"}
        pins.append(sheet.resistor(f"R{index + 1}", 200, 120 * index, nets, **DIVIDER_UNIT))
    for index, (upper, lower) in enumerate(zip(pins, pins[1:])):
        sheet.wire(DIVIDER_NODES[index + 1], upper["M"], lower["P"])
    sheet.wire("TOP", (0, -60), (200, -60), pins[0]["P"])
    sheet.port("TOP", 0, -60)
    tap = (200, 120 * 11 - 60)

    # speed-up capacitors beside TAP
    sheet.text("speed-up capacitors", 500, -160)
    sheet.text("C1 is sized above 2/11 of C2 to cover the resistor substrate capacitance", 500, -120, 0.2)
    sheet.text("and the comparator input, so TAP steps by 2/13 of TOP.", 500, -90, 0.2)
    top, bottom, side, units = DIVIDER_CAPS["C1"]
    c1 = sheet.mim("C1", 600, tap[1] - 30, top, bottom, side, side, units)
    top, bottom, side, units = DIVIDER_CAPS["C2"]
    c2 = sheet.mim("C2", 800, tap[1] + 30, top, bottom, side, side, units)
    sheet.wire("TAP", tap, c1["c0"], (800, tap[1]), (1100, tap[1]))
    sheet.wire("TAP", c2["c0"], (800, tap[1]))
    sheet.port("TAP", 1100, tap[1])
    sheet.label("TOP", *c1["c1"])
    sheet.text("wire loads, C4 includes the bottom plate of C1", 500, 1700)
    for index, (name, net, value) in enumerate(DIVIDER_LOADS):
        sheet.wire_load(name, 600 + 200 * index, 1810, net, value)
    sheet.write(path)


def bias(path):
    sheet = Sheet("Bias", SCRIPT)
    sheet.declare([("IBIAS", "in"), ("NBIAS", "out"), ("VDD", "inout"), ("VSS", "inout")])
    band = sheet.band(0, 520)
    sheet.text("input isolation, reference diode, decoupling and wire load", 0, -120)

    # IBIAS through R1 into the diode
    r1 = sheet.resistor("R1", 0, 150, {"P": "IBIAS", "M": "NBIAS", "B": "VSS"}, **BIAS_RESISTOR)
    sheet.wire("IBIAS", r1["P"], (0, 80), (-200, 80))
    sheet.port("IBIAS", -200, 80)
    pins, out = band.column(200, (), [BIAS_DIODE], "NBIAS", formulas=True)
    c1 = sheet.mim("C1", 400, 330, "NBIAS", "VSS", BIAS_CAP, BIAS_CAP, BIAS_CAP_UNITS)
    load = sheet.wire_load("C2", 600, 310, "NBIAS", BIAS_LOAD)
    sheet.wire("NBIAS", r1["M"], (0, 300), out, (400, 300), load, (800, 300))
    sheet.wire("NBIAS", (400, 300), c1["c0"])
    sheet.wire("NBIAS", pins["M1"]["G"], (180, 300))
    sheet.tap("VSS", 520, c1["c1"])
    sheet.port("NBIAS", 800, 300)
    sheet.write(path)


def comparator(path):
    sheet = Sheet("Comparator with hysteresis", SCRIPT)
    sheet.declare([("INP", "in"), ("INN", "in"), ("NBIAS", "in"), ("OUT", "out"), ("VDD", "inout"), ("VSS", "inout")])
    device = COMPARATOR

    def pick(*names):
        return [device[name] for name in names]

    band = sheet.band(0, 600)
    # tail mirror, input pair with diode and cross-coupled loads, hysteresis current
    sheet.text("tail mirror", 0, -80)
    band.column(0, pick("M2"), pick("M1"), "PBIAS", formulas=True)
    sheet.label("PBIAS", 20, band.out)
    sheet.text("input pair and loads", 300, -80)
    _, drainp = band.column(300, pick("M3", "M4"), pick("M6"), "DRAINP", formulas=True)
    _, cross_p = band.column(460, (), pick("M7"), "DRAINP", formulas=True)
    _, cross_n = band.column(620, (), pick("M8"), "DRAINN", formulas=True)
    _, drainn = band.column(780, pick("M5"), pick("M9"), "DRAINN", formulas=True)
    sheet.wire("DRAINP", drainp, cross_p)
    sheet.wire("DRAINN", cross_n, drainn)
    sheet.label("DRAINP", *drainp, right=False)
    sheet.label("DRAINN", *drainn)
    sheet.text("hysteresis current", 1000, -80)
    sheet.text("OUT and SECOND steer about 60 nA from NBIAS into the load of the losing side,", 1000, 700, 0.2)
    sheet.text("so the input must pass about 1.5 mV beyond balance to switch back.", 1000, 730, 0.2)
    band.column(1000, (), pick("M10", "M12"), "DRAINP", formulas=True)
    band.column(1160, (), pick("M11"), "DRAINN", formulas=True)

    # second stage and output inverter
    sheet.text("second stage", 1400, -80)
    band.column(1400, pick("M13"), pick("M15", "M17"), "MIRROR", formulas=True)
    band.column(1560, pick("M14"), pick("M16"), "SECOND", formulas=True)
    sheet.text("output inverter", 1800, -80)
    _, out = band.column(1800, pick("M18"), pick("M19"), "OUT", formulas=True)
    sheet.wire("OUT", out, (1950, out[1]))
    sheet.port("OUT", 1950, out[1])

    sheet.text("wire loads", 0, 700)
    for index, (net, value) in enumerate(COMPARATOR_LOADS):
        sheet.wire_load(f"C{index + 1}", 100 * index, 810, net, value)
    sheet.write(path)


if __name__ == "__main__":
    folder = Path(sys.argv[1])
    divider(folder / "divider.sch")
    comparator(folder / "comparator.sch")
    bias(folder / "bias.sch")
