# PTAT trim-sweep and proportionality measurements on stand-in cells with known answers
import importlib.util
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KELVIN = 273.15
REFERENCE = 300.15

# Stand-ins with the benches' ports and probed nets
# A node voltage stands for a current in uA: the core's pg for its output,
# pgp for the PTAT share, and each sink sinks 1 uA per volt of its vbn.
CELLS = """
.subckt bias_core vdd vss oa pg ns rgnd t0 t1 t2 t3 t4
bcode code vss v = (v(t0) + 2*v(t1) + 4*v(t2) + 8*v(t3) + 16*v(t4))/v(vdd)
bpg pg vss v = CORE_LAW
rns ns vss 1k
rna na vss 1k
rnb nb vss 1k
.ends bias_core
.subckt dist vdd vss pg vbn vbc
bvbn vbn vss v = v(pg)
rvbc vbc vss 1k
.ends dist
.subckt sink vdd vss vbn vbc en en_b out pad
gout out vss value = {1e-6*v(vbn)}
.ends sink
.subckt client out vdd
rclient out vdd 10k
.ends client
.subckt ptat_gen vdd vss
vea ea vss 0.7
veb eb vss 0.7
rnd nd vss 1k
.ends ptat_gen
.subckt ptat_core vdd vss pgp pt0 pt1 pt2 pt3 pt4
bcode code vss v = (v(pt0) + 2*v(pt1) + 4*v(pt2) + 8*v(pt3) + 16*v(pt4))/v(vdd)
bpgp pgp vss v = PTAT_LAW
xgen vdd vss ptat_gen
.ends ptat_core
.subckt distp vdd vss pgp pg vbnp vbcp
bvbnp vbnp vss v = v(pgp) + 0.42*v(pg)
rvbcp vbcp vss 1k
.ends distp
"""

# The constant-gm output is 10 uA exactly at code 18
CORE_LAW = "10 + 0.2*(v(code) - 18)"
SHARE = 4.2
UNITS = 56.2
SCALE = 237.5


def load_record():
    spec = importlib.util.spec_from_file_location("ptat_resistor", ROOT / "benches" / "records" / "ptat_resistor.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run(tmp_path, bench, ptat_law, core_law=CORE_LAW):
    body = load_record().bench_body(ROOT / "benches" / f"{bench}.sp")
    cells = CELLS.replace("CORE_LAW", core_law).replace("PTAT_LAW", ptat_law)
    deck = tmp_path / f"{bench}.sp"
    deck.write_text(f"* {bench} on stand-ins\n.param vdd=1.8\n.temp 27\n{cells}\n{body}")
    print(f"running {bench} with the PTAT share {ptat_law}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                          timeout=300, env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    return done.returncode, done.stdout + done.stderr


def figures(text):
    return {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)\s*$", text)}


def sweep_law(code):
    return SHARE + SCALE / (UNITS - code)


def test_trim_sweep_reads_the_law(tmp_path):
    code, text = run(tmp_path, "ptat_trimsweep", f"{SCALE}/({UNITS} - v(code))")
    found = figures(text)
    print(found)
    assert code == 0
    steps = [100 * (sweep_law(k) / sweep_law(k - 1) - 1) for k in range(1, 32)]
    assert found["core_code"] == 18
    assert found["i_code0_ua"] == pytest.approx(sweep_law(0), rel=1e-4)
    assert found["i_code31_ua"] == pytest.approx(sweep_law(31), rel=1e-4)
    assert found["step_min_pct"] == pytest.approx(min(steps), rel=1e-3)
    assert found["step_max_pct"] == pytest.approx(max(steps), rel=1e-3)
    margin = min(10 * (10 - sweep_law(0)), 10 * (sweep_law(31) - 10))
    assert found["span_margin_pct"] == pytest.approx(margin, rel=1e-3)


def test_trim_sweep_margin_from_either_end(tmp_path):
    # Shift the range up past 10 uA at code 0, then down past it at code 31
    for shift, binding in ((1.6, 0), (-3.7, 31)):
        found = figures(run(tmp_path, "ptat_trimsweep", f"{shift} + {SCALE}/({UNITS} - v(code))")[1])
        bottom = 10 * (10 - (sweep_law(0) + shift))
        top = 10 * ((sweep_law(31) + shift) - 10)
        print(f"shift {shift}: code 0 leaves {bottom:.3f} %, code 31 {top:.3f} %, read {found['span_margin_pct']}")
        assert min(bottom, top) < 0
        assert (bottom < top) == (binding == 0)
        assert found["span_margin_pct"] == pytest.approx(min(bottom, top), rel=1e-3)


def test_trim_sweep_falling_law_gives_negative_steps(tmp_path):
    text = run(tmp_path, "ptat_trimsweep", f"{SCALE}/(25 + v(code))")[1]
    found = figures(text)
    print(found)
    assert found["step_min_pct"] < found["step_max_pct"] < 0


def test_trim_sweep_without_output_fails(tmp_path):
    code, text = run(tmp_path, "ptat_trimsweep", "-6")
    assert code != 0
    assert "no output current" in text


def prop_law(factor):
    return f"({SCALE}/({UNITS} - v(code)))*({factor})"


KELVIN_RATIO = f"(temper + {KELVIN})/{REFERENCE}"


def test_proportional_output_departs_nothing(tmp_path):
    code, text = run(tmp_path, "ptat_prop", prop_law(KELVIN_RATIO), f"({CORE_LAW})*{KELVIN_RATIO}")
    found = figures(text)
    print(found)
    assert code == 0
    assert found["trimmed_code"] == 15
    assert found["prop_pct"] < 1e-3


def test_constant_output_departs_most_at_110(tmp_path):
    found = figures(run(tmp_path, "ptat_prop", prop_law("1"))[1])
    print(found)
    assert found["prop_pct"] == pytest.approx(100 * (1 - REFERENCE / (110 + KELVIN)), rel=1e-4)
    assert found["departure_0_pct"] == pytest.approx(100 * (REFERENCE / KELVIN - 1), rel=1e-4)


@pytest.mark.parametrize("slope", [0.002, -0.002])
def test_departure_keeps_its_sign(tmp_path, slope):
    tilt = f"(1 + {slope}*(temper - 27))"
    found = figures(run(tmp_path, "ptat_prop", prop_law(f"{KELVIN_RATIO}*{tilt}"),
                        f"({CORE_LAW})*{KELVIN_RATIO}*{tilt}")[1])
    print(found)
    assert found["departure_110_pct"] == pytest.approx(100 * slope * 83, rel=1e-3)
    assert found["departure_0_pct"] == pytest.approx(-100 * slope * 27, rel=1e-3)
    assert found["prop_pct"] == pytest.approx(100 * abs(slope) * 83, rel=1e-3)


def test_worst_departure_at_the_cold_end(tmp_path):
    bend = "(1 + 0.01*max(27 - temper, 0))"
    found = figures(run(tmp_path, "ptat_prop", prop_law(f"{KELVIN_RATIO}*{bend}"),
                        f"({CORE_LAW})*{KELVIN_RATIO}*{bend}")[1])
    print(found)
    assert found["departure_110_pct"] == pytest.approx(0, abs=1e-3)
    assert found["prop_pct"] == pytest.approx(27, rel=1e-3)


def test_prop_without_output_fails(tmp_path):
    code, text = run(tmp_path, "ptat_prop", "-6")
    assert code != 0
    assert "no output current" in text
