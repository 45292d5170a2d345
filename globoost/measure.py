"""Post script of the globoost benches: python3 -m globoost.measure BENCH."""
import glob
import os
import sys

import numpy as np

from .figures import (MeasurementError, average, burst_window, efficiency, level_at_rising,
                      rate, rising_edges, ripple, settling_time, sustained_peak, swing)
from .logic import expected_bits, slowest_output, wrong_bits
from .stress import OXIDE_PAIRS, all_devices, all_junctions, peak_forward_bias, peak_stress
from .waveforms import WaveformError, read_table, signal

SETTLE_SKIP = 2e-6
FINAL_SPAN = 10e-6
RECOVERED_SPAN = 3e-6
STEADY_SLOPE = 1e-3 / 1e-6


def stage_nets(signals):
    """Nets of both pump stages, named as the stress tables expect."""
    names = ["in1", "out1", "pa1", "pb1", "ga1", "gb1", "pa2", "pb2", "ga2", "gb2"]
    nets = {name: signal(signals, name) for name in names}
    nets["in2"] = nets["out1"]
    nets["out2"] = signal(signals, "vout")
    return nets


def device_figures(signals, vdd, start=None, stop=None, label="run"):
    """Terminal stress, oxide stress alone and well forward bias, over a window or the run."""
    time = signal(signals, "time")
    inside = np.ones_like(time, dtype=bool)
    if start is not None:
        inside = (time >= start) & (time <= stop)
    time = time[inside]
    nets = {name: values[inside] for name, values in stage_nets(signals).items()}

    stress, where = peak_stress(time, nets, all_devices(), vdd)
    oxide, oxide_where = peak_stress(time, nets, all_devices(), vdd, pairs=OXIDE_PAIRS)
    forward, junction = peak_forward_bias(time, nets, all_junctions())
    print(f"{label}: worst stress at {where}, worst oxide stress at {oxide_where}, "
          f"worst forward bias at {junction}", file=sys.stderr)
    return {"stress_mv": stress * 1e3, "oxide_stress_mv": oxide * 1e3,
            "well_forward_mv": forward * 1e3}


def supply_level(signals):
    return float(np.median(signal(signals, "vdd")))


def regulation(signals):
    """Regulated output, ripple, supply current and efficiency over whole bursts.

    Supply current and efficiency come from the charge and energy that the
    bench integrates in the simulator, so that they do not depend on the step.
    """
    time = signal(signals, "time")
    vout = signal(signals, "vout")
    vdd = supply_level(signals)
    # The first burst after enable refills a pump that the bench started from
    # .ic levels, which is start-up and not regulation, so the window begins
    # after it as well as after the first 2 us.
    enable = signal(signals, "en2")
    bursts = rising_edges(time, enable, vdd / 2)
    if not len(bursts):
        raise MeasurementError("the pump never runs, so the loop does not regulate")
    start, stop = burst_window(time, enable, vdd / 2, max(time[0] + SETTLE_SKIP, bursts[0] + 1e-9))
    print(f"window {start * 1e6:.3f} us to {stop * 1e6:.3f} us", file=sys.stderr)

    figures = {
        "vout_avg": average(time, vout, start, stop),
        "ripple_mv": ripple(time, vout, start, stop) * 1e3,
        "idd_ua": rate(time, signal(signals, "supply_charge"), start, stop) * 1e6,
        "efficiency_pct": 100 * efficiency(time, signal(signals, "load_energy"),
                                           signal(signals, "supply_energy"), start, stop),
    }
    figures.update(device_figures(signals, vdd, start, stop))
    figures.update(drive_figures(signals, vdd, start, stop))
    return figures


def drive_figures(signals, vdd, start, stop):
    """Gate swing of stage 2 over 2VDD, and the lowest AUX level as BS starts its rise."""
    time = signal(signals, "time")
    ratio = swing(time, signal(signals, "ga2"), start, stop) / (2 * vdd)
    levels = [level_at_rising(time, signal(signals, f"bs{branch}"), 0.1 * vdd,
                              signal(signals, f"aux{branch}"), start, stop)
              for branch in ("a", "b")]
    return {"ga_swing_ratio": ratio, "aux_at_kick_pct": 100 * min(np.min(level) for level in levels) / vdd}


