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
    print("bench: code 18 drives trim1 and trim4 high, PTAT code 22 ptrim1, 2 and 4, and each point sets its temperature and supply")
    from benches import model_bench
    lines = model_bench.whole_deck(18, 22, [(27, 1.8), (50, 1.7)]).splitlines()
    drivers = [line for line in lines if line.startswith("etr")]
    assert drivers == [f"etr{bit} tr{bit}d 0 vsupf 0 {level}" for bit, level in enumerate((0, 1, 0, 0, 1))]
    drivers = [line for line in lines if line.startswith("eptr")]
    assert drivers == [f"eptr{bit} ptr{bit}d 0 vsupf 0 {level}" for bit, level in enumerate((0, 1, 1, 0, 1))]
    assert "echo point_1_ptat1_a = $&value" in lines
    assert [line for line in lines if line.startswith(("option temp", "alter vsup"))] == [
        "option temp=27", "alter vsup dc=1.8", "option temp=50", "alter vsup dc=1.7"]
    assert len([line for line in lines if line.startswith("vm") and not line.startswith("vmp")]) == 8
    assert len([line for line in lines if line.startswith("vmp")]) == 2
    assert "echo point_1_out7_a = $&value" in lines


# PTAT law with round numbers: 1 kOhm units, no switch resistance, no drift
PTAT_VALUES = {
    "corner": "fixed",
    "emitter_ratio": 8,
    "fixed_units": 25,
    "segment_units": [1, 2, 4, 8, 16],
    "unit_ohm": 1000.0,
    "unit_drift": [0.0, 0.0],
    "switch_ohm": [0.0, 0.0, 0.0, 0.0, 0.0],
    "switch_threshold": 1.3,
    "switch_drift": [0.0, 0.0],
    "offset_v": 0.0,
    "offset_drift": [0.0, 0.0],
    "copy_gain": 4.0,
    "copy_drift": [0.0, 0.0],
    "share": 0.42,
    "share_drift": [0.0, 0.0],
    "reference_ua": 10.0,
    "ratio": 0.9,
    "ratio_drift": [0.0, 0.0],
    "ratio_exponent": 0.0,
    "ratio_exponent_drift": [0.0, 0.0],
    "supply_per_v": 0.0,
}


def ptat_parameters(**changes):
    return bias_model.PtatParameters.from_dict({**PTAT_VALUES, **changes})


def test_ptat_law_known_answer_at_80_c():
    print("PTAT: (kT/q) ln 8 over 40 kOhm at 80 C, four copies and 0.42 of the constant-gm branch, 0.9 into the sink")
    alone = ptat_parameters(share=0.0)

    # kT/q at 353.15 K is 30.4325 mV, times ln 8 gives 63.2818 mV
    assert bias_model.delta_veb(alone, 80) == pytest.approx(0.0632818, abs=1e-7)
    assert bias_model.array_ohm(alone, 16, 80) == pytest.approx(40000)
    assert bias_model.ptat_branch_ua(alone, 16, 80) == pytest.approx(1.582045, abs=1e-6)
    assert bias_model.ptat_output_ua(alone, parameters(), 16, 15, 80) == pytest.approx(0.9 * 4 * 1.582045, abs=1e-5)

    # the constant-gm branch at code 15 and 80 C: 9300 Ohm of units grow by e^0.053, 30 Ohm of switches stay
    shared = ptat_parameters()
    core = 10 * (9300 / (9300 * math.exp(0.053) + 30)) ** 2 * math.exp(0.005 * 53)
    assert core == pytest.approx(11.65198, abs=1e-5)
    assert bias_model.ptat_output_ua(shared, parameters(), 16, 15, 80) == pytest.approx(0.9 * (4 * 1.582045 + 0.42 * core), abs=1e-5)
    assert bias_model.ptat_output_ua(shared, parameters(), 16, 15, 80) == pytest.approx(10.0998, abs=1e-4)


def test_ptat_branch_is_proportional_to_absolute_temperature():
    print("PTAT: the branch at 110 C against 0 C is 383.15/273.15 with no drift and no offset")
    flat = ptat_parameters()
    assert bias_model.ptat_branch_ua(flat, 9, 110) / bias_model.ptat_branch_ua(flat, 9, 0) == pytest.approx(383.15 / 273.15)


