# Output current model
import json
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import bias_model, blocks  # noqa: E402

# Round numbers near the slow_cold corner, so each answer can be worked by hand
VALUES = {
    "corner": "fixed",
    "fixed_units": 77,
    "unit_ohm": 100.0,
    "unit_drift": [0.001, 0.0],
    "switch_ohm": [2.0, 4.0, 8.0, 16.0, 32.0],
    "switch_threshold": 0.6,
    "switch_drift": [0.0, 0.0],
    "reference_ohm": 9300.0,
    "reference_ua": 10.0,
    "exponent": -2.0,
    "exponent_drift": [0.0, 0.0],
    "curvature": 0.0,
    "curvature_drift": [0.0, 0.0],
    "core_drift": [0.005, 0.0],
    "ratio": 1.0,
    "ratio_drift": [0.0, 0.0],
    "supply_per_v": 0.01,
    "core_sigma_pct": 1.2,
    "output_sigma_pct": 0.6,
}


def parameters(**changes):
    return bias_model.Parameters.from_dict({**VALUES, **changes})


def test_array_known_answer():
    print("array: code 0, code 16 and code 31 at 27 C and 1.8 V")
    fixed = parameters()
    assert bias_model.array_ohm(fixed, 0) == pytest.approx(108 * 100)
    assert bias_model.array_ohm(fixed, 16) == pytest.approx(92 * 100 + 32)
    assert bias_model.array_ohm(fixed, 31) == pytest.approx(77 * 100 + 62)


def test_switches_follow_the_supply():
    print("array: code 31 at 1.62 V carries (1.8 - 0.6)/(1.62 - 0.6) of its switch resistance")
    fixed = parameters()
    assert bias_model.array_ohm(fixed, 31, vdd=1.62) == pytest.approx(7700 + 62 * 1.2 / 1.02)
    assert bias_model.array_ohm(fixed, 0, vdd=1.62) == pytest.approx(10800)


def test_core_follows_inverse_square_of_resistance():
    print("core: 9300 Ohm gives 10 uA, code 0 gives 10 (9300/10800)^2 uA")
    fixed = parameters()
    assert bias_model.core_ua(fixed, 16) == pytest.approx(10 * (9300 / 9232) ** 2)
    assert bias_model.core_ua(fixed, 0) == pytest.approx(10 * (9300 / 10800) ** 2, rel=1e-9)
    assert bias_model.output_ua(fixed, 0) == pytest.approx(7.4151, abs=1e-4)


def test_curvature_bends_the_exponent():
    print("core: the local exponent is n + 2c ln(R/R0)")
    bent = parameters(curvature=0.5)
    x = math.log(10800 / 9300)
    assert bias_model.local_exponent(bent, 0) == pytest.approx(-2 + x)
    assert bias_model.core_ua(bent, 0) == pytest.approx(10 * math.exp(-2 * x + 0.5 * x * x))


def test_tester_code_known_answer():
    print("code: 10 uA lies between code 15 (9.936 uA) and code 16 (10.148 uA)")
    fixed = parameters()
    currents = {code: bias_model.output_ua(fixed, code) for code in (14, 15, 16, 17)}
    assert currents[15] < 10 < currents[16]
    assert bias_model.tester_code(fixed) == 15
    assert bias_model.tester_code(fixed, target=10.1) == 16


def test_trimmed_current_differs_between_27_and_0_c():
    print("trim at 27 C and 1.8 V, then run at 0 C and 1.62 V")
    fixed = parameters()
    warm = bias_model.predict(fixed, 27, 1.8)
    cold = bias_model.predict(fixed, 0, 1.62)
    assert warm.code == cold.code == 15

    # units lose 2.7 %, the law gains it twice over, mobility takes 13.5 %
    units = math.exp(-0.027)
    switches = 30 * 1.2 / 1.02
    ohm = 9300 * units + switches
    expected = 10 * (9300 / ohm) ** 2 * math.exp(-0.135) * (1 - 0.0018)
    assert cold.trimmed_ua == pytest.approx(expected, rel=1e-9)
    assert cold.trimmed_ua == pytest.approx(9.1340, abs=1e-3)
    assert warm.trimmed_ua == pytest.approx(9.9358, abs=1e-3)


