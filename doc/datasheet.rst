rindle-bias datasheet
=====================

rindle-bias is a trimmed constant-gm bias-current IP for SKY130. It sinks
eight 10 uA currents for charge pumps, thermal sensors and I/O receivers from
a 1.62 to 1.98 V supply at 0 to 110 C junction temperature. A beta
multiplier on res_high_po sets the current, a two-stage OTA holds its two
branches equal, and eight cascoded sinks copy it. The current is trimmed once
at 27 C and 1.8 V through a 5-bit code. In test mode one selected output is
steered to an analog pad, where a production tester reads it and chooses the
code.

Over temperature the output current follows mobility and the resistor and
rises by about half from 0 to 110 C. The transconductance of a matched
nfet_01v8 biased by any output, times the core resistance, stays within
3 % of its 27 C value. Use the outputs where a constant gm is wanted, not a
constant current.

Each figure below names its source. Extracted figures simulate the drawn and
extracted core with dist, the sinks and the decoder on schematic transistors
with estimated wire loads. Schematic figures come from records taken on the
schematic, and model figures from the Python model (model/bias_model.py),
whose parameters come from block simulations at the same corner. The corners
are tt (1.8 V, 27 C), slow_cold (ss, resistor and capacitor low, 1.62 V,
0 C) and fast_hot (ff, resistor and capacitor high, 1.98 V, 110 C).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - trim[4:0]
     - in
     - trim code. Code 0 leaves every resistor segment in (lowest current),
       code 31 shorts them all (highest)
   * - test
     - in
     - 1 steers the selected output to the pad, and the other seven stay on
       their clients
   * - ptrim[4:0]
     - in
     - PTAT trim code, code 0 lowest current, code 31 highest
   * - sel[3:0]
     - in
     - output steered to the pad in test mode: 0 to 7 select out[k], 8 and 9
       select ptat[0] and ptat[1], 10 to 15 nothing. Change sel only while
       test is low
   * - out[7:0]
     - sink
     - 10 uA into the client's PMOS diode
   * - ptat[1:0]
     - sink
     - 10 uA at 27 C, rising with temperature, into the client's PMOS diode
   * - pad
     - analog
     - held by the tester at 0.4 to 1.2 V in test mode, idle otherwise

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Max
     - Unit
   * - Supply vdd
     - 1.62
     - 1.98
     - V
   * - Junction temperature
     - 0
     - 110
     - C
   * - Output voltage, held by the client
     - 0.4
     - vdd − 0.3
     - V
   * - Pad voltage in test mode, held by the tester
     - 0.4
     - 1.2
     - V
   * - Settle time after power-up or a change of trim, test or sel
     - 20
     -
     - us

The client must hold its output node inside the compliance range. A
long-channel pfet_01v8 diode (8/1 or 32/4) sits below 0.4 V at slow_cold
and is not a suitable client, while a pfet_01v8_lvt diode of 4/1 sits at
0.73 to 1.42 V (run E).

Electrical characteristics
--------------------------

Typical figures are at tt, and minimum and maximum figures are the extremes
over the three corners unless a corner is named.
Runs: A is ``signoff run signoff/bias.toml`` (``make test``), B is ``make
montecarlo``, C is ``make outputs`` (``signoff sim signoff/bias.toml top
--corner tt,slow_cold,fast_hot --samples 30``), D is ``signoff run
signoff/core.toml``, and E is a record run on the schematic core before it
was drawn (design notes, sections
Distribution and outputs and Records).

