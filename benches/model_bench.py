# Model against the whole circuit
import os
import sys
from pathlib import Path

from benches.ngspice_part import (OUTPUTS, PAD_V, PTAT_OUTPUTS, TRIM_SUPPLY_V, NgspicePart, SimulationError as PartError,
                                  top_subcircuit)
from model import bias_model, blocks
from tester.trim import CORE_LAW, PTAT_LAW, SETTLE_S, ArrayRefused, TrimError, trim_sequence

# Points between the fit's temperatures and supplies
TEMPS = (50.0, 80.0)
SUPPLIES = (1.7, 1.9)

# Largest gap between an operating point and the powered part at the corner
AGREEMENT_PCT = 0.1

# whole circuit at one code in normal mode, at several temperatures and supplies
# Each point is an operating point guided to the running state, about half a
# second against five to eight seconds for a transient of the powered part.
WHOLE = """
TOP_CELL
vsup vsupf 0 {vdd}
rsup vsupf vdd 1
TRIM_DRIVERS
PTAT_DRIVERS
rtest test 0 1k
rsel0 sel0 0 1k
rsel1 sel1 0 1k
rsel2 sel2 0 1k
rsel3 sel3 0 1k
vpad padf 0 PAD_LEVEL
rpad padf pad 100
xdut vdd 0 trim0 trim1 trim2 trim3 trim4 ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 test sel0 sel1 sel2 sel3
+ OUTPUT_PINS ptat0 ptat1 pad bias_top
OUTPUT_METERS
.nodeset v(xdut.pg)={vdd-0.85} v(xdut.xcore.na)=0.82 v(xdut.xcore.nb)=0.82 v(xdut.ns)=0.12
.nodeset v(xdut.pgp)={vdd-0.75} v(xdut.xptat.xgen.ea)=0.68 v(xdut.xptat.xgen.eb)=0.68 v(xdut.xptat.xgen.nd)=0.7

.control
OPERATING_POINTS
.endc
.end
"""

# option temp re-evaluates every device before the next op, as a dc temp sweep does
POINT = """
option temp={temp}
alter vsup dc={vdd}
op
let offset = v(xdut.xcore.na) - v(xdut.xcore.nb)
echo point_{index}_offset = $&offset
let offset = v(xdut.xptat.xgen.ea) - v(xdut.xptat.xgen.eb)
echo point_{index}_ptat_offset = $&offset
{outputs}
"""


def say(text):
    print(f"model: {text}", flush=True)


def whole_deck(code, ptat_code, points):
    """The whole circuit's deck, trim pins at the codes and tied to the supply, one operating point a (temp, vdd)."""
    pins = "\n".join(f"etr{bit} tr{bit}d 0 vsupf 0 {code >> bit & 1}\nrtr{bit} tr{bit}d trim{bit} 1k" for bit in range(5))
    ptat_pins = "\n".join(f"eptr{bit} ptr{bit}d 0 vsupf 0 {ptat_code >> bit & 1}\nrptr{bit} ptr{bit}d ptrim{bit} 1k"
                          for bit in range(5))
    meters = [f"vm{index} out{index} c{index} 0\nxcl{index} c{index} vdd client" for index in range(OUTPUTS)]
    meters += [f"vmp{index} ptat{index} cp{index} 0\nxclp{index} cp{index} vdd client" for index in range(PTAT_OUTPUTS)]
    steps = []
    for index, (temp, vdd) in enumerate(points):
        outputs = [f"let value = -i(vm{output})\necho point_{index}_out{output}_a = $&value" for output in range(OUTPUTS)]
        outputs += [f"let value = -i(vmp{output})\necho point_{index}_ptat{output}_a = $&value" for output in range(PTAT_OUTPUTS)]
        steps.append(POINT.format(temp=temp, vdd=vdd, index=index, outputs="\n".join(outputs)))
    return (WHOLE.replace("TOP_CELL", top_subcircuit()).replace("TRIM_DRIVERS", pins).replace("PTAT_DRIVERS", ptat_pins)
            .replace("PAD_LEVEL", f"{PAD_V}").replace("OUTPUT_PINS", " ".join(f"out{index}" for index in range(OUTPUTS)))
            .replace("OUTPUT_METERS", "\n".join(meters)).replace("OPERATING_POINTS", "".join(steps)))


