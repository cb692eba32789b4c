# Untrimmed spread script
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import montecarlo  # noqa: E402

NAMES = ("i_code0_ua", "i_code16_ua", "i_code31_ua")


def die(low, middle, high):
    return {"i_code0_ua": low, "i_code16_ua": middle, "i_code31_ua": high}


def test_reads_last_value_of_each_name():
    text = "i_code0_ua = 6.5\ni_code16_ua = 9\nnoise line\ni_code16_ua = 10.25\ni_code31_ua = 14\n"
    assert montecarlo.read_figures(text, NAMES) == {"i_code0_ua": 6.5, "i_code16_ua": 10.25, "i_code31_ua": 14.0}


def test_missing_value_fails():
    with pytest.raises(ValueError, match="i_code31_ua"):
        montecarlo.read_figures("i_code0_ua = 6\ni_code16_ua = 10\n", NAMES)


def test_garbled_value_fails():
    with pytest.raises(ValueError, match="not a number"):
        montecarlo.read_figures("i_code0_ua = 6\ni_code16_ua = 1O.2\ni_code31_ua = 14\n", NAMES)


def test_spread_known_answer():
    result = montecarlo.spread([die(6, 9, 14), die(6, 10, 14), die(6, 11, 14)])
    assert result["mean_ua"] == pytest.approx(10)
    assert result["sigma_pct"] == pytest.approx(10)
    assert result["misses"] == []


def test_misses_in_both_orders():
    dies = [die(6, 10, 14), die(10.5, 14, 20), die(4, 6, 9.5)]
    assert montecarlo.spread(dies)["misses"] == [1, 2]
    assert montecarlo.spread(dies[::-1])["misses"] == [0, 1]


def test_one_die_is_no_spread():
    with pytest.raises(ValueError):
        montecarlo.spread([die(6, 10, 14)])
