#!/usr/bin/env python3
# Model records over temperature, supply and code
import argparse
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import bias_model  # noqa: E402

CORNERS = {"tt": 1.8, "slow_cold": 1.62, "fast_hot": 1.98}
RUNS = pathlib.Path("build/signoff/bias.sim.model/spec/model")
TEMPS = range(0, 111, 10)
SUPPLIES = (1.62, 1.71, 1.8, 1.89, 1.98)


def table(title, header, rows):
    lines = [f"### {title}", "", "| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines) + "\n"


def records(parameters):
    """Three tables from the model alone: temperature, supply and code."""
    codes = {corner: bias_model.tester_code(values) for corner, values in parameters.items()}
    corners = list(parameters)
    header = ["Temperature (C)"] + [f"{corner}, code {codes[corner]}, {CORNERS[corner]} V (uA)" for corner in corners]
    temperature = [[f"{temp}"] + [f"{bias_model.output_ua(parameters[corner], codes[corner], temp, CORNERS[corner]):.3f}"
                                  for corner in corners] for temp in TEMPS]
    header_supply = ["Supply (V)"] + [f"{corner}, code {codes[corner]}, 27 C (uA)" for corner in corners]
    supply = [[f"{vdd:.2f}"] + [f"{bias_model.output_ua(parameters[corner], codes[corner], 27, vdd):.4f}"
                                for corner in corners] for vdd in SUPPLIES]
    header_code = ["Code"] + [f"{corner}, 27 C, 1.8 V (uA)" for corner in corners]
    code = [[f"{value}"] + [f"{bias_model.output_ua(parameters[corner], value):.3f}" for corner in corners]
            for value in bias_model.CODES]
    return "\n".join([
        table("Trimmed output against temperature, at each corner's supply", header, temperature),
        table("Trimmed output against supply", header_supply, supply),
        table("Untrimmed output against code", header_code, code),
    ])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--reuse", action="store_true", help="read the parameters of the last model bench run")
    parser.add_argument("--out", default="build/records/model.md")
    args = parser.parse_args()

    # refill the parameters from the model bench's block simulations
    if not args.reuse:
        command = ["signoff", "sim", "signoff/bias.toml", "model", "--corner", ",".join(CORNERS)]
        print("model records:", " ".join(command), flush=True)
        subprocess.run(command, check=True, stdout=subprocess.DEVNULL)
    parameters = {}
    for corner in CORNERS:
        path = RUNS / corner / "parameters.json"
        print(f"model records: reading {path}", flush=True)
        parameters[corner] = bias_model.load(path)

    # write the tables
    text = "Figures from the model, not from transistors.\n\n" + records(parameters)
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text)
    print(f"model records: wrote {out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
