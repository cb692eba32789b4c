# Block simulations for the model
import contextlib
import io
import math
import pathlib
import re
import statistics
import subprocess
import types

from benches.ngspice_part import spice_folder
from cells import ptrim_array, trim_array
from model import bias_model

ROOT = pathlib.Path(__file__).resolve().parents[1]
CLIENT = ROOT / "benches" / "client.sp"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
CORE_CODES = (0, 8, 16, 24, 31)
LAW_CODES = (0, 16, 31)

# code held over temperature
SWEEP = """
alterparam code = {code}
reset
dc temp 0 110 1
let branch = i(vrgnd)
let out = -i(vm)
let ohm = v(ns)/i(vrgnd)
foreach degrees 0 27 55 110
  let value = branch[$degrees]
  echo temp_core_ua_{code}_$degrees = $&value
  let value = out[$degrees]
  echo temp_out_ua_{code}_$degrees = $&value
  let value = ohm[$degrees]
  echo temp_ohm_{code}_$degrees = $&value
end
"""

# Monte Carlo of the blocks, seeds 1 to 20
MISMATCH_SAMPLES = 20
MISMATCH_CODE = 16
NOISE_BAND = (10.0, 1e6)

# trim pins follow a drive node through their drivers' resistance
TRIM_PINS = "\n".join(
    f"etr{bit} tr{bit}d 0 DRIVE 0 {{floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)})}}\n"
    f"rtr{bit} tr{bit}d t{bit} 1k" for bit in range(bias_model.BITS))

# core, reference and one sink on its client
# The plain solver falls back to a transient from the zero-current state, so
# the operating point is guided to the running state.
PART = """
vsup vdd 0 {vdd}
xcore vdd 0 pg pg ns rgnd t0 t1 t2 t3 t4 bias_core
vrgnd rgnd 0 0
.nodeset v(pg)={vdd-0.85} v(xcore.na)=0.82 v(xcore.nb)=0.82 v(ns)=0.12
xdist vdd 0 pg vbn vbc dist
ren en 0 1k
ren_b en_bd en_b 1k
ven_b en_bd 0 {vdd}
vpad pad 0 0.8
xsink vdd 0 vbn vbc en en_b out pad sink
vm out client 0
xcl client vdd client
"""

ARRAY = """
* Drawn array alone
* The core is left unpowered, so M2 is off and the array carries the test
* current alone. The switch gates sit at the drive node.
.param code=0 drive=1.8
vdrive drive 0 {drive}
TRIM_PINS
xcore 0 0 0 0 ns rgnd t0 t1 t2 t3 t4 bias_core
itest 0 ns 10u
vrgnd rgnd 0 0

.control
foreach code CODES
  alterparam code = $code
  reset
  op
  let ohm = v(ns)/i(vrgnd)
  echo array_ohm_$code = $&ohm
end

SWEEPS

alterparam code = 31
reset
dc vdrive 1.62 1.98 0.18
let ohm = v(ns)/i(vrgnd)
let low = ohm[0]
let high = ohm[2]
echo array_ohm_31_drive_low = $&low
echo array_ohm_31_drive_high = $&high
.endc
.end
"""

CORE = """
* Core at several codes, over supply and temperature
.param code=16
TRIM_PINS
PART

.control
foreach code CORE_CODES
  alterparam code = $code
  reset
  op
  let branch = i(vrgnd)
  let out = -i(vm)
  let ohm = v(ns)/i(vrgnd)
  let offset = v(xcore.na) - v(xcore.nb)
  echo core_ua_$code = $&branch
  echo out_ua_$code = $&out
  echo core_ohm_$code = $&ohm
  echo core_offset_$code = $&offset
end

alterparam code = 16
reset
dc vsup 1.62 1.98 0.18
let branch = i(vrgnd)
let out = -i(vm)
let ohm = v(ns)/i(vrgnd)
foreach index 0 2
  let value = branch[$index]
  echo supply_core_ua_$index = $&value
  let value = out[$index]
  echo supply_out_ua_$index = $&value
  let value = ohm[$index]
  echo supply_ohm_$index = $&value
end
TEMPERATURE_SWEEPS
.endc
.end
"""

NOISE = """
* Output noise of one sink
.param code=CODE
TRIM_PINS
PART
vac vdd_ac 0 0 ac 1
rac vdd_ac 0 1
* A current-controlled source turns the output current into a node
* voltage of 1 V per A, and makes no noise of its own.
hout nout 0 vm 1

.control
op
noise v(nout) vac dec 20 BAND_LOW BAND_HIGH 1
setplot noise1
wrdata SPECTRUM onoise_spectrum
setplot noise2
print all
.endc
.end
"""

