# partrim

partrim is a trimmed all-MOS nanowatt voltage reference for the always-on domain of a
power-management chip on SKY130: 0.648 V from under 40 nA, for the sleep regulator's error
amplifier and the brown-out monitor. It holds no resistor and no bipolar device. A pfet junction
diode, halved by a stacked nfet pair in their own p-wells, gives a CTAT voltage; three stacked
self-cascode nfet stages in weak inversion add a PTAT voltage. The upper devices of those stages
are cut into 31 thermometer slices, so one 5-bit code sets level and slope together, and an
on-chip successive-approximation search finds that code on the production tester to within 1 %.

This is the first usable product: every analog block as first-cut transistors, the search in
d_cosim, the whole reference starting up and trimming itself at the typical corner. Corners and
local mismatch, the drawn core, the model, the logic's own bench and flow come next; what is not
met or not built yet stands in [signoff/pending](signoff/pending).

```
 VDD ──┬──────────────┬─────────────────┬───────────────────────────┐
       │ PB, NB       │ PB, NB          │ PB                        │ PB (switched by TEST)
 ┌─────┴─────┐   ┌────┴──────────┐ VCTAT ┌──────┴─────────────┐  ┌──┴───────────┐
 │ bias      │   │ ctat          ├──────►│ ptat               │  │ comp         │ CMP
 │ self-     ├──►│ pfet diode VD │       │ 3 self-cascode     ├─►│ 2-stage,     ├────► sar ◄── TEST, CLK,
 │ cascode   │   │ halving pair  │◄──────┤ stages, 31 slices  │  │ off: rails   │       │      TRIM_PIN[4:0]
 │ loop,     │   │ NB sink       │ stage └───▲────────┬───────┘  └──▲───────────┘       │
 │ start-up  │   └───────────────┘ currents   │        │ VREF ──────┘ (INP; INN = VTGT) │
 └───────────┘                     TRIM[4:0], TSRCH ◄──┼──────────────────────────────────┘
                                                       └──► VREF: 1 pF + error-amplifier gate
                                                                 CODE[4:0], DONE ◄── sar
```

## Results

Every figure is from the schematic (transistors with junction areas and estimated wire loads, the
search in d_cosim); none comes from the model, which is not built yet, and no layout is drawn yet.
Run **C**: `.ci/run` on a clean clone (CI=true, empty HOME), that is `make check` with
`signoff run signoff/partrim.toml`, 2026-12-25 from 07:19 UTC, 31 min on 8 cores, verdict
SIGNOFF OPEN. Run **S**: `signoff sim signoff/partrim.toml BENCH --corner NAME` of the same day,
one bench at one corner. Corners: tt_27C_1v80, ss_0C_1v40, ff_70C_1v95; "worst" is over the
three, or over every mismatch sample where a row has samples. Rows marked *own* are the project's
own (signoff/partrim.toml); the others are the specification's locked rows.

| row | limit | typical | worst | run | status |
|---|---|---|---|---|---|
| function_typical: whole circuit, start-up, search, trimmed VREF | 0.648 V ± 1 % | 0.64920 V | | C | met |
| function_corners | 0.648 V ± 1 % | 0.64920 V | 0.64653 V (ss) | C | met |
| vref_trimmed, 30 mismatch samples a corner | 0.648 V ± 1 % | | 0.64475 to 0.65002 V (90 runs) | C | met |
| search_error | ≤ 1 code | 0 | 0 | C | met |
| tempco, box, 0 to 70 C, found code | ≤ 150 ppm/C | 60.9 | 80.7 (ss) | C | met |
| tempco_stretch (stretch) | ≤ 60 ppm/C | 60.9 | 80.7 (ss) | C | missed, listed |
| supply_current, test mode off, logic as kit cells | ≤ 40 nA | 9.61 nA | (tt only) | C | met |
| line_regulation, 1.4 to 1.95 V | ≤ 2 %/V | 0.098 | 0.102 (ff) | C | met |
| psrr_100hz, loaded | ≥ 25 dB | 53.3 | 49.6 (ss) | C | met |
| startup, 10 us and 1 ms ramps, 0 and 70 C | ≤ 2 ms | 1.44 ms | 1.88 ms (ss, 1 ms ramp, 0 C) | C | met |
| bias_loop_gain | ≤ 0.9 | 0.704 | 0.716 (ss) | C | met |
| untrimmed_spread (stretch, model) | ≤ 3 % | | | | not built |
| model_agreement | ≤ 2 mV | | | | not built, listed |
| logic_bench, logic_reset | 0 failures | | | | not built, listed |
| flow_setup_slack, flow_hold_slack, flow_violations | ≥ 0 ns, 0 | | | | not built, listed |
| *own* halving_ratio, \|VCTAT/VD − 0.5\| at 0, 27, 70 C | ≤ 0.01 | 0.0046 | 0.0079 (ss) | C | met |
| *own* pair_margin, pair current over the sink's residual | ≥ 10 | 33.1 | 22.4 (ss) | C | met |
| *own* zero_tc_level, V0 of VREF at code 16 | 0.640 to 0.656 V | 0.6463 V | 0.6446 V (ff) | C | met |
| *own* startup_residue, start-up branch once running | ≤ 0.0057 nA | 7.2e-5 nA | 1.0e-4 nA (ff, 70 C) | C | met |
| *own* trim_step, whole circuit | ≤ 0.5 % | 0.510 % | 0.513 % (ss) | C | missed, listed |
| *own* trim_step_mismatch, ptat block, 10 samples | ≤ 3.24 mV | | 3.389 mV | C | missed, listed |
| *own* trim_window | ≥ 8 % | 8.004 % | 7.975 % (ss) | C | missed, listed |
| *own* trim_monotonic | 1 | 1 | 1 | C | met |
| *own* decision_settling, VREF at each decision | ≤ 0.3 mV | 1.11 mV | 2.27 mV (ss) | C | missed, listed |
| *own* search_error_20khz | ≤ 1 code | 0 | 0 | C | met |
| *own* comp_offset, 30 samples | ≤ 2.7 mV | | 1.38 mV | C | met |
| *own* comp_on_current | ≤ 100 nA | 64.5 nA | 83.8 nA (ss) | C | met |
| *own* comp_off_current | ≤ 0.5 nA | 0.022 nA | 0.062 nA (ff) | C | met |
| *own* comp_decision, 1 mV overdrive | ≤ 20 us | 16.7 us | 17.9 us (ff) | C | met |

