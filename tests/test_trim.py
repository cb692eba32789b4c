# Tester trim procedure
import csv
import math
import re
from fractions import Fraction
from pathlib import Path

import pytest

from tester.trim import (
    CORE_LAW, MAX_READINGS, PTAT_LAW, PTAT_UNITS, SETTLE_S, UNITS, AcceptanceError, ArrayRefused, Law, Reading,
    StaleReading, TrimError, law_code, local_exponent, trim_part, trim_sequence,
)

CASES = Path(__file__).resolve().parent / "cases"
TARGET = 10.0


class Part:
    """A part on a tester: pad current against code, with a log of every call."""

    def __init__(self, current):
        self.current = current
        self.code = None
        self.changed = False
        self.reads = []

    def set_code(self, code):
        assert isinstance(code, int) and 0 <= code <= 31, f"code {code!r} set on the part"
        self.changed = self.changed or code != self.code
        self.code = code

    def read_pad_ua(self, settle_s):
        self.reads.append((self.code, settle_s, self.changed))
        self.changed = False
        return self.current(self.code)


def law_part(exponent, crossing, units=108):
    """10 uA at the fractional code crossing, I ~ (units - code)^-exponent."""
    return Part(lambda code: TARGET * ((units - crossing) / (units - code)) ** exponent)


def table_part(currents):
    return Part(lambda code: currents[code])


def error(part, code):
    return abs(part.current(code) - TARGET)


def best_code(part):
    return min(range(32), key=lambda code: error(part, code))


def check_promise(part, result):
    print(f"  readings {[(reading.code, round(reading.current_ua, 4)) for reading in result.readings]}, chosen {result.code}")
    assert len(result.readings) <= MAX_READINGS
    assert result.code in [reading.code for reading in result.readings]
    assert part.code == result.code
    assert result.current_ua == part.current(result.code)
    assert error(part, result.code) <= error(part, best_code(part)) * (1 + 1e-9)


# Synthetic laws

@pytest.mark.parametrize("units", [108, 112])
@pytest.mark.parametrize("crossing", [-0.3, 0.3, 15.6, 16.4, 30.6, 31.3])
@pytest.mark.parametrize("exponent", [1.5, 1.6, 2.0])
def test_law_part_ends_at_best_code(exponent, crossing, units):
    print(f"law part: exponent -{exponent}, 10 uA at code {crossing}, {units} units")
    part = law_part(exponent, crossing, units)
    check_promise(part, trim_part(part.set_code, part.read_pad_ua))


@pytest.mark.parametrize("exponent", [1.5, 1.6, 2.0])
def test_dense_crossings_end_at_best_code(exponent):
    print(f"law part: exponent -{exponent}, 10 uA at codes -0.45 to 31.45 in steps of 0.05")
    counts = []
    for step in range(-9, 630):
        part = law_part(exponent, step * 0.05)
        result = trim_part(part.set_code, part.read_pad_ua)
        assert error(part, result.code) <= error(part, best_code(part)) * (1 + 1e-9), step * 0.05
        counts.append(len(result.readings))
    print(f"  {len(counts)} parts, at most {max(counts)} readings")
    assert max(counts) <= MAX_READINGS


# Known answers

@pytest.mark.xfail(strict=True, reason="the law code needs its neighbour, code 17, read for a bracket, and is read again")
def test_known_answer_of_the_law():
    print(f"exact 1/R^2 law with {UNITS} units and 10 uA at code 18")
    part = Part(lambda code: TARGET * ((UNITS - 18) / (UNITS - code)) ** 2)
    assert law_code(16, part.current(16)) == pytest.approx(18, abs=1e-9)
    result = trim_part(part.set_code, part.read_pad_ua)
    assert [(reading.code, reading.current_ua) for reading in result.readings] == [
        (16, TARGET * ((UNITS - 18) / (UNITS - 16)) ** 2), (18, TARGET)]
    assert result.code == 18
    assert result.error_pct == pytest.approx(0, abs=1e-12)