MISMATCH = """
* One die of the core, reference and two sinks
.param code=CODE
TRIM_PINS
PART
xsink1 vdd 0 vbn vbc en en_b out1 pad sink
vm1 out1 client1 0
xcl1 client1 vdd client

.control
op
let branch = i(vrgnd)
let first = -i(vm)
let second = -i(vm1)
echo mismatch_core_a = $&branch
echo mismatch_out0_a = $&first
echo mismatch_out1_a = $&second
let offset = v(xcore.na) - v(xcore.nb)
echo mismatch_offset = $&offset
.endc
.end
"""


class SimulationError(RuntimeError):
    pass


class Simulator:
    """Writes block decks on the corner's header and netlist and runs ngspice."""

    def __init__(self, header, netlist, folder):
        self.header = pathlib.Path(header).read_text()
        self.netlist = pathlib.Path(netlist).resolve()
        self.folder = spice_folder(pathlib.Path(folder).resolve())

    def header_at(self, temp, vdd, seed=None):
        """The corner's header with the run's own temperature and supply, and its mismatch sample if seeded."""
        header = self.header if seed is None else sampled_header(self.header, seed)
        lines = [line for line in header.splitlines()
                 if not line.lower().startswith((".temp", ".param vdd="))]
        return "\n".join([*lines, f".temp {temp}", f".param vdd={vdd}"]) + "\n"

    def deck(self, title, body, temp, vdd, drive="vdd", seed=None):
        lines = self.header_at(temp, vdd, seed).splitlines()
        head = [f"* {title}", *lines[1:], f".include {self.netlist}", f".include {CLIENT}"]
        return "\n".join(head) + "\n" + body.replace("TRIM_PINS", TRIM_PINS.replace("DRIVE", drive)).replace("PART", PART)

    def run(self, name, text):
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        print(f"model: running {path.name}", flush=True)
        result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder,
                                capture_output=True, text=True, timeout=600)
        (self.folder / f"{name}.log").write_text(result.stdout + result.stderr)
        failed = [line for line in (result.stdout + result.stderr).splitlines()
                  if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
        if result.returncode != 0 or failed:
            raise SimulationError(f"{name}: ngspice exited {result.returncode}: {'; '.join(failed[:3])}")
        return result.stdout


def sampled_header(text, seed):
    """A corner's header as one mismatch sample: the kit's mismatch switched on and the seed set."""
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise ValueError(f"seed must be a positive whole number, got {seed!r}")
    switch = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*\S+\s*$", re.IGNORECASE | re.MULTILINE)
    option = re.compile(r"^(\.options?\b.*?\bseed\s*=\s*)\d+", re.IGNORECASE | re.MULTILINE)
    if len(switch.findall(text)) != 1:
        raise ValueError("header: no single .param MC_MM_SWITCH line to switch the kit's mismatch on")
    if len(option.findall(text)) != 1:
        raise ValueError("header: no single .option line with a seed")
    text = switch.sub(".param MC_MM_SWITCH=1", text)
    return option.sub(lambda match: f"{match[1]}{seed}", text)


def read_figures(text, names):
    """The last value printed as 'name = number' for each name; a missing or garbled one raises."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in names:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise ValueError(f"{match[1]} is not a number: {line.strip()!r}") from None
    if missing := [name for name in names if name not in found]:
        raise ValueError(f"no value for {', '.join(missing[:5])}")
    if bad := [name for name in names if not math.isfinite(found[name])]:
        raise ValueError(f"no finite value for {', '.join(bad)}")
    return found


def quadratic(low, middle, high, low_x=0.0, middle_x=27.0, high_x=110.0):
    """Coefficients a, b of ln(y/y_middle) = a d + b d^2 with d = x - middle_x."""
    first, second = math.log(low / middle), math.log(high / middle)
    low_d, high_d = low_x - middle_x, high_x - middle_x
    b = (second / high_d - first / low_d) / (high_d - low_d)
    a = first / low_d - b * low_d
    return a, b


def additive(low, middle, high, low_x=0.0, middle_x=27.0, high_x=110.0):
    """Coefficients a, b of y - y_middle = a d + b d^2 with d = x - middle_x."""
    return quadratic(math.exp(low - middle), 1.0, math.exp(high - middle), low_x, middle_x, high_x)


def solve(rows, values):
    """Three linear equations by Cramer's rule."""
    def determinant(m):
        return (m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1]) - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
                + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]))
    whole = determinant(rows)
    if abs(whole) < 1e-15:
        raise ValueError("the three codes give no power law")
    return [determinant([[*row[:k], value, *row[k + 1:]] for row, value in zip(rows, values)]) / whole for k in range(3)]


