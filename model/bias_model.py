# Output current model
import dataclasses
import json
import math

TARGET_UA = 10.0
TRIM_TEMP = 27.0
TRIM_VDD = 1.8
LOWEST_VDD = 1.62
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
        return cls(**converted(cls, values))

    def to_dict(self):
        return dataclasses.asdict(self)


def converted(cls, values):
    """Field values of a parameter class, each checked for its kind."""
    names = [field.name for field in dataclasses.fields(cls)]
    if missing := [name for name in names if name not in values]:
        raise ValueError(f"parameters lack {', '.join(missing)}")
    if extra := [name for name in values if name not in names]:
        raise ValueError(f"unknown parameters {', '.join(extra)}")
    result = {}
    for name in names:
        value = values[name]
        if name == "corner":
            result[name] = str(value)
        elif name in ("fixed_units", "emitter_ratio"):
            result[name] = integer(name, value)
        elif name == "segment_units":
            if not isinstance(value, (list, tuple)):
                raise ValueError(f"segment_units is not a list of counts: {value!r}")
            result[name] = tuple(integer(name, item) for item in value)
        elif isinstance(value, (list, tuple)):
            result[name] = tuple(number(name, item) for item in value)
        else:
            result[name] = number(name, value)
    return result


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


def check_pairs(parameters, names):
    for name in names:
        pair = getattr(parameters, name)
        if not isinstance(pair, tuple) or len(pair) != 2:
            raise ValueError(f"{name} needs two coefficients, got {pair!r}")


def check_positive(parameters, names):
    for name in names:
        if not getattr(parameters, name) > 0:
            raise ValueError(f"{name} must be positive, got {getattr(parameters, name)!r}")


def check_array(parameters, ceiling):
    """Refuse a trim array that no generator of ours writes, or whose switches need a threshold over the ceiling."""
    check_pairs(parameters, ("unit_drift", "switch_drift"))
    check_positive(parameters, ("unit_ohm",))
    if not isinstance(parameters.switch_ohm, tuple) or len(parameters.switch_ohm) != BITS:
        raise ValueError(f"switch_ohm needs {BITS} values, got {parameters.switch_ohm!r}")
    if parameters.fixed_units < 1:
        raise ValueError(f"fixed_units must be positive, got {parameters.fixed_units}")
    segments = parameters.segment_units
    if not isinstance(segments, tuple) or len(segments) != BITS or min(segments) < 1:
        raise ValueError(f"segment_units needs {BITS} positive counts, got {parameters.segment_units!r}")
    if not parameters.switch_threshold < ceiling:
        raise ValueError(f"switch_threshold {parameters.switch_threshold!r} leaves the switches off")


def check(parameters):
    """Refuse a parameter set that no simulation of this core could give."""
    check_array(parameters, TRIM_VDD - 0.5)
    check_pairs(parameters, ("exponent_drift", "curvature_drift", "core_drift", "ratio_drift"))
    check_positive(parameters, ("reference_ohm", "reference_ua", "ratio"))
    if not -3 < parameters.exponent < -1:
        raise ValueError(f"exponent {parameters.exponent!r} is outside -3 to -1")
    if not (parameters.core_sigma_pct >= 0 and parameters.output_sigma_pct >= 0):
        raise ValueError("sigmas must not be negative")


def load(path, kind=None):
    with open(path) as file:
        return (kind or Parameters).from_dict(json.load(file))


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


# PTAT output
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15


@dataclasses.dataclass(frozen=True)
class PtatParameters:
    corner: str
    emitter_ratio: int
    fixed_units: int
    segment_units: tuple
    unit_ohm: float
    unit_drift: tuple
    switch_ohm: tuple
    switch_threshold: float
    switch_drift: tuple
    offset_v: float
    offset_drift: tuple
    copy_gain: float
    copy_drift: tuple
    share: float
    share_drift: tuple
    reference_ua: float
    ratio: float
    ratio_drift: tuple
    ratio_exponent: float
    ratio_exponent_drift: tuple
    supply_per_v: float

    def __post_init__(self):
        check_ptat(self)

    @classmethod
    def from_dict(cls, values):
        return cls(**converted(cls, values))

    def to_dict(self):
        return dataclasses.asdict(self)


