Design notes
============

rindle-bias is a beta multiplier on res_high_po whose two branch nodes are
held equal by a two-stage Miller OTA. MP3 copies the branch current into a
wide-swing cascode reference, and eight cascoded sinks copy that reference
1:1. The core (bgm, ota, startup and trim_array) is drawn and extracted,
and every row of signoff/bias.toml simulates the extracted core with dist,
the sinks and the decoder on schematic transistors with their estimated wire
loads. Figures marked schematic were taken before the core was drawn or with
``--schematic``.

Core
----

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - MP1, MP2, MP3
     - four pfet_01v8_lvt 8/8 each (256 um²)
     - matching, Vov 0.34 V at 10 uA. The long-channel pfet_01v8 needs
       more than 1.4 V of Vsg at 10 uA and can't be used.
   * - M1
     - nfet_01v8 8/8
     - Vov 0.28 V at 10 uA, 64 um²
   * - M2
     - four separate M1 units
     - K = 4
   * - Rab
     - six res_high_po 0.69/105 in series, near 300 kΩ
     - sets the impedance at nb, so the core gain and the nb pole stay
       where the OTA can hold the loop
   * - Trim unit
     - res_high_po 5.73/1.055, near 131 Ω
     - 77 fixed units plus 1, 2, 4, 8 and 16 switched units
   * - Trim switches
     - nfet_01v8 fingers of 10/0.15 (36, 18, 9, 5 and 3 for bits 0 to 4)
     - on-resistance at most 2.15 % of its segment at ss, resistor low,
       1.62 V and 27 C (scratch sweep of each switch with the bits below it
       off), 2.00 % at 0 C

cells/trim_array.sp is written by cells/trim_array.py.

Untrimmed spread and trim law
-----------------------------

The untrimmed branch current was measured before anything was tuned, with
``signoff sim signoff/bias.toml trimsweep --corner tt,slow_cold,fast_hot``
at 27 C and each corner's supply.

.. list-table::
   :header-rows: 1

   * - Corner at 27 C
     - Code 0 (uA)
     - Code 16 (uA)
     - Code 31 (uA)
     - Steps (%)
     - Span margin (%)
   * - tt
     - 7.143
     - 9.603
     - 13.633
     - 1.67 to 2.65
     - 28.6
   * - slow_cold (ss, res low, 1.62 V)
     - 9.539
     - 13.074
     - 18.880
     - 1.78 to 2.75
     - 4.62
   * - fast_hot (ff, res high, 1.98 V)
     - 5.685
     - 7.516
     - 10.478
     - 1.58 to 2.52
     - 4.78

The untrimmed current at code 16 spans 0.78 to 1.36 of tt, a ratio of 1.74.
The first core (MP units 4/4, M1 units 5/5) was measured the same way before
any tuning: 7.067, 9.590 and 13.831 uA at tt, 9.507, 13.177 and 19.357 uA at
slow_cold, and 5.599, 7.461 and 10.542 uA at fast_hot. On that sweep a fit
of log I against log(N − code) over all 32 codes at tt gives an exponent of
−1.98 with N = 108, and the local exponent runs from −1.81 at code 0 to
−2.10 at code 31, so M2 sits closer to strong inversion than the plan's
−1.6. N0 was first 72, which gave a 2.99 % top step at slow_cold, and was
raised to 74. With 74 units of 5.73/1.14 the top step was 2.86 % at
slow_cold, above the plan's 2.8 % budget. The fixed string is now 77 shorter
units of 5.73/1.055, which keeps the span nearly where it was and brings the
top step to 2.75 %. The local exponent of the present core is −1.91 at tt,
−2.02 at slow_cold and −1.81 at fast_hot. The 1/R² law through code 16 fits
every code within 1.23 % with N = 112, which is the tester's effective unit
count (N = 109 left 2.14 %). The nominal die trims at code 18.

Run: every sweep above is from ``signoff sim signoff/bias.toml trimsweep
--corner tt,slow_cold,fast_hot``, on the schematic core.

Untrimmed mismatch
------------------

Each die's untrimmed current must stay inside the code range, so three
sigma of the per-die spread must fit inside the span margins of slow_cold and
fast_hot. The first core (MP units 4/4, M1 units 5/5) gave a sigma of
2.26 % at code 16 on 10 samples at tt, against a budget of 1.5 %. The
sensitivities were measured on single devices in scratch runs at code 16:
1.22 % per mV of threshold offset in MP1 or MP2, 1.35 % per mV in M1 or the
M2 group and 0.147 % per mV at the OTA's input. The OTA's offset of 2.8 mV
sigma moves the current by only 0.41 %, because the OTA only equalizes the
drains of MP1 and MP2.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Sigma of code-16 current
   * - first core, 10 samples
     - 2.26 %
   * - OTA input pair four times larger, 10 samples
     - 2.23 %
   * - MP units 6/6, M units 8/8, 30 scratch samples
     - 1.44 %, too close to the budget
   * - MP units 8/8, M units 8/8, 30 samples
     - 1.19 %, kept

The chosen core holds a sigma of 1.18 % at tt on the drawn core, so three
sigma (3.5 %) lies inside the span margins of 4.6 % at slow_cold and 4.1 %
at fast_hot (the latter with the drawn array's wiring resistance, see
Layout). The fourfold gate area on pg lowered the phase margin, which the
nulling resistor later restored (see Loop).

Loop
----

The OTA has an nfet_01v8_lvt input pair (1/10, two 0.5/10 halves a side) on an nfet_01v8_lvt tail
(1/10) whose gate is na, so the amplifier is off whenever the core is off.
Its second stage is a pfet_01v8_lvt driver against an nfet_01v8_lvt sink
(3/10) biased from na through a 500 kΩ, 1.45 pF low-pass (near 220 kHz). The tail and sink
are low-threshold devices, so they keep about a tenth of their final current
while na is still low during start-up. Cc is a
2.9 pF MIM with a nulling resistor of about 70 kΩ (res_high_po 0.5/105),
which puts the zero just under the second stage's pole. The loop bench
breaks the loop at the oa/pg strap by double injection, with the extracted
core and the distribution's loads on both sides, and refuses a loop that is
positive at dc.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin, code 0 / 31 (deg)
     - Unity gain, code 0 / 31 (MHz)
   * - tt
     - 76.4 / 85.8
     - 0.47 / 0.98
   * - slow_cold
     - 73.0 / 82.4
     - 0.52 / 1.07
   * - fast_hot
     - 76.9 / 88.8
     - 0.39 / 0.83

