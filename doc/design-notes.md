# Design notes

Each design failure met on the way, with its cause and fix. Figures are from
`signoff sim signoff/partrim.toml BENCH --corner NAME` of the bench and corner named beside them
(or from a copy of that bench's deck run directly in ngspice, where a note says so), run while
designing: on the schematic until the core was drawn, on the extracted core after, as each note
says. Figures of the whole configuration name the clean-clone CI run they come from.

## Measurement

- ngspice writes a vector made by `let vref = ...` into a raw file as `v(vref)` (a current as
  `i(idd)`, a vector without a type under its plain name). A reader keyed on the plain names
  found none of them. Fix: the raw reader also files each `v(NAME)` and `i(NAME)` under `NAME`
  when that is unambiguous.
- In a deck's `.control` block `>` is output redirection: `let code4 = v(c4) > 0.9` stored the
  analog voltage and wrote a file named `0.9`. Fix: compare with `gt` (or threshold in measure/,
  which reads logic vectors as high above half of vdd at the same sample).
- A settling time taken as "the end of the run" for a waveform still outside its band at the end
  could pass on a short run. Fix: settle_time returns infinity there and post refuses the run.
- The R8 drift test (0.65 mV over the final 0.5 ms) read the PSRR run's own ripple as drift: at
  the 25 dB limit the 100 Hz VREF ripple is 0.56 mV, up to 0.18 mV over 0.5 ms, more for a worse
  design, so a poor PSRR would have been refused instead of measured. Fix: on the psrr bench the
  drift test reads VREF with the fitted ripple removed.
- The supply bench's row figure idd_na (mean over the last 1 ms of 6 ms) and the every-bench
  idd_na (mean over the final 0.5 ms) share one name. Fix: the supply bench prints the 1 ms mean
  under that name.
- Entering test mode, the trim nets move from the pins' code to 0 bit by bit and can pass through
  16 for a few nanoseconds, which a plain "first change to 16" took for the first trial. Fix:
  changes within 5 us are one change, judged by the code they end at.
- Codes held too briefly on the codes bench bias every step with no sign of it. Fix: the bench
  prints code_unsettled_max_mv, the largest difference between the last two tenths of a code's
  hold.
- The tempco and line benches read VREF 3 ms after a 10 us ramp, and the step bench stepped at
  2.5 ms with 1.5 ms levels, while VREF still settled: at 3 ms it lay 0.59 mV (ff) to 1.47 mV
  (ss, 0 C, 1.4 V) above its value at 20 ms (line bench run to 20 ms), with a tail of about
  1.6 ms at ss, 0 C, and about 2 ms on the level after the 1.95 to 1.4 V step. The R8 drift test
  (0.65 mV over 0.3 to 0.5 ms) let it through. Fix: 12 ms runs, the first step at 12 ms and 10 ms
  levels, and settled_drift refuses a read where VREF moved by over 20 uV (65 uV on a step's
  level) in the 2 ms before it. Read settled, tempco_stretch and step_recovery miss (signoff/pending,
  run T).
- CI time (R10, plan 25 min): the whole clean-clone run took 39.5 min with ngspice's Sparse
  solver (13:52 UTC), 31.5 min with KLU in the transient benches (14:38 UTC, commit a12ba88) and
  30.8 min (15:15 UTC, f56d0e2); with the model, logic and flow benches and two more planted
  faults, 29.6 min (run C of the README, 17:01 UTC). Five benches' runs alone take 204
  core-minutes (trim, codes, tempco, startup, stage), 25.5 min of all 8 cores packed without a
  gap, so the plan's 25 min is not met.

## Comparator and logic

- Comparator, first cut (stage-2 pfet W=1 L=1 from X into an nfet sink): the input-referred trip sat
  at -1.1 to -1.3 mV at every corner, with no mismatch. Cause: stage 2 tripped with X 150 mV above
  the stage-1 balance point (its VSG at the sink current was not the load's), and stage 1's gain is
  only about 140. Making the stage-2 pfet weaker to match needed W=0.42 L=16, whose gate slowed X
  to 30 us. Fix: the sink copies a replica of the stage-2 pfet (1/4 of its W/L, gate on the mirror
  node D), so stage 2 trips where X = D at every corner; the trip came to 0.15 to 0.40 mV over the
  three corners (comp bench).
- Comparator decision time, first cut: 42 us for 1 mV after 10 mV the other way. Cause: X swung
  nearly rail to rail (up to VDD - 35 mV, down to the pair's triode edge) and a 1 mV overdrive
  gives only gm*1 mV, about 0.5 nA, to bring it back. Fix: two anti-parallel low-Vt nfets between X
  and D clamp X within about a threshold of D (they carry nothing at the trip point, X = D), a
  small stage-2 gate (W=0.42 L=8) and a x12 tail: 14 to 18 us over corners and 30 mismatch samples.
- Comparator bench: the figures of the first transient vanished after the second `tran` (the new
  plot became current, `$&name` found nothing). Fix: echo the first run's figures before the second.
- Logic: `check -assert` after `dfflibmap` reported every flip-flop output as undriven. Cause: the
  Liberty cells were unknown to Yosys, so it had no pin directions. Fix: `read_liberty -lib` of the
  same Liberty before synthesis (mk/logic.mk).
- Logic smoke bench: the first target (code 21 = 10101) and pin word (00101) read the same in
  either bit order, so they could not show the order of d_cosim's vectors. Fix: code 22 and pins
  00110, which differ when reversed.
- The Icarus bench that measures the search's length first stopped with a syntax error at its
  module line. Cause: `sequence` is a SystemVerilog keyword under -g2012. Fix: the module is
  seq_length (mk/seq_length.v).
- Search waits (decision_settling, 0.3 mV). Attempt 1 (8 clocks of wait, four a decision, CLK
  at 10 kHz): 1.11 mV at tt, 2.27 mV at ss (clean-clone CI run of 2026-12-25 07:19 UTC). Attempt 2: every trial its own wait, sized
  with VREF's time constant at ss, 0 C, 1.4 V (0.26 ms) at 20 kHz for 0.2 mV left of the trial's
  jump (b4 30, b3 26, b2 22, b1 18, b0 15 clocks): 0.41 to 0.52 mV at ss (codes bench, three
  VTGT), all of it at b4's decision, with b3 to b0 within 0.16 mV. Cause: VREF was still on the
  start-up's slow tail (about 1 ms; 1.7 mV high at 2 ms, when TEST rises) and not on the trial's
  step, which had settled by 3.2 ms. Attempt 3: b4 waits 48 clocks (2.4 ms at 20 kHz): 0.16 to
  0.28 mV at ss on the schematic (codes bench, ss_0C_1v40, VTGT 0.648 V and +-4.86 mV), but 0.203
  to 0.298 mV with the drawn core extracted and the resized slices (codes bench, ss_0C_1v40), again
  all at b4 (the extracted G node is slower). After: 0.119 mV, and 0.204 mV with VTGT offset, at
  ss (clean-clone CI runs of 14:38 and 15:15 UTC, the latter run C of the README). Fix: b4 waits 62 clocks (3.1 ms). The search takes 145 clocks
  (build/logic/sequence.spice, written by an Icarus run of the search), 7.25 ms at 20 kHz.

- Logic bench (benches/logic_tb.sv, logic_reset_tb.sv), both traps of the simulator, not of the
  logic: a reset flop of the search answers only an edge of TEST, so a bench that gives TEST a
  declaration initializer (no x-to-0 event) and no CLK edge leaves every output unknown; the reset
  test drives TEST low from an `initial` assignment, an x-to-0 edge, as a tester's pin does. And
  Icarus's `$isunknown` on a concatenation returned 1 for known values: the benches test each
  output with `===` against x and z instead.

## PTAT stages

- Stage bench, temperature: `option temp=T` followed by `reset` ran at the netlist's 27 C again
  (reset reloads the deck with its `.temp`), so the slope came out as if no temperature had changed.
  Fix: `reset` first, then `option temp=T`, then the analysis; the bench prints the slopes, and a
  zero would show it.
- Sizing on one L with slices 3 um wide: steps of exactly 3.24 mV at tt, 27 C, but 2.79 to 3.03 mV
  at ss, 0 C (8 % uneven) and a trend within each stage at 0 and 70 C. Cause: the kit's W-dependent
  terms (1/W terms of the binned model, the corner Vth shift that scales with 7/W) make a narrow
  slice weaker or stronger than the wide fixed part away from tt, 27 C. Fix: every stage device at
  least 7 um wide (one W bin): steps 3.20 to 3.25 mV at ss and ff, 27 C.
- With one L for upper and lower devices, each stage's dV had a 0 K intercept of 15 to 25 mV
  (68 mV in all, stage bench, tt), which would put V0 some 70 mV above 0.648 V and the TC near
  350 ppm/C after trim. Cause: not the ln law (its m is 1.04 to 1.09) but the model's Vth
  temperature terms, which differ with L. Fix: lower stacks of longer L (7.8, 7.8, 7.5 um) than the
  upper devices (3 um): 18 mV in all (9.1, 7.4, 1.6 mV); longer L gained little more.
- Plain nfet_01v8 switches (W=1 L=0.15) with the source at 0.75 V (stage 3, code 31, cold) drop
  3 mV at 0.3 nA at ss, 0 C, 1.4 V: the slice loses 13 %. Fix: nfet_01v8_lvt W=1 L=0.15, 0.26 mV.
- The TSRCH slice sized by W/L alone gave h = 2.5 mV, not 1.62: the long-L slice carries more
  per square than the L=3 device it sits across. Fix: L set from the bench's h (two of W=7.2
  L=11.9 in series): h = 1.59 to 1.61 mV over all codes at tt, 27 C.

## Bias and ctat

- Bias, first cut: the resistor-free loop with the self-cascode's diode device (NG) tied to VSS
  and its triode device (NR) sharing its gate. In weak inversion that pair fixes VR whatever the
  current, so the loop had no defined point: 4 to 9 pA and 150 %/V of line sensitivity (dc sweep,
  tt, 27 C). Cause: both devices of the "resistor" in weak inversion at nanoamps. Fix: NG's source
  on R (the self-cascode MOSFET of the current reference literature), K = 6: 0.75 nA, broken-loop
  sweep with a single crossing, loop gain 0.70 (loop bench).
- Bias, plain W=1 L=20 pfet mirror: 50 %/V line sensitivity of IB. Cause: DIBL of the copies whose
  drains move with VDD against the diode-connected reference. Fix: every pfet a self-cascode
  composite (W=1 L=20 under W=2 L=1) and a cascode on NK's drain: 0.4 to 0.7 %/V over corners.
- A 1.5-unit stage source drawn as one pfet W=1.5 L=20 carried 0.98 units, so the ctat sink and
  the stage sources differed by 0.38 nA and VCTAT/VD read 0.518. Cause: W=1.5 falls in another
  model bin than W=1. Fix: every copy is a whole number of identical unit instances (stage 3 takes
  two units; the sink 4 units).
- Halving pair as composites with a W=40 L=0.15 drain device: VCTAT/VD = 0.532. Cause: the kit's
  L=0.15 nfet has a higher threshold than L=1, so the "cascode" device was the weaker one (internal
  node 9 mV) and the upper half's 1.3 V of extra drain voltage moved its current 2.4x. Fix: drain
  devices 3 x W=50 L=1 over a W=30 L=1 source device: 0.9 mV of VGS for the 1.3 V (ratio
  0.5017 to 0.5046 over corners and 0 to 70 C).
- nfet W=0.42 L=20 stops every transient at ss ("timestep too small; initial timepoint"), at any
  circuit. Fix: W=0.5 for the long stacks (counts scaled by 0.5/0.42).
- The kit's p-well/n-diffusion diode, placed as a stand-in for the upper half's p-well to deep
  n-well junction, stopped the transient at the ramp ("timestep too small"). It is left out; the
  junction comes with the extraction.
- Start-up, first cut: a pfet injecting into NB could not start the loop: the cascode on NK has
  its gate on G, which stays at 0 until the mirror runs. Fix: pull PB down instead.
- Start-up released by an NB mirror discharging its timing node let go 50 us after the ramp, with
  the loop still at 7 % of its current, and the loop then crept up from weak inversion for 5 ms
  (G carries 5 pF of stack gates). Fix: a detector, a copy of NR on G, releases the injection only
  once G is near its final value: IB within 12 % at 0.5 ms, 1 % at 2 ms (tt, 27 C).
- A pull-up on that timing node from a PB copy latched the start-up on (G at 1.76 V, 570 nA):
  pulling PB down also raised the pull-up's own current above the detector's. Fix: no pull-up; the
  branch acts once per supply ramp and then sits at VGS = 0 (residue 0.02 pA at tt, 27 C).
- Device probes (@m...[id]) vanished after `reset` in the benches that run several transients.
  Cause: reset drops the save list. Fix: the save line follows each reset.

- Brown-out (design review R11, R15): at ss, 0 C, 1.4 V with res and cap low, VDD at 0.6 V for 1 ms
  and back over 1 ms left VREF 12 % low 7 ms after the return. Cause: the timing node T was lifted
  only by its capacitor on a ramp from 0 V; in the dip G sagged (0.69 to 0.56 V) but not to 0, so
  the detector MD still drained the 80 pA that a 1 ms return couples into T, and the loop crept up
  from 8 % of its current (a core-only deck, outside the benches: VREF 0.526 V and IDD 0.7 nA 3 ms
  after the return). A static pull-up on T can't serve both ss and ff (R15). Fix: a dip detector. H
  keeps the supply's level through an lvt pfet diode and 1 pF; once VDD falls about 0.2 V below it,
  D rises and empties G and NB (MD off: every return is a cold start) and an lvt pfet lifts T from
  H, so the injection runs on the return however slowly VDD comes back. First cuts: H behind a
  plain pfet diode sat 0.37 V under VDD at ss, 0 C and never fired at 0.6 V; H charged through a
  switch gated by D followed VDD down within the 10 us fall; short lvt devices leaked 16 nA at ff,
  70 C and held T at 0.47 V (start-up stuck on), so XDP and XDT are W=0.5 L=2. After (brownout
  bench, signoff sim, schematic): recover_ms 0.75 (10 us return) and 0.41 (1 ms) at ss_0C_1v40,
  0.60 and 0.06 at ff_70C_1v95, 0.60 and 0.12 at tt_27C_1v80, and 0.72 and 0.21 at the failing
  case's corner (ss, 0 C, 1.4 V, res and cap low, run once outside CI); start-up residue at most
  1.3e-4 nA (ff, 70 C; startup bench); supply current 11.43 nA and loop gain 0.705 (tt, 27 C,
  supply and loop benches).
- Start-up overshoot (R12), not met: VREF peaks 15.8 to 31.5 % over its final value at ss_0C_1v40,
  11.4 to 84.3 % at ff_70C_1v95 and 17.9 to 67.9 % at tt_27C_1v80, worst on the 10 us ramp at 0 C
  (startup bench, signoff sim, schematic; as before the dip detector). Cause, in part: T reaches
  0.52 VDD on a fast ramp and the stacked MS then pulls about 0.3 uA from PB; then the loop
  regenerates (NB leads G, which carries 5 pF) and G overshoots its final value by 0.2 V, decaying
  over a millisecond. Attempts (core-only deck, ff, 0 C, 10 us / ss, 0 C): (1) a stronger detector,
  MD 5, 2 or 1 devices instead of 19: +35, +27, +25 %, but the 1 ms ramp at ss then took 3.0 to 3.6
  ms (MD let go before G was up); (2) less injection, CT 0.05 or 0.03 pF: +20 and +17 %, the ss 10
  us start 3.7 ms or none; (3) a 20x pfet diode switched onto PB while T is high, so the copies see
  1/21 of MS: +23 %, ss 3.9 ms; (4) T clamped by a pfet diode (its |Vt| tracks MS's Vt): +25 %
  (W=0.5 L=1) with tt, 10 us 2.3 ms and ss, 1 ms 2.1 ms, or +49 % (L=4); (5) the switched diode
  (1/11 or 1/21) with CT 0.3 pF, so the injection lasts longer: +61 or +36 %, ss 1 ms 2.1 or 2.4
  ms. With only 11 nA of injection VREF still rose 17 % over its final value 3 ms after the ramp:
  stage 1's gate G1, fed by one PB unit into about 6 pF of stage gates, lags while stages 2 and 3
  push their currents down stage 1's lower stack, so X1 sits 0.13 V high (X1 0.555 V against 0.422
  V at 0.5 ms, G1 0.698 V against 0.717 V). A bound of 10 % needs the PTAT stages' start (G1 fed
  harder while T is high) as well as the injection.
- Start-up time at ss, 0 C, 1 ms ramp: 1.66 ms (startup bench, signoff sim; tt 1.31, ff 1.16),
  inside the 2 ms row but not the 1.6 ms that the extracted core's extra capacitance needs. Cause:
  the same G overshoot (0.89 V against 0.69 V, core-only deck) and its slow decay; the dip detector
  does not change this run. A larger CT (W=9 L=9, 0.16 pF) starts the loop earlier on the 1 ms ramp
  but settles no sooner: 1.67 ms (same run).

## Start-up that acts on the loop (R12, R17, R18, R22)

Figures here are from `signoff sim signoff/partrim.toml BENCH --corner NAME --schematic` (S,
schematic, before the bias leaf was redrawn) or from a core-only deck (partrim_core with the VREF
load, no logic) run the same way from a scratch configuration outside the project; each note names
which. The design that landed is described in cells/partrim_bias_loop.spice; this is how it got
there.

- The dip detector re-armed only on a fast fall (R17): on a 10 ms fall H followed VDD down through
  XDP into XDN, D never rose, and G sagged only to its equilibrium with the loop's few per cent, so
  the return crept up (brownout bench, tt, fall 1 ms: VREF 0.546 V just after the return, 0.638 V
  3.5 ms later). Fix: the re-arm acts on the supply's absolute level. Y2 sits one nfet VGS under
  VDD (a PB unit into a diode over half a unit from NB); XHO, gate Y2, holds D low while Y2 is over
  its own VGS, so D rises once VDD < VSD + 2 VGS, the loop's own headroom; XDP still lifts D from
  H at once on a fast fall, and a quarter PB unit (XDU) lifts it on a slow one while the loop still
  runs. CY lifts Y2 on the return and clears D; D's inverse DB lifts T through CT, so every
  return above the headroom is a cold start with the injection. First cuts: D pulled up only by a
  PB unit never fired on a fast dip (the loop dies first); XHO as W=2 L=1 held D on a slow fall at
  tt (Y2 0.41 V at VDD 0.9 V still sank more than XDP gave); a regenerative nfet from Y2 (gate D)
  latched the re-arm on after the return (D 1.16 V, G and NB held empty); half a PB unit on D fired
  it during the injection on a slow ramp (ss, 70 C, 1 ms: start-up 2.12 ms); W=0.5 L=20 for XHO and
  a quarter unit for XDU fire on every fall and not on the ramp.
- The decision (R22). Measured first (open leaf, PBM swept, core-only scratch deck): a G-driven
  copy of NR (MD, saturated) carries 3.5 PB units in weak inversion and 3.2 at the operating point,
  so MD against PB units does not tell a creeping loop from a running one (the creep is a
  quasi-equilibrium); it tells whether G has caught up with the PB current. That is what ends the
  injection: K, two PB units against MD, falls once G's drive reaches 2/3.2 of what the PB current
  would hold, 0.620 to 0.621 of IB at every corner (loop bench, su_threshold_frac, S). A PB-unit
  pull-up on T itself latched the start-up on (tt, core-only deck: PB 0.19 V, 5.7 uA, G 1.7 V):
  with PB pulled hard the units' square law outgrows MD, which saturates once G reaches VDD. So T
  has no static pull-up at all: CT lifts it, and K (through KB) or a high G (XTG) empties it.
- XTG, the G-driven path that empties T, sets how long the injection lasts on a slow ramp: with
  4 devices in series the 1 ms ramp at ss settled in 1.97 ms at 0 C (1.08 ms at 70 C), with 12 in
  1.32 ms at 0 C but 2.18 ms at 70 C, with 8 in 1.25 and 1.94 ms, with 6 in 1.40 and 1.71 ms
  (startup, ss_0C_1v40, S). 6 landed.
- Three attempts at a bounded injection, counted afresh for this start-up (row startup_overshoot,
  and brownout_overshoot with the 10 us return): (1) T clamped by a diode-connected nfet with MS
  its mirror, so the injection is a multiple of T's surplus current: T's charge went into MS's
  gates and the clamp, PB moved 30 mV and the loop never started at any corner (core-only deck,
  10 us ramp; also with MS three times the clamp, and with the clamp W=0.5 L=4 and MS W=1 L=2);
  (2) T limited by two diode-connected nfets (W=0.5 L=1): they do not conduct before 0.9 V, T
  still reached 0.97 V at ff, 0 C and VREF peaked 89 % over (core-only deck); (3) the landed design,
  where the injection ends once G has caught up (K) or is high (XTG): on the 1 ms ramp the peak
  falls to 2.1 % (ss, 70 C) to 26 % (ff, 0 C), but on a 10 us ramp T reaches half of VDD and MS
  pulls PB to a few hundred mV, 23 % (ss, 70 C) to 77 % (ff, 0 C) over (startup, S). Cause: MS's
  current at T = VDD/2 spreads from tens of nA at ss to microamps at ff, and nothing without a
  reference bounds it; the stage gates (stage 1's G1, about 9 pF fed by one unit) then overshoot
  and come back over a millisecond (G1 0.769 V against 0.735 V, ss, 0 C, 1 ms ramp). The row stays
  listed with the best figures in signoff/pending.
- SU is K or D: high from power-up and while re-armed, low once K decides. A band above G's final
  value cannot be read from the loop's currents, since in equilibrium they all scale with IB (the
  measurement above); SU therefore falls at the band's lower edge (su_fall_ms, loop bench: 0.06
  ms at tt, 0.58 ms at ss, S), before the overshoot has died. Listed in signoff/pending.
