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
     - three parallel res_high_po stripes of 5.73/5.825, near 134 Ω
     - 76 fixed units plus 1, 2, 4, 8 and 16 switched units. The unit is
       mostly body, so it spreads alike under both of the kit's definitions
       of the fixed-width resistor (see Trim resistor unit)
   * - Trim switches
     - nfet_01v8 fingers of 20/0.15 (18 for bit 0) and 10/0.15 (18, 9, 5
       and 3 for bits 1 to 4)
     - on-resistance at most 2.18 % of its segment at ss, resistor low,
       1.62 V and 27 C (scratch sweep of each switch with the bits below it
       off, plain resistor definition), 2.05 % at 0 C

cells/trim_array.sp is written by cells/trim_array.py.

Untrimmed spread and trim law
-----------------------------

The untrimmed branch current at 27 C and each corner's supply is the
trimsweep bench's (``signoff sim signoff/bias.toml trimsweep --corner X``,
extracted core with the three-stripe array).

.. list-table::
   :header-rows: 1

   * - Corner at 27 C
     - Code 0 (uA)
     - Code 16 (uA)
     - Code 31 (uA)
     - Steps (%)
     - Span margin (%)
   * - tt
     - 7.098
     - 9.567
     - 13.639
     - 1.68 to 2.68
     - 29.0
   * - slow_cold (ss, res low, 1.62 V)
     - 9.618
     - 13.234
     - 19.210
     - 1.80 to 2.79
     - 3.82
   * - fast_hot (ff, res high, 1.98 V)
     - 5.617
     - 7.442
     - 10.410
     - 1.59 to 2.55
     - 4.10

The untrimmed current at code 16 spans 0.78 to 1.38 of tt, a ratio of 1.78.
The local exponent at code 16 is −1.93 at tt, −2.06 at slow_cold and −1.82
at fast_hot (model bench), so M2 sits close to strong inversion rather than
at the plan's −1.6. The 1/R² law through code 16 fits every code of the tt
sweep within 1.27 % with N = 111, which is the tester's effective unit count
(N = 112 leaves 1.47 %). The nominal die trims at code 18.

The first core was measured the same way before any tuning (MP units 4/4,
M1 units 5/5): 7.067, 9.590 and 13.831 uA at tt,
9.507, 13.177 and 19.357 uA at slow_cold, and 5.599, 7.461 and 10.542 uA at
fast_hot, with an exponent of −1.98 over all 32 codes at tt. N0 was first
72, which gave a 2.99 % top step at slow_cold, and then 74 (2.86 %). The
first drawn core had 77 units of 5.73/1.055 (top step 2.75 %, span margins
4.62 and 4.78 %). The three-stripe array has one fixed unit fewer, because
with 77 no stripe length gives both span margins three sigma of the core's
die spread once the drawn wiring is counted (see Trim resistor unit). Its top
step is 2.79 %, inside the plan's 2.8 %.

The trim-law rows are taken at 27 C, where the part is trimmed. The
outsteps bench sweeps all 32 codes on the whole circuit with each output
into its client, test low and the trim pins driven through 1 kΩ, one
operating point a code, and takes the smallest and largest step of any
output. Its rows (output_trim_step_max_hot and output_trim_step_min_hot in
signoff/bias.toml) run it at ss, resistor low and 110 C, at 1.62 and 1.8 V.
There the core current follows the resistance to about the power −2.3 at
the top codes, and the steps run from 1.99 % at code 1 to 3.08 % at code
31. The steps into codes 29, 30 and 31 are 3.01, 3.04 and 3.08 % at 1.62 V,
and the steps into codes 30 and 31 exceed 3 % at 1.8 V (``signoff sim
signoff/bias.toml outsteps --corner slow_cold``, extracted core). The top
step is one unit against 76 fixed units. This row is not met and stands in
signoff/pending after three attempts (see Design failures).

Trim resistor unit
------------------

Magic names a 5.73 um wide res_high_po by the kit's fixed-width model
res_high_po_5p73, and the kit defines that model twice. The combined model
set that signoff simulates makes it the generic resistor at w = 5.73, with
a head resistance that moves ±12.5 % at the resistor corners and a body
that moves −15 and +14 %. The plain library's fixed-width model puts 68 Ω
in an end term whose spread at the corners is about ±30 Ω. The silicon is
one of the two, so the array must hold under both. The first drawn unit,
5.73 by 1.055 um, was half end and spread about ±24 % under the plain
definition, which took the untrimmed current 34.5 % out of the code range
at slow_cold.

A unit is therefore three parallel stripes of 5.73 by 5.825 um, joined at
both heads, which is mostly body. It spreads −14.60 and +13.87 % against tt
under the generic definition (which includes the poly bias of the ss and ff
corners) and ±14.01 % under the plain one. Two stripes of about 3.4 um would
have spread ±15.7 % under the plain definition. The stripe length
(``STRIPE_LENGTH`` in cells/trim_array.py) centres the code range, because
with uniform steps and the largest step under 3 % five bits cover a current
ratio of about 2.04 at most. Each 0.1 um raises the span margin at slow_cold
by about 2.6 points and lowers the one at fast_hot by about 2.9.

``make resistor`` runs the trim sweep at 27 C with the trim stripes on the
generic definition (what signoff simulates) and again on a renamed copy of
the plain model, which the record writes under build/ at run time with the
corner's var_mult. Rab, Rz and the filter resistor stay on the generic
definition.

.. list-table::
   :header-rows: 1

   * - Corner
     - Generic unit, spread
     - Generic steps (%)
     - Generic span margin (%)
     - Plain unit, spread
     - Plain steps (%)
     - Plain span margin (%)
   * - tt
     - 134.23 Ω
     - 1.68 to 2.68
     - 29.03
     - 132.31 Ω
     - 1.69 to 2.70
     - 27.15
   * - slow_cold
     - 114.63 Ω, −14.60 %
     - 1.80 to 2.79
     - 3.82
     - 113.78 Ω, −14.01 %
     - 1.81 to 2.79
     - 2.40
   * - fast_hot
     - 152.85 Ω, +13.87 %
     - 1.59 to 2.55
     - 4.10
     - 150.84 Ω, +14.01 %
     - 1.60 to 2.56
     - 6.83

Run: ``make resistor`` (about 14 minutes, most of it the plain model's
voltage-dependent resistors), on the three-stripe array before the matched
rows were redrawn and the start-up changed. Neither moves a DC current: the
trimsweep bench on the final core gives the same generic margins (3.818 and
4.099 %). The plain unit is 1.4 % lower at tt than the generic one, which
raises every current by about 3 %, so the plain range sits higher than the
generic one. The drawn wiring lowers the generic margins to 3.70 and 3.59 %
(see Wiring resistance of the trim array) and the plain ones, by the same
shifts, to about 2.3 and 6.3 %.

The span margin holds at least 0 under both definitions. Under the generic
one it holds three sigma of the core's die spread (3.45 % from ``make
montecarlo``) at both ends, with the wiring included. The outputs add the
mismatch of the reference copy, and three sigma of the outputs' die spread
does not fit inside the code range at slow_cold and fast_hot. Under the plain one
three sigma is missed at slow_cold (2.40 %), and that aim stands in
signoff/pending with its best figure. The recorded attempts:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Run
     - Generic slow_cold / fast_hot (%)
     - Plain slow_cold (%)
   * - 77 fixed units, 5.80 um stripes
     - schematic
     - 4.89 / 2.18
     - 3.47
   * - 77 fixed units, 5.75 um
     - schematic
     - 3.58 / 3.60, about 3.0 with wiring
     - not run
   * - 76 fixed units, 5.80 and 5.85 um
     - schematic
     - 3.16 / 4.82 and 4.47 / 3.39
     - not run
   * - 76 fixed units, 5.825 um (kept)
     - extracted
     - 3.82 / 4.10, 3.70 / 3.59 with wiring
     - 2.40

The sum of the two margins is what the range leaves once the corners are
covered, so the plain margin at slow_cold can rise only as the generic one
at fast_hot falls under three sigma. A 75-unit string would give about
3.5 % under the plain definition but a top step of 2.84 %, over the plan's
2.8 % budget, and was not taken.

Untrimmed mismatch
------------------

