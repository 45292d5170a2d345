"""LVS netlist of the routed control logic."""
import re
import sys

PORTS = ["clk", "en", "cmp", "en1", "en2", "byp", "ready", "VDD", "VSS"]


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    found = {}
    name = None
    for line in text.splitlines():
        match = re.match(r"\.subckt\s+(\S+)", line, re.I)
        if match:
            name = match.group(1)
            found[name] = [line]
        elif name is not None:
            found[name].append(line)
            if re.match(r"\.ends", line, re.I):
                name = None
    return found


def main(routed, kit, target):
    lines = joined_lines(open(routed).read())
    header = next(i for i, line in enumerate(lines) if line.upper().startswith(".SUBCKT GLOBOOST_CTRL "))

    # put the ports in the order of the hand netlist
    ports = lines[header].split()[2:]
    if sorted(ports) != sorted(PORTS):
        sys.exit(f"cdl: ports {ports} differ from {PORTS}")
    lines[header] = ".SUBCKT globoost_ctrl " + " ".join(PORTS)

    # append the kit subcircuits that the routed cell uses
    masters = sorted({line.split()[-1] for line in lines if line.startswith("X")})
    library = subcircuits(open(kit).read())
    missing = [master for master in masters if master not in library]
    if missing:
        sys.exit(f"cdl: no kit subcircuit for {' '.join(missing)}")

    with open(target, "w") as out:
        out.write("\n".join(lines) + "\n\n")
        for master in masters:
            out.write("\n".join(library[master]) + "\n\n")
    print(f"cdl: {target} with {len(masters)} kit subcircuits")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: cdl.py ROUTED.cdl KIT.spice TARGET.spice")
    main(*sys.argv[1:])