def test_ptat_offset_adds_to_delta_veb():
    print("PTAT: an offset of 0.5 mV at 27 C and 0.01 mV a degree adds to dVeb")
    offset = ptat_parameters(offset_v=5e-4, offset_drift=[1e-5, 0.0])
    ideal = bias_model.thermal_voltage(27) * math.log(8)
    assert ideal == pytest.approx(0.0537846, abs=1e-7)
    assert bias_model.ptat_branch_ua(offset, 16) == pytest.approx(1e6 * (ideal + 5e-4) / 40000)
    hot = bias_model.thermal_voltage(80) * math.log(8)
    assert bias_model.ptat_branch_ua(offset, 16, 80) == pytest.approx(1e6 * hot * (1 + (5e-4 + 53e-5) / hot) / 40000)


def test_ptat_switches_and_supply():
    print("PTAT: a closed switch of 100 Ohm at a threshold of 1.3 V has 0.5/0.32 of it at 1.62 V")
    switched = ptat_parameters(switch_ohm=[0.0, 0.0, 0.0, 0.0, 100.0], supply_per_v=0.01, share=0.0)
    assert bias_model.array_ohm(switched, 16) == pytest.approx(40100)
    assert bias_model.array_ohm(switched, 16, vdd=1.62) == pytest.approx(40000 + 100 * 0.5 / 0.32)
    low = bias_model.ptat_output_ua(switched, parameters(), 16, 15, 27, 1.62)
    assert low == pytest.approx(0.9 * 4 * 1e6 * 0.0537846 / (40000 + 156.25) * (1 - 0.0018), rel=1e-6)


def test_ptat_ratio_follows_the_reference():
    print("PTAT: a sink ratio of 0.9 at 10 uA, as the reference to the power -0.06, reads 0.9 2^-0.06 at 20 uA")
    bent = ptat_parameters(ratio_exponent=-0.06)
    assert bias_model.ptat_ratio(bent, 20.0) == pytest.approx(0.9 * 2 ** -0.06)
    assert bias_model.ptat_ratio(bent, 5.0) == pytest.approx(0.9 * 2 ** 0.06)
    hot = ptat_parameters(ratio_exponent=-0.06, ratio_exponent_drift=[1e-4, 0.0], ratio_drift=[-2e-4, 0.0])
    assert bias_model.ptat_ratio(hot, 20.0, 110) == pytest.approx(0.9 * math.exp(-0.0166) * 2 ** (-0.06 + 0.0083))


def test_ptat_code_known_answer():
    print("PTAT code: 32, 31 and 30 kOhm at codes 24, 25 and 26 give 9.8065, 10.0017 and 10.2099 uA")
    fixed = ptat_parameters()

    # the constant-gm output at code 15 and 27 C is 9.9358 uA with a ratio of 1
    core = bias_model.core_ua(parameters(), 15)
    assert core == pytest.approx(9.9358, abs=1e-4)
    currents = {code: bias_model.ptat_output_ua(fixed, parameters(), code, 15) for code in (24, 25, 26)}
    assert currents[25] == pytest.approx(0.9 * (4 * 53.7846 / 31 + 0.42 * core), abs=1e-4)
    assert currents[26] == pytest.approx(0.9 * (4 * 53.7846 / 30 + 0.42 * core), abs=1e-4)
    assert currents[24] == pytest.approx(9.8065, abs=1e-4)
    assert currents[25] == pytest.approx(10.0017, abs=1e-4)
    assert currents[26] == pytest.approx(10.2099, abs=1e-4)
    assert bias_model.ptat_tester_code(fixed, parameters(), 15) == 25
    assert bias_model.ptat_tester_code(fixed, parameters(), 15, target=10.15) == 26


def test_ptat_code_follows_the_constant_gm_code():
    print("PTAT code: a higher constant-gm code adds more share, so the PTAT code falls")
    fixed = ptat_parameters()
    assert bias_model.ptat_tester_code(fixed, parameters(), 31) < bias_model.ptat_tester_code(fixed, parameters(), 0)


