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

Typical corner (tt, 27 C, 1.8 V), schematic with junction areas and estimated wire loads, from
the run `signoff run signoff/partrim.toml` of 2026-12-25 (RESULTS_RUN). No figure here comes from
the model, which is not built yet. Rows marked *own* are the project's own rows
(signoff/partrim.toml); the others are the specification's.

RESULTS_TABLE

V0, the 0 K intercept of VREF (code 16, 0 to 70 C, ctat bench): V0_TT at typical, against the
central budget of 0.648 V ± 8 mV. Over the corners and mismatch, see signoff/pending and the run's
report (build/signoff/partrim/report.json after `make check`).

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

Trimming: hold TEST low while VDD ramps, raise it at least 2 ms later, give 30 clocks (8 of wait,
then four a bit), read CODE when DONE rises, drive that code onto TRIM_PIN and drop TEST.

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

One run of each bench at tt_27C_1v80, schematic, one ngspice thread, from the run named above
(with other runs sharing the 8 cores, so an upper bound of a run alone):

BENCH_TIMES

## Where things are

`cells/` one SPICE subcircuit a block (partrim_bias, partrim_ctat, partrim_ptat, partrim_comp)
and the levels partrim_core and partrim · `rtl/` the search in SystemVerilog · `mk/` the logic's
two views (d_cosim with Icarus; Yosys-mapped sky130_fd_sc_hd cells) and the kit cells ·
`benches/` ngspice decks (and steps.py, which runs a deck once per supply or temperature) ·
`measure/` raw reader and figures · `model/` the PTAT stage sizing · `tests/` pytest ·
`signoff/` configuration, the locked limits copy, pending · `docs/` design notes and the review
table · `doc/` the review cases held against the plan.
