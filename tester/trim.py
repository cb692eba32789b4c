# Tester trim procedure
import math
from dataclasses import dataclass
from numbers import Real

TARGET_UA = 10.0
MIDDLE_CODE = 16
CODES = range(0, 32)
SELECT_CODES = range(0, 16)
UNITS = 111
EXPONENT = 2.0
SETTLE_S = 20e-6

# PTAT array's law
# The PTAT output adds a share of the constant-gm current to the PTAT branch,
# so its current rises more slowly with the code than 1/R alone would give.
# With the exponent held at 1, 85 units fit every code of the sweep at tt
# through code 16 within 3.7 %.
PTAT_UNITS = 85
PTAT_EXPONENT = 1.0

# A part that follows the law needs at most five readings: the middle code,
# the law code, the corrected code, the neighbour that closes the bracket, and
# the kept code read again. Two more let the walk recover from a corrected
# code two codes off before the part is binned.
MAX_READINGS = 7

# A healthy part reads 0.5 to 2 times the target over its code range. The
# wider window still catches a reading taken in amperes or nanoamperes.
READING_SPAN = (0.25, 4.0)

# Trim steps of 0.8 to 3 % put the local exponent near 1 to 3. Two readings
# outside this window mean that the current does not follow the code.
EXPONENT_SPAN = (0.75, 4.0)

# Over 1000 units the law's steps stay under 0.5 % at any accepted exponent,
# and over about 1e16 two unit counts differ by nothing in a float.
UNIT_SPAN = (CODES[-1], 1000)

# acceptance limits
KEPT_PCT = 1.5
STEP_PCT = (0.8, 3.0)

# A code set again must read within 0.2 % of its first reading. A code that
# did not take is off by a whole step, at least 0.8 %, while a settled part
# repeats far closer than 0.2 %.
REPEAT_PCT = 0.2


class TrimError(Exception):
    """The part or its readings can't be trimmed. The message says why."""


class AcceptanceError(TrimError):
    """The readings fail an acceptance condition, and the part is binned.

    conditions holds the key of each failed one: target (kept reading more
    than 1.5 % from the target), step (bracket step outside 0.8 to 3 %), rise
    (the current does not rise with the code) or repeat (a code read again
    disagrees with its first reading).
    """

    def __init__(self, conditions, reason, readings):
        self.conditions = tuple(conditions)
        self.readings = tuple(readings)
        super().__init__(f"{reason}; readings {format_readings(readings)}")


class StaleReading(AcceptanceError):
    """A reading repeats the previous one exactly at another code."""


class ArrayRefused(TrimError):
    """One array of a two-trim sequence was refused; the part is left with test low.

    array names the refused law, cause holds its TrimError, and trimmed the
    TrimResult of each array trimmed before it.
    """

    def __init__(self, array, cause, trimmed):
        self.array = array
        self.cause = cause
        self.trimmed = dict(trimmed)
        super().__init__(f"{array}: {cause}")


@dataclass(frozen=True)
class Law:
    """A trim array's law I ~ (units - code)^-exponent, read on the pad at one select code."""

    name: str
    select: int
    units: float
    exponent: float
    middle_code: int = MIDDLE_CODE
    target_ua: float = TARGET_UA


CORE_LAW = Law("trim", select=0, units=UNITS, exponent=EXPONENT)
PTAT_LAW = Law("ptrim", select=8, units=PTAT_UNITS, exponent=PTAT_EXPONENT)
LAWS = (CORE_LAW, PTAT_LAW)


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


def format_readings(readings):
    return ", ".join(f"{reading.code}: {reading.current_ua:.6g} uA" for reading in readings) or "none"


def law_code(code, current_ua, target_ua=TARGET_UA, units=UNITS, exponent=EXPONENT):
    """The code whose current the law I ~ (units - code)^-exponent puts at the target."""
    try:
        return units - (units - code) * (current_ua / target_ua) ** (1 / exponent)
    except OverflowError:
        raise TrimError(
            f"the law overflows for a reading at code {code} with exponent {exponent:.3g}, "
            "so the reading is far outside any current of the part"
        ) from None


