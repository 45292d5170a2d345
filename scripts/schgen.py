"""xschem sheet writer for the leaf cells"""
from pathlib import Path

HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"

# pin offsets of the symbols, from the PDK and xschem libraries
PINS = {
    "pmos": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "res": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    "mim": {"c0": (0, -30), "c1": (0, 30)},
    "load": {"p": (0, -10)},
}

# junction parameters written as the PDK symbol defaults, evaluated by the simulator
FORMULAS = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
            "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
            "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"")


def junctions(width, fingers):
    """Junction areas and perimeters of an unshared finger layout with 0.29 um diffusion ends."""
    finger = width / fingers
    drains, sources = (fingers + 1) // 2, (fingers + 2) // 2
    return (f"ad={drains * finger * 0.29:.4g} pd={2 * drains * (finger + 0.29):.4g} "
            f"as={sources * finger * 0.29:.4g} ps={2 * sources * (finger + 0.29):.4g} "
            f"nrd={0.29 / width:.4g} nrs={0.29 / width:.4g}")


def kind_of(model):
    return "nmos" if model.startswith("nfet") else "pmos"


def on_segment(point, start, end):
    (x, y), (x1, y1), (x2, y2) = point, start, end
    if (x - x1) * (y2 - y1) != (y - y1) * (x2 - x1):
        return False
    return min(x1, x2) <= x <= max(x1, x2) and min(y1, y2) <= y <= max(y1, y2)


