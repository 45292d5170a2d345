"""Write the two leaf schematics of the pump core as xschem files."""
import sys
from pathlib import Path

HEADER = "v {xschem version=3.4.5 file_version=1.2\n}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
PIN_OFFSETS = {
    "pmos": {"S": (20, -30), "G": (-20, 0), "B": (20, 0), "D": (20, 30)},
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "mim": {"c0": (0, -30), "c1": (0, 30)},
    "capa": {"p": (0, -30), "m": (0, 30)},
}


class Sheet:
    def __init__(self):
        self.lines = [HEADER.rstrip("\n")]
        self.labels = 0

    def text(self, words, x, y, size=0.2):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, net, x, y, flip=False):
        self.labels += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {1 if flip else 0} {{name=p{self.labels} sig_type=std_logic lab={net}}}")

    def port(self, kind, net, x, y):
        self.lines.append(f"C {{devices/{kind}.sym}} {x} {y} 0 0 {{name=P_{net} lab={net}}}")

    def mos(self, kind, model, name, x, y, nets, width, length, fingers, note):
        # junction areas for an unshared finger layout with 0.29 um diffusion extensions
        finger = width / fingers
        drains, sources = (fingers + 1) // 2, (fingers + 2) // 2
        attributes = (f"name={name} W={width:g} L={length:g} nf={fingers} mult=1 "
                      f"ad={drains * finger * 0.29:.4g} as={sources * finger * 0.29:.4g} "
                      f"pd={2 * drains * (finger + 0.29):.4g} ps={2 * sources * (finger + 0.29):.4g} "
                      f"nrd={0.29 / width:.4g} nrs={0.29 / width:.4g} sa=0 sb=0 sd=0 "
                      f"model={model} spiceprefix=X")
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{{attributes}}}")
        for pin, net in nets.items():
            dx, dy = PIN_OFFSETS[kind][pin]
            self.label(net, x + dx, y + dy, flip=pin != "G")
        self.text(note, x + 60, y + 40, 0.15)

    def mim(self, name, x, y, top, bottom, width, length, units, note):
        instance = f"{name}[{units - 1}:0]" if units > 1 else name
        self.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 "
                          f"{{name={instance} model=cap_mim_m3_1 W={width:g} L={length:g} MF=1 spiceprefix=X}}")
        self.label(top, x, y - 30, flip=True)
        self.label(bottom, x, y + 30, flip=True)
        self.text(note, x + 40, y + 40, 0.15)

    def wire_load(self, name, x, y, net, value):
        self.lines.append(f"C {{devices/parax_cap.sym}} {x} {y} 0 0 {{name={name} gnd=VSS value={value} m=1}}")
        self.label(net, x, y - 10, flip=True)
        self.text("wire load, estimate", x + 20, y + 20, 0.15)

    def write(self, path):
        Path(path).write_text("\n".join(self.lines) + "\n")