def test_known_answer_with_its_bracket():
    print(f"exact 1/R^2 law with {UNITS} units and 10 uA at code 18, bracketed by code 17")
    part = Part(lambda code: TARGET * ((UNITS - 18) / (UNITS - code)) ** 2)
    result = trim_part(part.set_code, part.read_pad_ua)
    assert [(reading.code, reading.current_ua) for reading in result.readings] == [
        (16, TARGET * ((UNITS - 18) / (UNITS - 16)) ** 2), (18, TARGET), (17, TARGET * ((UNITS - 18) / (UNITS - 17)) ** 2),
        (18, TARGET)]
    assert result.code == 18
    assert result.error_pct == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize(
    "sweep, corner, best",
    [
        ("trimsweep_27c_1v8.csv", "tt", 18),
        ("trimsweep_27c_1v8.csv", "slow_cold", 3),
        ("trimsweep_27c_1v8.csv", "fast_hot", 29),
        ("trimsweep_stripes_27c_1v8.csv", "tt", 18),
        ("trimsweep_stripes_27c_1v8.csv", "slow_cold", 2),
        ("trimsweep_stripes_27c_1v8.csv", "fast_hot", 29),
    ],
)
def test_recorded_code_sweep(sweep, corner, best):
    print(f"code sweep {sweep} of the extracted core at {corner}, 27 C and 1.8 V")
    with open(CASES / sweep, newline="") as file:
        currents = {int(row["code"]): float(row[f"{corner}_ua"]) for row in csv.DictReader(file)}
    part = table_part(currents)
    assert best_code(part) == best
    result = trim_part(part.set_code, part.read_pad_ua)
    check_promise(part, result)
    assert result.code == best


# Readings above and below the target, and the closer of a bracket

@pytest.mark.parametrize(
    "exponent, crossing, codes, chosen",
    [
        pytest.param(1.5, 0.2, [16, 4, 0, 1], 0, marks=pytest.mark.xfail(
            strict=True, reason="the kept code 0 is set and read again after code 1, so the readings end with 0")),
        (1.5, 17.6, [16, 17, 18], 18),
        pytest.param(1.5, 0.6, [16, 4, 1, 0], 1, marks=pytest.mark.xfail(
            strict=True, reason="the kept code 1 is set and read again after code 0, so the readings end with 1")),
        (1.6, 12.2, [16, 13, 12], 12),
    ],
    ids=["from below, first kept", "from below, second kept", "from above, first kept", "from above, second kept"],
)
def test_bracket_keeps_the_closer_reading(exponent, crossing, codes, chosen):
    print(f"bracket of codes {codes[-2:]} on exponent -{exponent}, keeping code {chosen}")
    part = law_part(exponent, crossing)
    result = trim_part(part.set_code, part.read_pad_ua)
    assert [reading.code for reading in result.readings] == codes
    assert result.code == chosen
    check_promise(part, result)


@pytest.mark.parametrize(
    "crossing, codes, chosen", [(0.2, [16, 4, 0, 1, 0], 0), (0.6, [16, 4, 1, 0, 1], 1)],
    ids=["from below, first kept", "from above, first kept"],
)
def test_first_of_the_bracket_is_read_again(crossing, codes, chosen):
    print(f"bracket of codes {codes[-3:-1]} on exponent -1.5, keeping code {chosen} and reading it again")
    part = law_part(1.5, crossing)
    result = trim_part(part.set_code, part.read_pad_ua)
    assert [reading.code for reading in result.readings] == codes
    assert result.code == chosen
    assert part.reads[-1] == (chosen, SETTLE_S, True)
    check_promise(part, result)


@pytest.mark.parametrize("crossing, above", [(4.3, True), (27.7, False)])
def test_first_reading_on_either_side(crossing, above):
    print(f"first reading {'above' if above else 'below'} 10 uA")
    part = law_part(1.6, crossing)
    result = trim_part(part.set_code, part.read_pad_ua)
    assert (result.readings[0].current_ua > TARGET) == above
    check_promise(part, result)


# Settle time after every code change

def test_every_reading_waits_the_settle_time():
    print("settle time passed to every read after a code change")
    part = law_part(1.6, 0.3)
    trim_part(part.set_code, part.read_pad_ua)
    assert SETTLE_S == 20e-6
    assert all(settle == SETTLE_S and changed for _, settle, changed in part.reads)