- In-range steps (R18): no restart at any corner (step bench, vref_min_pct 97.4 % at worst, S).
  The peak deviation is 2.5 to 2.6 % below the settled value on the 1.95 to 1.4 V edge and under
  1 % on 1.8 to 1.55 V, back within 1 % in 0.15 to 0.19 ms; the same bench on the design before
  this change gave 4.0 to 4.3 % (S). Its cause is not isolated by a run: VREF falls on the falling
  edge and recovers with about the stages' settling time (0.2 ms, "Whole circuit at typical"), so
  the PTAT stage gates, which the PB-unit sources feed at nanoamps, are the likely path; the old
  design's XDT also lifted T on a 0.2 V fall. Not reduced further here (listed).
- The step bench's sequence is a parameter `seq` (hi, mid): signoff writes a string parameter into
  the deck literally (`.param seq=hi`), which ngspice reads as the name of another parameter. Fix:
  the deck defines `.param hi=1 mid=2` and selects the levels with `{seq==hi ? ... : ...}`; any other
  value stops ngspice with an error.
- A sustained pull-up on T while K says "not running" (four W=0.5 L=20 pfets, gate KB), so that a
  return that does not re-arm also injects, met brownout_recovery_slow_return at ff (0.06 ms) but
  slowed the 1 ms ramp at ss to 1.93 to 2.06 ms with XTG of 4 or 6 devices and the pull-up of 4 or
  8 (startup, ss_0C_1v40, S); not landed.