.. list-table::
   :header-rows: 1
   :widths: 24 22 8 8 8 6 10 6

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
     - Run
   * - Trimmed output current
     - trimmed at 27 C and 1.8 V, read at 27 C and 1.62 to 1.98 V
     - 9.915
     - 9.998
     - 10.001
     - uA
     - extracted
     - A
   * - Trimmed error, output 0
     - as above
     -
     - 0.02
     - 0.85
     - %
     - extracted
     - A
   * - Trimmed error, worst of all eight outputs
     - 30 fixed-seed dies a corner, output 0 trimmed through the pad, read
       at the corner's temperature and supply, mean and worst at tt
     -
     - 0.97
     - 2.32
     - %
     - extracted
     - C
   * - Output current at the trimmed code
     - 0 C
     - 8.98
     - 9.04
     - 9.04
     - uA
     - extracted
     - A
   * - Output current at the trimmed code
     - 110 C
     - 12.77
     - 12.91
     - 12.92
     - uA
     - extracted
     - A
   * - gm·R against its 27 C value
     - 0 to 110 C, trimmed code
     -
     - 2.88
     - 2.97
     - %
     - extracted
     - A
   * - Supply sensitivity of the trimmed output
     - 1.62 to 1.98 V, 27 C
     -
     - 0.08
     - 0.08
     - %
     - extracted
     - A
   * - Untrimmed current, code 16
     - 27 C, fast_hot to slow_cold
     - 7.44
     - 9.57
     - 13.23
     - uA
     - extracted
     - A
   * - Untrimmed die sigma of the core's branch current, code 16
     - 27 C, 30 dies a corner. Each output adds the mismatch of its
       reference copy to this
     -
     - 1.15
     - 1.15
     - %
     - extracted
     - B
   * - Trim step between adjacent codes
     - 27 C
     - 1.59
     -
     - 2.79
     - %
     - extracted
     - A
   * - Trim step between adjacent codes, slow transistors at 110 C
     - ss, resistor low, 110 C, 1.62 and 1.8 V, every output. The steps
       into codes 29 to 31 exceed 3 %
     - 1.99
     -
     - 3.08
     - %
     - extracted
     - A
   * - Span margin of codes 0 to 31 around 10 uA
     - 27 C
     - 3.82
     -
     -
     - %
     - extracted
     - A
   * - Output mismatch sigma between outputs
     - untrimmed, 30 dies a corner
     -
     - 0.30
     - 0.30
     - %
     - extracted
     - A
   * - Pad current against client current
     - pad 0.4 to 1.2 V
     -
     - 0.052
     - 0.086
     - %
     - extracted
     - A
   * - Output resistance
     - 0.4 to 1.2 V average
     - 90
     - 107
     -
     - MΩ
     - schematic
     - E
   * - Start-up after a 10 us supply ramp
     - to within 1 % of final, codes 0 and 31
     -
     - 10.88
     - 13.07
     - us
     - extracted
     - A
   * - Start from a forced low state
     - supply up, pg at vdd and na, nb low, codes 0 and 31
     -
     - 5.79
     - 6.56
     - us
     - extracted
     - A
   * - Loop phase margin
     - codes 0 and 31
     - 68.0
     -
     -
     - deg
     - extracted
     - A
   * - Core supply current
     - outputs excluded, PTAT part included, tt
     -
     - 59.9
     -
     - uA
     - extracted
     - A
   * - Output noise density, one output
     - 1 kHz, trimmed code
     - 24.1
     - 25.2
     - 28.5
     - pA/√Hz
     - estimate from .noise
     - A
   * - Output noise, one output
     - 10 Hz to 1 MHz
     - 7.58
     - 7.58
     - 8.56
     - nA rms
     - estimate from .noise
     - A
   * - Model against transistors
     - trimmed output at the corner's temperature and supply, and at 50 C,
       80 C, 1.7 V and 1.9 V
     -
     -
     - 0.26
     - %
     - model
     - A
   * - Core area
     - bias_core, 198.9 by 199.5 um
     -
     - 39,677
     -
     - um²
     - layout
     - D

Output current over temperature
-------------------------------

.. image:: datasheet_temperature.png

The output rises from about 9.0 uA at 0 C to 12.8 to 12.9 uA at 110 C at
every corner, because the beta multiplier holds gm·R nearly constant while
mobility falls and the resistor rises. gm·R of a unit nfet_01v8 biased by an
output is 1.1 to 1.3 % above its 27 C value at 0 C and 2.7 to 3.0 % below it
at 110 C, at most 2.97 % at fast_hot, where the unit's gm falls from 70.7 to
64.0 uS while the core resistance rises 4.4 % (run A).

Trimming
--------

.. image:: datasheet_trim_law.png

The core resistance is a string of 76 fixed units and switched segments of
16, 8, 4, 2 and 1 units. A unit is three parallel res_high_po stripes of
5.73 by 5.825 um, mostly body, so that it spreads alike under both of the
kit's definitions of the fixed-width resistor. The core current goes as the
resistance to a power near −1.9 (−1.82 at fast_hot to −2.06 at slow_cold),
so each code raises the current by 1.6 to 2.8 % at 27 C. With slow
transistors, the resistor low and 110 C the current follows the resistance
more steeply at the top codes, and the steps into codes 29, 30 and 31 reach
3.01, 3.04 and 3.08 % at 1.62 V, over the specification's 3 % (run A). The
code is set at 27 C and does not change in use, so this does not move a
trimmed part.

The untrimmed current at every corner lies inside the range of codes 0 to
31 (span margins 3.82 % at slow_cold and 4.10 % at fast_hot, run A), and so
does three sigma of the core's own die spread. The outputs add the mismatch
of the reference copy, and three sigma of their die spread does not fit
inside the range at slow_cold and fast_hot. Under the kit's plain
fixed-width resistor definition the margins are 2.40 and 6.83 % (``make
resistor``, design notes), so the range still holds the corners but not
three sigma of the core's die spread at slow_cold.