class Sheet:
    def __init__(self, title, script):
        self.lines = [HEADER]
        self.pins = []
        self.wires = []
        self.labels = []
        self.rails = {}
        self.count = 0
        self.ports = {}
        self.placed = {}
        self.text(title, 0, -260, 0.6)
        self.text(f"typed out by {script}", 0, -210, 0.3)

    def text(self, words, x, y, size=0.25):
        words = words.replace("{", "\\{").replace("}", "\\}")
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def note(self, words, x, y):
        self.text(words, x, y, 0.15)

    # ports and labels
    def declare(self, ports):
        """Ports in subcircuit order, as (net, 'in' | 'out' | 'inout')."""
        self.ports = dict(ports)
        self.order = [net for net, _ in ports]

    def port(self, net, x, y):
        kind = {"in": "ipin", "out": "opin", "inout": "iopin"}[self.ports[net]]
        self.placed[net] = f"C {{devices/{kind}.sym}} {x} {y} 0 0 {{name=p{self.order.index(net) + 1} lab={net}}}"
        self.labels.append((net, (x, y)))

    def edge_ports(self):
        """Put the ports not yet drawn at the left (inputs, supplies) and right (outputs) edges."""
        xs = [point[0] for _, point, _ in self.pins] + [point[0] for _, point in self.labels]
        left, right = min(xs) - 200, max(xs) + 200
        rows = {"left": 0, "right": 0}
        for net in self.order:
            if net in self.placed:
                continue
            side = "right" if self.ports[net] == "out" else "left"
            self.port(net, left if side == "left" else right, -140 + 40 * rows[side])
            rows[side] += 1

    def label(self, net, x, y, right=True):
        self.count += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {int(right)} "
                          f"{{name=l{self.count} sig_type=std_logic lab={net}}}")
        self.labels.append((net, (x, y)))

    # wires
    def wire(self, net, *points):
        for start, end in zip(points, points[1:]):
            if start != end:
                self.wires.append((net, start, end))
        return points[-1]

    def rail(self, net, y, x0, x1):
        """A horizontal supply wire, split at every tap so that taps join at wire ends."""
        self.rails[(net, y)] = [x0, x1]

    def tap(self, net, y, point):
        """Run a vertical wire from a pin up or down to a rail."""
        self.rails[(net, y)].append(point[0])
        self.wire(net, point, (point[0], y))

    # devices
    def place(self, kind, x, y, nets, symbol, attributes):
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
        pins = {}
        for pin, net in nets.items():
            dx, dy = PINS[kind][pin]
            pins[pin] = (x + dx, y + dy)
            self.pins.append((net, pins[pin], pin == "G" or dx < 0))
        return pins

    def mos(self, model, name, x, y, nets, width, length, fingers=1, mult=1, note=None, formulas=False):
        extra = FORMULAS if formulas else junctions(width, fingers)
        attributes = (f"name={name} W={width:g} L={length:g} nf={fingers} mult={mult} {extra} "
                      f"sa=0 sb=0 sd=0 model={model} spiceprefix=X")
        pins = self.place(kind_of(model), x, y, nets, f"sky130_fd_pr/{model}.sym", attributes)
        if note:
            self.note(note, x + 60, y + 20)
        return pins

    def resistor(self, name, x, y, nets, width, length, note=None):
        attributes = f"name={name} W={width:g} L={length:g} model=res_high_po spiceprefix=X mult=1"
        pins = self.place("res", x, y, nets, "sky130_fd_pr/res_high_po.sym", attributes)
        if note:
            self.note(note, x + 60, y + 20)
        return pins

    def mim(self, name, x, y, top, bottom, width, length, units=1, note=None):
        instance = f"{name}[{units - 1}:0]" if units > 1 else name
        attributes = f"name={instance} model=cap_mim_m3_1 W={width:g} L={length:g} MF=1 spiceprefix=X"
        pins = self.place("mim", x, y, {"c0": top, "c1": bottom}, "sky130_fd_pr/cap_mim_m3_1.sym", attributes)
        if note:
            self.note(note, x + 60, y + 40)
        return pins

    def wire_load(self, name, x, y, net, value):
        """Estimated wire capacitance to VSS, drawn without a footprint."""
        attributes = f"name={name} gnd=VSS value={value} m=1"
        return self.place("load", x, y, {"p": net}, "devices/parax_cap.sym", attributes)["p"]

    def device(self, device, x, y, formulas=False, note_at=None):
        """Place a device description; note_at moves a long sizing note off the drawing."""
        note = None if note_at else device.get("note")
        pins = self.mos(device["model"], device["name"], x, y, device["nets"], device["W"], device["L"],
                        device.get("nf", 1), device.get("mult", 1), note, formulas)
        if note_at and device.get("note"):
            self.note(f'{device["name"]}: {device["note"]}', *note_at)
        return pins

    def band(self, top, height=520, x=0):
        return Band(self, top, height, x)

    # output
    def finish(self):
        self.edge_ports()
        for (net, y), xs in self.rails.items():
            xs = sorted(set(xs))
            for start, end in zip(xs, xs[1:]):
                self.wires.append((net, (start, y), (end, y)))

        # label every pin that no wire reaches
        ends = {point for _, start, end in self.wires for point in (start, end)}
        ends |= {point for _, point in self.labels}
        for net, point, left in self.pins:
            if point not in ends:
                self.label(net, *point, right=not left)

        # name each wired group that carries no label yet
        parent = {}

        def root(point):
            while parent.setdefault(point, point) != point:
                point = parent[point]
            return point

        for _, start, end in self.wires:
            parent[root(start)] = root(end)
        named = {root(point) for _, point in self.labels if point in parent}
        for net, start, _ in self.wires:
            if root(start) not in named:
                named.add(root(start))
                self.label(net, *start)
        self.check()

    def check(self):
        """Refuse a sheet where a wire touches a pin, label or wire end of another net."""
        points = [(net, point) for net, point, _ in self.pins] + self.labels
        points += [(net, point) for net, start, end in self.wires for point in (start, end)]
        for net, start, end in self.wires:
            for other, point in points:
                if other != net and on_segment(point, start, end):
                    raise ValueError(f"wire of {net} {start}-{end} touches {other} at {point}")

    def write(self, path):
        self.finish()
        # xschem orders the subcircuit pins as the port symbols appear in the file
        ports = [self.placed[net] for net in self.order]
        lines = self.lines[:1] + ports + self.lines[1:] + [f"N {x1} {y1} {x2} {y2} {{lab={net}}}" for net, (x1, y1), (x2, y2) in self.wires]
        Path(path).write_text("\n".join(lines) + "\n")


