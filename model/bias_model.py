# Output current model
import dataclasses
import json
import math

TARGET_UA = 10.0
TRIM_TEMP = 27.0
TRIM_VDD = 1.8
BITS = 5
CODES = range(2 ** BITS)


@dataclasses.dataclass(frozen=True)
class Parameters:
    corner: str
    fixed_units: int
    segment_units: tuple
    unit_ohm: float
    unit_drift: tuple
    switch_ohm: tuple
    switch_threshold: float
    switch_drift: tuple
    reference_ohm: float
    reference_ua: float
    exponent: float
    exponent_drift: tuple
    curvature: float
    curvature_drift: tuple
    core_drift: tuple
    ratio: float
    ratio_drift: tuple
    supply_per_v: float
    core_sigma_pct: float
    output_sigma_pct: float

    def __post_init__(self):
        check(self)

    @classmethod
    def from_dict(cls, values):
        names = [field.name for field in dataclasses.fields(cls)]
        if missing := [name for name in names if name not in values]:
            raise ValueError(f"parameters lack {', '.join(missing)}")
        if extra := [name for name in values if name not in names]:
            raise ValueError(f"unknown parameters {', '.join(extra)}")
        converted = {}
        for name in names:
            value = values[name]
            if name == "corner":
                converted[name] = str(value)
            elif name == "fixed_units":
                converted[name] = integer(name, value)
            elif name == "segment_units":
                if not isinstance(value, (list, tuple)):
                    raise ValueError(f"segment_units is not a list of counts: {value!r}")
                converted[name] = tuple(integer(name, item) for item in value)
            elif isinstance(value, (list, tuple)):
                converted[name] = tuple(number(name, item) for item in value)
            else:
                converted[name] = number(name, value)
        return cls(**converted)

    def to_dict(self):
        return dataclasses.asdict(self)


def integer(name, value):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{name} is not a whole number: {value!r}")
    return value


def number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite: {value!r}")
    return float(value)


def check(parameters):
    """Refuse a parameter set that no simulation of this core could give."""
    for name in ("unit_drift", "switch_drift", "exponent_drift", "curvature_drift", "core_drift", "ratio_drift"):
        pair = getattr(parameters, name)
        if not isinstance(pair, tuple) or len(pair) != 2:
            raise ValueError(f"{name} needs two coefficients, got {pair!r}")
    if not isinstance(parameters.switch_ohm, tuple) or len(parameters.switch_ohm) != BITS:
        raise ValueError(f"switch_ohm needs {BITS} values, got {parameters.switch_ohm!r}")
    for name in ("unit_ohm", "reference_ohm", "reference_ua", "ratio"):
        if not getattr(parameters, name) > 0:
            raise ValueError(f"{name} must be positive, got {getattr(parameters, name)!r}")
    if parameters.fixed_units < 1:
        raise ValueError(f"fixed_units must be positive, got {parameters.fixed_units}")
    segments = parameters.segment_units
    if not isinstance(segments, tuple) or len(segments) != BITS or min(segments) < 1:
        raise ValueError(f"segment_units needs {BITS} positive counts, got {parameters.segment_units!r}")
    if not parameters.switch_threshold < TRIM_VDD - 0.5:
        raise ValueError(f"switch_threshold {parameters.switch_threshold!r} leaves the switches off")
    if not -3 < parameters.exponent < -1:
        raise ValueError(f"exponent {parameters.exponent!r} is outside -3 to -1")
    if not (parameters.core_sigma_pct >= 0 and parameters.output_sigma_pct >= 0):
        raise ValueError("sigmas must not be negative")


def load(path):
    with open(path) as file:
        return Parameters.from_dict(json.load(file))


def save(parameters, path):
    with open(path, "w") as file:
        json.dump(parameters.to_dict(), file, indent=1)
        file.write("\n")


def drift(pair, temp):
    """Factor against 27 C, from ln X(T)/X(27) = a dT + b dT^2."""
    first, second = pair
    delta = temp - TRIM_TEMP
    return math.exp(first * delta + second * delta * delta)