Each die's untrimmed current must stay inside the code range, so three
sigma of the core's per-die spread must fit inside the span margins of
slow_cold and fast_hot. The first core (MP units 4/4, M1 units 5/5) gave a sigma of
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

The repaired drawn core holds a sigma of 1.149 % at tt, 1.131 % at
slow_cold and 1.138 % at fast_hot (``make montecarlo``, 30 fixed-seed dies
at each corner, extracted core), and no die has a code range that misses
10 uA. These are sigmas of the core's branch current (i(vrgnd) in the
trimsweep bench), and three sigma of the core's die spread (3.45 %) lies
inside the span margins of 3.70 % at slow_cold and 3.59 % at fast_hot,
which include the drawn array's wiring resistance (see Layout). The
outputs add the mismatch of the reference copy, and three sigma of the
outputs' die spread does not fit inside the code range at slow_cold and
fast_hot. The first drawn core gave 1.181, 1.161 and
1.176 %. The fourfold gate area on pg lowered the phase margin, which the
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
     - 71.0 / 79.1
     - 0.46 / 0.94
   * - slow_cold
     - 68.0 / 76.0
     - 0.52 / 1.07
   * - fast_hot
     - 71.2 / 81.8
     - 0.37 / 0.75

Run: ``signoff sim signoff/bias.toml loop --corner X`` at each corner,
extracted core. The unity-gain frequency at code 0 lies below the plan's
0.5 MHz at tt and fast_hot. The repairs of the drawn core lowered the worst
margin from 73.0 to 68.0 degrees. The matched units on islands of their own
add drain junction on na and nb, and after that change alone the margin at
slow_cold was 70.2 degrees (same bench). The three-stripe array and the
start-up clamp take the rest, which was not split further. With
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
pull-down, and pulls pg low through a weak nfet (the kick) while na is low.
An inverter drives awake, the inverse of sense, onto the gate of a pfet_01v8
clamp from vdd to the OTA's first-stage output (first). While sense is high,
the clamp holds first at vdd, so the OTA's driver is off and the kick wins.
When na passes the trip point of sense, sense falls, awake rises and first
returns to the loop. The OTA's tail is biased from na, so a starved first
stage leaves first wherever it was, and without the clamp the driver could
hold pg up against the kick (see Start from forced states).

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - Pull-up
     - pfet_01v8 0.42/20
     - threshold near 1 V keeps it off once na has risen
   * - Pull-down, kick
     - nfet_01v8 0.42/4
     - weak kick on pg
   * - Inverter
     - pfet_01v8 and nfet_01v8 0.42/1
     - switches only during start-up
   * - Clamp
     - pfet_01v8 1/1
     - holds the driver's Vsg under about 0.25 V against Cc while the kick
       pulls pg down

In regulation the kick's gate sits at 3.7 mV, 60 uV and 30 mV at tt,
slow_cold and fast_hot, and awake within 0.3 mV of vdd (lowstart bench). The
start-up cell draws 17.7 nA, 0.3 nA and 133 nA there, and the clamp leaks
about 4 pA into first at fast_hot (scratch deck of the start-up cell alone at
the regulated na, pg and first of code 0, schematic). The 133 nA at fast_hot
flows through the sense divider, whose pull-up has 1.24 V of Vsg there. It
is inside the plan's 1 uA budget, but it is not zero, and the inverter and
the clamp add under 30 pA to it.

The startup bench ramps the supply of two whole parts, at codes 0 and 31,
in 10 us, and reports the latest time that any of the sixteen outputs
leaves its 1 % band.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settling, code 0 / 31 (us)
     - Supply current of the part, code 0 / 31 (uA)
   * - tt
     - 10.81 / 10.26
     - 29.7 / 55.7
   * - slow_cold
     - 11.55 / 13.03
     - 36.0 / 68.5
   * - fast_hot
     - 11.12 / 11.37
     - 28.9 / 54.7

Run: ``signoff sim signoff/bias.toml startup --corner X`` at each corner,
extracted core. Before the clamp the first drawn core settled in 13.64 /
13.36, 12.93 / 12.85 and 13.58 / 13.73 us, because the clamp also holds the
driver off while the kick pulls pg down from a supply ramp. The core alone
(``signoff sim signoff/core.toml core --corner X``) settles in 10.60 /
10.23, 11.47 / 12.90 and 10.70 / 11.02 us. The first cut, with
standard-threshold tail and sink, settled in 25.0 us at slow_cold on the
same bench. The supply current of the part includes the logic and the eight
sinks' gates, with the clients excluded, so it is not the core current
row's figure. No latch was found at ss and 27 C or at ff and 0 C at codes
0, 16, 23, 28 and 31, or at the three corners at codes 16, 23 and 28 in
scratch transients on the first drawn core. The latch record bench repeats
the check at ss and 27 C and at ff and 0 C (see Crossings of the ranges),
and gave the same figures with the clamp as without it at all seven of its
corners (``signoff sim benches/records/crossings.toml latch --corner X``,
with the clamp on the first drawn array).

Start from forced states
~~~~~~~~~~~~~~~~~~~~~~~~

A supply dip, a code step or a wake from power-down can leave the core in a
state that no supply ramp reaches. The lowstart bench starts six cores, each
loaded by its dist, from initial conditions with uic, with the supply
already up through 1 Ω. The operating point is skipped, because the solver
can land in a second operating point and hold it.

.. list-table::
   :header-rows: 1

   * - State
     - pg
     - na, nb
     - first, diode, bias, cz, sense, awake
   * - low
     - vdd
     - 0 V
     - all at 0 V
   * - high
     - vdd
     - 0 V
     - all at vdd
   * - trap
     - vdd − 0.41 V
     - 0.41 V
     - bias 0.41 V, sense at vdd, diode at vdd − 0.41 V, first and cz at
       vdd − 1.05 V, where the driver sources the kick's current

Each state runs at codes 0 and 31. The bench prints settle_us, the latest
time at which any core's branch current leaves 1 % of its mean over 35 to
40 us, and sense_v and awake_v of each core. It stops with an error if a
core carries 2 uA or less, has not settled by 30 us, or did not start within
50 mV of its forced pg, na and first. The row core_start_any_state of
signoff/bias.toml holds settle_us to at most 20 us at every corner. The
forced nodes are nets of bias_core (ports of ota and startup) and are
labelled in its top cell, because the extracted netlist names a child's net
xota_first where the schematic names it xcore.xota.first.

.. list-table::
   :header-rows: 1

   * - Corner
     - Without the clamp
     - With the clamp, worst of six (us)
   * - tt
     - low state stuck at 0 uA, trap state crawling at 3.4 and 9.0 uA at
       40 us
     - 5.79
   * - slow_cold
     - low state stuck at 0 uA, trap state held at 10 nA
     - 5.65
   * - fast_hot
     - low state stuck at 56 nA, trap state 20.5 us
     - 6.56

Run: ``signoff sim signoff/bias.toml lowstart --corner X``, extracted core.
The column without the clamp is the first drawn core with the forced nets
brought out. In its stuck low state at slow_cold pg sat at 1.548 V and first
near 0 V, and in its trap state pg at 1.205 V, na at 0.396 V and sense at
1.619 V, the state that the design review reported. ``make startstates``
runs the bench on 30 fixed-seed samples at slow_cold. Each core instance
draws its own mismatch, so a sample covers six dies, each in one state at
one code, 180 die and state combinations in all. Without the clamp every
low-state and trap-state die stuck (120 of 180). With it none of the 180 stuck on the repaired core: settle_us
ranged from 5.05 to 6.78 us over the 30 samples (sigma 0.41 us), and the
final branch currents from 8.50 to 17.38 uA over codes 0 and 31 (``make
startstates``, extracted core, about 18 minutes on 2 cores).

Distribution and outputs
------------------------

dist copies the branch current with MP3 into a sink replica (nfet_01v8
28/7 mirror under an 80/1 cascode). The cascode gate vbc comes from a second
PMOS copy of 5 uA into a 28/7 device on vbn, in triode, under a 1/1.1 diode,
which tracks the sink devices over process and temperature. On the
pad_floor record at code 16 the mirror drain sits 0.102 V over Vdsat at
fast_hot and 0.109 V at tt.

