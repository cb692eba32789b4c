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
    "segment_units": [1, 2, 4, 8, 16],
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


def test_array_follows_the_segment_counts():
    print("array: a top segment of 15 units leaves 107 units in at code 0 and 92 at code 16")
    short = parameters(segment_units=[1, 2, 4, 8, 15])
    assert bias_model.array_ohm(short, 0) == pytest.approx(107 * 100)
    assert bias_model.array_ohm(short, 16) == pytest.approx(92 * 100 + 32)
    assert bias_model.array_ohm(short, 15) == pytest.approx(92 * 100 + 30)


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
    ("segment_units", [1, 2, 4, 8], "5 positive counts"),
    ("segment_units", [1, 2, 4, 8.5, 16], "whole number"),
    ("segment_units", [1, 2, 0, 8, 16], "5 positive counts"),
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


# A known law in the model's own form, simulated at the fit points only
LAW = {
    "unit": 134.0, "unit_drift": (8e-4, 2e-6),
    "switches": (2.0, 4.0, 8.0, 16.0, 25.0), "threshold": 0.55, "switch_drift": (3e-3, 5e-6),
    "current": 9.6e-6, "level": (4e-3, -1.5e-5),
    "exponent": (-1.93, -3e-3, 1e-5), "curvature": (0.41, 1e-3, -4e-6),
    "ratio": (1.0018, 2e-5, 1e-7), "supply_per_v": 0.004,
}


def law_array(code, temp, vdd):
    fixed, segments = blocks.array_units()
    bits = bias_model.bits_of(code)
    delta = temp - 27
    unit = LAW["unit"] * math.exp(LAW["unit_drift"][0] * delta + LAW["unit_drift"][1] * delta ** 2)
    drive = (1.8 - LAW["threshold"]) / (vdd - LAW["threshold"])
    switch = drive * math.exp(LAW["switch_drift"][0] * delta + LAW["switch_drift"][1] * delta ** 2)
    units = fixed + sum(count for count, closed in zip(segments, bits) if not closed)
    return units * unit + switch * sum(ohm for ohm, closed in zip(LAW["switches"], bits) if closed)


def law_core(code, temp, vdd):
    delta = temp - 27
    x = math.log(law_array(code, temp, vdd) / law_array(16, 27, 1.8))
    level = LAW["level"][0] * delta + LAW["level"][1] * delta ** 2
    exponent = LAW["exponent"][0] + LAW["exponent"][1] * delta + LAW["exponent"][2] * delta ** 2
    curvature = LAW["curvature"][0] + LAW["curvature"][1] * delta + LAW["curvature"][2] * delta ** 2
    return LAW["current"] * math.exp(level + exponent * x + curvature * x * x)


def law_output(code, temp, vdd):
    delta = temp - 27
    ratio = LAW["ratio"][0] * math.exp(LAW["ratio"][1] * delta + LAW["ratio"][2] * delta ** 2)
    return law_core(code, temp, vdd) * ratio * (1 + LAW["supply_per_v"] * (vdd - 1.8))


class LawSimulator:
    """Prints what the array and core decks print, from the known law instead of ngspice."""

    def deck(self, title, body, temp, vdd, drive="vdd", seed=None):
        return title

    def run(self, name, text):
        lines = []
        if name == "array":
            lines += [f"array_ohm_{code} = {law_array(code, 27, 1.8)!r}" for code in bias_model.CODES]
            lines += [f"array_ohm_{code}_temp_{temp} = {law_array(code, temp, 1.8)!r}"
                      for code in (0, 31) for temp in (0, 27, 55, 110)]
            lines += [f"array_ohm_31_drive_low = {law_array(31, 27, 1.62)!r}",
                      f"array_ohm_31_drive_high = {law_array(31, 27, 1.98)!r}"]
        elif name == "core":
            for code in blocks.CORE_CODES:
                lines += [f"core_ua_{code} = {law_core(code, 27, 1.8)!r}", f"out_ua_{code} = {law_output(code, 27, 1.8)!r}",
                          f"core_ohm_{code} = {law_array(code, 27, 1.8)!r}", f"core_offset_{code} = 0.0"]
            for index, vdd in ((0, 1.62), (2, 1.98)):
                lines += [f"supply_core_ua_{index} = {law_core(16, 27, vdd)!r}",
                          f"supply_out_ua_{index} = {law_output(16, 27, vdd)!r}",
                          f"supply_ohm_{index} = {law_array(16, 27, vdd)!r}"]
            for code in blocks.LAW_CODES:
                for temp in (0, 27, 55, 110):
                    lines += [f"temp_core_ua_{code}_{temp} = {law_core(code, temp, 1.8)!r}",
                              f"temp_out_ua_{code}_{temp} = {law_output(code, temp, 1.8)!r}",
                              f"temp_ohm_{code}_{temp} = {law_array(code, temp, 1.8)!r}"]
        else:
            raise AssertionError(f"no law for deck {name}")
        return "\n".join(lines) + "\n"


