# rindle-bias

rindle-bias is a trimmed constant-gm bias-current IP for SKY130. It sinks eight 10 uA currents for charge pumps, thermal sensors and I/O receivers, from a 1.62 to 1.98 V supply at 0 to 110 C junction temperature. The current is trimmed once at 27 C through a 5-bit code. Over temperature it follows mobility and the resistor and rises by about half from 0 to 110 C, while the transconductance of a matched nfet_01v8 biased by any output, times the core resistance, stays constant. A test mode steers one selected output to an analog pad, where a production tester reads it and trims the part.

```
 trim[4:0], ptrim[4:0] ───────────────────┐
 test, sel[3:0] ─► bias_ctrl ─ en[9:0], en_b[9:0] ───────────────┐
                     │ t[4:0]          pt[4:0]                    │
 ┌──────────── bias_core ───────┼─────────────────────┐          ▼
 │  startup ──► pg ◄── strap ── oa ◄── ota ◄── na, nb  │    ┌── sink ×8 ──► out[k] (client)
 │  bgm: MP1 MP2 (gates pg), M1 at na, 4·M1 at nb      │ pg►│ dist: MP3, cascode reference ─► vbn, vbc
 │              ns ── trim_array(t[4:0]) ── rgnd       │    │
 └─────────────────────────────────────────────────────┘    │
 ┌──────────── ptat_core ──────────────────────────────┐    │
 │  Q1 (1) ── ea   Q2 (8) ── Rp, ptrim_array(pt[4:0])  │pgp►│ distp: PTAT copy + share of pg ─► vbnp, vbcp
 │  MQ1 MQ2 (gates pgp) ◄── OTA ◄── ea, eb; start-up   │    └── sink ×2 ──► ptat[k] (client)
 └─────────────────────────────────────────────────────┘         every sink also ──► pad bus ──► pad
```

The beta multiplier (bgm) runs equal currents in its two branches, and the OTA holds na and nb equal. MP3 copies the branch current into a wide-swing cascode reference (dist), and eight cascoded sinks copy that reference 1:1. Each sink reaches its client pin through one transmission gate and the shared pad bus through another. Two PTAT outputs for thermal sensors come from ptat_core, a ΔVeb/Rp generator on vertical pnp devices (one against eight) with its own 5-bit trim ptrim[4:0]. distp adds a share of the constant-gm branch to the PTAT branch, because the resistor's own positive coefficient pulls ΔVeb/Rp below PTAT at 110 C, and copies the sum into two more sinks. The PTAT part is simulated from its schematic. The user's figures, with the source and run of each, are in the datasheet, [doc/datasheet.rst](doc/datasheet.rst). The design is described in [doc/design_notes.rst](doc/design_notes.rst).

## Results

