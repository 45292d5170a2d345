"""Pump model on cases of known answer."""
import json
import math
import os

import pytest

from globoost import model, model_bench

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
PARAMETERS = os.path.join(CASES, "model_parameters_tt.json")


def ideal_parameters(**changes):
    """Two lossless stages: no plates, strong switches, drivers far above the load."""
    parameters = {
        "vdd": 1.8, "frequency": 10e6, "stages": 2, "capacitance": 60e-12,
        "alpha": 0.0, "beta": 0.0, "aux_capacitance": 0.3e-12, "alpha_g": 0.0, "beta_g": 0.0,
        "gate_swing_ratio": 0.8, "aux_swing_ratio": 1.0, "high_time": 50e-9, "low_time": 50e-9,
        "bottom_capacitance": 0.0, "top_capacitance": 0.0, "switch_fingers": 1,
        "static_current": 0.0, "sense_current": 0.0,
        "pull_up_resistance": 0.0, "pull_down_resistance": 0.0,
        "divider_ratio": 2 / 13, "divider_ideal": 2 / 13, "reference": 0.6,
        "trip_rising": 0.61, "trip_falling": 0.59, "comparator_delay": 0.0,
        "comparator_noise_rms": 1e-4, "load_capacitance": 470e-12,
        "pull_up": {"vdd": [1.5, 2.0], "current": [1.0, 1.0]},
        "pull_down": {"vdd": [1.5, 2.0], "current": [1.0, 1.0]},
        "input_switch": {"source_gate": [0.0, 3.0, 0.0, 3.0], "body_source": [0.0, 0.0, 3.0, 3.0],
                         "conductance": [1e6, 1e6, 1e6, 1e6]},
        "output_switch": {"source_gate": [0.0, 3.0], "conductance": [1e6, 1e6]},
        "switch_leakage": {"vds": [0.0, 3.0], "current": [0.0, 0.0]},
    }
    parameters.update(changes)
    return model.check_parameters(parameters)


# Eqs. 2 and 3

def test_lossless_output_is_eq2_with_n_over_2fc():
    r_out = model.output_resistance(2, 10e6, 60e-12)
    assert r_out == pytest.approx(2 / (2 * 10e6 * 60e-12))
    vout = model.output_voltage(1.8, 60e-6, 2, 0.0, r_out)
    assert vout == pytest.approx(1.8 + 2 * 1.8 - 60e-6 * 1666.667, abs=1e-4)
    print(f"lossless: R_out {r_out:.1f} Ohm, VOUT {vout:.4f} V")


def test_top_plate_parasitic_divides_the_gain():
    assert model.output_voltage(1.8, 0.0, 2, 0.25, 0.0) == pytest.approx(1.8 + 3.6 / 1.25)


def test_doubled_frequency_halves_output_resistance():
    assert model.output_resistance(2, 20e6, 60e-12) == pytest.approx(model.output_resistance(2, 10e6, 60e-12) / 2)
    slow = model.output_resistance(2, 10e6, 60e-12, r_on=500.0, t_on=30e-9)
    fast = model.output_resistance(2, 20e6, 60e-12, r_on=500.0, t_on=30e-9)
    assert fast == pytest.approx(slow / 2)


def test_eq3_coth_at_one_time_constant():
    r_out = model.output_resistance(2, 10e6, 60e-12, r_on=500.0, t_on=500.0 * 60e-12)
    assert r_out == pytest.approx(2 / (2 * 10e6 * 60e-12) / math.tanh(1.0))
    long = model.output_resistance(2, 10e6, 60e-12, r_on=1.0, t_on=50e-9)
    assert long == pytest.approx(model.output_resistance(2, 10e6, 60e-12), rel=1e-9)


def test_stage_resistance_reduces_to_eq3_for_equal_halves():
    # a = b = 30 ns / (300 Ohm C) = 10 ns / (100 Ohm C)
    capacitance = 60e-12
    stage = model.stage_resistance(10e6, capacitance, 300.0, 30e-9, 100.0, 10e-9)
    eq3 = model.output_resistance(1, 10e6, capacitance, r_on=400.0, t_on=20e-9)
    assert stage == pytest.approx(eq3)


def test_stage_resistance_is_symmetric_in_its_switches():
    one = model.stage_resistance(10e6, 60e-12, 300.0, 30e-9, 100.0, 40e-9)
    other = model.stage_resistance(10e6, 60e-12, 100.0, 40e-9, 300.0, 30e-9)
    assert one == pytest.approx(other)
    assert one > model.output_resistance(1, 10e6, 60e-12)


