"""Measurement code of the benches, on waveforms of known answer."""
import os
import subprocess
import sys

import numpy as np
import pytest

from globoost import figures, measure, stress
from globoost.waveforms import WaveformError, read_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as table:
        table.write(" ".join(names) + "\n")
        for row in data:
            table.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def burst_signals(period=4e-6, bursts=6, step=2e-9, vdd=1.8, iload=50e-6, idd=250e-6):
    """A regulated rail: a 1 us burst lifts VOUT, then the load pulls it down."""
    time = np.arange(0, period * bursts - step / 2, step)
    phase = np.mod(time, period)
    ramp_up = phase < 1e-6
    # rise by 60 mV in the burst, fall back linearly in the rest of the period
    vout = np.where(ramp_up, 3.87 + 0.06 * phase / 1e-6,
                    3.93 - 0.06 * (phase - 1e-6) / (period - 1e-6))
    enable = np.where(ramp_up, vdd, 0.0)
    return {
        "time": time, "vout": vout, "en2": enable, "vdd": np.full_like(time, vdd),
        "idd": np.full_like(time, idd), "iload": np.full_like(time, iload),
        "supply_charge": idd * time, "supply_energy": vdd * idd * time,
        "load_energy": running_integral(time, vout * iload),
    }


def running_integral(time, value):
    """Trapezoidal running integral, as the bench's integrating capacitors give it."""
    steps = np.diff(time) * (value[1:] + value[:-1]) / 2
    return np.concatenate(([0.0], np.cumsum(steps)))


def pump_nets(time, vdd=1.8):
    """Stage nets of a pump with every pair well inside the limit."""
    nets = {}
    for stage, (low, high) in ((1, (vdd, 2 * vdd)), (2, (2 * vdd, 3 * vdd))):
        nets[f"in{stage}"] = np.full_like(time, low)
        nets[f"out{stage}"] = np.full_like(time, high - 0.2)
        for name in ("pa", "pb", "ga", "gb"):
            nets[f"{name}{stage}"] = np.full_like(time, (low + high) / 2)
    return nets


# averages and ripple
def test_average_of_offset_sine():
    print("average of a sine with 3.9 V offset")
    time = np.linspace(0, 10e-6, 20001)
    value = 3.9 + 0.1 * np.sin(2 * np.pi * 1e6 * time)
    assert figures.average(time, value, 0, 10e-6) == pytest.approx(3.9, abs=1e-6)


def test_average_outside_run_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(figures.MeasurementError):
        figures.average(time, time, 0, 2e-6)


def test_burst_window_spans_whole_periods():
    print("burst window on a 4 us regulation cycle")
    signals = burst_signals()
    start, stop = figures.burst_window(signals["time"], signals["en2"], 0.9, 2e-6)
    assert start == pytest.approx(4e-6, abs=4e-9)
    assert stop == pytest.approx(20e-6, abs=4e-9)


def test_burst_window_needs_two_bursts():
    signals = burst_signals(bursts=2)
    with pytest.raises(figures.MeasurementError, match="fewer than two"):
        figures.burst_window(signals["time"], signals["en2"], 0.9, 2e-6)


def test_regulation_figures_of_known_waveform(capsys):
    print("regulation figures of a synthetic sawtooth")
    figures_found = measure.regulation({**burst_signals(), **_stage_columns(burst_signals())})
    assert figures_found["vout_avg"] == pytest.approx(3.90, abs=1e-4)
    assert figures_found["ripple_mv"] == pytest.approx(60.0, abs=0.5)
    assert figures_found["idd_ua"] == pytest.approx(250.0, rel=1e-3)
    expected = 100 * 3.90 * 50e-6 / (1.8 * 250e-6)
    assert figures_found["efficiency_pct"] == pytest.approx(expected, rel=1e-3)