The sink mirror is 28/7 (196 um²). The kit's continuous models give
nfet_01v8 threshold mismatch only, with no current-factor term, so a longer
channel helps twice: more area, and less gm/Id at the higher overdrive
(about 0.14 V at 10 uA and tt, gm/Id near 13 /V). The first sinks were 20/4
(80 um²) and gave an output sigma of 0.51 %. The longer mirror raised Vdsat
by 11 mV while the replica's triode drop rose only a few mV, which left the
mirror 0.096 V over Vdsat at fast_hot, so the replica diode went from 1/1
to 1/1.1.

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
     - 0.052
     - 0.027
     - 0.086
   * - Output mismatch sigma, 30 samples (%)
     - 0.295
     - 0.289
     - 0.252
   * - Gate drop at 1.62 V over 0.4 to 1.2 V (mV)
     - 8.5
     - 17.1
     - 6.4
   * - Output resistance, 0.4 to 1.2 V average (MΩ)
     - 107
     - 100
     - 90

Pad and mismatch are from the pad and mismatch benches of ``signoff run
signoff/bias.toml`` with the 28/7 mirrors; with the 20/4 mirrors they were
0.067, 0.035 and 0.107 % and 0.512, 0.505 and 0.433 %. The gate drop and
the output resistance are from the gates record bench at 1.62 V and a
scratch sweep on the 20/4 mirrors, and were not rerun.
Just above the pad floor, between 0.40 and 0.45 V at fast_hot, the output
resistance falls to about 35 MΩ, under the plan's 50 MΩ budget. The pad row
is still met there.

Every output after trim
~~~~~~~~~~~~~~~~~~~~~~~

The procedure trims out[0] alone, so the other seven outputs carry the
mismatch between outputs on top of the code step. ``make outputs`` runs
``signoff sim signoff/bias.toml top --corner tt,slow_cold,fast_hot
--samples 30 -j 2``: 30 fixed-seed dies at each corner, each trimmed
through the pad at 27 C and 1.8 V on out[0] and read at the corner's own
temperature and supply, with the worst of the eight outputs per die. It
took 41 minutes on 2 cores with the 28/7 mirrors.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst of eight, max / mean / sigma (%)
     - Worst out[0] (%)
     - Mean of eight trimmed at code 16, estimate, max / mean (%)
   * - tt
     - 2.319 / 0.966 / 0.459
     - 1.014
     - 1.551 / 0.910
   * - slow_cold
     - 1.662 / 0.992 / 0.404
     - 0.922
     - 1.743 / 0.983
   * - fast_hot
     - 1.787 / 0.907 / 0.446
     - 1.174
     - 1.515 / 0.875

With the 20/4 mirrors the worst of eight reached 2.37 % at slow_cold and
2.78 % at fast_hot. The 2 % aim is met at slow_cold and fast_hot and missed
at tt by one die, whose out[0] landed 1.0 % off between codes 17 and 18 and
whose out[6] lay 1.3 % further the same way. The mean and sigma were
computed from the printed per-die currents with a script that is not part
of the project. The last column is an estimate and not a built procedure:
``trim_part`` was rerun on each die reading the mean of the eight outputs,
with the currents at other codes from the trim law fitted through that
die's own pad readings; replayed on out[0], the same method gave the
tester's chosen code on all 90 dies. Trimming the mean would bring every
corner under 2 %, but it needs eight readings more per part and was not
built. The aim stands in signoff/pending.

PTAT outputs
------------

Two outputs, ptat[0] and ptat[1], give 10 uA at 27 C for thermal sensors.
They are simulated from their schematic; the PTAT part is not drawn yet.

ptat_gen holds Q1 and Q2, one and eight pnp_05v5_W3p40L3p40 devices (each
unit its own instance, so that mismatch is drawn per device), the mirror
MQ1 and MQ2 (pfet_01v8_lvt 8/16, about 1.45 uA a branch at 27 C), an NMOS
lvt OTA with a 200 um² input pair a side in weak inversion and a mirror
load at MQ's current density, and Rp, the ptrim array above Q2's emitter.
ptat_core straps the OTA's output to the mirror gates pgp, and the loop
bench opens that strap as it opens the core's. The start-up senses nd, an
NMOS diode fed by a half copy of MQ, not the emitter node, with a weak
pull-up against a strong pull-down that trips near 0.30 V at ff, 110 C and
1.98 V; the kick pulls pgp low only while nd is low. The pull-up gates are
tied to vss, because on nd their gate area coupled the supply ramp into nd
and held the kick off until the end of the ramp.

The ptrim array (cells/ptrim_array.sp, written by cells/ptrim_array.py)
has 25 fixed units and segments of 1, 2, 4, 8 and 16 units of one 5.73 by
14.9 um res_high_po stripe (about 920 Ω), with nfet_01v8_lvt switches of
about 2 % of their segment at 1.62 V, because the string sits on Q2's
emitter 0.5 to 0.75 V above vss.

distp copies the PTAT branch four times from pgp and adds a share of the
constant-gm branch from pg (two pfet_01v8_lvt 6.72/8, about 0.42 of the
output at 27 C), then feeds a cascode reference of the dist design for the
two PTAT sinks, which are the sink cell unchanged. The share is there
because res_high_po rises with temperature in the model set that signoff
simulates, so ΔVeb/Rp alone falls 4 to 5 % below PTAT at 110 C, while the
constant-gm current rises faster than PTAT. A larger share would track
better, but the trim acts on the PTAT share alone, and at 0.45 of the
output no array kept steps of 0.85 to 2.9 % with more than 2.2 % of span
margin at slow_cold.

The PTAT part is judged by rows of the project's own in
signoff/bias.toml, with the figures of the clean-clone run of ``signoff run
signoff/bias.toml``:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
   * - ptat_trim_step_min, ptat_trim_step_max (ptat_trimsweep)
     - 0.8 to 3 %
     - 0.802 % (fast_hot) to 2.631 % (slow_cold)
   * - ptat_trim_span (ptat_trimsweep)
     - at least 0 %
     - 11.57 % (fast_hot)
   * - ptat_proportionality (ptat_prop), stretch 1 %
     - at most 3 %
     - 4.945 % (fast_hot), not met
   * - ptat_loop_phase_margin (ptat_loop), ptrim 0 and 31
     - at least 55 deg
     - 64.1 deg (fast_hot, ptrim 0)
   * - ptat_startup_time (ptat_startup), ptrim 0 and 31
     - at most 20 us
     - 12.94 us (slow_cold)
   * - ptat_trimmed_accuracy (trim), 27 C, 1.62 to 1.98 V, stretch 2 %
     - at most 3 %
     - 0.821 % (tt, 1.98 V)
   * - ptat_function (top)
     - at most 3 %
     - 0.758 % (tt)
   * - ptat_model_agreement (model)
     - at most 2 %
     - 0.128 % (fast_hot)

The proportionality row is not met. At 110 C the outputs fall 4.8 to 4.9 %
below PTAT at every corner, so the share of the constant-gm branch does not
make up the PTAT branch's fall; the row stands in signoff/pending and the
PTAT core needs redesign. distp's reference and replica are still 20/4
under a 1/1 diode, the sizes of dist before its mirrors grew to 28/7, so a
PTAT output copies about 0.908 of distp's reference (0.884 at 110 C). The
trim takes this out at 27 C, and the model holds it, but distp should
follow dist; that is open too. The records outside CI (the untrimmed
spread and offset, the plain resistor definition, the kick current in
regulation, the 30-die Monte Carlo and the crossings) have their
configurations in benches/records/ptat.toml and ptat_crossings.toml, and
their results are not written up here.