def test_code_chosen_at_0_c_would_be_another():
    print("a model fed 0 C aims elsewhere, so the code is always taken at 27 C")
    fixed = parameters()
    cold_code = min(bias_model.CODES, key=lambda code: abs(bias_model.output_ua(fixed, code, 0, 1.62) - 10))
    assert cold_code != bias_model.tester_code(fixed)
    assert bias_model.predict(fixed, 0, 1.62).code == bias_model.tester_code(fixed)


def test_spread_known_answer():
    print("spread: die sigma from core and output, trimmed sigma from two outputs and the step")
    fixed = parameters()
    prediction = bias_model.predict(fixed, 27, 1.8, code=16)
    step = bias_model.step_pct(fixed, 16)
    assert step == pytest.approx(100 * ((9232 / 9134) ** 2 - 1), rel=1e-6)
    assert prediction.untrimmed_sigma_pct == pytest.approx(math.hypot(1.2, 0.6))
    assert prediction.trimmed_sigma_pct == pytest.approx(math.sqrt(2 * 0.36 + step ** 2 / 12))
    assert prediction.code_sigma == pytest.approx(math.hypot(1.2, 0.6) / step)


def test_three_point_drift_known_answer():
    print("drift: a quadratic in temperature through 0, 27 and 110 C")
    first, second = 0.002, 3e-6
    values = [math.exp(first * (t - 27) + second * (t - 27) ** 2) for t in (0, 27, 110)]
    assert blocks.quadratic(*values) == pytest.approx((first, second))


def test_parameters_round_trip(tmp_path):
    print("parameters: saved and loaded unchanged")
    fixed = parameters()
    path = tmp_path / "parameters.json"
    bias_model.save(fixed, path)
    assert bias_model.load(path) == fixed


def test_missing_parameter_fails():
    print("parameters: a set without its exponent is refused")
    values = dict(VALUES)
    del values["exponent"]
    with pytest.raises(ValueError, match="exponent"):
        bias_model.Parameters.from_dict(values)


@pytest.mark.parametrize("name, value, message", [
    ("unit_ohm", "114 Ohm", "not a number"),
    ("unit_ohm", float("nan"), "not finite"),
    ("fixed_units", 77.5, "whole number"),
    ("switch_ohm", [2.0, 4.0, 8.0], "5 values"),
    ("core_drift", [0.005], "two coefficients"),
    ("exponent", 2.0, "outside"),
    ("reference_ua", -10.0, "positive"),
    ("ratio", 0.0, "positive"),
])
def test_garbled_parameter_fails(name, value, message):
    print(f"parameters: {name} = {value!r} is refused")
    with pytest.raises(ValueError, match=message):
        parameters(**{name: value})


def test_unknown_parameter_fails():
    with pytest.raises(ValueError, match="unknown"):
        bias_model.Parameters.from_dict({**VALUES, "exponant": -2.0})


def test_garbled_file_fails(tmp_path):
    print("parameters: a truncated file is refused")
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(VALUES)[:-40])
    with pytest.raises(ValueError):
        bias_model.load(path)


def test_code_out_of_range_fails():
    with pytest.raises(ValueError, match="outside"):
        bias_model.array_ohm(parameters(), 32)


def test_simulation_figures_missing_or_garbled_fail():
    print("block figures: a missing or garbled value is refused")
    with pytest.raises(ValueError, match="array_ohm_1"):
        blocks.read_figures("array_ohm_0 = 12318.5\n", ["array_ohm_0", "array_ohm_1"])
    with pytest.raises(ValueError, match="not a number"):
        blocks.read_figures("array_ohm_0 = 1231B.5\n", ["array_ohm_0"])
    assert blocks.read_figures("array_ohm_0 = 1\narray_ohm_0 = 2\n", ["array_ohm_0"]) == {"array_ohm_0": 2.0}


def test_exponent_drift_known_answer():
    print("core: an exponent that moves by 0.002 a degree steepens the law at 110 C")
    hot = parameters(exponent_drift=[0.002, 0.0], core_drift=[0.0, 0.0], unit_drift=[0.0, 0.0])
    x = math.log(7762 / 9300)
    assert bias_model.local_exponent(hot, 31, 110) == pytest.approx(-2 + 0.166)
    assert bias_model.core_ua(hot, 31, 110) == pytest.approx(10 * math.exp((-2 + 0.166) * x))
    assert bias_model.core_ua(hot, 31, 27) == pytest.approx(10 * math.exp(-2 * x))
