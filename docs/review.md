# Review table

The findings R1 to R10 of the design review of the plan ("Design review of the plan"), each with
the test or run that shows it in this project and its result now. Figures are schematic, typical
corner (tt, 27 C, 1.8 V) unless a corner is named, from the run named in the README's results
(run C: `signoff run signoff/partrim.toml` inside `.ci/run` on a clean clone, 2026-12-25 07:19
UTC) or, where marked S, from `signoff sim` of one bench at tt_27C_1v80 the same day. "Open" items are listed in signoff/pending.

| finding | what the design does | shown by | result now |
|---|---|---|---|
| R1 body effect in the halving pair | both halving devices with body at source (the upper one's body on VCTAT; isolated p-wells in the drawn core); upper drain on VDD | ctat bench: halving_ratio (own row), zero_tc_level (own row); tempco row | halving_ratio 0.0046 at tt, 0.0079 worst (ss); V0 0.6463 V at tt, 0.6446 to 0.6488 V over the corners; tempco 60.9 ppm/C at tt, 80.7 worst (ss): met (C) |
| R2 stage currents swamp the pair | NB sink of 4 units takes the stage currents out of VCTAT; pair fed from VDD (1.4 nA) | ctat bench: pair_margin (own row, ≥ 10× the residual), halving_ratio | pair_margin 33.1 at tt, 22.4 worst (ss); pair current 1.42 nA at tt (ctat bench, S), under the plan's 2 nA (listed as plan_pair_current): rows met (C) |
| R3 comparator's off state | EN low opens every bias path and parks the inner nodes and OUT at the rails | comp bench: comp_off_current, comp_on_current (own rows); supply bench: supply_current with the logic as kit cells, CMPO, CMP and CLK levels | comparator off 0.022 nA at tt, 0.062 nA worst (ff); on 64.5 nA at tt, 83.8 worst (ss); supply 9.61 nA at tt; CMPO 13 nV, CMP 6 nV, CLK 0 V from VSS (supply bench, S): met |
| R4 binary slices round badly | 31 thermometer slices (11, 10, 10 over the stages, geometric), TSRCH half-step slice across stage 1's lower device, resized by no trim bit | codes bench: trim_step, trim_monotonic (own rows), h; stage bench: step and h per code | steps 3.17 to 3.31 mV at tt, largest 0.513 % (ss): trim_step missed, listed; monotonic at every corner; h 1.51 mV (codes, C) and 1.59 to 1.61 mV (stage, S); stage block over 10 samples, largest step 3.31 to 3.39 mV: trim_step_mismatch missed, listed |
| R5 ±8 % and 0.5 % meet only at exactly 0.5 % | every step designed to 3.24 mV | codes bench: trim_window, trim_step (own rows) | window 8.004 % at tt, 7.975 % at ss, 8.029 % at ff: trim_window missed at ss, listed with the arithmetic |
| R6 start-up residue at the hot, fast end | start-up branch of two stacked long-L nfets, released by a detector on G and then at VGS = 0 | startup bench: startup_residue (own row, 1 % of the smallest IB) at 0 and 70 C, both ramps; loop bench: bias_loop_gain | residue 7.2e-5 nA at tt, 1.0e-4 nA worst (ff, 70 C); loop gain 0.704 at tt, 0.716 worst (ss), above the 0.5 design target, under the row's 0.9: met (C) |
| R7 entering test mode and settling each decision | TEST low while VDD ramps; two-flop reset synchroniser; 8 clocks of wait holding b4's trial; four clocks a decision; comparator 64 nA from a switched ×12 mirror | codes bench: decision_settling (own row, 0.3 mV), search_error, search_error_20khz (own row); comp bench: comp_decision | search_error 0 codes at every corner, at 10 and 20 kHz; decision_settling 1.11 mV at tt, 2.27 mV at ss against 0.3 mV: missed, listed (VREF time constant near 0.2 ms, codes bench, S); comp_decision 16.7 us at tt, 17.9 us worst (ff); the logic bench with TEST next to CLK edges is not built (listed) |
| R8 a reference that never started passes | measure/ refuses a run whose final VREF is outside 0.55 to 0.75 V, whose IDD is under 3 nA or whose VREF still moves; every transient bench prints final VREF, IDD and the start-up current | pytest: test_guard_refuses_never_started, test_guard_refuses_drifting, test_never_started_refused, test_psrr_drifting_refused, test_startup_drifting_refused | passed (`make test`) |
| R9 stage law and diode slope | slices sized from the simulated stage law (model/ptat_sizing.py) | stage bench: m per stage, steps per code, h | m 0.996, 1.027, 1.014 for the three stages at tt (stage bench, S); steps 3.230 to 3.248 mV a code at tt; VCTAT slope -1.349 mV/K (VD -2.70 mV/K, ctat bench) at tt; corners of the stage bench run in CI only under its mismatch row at tt |
| R10 CI time | the trim bench is one transient whose tester latches CODE onto the pins; faults not yet planted | bench times in the README; whole run | trim 56 s alone at tt (S; budget 60 s); whole signoff run 31 min on 8 cores in run C (planned 25): over, listed as plan_ci_time, see the README's bench times; no faults yet (listed) |