Run: ``signoff run signoff/bias.toml``, extracted core. The unity-gain
frequency at code 0 lies below the plan's 0.5 MHz at tt and fast_hot. With
the first nulling resistor (0.69/105, about 48 kΩ) the margin was 61.8 to
72.4 degrees on the extracted core and fell to 58.8 degrees at the crossing
of fast transistors and low resistor (see Crossings of the ranges). A scratch
copy of the loop bench that also printed the loop gain where the phase
reaches −180 degrees gave these gain margins at that crossing, code 0 / 31,
on the schematic core: 25.6 / 19.5 dB with 48 kΩ, 21.5 / 14.7 dB with 70 kΩ
and 15.9 / 9.9 dB with 100 kΩ (0.35/105), which reached 88 degrees of phase
margin. The 70 kΩ resistor was kept.

Start-up
--------

The start-up senses na between a long pfet_01v8 pull-up and an nfet_01v8
pull-down, and pulls pg low through a weak nfet while na is low. It draws no
static current once the core runs. The startup bench ramps the supply of two
whole parts, at codes 0 and 31, in 10 us, and reports the latest time that
any of the sixteen outputs leaves its 1 % band.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settling, code 0 / 31 (us)
     - Supply current of the part, code 0 / 31 (uA)
   * - tt
     - 13.64 / 13.36
     - 29.9 / 55.6
   * - slow_cold
     - 12.93 / 12.85
     - 35.5 / 66.9
   * - fast_hot
     - 13.58 / 13.73
     - 30.0 / 56.8

Run: ``signoff run signoff/bias.toml``, extracted core. On the schematic
core the same bench gives 13.11 / 12.89, 12.36 / 12.36 and 13.26 / 13.42 us
(``signoff sim signoff/bias.toml startup --corner tt,slow_cold,fast_hot
--schematic``), so the drawn wiring adds 0.2 to 0.6 us. The first cut, with
standard-threshold tail and sink, settled in 25.0 us at slow_cold on the
same bench. The plan's 12 us target is still missed by up to 1.3 us. The
supply current of the part includes the logic and the eight sinks' gates,
with the clients excluded, so it is not the core current row's figure. No latch was found at ss and 27 C
or at ff and 0 C at codes 0, 16, 23, 28 and 31, or at the three corners at
codes 16, 23 and 28 in scratch transients. The latch record bench now
repeats the check at ss and 27 C and at ff and 0 C (see Crossings of the
ranges).

Distribution and outputs
------------------------

dist copies the branch current with MP3 into a sink replica (nfet_01v8
20/4 mirror under an 80/1 cascode). The cascode gate vbc comes from a second
PMOS copy of 5 uA into a 20/4 device on vbn, in triode, under a 1/1 diode,
which tracks the sink devices over process and temperature. The mirror
drains sit at 0.239, 0.249 and 0.268 V at tt, slow_cold and fast_hot.

Each sink is the same mirror and cascode, followed by two transmission
gates (nfet_01v8_lvt 6/0.15 beside two series pfet_01v8_lvt 24/0.35 whose
midpoint is pulled to vss while the gate is off). The out gate conducts
while en is low and the pad gate while en is high.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Pad against client, pad 0.4 to 1.2 V, code 16 (%)
     - 0.067
     - 0.035
     - 0.107
   * - Output mismatch sigma, 30 samples (%)
     - 0.494
     - 0.492
     - 0.414
   * - Gate drop at 1.62 V over 0.4 to 1.2 V (mV)
     - 8.5
     - 17.1
     - 6.4
   * - Output resistance, 0.4 to 1.2 V average (MΩ)
     - 107
     - 100
     - 90

Pad and mismatch are from ``signoff run signoff/bias.toml``. The gate drop and the output
resistance are from the gates record bench at 1.62 V and a scratch sweep.
Just above the pad floor, between 0.40 and 0.45 V at fast_hot, the output
resistance falls to about 35 MΩ, under the plan's 50 MΩ budget. The pad row
is still met there.

Logic
-----

bias_ctrl decodes the test-mode pins into the sinks' gate enables and
buffers the trim code onto the switch gates. While test is low every en is 0
and every en_b is 1, so each sink feeds its client. While test is high only
the sink selected by sel has en at 1, and its current goes to the pad. t
follows trim in either mode. The circuit in every row is cells/bias_ctrl.sp
(kit standard cells), and rtl/bias_ctrl.sv is its SystemVerilog with the same
ports and function.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - test
     - in
     - 1 steers the selected output to the pad
   * - sel[2:0]
     - in
     - output steered to the pad in test mode
   * - trim[4:0]
     - in
     - trim code
   * - en[7:0]
     - out
     - 1 closes the pad gate of that sink (en0 to en7 in the SPICE cell)
   * - en_b[7:0]
     - out
     - complement of en, 1 closes the client gate
   * - t[4:0]
     - out
     - trim code onto the switch gates, buffered to the full supply

The RTL gates the decoded select with an AND of test rather than an if, so
an unknown test shows as unknown enables in simulation instead of reading as
low.

The logic bench (benches/logic.py) checks three netlists against one truth
table of all 512 combinations of test, sel and trim:

* the RTL, with the testbench benches/bias_ctrl_tb.sv in Icarus,
* a gate netlist that the bench maps itself with yosys onto the kit's
  tt Liberty, with the same testbench and the kit's functional cell models,
* the SPICE cell in ngspice at tt, stepped through every code at 20 ns a
  code from 1 kΩ drivers with 1 ns edges. Each en and en_b line carries the
  gates of one sink and each t line its switch fingers. An output counts as
  0 below 0.2·vdd and as 1 above 0.8·vdd, 2 ns before the next code.

The reset test runs first in the same testbench, on the RTL and on the gate
netlist. It holds test low for 20 ns with sel and trim undriven (z), then
for 20 ns with sel and trim unknown (x), and counts every en and en_b bit
that is not 0 or 1 at the end of each step. t is left out of that count,
because it follows an unknown trim by design. The bench synthesises its own
gate netlist because benches share no results, and yosys maps the decoder in
under a second where the flow takes a minute. The flow bench runs the same
testbench on its own final netlist, with the flow's buffers and sizing, and
prints no figure if that netlist fails.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Failed combinations
     - Unknown enables after reset
   * - RTL
     - 0 (rtl_failures)
     - 0 (rtl_reset_unknown)
   * - yosys gate netlist
     - 0 (gate_failures)
     - 0 (gate_reset_unknown)
   * - SPICE cell, tt
     - 0 (spice_failures)
     - not run
   * - Sum
     - 0 (logic.failures)
     - 0 (logic.reset_unknown)

Run: ``signoff sim signoff/bias.toml logic --corner tt``, about 35 s, of
which the ngspice table takes 31 s on one thread.