# Temperature sweep of the array at one code
ARRAY_SWEEP = """
alterparam code = {code}
reset
dc temp 0 110 1
let ohm = v(ns)/i(vrgnd)
foreach degrees 0 27 55 110
  let value = ohm[$degrees]
  echo array_ohm_{code}_temp_$degrees = $&value
end
"""


def array(simulator):
    """Unit and switch resistances of the drawn array, at 27 C."""
    fixed, segments = array_units()
    codes = " ".join(str(code) for code in bias_model.CODES)
    sweeps = "".join(ARRAY_SWEEP.format(code=code) for code in (0, 31))
    control = ARRAY.replace("CODES", codes).replace("SWEEPS", sweeps)
    text = simulator.run("array", simulator.deck("Trim array", control, 27, 1.8, drive="drive"))
    names = [f"array_ohm_{code}" for code in bias_model.CODES]
    names += [f"array_ohm_{code}_temp_{temp}" for code in (0, 31) for temp in (0, 27, 55, 110)]
    names += ["array_ohm_31_drive_low", "array_ohm_31_drive_high"]
    values = read_figures(text, names)
    return array_fit(values, fixed, segments, "array"), values


def array_fit(values, fixed, segments, prefix):
    """Unit, switches and their terms from an array's readings at every code, over temperature and drive."""
    ohm = [values[f"{prefix}_ohm_{code}"] for code in bias_model.CODES]

    # unit from code 0, each switch from the code that closes it alone
    unit = ohm[0] / (fixed + sum(segments))
    switches = tuple(ohm[2 ** bit] - ohm[0] + segments[bit] * unit for bit in range(bias_model.BITS))

    # unit drift from code 0, switch drift from what code 31 adds to its units
    unit_drift = quadratic(*(values[f"{prefix}_ohm_0_temp_{temp}"] for temp in (0, 27, 110)))

    def closed(temp):
        return values[f"{prefix}_ohm_31_temp_{temp}"] - fixed * unit * bias_model.drift(unit_drift, temp)
    switch_drift = quadratic(closed(0), closed(27), closed(110))

    # gate threshold from the closed switches at the low drive
    # R_on(V) = R_on(1.8)(1.8 - Vt)/(V - Vt), so k = R_on(1.62)/R_on(1.8) gives Vt.
    ratio = (values[f"{prefix}_ohm_31_drive_low"] - fixed * unit) / closed(27)
    threshold = (1.8 - 1.62 * ratio) / (1 - ratio)
    return {
        "fixed_units": fixed,
        "segment_units": segments,
        "unit_ohm": unit,
        "unit_drift": unit_drift,
        "switch_ohm": switches,
        "switch_threshold": threshold,
        "switch_drift": switch_drift,
    }


def array_units():
    """Fixed and segment unit counts, from the array's own generator."""
    with contextlib.redirect_stdout(io.StringIO()):
        text = trim_array.netlist()
    fixed, segments = count_units(text, trim_array.STRIPES)
    if fixed != trim_array.FIXED_UNITS:
        raise ValueError(f"the generator writes {fixed} fixed units, not its FIXED_UNITS of {trim_array.FIXED_UNITS}")
    return fixed, segments


def count_units(text, stripes):
    """Units of the fixed string (xrfK) and of each bit's segment (xrsB_K), each unit a group of stripes."""
    names = [line.split()[0] for line in text.splitlines() if re.match(r"xr[fs]", line)]
    fixed = len([name for name in names if name.startswith("xrf")])
    segments = [len([name for name in names if name.startswith(f"xrs{bit}_")]) for bit in range(bias_model.BITS)]
    if fixed == 0 or 0 in segments:
        raise ValueError(f"the array netlist lacks units: {fixed} fixed, segments {segments}")
    if any(count % stripes for count in [fixed, *segments]):
        raise ValueError(f"the array netlist's resistors are not whole units of {stripes} stripes")
    return fixed // stripes, tuple(count // stripes for count in segments)