def shift(pair, temp):
    """Additive change against 27 C, a dT + b dT^2."""
    first, second = pair
    delta = temp - TRIM_TEMP
    return first * delta + second * delta * delta


def bits_of(code):
    if not (isinstance(code, int) and code in CODES):
        raise ValueError(f"trim code {code!r} is outside 0 to {CODES[-1]}")
    return [code >> bit & 1 for bit in range(BITS)]


def array_ohm(parameters, code, temp=TRIM_TEMP, vdd=TRIM_VDD):
    """Array resistance: units left in the string plus the closed switches."""
    bits = bits_of(code)
    units = parameters.fixed_units + sum(count for count, closed in zip(parameters.segment_units, bits) if not closed)
    unit = parameters.unit_ohm * drift(parameters.unit_drift, temp)

    # switch gates sit at the supply
    drive = (TRIM_VDD - parameters.switch_threshold) / (vdd - parameters.switch_threshold)
    switches = sum(ohm for ohm, closed in zip(parameters.switch_ohm, bits) if closed)
    return units * unit + switches * drive * drift(parameters.switch_drift, temp)


def core_ua(parameters, code, temp=TRIM_TEMP, vdd=TRIM_VDD):
    """Branch current as a power of the array resistance, ln I = ln I0 + n x + c x^2."""
    x = math.log(array_ohm(parameters, code, temp, vdd) / parameters.reference_ohm)
    exponent = parameters.exponent + shift(parameters.exponent_drift, temp)
    curvature = parameters.curvature + shift(parameters.curvature_drift, temp)
    law = math.exp(exponent * x + curvature * x * x)
    return parameters.reference_ua * law * drift(parameters.core_drift, temp)


def output_ua(parameters, code, temp=TRIM_TEMP, vdd=TRIM_VDD):
    """One output into its client: branch current through MP3, dist and a sink."""
    ratio = parameters.ratio * drift(parameters.ratio_drift, temp)
    supply = 1 + parameters.supply_per_v * (vdd - TRIM_VDD)
    return core_ua(parameters, code, temp, vdd) * ratio * supply


def local_exponent(parameters, code, temp=TRIM_TEMP):
    x = math.log(array_ohm(parameters, code, temp) / parameters.reference_ohm)
    exponent = parameters.exponent + shift(parameters.exponent_drift, temp)
    curvature = parameters.curvature + shift(parameters.curvature_drift, temp)
    return exponent + 2 * curvature * x


def tester_code(parameters, target=TARGET_UA):
    """The code whose output at 27 C and 1.8 V lies closest to the target."""
    return min(CODES, key=lambda code: abs(output_ua(parameters, code) - target))


def step_pct(parameters, code):
    """Step to the next code as a share of this code's current, at 27 C."""
    upper = min(code + 1, CODES[-1])
    lower = upper - 1
    return 100 * (output_ua(parameters, upper) / output_ua(parameters, lower) - 1)


@dataclasses.dataclass(frozen=True)
class Prediction:
    code: int
    untrimmed_ua: float
    trimmed_ua: float
    untrimmed_sigma_pct: float
    trimmed_sigma_pct: float
    code_sigma: float


def predict(parameters, temp, vdd, code=None):
    """Currents at a temperature and supply, trimmed at 27 C and 1.8 V."""
    if code is None:
        code = tester_code(parameters)
    step = step_pct(parameters, code)
    die = math.hypot(parameters.core_sigma_pct, parameters.output_sigma_pct)

    # Trimming removes the die's common error down to the code step, and the
    # trimmed output keeps its own mismatch and that of the output on the pad.
    trimmed = math.sqrt(2 * parameters.output_sigma_pct ** 2 + step ** 2 / 12)
    return Prediction(
        code=code,
        untrimmed_ua=output_ua(parameters, 16, temp, vdd),
        trimmed_ua=output_ua(parameters, code, temp, vdd),
        untrimmed_sigma_pct=die,
        trimmed_sigma_pct=trimmed,
        code_sigma=die / step,
    )
