# Tester trim procedure
import csv
import math
from pathlib import Path

import pytest

from tester.trim import MAX_READINGS, SETTLE_S, UNITS, StaleReading, TrimError, law_code, trim_part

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

def test_known_answer_of_the_law():
    print(f"exact 1/R^2 law with {UNITS} units and 10 uA at code 18")
    part = Part(lambda code: TARGET * ((UNITS - 18) / (UNITS - code)) ** 2)
    assert law_code(16, part.current(16)) == pytest.approx(18, abs=1e-9)
    result = trim_part(part.set_code, part.read_pad_ua)
    assert [(reading.code, reading.current_ua) for reading in result.readings] == [
        (16, TARGET * ((UNITS - 18) / (UNITS - 16)) ** 2), (18, TARGET)]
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
        (1.5, 0.2, [16, 4, 0, 1], 0),
        (1.5, 17.6, [16, 17, 18], 18),
        (1.5, 0.6, [16, 4, 1, 0], 1),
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