def core(simulator):
    """Power law, drift, mirror ratio and supply term from the running core."""
    codes = " ".join(str(code) for code in CORE_CODES)
    sweeps = "".join(SWEEP.format(code=code) for code in LAW_CODES)
    body = CORE.replace("CORE_CODES", codes).replace("TEMPERATURE_SWEEPS", sweeps)
    text = simulator.run("core", simulator.deck("Core", body, 27, 1.8))
    names = [f"{kind}_{code}" for code in CORE_CODES for kind in ("core_ua", "out_ua", "core_ohm", "core_offset")]
    names += [f"supply_{kind}_{index}" for index in (0, 2) for kind in ("core_ua", "out_ua", "ohm")]
    names += [f"temp_{kind}_{code}_{temp}" for code in LAW_CODES for temp in (0, 27, 55, 110)
              for kind in ("core_ua", "out_ua", "ohm")]
    values = read_figures(text, names)
    for code in CORE_CODES:
        if not values[f"core_ua_{code}"] > 0 or abs(values[f"core_offset_{code}"]) > 5e-3:
            raise SimulationError(f"core: not in the running state at code {code}")

    # power law through codes 0, 16 and 31 at each temperature
    reference_ohm, reference = values["core_ohm_16"], values["core_ua_16"]
    laws = {temp: solve([[1, math.log(values[f"temp_ohm_{code}_{temp}"] / reference_ohm),
                          math.log(values[f"temp_ohm_{code}_{temp}"] / reference_ohm) ** 2] for code in LAW_CODES],
                        [math.log(values[f"temp_core_ua_{code}_{temp}"] / reference) for code in LAW_CODES])
            for temp in (0, 27, 110)}
    level, exponent, curvature = laws[27]

    def law(ohm):
        x = math.log(ohm / reference_ohm)
        return reference * math.exp(exponent * x + curvature * x * x)

    # mirror and sink ratio, and its drift
    ratios = [values[f"temp_out_ua_16_{temp}"] / values[f"temp_core_ua_16_{temp}"] for temp in (0, 27, 110)]

    # supply term beyond the switches' on-resistance
    def rest(index):
        return values[f"supply_out_ua_{index}"] / law(values[f"supply_ohm_{index}"])
    supply_per_v = (rest(2) / rest(0) - 1) / (1.98 - 1.62)
    return {
        "reference_ohm": reference_ohm,
        "reference_ua": reference * 1e6,
        "exponent": exponent,
        "exponent_drift": additive(*(laws[temp][1] for temp in (0, 27, 110))),
        "curvature": curvature,
        "curvature_drift": additive(*(laws[temp][2] for temp in (0, 27, 110))),
        "core_drift": quadratic(*(math.exp(laws[temp][0] - level) for temp in (0, 27, 110))),
        "ratio": ratios[1],
        "ratio_drift": quadratic(*ratios),
        "supply_per_v": supply_per_v,
    }, values


def mismatch(simulator, nominal_ua, samples=MISMATCH_SAMPLES):
    """Core and output sigmas from one die a seed, seeds 1 to samples, at 27 C and 1.8 V."""
    names = ["mismatch_core_a", "mismatch_out0_a", "mismatch_out1_a", "mismatch_offset"]
    body = MISMATCH.replace("CODE", str(MISMATCH_CODE))
    dies = []
    for seed in range(1, samples + 1):
        text = simulator.run(f"mismatch_{seed}", simulator.deck(f"Mismatch sample {seed}", body, 27, 1.8, seed=seed))
        values = read_figures(text, names)
        # a die far from the nominal current has settled in another state
        if abs(1e6 * values["mismatch_core_a"] / nominal_ua - 1) > 0.3 or abs(values["mismatch_offset"]) > 0.02:
            raise SimulationError(f"mismatch: sample {seed} is not in the running state")
        dies.append({"core": values["mismatch_core_a"], "first": values["mismatch_out0_a"],
                     "second": values["mismatch_out1_a"]})
    return mismatch_sigmas(dies)


def mismatch_sigmas(dies):
    """Sigma of the core current, and of the difference between two sinks over their mean divided by sqrt(2), in %."""
    if len(dies) < 2:
        raise ValueError(f"a sigma needs two samples or more, got {len(dies)}")
    for index, die in enumerate(dies):
        if not all(die[name] > 0 for name in ("core", "first", "second")):
            raise ValueError(f"sample {index + 1} has a current that is not positive: {die}")
    core = [die["core"] for die in dies]
    differences = [(die["first"] - die["second"]) / ((die["first"] + die["second"]) / 2) for die in dies]
    core_sigma = 100 * statistics.stdev(core) / statistics.fmean(core)
    output_sigma = 100 * statistics.stdev(differences) / math.sqrt(2)

    # identical samples mean that the kit's mismatch never reached the devices
    if core_sigma == 0 or output_sigma == 0:
        raise ValueError("the samples do not differ, so the kit's mismatch was not applied")
    return {"core_sigma_pct": core_sigma, "output_sigma_pct": output_sigma}


