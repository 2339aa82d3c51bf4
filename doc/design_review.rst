Review table
============

Findings R1 to R35 of the design review of the plan, of its first landing, of the landing of
the drawn core and of the landing of the start-up that acts on the loop ("Design review of the
plan"), cases 1 to 3 of the second review of the plan, and S1, from a review of the documented
figures. Severity: high (a binding row or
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
     - not met: the start-up now ends its injection once G has caught up with PB (K) or is high
       (XTG): 17 to 40 % on the 1 ms ramps and 25 to 77 % on the 10 us ramps (extracted core,
       the README's run D); on a 10 us ramp T reaches half of VDD and MS, unbounded without a
       reference, still pulls microamps at ff (three attempts, design
       notes, "Start-up that acts on the loop")
     - startup bench: startup_overshoot (0 and 70 C, both ramps, every corner); brownout bench:
       brownout_overshoot, brownout_overshoot_slow_return; listed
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
   * - R17
     - slow sag (ss, 0 C, 1.4 V, 1 ms fall to 0.6 V): VREF −16.5 % 6 ms after the return; the dip
       detector saw only fast falls
     - high
     - re-arm on the supply's absolute level: D rises once VDD < VSD + 2 VGS (the loop's
       headroom), at any rate of fall, empties G and NB, holds T low; on the return D clears and
       DB lifts T, so every return is a cold start
     - brownout bench: brownout_recovery (falls over 10 us, 1 ms and 10 ms, 10 us return) and
       brownout_recovery_slow_return (10 us fall, 1 ms return), every corner
   * - R18
     - 1.95 to 1.4 V in 1 us moved VREF by −4.5 %; no bench stepped the supply inside its range
     - medium
     - the re-arm's Y2 rides supply steps through CY, so it does not fire in range; the peak is
       recorded with its likely path (design notes)
     - step bench: step_no_restart and step_recovery (1.95-1.4-1.95 V and 1.8-1.55-1.8 V, 1 us
       edges, every corner); step_peak_pct printed
   * - R19
     - supply current known at 27 C only, and without the routed logic
     - medium
     - the supply bench holds the flow's routed netlist as kit cells with its power pins (clock
       tree and ties; no port buffers, R25); rows at tt, 70 C, 1.8 V and ff, 70 C, 1.95 V
     - supply bench: supply_current (tt, 27 C) and supply_current_hot (tt and ff, 70 C), test
       mode off, TEST undriven
   * - R20
     - TEST undriven: the comparator turns on and TRIM can hold a stale word
     - medium
     - a weak on-chip pull-down on TEST (four W=0.5 L=20 nfets in series, gates on VDD), as CLK
       has: at most 1.4 µA, 1.4 mV across the tester's 1 kΩ
     - supply bench with TEST undriven (1 TΩ of board leakage): supply_current, and the deck's
       test_v (TEST's level)
   * - R21
     - nothing tells the consumers when VREF is valid
     - medium
     - READY (leaf partrim_ready): low from power-up and while SU is high, high a settling time
       after SU falls (a PB copy into 2.3 pF, a weak inverter, a kit nor3), drawn and extracted;
       late after a re-arm's return: listed
     - startup, slowramp and brownout benches: ready_early and ready_late rows (every ramp, fall,
       return and sag level); partrim_core: core_ready_delay on the leaf alone; the planted
       fault ready_no_cap (the timer's capacitor left out) caught by ready_early
   * - R22
     - a start-up that injects whenever the loop's current is low brings back R15, and injects
       through a whole sag
     - high
     - the injection has no static pull-up; K (two PB units against MD, a G-driven copy of NR)
       ends it at a fixed fraction of IB; no injection while D holds VDD below the headroom
     - loop bench: su_threshold (K's threshold as a fraction of IB, every corner); the planted
       fault startup_decision_unit (one of K's units left out) caught by su_threshold
   * - R23
     - READY can't both track VREF within 1 % and ignore in-range steps
     - medium
     - READY means started and settled since the last power-up or re-arm; an in-range step and a
       change of the trim word leave it high (the datasheet says so)
     - step bench: ready_step (READY's lowest level over both step sequences, every corner)
   * - R24
     - READY's timer against the start-up's spread, fastest during the overshoot
     - medium
     - sized on the ramps' tail at every corner (READY never high before VREF settles: ready_early
       met on every ramp, 0.84 % worst at ss, 0 C, 1.4 V); at 70 C, and after a re-arm, where SU
       falls late and the timer runs on IB alone (about 2 ms), READY is late: ready_late missed,
       three attempts (design notes, "READY"), listed
     - startup bench: ready_early, ready_late; brownout bench: ready_late_brownout, _slow_return,
       _sag; slowramp bench: ready_late_slow, _300ms, _pause
   * - R25
     - the routed logic's port buffers, not hold on TEST and TRIM_PIN, set its leakage
     - medium
     - no port buffering (DONT_BUFFER_PORTS); a 1 us least budget on CMP and the outputs; hold
       false paths from TEST and TRIM_PIN; no dummy load in the clock tree: 50 buffer and delay
       cells down to 3 (the clock tree)
     - flow bench: flow_setup_slack, flow_hold_slack, flow_violations and its buffers figure;
       logic bench: logic_bench and logic_reset on the RTL and on the routed netlist
   * - R26
     - the macro's LVS and wiring as first planned can't close
     - medium
     - next phase
     - next phase
   * - R27
     - a sag that stops just below the re-arm level re-arms half-way: ss, 0 C to 0.93 V, VREF
       11 % low and within 1 % only 16 ms after the return; ff, 70 C to 0.70 V, 8.6 ms
     - high
     - the re-arm is a latch: a replica of the loop's headroom (an hvt diode matched to P1 over an
       lvt diode and an IB/4 sink) drops E below its NB copies once the loop has lost about 20 %
       of IB; D = not E, held by a sixteenth of IB more on E; D empties G and sets K, and falls
       when the replica, biased by the static injection, reads headroom again (release 0.06 to
       0.12 V above the re-arm level), DB's edge kicking T; a fast fall, which the replica's nA
       into E's wiring can't follow, re-arms through F: XDP from H lifts F, F empties E, and XFL
       (gate on VDD) holds F down inside the range; E, EN and EH drawn short beside the
       comparator (E 19 fF of wiring), so the release follows the supply's return within about
       0.5 ms at ss
     - brownout bench: brownout_recovery (10 us fall) and brownout_recovery_sag (10 ms fall to 0.70 to 1.00 V in 50 mV steps, 1 ms
       there, 1 ms return, every corner); design notes, "Start-up that holds at DC"
   * - R28
     - the start-up needs an edge: a 300 ms ramp at ss, 0 C leaves VREF at 0.030 V 30 ms after
       its end; a 1 s ramp, 168 ms
     - high
     - a static injection while K says not running: a pfet stack (gate at VSS) switched by KB into
       a diode, copied at 1/20 into PB, ended by K or a high G (XSG); K held high at zero current
       by an off lvt pfet; the capacitive kick stays for fast ramps (R31)
     - slowramp bench: startup_slow (300 ms and 1 s ramps, 0 and 70 C, every corner); loopk
       bench: su_zero_current (K at zero current)
   * - R29
     - the in-range step's dip (−4 %) was thought to be the loop's; SU rose to 0.27 V on the
       rising edge
     - medium
     - isolated by runs: the halving pair's upper drains on VDD kick VD and VCTAT, the loop
       does not carry it (design notes); a 1 pF MIM from VD to VSS would take it to 1.7 to 2.0 %
       (schematic), not applied, listed; SU's K input (XSBK) now two L=20 devices, off at the
       0.4 V that the edge couples into K
     - step bench: su_step (SU over VDD on both edges), step_peak_pct printed; pending
       step_peak_reduction
   * - R30
     - a 1 nA static budget for the start-up can't hold what was built
     - low
     - branches that scale with IB: K's two units, the replica (IB/4) and E's comparison
       (3/8 IB): under 2.7 IB; current that does not scale with IB: K's leaker, 0.06 nA at ff,
       70 C, and XDP's leakage from H through XFL, under 0.45 nA there (XDP at VSG = 0, 0.43 nA);
       the static injection flows only while K says not running
     - supply bench: supply_current; loop bench: su_threshold
   * - R31
     - a static path small enough for ff cannot carry the 2 ms at ss
     - medium
     - two paths: the kick (CT) for fast ramps and returns, the static injection for slow ones
     - startup bench: startup (locked 2 ms); slowramp bench: startup_slow
   * - R32
     - what gives "not running" at zero current
     - medium
     - K's leaker, an off lvt pfet (W=0.5 L=8), 3 % of two PB units at ff, 70 C
     - loopk bench: K with the open leaf held at 0, 5, 20 and 100 % of IB (figures);
       su_zero_current; su_threshold
   * - R33
     - a static injection can latch the loop high; a ramp that pauses at the release level
     - medium
     - the injection is a bounded copy (1/20 of a pfet stack's current, 0.1 to 3 nA) and a high G
       empties its diode (XSG); a pause below the release level re-arms, and the release on the
       way up follows the supply (D's inverter switching at E ~ 0.5 V, E drawn short)
     - slowramp bench: startup_pause (100 ms at 0.9 and 1.1 V, then 1 ms on; ss and tt, the ff
       runs not built and listed)
   * - R34
     - READY from the loop's state says nothing about the stages' headroom
     - medium
     - a supply flag in partrim_ready: a replica of the stages' top (pfet diode over nfet diode)
       on an NB sink, trips at 1.19 V (ss) and 1.08 V (tt), above the stages' floor and under
       1.4 V; it empties the timer and holds READY low; READY is specified only from 1.4 to 1.95 V
     - ready_early and ready_late judged while VDD is within 1.4 to 1.95 V; ready_early_sag and
       ready_late_sag over sags to 0.70 to 1.00 V, every corner
   * - R35
     - the locked start-up row holds at the corners but not over local mismatch
     - high
     - not met: three attempts at this start-up (design notes); listed in signoff/pending
     - startup bench: startup_mismatch (10 samples, ss, 0 C, 1 ms ramp)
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
   * - S1
     - TC, line and step figures read 3 ms after the ramp, while VREF still settles
     - medium
     - 12 ms runs, 10 ms step levels; refused if VREF moves over 20 uV (a level 65 uV) in 2 ms
     - drift_uv_max of tempco, line, step; pytest