The tester's procedure (tester/trim.py) trims one output through the pad at
27 C and 1.8 V:

#. Set test to 1, select an output with sel, and hold the pad at 0.8 V.
#. Read the pad current at code 16, 20 us after the code is set.
#. Set the code that the 1/R² law with an effective unit count of 111 puts
   at 10 uA, and read it.
#. Correct the code from the local exponent of the two readings, then step
   one code at a time until two readings bracket 10 uA, keep the closer
   code, and read it again if another code was read last.
#. Program the code, and set test to 0.

A part passes the trim only if the kept pad reading lies within 1.5 % of
10 uA, the two readings at adjacent codes that bracket 10 uA differ by 0.8
to 3 % of the lower one, and every reading rises with the code. At code 0
or 31, where no bracket exists, the part passes only if that code reads
within 1.5 % of 10 uA. The kept code read again must agree with its first
reading within 0.2 %. Otherwise the procedure raises AcceptanceError, which
names each failed condition (target, step, rise or repeat) and lists the
readings, and you bin the part. It also refuses a missing, non-numeric,
negative, out-of-range or stale reading with an error that lists the
readings. A part needs at most five readings, and the procedure gives up
after seven. The simulated corners took four and chose codes 18, 2 and 29
at tt, slow_cold and fast_hot, each the best code (run A).

The other seven outputs are not read, so their error holds the mismatch
between outputs as well as the code step. Over 30 fixed-seed dies a corner,
each trimmed on out[0] and read at the corner's temperature and supply, the
worst of the eight outputs reached 2.32 % at tt (one die), 1.66 % at
slow_cold and 1.79 % at fast_hot, and out[0] itself at most 1.17 % (run C).

Test mode and pad
-----------------

In test mode the selected output leaves its client and sinks into the pad,
while the other seven stay on their clients. The pad current matches the
same output's current into its client within 0.09 % for a pad voltage of
0.4 to 1.2 V. After test mode is left, the top bench reads the eight outputs
20 us later, and each is within 0.80 % of 10 uA at every corner (run A).

Start-up and loop
-----------------

The core starts from a 10 us supply ramp without an enable and settles within
13.03 us at the corners (run A); the first drawn core settled within 15.5 us
at the crossings of the ranges (fast transistors and hot at 1.62 V), which
were not rerun on the repaired core. From a forced low state with the supply
up (pg at vdd, na and nb low, the OTA's inner nodes at either rail, or the
second operating point near 0.41 V) it settles within 6.56 us (run A). While
the start-up's sense node says the core is off, a clamp holds the OTA's
driver off so that the kick wins. The start-up circuit draws no current once
the core runs. The OTA loop holds at least 68 degrees of phase margin at
codes 0 and 31.

Noise
-----

The output noise is an estimate from ``.noise`` of the extracted core, dist
and one sink into its client, at the tester's code and each corner's
temperature and supply, printed by the model bench (run A). ngspice's
devices are silent in a transient, so no transient figure contains noise.
The poly resistors carry 12.7 to 14.3 % of the noise power, all of it
thermal (the kit's res_high_po has no flicker term), and the sink mirror
and the reference mirror most of the rest. Between 10 Hz and 1 MHz, 80 to
83 % of the noise power lies in the decade from 100 kHz to 1 MHz.

PTAT outputs
------------

ptat[0] and ptat[1] give 10 uA at 27 C from a ΔVeb/Rp generator on
vertical pnp devices, with a share of the constant-gm current added to
make up the resistor's own rise with temperature. The tester trims them
after the constant-gm outputs, through ptat[0] (sel 8) with ptrim[4:0],
lowering test before it changes sel. Trimmed at 27 C and 1.8 V, they lie
within 0.82 % of 10 uA from 1.62 to 1.98 V at every corner (run A). Over
temperature they fall up to 4.9 % below proportionality to absolute
temperature at 110 C (run A), over the 3 % that the part aims at, so use
them as PTAT references only after calibrating at a second temperature
until this is repaired. The PTAT part is simulated from its schematic and
is not drawn yet.

Layout
------

.. image:: bias_core_layout.png
   :width: 400

The drawn core (bgm, ota, startup and trim_array) is 198.9 by 199.5 um
(39,677 um²), with 1,685 fF of extracted wiring capacitance (run D). Every
unit of the matched rows sits on a diffusion island of its own shape, and oa
leaves on the top edge beside pg. It
passes the kit's KLayout DRC deck and Magic's full rules and matches its
schematic in LVS. dist, the eight sinks and the decoder are not drawn.
