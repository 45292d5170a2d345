"""Event-driven control logic for the whole-circuit benches.

Types out build/netlist/ctrl.spice, the subcircuit ctrl that runs the routed
gate netlist in Icarus through d_cosim. Each input port carries transistor
copies of the routed cells that the port drives, so the analog block that
drives it sees the real gate load, and each output port is driven by a
transistor copy of the routed cell that drives it.

    python3 scripts/ctrl_events.py ROUTED.v ROUTED.spef TOP.v LOGIC.vvp OUT.spice

It also types out TOP.v, a module ctrl_events around the routed netlist that
hands d_cosim the complement of each output whose copy inverts. d_cosim's
outputs are 0 while ngspice finds the operating point, which is the reset
level of every output that way, BYP included.
"""
import os
import re
import sys

CDL = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl")
MODULE = "globoost_ctrl"
SUBCIRCUIT_PORTS = ["CLK", "EN", "CMP", "EN1", "EN2", "BYP", "READY", "VDD", "VSS"]
SUPPLY_PINS = {"VGND": "VSS", "VNB": "VSS", "VPB": "VDD", "VPWR": "VDD"}

# Routes beyond the cell, at 0.1 fF/um of minimum-width route (the wire-load
# rule of scripts/clock/design.py): CMP 100 um from the comparator, EN1 and EN2
# 100 um to nonoverlap, BYP 100 um to the core edge, READY 200 um to the port.
# CLK and EN arrive through the bench's kit buffers, 50 um each.
ROUTE_FF = {"CLK": 5, "EN": 5, "CMP": 10, "EN1": 10, "EN2": 10, "BYP": 10, "READY": 20}

# The functional models have no gate delay. The sense bridges and the logic
# add 0.5 ns between them, of the order of the routed logic's clock-to-output
# time at the typical corner; the real delays at every corner are timed by the
# flow and simulated in the ctrl bench.
EDGE = "0.2n"
SENSE_DELAY = "0.1n"
LOGIC_DELAY = "0.4n"
RUN_DEPTH = 6
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class NetlistError(Exception):
    pass


def kit_pins():
    """Pin order and direction of every kit cell, from the kit's CDL."""
    pins = {}
    current = None
    with open(CDL) as handle:
        for line in handle:
            if line.upper().startswith(".SUBCKT"):
                fields = line.split()
                current = fields[1]
                pins[current] = {"order": fields[2:], "direction": {}}
            elif line.startswith("*.PININFO") and current:
                for item in line.split()[1:]:
                    name, direction = item.split(":")
                    pins[current]["direction"][name] = direction
    if not pins:
        raise NetlistError(f"no cells read from {CDL}")
    return pins