def extract(simulator, corner, samples=MISMATCH_SAMPLES):
    """Every model parameter of one process corner, from its block simulations."""
    array_values, _ = array(simulator)
    core_values, _ = core(simulator)
    sigmas = mismatch(simulator, core_values["reference_ua"], samples)
    return bias_model.Parameters.from_dict({"corner": corner, **array_values, **core_values, **sigmas})


def noise(simulator, code, temp, vdd, band=NOISE_BAND):
    """Output noise of one sink from .noise at one code, temperature and supply."""
    body = NOISE.replace("CODE", str(code)).replace("BAND_LOW", f"{band[0]:g}").replace("BAND_HIGH", f"{band[1]:g}")
    body = body.replace("SPECTRUM", "noise_spectrum.txt")
    text = simulator.run("noise", simulator.deck("Output noise", body, temp, vdd))
    return noise_figures(text, read_spectrum(simulator.folder / "noise_spectrum.txt"))


def read_spectrum(path):
    """Frequency and density columns of a wrdata file."""
    rows = []
    for line in pathlib.Path(path).read_text().splitlines():
        if line.strip():
            try:
                rows.append([float(word) for word in line.split()[:2]])
            except ValueError:
                raise ValueError(f"{path}: garbled line {line.strip()!r}") from None
    if len(rows) < 2 or any(len(row) != 2 for row in rows):
        raise ValueError(f"{path}: no spectrum")
    return [row[0] for row in rows], [row[1] for row in rows]


def noise_figures(text, spectrum):
    """Density at 1 kHz, total, the poly resistors' share and the decade that holds most of the power."""
    frequency, density = spectrum

    # density at 1 kHz, interpolated in log frequency
    if not frequency[0] <= 1e3 <= frequency[-1]:
        raise ValueError(f"the spectrum from {frequency[0]:g} to {frequency[-1]:g} Hz does not hold 1 kHz")
    index = next(k for k, f in enumerate(frequency) if f >= 1e3)
    if frequency[index] == 1e3 or index == 0:
        at_1k = density[index]
    else:
        share = math.log(1e3 / frequency[index - 1]) / math.log(frequency[index] / frequency[index - 1])
        at_1k = density[index - 1] * (density[index] / density[index - 1]) ** share

    # contributions are rms, so they add in squares
    total = read_figures(text, ["onoise_total"])["onoise_total"]
    resistors = contributions(text, "")
    if not resistors:
        raise ValueError("noise: ngspice lists no res_high_po contribution, so the resistors' share can't be given")
    flicker = contributions(text, "_1overf")
    if len(flicker) != len(resistors):
        raise ValueError(f"noise: {len(flicker)} flicker terms listed for {len(resistors)} res_high_po contributions")
    resistor_power = sum(value ** 2 for value in resistors)

    # compare the spectrum's own integral with ngspice's total
    decades = decade_power(frequency, density)
    power = sum(decades.values())
    if not math.isclose(math.sqrt(power), total, rel_tol=0.01):
        raise ValueError(f"noise: the spectrum integrates to {math.sqrt(power):.4g}, ngspice's total is {total:.4g}")
    largest = max(decades, key=decades.get)
    return {"density_pa": at_1k * 1e12, "total_na": total * 1e9,
            "resistor_share_pct": 100 * resistor_power / total ** 2,
            "resistor_flicker_pct": 100 * sum(value ** 2 for value in flicker) / resistor_power,
            "resistors": len(resistors), "decade_hz": largest, "decade_share_pct": 100 * decades[largest] / power}


def contributions(text, suffix):
    """Integrated noise of each poly resistor body and head that ngspice lists, with the given term suffix."""
    pattern = rf"^onoise_total_r\.\S+\.r(?:body|head){suffix}\s*=\s*(\S+)$"
    return [float(match[1]) for match in re.finditer(pattern, text, re.MULTILINE)]


