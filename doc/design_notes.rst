Design notes
============

rindle-bias is a beta multiplier on res_high_po whose two branch nodes are
held equal by a two-stage Miller OTA. MP3 copies the branch current into a
wide-swing cascode reference, and eight cascoded sinks copy that reference
1:1. Every figure below is from schematic transistors, simulated by
``signoff sim`` or ``signoff run`` on signoff/bias.toml, unless it says
otherwise. No part of the design is drawn yet.

Core
----

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - MP1, MP2, MP3
     - four pfet_01v8_lvt 4/4 each (64 um²)
     - matching, Vsg near 0.8 V at 10 uA. The long-channel pfet_01v8 needs
       more than 1.4 V of Vsg at 10 uA and can't be used.
   * - M1
     - nfet_01v8 5/5
     - Vov 0.29 V at 10 uA, 25 um²
   * - M2
     - four separate M1 units
     - K = 4
   * - Rab
     - six res_high_po 0.69/105 in series, near 300 kΩ
     - sets the impedance at nb, so the core gain and the nb pole stay
       where the OTA can hold the loop
   * - Trim unit
     - res_high_po 5.73/1.14, near 135 Ω
     - 74 fixed units plus 1, 2, 4, 8 and 16 switched units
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
     - 7.067
     - 9.590
     - 13.831
     - 1.72 to 2.78
     - 29.3
   * - slow_cold (ss, res low, 1.62 V)
     - 9.507
     - 13.177
     - 19.357
     - 1.84 to 2.89
     - 4.93
   * - fast_hot (ff, res high, 1.98 V)
     - 5.599
     - 7.461
     - 10.542
     - 1.62 to 2.64
     - 5.42

The untrimmed current at code 16 spans 0.78 to 1.37 of tt, a ratio of 1.77.
A fit of log I against log(N − code) over all 32 codes at tt gives an
exponent of −1.98 with N = 108, and the 1/R² law through code 16 fits every
code within 1.4 % with N = 108.5. The local exponent runs from −1.81 at
code 0 to −2.10 at code 31 (scratch fit on the same sweep), so M2 sits
closer to strong inversion than the plan's −1.6. N0 was first 72, which gave
a 2.99 % top step at slow_cold, and was raised to 74. The nominal die trims
at code 18.

The span margin of 4.9 % at slow_cold covers three sigma of untrimmed
mismatch only if the per-die sigma is 1.6 % or less. That sigma, with the
OTA's offset in it, has not been measured yet (see Records).

Loop
----

The OTA has an nfet_01v8_lvt input pair (1/10) on an nfet_01v8_lvt tail
(1/10) whose gate is na, so the amplifier is off whenever the core is off.
Its second stage is a pfet_01v8_lvt driver against an nfet_01v8_lvt sink
(3/10) biased from na through a 500 kΩ, 2.9 pF low-pass. The tail and sink
are low-threshold devices, so they keep about a tenth of their final current
while na is still low during start-up. Cc is a
2.9 pF MIM with a 50 kΩ nulling resistor. The loop bench breaks the loop at
the oa/pg strap by double injection, with the core's and the distribution's
loads on both sides, and refuses a loop that is positive at dc.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin, code 0 / 31 (deg)
     - Unity gain, code 0 / 31 (MHz)
   * - tt
     - 84.4 / 96.1
     - 0.61 / 1.18
   * - slow_cold
     - 83.3 / 93.0
     - 0.72 / 1.39
   * - fast_hot
     - 83.7 / 98.0
     - 0.48 / 0.90

Run: ``signoff sim signoff/bias.toml loop --corner tt,slow_cold,fast_hot``.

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
     - 14.98 / 13.81
     - 29.9 / 57.0
   * - slow_cold
     - 15.03 / 14.25
     - 35.7 / 69.3
   * - fast_hot
     - 15.23 / 13.43
     - 29.7 / 57.8

Run: ``signoff sim signoff/bias.toml startup --corner
tt,slow_cold,fast_hot``. The first cut, with standard-threshold tail and
sink, settled in 25.0 us at slow_cold on the same bench. The plan's 12 us
target is still missed by 1.4 to 3.2 us. No latch was found at ss and 27 C
or at ff and 0 C at codes 0, 16, 23, 28 and 31, or at the three corners at
codes 16, 23 and 28 (scratch transients in plain ngspice, not a bench).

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
     - 0.493
     - 0.488
     - 0.414
   * - Gate drop at 1.62 V over 0.4 to 1.2 V (mV)
     - 8.5
     - 17.1
     - 6.4
   * - Output resistance, 0.4 to 1.2 V average (MΩ)
     - 107
     - 100
     - 90

Pad and mismatch are from ``signoff sim signoff/bias.toml pad`` and
``mismatch --samples 30`` at each corner. The gate drop and the output
resistance are from the gates record bench at 1.62 V and a scratch sweep.
Just above the pad floor, between 0.40 and 0.45 V at fast_hot, the output
resistance falls to about 35 MΩ, under the plan's 50 MΩ budget. The pad row
is still met there.

Records
-------

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - Case
     - Run
     - Result
   * - R2
     - ``make montecarlo`` (30 fixed-seed dies at each corner)
     - not run yet
   * - R3
     - ``signoff sim signoff/bias.toml loop --corner tt,slow_cold,fast_hot``
     - margin 76.9 to 97.2 degrees, unity gain 0.35 to 1.08 MHz (table
       above). The unity gain at code 0 lies below the plan's 0.5 MHz at
       tt and fast_hot.
   * - R4
     - ``signoff sim signoff/bias.toml pad_floor --corner fast_hot``, code
       16, pad 0.30 to 0.50 V in 10 mV steps
     - The pad current never falls 1 % short. It is 0.33 % short at 0.30 V
       and 0.107 % short at 0.40 V, where the mirror has 0.107 V of
       saturation margin and the cascode 0.067 V.
   * - R5
     - ``signoff sim signoff/bias.toml clients --corner slow_cold``,
       11.7 uA untrimmed
     - Client nodes 0.706 V (pfet_01v8 4/0.15), 0.366 V (8/1), 0.335 V
       (32/4), 0.702 V (lvt 16/4) and 0.731 V (bench client, lvt 4/1). The
       current moves by 0.02 to 0.08 % against an output held at 1 V. The
       long-channel diodes sit below the 0.4 V compliance. The bench client
       sits at 0.731, 1.053 and 1.415 V at slow_cold, tt and fast_hot.
   * - R6
     - ``signoff sim signoff/bias.toml trimsweep --corner
       tt,slow_cold,fast_hot``
     - table under Untrimmed spread and trim law
   * - R7
     - ``signoff sim signoff/bias.toml trimsweep --corner tt --at
       vdd=1.62,1.8,1.98``
     - The code-31 branch current is 13.812, 13.831 and 13.841 uA at 1.62,
       1.8 and 1.98 V, a move of −0.14 % and +0.07 % from 1.8 V, within the
       0.25 % budget of the switches.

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
