# Review table

The findings R1 to R10 of the design review of the plan ("Design review of the plan"), each with
the test or run that shows it in this project and its result now. Figures are schematic, typical
corner (tt, 27 C, 1.8 V) unless a corner is named, from the run named in the README's results
(`signoff run signoff/partrim.toml`, 2026-12-25) or, where marked, from `signoff sim` of one bench
at tt_27C_1v80 the same day. "Open" items are listed in signoff/pending.

| finding | what the design does | shown by | result now |
|---|---|---|---|
| R1 body effect in the halving pair | both halving devices with body at source (the upper one's body on VCTAT; isolated p-wells in the drawn core); upper drain on VDD | ctat bench: halving_ratio (own row), zero_tc_level (own row); tempco row | R1_RESULT |
| R2 stage currents swamp the pair | NB sink of 4 units takes the stage currents out of VCTAT; pair fed from VDD (1.4 nA) | ctat bench: pair_margin (own row, ≥ 10× the residual), halving_ratio | R2_RESULT |
| R3 comparator's off state | EN low opens every bias path and parks the inner nodes and OUT at the rails | comp bench: comp_off_current, comp_on_current (own rows); supply bench: supply_current with the logic as kit cells, CMPO, CMP and CLK levels | R3_RESULT |
| R4 binary slices round badly | 31 thermometer slices (11, 10, 10 over the stages, geometric), TSRCH half-step slice across stage 1's lower device, resized by no trim bit | codes bench: trim_step, trim_monotonic (own rows), h; stage bench: step and h per code | R4_RESULT |
| R5 ±8 % and 0.5 % meet only at exactly 0.5 % | every step designed to 3.24 mV | codes bench: trim_window, trim_step (own rows) | R5_RESULT |
| R6 start-up residue at the hot, fast end | start-up branch of two stacked long-L nfets, released by a detector on G and then at VGS = 0 | startup bench: startup_residue (own row, 1 % of the smallest IB) at 0 and 70 C, both ramps; loop bench: bias_loop_gain | R6_RESULT |
| R7 entering test mode and settling each decision | TEST low while VDD ramps; two-flop reset synchroniser; 8 clocks of wait holding b4's trial; four clocks a decision; comparator 64 nA from a switched ×12 mirror | codes bench: decision_settling (own row, 0.3 mV), search_error, search_error_20khz (own row); comp bench: comp_decision | R7_RESULT |
| R8 a reference that never started passes | measure/ refuses a run whose final VREF is outside 0.55 to 0.75 V, whose IDD is under 3 nA or whose VREF still moves; every transient bench prints final VREF, IDD and the start-up current | pytest: test_guard_refuses_never_started, test_guard_refuses_drifting, test_never_started_refused, test_psrr_drifting_refused, test_startup_drifting_refused | passed (`make test`) |
| R9 stage law and diode slope | slices sized from the simulated stage law (model/ptat_sizing.py) | stage bench: m per stage, steps per code, h | R9_RESULT |
| R10 CI time | the trim bench is one transient whose tester latches CODE onto the pins; faults not yet planted | bench times in the README; whole run | R10_RESULT |