- The brownout bench runs 12 transients and the step bench 6 (10 us print step).
- Bias leaf redrawn (layout/partrim_core.tcl): the decision's PB units in the mirror row, MD and
  XTG in the band on the G line, the new capacitors in the column; 11,197 um2 against 7,831. First
  DRC: metal1 spacing 0.135 um between two connections of net D (from XTD's gate and XDUC's
  drain); fix: D rises from XSBD's gate. Then DRC clean and LVS matched (signoff run
  signoff/partrim_core.toml).
- The drawn leaf, extracted (E: `signoff sim signoff/partrim.toml BENCH --corner NAME`), missed
  what the schematic met. (1) ff, 70 C, 10 us dip: Y2 fell only 0.71 V for VDD's 1.35 V (its wiring
  to VSS and NB against CY's 0.1 pF), XHO stayed on and H emptied into it; D never rose and the
  return crept (still moving at the run's end). Fix: CY 14 x 14 (0.4 pF). (2) tt, 10 ms fall: D
  reached 0.21 V, too little for XRG; fix: XHO as two L=20 in series, so it is off sooner as Y2
  falls (a W=0.5 L=40 device has no model bin in the kit: "could not find a valid modelname").
  D then reached 0.36 V and G fell to 0.17 V, but on the return K was still low (nothing held it
  up through the dip), KB held T low and the kick from DB gave T only 0.18 V; the return crept.
  Fix: XKD, a pfet from VDD to K gated by DB, so a re-arm sets K and the return injects. After:
  brownout_recovery 0.54 to 1.54 ms (ss, 10 ms fall the longest) and the slow return 0 to 0.32 ms
  at every corner, step_no_restart 95.6 % at worst (E). The area grew to 12,766 um2 (one more
  channel track, the larger CY).
- With this start-up the first search decision (b4, 3.2 ms after TEST rises) met the start-up's
  slower tail at ss: decision_settling_vtgt_above and _below 0.338 and 0.336 mV (codes bench,
  ss_0C_1v40, E, TEST at 2 ms; limit 0.3 mV). TEST at 2.5 ms gave 0.277 mV, at 3 ms 0.234 mV (same
  bench, `--at t_test=...`). Fix: the tester holds TEST low 3 ms after VDD is up (trim, codes and
  tempco decks, the tester sequence).
- The model bench's operating points, chained over the codes from the nodesets of a settled
  transient, lost one mismatch sample at ss to the dead state (sample 9, code 31: VREF 0.0496 V;
  clean-clone run of 3417a98, model bench, ss_0C_1v40): ngspice's Newton did not converge from
  the nodesets within its 100 iterations at that code and fell back to stepping, which finds the
  start-up's zero-current state, a DC solution as valid as the running one. Fix: `.option itl1=1000`
  in the model's deck; that sample then gives 0.6899 V at code 31, and model_agreement 0.76, 0.38,
  0.57 mV at tt, ss, ff (signoff sim model, extracted core).
- R17's failing case itself (ss, 0 C, 1.4 V with res and cap low, VDD falling to 0.6 V over 1 ms,
  1 ms there, back over 1 ms), once outside CI on the extracted core from a scratch copy of the
  configuration with that corner added: VREF within 1 % 1.44 ms after the return (peak 15.2 % over).
