"""Behavioural model of the globoost pump and its regulation loop."""
import json
import math

import numpy as np

STAGES = 2
FREQUENCY = 10e6

# keys of the parameter file, each a number unless listed in TABLES
NUMBERS = [
    "vdd", "frequency", "stages", "capacitance", "alpha", "beta",
    "aux_capacitance", "alpha_g", "beta_g", "gate_swing_ratio", "aux_swing_ratio",
    "high_time", "low_time", "bottom_capacitance", "top_capacitance",
    "switch_fingers", "static_current", "sense_current",
    "pull_up_resistance", "pull_down_resistance",
    "divider_ratio", "divider_ideal", "reference", "trip_rising", "trip_falling",
    "comparator_delay", "comparator_noise_rms", "load_capacitance",
]
TABLES = {
    "pull_up": ["vdd", "current"],
    "pull_down": ["vdd", "current"],
    "input_switch": ["source_gate", "body_source", "conductance"],
    "output_switch": ["source_gate", "conductance"],
    "switch_leakage": ["vds", "current"],
}


class ModelError(Exception):
    """The parameter file is missing or garbled, or a point lies outside the model."""


def load_parameters(path):
    """Read a parameter file written by the model bench and check every key."""
    try:
        with open(path) as file:
            text = file.read()
    except OSError as error:
        raise ModelError(f"cannot read parameter file {path}: {error.strerror}") from error
    try:
        raw = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not a JSON parameter file ({error})") from error
    return check_parameters(raw, path)