def local_exponent(first, second, units=UNITS):
    """The exponent n of I ~ (units - code)^-n through two readings at different codes."""
    if first.code == second.code:
        raise TrimError(f"two readings at code {first.code} give no exponent")
    try:
        exponent = math.log(second.current_ua / first.current_ua) / math.log((units - first.code) / (units - second.code))
    except (OverflowError, ValueError, ZeroDivisionError):
        raise TrimError(f"the readings at codes {first.code} and {second.code} give no exponent") from None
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
    if isinstance(value, bool) or not isinstance(value, Real):
        raise TrimError(f"the reading at code {code} is not a number: {value!r}")
    lowest, highest = (share * target_ua for share in READING_SPAN)

    # convert huge integers and fractions without an OverflowError
    try:
        value = float(value)
    except OverflowError:
        raise TrimError(
            f"the reading at code {code} lies outside {lowest:.6g} to {highest:.6g} uA, "
            "too large to convert to a float"
        ) from None
    if not math.isfinite(value):
        raise TrimError(f"the reading at code {code} is not a number: {value!r}")
    if value < 0:
        raise TrimError(f"negative reading of {value:.6g} uA at code {code}")
    if not lowest <= value <= highest:
        raise TrimError(f"the reading of {value:.6g} uA at code {code} lies outside {lowest:.6g} to {highest:.6g} uA")
    return value


def checked_law(target_ua, units, middle_code, exponent):
    """The law's parameters as numbers, or a TrimError for one that the procedure can't use."""
    numbers = []
    for name, value in (("target", target_ua), ("effective unit count", units), ("exponent", exponent)):
        if isinstance(value, bool) or not isinstance(value, Real):
            raise TrimError(f"the {name} is not a number: {type(value).__name__}")
        try:
            numbers.append(float(value))
        except OverflowError:
            numbers.append(math.inf)
    target_ua, unit_count, exponent = numbers
    if not UNIT_SPAN[0] < unit_count <= UNIT_SPAN[1]:
        raise TrimError(
            f"an effective unit count of {unit_count:.6g} lies outside {UNIT_SPAN[0]} (no resistance left at "
            f"code {CODES[-1]}) to {UNIT_SPAN[1]}"
        )
    if not 0 < target_ua < math.inf:
        raise TrimError(f"a target of {target_ua:.6g} uA is not a positive current")
    if not EXPONENT_SPAN[0] <= exponent <= EXPONENT_SPAN[1]:
        raise TrimError(f"a first exponent of {exponent:.6g} lies outside {EXPONENT_SPAN[0]} to {EXPONENT_SPAN[1]}")
    if isinstance(middle_code, bool) or not isinstance(middle_code, int) or middle_code not in CODES:
        raise TrimError(f"a middle code of {middle_code!r} lies outside {CODES[0]} to {CODES[-1]}")
    return target_ua, unit_count, exponent