def read_netlist(path):
    """Ports in declaration order, and instances as (cell, name, {pin: net})."""
    text = open(path).read()
    text = re.sub(r"//.*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    match = re.search(rf"\bmodule\s+{MODULE}\s*\((.*?)\)\s*;(.*?)\bendmodule", text, re.S)
    if not match:
        raise NetlistError(f"no module {MODULE} in {path}")
    order = [port.strip() for port in match.group(1).split(",") if port.strip()]
    body = match.group(2)
    directions = {}
    for kind, names in re.findall(r"\b(input|output)\b([^;]*);", body):
        for name in names.replace("wire", "").split(","):
            directions[name.strip()] = kind
    inputs = [port for port in order if directions.get(port) == "input"]
    outputs = [port for port in order if directions.get(port) == "output"]
    if sorted(inputs + outputs) != sorted(order):
        raise NetlistError(f"ports of {MODULE} without a direction: {order}")

    # assign statements join a port to a net
    aliases = {}
    for left, right in re.findall(r"\bassign\s+(\S+)\s*=\s*([^;]+);", body):
        aliases[left.strip()] = right.strip()

    instances = []
    for cell, name, connections in re.findall(
            r"\b(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\)\s*;", body, re.S):
        pins = dict(re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", connections))
        instances.append((cell, name, pins))
    if not instances:
        raise NetlistError(f"no kit cells in {path}")
    return inputs, outputs, aliases, instances


def port_wiring(path, ports):
    """Total wiring capacitance of each port net in the routed SPEF, in fF."""
    text = open(path).read()
    units = re.search(r"^\*C_UNIT\s+(\S+)\s+(FF|PF)", text, re.M)
    if not units:
        raise NetlistError(f"no capacitance unit in {path}")
    scale = float(units.group(1)) * (1000.0 if units.group(2) == "PF" else 1.0)
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", text, re.M))
    wiring = {}
    for key, total in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        wiring[names.get(key, key)] = float(total) * scale
    missing = [port for port in ports if port not in wiring]
    if missing:
        raise NetlistError(f"no wiring of {missing} in {path}")
    return {port: wiring[port] for port in ports}


def net_of(name, aliases):
    seen = set()
    while name in aliases and name not in seen:
        seen.add(name)
        name = aliases[name]
    return name


def driver_of(port, instances, aliases, pins):
    drivers = [cell for cell, _, connections in instances
               for pin, net in connections.items()
               if net_of(net, aliases) == port and pins[cell]["direction"].get(pin) == "O"]
    if len(drivers) != 1:
        raise NetlistError(f"output {port} has {len(drivers)} drivers")
    return drivers[0]


def output_stage(cell):
    """Kit cell that stands for the output stage of a driver, and whether it inverts.

    A buffer or inverter is copied as it is. A flop's output stage is an
    inverter of its own drive strength, so a buffer of that strength stands
    for it, driven with the flop's logic level.
    """
    match = re.match(r"sky130_fd_sc_hd__(\w+?)_(\d+)$", cell)
    if not match:
        raise NetlistError(f"no drive strength in the name of {cell}")
    function, strength = match.groups()
    if function in ("buf", "clkbuf"):
        return cell, False
    if function in ("inv", "clkinv"):
        return cell, True
    if function.startswith("df"):
        return f"sky130_fd_sc_hd__buf_{strength}", False
    raise NetlistError(f"an output driven by {cell} has no transistor copy here")


def run_relative(path):
    """Path of a project file as seen from a signoff run folder.

    ngspice folds d_cosim's sim_args to lower case, so an absolute path breaks
    in a project whose folders have capitals (mktemp names do). signoff runs
    every simulation in build/signoff/NAME/spec/BENCH/POINT, six levels below
    the project's root, so the path is given from there.
    """
    relative = os.path.relpath(path, ROOT)
    if relative.startswith("..") or relative != relative.lower():
        raise NetlistError(f"{path} is not a lower-case path inside the project")
    return "../" * RUN_DEPTH + relative


def write_top(path, inputs, outputs, inverting):
    """Verilog module that d_cosim runs: the routed netlist, inverting outputs complemented."""
    ports = inputs + outputs
    lines = ["// globoost control logic as d_cosim runs it",
             "// generated by scripts/ctrl_events.py; do not edit",
             "",
             f"module ctrl_events ({', '.join(ports)});",
             *(f"    input {port};" for port in inputs),
             *(f"    output {port};" for port in outputs),
             *(f"    wire {port}_level;" for port in inverting),
             "",
             "    globoost_ctrl routed (" + ", ".join(
                 f".{port}({port}_level)" if port in inverting else f".{port}({port})" for port in ports) + ");",
             *(f"    assign {port} = ~{port}_level;" for port in inverting),
             "",
             "endmodule",
             ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def write(routed, spef, top, vvp, out):
    pins = kit_pins()
    inputs, outputs, aliases, instances = read_netlist(routed)
    wiring = port_wiring(spef, inputs + outputs)
    inverting = [port for port in outputs if output_stage(driver_of(port, instances, aliases, pins))[1]]
    write_top(top, inputs, outputs, inverting)
    expected = [port.lower() for port in SUBCIRCUIT_PORTS[:7]]
    if sorted(inputs + outputs) != sorted(expected):
        raise NetlistError(f"ports {inputs + outputs} of {routed} are not {expected}")

    lines = ["* globoost control logic, routed netlist run event-driven",
             f"* generated by scripts/ctrl_events.py from {routed}; do not edit",
             "",
             ".subckt ctrl " + " ".join(SUBCIRCUIT_PORTS),
             ""]

    # input loads
    lines.append("* transistor copies of the routed cells on each input, other inputs at VSS")
    copies = 0
    for port in inputs:
        for cell, name, connections in instances:
            driven = [pin for pin, net in connections.items()
                      if net_of(net, aliases) == port and pins[cell]["direction"].get(pin) == "I"]
            for pin in driven:
                copies += 1
                nodes = []
                for order_pin in pins[cell]["order"]:
                    if order_pin in SUPPLY_PINS:
                        nodes.append(SUPPLY_PINS[order_pin])
                    elif order_pin == pin:
                        nodes.append(port.upper())
                    elif pins[cell]["direction"].get(order_pin) == "I":
                        nodes.append("VSS")
                    else:
                        nodes.append(f"load{copies}_{order_pin.lower()}")
                lines.append(f"xload{copies} {' '.join(nodes)} {cell}")
        if not any(net_of(net, aliases) == port
                   for _, _, connections in instances for net in connections.values()):
            raise NetlistError(f"input {port} drives no cell in {routed}")
    lines.append("")

    # sense, logic and drive
    sensed = " ".join(f"{port}_event" for port in inputs)
    driven = " ".join(f"{port}_event" for port in outputs)
    bridged = " ".join(f"{port}_event" for port in outputs)
    lines += ["* inputs sensed at VDD/2",
              f"asense [{' '.join(port.upper() for port in inputs)}] [{sensed}] ctrl_sense",
              f".model ctrl_sense adc_bridge in_low={{vdd / 2}} in_high={{vdd / 2}} "
              f"rise_delay={SENSE_DELAY} fall_delay={SENSE_DELAY}",
              "",
              "* routed gate netlist in Icarus, kit cells as functional models; the",
              f"* outputs {', '.join(inverting) or 'none'} arrive as their complement, for inverting copies",
              f"alogic [{sensed}] [{driven}] null ctrl_logic",
              f'.model ctrl_logic d_cosim simulation="ivlng" sim_args=["{run_relative(vvp)}"] delay={LOGIC_DELAY}',
              "",
              "* bridges into the output copies",
              f"adrive [{bridged}] [{' '.join(f'{port}_drive' for port in outputs)}] ctrl_drive",
              f".model ctrl_drive dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd / 2}} "
              f"t_rise={EDGE} t_fall={EDGE}",
              ""]

    # output drivers
    lines.append("* transistor copies of the output stages that drive the ports")
    for port in outputs:
        drivers = [cell for cell, _, connections in instances
                   for pin, net in connections.items()
                   if net_of(net, aliases) == port and pins[cell]["direction"].get(pin) == "O"]
        if len(drivers) != 1:
            raise NetlistError(f"output {port} has {len(drivers)} drivers in {routed}")
        copy = output_stage(drivers[0])[0]
        nodes = []
        for order_pin in pins[copy]["order"]:
            if order_pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[order_pin])
            elif pins[copy]["direction"].get(order_pin) == "I":
                nodes.append(f"{port}_drive")
            else:
                nodes.append(port.upper())
        note = "" if copy == drivers[0] else f" (output stage of {drivers[0]})"
        lines.append(f"* {port}: {copy}{note}")
        lines.append(f"x{port}_out {' '.join(nodes)} {copy}")
    lines.append("")
    # routes beyond the cell and the routed wiring of each port net inside it
    lines.append("* routes beyond the cell, plus the port net's routed wiring inside it (SPEF)")
    for index, (port, load) in enumerate(ROUTE_FF.items(), 1):
        inside = wiring[port.lower()]
        lines.append(f"croute{index} {port} VSS {load + inside:.2f}f")
    lines += ["", ".ends ctrl", ""]

    with open(out, "w") as handle:
        handle.write("\n".join(lines))
    print(f"ctrl_events: {copies} input copies, {len(outputs)} output copies, "
          f"{len(instances)} routed cells in the event-driven logic, wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) != 6:
        sys.exit(__doc__)
    try:
        write(sys.argv[1], sys.argv[2], sys.argv[3], os.path.abspath(sys.argv[4]), sys.argv[5])
    except (NetlistError, OSError) as error:
        sys.exit(f"ctrl_events: {error}")