# Eqs. 9 to 14

def test_supply_current_matches_eq14_denominator():
    vdd, iout, frequency, stages = 1.8, 60e-6, 10e6, 2
    capacitance, alpha, beta = 120e-12, 0.02, 0.03
    aux, alpha_g, beta_g, swing = 0.3e-12, 0.1, 0.2, 3.6
    i_gate = aux * swing * frequency
    bracket = ((stages + 1) + stages * alpha * capacitance * vdd * frequency / iout
               + (2 * stages + 1) * beta / (1 + beta) + 2 * stages * i_gate / iout
               + 2 * stages * alpha_g * aux * vdd * frequency / iout
               + 2 * stages * i_gate * beta_g / ((1 + beta_g) * iout))
    current = model.supply_current(iout, vdd, frequency, stages, capacitance, alpha, beta,
                                   aux, alpha_g, beta_g, swing)
    assert current == pytest.approx(iout * bracket)


def test_lossless_efficiency_is_vout_over_three_vdd():
    current = model.supply_current(60e-6, 1.8, 10e6, 2, 120e-12, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0)
    assert current == pytest.approx(3 * 60e-6)
    assert model.efficiency(5.0, 60e-6, 1.8, current) == pytest.approx(5.0 / 5.4)


# Drivers

def test_driver_ceiling_from_charge_per_half_cycle():
    # 200 uA for 50 ns moves 10 pC; two stages share it, two halves a cycle
    assert model.driver_ceiling(200e-6, 50e-9, 1.8, 10e6, 2, 0.0, 0.0) == pytest.approx(100e-6)
    # 1 pF of plates at 1.8 V takes 1.8 pC first
    assert model.driver_ceiling(200e-6, 50e-9, 1.8, 10e6, 2, 1e-12, 0.0) == pytest.approx(82e-6)


def test_pump_fails_above_the_slower_driver_in_either_order():
    weak = {"vdd": [1.5, 2.0], "current": [200e-6, 200e-6]}
    strong = {"vdd": [1.5, 2.0], "current": [1.0, 1.0]}
    one = model.pump(ideal_parameters(pull_up=weak, pull_down=strong), 1.8, 60e-6)
    other = model.pump(ideal_parameters(pull_up=strong, pull_down=weak), 1.8, 60e-6)
    assert one["ceiling"] == pytest.approx(100e-6) and other["ceiling"] == pytest.approx(100e-6)
    over = model.pump(ideal_parameters(pull_up=weak), 1.8, 120e-6)
    assert over["over_ceiling"] and math.isnan(over["vout"])


def test_limited_edge_delays_the_on_time_by_half_its_length():
    limited = {"vdd": [1.5, 2.0], "current": [200e-6, 200e-6]}
    result = model.pump(ideal_parameters(pull_up=limited, pull_down=limited), 1.8, 60e-6)
    # two stages take 3 pC each from one edge, 30 ns at 200 uA
    assert result["t_out"] == pytest.approx(50e-9 - 15e-9)
    assert result["t_in"] == pytest.approx(50e-9 - 15e-9)


def test_whole_pump_reaches_the_lossless_limit():
    result = model.pump(ideal_parameters(), 1.8, 60e-6)
    assert result["vout"] == pytest.approx(1.8 * 3 - 60e-6 * 2 / (2 * 10e6 * 60e-12), abs=1e-4)
    doubled = model.pump(ideal_parameters(), 1.8, 60e-6, frequency=20e6)
    assert doubled["r_out"] == pytest.approx(result["r_out"] / 2, rel=1e-4)


def test_driver_resistance_adds_n_times_to_each_switch():
    with_driver = model.pump(ideal_parameters(pull_up_resistance=250.0, pull_down_resistance=250.0), 1.8, 60e-6)
    stage = model.stage_resistance(10e6, 60e-12, 1e-6 + 500.0, 50e-9, 1e-6 + 500.0, 50e-9)
    assert with_driver["r_out"] == pytest.approx(2 * stage, rel=1e-4)