def test_ptat_parameters_round_trip(tmp_path):
    print("PTAT parameters: saved and loaded unchanged")
    path = tmp_path / "ptat_parameters.json"
    bias_model.save(ptat_parameters(), path)
    assert bias_model.load(path, bias_model.PtatParameters) == ptat_parameters()
    with pytest.raises(ValueError, match="lack"):
        bias_model.load(path)


@pytest.mark.parametrize("name, value, message", [
    ("emitter_ratio", 1, "2 or more"),
    ("emitter_ratio", 8.0, "whole number"),
    ("offset_v", 0.02, "too large"),
    ("offset_v", "0.5 mV", "not a number"),
    ("copy_gain", 0.0, "positive"),
    ("share", -0.1, "negative"),
    ("ratio_exponent", 1.5, "outside"),
    ("ratio_drift", [0.0], "two coefficients"),
    ("switch_threshold", 1.55, "switches off"),
    ("switch_ohm", [0.0, 0.0], "5 values"),
])
def test_garbled_ptat_parameter_fails(name, value, message):
    print(f"PTAT parameters: {name} = {value!r} is refused")
    with pytest.raises(ValueError, match=message):
        ptat_parameters(**{name: value})


def test_missing_ptat_parameter_fails():
    values = dict(PTAT_VALUES)
    del values["share"]
    with pytest.raises(ValueError, match="share"):
        bias_model.PtatParameters.from_dict(values)


def test_core_switch_threshold_keeps_its_bound():
    print("parameters: the constant-gm array still refuses a threshold of 1.35 V")
    with pytest.raises(ValueError, match="switches off"):
        parameters(switch_threshold=1.35)


# A known PTAT law in the model's own form, simulated at the fit points only
PTAT_LAW = {
    "unit": 917.0, "unit_drift": (4.8e-4, 1.2e-6),
    "switches": (6.4, 13.0, 26.2, 44.2, 68.5), "threshold": 1.28, "switch_drift": (-7.5e-4, -1.3e-5),
    "offset": (5.3e-4, 3.1e-6, 6.6e-9), "gain": (4.0015, -1.4e-5, 2.4e-7), "share": (0.42125, -1.2e-5, 7e-8),
    "ratio": (0.908, -1.9e-4, 2e-8), "exponent": (-0.06, 1e-4, 1.2e-7), "supply_per_v": 0.005,
}
CORE_CODE = 18
PTAT_CASE = Path(__file__).resolve().parent / "cases" / "ptat_gen_pair.spice"


def polynomial(terms, temp):
    delta = temp - 27
    return terms[0] + terms[1] * delta + terms[2] * delta ** 2


def grown(terms, temp):
    delta = temp - 27
    return terms[0] * math.exp(terms[1] * delta + terms[2] * delta ** 2)


def law_ptat_array(code, temp, vdd):
    fixed, segments = blocks.ptrim_units()
    bits = bias_model.bits_of(code)
    delta = temp - 27
    unit = PTAT_LAW["unit"] * math.exp(PTAT_LAW["unit_drift"][0] * delta + PTAT_LAW["unit_drift"][1] * delta ** 2)
    drive = (1.8 - PTAT_LAW["threshold"]) / (vdd - PTAT_LAW["threshold"])
    switch = drive * math.exp(PTAT_LAW["switch_drift"][0] * delta + PTAT_LAW["switch_drift"][1] * delta ** 2)
    units = fixed + sum(count for count, closed in zip(segments, bits) if not closed)
    return units * unit + switch * sum(ohm for ohm, closed in zip(PTAT_LAW["switches"], bits) if closed)


def law_rp_v(temp):
    return bias_model.BOLTZMANN * (temp + 273.15) / bias_model.CHARGE * math.log(8) + polynomial(PTAT_LAW["offset"], temp)


def law_copies(code, temp, vdd):
    return grown(PTAT_LAW["gain"], temp) * law_rp_v(temp) / law_ptat_array(code, temp, vdd)


def law_share(temp, vdd):
    return grown(PTAT_LAW["share"], temp) * law_core(CORE_CODE, temp, vdd)


