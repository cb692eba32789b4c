#!/usr/bin/env python3
# Datasheet plots
import json
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

RUN = pathlib.Path("build/signoff/bias")
SPEC = RUN / "spec"
DOC = pathlib.Path("doc")
CORNERS = ("tt", "slow_cold", "fast_hot")
TEMPERATURE = re.compile(r"^temperature (\S+) C gmr (\S+) output (\S+) uA")
CODE = re.compile(r"^code (\d+) current (\S+) uA")


def read_run():
    """The verdict of the sign-off run whose bench logs are plotted."""
    report = RUN / "report.json"
    if not report.exists():
        sys.exit(f"datasheet_plots: no {report}; run 'signoff run signoff/bias.toml' first")
    verdict = json.loads(report.read_text())["verdict"]
    print(f"datasheet_plots: reading {RUN} (signoff run signoff/bias.toml, {verdict})")
    return verdict


def curve(log, pattern, count):
    """Rows of numbers matched in a bench log; too few rows is an error."""
    rows = [tuple(float(value) for value in match.groups())
            for match in map(pattern.match, log.read_text().splitlines()) if match]
    if len(rows) != count:
        sys.exit(f"datasheet_plots: expected {count} rows in {log}, found {len(rows)}")
    return list(zip(*rows))


def temperature_plot():
    figure, (current, product) = plt.subplots(1, 2, figsize=(7.5, 3.0))
    for corner in CORNERS:
        temps, gmr, output = curve(SPEC / "gmr" / corner / "run.log", TEMPERATURE, 12)
        current.plot(temps, output, marker="o", markersize=3, label=corner)
        middle = gmr[temps.index(30.0)]
        product.plot(temps, [100 * (value / middle - 1) for value in gmr], marker="o", markersize=3, label=corner)
    current.set(xlabel="Temperature (C)", ylabel="Output current (uA)", title="Trimmed output")
    product.set(xlabel="Temperature (C)", ylabel="gm·R against 30 C (%)", title="gm·R of a unit nfet_01v8")
    for axes in (current, product):
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=8)
    figure.tight_layout()
    return figure


def trim_plot():
    figure, axes = plt.subplots(figsize=(4.5, 3.0))
    for corner in CORNERS:
        codes, currents = curve(SPEC / "trimsweep" / f"{corner}_temp_27" / "run.log", CODE, 32)
        axes.plot(codes, currents, marker="o", markersize=2, label=corner)
    axes.axhline(10.0, color="black", linewidth=0.8)
    axes.set(xlabel="Trim code", ylabel="Branch current at 27 C (uA)", title="Untrimmed current against code")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    return figure


def main():
    read_run()

    # Write each plot small
    for name, make in (("temperature", temperature_plot), ("trim_law", trim_plot)):
        target = DOC / f"datasheet_{name}.png"
        make().savefig(target, dpi=90)
        print(f"datasheet_plots: wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