def whole_points(simulator, code, ptat_code, temp, vdd, points):
    """The eight outputs and the PTAT outputs in uA at each point, from operating points of the whole circuit."""
    deck = whole_deck(code, ptat_code, points)
    text = simulator.run("whole", simulator.deck("Whole circuit at the tester's codes", deck, temp, vdd))
    kinds = ["offset", "ptat_offset", *(f"out{output}_a" for output in range(OUTPUTS))]
    kinds += [f"ptat{output}_a" for output in range(PTAT_OUTPUTS)]
    values = blocks.read_figures(text, [f"point_{index}_{kind}" for index in range(len(points)) for kind in kinds])
    currents = []
    for index, point in enumerate(points):
        if max(abs(values[f"point_{index}_offset"]), abs(values[f"point_{index}_ptat_offset"])) > 5e-3:
            raise blocks.SimulationError(f"whole: not in the running state at {point[0]:g} C and {point[1]:g} V")
        currents.append(([1e6 * values[f"point_{index}_out{output}_a"] for output in range(OUTPUTS)],
                         [1e6 * values[f"point_{index}_ptat{output}_a"] for output in range(PTAT_OUTPUTS)]))
    return currents


def hertz(value):
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz")):
        if value >= scale:
            return f"{value / scale:g} {unit}"
    return f"{value:g} Hz"


def signed_worst(model_ua, currents):
    """The model's error against the output that lies furthest from it, in %, with its sign."""
    if not currents or any(not current > 0 for current in currents):
        raise ValueError(f"no positive output currents to compare: {currents!r}")
    errors = [100 * (model_ua / current - 1) for current in currents]
    return max(errors, key=abs)


