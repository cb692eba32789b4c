# Whole circuit in ngspice as a part on the tester
import os
import re
import subprocess
from dataclasses import dataclass, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "cells" / "bias_top.sp"
CLIENT = ROOT / "benches" / "client.sp"

TRIM_SUPPLY_V = 1.8
RAMP_S = 10e-6
EDGE_S = 20e-9
SUPPLY_MOVE_S = 1e-6
WINDOW_S = 5e-6
PAD_V = 0.8
OUTPUTS = 8
PTAT_OUTPUTS = 2
MIDDLE_CODE = 16

# Steps of at most 100 ns read every window as 20 ns steps do, in under half
# the time, because each reading averages a settled window and the pin edges
# are breakpoints of their own.
STEP_S = 100e-9

# ngspice set-up of each run folder
SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set norefvalue
set numdgt=10
"""
VALUE = re.compile(r"^(pad|out\d|ptat\d)_a\s*=\s*(\S+)\s*$", re.MULTILINE)


class SimulationError(RuntimeError):
    """ngspice failed or printed no value for a window."""


@dataclass(frozen=True)
class State:
    code: int
    ptat_code: int
    test: bool
    select: int
    supply_v: float


def spice_folder(folder):
    """Create a run folder with the project's ngspice set-up in it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def top_subcircuit():
    """bias_top without its includes, so that signoff's netlist supplies every cell."""
    return "".join(line for line in TOP.read_text().splitlines(keepends=True) if not line.lower().startswith(".include"))