class Band:
    """A row of device columns between a VDD rail at the top and a VSS rail at the bottom."""
    STEP = 80

    def __init__(self, sheet, top, height, x):
        self.sheet, self.top, self.bottom = sheet, top, top + height
        self.out = top + 300
        self.x = x
        for net, y in (("VDD", self.top), ("VSS", self.bottom)):
            sheet.rail(net, y, x - 40, x)
            sheet.label(net, x - 40, y, right=False)

    def rail_to(self, x):
        for net, y in (("VDD", self.top), ("VSS", self.bottom)):
            self.sheet.rails[(net, y)].append(x)

    def column(self, x, pmos=(), nmos=(), output=None, formulas=False):
        """Stack PMOS down from VDD and NMOS up from VSS in one column, joining series pins with wires."""
        sheet, pins = self.sheet, {}
        for index, device in enumerate(pmos):
            pins[device["name"]] = sheet.device(device, x, self.top + self.STEP * (index + 1), formulas)
        for index, device in enumerate(nmos):
            pins[device["name"]] = sheet.device(device, x, self.bottom - self.STEP * (len(nmos) - index), formulas)
        stack = [pins[device["name"]] for device in pmos]
        for upper, lower in zip(stack, stack[1:]):
            sheet.wire(net_of(pmos, upper["D"], sheet), upper["D"], lower["S"])
        stack = [pins[device["name"]] for device in nmos]
        for upper, lower in zip(stack, stack[1:]):
            sheet.wire(net_of(nmos, upper["S"], sheet), upper["S"], lower["D"])
        if pmos and pmos[0]["nets"]["S"] == "VDD":
            sheet.tap("VDD", self.top, pins[pmos[0]["name"]]["S"])
        if nmos and nmos[-1]["nets"]["S"] == "VSS":
            sheet.tap("VSS", self.bottom, pins[nmos[-1]["name"]]["S"])

        # drains of the output net meet at the output row
        point = (x + 20, self.out)
        ends = []
        if pmos and pmos[-1]["nets"]["D"] == output:
            ends.append(pins[pmos[-1]["name"]]["D"])
        if nmos and nmos[0]["nets"]["D"] == output:
            ends.append(pins[nmos[0]["name"]]["D"])
        if ends:
            sheet.wire(output, ends[0], point, *ends[1:])
        self.rail_to(x + 60)
        return pins, (point if ends else None)

    def gate(self, x, gate, formulas=False):
        """Draw a logic gate, PMOS above NMOS, and return its input and output points."""
        columns = GATE_COLUMNS[gate["kind"]]
        devices = gate["devices"]
        output, first = gate["output"], gate["inputs"][0]
        pins, outs = {}, []
        for index, (pmos, nmos) in enumerate(columns):
            found, point = self.column(x + 160 * index, [devices[i] for i in pmos], [devices[i] for i in nmos],
                                       output, formulas)
            pins.update(found)
            if point:
                outs.append(point)
        self.sheet.wire(output, *outs)

        # first input runs down the gate pins of the first column
        gates = [pins[devices[i]["name"]]["G"] for i in columns[0][0] + columns[0][1]
                 if devices[i]["nets"]["G"] == first]
        entry = (x - 20, self.out)
        self.sheet.wire(first, *sorted(gates + [entry], key=lambda point: point[1]))
        return entry, outs[-1]

    def logic(self, gates, x, gap=200, formulas=False):
        """Draw gates left to right, wiring each output to the next gate when it feeds it."""
        previous = None
        for gate in gates:
            entry, exit = self.gate(x, gate, formulas)
            net = gate["inputs"][0]
            if previous and previous[0] == net:
                middle = ((previous[1][0] + entry[0]) // 2, entry[1])
                self.sheet.wire(net, previous[1], middle, entry)
                self.sheet.label(net, *middle, right=True)
            else:
                if previous:
                    self.end(*previous)
                if self.sheet.ports.get(net) == "in" and net not in self.sheet.placed:
                    self.sheet.port(net, entry[0] - 100, entry[1])
                    self.sheet.wire(net, (entry[0] - 100, entry[1]), entry)
                else:
                    self.sheet.label(net, *entry, right=False)
            previous = (gate["output"], exit)
            x = exit[0] + gap
        if previous:
            self.end(*previous)
        return x

    def end(self, net, point):
        if self.sheet.ports.get(net) == "out" and net not in self.sheet.placed:
            self.sheet.port(net, point[0] + 100, point[1])
            self.sheet.wire(net, point, (point[0] + 100, point[1]))
        else:
            self.sheet.label(net, *point)


# device indices per column (PMOS top down, NMOS top down) in the order the gate builders create them
GATE_COLUMNS = {
    "inv": [((1,), (0,))],
    "nand2": [((2,), (0, 1)), ((3,), ())],
    "nor2": [((1, 0), (2,)), ((), (3,))],
    "nor3": [((2, 1, 0), (3,)), ((), (4,)), ((), (5,))],
}


def net_of(devices, point, sheet):
    for net, pin, _ in reversed(sheet.pins):
        if pin == point:
            return net
    raise ValueError(f"no pin at {point}")
