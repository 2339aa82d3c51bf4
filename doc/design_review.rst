Review table
============

Findings R1 to R16 of the design review of the plan and of its first landing ("Design review of
the plan"), and cases 1 to 3 of the second review of the plan. Severity: high (a binding row or
the trimmed accuracy fails), medium (a project row or a budget fails), low (time or upkeep). The
figures of each row named here are in the README's results table, with the run that made them;
a row still missed is in signoff/pending with its attempts.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 33 25

   * - ID
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R1
     - upper halving nfet's body at VSS: VCTAT ≈ 0.44·VD, TC 300 to 460 ppm/C after trim
     - high
     - both halves in isolated p-wells, body at source; upper drain on VDD
     - ctat bench: halving_ratio, zero_tc_level; tempco
   * - R2
     - 6 to 12 nA of stage current returned into VCTAT swamps the pair
     - high
     - NB sink (4 units) takes the stage currents out of VCTAT; pair fed from VDD
     - ctat bench: pair_margin, halving_ratio
   * - R3
     - comparator off: output floats near mid-rail, the kit gate draws µA
     - high
     - EN low opens every bias path and parks inner nodes and OUT at the rails
     - comp bench: comp_off_current; supply bench: supply_current with logic as kit cells
   * - R4
     - binary slices and a fixed half-slice round up to 3.24 mV off
     - high
     - 31 thermometer slices (one slice a step); TSRCH half-step slice on a device no bit resizes
     - codes bench: trim_step, trim_monotonic; stage bench: trim_step_mismatch
   * - R5
     - ±8 % and 0.5 % steps meet only at exactly 0.5 %
     - medium
     - the step wins (it carries the accuracy budget); the window falls where it must
     - codes bench: trim_step, trim_window (listed with R5's arithmetic after three attempts)
   * - R6
     - start-up residue at ff, 70 C multiplied by the loop moves VD
     - medium
     - stacked long-L start-up devices released by a detector, then at VGS = 0
     - startup bench: startup_residue; loop bench: bias_loop_gain
   * - R7
     - b4 decided before VREF settles on entering test mode
     - high
     - TEST low during the ramp; two-flop reset release; a wait for every trial
     - codes bench: decision_settling, search_error; comp bench: comp_decision; logic bench:
       logic_bench (TEST edges 1 and 5 ns from CLK edges, TEST dropped and raised, CLK stopped),
       logic_reset
   * - R8
     - a loop stuck at zero passes its own benches
     - high
     - measure/ refuses a run with final VREF outside 0.55 to 0.75 V, IDD under 3 nA, or drifting
     - pytest (make test): never-started and drifting cases of each transient bench
   * - R9
     - stage law taken as η·VT (steps 0.8× nominal), diode slope −2 mV/K
     - medium
     - slices sized from the simulated stage law (model/ptat_sizing.py)
     - stage bench: m per stage, step per code; model bench: m and trim step per stage, the model
       against the transistors' 32 codes (model_agreement)
   * - R10
     - 94 whole-circuit transients put CI at 25 to 40 min
     - low
     - trim is one transient; faults aim at short rows
     - README's bench times and the whole run's time
   * - R11
     - VDD dip to 0.6 V at ss, 0 C, 1.4 V: VREF 12 % low 7 ms after the return
     - high
     - a dip detector (node H holds the supply's level) empties G and NB and lifts T whenever VDD
       falls 0.2 V below H, so every return is a cold start
     - brownout bench: brownout_recovery (10 us and 1 ms returns, every corner); the failing case
       once at ss, 0 C, 1.4 V with res and cap low (design notes, "Crossings")
   * - R12
     - VREF peaks at +80 % (ff, 0 C, 10 us ramp); the sleep regulator follows
     - medium
     - none met: five attempts at bounding the injection (design notes) kept 17 to 25 % at ff and
       broke the ss start-up; PTAT stage 1's gate lags, so the stages' own start needs a change too
     - startup bench: startup_overshoot (0 and 70 C, both ramps, every corner), listed
   * - R13
     - pair at 0.90 nA (ss): ratio 0.4921 at 70 C, VREF bends 3.6 mV down above 50 C
     - medium
     - halving pair 2.3× wider (W=69 L=1 under 3 × W=115 L=1): 2 nA or more at every corner
     - ctat bench: halving_ratio (ratio at 70 C), pair current; tempco at every corner
   * - R14
     - longer waits outgrow the decks' windows and the CI budget
     - medium
     - sequence length from one Icarus run (build/logic/sequence.spice); decks' windows follow; 20 kHz
     - codes, trim, tempco decks; README's bench times; logic bench: the sequence's 145 clocks at
       20 kHz (logic_bench)
   * - R15
     - a static re-arm pull-up fights the detector at ff or is too weak at ss
     - high
     - re-arm from the dip detector (a supply event), not a static pull-up; its lvt devices L=2 so
       their leak into T stays under what MD sinks at ff, 70 C
     - brownout bench at ss and ff; startup_residue; supply_current
   * - R16
     - waits sized at tt leave b4 4.7 mV short at ss, 20 kHz
     - high
     - every trial's wait sized with τ at ss and 20 kHz; b4's also outwaits the start-up's tail
     - codes bench at 20 kHz: decision_settling, and with VTGT ±1.5 LSB: search_error_vtgt_above,
       search_error_vtgt_below, decision_settling_vtgt_above, decision_settling_vtgt_below;
       logic bench: every target over the range at τ of ss and 20 kHz (logic_bench); the
       trim-yield record's search with each trial's settling
   * - case 1
     - decisions two clocks after the trial at 20 kHz come before VREF settles
     - high
     - as R16: per-trial waits at the highest clock
     - as R16
   * - case 2
     - the halving pair fed from VD takes a corner-dependent share of the diode's current
     - medium
     - upper halving drain on VDD: the diode takes the whole feed at every corner
     - ctat bench: halving_ratio, zero_tc_level at every corner
   * - case 3
     - carry steps of binary slices (15 to 16) 0.74 % wide with slice mismatch
     - high
     - 31 thermometer slices, each code one slice more
     - codes bench: trim_step; stage bench: trim_step_mismatch
