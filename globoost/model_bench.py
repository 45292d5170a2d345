"""Model bench: parameters from the extracted core and the blocks, model against transistors."""
import collections
import json
import math
import os
import re
import subprocess
import sys
import time as clock

import numpy as np

from . import model
from .waveforms import WaveformError, read_table, signal

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARAMETER_FILE = "model_parameters.json"
LOAD = 60e-6
# lowest supply, where the specification asks for 9.6 kOhm or less at 60 uA
LOW_SUPPLY = 1.6
BENCH_LOAD_CAPACITANCE = 47e-12
RAIL_LOAD_CAPACITANCE = 470e-12
RUN_TIME = 8e-6
SETTLED_WINDOW = 1e-6
SETTLED_DRIFT = 2e-3
REFERENCE = 0.6
RAIL_STEP = 0.02
DIVIDER_IDEAL = 2 / 13


class BenchError(Exception):
    """A simulation failed or wrote nothing usable."""


def log(message):
    print(message, file=sys.stderr, flush=True)


# Extracted core

Device = collections.namedtuple("Device", "name nets model parameters")


def read_subcircuit(path, name):
    """Element lines of one subcircuit, continuation lines joined."""
    try:
        with open(path) as file:
            text = file.read()
    except OSError as error:
        raise BenchError(f"cannot read netlist {path}: {error.strerror}") from error
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text)
    if not match:
        raise BenchError(f"{path} holds no subcircuit {name}")
    ports = match[1].split()
    lines = [line.split() for line in match[2].splitlines() if line.strip() and line[0] not in "*."]
    return ports, lines


def parse_core(path):
    """Devices, MIM units and wire capacitors of the extracted pump core."""
    ports, lines = read_subcircuit(path, "pumpcore")
    transistors, mims, wires = [], [], []
    for words in lines:
        head = words[0].lower()
        model_name = next((word for word in words if word.lower().startswith("sky130_fd_pr__")), None)
        values = {key.lower(): value for key, value in
                  (word.split("=", 1) for word in words if "=" in word)}
        if head.startswith("c"):
            wires.append((words[1], words[2], spice_number(words[3])))
        elif model_name and "cap_mim" in model_name:
            index = words.index(model_name)
            mims.append(Device(words[0], words[1:index], model_name,
                               {"w": float(values["w"]), "l": float(values["l"])}))
        elif model_name and "fet" in model_name:
            index = words.index(model_name)
            transistors.append(Device(words[0], words[1:index], model_name, values))
    if not mims or not transistors:
        raise BenchError(f"{path}: the pump core has no MIM units or no transistors")
    return {"ports": ports, "transistors": transistors, "mims": mims, "wires": wires}


def spice_number(text):
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
              "p": 1e-12, "f": 1e-15, "a": 1e-18}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpfa])?\w*", text.lower())
    if not match:
        raise BenchError(f"cannot read the number {text}")
    return float(match[1]) * scales.get(match[2] or "", 1)


def units_between(core, top, bottom):
    found = [device for device in core["mims"] if device.nets == [top, bottom]]
    if not found:
        raise BenchError(f"no MIM unit between {top} and {bottom} in the extracted core")
    sizes = {(device.parameters["w"], device.parameters["l"]) for device in found}
    if len(sizes) != 1:
        raise BenchError(f"MIM units between {top} and {bottom} differ in size: {sorted(sizes)}")
    return len(found), sizes.pop()


def wire_total(core, net, exclude=()):
    return sum(value for a, b, value in core["wires"]
               if net in (a, b) and not ({a, b} & set(exclude) - {net}))


def wire_between(core, first, second):
    return sum(value for a, b, value in core["wires"] if {a, b} == {first, second})


def switch_fingers(core, source, drain_net):
    """Fingers of the switch between two nets, and one finger's sizes."""
    fingers = [device for device in core["transistors"]
               if {device.nets[0], device.nets[2]} == {source, drain_net} and "01v8_lvt" in device.model
               and device.parameters.get("l") == "0.35"]
    if not fingers:
        raise BenchError(f"no pfet_01v8_lvt switch between {source} and {drain_net}")
    return len(fingers), fingers[0]


# Simulation

