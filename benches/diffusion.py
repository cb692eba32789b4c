# Core with its drawn diffusion ends
import os
import statistics
import sys
from pathlib import Path

from model import blocks

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import diffusion_ends  # noqa: E402

GDS = ROOT / "build" / "layout" / "bias_core.gds"
CELL = "bias_core"
CORE_NODES = ("vdd", "0", "pg", "pg", "ns", "rgnd", "t0", "t1", "t2", "t3", "t4")
CODES = (0, 16, 31)
BIAS_CODE = 16
TRIM_TEMP = 27.0
TARGET_UA = 10.0
MIRRORS = ("m1_m2", "mp1_mp2")

# core strapped and loaded by its reference, as in trimsweep
# The plain solver falls back to a transient from the zero-current state, so
# the operating point is guided to the running state.
CORE = """
.param code=0
TRIM_PINS
vsup vdd 0 {vdd}
xcore CORE_NODES bias_core
xdist vdd 0 pg vbn vbc dist
vrgnd rgnd 0 0
.nodeset v(pg)={vdd-0.85} v(xcore.na)=0.82 v(xcore.nb)=0.82 v(ns)=0.12

.control
foreach code CODES
  alterparam code = $code
  reset
  op
  let branch = i(vrgnd)*1e6
  let offset = v(xcore.na) - v(xcore.nb)
  echo i_code$code = $&branch
  echo balance_code$code = $&offset
end

alterparam code = BIAS_CODE
reset
op
PROBES
.endc
.end
"""

# matched devices alone, each at its operating point without the ends
HELD = """
SOURCES
DEVICES

.control
op
PROBES
.endc
.end
"""


def say(text):
    print(f"diffusion: {text}", flush=True)


def device(prefix, line):
    return f"m.{prefix}{line.name.lower()}.m{diffusion_ends.PREFIX}{line.model}"


def probe(name, expression):
    return f"let value = {expression}\necho {name} = $&value"


def core_nodes(text):
    """Deck node of each net of the core: its port's node outside, its own name inside."""
    for row in text.splitlines():
        words = row.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == CELL:
            ports = [word.lower() for word in words[2:] if "=" not in word]
            if len(ports) != len(CORE_NODES):
                raise ValueError(f"{CELL} has {len(ports)} ports, the deck {len(CORE_NODES)}")
            return dict(zip(ports, CORE_NODES))
    raise ValueError(f"the netlist has no subcircuit {CELL}")


def simulate_core(simulator, label, members, nets, temp, vdd):
    """Branch currents at the codes, vth of the matched devices and the nodes that they sit on."""
    probes = [probe(f"vth_{line.name.lower()}", f"@{device('xcore.', line)}[vth]") for line in members]
    probes += [probe(f"node_{net}", f"v({node})") for net, node in nets.items() if node != "0"]
    body = (CORE.replace("CORE_NODES", " ".join(CORE_NODES)).replace("CODES", " ".join(str(code) for code in CODES))
            .replace("BIAS_CODE", str(BIAS_CODE)).replace("PROBES", "\n".join(probes)))
    text = simulator.run(label, simulator.deck(f"Core with {label} diffusion ends", body, temp, vdd))
    names = [f"{kind}_code{code}" for code in CODES for kind in ("i", "balance")]
    names += [f"vth_{line.name.lower()}" for line in members]
    names += [f"node_{net}" for net, node in nets.items() if node != "0"]
    values = blocks.read_figures(text, names)
    for code in CODES:
        if not values[f"i_code{code}"] > 0 or abs(values[f"balance_code{code}"]) > 5e-3:
            raise blocks.SimulationError(f"{label}: the core is not in its running state at code {code}")
    return values


def simulate_held(simulator, matches, nets, voltages, temp, vdd):
    """vth, drain current and gm of each matched device without and with its ends, at one held bias."""
    sources = [f"vheld_{net} held_{net} 0 {voltages.get(f'node_{net}', 0.0):.9g}" for net in nets]
    devices, probes, names = [], [], []
    for item in matches:
        line = item.line
        terminals = " ".join(f"held_{net}" for net in (line.drain, line.gate, line.source, line.bulk))
        devices.append(f"xplain{line.name.lower()} {terminals} {diffusion_ends.PREFIX}{line.model} {line.parameters}")
        devices.append(f"xends{line.name.lower()} {terminals} {diffusion_ends.PREFIX}{line.model} {line.parameters}"
                       f" sa={item.sa:.3f} sb={item.sb:.3f}")
        for kind in ("plain", "ends"):
            for quantity in ("vth", "id", "gm"):
                name = f"{kind}_{quantity}_{line.name.lower()}"
                probes.append(probe(name, f"@{device(f'x{kind}', line)}[{quantity}]"))
                names.append(name)
    body = HELD.replace("SOURCES", "\n".join(sources)).replace("DEVICES", "\n".join(devices))
    text = simulator.run("held", simulator.deck("Matched devices at a held bias", body.replace("PROBES", "\n".join(probes)),
                                                temp, vdd))
    return blocks.read_figures(text, names)


def span_margin(low, high):
    return 10 * min(TARGET_UA - low, high - TARGET_UA)