def law_ptat_output(code, temp, vdd):
    reference = law_copies(code, temp, vdd) + law_share(temp, vdd)
    start = law_copies(16, 27, 1.8) + law_share(27, 1.8)
    ratio = grown(PTAT_LAW["ratio"], temp) * (reference / start) ** polynomial(PTAT_LAW["exponent"], temp)
    return reference * ratio * (1 + PTAT_LAW["supply_per_v"] * (vdd - 1.8))


def ptat_lines(name):
    """What the PTAT array and core decks print, from the known law."""
    lines = []
    if name == "ptat_array":
        lines += [f"ptat_array_ohm_{code} = {law_ptat_array(code, 27, 1.8)!r}" for code in bias_model.CODES]
        lines += [f"ptat_array_ohm_{code}_temp_{temp} = {law_ptat_array(code, temp, 1.8)!r}"
                  for code in (0, 31) for temp in (0, 27, 55, 110)]
        lines += [f"ptat_array_ohm_31_drive_low = {law_ptat_array(31, 27, 1.62)!r}",
                  f"ptat_array_ohm_31_drive_high = {law_ptat_array(31, 27, 1.98)!r}"]
    elif name == "ptat":
        points = [(f"{code}_{temp}", code, temp, 1.8) for code in (0, 16, 31) for temp in (0, 27, 110)]
        points += [("16_v0", 16, 27, 1.62), ("16_v1", 16, 27, 1.98)]
        for label, code, temp, vdd in points:
            lines += [f"ptat_rp_v_{label} = {law_rp_v(temp)!r}", f"ptat_ota_v_{label} = 1e-4",
                      f"ptat_out_a_{label} = {law_ptat_output(code, temp, vdd)!r}",
                      f"ptat_copy_a_{label} = {law_copies(code, temp, vdd)!r}",
                      f"ptat_share_a_{label} = {law_share(temp, vdd)!r}",
                      f"ptat_core_a_{label} = {law_core(CORE_CODE, temp, vdd)!r}", f"ptat_core_offset_{label} = 0.0"]
    else:
        raise AssertionError(f"no law for deck {name}")
    return lines


class PtatLawSimulator:
    """Prints what the PTAT decks print, from the known law, with one line changed if asked."""

    netlist = PTAT_CASE

    def __init__(self, changes=None):
        self.changes = changes or {}

    def deck(self, title, body, temp, vdd, drive="vdd", seed=None):
        return title

    def run(self, name, text):
        lines = []
        for line in ptat_lines(name):
            key = line.split(" = ")[0]
            if key in self.changes:
                if self.changes[key] is None:
                    continue
                line = f"{key} = {self.changes[key]}"
            lines.append(line)
        return "\n".join(lines) + "\n"


def ptat_law_parameters(changes=None):
    fitted, _ = blocks.extract_ptat(PtatLawSimulator(changes), "law", law_parameters(), CORE_CODE)
    return fitted


def test_ptat_fit_recovers_the_law_at_the_fit_points():
    print("PTAT fit: the law's own output at 0, 27 and 110 C and 1.8 V, codes 0, 16 and 31")
    fitted, core = ptat_law_parameters(), law_parameters()
    assert fitted.emitter_ratio == 8
    for temp in (0, 27, 110):
        for code in (0, 16, 31):
            model_ua = bias_model.ptat_output_ua(fitted, core, code, CORE_CODE, temp, 1.8)
            assert 1e-6 * model_ua == pytest.approx(law_ptat_output(code, temp, 1.8), rel=1e-9)


@pytest.mark.parametrize("temp", [50, 80])
def test_ptat_model_between_fit_temperatures(temp):
    print(f"PTAT fit: the model at {temp} C, which no block ran at, against the law's own value")
    fitted, core = ptat_law_parameters(), law_parameters()
    for code in (0, 9, 22, 31):
        model_ua = bias_model.ptat_output_ua(fitted, core, code, CORE_CODE, temp, 1.8)
        assert 1e-6 * model_ua == pytest.approx(law_ptat_output(code, temp, 1.8), rel=1e-9)

    # the PTAT output is far from a straight line through 27 and 110 C
    line = law_ptat_output(22, 27, 1.8) + (law_ptat_output(22, 110, 1.8) - law_ptat_output(22, 27, 1.8)) * (temp - 27) / 83
    assert abs(line / law_ptat_output(22, temp, 1.8) - 1) > 1e-4