- The brownout run ends 5 ms after the return (3.5 ms before): at ss after a 10 ms fall VREF is
  within 1 % 1.5 ms after the return but still creeps 0.9 mV a 0.5 ms at 3.5 ms, which the final
  window's guard refused.

## Start-up that holds at DC (R27 to R35)

Figures here are from `signoff sim signoff/partrim.toml BENCH --corner NAME` with `--schematic`
(S) or on the extracted core after the bias leaf was redrawn (E), or from a bias-only scratch deck
(partrim_bias with 60 fF on PB and 30 fF on NB, outside the project: B), as each note says. A
triangle is VDD from the corner's level down to 0.6 V over 50 ms and back over 50 ms (B); a sag
is the brownout bench's 10 ms fall, 1 ms at the level and 1 ms return. The design that landed is
in cells/partrim_bias_loop.spice.

- What holds K high at zero current, and what the static injection can be made of, measured on
  the kit's devices (op, VGS = 0, |VDS| = VDD): an off pfet_01v8 W=1 L=0.15 carries under 1 pA at
  ss, 0 C, 320 pA at tt and 28 nA at ff, 70 C; an lvt W=1 L=1 0.15 pA, 27 pA and 3.1 nA. A leaker
  spreads a thousandfold, so it can only hold K (pA against nA once running), never set a
  start-up current. ngspice's gmin (1e-12 S on every junction) is itself a 1.4 pA leaker at
  1.4 V. The static injection is therefore a strong-inversion current: a pfet stack with its gate
  at VSS, copied at 1/20 into PB (XPU, XSC, XMSS), spreading only with (VDD - Vt)^2.
- Static injection alone, no capacitive kick (B, VDD at 1.4, 1.8, 1.95 V from 0 in 10 us):
  the loop reaches 99 % of IB in 8.9 ms at ss, 0.35 ms at tt and 0.21 ms at ff; with an ideal 100 pA
  injection held until K falls, 25.6 ms at ss; with 10 pA, not in 50 ms. The injection acts while
  G lags, so K decides only once the loop has caught up, not at the low fraction a leaker would set.
- The old re-arm stops half-way, reproduced (B, sag at ss): D peaks at 0.46 to 0.48 V at 0.85 to
  0.95 V and IB is back within 1 % only 8.8 to 9.0 ms after the return (1.0 V: 0.16 ms). On a
  triangle its Y2 detector never re-arms at tt (D peaks at 0.19 V down to 0.6 V) and re-arms at
  ss only through H. Cause: its pull-up (a quarter PB unit) dies with the loop it watches, and a
  partial D empties G part-way (XRG), which takes the rest of the loop's current.
- First latch (a pfet from VDD to D gated by DB, 2 x L=20): bistable inside the range, since that
  pfet (80 nA at ss, 1.4 V) outruns XHO (20 nA); D flipped high during a static start at ss and
  held the loop dead (B). A ten-stack latch no longer flipped but could not hold D at ss below
  0.9 V, where a regular pfet is off.
- A PB-level detector (an lvt nfet with its gate on PB against a quarter unit): re-armed at
  1.07 V at ss and 0.93 V at tt, never at ff, 70 C (the lvt threshold moves 0.2 V over the corners
  while the loop's floor stays at PB ~ 0.1 V), and released below its arm level at tt (B).
- The replica (landed): an hvt diode whose VSG matches P1's within 5 mV (ss, tt, ff), over an lvt
  diode (0.22, 0.16 and 0.08 V at IB/4, ss, tt, ff) and an IB/4 sink: it loses its current
  before the loop does. E compares two copies of it with 3/8 IB of NB copies. Without the lvt
  diode E went low only at 0.74 V at tt, the loop long gone; with it (and comparing at 75 % of
  the replica's current) D re-arms at 1.146, 1.016 and 0.840 V at ss, tt, ff, with IB at about
  80 % (B, triangle). Re-arming only a running loop (XENK, gate KB) keeps the start's own kick,
  which also starves the replica, from re-arming it.
- Release and hysteresis: while re-armed, the static injection biases the replica, so the release
  level follows that current. With a ten-stack lvt XPU it released at 1.395 V at ss (too close to
  1.4 V); with a regular ten-stack at 1.27 V, but the return's release came 0.7 ms after the 1 ms
  return at ss, 0.9 V (E rises with the weak bias) and IB was back within 1 % 4.7 ms later (B);
  with a twenty-stack lvt XPU (landed) 1.25, 1.14 and 0.90 V at ss, tt, ff, and a sixteenth of IB
  more on E while re-armed (XENH) keeps the hysteresis positive at every corner (B).
- The static switch on KB: with XPU's gates themselves on KB (ten pfet gates, ~0.9 pF coupled to
  VDD), KB rose with a 10 us ramp, XTK emptied T and the kick reached 0.53 V instead of 0.89 V:
  the loop took 3 ms at ss instead of 16 us (B). Fix: the stack's gates at VSS and one small
  switch XPUS on KB.
- The G-high cut XSG: four in series cut the injection only far above G's final value, so at tt
  the injection outlasted the kick and the 1 ms ramp took 2.05 ms (S); one device cuts it near
  G's final value (tt 1.41 ms, S).
- SU on the rising edge of the 1.95-1.4-1.95 V step at ff, 70 C reached VDD (S): the edge lifts K
  by 0.38 V through XCK, enough for a W=1 L=2 nfet (XSBK) to pull SUB down at ff. Fix: XSBK as two
  W=0.5 L=20 in series: SU under 0.2 % of VDD.
- K's leaker: an off pfet_01v8 W=1 L=0.5 left K at 0.52 to 0.62 of VDD at zero current (the
  junctions' gmin decides; loopk bench, S); an off lvt W=0.5 L=8 (0.06 nA at ff, 70 C, 3 % of two
  units) holds it at 0.99 of VDD at ff, 0.57 at tt and 0.62 at ss, where KB's nfet is on in all
  three. su_threshold moves from 0.621 to 0.640 at ff. Read at 5.9 ms of a transient, K at zero
  current on the extracted leaf was 0.49 of VDD at tt (the clean-clone run of the start-up that
  holds at DC): not a level but K still drifting from where XCK left it, at pA into 0.2 pF; at ff,
  70 C that held leaf alone took the loopk run past 21 min. Read at the operating point instead,
  the held leaf on its own supply (then unpowered for the transient): 1.00, 1.00 and 0.999 of VDD
  at ss, tt and ff (X), the run 50 to 160 s.
- Loop bench: the new latch states made the operating point fall back to a transient op at tt,
  which gave IB 8 nA and a gain of 3e-5 (S). Fix: nodesets for K, KB, D, DB, E, TS, T, G, NB and Q
  and itl1 = 1000. Held copies of the leaf in the same deck (K at 5, 20, 100 % of IB) broke that
  operating point again (every corner), so K is read on its own transient bench, loopk. On the
  extracted leaf at tt it fell back again (IB 7.95 nA, su_threshold 1.06; clean-clone run): with
  nodesets on H, F, EN, EH, Q1, R, CB, SUB, SU and PUS as well, IB 0.754 nA against 0.774 nA from
  the closed cell's transient, su_threshold 0.622 (X).
- R29, the in-range step's dip, isolated by runs on a copy of the step deck with nodes held by an
  ideal sample-and-hold from 20 us before the 1.95 to 1.4 V edge (S, seq=hi; VREF's dip in % of
  its settled value, tt / ss / ff): as is 2.51 / 2.59 / 2.39; G held 2.60 / 2.69 / 2.49; PB held
  2.65 / 2.80 / 2.52; NB held 2.61 / 2.65 / 2.49; VD held 1.11 / 1.40 / 0.88; VCTAT held 0.48 /
  0.44 / 0.52; the halving pair's drains on a steady 1.95 V 0.36 / 0.28 / 0.43; that and the
  trim gates held 0.00 / 0 / 0.04. Cause: the halving pair's upper drain devices (three W=115
  L=1, drains on VDD) couple the fall into VD through their overlap and into VCTAT through their
  drain junctions in the upper p-well, whose body is VCTAT; only the diode's two feed units
  recharge VD, over about 50 us; the trim switch gates on VDD add 0.3 points. The bias loop does
  not carry it: holding G, PB and NB deepens the dip by 0.1 to 0.2 points. G's own dip is an
  unrelated kick of K through XCK, gone in 40 us. On the extracted core the upper p-well over the
  deep n-well at VDD adds 116 fF from VCTAT to VDD (3.8 to 3.9 % in all). Cheapest reduction
  found, not applied (it needs the ctat redrawn): 1 pF of MIM from VD to VSS, 1.83 / 1.99 /
  1.67 % (S), 2.7 to 3.0 % extracted, startup at ss 1.690 against 1.686 ms, loop gain unchanged.