def test_slow_part_is_read_after_settling():
    print("part that shows the previous code's current until 20 us after a change")

    class SlowPart(Part):
        def set_code(self, code):
            self.previous = self.code
            super().set_code(code)

        def read_pad_ua(self, settle_s):
            shown = self.code if settle_s >= 20e-6 or self.previous is None else self.previous
            return self.current(shown)

    part = SlowPart(law_part(2.0, 29.3).current)
    result = trim_part(part.set_code, part.read_pad_ua)
    assert result.code == best_code(part)


# Refused readings

def refused(part, match):
    with pytest.raises(TrimError, match=match) as caught:
        trim_part(part.set_code, part.read_pad_ua)
    print(f"  refused: {caught.value}")
    return caught.value


def replaced(reading_number, value, base=None):
    """A law part whose reading of the given number is replaced by value."""
    base = base or law_part(1.6, 22.4)
    readings = []

    def current(code):
        readings.append(code)
        return value if len(readings) == reading_number else base.current(code)

    return Part(current)


@pytest.mark.parametrize("number", [1, 2])
def test_missing_reading(number):
    print(f"reading {number} missing")
    refused(replaced(number, None), "no reading")


@pytest.mark.parametrize("value", ["9.6", float("nan"), float("inf"), True, b"\x00"])
def test_garbled_reading(value):
    print(f"garbled reading {value!r}")
    refused(replaced(2, value), "not a number")


def test_negative_reading():
    print("negative reading")
    refused(replaced(1, -9.6), "negative")


@pytest.mark.parametrize("value", [9.6e-6, 9600.0, 0.0])
def test_out_of_range_reading(value):
    print(f"reading of {value} uA")
    refused(replaced(1, value), "outside")


def test_stale_repeated_reading():
    print("instrument that repeats its last value after a code change")
    part = law_part(1.6, 22.4)
    stale = Part(lambda code: part.current(16))
    error = refused(stale, "repeats")
    assert isinstance(error, StaleReading)


def test_two_equal_readings():
    print("two equal readings at different codes")
    refused(Part(lambda code: 10.4), "repeats")


def test_two_nearly_equal_readings():
    print("two readings a part in 1e9 apart, which would give a zero exponent")
    refused(Part(lambda code: 10.4 * (1 + 1e-9 * code)), "does not follow the code")


def test_current_falling_with_code():
    print("current falls as the code rises (trim pins reversed)")
    refused(law_part(1.6, 22.4, units=-60), "does not")


# Targets out of reach and too many readings

@pytest.mark.parametrize("crossing", [-3.0, 34.0])
def test_target_beyond_the_code_range(crossing):
    print(f"10 uA at code {crossing}")
    refused(law_part(1.6, crossing), "beyond the code range")


def test_no_bracket_in_six_readings():
    print("part whose steps shrink from 0.82 to 0.05 % above code 22")
    currents = {code: 9.5 * 1.0082 ** (code - 16) for code in range(23)}
    currents.update({code: currents[22] * 1.0005 ** (code - 22) for code in range(23, 32)})
    part = table_part(currents)
    refused(part, f"after {MAX_READINGS} readings")
    assert len(part.reads) == MAX_READINGS


def test_unit_count_must_exceed_the_codes():
    print("effective unit count of 31")
    part = law_part(1.6, 22.4)
    with pytest.raises(TrimError, match="unit count"):
        trim_part(part.set_code, part.read_pad_ua, units=31)
    assert math.isclose(law_code(16, TARGET), 16)


# Acceptance of the kept code

def array_part(array, crossing, exponent=2.0, units=UNITS):
    """10 uA at the fractional array setting crossing, with array(code) the setting that the code reaches."""
    return Part(lambda code: TARGET * ((units - crossing) / (units - array(code))) ** exponent)


def reversed_bits(code):
    return int(f"{code:05b}"[::-1], 2)


def stuck_bit(bit, level):
    return lambda code: code | 1 << bit if level else code & ~(1 << bit)


def shorted_segment(bit):
    return lambda code: code | 1 << bit


FAULTS = {
    "reversed bits": reversed_bits,
    "bit 2 stuck at 0": stuck_bit(2, 0),
    "bit 2 stuck at 1": stuck_bit(2, 1),
    "bit 0 segment shorted": shorted_segment(0),
    "bit 1 segment shorted": shorted_segment(1),
}


