Design review: cases held against the plan
==========================================

Cases from a second review of the plan (architecture and specification, read without
simulation) that held, each with what the design does about it and the run or row that shows it.
The project's review table of findings R1 to R10 is in the docs folder ("Review table"). Figures
are from the clean-clone CI run of 2026-12-25 07:19 UTC (run C of the README) unless another run
is named.

1. Decisions at the 20 kHz clock came before VREF settled
---------------------------------------------------------

At the permitted 20 kHz clock a decision two clocks after its trial bit is taken 100 us after the
step; VREF needs about 150 us to settle a b4 step to 0.1 LSB, so a part close to a boundary could
keep b4 wrongly and end more than 1 % away (rounding, 2.7 mV of offset and the settling error add
to 7.7 mV against 6.48 mV).

Held. The search waits four clocks a decision (200 us at 20 kHz, 400 us at 10 kHz): 8 clocks of
wait, 20 of decisions, 30 in all with the reset release, and the register leaves reset holding
b4's trial, so the largest step settles through the wait. The codes bench runs at 10 kHz (row
search_error, and decision_settling, VREF at each decision against its settled value) and again
at 20 kHz (the project's row search_error_20khz): the search finds the best code at both clocks
at every corner. VREF turned out slower than the case assumed (a time constant near 0.2 ms in the codes bench at tt, `signoff sim`), so
a decision is still up to 2.3 mV from its settled value; decision_settling stays open and listed.

2. The halving pair took the diode's current at the fast corner
---------------------------------------------------------------

With the pair's VGS fixed at VD/2 its current is exponential in the nfet threshold; with the pair
fed from VD, the diode's share of a fixed feed (and so the temperature exponent of its current)
changed with corner, moving V0 by about 18 mV a unit of exponent.

Held. The upper halving device's drain goes to VDD (gate on VD), so the pair draws nothing from VD
and the diode takes the whole feed at every corner; the pair is budgeted on its own (1.4 nA at
tt, 27 C, `signoff sim` of the ctat bench), each half with drain devices of its own (three W=50 L=1) that take the upper half's
extra drain voltage. Shown by the ctat bench's rows at every corner: halving_ratio (largest
|VCTAT/VD - 0.5| 0.0079), pair_margin (at least 22 times the sink's residual) and zero_tc_level
(V0 0.6446 to 0.6488 V).

3. Carry steps at b3 and b4 were differences of slices
------------------------------------------------------

With b4 and b3 each a slice of its own, the step from code 15 to 16 was the difference of b4's
slice and eight others in other stages, so a few percent of mismatch in one slice made that one
step 0.74 % wide, at mid-scale where nominal parts trim.

Held. All five bits are decoded into 31 thermometer slices (11, 10 and 10 over the three stages,
geometric in size), so each code adds exactly one slice and every step is one slice. The codes
bench prints the whole circuit's largest step at every corner (row trim_step), and the stage
bench the ptat block's largest step over 10 mismatch samples (row trim_step_mismatch): 3.31 to
3.39 mV against 3.24 mV, so one slice's mismatch still widens its step past 0.5 %; both rows
stay open and listed.
