"""Clock-by-clock check of the control logic against its function."""
import numpy as np

from .figures import MeasurementError, rising_edges

SETTLE = 10e-9
SETUP = 5e-9
GUARD = 1e-9
HIGH = 0.8
LOW = 0.2


def falling_edges(time, value, threshold):
    return rising_edges(time, -value, -threshold)


def level(time, value, at, threshold):
    return bool(np.interp(at, time, value) > threshold)


def steady_input(time, value, at, threshold, name):
    """Level of an input at a clock edge, which must not move within SETUP of it."""
    around = np.linspace(at - SETUP, at + SETUP, 21)
    levels = np.interp(around, time, value) > threshold
    if levels.min() != levels.max():
        raise MeasurementError(f"{name} moves within {SETUP * 1e9:.0f} ns of the clock edge "
                               f"at {at * 1e6:.4f} us, so its sample is ambiguous")
    return bool(levels[0])


def expected_bits(time, clk, en, cmp, threshold):
    """Expected level of EN1, EN2, BYP and READY from each clock edge and each EN fall on.

    Returns {output: [(time, level, cause)]}, each entry valid until the next one of
    the same output.
    """
    if level(time, en, time[0], threshold):
        raise MeasurementError("EN is high at the start of the run, so the logic has no reset")
    events = [(time[0], "reset")]
    events += [(at, "rise") for at in rising_edges(time, clk, threshold)]
    events += [(at, "fall") for at in falling_edges(time, clk, threshold)]
    events += [(at, "reset") for at in falling_edges(time, en, threshold)]
    events.sort()
    if not any(kind == "rise" for _, kind in events):
        raise MeasurementError("CLK never rises")

    state = dict.fromkeys(("sync1", "enabled", "en2", "en1", "armed", "ready", "pumped"), False)
    bits = {"en1": [], "en2": [], "byp": [], "ready": []}
    for at, kind in events:
        # asynchronous reset while EN is low
        if kind == "reset":
            state = dict.fromkeys(state, False)
            for name in bits:
                bits[name].append((at, name == "byp", f"EN low at {at * 1e6:.4f} us"))
            continue

        enable = steady_input(time, en, at, threshold, "EN")
        cause = f"{kind} of CLK at {at * 1e6:.4f} us"
        if kind == "rise":
            sample = steady_input(time, cmp, at, threshold, "CMP")
            if enable:
                enabled = state["enabled"]
                state.update(
                    ready=enabled and (state["ready"] or (state["armed"] and not state["en2"])),
                    armed=enabled, en2=enabled and sample, enabled=state["sync1"], sync1=True)
            bits["en2"].append((at, state["en2"], cause))
            bits["ready"].append((at, state["ready"], cause))
        else:
            # BYP falls one falling edge after EN1 was first seen high
            if enable:
                state.update(pumped=state["enabled"] and (state["pumped"] or state["en1"]),
                             en1=state["enabled"] and state["en2"])
            bits["en1"].append((at, state["en1"], cause))
            bits["byp"].append((at, not state["pumped"], cause))
    return bits


def wrong_bits(time, outputs, bits, vdd):
    """Bits whose output leaves its expected rail band between SETTLE after their
    edge and GUARD before the next edge of the same output. Returns (checked,
    [descriptions])."""
    checked = 0
    wrong = []
    for name, entries in bits.items():
        value = outputs[name]
        ends = [at for at, _, _ in entries[1:]] + [time[-1]]
        for (at, expected, cause), end in zip(entries, ends):
            start = at + SETTLE
            if start >= end:
                continue
            # Stop GUARD before the next edge. At a 0.5 ns step the output already
            # moves in the step in which the clock crosses mid-rail, and the
            # interpolated points before that crossing take in the next transition.
            inside = (time > start) & (time < end - GUARD)
            window = np.concatenate(([np.interp(start, time, value)], value[inside]))
            checked += 1
            if expected and window.min() < HIGH * vdd:
                wrong.append(f"{name} falls to {window.min():.3f} V after the {cause}, expected 1")
            elif not expected and window.max() > LOW * vdd:
                wrong.append(f"{name} rises to {window.max():.3f} V after the {cause}, expected 0")
    return checked, wrong


def slowest_output(time, outputs, bits, threshold):
    """Longest time from a clock edge or EN fall to the mid-rail crossing of an
    output that it changes."""
    slowest = 0.0
    for name, entries in bits.items():
        value = outputs[name]
        ends = [at for at, _, _ in entries[1:]] + [time[-1]]
        previous = entries[0][1]
        for (at, expected, _), end in zip(entries, ends):
            if expected != previous:
                crossings = rising_edges(time, value if expected else -value,
                                         threshold if expected else -threshold)
                crossings = crossings[(crossings >= at) & (crossings < end)]
                if len(crossings):
                    slowest = max(slowest, crossings[0] - at)
            previous = expected
    return slowest
