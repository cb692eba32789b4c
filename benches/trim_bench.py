# Trim and top benches
import argparse
import os
import sys
from pathlib import Path

from benches.ngspice_part import TRIM_SUPPLY_V, NgspicePart, SimulationError
from tester.trim import MIDDLE_CODE, SETTLE_S, TARGET_UA, TrimError, trim_part

FIGURES = {"trim": "err_pct", "top": "iout_err_pct"}
TRIM_TEMP_C = 27


def worst_error_pct(currents):
    return 100 * max(abs(current - TARGET_UA) for current in currents) / TARGET_UA


def fresh_outputs(folder, code, supply_v, name, temp_c=None):
    """The eight outputs of a part powered up at the code in normal mode."""
    part = NgspicePart(folder, supply_v=supply_v, test=False, temp_c=temp_c, name=name)
    part.set_code(code)
    return part.read_outputs_ua(SETTLE_S)


def best_code(folder, chosen, known, temp_c):
    """The code whose worst output lies closest to 10 uA at 1.8 V, searched outwards from the chosen code."""
    errors = dict(known)

    def error(code):
        if code not in errors:
            errors[code] = worst_error_pct(fresh_outputs(folder, code, TRIM_SUPPLY_V, f"code{code}", temp_c))
            print(f"best code: code {code} leaves {errors[code]:.4f} % at 1.8 V", flush=True)
        return errors[code]

    best = chosen
    for direction in (-1, 1):
        code = chosen + direction
        while code in range(32) and error(code) < error(best):
            best = code
            code += direction
        if best != chosen:
            break
    return best, errors


def run(bench, folder, supply_v, temp_c):
    def report(text):
        print(f"{bench}: {text}", flush=True)

    # The top bench is one transient, which holds one temperature, so it trims
    # at the row's temperature. Its rows all lie at 27 C.
    trim_temp_c = TRIM_TEMP_C if bench == "trim" else temp_c
    corner = os.environ.get("SIGNOFF_CORNER")
    report(f"corner {corner}, trim at {trim_temp_c:g} C and {TRIM_SUPPLY_V} V, outputs at {temp_c:g} C and {supply_v} V")

    # trim through the pad on a powered part
    part = NgspicePart(folder / "tester", temp_c=trim_temp_c, name="pad")
    try:
        result = trim_part(part.set_code, part.read_pad_ua, report=report)
        code = result.code
    except TrimError as error:
        report(f"trim refused: {error}")
        result = None
        code = MIDDLE_CODE
    readings = part.runs

    # A refused part stays untrimmed at the middle code, and its outputs are
    # judged there, so that a broken part fails its row by its current.
    if bench == "top":
        report("leaving test mode on the running part")
        part.set_code(code)
        part.set_mode(test=False, supply_v=supply_v)
        currents = part.read_outputs_ua(SETTLE_S)
    else:
        report("powering up the part in normal mode")
        currents = fresh_outputs(folder / "outputs", code, supply_v, "outputs")

    # print the outputs
    for index, current in enumerate(currents):
        print(f"out{index}_ua = {current:.5f}")
    print(f"pad_readings = {readings}")
    print(f"trim_refused = {int(result is None)}")

    # search the best code at the trim's temperature and 1.8 V
    if result is not None:
        at_trim = bench == "trim" and temp_c == TRIM_TEMP_C and supply_v == TRIM_SUPPLY_V
        known = {code: worst_error_pct(currents)} if at_trim else {}
        best, errors = best_code(folder / "best", code, known, trim_temp_c)
        print(f"chosen_code = {code}")
        print(f"best_code = {best}")
        print(f"chosen_err_1v8_pct = {errors[code]:.4f}")
        print(f"best_err_1v8_pct = {errors[best]:.4f}")
    print(f"{FIGURES[bench]} = {worst_error_pct(currents):.4f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(FIGURES))
    args = parser.parse_args()
    try:
        run(args.bench, Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except SimulationError as error:
        print(f"{args.bench}: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