def run(folder, corner, temp, vdd):
    simulator = blocks.Simulator(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder / "blocks")
    say(f"corner {corner}, trim at 27 C and {TRIM_SUPPLY_V} V, compared at {temp:g} C and {vdd:g} V")

    # fill the parameters from the blocks alone
    parameters = blocks.extract(simulator, corner)
    bias_model.save(parameters, folder / "parameters.json")
    say(f"parameters written to {folder / 'parameters.json'}")
    model_code = bias_model.tester_code(parameters)
    prediction = bias_model.predict(parameters, temp, vdd)

    # fill the PTAT parameters with the constant-gm array at the model's code
    ptat, ptat_values = blocks.extract_ptat(simulator, corner, parameters, model_code)
    bias_model.save(ptat, folder / "ptat_parameters.json")
    say(f"PTAT parameters written to {folder / 'ptat_parameters.json'}")
    ptat_model_code = bias_model.ptat_tester_code(ptat, parameters, model_code)

    # Print the block figures first, so that the log holds them if a later
    # simulation fails.
    print(f"unit_ohm = {parameters.unit_ohm:.4f}")
    print(f"array_ohm_code16 = {bias_model.array_ohm(parameters, 16):.2f}")
    print(f"array_step_min_ohm = {min(bias_model.array_ohm(parameters, code) - bias_model.array_ohm(parameters, code + 1) for code in range(31)):.3f}")
    print(f"exponent_code16 = {bias_model.local_exponent(parameters, 16):.4f}")
    print(f"exponent_code0 = {bias_model.local_exponent(parameters, 0):.4f}")
    print(f"exponent_code31 = {bias_model.local_exponent(parameters, 31):.4f}")
    print(f"mirror_ratio = {parameters.ratio:.5f}")
    print(f"supply_pct_per_v = {100 * parameters.supply_per_v:.4f}")
    print(f"mismatch_samples = {blocks.MISMATCH_SAMPLES}")
    print(f"core_sigma_pct = {parameters.core_sigma_pct:.3f}")
    print(f"output_sigma_pct = {parameters.output_sigma_pct:.3f}")
    print(f"model_untrimmed_ua = {prediction.untrimmed_ua:.4f}")
    print(f"model_untrimmed_sigma_pct = {prediction.untrimmed_sigma_pct:.3f}")
    print(f"model_trimmed_sigma_pct = {prediction.trimmed_sigma_pct:.3f}")
    print(f"model_code_sigma = {prediction.code_sigma:.3f}")
    print(f"model_code = {model_code}")
    print(f"ptat_emitter_ratio = {ptat.emitter_ratio}")
    print(f"ptat_unit_ohm = {ptat.unit_ohm:.3f}")
    print(f"ptat_array_ohm_code16 = {bias_model.array_ohm(ptat, 16):.1f}")
    print(f"ptat_switch_threshold_v = {ptat.switch_threshold:.4f}")
    print(f"ptat_offset_mv = {1e3 * ptat.offset_v:.4f}")
    print(f"ptat_ota_offset_mv = {1e3 * ptat_values['ptat_ota_v_16_27']:.4f}")
    print(f"ptat_branch_ua_code16 = {bias_model.ptat_branch_ua(ptat, 16):.5f}")
    print(f"ptat_copy_gain = {ptat.copy_gain:.5f}")
    print(f"ptat_share = {ptat.share:.5f}")
    print(f"ptat_ratio = {ptat.ratio:.5f}")
    print(f"ptat_ratio_exponent = {ptat.ratio_exponent:.5f}")
    print(f"ptat_supply_pct_per_v = {100 * ptat.supply_per_v:.4f}")
    print(f"ptat_model_code = {ptat_model_code}")
    print(f"ptat_model_ua = {bias_model.ptat_output_ua(ptat, parameters, ptat_model_code, model_code):.5f}")
    sys.stdout.flush()

    # trim both arrays of the whole circuit at 27 C and 1.8 V
    trim_header = folder / "header_trim.spice"
    trim_header.write_text(simulator.header_at(bias_model.TRIM_TEMP, TRIM_SUPPLY_V))
    part = NgspicePart(folder / "tester", name="pad", header=str(trim_header), test=False)
    # A refused array is still compared, at the model's code, because the
    # model's agreement with the transistors does not need a trimmed part.
    refused_readings = {}
    try:
        results = trim_sequence(part, report=say)
    except ArrayRefused as error:
        say(f"the tester refused the {error.array} array: {error.cause}")
        results = error.trimmed
        refused_readings[error.array] = getattr(error.cause, "readings", ())
    refused = CORE_LAW.name not in results
    if refused:
        code, pad_readings = model_code, refused_readings.get(CORE_LAW.name, ())
        say(f"comparing at the model's code {code} instead")
    else:
        code, pad_readings = results[CORE_LAW.name].code, results[CORE_LAW.name].readings
    pad_errors = [100 * abs(bias_model.output_ua(parameters, reading.code) / reading.current_ua - 1)
                  for reading in pad_readings]

    # the PTAT array after the constant-gm array, at the model's code if it was not trimmed
    ptat_refused = PTAT_LAW.name not in results
    if ptat_refused:
        ptat_code = bias_model.ptat_tester_code(ptat, parameters, code)
        ptat_pad_readings = refused_readings.get(PTAT_LAW.name, ())
        say(f"comparing the PTAT outputs at the model's code {ptat_code} instead")
    else:
        ptat_code, ptat_pad_readings = results[PTAT_LAW.name].code, results[PTAT_LAW.name].readings
    ptat_pad_errors = [100 * abs(bias_model.ptat_output_ua(ptat, parameters, reading.code, code) / reading.current_ua - 1)
                       for reading in ptat_pad_readings]

    # read a fresh part at the compared codes at the corner's own temperature and supply
    say(f"powering up a part at codes {code} and {ptat_code} in normal mode")
    outputs = NgspicePart(folder / "outputs", supply_v=vdd, test=False, name="outputs", ptat_code=ptat_code)
    outputs.set_code(code)
    currents, ptat_currents = outputs.read_all_ua(SETTLE_S)
    trimmed = bias_model.output_ua(parameters, code, temp, vdd)
    corner_err = signed_worst(trimmed, currents)
    ptat_trimmed = bias_model.ptat_output_ua(ptat, parameters, ptat_code, code, temp, vdd)
    ptat_corner_err = signed_worst(ptat_trimmed, ptat_currents)

    # read the whole circuit between the fit points, and at the corner to check the method
    names = [f"err_{point:g}c_pct" for point in TEMPS] + [f"err_{point:.2f}_pct".replace(".", "v") for point in SUPPLIES]
    points = [(point, vdd) for point in TEMPS] + [(temp, point) for point in SUPPLIES]
    say("operating points of the whole circuit at " + ", ".join(f"{t:g} C and {v:g} V" for t, v in points))
    readings = whole_points(simulator, code, ptat_code, temp, vdd, [(temp, vdd), *points])
    method_gap = max(100 * abs(point / current - 1)
                     for point, current in zip(readings[0][0] + readings[0][1], currents + ptat_currents))
    if method_gap > AGREEMENT_PCT:
        raise blocks.SimulationError(f"whole: the operating point lies {method_gap:.3f} % from the powered part at the corner")
    comparisons = []
    for name, (point_temp, point_vdd), (point_currents, _) in zip(names, points, readings[1:]):
        model_ua = bias_model.output_ua(parameters, code, point_temp, point_vdd)
        error = signed_worst(model_ua, point_currents)
        say(f"{point_temp:g} C and {point_vdd:g} V: model {model_ua:.5f} uA, "
            f"outputs {min(point_currents):.5f} to {max(point_currents):.5f} uA")
        comparisons.append((name, error))

    # compare the PTAT law between the fit points
    ptat_comparisons = [("ptat_err_corner_pct", ptat_corner_err)]
    for name, (point_temp, point_vdd), (_, point_currents) in zip(names, points, readings[1:]):
        model_ua = bias_model.ptat_output_ua(ptat, parameters, ptat_code, code, point_temp, point_vdd)
        say(f"{point_temp:g} C and {point_vdd:g} V: PTAT model {model_ua:.5f} uA, "
            f"outputs {min(point_currents):.5f} to {max(point_currents):.5f} uA")
        ptat_comparisons.append((f"ptat_{name}", signed_worst(model_ua, point_currents)))

    # estimate the output noise of one sink
    noise = blocks.noise(simulator, code, temp, vdd)

    # print the figures of the whole circuit
    print(f"tester_refused = {int(refused)}")
    if not refused:
        print(f"tester_code = {code}")
    print(f"compared_code = {code}")
    print(f"pad_readings = {len(pad_readings)}")
    if pad_errors:
        print(f"model_pad_err_pct = {max(pad_errors):.4f}")
    print(f"model_trimmed_ua = {trimmed:.5f}")
    for index, current in enumerate(currents):
        print(f"out{index}_ua = {current:.5f}")
    print(f"err_corner_pct = {corner_err:.4f}")
    for name, error in comparisons:
        print(f"{name} = {error:.4f}")
    print(f"op_against_part_pct = {method_gap:.4f}")
    print(f"trimmed_err_pct = {max(abs(error) for error in [corner_err, *(error for _, error in comparisons)]):.4f}")
    print(f"ptat_tester_refused = {int(ptat_refused)}")
    if not ptat_refused:
        print(f"ptat_tester_code = {ptat_code}")
    print(f"ptat_compared_code = {ptat_code}")
    print(f"ptat_pad_readings = {len(ptat_pad_readings)}")
    if ptat_pad_errors:
        print(f"ptat_model_pad_err_pct = {max(ptat_pad_errors):.4f}")
    print(f"ptat_model_trimmed_ua = {ptat_trimmed:.5f}")
    for index, current in enumerate(ptat_currents):
        print(f"ptat{index}_ua = {current:.5f}")
    for name, error in ptat_comparisons:
        print(f"{name} = {error:.4f}")
    print(f"ptat_err_pct = {max(abs(error) for _, error in ptat_comparisons):.4f}")
    say("output noise below is an estimate from .noise of the core and one sink at the tester's code")
    if noise["resistor_flicker_pct"] == 0:
        say("the kit's res_high_po has no flicker term, so the resistors' share is thermal noise only")
    else:
        say(f"the resistors' flicker term holds {noise['resistor_flicker_pct']:.2f} % of their noise power")
    say(f"the decade from {hertz(noise['decade_hz'])} to {hertz(10 * noise['decade_hz'])} holds "
        f"{noise['decade_share_pct']:.1f} % of the noise power from {hertz(blocks.NOISE_BAND[0])} to {hertz(blocks.NOISE_BAND[1])}")
    print(f"noise_1khz_pa_rthz = {noise['density_pa']:.3f}")
    print(f"noise_10hz_1mhz_na = {noise['total_na']:.4f}")
    print(f"noise_resistor_share_pct = {noise['resistor_share_pct']:.2f}")
    print(f"noise_resistor_flicker_pct = {noise['resistor_flicker_pct']:.2f}")
    print(f"noise_largest_decade_hz = {noise['decade_hz']:g}")
    print(f"noise_largest_decade_pct = {noise['decade_share_pct']:.1f}")


def main():
    try:
        run(Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_CORNER"],
            float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))
    except (TrimError, PartError, blocks.SimulationError, ValueError) as error:
        print(f"model: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