@pytest.mark.parametrize(
    "fault, exponent, crossing, codes, kept, kept_pct, conditions",
    [
        ("reversed bits", 2.0, 22.8, [16, 31, 27, 26], 27, 10.25, {"target", "step"}),
        ("reversed bits", 2.0, 5.1, [16, 20, 21], 20, -0.19, {"step"}),
        ("reversed bits", 2.0, -0.5, [16, 15], None, None, {"rise"}),
        ("bit 2 stuck at 0", 2.0, 5.5, [16, 6, 8, 7], 7, -4.58, {"target", "step"}),
        ("bit 2 stuck at 1", 2.0, 9.4, [16, 5, 8, 7], 7, -4.56, {"target", "step"}),
        ("bit 0 segment shorted", 2.0, 22.0, [16, 21, 22], 21, -2.21, {"target", "step"}),
        ("bit 1 segment shorted", 1.6, 24.0, [16, 21, 22], None, None, {"rise"}),
    ],
)
def test_faulty_part_is_refused(fault, exponent, crossing, codes, kept, kept_pct, conditions):
    print(f"{fault}: exponent -{exponent}, 10 uA at array setting {crossing}")
    part = array_part(FAULTS[fault], crossing, exponent)
    error = refused(part, "readings 16: ")
    assert isinstance(error, AcceptanceError)
    assert set(error.conditions) == conditions
    assert [reading.code for reading in error.readings] == codes
    assert [code for code, _, _ in part.reads] == codes
    assert ("beyond" in str(error) or "off target" in str(error)) == ("target" in conditions)
    assert ("steps by" in str(error)) == ("step" in conditions)
    if kept is not None:
        print(f"  code {kept} would have left {kept_pct:+} %")
        assert 100 * (part.current(kept) - TARGET) / TARGET == pytest.approx(kept_pct, abs=0.005)


def test_equal_readings_of_a_shorted_segment():
    print("bit 0 segment shorted: codes 20 and 21 read exactly the same")
    part = array_part(shorted_segment(0), 22.0, 1.6)
    error = refused(part, "does not rise with the code")
    assert isinstance(error, StaleReading)
    assert error.conditions == ("rise",)
    assert [reading.code for reading in error.readings] == [16, 20, 21]


@pytest.mark.parametrize("fault", sorted(FAULTS))
@pytest.mark.parametrize("exponent", [1.6, 2.0])
def test_faulty_part_passes_only_within_the_limits(fault, exponent):
    print(f"{fault}: exponent -{exponent}, 10 uA at array settings -0.5 to 31.5 in steps of 0.1")
    outcomes = {"passed": 0, "refused": 0}
    for step in range(-5, 316):
        part = array_part(FAULTS[fault], step / 10, exponent)
        try:
            result = trim_part(part.set_code, part.read_pad_ua)
        except TrimError:
            outcomes["refused"] += 1
            continue
        outcomes["passed"] += 1
        assert abs(result.error_pct) <= 1.5, step / 10
        first = {}
        for reading in result.readings:
            first.setdefault(reading.code, reading.current_ua)
        ordered = [first[code] for code in sorted(first)]
        assert all(low < high for low, high in zip(ordered, ordered[1:])), step / 10
        brackets = [
            (first[code], first[code + 1])
            for code in (result.code - 1, result.code)
            if code in first and code + 1 in first and first[code] <= TARGET <= first[code + 1]
        ]
        assert brackets or result.code in (0, 31), step / 10
        for lower, upper in brackets[:1]:
            assert 0.8 <= 100 * (upper - lower) / lower <= 3.0, step / 10
    print(f"  {outcomes['passed']} passed, {outcomes['refused']} refused")
    assert outcomes["refused"] > 0


def bracket_part(step_pct):
    """A law part whose codes 18 and 19 read 9.99 uA and a step of step_pct above it."""
    law = array_part(lambda code: code, 18.1).current
    return Part(lambda code: {18: 9.99, 19: 9.99 * (1 + step_pct / 100)}.get(code, law(code)))


