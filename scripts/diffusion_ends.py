#!/usr/bin/env python3
# Diffusion ends of the drawn MOS fingers

import argparse
import collections
import dataclasses
import pathlib
import re
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import layers  # noqa: E402

RAILS = ("vdd", "vss")
PREFIX = "sky130_fd_pr__"
THICK_OXIDE = (75, 20)
PROBE_UM = 0.002


class DiffusionError(RuntimeError):
    pass


@dataclasses.dataclass
class Finger:
    """One drawn gate finger with its nets and the diffusion beyond each gate edge.

    sides and ends run along the channel, the lower coordinate first. A net
    is its label in lower case, or "$" and the extractor's cluster number.
    """

    model: str
    w: float
    l: float
    gate: str
    sides: tuple
    ends: tuple
    centre: tuple
    along: str

    def where(self):
        return f"{self.model} w={self.w:g} l={self.l:g} at ({self.centre[0]:.3f}, {self.centre[1]:.3f}) um"

    def nets(self):
        return (self.gate, *self.sides)


@dataclasses.dataclass
class Line:
    """One MOS line of a netlist: d g s b model w l, its parameters as written, and where it ends in the text."""

    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float
    last: int
    parameters: str = ""

    def sides(self):
        return frozenset((self.drain, self.source))


@dataclasses.dataclass
class Match:
    line: Line
    finger: Finger
    sa: float
    sb: float


def um(value, unit):
    return round(value * unit, 4)


# Layout side

def top_cell(layout, cell):
    if cell is not None:
        found = layout.cell(cell)
        if found is None:
            raise DiffusionError(f"the layout has no cell {cell}")
        return found
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise DiffusionError(f"the layout has {len(tops)} top cells; name one")
    return layout.cell(tops[0])


def marker(layout, top, pair):
    return db.Region(top.begin_shapes_rec(layout.layer(*pair)))


def net_key(net):
    if net is None:
        return None
    names = {name.strip().lower() for name in net.name.split(",") if name.strip()} if net.name else set()
    if len(names) > 1:
        raise DiffusionError(f"one drawn net carries the labels {', '.join(sorted(names))}")
    return names.pop() if names else f"${net.cluster_id}"