def test_regulation_leaves_out_the_first_burst_after_2_us_when_it_is_the_first(capsys):
    print("regulation window when the pump first runs after 2 us")
    signals = burst_signals(period=4e-6, bursts=8)
    # no burst before 2.5 us: the first one is the pump's refill from the .ic levels
    quiet = signals["time"] < 2.5e-6
    signals["en2"] = np.where(quiet, 0.0, np.roll(signals["en2"], int(2.5e-6 / 2e-9)))
    measure.regulation({**signals, **_stage_columns(signals)})
    start = float(capsys.readouterr().err.split()[1])
    # the second burst starts at 6.5 us
    assert start == pytest.approx(6.5, abs=0.01)


def _stage_columns(signals):
    nets = pump_nets(signals["time"])
    columns = {name: nets[name] for name in ("in1", "out1", "pa1", "pb1", "ga1", "gb1",
                                             "pa2", "pb2", "ga2", "gb2")}
    # AUX at VDD before each BS rise
    time = signals["time"]
    for branch, offset in (("a", 0), ("b", 50e-9)):
        phase = np.mod(time - offset, 100e-9)
        columns[f"bs{branch}"] = np.where(phase >= 20e-9, 1.8, 0.0)
        columns[f"aux{branch}"] = np.where(phase >= 10e-9, 1.8, 0.0)
    return columns


# clock stop and EN fall
def interruption_signals(stop_clock=True, dip=0.0):
    """A regulated rail whose clock or EN stops from 4 us to 24 us, with OUT1 above VOUT by dip."""
    time = np.arange(0, 36e-6, 1e-9)
    stopped = (time >= 4.0e-6) & (time < 24.0e-6)
    clock = np.where(np.mod(time, 100e-9) < 50e-9, 1.8, 0.0)
    enable = np.where(time >= 0.2e-6, 1.8, 0.0)
    if stop_clock:
        clock = np.where(stopped, 0.0, clock)
    else:
        enable = np.where(stopped, 0.0, enable)
    signals = {"time": time, "vdd": np.full_like(time, 1.8), "clk": clock, "en": enable,
               "vout": np.full_like(time, 3.9), "en2": np.where(np.mod(time, 1e-6) < 0.3e-6, 1.8, 0.0)}
    signals.update(pump_nets(time))
    signals = {name: np.array(value, dtype=float) for name, value in signals.items()}
    signals["out1"] = np.where(stopped & (time > 10e-6), signals["vout"] + dip, signals["out1"])
    return signals


@pytest.mark.parametrize("stop_clock", [True, False])
def test_interruption_finds_the_stop(stop_clock):
    print(f"stage order over a stop, clock stopped: {stop_clock}")
    found = measure.clockstop(interruption_signals(stop_clock, dip=0.5))
    assert found["stage_reverse_mv"] == pytest.approx(500, abs=1)
    assert found["vout_end"] == pytest.approx(3.9, abs=1e-6)


def test_interruption_without_stop_fails():
    signals = interruption_signals()
    signals["clk"] = np.where(np.mod(signals["time"], 100e-9) < 50e-9, 1.8, 0.0)
    with pytest.raises(figures.MeasurementError, match="stops"):
        measure.clockstop(signals)


# supply current and efficiency from running integrals
def test_rate_of_known_integral():
    time = np.linspace(0, 2e-6, 201)
    charge = 250e-6 * time + 1e-12 * np.sin(2 * np.pi * time / 1e-6)
    assert figures.rate(time, charge, 0.5e-6, 1.5e-6) == pytest.approx(250e-6, rel=1e-6)


def test_rate_outside_run_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(figures.MeasurementError, match="outside"):
        figures.rate(time, time, 0.5e-6, 2e-6)


def test_efficiency_of_known_powers():
    time = np.linspace(0, 1e-6, 101)
    value = figures.efficiency(time, 4.0 * 50e-6 * time, 1.8 * 250e-6 * time, 0, 1e-6)
    assert value == pytest.approx(200e-6 / 450e-6, rel=1e-6)