def law_parameters():
    simulator = LawSimulator()
    array_values, _ = blocks.array(simulator)
    core_values, _ = blocks.core(simulator)
    sigmas = {"core_sigma_pct": 1.0, "output_sigma_pct": 0.5}
    return bias_model.Parameters.from_dict({"corner": "law", **array_values, **core_values, **sigmas})


def test_fit_recovers_the_law_at_the_fit_points():
    print("fit: the law's own output at 0, 27 and 110 C and 1.8 V, codes 0, 16 and 31")
    fitted = law_parameters()
    for temp in (0, 27, 110):
        for code in (0, 16, 31):
            assert 1e-6 * bias_model.output_ua(fitted, code, temp, 1.8) == pytest.approx(law_output(code, temp, 1.8), rel=1e-9)


@pytest.mark.parametrize("temp", [50, 80])
def test_model_between_fit_temperatures(temp):
    print(f"fit: the model at {temp} C, which no block ran at, against the law's own value")
    fitted = law_parameters()
    for code in (0, 9, 18, 31):
        assert 1e-6 * bias_model.output_ua(fitted, code, temp, 1.8) == pytest.approx(law_output(code, temp, 1.8), rel=1e-9)

    # a straight line between 27 and 110 C would miss by far more than the tolerance
    line = law_output(18, 27, 1.8) + (law_output(18, 110, 1.8) - law_output(18, 27, 1.8)) * (temp - 27) / 83
    assert abs(line / law_output(18, temp, 1.8) - 1) > 1e-3


@pytest.mark.parametrize("vdd", [1.7, 1.9])
def test_model_between_fit_supplies(vdd):
    print(f"fit: the model at {vdd} V, between the 1.62 and 1.98 V that the blocks ran at, against the law")
    fitted = law_parameters()
    for temp in (27, 50):
        for code in (0, 18, 31):
            assert 1e-6 * bias_model.output_ua(fitted, code, temp, vdd) == pytest.approx(law_output(code, temp, vdd), rel=1e-6)


def test_fit_reads_the_generator_units():
    print("fit: fixed and segment units come from cells/trim_array.py")
    fitted = law_parameters()
    fixed, segments = blocks.array_units()
    assert (fitted.fixed_units, fitted.segment_units) == (fixed, segments)
    assert fitted.unit_ohm == pytest.approx(LAW["unit"])
    assert fitted.switch_ohm == pytest.approx(LAW["switches"])
    assert fitted.switch_threshold == pytest.approx(LAW["threshold"])


def test_generator_units_known_answer():
    print("array units: the generator's FIXED_UNITS and binary segments")
    from cells import trim_array
    assert blocks.array_units() == (trim_array.FIXED_UNITS, (1, 2, 4, 8, 16))


def unit_lines(name, stripes=2):
    return [f"{name}{letter} a b vss res" for letter in "abc"[:stripes]]


def test_count_units_known_answer():
    print("array units: 3 fixed units and segments of 1, 2, 1, 1 and 4 units of two stripes")
    lines = [".subckt trim_array top bot t0 t1 t2 t3 t4 vss"]
    lines += [line for k in range(3) for line in unit_lines(f"xrf{k + 1}")]
    for bit, units in enumerate((1, 2, 1, 1, 4)):
        lines += [line for k in range(units) for line in unit_lines(f"xrs{bit}_{k + 1}")]
        lines.append(f"xsw{bit}_1 a t{bit} b vss nfet w=10")
    assert blocks.count_units("\n".join(lines), 2) == (3, (1, 2, 1, 1, 4))


def test_count_units_refuses_a_missing_segment_or_a_partial_unit():
    print("array units: a netlist without bit 2's segment, or with a lone stripe, is refused")
    lines = [line for k in range(3) for line in unit_lines(f"xrf{k + 1}")]
    lines += [line for bit in (0, 1, 3, 4) for line in unit_lines(f"xrs{bit}_1")]
    with pytest.raises(ValueError, match="lacks units"):
        blocks.count_units("\n".join(lines), 2)
    lines += unit_lines("xrs2_1") + ["xrs2_2a a b vss res"]
    with pytest.raises(ValueError, match="whole units"):
        blocks.count_units("\n".join(lines), 2)


HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include nokit/parameters_fet_tt.spice
.option seed=1 reltol=1e-4
.temp 27
.param vdd=1.8
"""


def test_sampled_header_known_answer():
    print("mismatch: seed 7 switches the kit's mismatch on and sets the seed, nothing else")
    sampled = blocks.sampled_header(HEADER, 7)
    assert ".param MC_MM_SWITCH=1" in sampled.splitlines()
    assert ".option seed=7 reltol=1e-4" in sampled.splitlines()
    assert ".param MC_PR_SWITCH=0" in sampled.splitlines()
    assert len(sampled.splitlines()) == len(HEADER.splitlines())


def test_simulator_header_with_seed(tmp_path):
    print("mismatch: a seeded deck runs at its own temperature and supply with the sample's header")
    (tmp_path / "header.spice").write_text(HEADER)
    simulator = blocks.Simulator(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run")
    lines = simulator.header_at(27, 1.8, seed=3).splitlines()
    assert ".option seed=3 reltol=1e-4" in lines and ".param MC_MM_SWITCH=1" in lines
    assert lines[-2:] == [".temp 27", ".param vdd=1.8"]
    assert ".param MC_MM_SWITCH=0" in simulator.header_at(0, 1.62).splitlines()
    assert (tmp_path / "run" / ".spiceinit").read_text().startswith("set num_threads=1")


@pytest.mark.parametrize("text, seed, message", [
    (HEADER.replace(".param MC_MM_SWITCH=0\n", ""), 1, "MC_MM_SWITCH"),
    (HEADER.replace("seed=1 ", ""), 1, "seed"),
    (HEADER, 0, "positive"),
    (HEADER, 2.0, "positive"),
])
def test_sampled_header_refuses_a_garbled_header(text, seed, message):
    print(f"mismatch: a header or seed without {message} is refused")
    with pytest.raises(ValueError, match=message):
        blocks.sampled_header(text, seed)


def die(core, first, second):
    return {"core": core, "first": first, "second": second}


def test_mismatch_sigmas_known_answer():
    print("mismatch: core 9, 10, 11 uA gives 10 %, output pairs of +-2 % and 0 give 2/sqrt(2) %")
    dies = [die(9e-6, 10.1e-6, 9.9e-6), die(10e-6, 9.9e-6, 10.1e-6), die(11e-6, 10e-6, 10e-6)]
    sigmas = blocks.mismatch_sigmas(dies)
    assert sigmas["core_sigma_pct"] == pytest.approx(10.0)
    assert sigmas["output_sigma_pct"] == pytest.approx(2 / math.sqrt(2))

    # the sinks in the other order, and the dies reversed, give the same
    swapped = [die(item["core"], item["second"], item["first"]) for item in reversed(dies)]
    assert blocks.mismatch_sigmas(swapped) == pytest.approx(sigmas)


@pytest.mark.parametrize("dies, message", [
    ([die(10e-6, 10e-6, 10.1e-6)], "two samples"),
    ([die(10e-6, 10e-6, 10e-6), die(10e-6, 10e-6, 10e-6)], "not applied"),
    ([die(10e-6, 10e-6, 10.1e-6), die(0.0, 10e-6, 9.9e-6)], "not positive"),
])
def test_mismatch_sigmas_refuse_bad_samples(dies, message):
    print(f"mismatch: samples that give no sigma are refused ({message})")
    with pytest.raises(ValueError, match=message):
        blocks.mismatch_sigmas(dies)


def spectrum(law):
    frequency = [10 ** (1 + step / 20) for step in range(101)]
    return frequency, [law(f) for f in frequency]


def test_decade_power_known_answer():
    print("noise: flat density puts 90 % in the top decade, density falling as 1/f puts 90 % in the bottom one")
    white = blocks.decade_power(*spectrum(lambda f: 1e-12))
    assert sorted(white) == [10, 100, 1e3, 1e4, 1e5]
    assert white[1e5] == pytest.approx(1e-24 * 9e5, rel=1e-9)
    assert sum(white.values()) == pytest.approx(1e-24 * (1e6 - 10), rel=1e-9)
    falling = blocks.decade_power(*spectrum(lambda f: 1e-10 / f))
    assert falling[10] == pytest.approx(1e-20 * (1 / 10 - 1 / 100), rel=1e-9)
    assert max(falling, key=falling.get) == 10
    assert max(white, key=white.get) == 1e5


def test_decade_power_refuses_falling_frequency():
    with pytest.raises(ValueError, match="do not rise"):
        blocks.decade_power([10, 100, 50], [1e-12] * 3)


def noise_log(total, resistors, flicker=0.0):
    lines = [f"onoise_total = {total!r}"]
    for index, value in enumerate(resistors):
        lines += [f"onoise_total_r.xcore.x{index}.x0.rbody = {value!r}",
                  f"onoise_total_r.xcore.x{index}.x0.rbody_1overf = {flicker!r}",
                  f"onoise_total_r.xcore.x{index}.x0.rbody_thermal = {value!r}"]
    lines.append("onoise_total_ren = 1e-12")
    return "\n".join(lines) + "\n"


def test_noise_figures_known_answer():
    print("noise: flat 1 pA/rtHz, two resistors of 0.3 and 0.4 of the total give 25 %")
    total = 1e-12 * math.sqrt(1e6 - 10)
    figures = blocks.noise_figures(noise_log(total, [0.3 * total, 0.4 * total]), spectrum(lambda f: 1e-12))
    assert figures["density_pa"] == pytest.approx(1.0)
    assert figures["total_na"] == pytest.approx(total * 1e9)
    assert figures["resistor_share_pct"] == pytest.approx(25.0)
    assert figures["resistor_flicker_pct"] == 0
    assert figures["resistors"] == 2
    assert figures["decade_hz"] == 1e5
    assert figures["decade_share_pct"] == pytest.approx(100 * 9e5 / (1e6 - 10))


def test_noise_figures_flicker_share():
    print("noise: resistors whose flicker term is half their rms hold a quarter of their power in it")
    total = 1e-12 * math.sqrt(1e6 - 10)
    figures = blocks.noise_figures(noise_log(total, [0.4 * total], flicker=0.2 * total), spectrum(lambda f: 1e-12))
    assert figures["resistor_flicker_pct"] == pytest.approx(25.0)


def test_noise_refuses_an_empty_resistor_list():
    print("noise: a run that lists no res_high_po contribution is refused")
    total = 1e-12 * math.sqrt(1e6 - 10)
    with pytest.raises(ValueError, match="no res_high_po"):
        blocks.noise_figures(noise_log(total, []), spectrum(lambda f: 1e-12))


def test_noise_refuses_a_spectrum_that_misses_the_total():
    print("noise: a spectrum read at twice its density does not match ngspice's total")
    total = 1e-12 * math.sqrt(1e6 - 10)
    with pytest.raises(ValueError, match="integrates"):
        blocks.noise_figures(noise_log(total, [0.3 * total]), spectrum(lambda f: 2e-12))


def test_read_spectrum_refuses_garbled_lines(tmp_path):
    path = tmp_path / "noise_spectrum.txt"
    path.write_text(" 1.0e1  1e-12\n 1.1e1  1e-1Z\n")
    with pytest.raises(ValueError, match="garbled"):
        blocks.read_spectrum(path)
    path.write_text("")
    with pytest.raises(ValueError, match="no spectrum"):
        blocks.read_spectrum(path)


def test_signed_worst_known_answer():
    print("bench: the output furthest from the model sets the error, with its sign, in either order")
    from benches import model_bench
    assert model_bench.signed_worst(10.0, [10.0, 9.9]) == pytest.approx(100 * (10 / 9.9 - 1))
    assert model_bench.signed_worst(10.0, [9.9, 10.0]) == pytest.approx(100 * (10 / 9.9 - 1))
    assert model_bench.signed_worst(10.0, [10.1, 10.0]) == pytest.approx(100 * (10 / 10.1 - 1))
    assert model_bench.signed_worst(10.0, [10.0, 10.1, 9.95]) == pytest.approx(100 * (10 / 10.1 - 1))
    with pytest.raises(ValueError):
        model_bench.signed_worst(10.0, [])
    with pytest.raises(ValueError):
        model_bench.signed_worst(10.0, [10.0, 0.0])


def test_whole_deck_known_answer():
    print("bench: code 18 drives trim1 and trim4 high, and each point sets its temperature and supply")
    from benches import model_bench
    lines = model_bench.whole_deck(18, [(27, 1.8), (50, 1.7)]).splitlines()
    drivers = [line for line in lines if line.startswith("etr")]
    assert drivers == [f"etr{bit} tr{bit}d 0 vsupf 0 {level}" for bit, level in enumerate((0, 1, 0, 0, 1))]
    assert [line for line in lines if line.startswith(("option temp", "alter vsup"))] == [
        "option temp=27", "alter vsup dc=1.8", "option temp=50", "alter vsup dc=1.7"]
    assert len([line for line in lines if line.startswith("vm")]) == 8
    assert "echo point_1_out7_a = $&value" in lines