The core (bgm, ota, startup and trim_array) is drawn in layout/ and checked by `signoff run signoff/core.toml` (SIGNOFF PASS: zero DRC errors in the kit's KLayout deck and Magic's full rules, an LVS match, and the core's own start-up row). It is 198.9 by 199.5 um (39,677 um²), with 1,685 fF of extracted wiring capacitance. Every unit of the matched rows sits on a diffusion island of its own shape, each trim unit is three parallel 5.73 um stripes of res_high_po, and oa leaves the core on its top edge beside pg.

![bias_core layout](doc/bias_core_layout.png)

Every row of `signoff run signoff/bias.toml` simulates the extracted core, with dist, the sinks, the PTAT part and the decoder on schematic transistors with their estimated wire loads. The corners are tt (1.8 V, 27 C), slow_cold (ss, resistor low, 1.62 V, 0 C) and fast_hot (ff, resistor high, 1.98 V, 110 C). The mismatch row runs 30 fixed-seed samples at each corner. The run ends in SIGNOFF OPEN. Every locked row is met. Two rows of the project's own fail and stand in signoff/pending: the trim step with slow transistors at 110 C, where the specification's 3 % step limit is missed by the top three codes, and the PTAT proportionality.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| Trimmed output against 10 uA, 27 C, supply 1.62 to 1.98 V | at most 3 % | 0.847 % | fast_hot, 1.62 V | extracted core | met |
| The same, stretch | at most 2 % | 0.847 % | fast_hot, 1.62 V | extracted core | met |
| gm·R drift from 0 to 110 C | at most 10 % | 2.97 % | fast_hot | extracted core | met |
| Smallest trim step | at least 0.8 % | 1.587 % | fast_hot | extracted core | met |
| Largest trim step | at most 3 % | 2.789 % | slow_cold | extracted core | met |
| Span margin of codes 0 to 31 around 10 uA | at least 0 % | 3.82 % | slow_cold | extracted core | met |
| Largest trim step of any output, ss, resistor low, 110 C, 1.62 and 1.8 V (own row output_trim_step_max_hot) | at most 3 % | 3.08 % | code 30 to 31 | extracted core | not met, pending |
| Smallest trim step of any output in the same sweep (own row output_trim_step_min_hot) | at least 0.8 % | 1.99 % | code 0 to 1 | extracted core | met |
| Output mismatch sigma, 30 samples | at most 1.5 % | 0.335 % | tt | extracted core | met |
| Pad against client, pad 0.4 to 1.2 V | at most 1 % | 0.086 % | fast_hot | extracted core | met |
| Loop phase margin, codes 0 and 31 | at least 55 deg | 68.0 deg | slow_cold, code 0 | extracted core | met |
| Start-up after a 10 us ramp, codes 0 and 31 | at most 20 us | 13.23 us | slow_cold, code 31 | extracted core | met |
| Start from forced low states, codes 0 and 31 (own row core_start_any_state) | at most 20 us | 6.56 us | fast_hot | extracted core | met |
| Core supply current, outputs excluded, PTAT part included | at most 80 uA | 59.9 uA | tt | extracted core | met |
| Whole circuit trimmed through the pad, tt | at most 3 % | 0.021 % | tt | extracted core | met |
| Whole circuit trimmed through the pad, every corner | at most 3 % | 0.797 % | fast_hot | extracted core | met |
| Core alone, start-up at codes 0 and 31 (signoff/core.toml) | at most 20 us | 12.89 us | slow_cold | extracted core | met |
| Model against transistors, trimmed output at the corner and at 50 C, 80 C, 1.7 V and 1.9 V | at most 2 % | 0.261 % | slow_cold, 80 C | extracted core | met |
| Output against branch current in the model's blocks (own row output_copy_ratio) | 0.99 to 1.01 | 1.0017 | fast_hot | extracted core | met |
| PTAT: trimmed output against 10 uA, 27 C, 1.62 to 1.98 V (own; stretch 2 %) | at most 3 % | 0.821 % | tt, 1.98 V | extracted core, PTAT schematic | met |
| PTAT: I(T)/I(27 C) against (T + 273.15)/300.15, 0 to 110 C (own; stretch 1 %) | at most 3 % | 4.945 % | fast_hot | extracted core, PTAT schematic | not met, pending |
| PTAT: trim steps (own) | 0.8 to 3 % | 0.802 to 2.631 % | fast_hot, slow_cold | PTAT schematic | met |
| PTAT: span margin of ptrim 0 to 31 (own) | at least 0 % | 11.57 % | fast_hot | PTAT schematic | met |
| PTAT: loop phase margin, ptrim 0 and 31 (own) | at least 55 deg | 64.1 deg | fast_hot, ptrim 0 | PTAT schematic | met |
| PTAT: start-up after a 10 us ramp (own) | at most 20 us | 12.94 us | slow_cold | PTAT schematic | met |
| PTAT: model against transistors (own) | at most 2 % | 0.128 % | fast_hot | extracted core, PTAT schematic | met |
| Logic bench failures, reset unknowns | 0 | 0 and 0 | Icarus, and ngspice at tt | RTL, yosys gate netlist, SPICE cell | met |
| Flow violations | 0 | 0 | stock OpenROAD flow, sky130hd | flow's final netlist | met |
| Flow slack with a 5 % derate, slow and fast Liberty | at least 0 ns | 3.402 and 4.115 ns | slow setup, fast hold | flow's final netlist | met |

The tester's trim procedure (tester/trim.py, product Python run by the trim and top benches on a part that stays powered) chose codes 18, 2 and 29 at tt, slow_cold and fast_hot, the best code at each, in four pad readings (the kept code read again included), and accepted each part by its acceptance limits (kept reading within 1.5 % of 10 uA, bracket step 0.8 to 3 %, readings rising with the code). The design notes compare each row of the repaired core with the first drawn core, and the first drawn core with the schematic. The trim array's wiring resistance, which the extraction does not hold, was measured once and lowers the span margins to 3.70 % at slow_cold and 3.59 % at fast_hot, still over three sigma of the core's die spread (3.45 %). The outputs add the mismatch of the reference copy, and three sigma of the outputs' die spread does not fit inside the code range at slow_cold and fast_hot. Under the kit's plain fixed-width definition of the resistor unit the span margins are 2.40 and 6.83 % (`make resistor`); the first misses its three-sigma aim and stands in signoff/pending.

[signoff/pending](signoff/pending) holds the top trim steps with slow transistors at 110 C (3.08 % against 3 %, left after three recorded attempts, each of which worsened another figure; see the design notes, Design failures), the PTAT proportionality row (4.9 % below PTAT at 110 C, limit 3 %) and distp's reference size, and three earlier open items: the span margin under the plain resistor definition at slow_cold, under its three-sigma aim; the worst of the eight outputs over 30 dies trimmed on out[0], 2.319 % at tt against the 2 % aim (`make outputs`); and three procedure tests kept as listed misses. A release run (`signoff run ... --release`) allows nothing open, so the repaired core is not released; the first drawn core's release runs ended "SIGNOFF PASS core: 6 passed; not applicable: lef, rebuilt, goals" and "SIGNOFF PASS bias: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals". The design-review records are in the design notes.

## Pins

| Pin | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| trim[4:0] | in | trim code. Code 0 leaves every resistor segment in (lowest current), code 31 shorts them all (highest) |
| test | in | 1 steers the selected output to the pad, and the other seven stay on their clients |
| sel[3:0] | in | output steered to the pad in test mode: 0 to 7 select out[k], 8 and 9 select ptat[0] and ptat[1], 10 to 15 select nothing. Change sel only while test is low |
| out[7:0] | sink | 10 uA into the client's PMOS diode. The output is accurate from 0.4 V to vdd − 0.3 V, and the client must hold it there |
| ptrim[4:0] | in | PTAT trim code, code 0 lowest current, code 31 highest |
| ptat[1:0] | sink | 10 uA at 27 C proportional to absolute temperature, into the client's PMOS diode |
| pad | analog | held by the tester at 0.4 to 1.2 V, idle otherwise |

## Using the project

You need the SKY130 PDK under `$PDK_ROOT` (sky130A, default /opt/pdk in the Makefile), ngspice, KLayout with its Python module (`$PYTHON_EXE`, default /opt/eda/bin/python3), Magic, netgen, Icarus Verilog, yosys, the OpenROAD flow scripts under `$FLOW_HOME` (default /opt/orfs/flow), Python 3 with venv, make, and `signoff`, the sign-off command installed on the design machines. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending.

Run the whole circuit at tt (power-up, trim through the pad, then the eight output currents and the chosen trim code):

    make run

Run the sign-off at every corner and the project's own tests:

    make test

Both commands draw the core first (`make layout` writes build/layout/bias_core.gds). `bash .ci/run` installs what the checks need and then runs `make test`. On a clean clone with an empty HOME it took 1,583 s on 8 cores (113 minutes of processor time), of which the core's sign-off takes about 45 s and the whole circuit's about 25 minutes: 881 s for its rows, with the PTAT benches, the logic and flow benches and the output trim sweep with slow transistors at 110 C, and 645 s for its six planted faults (a fault reruns its row at every corner). It ends in SIGNOFF OPEN, with every failing item in signoff/pending. One whole-circuit transient on the extracted core (`signoff sim signoff/bias.toml top --corner tt`, extraction included) takes 23 s. `make records` reruns the design-review records, which are written up in [doc/design_review.rst](doc/design_review.rst) and [doc/design_notes.rst](doc/design_notes.rst). `make crossings` runs each block's shortest bench at the crossings of the ranges and the power-up latch check, outside CI. `make logic` runs the decoder's logic bench and takes it through the stock flow. `make diffusion` simulates the core with each finger's drawn diffusion ends, `make resistor` records the trim sweep under both of the kit's definitions of the resistor unit (about 14 minutes), and `make startstates` starts the core from forced low states on 30 fixed-seed samples at slow_cold (about 18 minutes on 2 cores); `make outputs` trims 30 fixed-seed dies a corner on out[0] and prints the worst of the eight outputs (about 41 minutes on 2 cores). All four run outside CI.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: bgm, ota, startup, trim_array (written by trim_array.py), bias_core, dist, sink, ptat_gen, ptat_core, ptrim_array (written by ptrim_array.py), distp, bias_ctrl (kit standard cells) and bias_top |
| layout/ | the core's layout script (bias_core.py, run by `make layout`) with its MOS and passive device groups |
| benches/ | ngspice testbenches, one a figure group, the trim and top benches' driver of the whole circuit (ngspice_part.py, trim_bench.py), the model bench, the decoder's testbench and logic bench, and record benches in benches/records/ |
| rtl/ | the decoder in SystemVerilog |
| flow/ | the decoder's stock-flow configuration, constraints and script |
| signoff/ | the configurations of the whole circuit (bias.toml) and of the drawn core (core.toml), the locked limits and the open items |
| tester/ | the tester's trim procedure, product Python with no dependence on ngspice |
| model/ | the Python model of output current and the block simulations that fill its parameters |
| scripts/ | the Monte Carlo record of the untrimmed spread, the trim array's wiring resistance record, the diffusion-end measurement of the drawn core, the model's records and the datasheet's plots |
| tests/ | the project's own tests, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | the datasheet with its plots, the design notes, the design review and the layout plot |