def test_efficiency_rejects_reversed_supply_current():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(figures.MeasurementError, match="not positive"):
        figures.efficiency(time, 4.0 * 50e-6 * time, -1.8 * 250e-6 * time, 0, 1e-6)


# settling
def ramp_signals(enable_time=1e-6, ramp=10e-6, stop=35e-6, step=5e-9):
    time = np.arange(0, stop + step / 2, step)
    progress = np.clip((time - enable_time) / ramp, 0, 1)
    vout = 0.5 + 3.4 * progress
    enable = np.where(time >= enable_time, 1.8, 0.0)
    return time, vout, enable


def test_settling_of_linear_ramp():
    print("settling of a 10 us ramp from 0.5 V to 3.9 V")
    time, vout, _ = ramp_signals()
    # the trailing 1 us average lags the ramp by 0.5 us
    expected = 10e-6 * (3.9 * 0.98 - 0.5) / 3.4 + 0.5e-6
    assert figures.settling_time(time, vout, 1e-6, 3.9) == pytest.approx(expected, rel=0.01)


def test_startup_measures_from_rising_enable():
    print("startup figures with EN rising at 1 us")
    time, vout, enable = ramp_signals()
    signals = {"time": time, "vout": vout, "en": enable, "vdd": np.full_like(time, 1.8),
               "en2": np.where(np.mod(time, 2e-6) < 0.5e-6, 1.8, 0.0)}
    signals.update({name: np.interp(time, time, column)
                    for name, column in _stage_columns({"time": time}).items()})
    found = measure.startup(signals)
    expected = 10e-6 * (3.9 * 0.98 - 0.5) / 3.4 + 0.5e-6
    assert found["settling_us"] == pytest.approx(expected * 1e6, rel=0.01)
    assert found["vout_avg"] == pytest.approx(3.9, abs=1e-4)


@pytest.mark.parametrize("before, after", [(0.5, 0.3), (0.3, 0.5)])
def test_startup_splits_device_figures_at_enable(before, after):
    print(f"forward bias of {before} V before EN and {after} V after it")
    time, vout, enable = ramp_signals(enable_time=5e-6)
    signals = {"time": time, "vout": vout, "en": enable, "vdd": np.full_like(time, 1.8),
               "en2": np.where(np.mod(time, 2e-6) < 0.5e-6, 1.8, 0.0)}
    signals.update(_stage_columns({"time": time}))
    # every junction reverse biased by 0.5 V or more, nets following VOUT
    signals["out1"] = vout - 0.2
    signals["in1"] = vout - 1.2
    for name in ("pa2", "pb2", "ga2", "gb2"):
        signals[name] = vout - 0.5
    # PA1 over the stage-1 well for 2 us on each side of EN
    lifted = np.where((time > 2e-6) & (time < 4e-6), before,
                      np.where((time > 6e-6) & (time < 8e-6), after, -0.8))
    signals["pa1"] = signals["out1"] + lifted
    signals["pb1"] = signals["out1"] - 0.8
    signals["ga1"] = signals["pa1"] - 0.5
    signals["gb1"] = signals["pb1"] - 0.5
    found = measure.startup(signals)
    assert found["powerup_well_forward_mv"] == pytest.approx(before * 1e3, abs=1)
    assert found["well_forward_mv"] == pytest.approx(after * 1e3, abs=1)
    assert found["vout_at_enable"] == pytest.approx(0.5, abs=0.01)


def test_startup_rejects_falling_enable_only():
    time, vout, enable = ramp_signals()
    signals = {"time": time, "vout": vout, "en": 1.8 - enable, "vdd": np.full_like(time, 1.8),
               "en2": np.zeros_like(time)}
    with pytest.raises(figures.MeasurementError, match="rising edge of EN"):
        measure.startup(signals)


def test_settling_never_reached_fails():
    time, vout, _ = ramp_signals(ramp=40e-6)
    with pytest.raises(figures.MeasurementError, match="still outside"):
        figures.settling_time(time, vout, 1e-6, 3.9)