- Fast dips, with the H path (XDH, XCH, XDP) taken out as the replica seemed to cover every fall:
  VDD to 0.6 V over 10 us at ss, 0 C left the reference dead after a 10 us return (supply current
  2.55 nA at the run's end; X), and the 1 ms return at tt still moving 5 ms later. Cause: the
  replica's comparison is nA into E's 0.13 pF (94 fF of it wiring, X), so E fell only to 0.41 V
  in the 1 ms at 0.6 V and D never rose; G sagged to 0.56 V and the return crept with K low.
  Fix: H, XCH and XDP back as before, lifting D from H on a fast fall into the new latch:
  1.05 ms (ss, 10 us return), 0.09 ms (tt, 1 ms return), 0.60 ms (ff) (S).
- The same fast dips on the extracted core (clean-clone run of that fix): at ss, 0 C the reference
  did not come back after the 10 us return (2.5 nA at the run's end), and at tt after the 1 ms
  return VREF still moved 2.5 mV in the last 0.5 ms. Cause: on the schematic E had followed the
  supply down and the sinks emptied it in 0.5 ms, so D re-armed through the replica, not through
  XDP; on the extracted leaf E carries 97 fF of wiring (12.7 fF of it to SU) and EN 41 fF, E stayed
  0.25 V above the 0.6 V supply, and XDIN with its gate there (~10 uA) held D against XDP, whose
  VSG of 0.5 V, falling as H drains, gives 6 nA at ss, 0 C. A larger XCE (10 x 10) left E at
  0.72 V and XDIN as L=20 still won (X, netlist edited). Fix: XDP lifts a small node F instead,
  and F empties E through XEF (W=0.5 L=4, pA when off against E's IB/2); XFL (W=0.5 L=20, gate on
  VDD) holds F down inside the range: 1.4 uA at VDD = 1.4 V against XDP's 0.33 uA at ff, 70 C on
  the 1.95 to 1.4 V step's edge, 8.5 nA at 0.6 V against XDP's 130 nA at ss, 0 C on a dip. A
  fall slower than XFL's current over XCH's 1 pF (under 0.5 V/us) is left to the replica. The
  E track moved off SU (1.4 fF). Extracted, 10 us fall to 0.6 V: 1.56 / 0.78 / 0.94 ms after the
  10 us return and 1.59 / 0.67 / 0.58 ms after the 1 ms return (ss / tt / ff, X).
- The release after a re-arm, and startup_pause (X: the extracted core; "X, edited" the extracted
  leaf's netlist with a device changed by hand; figures at ss, 0 C, 1.4 V). With the fast-dip node
  F and E's track moved off SU, the 10 ms sags to 0.85 to 1.0 V came back only after more than
  3 ms (VREF still moving at the run's end, X, edited) and the 0.9 V pause took 2.29 ms (X). Cause:
  while re-armed, E rises with the comparison's net IB/16 (IB/2 from the replica's copies against
  3/8 IB and the IB/16 of hysteresis) into E, EN and EH joined, about 0.22 pF of mostly wiring:
  0.17 V/ms, so D = not E (switching at E = 0.67 V) released 1.7 ms after the supply was back.
  The landed design of the previous run passed the sags only because SU coupled 12.7 fF into E:
  K rising in the sag lifted E, D never set, and K's static injection restarted the loop inside
  the sag (0.17 ms with that capacitor put back, X, edited), so the all-or-nothing re-arm was not
  what those runs measured. Attempt 1, D's inverter with a low threshold (XDIN an lvt W=1 L=1,
  XDIP an lvt W=0.5 L=8; E switches D at 0.51 V at 1.4 V, 0.24 V at 0.6 V, ss): pause 1.69 / 1.53
  ms (0.9 / 1.1 V, X); sags 1.53 to 2.09 ms (X, edited). Attempt 2, with it XCE 8 x 8, so E
  follows half a return's rise: sags 1.67 to 2.05 ms, but the 1 ms fall to 0.6 V no longer re-armed
  (E reached only 0.27 V at 0.6 V) and the reference stayed at 0.54 V (X). Attempt 3, the cause
  itself: E, EN and EH redrawn short, each on a local metal3 strap beside the comparator's devices
  (which now sit together) instead of a spine at the leaf's edge, XCE beside E's strap: wiring on E
  101 to 19 fF, EN 42 to 6 fF, EH 60 to 6 fF (extracted), leaf 15,840 um2. With attempt 1's
  inverter: sags 0.95 to 1.19 ms, the 10 us, 1 ms and 10 ms falls 0.85 / 0.84 / 1.10 ms, the pause
  1.01 / 0.90 ms (0.9 / 1.1 V), overshoot after a return 4.7 to 8.5 % (X). Landed; every corner
  in run E (README): sags 0.07 to 1.19 ms, falls 0.72 to 1.10 ms, pauses 0.06 to 1.01 ms.
- The step bench's board tied TRIM_PIN to VDD from the start, so a pin crossed the logic's
  threshold on the 10 us ramp, and at ff, seq=mid ngspice backed up its step past Icarus's event
  ("time reversal ... in Icarus Shim VPI", X): the pins now stand at the first level before VDD
  ramps and follow VDD after it, as in the other benches.
- The planted fault startup_decision_unit stopped applying after E's straps were redrawn (the
  clean-clone run of 502b485 ended SIGNOFF FAIL on it: one of its two hunks had the old spine list
  as context). Fix: the patch made again against the current script; su_threshold 0.312 with it
  at tt (X), caught in run E.
- Simulation time at 70 C: slow events at 70 C (a 300 ms ramp, a pause, a 10 ms sag at ff) run
  at sub-microsecond steps for minutes at a few hundred millivolts of supply; a 3 ms piece of the
  300 ms ramp at tt, 70 C took 65 s on the extracted core. Neither gear integration, trtol,
  reltol, itl4, rshunt nor the Sparse solver changed the count of points. The whole circuit with
  the search in d_cosim stalled as well with the earlier bias leaf on a 30 ms ramp at ss, 70 C,
  and ran without the search; the slow-ramp bench therefore holds the core alone, with its slice
  gates on the supply at code 16 (TEST low leaves the logic static). The 300 ms ramp at 70 C and
  the pause runs at ff stay listed as not built.
- startup_mismatch (R35), ss, 0 C, 1.4 V, 1 ms ramp, 10 samples: the landed design 1.53 to
  2.39 ms (E), two samples over 2 ms; the slow tail is G's overshoot after the kick (0.81 V against
  0.69 V at 1.0 ms), decaying through the loop over a millisecond. Attempts on copies (S, same
  samples): CT 5 x 5 (0.05 pF) 1.56 to 2.10 ms, nominal 1.71 ms; MS as four L=20 in series 2.10 to
  2.58 ms, nominal 2.36 ms. Listed with these attempts.
- startup_overshoot and the brownout overshoot rows, counted afresh with this injection: the
  landed design 18.4 to 77.3 % (startup, E; worst ff, 10 us, 0 C); MS four in series 15.2 % at ss,
  1 ms, 0 C (S) but 2.36 ms there, against the locked 2 ms; CT 5 x 5 21.2 % there (S). Cause as
  before: the kick's current at T ~ VDD/2 has no reference to bound it, and G and the stage gates
  overshoot after it. Listed; the locked 2 ms wins.

## READY (R21, R23, R24, R34)

Figures here are from copies of the startup and brownout benches' run folders of run E with the
ready leaf's schematic added (the core extracted), run directly in ngspice (R), from a scratch deck
of the core alone with VDD from the corner's level down to 0.9 V over 40 ms and back (H), and from
`signoff sim signoff/partrim_core.toml core_ready` on the leaf alone (L), as each note says. The
design that landed is in cells/partrim_ready.spice; the whole configuration's figures are run F's.

- The stages' own floor, VDD where VREF leaves 1 % on a slow fall with the loop running (H):
  1.12 V at ss, 0 C; 1.07 V at tt; 1.00 V at ff, 70 C. The loop re-arms (D) at 1.10, 1.00 and
  0.84 V, so sags to 0.85 to 1.00 V at ff do not re-arm, and a READY that falls only with SU
  would stay high through them (R34).
- After SU falls, VREF still needs 0.34 to 1.18 ms to enter 1 % on a ramp (ss, 1 ms, 0 C, ten
  mismatch samples), 0.56 to 0.78 ms at the corners (R): the loop's current overshoots and decays
  through G. On a re-arm's return SU falls 0.2 ms (tt) to 1.5 ms (ss) after VREF is back within
  1 %: K waits for G's approach from below while the static injection holds PB near its value
  (su_band_high_side).
- Timer attempt 1: a quarter PB unit (two W=0.5 L=20 in series) into 0.24 pF, a weak inverter
  and a kit nor3: READY 0.33 ms after SU at ff, 10 us, 0 C, with VREF 1.7 % high (R). Cause: on a
  ramp IB is up to 2.6 times its final value when SU falls, and a timer fed from PB runs that
  much faster (R24).
