"""Type out the three leaf schematics (divider, comparator, bias) in xschem format."""
import sys
from pathlib import Path

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
PINS = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "res": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    "cap": {"c0": (0, -30), "c1": (0, 30)},
}
SYMBOL = {"nfet_01v8": "nfet", "pfet_01v8": "pfet", "pfet_01v8_lvt": "pfet", "pfet_01v8_hvt": "pfet", "res_high_po": "res", "cap_mim_m3_1": "cap", "capa": "cap"}
MOS_EXTRA = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\npd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
             "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\nps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
             "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\nsa=0 sb=0 sd=0")


class Sheet:
    def __init__(self, title):
        self.lines = [HEADER.rstrip("\n")]
        self.labels = 0
        self.text(title, 0, -1000, 0.6)
        self.text("typed out by scripts/sense_cells.py", 0, -950, 0.3)

    def text(self, words, x, y, size=0.4):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def pins(self, ports, x=-400, y=-900):
        kinds = {"in": "ipin", "out": "opin", "inout": "iopin"}
        for index, (name, kind) in enumerate(ports):
            self.lines.append(f"C {{devices/{kinds[kind]}.sym}} {x} {y + 30 * index} 0 0 {{name=p{index + 1} lab={name}}}")

    def label(self, net, x, y, right):
        self.labels += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{self.labels} lab={net}}}")

    def device(self, model, name, x, y, nets, **size):
        kind = SYMBOL[model]
        if kind in ("nfet", "pfet"):
            body = (f"name={name}\nL={size['L']}\nW={size['W']}\nnf={size.get('nf', 1)}\nmult=1\n{MOS_EXTRA}\n"
                    f"model={model}\nspiceprefix=X\n")
            symbol = f"sky130_fd_pr/{model}.sym"
        elif model == "res_high_po":
            body = f"name={name}\nW={size['W']}\nL={size['L']}\nmodel=res_high_po\nspiceprefix=X\nmult=1"
            symbol = "sky130_fd_pr/res_high_po.sym"
        elif model == "cap_mim_m3_1":
            body = f"name={name} model=cap_mim_m3_1 W={size['W']} L={size['L']} MF=1 spiceprefix=X"
            symbol = "sky130_fd_pr/cap_mim_m3_1.sym"
        else:
            body = f"name={name} m=1 value={size['value']}"
            symbol = "devices/capa.sym"
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{body}}}")
        for pin, net in nets.items():
            dx, dy = PINS[kind][pin]
            stub = 20 if dx > 0 else -20 if dx < 0 else 0
            if stub:
                self.lines.append(f"N {x + dx} {y + dy} {x + dx + stub} {y + dy} {{lab={net}}}")
                self.label(net, x + dx + stub, y + dy, stub > 0)
            else:
                step = -20 if dy < 0 else 20
                self.lines.append(f"N {x + dx} {y + dy} {x + dx} {y + dy + step} {{lab={net}}}")
                self.label(net, x + dx, y + dy + step, True)

    def write(self, path):
        Path(path).write_text("\n".join(self.lines) + "\n")


def divider(path):
    sheet = Sheet("Output divider")
    sheet.pins([("TOP", "inout"), ("TAP", "out"), ("VSS", "inout")])
    sheet.text("13 equal units, 11 above TAP and 2 below", 0, -940)
    nodes = ["TOP"] + [f"STRING{index}" for index in range(1, 11)] + ["TAP", "LOWER", "VSS"]
    for index in range(13):
        sheet.device("res_high_po", f"R{index + 1}", 0, -800 + 120 * index,
                     {"P": nodes[index], "M": nodes[index + 1], "B": "VSS"}, W=1.41, L=666)
    sheet.text("speed-up capacitors", 300, -940)
    sheet.text("C1 is sized above 2/11 of C2 to cover the resistor substrate capacitance", 300, -910, 0.3)
    sheet.text("and the comparator input, so TAP steps by 2/13 of TOP.", 300, -885, 0.3)
    sheet.device("cap_mim_m3_1", "C1", 400, -700, {"c0": "TAP", "c1": "TOP"}, W=32.7, L=32.7)
    sheet.device("cap_mim_m3_1", "C2", 400, -500, {"c0": "TAP", "c1": "VSS"}, W=70, L=70)
    sheet.text("wire loads, C4 includes the bottom plate of C1", 300, -300)
    sheet.device("capa", "C3", 400, -200, {"c0": "TAP", "c1": "VSS"}, value="20f")
    sheet.device("capa", "C4", 500, -200, {"c0": "TOP", "c1": "VSS"}, value="20f")
    sheet.write(path)


def bias(path):
    sheet = Sheet("Bias")
    sheet.pins([("IBIAS", "in"), ("NBIAS", "out"), ("VDD", "inout"), ("VSS", "inout")])
    sheet.text("input isolation", -100, -700)
    sheet.device("res_high_po", "R1", 0, -600, {"P": "IBIAS", "M": "NBIAS", "B": "VSS"}, W=1.41, L=20)
    sheet.text("reference diode", 200, -700)
    sheet.device("nfet_01v8", "M1", 300, -500, {"D": "NBIAS", "G": "NBIAS", "S": "VSS", "B": "VSS"}, W=4, L=2)
    sheet.text("decoupling", 500, -700)
    sheet.device("cap_mim_m3_1", "C1", 600, -500, {"c0": "NBIAS", "c1": "VSS"}, W=32, L=32)
    sheet.text("wire load", 750, -700)
    sheet.device("capa", "C2", 800, -500, {"c0": "NBIAS", "c1": "VSS"}, value="10f")
    sheet.write(path)