def check_ptat(parameters):
    """Refuse a PTAT parameter set that no simulation of this core could give."""
    # The switches' sources sit at Q2's emitter, so their fitted threshold
    # holds the emitter level as well, and only 0.1 V of drive is asked for
    # at the lowest supply.
    check_array(parameters, LOWEST_VDD - 0.1)
    check_pairs(parameters, ("offset_drift", "copy_drift", "share_drift", "ratio_drift", "ratio_exponent_drift"))
    check_positive(parameters, ("copy_gain", "reference_ua", "ratio"))
    if parameters.emitter_ratio < 2:
        raise ValueError(f"emitter_ratio must be 2 or more, got {parameters.emitter_ratio}")
    if not parameters.share >= 0:
        raise ValueError(f"share must not be negative, got {parameters.share!r}")

    # an offset of a fifth of dVeb means the loop is not balanced
    if not abs(parameters.offset_v) < 0.2 * delta_veb(parameters, TRIM_TEMP):
        raise ValueError(f"offset_v {parameters.offset_v!r} V is too large against dVeb")
    if not -1 < parameters.ratio_exponent < 1:
        raise ValueError(f"ratio_exponent {parameters.ratio_exponent!r} is outside -1 to 1")


def thermal_voltage(temp):
    return BOLTZMANN * (temp + KELVIN) / CHARGE


def delta_veb(ptat, temp):
    """Q1 against Q2 at equal currents, (kT/q) ln N."""
    return thermal_voltage(temp) * math.log(ptat.emitter_ratio)


def offset_v(ptat, temp):
    return ptat.offset_v + shift(ptat.offset_drift, temp)


def ptat_branch_ua(ptat, code, temp=TRIM_TEMP, vdd=TRIM_VDD):
    """Current through Rp, (kT/q) ln N (1 + Vos/dVeb)/Rp."""
    ideal = delta_veb(ptat, temp)
    return 1e6 * ideal * (1 + offset_v(ptat, temp) / ideal) / array_ohm(ptat, code, temp, vdd)


def ptat_reference_ua(ptat, core, code, core_code, temp=TRIM_TEMP, vdd=TRIM_VDD):
    """distp's reference: copies of the PTAT branch plus a share of the constant-gm branch."""
    copies = ptat.copy_gain * drift(ptat.copy_drift, temp) * ptat_branch_ua(ptat, code, temp, vdd)
    share = ptat.share * drift(ptat.share_drift, temp) * core_ua(core, core_code, temp, vdd)
    return copies + share


def ptat_ratio(ptat, reference_ua, temp=TRIM_TEMP):
    """A sink against distp's reference, as a power of the reference current."""
    exponent = ptat.ratio_exponent + shift(ptat.ratio_exponent_drift, temp)
    return ptat.ratio * drift(ptat.ratio_drift, temp) * (reference_ua / ptat.reference_ua) ** exponent


def ptat_output_ua(ptat, core, code, core_code, temp=TRIM_TEMP, vdd=TRIM_VDD):
    """One PTAT output into its client, with the constant-gm array at core_code."""
    reference = ptat_reference_ua(ptat, core, code, core_code, temp, vdd)
    supply = 1 + ptat.supply_per_v * (vdd - TRIM_VDD)
    return reference * ptat_ratio(ptat, reference, temp) * supply


def ptat_tester_code(ptat, core, core_code, target=TARGET_UA):
    """The PTAT code whose output at 27 C and 1.8 V lies closest to the target, after the constant-gm trim."""
    return min(CODES, key=lambda code: abs(ptat_output_ua(ptat, core, code, core_code) - target))
