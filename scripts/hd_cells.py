#!/usr/bin/env python3
"""Copy the sky130_fd_sc_hd subcircuits that a netlist uses out of the PDK."""
import os
import re
import sys


def read_library(path):
    cells = {}
    name = None
    lines = []
    with open(path) as library:
        for line in library:
            words = line.split()
            if words[:1] and words[0].lower() == ".subckt":
                name = words[1]
                lines = [line]
            elif name:
                lines.append(line)
                if words[:1] and words[0].lower() == ".ends":
                    cells[name] = "".join(lines)
                    name = None
    return cells


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: hd_cells.py OUTPUT NETLIST...")
    library_path = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref",
                                "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
    cells = read_library(library_path)

    # collect the cell names in use
    wanted = set()
    for path in sys.argv[2:]:
        with open(path) as netlist:
            wanted.update(re.findall(r"\bsky130_fd_sc_hd__\w+", netlist.read()))
    missing = sorted(wanted - set(cells))
    if missing:
        sys.exit(f"hd_cells.py: not in the PDK library: {' '.join(missing)}")

    with open(sys.argv[1], "w") as output:
        output.write("* sky130_fd_sc_hd cells, copied from the PDK by scripts/hd_cells.py\n\n")
        for name in sorted(wanted):
            output.write(cells[name] + "\n")
    print(f"hd_cells.py: {len(wanted)} cells to {sys.argv[1]}")


if __name__ == "__main__":
    main()
