# rindle-bias

rindle-bias is a trimmed constant-gm bias-current IP for SKY130. It sinks eight 10 uA currents for charge pumps, thermal sensors and I/O receivers, from a 1.62 to 1.98 V supply at 0 to 110 C junction temperature. The current is trimmed once at 27 C through a 5-bit code. Over temperature it follows mobility and the resistor and rises by about half from 0 to 110 C, while the transconductance of a matched nfet_01v8 biased by any output, times the core resistance, stays constant. A test mode steers one selected output to an analog pad, where a production tester reads it and trims the part.

```
 trim[4:0] ───────────────────────────────┐
 test, sel[2:0] ─► bias_ctrl ─ en[7:0], en_b[7:0] ──────────────┐
                     │ t[4:0]                                    │
 ┌──────────── bias_core ───────┼─────────────────────┐          ▼
 │  startup ──► pg ◄── strap ── oa ◄── ota ◄── na, nb  │    ┌── sink ×8 ──► out[k] (client)
 │              │                                      │    │
 │  bgm: MP1 MP2 (gates pg), M1 at na, 4·M1 at nb      │ pg►│ dist: MP3, cascode reference ─► vbn, vbc
 │              ns ── trim_array(t[4:0]) ── rgnd       │    │
 └─────────────────────────────────────────────────────┘    └── sink ×8 ──► pad bus ──► pad
```

The beta multiplier (bgm) runs equal currents in its two branches, and the OTA holds na and nb equal. MP3 copies the branch current into a wide-swing cascode reference (dist), and eight cascoded sinks copy that reference 1:1. Each sink reaches its client pin through one transmission gate and the shared pad bus through another. The design is described in [doc/design_notes.rst](doc/design_notes.rst).

## Results

Every figure below is from schematic transistors with junction areas and estimated wire loads. No figure is from an extracted layout or from the model, because neither exists yet. The run is `signoff run signoff/bias.toml` (SIGNOFF OPEN), at the three corners of the specification: tt (1.8 V, 27 C), slow_cold (ss, resistor low, 1.62 V, 0 C) and fast_hot (ff, resistor high, 1.98 V, 110 C).

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Trimmed output against 10 uA, 27 C, supply 1.62 to 1.98 V | at most 3 % | 0.477 % | fast_hot, 1.98 V | met |
| The same, stretch | at most 2 % | 0.477 % | fast_hot, 1.98 V | met |
| gm·R drift from 0 to 110 C | at most 10 % | 3.02 % | fast_hot | met |
| Smallest trim step | at least 0.8 % | 1.617 % | fast_hot | met |
| Largest trim step | at most 3 % | 2.864 % | slow_cold | met |
| Span margin of codes 0 to 31 around 10 uA | at least 0 % | 5.57 % | fast_hot | met |
| Output mismatch sigma, 30 samples | at most 1.5 % | 0.494 % | tt | met |
| Pad against client, pad 0.4 to 1.2 V | at most 1 % | 0.107 % | fast_hot | met |
| Loop phase margin, codes 0 and 31 | at least 55 deg | 61.5 deg | slow_cold, code 0 | met |
| Start-up after a 10 us ramp, codes 0 and 31 | at most 20 us | 13.3 us | fast_hot | met |
| Core supply current, outputs excluded | at most 80 uA | 39.5 uA | tt | met |
| Whole circuit trimmed through the pad, tt | at most 3 % | 0.027 % | tt | met |
| Whole circuit trimmed through the pad, every corner | at most 3 % | 0.477 % | fast_hot | met |
| Model against transistors | at most 2 % | | | not built |
| Logic bench failures, reset unknowns | 0 | | | not built |
| Flow violations and slack | 0, at least 0 ns | | | not built |

The tester's procedure chose codes 18, 3 and 29 at tt, slow_cold and fast_hot, in two pad readings each, and each was also the best code of its corner.

Every open item and its reason is in [signoff/pending](signoff/pending). The design-review records (Monte Carlo of the untrimmed spread, pad floor, client diodes, supply at code 31) are in the design notes.

## Pins

| Pin | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| trim[4:0] | in | trim code. Code 0 leaves every resistor segment in (lowest current), code 31 shorts them all (highest) |
| test | in | 1 steers the selected output to the pad, and the other seven stay on their clients |
| sel[2:0] | in | output steered to the pad in test mode |
| out[7:0] | sink | 10 uA into the client's PMOS diode. The output is accurate from 0.4 V to vdd − 0.3 V, and the client must hold it there |
| pad | analog | held by the tester at 0.4 to 1.2 V, idle otherwise |

## Using the project

You need the SKY130 PDK under `$PDK_ROOT` (sky130A), ngspice, Python 3 with venv, make, and `signoff`, the sign-off command installed on the design machines. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending.

Run the whole circuit at tt (power-up, trim through the pad, then the eight output currents and the chosen trim code):

    make run

Run the sign-off at every corner and the project's own tests:

    make test

`bash .ci/run` installs what the checks need and then runs `make test`. `make records` reruns the design-review records, which are written up in [doc/design_review.rst](doc/design_review.rst) and [doc/design_notes.rst](doc/design_notes.rst). `make crossings` runs each block's shortest bench at the crossings of the ranges and the power-up latch check, outside CI.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: bgm, ota, startup, trim_array (written by trim_array.py), bias_core, dist, sink, bias_ctrl (kit standard cells) and bias_top, and core_wires, the estimated wire loads of the core |
| benches/ | ngspice testbenches, one a figure group, and record benches in benches/records/ |
| signoff/ | the configuration, the locked limits and the open items |
| scripts/ | the Monte Carlo record of the untrimmed spread |
| tests/ | the project's own tests, planted faults in tests/faults/ |
| doc/ | design notes and the design review |