def final_level(time, vout, enable, vdd, span=FINAL_SPAN):
    """Output over whole bursts at the end of the run, or its mean if the pump never parks."""
    span_start = time[-1] - span
    try:
        start, stop = burst_window(time, enable, vdd / 2, span_start)
    except MeasurementError:
        inside = time >= span_start
        if np.all(enable[inside] > vdd / 2):
            print("the pump never parks at the end of the run; final level is the plain mean",
                  file=sys.stderr)
            return average(time, vout, span_start, time[-1])
        raise
    return average(time, vout, start, stop)


def startup(signals):
    """Settling from enable after power-up, and the level that the output settles to.

    The device figures are taken from enable on. The supply ramp and the wait
    before enable are judged apart, under names of their own.
    """
    time = signal(signals, "time")
    vout = signal(signals, "vout")
    vdd = supply_level(signals)
    edges = rising_edges(time, signal(signals, "en"), vdd / 2)
    if len(edges) != 1:
        raise MeasurementError(f"expected one rising edge of EN, found {len(edges)}")
    enable = edges[0]

    final = final_level(time, vout, signal(signals, "en2"), vdd)
    figures = {
        "settling_us": settling_time(time, vout, enable, final) * 1e6,
        "vout_avg": final,
        "vout_at_enable": float(np.interp(enable, time, vout)),
    }
    figures.update(device_figures(signals, vdd, enable, time[-1], "from enable"))
    before = device_figures(signals, vdd, time[0], enable, "before enable")
    figures.update({f"powerup_{name}": value for name, value in before.items()})
    return figures


def clockstop(signals):
    """Junctions and stage order while the clock is stopped, and the level after it resumes."""
    time = signal(signals, "time")
    vout = signal(signals, "vout")
    vdd = supply_level(signals)
    edges = rising_edges(time, signal(signals, "clk"), vdd / 2)
    gaps = np.diff(edges)
    enable = signal(signals, "en")
    falls, rises = rising_edges(time, -enable, -vdd / 2), rising_edges(time, enable, vdd / 2)
    if len(gaps) and np.max(gaps) >= 1e-6:
        last = int(np.argmax(gaps))
        stop, resume = edges[last], edges[last + 1]
        print(f"clock stopped from {stop * 1e6:.3f} us to {resume * 1e6:.3f} us", file=sys.stderr)
    elif len(falls) == 1 and len(rises) == 2 and rises[0] < falls[0] < rises[1]:
        stop, resume = falls[0], rises[1]
        print(f"EN low from {stop * 1e6:.3f} us to {resume * 1e6:.3f} us", file=sys.stderr)
    else:
        raise MeasurementError("neither the clock nor EN stops for 1 us or more")

    nets = stage_nets(signals)
    inside = (time >= stop) & (time <= resume)
    reverse = max(sustained_peak(time[inside], nets[f"in{stage}"][inside] - nets[f"out{stage}"][inside], 1e-9)
                  for stage in (1, 2))
    final = final_level(time, vout, signal(signals, "en2"), vdd, RECOVERED_SPAN)
    figures = {"stage_reverse_mv": reverse * 1e3,
               "vout_at_resume": float(np.interp(resume, time, vout)),
               "recovery_us": settling_time(time, vout, resume, final) * 1e6,
               "vout_end": final}
    figures.update(device_figures(signals, vdd, stop, resume))
    return figures


def substrate(signals):
    """Collector current of the vertical PNPs from enable, peak and mean."""
    time = signal(signals, "time")
    vdd = supply_level(signals)
    edges = rising_edges(time, signal(signals, "en"), vdd / 2)
    if len(edges) != 1:
        raise MeasurementError(f"expected one rising edge of EN, found {len(edges)}")
    figures = {}
    for name in ("gate", "pump"):
        current = signal(signals, f"isub_{name}")
        figures[f"substrate_{name}_peak_ua"] = sustained_peak(time, current, 1e-9) * 1e6
        figures[f"substrate_{name}_mean_na"] = average(time, current, edges[0], time[-1]) * 1e9
    figures.update(device_figures(signals, vdd))
    return figures