def decade_power(frequency, density):
    """Noise power in each decade, by its lower edge, taking the density as a power of frequency between points."""
    if any(high <= low for low, high in zip(frequency, frequency[1:])) or frequency[0] <= 0:
        raise ValueError("the spectrum's frequencies do not rise")
    decades = {}
    for low, high, low_density, high_density in zip(frequency, frequency[1:], density, density[1:]):
        ratio = high / low
        if low_density <= 0 or high_density <= 0:
            power = (low_density ** 2 + high_density ** 2) / 2 * (high - low)
        else:
            slope = 2 * math.log(high_density / low_density) / math.log(ratio)
            if abs(slope + 1) < 1e-9:
                power = low_density ** 2 * low * math.log(ratio)
            else:
                power = low_density ** 2 * low * (ratio ** (slope + 1) - 1) / (slope + 1)
        edge = 10.0 ** math.floor(math.log10(math.sqrt(low * high)))
        decades[edge] = decades.get(edge, 0.0) + power
    return decades


# PTAT output
FIT_TEMPS = (0, 27, 110)
PTAT_LAW_CODES = (0, 16, 31)
PTAT_SUPPLIES = (1.62, 1.98)

# PTAT trim pins, like the constant-gm ones, on their own code
PTAT_PINS = "\n".join(
    f"ept{bit} pt{bit}d 0 DRIVE 0 {{floor(ptrim/{2 ** bit})-2*floor(ptrim/{2 ** (bit + 1)})}}\n"
    f"rpt{bit} pt{bit}d pt{bit} 1k" for bit in range(bias_model.BITS))

PTAT_ARRAY = """
* PTAT array alone
* The array carries the ideal dVeb on a copy of Q2. A current-controlled
* source feeds the copy with the array's own current and a follower holds the
* array's lower end at the copy's emitter, so the switches sit at the emitter
* level of the running core.
.param ptrim=0 drive=1.8
vdrive drive 0 {drive}
PTAT_PINS
xarray top meter pt0 pt1 pt2 pt3 pt4 0 ptrim_array
vrp meter bot 0
brp top bot v = SLOPE*(temper+KELVIN)
ebot bot 0 emitter 0 1
fq2 0 emitter vrp 1
EMITTERS

.control
foreach ptrim CODES
  alterparam ptrim = $ptrim
  reset
  op
  let ohm = (v(top)-v(bot))/i(vrp)
  echo ptat_array_ohm_$ptrim = $&ohm
end
POINTS
alterparam ptrim = 31
reset
alter vdrive dc=1.62
op
let ohm = (v(top)-v(bot))/i(vrp)
echo ptat_array_ohm_31_drive_low = $&ohm
alter vdrive dc=1.98
op
let ohm = (v(top)-v(bot))/i(vrp)
echo ptat_array_ohm_31_drive_high = $&ohm
.endc
.end
"""

PTAT_ARRAY_POINT = """
option temp={temp}
op
let ohm = (v(top)-v(bot))/i(vrp)
echo ptat_array_ohm_{code}_temp_{temp} = $&ohm
"""

PTAT = """
* PTAT core with distp, a sink and the constant-gm core
.param code=CORE_CODE ptrim=16
TRIM_PINS
PTAT_PINS
PART
xptat vdd 0 pgp pt0 pt1 pt2 pt3 pt4 ptat_core
xdistp vdd 0 pgp pg vbnp vbcp distp
xsinkp vdd 0 vbnp vbcp en en_b outp pad sink
vmp outp clientp 0
xclp clientp vdd client

* distp's two shares alone, each drain held at the reference's level
* Both cascode pins sit at vss, so the reference diode carries nothing and
* each follower takes the pfet copies' current alone.
xcopy vdd 0 pgp vdd copyn 0 distp
ecopy copyn 0 vbnp 0 1
xshare vdd 0 vdd pg sharen 0 distp
eshare sharen 0 vbnp 0 1
.nodeset v(pgp)={vdd-0.75} v(xptat.xgen.ea)=0.68 v(xptat.xgen.eb)=0.68 v(xptat.xgen.nd)=0.7

.control
POINTS
.endc
.end
"""

PTAT_POINT = """
op
let value = v(xptat.xgen.eb) - v(xptat.xgen.e2)
echo ptat_rp_v_{label} = $&value
let value = v(xptat.xgen.ea) - v(xptat.xgen.eb)
echo ptat_ota_v_{label} = $&value
let value = -i(vmp)
echo ptat_out_a_{label} = $&value
let value = i(ecopy)
echo ptat_copy_a_{label} = $&value
let value = i(eshare)
echo ptat_share_a_{label} = $&value
let value = i(vrgnd)
echo ptat_core_a_{label} = $&value
let value = v(xcore.na) - v(xcore.nb)
echo ptat_core_offset_{label} = $&value
"""
PTAT_KINDS = ("rp_v", "ota_v", "out_a", "copy_a", "share_a", "core_a", "core_offset")