# sustained peaks, worst pair and junction
def test_short_spike_does_not_count():
    print("a 0.5 ns spike beside a 3 ns plateau")
    time = np.linspace(0, 20e-9, 2001)
    value = np.where((time > 5e-9) & (time < 5.5e-9), 3.0, 0.0)
    value = np.where((time > 10e-9) & (time < 13e-9), 2.0, value)
    assert figures.sustained_peak(time, value, 1e-9) == pytest.approx(2.0)
    reversed_value = value[::-1].copy()
    assert figures.sustained_peak(time, reversed_value, 1e-9) == pytest.approx(2.0)


@pytest.mark.parametrize("order", [("mia1", "mob2"), ("mob2", "mia1")])
def test_worst_stress_in_both_orders(order):
    time = np.linspace(0, 50e-9, 501)
    nets = pump_nets(time)
    devices = {name: stress.all_devices()[name] for name in order}
    # gate of MIA1 2.3 V below its source, gate of MOB2 2.1 V below its source
    nets["pa1"] = nets["in1"]
    nets["ga1"] = nets["in1"] - 2.3
    nets["pb2"] = nets["out2"]
    nets["pa2"] = nets["out2"] - 2.1
    excess, where = stress.peak_stress(time, nets, devices, 1.8)
    assert excess == pytest.approx(0.5, abs=1e-9)
    assert where == "mia1 gate-source"


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_forward_bias_in_both_orders(order):
    time = np.linspace(0, 50e-9, 501)
    nets = pump_nets(time)
    nets["pa1"] = nets["out1"] + 0.15
    nets["gb2"] = nets["pb2"] + 0.35
    junctions = [junction for stage in order for junction in stress.well_junctions(stage)]
    bias, where = stress.peak_forward_bias(time, nets, junctions)
    assert bias == pytest.approx(0.35, abs=1e-9)
    assert where == "gb2 over pb2"


def test_gate_node_is_judged_against_its_restore_well():
    print("a gate node above OUT but below its pump node is not forward")
    time = np.linspace(0, 50e-9, 501)
    nets = pump_nets(time)
    nets["pa1"] = nets["out1"] + 0.1
    nets["ga1"] = nets["out1"] + 0.25
    bias, where = stress.peak_forward_bias(time, nets, stress.well_junctions(1))
    assert bias == pytest.approx(0.15, abs=1e-9)
    assert where == "ga1 over pa1"


def test_stress_sign_is_excess_over_vdd():
    time = np.linspace(0, 50e-9, 501)
    nets = pump_nets(time)
    excess, _ = stress.peak_stress(time, nets, stress.all_devices(), 1.8)
    assert excess < 0


# open-loop gain
def test_unregulated_gain_of_settling_exponential():
    print("open-loop output approaching 4.5 V at VDD 1.6 V")
    time = np.arange(0, 20e-6, 5e-9)
    vout = 4.5 * (1 - np.exp(-time / 1e-6))
    found = measure.unregulated({"time": time, "vout": vout, "vdd": np.full_like(time, 1.6)})
    assert found["voltage_gain"] == pytest.approx(4.5 / 4.8, rel=0.002)


def test_unregulated_still_moving_fails():
    time = np.arange(0, 10e-6, 5e-9)
    vout = 0.3e6 * time
    with pytest.raises(figures.MeasurementError, match="still moves"):
        measure.unregulated({"time": time, "vout": vout, "vdd": np.full_like(time, 1.6)})


# waveform files
def test_table_round_trip(tmp_path):
    path = tmp_path / "regulation.txt"
    write_table(path, {"time": np.array([0.0, 1e-9, 2e-9]), "vout": np.array([1.0, 2.0, 3.0])})
    signals = read_table(path)
    assert list(signals["vout"]) == [1.0, 2.0, 3.0]


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        read_table(tmp_path / "absent.txt")