@pytest.mark.parametrize("step_pct, accepted", [(0.7, False), (0.9, True), (2.9, True), (3.1, False)])
def test_bracket_step_limits(step_pct, accepted):
    print(f"bracket of codes 18 and 19 with a step of {step_pct} %, code 18 at -0.1 %")
    part = bracket_part(step_pct)
    if accepted:
        result = trim_part(part.set_code, part.read_pad_ua)
        assert [reading.code for reading in result.readings] == [16, 18, 19, 18]
        assert result.code == 18
        return
    error = refused(part, f"steps by {step_pct:.3g} %, outside 0.8 to 3.0 %")
    assert error.conditions == ("step",)
    assert [reading.code for reading in error.readings] == [16, 18, 19]


def end_part(code, offset_pct):
    """An exact 1/R^2 law whose end code reads offset_pct from 10 uA."""
    crossing = UNITS - (UNITS - code) * (1 + offset_pct / 100) ** 0.5
    return array_part(lambda setting: setting, crossing)


@pytest.mark.parametrize("code, offset_pct", [(0, 1.4), (31, -1.4)])
def test_good_part_at_an_end_code(code, offset_pct):
    print(f"10 uA beyond code {code}, which reads {offset_pct:+} %")
    part = end_part(code, offset_pct)
    result = trim_part(part.set_code, part.read_pad_ua)
    assert [reading.code for reading in result.readings] == [16, code]
    assert result.code == code
    assert result.error_pct == pytest.approx(offset_pct, abs=1e-9)
    check_promise(part, result)


@pytest.mark.parametrize("code, offset_pct", [(0, 1.6), (31, -1.6)])
def test_part_just_outside_at_an_end_code(code, offset_pct):
    print(f"10 uA beyond code {code}, which reads {offset_pct:+} %")
    error = refused(end_part(code, offset_pct), re.escape(f"beyond the code range: code {code} reads"))
    assert f"{offset_pct:+.3g} %, more than 1.5 % away" in str(error)
    assert error.conditions == ("target",)
    assert [reading.code for reading in error.readings] == [16, code]


# Reading a code again on return

class DriftingPart(Part):
    """A part whose current at a code moves by drift_pct once another code has been set."""

    def __init__(self, current, drift_pct):
        super().__init__(current)
        self.drift_pct = drift_pct
        self.visited = set()

    def set_code(self, code):
        if self.code is not None:
            self.visited.add(self.code)
        super().set_code(code)

    def read_pad_ua(self, settle_s):
        value = super().read_pad_ua(settle_s)
        return value * (1 + self.drift_pct / 100) if self.code in self.visited else value


@pytest.mark.parametrize("drift_pct", [0.19, -0.19])
def test_return_within_the_tolerance(drift_pct):
    print(f"kept code 0 reads {drift_pct:+} % when set again")
    part = DriftingPart(law_part(1.5, 0.2).current, drift_pct)
    result = trim_part(part.set_code, part.read_pad_ua)
    assert [reading.code for reading in result.readings] == [16, 4, 0, 1, 0]
    assert result.code == 0
    assert result.current_ua == pytest.approx(part.current(0) * (1 + drift_pct / 100), rel=1e-12)


@pytest.mark.parametrize("drift_pct", [0.21, -0.21])
def test_return_outside_the_tolerance(drift_pct):
    print(f"kept code 0 reads {drift_pct:+} % when set again")
    part = DriftingPart(law_part(1.5, 0.2).current, drift_pct)
    error = refused(part, re.escape(f"code 0 reads {drift_pct:+.3g} % from its first reading when set again"))
    assert error.conditions == ("repeat",)
    assert [reading.code for reading in error.readings] == [16, 4, 0, 1, 0]


def test_code_that_does_not_take_on_return():
    print("part that ignores the second setting of a code and stays at code 1")

    class StickyPart(Part):
        def set_code(self, code):
            if code not in [code for code, _, _ in self.reads]:
                super().set_code(code)

    part = StickyPart(law_part(1.5, 0.2).current)
    error = refused(part, "code 0 reads")
    assert error.conditions == ("repeat",)
    assert error.readings[-1] == Reading(0, part.current(1))


# Instrument that runs out, and extreme values

def test_readings_that_run_out():
    print("tester that plays two recorded readings and then runs out")
    values = iter([9.6, 10.1])
    with pytest.raises(TrimError, match="ran out of readings at code") as caught:
        trim_part(lambda code: None, lambda settle_s: next(values))
    print(f"  refused: {caught.value}")
    assert not isinstance(caught.value, StopIteration)


