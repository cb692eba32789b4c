# Trim and top benches
import argparse
import os
import sys
from pathlib import Path

from benches.ngspice_part import TRIM_SUPPLY_V, NgspicePart, SimulationError
from tester.trim import CORE_LAW, PTAT_LAW, SETTLE_S, TARGET_UA, ArrayRefused, trim_sequence

FIGURES = {"trim": "err_pct", "top": "iout_err_pct"}
TRIM_TEMP_C = 27


def worst_error_pct(currents):
    return 100 * max(abs(current - TARGET_UA) for current in currents) / TARGET_UA


def fresh_outputs(folder, codes, supply_v, name, temp_c=None):
    """The eight outputs and the two PTAT outputs of a part powered up at both codes in normal mode."""
    code, ptat_code = codes
    part = NgspicePart(folder, supply_v=supply_v, test=False, temp_c=temp_c, name=name, ptat_code=ptat_code)
    part.set_code(code)
    return part.read_all_ua(SETTLE_S)


def best_code(chosen, error):
    """The code of least error, searched outwards from the chosen code."""
    best = chosen
    for direction in (-1, 1):
        code = chosen + direction
        while code in range(32) and error(code) < error(best):
            best = code
            code += direction
        if best != chosen:
            break
    return best


def run(bench, folder, supply_v, temp_c):
    def report(text):
        print(f"{bench}: {text}", flush=True)

    # The top bench is one transient, which holds one temperature, so it trims
    # at the row's temperature. Its rows all lie at 27 C.
    trim_temp_c = TRIM_TEMP_C if bench == "trim" else temp_c
    corner = os.environ.get("SIGNOFF_CORNER")
    report(f"corner {corner}, trim at {trim_temp_c:g} C and {TRIM_SUPPLY_V} V, outputs at {temp_c:g} C and {supply_v} V")

    # trim both arrays through the pad on a powered part
    part = NgspicePart(folder / "tester", temp_c=trim_temp_c, name="pad", test=False)
    try:
        results = trim_sequence(part, report=report)
    except ArrayRefused as error:
        report(f"{error.array} refused: {error.cause}")
        results = error.trimmed
    codes = tuple(results[law.name].code if law.name in results else law.middle_code for law in (CORE_LAW, PTAT_LAW))
    readings = part.runs

    # A refused array stays untrimmed at its middle code, and its outputs are
    # judged there, so that a broken part fails its row by its current.
    if bench == "top":
        report("leaving test mode on the running part")
        part.set_trim(CORE_LAW.name, codes[0])
        part.set_trim(PTAT_LAW.name, codes[1])
        part.set_mode(test=False, supply_v=supply_v)
        outputs, ptat = part.read_all_ua(SETTLE_S)
    else:
        report("powering up the part in normal mode")
        outputs, ptat = fresh_outputs(folder / "outputs", codes, supply_v, "outputs")

    # print the outputs
    for index, current in enumerate(outputs):
        print(f"out{index}_ua = {current:.5f}")
    for index, current in enumerate(ptat):
        print(f"ptat{index}_ua = {current:.5f}")
    print(f"pad_readings = {readings}")
    for law in (CORE_LAW, PTAT_LAW):
        if law.name in results:
            print(f"{law.name}_readings = {len(results[law.name].readings)}")
        print(f"{law.name}_refused = {int(law.name not in results)}")

    # search the best codes at the trim's temperature and 1.8 V
    cache = {}
    if bench == "trim" and temp_c == TRIM_TEMP_C and supply_v == TRIM_SUPPLY_V:
        cache[codes] = (outputs, ptat)

    def currents(key):
        if key not in cache:
            cache[key] = fresh_outputs(folder / "best", key, TRIM_SUPPLY_V, f"code{key[0]}_{key[1]}", trim_temp_c)
            outputs_pct, ptat_pct = (worst_error_pct(values) for values in cache[key])
            print(f"best code: trim {key[0]} and ptrim {key[1]} leave {outputs_pct:.4f} and {ptat_pct:.4f} % "
                  "at 1.8 V", flush=True)
        return cache[key]

    def core_error(code):
        return worst_error_pct(currents((code, codes[1]))[0])

    def ptat_error(code):
        return worst_error_pct(currents((codes[0], code))[1])

    for law, prefix, error in ((CORE_LAW, "", core_error), (PTAT_LAW, "ptat_", ptat_error)):
        if law.name not in results:
            continue
        chosen = results[law.name].code
        best = best_code(chosen, error)
        print(f"{prefix}chosen_code = {chosen}")
        print(f"{prefix}best_code = {best}")
        print(f"{prefix}chosen_err_1v8_pct = {error(chosen):.4f}")
        print(f"{prefix}best_err_1v8_pct = {error(best):.4f}")

    print(f"{FIGURES[bench]} = {worst_error_pct(outputs):.4f}")
    print(f"ptat_err_pct = {worst_error_pct(ptat):.4f}")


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