The flow script flow/run_flow.py runs the stock OpenROAD flow on sky130hd
with flow/config.mk and flow/constraint.sdc in the bench's own folder, up
to the final GDS and the flow's KLayout DRC. It then times the final design
with its extracted parasitics by flow/report.tcl, once for each Liberty
corner with only that corner loaded. The flow itself repairs both corners
together (CORNERS = slow fast).

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Slow corner
     - sky130_fd_sc_hd__ss_100C_1v60
   * - Fast corner
     - sky130_fd_sc_hd__ff_n40C_1v95
   * - Virtual clock
     - 10 ns, with 2 ns of input and of output delay on every pin
   * - Derate
     - 0.95 early, 1.05 late
   * - Pin drivers and loads
     - buf_1 on every input, 0.17 pF on each enable, 0.65, 0.33, 0.17,
       0.10 and 0.06 pF on t0 to t4
   * - Die
     - 60 by 60 um, because a die of 40 um leaves the met5 straps of the
       kit's power grid no room
   * - Threads
     - 2 (NUM_CORES)

The virtual clock only frames the pins. The tester waits 20 us after each
change of test, sel or trim, so a pin-to-pin delay within 6 ns leaves a wide
margin. The loads are the gate areas of one sink and of each trim switch.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Router DRC markers (route_markers)
     - 0
   * - KLayout DRC items on the final GDS (drc_items)
     - 0
   * - Antenna violations (antenna_violations)
     - 0
   * - Slew, capacitance and fanout misses at both corners (net_violations)
     - 0
   * - flow.violations, their sum
     - 0
   * - Setup and hold slack, slow corner (ns)
     - 2.856 and 4.374
   * - Setup and hold slack, fast corner (ns)
     - 5.006 and 4.141
   * - flow.slack_slow_ns, flow.slack_fast_ns
     - 2.856, 4.141
   * - Testbench failures on the final netlist
     - 0

Run: ``signoff sim signoff/bias.toml flow --corner tt`` (or ``make logic``
for both benches), 57 s, of which the flow's make takes 48 s. The flow's own
``make lvs`` fails as installed and is not run, and the flow's GDS is not
placed in the chip, so there is no LVS of the decoder's layout.

The planted fault tests/faults/select_bits_reversed.patch reads sel in
reverse order. It fails logic_bench with 256 failed combinations, 128 on the
RTL and 128 on the gate netlist (``signoff run signoff/bias.toml --only
faults``). The SPICE cell does not change under the patch.

Model
-----

The Python model (model/bias_model.py) gives one output's current against
trim code, temperature and supply at one process corner, with the spread
from mismatch. Its equations are these, where d is the temperature less
27 C and every drift is a quadratic in d through 0, 27 and 110 C:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Equation
   * - Array resistance
     - R = Ru(T)·(N0 + units left in the string) + Σ Ron,k(T)·(1.8 − Vt)/(vdd − Vt) over the closed switches
   * - Branch current
     - ln I = ln I0 + ln h(T) + n(T)·x + c(T)·x², with x = ln(R/R0) and R0 the array at code 16, 27 C and 1.8 V
   * - Output
     - Iout = I·m(T)·(1 + s·(vdd − 1.8))
   * - Tester's code
     - the code whose output at 27 C and 1.8 V lies closest to 10 uA
   * - Spread
     - untrimmed sigma √(σcore² + σout²), trimmed sigma √(2σout² + step²/12)

The local exponent n + 2c·x runs from −1.80 at code 0 to −2.08 at code 31
at tt, so a single power cannot hold every code within the 2 % row. The
exponent also moves by about −0.003 a degree, which is what lets the model
follow the trimmed current to 110 C.

The model bench (``benches/model_bench.py``) fills the parameters at each
process corner from block simulations at 27 C and 1.8 V, with sweeps of
temperature and supply, and writes them to parameters.json in its run
folder. Then it trims the whole circuit with the tester's procedure at 27 C
and 1.8 V, powers up a part at the tester's code at the corner's own
temperature and supply, and compares the model's current at that code with
all eight outputs. No figure of that last run feeds the model.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block simulation
     - tt
     - slow_cold
     - fast_hot
   * - N0, Ru at 27 C (Ω)
     - drawn array alone (core unpowered, 10 uA), code 0, and N0 from cells/trim_array.py
     - 77, 132.51
     - 77, 114.06
     - 77, 150.36
   * - Ron of bits 0 to 4 (Ω)
     - the array at codes 1, 2, 4, 8 and 16
     - 2.1 to 25.1
     - 2.3 to 27.4
     - 1.9 to 22.7
   * - Vt, Ron drift
     - the array at code 31, gate at 1.62 V, 0 to 110 C
     - fitted
     - fitted
     - fitted
   * - n, c at 27 C
     - core with dist and a sink, codes 0, 16 and 31
     - −1.934, 0.409
     - −2.058, 0.350
     - −1.823, 0.403
   * - n(T), c(T), h(T)
     - the same three codes swept 0 to 110 C
     - fitted
     - fitted
     - fitted
   * - m at 27 C, s (%/V)
     - the sink into its client against the branch, 1.62 to 1.98 V
     - 1.0018, 0.037
     - 1.0018, −0.005
     - 1.0019, 0.064
   * - σcore, σout (%)
     - recorded, not simulated by the bench
     - 1.181, 0.607
     - 1.161, 0.607
     - 1.176, 0.607

The threshold Vt is a fitted figure that makes the small supply term of the
switches come out right. It is not a device threshold. The mismatch sigmas
are the code-16 figures of ``make montecarlo`` and the worst of the
mismatch row, because a Monte Carlo inside the bench would cost it minutes
at every corner. A scratch trial of 30 dies inside the bench gave an output
sigma of 1.55 %, against 0.5 to 0.6 % in the mismatch row. The trial may
have measured the whole die-to-die spread rather than the spread between
outputs, but this was not examined, and the trial is not part of the bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Model's code, tester's code
     - 18, 18
     - 3, 3
     - 29, 29
   * - Model, whole circuit at the corner (uA)
     - 10.032, 10.033
     - 9.0395, 9.0375
     - 13.277, 13.277
   * - model.trimmed_err_pct
     - 0.004
     - 0.022
     - 0.0015
   * - Model against the pad readings at 27 C (%)
     - 0.021
     - 0.037
     - 0.035

Run: ``signoff sim signoff/bias.toml model --corner tt,slow_cold,fast_hot``
on the extracted core, 54 s for the three corners side by side (about 45 s
of one core each, most of it the two or three pad readings and the part at
the corner). A model fed blocks at 0 C would aim at 10 uA there, which is
why every block runs at 27 C first.

Output noise
~~~~~~~~~~~~

The output noise is an estimate from ``.noise`` of the extracted core,
dist and one sink into its client at the tester's code and the corner's
temperature and supply, read as the current in the client's meter. It is
printed by the same bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - Density at 1 kHz (pA/√Hz)
     - 10 Hz to 1 MHz (nA rms)
     - Poly resistors' share of the noise power (%)
   * - tt
     - 29.6
     - 7.71
     - 12.0
   * - slow_cold
     - 28.4
     - 7.72
     - 12.9
   * - fast_hot
     - 33.9
     - 8.86
     - 11.3