def test_codes_that_run_out():
    print("tester whose code slots run out after two settings")
    slots = iter(range(2))
    part = law_part(1.6, 22.4)

    def set_code(code):
        next(slots)
        part.set_code(code)

    with pytest.raises(TrimError, match="ran out while setting code") as caught:
        trim_part(set_code, part.read_pad_ua)
    print(f"  refused: {caught.value}")


def test_running_out_does_not_end_a_loop_over_parts():
    print("loop over two parts whose first instrument runs out")
    values = iter([9.6])
    parts = [lambda settle_s: next(values), law_part(1.6, 22.4).read_pad_ua]
    with pytest.raises(TrimError, match="ran out"):
        list(map(lambda read: trim_part(lambda code: None, read), parts))


@pytest.mark.parametrize("value", [10**400, Fraction(10**400, 3)], ids=["integer", "fraction"])
def test_huge_reading(value):
    print("reading too large for a float")
    error = refused(replaced(1, value), "too large to convert")
    assert "outside 2.5 to 40 uA" in str(error)


@pytest.mark.parametrize(
    "current, exponent", [(1e300, 0.75), (10**400, 2.0)], ids=["power", "integer"],
)
def test_law_code_of_a_huge_reading(current, exponent):
    print(f"law code of a huge reading with exponent {exponent}")
    with pytest.raises(TrimError, match="overflows"):
        law_code(16, current, exponent=exponent)


@pytest.mark.parametrize("current", [10**400, 0.0], ids=["huge", "zero"])
def test_exponent_of_an_extreme_reading(current):
    print(f"local exponent with a reading of {'a huge number' if current else 'zero'}")
    with pytest.raises(TrimError, match="give no exponent"):
        local_exponent(Reading(16, current), Reading(18, TARGET))


@pytest.mark.parametrize(
    "units", [10**400, 1e17, float("inf"), float("nan"), "111"], ids=["1e400", "1e17", "inf", "nan", "text"],
)
def test_extreme_unit_count(units):
    print(f"effective unit count {units if isinstance(units, (str, float)) else '10**400'!r}")
    part = law_part(1.6, 22.4)
    with pytest.raises(TrimError, match="unit count"):
        trim_part(part.set_code, part.read_pad_ua, units=units)
    assert part.reads == []


# PTAT array's law

def ptat_trim(part, law=PTAT_LAW):
    return trim_part(part.set_code, part.read_pad_ua, target_ua=law.target_ua, units=law.units,
                     middle_code=law.middle_code, exponent=law.exponent)


def test_ptat_law_is_its_own():
    print(f"PTAT law: sel {PTAT_LAW.select}, {PTAT_LAW.units} units, exponent -{PTAT_LAW.exponent}")
    assert (CORE_LAW.select, CORE_LAW.units, CORE_LAW.exponent, CORE_LAW.middle_code) == (0, 111, 2.0, 16)
    assert (PTAT_LAW.select, PTAT_LAW.units, PTAT_LAW.exponent, PTAT_LAW.middle_code) == (8, 85, 1.0, 16)
    assert CORE_LAW.target_ua == PTAT_LAW.target_ua == TARGET


@pytest.mark.parametrize("units", [80, 85, 92])
@pytest.mark.parametrize("crossing", [-0.3, 0.3, 15.6, 16.4, 30.6, 31.3])
def test_ptat_law_part_ends_at_best_code(crossing, units):
    print(f"PTAT law part: exponent -1, 10 uA at code {crossing}, {units} units")
    part = law_part(1.0, crossing, units)
    check_promise(part, ptat_trim(part))


def test_ptat_dense_crossings_end_at_best_code():
    print("PTAT law part: exponent -1, 10 uA at codes -0.45 to 31.45 in steps of 0.05")
    counts = []
    for step in range(-9, 630):
        part = law_part(1.0, step * 0.05, PTAT_UNITS)
        result = ptat_trim(part)
        assert error(part, result.code) <= error(part, best_code(part)) * (1 + 1e-9), step * 0.05
        counts.append(len(result.readings))
    print(f"  {len(counts)} parts, at most {max(counts)} readings")
    assert max(counts) <= 5