def ptrim_units():
    """Fixed and segment unit counts, from the PTAT array's own generator."""
    with contextlib.redirect_stdout(io.StringIO()):
        text = ptrim_array.netlist()
    fixed, segments = count_units(text, 1)
    if fixed != ptrim_array.FIXED_UNITS:
        raise ValueError(f"the generator writes {fixed} fixed units, not its FIXED_UNITS of {ptrim_array.FIXED_UNITS}")
    return fixed, segments


def emitter_units(text):
    """Q1's and Q2's unit counts and the pnp's name, from ptat_gen in a netlist."""
    match = re.search(r"^\.subckt\s+ptat_gen\b(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise ValueError("the netlist holds no ptat_gen")
    emitters = {}
    models = set()
    for line in match[1].splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        names = [word for word in words[1:] if "=" not in word]
        if "pnp" not in names[-1].lower():
            continue
        if len(names) != 4:
            raise ValueError(f"ptat_gen: a pnp without three pins: {line.strip()!r}")
        units = 1
        for word in words[1:]:
            key, _, value = word.partition("=")
            if key.lower() in ("m", "mult"):
                units = int(value)
        emitters[names[2]] = emitters.get(names[2], 0) + units
        models.add(names[3])
    if len(emitters) != 2 or len(models) != 1:
        raise ValueError(f"ptat_gen: no pair of emitters of one pnp, got {emitters} of {sorted(models)}")
    single, multiple = sorted(emitters.values())
    if multiple % single:
        raise ValueError(f"ptat_gen: emitters of {single} and {multiple} units give no whole ratio")
    return single, multiple, models.pop()


def ptat_array(simulator, units, ratio, model):
    """Unit and switch resistances of the PTAT array, on a copy of Q2 of the given units."""
    fixed, segments = ptrim_units()
    slope = bias_model.BOLTZMANN / bias_model.CHARGE * math.log(ratio)
    copies = "\n".join(f"xq2_{index + 1} 0 0 emitter {model}" for index in range(units))
    points = "".join(f"alterparam ptrim = {code}\nreset\n" + "".join(
        PTAT_ARRAY_POINT.format(code=code, temp=temp) for temp in (0, 27, 55, 110)) for code in (0, 31))
    body = (PTAT_ARRAY.replace("PTAT_PINS", PTAT_PINS.replace("DRIVE", "drive")).replace("SLOPE", f"{slope:.9e}")
            .replace("KELVIN", f"{bias_model.KELVIN}").replace("EMITTERS", copies)
            .replace("CODES", " ".join(str(code) for code in bias_model.CODES)).replace("POINTS", points))
    text = simulator.run("ptat_array", simulator.deck("PTAT trim array", body, 27, 1.8))
    names = [f"ptat_array_ohm_{code}" for code in bias_model.CODES]
    names += [f"ptat_array_ohm_{code}_temp_{temp}" for code in (0, 31) for temp in (0, 27, 55, 110)]
    names += ["ptat_array_ohm_31_drive_low", "ptat_array_ohm_31_drive_high"]
    values = read_figures(text, names)
    if not all(values[name] > 0 for name in names):
        raise SimulationError("ptat_array: a resistance that is not positive")
    return array_fit(values, fixed, segments, "ptat_array"), values


def ptat_core(simulator, array_values, ratio, core_parameters, core_code):
    """PTAT offset, distp's copies and share, and its ratio into a sink, from the running cores."""
    # code 16 runs last, so that the supply points follow it
    points = ""
    for code in sorted(PTAT_LAW_CODES, key=lambda code: code == 16):
        points += f"alterparam ptrim = {code}\nreset\n"
        for temp in FIT_TEMPS:
            points += f"option temp={temp}\n" + PTAT_POINT.format(label=f"{code}_{temp}")
    points += "option temp=27\n"
    for index, vdd in enumerate(PTAT_SUPPLIES):
        points += f"alter vsup dc={vdd}\n" + PTAT_POINT.format(label=f"16_v{index}")
    body = (PTAT.replace("PTAT_PINS", PTAT_PINS.replace("DRIVE", "vdd")).replace("CORE_CODE", str(core_code))
            .replace("POINTS", points))
    text = simulator.run("ptat", simulator.deck("PTAT core", body, 27, 1.8))
    values = read_figures(text, [f"ptat_{kind}_{label}" for label in ptat_labels() for kind in PTAT_KINDS])
    return ptat_fit(values, array_values, ratio, core_parameters, core_code), values


def ptat_labels():
    """Each reading of the PTAT deck by its code and temperature, and code 16 at each supply, with its temperature."""
    labels = {f"{code}_{temp}": temp for code in PTAT_LAW_CODES for temp in FIT_TEMPS}
    labels.update({f"16_v{index}": 27 for index in range(len(PTAT_SUPPLIES))})
    return labels


def ptat_fit(values, array_values, ratio, core_parameters, core_code):
    """The PTAT law's parameters from the readings of the running cores."""
    def ideal(temp):
        return bias_model.thermal_voltage(temp) * math.log(ratio)

    # a reading far from dVeb across Rp, or with the inputs apart, comes from a core that is not running
    for label, temp in ptat_labels().items():
        currents = [values[f"ptat_{kind}_{label}"] for kind in ("out_a", "copy_a", "share_a", "core_a")]
        if (min(currents) <= 0 or abs(values[f"ptat_ota_v_{label}"]) > 5e-3
                or abs(values[f"ptat_core_offset_{label}"]) > 5e-3
                or not 0.8 < values[f"ptat_rp_v_{label}"] / ideal(temp) < 1.2):
            raise SimulationError(f"ptat: not in the running state at {label}")
    array = types.SimpleNamespace(**array_values)

    # offset from what Rp carries beyond the ideal dVeb, at code 16
    offsets = [values[f"ptat_rp_v_16_{temp}"] - ideal(temp) for temp in FIT_TEMPS]

    # distp's copies of the branch and its share of the constant-gm branch
    branch = [values[f"ptat_rp_v_16_{temp}"] / bias_model.array_ohm(array, 16, temp) for temp in FIT_TEMPS]
    gains = [values[f"ptat_copy_a_16_{temp}"] / current for temp, current in zip(FIT_TEMPS, branch)]
    shares = [values[f"ptat_share_a_16_{temp}"] / values[f"ptat_core_a_16_{temp}"] for temp in FIT_TEMPS]

    # sink against the reference, a power of the reference at each temperature
    def reference(label):
        return 1e6 * (values[f"ptat_copy_a_{label}"] + values[f"ptat_share_a_{label}"])

    def sink_ratio(label):
        return 1e6 * values[f"ptat_out_a_{label}"] / reference(label)
    reference_ua = reference("16_27")
    exponents = [math.log(sink_ratio(f"31_{temp}") / sink_ratio(f"0_{temp}"))
                 / math.log(reference(f"31_{temp}") / reference(f"0_{temp}")) for temp in FIT_TEMPS]
    levels = [sink_ratio(f"16_{temp}") * (reference(f"16_{temp}") / reference_ua) ** -exponent
              for temp, exponent in zip(FIT_TEMPS, exponents)]
    fitted = {
        "emitter_ratio": ratio,
        **array_values,
        "offset_v": offsets[1],
        "offset_drift": additive(*offsets),
        "copy_gain": gains[1],
        "copy_drift": quadratic(*gains),
        "share": shares[1],
        "share_drift": quadratic(*shares),
        "reference_ua": reference_ua,
        "ratio": levels[1],
        "ratio_drift": quadratic(*levels),
        "ratio_exponent": exponents[1],
        "ratio_exponent_drift": additive(*exponents),
        "supply_per_v": 0.0,
    }

    # supply term beyond the switches and the constant-gm share
    flat = bias_model.PtatParameters.from_dict({"corner": "fit", **fitted})

    def rest(index):
        model_ua = bias_model.ptat_output_ua(flat, core_parameters, 16, core_code, 27, PTAT_SUPPLIES[index])
        return 1e6 * values[f"ptat_out_a_16_v{index}"] / model_ua

    # rest(v) = c (1 + s (v - 1.8)) at both supplies, solved for s
    low, high = (vdd - bias_model.TRIM_VDD for vdd in PTAT_SUPPLIES)
    quotient = rest(1) / rest(0)
    fitted["supply_per_v"] = (quotient - 1) / (high - quotient * low)
    return fitted


def extract_ptat(simulator, corner, core_parameters, core_code):
    """Every PTAT parameter of one process corner, with the constant-gm array at core_code."""
    single, multiple, model = emitter_units(pathlib.Path(simulator.netlist).read_text())
    array_values, _ = ptat_array(simulator, multiple, multiple // single, model)
    law, values = ptat_core(simulator, array_values, multiple // single, core_parameters, core_code)
    return bias_model.PtatParameters.from_dict({"corner": corner, **law}), values