def test_weaker_switch_lowers_the_output():
    strong = model.pump(ideal_parameters(), 1.8, 60e-6)
    weak_table = {"source_gate": [0.0, 3.0, 0.0, 3.0], "body_source": [0.0, 0.0, 3.0, 3.0],
                  "conductance": [1e-3, 1e-3, 1e-3, 1e-3]}
    weak = model.pump(ideal_parameters(input_switch=weak_table), 1.8, 60e-6)
    assert weak["r_in"] == pytest.approx(1000.0)
    assert weak["vout"] < strong["vout"] - 0.01


# Regulation

def test_off_switch_leakage_loads_every_stage():
    leak = 5e-6
    clean = model.pump(ideal_parameters(), 1.8, 60e-6)
    leaky = model.pump(ideal_parameters(switch_leakage={"vds": [0.0, 3.0], "current": [leak, leak]}), 1.8, 60e-6)
    # one input and one output switch are off in each stage
    assert leaky["leakage"] == pytest.approx(2 * leak)
    assert clean["vout"] - leaky["vout"] == pytest.approx(2 * leak * leaky["r_out"], rel=1e-3)
    assert leaky["i_power"] - clean["i_power"] == pytest.approx(2 * 2 * leak, rel=1e-3)


def test_regulated_level_and_parts():
    parameters = ideal_parameters(divider_ratio=0.15)
    assert model.regulated_level(parameters) == pytest.approx(0.6 / 0.15)
    assert model.comparator_hysteresis(parameters) == pytest.approx(0.02)
    assert model.comparator_offset(parameters) == pytest.approx(0.0, abs=1e-12)
    assert model.divider_error(parameters) == pytest.approx(0.6 / 0.15 - 3.9)


def test_ripple_spans_the_hysteresis_band_and_grows_with_delay():
    parameters = ideal_parameters()
    quick = model.ripple(parameters, 1.8, 30e-6)
    assert quick["band"] == pytest.approx(0.02 * 13 / 2)
    assert quick["ripple"] > quick["band"]
    slow = model.ripple(ideal_parameters(comparator_delay=100e-9), 1.8, 30e-6)
    assert slow["ripple"] > quick["ripple"]


# Parameter file

def test_parameter_file_key_order_does_not_matter(tmp_path):
    with open(PARAMETERS) as file:
        raw = json.load(file)
    reordered = tmp_path / "reordered.json"
    reordered.write_text(json.dumps(dict(reversed(list(raw.items())))))
    first = model.pump(model.load_parameters(PARAMETERS), 1.8, 60e-6)
    second = model.pump(model.load_parameters(str(reordered)), 1.8, 60e-6)
    assert first["vout"] == second["vout"]
    print(f"recorded tt parameters give {first['vout']:.4f} V at 60 uA")


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read"):
        model.load_parameters(str(tmp_path / "absent.json"))


def test_garbled_parameter_file_fails():
    with pytest.raises(model.ModelError, match="not a JSON"):
        model.load_parameters(os.path.join(CASES, "garbled_model_parameters.json"))


def test_parameter_file_without_a_key_fails(tmp_path):
    with open(PARAMETERS) as file:
        raw = json.load(file)
    del raw["beta"]
    path = tmp_path / "short.json"
    path.write_text(json.dumps(raw))
    with pytest.raises(model.ModelError, match="missing parameters beta"):
        model.load_parameters(str(path))


def test_parameter_that_is_not_a_number_fails(tmp_path):
    with open(PARAMETERS) as file:
        raw = json.load(file)
    raw["capacitance"] = "60p"
    path = tmp_path / "text.json"
    path.write_text(json.dumps(raw))
    with pytest.raises(model.ModelError, match="capacitance is not a finite number"):
        model.load_parameters(str(path))


# Extracted netlist

def test_core_parser_counts_units_and_wires():
    core = model_bench.parse_core(os.path.join(CASES, "small_core.spice"))
    assert model_bench.units_between(core, "xstage2_pa", "CKA") == (3, (30.0, 30.0))
    assert model_bench.wire_between(core, "xstage2_pa", "CKA") == pytest.approx(2.5e-15)
    assert model_bench.wire_total(core, "auxa", exclude=("xstage2_ga",)) == pytest.approx(7e-15)
    count, finger = model_bench.switch_fingers(core, "out1", "xstage2_pa")
    assert count == 2 and finger.parameters["w"] == "5"


def test_core_parser_rejects_mixed_unit_sizes():
    core = model_bench.parse_core(os.path.join(CASES, "small_core.spice"))
    with pytest.raises(model_bench.BenchError, match="differ in size"):
        model_bench.units_between(core, "xstage2_ga", "auxa")