def test_ptat_known_answer():
    print(f"exact 1/R law with {PTAT_UNITS} units and 10 uA at code 22")
    part = Part(lambda code: TARGET * (PTAT_UNITS - 22) / (PTAT_UNITS - code))
    assert law_code(16, part.current(16), units=PTAT_UNITS, exponent=1.0) == pytest.approx(22, abs=1e-9)
    assert law_code(16, part.current(16), units=PTAT_UNITS) != pytest.approx(22, abs=0.5)
    result = ptat_trim(part)
    assert [reading.code for reading in result.readings] == [16, 22, 21, 22]
    assert result.code == 22
    assert result.error_pct == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("corner, best", [("tt", 22), ("slow_cold", 15), ("fast_hot", 26)])
def test_recorded_ptat_sweep(corner, best):
    print(f"PTAT code sweep of the whole circuit's PTAT output at {corner}, 27 C and 1.8 V")
    with open(CASES / "ptat_trimsweep_27c_1v8.csv", newline="") as file:
        currents = {int(row["code"]): float(row[f"{corner}_ua"]) for row in csv.DictReader(file)}
    part = table_part(currents)
    assert best_code(part) == best
    result = ptat_trim(part)
    check_promise(part, result)
    assert result.code == best


@pytest.mark.parametrize("crossing", [-2.5, 33.5])
def test_ptat_target_beyond_the_code_range(crossing):
    print(f"PTAT law part with 10 uA at code {crossing}")
    part = law_part(1.0, crossing, PTAT_UNITS)
    with pytest.raises(AcceptanceError, match="beyond the code range") as caught:
        ptat_trim(part)
    print(f"  refused: {caught.value}")
    assert caught.value.conditions == ("target",)


def test_ptat_bits_reversed_is_refused():
    print("PTAT array whose code bits arrive in reverse order, 10 uA at array setting 22.8")
    part = array_part(reversed_bits, 22.8, 1.0, PTAT_UNITS)
    with pytest.raises(AcceptanceError) as caught:
        ptat_trim(part)
    print(f"  refused: {caught.value}")
    assert set(caught.value.conditions) & {"target", "step", "rise"}


def test_pad_that_ptrim_does_not_move_is_refused():
    print("pad showing out[0] at 9.6 uA while ptrim is stepped")
    part = Part(lambda code: 9.6)
    with pytest.raises(StaleReading, match="repeats"):
        ptat_trim(part)


@pytest.mark.parametrize(
    "change, match",
    [({"exponent": 0.5}, "first exponent"), ({"exponent": float("nan")}, "first exponent"),
     ({"exponent": 10**400}, "first exponent"), ({"middle_code": 32}, "middle code"),
     ({"middle_code": True}, "middle code"), ({"middle_code": 16.0}, "middle code"),
     ({"target_ua": 0.0}, "positive current"), ({"target_ua": float("inf")}, "positive current"),
     ({"target_ua": "10"}, "target is not a number")],
)
def test_unusable_law_is_refused(change, match):
    print(f"law with {change}")
    part = law_part(1.0, 22.4, PTAT_UNITS)
    arguments = {"target_ua": TARGET, "units": PTAT_UNITS, "middle_code": 16, "exponent": 1.0, **change}
    with pytest.raises(TrimError, match=match):
        trim_part(part.set_code, part.read_pad_ua, **arguments)
    assert part.reads == []


# Both trims in sequence

class TwoArrayPart:
    """A part with both arrays and the test-mode pins, logging every call.

    The pad shows the selected output while test is high and nothing while it
    is low. The PTAT output is a branch on 57 units at code 0 plus a share of
    the constant-gm current, so it moves with the trim code too.
    """

    def __init__(self, core_crossing=18.3, ptat_crossing=22.4, branch_units=57):
        self.core = lambda code: TARGET * ((UNITS - core_crossing) / (UNITS - code)) ** 2
        self.branch_units = branch_units
        self.ptat_crossing = ptat_crossing
        self.codes = {"trim": 16, "ptrim": 16}
        self.test = False
        self.select = 0
        self.events = []

    def ptat(self, ptat_code, code):
        branch = 0.6 * TARGET * (self.branch_units - self.ptat_crossing) / (self.branch_units - ptat_code)
        return branch + 0.4 * self.core(code)

    def set_test(self, level):
        self.events.append(("test", bool(level)))
        self.test = bool(level)

    def set_select(self, code):
        assert not self.test, f"sel set to {code} with test high"
        self.events.append(("sel", code))
        self.select = code

    def set_trim(self, name, code):
        assert 0 <= code <= 31
        self.events.append((name, code))
        self.codes[name] = code

    def read_pad_ua(self, settle_s):
        self.events.append(("read", self.select if self.test else None))
        if not self.test:
            return 0.0
        if self.select == 0:
            return self.core(self.codes["trim"])
        if self.select == 8:
            return self.ptat(self.codes["ptrim"], self.codes["trim"])
        return 0.0