The bench fails if no res_high_po unit is listed among the noise
contributions, so a resistor model that has gone silent can't pass unseen.
The largest single contributors at slow_cold are the sink mirror and
dist's reference mirror.

Records
~~~~~~~

``python3 scripts/model_records.py`` reruns the model bench at the three
corners and writes build/records/model.md, the output against temperature
(0 to 110 C at the trimmed code and the corner's supply), against supply at
27 C and against all 32 codes at 27 C and 1.8 V. Its figures come from the
model and not from transistors. The trimmed output rises from 9.00 to
13.37 uA at tt, 9.04 to 13.49 uA at slow_cold and 8.98 to 13.28 uA at
fast_hot between 0 and 110 C, and moves by 0.09, 0.02 and 0.09 % between
1.62 and 1.98 V at 27 C.

Circuit fault
~~~~~~~~~~~~~

tests/faults/trim_segment_short_layout.patch moves the tap between the
segments of bits 4 and 3 one unit towards the top of the drawn array, so bit
4 shorts 15 units and bit 3 shorts 9. The row trim_step_min fails at every
corner (−2.10 % at slow_cold, ``signoff run signoff/bias.toml --only
faults``). The model reads the drawn array, so its smallest array step
(array_step_min_ohm) falls from about one unit to about minus one unit. The
model bench itself was not run on the faulted layout.

Tester trim procedure
---------------------

Every part is trimmed once on the production tester, at 27 C and 1.8 V,
through the pad. The procedure is ``trim_part`` in tester/trim.py. It
reaches the part only through two calls, ``set_code(code)`` and
``read_pad_ua(settle_s)``, so the same function runs on the tester and on
ngspice in the trim, top and model benches. The read call must return the
pad current in uA, taken no earlier than ``settle_s`` after the last code
change. The procedure passes 20 us, the start-up bound, on every read,
because the part stays powered and a step from code 16 to 29 moves the
current by a third.

The procedure follows the law I ~ (N − code)^−n, with the effective unit
count N = 112 from the code sweep at tt (see Untrimmed spread and trim law).
The code that the law puts at 10 uA from a reading I at code c is
N − (N − c)·(I / 10 uA)^(1/n), with n = 2 for the first guess.

#. The pad is read at code 16.
#. The law code is set and read. If it rounds to 16, the neighbour towards
   10 uA is read instead.
#. The local exponent n is taken from these two readings. The code is kept
   if its reading lies within 0.4 of the step that n predicts towards
   10 uA. The bound is tighter than half a step because n comes from a
   chord, and near a tie the bracket decides.
#. Otherwise the law with n gives a corrected code, which is set and read.
#. From the reading closest to 10 uA, the code moves one step at a time
   towards 10 uA until two readings at adjacent codes bracket 10 uA, and the
   closer of the two is kept.

The part is left at the kept code, and the result holds that code's own
reading and every reading taken. At 0 and 31 no bracket is possible, so an
end code is kept only within half a step of 10 uA.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Target
     - 10 uA
   * - First code
     - 16
   * - Effective unit count N
     - 112
   * - Settle time after a code change
     - 20 us
   * - Readings, at most
     - 6
   * - Accepted reading
     - 2.5 to 40 uA
   * - Accepted local exponent
     - 0.75 to 4

The procedure refuses a part with ``TrimError``, whose message names the
code and lists the readings so far.

.. list-table::
   :header-rows: 1

   * - Case
     - Refusal
   * - No reading (None)
     - no reading at the code
   * - A string, a boolean, NaN or infinity
     - not a number
   * - A reading below zero
     - negative reading
   * - A reading outside 2.5 to 40 uA, such as one in amperes or an open pad
     - outside the accepted range
   * - Exactly the previous value at another code
     - ``StaleReading``, the pad was not read again
   * - A current that falls as the code rises, or two readings whose
       exponent lies outside 0.75 to 4 (nearly equal readings)
     - the current does not follow the code
   * - 10 uA more than half a step beyond code 0 or 31
     - beyond the code range
   * - No bracket after six readings
     - no code brackets 10 uA

Every exponent and corrected code comes from two readings at different
codes whose currents differ, so a difference of zero never reaches a
division. ``make pytest`` runs tests/test_trim.py: exponents −1.5, −1.6 and
−2 with 10 uA near codes 0, 16 and 31 and just outside the range, the same
laws at 639 crossings from code −0.45 to 31.45, the exact 1/R² law with
10 uA at code 18 as a known answer, the code sweep of the extracted core at
27 C and 1.8 V (tests/cases/trimsweep_27c_1v8.csv, from ``signoff sim
signoff/bias.toml trimsweep --corner tt,slow_cold,fast_hot --at vdd=1.8``),
brackets reached from either side with either reading kept, and every
refusal above. Every law part and every recorded corner ends at its best
code in at most four readings.

Benches
~~~~~~~

benches/ngspice_part.py drives the whole circuit as such a part: bias_top
with a client on every output, the pad forced at 0.8 V through 100 Ω and
2 pF, and every pin driven through 1 kΩ. Every reading simulates the whole
history again from the 10 us supply ramp, with each code change as 20 ns
edges in the PWL sources on the trim pins, so the part stays powered through
every change. The pad current is averaged over 5 us from the settle time
after the last change, and the first window is 30 to 35 us. The k-th reading
therefore simulates 35 + 25·(k − 1) us.

The trim bench (``python3 -m benches.trim_bench trim``) trims at 27 C and
1.8 V, powers the part up at the chosen code in normal mode at the row's
supply, and prints the worst of the eight outputs against 10 uA as
trim.err_pct. The top bench trims in the same way and then, on the running
part, leaves test mode, moves the supply to the row's in 1 us and reads the
eight outputs (top.iout_err_pct). An ngspice transient holds one
temperature, so the top bench trims at the row's temperature, which is
27 C in both of its rows. Both benches search the best code outwards from
the chosen one, by the worst output of parts powered up at 1.8 V. A part
that the procedure refuses stays untrimmed at code 16, and its outputs are
judged there, so that a broken part fails its row by its current rather than
by a missing figure. With the OTA's inputs swapped in the layout, the pad
reads 1.73 uA at code 16 at tt and the procedure refuses the part.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - chosen_code
     - code kept by the procedure
   * - best_code
     - code whose worst output lies closest to 10 uA at 1.8 V
   * - pad_readings
     - pad readings taken
   * - chosen_err_1v8_pct, best_err_1v8_pct
     - worst output error of those codes at 1.8 V
   * - out0_ua to out7_ua
     - outputs at the row's supply
   * - trim_refused
     - 1 if the procedure refused the part, else 0
   * - err_pct (trim), iout_err_pct (top)
     - worst output against 10 uA at the row's supply

.. list-table::
   :header-rows: 1

   * - Corner at 27 C
     - Chosen / best code
     - Pad readings
     - trim.err_pct at 1.62 / 1.8 / 1.98 V (%)
     - top.iout_err_pct (%)
   * - tt
     - 18 / 18
     - 2
     - 0.281 / 0.327 / 0.361
     - 0.327
   * - slow_cold
     - 3 / 3
     - 3
     - 0.825 / 0.839 / 0.854
     - 0.825
   * - fast_hot
     - 29 / 29
     - 2
     - 0.122 / 0.085 / 0.066
     - 0.066

Run: ``signoff sim signoff/bias.toml trim top --corner
tt,slow_cold,fast_hot -j 3``, extracted core, which took 3 min 25 s on
three cores (9 min 23 s of CPU time). The command also runs function_typical
at slow_cold and fast_hot at their own temperature, where the top bench
chose codes 9 and 17 and read 0.882 and 0.605 %. Each run takes 27 to 53 s
for five to seven transients of one thread. The rows of ``signoff run
signoff/bias.toml`` run the trim bench nine times and the top bench four
times, 8.2 min of run time in all. The earlier deck, which ran the procedure
in its own control loop with a fresh power-up for every reading, took about
26 s a run at tt, or about 6 min for the same thirteen runs.

Layout
------

bias_core is drawn by layout/bias_core.py with klayout.db from the kit's
layers. ``make layout`` writes build/layout/bias_core.gds and the plot
doc/bias_core_layout.png. The devices come from layout/mos.py (MOS rows,
dummies and tie rings) and layout/passives.py (res_high_po units, the trim
array, the resistor strips and the MIMs), and bias_core.py places the groups
at fixed coordinates and wires them on metal 3 (vertical) and metal 4
(horizontal) over the groups. ``signoff run signoff/core.toml`` passes with
zero DRC errors in the kit's KLayout deck and Magic's full rules, and an LVS
match of 220 devices and 11 ports. The cell is 148.8 by 146.1 um
(bias_core.area_um2 = 21,743), inside the plan's 150 by 150 um, and its
extracted wiring is 1,281 fF (bias_core.wiring_fF).

.. image:: bias_core_layout.png
   :width: 400

.. list-table::
   :header-rows: 1

   * - Group
     - Size (um)
     - Place
   * - Trim array, 108 units and five switches
     - 109.8 × 71.3
     - bottom left
   * - Cc (38 × 38 um) and Cf (27 × 27 um), MIM
     - 38.3 × 40.3, 27.3 × 29.3
     - bottom right, Cf above Cc
   * - Rz, filter resistor and Rab
     - 112.8 × 22
     - across the middle
   * - OTA input pair, tail and sink, with the start-up to its right
     - 88.9 × 10.5, 29.2 × 8.1
     - above the strips
   * - OTA load and driver, M1/M2 row, MP1/MP2 row
     - 59.4 × 11.5, 63.5 × 11.5, 87.0 × 11.6
     - stacked upwards, MP1/MP2 at the top

.. list-table::
   :header-rows: 1

   * - Pins
     - Metal and place
   * - vss, vdd, pg
     - metal 3
   * - ns, oa
     - metal 4, ns on the left edge and oa on the right
   * - rgnd, t0 to t4
     - metal 2 at the bottom edge
   * - na, nb (labels only)
     - metal 4
   * - sense (label only)
     - metal 2

The matched groups follow the plan. MP1 and MP2 are one row
D A B B A A B B A D in one n-well, and M1 and M2 one row D M2 M2 M1 M2 M2 D,
each in its own tie ring. The OTA's input pair and its load are each a
row D A B B A D of 0.5 um halves. Every dummy sits on its own diffusion with
every terminal on its rail, so LVS drops it and the schematic stays as it is.
Note that the gate spacing at the end of a row is therefore not the spacing
inside it. The trim array is 12 by 9 units with the body along x, strung in
a serpentine from the top left to the ground end at the bottom right, inside
a full ring of dummy units tied to the substrate ring. The switches are
stacked beside the ground-end rows with bit 0 lowest, and every other one is
flipped so that neighbours share a node on one wide metal-1 bar. The taps to
the switches run on metal 2 and are nested so that none cross. Rz, the
filter resistor and Rab are three rows of straight strips with a dummy strip
above and below each row, joined at alternate ends in metal 1. The MIMs have
their top plate on metal 4 (cz and bias) and their bottom plate on a metal-3
landing (oa and vss), and within 0.5 um of a MIM there is only its own metal
3 and metal 4.

Extraction moves only the transient and ac figures, because it adds
capacitance and leaves every device and resistor as drawn. The table gives
each row's worst figure on the schematic core (``signoff sim
signoff/bias.toml BENCH --corner tt,slow_cold,fast_hot --schematic``) and on
the extracted core (``signoff run signoff/bias.toml``).

