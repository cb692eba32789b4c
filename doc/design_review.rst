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
fix and the run that covers it. Rows L1 to L3 are repairs of the first
landing, X1 was found at the crossings of the ranges, X2 when the core was
drawn and extracted, X3 by a code sweep with slow transistors at 110 C, B1
by reading a bench's own deck, and D1 by reading the documents against the
benches. Rows R13 to R17 and R22 to R28 come from a
later reading of the drawn core against the kit's device models, in which each case
was simulated on a scratch copy, except R17, which was read from the GDS; the
repairs of the drawn core answer them. Runs are named by their command, and
their results are in the design notes.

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
     - The trim and top benches run the product procedure (tester/trim.py)
       on the whole circuit at every corner and print the chosen and the
       best code, which agree at 18, 3 and 29 at tt, slow_cold and fast_hot
       (``signoff sim signoff/bias.toml trim top --corner
       tt,slow_cold,fast_hot``). ``make pytest`` runs tests/test_trim.py:
       laws with exponents −1.5, −1.6 and −2 with 10 uA near codes 0, 16 and
       31 (test_law_part_ends_at_best_code,
       test_dense_crossings_end_at_best_code), the exact 1/R² law as a known
       answer (test_known_answer_of_the_law), the recorded code sweep of the
       extracted core (test_recorded_code_sweep) and brackets reached from
       either side (test_bracket_keeps_the_closer_reading).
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
       instead. N0 was 74, for a top step of 2.86 % at slow_cold, and is now
       77 (see L3).
     - ``make montecarlo`` with the OTA's mismatch included, and the
       trimsweep bench at the three corners.
   * - R8
     - The model row passes whatever code the model predicts, because it
       runs at each corner's own temperature and supply. At slow_cold a model
       fed 0 C blocks predicts about code 9 while the tester, trimming at
       27 C and 1.8 V, chooses code 3.
     - blocking
     - The model bench simulates the blocks at 27 C and 1.8 V to predict the
       code, runs the product trim procedure on the whole circuit there, and
       compares the trimmed current at the tester's code at the corner's own
       temperature and supply.
     - ``signoff sim signoff/bias.toml model --corner
       tt,slow_cold,fast_hot``: the model's and the tester's codes are 18,
       3 and 29 at both, and model.trimmed_err_pct is at most 0.022 %.
       tests/test_bias_model.py holds a known answer that differs between
       27 C and 0 C.
   * - R9
     - The trim procedure never runs on a part that stays powered. A step
       from code 16 to 29 at fast_hot moves the current 35 %, a reading
       taken too early brackets the wrong code, and two equal readings
       divide by zero.
     - serious
     - The procedure waits a settle time after every code change, the trim
       bench keeps the part powered through each change, and the procedure
       refuses a stale repeated reading and never divides by a zero
       difference.
     - The trim and top benches step the code on a part that stays powered
       and read 20 us after each change (benches/ngspice_part.py).
       tests/test_trim.py checks the settle time on every read
       (test_every_reading_waits_the_settle_time,
       test_slow_part_is_read_after_settling), a stale repeated reading
       (test_stale_repeated_reading) and two equal and two nearly equal
       readings (test_two_equal_readings, test_two_nearly_equal_readings).
   * - R10
     - A layout fault is judged on lost net names. Only nets labelled in the
       top cell can be probed, and core_wires and the nodesets of gmr, loop
       and trimsweep hang on xcore.na and xcore.nb.
     - serious
     - na, nb and sense are labelled on metal in the top cell of the drawn
       core, and core_wires and the deck lines that loaded it are gone.
     - ``signoff run signoff/bias.toml``, every row on the extracted core,
       and its layout fault (the OTA's inputs swapped in the layout script),
       which fails function_typical.
   * - R11
     - Capacitance-only extraction hides the strap resistance between trim
       units, which could take the span margin at fast_hot to zero.
     - serious
     - Every head is filled with contacts under metal 1 and the units are
       joined in metal 1. The string adds about 0.10 Ω a unit, and the
       switch side up to 40 Ω at code 31, so the span margin at fast_hot
       falls from 4.78 to 4.11 %.
     - ``$PYTHON_EXE scripts/trim_resistance.py``, the drawn array's
       resistance at every code against the schematic from Magic's
       resistance extraction, with the span margins recomputed.
   * - R12
     - The filter resistor's two 0.35/250 units are longer than the cell and
       can't be drawn straight.
     - serious
     - The filter resistor is five 0.35/100 units in series in ota.sp, drawn
       as one row of straight strips.
     - ``signoff sim signoff/bias.toml loop --corner tt,slow_cold,fast_hot``
       after the change (61.6 to 73.6 degrees then), and the LVS of
       ``signoff run signoff/core.toml``.
   * - R13
     - Matched devices see different diffusion ends, which the extraction
       does not pass on. M1 sat alone on a 0.29/0.29 um island, each M2 unit
       had ends of 0.29 and 8.58 um and MP1 owned both end fingers of its
       row. With each finger's drawn sa and sb, M1 against M2 moves 1.5 mV
       and the untrimmed current at code 16 +2.9 to +3.0 %, and the span
       margin at slow_cold falls from 4.6 to 1.8 %.
     - serious
     - Every unit of M1 with M2, MP1 with MP2, the OTA pair and its load sits
       on an island of its own shape, with 1 um ends on the 8/8 units and
       dummies of the same shape at the row ends. Offsets fall under
       0.02 mV and the code-16 shift under 0.01 %.
     - ``make diffusion`` (each finger's sa and sb from the GDS, the
       extracted core with and without them at tt, slow_cold and fast_hot),
       run on the first drawn core and on the repaired one;
       tests/test_diffusion_ends.py.
   * - R14
     - The trim range holds only under one of the kit's two definitions of
       the resistor unit. The plain fixed-width model puts 68 Ω in an end
       term that moves about ±30 Ω at the corners, so the 5.73/1.055 unit
       moves about ±24 % and the untrimmed current leaves the code range at
       slow_cold by 34.5 %.
     - serious
     - A unit is three parallel 5.73/5.825 stripes, mostly body, and the
       fixed string is 76 units. The unit spreads −14.60/+13.87 % under the
       generic definition and ±14.01 % under the plain one.
     - ``make resistor`` (trim sweep at tt, slow_cold and fast_hot under
       both definitions); the trimsweep bench of ``signoff run
       signoff/bias.toml``; tests/test_resistor_record.py.
   * - R15
     - The tester's procedure passed any part that it could bracket. With
       the trim code's bits reversed it kept a code that leaves +10.3 %,
       with trim bit 2 stuck −4.5 % and with one segment shorted −2.2 %,
       and reported each as trimmed.
     - serious
     - A part passes only if the kept reading is within 1.5 % of 10 uA, the
       bracketing readings differ by 0.8 to 3 %, the readings rise with the
       code and the kept code read again agrees within 0.2 %; at an end code
       only within 1.5 %. Otherwise AcceptanceError names the condition and
       the readings.
     - tests/test_trim.py: synthetic laws for reversed bits, bit 2 stuck at
       0 and at 1 and a shorted segment (each refused), good parts at both
       end codes (passed) and just outside them (refused); the trim and top
       benches of ``signoff run signoff/bias.toml``.
   * - R16
     - The model was fitted at 0, 27 and 110 C and at 1.62 and 1.98 V and
       compared only at the corner's own point, so the model row measured
       the fit's residual and would not see a wrong temperature or supply
       law.
     - serious
     - The model bench also compares the model with the whole circuit at 50
       and 80 C and at 1.7 and 1.9 V (operating points of the whole circuit,
       checked against the powered part at the corner within 0.1 %), and
       model.trimmed_err_pct is the worst of all. The mismatch sigmas come
       from a 20-sample fixed-seed Monte Carlo of the blocks in the same
       bench.
     - The model bench of ``signoff run signoff/bias.toml`` (row
       model_agreement); tests/test_bias_model.py, whose known answers lie
       at 50 and 80 C and at 1.7 and 1.9 V, between the fit points.
   * - R17
     - oa and pg left the core on different edges and were joined about
       150 um outside it, on wire that no extraction sees, where the loop
       bench breaks the loop.
     - minor
     - oa leaves on the top edge 3 um beside pg, both on metal 3, so the
       strap in the level above is a few microns.
     - The LVS and pin check of ``signoff run signoff/core.toml``; the loop
       bench, which breaks the loop at the oa/pg strap.
   * - R26
     - Two 5.73 by 3.4 um stripes spread ±15.7 % under the plain definition,
       leave span margins near 0.5 and 1.2 % under it, and grow the core
       past its area. Five bits with steps under 3 % cover a current ratio
       of about 2.04 at most.
     - serious
     - Three stripes of 5.825 um, whose stripe length centres the range, in
       a core of 198.86 by 199.52 um. Span margins 3.82 and 4.10 % under the
       generic definition (3.70 and 3.59 % with the drawn wiring, over three
       sigma of 3.45 %), 2.40 and 6.83 % under the plain one; steps 1.59 to
       2.79 % under both. The plain slow_cold margin misses its three-sigma
       aim after three recorded attempts and stands in signoff/pending.
     - ``make resistor``; ``$PYTHON_EXE scripts/trim_resistance.py`` for the
       wiring; the trim_span_margin and trim step rows of ``signoff run
       signoff/bias.toml``.
   * - R27
     - With mismatch at ss, resistor low, 1.62 V and code 0 the core held
       34 nA with the kick on and the OTA's output stage holding pg against
       it. With pg at vdd and the OTA's first-stage node at 0 V the core
       stayed off at every corner.
     - serious
     - A clamp from vdd to the OTA's first-stage node, gated by the start-up's
       awake signal, holds the driver off while the sense node says the core
       is off, so the kick wins.
     - The lowstart bench and its row core_start_any_state (low, high and
       trap states at codes 0 and 31, three corners, settled within 5.65 to
       6.56 us), in ``signoff run signoff/bias.toml``; ``make startstates``
       (30 fixed-seed samples at slow_cold).
   * - R28
     - With 30 dies each trimmed by the procedure on out[0], the worst of the
       eight outputs reached 2.78 % at fast_hot and 2.37 % at slow_cold,
       against 3 %.
     - minor
     - The sink mirror and dist's reference and replica are 28/7 instead of
       20/4, which brings the output sigma from 0.51 to about 0.3 %, and the
       replica diode is 1/1.1. The worst of eight is 2.319, 1.662 and
       1.787 % at tt, slow_cold and fast_hot. The 2 % aim is missed at tt by
       one die and stands in signoff/pending. Trimming the mean of the eight
       outputs read at code 16 was estimated (1.55 % at worst) but not built.
     - ``make outputs`` (30 fixed-seed dies at the three corners, worst of
       the eight outputs); the mismatch row of ``signoff run
       signoff/bias.toml``.
   * - R22
     - In the model set that signoff simulates the res_high_po body rises
       with temperature (tc1 +5.14e-4, tc2 +1.22e-6), so ΔVeb/Rp alone falls
       4 to 5 % below PTAT at 110 C, and no kit resistor has a negative
       coefficient to cancel it.
     - blocking
     - distp sums the PTAT branch (four copies from pgp) and a share of
       the constant-gm branch (from pg), which rises faster than PTAT, about
       0.42 of the output at 27 C.
     - The ptat_prop bench and its rows ptat_proportionality (3 %) and its
       stretch (1 %) in ``signoff run signoff/bias.toml``, at the three
       corners; ``make`` record of the proportionality under the plain
       resistor definition (design notes, PTAT outputs).
   * - R23
     - A 4-bit PTAT trim of 37 fixed and 15 switched units covers a ratio of
       1.405, while the resistor corners, three sigma of the offset and the
       copy mismatch need about 1.46.
     - serious
     - ptrim[4:0], 25 fixed units and 31 switched units of one 5.73 by
       14.9 um stripe, set after the untrimmed spread and the offset were
       measured.
     - The ptat_trimsweep bench (rows ptat_trim_step_min, ptat_trim_step_max,
       ptat_trim_span) at the three corners; the PTAT spread record with its
       Monte Carlo (design notes, PTAT outputs).
   * - R25
     - ea sits near 0.555 V at 110 C and ff, on the trip point of a sense
       inverter like the core's, so a half-on kick would fight the PTAT OTA.
     - serious
     - The start-up senses nd, an NMOS diode fed by a half copy of MQ, with
       a weak pull-up against a strong pull-down that trips near 0.30 V at
       ff, 110 C and 1.98 V; the kick pulls pgp low only while nd is low.
     - The ptat_startup bench and its row ptat_startup_time (20 us) at the
       three corners; the kick current in regulation at fast_hot (design
       notes, PTAT outputs).
   * - L1
     - The plan review's cases were described as worked by hand, which did
       not say what was computed, run or read.
     - minor
     - The introduction above says what the reviewers did.
     - None needed.
   * - L2
     - Trapezoidal integration rings on a probe current after a switching
       edge, and the start-up figures are read from instantaneous probe
       currents.
     - serious
     - Both start-up benches were run with the default method and with gear.
       They agree within one 10 ns step, so the default method stays. The
       pad, trim and top benches read window averages.
     - ``signoff sim signoff/bias.toml startup`` and ``signoff sim
       signoff/core.toml core --schematic`` at the three corners, each on a
       copy set to gear (Integration method in the design notes).
   * - L3
     - The thinnest margins were the top trim step (2.86 % against 3 %) and
       the phase margin (61.5 degrees against 55), and extraction could take
       them over the plan's budgets of 2.8 % and 60 degrees.
     - serious
     - The fixed string became 77 units of 5.73/1.055 (top step 2.748 %),
       and the nulling resistor about 70 kΩ (worst margin 73.0 degrees).
       After the repairs of the drawn core the string is 76 three-stripe
       units.
     - ``signoff run signoff/bias.toml``, extracted repaired core:
       trim_step_max 2.789 % at slow_cold, loop_phase_margin 68.0 degrees
       at slow_cold.
   * - X1
     - At the crossing of fast transistors and low resistor (1.8 V, 27 C)
       the phase margin at code 0 was 59.3 degrees on the schematic core and
       58.8 on the extracted one, under the plan's 60.
     - minor
     - The nulling resistor went from 48 to about 70 kΩ. Near 100 kΩ the
       margin reached 88 degrees but the gain margin fell to 10 dB.
     - ``make crossings`` (loop at ff_res_low).
   * - X2
     - Magic extracts the trim units as the kit's fixed-width
       res_high_po_5p73. In the kit's plain ngspice library that model gives
       a 1.055 um unit −11 % and +12 % against the generic model at the
       resistor corners, which would take the untrimmed current out of the
       code range. The kit's combined model set, which signoff simulates,
       defines res_high_po_5p73 as the generic model at w = 5.73 and gives
       the same currents for both names.
     - serious
     - Mended with R14 and R26: the three-stripe unit spreads alike under
       both definitions, and the range holds under both.
     - ``make resistor``.
   * - X3
     - At ss, resistor low and 110 C the top trim steps reach 3.08 %.
     - minor
     - None kept. Three recorded attempts each worsened another figure.
     - outsteps bench, row output_trim_step_max_hot, pending.
   * - B1
     - The gmr bench read gm once, at 110 C, so gm·R drift was the
       resistor's 4.43 %.
     - serious
     - gm is read in an operating point at each temperature, and the bench
       fails if gm does not move.
     - gmr bench: 2.97 % at fast_hot.
   * - D1
     - The documents gave the core's die sigma as the outputs', whose
       spread adds the reference copy.
     - minor
     - The documents name it the core's and say that three sigma of the
       outputs does not fit.
     - ``make montecarlo``.