def test_two_trims_in_sequence():
    print("both trims on a part whose PTAT output carries a share of the constant-gm current")
    part = TwoArrayPart()
    results = trim_sequence(part, report=print)
    assert list(results) == ["trim", "ptrim"]

    # each array ends at its best code
    core_best = min(range(32), key=lambda code: abs(part.core(code) - TARGET))
    ptat_best = min(range(32), key=lambda code: abs(part.ptat(code, core_best) - TARGET))
    assert results["trim"].code == part.codes["trim"] == core_best == 18
    assert results["ptrim"].code == part.codes["ptrim"] == ptat_best

    # sel changes only while test is low, and test ends low
    test = False
    for event in part.events:
        if event[0] == "test":
            test = event[1]
        if event[0] == "sel":
            assert not test
    assert part.events[-1] == ("test", False)
    assert [event for event in part.events if event[0] == "sel"] == [("sel", 0), ("sel", 8)]

    # each array is read only on its own output
    select = None
    for event in part.events:
        if event[0] == "sel":
            select = event[1]
        if event[0] in ("trim", "ptrim"):
            assert select == {"trim": 0, "ptrim": 8}[event[0]]
        if event[0] == "read":
            assert event[1] == select
    print(f"  {len(part.events)} calls, codes {results['trim'].code} and {results['ptrim'].code}")


def test_refused_core_trim_leaves_test_low():
    print("core array with 10 uA beyond code 31: refused before the PTAT trim")
    part = TwoArrayPart(core_crossing=36.0)
    with pytest.raises(ArrayRefused) as caught:
        trim_sequence(part)
    print(f"  refused: {caught.value}")
    assert caught.value.array == "trim"
    assert caught.value.trimmed == {}
    assert isinstance(caught.value.cause, AcceptanceError)
    assert part.events[-1] == ("test", False)
    assert not any(event[0] == "ptrim" for event in part.events)


def test_refused_ptat_trim_keeps_the_core_result():
    print("PTAT array with 10 uA below code 0: refused after the core trim")
    part = TwoArrayPart(ptat_crossing=-6.0)
    with pytest.raises(ArrayRefused) as caught:
        trim_sequence(part)
    print(f"  refused: {caught.value}")
    assert caught.value.array == "ptrim"
    assert caught.value.trimmed["trim"].code == 18
    assert part.events[-1] == ("test", False)


def test_tester_that_fails_mid_trim_leaves_test_low():
    print("pad instrument that breaks on its third reading")

    class BrokenPart(TwoArrayPart):
        def read_pad_ua(self, settle_s):
            if sum(event[0] == "read" for event in self.events) == 2:
                self.events.append(("read", None))
                raise RuntimeError("instrument fault")
            return super().read_pad_ua(settle_s)

    part = BrokenPart()
    with pytest.raises(RuntimeError, match="instrument fault"):
        trim_sequence(part)
    assert part.events[-1] == ("test", False)


@pytest.mark.parametrize("select", [16, -1, True])
def test_select_code_outside_the_decoder(select):
    print(f"law with select code {select!r}")
    part = TwoArrayPart()
    law = Law("ptrim", select=select, units=PTAT_UNITS, exponent=1.0)
    with pytest.raises(ArrayRefused, match="select code") as caught:
        trim_sequence(part, laws=(CORE_LAW, law))
    assert caught.value.trimmed["trim"].code == 18
    assert part.events[-1] == ("test", False)
    assert ("sel", select) not in part.events