- Timer attempt 2: 0.65 pF: READY 0.29 ms early at tt, 10 us, 0 C (ready_early 1.35 %); late
  0.55 to 1.37 ms on brown-out returns at tt and ff (R). The leaf's eight W=0.5 L=20 gates on PB
  (flag and timer, 0.7 pF) also slowed the start: ss, 1 ms, 0 C 1.89 to 2.07 ms, over the locked
  2 ms (R). Fix: one 10 um2 gate on PB for the timer, the flag from NB.
- Timer attempt 3, as built: XTP (W=0.5 L=20, about 1.1 IB: the narrow pfet gives more per
  width, L) into 2.3 pF: on the ramps at 0 C READY 0.11 to 0.93 ms after VREF settles, never
  early (R); in run F, the leaf extracted, 0.20 to 1.75 ms over all twelve ramps, six over 1 ms at
  70 C and at ff, 1 ms, where the tail is shorter; 1.4 to 3.2 ms late after a re-arm's return,
  where the timer runs on IB itself (L: 2.0 to 2.2 ms from SU's fall). A timer fed from the loop can't be both quick after a return and
  safe on a ramp while SU falls on the overshoot's lower edge; listed.
- Supply flag attempt 1: an hvt PB copy (W=0.5 L=4) into the replica held LV high at ss, 1.4 V:
  the copy carries picoamperes at ss, 0 C, and the stack's junctions, modelled once the devices'
  areas are given, win (R: READY never rose). Attempt 2: a quarter-unit replica of W=0.5 L=8
  devices with two nfet diodes needed 1.67 V at ss (H); two nfet diodes, one lvt, tripped at
  1.41 V at ss (H). As built: a pfet diode and one nfet diode, W=1 L=16, on an IB/4 NB sink; LOK
  falls at 1.19 V and rises at 1.25 V at ss, 1.08 and 1.11 V at tt (H), above the stages' floor
  and 0.15 V under 1.4 V at ss.
- LOK slews on IB/8: 36 fF of its first wiring made the leaf's delay 25 % longer at ss than the
  schematic's (L). Fix: its devices at the rows' ends beside its spine, 14 fF.
- The supply flag at ff, 70 C falls at 0.92 V (H), under the sags to 0.95 and 1.00 V, which don't
  re-arm the loop either; their 1 ms return lifts VREF 1.3 % with READY high (run F). Raising the
  flag there raises it at ss: an lvt nfet diode added to the stack, 1.05 V at ff but 1.48 V at
  ss, over the 1.4 V supply; the nfet diode at W=0.5, +0.02 V at ff; the pfet diode at W=0.5,
  -0.01 V (H). The replica's two diodes spread 0.27 V from ss, 0 C to ff, 70 C against the stages'
  0.12 V. Listed with ready_early_sag.
- XCT as one 34 x 34 MIM: the kit's generator makes 30 um a side at most and drew 30 x 30, which
  LVS caught. Fix: two 30 x 19.27 parts in parallel in the schematic and the drawing.

## Whole circuit at typical

- Trim slices 8, 16 and 24 never switched: their switch gates were the nets T8, T16 and T24,
  which no decoder output drives (the decoder's outputs for those slices are H1, TRIM4 and H3
  themselves). The lines had been typed in from model/ptat_sizing.py's own fixture, where every
  slice gate is a source T1..T31. Codes 7 and 8 (15 and 16, 23 and 24) gave the same VREF, the
  step after each was 3.5 mV and the window 7.44 % (stage bench, tt, 27 C, printed code by code).
  Fix: the three switches' gates on H1, TRIM4 and H3.
- Bench pins from B-sources written `V = {expr}*v(VDD)` with expr = floor(code/16) -
  2*floor(code/32): the braces are pasted into the expression without parentheses, so the
  source computed floor(...) - 2*floor(...)*v(VDD), and TRIM_PIN4 sat at 1.0 V. The logic's
  input mux at mid-rail drew 360 nA in the supply bench (found in a copy of that bench's deck, run directly in ngspice with each kit
  cell on its own supply source). Fix: `V = ({expr})*v(VDD)`.
- d_cosim's Icarus runs once per ngspice process: after `reset` the next transient printed "This
  VVP simulation has already run and can not be reused" and ran with no logic inputs or outputs.
  The line and tempco benches (a transient per supply, per temperature) came out wrong that way.
  Fix: benches/steps.py runs such a bench's deck once per step, each a fresh ngspice with the same
  header and netlist (so the same mismatch sample), then measures the raw files.
- Codes bench, first cut: the pin pulses fell back to code 0 in the run's last 0.3 ms, and the
  final-window guard refused the run (82 mV of drift). Fix: every pin bit held high from the last
  code to the end.
- VREF settles with a time constant near 0.2 ms at tt, 27 C (a b4 trial rises 47 mV; 29, 19,
  11, 6 mV short at 0.1 ms intervals): the upper devices and lower stacks of each stage put some
  pF of gate on nodes fed by 0.75 to 1.5 nA. Holding each code 0.3 ms on the codes bench gave
  steps of 0.27 to 3.75 mV; the codes are held 1 ms each now (steps 3.17 to 3.31 mV).
- Decision settling (row decision_settling, 0.3 mV), attempt 1: four clocks a decision (0.4 ms
  at 10 kHz) left the b4 decision 3.7 mV short of its settled value, 14.4 mV at 20 kHz (codes
  bench, tt). Attempt 2: the search register leaves reset holding b4's trial, so the 47 mV step
  settles through the 8 clocks of wait: 1.1 mV at 10 kHz (now the b3 decision), 3.9 mV at
  20 kHz. Still open and listed in signoff/pending; the search still finds the best code at both
  clocks. The third attempt must make VREF faster (stage current against its gate area, shorter
  L where V0 allows) or give each decision more clocks.
- Trim bench over mismatch, first run: in 9 of 30 samples the tester's latch took CODE as 0 and
  post refused the run (TRIM_PIN held 0, not the found code). Cause: the logic sets CODE and DONE
  on the same clock edge, and the tester model clocked its latches on DONE's rise itself, so a
  CODE bit rising a few ns after DONE was missed. Fix: the tester strobes CODE 10 us after DONE
  rises (as a tester reads a result after its flag): 30 of 30 samples trimmed at tt.
- Start-up at ff, 70 C, 1 ms ramp: "time reversal ... in Icarus Shim VPI" voided the run. A pin
  tied to VDD crossed the logic's input threshold on the slow ramp, and ngspice backed up its
  analog step past the event that Icarus had already taken; a longer bridge delay (100 ns) or
  d_cosim delay (1 us) moved the event but not the backing up. Fix: the board holds TRIM_PIN at
  its code from its own supply, up before VDD ramps (line, psrr, startup, supply and the tempco
  temperature runs), so no logic input crosses on a slow ramp.
- The trim bench took 73 s alone at tt (budget 60 s). Its print step of 1 us also capped
  ngspice's time step; with 10 us the run takes 55 s and the figures agree within 0.01 mV
  (0.649203 against 0.649206 V). The other transient benches print at 10 us too.

## Halving pair current (R13)

- Halving pair of W=30 L=1 under 3 x W=50 L=1: 0.90 nA at ss, 27 C and 1.42 nA at tt (plan
  2 nA); VCTAT/VD fell to 0.4921 at ss, 70 C, and VREF bent down 3.6 mV from 50 to 70 C
  (tempco 80.7 ppm/C at ss, 60.9 at tt, 55.6 at ff). Cause: at 70 C the NB sink takes 0.22 nA
  more than the stage currents bring into VCTAT (NB and PB units track temperature differently;
  0.04 nA at 27 C), and the lower half, 10 % short of the upper's current, sits 4 mV lower in
  VGS. L=0.5 carries no more per W than L=1 (the kit's short-L threshold rises), so the current
  comes from width. Fix: a source device W=69 L=1 under 3 x W=115 L=1 (2.3x, same 5:1 ratio):
  pair current 2.05, 3.24 and 5.08 nA at 27 C; ratio at 70 C 0.4972, 0.4989 and 0.4998; ratio
  error 0.0028, 0.0011 and 0.0007; pair_over_residual 50, 75 and 110; V0 0.6446, 0.6435 and
  0.6426 V (ss, tt, ff; signoff sim ctat at ss_0C_1v40, tt_27C_1v80, ff_70C_1v95). Tempco 52.1,
  48.0 and 54.7 ppm/C (signoff sim tempco at the same corners); VREF still falls 2.2 mV from 50 to
  70 C at ss.

## Trim step and window (R4, R5)

- Slices sized for 3.24 mV (exactly 0.5 %) at tt, 27 C in the block: the whole circuit's largest
  step 0.5127 % at ss and 0.5101 % at tt (codes bench), and 3.389 mV in the worst of 10 mismatch
  samples (stage bench, tt; limit 3.24 mV). Cause: a design step equal to the limit leaves no room
  for what adds to one step: the W-dependent corner shift of the kit's Vth (narrow first slices
  of a stage weaker at ss, stronger at ff: steps 2.97 to 3.04 mV in the block at ss and ff, 27 C),
  the codes bench's settling at the carry codes 8, 16 and 24 (level at code 16 0.03 mV low at tt,
  0.06 mV at ss; 1 ms holds) and one slice's mismatch (up to 0.14 mV). Fix: slices and TSRCH slice
  re-sized by model/ptat_sizing.py for 3.00 mV (0.463 %) and h = 1.50 mV: largest step 0.4679,
  0.4713 and 0.4719 % (tt, ss, ff; signoff sim codes at tt_27C_1v80, ss_0C_1v40, ff_70C_1v95,
  27 C, 1.8 V), 3.145 mV in the worst of 10 samples (signoff sim stage, tt_27C_1v80). Search and
  trim hold: search error 1, 0, 0 codes; trimmed VREF 0.64643 V at code 15 (signoff sim trim,
  tt_27C_1v80, nominal); V0 0.6433, 0.6444, 0.6425 V (signoff sim ctat, tt, ss, ff).