def connectivity(layout, top):
    """Extract the nets of the flattened layout; returns the extractor and its poly and source-drain layers."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def original(pair, name):
        return l2n.make_layer(layout.layer(*pair), name)

    diffusion = original(layers.DIFF, "diff")
    poly_drawn = original(layers.POLY, "poly_drawn")
    body = original(layers.POLYRES, "poly_resistor")
    via3 = original(layers.VIA3, "via3")
    capm = original(layers.CAPM, "capm")

    # Derive source and drain, and poly without resistor bodies
    source_drain = diffusion - poly_drawn
    poly = poly_drawn - body
    via3_metal3 = via3 - capm
    via3_plate = via3 & capm
    for region, name in ((source_drain, "sd"), (poly, "poly"), (via3_metal3, "via3_m3"), (via3_plate, "via3_capm")):
        l2n.register(region, name)

    # Stack the conductors and cuts from diffusion to metal 4
    stack = {name: original(pair, name) for name, pair in (
        ("tap", layers.TAP), ("licon", layers.LICON), ("li", layers.LI), ("mcon", layers.MCON),
        ("met1", layers.MET1), ("via1", layers.VIA1), ("met2", layers.MET2), ("via2", layers.VIA2),
        ("met3", layers.MET3), ("met4", layers.MET4))}
    conductors = [source_drain, poly, capm, *stack.values(), via3_metal3, via3_plate]
    for region in conductors:
        l2n.connect(region)
    for lower in (source_drain, stack["tap"], poly):
        l2n.connect(lower, stack["licon"])
    for lower, upper in (("licon", "li"), ("li", "mcon"), ("mcon", "met1"), ("met1", "via1"), ("via1", "met2"),
                         ("met2", "via2"), ("via2", "met3")):
        l2n.connect(stack[lower], stack[upper])

    # Join metal 3 to metal 4 through via3, except over a MIM, where via3 lands on the top plate
    l2n.connect(stack["met3"], via3_metal3)
    l2n.connect(via3_metal3, stack["met4"])
    l2n.connect(capm, via3_plate)
    l2n.connect(via3_plate, stack["met4"])

    # Name nets by the labels and pin texts of each metal
    metals = {layers.LI: "li", layers.MET1: "met1", layers.MET2: "met2", layers.MET3: "met3", layers.MET4: "met4"}
    for metal, name in metals.items():
        for kind, pair in (("label", layers.LABEL[metal]), ("pin", layers.PIN[metal])):
            texts = l2n.make_text_layer(layout.layer(*pair), f"{name}_{kind}")
            l2n.connect(stack[name], texts)

    l2n.extract_netlist()
    return l2n, poly, source_drain


def overlaps(region, x1, y1, x2, y2):
    return not region.interacting(db.Region(db.Box(x1, y1, x2, y2))).is_empty()


def device_model(gate, markers, where):
    """Kit model of a gate from its implant, well and threshold markers."""
    def on(name):
        return not markers[name].interacting(gate).is_empty()

    if on("thick"):
        raise DiffusionError(f"the gate at {where} is thick oxide, which this measurement does not know")
    if on("nwell") or on("psdm"):
        if on("nsdm"):
            raise DiffusionError(f"the gate at {where} has both implants")
        base = "pfet_01v8"
    elif on("nsdm"):
        base = "nfet_01v8"
    else:
        raise DiffusionError(f"the gate at {where} has no implant")
    if on("lvtn"):
        return base + "_lvt"
    if on("hvtp") and base.startswith("p"):
        return base + "_hvt"
    return base


def measure(gds, cell=None):
    """Every drawn gate finger of the layout, with its model, size, nets and diffusion ends in um."""
    path = pathlib.Path(gds)
    if not path.is_file():
        raise DiffusionError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise DiffusionError(f"cannot read {path}: {error}") from None
    top = top_cell(layout, cell)
    unit = layout.dbu

    # Keep the geometry flat, apart from the extractor's own layers
    l2n, poly_nets, source_drain_nets = connectivity(layout, top)
    diffusion, poly = marker(layout, top, layers.DIFF), marker(layout, top, layers.POLY)
    gates, source_drain = poly & diffusion, diffusion - poly
    markers = {name: marker(layout, top, pair) for name, pair in (
        ("nwell", layers.NWELL), ("nsdm", layers.NSDM), ("psdm", layers.PSDM), ("lvtn", layers.LVTN),
        ("hvtp", layers.HVTP), ("thick", THICK_OXIDE))}
    islands = diffusion.merged()

    fingers = []
    for polygon in gates.merged().each():
        box = polygon.bbox()
        where = f"({um(box.center().x, unit):.3f}, {um(box.center().y, unit):.3f}) um"
        if not polygon.is_box():
            raise DiffusionError(f"the gate at {where} is not a rectangle")
        gate = db.Region(box)

        # Find the channel direction from the source and drain beside the gate
        left = overlaps(source_drain, box.left - 1, box.bottom + 1, box.left, box.top - 1)
        right = overlaps(source_drain, box.right, box.bottom + 1, box.right + 1, box.top - 1)
        below = overlaps(source_drain, box.left + 1, box.bottom - 1, box.right - 1, box.bottom)
        above = overlaps(source_drain, box.left + 1, box.top, box.right - 1, box.top + 1)
        if left and right and not (below or above):
            along = "x"
        elif below and above and not (left or right):
            along = "y"
        else:
            raise DiffusionError(f"the gate at {where} has no source and drain on two opposite edges")

        # Cut the gate's own island down to the band of its width
        island = islands.interacting(gate)
        outline = island.bbox()
        if along == "x":
            band = db.Box(outline.left, box.bottom, outline.right, box.top)
        else:
            band = db.Box(box.left, outline.bottom, box.right, outline.top)
        strip = (island & db.Region(band)).merged().interacting(gate)
        pieces = list(strip.each())
        if len(pieces) != 1 or not pieces[0].is_box():
            raise DiffusionError(f"the diffusion beside the gate at {where} is not a straight strip")
        strip = pieces[0].bbox()

        # Measure both ends and probe the three nets
        middle = box.center()
        if along == "x":
            ends = (box.left - strip.left, strip.right - box.right)
            probes = [db.DPoint(um(box.left, unit) - PROBE_UM, um(middle.y, unit)),
                      db.DPoint(um(box.right, unit) + PROBE_UM, um(middle.y, unit))]
            w, l = box.height(), box.width()
        else:
            ends = (box.bottom - strip.bottom, strip.top - box.top)
            probes = [db.DPoint(um(middle.x, unit), um(box.bottom, unit) - PROBE_UM),
                      db.DPoint(um(middle.x, unit), um(box.top, unit) + PROBE_UM)]
            w, l = box.width(), box.height()
        gate_net = net_key(l2n.probe_net(poly_nets, db.DPoint(um(middle.x, unit), um(middle.y, unit))))
        side_nets = tuple(net_key(l2n.probe_net(source_drain_nets, point)) for point in probes)
        if gate_net is None or None in side_nets:
            raise DiffusionError(f"the gate at {where} has a terminal on no net")

        fingers.append(Finger(device_model(gate, markers, where), um(w, unit), um(l, unit), gate_net, side_nets,
                              tuple(um(end, unit) for end in ends), (um(middle.x, unit), um(middle.y, unit)), along))
    if not fingers:
        raise DiffusionError(f"{path} has no MOS gate")
    return fingers


# Netlist side

def read_mos(text, cell):
    """The MOS lines of one subcircuit, each one gate finger."""
    logical = []
    for index, raw in enumerate(text.splitlines()):
        stripped = raw.strip()
        if stripped.startswith("+") and logical:
            logical[-1][0] += " " + stripped[1:]
            logical[-1][1] = index
        elif stripped and not stripped.startswith("*"):
            logical.append([stripped, index])

    inside = found = False
    lines = []
    for statement, last in logical:
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword[0] not in "xm":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if len(nodes) != 5 or not re.search(r"[np]fet", nodes[-1]):
            continue
        model = nodes[-1].lower().removeprefix(PREFIX)
        for name in ("m", "mult", "nf"):
            try:
                single = float(parameters.get(name, 1)) == 1
            except ValueError:
                single = False
            if not single:
                raise DiffusionError(f"{words[0]} has {name}={parameters[name]}, so it is not one gate finger")
        try:
            w, l = float(parameters["w"]), float(parameters["l"])
        except (KeyError, ValueError):
            raise DiffusionError(f"{words[0]} has no numeric w and l") from None
        drain, gate, source, bulk = (node.lower() for node in nodes[:4])
        lines.append(Line(words[0], drain, gate, source, bulk, model, w, l, last,
                          " ".join(word for word in words[1:] if "=" in word)))
    if not found:
        raise DiffusionError(f"the netlist has no subcircuit {cell}")
    if not lines:
        raise DiffusionError(f"subcircuit {cell} has no MOS line")
    return lines


# Net binding

def size(model, w, l):
    return (model, round(w, 3), round(l, 3))


def incidence(items, terminals):
    """For each net, the count of (model, w, l, role) where it appears."""
    counts = collections.defaultdict(collections.Counter)
    for item, (gate, first, second) in zip(items, terminals):
        kind = size(item.model, item.w, item.l)
        counts[gate][(*kind, "gate")] += 1
        counts[first][(*kind, "side")] += 1
        counts[second][(*kind, "side")] += 1
    return counts


def bind_nets(fingers, lines):
    """Bind every drawn net to a netlist net: labels first, the rest by constraint propagation."""
    layout_terminals = [finger.nets() for finger in fingers]
    line_terminals = [(line.gate, line.drain, line.source) for line in lines]
    layout_counts = incidence(fingers, layout_terminals)
    line_counts = incidence(lines, line_terminals)
    labelled = {net for net in layout_counts if not net.startswith("$")}
    free = sorted(set(line_counts) - labelled)
    unbound = sorted(net for net in layout_counts if net.startswith("$"))
    by_size = collections.defaultdict(list)
    for line, terminals in zip(lines, line_terminals):
        by_size[size(line.model, line.w, line.l)].append(terminals)
    touching = collections.defaultdict(list)
    for finger, terminals in zip(fingers, layout_terminals):
        for net in set(terminals):
            if net in unbound:
                touching[net].append((finger, terminals))

    def where(net):
        finger = touching[net][0][0]
        role = "gate" if finger.gate == net else "source or drain"
        return f"the unlabelled net on the {role} of {finger.where()}"

    candidates = {net: {name for name in free if line_counts[name] == layout_counts[net]} for net in unbound}

    def fits(terminals, options, line):
        gate, first, second = terminals
        if line[0] not in options(gate):
            return False
        return ((line[1] in options(first) and line[2] in options(second))
                or (line[2] in options(first) and line[1] in options(second)))

    def supported(state, net, name):
        def options(other):
            if other == net:
                return {name}
            return state[other] if other in state else {other}
        return all(any(fits(terminals, options, line) for line in by_size[size(finger.model, finger.w, finger.l)])
                   for finger, terminals in touching[net])

    def propagate(state):
        while True:
            changed = False
            for net in unbound:
                kept = {name for name in state[net] if supported(state, net, name)}
                if not kept:
                    return False
                if kept != state[net]:
                    state[net] = kept
                    changed = True

            # A name bound to one net is taken from every other
            for net in unbound:
                if len(state[net]) == 1:
                    name = next(iter(state[net]))
                    for other in unbound:
                        if other != net and name in state[other]:
                            state[other] = state[other] - {name}
                            changed = True
            if not changed:
                return True

    for net in unbound:
        if not candidates[net]:
            raise DiffusionError(f"no netlist net fits {where(net)}: a MOS line or a drawn finger is missing or differs")
    if not propagate(candidates):
        raise DiffusionError("the unlabelled drawn nets fit no netlist nets: a MOS line or a drawn finger is missing "
                             "or differs")

    # Search what propagation leaves open, and refuse two answers
    solutions = []

    def search(state):
        if len(solutions) > 1:
            return
        open_nets = [net for net in unbound if len(state[net]) > 1]
        if not open_nets:
            names = [next(iter(state[net])) for net in unbound]
            if len(set(names)) == len(names):
                solutions.append(dict(zip(unbound, names)))
            return
        net = min(open_nets, key=lambda item: len(state[item]))
        for name in sorted(state[net]):
            trial = {key: set(value) for key, value in state.items()}
            trial[net] = {name}
            if propagate(trial):
                search(trial)

    search(candidates)
    if not solutions:
        raise DiffusionError("the unlabelled drawn nets fit no netlist nets: a MOS line or a drawn finger is missing "
                             "or differs")
    if len(solutions) > 1:
        differ = [net for net in unbound if solutions[0][net] != solutions[1][net]]
        raise DiffusionError(f"{where(differ[0])} could be {solutions[0][differ[0]]} or {solutions[1][differ[0]]}; "
                             "label it")
    binding = {net: net for net in labelled}
    binding.update(solutions[0])
    return binding


# Matching

def is_dummy(nets):
    return all(net in RAILS for net in nets)


def match(fingers, lines):
    """Pair every MOS line with one drawn finger; returns the matches and the dummy fingers left over."""
    binding = bind_nets(fingers, lines)
    drawn = collections.defaultdict(list)
    for finger in sorted(fingers, key=lambda item: item.centre):
        gate, first, second = (binding[net] for net in finger.nets())
        drawn[(*size(finger.model, finger.w, finger.l), gate, frozenset((first, second)))].append(finger)
    listed = collections.defaultdict(list)
    for line in lines:
        listed[(*size(line.model, line.w, line.l), line.gate, line.sides())].append(line)

    # Refuse a line without a finger and an active finger without a line
    missing = [line for key, group in listed.items() for line in group[len(drawn.get(key, [])):]]
    if missing:
        names = ", ".join(f"{line.name} ({line.model} w={line.w:g} l={line.l:g} d={line.drain} g={line.gate} "
                          f"s={line.source})" for line in missing[:5])
        raise DiffusionError(f"{len(missing)} MOS line(s) match no drawn finger: {names}")
    spare = [finger for key, group in drawn.items() for finger in group[len(listed.get(key, [])):]]
    active = [finger for finger in spare if not is_dummy(binding[net] for net in finger.nets())]
    if active:
        names = "; ".join(finger.where() for finger in active[:5])
        raise DiffusionError(f"{len(active)} drawn active finger(s) find no MOS line: {names}")

    # Give sa to the line's source side and sb to its drain side
    matches = []
    for key, group in listed.items():
        for line, finger in zip(group, drawn[key]):
            low, high = (binding[net] for net in finger.sides)
            if line.source == line.drain or line.source == low:
                sa, sb = finger.ends
            else:
                sa, sb = finger.ends[1], finger.ends[0]
            matches.append(Match(line, finger, sa, sb))
    matches.sort(key=lambda item: item.line.last)
    return matches, spare


def annotate(text, matches):
    """The netlist with sa and sb on every matched MOS line."""
    rows = text.splitlines()
    for item in matches:
        if re.search(r"\bs[ab]\s*=", rows[item.line.last], re.IGNORECASE):
            raise DiffusionError(f"{item.line.name} already has sa or sb")
        rows[item.line.last] += f" sa={item.sa:.3f} sb={item.sb:.3f}"
    return "\n".join(rows) + "\n"


# Matched groups, named by their nets

GROUPS = {
    "m1_m2": ("M1", "M2 units"),
    "mp1_mp2": ("MP1 units", "MP2 units"),
    "ota_pair": ("OTA pair, na side", "OTA pair, nb side"),
    "ota_load": ("OTA load, diode side", "OTA load, first side"),
}


def groups(lines):
    """The two sides of each matched group, as lists of lines."""
    def pick(model, gate, test):
        return [line for line in lines if line.model == model and line.gate == gate and test(line.sides())]

    def off_rails(sides):
        return not sides & set(RAILS)

    # Find the load's diode by its connection, since its name follows the hierarchy
    diodes = {line.gate for line in lines
              if line.model == "pfet_01v8_lvt" and line.gate in line.sides() and line.gate not in RAILS}
    if len(diodes) > 1:
        raise DiffusionError(f"the netlist has {len(diodes)} diode-connected pfet_01v8_lvt nets: {sorted(diodes)}")
    diode = diodes.pop() if diodes else None

    found = {
        "m1_m2": (pick("nfet_01v8", "na", lambda sides: "na" in sides),
                  pick("nfet_01v8", "na", lambda sides: sides == {"nb", "ns"})),
        "mp1_mp2": (pick("pfet_01v8_lvt", "pg", lambda sides: "na" in sides),
                    pick("pfet_01v8_lvt", "pg", lambda sides: "nb" in sides)),
        "ota_pair": (pick("nfet_01v8_lvt", "na", off_rails), pick("nfet_01v8_lvt", "nb", off_rails)),
        "ota_load": (pick("pfet_01v8_lvt", diode, lambda sides: diode in sides),
                     pick("pfet_01v8_lvt", diode, lambda sides: diode not in sides)),
    }
    for name, sides in found.items():
        for label, side in zip(GROUPS[name], sides):
            if not side:
                raise DiffusionError(f"the netlist has no {label}")
    return found


def table(matches, found=None):
    """Rows of every active device with its nets, diffusion ends and matched group."""
    member = {}
    for name, sides in (found or {}).items():
        for label, side in zip(GROUPS[name], sides):
            for line in side:
                member[line.name] = label
    order = [label for labels in GROUPS.values() for label in labels]

    # List the matched groups first, each in netlist order
    def rank(item):
        label = member.get(item.line.name)
        return order.index(label) if label else len(order)

    rows = [f"{'line':<6} {'model':<14} {'w':>5} {'l':>5} {'d':<12} {'g':<12} {'s':<12} {'sa':>7} {'sb':>7}  group"]
    for item in sorted(matches, key=rank):
        line = item.line
        if is_dummy((line.drain, line.gate, line.source)):
            continue
        rows.append(f"{line.name:<6} {line.model:<14} {line.w:>5g} {line.l:>5g} {line.drain:<12} {line.gate:<12} "
                    f"{line.source:<12} {item.sa:>7.3f} {item.sb:>7.3f}  {member.get(line.name, '')}")
    return rows


def main():
    parser = argparse.ArgumentParser(description="Measure each MOS finger's diffusion ends and annotate a netlist")
    parser.add_argument("gds")
    parser.add_argument("netlist")
    parser.add_argument("--cell", default="bias_core")
    parser.add_argument("--out", required=True, help="annotated copy of the netlist")
    arguments = parser.parse_args()
    try:
        print(f"diffusion ends: measuring {arguments.gds}", flush=True)
        fingers = measure(arguments.gds, arguments.cell)
        netlist = pathlib.Path(arguments.netlist)
        if not netlist.is_file():
            raise DiffusionError(f"no netlist at {netlist}")
        text = netlist.read_text()
        lines = read_mos(text, arguments.cell)
        matches, spare = match(fingers, lines)
    except DiffusionError as error:
        print(f"diffusion ends: {error}", file=sys.stderr)
        return 1
    out = pathlib.Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(annotate(text, matches))
    print(f"diffusion ends: {len(fingers)} drawn fingers, {len(matches)} MOS lines matched, "
          f"{len(spare)} dummy fingers without a line")

    # Name the matched groups where the netlist has them all
    try:
        found = groups(lines)
    except DiffusionError as error:
        print(f"diffusion ends: no group column, because {error}")
        found = None
    print("\n".join(table(matches, found)))
    print(f"diffusion ends: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