def check_parameters(raw, source="parameters"):
    """Return the parameters with tables as arrays, or fail naming the first bad key."""
    if not isinstance(raw, dict):
        raise ModelError(f"{source}: expected an object of named parameters")
    missing = [key for key in NUMBERS + list(TABLES) if key not in raw]
    if missing:
        raise ModelError(f"{source}: missing parameters {', '.join(missing)}")

    parameters = dict(raw)
    for key in NUMBERS:
        value = raw[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{source}: parameter {key} is not a finite number: {value!r}")
        parameters[key] = float(value)

    for key, columns in TABLES.items():
        table = raw[key]
        if not isinstance(table, dict) or any(column not in table for column in columns):
            raise ModelError(f"{source}: table {key} needs the columns {', '.join(columns)}")
        try:
            parameters[key] = {column: np.asarray(table[column], dtype=float) for column in columns}
        except (TypeError, ValueError) as error:
            raise ModelError(f"{source}: table {key} holds a value that is not a number") from error
        if not all(np.all(np.isfinite(values)) for values in parameters[key].values()):
            raise ModelError(f"{source}: table {key} holds nan or inf")

    for key in ("capacitance", "aux_capacitance", "frequency", "high_time", "low_time", "divider_ratio"):
        if parameters[key] <= 0:
            raise ModelError(f"{source}: parameter {key} must be positive, is {parameters[key]}")
    return parameters


# Technique, section 2

def output_voltage(vdd, iout, stages, beta, r_out):
    """Eq. 2: VDD + N VDD / (1 + beta) - Iout Rout."""
    return vdd + stages * vdd / (1 + beta) - iout * r_out


def output_resistance(stages, frequency, capacitance, r_on=0.0, t_on=None):
    """Eq. 3: N / (2 f C) coth(T_on / (r_on C)), and N / (2 f C) with ideal switches."""
    lossless = stages / (2 * frequency * capacitance)
    if r_on <= 0:
        return lossless
    return lossless / math.tanh(t_on / (r_on * capacitance))


def stage_resistance(frequency, capacitance, r_in, t_in, r_out, t_out):
    """Eq. 3 for one stage whose two switches differ.

    Each pump capacitor is refilled through r_in for t_in and emptied through
    r_out for t_out. With a = t_in / (r_in C) and b = t_out / (r_out C) the
    charge per cycle gives (1 - e^-(a+b)) / (2 f C (1 - e^-a)(1 - e^-b)),
    which is eq. 3 with r_on = r_in + r_out when a = b.
    """
    a = t_in / (r_in * capacitance)
    b = t_out / (r_out * capacitance)
    return -math.expm1(-(a + b)) / (2 * frequency * capacitance * -math.expm1(-a) * -math.expm1(-b))


# Technique, section 4

def supply_current(iout, vdd, frequency, stages, capacitance, alpha, beta,
                   aux_capacitance, alpha_g, beta_g, aux_swing):
    """Eq. 9 with eqs. 10 to 13; C and C_a are the two capacitors of one stage."""
    i_bottom = alpha * capacitance * vdd * frequency
    i_top = beta / (1 + beta) * iout
    i_gate = aux_capacitance * aux_swing * frequency
    i_gate_bottom = alpha_g * aux_capacitance * vdd * frequency
    i_gate_top = beta_g / (1 + beta_g) * i_gate
    return ((stages + 1) * iout + stages * i_bottom + (2 * stages + 1) * i_top
            + 2 * stages * i_gate + 2 * stages * i_gate_bottom + 2 * stages * i_gate_top)


def efficiency(vout, iout, vdd, i_power):
    """Eq. 5: Vout Iout / (VDD I_power)."""
    return vout * iout / (vdd * i_power)


# Current-limited clock drivers

def interpolate_supply(table, vdd):
    return float(np.interp(vdd, table["vdd"], table["current"]))


def edge_charge(iout, vdd, frequency, stages, bottom_capacitance, top_capacitance):
    """Charge that one CK edge moves: every stage's share of the load, and the plates."""
    return stages * iout / (2 * frequency) + (bottom_capacitance + stages * top_capacitance) * vdd


def driver_ceiling(current, time, vdd, frequency, stages, bottom_capacitance, top_capacitance):
    """Largest load current for which an edge still ends within its half period."""
    plates = (bottom_capacitance + stages * top_capacitance) * vdd
    return max(current * time - plates, 0.0) * 2 * frequency / stages


# Switches

def input_switch_resistance(parameters, source_gate, body_source):
    """On-resistance of one input switch (MIA) from its conductance table."""
    table = parameters["input_switch"]
    gates = np.unique(table["source_gate"])
    bodies = np.unique(table["body_source"])
    grid = table["conductance"].reshape(len(bodies), len(gates))
    along_gate = [np.interp(source_gate, gates, row) for row in grid]
    conductance = float(np.interp(body_source, bodies, along_gate)) * parameters["switch_fingers"]
    return 1 / conductance if conductance > 0 else math.inf


def stage_leakage(parameters, stage_voltage):
    """Off-state current of one input and one output switch, each with the stage voltage across it."""
    table = parameters["switch_leakage"]
    return 2 * float(np.interp(stage_voltage, table["vds"], table["current"]))


def output_switch_resistance(parameters, source_gate):
    """On-resistance of one output switch (MOA), source tied to its well."""
    table = parameters["output_switch"]
    conductance = float(np.interp(source_gate, table["source_gate"], table["conductance"]))
    conductance *= parameters["switch_fingers"]
    return 1 / conductance if conductance > 0 else math.inf


# Whole pump

def pump(parameters, vdd, iout, frequency=None):
    """Unregulated output, output resistance, supply current and efficiency at one point.

    The stage voltage sets the switches' gate drive and body bias, so the
    stage resistance is found by fixed-point iteration. After its limited
    edge each driver settles on its rail as a resistor that the N capacitors
    on its CK share, so each stage sees N times that resistance in series
    with its own switch.
    """
    p = parameters
    frequency = frequency or p["frequency"]
    stages = int(p["stages"])
    capacitance = p["capacitance"]
    period_scale = FREQUENCY / frequency
    high_time = p["high_time"] * period_scale
    low_time = p["low_time"] * period_scale
    pull_up = interpolate_supply(p["pull_up"], vdd)
    pull_down = interpolate_supply(p["pull_down"], vdd)

    # check the drivers' ceiling
    ceiling = min(
        driver_ceiling(pull_up, high_time, vdd, frequency, stages, p["bottom_capacitance"], p["top_capacitance"]),
        driver_ceiling(pull_down, low_time, vdd, frequency, stages, p["bottom_capacitance"], p["top_capacitance"]))
    result = {"vdd": vdd, "iout": iout, "ceiling": ceiling}
    if iout >= ceiling:
        return result | {"vout": math.nan, "r_out": math.inf, "i_power": math.nan, "efficiency": math.nan,
                         "over_ceiling": True}

    # A linear CK edge of length t acts on the switch's RC like a step at t / 2,
    # so each on-time starts half an edge late.
    charge = edge_charge(iout, vdd, frequency, stages, p["bottom_capacitance"], p["top_capacitance"])
    t_out = high_time - 0.5 * charge / pull_up
    t_in = low_time - 0.5 * charge / pull_down
    gate_swing = p["gate_swing_ratio"] * 2 * vdd

    # iterate stage voltage, gate drive and resistance
    stage_voltage = vdd / (1 + p["beta"])
    for _ in range(200):
        r_in = input_switch_resistance(p, gate_swing - stage_voltage, stage_voltage)
        r_out = output_switch_resistance(p, stage_voltage)
        if not (math.isfinite(r_in) and math.isfinite(r_out)):
            raise ModelError(f"a switch does not conduct at VDD {vdd} V and {iout * 1e6:.1f} uA")
        r_stage = stage_resistance(frequency, capacitance, r_in + stages * p["pull_down_resistance"], t_in,
                                   r_out + stages * p["pull_up_resistance"], t_out)
        # The off switches leak charge from the flying node back to IN and
        # from OUT back to the refilled node, so each stage droops as if it
        # delivered its leakage as well as the load.
        leakage = stage_leakage(p, stage_voltage)
        updated = vdd / (1 + p["beta"]) - (iout + leakage) * r_stage
        if abs(updated - stage_voltage) < 1e-7:
            break
        stage_voltage = 0.5 * (stage_voltage + updated)

    r_total = stages * r_stage
    vout = output_voltage(vdd, iout + leakage, stages, p["beta"], r_total)
    aux_swing = p["aux_swing_ratio"] * 2 * vdd
    i_power = supply_current(iout, vdd, frequency, stages, 2 * capacitance, p["alpha"], p["beta"],
                             p["aux_capacitance"], p["alpha_g"], p["beta_g"], aux_swing) + p["static_current"]
    # each stage's clock pays for the charge that its off switches leak
    i_power += stages * leakage
    return result | {
        "vout": vout, "r_out": r_total, "r_in": r_in, "r_out_switch": r_out, "leakage": leakage,
        "t_in": t_in, "t_out": t_out, "gate_swing": gate_swing,
        "r_lossless": output_resistance(stages, frequency, capacitance),
        "i_power": i_power, "efficiency": efficiency(vout, iout, vdd, i_power) if iout > 0 else 0.0,
        "over_ceiling": False,
    }


# Regulation loop

def regulated_level(parameters):
    """Average rail from the comparator's two trip points and the divider."""
    p = parameters
    middle = 0.5 * (p["trip_rising"] + p["trip_falling"])
    return middle / p["divider_ratio"]


def divider_error(parameters):
    """Rail error from the divider alone, against its drawn ratio."""
    p = parameters
    return p["reference"] / p["divider_ratio"] - p["reference"] / p["divider_ideal"]


def comparator_offset(parameters):
    """Offset of the middle of the two trip points from VREF, at the tap."""
    p = parameters
    return 0.5 * (p["trip_rising"] + p["trip_falling"]) - p["reference"]


def comparator_hysteresis(parameters):
    return parameters["trip_rising"] - parameters["trip_falling"]


def pump_current_at(parameters, vdd, level):
    """Load current at which the unregulated output falls to a given level."""
    low = 0.0
    probe = pump(parameters, vdd, 0.0)
    if not probe["vout"] > level:
        return 0.0
    high = probe["ceiling"] * (1 - 1e-9)
    if pump(parameters, vdd, high)["vout"] > level:
        return high
    for _ in range(60):
        middle = 0.5 * (low + high)
        if pump(parameters, vdd, middle)["vout"] > level:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def ripple(parameters, vdd, iload, load_capacitance=None):
    """Peak-to-peak ripple of pulse-skipping regulation.

    The rail spans the hysteresis seen through the divider, and overshoots
    each trip by the comparator delay plus one clock period, because the
    control logic samples the comparator on the clock. While pumping the rail
    rises at (I_pump - I_load) / C_L and while idle it falls at I_load / C_L.
    """
    p = parameters
    load_capacitance = load_capacitance or p["load_capacitance"]
    level = regulated_level(p)
    i_pump = pump_current_at(p, vdd, level)
    latency = p["comparator_delay"] + 1 / p["frequency"]
    band = comparator_hysteresis(p) / p["divider_ratio"]
    over = max(i_pump - iload, 0.0) * latency / load_capacitance
    under = iload * latency / load_capacitance
    return {"ripple": band + over + under, "band": band, "overshoot": over, "undershoot": under,
            "pump_current": i_pump, "average": level + 0.5 * (over - under)}


def regulated_efficiency(parameters, vdd, iload):
    """Efficiency while skipping pulses: the pump runs a share I_load / I_pump of the cycles."""
    p = parameters
    parts = ripple(p, vdd, iload)
    if iload <= 0 or parts["pump_current"] <= 0:
        return 0.0
    running = pump(p, vdd, parts["pump_current"])
    share = iload / parts["pump_current"]
    i_power = (running["i_power"] - p["static_current"]) * share + p["static_current"] + p["sense_current"]
    return efficiency(parts["average"], iload, vdd, i_power)


def regulation(parameters, vdd, iload):
    """Regulated level and its parts at one supply and load."""
    p = parameters
    parts = ripple(p, vdd, iload)
    return {
        "level": parts["average"],
        "ripple": parts["ripple"],
        "divider_error": divider_error(p),
        "offset": comparator_offset(p) / p["divider_ratio"],
        "hysteresis": comparator_hysteresis(p) / p["divider_ratio"],
        "noise_estimate": p["comparator_noise_rms"] / p["divider_ratio"],
        "pump_current": parts["pump_current"],
    }
