# partrim

partrim is a trimmed all-MOS nanowatt voltage reference for the always-on domain of a
power-management chip on SKY130: 0.648 V from under 40 nA, for the sleep regulator's error
amplifier and the brown-out monitor. It holds no resistor and no bipolar device. A pfet junction
diode, halved by a stacked nfet pair in their own p-wells, gives a CTAT voltage; three stacked
self-cascode nfet stages in weak inversion add a PTAT voltage. The upper devices of those stages
are cut into 31 thermometer slices, so one 5-bit code sets level and slope together, and an
on-chip successive-approximation search finds that code on the production tester to within 1 %.

Built: every analog block as transistors, closed over corners and local mismatch; the search in
d_cosim and the trim decoder as kit cells; a start-up that holds at DC: a bounded static
injection while its decision K says the loop is not running (K held high at zero current by a
leaker) and a capacitive kick for fast ramps, both ended once G has caught up with the PB current,
at a fixed fraction of IB, so the reference starts on a ramp of any rate from 10 us to 1 s; an
all-or-nothing re-arm with hysteresis, latched from a replica of the loop's headroom after any
fall below it (a fast fall through a dip detector), never inside the supply range; a READY
output, low from power-up and from every re-arm, high a settling time after the start-up's flag
SU falls (a PB copy into a capacitor, then a kit gate), and low while VDD is under a replica of
the stages' headroom; an on-chip pull-down on TEST; the core's three leaves (bias loop, ctat,
ptat) and the ready leaf drawn by one Magic script from the kit's device generators, DRC-clean,
matched by LVS and extracted, so every bench simulates the extracted leaves; the Python model of
errors and noise with its 1000-draw trim-yield record; the logic's own Icarus bench and reset
test, on the RTL and on the routed netlist; the search and decoder through the stock OpenROAD
flow with no buffers on its static ports, whose routed netlist the supply bench holds as kit
cells. The datasheet
([doc/datasheet.md](doc/datasheet.md)) gives pins, conditions, the trimming procedure, the
electrical table and the curves. What is not met stands in [signoff/pending](signoff/pending).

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

Every figure is from transistors except those marked **model**: the core's three leaves (bias
loop, ctat, ptat) and the ready leaf as drawn and extracted (capacitance only), the comparator and
the pull-downs as schematics with their estimated wire loads, the search in d_cosim with the
decoder as kit cells, or (supply bench) the routed logic as kit cells. **model** is the Python
model fitted to the model bench's own block runs of the extracted core; the logic's rows come from
Icarus (RTL and the routed netlist) and from the stock OpenROAD flow (routed). View: **extracted
leaves** where the row runs the whole reference or a drawn leaf (the rest schematic),
**schematic** where the bench holds no drawn leaf. Run **F**: `.ci/run` on a clean clone of main
(CI=true, empty HOME), that is `make sim`, then `make check` with `signoff run` of
signoff/partrim.toml and signoff/partrim_core.toml side by side, of commit e3a2b55 (READY and the
routed logic), 2026-12-26 from 17:19 UTC, 77 min on 8 cores; verdicts SIGNOFF FAIL (partrim: the
new READY rows were not yet listed, and ready_late_slow's negative figures wanted the bench's
as_printed) and SIGNOFF PASS (partrim_core). Run **G**, the same on commit 3fe5665 (those rows
listed, the signed figures as printed, the READY fault on one run), from 18:38 UTC, took 51.6 min
and ended SIGNOFF OPEN (partrim) and SIGNOFF PASS (partrim_core); every figure of run F came out
the same in G, which adds ready_early_tt and the slow ramps' ready_late. Run **T**, of the tempco,
line and step rows: `signoff sim signoff/partrim.toml BENCH --corner NAME` of those three benches
at each corner, 2026-12-27, on the circuits of run F, with the benches reading VREF settled
(each tempco and line run 12 ms from its ramp, the step's first edge at 12 ms and each level
10 ms; VREF moved by at most 10.4 uV over the 2 ms before each read, 23.0 uV on a step's level,
drift_uv_max). Run **H**: `.ci/run` as above on commit d69c4b1 (the benches reading VREF settled),
2026-12-27 from 06:15 UTC, 76.4 min, SIGNOFF OPEN (partrim: spec 52 of 65, every failure on the
pending list; faults 5 of 5) and SIGNOFF PASS (partrim_core); the tempco, line and step figures of
H are run T's to the printed digit. Corners: tt_27C_1v80, ss_0C_1v40, ff_70C_1v95;
"worst" is over the three, or over every mismatch sample where a row has samples. Rows marked
*own* are the project's own; the others are the specification's locked rows. The datasheet
([doc/datasheet.md](doc/datasheet.md)) gives these figures as an integrator reads them, with the curves and the trim-yield record.