.. list-table::
   :header-rows: 1

   * - Row
     - Schematic
     - Extracted
     - Where
   * - Trimmed output against 10 uA (%)
     - 0.854
     - 0.854
     - slow_cold, 1.98 V
   * - gm·R drift (%)
     - 2.939
     - 2.939
     - fast_hot
   * - Trim steps (%)
     - 1.576 to 2.748
     - 1.576 to 2.748
     - fast_hot, slow_cold
   * - Span margin (%)
     - 4.617
     - 4.617
     - slow_cold
   * - Output mismatch sigma (%)
     - 0.602
     - 0.607
     - tt
   * - Pad against client (%)
     - 0.107
     - 0.107
     - fast_hot
   * - Phase margin (deg)
     - 74.0
     - 73.0
     - slow_cold, code 0
   * - Start-up (us)
     - 13.42
     - 13.73
     - fast_hot
   * - Core start-up, core alone (us)
     - 13.09
     - 13.40
     - tt
   * - Core current (uA)
     - 39.67
     - 39.67
     - tt
   * - Whole circuit through the pad (%)
     - 0.825
     - 0.825
     - slow_cold

The schematic column of the mismatch row was run before the nulling resistor
changed, which leaves every DC figure as it was. The core row is from
``signoff sim signoff/core.toml core --corner tt,slow_cold,fast_hot
--schematic`` and ``signoff run signoff/core.toml``.