class NgspicePart:
    """The whole circuit as a part that stays powered from its first trim code to its last reading.

    Every reading simulates the whole history again, from the supply ramp
    through each pin change, and averages over a window that starts no
    earlier than the settle time after the last change. Every pin set before
    the first trim code is its level at power-up. The part runs at the
    header's temperature unless temp_c is given.
    """

    def __init__(self, folder, supply_v=TRIM_SUPPLY_V, test=True, select=0, temp_c=None, name="part", header=None,
                 netlist=None, ptat_code=MIDDLE_CODE):
        self.folder = spice_folder(folder)
        self.header = header or os.environ["SIGNOFF_HEADER"]
        self.netlist = netlist or os.environ["SIGNOFF_NETLIST"]
        self.temp_c = temp_c
        self.name = name
        self.state = State(None, ptat_code, test, select, supply_v)
        self.events = []
        self.now = RAMP_S
        self.last_change = RAMP_S
        self.runs = 0

    def set_code(self, code):
        """Set the constant-gm trim code."""
        self.set_trim("trim", code)

    def set_trim(self, name, code):
        """Set the trim code (name trim) or the PTAT trim code (name ptrim)."""
        if isinstance(code, bool) or code not in range(32):
            raise ValueError(f"code {code!r} lies outside 0 to 31")
        fields = {"trim": "code", "ptrim": "ptat_code"}
        if name not in fields:
            raise ValueError(f"no trim array named {name!r}")
        self._change(replace(self.state, **{fields[name]: code}), EDGE_S)

    def set_test(self, test):
        self._change(replace(self.state, test=bool(test)), EDGE_S)

    def set_select(self, select):
        if isinstance(select, bool) or select not in range(16):
            raise ValueError(f"select code {select!r} lies outside 0 to 15")
        self._change(replace(self.state, select=select), EDGE_S)

    def set_mode(self, test, supply_v=None):
        """Set or leave test mode and move the supply, on the running part."""
        self._change(replace(self.state, test=test), EDGE_S)
        if supply_v is not None and supply_v != self.state.supply_v:
            self._change(replace(self.state, supply_v=supply_v), SUPPLY_MOVE_S)

    def read_pad_ua(self, settle_s):
        """Pad current in uA, averaged over a window from settle_s after the last change."""
        return self._read(settle_s)["pad"]

    def read_outputs_ua(self, settle_s):
        """The eight output currents into their clients in uA, read like the pad."""
        return self.read_all_ua(settle_s)[0]

    def read_all_ua(self, settle_s):
        """The eight outputs and the two PTAT outputs into their clients in uA, from one reading."""
        values = self._read(settle_s)
        return ([values[f"out{index}"] for index in range(OUTPUTS)],
                [values[f"ptat{index}"] for index in range(PTAT_OUTPUTS)])

    def _change(self, state, edge_s):
        if self.state.code is None:
            self.state = state
            return
        if state == self.state:
            return
        time = max(self.now, self.last_change)
        self.events.append((time, edge_s, self.state, state))
        self.last_change = time + edge_s
        self.state = state

    def _read(self, settle_s):
        if self.state.code is None:
            raise SimulationError("no code was set before the first reading")
        if settle_s < 0:
            raise ValueError(f"negative settle time {settle_s}")
        start = max(self.now, self.last_change + settle_s)
        stop = start + WINDOW_S
        self.runs += 1
        deck = self.folder / f"{self.name}_{self.runs}.sp"
        deck.write_text(self._deck(start, stop))
        log = deck.with_suffix(".log")
        with open(log, "w") as file:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=file, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        values = {name: -1e6 * float(number) for name, number in VALUE.findall(text) if self._number(number)}
        if done.returncode != 0 or len(values) != OUTPUTS + PTAT_OUTPUTS + 1:
            tail = "\n".join(text.splitlines()[-15:])
            raise SimulationError(f"ngspice run {log} gave no reading (exit {done.returncode}):\n{tail}")
        self.now = stop
        return values

    @staticmethod
    def _number(text):
        try:
            float(text)
        except ValueError:
            return False
        return True

    def _pwl(self, level):
        first = self.events[0][2] if self.events else self.state
        points = [(0.0, 0.0), (RAMP_S, level(first))]
        for time, edge_s, before, after in self.events:
            points += [(time, level(before)), (time + edge_s, level(after))]
        return "pwl(" + " ".join(f"{time:.12g} {volts:.6g}" for time, volts in points) + ")"

    def _deck(self, start, stop):
        lines = [
            f"* {self.name}: whole circuit on the tester, run {self.runs}",
            f".include {self.header}",
            f".include {self.netlist}",
            f".temp {self.temp_c}" if self.temp_c is not None else "",
            f".include {CLIENT}",
            top_subcircuit(),
            "* supply with a 10 us ramp",
            f"vsup vsupf 0 {self._pwl(lambda state: state.supply_v)}",
            "rsup vsupf vdd 1",
            "",
            "* pins driven through 1 kOhm with the supply as their high level",
        ]
        for bit in range(5):
            drive = self._pwl(lambda state, bit=bit: state.supply_v * bits(state.code, 5)[bit])
            lines += [f"vtr{bit} tr{bit}d 0 {drive}", f"rtr{bit} tr{bit}d trim{bit} 1k"]
        for bit in range(5):
            drive = self._pwl(lambda state, bit=bit: state.supply_v * bits(state.ptat_code, 5)[bit])
            lines += [f"vptr{bit} ptr{bit}d 0 {drive}", f"rptr{bit} ptr{bit}d ptrim{bit} 1k"]
        lines += [f"vtest testd 0 {self._pwl(lambda state: state.supply_v * state.test)}", "rtest testd test 1k"]
        for bit in range(4):
            drive = self._pwl(lambda state, bit=bit: state.supply_v * bits(state.select, 4)[bit])
            lines += [f"vsel{bit} sel{bit}d 0 {drive}", f"rsel{bit} sel{bit}d sel{bit} 1k"]
        lines += [
            "",
            "* tester's force line on the pad",
            f"vpad padf 0 {PAD_V}",
            "rpad padf pad 100",
            "cpad pad 0 2p",
            "",
            "xdut vdd 0 trim0 trim1 trim2 trim3 trim4 ptrim0 ptrim1 ptrim2 ptrim3 ptrim4",
            "+ test sel0 sel1 sel2 sel3 " + " ".join(f"out{index}" for index in range(OUTPUTS))
            + " " + " ".join(f"ptat{index}" for index in range(PTAT_OUTPUTS)) + " pad bias_top",
            "",
            "* clients, each behind its meter",
        ]
        for index in range(OUTPUTS):
            lines += [f"vm{index} out{index} c{index} 0", f"xcl{index} c{index} vdd client"]
        for index in range(PTAT_OUTPUTS):
            lines += [f"vmp{index} ptat{index} cp{index} 0", f"xclp{index} cp{index} vdd client"]
        meters = ["i(vpad)"] + [f"i(vm{index})" for index in range(OUTPUTS)] + [f"i(vmp{index})" for index in range(PTAT_OUTPUTS)]
        lines += [
            "",
            ".control",
            "save " + " ".join(meters),
            f"tran {STEP_S:g} {stop:.12g}",
            f"meas tran pad_a avg i(vpad) from={start:.12g} to={stop:.12g}",
            'echo "pad_a = $&pad_a"',
        ]
        for index in range(OUTPUTS):
            lines += [
                f"meas tran out{index}_a avg i(vm{index}) from={start:.12g} to={stop:.12g}",
                f'echo "out{index}_a = $&out{index}_a"',
            ]
        for index in range(PTAT_OUTPUTS):
            lines += [
                f"meas tran ptat{index}_a avg i(vmp{index}) from={start:.12g} to={stop:.12g}",
                f'echo "ptat{index}_a = $&ptat{index}_a"',
            ]
        lines += [".endc", ".end", ""]
        return "\n".join(lines)