def unregulated(signals):
    """Open-loop output over 3 VDD, read once it moves less than 1 mV a microsecond."""
    time = signal(signals, "time")
    vout = signal(signals, "vout")
    vdd = supply_level(signals)
    check = time >= time[0] + SETTLE_SKIP
    earlier = np.interp(time[check] - 1e-6, time, vout)
    slope = np.abs(vout[check] - earlier) / 1e-6
    steady = np.nonzero(slope < STEADY_SLOPE)[0]
    if len(steady) == 0:
        raise MeasurementError("the output still moves 1 mV a microsecond or more at the end of the run")
    index = np.nonzero(check)[0][steady[0]]
    print(f"steady at {time[index] * 1e6:.3f} us", file=sys.stderr)
    return {"voltage_gain": vout[index] / (3 * vdd)}


def pulse_widths(time, value, threshold, start):
    """Widths of the whole high pulses that begin after start."""
    rises = rising_edges(time, value, threshold)
    falls = rising_edges(time, -value, -threshold)
    widths = []
    for rise in rises[rises >= start]:
        later = falls[falls > rise]
        if len(later):
            widths.append(later[0] - rise)
    return widths


def phases(folder):
    """Shortest phase and pull-down pulses over a sweep of the CMP fall."""
    paths = sorted(glob.glob(os.path.join(folder, "phases_[0-9]*")))
    if not paths:
        raise WaveformError(f"no phases_N waveform in {folder}")
    shortest = {"ph": np.inf, "pd": np.inf}
    for path in paths:
        signals = read_table(path)
        time = signal(signals, "time")
        vdd = supply_level(signals)
        for group, names in (("ph", ("ph1", "ph2")), ("pd", ("pda", "pdb"))):
            for name in names:
                widths = pulse_widths(time, signal(signals, name), vdd / 2, SETTLE_SKIP / 5)
                if not widths:
                    raise MeasurementError(f"{path}: no whole {name} pulse")
                shortest[group] = min(shortest[group], min(widths))
    print(f"{len(paths)} sweep points read", file=sys.stderr)
    return {"sweep_points": len(paths), "shortest_ph_ns": shortest["ph"] * 1e9,
            "shortest_pd_ns": shortest["pd"] * 1e9}


def ctrl(signals):
    """Every bit that the control logic stores, against its function."""
    time = signal(signals, "time")
    vdd = supply_level(signals)
    bits = expected_bits(time, signal(signals, "clk"), signal(signals, "en"),
                         signal(signals, "cmp"), vdd / 2)
    outputs = {name: signal(signals, name) for name in bits}
    checked, wrong = wrong_bits(time, outputs, bits, vdd)
    for line in wrong:
        print(line, file=sys.stderr)
    print(f"{checked} bits checked, {len(wrong)} wrong", file=sys.stderr)
    slowest = slowest_output(time, outputs, bits, vdd / 2)
    return {"wrong_bits": len(wrong), "bits_checked": checked, "slowest_output_ns": slowest * 1e9}


BENCHES = {"regulation": regulation, "startup": startup, "clockstop": clockstop, "unregulated": unregulated, "substrate": substrate,
           "ctrl": ctrl, "core": unregulated}


def main(argv):
    names = list(BENCHES) + ["phases"]
    if len(argv) != 2 or argv[1] not in names:
        sys.exit(f"usage: python3 -m globoost.measure {{{','.join(names)}}}")
    bench = argv[1]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if bench == "phases":
            figures = phases(folder)
        else:
            path = os.path.join(folder, f"{bench}.txt")
            print(f"measuring {path}", file=sys.stderr)
            figures = BENCHES[bench](read_table(path))
    except (WaveformError, MeasurementError) as error:
        sys.exit(f"globoost.measure {bench}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