The tester trims trim[4:0] through out[0] (sel 0) and then ptrim[4:0]
through ptat[0] (sel 8) with the same function, each array's law given as
parameters, lowering test before it changes sel and leaving test at 0. The
model gains the PTAT law, (kT/q)·ln 8·(1 + Vos/ΔVeb)/Rp(code, T) copied by
distp with its share of the constant-gm branch into a sink, with its
parameters from block simulations of the PTAT array, core and distp at the
same corner.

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
     - 76, 134.23
     - 76, 114.63
     - 76, 152.85
   * - Ron of bits 0 to 4 (Ω)
     - the array at codes 1, 2, 4, 8 and 16
     - 2.0 to 25.1
     - 2.2 to 27.3
     - 1.9 to 22.7
   * - Vt, Ron drift
     - the array at code 31, gate at 1.62 V, 0 to 110 C
     - fitted
     - fitted
     - fitted
   * - n, c at 27 C
     - core with dist and a sink, codes 0, 16 and 31
     - −1.933, 0.410
     - −2.062, 0.346
     - −1.819, 0.403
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
     - 20 fixed-seed samples (seeds 1 to 20) of the core, its reference and
       two sinks at code 16, 27 C and 1.8 V
     - 0.976, 0.308
     - 0.966, 0.271
     - 0.964, 0.337

The threshold Vt is a fitted figure that makes the small supply term of the
switches come out right. It is not a device threshold. N0 and the segment
sizes are taken from the array's generator (cells/trim_array.py), not read
back from its netlist. The mismatch sigmas come from the bench's own
Monte Carlo: each sample sets MC_MM_SWITCH and its own seed in the header,
as the sign-off's samples do, and the bench fails if the samples do not
differ or a die lands in the wrong state. With 20 samples a sigma is known
to about ±16 %, so the core sigma sits under the 1.13 to 1.15 % of ``make
montecarlo`` (30 dies) within that spread.