| row | limit | view | typical | worst | status |
|---|---|---|---|---|---|
| function_typical: whole circuit, start-up, search, trimmed VREF | 0.648 V ± 1 % | extracted leaves | 0.64953 V (code 16) | | met |
| function_corners | 0.648 V ± 1 % | extracted leaves | 0.64953 V | 0.64953 V (tt); 0.64708 ss, 0.64869 ff | met |
| vref_trimmed, 30 mismatch samples a corner | 0.648 V ± 1 % | extracted leaves | | 0.6453 to 0.6508 V (90 runs) | met |
| search_error, CLK 20 kHz | ≤ 1 code | extracted leaves | 1 (tt: codes 15 and 16 tie within the comparator's offset) | 1 | met |
| tempco, box, 0 to 70 C, found code (run T) | ≤ 150 ppm/C | extracted leaves | 61.1 (code 16) | 61.1 (tt); 55.2 ss, 57.0 ff (code 15) | met |
| tempco_stretch (stretch; run T) | ≤ 60 ppm/C | extracted leaves | 61.1 | 61.1 (tt) | missed, listed |
| supply_current, test mode off and TEST undriven, the routed logic as kit cells | ≤ 40 nA | extracted leaves | 14.21 nA | (tt only) | met |
| line_regulation, 1.4 to 1.95 V (run T) | ≤ 2 %/V | extracted leaves | 0.136 | 0.165 (ss); 0.125 ff | met |
| psrr_100hz, loaded | ≥ 25 dB | extracted leaves | 41.7 | 40.0 (ss) | met |
| startup, 10 us and 1 ms ramps, 0 and 70 C, each corner at its own supply (tt 1.8 V, ss 1.4 V, ff 1.95 V) | ≤ 2 ms | extracted leaves | 0.93 to 1.66 ms | 1.92 ms (ss, 1 ms, 0 C) | met |
| bias_loop_gain | ≤ 0.9 | extracted leaves | 0.703 | 0.716 (ss) | met |
| untrimmed_spread (stretch), code 16, 27 C, 20 mismatch samples | ≤ 3 % | model | 1.11 % | 1.44 % (ff) | met |
| model_agreement, the model against the transistors' 32 codes | ≤ 2 mV | model, extracted leaves | 0.77 mV | 0.77 mV (tt); 0.50 ss, 0.56 ff | met |
| logic_bench, 242 cases, 4,930 checks on each of the RTL and the routed netlist | 0 failures | RTL, routed | 0 | (no corner) | met |
| logic_reset, 811 check points on each view | 0 unknowns | RTL, routed | 0 | (no corner) | met |
| flow_setup_slack, slow Liberty, 5 % derate, 20 kHz | ≥ 0 ns | routed | 9994 ns | (slow) | met |
| flow_hold_slack, fast Liberty, 5 % derate | ≥ 0 ns | routed | 0.237 ns | (fast) | met |
| flow_violations, routing, DRC, antenna, electrical | 0 | routed | 0 (3 buffer cells, the clock tree's; 50 with port buffering) | | met |
| *own* supply_current_hot, 70 C, the routed logic | ≤ 40 nA | extracted leaves | 18.1 nA (tt, 1.8 V) | 26.7 nA (ff, 1.95 V) | met |
| *own* halving_ratio, \|VCTAT/VD − 0.5\| at 0, 27, 70 C | ≤ 0.01 | extracted leaves | 0.0009 | 0.0025 (ss) | met |
| *own* pair_margin, pair current over the sink's residual | ≥ 10 | extracted leaves | 101 | 56 (ss) | met |
| *own* zero_tc_level, V0 of VREF at code 16 | 0.640 to 0.656 V | extracted leaves | 0.6447 V | 0.6438 V (ff) | met |
| *own* startup_residue, start-up branch once running | ≤ 0.0057 nA | extracted leaves | 7.2e-5 nA | 1.0e-4 nA (ff, 70 C) | met |
| *own* startup_mismatch, ss, 0 C, 1.4 V, 1 ms ramp, 10 samples | ≤ 2 ms | extracted leaves | | 1.56 to 2.44 ms, two over | missed, listed |
| *own* startup_slow, 1 s ramp, 0 and 70 C, from the ramp's end | ≤ 2 ms | extracted leaves | 0 ms | 0 ms (settled before the ramp's end at every corner) | met |
| *own* startup_slow_300ms, 0 C | ≤ 2 ms | extracted leaves | 0 ms | 0 ms | met |
| *own* startup_pause, 100 ms at 0.9 and 1.1 V, then 1 ms on (ss and tt) | ≤ 2 ms | extracted leaves | 0.05 to 0.33 ms | 1.08 ms (ss, 0.9 V) | met; ff not built, listed |
| *own* startup_overshoot, peak VREF over its final value | ≤ 10 % | extracted leaves | 23.9 to 63.1 % | 78.4 % (ff, 10 us, 0 C) | missed, listed |
| *own* brownout_recovery, fall to 0.6 V over 10 us, 1 ms, 10 ms, 1 ms there, 10 us return | ≤ 2 ms | extracted leaves | 0.85 to 0.86 ms | 1.11 ms (ss, 10 ms fall) | met |
| *own* brownout_recovery_slow_return, 10 us fall, 1 ms return | ≤ 2 ms | extracted leaves | 0.76 ms | 0.83 ms (ff) | met |
| *own* brownout_recovery_sag, 10 ms sag to 0.70 to 1.00 V, 1 ms there, 1 ms return | ≤ 2 ms | extracted leaves | 0.39 to 0.60 ms | 1.20 ms (ss, 0.75 V) | met |
| *own* brownout_overshoot, after the 10 us return | ≤ 10 % | extracted leaves | 35.6 to 42.4 % | 62.1 % (ff, 10 ms fall) | missed, listed |
| *own* brownout_overshoot_slow_return | ≤ 10 % | extracted leaves | 18.0 % | 32.9 % (ff) | missed, listed |
| *own* step_no_restart, 1.95-1.4-1.95 V and 1.8-1.55-1.8 V, 1 us edges, lowest VREF (run T) | ≥ 90 % | extracted leaves | 95.37 % | 95.29 % (ff, 1.95-1.4 V) | met |
| *own* step_recovery, within 1 % of the settled level after each edge (run T) | ≤ 0.5 ms | extracted leaves | 0.19 to 0.41 ms | 0.54 ms (ss, 1.95-1.4 V) | missed, listed |
| *own* su_step, SU's highest level over the steps' edges (run T) | ≤ 0.25 of VDD | extracted leaves | 0.044 | 0.046 (ss) | met |
| *own* su_zero_current, K with the open leaf at zero current, operating point | ≥ 0.5 of VDD | extracted leaves | 0.71 | 0.71 (tt); 1.00 ss | met |
| *own* su_threshold, start-up decision as a fraction of IB | 0.5 to 0.75 | extracted leaves | 0.622 | 0.640 (ff) | met |
| *own* ready_early, largest VREF error while READY is high and VDD in range, after a ramp (10 us, 1 ms; 0, 70 C) | ≤ 1 % | extracted leaves | 0.20 to 0.61 % | 0.84 % (ss, 10 us, 0 C) | met |
| *own* ready_early_tt, the planted fault's run (tt, 10 us, 0 C) | ≤ 1 % | extracted leaves | 0.61 % | (one run) | met |
| *own* ready_late, from VREF's entry into 1 % (and VDD's into range) to READY's rise, after a ramp | ≤ 1 ms | extracted leaves | 0.52 to 1.57 ms | 1.75 ms (ff, 1 ms, 70 C); 6 of 12 over | missed, listed |
| *own* ready_early_slow, _slow_300ms, 1 s and 300 ms ramps | ≤ 1 % | extracted leaves | 0.04 to 0.05 % | 0.07 % (ff) | met |
| *own* ready_late_slow, _slow_300ms (negative: READY rose before VDD reached 1.4 V) | ≤ 1 ms | extracted leaves | −242 to −30 ms | −30 ms (ss, 300 ms) | met |
| *own* ready_early_pause, paused ramps (ss and tt) | ≤ 1 % | extracted leaves | 0.10 to 0.20 % | 0.20 % (tt, 1.1 V) | met |
| *own* ready_late_pause | ≤ 1 ms | extracted leaves | 1.03 to 2.63 ms | 3.29 ms (ss, 1.1 V) | missed, listed |
| *own* ready_early_brownout, falls over 10 us, 1 ms, 10 ms | ≤ 1 % | extracted leaves | 0.19 to 1.38 % | 1.78 % (ff, 1 ms fall) | missed, listed |
| *own* ready_late_brownout | ≤ 1 ms | extracted leaves | 1.64 to 1.74 ms | 3.18 ms (ss, 10 ms fall) | missed, listed |
| *own* ready_early_slow_return | ≤ 1 % | extracted leaves | 0.19 % | 0.34 % (ss) | met |
| *own* ready_late_slow_return | ≤ 1 ms | extracted leaves | 2.29 ms | 3.11 ms (ss) | missed, listed |
| *own* ready_early_sag, sags to 0.70 to 1.00 V | ≤ 1 % | extracted leaves | 0.27 to 0.33 % | 1.35 % (ff, 0.95 V) | missed, listed |
| *own* ready_late_sag | ≤ 1 ms | extracted leaves | 2.33 to 2.43 ms | 3.20 ms (ss, 0.80 V) | missed, listed |
| *own* ready_step, READY's lowest level over the supply steps (run T) | ≥ 0.9 of VDD | extracted leaves | 1.00 | 1.00 | met |
| *own* trim_step, whole circuit | ≤ 0.5 % | extracted leaves | 0.470 % | 0.475 % (ss) | met |
| *own* trim_step_mismatch, ptat leaf, 10 samples | ≤ 3.24 mV | extracted leaves | | 3.114 mV | met |
| *own* trim_window | ≥ 8 % | extracted leaves | 7.414 % | 7.382 % (ss) | missed, listed (out of reach) |
| *own* trim_monotonic | 1 | extracted leaves | 1 | 1 | met |
| *own* decision_settling, VREF at each decision, 20 kHz, TEST 3 ms after VDD | ≤ 0.3 mV | extracted leaves | 0.069 mV | 0.114 mV (ss) | met |
| *own* search_error_vtgt_above, _below, VTGT ± 4.86 mV | ≤ 1 code | extracted leaves | 0, 0 | 0, 0 | met |
| *own* decision_settling_vtgt_above, _below | ≤ 0.3 mV | extracted leaves | 0.103, 0.112 mV | 0.154, 0.149 mV (ss) | met |
| *own* comp_offset, 30 samples | ≤ 2.7 mV | schematic | | 1.38 mV | met |
| *own* comp_on_current | ≤ 100 nA | schematic | 64.5 nA | 83.8 nA (ss) | met |
| *own* comp_off_current | ≤ 0.5 nA | schematic | 0.022 nA | 0.062 nA (ff) | met |
| *own* comp_decision, 1 mV overdrive | ≤ 20 us | schematic | 16.7 us | 17.9 us (ff) | met |
| *own* core_loop_gain, bias leaf alone | ≤ 0.9 | extracted leaf | 0.703 | 0.716 (ss) | met |
| *own* core_halving_ratio, ctat leaf alone | ≤ 0.01 | extracted leaf | 0.0017 | 0.0022 (ff) | met |
| *own* core_step, ptat leaf alone | ≤ 3.24 mV | extracted leaf | 3.002 mV | (tt only) | met |
| *own* core_ready_delay, ready leaf alone, from SU's fall (leaf current 0.36 nA tt, 0.50 nA ff) | 1 to 4 ms | extracted leaf | 2.23 ms | 1.99 ms (ss) to 2.23 ms (tt) | met |