- Trim window (row trim_window, at least 8 %), from the codes bench's definition (measure/post.py
  bench_codes, figures.steps): window = (V31 - V0 + (s1 + s31)/2) / 2 / 0.648 V, and V31 - V0 is
  the sum of the 31 steps, so window = (s1 + ... + s31 + (s1 + s31)/2) / 1.296 V <= 32 x s_max /
  1.296 V = 16 x s_max (in %). With s_max <= 0.5 % the window reaches 8 % only if all 31 steps
  are exactly 0.5 % (3.24 mV), at that corner and in every sample.
  Attempt 1 (first cut, slices for 3.24 mV at tt): 7.975 % at ss_0C_1v40, 8.004 % at tt,
  8.029 % at ff, with trim_step missed (0.5127 % at ss).
  Attempt 2 (slices for 3.00 mV, trim_step and trim_step_mismatch met): 7.382 % at ss,
  7.412 % at tt, 7.441 % at ff (signoff sim codes; window / s_max = 15.66, 15.84, 15.77 of 16).
  Attempt 3 (analysis of what any slice law can reach): a non-uniform law (finer at one end) only
  lowers window / s_max below 16. Scaling attempt 2's slices scales every step alike; the room left
  is 3.24 / 3.145 = 1.030 (mismatch, tt) and 0.5 / 0.4719 = 1.060 (corners), so the best window
  with both step rows met is 1.030 x 7.382 = 7.60 % at ss, and 7.82 % with no mismatch margin at
  all. 8 % at ss needs 1.084x: then the step reaches 0.5114 % at ff and about 3.41 mV in the worst
  sample. The mean step itself spreads 0.8 % over the corners (2.989 mV at ss, 3.013 at ff, m*VT
  of the ln law), so even equal steps within each corner can't give 8 % at ss with 0.5 % at ff.
  Best figure with the step rows met: 7.382 % at ss (attempt 2); the row stays unmet (R5).

## Model

- First cut of the model's temperature law: VD and each stage's voltage at its codes with all
  slices off and all on as straight lines in T (least squares over 0, 27 and 70 C). Row
  model_agreement 1.59 mV at tt (code 28; mean 1.05 mV over the 32 codes) against the design
  target of 1 mV (signoff sim model, tt_27C_1v80, extracted core). Cause: at 27 C each line's
  chord misses the curved law: VD 0.65 mV below the diode (the T ln T term of IS(T)), stage 1 with
  its slices on 0.28 mV below (m falls with T, 1.08 at 0 C to 1.04 at 70 C in the stage bench), on
  top of the halving's own error (VCTAT 0.32 mV above VD/2). Fix: the diode law with its T ln T
  term (gamma = njs(XTI - alpha), 6.0 at tt) and m_i(T) = m_i(1 + kappa_i(T - Tr)): 0.74, 0.45 and
  0.56 mV at tt, ss and ff (signoff sim model at each corner).
- What is left of that error is the transistors' own: the halving (0.32 mV at tt) and uneven steps
  inside stages 2 and 3 where a slice's width crosses from one of the kit's W bins into the next
  (2.84, 2.69 and 3.59 mV into codes 25, 26 and 27 at tt, slices 14.4, 16.02 and 17.81 um wide;
  2.86, 2.70, 3.46 mV into codes 17 to 19), which the model's equal-factor law does not follow.
  The steps stay within trim_step's limit.
- The model bench's operating points first found VDD at 0 V: the supply was a ramp (PWL) alone,
  whose value at t = 0 an operating point takes. The bench's check of VREF (0.55 to 0.75 V) voided
  the run. Fix: the supply carries a DC level for the operating points and the ramp for the
  transients. Every operating point starts from .nodeset values of a settled 4 ms transient at
  its temperature (the loop has a zero-current state) and is checked against it at code 16.