def offset(side_a, side_b, value):
    """Mean of a quantity over side A less its mean over side B."""
    return (statistics.mean(value(line.name.lower()) for line in side_a)
            - statistics.mean(value(line.name.lower()) for line in side_b))


def run(folder, temp, vdd):
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    header = os.environ["SIGNOFF_HEADER"]

    # measure the ends and match them to the extracted core
    say(f"measuring {GDS.relative_to(ROOT)} against {netlist.name}")
    fingers = diffusion_ends.measure(GDS, CELL)
    text = netlist.read_text()
    lines = diffusion_ends.read_mos(text, CELL)
    matches, spare = diffusion_ends.match(fingers, lines)
    say(f"{len(fingers)} drawn fingers, {len(matches)} MOS lines matched, {len(spare)} dummy fingers without a line")
    found = diffusion_ends.groups(lines)
    for row in diffusion_ends.table(matches, found):
        say(row)
    members = [line for sides in found.values() for side in sides for line in side]
    mirrors = {line.name for name in MIRRORS for side in found[name] for line in side}

    # write the copies with the ends on every line and on the mirrors alone
    annotated = folder / "cells_drawn_ends.spice"
    annotated.write_text(diffusion_ends.annotate(text, matches))
    mirrors_only = folder / "cells_mirror_ends.spice"
    mirrors_only.write_text(diffusion_ends.annotate(text, [item for item in matches if item.line.name in mirrors]))
    say(f"wrote {annotated.name} and {mirrors_only.name} in {folder}")

    # simulate the core without and with the ends
    ports = core_nodes(text)
    used = sorted({net for line in members for net in (line.drain, line.gate, line.source, line.bulk)})
    nets = {net: ports.get(net, f"xcore.{net}") for net in used}
    runs = {}
    for label, path in (("extracted", netlist), ("drawn", annotated), ("mirrors", mirrors_only)):
        for degrees in sorted({temp, TRIM_TEMP}):
            simulator = blocks.Simulator(header, path, folder / f"{label}_{degrees:g}c")
            runs[label, degrees] = simulate_core(simulator, label, members, nets, degrees, vdd)
    without, with_ends = runs["extracted", temp], runs["drawn", temp]

    # hold each matched device at its bias without the ends
    names = {line.name for line in members}
    held = simulate_held(blocks.Simulator(header, netlist, folder / "held"),
                         [item for item in matches if item.line.name in names], nets, without, temp, vdd)

    def referred(name):
        """The change of drain current as a gate voltage, positive where the current falls."""
        plain = held[f"plain_id_{name}"]
        return -(held[f"ends_id_{name}"] / plain - 1) * abs(plain / held[f"plain_gm_{name}"])

    # offsets of each group at the corner, with the ends against without
    for name, (side_a, side_b) in found.items():
        say(f"{name}: {', '.join(line.name for line in side_a)} against {', '.join(line.name for line in side_b)}")
        in_core = (offset(side_a, side_b, lambda key: with_ends[f"vth_{key}"])
                   - offset(side_a, side_b, lambda key: without[f"vth_{key}"]))
        at_bias = (offset(side_a, side_b, lambda key: held[f"ends_vth_{key}"])
                   - offset(side_a, side_b, lambda key: held[f"plain_vth_{key}"]))
        print(f"{name}_mv = {1000 * in_core:.4f}")
        print(f"{name}_held_mv = {1000 * at_bias:.4f}")
        print(f"{name}_current_mv = {1000 * offset(side_a, side_b, referred):.4f}")

    # the OTA's input offset as the loop holds it
    balance = f"balance_code{BIAS_CODE}"
    print(f"na_nb_mv = {1000 * (with_ends[balance] - without[balance]):.4f}")

    # untrimmed current at the corner
    def shift(label, degrees):
        return 100 * (runs[label, degrees]["i_code16"] / runs["extracted", degrees]["i_code16"] - 1)

    print(f"i_code16_ua = {without['i_code16']:.5f}")
    print(f"i_code16_ends_ua = {with_ends['i_code16']:.5f}")
    print(f"i_code16_shift_pct = {shift('drawn', temp):.4f}")
    print(f"i_code16_mirrors_shift_pct = {shift('mirrors', temp):.4f}")

    # code range at the trim temperature, as the span row takes it
    trim = {label: runs[label, TRIM_TEMP] for label in ("extracted", "drawn", "mirrors")}
    for code in CODES:
        print(f"i_code{code}_27c_ua = {trim['extracted'][f'i_code{code}']:.5f}")
        print(f"i_code{code}_ends_27c_ua = {trim['drawn'][f'i_code{code}']:.5f}")
    print(f"i_code16_shift_27c_pct = {shift('drawn', TRIM_TEMP):.4f}")
    for label, suffix in (("extracted", ""), ("drawn", "_ends"), ("mirrors", "_mirrors")):
        print(f"span_margin{suffix}_pct = {span_margin(trim[label]['i_code0'], trim[label]['i_code31']):.4f}")


def main():
    try:
        run(Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))
    except (diffusion_ends.DiffusionError, blocks.SimulationError, ValueError, OSError) as error:
        print(f"diffusion: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
