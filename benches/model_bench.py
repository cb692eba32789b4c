# Model against the whole circuit
import os
import sys
from pathlib import Path

from benches.ngspice_part import TRIM_SUPPLY_V, NgspicePart, SimulationError as PartError
from model import bias_model, blocks
from tester.trim import SETTLE_S, TrimError, trim_part


def say(text):
    print(f"model: {text}", flush=True)


def run(folder, corner, temp, vdd):
    simulator = blocks.Simulator(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder / "blocks")
    say(f"corner {corner}, trim at 27 C and {TRIM_SUPPLY_V} V, compared at {temp:g} C and {vdd:g} V")

    # fill the parameters from the blocks alone
    parameters = blocks.extract(simulator, corner)
    bias_model.save(parameters, folder / "parameters.json")
    say(f"parameters written to {folder / 'parameters.json'}")
    model_code = bias_model.tester_code(parameters)
    prediction = bias_model.predict(parameters, temp, vdd)

    # trim the whole circuit at 27 C and 1.8 V
    trim_header = folder / "header_trim.spice"
    trim_header.write_text(simulator.header_at(bias_model.TRIM_TEMP, TRIM_SUPPLY_V))
    part = NgspicePart(folder / "tester", name="pad", header=str(trim_header))
    result = trim_part(part.set_code, part.read_pad_ua, report=say)
    pad_errors = [100 * abs(bias_model.output_ua(parameters, reading.code) / reading.current_ua - 1)
                  for reading in result.readings]

    # read a fresh part at the tester's code at the corner's own temperature and supply
    say(f"powering up a part at code {result.code} in normal mode")
    outputs = NgspicePart(folder / "outputs", supply_v=vdd, test=False, name="outputs")
    outputs.set_code(result.code)
    currents = outputs.read_outputs_ua(SETTLE_S)
    trimmed = bias_model.output_ua(parameters, result.code, temp, vdd)
    errors = [100 * abs(trimmed / current - 1) for current in currents]

    # estimate the output noise of one sink
    noise = blocks.noise(simulator, result.code, temp, vdd)

    # print the figures
    print(f"unit_ohm = {parameters.unit_ohm:.4f}")
    print(f"array_ohm_code16 = {bias_model.array_ohm(parameters, 16):.2f}")
    print(f"array_step_min_ohm = {min(bias_model.array_ohm(parameters, code) - bias_model.array_ohm(parameters, code + 1) for code in range(31)):.3f}")
    print(f"exponent_code16 = {bias_model.local_exponent(parameters, 16):.4f}")
    print(f"exponent_code0 = {bias_model.local_exponent(parameters, 0):.4f}")
    print(f"exponent_code31 = {bias_model.local_exponent(parameters, 31):.4f}")
    print(f"mirror_ratio = {parameters.ratio:.5f}")
    print(f"supply_pct_per_v = {100 * parameters.supply_per_v:.4f}")
    print(f"model_untrimmed_ua = {prediction.untrimmed_ua:.4f}")
    print(f"model_untrimmed_sigma_pct = {prediction.untrimmed_sigma_pct:.3f}")
    print(f"model_trimmed_sigma_pct = {prediction.trimmed_sigma_pct:.3f}")
    print(f"model_code_sigma = {prediction.code_sigma:.3f}")
    print(f"model_code = {model_code}")
    print(f"tester_code = {result.code}")
    print(f"pad_readings = {len(result.readings)}")
    print(f"model_pad_err_pct = {max(pad_errors):.4f}")
    print(f"model_trimmed_ua = {trimmed:.5f}")
    for index, current in enumerate(currents):
        print(f"out{index}_ua = {current:.5f}")
    print(f"trimmed_err_pct = {max(errors):.4f}")
    say("output noise below is an estimate from .noise of the core and one sink at the tester's code")
    print(f"noise_1khz_pa_rthz = {noise['density_pa']:.3f}")
    print(f"noise_10hz_1mhz_na = {noise['total_na']:.4f}")
    print(f"noise_resistor_share_pct = {noise['resistor_share_pct']:.2f}")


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