- The model bench's runner was first benches/model.py, beside the model package model/: `from
  model import fit` found the package only because another import had put the project's root ahead
  of benches/ on the path; in the other order it would import the runner itself. Fix: the runner is
  benches/model_runs.py.
- `setplot noise1` after .noise failed: ngspice numbers its plots over all analyses of a run
  (noise36 after 35 operating points). Fix: `setplot previous`.

## Layout

The three drawn leaves come from layout/partrim_core.tcl (`make layout`): kit generator devices
(nf=1, as in the schematics) in rows with their gates on top, metal1 drops from each source or
drain to metal2 tracks under the row, metal3 spines at the left edge, a substrate or well tap
strip under every row. DRC, LVS, extraction and the rows on each leaf alone are in
`signoff/partrim_core.toml`.

Matching, as drawn:
- partrim_bias_loop: the mirror in one row, P1 between P2 and P3, each under its cascode. NA and
  NK on a 4 x 4 grid: NA at two diagonal inner places, two dummies (every terminal on VSS) at the
  other diagonal corners, so NA, NK and the dummies share one centroid. NR and NG interleaved in
  one band of upright devices (gate length vertical, 1.4 um pitch, NG's share spread evenly), the
  detector's copy of NR beside them in the same band; series joints alternately over and under
  the band, NR's in metal1 and NG's in metal2 so that each passes over the other chain's devices;
  all their gates on one metal2 line. The re-arm's lvt pfets (XDH, XDP, XDT) in one n-well tapped
  to H. The four MIMs in one column over the rows.
- partrim_ctat: the halving pair's halves identical (same devices, order and drops) side by side
  in one orientation, each in its own isolated p-well (one deep n-well, n-well ring and divider
  at VDD), each body tapped by a column beside the half at its source (VCTAT, VSS). The source
  device W=69 is drawn as 3 fingers and each drain device W=115 as 5 fingers of 23 um (the
  schematic's nf=1 devices, 115 um tall, made the leaf 8,796 um2); the drain devices alternate
  their finger order so that neighbouring edges share a net. The
  diode pfet W=0.5 L=0.5 with 0.29 um of diffusion each side (0.145 um2, 1.58 um a side, as its
  ad/as/pd/ps) in its own n-well tapped to VSS. The sink's eight half units at the leaf's top
  edge, toward the stage sources.
- partrim_ptat: each stage one row, the lower stack in the middle with a fixed part between its
  devices and one on each side, the slices alternately left (odd) and right (even) by size, a
  dummy (W=10 L=3, every terminal on VSS) at each end. Each slice's switch in a row under it, at
  the slice's source. The PB sources in one row of unit composites at the leaf's bottom edge,
  facing the ctat sink at the top edge of partrim_ctat when ptat sits above ctat.

Areas (signoff run signoff/partrim_core.toml): bias loop 7,831 um2, ctat 4,005 um2, ptat
15,696 um2: 0.0275 mm2 in all against the 0.01 mm2 design target. Rows align their gates, so a
stage row is as tall as its widest slice (31 um), and every row carries its own channel. The bias's chains
first lay flat, four to a row, with a channel under each: 10,161 um2 before the re-arm; upright
in one band, 6,716 um2.

Failures met:
- First bias draw, taps only at each row's left end: 148 latch-up errors (LU.2, LU.3: diffusion
  over 15 um from a tap). Fix: a tap strip under every row, tap columns between the tall devices
  of a ptat stage and at both ends of its row, a tap column beside each half of the halving pair.
- Tap contacts: metal1 enclosed the contact by 0.03 um (met1.5); fix: a metal1 pad 0.29 um square.
  Feed n-well and the diode's n-well 0.58 um apart (nwell.2a, 1.27 um): the diode moved 3 um away.
  A spine with one connection was under metal3's minimum area: spines extend 0.4 um past their
  last via.
- Magic gives a device whose source and drain are one net the whole net's diffusion on one side.
  The ctat diode (G = S = D = VD) came out with as=1.45 um2, ps=12.32 um (its own 0.145 and 1.58
  plus the feed cascodes' drains): VD 0.432 V against 0.495 V on the schematic and |VCTAT/VD - 0.5|
  0.0062 against 0.0025 (core_ctat, tt, 27 C, signoff sim, pair of W=30/50); the ctat bench's
  ratio_err_max read 0.0129 against 0.0046 (tt, 27 C, signoff sim ctat, with its device probes
  left out). Fix: the leaf's netlist (`make layout`) is Magic's extraction with the drawn side's
  area and perimeter on both sides of such a device: VD 0.49499 V, ratio_err 0.0025, as on the
  schematic.
- The benches that probe a device by its instance name (@m...xms1, xhu, xhl, xopen.xp1) stop
  with "no such device" on an extracted leaf: Magic numbers the devices anew. The benches now read
  replicas, and signoff/partrim.toml simulates all three leaves extracted. Extracted against
  schematic (tt, 27 C, signoff sim): ctat bench, ratio_err_max 0.00084 against 0.00102,
  ratio_t027 0.50068 against 0.50049 (the pair in 23 um fingers), vd_t027_v 0.49552 against
  0.49543 V, v0_vref_v 0.64380 against 0.64342 V, pair_over_residual 126 against 78 (residual
  0.026 against 0.041 nA), idd_na 10.137 against 10.121; loop bench, gain 0.70493 both,
  op_vs_tran_pct 1.02 against 0.92; startup bench, settle_ms 0.66 to 1.43 against 0.67 to 1.30
  (the 1 ms ramp at 0 C the slowest) and overshoot_pct 25.0 to 64.8 against 17.8 to 68.2 (1 ms
  ramps higher, 10 us ramps lower). The extracted ptat on the stage bench (tt, 27 C, signoff sim
  stage, no mismatch): steps 3.2218 to 3.2521 mV and settle_uv 238.9, against 3.2302 to
  3.2481 mV and 194.2 on the schematic: the wiring's capacitance slows VREF at 2 ms a code. On
  the codes bench (tt, 27 C, signoff sim codes, ptat extracted, the rest schematic, pair of
  W=30/50): largest step 0.5137 %, decision_err_max 1.161 mV at 10 kHz and 3.797 mV at 20 kHz,
  search error 0 codes.
- core_step with the first slices: the largest step of the ptat leaf alone was 3.2413 mV at tt,
  27 C (limit 3.24 mV), the same on the schematic and the extracted leaf (signoff sim core_stage):
  a matter of the slice sizes, not of the layout. With the slices of "Trim step and window"
  redrawn: 3.0015 mV, extracted and schematic alike (signoff run signoff/partrim_core.toml).

- core_ctat, first cut: PB and NB came from ideal current sources into diode-connected units and
  the stage currents from an ideal 3 nA source, so an ideal source stood in for the bias and the
  ptat. Fix: the bias (partrim_bias over the bias leaf) feeds PB and NB, and four PB unit
  composites, as the ptat's stage sources, feed VCTAT: core_halving_ratio 0.00181 at tt against
  0.00183 with the ideal fixtures (signoff sim signoff/partrim_core.toml core_ctat).
- The start-up branch's current was read by device name in eight decks; once the bias leaf was
  extracted the name was gone. Fix: one include, benches/startup_probe.spice, a replica of XMS1
  at its terminal voltages; the startup bench's residue was unchanged (7.35e-5 nA at tt, 70 C).

## Logic flow

Each met on the way to flow/run.py (`signoff sim signoff/partrim.toml flow --corner tt_27C_1v80`).

- Synthesis timed the search for 50 ns, not 50 us. Cause: ORFS takes the SDC's first `-period`
  number as picoseconds for abc. Fix: ABC_CLOCK_PERIOD_IN_PS = 50000000 in flow/config.mk.
- OpenSTA refused `set_timing_derate -early 0.95 -late 1.05` in one command (STA-0110). Fix: two
  commands, one a side.
- Port budgets of 50 % in and 50 % out left the direct path from TRIM_PIN to T no time: the
  repair after the tree ran 362 passes at -5 ns and never met. Fix: 40 % a side.
- Removal at the synchroniser: TEST's release missed removal by 0.92 ns at the fast corner with a
  0 ns least input delay. The flow's hold repair put one delay cell on TEST; TEST keeps its
  checks (no exception).
- npc.2 beside the tie cell (conb_1) of the first synchroniser flop. Fix: one site of padding a
  side at each legalisation (flow/conb_pad.tcl), which leaves a fill cell on each side.
- The first run's clock-tree step took 685 s, almost all of it system time; six later runs took
  7 s each. Probably load on the shared machine; not proven.
- Port buffers: ORFS buffered every port (7 input and 38 output clkdlybuf4s18_1, 3_3_place_gp.log),
  and hold repair put a dlygate4sd3_1 on TEST for its removal check at a 0 ns least input delay:
  50 buffer and delay cells in all, each 0.5 to 1.4 nA at ff, 70 C by the Liberty. Fix:
  DONT_BUFFER_PORTS; a 1 us least budget on CMP (it moves microseconds after the edge that moved
  T) and on the outputs (analog switches and tester strobes); hold false paths from TEST and
  TRIM_PIN, which are static (TEST's recovery is still checked). 3 cells left, the clock tree's.
- With the ports unbuffered, clock-tree synthesis balanced the tree with a dummy load, a bufinv_16
  with its output open, leaking and doing no work. Fix: -dont_use_dummy_load in CTS_ARGS.
- The routed netlist at the pins of a scratch ngspice deck (.op, code 22, not committed): 139
  cells, 1.53 nA at tt, 27 C and 7.41 nA at ff, 70 C, 1.95 V with TEST, CLK and CMP low, against
  1.97 and 9.81 nA with the port buffers: about 50 pA a removed cell in SPICE, well under the Liberty's figure.
- Gate-level Icarus run of the routed netlist with the kit's cell models: unit delays of 1 ns on
  every cell put the flops behind the clock tree by more than the bench's 0.1 ns sampling and its
  1 ns DONE check. Fix: FUNCTIONAL with UNIT_DELAY=#0.01 (10 ps a flop, none on gates).
- `make check` ran the flow beside the layout with -j3, and ORFS's own make took the parent's job
  server and stopped on a floorplan SDC not yet written (a clean-clone CI run). Fix: flow/run.py
  runs without MAKEFLAGS, and check takes the routed netlist's file target, so a current netlist
  from `make sim` is not routed again.
- mk/routed_netlist.py checked the nets in set order, so a netlist with two faults reported either
  one with the hash seed, and one pytest case failed now and then. Fix: nets with two drivers
  first, then by name.

## Crossings

Each block's shortest bench, once, outside CI, at four crossings of the corners (a scratch copy
of signoff/partrim.toml with four more corners, not committed; `signoff sim CONFIG BENCH
--corner NAME --samples 0`, schematic, after the re-arm, the wider pair and the resized slices).
Corners: ss, 0 C, 1.95 V (res and cap high); ff, 70 C, 1.4 V (res and cap low); ss, 0 C, 1.4 V
with res and cap low; ff, 70 C, 1.95 V with res and cap high.

| block (bench) | figure | ss 0 C 1.95 V | ff 70 C 1.4 V | ss 0 C 1.4 V, rc low | ff 70 C 1.95 V, rc high |
|---|---|---|---|---|---|
| bias (loop) | bias_loop_gain | 0.714 | 0.692 | 0.717 | 0.690 |
| ctat (ctat) | halving_ratio (largest \|VCTAT/VD − 0.5\|) | 0.0021 | 0.0005 | 0.0026 | 0.0007 |
| ctat (ctat) | pair current, nA, 27 C / pair_margin | 2.06 / 55 | 5.04 / 107 | 2.05 / 52 | 5.08 / 116 |
| ctat (ctat) | V0 of VREF, V | 0.6447 | 0.6424 | 0.6443 | 0.6428 |
| ptat (stage) | largest step, mV (block, at the corner's temperature) | 2.757 | 3.408 | 2.757 | 3.408 |
| ptat (stage) | headroom of the top stage, mV | 677 | 159 | 127 | 709 |
| start-up (startup) | settle_ms, worst of 0/70 C, 10 us/1 ms | 1.43 | 1.34 | 1.59 | 1.22 |
| start-up (startup) | overshoot, worst, % | 71.7 | 40.0 | 33.9 | 78.9 |
| start-up (startup) | residue, nA | 5.4e-5 | 1.2e-4 | 5.3e-5 | 1.3e-4 |
| start-up (brownout) | recover_ms, 10 us / 1 ms return | 0.61 / 0.25 | 0.60 / 0.05 | 0.71 / 0.20 | 0.61 / 0.06 |
| comparator (comp) | trip, mV / on nA / off nA / decision us | 0.39 / 86.9 / 0.024 / 15.9 | 0.14 / 53.4 / 0.048 / 15.2 | 0.40 / 83.8 / 0.015 / 14.2 | 0.15 / 54.5 / 0.062 / 17.9 |

No block stops working at a crossing, and every row holds there except startup_overshoot, which
misses at every corner already (listed). The stage's step at the corner's own temperature (2.76 mV
at 0 C, 3.41 mV at 70 C) is the PTAT law, not a row: trim_step is held at 27 C, 1.8 V. The least
headroom is at 1.4 V (127 mV at ss, 0 C, rc low), still positive.