The trimmed code at typical is 16 (0.64953 V, 1.53 mV over the target; code 15 gave 0.64652 V in
run E, 1.48 mV under it: a tie inside the comparator's offset that went to code 16 in run F, so
search_error reads 1 code at tt; trim bench, run F). The search takes 145 clocks
(7.25 ms at 20 kHz); every decision settles within 0.12 mV at ss, TEST 3 ms after VDD is up
(codes bench, run F).

The model's noise estimate, 0.1 to 10 Hz, is 20.3 uV rms at tt (22.0 at ff; model bench, run E): the .noise density of
VREF at code 16 integrated over the band, an estimate, since ngspice has no periodic noise
analysis and its devices are silent in transient. The trim-yield record (`make yield`,
doc/yield_record.txt, rerun on the circuits of run E; its model inputs at code 16 are run E's
model bench's to the printed digit) draws 1000 dies through the model and the search: 1000 within
±1 % (95 % interval 99.63 to 100 %), trimmed error −0.57 to +0.51 %, sigma 0.18 %.

In run F every row above marked met held, and the rows marked listed failed but tempco_stretch
and step_recovery, which run F read before VREF had settled; its five planted
faults were caught (a sink unit left out, by pair_margin; two trim slices swapped, by
model_agreement; the synchroniser's second flop dropped, by logic_bench; the start-up decision's
second PB unit left out, by su_threshold; the READY timer's capacitor left out, by ready_early).
partrim_core ended SIGNOFF PASS: DRC clean and LVS matched for the four leaves, its four rows met,
and its planted layout fault caught by LVS. Run G ended SIGNOFF OPEN for partrim: everything that
failed is on the pending list, and its five planted faults were caught (the READY fault by
ready_early_tt, 1.91 % on its one run).

## The drawn core

layout/partrim_core.tcl draws the four leaves from the kit's device generators; the pictures
in doc/img/ come from layout/png.py. Areas from `signoff run signoff/partrim_core.toml`
(CELL.area_um2) in run F:

| leaf | area | matching as drawn | picture |
|---|---|---|---|
| partrim_bias_loop | 15,840 um2 | NA and NK common-centroid on a 4 x 4 grid with two dummies; NR and NG interleaved in one upright band, with MD, the start-up's G-driven devices, the injection's diode and copies and the lvt XPU chain beside them; the decision's PB units in the mirror row beside P1 to P3; the replica's hvt diode beside E's two copies of it; E, EN and EH on short local straps beside the comparator's devices | [bias](doc/img/partrim_bias_loop_layout.png) |
| partrim_ctat | 4,005 um2 | halving halves identical, side by side, one orientation, each in its own isolated p-well over deep n-well, body tapped at its source; diode in its own n-well tapped to VSS; sink at the edge toward the stage sources | [ctat](doc/img/partrim_ctat_layout.png) |
| partrim_ptat | 15,696 um2 | each stage's lower stack in the middle, fixed parts and slices around it, dummies at the row ends; stage sources at the edge toward the ctat sink | [ptat](doc/img/partrim_ptat_layout.png) |
| partrim_ready | 1,870 um2 | LOK's copy XLC beside the replica's diode XLD1, one orientation; the slow nodes LOK and LW on the shortest straps; the kit's nor3_1 placed from its own layout; XCT as two 30 x 19.27 um MIM parts over the rows | [ready](doc/img/partrim_ready_layout.png) |
| core | 0.0355 mm2 | bias loop, ctat and ptat, against the design target of 0.01 mm2: missed, listed (plan_core_area) | |

## Pins

| pin | dir | what |
|---|---|---|
| VDD, VSS | supply | 1.4 to 1.95 V, always on |
| VREF | out | 0.648 V; for 1 pF and one nfet gate (the error amplifier's input); no DC load |
| TRIM_PIN[4:0] | in | trim word in normal mode, VDD-level CMOS |
| TEST | in | 1: test mode (comparator on, search, trim word from the search); low while VDD ramps up; an on-chip pull-down holds it low when undriven (at most 1.4 uA while the tester drives it high) |
| CLK | in | tester clock, 10 kHz nominal, 20 kHz at most; an on-chip pull-down holds it low |
| VTGT | in | tester-forced target, 0.648 V; reaches only the comparator's gate |
| CODE[4:0], DONE | out | the code the search found and its done flag; valid while TEST is high |
| READY | out | 1 once the reference has started and settled since the last power-up or re-arm; low from power-up, from every re-arm and while VDD is under the flag's level; not a running accuracy monitor (an in-range supply step or a change of the trim word leaves it high); specified while VDD is within 1.4 to 1.95 V; drives one kit gate |

Tester sequence (clock counts from rtl/partrim_sar.sv; their sum, 145, is written to
build/logic/sequence.spice by an Icarus run in `make logic`, and every search deck's windows follow it):

| step | what | clocks | at 20 kHz |
|---|---|---|---|
| 1 | VDD up, TEST low, TRIM_PIN any code; wait for READY (or 3 ms) | | ≥ 3 ms |
| 2 | TEST high; reset released through two flops on CLK | 2 | 0.1 ms |
| 3 | b4's trial (code 16) settles, then is decided | 62 | 3.1 ms |
| 4 | b3, b2, b1, b0: each trial settles, then is decided | 26, 22, 18, 15 | 4.05 ms |
| 5 | DONE rises with b0's decision; read CODE | | |
| 6 | drive CODE onto TRIM_PIN, then drop TEST (comparator off, TRIM = TRIM_PIN) | | |

CLK runs at 20 kHz at most (10 kHz nominal, 14.5 ms for the search).

## Commands

    make sim      the whole reference at typical: prints the trimmed VREF (vref_trimmed_v),
                  the code (code_found) and the supply current (idd_na)
    make layout   the core's three leaves and the ready leaf from layout/partrim_core.tcl into
                  build/layout/ (GDS, and the ctat netlist with the diode's drawn junctions)
    make check    everything from source (the flow and its routed netlist, kit cells, the logic's
                  views, the layout), pytest of measure/, model/ and the benches' runners, then
                  `signoff run` on both configurations side by side (signoff/partrim.toml, every
                  row on the extracted leaves; signoff/partrim_core.toml, DRC, LVS and one row on
                  each drawn leaf alone), then signoff/pending
    make yield    the model bench at each corner and the comparator's 30 offset samples, then
                  1000 draws through the model and the search: doc/yield_record.txt
    make plots    the datasheet's curves in doc/img/ from a signoff run's folders (RUN=...)
    make flow     the search and decoder through the stock OpenROAD flow into build/flow/, the
                  routed netlist as kit-cell SPICE and as gate-level Verilog
                  (build/logic/partrim_logic_routed.*), and its picture
                  doc/img/partrim_logic_routed.png ($PYTHON_EXE, with klayout)
    make logic-bench   the logic's Icarus bench and reset test into build/logic/bench/
    $PYTHON_EXE layout/png.py   after `make layout`: the layout pictures in doc/img/

`.ci/run` installs what the project uses (numpy, scipy, pytest, matplotlib from PyPI) and calls
`make sim`, then `make check`. Needed on the machine: ngspice with its Icarus bridge (ivlng), Icarus Verilog, Yosys,
OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, Magic, Netgen, KLayout, the SKY130 kit under
$PDK_ROOT, and `signoff`.

**`signoff` is a tool this project needs**: it runs the benches at every corner and mismatch
sample and holds each figure to the specification. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list; it is not a sign-off. SIGNOFF FAIL or ERROR fails CI.

## Bench times (R10)

Seconds of one run of each bench (one ngspice thread a run), the mean and the longest over run F
(tempco, line and step: run T),
from each run folder's file times, where up to eight runs shared the 8 cores (so more than a run
alone); budgets from the plan.

| bench | runs | mean, s | longest, s | budget, s |
|---|---|---|---|---|
| trim | 93 | 129 | 180 | 60 |
| codes (VTGT 0.648 V and ± 4.86 mV, 20 kHz) | 9 | 320 | 548 | 90 |
| tempco (9 transients in one command; run T, each temperature 12 ms) | 3 | 699 | 704 | 240 |
| supply (routed logic as kit cells, TEST undriven; 27 C and 70 C) | 3 | 130 | 144 | 120 |
| line (2 transients in one command; run T, 12 ms each) | 3 | 54 | 69 | 60 |
| psrr | 3 | 36 | 42 | 120 |
| startup (with 10 mismatch samples at ss) | 22 | 56 | 533 | 60 |
| slowramp (300 ms and 1 s ramps, pauses; the core and the ready leaf without the logic) | 13 | 41 | 162 | 240 |
| brownout (falls over 10 us, 1 ms, 10 ms; 10 us and 1 ms returns; seven sag levels) | 33 | 120 | 446 | 90 |
| step (1.95-1.4-1.95 V and 1.8-1.55-1.8 V; run T, 32 ms each) | 6 | 71 | 134 | 60 |
| loop | 3 | 29 | 35 | 30 |
| loopk (K with the open leaf held at 0, 5, 20, 100 % of IB) | 3 | 73 | 123 | |
| model (3 transients, 25 runs of operating points, .noise) | 3 | 55 | 57 | 180 |
| logic (Icarus bench and reset test, RTL and routed netlist) | 1 | 2 | 2 | 30 |
| flow (ORFS, then sta at slow and fast) | 1 | 95 | 95 | 360 |
| ctat (block) | 3 | 22 | 24 | |
| stage (block, 10 samples at tt) | 10 | 52 | 53 | |
| comp (block) | 33 | 2 | 3 | |
| planted faults (five, each its row at every corner; the READY fault then on ready_early's twelve runs) | 1 | 894 | | |
| partrim_core: DRC, LVS, extraction, four rows, layout fault (beside partrim's run; its checks' seconds summed) | 1 | 94 | | |

The whole CI run took 76.4 min in run H, 51.6 min in run G and 77 min in run F (52 min in run E,
55 in D, 29.6 in C), over the 25 planned and the 50 aimed at (R10; listed as plan_ci_time):
signoff's spec check took 68 min of H (45 of G, 54 of F) and the planted faults 191 s (164 s in G,
894 s in F). In H the codes bench's six runs with VTGT moved began last, 56 min into the spec
check, and those at ff took up to 11.5 min. The runs' summed time is 497 min in run H (62 min on
8 cores alone) and 395 min in run F: in H a run of an unchanged bench took 8 to 34 % longer than
in F (trim 159 s mean against 129, codes 427 against 320, brownout 153 against 120), and the
tempco, line and step runs are longer (12 ms and 32 ms). In F the trim
bench's 93 runs took 200 min of it; the search's 145 clocks at 20 kHz make every trim run 11.4 ms
long. The planted READY fault now runs one start-up run of 19 s (ready_early_tt) instead of
twelve.

## Where things are

`cells/` one SPICE subcircuit a block (partrim_bias_loop, partrim_ctat, partrim_ptat,
partrim_comp, partrim_ready) and the levels partrim_bias, partrim_core, partrim_logic and partrim · `rtl/` the search and the
trim decoder in SystemVerilog · `mk/` the logic's views (d_cosim with Icarus; Yosys-mapped
sky130_fd_sc_hd cells; the search's length; the routed netlist as kit cells) and the kit cells · `layout/` the core's Magic
script and its pictures' script · `benches/` ngspice decks (and steps.py, which runs a deck once
per supply or temperature; model_runs.py, the model bench's block runs; logic.py and the Icarus
benches) · `measure/` raw reader, figures and the datasheet's plots · `model/` the model's
equations, its fit to block runs, the trim-yield record, and the PTAT stage sizing · `flow/` the
ORFS configuration, SDC and script of the search and decoder ·
`tests/` pytest, and tests/faults/ the planted faults · `signoff/` configurations, the locked
limits copy, pending · `doc/` the datasheet, the trim-yield record, design notes, the review
table (design_review.rst), pictures.