def trim_part(set_code, read_pad_ua, target_ua=TARGET_UA, units=UNITS, settle_s=SETTLE_S, report=None,
              middle_code=MIDDLE_CODE, exponent=EXPONENT):
    """Trim one array through the pad and leave it at the chosen code.

    set_code(code) applies a code from 0 to 31. read_pad_ua(settle_s) returns
    the pad current in uA, taken no earlier than settle_s after the last code
    change. The array's law is I ~ (units - code)^-exponent, whose exponent is
    only the first guess. Returns a TrimResult, whose readings hold every pad
    reading in order, or raises TrimError. A part that fails the acceptance
    raises AcceptanceError.
    """
    target_ua, units, exponent = checked_law(target_ua, units, middle_code, exponent)
    readings = []
    applied = None

    def say(text):
        if report:
            report(text)

    def error(reading):
        return abs(reading.current_ua - target_ua)

    def history():
        return format_readings(readings)

    # Turn a StopIteration from the tester's calls into a TrimError, because
    # it would otherwise end a caller's loop over parts without a word.
    def apply(code):
        nonlocal applied
        if code not in CODES:
            raise TrimError(f"code {code} lies outside {CODES[0]} to {CODES[-1]}")
        try:
            set_code(code)
        except StopIteration:
            raise TrimError(f"the tester ran out while setting code {code}; readings {history()}") from None
        applied = code

    def read(code):
        try:
            value = read_pad_ua(settle_s)
        except StopIteration:
            raise TrimError(f"the tester ran out of readings at code {code}; readings {history()}") from None
        return checked_reading(value, code, target_ua)

    def measure(code):
        if len(readings) == MAX_READINGS:
            raise TrimError(f"no code brackets {target_ua} uA after {MAX_READINGS} readings: {history()}")
        apply(code)
        value = read(code)
        if readings and readings[-1].code != code and value == readings[-1].current_ua:
            raise StaleReading(
                ["rise"],
                f"the reading at code {code} repeats {value!r} uA from code {readings[-1].code} exactly, "
                "so either the pad was not read again or the current does not rise with the code",
                readings + [Reading(code, value)],
            )
        reading = Reading(code, value)
        for other in readings:
            if other.code != code and (other.current_ua - value) * (other.code - code) <= 0:
                raise AcceptanceError(
                    ["rise"], f"the current does not rise with the code at code {code}", readings + [reading]
                )
        readings.append(reading)
        say(f"reading {len(readings)}: {value:.6g} uA at code {code}")
        return reading

    def read_again(first):
        if len(readings) == MAX_READINGS:
            raise TrimError(f"no reading left after {MAX_READINGS} to read code {first.code} again: {history()}")
        apply(first.code)
        again = Reading(first.code, read(first.code))
        readings.append(again)
        say(f"reading {len(readings)}: {again.current_ua:.6g} uA at code {again.code} again")
        change_pct = 100 * (again.current_ua - first.current_ua) / first.current_ua
        if abs(change_pct) > REPEAT_PCT:
            raise AcceptanceError(
                ["repeat"],
                f"code {first.code} reads {change_pct:+.3g} % from its first reading when set again, "
                f"more than {REPEAT_PCT} %",
                readings,
            )
        return again

    def accept(kept, bracket):
        failed = []
        reasons = []
        off_pct = 100 * (kept.current_ua - target_ua) / target_ua
        if abs(off_pct) > KEPT_PCT:
            failed.append("target")
            where = "beyond the code range" if bracket is None else "off target"
            reasons.append(
                f"{target_ua} uA lies {where}: code {kept.code} reads {kept.current_ua:.6g} uA, "
                f"{off_pct:+.3g} %, more than {KEPT_PCT} % away"
            )
        if bracket is not None:
            lower, upper = bracket
            step_pct = 100 * (upper.current_ua - lower.current_ua) / lower.current_ua
            if not STEP_PCT[0] <= step_pct <= STEP_PCT[1]:
                failed.append("step")
                reasons.append(
                    f"the bracket of codes {lower.code} and {upper.code} steps by {step_pct:.3g} %, "
                    f"outside {STEP_PCT[0]} to {STEP_PCT[1]} %"
                )
        if failed:
            raise AcceptanceError(failed, "; ".join(reasons), readings)

    def finish(kept, bracket):
        accept(kept, bracket)
        if applied != kept.code:
            kept = read_again(kept)
        say(f"chosen code {kept.code} at {kept.current_ua:.6g} uA after {len(readings)} readings")
        return TrimResult(kept.code, kept.current_ua, tuple(readings), target_ua)

    def rounded(code):
        return min(max(math.floor(code + 0.5), CODES[0]), CODES[-1])

    def neighbour(reading):
        return reading.code + (1 if reading.current_ua < target_ua else -1)

    # read the middle code
    first = measure(middle_code)

    # set and read the law's code
    code = rounded(law_code(first.code, first.current_ua, target_ua, units, exponent))
    say(f"law code {code}")
    if code == first.code:
        code = neighbour(first)
    latest = measure(code)
    exponent = local_exponent(first, latest, units)
    say(f"local exponent {exponent:.3f}")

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
            bracket = brackets[0]
            return finish(min(bracket, key=lambda reading: (error(reading), reading.code)), bracket)
        nearest = min(readings, key=lambda reading: (error(reading), reading.code))
        code = neighbour(nearest)
        if code not in CODES:
            return finish(nearest, None)
        measure(code)


def trim_sequence(tester, laws=LAWS, settle_s=SETTLE_S, report=None):
    """Trim each array in turn through the output that its law selects, and leave test low.

    tester has set_test(level), set_select(code), set_trim(name, code) and
    read_pad_ua(settle_s), where name is the law's name. test is lowered
    before every change of sel, because a change with test high passes other
    codes and steers their outputs onto the pad. Returns a dict of TrimResult
    by law name, or raises ArrayRefused once an array is refused.
    """
    results = {}

    def say(text):
        if report:
            report(text)

    try:
        for law in laws:
            if isinstance(law.select, bool) or law.select not in SELECT_CODES:
                raise ArrayRefused(law.name, TrimError(f"select code {law.select!r} lies outside 0 to 15"), results)
            say(f"{law.name}: test low, sel {law.select}, test high")
            tester.set_test(False)
            tester.set_select(law.select)
            tester.set_test(True)
            try:
                results[law.name] = trim_part(
                    lambda code, name=law.name: tester.set_trim(name, code), tester.read_pad_ua,
                    target_ua=law.target_ua, units=law.units, settle_s=settle_s,
                    report=lambda text, name=law.name: say(f"{name}: {text}"),
                    middle_code=law.middle_code, exponent=law.exponent,
                )
            except TrimError as error:
                raise ArrayRefused(law.name, error, results) from error
    finally:
        tester.set_test(False)
    say("test low")
    return results
