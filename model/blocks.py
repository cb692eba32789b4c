# Block simulations for the model
import math
import pathlib
import re
import subprocess

from model import bias_model

ROOT = pathlib.Path(__file__).resolve().parents[1]
CLIENT = ROOT / "benches" / "client.sp"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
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

# Mismatch sigmas in percent, the core's from make montecarlo (code 16, 30
# dies) and the output's as the worst of the mismatch row at every corner.
# They are recorded because a Monte Carlo of its own would cost this bench
# minutes at each corner.
RECORDED_SIGMA = {
    "tt": {"core_sigma_pct": 1.149, "output_sigma_pct": 0.512},
    "slow_cold": {"core_sigma_pct": 1.131, "output_sigma_pct": 0.512},
    "fast_hot": {"core_sigma_pct": 1.138, "output_sigma_pct": 0.512},
}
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


class SimulationError(RuntimeError):
    pass


class Simulator:
    """Writes block decks on the corner's header and netlist and runs ngspice."""

    def __init__(self, header, netlist, folder):
        self.header = pathlib.Path(header).read_text()
        self.netlist = pathlib.Path(netlist).resolve()
        self.folder = pathlib.Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)

    def header_at(self, temp, vdd):
        """The corner's header with the run's own temperature and supply."""
        lines = [line for line in self.header.splitlines()
                 if not line.lower().startswith((".temp", ".param vdd="))]
        return "\n".join([*lines, f".temp {temp}", f".param vdd={vdd}"]) + "\n"

    def deck(self, title, body, temp, vdd, drive="vdd"):
        lines = self.header_at(temp, vdd).splitlines()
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
    from_writer = fixed_units()
    codes = " ".join(str(code) for code in bias_model.CODES)
    sweeps = "".join(ARRAY_SWEEP.format(code=code) for code in (0, 31))
    control = ARRAY.replace("CODES", codes).replace("SWEEPS", sweeps)
    text = simulator.run("array", simulator.deck("Trim array", control, 27, 1.8, drive="drive"))
    names = [f"array_ohm_{code}" for code in bias_model.CODES]
    names += [f"array_ohm_{code}_temp_{temp}" for code in (0, 31) for temp in (0, 27, 55, 110)]
    names += ["array_ohm_31_drive_low", "array_ohm_31_drive_high"]
    values = read_figures(text, names)
    ohm = [values[f"array_ohm_{code}"] for code in bias_model.CODES]

    # unit from code 0, each switch from the code that closes it alone
    total_units = from_writer + 2 ** bias_model.BITS - 1
    unit = ohm[0] / total_units
    switches = tuple(ohm[2 ** bit] - ohm[0] + 2 ** bit * unit for bit in range(bias_model.BITS))

    # unit drift from code 0, switch drift from what code 31 adds to its units
    unit_drift = quadratic(*(values[f"array_ohm_0_temp_{temp}"] for temp in (0, 27, 110)))

    def closed(temp):
        return values[f"array_ohm_31_temp_{temp}"] - from_writer * unit * bias_model.drift(unit_drift, temp)
    switch_drift = quadratic(closed(0), closed(27), closed(110))

    # gate threshold from the closed switches at the low drive
    # R_on(V) = R_on(1.8)(1.8 - Vt)/(V - Vt), so k = R_on(1.62)/R_on(1.8) gives Vt.
    ratio = (values["array_ohm_31_drive_low"] - from_writer * unit) / closed(27)
    threshold = (1.8 - 1.62 * ratio) / (1 - ratio)
    return {
        "fixed_units": from_writer,
        "unit_ohm": unit,
        "unit_drift": unit_drift,
        "switch_ohm": switches,
        "switch_threshold": threshold,
        "switch_drift": switch_drift,
    }, values


def fixed_units():
    """The fixed string's unit count, from the array's own generator."""
    text = (ROOT / "cells" / "trim_array.py").read_text()
    match = re.search(r"^FIXED_UNITS\s*=\s*(\d+)", text, re.MULTILINE)
    if not match:
        raise ValueError("cells/trim_array.py gives no FIXED_UNITS")
    return int(match[1])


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


def extract(simulator, corner):
    """Every model parameter of one process corner, from its block simulations."""
    array_values, _ = array(simulator)
    core_values, _ = core(simulator)
    if corner not in RECORDED_SIGMA:
        raise ValueError(f"no recorded mismatch for corner {corner}")
    sigmas = RECORDED_SIGMA[corner]
    return bias_model.Parameters.from_dict({"corner": corner, **array_values, **core_values, **sigmas})


def noise(simulator, code, temp, vdd, band=NOISE_BAND):
    """Output noise of one sink from .noise: density at 1 kHz, integral, resistors' share."""
    body = NOISE.replace("CODE", str(code)).replace("BAND_LOW", f"{band[0]:g}").replace("BAND_HIGH", f"{band[1]:g}")
    body = body.replace("SPECTRUM", "noise_spectrum.txt")
    text = simulator.run("noise", simulator.deck("Output noise", body, temp, vdd))

    # density at 1 kHz, interpolated in log frequency
    rows = [[float(word) for word in line.split()] for line in
            (simulator.folder / "noise_spectrum.txt").read_text().splitlines() if line.strip()]
    frequency = [row[0] for row in rows]
    density = [row[1] for row in rows]
    index = next(k for k, f in enumerate(frequency) if f >= 1e3)
    if frequency[index] == 1e3 or index == 0:
        at_1k = density[index]
    else:
        share = math.log(1e3 / frequency[index - 1]) / math.log(frequency[index] / frequency[index - 1])
        at_1k = density[index - 1] * (density[index] / density[index - 1]) ** share

    # contributions are rms, so they add in squares
    total = read_figures(text, ["onoise_total"])["onoise_total"]
    resistors = [float(match[1]) for match in
                 re.finditer(r"^onoise_total_r\.\S+\.r(?:body|head)\s*=\s*(\S+)$", text, re.MULTILINE)]
    if not resistors:
        raise SimulationError("noise: no resistor contribution listed")
    resistor_share = 100 * sum(value ** 2 for value in resistors) / total ** 2
    return {"density_pa": at_1k * 1e12, "total_na": total * 1e9, "resistor_share_pct": resistor_share,
            "resistors": len(resistors)}