def comparator(path):
    sheet = Sheet("Comparator with hysteresis")
    sheet.pins([("INP", "in"), ("INN", "in"), ("NBIAS", "in"), ("OUT", "out"), ("VDD", "inout"), ("VSS", "inout")])
    nfet, pfet, lvt = "nfet_01v8", "pfet_01v8", "pfet_01v8_lvt"
    sheet.text("tail mirror", 0, -900)
    sheet.device(nfet, "M1", 0, -600, {"D": "PBIAS", "G": "NBIAS", "S": "VSS", "B": "VSS"}, W=1, L=2)
    sheet.device(pfet, "M2", 0, -800, {"S": "VDD", "G": "PBIAS", "D": "PBIAS", "B": "VDD"}, W=4, L=2, nf=2)
    sheet.device(pfet, "M3", 200, -800, {"S": "VDD", "G": "PBIAS", "D": "TAIL", "B": "VDD"}, W=46, L=2, nf=23)
    sheet.text("input pair", 400, -900)
    sheet.device(lvt, "M4", 400, -650, {"S": "TAIL", "G": "INP", "D": "DRAINP", "B": "VDD"}, W=100, L=2, nf=10)
    sheet.device(lvt, "M5", 600, -650, {"S": "TAIL", "G": "INN", "D": "DRAINN", "B": "VDD"}, W=100, L=2, nf=10)
    sheet.text("diode and cross-coupled loads", 400, -450)
    sheet.device(nfet, "M6", 400, -350, {"D": "DRAINP", "G": "DRAINP", "S": "VSS", "B": "VSS"}, W=1, L=4)
    sheet.device(nfet, "M7", 600, -350, {"D": "DRAINP", "G": "DRAINN", "S": "VSS", "B": "VSS"}, W=0.65, L=4)
    sheet.device(nfet, "M8", 800, -350, {"D": "DRAINN", "G": "DRAINP", "S": "VSS", "B": "VSS"}, W=0.65, L=4)
    sheet.device(nfet, "M9", 1000, -350, {"D": "DRAINN", "G": "DRAINN", "S": "VSS", "B": "VSS"}, W=1, L=4)
    sheet.text("hysteresis current", 400, -200)
    sheet.text("OUT and SECOND steer about 60 nA from NBIAS into the load of the losing side,", 400, -170, 0.3)
    sheet.text("so the input must pass about 1.5 mV beyond balance to switch back.", 400, -145, 0.3)
    sheet.device(nfet, "M10", 400, -50, {"D": "DRAINP", "G": "OUT", "S": "HYST", "B": "VSS"}, W=0.42, L=0.15)
    sheet.device(nfet, "M11", 600, -50, {"D": "DRAINN", "G": "SECOND", "S": "HYST", "B": "VSS"}, W=0.42, L=0.15)
    sheet.device(nfet, "M12", 500, 100, {"D": "HYST", "G": "NBIAS", "S": "VSS", "B": "VSS"}, W=0.42, L=8)
    sheet.text("second stage", 1300, -900)
    sheet.device(pfet, "M13", 1300, -800, {"S": "VDD", "G": "MIRROR", "D": "MIRROR", "B": "VDD"}, W=0.84, L=1)
    sheet.device(pfet, "M14", 1500, -800, {"S": "VDD", "G": "MIRROR", "D": "SECOND", "B": "VDD"}, W=0.84, L=1)
    sheet.device(nfet, "M15", 1300, -600, {"D": "MIRROR", "G": "DRAINP", "S": "TAIL2", "B": "VSS"}, W=1, L=1)
    sheet.device(nfet, "M16", 1500, -600, {"D": "SECOND", "G": "DRAINN", "S": "TAIL2", "B": "VSS"}, W=1, L=1)
    sheet.device(nfet, "M17", 1400, -450, {"D": "TAIL2", "G": "NBIAS", "S": "VSS", "B": "VSS"}, W=2, L=2)
    sheet.text("output inverter", 1700, -900)
    sheet.device("pfet_01v8_hvt", "M18", 1700, -800, {"S": "VDD", "G": "SECOND", "D": "OUT", "B": "VDD"}, W=1, L=0.15)
    sheet.device(nfet, "M19", 1700, -650, {"D": "OUT", "G": "SECOND", "S": "VSS", "B": "VSS"}, W=0.5, L=0.15)
    sheet.text("wire loads", 1300, -250)
    for index, (net, value) in enumerate([("DRAINP", "5f"), ("DRAINN", "5f"), ("TAIL", "5f"), ("SECOND", "3f"), ("MIRROR", "3f"),
                                          ("PBIAS", "3f"), ("OUT", "3f"), ("TAIL2", "2f")]):
        sheet.device("capa", f"C{index + 1}", 1300 + 100 * index, -150, {"c0": net, "c1": "VSS"}, value=value)
    sheet.write(path)


if __name__ == "__main__":
    folder = Path(sys.argv[1])
    divider(folder / "divider.sch")
    comparator(folder / "comparator.sch")
    bias(folder / "bias.sch")