@pytest.mark.parametrize("vdd", [1.7, 1.9])
def test_ptat_model_between_fit_supplies(vdd):
    print(f"PTAT fit: the model at {vdd} V against the law")
    fitted, core = ptat_law_parameters(), law_parameters()
    for temp in (27, 80):
        for code in (0, 22, 31):
            model_ua = bias_model.ptat_output_ua(fitted, core, code, CORE_CODE, temp, vdd)
            assert 1e-6 * model_ua == pytest.approx(law_ptat_output(code, temp, vdd), rel=1e-9)


def test_ptat_fit_reads_the_law_terms():
    print("PTAT fit: offset, copy gain, share and sink ratio at 27 C come out as put in")
    fitted = ptat_law_parameters()
    assert fitted.offset_v == pytest.approx(5.3e-4)
    assert fitted.copy_gain == pytest.approx(4.0015)
    assert fitted.share == pytest.approx(0.42125)
    assert fitted.ratio == pytest.approx(0.908)
    assert fitted.ratio_exponent == pytest.approx(-0.06)
    assert fitted.supply_per_v == pytest.approx(0.005)
    assert fitted.switch_threshold == pytest.approx(1.28)
    assert (fitted.fixed_units, fitted.segment_units) == blocks.ptrim_units()


@pytest.mark.parametrize("changes, error, message", [
    ({"ptat_copy_a_31_110": None}, ValueError, "ptat_copy_a_31_110"),
    ({"ptat_rp_v_16_0": None}, ValueError, "ptat_rp_v_16_0"),
    ({"ptat_array_ohm_16": None}, ValueError, "ptat_array_ohm_16"),
    ({"ptat_out_a_16_v1": "9.19E-06uA"}, ValueError, "not a number"),
    ({"ptat_share_a_0_27": "nan"}, ValueError, "finite"),
    ({"ptat_ota_v_31_0": "0.012"}, blocks.SimulationError, "running state at 31_0"),
    ({"ptat_out_a_0_110": "-1e-9"}, blocks.SimulationError, "running state at 0_110"),
    ({"ptat_rp_v_16_27": "0.003"}, blocks.SimulationError, "running state at 16_27"),
    ({"ptat_array_ohm_31_temp_55": "-5"}, blocks.SimulationError, "not positive"),
])
def test_ptat_block_output_missing_or_garbled_fails(changes, error, message):
    print(f"PTAT fit: a deck that prints {changes} is refused")
    with pytest.raises(error, match=message):
        ptat_law_parameters(changes)


def test_ptrim_units_known_answer():
    print("PTAT array units: the generator's FIXED_UNITS and binary segments")
    from cells import ptrim_array
    assert blocks.ptrim_units() == (ptrim_array.FIXED_UNITS, (1, 2, 4, 8, 16))


def test_emitter_units_known_answer():
    print("emitters: one unit against two groups of four, and the cell's own pair")
    assert blocks.emitter_units(PTAT_CASE.read_text()) == (1, 8, "nokit_pnp")
    cell = (Path(__file__).resolve().parents[1] / "cells" / "ptat_gen.sp").read_text()
    single, multiple, _ = blocks.emitter_units(cell)
    assert (single, multiple) == (1, 8)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(".subckt ptat_gen", ".subckt other_gen"), "no ptat_gen"),
    (lambda text: text.replace("xq2b vss vss e2", "xq2b vss vss e3"), "no pair"),
    (lambda text: text.replace("e2 nokit_pnp m=4\nxq2b", "e2 nokit_pnp m=2\nxq2b").replace("xq1 vss vss ea nokit_pnp",
                                                                                          "xq1 vss vss ea nokit_pnp m=4"),
     "no whole ratio"),
    (lambda text: text.replace("xq1 vss vss ea nokit_pnp", "xq1 vss ea nokit_pnp"), "three pins"),
])
def test_emitter_units_refuse_a_garbled_pair(edit, message):
    print(f"emitters: a netlist with {message} is refused")
    with pytest.raises(ValueError, match=message):
        blocks.emitter_units(edit(PTAT_CASE.read_text()))