V0, the 0 K intercept of VREF (code 16, from its 0 to 70 C slope, ctat bench): **0.6463 V at
typical**, 0.6446 to 0.6488 V over the corners, against the central budget of 0.648 V ± 8 mV.
The trimmed code at typical is 16; VREF's steps are 3.17 to 3.31 mV (codes bench, tt, run C).

Run C ended SIGNOFF OPEN: function_typical and every row above marked met hold, and everything
that failed (the rows marked listed and the parts not built) is on the pending list.

## Pins

| pin | dir | what |
|---|---|---|
| VDD, VSS | supply | 1.4 to 1.95 V, always on |
| VREF | out | 0.648 V; for 1 pF and one nfet gate (the error amplifier's input); no DC load |
| TRIM_PIN[4:0] | in | trim word in normal mode, VDD-level CMOS |
| TEST | in | 1: test mode (comparator on, search, trim word from the search); low while VDD ramps up |
| CLK | in | tester clock, 10 kHz nominal, 20 kHz at most; an on-chip pull-down holds it low |
| VTGT | in | tester-forced target, 0.648 V; reaches only the comparator's gate |
| CODE[4:0], DONE | out | the code the search found and its done flag; valid while TEST is high |

Tester sequence (clock counts from rtl/partrim_sar.sv; their sum, 145, is written to
build/logic/sequence.spice by an Icarus run in `make logic`, and every search deck's windows follow it):

| step | what | clocks | at 20 kHz |
|---|---|---|---|
| 1 | VDD up, TEST low, TRIM_PIN any code | | ≥ 2 ms |
| 2 | TEST high; reset released through two flops on CLK | 2 | 0.1 ms |
| 3 | b4's trial (code 16) settles, then is decided | 62 | 3.1 ms |
| 4 | b3, b2, b1, b0: each trial settles, then is decided | 26, 22, 18, 15 | 4.05 ms |
| 5 | DONE rises with b0's decision; read CODE | | |
| 6 | drive CODE onto TRIM_PIN, then drop TEST (comparator off, TRIM = TRIM_PIN) | | |

CLK runs at 20 kHz at most (10 kHz nominal, 14.5 ms for the search).

## Commands

    make sim      the whole reference at typical: prints the trimmed VREF (vref_trimmed_v),
                  the code (code_found) and the supply current (idd_na)
    make check    everything from source (kit cells, both views of the logic), pytest of
                  measure/, then `signoff run` on each configuration, then signoff/pending

`.ci/run` installs what the project uses (numpy, scipy, pytest, matplotlib from PyPI) and calls
`make check`. Needed on the machine: ngspice with its Icarus bridge (ivlng), Icarus Verilog, Yosys,
the SKY130 kit under $PDK_ROOT, and `signoff`.

**`signoff` is a tool this project needs**: it runs the benches at every corner and mismatch
sample and holds each figure to the specification. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list; it is not a sign-off. SIGNOFF FAIL or ERROR fails CI.

## Bench times (R10)

Seconds of one run of each bench (one ngspice thread a run): the mean over run C, where up to
eight runs shared the 8 cores (so more than a run alone), and for three benches a run alone at
tt_27C_1v80 (S).

| bench | runs in C | mean in C, s | alone, s (S) | budget, s |
|---|---|---|---|---|
| trim | 93 | 86 | 56 | 60 |
| codes (10 and 20 kHz) | 6 | 171 | | 90 |
| tempco (9 transients in one command) | 3 | 578 | 508 | 240 |
| supply (logic as kit cells) | 1 | 299 | | 120 |
| line (2 transients in one command) | 3 | 86 | | 60 |
| psrr | 3 | 58 | | 120 |
| startup | 12 | 107 | | 60 |
| loop | 3 | 10 | 13 | 30 |
| ctat (block) | 3 | 85 | | |
| stage (block, 10 samples at tt) | 10 | 77 | | |
| comp (block) | 33 | 2 | | |

The whole `signoff run` took 1838 s (31 min) in run C, over the 25 minutes planned: the long
poles are the 90 trim runs and tempco's nine transients in one command (listed as plan_ci_time).

## Where things are

`cells/` one SPICE subcircuit a block (partrim_bias_loop, partrim_ctat, partrim_ptat,
partrim_comp) and the levels partrim_bias, partrim_core and partrim · `rtl/` the search and the
trim decoder in SystemVerilog · `mk/` the logic's views (d_cosim with Icarus; Yosys-mapped
sky130_fd_sc_hd cells; the search's length) and the kit cells · `layout/` the core's Magic
script and its pictures' script · `benches/` ngspice decks (and steps.py, which runs a deck once
per supply or temperature) · `measure/` raw reader and figures · `model/` the PTAT stage sizing ·
`tests/` pytest, and tests/faults/ the planted faults · `signoff/` configurations, the locked
limits copy, pending · `doc/` design notes, the review table (design_review.rst), pictures.