def test_garbled_file_fails():
    with pytest.raises(WaveformError, match="columns"):
        read_table(os.path.join(CASES, "garbled_regulation.txt"))


def test_unparsed_number_fails(tmp_path):
    path = tmp_path / "startup.txt"
    path.write_text("time vout\n0 1.0\n1e-9 abc\n")
    with pytest.raises(WaveformError, match="unparsed"):
        read_table(path)


def test_missing_signal_fails(tmp_path):
    path = tmp_path / "unregulated.txt"
    write_table(path, {"time": np.array([0.0, 1e-9]), "vdd": np.array([1.6, 1.6])})
    with pytest.raises(WaveformError, match="'vout'"):
        measure.unregulated(read_table(path))


def test_post_script_fails_clearly(tmp_path):
    print("post script on a folder with no waveform")
    result = subprocess.run([sys.executable, "-m", "globoost.measure", "regulation"],
                            cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read waveform file" in result.stderr
    assert "=" not in result.stdout


def test_post_script_prints_figures(tmp_path):
    signals = burst_signals()
    signals.update(_stage_columns(signals))
    write_table(tmp_path / "regulation.txt", signals)
    result = subprocess.run([sys.executable, "-m", "globoost.measure", "regulation"],
                            cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["vout_avg"]) == pytest.approx(3.9, abs=1e-4)
    assert set(printed) == {"vout_avg", "ripple_mv", "idd_ua", "efficiency_pct",
                            "stress_mv", "oxide_stress_mv", "well_forward_mv", "ga_swing_ratio",
                            "aux_at_kick_pct"}


# drive timing and gate swing
def test_gate_swing_of_square_wave():
    print("gate swing of a 0.4 V to 3.2 V square wave")
    time = np.arange(0, 1e-6, 0.1e-9)
    gate = np.where(np.mod(time, 100e-9) < 50e-9, 3.2, 0.4)
    assert figures.swing(time, gate, 0, 1e-6) == pytest.approx(2.8, abs=1e-9)


@pytest.mark.parametrize("late", ["a", "b"])
def test_aux_level_at_kick_takes_lowest(late):
    print(f"AUX of branch {late} late at the kick")
    time = np.arange(0, 1e-6, 0.1e-9)
    signals = {"time": time, "ga2": np.where(np.mod(time, 100e-9) < 50e-9, 3.2, 0.4)}
    for branch in ("a", "b"):
        offset = 0 if branch == "a" else 50e-9
        phase = np.mod(time - offset, 100e-9)
        signals[f"bs{branch}"] = np.where(phase >= 20e-9, 1.8, 0.0)
        ready = 10e-9 if branch != late else 25e-9
        signals[f"aux{branch}"] = np.where(phase >= ready, 1.8, 0.0)
    found = measure.drive_figures(signals, 1.8, 0, 1e-6)
    assert found["aux_at_kick_pct"] == pytest.approx(0.0, abs=1e-6)
    assert found["ga_swing_ratio"] == pytest.approx(2.8 / 3.6, abs=1e-6)


# phase sweep
def test_pulse_widths_skip_cut_pulse():
    print("pulse widths of 40 ns and 3 ns pulses, last pulse cut by the run's end")
    time = np.arange(0, 300e-9, 0.1e-9)
    value = np.zeros_like(time)
    value[(time > 50e-9) & (time < 90e-9)] = 1.8
    value[(time > 150e-9) & (time < 153e-9)] = 1.8
    value[time > 280e-9] = 1.8
    widths = measure.pulse_widths(time, value, 0.9, 0)
    assert widths == pytest.approx([40e-9, 3e-9], abs=0.2e-9)


def test_phases_pick_shortest_over_files(tmp_path):
    time = np.arange(0, 1e-6, 0.1e-9)
    for index, runt in enumerate([35e-9, 2e-9]):
        columns = {"time": time, "vdd": np.full_like(time, 1.8)}
        for name in ("ph1", "ph2", "pda", "pdb"):
            value = np.where((time > 500e-9) & (time < 540e-9), 1.8, 0.0)
            if name == "ph2":
                value[(time > 700e-9) & (time < 700e-9 + runt)] = 1.8
            columns[name] = value
        write_table(tmp_path / f"phases_{index}", columns)
    found = measure.phases(str(tmp_path))
    assert found["sweep_points"] == 2
    assert found["shortest_ph_ns"] == pytest.approx(2.0, abs=0.2)
    assert found["shortest_pd_ns"] == pytest.approx(40.0, abs=0.2)


def test_phases_without_files_fails(tmp_path):
    with pytest.raises(WaveformError, match="no phases"):
        measure.phases(str(tmp_path))


def test_oxide_stress_leaves_out_junctions():
    print("junction reverse bias counts in stress_mv only")
    time = np.linspace(0, 50e-9, 501)
    nets = pump_nets(time)
    nets["pa1"] = nets["out1"] - 2.5
    nets["in1"] = nets["pa1"] + 0.5
    nets["ga1"] = nets["pa1"] + 1.0
    devices = {"mia1": stress.all_devices()["mia1"]}
    full, where = stress.peak_stress(time, nets, devices, 1.8)
    oxide, _ = stress.peak_stress(time, nets, devices, 1.8, pairs=stress.OXIDE_PAIRS)
    assert full == pytest.approx(0.7, abs=1e-9)
    assert where == "mia1 bulk-drain"
    assert oxide == pytest.approx(-0.8, abs=1e-9)


# substrate current of the vertical PNPs
def test_substrate_peak_and_mean_from_enable():
    print("substrate figures: a 10 ns, 2 uA pulse every 1 us after EN rises at 1 us")
    time, vout, enable = ramp_signals()
    pulse = np.where(np.mod(time, 1e-6) < 10e-9, 2e-6, 0.0) * (time >= 1e-6)
    signals = {"time": time, "vout": vout, "en": enable, "vdd": np.full_like(time, 1.8),
               "isub_gate": pulse, "isub_pump": 0.5 * pulse}
    signals.update({name: np.interp(time, time, column)
                    for name, column in _stage_columns({"time": time}).items()})
    found = measure.substrate(signals)
    assert found["substrate_gate_peak_ua"] == pytest.approx(2.0, rel=0.02)
    assert found["substrate_pump_peak_ua"] == pytest.approx(1.0, rel=0.02)
    # 20 fC a microsecond is a mean of 20 nA
    assert found["substrate_gate_mean_na"] == pytest.approx(20.0, rel=0.1)


def test_substrate_without_collector_current_fails():
    time, vout, enable = ramp_signals()
    signals = {"time": time, "vout": vout, "en": enable, "vdd": np.full_like(time, 1.8)}
    with pytest.raises(WaveformError):
        measure.substrate(signals)

# control logic
CLOCK = 100e-9
SAMPLES_CMP = [1, 1, 1, 1, 0, 1, 0, 0, 1, 1]
EXPECTED_EN2 = [0, 0, 1, 1, 0, 1, 0, 0, 1, 1, 0, 0, 0]
EXPECTED_READY = [0, 0, 0, 0, 0, 1, 1, 1, 1, 1, 0, 0, 0]
# BYP falls one falling edge after EN1 first rose
EXPECTED_BYP = [1, 1, 1] + [0] * 10
ENABLE_FALL = 1020e-9


def digital(time, changes, vdd=1.8):
    """A rail-to-rail signal from (time, level) changes, each with a 0.2 ns ramp."""
    wave = np.zeros_like(time)
    for at, high in changes:
        wave = np.where(time >= at, vdd * high, wave)
    width = 0.2e-9
    kernel = np.ones(int(round(width / (time[1] - time[0])))) / round(width / (time[1] - time[0]))
    return np.convolve(wave, kernel, mode="same")


def logic_signals(delay=0.3e-9, late=None, early=None, flip=None):
    """CLK rising at 50 ns + k * 100 ns, EN high from 20 ns to ENABLE_FALL, and
    outputs that follow the function by hand. late, early and flip name
    (output, edge) changes to spoil."""
    time = np.arange(0, 1300e-9, 0.05e-9)
    rises = 50e-9 + CLOCK * np.arange(13)
    clock = np.zeros_like(time)
    for rise in rises:
        clock = np.where((time >= rise) & (time < rise + CLOCK / 2), 1.8, clock)
    signals = {"time": time, "vdd": np.full_like(time, 1.8), "clk": clock,
               "en": digital(time, [(20e-9, 1), (ENABLE_FALL, 0)]),
               "cmp": digital(time, [(rise - 25e-9, bit) for rise, bit in zip(rises, SAMPLES_CMP)])}
    for name, bits, edges in (("en2", EXPECTED_EN2, rises), ("ready", EXPECTED_READY, rises),
                              ("byp", EXPECTED_BYP, rises + CLOCK / 2), ("en1", EXPECTED_EN2, rises + CLOCK / 2)):
        changes = [(0, 1)] if name == "byp" else []
        for index, (edge, bit) in enumerate(zip(edges, bits)):
            at = edge + delay
            if late == (name, index):
                at += 15e-9
            if early == (name, index):
                at -= 5e-9
            if flip == (name, index):
                bit = 1 - bit
            if edge < ENABLE_FALL:
                changes.append((at, bit))
        changes.append((ENABLE_FALL + delay, int(name == "byp")))
        signals[name] = digital(time, changes)
    return signals


def test_ctrl_known_good_gives_zero():
    print("control logic against its function, 13 clocks and an EN fall")
    found = measure.ctrl(logic_signals())
    assert found["wrong_bits"] == 0
    # 13 rising edges for EN2 and READY, 12 falling edges for EN1 and BYP, two resets for all four
    assert found["bits_checked"] == 2 * 13 + 2 * 12 + 4 * 2
    assert found["slowest_output_ns"] == pytest.approx(0.4, abs=0.15)


def test_ctrl_flipped_bit_gives_one():
    print("EN2 wrong after the seventh rising edge")
    assert measure.ctrl(logic_signals(flip=("en2", 6)))["wrong_bits"] == 1


@pytest.mark.parametrize("spoil, wrong", [
    ({"late": ("en2", 2)}, 1),
    ({"early": ("en2", 2)}, 1),
    ({"late": ("en1", 5)}, 1),
    ({"flip": ("byp", 1)}, 1),
    ({"late": ("byp", 3)}, 1),
    ({"delay": 3e-9}, 0),
    ({"delay": -0.3e-9}, 0),
])
def test_ctrl_early_and_late_outputs(spoil, wrong):
    print(f"outputs spoiled by {spoil}")
    assert measure.ctrl(logic_signals(**spoil))["wrong_bits"] == wrong


def test_ctrl_input_at_clock_edge_fails():
    signals = logic_signals()
    signals["cmp"] = np.roll(signals["cmp"], int(round(25e-9 / 0.05e-9)))
    with pytest.raises(figures.MeasurementError, match="CMP moves"):
        measure.ctrl(signals)


@pytest.mark.parametrize("content", [None, "garbled"])
def test_ctrl_post_script_fails_without_waveform(tmp_path, content):
    print(f"ctrl post script with a {content or 'missing'} waveform file")
    if content:
        with open(os.path.join(CASES, "garbled_regulation.txt")) as garbled:
            (tmp_path / "ctrl.txt").write_text(garbled.read())
    result = subprocess.run([sys.executable, "-m", "globoost.measure", "ctrl"],
                            cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_ctrl_post_script_prints_figures(tmp_path):
    write_table(tmp_path / "ctrl.txt", logic_signals())
    result = subprocess.run([sys.executable, "-m", "globoost.measure", "ctrl"],
                            cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert printed["wrong_bits"] == "0"