Wiring resistance of the trim array
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The extraction holds capacitance only, so the drawn array's resistance was
measured once with ``$PYTHON_EXE scripts/trim_resistance.py``. The script
draws the array, extracts it with Magic's wire resistance (``signoff
extract`` with ``parasitics = "rc"``), drives 10 uA into top at 27 C and
each corner's process, resistor corner and gate supply, and compares the
result with the schematic. Magic's network adds 5.56 Ω a unit in the heads,
which the device model already holds, so that amount (measured on one unit
extracted alone) is taken off once for every unit left in the string.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 16
     - Code 31
     - Span margin, schematic to drawn (%)
   * - tt
     - +10.9 Ω (0.077 %)
     - +33.0 Ω (0.274 %)
     - +40.0 Ω (0.395 %)
     - 28.57 to 28.67
   * - slow_cold
     - +10.8 Ω (0.087 %)
     - +32.7 Ω (0.310 %)
     - +39.7 Ω (0.447 %)
     - 4.62 to 4.78
   * - fast_hot
     - +10.9 Ω (0.069 %)
     - +33.0 Ω (0.243 %)
     - +40.2 Ω (0.354 %)
     - 4.78 to 4.11

The string adds about 0.10 Ω a unit, under the plan's 0.3 Ω. Most of the
excess is on the switch side (taps, metal-1 straps and Magic's 185 Ω per
n-diffusion contact), and it grows as switches close, from 13.2 Ω at code 1
to 33.0 Ω at code 16 at tt. It lowers the span margin at fast_hot by 0.66
points, which leaves 4.11 %. The span margins are rescaled from the
trimsweep end currents with the exponents −1.91, −2.02 and −1.805, so the
schematic column reads 4.780 % at fast_hot where the bench gives 4.784 %. This
record was run on the array before the nulling resistor changed, which does
not touch the array.

Magic names the standard-width units by the kit's fixed-width models
(res_high_po_5p73, _0p69 and _0p35). Under the models that signoff
simulates, the trim sweep with the schematic's units renamed to
res_high_po_5p73 gave the generic model's currents within 0.01 % at all
three corners (scratch copy, ``signoff sim signoff/bias.toml trimsweep
--corner tt,slow_cold,fast_hot --schematic``). The kit's plain ngspice
library differs. Its 5p73 model gives a 1.055 um unit +1.8 %, −11 % and
+12 % against the generic model at tt, slow_cold and fast_hot, because its
end resistance and its corner spread are larger. The kit's combined model
set, which signoff simulates, defines res_high_po_5p73 as the generic model
at w = 5.73. The fixed-width spread would take the untrimmed current outside
the code range at the resistor corners, so the trim range rests on the
combined set's corners. This is an open point of the design (see the design
review).

Records
-------

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - Case
     - Run
     - Result
   * - R2
     - ``make montecarlo``: 30 fixed-seed dies at each corner, trim sweep
       at 27 C
     - On the extracted core with the 77-unit array, sigma of the code-16
       current 1.181 % at tt (mean 9.629 uA), 1.161 % at slow_cold
       (13.107 uA) and 1.176 % at fast_hot (7.537 uA). No die at any corner
       has a code range that misses 10 uA. The 74-unit schematic core gave
       1.187, 1.180 and 1.172 %.
   * - R3
     - ``signoff sim signoff/bias.toml loop --corner tt,slow_cold,fast_hot``
     - On the extracted core with the 70 kΩ nulling resistor, margin 73.0
       to 88.8 degrees, unity gain 0.39 to 1.07 MHz (table under Loop). The
       unity gain at code 0 lies below the plan's 0.5 MHz at tt and
       fast_hot.
   * - R4
     - ``signoff sim signoff/bias.toml pad_floor --corner fast_hot``, code
       16, pad 0.30 to 0.50 V in 10 mV steps
     - The pad current never falls 1 % short. It is 0.33 % short at 0.30 V
       and 0.107 % short at 0.40 V, where the mirror has 0.107 V of
       saturation margin and the cascode 0.067 V.
   * - R5
     - ``signoff sim signoff/bias.toml clients --corner slow_cold``,
       11.57 uA untrimmed at code 16
     - Client nodes 0.707 V (pfet_01v8 4/0.15), 0.367 V (8/1), 0.336 V
       (32/4) and 0.70 to 0.73 V for the two lvt diodes (16/4 and the bench
       client, 4/1). The current moves by 0.02 to 0.08 % against an output
       held at 1 V. The
       long-channel diodes sit below the 0.4 V compliance. The bench client
       sits at 0.731, 1.053 and 1.415 V at slow_cold, tt and fast_hot.
   * - R6
     - ``signoff sim signoff/bias.toml trimsweep --corner
       tt,slow_cold,fast_hot``
     - table under Untrimmed spread and trim law. Range I31/I0 is 1.95 at
       tt, 2.03 at slow_cold and 1.88 at fast_hot.
   * - R7
     - ``signoff sim signoff/bias.toml trimsweep --corner tt --at
       vdd=1.62,1.8,1.98``
     - The code-31 branch current is 13.734, 13.747 and 13.755 uA at 1.62,
       1.8 and 1.98 V, a move of −0.09 % and +0.06 % from 1.8 V, within the
       0.25 % budget of the switches.

Crossings of the ranges
-----------------------

The specification's corners pair slow transistors with the low resistor,
the low supply and 0 C, and fast transistors with the opposite ends. The
crossings pair each transistor corner with the other end of supply,
temperature or passives. Each block's shortest bench was run once at each
crossing with ``make crossings``, which runs ``signoff sim
benches/records/crossings.toml startup loop trim trimsweep pad gmr supply
latch -j 2``. The configuration lies outside signoff/, so CI does not run
it, and its rows carry the specification's limits. The trim and trim-law
rows are defined at 27 C, where the part is trimmed, so those benches take
the crossing's process, passives and supply at 27 C. The gmr bench sweeps
0 to 110 C by itself.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Resistor and capacitor
     - Supply (V)
     - Temperature (C)
   * - ss_cold_high
     - ss
     - low
     - 1.98
     - 0
   * - ff_hot_low
     - ff
     - high
     - 1.62
     - 110
   * - ss_res_high
     - ss
     - high
     - 1.8
     - 27
   * - ff_res_low
     - ff
     - low
     - 1.8
     - 27
   * - ss_cold_typical
     - ss
     - typical
     - 1.62
     - 0