def simulate(folder, name, text):
    """Run one ngspice deck in the run folder; any error fails the bench."""
    deck = os.path.join(folder, f"{name}.spice")
    with open(deck, "w") as file:
        file.write(text)
    started = clock.time()
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as file:
        file.write(output)
    bad = [line for line in output.splitlines()
           if re.search(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                        r"unable to open|undefined parameter|no such vector", line, re.I)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {deck}: {bad[0] if bad else 'exit ' + str(done.returncode)}")
    log(f"ran {name} in {clock.time() - started:.1f} s")
    return output


def printed(output, *names):
    values = {}
    for name in names:
        match = re.search(rf"(?im)^\s*{name}\s*=\s*(\S+)", output)
        if not match:
            raise BenchError(f"the simulation printed no value for {name}")
        values[name] = float(match[1])
    return values


def deck_head(title, header, netlist):
    return f"{title}\n.include {header}\n.include {netlist}\n"


def clock_and_bias(vdd, bias_source, supply):
    """Bench clock through a kit buffer, both enables tied high, and the 2 uA bias."""
    return f"""vbench bench 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 20n 2n 2n 48n 100n)
xclock clock_source 0 0 bench bench clk sky130_fd_sc_hd__clkbuf_4
xtie 0 0 bench bench enable tie_low sky130_fd_sc_hd__conb_1
ibias {bias_source} ibias 2u
rbias {bias_source} ibias 100meg
xbias ibias nbias {supply} 0 bias
"""


def device_line(device, nets, prefix):
    sizes = " ".join(f"{key}={value}" for key, value in device.parameters.items())
    return f"x{prefix}{device.name} {' '.join(nets)} {device.model} {sizes}"


# Block simulations

def capacitor_units(folder, header, netlist, sizes):
    """Capacitance of each MIM unit size at the corner, from an AC run at 1 MHz."""
    lines = [deck_head("MIM units", header, netlist)]
    for index, (width, length) in enumerate(sizes):
        lines.append(f"vunit{index} unit{index} 0 dc 0 ac 1")
        lines.append(f"xunit{index} unit{index} 0 sky130_fd_pr__cap_mim_m3_1 w={width} l={length}")
    lines.append(".control\nac lin 1 1meg 1meg")
    for index in range(len(sizes)):
        lines.append(f"let unit{index}_farad = abs(imag(i(vunit{index}))) / (2 * pi * 1e6)")
        lines.append(f"print unit{index}_farad")
    lines.append(".endc\n.end\n")
    output = simulate(folder, "model_capacitors", "\n".join(lines))
    found = printed(output, *(f"unit{index}_farad" for index in range(len(sizes))))
    return {size: found[f"unit{index}_farad"] for index, size in enumerate(sizes)}


def nominal_levels(vdd):
    """Level of every core net with ideal stages, pump nodes at mid-swing."""
    return {"VDD": vdd, "VSS": 0.0, "out1": 2 * vdd, "VOUT": 3 * vdd,
            "CKA": vdd / 2, "CKB": vdd / 2, "BSA": vdd / 2, "BSB": vdd / 2, "PDA": vdd / 2, "PDB": vdd / 2,
            "BYP": 0.0, "NBIAS": 0.6, "bg1": 2 * vdd, "bg2": 3 * vdd, "sink": 0.0,
            "xshifta_a": 1.5 * vdd, "xshiftb_a": 1.5 * vdd, "auxa": vdd, "auxb": vdd,
            "xstage1_pa": 1.5 * vdd, "xstage1_pb": 1.5 * vdd, "xstage1_ga": 2 * vdd, "xstage1_gb": 2 * vdd,
            "xstage2_pa": 2.5 * vdd, "xstage2_pb": 2.5 * vdd, "xstage2_ga": 3 * vdd, "xstage2_gb": 3 * vdd}


def pump_node_capacitance(folder, header, netlist, core, vdd):
    """Top-plate parasitic of stage-2 PA from the devices and wires on it, by AC at mid-swing.

    The pump MIM units and the wire coupling to CKA are part of the pump
    capacitor and are left out.
    """
    levels = nominal_levels(vdd)
    node = "xstage2_pa"
    lines = [deck_head("pump node capacitance", header, netlist)]
    others = set()
    for device in core["transistors"]:
        if node in device.nets:
            lines.append(device_line(device, [f"n_{net}" for net in device.nets], "p"))
            others.update(device.nets)
    for index, (a, b, value) in enumerate(core["wires"]):
        if node in (a, b) and {a, b} != {node, "CKA"}:
            lines.append(f"cwire{index} n_{a} n_{b} {value}")
            others.update((a, b))
    for net in sorted(others):
        if net not in levels:
            raise BenchError(f"no bias level for net {net} next to {node}")
        ac = " ac 1" if net == node else ""
        lines.append(f"vbias_{net} n_{net} 0 dc {levels[net]}{ac}")
    lines.append(f".control\nac lin 1 1meg 1meg\nlet node_farad = abs(imag(i(vbias_{node}))) / (2 * pi * 1e6)")
    lines.append("print node_farad\n.endc\n.end\n")
    output = simulate(folder, "model_pump_node", "\n".join(lines))
    return printed(output, "node_farad")["node_farad"]


def switch_tables(folder, header, netlist, core, vdd):
    """Conductance of one switch finger at 20 mV drain to source, over gate drive and body bias."""
    count, finger = switch_fingers(core, "out1", "xstage2_pa")
    sizes = " ".join(f"{key}={value}" for key, value in finger.parameters.items())
    gates = np.round(np.arange(0.2, 2.4 + 1e-9, 0.05), 3)
    bodies = np.round(np.arange(0.0, 2.4 + 1e-9, 0.1), 3)
    deck = deck_head("switch conductance", header, netlist) + f"""
* source at 0, drain 20 mV below, gate and well swept
vdrain drain 0 -0.02
vgate gate 0 0
vwell well 0 0
xswitch drain gate 0 well {finger.model} {sizes}
.control
set wr_singlescale
set wr_vecnames
dc vgate {-gates[0]} {-gates[-1]} -0.05 vwell {bodies[0]} {bodies[-1]} 0.1
let conductance = -i(vdrain) / 0.02
wrdata switch.txt conductance
.endc
.end
"""
    simulate(folder, "model_switch", deck)
    data = np.loadtxt(os.path.join(folder, "switch.txt"), skiprows=1)
    if len(data) != len(gates) * len(bodies) or not np.allclose(-data[:len(gates), 0], gates, atol=1e-6):
        raise BenchError(f"the switch sweep wrote {len(data)} points, expected {len(gates) * len(bodies)}")
    conductance = np.abs(data[:, 1]).reshape(len(bodies), len(gates))
    return count, {
        "input_switch": {"source_gate": gates.tolist() * len(bodies),
                         "body_source": np.repeat(bodies, len(gates)).tolist(),
                         "conductance": conductance.ravel().tolist()},
        "output_switch": {"source_gate": gates.tolist(), "conductance": conductance[0].tolist()},
    }


def switch_leakage(folder, header, netlist, core):
    """Off-state current of one whole switch, gate and well at its source, over the voltage across it.

    In each stage one input switch and one output switch are off at any time,
    each with about the stage voltage across it.
    """
    count, finger = switch_fingers(core, "out1", "xstage2_pa")
    sizes = " ".join(f"{key}={value}" for key, value in finger.parameters.items())
    deck = deck_head("switch leakage", header, netlist) + f"""
* source, gate and well at 0, drain swept below
vdrain drain 0 0
xswitch drain 0 0 0 {finger.model} {sizes}
.control
set wr_singlescale
set wr_vecnames
dc vdrain -0.6 -2.4 -0.1
let leakage = abs(i(vdrain))
wrdata leakage.txt leakage
.endc
.end
"""
    simulate(folder, "model_leakage", deck)
    data = np.loadtxt(os.path.join(folder, "leakage.txt"), skiprows=1)
    if len(data) != 19:
        raise BenchError(f"the leakage sweep wrote {len(data)} points, expected 19")
    return {"switch_leakage": {"vds": (-data[:, 0]).tolist(), "current": (count * data[:, 1]).tolist()}}


def driver_currents(folder, header, netlist, vdd):
    """Pull-up and pull-down current of a clock driver with CK held at mid-rail, over the supply."""
    deck = deck_head("clock driver current", header, netlist) + f"""
vsupply vdd 0 {vdd}
ibias vdd ibias 2u
xbias ibias nbias vdd 0 bias
* pull-up: PH low; pull-down: PH and the other CK high
eup_ck ckup 0 vdd 0 0.5
xup 0 nbias 0 ckup_out bsup pdup vdd 0 clkdriver
vup ckup_out ckup 0
edown_ck ckdown 0 vdd 0 0.5
xdown vdd nbias vdd ckdown_out bsdown pddown vdd 0 clkdriver
vdown ckdown_out ckdown 0
.control
set wr_singlescale
set wr_vecnames
dc vsupply 1.5 2.0 0.05
let pull_up = i(vup)
let pull_down = -i(vdown)
wrdata driver.txt pull_up pull_down
.endc
.end
"""
    simulate(folder, "model_driver", deck)
    data = np.loadtxt(os.path.join(folder, "driver.txt"), skiprows=1)
    supply = data[:, 0]
    if np.any(data[:, 1] <= 0) or np.any(data[:, 2] <= 0):
        raise BenchError("a clock driver does not source or sink current with CK at mid-rail")

    # measure the driver near its rail, where it acts as a resistor
    deck = deck_head("clock driver at the rails", header, netlist) + f"""
vsupply vdd 0 {vdd}
ibias vdd ibias 2u
xbias ibias nbias vdd 0 bias
vckup ckup 0 {vdd - RAIL_STEP}
xup 0 nbias 0 ckup bsup pdup vdd 0 clkdriver
vckdown ckdown 0 {RAIL_STEP}
xdown vdd nbias vdd ckdown bsdown pddown vdd 0 clkdriver
.control
op
let pull_up_resistance = {RAIL_STEP} / i(vckup)
let pull_down_resistance = {RAIL_STEP} / -i(vckdown)
print pull_up_resistance pull_down_resistance
.endc
.end
"""
    rails = printed(simulate(folder, "model_driver_rails", deck), "pull_up_resistance", "pull_down_resistance")
    if min(rails.values()) <= 0:
        raise BenchError(f"a clock driver pushes CK past its rail: {rails}")
    return rails | {
        "pull_up": {"vdd": supply.tolist(), "current": data[:, 1].tolist()},
        "pull_down": {"vdd": supply.tolist(), "current": data[:, 2].tolist()},
    }


def clock_slice(folder, header, netlist, core, vdd):
    """CK timing and gate swing: the clock path and the level shifters with their gate nodes.

    The pump capacitors are left out, so CK moves its bottom-plate wiring only
    and its high and low times are those of a light load. The pump nodes
    follow CK between the ideal stage levels.
    """
    kept = {"auxa", "auxb", "xshifta_a", "xshiftb_a",
            "xstage1_ga", "xstage1_gb", "xstage2_ga", "xstage2_gb"}
    outer = {"VDD": "vdd", "VSS": "0", "BSA": "bsa", "BSB": "bsb", "PDA": "pda", "PDB": "pdb",
             "CKA": "cka", "CKB": "ckb"}
    levels = nominal_levels(vdd)
    followers = {"xstage1_pa": ("vdd", "out1", "cka"), "xstage1_pb": ("vdd", "out1", "ckb"),
                 "xstage2_pa": ("out1", "vout", "cka"), "xstage2_pb": ("out1", "vout", "ckb")}

    def node(net):
        if net in outer:
            return outer[net]
        if net in ("out1", "VOUT") or net in followers:
            return net.lower()
        if net in kept:
            return f"s_{net}"
        if net in levels:
            fixed.add(net)
            return f"n_{net}"
        raise BenchError(f"net {net} of the clock slice has no source")

    body, fixed = [], set()
    for device in core["transistors"] + core["mims"]:
        if kept & set(device.nets):
            body.append(device_line(device, [node(net) for net in device.nets], "s"))
    for index, (a, b, value) in enumerate(core["wires"]):
        if kept & {a, b}:
            body.append(f"cwire{index} {node(a)} {node(b)} {value}")
    body += [f"vfixed_{net} n_{net} 0 {levels[net]}" for net in sorted(fixed)]
    bottom = wire_between(core, "CKA", "VSS")

    deck = deck_head("clock slice", header, netlist) + f"""
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
{clock_and_bias(vdd, "bench", "vdd")}xphase clk enable enable ph1 ph2 vdd 0 nonoverlap
xdrivea ph1 nbias ckb cka bsa pda vdd 0 clkdriver
xdriveb ph2 nbias cka ckb bsb pdb vdd 0 clkdriver
cbottoma cka 0 {bottom}
cbottomb ckb 0 {bottom}
vout1 out1 0 {2 * vdd}
vvout vout 0 {3 * vdd}
""" + "\n".join(
        f"b{net.lower()} {net.lower()} 0 v = v({low}) + (v({high}) - v({low})) * min(max(v({ck}) / {vdd}, 0), 1)"
        for net, (low, high, ck) in followers.items()) + "\n" + "\n".join(body) + """
.control
set wr_singlescale
set wr_vecnames
tran 0.1n 1.2u 0 0.5n
linearize
wrdata slice.txt v(cka) v(ckb) v(s_auxa) v(s_auxb) v(s_xstage1_ga) v(s_xstage1_gb) v(s_xstage2_ga) v(s_xstage2_gb)
.endc
.end
"""
    simulate(folder, "model_clock", deck)
    signals = read_table(os.path.join(folder, "slice.txt"))
    time = signal(signals, "time")
    window = time >= 0.6e-6
    cka = signal(signals, "cka")

    # time CKA at mid-rail over whole cycles
    rising = crossings(time[window], cka[window], vdd / 2, +1)
    falling = crossings(time[window], cka[window], vdd / 2, -1)
    if len(rising) < 3 or len(falling) < 3:
        raise BenchError("CKA does not toggle in the clock slice")
    highs = [fall - rise for rise in rising for fall in falling[falling > rise][:1]]
    lows = [rise - fall for fall in falling for rise in rising[rising > fall][:1]]

    # compare the gate swing with the aux swing
    aux = np.mean([np.ptp(signal(signals, name)[window]) for name in ("s_auxa", "s_auxb")])
    swings = [np.ptp(signal(signals, f"s_xstage{stage}_{branch}")[window])
              for stage in (1, 2) for branch in ("ga", "gb")]
    drives = [(stage + 1) * vdd - np.min(signal(signals, f"s_xstage{stage}_{branch}")[window])
              for stage in (1, 2) for branch in ("ga", "gb")]
    return {
        "high_time": float(np.mean(highs)), "low_time": float(np.mean(lows)),
        "aux_swing_ratio": float(aux) / (2 * vdd),
        "gate_swing_ratio": float(np.mean(drives)) / (2 * vdd),
        "beta_g": float(aux / np.mean(swings) - 1),
    }


def crossings(time, values, level, direction):
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[(values[index + 1] > values[index]) == (direction > 0)]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def divider_ratio(folder, header, netlist):
    deck = deck_head("divider ratio", header, netlist) + """
vtop top 0 3.9
xdivider top tap 0 divider
.control
op
let ratio = v(tap) / 3.9
let conductance = -i(vtop) / 3.9
print ratio conductance
.endc
.end
"""
    found = printed(simulate(folder, "model_divider", deck), "ratio", "conductance")
    return found["ratio"], found["conductance"]


def comparator_trips(folder, header, netlist, vdd):
    """Rising and falling trip of the tap against VREF, from a slow triangle on the tap."""
    deck = deck_head("comparator trips", header, netlist) + f"""
vsupply vdd 0 {vdd}
ibias vdd ibias 2u
xbias ibias nbias vdd 0 bias
vreference reference_source 0 {REFERENCE}
rreference reference_source vref 10k
* tap from 30 mV below VREF to 30 mV above and back, 3 mV/us
vtap tap 0 pwl(0 {REFERENCE - 0.03} 2u {REFERENCE - 0.03} 22u {REFERENCE + 0.03} 42u {REFERENCE - 0.03})
xcompare vref tap nbias cmp vdd 0 comparator
.control
tran 10n 42u 0 20n
meas tran trip_rising find v(tap) when v(cmp)={vdd / 2} cross=1 from=2u
meas tran trip_falling find v(tap) when v(cmp)={vdd / 2} cross=1 from=22u
.endc
.end
"""
    found = printed(simulate(folder, "model_comparator", deck), "trip_rising", "trip_falling")
    return found["trip_rising"], found["trip_falling"]


def comparator_delay(folder, header, netlist, vdd, trip_rising, trip_falling, overdrive=10e-3):
    """Delay of CMP after the tap steps 10 mV past either trip point."""
    high, low = trip_rising + overdrive, trip_falling - overdrive
    deck = deck_head("comparator delay", header, netlist) + f"""
vsupply vdd 0 {vdd}
ibias vdd ibias 2u
xbias ibias nbias vdd 0 bias
vreference reference_source 0 {REFERENCE}
rreference reference_source vref 10k
vtap tap 0 pwl(0 {low} 3u {low} 3.001u {high} 6u {high} 6.001u {low})
xcompare vref tap nbias cmp vdd 0 comparator
.control
tran 1n 9u 0 2n
meas tran switched_up when v(cmp)={vdd / 2} cross=1 from=3u
meas tran switched_down when v(cmp)={vdd / 2} cross=1 from=6u
let delay_up = switched_up - 3.0005u
let delay_down = switched_down - 6.0005u
print delay_up delay_down
.endc
.end
"""
    found = printed(simulate(folder, "model_comparator_delay", deck), "delay_up", "delay_down")
    return max(found.values())


def comparator_noise(folder, header, netlist, vdd):
    """Input-referred noise of the comparator's first stage from .noise, 1 kHz to 100 MHz.

    ngspice has no periodic noise analysis, so this is the small-signal noise
    at one operating point, and only an estimate. The tap sits 10 mV below
    VREF, outside the hysteresis band, because at balance the positive
    feedback can hold the first stage out of its linear range (a DC gain of
    0.03 in place of 9 at ss_cold).
    """
    deck = deck_head("comparator noise", header, netlist) + f"""
vsupply vdd 0 {vdd}
ibias vdd ibias 2u
xbias ibias nbias vdd 0 bias
vreference vref 0 {REFERENCE}
vtap tap 0 dc {REFERENCE - 0.01} ac 1
xcompare vref tap nbias cmp vdd 0 comparator
* ngspice runs .noise only with its default sparse solver
.options sparse
.control
op
let comparator_current = -i(vsupply)
print comparator_current
ac lin 1 1k 1k
let gain = abs(v(xcompare.drainn) - v(xcompare.drainp))
print gain
noise v(xcompare.drainn, xcompare.drainp) vtap dec 20 1k 100meg
print onoise_total
.endc
.end
"""
    found = printed(simulate(folder, "model_comparator_noise", deck), "comparator_current", "gain", "onoise_total")
    value = found["onoise_total"] / found["gain"]
    if not math.isfinite(value) or value <= 0:
        raise BenchError(f"the comparator noise run gave {value}")
    return value, found["comparator_current"]


def static_current(folder, header, netlist, vdd):
    """Supply current of the bias and both idle clock drivers."""
    deck = deck_head("driver static current", header, netlist) + f"""
vsupply vdd 0 {vdd}
ibias vdd ibias 2u
xbias ibias nbias vdd 0 bias
xdrivea 0 nbias vdd cka bsa pda vdd 0 clkdriver
xdriveb 0 nbias vdd ckb bsb pdb vdd 0 clkdriver
ca cka 0 1p
cb ckb 0 1p
.control
op
let static = -i(vsupply)
print static
.endc
.end
"""
    return printed(simulate(folder, "model_static", deck), "static")["static"]


def extract(folder, header, netlist, vdd):
    """Every model parameter at this corner, from the extracted core and block runs."""
    core = parse_core(netlist)

    # count the MIM arrays and their wiring
    pump_units, pump_size = units_between(core, "xstage2_pa", "CKA")
    aux_units, aux_size = units_between(core, "xstage2_ga", "auxa")
    unit = capacitor_units(folder, header, netlist, [pump_size, aux_size])
    capacitance = pump_units * unit[pump_size] + wire_between(core, "xstage2_pa", "CKA")
    aux_capacitance = 2 * (aux_units * unit[aux_size] + wire_between(core, "xstage2_ga", "auxa"))
    ck_bottom = wire_between(core, "CKA", "VSS")
    aux_bottom = wire_total(core, "auxa", exclude=("xstage1_ga", "xstage2_ga"))
    log(f"pump capacitor {capacitance * 1e12:.2f} pF, aux pair {aux_capacitance * 1e15:.1f} fF")

    # load the top plate and the switches
    top = pump_node_capacitance(folder, header, netlist, core, vdd)
    fingers, tables = switch_tables(folder, header, netlist, core, vdd)

    parameters = {
        "vdd": vdd, "frequency": model.FREQUENCY, "stages": model.STAGES,
        "capacitance": capacitance, "top_capacitance": top, "bottom_capacitance": ck_bottom,
        "alpha": ck_bottom / (model.STAGES * capacitance), "beta": top / capacitance,
        "aux_capacitance": aux_capacitance, "alpha_g": 2 * aux_bottom / aux_capacitance / model.STAGES,
        "switch_fingers": fingers,
        "static_current": static_current(folder, header, netlist, vdd),
        "reference": REFERENCE, "divider_ideal": DIVIDER_IDEAL,
        "load_capacitance": RAIL_LOAD_CAPACITANCE,
    }
    parameters |= tables
    parameters |= switch_leakage(folder, header, netlist, core)
    parameters["divider_ratio"], parameters["divider_conductance"] = divider_ratio(folder, header, netlist)
    parameters |= driver_currents(folder, header, netlist, vdd)
    parameters |= clock_slice(folder, header, netlist, core, vdd)
    rising, falling = comparator_trips(folder, header, netlist, vdd)
    parameters |= {"trip_rising": rising, "trip_falling": falling}
    parameters["comparator_delay"] = comparator_delay(folder, header, netlist, vdd, rising, falling)
    parameters["comparator_noise_rms"], parameters["sense_current"] = comparator_noise(folder, header, netlist, vdd)
    parameters["sense_current"] += 3.9 * parameters.pop("divider_conductance")
    return parameters


# Transistor reference

def transistor_output(folder, header, netlist, vdd, iload, name="model_pump", run_time=RUN_TIME,
                      window=SETTLED_WINDOW):
    """Unregulated output of the pump on transistors, both phases enabled, settled.

    The run starts from a fixed fraction of the ideal levels, not from the
    model's answer, and is judged settled when the averages of its last two
    windows (a microsecond each in the first run) differ by less than 2 mV.
    """
    deck = deck_head("pump at one load", header, netlist) + f"""
.include {os.path.join(ROOT, "spice", "pump.spice")}
vsupply supply 0 {vdd}
rsupply supply vdd_meter 0.5
vmeter vdd_meter vdd_ip 0
{clock_and_bias(vdd, "vdd_ip", "vdd_ip")}xdut vdd_ip 0 clk enable enable tie_low nbias vout pump
cload vout 0 {BENCH_LOAD_CAPACITANCE}
vload vout load 0
bload load 0 i = {iload} * min(max(v(load) / 0.5, 0), 1)
.ic v(vout)={2.85 * vdd} v(xdut.xcore.out1)={1.93 * vdd}
.control
set wr_singlescale
set wr_vecnames
save v(vout) i(vmeter) i(vload)
tran 0.5n {run_time} 0 2n
linearize
let idd = i(vmeter)
let iload = i(vload)
wrdata {name}.txt v(vout) idd iload
.endc
.end
"""
    simulate(folder, name, deck)
    try:
        signals = read_table(os.path.join(folder, f"{name}.txt"))
        time, vout = signal(signals, "time"), signal(signals, "vout")
        idd, load = signal(signals, "idd"), signal(signals, "iload")
    except WaveformError as error:
        raise BenchError(str(error)) from error

    # compare the last two microseconds
    stop = time[-1]
    last = (time > stop - window)
    before = (time > stop - 2 * window) & ~last
    drift = float(np.mean(vout[last]) - np.mean(vout[before]))
    level = float(np.mean(vout[last]))
    current = float(np.mean(idd[last]))
    delivered = float(np.mean(load[last]))
    return {"vout": level, "drift": drift, "settled": abs(drift) < SETTLED_DRIFT,
            "idd": current, "iload": delivered, "efficiency": level * delivered / (vdd * current)}


def write_parameters(folder, parameters):
    path = os.path.join(folder, PARAMETER_FILE)
    with open(path, "w") as file:
        json.dump(parameters, file, indent=1, sort_keys=True)
    return path


def print_model(parameters, predicted, low_supply):
    """Figures of the model alone, for the bench that runs no transistor pump."""
    figures = {
        "vout_model": predicted["vout"], "r_out_model_ohm": predicted["r_out"],
        "r_out_1v6_ohm": low_supply["r_out"], "leakage_ua": predicted["leakage"] * 1e6,
        "ceiling_ua": predicted["ceiling"] * 1e6, "capacitance_pf": parameters["capacitance"] * 1e12,
        "alpha": parameters["alpha"], "beta": parameters["beta"],
        "alpha_g": parameters["alpha_g"], "beta_g": parameters["beta_g"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    started = clock.process_time()
    parameters_only = sys.argv[1:] == ["--parameters-only"]
    if sys.argv[1:] and not parameters_only:
        sys.exit("usage: python3 -m globoost.model_bench [--parameters-only]")
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        sys.exit(f"model bench: {error.args[0]} is not set; run it through signoff")
    corner = os.environ.get("SIGNOFF_CORNER", "")

    try:
        # extract the parameters
        log(f"model bench at {corner}, VDD {vdd} V: extracting parameters")
        path = write_parameters(folder, extract(folder, header, netlist, vdd))
        parameters = model.load_parameters(path)
        log(f"wrote {path}")

        # run the model, then the transistors
        predicted = model.pump(parameters, vdd, LOAD)
        low_supply = model.pump(parameters, LOW_SUPPLY, LOAD)
        if parameters_only:
            print_model(parameters, predicted, low_supply)
            return
        log(f"model: {predicted['vout']:.4f} V at {LOAD * 1e6:.0f} uA; running the transistors")
        measured = transistor_output(folder, header, netlist, vdd, LOAD)

        # A pump far from the fixed start levels may need longer, and a small
        # pump capacitor can ripple unevenly from one microsecond to the next.
        # Run once more at twice the length and compare its last two quarters.
        if not measured["settled"]:
            log(f"the output still drifts by {measured['drift'] * 1e3:.2f} mV; running {2 * RUN_TIME * 1e6:.0f} us")
            measured = transistor_output(folder, header, netlist, vdd, LOAD, "model_pump_long", 2 * RUN_TIME,
                                         RUN_TIME / 2)
    except (BenchError, model.ModelError, WaveformError) as error:
        sys.exit(f"model bench: {error}")

    if not measured["settled"]:
        sys.exit(f"model bench: the transistor output still drifts by {measured['drift'] * 1e3:.2f} mV "
                 f"over its last microsecond")
    if predicted["over_ceiling"]:
        sys.exit(f"model bench: the model puts {LOAD * 1e6:.0f} uA above the drivers' ceiling "
                 f"of {predicted['ceiling'] * 1e6:.1f} uA, but the transistors give {measured['vout']:.3f} V")

    error_pct = 100 * abs(predicted["vout"] - measured["vout"]) / measured["vout"]
    regulated = model.regulation(parameters, vdd, LOAD)
    children = os.times()
    cpu = clock.process_time() - started + children.children_user + children.children_system

    # print the figures
    print(f"vout_error_pct = {error_pct:.3f}")
    figures = {
        "vout_model": predicted["vout"], "vout_transistors": measured["vout"],
        "vout_drift_mv": measured["drift"] * 1e3,
        "r_out_model_ohm": predicted["r_out"], "r_lossless_ohm": predicted["r_lossless"],
        "r_out_1v6_ohm": low_supply["r_out"], "leakage_ua": predicted["leakage"] * 1e6,
        "r_in_ohm": predicted["r_in"], "r_out_switch_ohm": predicted["r_out_switch"],
        "t_in_ns": predicted["t_in"] * 1e9, "t_out_ns": predicted["t_out"] * 1e9,
        "ceiling_ua": predicted["ceiling"] * 1e6,
        "efficiency_model_pct": 100 * predicted["efficiency"],
        "efficiency_transistors_pct": 100 * measured["efficiency"],
        "idd_model_ua": predicted["i_power"] * 1e6, "idd_transistors_ua": measured["idd"] * 1e6,
        "capacitance_pf": parameters["capacitance"] * 1e12,
        "aux_capacitance_ff": parameters["aux_capacitance"] * 1e15,
        "alpha": parameters["alpha"], "beta": parameters["beta"],
        "alpha_g": parameters["alpha_g"], "beta_g": parameters["beta_g"],
        "gate_swing_ratio": parameters["gate_swing_ratio"],
        "pull_up_ua": model.interpolate_supply(parameters["pull_up"], vdd) * 1e6,
        "pull_down_ua": model.interpolate_supply(parameters["pull_down"], vdd) * 1e6,
        "high_time_ns": parameters["high_time"] * 1e9, "low_time_ns": parameters["low_time"] * 1e9,
        "regulated_model_v": regulated["level"], "ripple_model_mv": regulated["ripple"] * 1e3,
        "divider_error_mv": regulated["divider_error"] * 1e3,
        "comparator_offset_mv": regulated["offset"] * 1e3,
        "comparator_hysteresis_mv": regulated["hysteresis"] * 1e3,
        "comparator_delay_ns": parameters["comparator_delay"] * 1e9,
        "noise_estimate_mv_rms": regulated["noise_estimate"] * 1e3,
        "bench_cpu_s": cpu,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("note: noise_estimate_mv_rms is an estimate from .noise of the comparator 10 mV below VREF, "
          "referred to the rail; ngspice has no periodic noise analysis")


if __name__ == "__main__":
    main()
