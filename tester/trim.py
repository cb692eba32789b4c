# Tester trim procedure
import math
from dataclasses import dataclass
from numbers import Real

TARGET_UA = 10.0
MIDDLE_CODE = 16
CODES = range(0, 32)
UNITS = 111
SETTLE_S = 20e-6
MAX_READINGS = 6

# A healthy part reads 0.5 to 2 times the target over its code range. The
# wider window still catches a reading taken in amperes or nanoamperes.
READING_SPAN = (0.25, 4.0)

# Trim steps of 0.8 to 3 % put the local exponent near 1 to 3. Two readings
# outside this window mean that the current does not follow the code.
EXPONENT_SPAN = (0.75, 4.0)
VERIFY_SHARE = 0.4


class TrimError(Exception):
    """The part or its readings can't be trimmed. The message says why."""


class StaleReading(TrimError):
    """A reading repeats the previous one exactly at another code."""


@dataclass(frozen=True)
class Reading:
    code: int
    current_ua: float


@dataclass(frozen=True)
class TrimResult:
    code: int
    current_ua: float
    readings: tuple
    target_ua: float = TARGET_UA

    @property
    def error_pct(self):
        return 100 * (self.current_ua - self.target_ua) / self.target_ua


def law_code(code, current_ua, target_ua=TARGET_UA, units=UNITS, exponent=2.0):
    """The code whose current the law I ~ (units - code)^-exponent puts at the target."""
    return units - (units - code) * (current_ua / target_ua) ** (1 / exponent)


def local_exponent(first, second, units=UNITS):
    """The exponent n of I ~ (units - code)^-n through two readings at different codes."""
    if first.code == second.code:
        raise TrimError(f"two readings at code {first.code} give no exponent")
    exponent = math.log(second.current_ua / first.current_ua) / math.log((units - first.code) / (units - second.code))
    if not EXPONENT_SPAN[0] <= exponent <= EXPONENT_SPAN[1]:
        raise TrimError(
            f"the current does not follow the code: {first.current_ua:.6g} uA at code {first.code} and "
            f"{second.current_ua:.6g} uA at code {second.code} give an exponent of {exponent:.3g}, "
            f"outside {EXPONENT_SPAN[0]} to {EXPONENT_SPAN[1]}"
        )
    return exponent


def checked_reading(value, code, target_ua=TARGET_UA):
    """The reading as a float, or a TrimError for a missing, garbled, negative or out-of-range one."""
    if value is None:
        raise TrimError(f"no reading at code {code}")
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise TrimError(f"the reading at code {code} is not a number: {value!r}")
    value = float(value)
    if value < 0:
        raise TrimError(f"negative reading of {value:.6g} uA at code {code}")
    lowest, highest = (share * target_ua for share in READING_SPAN)
    if not lowest <= value <= highest:
        raise TrimError(f"the reading of {value:.6g} uA at code {code} lies outside {lowest:.6g} to {highest:.6g} uA")
    return value


def trim_part(set_code, read_pad_ua, target_ua=TARGET_UA, units=UNITS, settle_s=SETTLE_S, report=None):
    """Trim one part through its pad and leave it at the chosen code.

    set_code(code) applies a code from 0 to 31. read_pad_ua(settle_s) returns
    the pad current in uA, taken no earlier than settle_s after the last code
    change. Returns a TrimResult, or raises TrimError.
    """
    if units <= CODES[-1]:
        raise TrimError(f"an effective unit count of {units} leaves no resistance at code {CODES[-1]}")
    readings = []
    applied = None

    def say(text):
        if report:
            report(text)

    def error(reading):
        return abs(reading.current_ua - target_ua)

    def apply(code):
        nonlocal applied
        if code not in CODES:
            raise TrimError(f"code {code} lies outside {CODES[0]} to {CODES[-1]}")
        set_code(code)
        applied = code

    def measure(code):
        if len(readings) == MAX_READINGS:
            raise TrimError(f"no code brackets {target_ua} uA after {MAX_READINGS} readings: {history()}")
        apply(code)
        value = checked_reading(read_pad_ua(settle_s), code, target_ua)
        if readings and readings[-1].code != code and value == readings[-1].current_ua:
            raise StaleReading(
                f"the reading at code {code} repeats {value!r} uA from code {readings[-1].code} exactly, "
                "so the pad was not read again"
            )
        reading = Reading(code, value)
        for other in readings:
            if other.code != code and (other.current_ua - value) * (other.code - code) <= 0:
                raise TrimError(f"the current does not rise with the code: {history()}, {code}: {value:.6g} uA")
        readings.append(reading)
        say(f"reading {len(readings)}: {value:.6g} uA at code {code}")
        return reading

    def history():
        return ", ".join(f"{reading.code}: {reading.current_ua:.6g} uA" for reading in readings)

    def rounded(code):
        return min(max(math.floor(code + 0.5), CODES[0]), CODES[-1])

    def neighbour(reading):
        return reading.code + (1 if reading.current_ua < target_ua else -1)

    def within_step(reading, exponent, share):
        guess = reading.current_ua * ((units - reading.code) / (units - neighbour(reading))) ** exponent
        return error(reading) <= share * abs(guess - reading.current_ua)

    def finish(reading):
        if applied != reading.code:
            apply(reading.code)
        say(f"chosen code {reading.code} at {reading.current_ua:.6g} uA after {len(readings)} readings")
        return TrimResult(reading.code, reading.current_ua, tuple(readings), target_ua)

    # read the middle code
    first = measure(MIDDLE_CODE)

    # set and verify the code of the 1/R^2 law
    code = rounded(law_code(first.code, first.current_ua, target_ua, units))
    say(f"law code {code}")
    if code == first.code:
        code = neighbour(first)
    latest = measure(code)
    exponent = local_exponent(first, latest, units)
    say(f"local exponent {exponent:.3f}")
    # Accept the verified code only well inside half a step, because the
    # exponent comes from a chord and near a tie the bracket decides.
    if within_step(latest, exponent, VERIFY_SHARE) and neighbour(latest) in CODES:
        return finish(latest)

    # correct once from the local exponent
    code = rounded(law_code(latest.code, latest.current_ua, target_ua, units, exponent))
    say(f"corrected code {code}")
    if code not in {reading.code for reading in readings}:
        measure(code)

    # step one code at a time until two readings bracket the target
    while True:
        by_code = {reading.code: reading for reading in readings}
        brackets = [
            (by_code[code], by_code[code + 1])
            for code in by_code
            if code + 1 in by_code and by_code[code].current_ua <= target_ua <= by_code[code + 1].current_ua
        ]
        if brackets:
            lower, upper = brackets[0]
            return finish(min((lower, upper), key=lambda reading: (error(reading), reading.code)))
        nearest = min(readings, key=lambda reading: (error(reading), reading.code))
        code = neighbour(nearest)
        if code not in CODES:
            if within_step(nearest, exponent, 0.5):
                return finish(nearest)
            raise TrimError(
                f"{target_ua} uA lies beyond the code range: code {nearest.code} reads {nearest.current_ua:.6g} uA, "
                "more than half a step away"
            )
        measure(code)