The model is fitted at 0, 27 and 110 C and at 1.62 and 1.98 V, so a
comparison at the corner's own point would measure the fit's residual.
After the trim the bench therefore also reads the whole circuit at the
tester's code at 50 and 80 C (at the corner's supply) and at 1.7 and 1.9 V
(at the corner's temperature). These readings are operating points of the
whole circuit in one ngspice run, guided to the running state by nodesets,
each refused if the OTA's offset exceeds 5 mV. At the corner's own point
the operating point must agree with the powered part's transient reading
within 0.1 % (op_against_part_pct), or the bench fails. model.trimmed_err_pct
is the worst of the five comparisons.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Model's code, tester's code
     - 18, 18
     - 2, 2
     - 29, 29
   * - Error at the corner (%)
     - −0.004
     - +0.021
     - +0.009
   * - Error at 50 C and 80 C (%)
     - +0.111, +0.210
     - +0.148, +0.261
     - +0.128, +0.211
   * - Error at 1.7 V and 1.9 V (%)
     - −0.006, −0.001
     - +0.011, +0.008
     - +0.003, +0.004
   * - model.trimmed_err_pct
     - 0.210
     - 0.261
     - 0.211
   * - Model against the pad readings at 27 C (%)
     - 0.016
     - 0.036
     - 0.028

Run: the model bench of ``signoff run signoff/bias.toml`` (CI run on a clean
clone), extracted core. The model runs 0.1 to 0.3 % high at 50 and 80 C,
because its temperature terms are quadratics through 0, 27 and 110 C and
bend away from the circuit in between; the supply law holds within
0.02 %. Before these comparisons the row read 0.0041, 0.0225 and 0.0093 %.
The bench takes about a minute of one core a corner, of which the 20
samples take 16 to 20 s and the five operating points 2 to 3.4 s. A model
fed blocks at 0 C would aim at 10 uA there, which is why every block runs
at 27 C first.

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
     - Decade with the most noise power
   * - tt
     - 25.2
     - 7.58
     - 13.4
     - 100 kHz to 1 MHz, 81 %
   * - slow_cold
     - 24.1
     - 7.64
     - 14.3
     - 100 kHz to 1 MHz, 83 %
   * - fast_hot
     - 28.5
     - 8.56
     - 12.7
     - 100 kHz to 1 MHz, 80 %

Run: the model bench of ``signoff run signoff/bias.toml``, with the 28/7
sink mirrors (29.5, 28.4 and 32.9 pA/√Hz at 1 kHz with the 20/4 mirrors).
The bench fails if no res_high_po unit is listed among the noise
contributions, so a resistor model that has gone silent can't pass unseen.
The kit's res_high_po has no flicker term, so the resistors' share is
thermal noise alone; the bench reads the resistors' 1/f entries, prints
their share (0 %) and says so. It also checks its own integral against
ngspice's total within 1 %. Most of the integrated power lies in the top
decade, where the thermal floor of the mirrors meets the widest band. The
largest single contributors at slow_cold are the sink mirror and dist's
reference mirror (20/4 mirrors; not rerun).

Records
~~~~~~~

``python3 scripts/model_records.py`` reruns the model bench at the three
corners and writes build/records/model.md, the output against temperature
(0 to 110 C at the trimmed code and the corner's supply), against supply at
27 C and against all 32 codes at 27 C and 1.8 V. Its figures come from the
model and not from transistors. On the first drawn core the trimmed output
rose from 9.00 to 13.37 uA at tt, 9.04 to 13.49 uA at slow_cold and 8.98 to
13.28 uA at fast_hot between 0 and 110 C, and moved by 0.09, 0.02 and
0.09 % between 1.62 and 1.98 V at 27 C. The records were not rerun on the
repaired core, whose gmr bench (transistors) gives 9.04 to 12.91 uA at tt,
9.02 to 12.92 uA at slow_cold and 8.98 to 12.77 uA at fast_hot. The
three-stripe unit is mostly body, whose coefficient is positive, so the
current rises less at 110 C than before.

Circuit faults
~~~~~~~~~~~~~~

Two slips sit in cells that are simulated from their schematic, and one in
the drawn array.

tests/faults/dist_mp3_on_vbc.patch types the drain of MP3's fourth unit in
dist on vbc instead of vbn, so the reference carries three quarters of the
branch current. It is caught by output_copy_ratio, a row of the project's
own on the model's mirror ratio (model.mirror_ratio within 0.99 to 1.01),
because the trim range and its span margin are judged on the branch
current and assume a 1:1 copy. On a patched copy the ratio reads 0.752 at
tt and 0.753 at fast_hot, while model_agreement stays met (0.287 and
0.246 %), because the model takes its ratio from the same dist (``signoff
sim signoff/bias.toml model --corner tt`` and ``--corner fast_hot`` on the
patched copy). At fast_hot the tester's procedure refuses the part (code 31
reads 7.83 uA, −21.7 %). The model bench then prints tester_refused = 1 and
compares the model with the whole circuit at the model's own code, because
that comparison does not need a trimmed part. In the first CI run with this
fault the bench still stopped on the refusal, the row had no value at
fast_hot, and the sign-off did not count the fault as caught.

tests/faults/sink_pad_leg_on_en.patch gives the second PMOS leg of each
sink's pad gate the client gate's en instead of en_b. In every deselected
sink the leg joins the pad to the midpoint that the pull-down holds at vss,
so pad_match reads 3911 % at tt (pad bench on a patched copy).

tests/faults/trim_segment_short_layout.patch moves the tap between the
segments of bits 4 and 3 one unit towards the top of the drawn array, so bit
4 shorts 15 units and bit 3 shorts 9. The row trim_step_min fails at every
corner (−1.91 % at fast_hot on the three-stripe array, trimsweep on a
patched copy; −2.10 % at slow_cold on the first drawn array, ``signoff run
signoff/bias.toml --only faults``). The model reads the drawn array, so its smallest array step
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
count N = 111 from the code sweep at tt (see Untrimmed spread and trim law).
The code that the law puts at 10 uA from a reading I at code c is
N − (N − c)·(I / 10 uA)^(1/n), with n = 2 for the first guess.

#. The pad is read at code 16.
#. The law code is set and read. If it rounds to 16, the neighbour towards
   10 uA is read instead.
#. The local exponent n is taken from these two readings, and the law with
   n gives a corrected code, which is set and read if it is new.
#. From the reading closest to 10 uA, the code moves one step at a time
   towards 10 uA until two readings at adjacent codes bracket 10 uA, and the
   closer of the two is kept.
#. If the last reading was not at the kept code, the kept code is set again
   and read once more.

The part is then accepted or refused. It passes only if the kept reading
lies within 1.5 % of 10 uA (half the largest allowed step), the two
bracketing readings differ by 0.8 to 3 % of the lower one, every reading
rises with the code, and the kept code read again agrees with its first
reading within 0.2 %. A code that did not take is off by a whole step of at
least 0.8 %, while a settled part repeats far closer. At code 0 or 31 no
bracket is possible, so an end code passes only within 1.5 % of 10 uA. The
result holds the kept code, its reading and every reading taken.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Target
     - 10 uA
   * - First code
     - 16
   * - Effective unit count N
     - 111 (accepted from 31 to 1000)
   * - Settle time after a code change
     - 20 us
   * - Readings, at most
     - 7
   * - Accepted reading
     - 2.5 to 40 uA
   * - Accepted local exponent
     - 0.75 to 4
   * - Kept reading
     - within 1.5 % of 10 uA
   * - Bracket step
     - 0.8 to 3 % of the lower reading
   * - Kept code read again
     - within 0.2 % of its first reading

A part that follows the law needs at most five readings (code 16, the law
code, the corrected code, the neighbour and the kept code again). The two
spare readings let the walk recover from a corrected code two codes off.

The procedure refuses a part with ``TrimError``, whose message names the
code and lists the readings so far. A refusal of the acceptance is an
``AcceptanceError``, which also names each failed condition (target, step,
rise or repeat), so the tester bins the part.

.. list-table::
   :header-rows: 1

   * - Case
     - Refusal
   * - No reading (None)
     - no reading at the code
   * - A string, a boolean, NaN or infinity
     - not a number
   * - A reading too large to convert to a float
     - not a number
   * - A reading below zero
     - negative reading
   * - A reading outside 2.5 to 40 uA, such as one in amperes or an open pad
     - outside the accepted range
   * - A set or read call that raises StopIteration (an exhausted instrument)
     - the tester ran out
   * - An effective unit count outside 31 to 1000, or not a number
     - unit count outside 31 to 1000, or not a number
   * - Exactly the previous value at another code
     - ``StaleReading`` (rise): the pad was not read again, or the current
       does not rise
   * - A current that falls as the code rises
     - rise
   * - Two readings whose exponent lies outside 0.75 to 4
     - the current does not follow the code
   * - Kept reading more than 1.5 % from 10 uA, at an end code too
     - target (beyond the code range at an end code)
   * - Bracketing readings less than 0.8 % or more than 3 % apart
     - step
   * - The kept code read again more than 0.2 % from its first reading
     - repeat
   * - No bracket after seven readings
     - no code brackets 10 uA

Every exponent and corrected code comes from two readings at different
codes whose currents differ, so a difference of zero never reaches a
division. ``make pytest`` runs tests/test_trim.py: exponents −1.5, −1.6 and
−2 with 10 uA near codes 0, 16 and 31 and just outside the range, the same
laws at 639 crossings from code −0.45 to 31.45, the exact 1/R² law with
10 uA at code 18 as a known answer, the code sweeps of the extracted core at
27 C and 1.8 V (tests/cases/trimsweep_27c_1v8.csv of the first drawn core and
tests/cases/trimsweep_stripes_27c_1v8.csv of the three-stripe core, each
from ``signoff sim signoff/bias.toml trimsweep --corner X --at vdd=1.8``),
brackets reached from either side with either reading kept, and every
refusal above. It also holds synthetic faulty parts: the trim code's bits
reaching the array in reverse order (the old procedure kept +10.25 %), bit
2 stuck at 0 or at 1 (−4.58 and −4.56 %) and the bit-0 segment shorted
(−2.21 %), each refused, and each over 321 crossings either refused or
passed within 1.5 % with rising readings and a step of 0.8 to 3 %. A fault
that leaves the codes read near 10 uA untouched passes correctly trimmed
(bit 2 stuck at 0 passes at 114 to 133 of the 321 crossings). Good parts at
code 0 (+1.4 %) and code 31 (−1.4 %) pass, and ±1.6 % there is refused.
Every law part and every recorded corner ends at its best code in at most
five readings. Three tests that spell out the reading sequence before the
acceptance limits stay in as listed misses (strict xfail): the known answer
of the law and two cases of the bracket test, whose new sequences are
tested beside them.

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
     - 0.052 / 0.006 / 0.028
     - 0.006
   * - slow_cold
     - 2 / 2
     - 2
     - 0.119 / 0.108 / 0.095
     - 0.119
   * - fast_hot
     - 29 / 29
     - 2
     - 0.833 / 0.795 / 0.777
     - 0.777

Run: ``signoff sim signoff/bias.toml trim --corner X`` and ``top --corner
X`` at each corner, repaired extracted core. The top command also runs
function_typical at slow_cold and fast_hot at their own temperature, where
the top bench chose codes 8 and 19 and read 0.705 and 0.137 %. The first
drawn core chose codes 18, 3 and 29 and read at worst 0.854 % (slow_cold,
1.98 V). Each run takes 27 to 53 s for five to seven transients of one
thread. The rows of ``signoff run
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
(horizontal) over the groups. ``signoff run signoff/core.toml --only
drc,lvs`` passes with zero DRC errors in the kit's KLayout deck and Magic's
full rules, and an LVS match of 418 devices and 11 ports. The cell is 198.9
by 199.5 um (bias_core.area_um2 = 39,677), inside the plan's 200 by 200 um,
and its extracted wiring is 1,685 fF (bias_core.wiring_fF, ``signoff run
signoff/core.toml --only pex``). The first drawn core was 148.8 by 146.1 um
with 1,281 fF, and the three-stripe array takes most of the growth.

.. image:: bias_core_layout.png
   :width: 400

.. list-table::
   :header-rows: 1

   * - Group
     - Size (um)
     - Place
   * - Trim array, 107 units of three stripes and five switches
     - 194.6 × 137.9
     - bottom, the switches at the right
   * - Rz, filter resistor and Rab
     - 112.8 × 22.1
     - above the array, left
   * - Cc (38 × 38 um) and Cf (27 × 27 um), MIM
     - 38.3 × 40.3, 27.3 × 29.3
     - above the array, right of the strips
   * - OTA input pair, tail and sink, with the start-up to its right
     - 91.3 × 11.3, 35.3 × 9.7
     - above the strips
   * - OTA load and driver, with the M1/M2 row to its right
     - 61.8 × 11.5, 75.0 × 11.5
     - above the OTA's n row
   * - MP1/MP2 row
     - 106.7 × 11.6
     - top

.. list-table::
   :header-rows: 1

   * - Pins
     - Metal and place
   * - pg, oa
     - metal 3, side by side on the top edge, 3 um apart
   * - vss, vdd
     - metal 3 spines on the left edge
   * - ns
     - metal 4 on the left edge
   * - rgnd, t0 to t4
     - metal 2 at the bottom edge
   * - na, nb, first, diode, bias, cz (labels only)
     - metal 4
   * - sense, awake (labels only)
     - metal 2

oa and pg leave the core side by side, so the strap that closes the loop in
the level above is a few microns of metal. The loop bench still breaks the
loop between the two pins.

The matched groups follow the plan, with every unit on its own island of
one shape and a dummy island of the same shape at each end of its row, so
that every active gate sees the same diffusion on both sides. MP1 and MP2
are one row D A B B A A B B A D in one n-well, and M1 and M2 one row
D M2 M2 M1 M2 M2 D, each in its own tie ring. Their 8/8 units have 1 um of
diffusion beyond each gate edge. The OTA's input pair and its load are each
a row D A B B A D of 0.5 um halves with 0.29 um ends. Every unit of a row has
its source on the left. The gates of a row are joined in one metal-1 bar
(the pair's halves are contacted above and below), and the drains on
metal-2 buses. Every dummy has every terminal on its rail, so LVS drops it
and the schematic stays as it is. The trim array is nine columns of twelve
units, each unit three stripes along y joined at both heads, the units
standing head to head and strung in a serpentine to the ground end. A dummy
unit fills the one spare slot, and a ring of dummy stripes tied to the
substrate ring surrounds the block. The switches are stacked beside the
ground end with bit 0 lowest, and every other one is flipped so that
neighbours share a node on one wide metal-1 bar. The taps to the switches
run on metal 2 and are nested so that none cross. Rz, the filter resistor
and Rab are three rows of straight strips with a dummy strip above and below
each row, joined at alternate ends in metal 1. The MIMs have their top plate
on metal 4 (cz and bias) and their bottom plate on a metal-3 landing (oa and
vss), and within 0.5 um of a MIM there is only its own metal 3 and metal 4.

Extraction moves only the transient and ac figures, because it adds
capacitance and leaves every device and resistor as drawn. The table gives
each row's worst figure on the first drawn core (``signoff run
signoff/bias.toml``) and on the repaired one (each bench at each corner with
``signoff sim signoff/bias.toml BENCH --corner X``), both extracted.

.. list-table::
   :header-rows: 1

   * - Row
     - First drawn core
     - Repaired core
     - Where, repaired
   * - Trimmed output against 10 uA (%)
     - 0.854
     - 0.833
     - fast_hot, 1.62 V
   * - Core resistance drift, 0 to 110 C (%)
     - 2.939
     - 4.429
     - fast_hot
   * - Trim steps (%)
     - 1.576 to 2.748
     - 1.587 to 2.789
     - fast_hot, slow_cold
   * - Span margin (%)
     - 4.617
     - 3.818
     - slow_cold
   * - Output mismatch sigma (%)
     - 0.607
     - 0.512
     - tt
   * - Pad against client (%)
     - 0.107
     - 0.108
     - fast_hot
   * - Phase margin (deg)
     - 73.0
     - 68.0
     - slow_cold, code 0
   * - Start-up (us)
     - 13.73
     - 13.03
     - slow_cold, code 31
   * - Start from forced states (us)
     - no figure, stuck
     - 6.56
     - fast_hot
   * - Core start-up, core alone (us)
     - 13.40
     - 12.90
     - slow_cold, code 31
   * - Core current (uA)
     - 39.67
     - 39.53
     - tt
   * - Whole circuit through the pad (%)
     - 0.825
     - 0.777
     - fast_hot

The row that this table calls the core resistance drift is the figure that
the gmr bench printed as gm·R at the time. That bench read the unit's gm
once, at the last point of its temperature sweep, so its figure was the
core resistance against its 27 C value. It rose from 2.9 to 4.4 % because
the three-stripe unit is mostly body, whose coefficient is positive and the
heads' zero. The gmr bench now reads gm in an operating point at each
temperature (see gm·R read at one temperature). On the repaired core
gm·R moves +1.12 to +1.34 % at 0 C and −2.73 to −2.97 % at 110 C against
27 C, at most 2.97 % at fast_hot, inside the plan's 3 % budget and the
specification's 10 %. The output mismatch row draws other random values since
the netlist changed, which moves its sigma. The 28/7 sink mirrors that
followed moved the mismatch, pad, trimmed output and start-up figures again
(see Distribution and outputs and the README's results).

Diffusion ends
~~~~~~~~~~~~~~

The kit's BSIM4 models move a device's threshold and mobility with the
distance from each gate edge to the end of its diffusion (sa and sb), and
Magic's extraction passes neither, so the sign-off simulates every device
as if its ends were far away. ``make diffusion`` measures those distances
on the drawn core and simulates the extracted core with and without them,
at tt, slow_cold and fast_hot, in about 12 s outside CI. Every gate finger
in build/layout/bias_core.gds is found as poly over diffusion, its sa and sb
are measured along the channel to the ends of its island, and it is matched
to its line of the extracted netlist by model, size and nets
(scripts/diffusion_ends.py). A line or an active finger left unmatched stops
the record. sa goes to the line's source side, and the annotated copy is
build/diffusion/bias_core.spice. The matched groups are found by their nets.

Each offset is the change in vth(A) − vth(B) caused by the ends, in mV,
with A being M1, MP1, the na side of the pair or the diode side of the
load. ngspice reports a pfet's vth as a magnitude. The offset in the core
compares each device at its own operating point with and without the ends.
The held offset keeps the bias of the run without ends, so only the ends
differ, and the current offset is the drain-current change at that held
bias divided by gm, which includes the mobility term. The code-16 shift is
taken at the corner's temperature, and the code range at 27 C, where the
part is trimmed. The first column of each corner is the first drawn core,
run once before the redraw, and the second the repaired core.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, before / after
     - slow_cold, before / after
     - fast_hot, before / after
   * - M1 against M2, held (mV)
     - 1.47 / 0.00
     - 1.47 / 0.00
     - 1.47 / 0.00
   * - M1 against M2, current (mV)
     - 1.49 / 0.016
     - 1.50 / 0.019
     - 1.49 / 0.014
   * - MP1 against MP2, held / current (mV)
     - −1.15 / −0.87, then 0 / 0
     - −1.15 / −0.89, then 0 / 0
     - −1.15 / −0.84, then 0 / 0
   * - OTA pair, held (mV)
     - 0.56 / 0.00
     - 0.56 / 0.00
     - 0.56 / 0.00
   * - OTA load, held (mV)
     - −1.00 / 0.00
     - −1.00 / 0.00
     - −1.00 / 0.00
   * - na − nb held by the loop (mV)
     - 1.02 / 0.037
     - 1.08 / 0.041
     - 0.99 / 0.045
   * - Untrimmed current at code 16, shift (%)
     - +2.93 / +0.006
     - +3.00 / +0.008
     - +2.51 / +0.002
   * - Span margin at 27 C, without / with ends (%)
     - 28.57 / 26.36, then 29.03 / 29.02
     - 4.62 / 1.76, then 3.82 / 3.81
     - 4.78 / 7.74, then 4.10 / 4.11

Before the redraw M1 sat alone on a 0.29/0.29 um island, each M2 unit had
ends of 0.29 and 8.58 um, MP1 owned both end fingers of its row, and the
pair and load were four-finger islands. In the core M2 sits on ns, which
rises with the current, so its body effect hid most of the M1 against M2
shift; the held and current figures give the shift that the layout alone
causes. The span margin at slow_cold fell from 4.62 to 1.76 %, under three
sigma of the core's die spread. With every unit on its own island the offsets are
under 0.02 mV, within the plan's 0.2 mV, and the current at code 16 moves by
under 0.01 %, within the aim of 0.5 %. The 1 um ends of the 8/8 units were
chosen from a hand estimate of the model card's mobility term, which gave a
common shift near 0.3 %. The record gives under 0.01 %, and the difference
was not examined further. dist and the sinks are not drawn and carry no
ends.

Wiring resistance of the trim array
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The extraction holds capacitance only, so the drawn array's resistance is
measured with ``$PYTHON_EXE scripts/trim_resistance.py``. The script draws
the array and a lone three-stripe unit, extracts both with Magic's wire
resistance (``signoff extract`` with ``parasitics = "rc"``), drives 10 uA
into top at 27 C and each corner's process, resistor corner and gate
supply, and compares the result with the schematic. Magic's network adds
0.283 Ω a unit in the heads of the lone unit, which the device model
already holds, so that amount is taken off once for every unit left in the
string. The three-stripe array gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 16
     - Code 31
     - Span margin, schematic to drawn (%)
   * - tt
     - −7.4 Ω (−0.052 %)
     - +23.2 Ω (0.193 %)
     - +30.4 Ω (0.303 %)
     - 29.03 to 28.95
   * - slow_cold
     - −7.4 Ω (−0.060 %)
     - +22.8 Ω (0.217 %)
     - +30.0 Ω (0.340 %)
     - 3.82 to 3.70
   * - fast_hot
     - −7.4 Ω (−0.047 %)
     - +23.4 Ω (0.173 %)
     - +30.6 Ω (0.271 %)
     - 4.10 to 3.59

With every switch open the drawn string is 7.4 Ω under the schematic, 0.1 Ω
a unit, which lies within the head correction taken off; its cause was not
examined further. The excess
grows as switches close, because it sits on the switch side (taps, metal-1
bars and the switches' contacts), and it reaches 30 Ω at code 31. It lowers
the span margin at fast_hot by 0.51 points and at slow_cold by 0.12, which
leaves 3.59 and 3.70 %, both over three sigma of the core's die spread
(3.45 %). Three sigma of the outputs' die spread, which adds the mismatch
of the reference copy, does not fit inside them.
The span margins are rescaled from the trimsweep end currents with each
corner's exponent. The first drawn array (77 one-stripe units) gave +10.9,
+33.0 and +40.0 Ω at codes 0, 16 and 31 at tt and lowered the fast_hot
margin from 4.78 to 4.11 %.

The unit's spread under the kit's two definitions of the fixed-width model
is in Trim resistor unit.

Records
-------

The rows R2, R3, R6, R13, R14, R26, R17 and R27 were run on the repaired
core, and R4, R5 and R28 also with the 28/7 sink mirrors. R7 was run on the
first drawn core and was not rerun after the repairs. R7 judges the trim
switches, and
the bit-0 switch did change (18 fingers of 10/0.15 to 18 of 20/0.15), so
its figure belongs to the first drawn core only.

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - Case
     - Run
     - Result
   * - R2
     - ``make montecarlo``: 30 fixed-seed dies at each corner, trim sweep
       at 27 C
     - On the extracted core with the three-stripe 76-unit array, sigma of
       the code-16 current 1.149 % at tt (mean 9.597 uA), 1.131 % at
       slow_cold (13.272 uA) and 1.138 % at fast_hot (7.467 uA). No die at
       any corner has a code range that misses 10 uA. The first drawn core
       (77 units of one stripe) gave 1.181, 1.161 and 1.176 %, and the
       74-unit schematic core 1.187, 1.180 and 1.172 %.
   * - R3
     - ``signoff sim signoff/bias.toml loop --corner tt,slow_cold,fast_hot``
     - On the repaired extracted core, margin 68.0 to 81.8 degrees, unity
       gain 0.37 to 1.07 MHz (table under Loop). The unity gain at code 0
       lies below the plan's 0.5 MHz at tt and fast_hot. The first drawn
       core gave 73.0 to 88.8 degrees.
   * - R4
     - ``signoff sim signoff/bias.toml pad_floor --corner fast_hot``, code
       16, pad 0.30 to 0.50 V in 10 mV steps
     - With the 28/7 mirrors the pad current never falls 1 % short. It is
       0.302 % short at 0.30 V and 0.086 % short at 0.40 V, where the mirror
       has 0.102 V of saturation margin and the cascode 0.060 V (20/4
       mirrors: 0.33 and 0.107 %, 0.107 and 0.067 V).
   * - R5
     - ``signoff sim signoff/bias.toml clients --corner slow_cold``,
       untrimmed at code 16
     - Client nodes 0.707 V (pfet_01v8 4/0.15), 0.367 V (8/1), 0.336 V
       (32/4) and 0.70 to 0.73 V for the two lvt diodes (16/4 and the bench
       client, 4/1). With the 28/7 mirrors the current moves by −0.015 to
       −0.064 % against an output held at 1 V, with the mirror drain at
       0.254 to 0.258 V. The long-channel diodes sit below the 0.4 V
       compliance. The bench client sits at 0.731, 1.053 and 1.415 V at
       slow_cold, tt and fast_hot (20/4 mirrors).
   * - R6
     - ``signoff sim signoff/bias.toml trimsweep --corner
       tt,slow_cold,fast_hot``
     - table under Untrimmed spread and trim law. Range I31/I0 is 1.92 at
       tt, 2.00 at slow_cold and 1.85 at fast_hot on the three-stripe
       array (1.95, 2.03 and 1.88 on the first drawn core).
   * - R7
     - ``signoff sim signoff/bias.toml trimsweep --corner tt --at
       vdd=1.62,1.8,1.98``
     - The code-31 branch current is 13.734, 13.747 and 13.755 uA at 1.62,
       1.8 and 1.98 V, a move of −0.09 % and +0.06 % from 1.8 V, within the
       0.25 % budget of the switches.
   * - R13
     - ``make diffusion``: each core finger's drawn sa and sb read from the
       GDS, core simulated with and without them
     - Before the redraw, M1 against M2 held 1.47 mV and MP1 against MP2
       −1.15 mV at tt, and the code-16 current moved +2.93, +3.00 and
       +2.51 % at tt, slow_cold and fast_hot. After it, every offset is
       0.02 mV or less and the current moves +0.006, +0.008 and +0.002 %
       (table under Diffusion ends).
   * - R14, R26
     - ``make resistor``: trim sweep with the trim units on the generic and
       on the plain fixed-width model
     - Three-stripe unit: spread −14.60/+13.87 % generic, −14.01/+14.01 %
       plain; span margins 3.82 and 4.10 % generic, 2.40 and 6.83 % plain
       at slow_cold and fast_hot; steps 1.59 to 2.79 % under both. The
       plain slow_cold margin misses its aim of three sigma of the core's die
       spread, 3.45 % (table
       under Trim resistor unit; listed in signoff/pending).
   * - R17
     - ``signoff run signoff/core.toml`` (LVS and pins of bias_core), loop
       bench
     - oa sits on the top edge 3 um beside pg, both on metal 3; the loop
       bench breaks the loop at the oa/pg strap.
   * - R27
     - ``signoff sim signoff/bias.toml lowstart --corner X`` and ``make
       startstates``
     - With the clamp every forced state settles within 5.65 to 6.56 us at
       the three corners, codes 0 and 31 (table under Start from forced
       states). Without it the low state stuck at every corner.
   * - R15
     - ``make pytest`` (tests/test_trim.py), trim and top benches
     - Every synthetic faulty part (reversed bits, bit 2 stuck, a shorted
       segment) is refused; good parts at both end codes pass. The
       simulated corners pass in four readings (table under Tester trim
       procedure).
   * - R16
     - model bench of ``signoff run signoff/bias.toml``
     - The model against the whole circuit at 50 and 80 C and 1.7 and 1.9 V
       as well as at the corner (table under Model).
   * - R28
     - ``make outputs``: 30 fixed-seed dies a corner trimmed on out[0]
     - Worst of eight 2.319, 1.662 and 1.787 % at tt, slow_cold and
       fast_hot with the 28/7 mirrors (table under Every output after
       trim); the 2 % aim is missed at tt by one die.

Crossings of the ranges
-----------------------

The specification's corners pair slow transistors with the low resistor,
the low supply and 0 C, and fast transistors with the opposite ends. The
crossings pair each transistor corner with the other end of supply,
temperature or passives. Each block's shortest bench was run once at each
crossing with ``make crossings``, which runs ``signoff sim
benches/records/crossings.toml startup loop trim trimsweep pad gmr supply
latch -j 2``. The figures below are of the first drawn core; the crossings
were not rerun after the repairs of the drawn core (diffusion ends,
three-stripe trim unit, start-up clamp). The configuration lies outside signoff/, so CI does not run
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
   * - Core resistance drift from 0 to 110 C, printed as gm·R (%)
     - not a gm·R figure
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
  1.98 V. Three sigma of the core's per-die spread (3.6 %) still fits inside it.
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
   * - Core resistance drift, printed as gm·R (%)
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
   and ns let the plain solver converge, and the bench's figure fell to
   2.9 %. That figure was the core resistance's drift alone (see gm·R read
   at one temperature).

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

gm·R read at one temperature
   The gmr bench swept the temperature with ``dc temp`` and then multiplied
   the unit's gm by V(ns)/I(rgnd). After a sweep ``@device[gm]`` is a scalar,
   the gm at the sweep's last point (110 C), so the figure was the core
   resistance against its 27 C value, 4.43 % at fast_hot, and would have
   passed any core whose resistor held still. The bench now solves an
   operating point at every 5 C and at 27 C and reads gm in each, and
   stops with an error when gm reads the same at 0 and 110 C. gm·R moves
   at most 2.97 % (fast_hot), where the unit's gm falls from 70.65 to
   64.03 uS and the core resistance rises 4.43 %.

Top trim steps over 3 % with slow transistors at 110 C
   The steps into codes 29 to 31 reach 3.01 to 3.08 % at ss, resistor low
   and 110 C, because the core current there goes as the resistance to about
   the power −2.3 against −2.1 at the same codes at 27 C, and the top
   step is one unit of 76. No bench swept the codes hot before the outsteps bench. Three
   attempts were recorded, and each was left out because it worsened
   another figure:

   #. M1 and M2 as nfet_01v8 12/6 (W/L 2), 72 fixed units of 4.185 um
      stripes, and the OTA's tail and sink widened 1.6 times for the lower
      na. ``signoff run signoff/bias.toml`` on that copy, extracted core:
      top steps 2.83 %, span margins 5.83 and 4.18 %, but the PTAT
      proportionality rose from 4.95 to 6.59 % and the PTAT smallest step
      fell to 0.7997 %, under its 0.8 % row. Nearer moderate inversion the
      constant-gm current rises 1.226 times from 27 to 110 C instead of
      1.291 (operating points of the schematic core at tt, scratch deck),
      so distp's share makes up less of the PTAT branch's fall.
   #. M1 and M2 as nfet_01v8_lvt 8/7.05, 75 fixed units of 5.915 um
      stripes, the OTA's tail 1.6/5 and sink two 2.8/10 halves, the
      start-up's pull-down lvt, Rz 0.45/105 and Cf 19.2 by 38 um to fit the
      core. ``signoff run signoff/bias.toml`` on that copy, extracted core:
      top steps 2.75 and 2.76 %, span margins 4.08 and 4.08 %, loop margin
      65.4 degrees, PTAT proportionality 5.11 to 5.41 %, every other row
      met. ``make resistor`` gave plain-definition margins of 2.85 and
      6.63 %. But ``make montecarlo`` gave an untrimmed die sigma of 1.644,
      1.564 and 1.691 % against 1.149, 1.131 and 1.138 %, over the plan's
      1.5 % budget, so three sigma (about 4.9 %) no longer fits inside the
      span margins under either definition. Scaling the lvt units back to
      the old sigma needs about 2.3 times their area, which the core's
      height does not hold. With this core the PTAT temperature sweeps at
      tt jumped between operating points, because ngspice's dc sweep ran
      out of its 50 iterations a point and fell back to gmin and source
      stepping; itl1 and itl2 of 500 in the [spice] options cured it on
      that copy.
   #. 79 fixed units with the units of the bit-4 and bit-3 segments drawn
      longer than the rest (5.68 and 5.63 um against 5.6 um), so that the
      steps at codes 16 and 24 take up range that the top steps give back.
      Operating points at every code on the schematic core, scratch copy:
      top step 2.94 %, but the two span margins sum to 6.15 % against
      7.90 % now (5.77 % with uniform units), which would take the
      plain-definition margin at slow_cold to about 1.5 %.

   Scratch runs of the schematic core also showed that nfet_01v8 M1 and M2
   at W/L 1.25 (3.00 % at 7.86 % of span) and M2 of three or six units
   move the top step by under 0.06 points. The row stands in signoff/pending
   with its best figure, 3.08 %. The trimmed part is unaffected, since its
   code is set at 27 C and does not change in use.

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

First pad of the OTA pair shorted to the load's diode
   After the OTA pair went onto islands of their own, the pad that takes
   first up to metal 3 sat at the x of the load's diode drop, 0.1 um from
   it on metal 3, and LVS merged first with diode. The pad moved to the
   source x of the right B unit.

Load gate bar missed the right A drain
   With one unit a island, the load's gate bar ended short of the diode
   strap of the far unit. The bar now reaches across both diode straps.

nb and bias on one track
   The wider mirror_n row pushed the nb link onto the track that bias
   runs on. The nb link now drops under the nb pad of mirror_p.

Wide metal 1 too close between trim stripes
   The metal 1 over the three stripes' heads is wide, and wide metal keeps
   a larger spacing. The stripes stand 0.28 um apart.

End dummies of the trim array too short in Magic
   Magic takes 0.08 um off each end of a resistor body and wants 0.35 um
   left. The end dummies keep a body of 0.6 um.

p+ implant and n-well spacing
   The tighter floorplan failed the implant spacing round the trim stripes
   and the n-well spacing between the rows. The stripes keep 0.8 um round
   them and the rows above the strips stand 1.5 um apart.

ns shorted to oa
   With the M1/M2 row beside the OTA load, its ns drop landed on the OTA's
   oa drop. The row stands 3 um clear of the load.

Trim taps crossed
   With the new tap rows a tap ran across the bar of the tap below it. A
   tap now runs above the bar of the tap below it, climbing in its own
   column where it must, so the taps stay nested whatever the tap rows.

Diffusion record read the span margin away from 27 C
   The span margin is defined at 27 C, where the part is trimmed. The
   record now takes the code range at 27 C with each corner's process and
   passives, and the code-16 shift at the corner's temperature.

Repairs of the drawn core
~~~~~~~~~~~~~~~~~~~~~~~~~

Untrimmed current moved 3.00 % with the drawn diffusion ends
   The first drawn core had M1, M2, MP1, MP2 and the OTA in continuous rows
   with unequal ends, so M1 against M2 held 1.47 mV and the code-16 current
   moved up to 3.00 %. Every matched unit is now on an island of its own
   shape with 1 um ends, and the shift is under 0.01 %.

Span margin of 2.40 % under the plain resistor definition
   One 1.055 um long stripe a unit carried the plain model's 68 Ω end term,
   whose corner spread took the untrimmed current at slow_cold 34.5 %
   outside the code range under that definition. Three parallel
   stripes of 5.825 um bring the plain spread to the generic's; the margin
   reads 2.40 %, under its aim of three sigma of the core's die spread
   (3.45 %) after three recorded
   attempts (see Trim resistor unit).

Start-up held in a low state and a trap state
   With pg at vdd and first at 0 V, the OTA's output stage held pg high
   against the kick, and in the trap state the kick and the driver
   balanced near 34 nA. A clamp from vdd to first, gated by the start-up's
   awake signal, now pulls first high whenever the sense node says the core
   is off, so the driver lets go of pg.

Tester, model and outputs
~~~~~~~~~~~~~~~~~~~~~~~~~

The procedure kept any bracketed code
   With the trim code's bits reversed the procedure kept +10.25 %, with bit
   2 stuck −4.6 % and with a shorted segment −2.2 %, and reported each part
   as trimmed. The acceptance limits now refuse each of them.

A shorted segment read as a stale instrument
   A shorted bit-0 segment makes two codes read exactly the same, which was
   refused only as a pad not read again. The repeat is now refused under
   the rise condition, and the message gives both causes.

Huge readings and an exhausted tester raised bare Python errors
   A huge integer reading or unit count raised OverflowError or a division
   by zero, and a set or read call that ran out raised StopIteration, which
   can silently end a caller's loop over parts. Each is now a TrimError,
   and the unit count must lie between 31 and 1000.

The model row saw only the fit's residual
   The model was compared only at the corner's own point. The bench now
   also compares it at 50 and 80 C and at 1.7 and 1.9 V.

Temperature sweeps of the whole circuit fell back to source stepping
   The first point of each dc temp or dc vsup sweep of the whole circuit
   fell back from gmin stepping to source stepping and took about 4 s a
   sweep. One op a point, with option temp and alter vsup, converges
   straight from the nodesets and matches the dc temp sweep within 3 ppm.

Mirror margin of 0.096 V with the longer sink mirror
   The 28/7 mirror raised Vdsat by 11 mV while the replica's triode drop
   rose only a few mV. The replica diode went from 1/1 to 1/1.1, which
   gives 0.102 V at fast_hot.

PTAT outputs
~~~~~~~~~~~~

PTAT start-up held off during the supply ramp
   The sense pull-up's gates sat on nd, and their gate area coupled the
   supply ramp into nd, which held the kick off until the ramp ended. The
   pull-up gates are tied to vss.

Whole-circuit runs too long with two trims
   Every pad reading re-simulates the part's whole history, and with eight
   readings a run took about 8 minutes at a 20 ns maximum step. The step is
   100 ns; the last deck of each corner rerun at 20 ns gave the same
   readings to six digits.

Stale ptrim loads after the PTAT array's switches widened
   The logic bench and the flow constraints loaded the ptrim lines with the
   first switch sizes. They now use 260, 120, 60, 40 and 20 um of gate.

Model's PTAT supply points ran at code 31
   The block deck stepped codes 0, 16 and 31 and then moved the supply, so
   the supply points used the last code and the first fit was off by 24 %.
   Code 16 now runs last.

PTAT switch threshold over the core array's bound
   The PTAT switches' sources sit at Q2's emitter, so their fitted threshold
   is 1.21 to 1.35 V. The PTAT array has its own bound, under 1.52 V.

Select-bits fault header no longer true
   With four select bits the reversal leaves codes 0, 6, 9 and 15 alone. The
   patch header lists the ten codes that it moves.