The first run, in the table below, was made on the schematic core before it
was drawn, with the estimated wire loads, the first nulling resistor
(48 kΩ) and the configuration listing bgm, ota, startup and trim_array as
schematic cells. Every row held at every crossing, and no cell was changed
for it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_high
     - ff_hot_low
     - ss_res_high
     - ff_res_low
     - ss_cold_typical
   * - Start-up settling, code 0 / 31 (us)
     - at most 20
     - 11.20 / 10.95
     - 15.12 / 15.07
     - 14.17 / 13.96
     - 11.50 / 11.20
     - 14.19 / 13.58
   * - Kick gate in regulation, code 0 / 31 (mV)
     - at most 100
     - 9.2 / 2.7
     - 2.5 / 0.4
     - 5.0 / 1.3
     - 2.4 / 0.3
     - 0.14 / 0.02
   * - Phase margin, code 0 / 31 (deg)
     - at least 55
     - 62.3 / 68.2
     - 63.1 / 73.2
     - 68.1 / 74.7
     - 59.3 / 67.0
     - 65.8 / 71.4
   * - Unity gain, code 0 / 31 (MHz)
     -
     - 0.59 / 1.08
     - 0.38 / 0.67
     - 0.41 / 0.71
     - 0.59 / 1.12
     - 0.50 / 0.88
   * - Trimmed output against 10 uA at 27 C (%)
     - at most 3
     - 0.857
     - 0.131
     - 0.006
     - 0.038
     - 0.554
   * - Chosen code
     -
     - 3
     - 29
     - 28
     - 4
     - 17
   * - Untrimmed code 0 / 31 at 27 C (uA)
     -
     - 9.539 / 18.93
     - 5.685 / 10.47
     - 5.801 / 10.75
     - 9.295 / 18.34
     - 7.225 / 13.81
   * - Trim steps at 27 C (%)
     - 0.8 to 3
     - 1.79 to 2.76
     - 1.58 to 2.52
     - 1.59 to 2.54
     - 1.77 to 2.75
     - 1.67 to 2.65
   * - Span margin at 27 C (%)
     - at least 0
     - 4.61
     - 4.73
     - 7.48
     - 7.05
     - 27.7
   * - Pad against client, pad 0.4 to 1.2 V (%)
     - at most 1
     - 0.061
     - 0.079
     - 0.060
     - 0.072
     - 0.040
   * - gm·R drift from 0 to 110 C (%)
     - at most 10
     - 2.79
     - 2.98
     - 2.92
     - 2.80
     - 2.87
   * - Core supply current (uA)
     - at most 80
     - 47.7
     - 39.7
     - 31.8
     - 52.4
     - 36.2

The narrowest figures are these:

* The phase margin at ff_res_low, code 0, was 59.3 degrees, under the
  plan's 60 degree target but above the 55 degree row, and 58.8 degrees on
  the extracted core. The nulling resistor was raised to about 70 kΩ (see
  Loop), and the second run below gives 71.3 degrees there.
* Start-up at ff_hot_low takes 15.1 us, 1.8 us longer than at fast_hot,
  from which it differs only in its 1.62 V supply. It is still 4.9 us
  inside the row.
* The span margin at ss_cold_high is 4.61 %, the same as slow_cold at
  27 C (4.62 % on the present core, ``signoff sim signoff/bias.toml
  trimsweep --corner tt,slow_cold,fast_hot``, with 4.78 % at fast_hot),
  because the code-0 current moves by less than 0.01 % between 1.62 and
  1.98 V. Three sigma of the per-die spread (3.6 %) still fits inside it.
* The trimmed error of 0.857 % at ss_cold_high is the code step. Near
  code 3 a step is 1.8 %, the pad read 9.90 and 10.08 uA at codes 2 and 3,
  and the part at 1.98 V carries 10.086 uA.

The power-up latch check runs the latch bench in the same target. It ramps
the supply of five parts at codes 0, 16, 23, 28 and 31 in 10 us and reads
each part over 50 to 60 us. A running core holds na and nb together and
carries current, while the high-current latch leaves them apart with pg near
0.43 V and the zero-current state carries nothing. Every part came up
running at every corner of the configuration.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst na against nb (mV)
     - Output 0, code 0 to 31 (uA)
     - Start-up settling, code 0 / 31 (us)
   * - ss_room (ss, 1.8 V, 27 C)
     - 0.31
     - 7.24 to 13.85
     - 13.45 / 13.13
   * - ff_cold (ff, 1.8 V, 0 C)
     - 0.27
     - 6.43 to 11.96
     - 13.03 / 12.23
   * - ss_cold_high
     - 0.34
     - 8.58 to 16.58
     - 11.20 / 10.95
   * - ff_hot_low
     - 0.47
     - 7.20 to 14.01
     - 15.12 / 15.07
   * - ss_res_high
     - 0.25
     - 5.81 to 10.77
     - 14.17 / 13.96
   * - ff_res_low
     - 0.40
     - 9.31 to 18.38
     - 11.50 / 11.20
   * - ss_cold_typical
     - 0.30
     - 6.57 to 12.25
     - 14.19 / 13.58

The limits of the check are 5 mV between na and nb and at least 2 uA on
output 0. The kick gate stays under 9.3 mV in regulation at every corner.

The second run is ``make crossings`` on the drawn core, after the nulling
resistor changed: the configuration now simulates the extracted core, with
dist, the sinks and the decoder on schematic transistors. Every row of the
configuration is met, the latch check included (na within 0.39 mV of nb,
output 0 at least 5.81 uA at all seven corners).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_high
     - ff_hot_low
     - ss_res_high
     - ff_res_low
     - ss_cold_typical
   * - Start-up, code 0 / 31 (us)
     - 11.69 / 11.55
     - 15.30 / 15.48
     - 14.71 / 14.55
     - 11.62 / 11.64
     - 14.95 / 14.38
   * - Phase margin, code 0 / 31 (deg)
     - 73.6 / 83.0
     - 76.4 / 88.6
     - 81.0 / 90.4
     - 71.3 / 81.5
     - 78.3 / 86.7
   * - Trimmed output at 27 C (%)
     - 0.854
     - 0.122
     - 0.008
     - 0.049
     - 0.556
   * - Trim steps at 27 C (%)
     - 1.79 to 2.76
     - 1.58 to 2.52
     - 1.59 to 2.54
     - 1.77 to 2.74
     - 1.67 to 2.65
   * - Span margin at 27 C (%)
     - 4.61
     - 4.73
     - 7.48
     - 7.04
     - 27.7
   * - Pad against client (%)
     - 0.061
     - 0.079
     - 0.060
     - 0.072
     - 0.040
   * - gm·R drift (%)
     - 2.79
     - 2.98
     - 2.92
     - 2.80
     - 2.87
   * - Core current (uA)
     - 47.6
     - 39.7
     - 31.8
     - 52.4
     - 36.1

A third ``make crossings``, after the trim bench became the product
procedure on a powered part, gave every figure above again and took 872 s
on two parallel runs. The procedure chose codes 3, 29, 28, 4 and 17 at
ss_cold_high, ff_hot_low, ss_res_high, ff_res_low and ss_cold_typical, each
the best code, in two or three pad readings.

Integration method
------------------

Trapezoidal integration can ring on a probe current after a switching edge
while node voltages and window averages stay exact. The start-up figures of
the whole circuit (startup.settle_us) and of the core (core.settle_us) are
read from instantaneous probe currents, so both were run with the default
method and with gear. The gear runs used scratch copies of
signoff/bias.toml and signoff/core.toml whose [spice] options read
``reltol=1e-4 method=gear``.

