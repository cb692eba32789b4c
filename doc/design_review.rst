Design review
=============

The plan was reviewed before any design work by reviewers who saw only the
specification and the plan. They worked each case as an analytic calculation
on the kit's model files and simulated nothing. A second set of cases (C1)
was found later by reading the same two documents. The sections of the plan
on the drawn core, the model and the logic were reviewed once more in the same
way (R8 to R12), from the specification, the plan, the landed cells and
benches, the sign-off command's help and the kit's res_high_po model, Magic
tech file and KLayout deck. The table keeps every fault that held, with its
fix and the run that covers it. Runs are named by their command, and their
results are in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - The tester's 1/R² law with one correction lands two to three codes off,
       because M2 in moderate inversion makes the current follow R to about
       −1.6. At slow_cold the law picks code 5 from 12.9 uA at code 16 and
       one move leaves +3.5 to +5.7 %, where code 2 gives +0.5 %.
     - blocking
     - The procedure takes its effective unit count from the design's own
       code sweep at tt, corrects once from the local exponent of two
       readings, then moves one code at a time until two readings bracket
       10 uA, in at most six readings.
     - The trim and top benches run the procedure at every corner and print
       the chosen and the best code. Unit tests of the procedure against
       synthetic laws come with the procedure as Python product code, which
       is not built yet and stands in signoff/pending.
   * - R2
     - Short-channel MP1 and MP2 make the untrimmed current of one die
       untrimmable. Channels of 0.15 to 0.3 um give a mirror sigma of 8 to
       19 %, which the beta multiplier amplifies about 2.4 times, and no
       locked row sees it.
     - serious
     - MP1 to MP3 are four pfet_01v8_lvt 8/8 each (256 um², Vov 0.34 V), and
       M1 and the M2 units are nfet_01v8 8/8 (64 um²). The per-die sigma
       budget is 1.5 %, and the trim range covers the corners and three
       sigma.
     - ``make montecarlo``: 30 fixed-seed dies at tt, code 0, 16 and 31,
       with the share of dies whose code range misses 10 uA at slow_cold and
       fast_hot.
   * - R3
     - The loop cannot be held as planned. Large PMOS devices put the nb
       pole below 1 MHz with some 40 dB of core gain.
     - serious
     - Rab (near 300 kΩ) between na and nb sets the core gain and the nb
       pole without moving any DC figure. The OTA's tail is biased from na,
       and Cc is 2.9 pF with a nulling resistor.
     - The loop bench at codes 0 and 31 at every corner, printing the
       unity-gain frequency beside the margin. The startup bench at
       slow_cold.
   * - R4
     - Sink headroom with the pad at 0.4 V runs out at fast_hot, because I·R
       rises about 1.4 times from 27 to 110 C.
     - serious
     - Mirror Vov near 0.12 V on 50 um² or more, a weak-inversion cascode
       biased from a replica that tracks temperature, and the budget checked
       at fast_hot.
     - The pad circuit at fast_hot and code 16, pad swept 0.30 to 0.50 V in
       10 mV steps, printing where the pad current falls 1 % short and each
       sink device's saturation margin.
   * - R5
     - A long-channel pfet_01v8 client leaves the sink no headroom at
       1.62 V, because its threshold is near −1.06 V.
     - serious
     - The output compliance is 0.4 V to vdd − 0.3 V. The bench client is one
       pfet_01v8_lvt diode (W 4 um, L 1 um) in every bench. Steering by the
       cascodes was not taken, because transmission gates are required.
     - One sink into client diodes of L 0.15, 1 and 4 um at slow_cold,
       recording the client node, both sink Vds and the current.
   * - R6
     - The trim range numbers were inconsistent, and the head resistance
       and nfet beta spreads were wrong.
     - minor
     - Spread corrected to 0.75 to 1.40 of nominal, 2.04 with three sigma of
       mismatch, nominal die near code 18, N0 set from the measured
       exponent.
     - The trimsweep bench at the three corners prints the currents of codes
       0 and 31 and the span margin. The fitted exponent is in the design
       notes.
   * - R7
     - A 5 % switch share uses the whole supply budget at code 31.
     - minor
     - Every switch's on-resistance stays under 2.5 % of its segment at
       1.62 V.
     - The trim bench's circuit at code 31 at 1.62, 1.8 and 1.98 V.
   * - C1
     - The range misses its own three-sigma target, and the OTA's offset was
       left out of the sigma budget. With Rab at 100 kΩ a 2 mV offset moves
       the current by 1 %, so the die sigma grows to about 1.8 % and the range
       needed grows to 2.08.
     - serious
     - The OTA offset is counted in the 1.5 % budget and Rab is near 300 kΩ.
       The offset was measured at 2.8 mV sigma, which moves the current by
       only 0.41 %, because the OTA only equalizes the drains of MP1 and MP2.
       A four times larger input pair changed the die sigma from 2.26 to
       2.23 %, so the pair was kept and the core devices were enlarged
       instead. N0 is 74, for a top step of 2.86 % at slow_cold.
     - ``make montecarlo`` with the OTA's mismatch included, and the
       trimsweep bench at the three corners.