.. list-table::
   :header-rows: 1

   * - Corner
     - startup, trapezoidal, code 0 / 31 (us)
     - startup, gear (us)
     - core, trapezoidal (us)
     - core, gear (us)
   * - tt
     - 13.165 / 12.735
     - 13.165 / 12.735
     - 12.955 / 12.535
     - 12.965 / 12.545
   * - slow_cold
     - 12.402 / 12.212
     - 12.405 / 12.205
     - 11.595 / 12.065
     - 11.595 / 12.065
   * - fast_hot
     - 13.355 / 13.325
     - 13.365 / 13.335
     - 13.055 / 13.015
     - 13.065 / 13.025

The runs were ``signoff sim signoff/bias.toml startup --corner
tt,slow_cold,fast_hot`` and ``signoff sim signoff/core.toml core --corner
tt,slow_cold,fast_hot --schematic``, each repeated on its gear copy. The
two methods agree within one 10 ns output step, so no ringing reaches the
1 % band and both benches keep the default method.

The pad bench reads the client before the test-mode edge at 50 us and
averages the pad current over 2 us at the end of each 5 us step, the first
of them about 8 us after the edge. The trim and top benches average the pad
and the outputs over 5 us from 20 us after each change (see Tester trim
procedure). Before the procedure moved to Python, the deck averaged over 30
to 40 us of each transient and changed the code only between transients.
At tt the pad figure is 0.0664 %, and the trimmed figure of that deck
was 0.276, 0.322 and 0.356 % at 1.62, 1.8 and 1.98 V with either method
(``signoff sim signoff/bias.toml pad trim --corner tt`` and
its gear copy).

Design failures
---------------

Start-up crawled near 0.5 uA for 20 us
   The kick released at na near 0.5 V while the OTA was still starved, and
   Cc made the first-stage output follow pg, so the driver out-pulled the
   second-stage sink. The driver now carries less than the sink while it
   follows pg.

High-current latch with pg at 0.43 V
   A weak first-stage load crushed the input pair and left the two stages
   balanced at 39 uA. It came back at ss and 27 C for codes 23 and 28 to 31.
   The driver is now 1.3 times the balancing ratio, so pg is pulled up when
   the first stage runs out of headroom.

Relaxation oscillation, phase margin of −60 degrees
   The second-stage sink's gate sat on na, which closes a positive loop
   through the core. An RC low-pass now feeds that gate.

Bias node 0.23 V low
   Gate leakage of a 400 um² MOS capacitor flowed through the 1 MΩ filter.
   The filter capacitor is MIM.

Start-up slowed to 26 us
   The tail was filtered too. Its gate went back on na.

Start-up took 24.4 us at slow_cold
   The OTA's tail and sink were copies of M1, so at na near 0.57 V (ss, 0 C)
   they carried about a fortieth of their final current, and pg slewed at
   5 to 40 mV/us. A stronger kick can't help, because Cc drags the
   first-stage node down and turns the driver on. Long lvt devices for the
   tail and sink keep a tenth of their current there, and the part settles
   in 15.2 us at worst.

Phase margin of 44 degrees with a 100 kΩ sink filter
   The positive path through na came back. The filter stays at 500 kΩ.

A doubled tail slowed start-up to 21 us
   The second-stage sink, not the first stage, limits the slew of pg. The
   tail stays at 1/10.

Phase margin fell to 61.5 degrees with the larger mirrors
   Four times the gate area on pg lowers the OTA's output pole. The margin
   stays above the 60 degree target, so it was accepted.

Settling of 14 to 15 us after the mirror change
   The sink filter's 1.45 us time constant showed as a slow tail after a
   3 % overshoot. The filter capacitor was halved (pole near 220 kHz).
   A 400 kHz filter settled in 10.3 to 11.6 us but left 53.5 degrees at
   slow_cold, because it strengthens the positive path through na.

Loop bench in the wrong state
   The operating point reached a wrong state through ngspice's transient
   fallback. Nodesets and a branch-current check before the AC run fixed it.

Loop bench passed a positive loop
   With the OTA's inputs swapped, the bench read a margin of 249 degrees,
   because the phase at crossover was taken from 180 without looking at the
   sign of the loop at dc. The bench now starts its sweep at 0.01 Hz and
   stops with an error when the loop is positive there.

gm·R drift read 5.8 % at slow_cold
   Every operating point of the gmr bench converged only through the
   transient fallback, and one of them was unsettled. Nodesets on pg, na, nb
   and ns let the plain solver converge, and the drift reads 2.9 %.

Output resistance of 42 MΩ
   A 40/0.5 cascode had a gain near 130 over a mirror whose gds is 3 uS at
   0.2 V. The cascode is now 80/1 and the mirror drain sits near 0.24 V.

Off client gate leaked 144 nA at fast_hot
   In test mode the deselected client pin floats up to about vdd − 0.15 V,
   where the off lvt PMOS barely turns off, and the pad read 1.5 % off. The
   PMOS leg is split with its midpoint pulled to vss while off, and the leak
   is about 9 pA.

Gate drop of 85 to 270 mV
   Regular-threshold devices left both channels weak mid-range at 1.62 V.
   The gates use lvt devices.

Pad ramp read 20 nA high
   That is the pad capacitance charging at 1e4 V/s. The pad is stepped and
   each step is read once settled.

vbc 40 mV low
   After the cascode change, the replica's 1/0.5 diode no longer matched.
   It is now 1/1.

Phase margin of 58.8 degrees at fast transistors and low resistor
   At the crossing ff, resistor low, 1.8 V and 27 C the margin at code 0 was
   59.3 degrees on the schematic core and 58.8 on the extracted one, under
   the plan's 60. The nulling resistor went from 48 to about 70 kΩ, and the
   worst margin at the specification's corners rose from 61.8 to 73.0
   degrees.

Layout
~~~~~~

gm·R drift read 21.5 % on the extracted core
   The trim array's dummy ring was joined round the ring in metal 1 but not
   to the substrate ring, so its 46 units formed a net that only capacitance
   reached. LVS drops shorted dummies and passed. The gmr bench's operating
   point went singular on that net and fell back to a transient, and the
   drift read 21.5 % at fast_hot and 20.1 % at slow_cold. A metal-1 bridge
   now ties the ring to the substrate ring, and the drift reads 2.94 %.

Magic's latch-up rule failed beside the trim switches
   The switches were too far from a substrate tap (LU.2). A tap strip now
   runs between the resistor block and the switches.

Implant slivers between neighbouring devices
   Devices placed side by side left gaps in nsdm, psdm, lvtn and npc that
   failed their spacing rules. One box of each layer now covers a whole row.

Contact rows one grid step too close
   Rounding each cut's position on its own to the 5 nm grid pulled some
   neighbours 5 nm closer than the cut spacing. Rows now step in whole
   nanometres from one rounded start.
