# partrim datasheet

Trimmed all-MOS nanowatt voltage reference, SKY130 (sky130A), for the always-on domain of a
power-management chip.

## 1. What it is

partrim gives 0.648 V from 14.2 nA at 1.8 V and 27 C (typical, run F of section 5), for the sleep regulator's error amplifier
and the brown-out monitor. It holds no resistor and no bipolar device: a pfet junction diode
halved by a stacked nfet pair gives a CTAT voltage, and three stacked self-cascode nfet stages in
weak inversion add a PTAT voltage. The upper devices of those stages are cut into 31 thermometer
slices, so one 5-bit code sets level and slope together. On the production tester an on-chip
successive-approximation search, powered only in test mode, finds the code that brings VREF
within 1 % of 0.648 V; the chip then holds that code on TRIM_PIN.

| block | what | view in this sheet |
|---|---|---|
| partrim_bias_loop, partrim_bias | self-biased current loop; its start-up injects at DC while the loop is not running and kicks on fast ramps, ends once the loop has caught up, and re-arms all or nothing after any fall below the loop's headroom (a fast fall through a dip detector); SU flags the start-up | drawn, extracted (E) |
| partrim_ctat | pfet junction diode VD, halving pair (VCTAT = VD/2), stage-current sink | drawn, extracted (C) |
| partrim_ptat | three self-cascode stages, 31 trim slices, the half-step search slice | drawn, extracted (C) |
| partrim_ready | READY: a PB copy into 2.3 pF from SU's fall, a weak inverter and a kit nor3; a supply flag (a replica of the stages' top on an NB sink) holds it low under the stages' headroom | drawn, extracted (F) |
| partrim_comp | two-stage comparator, on only in test mode | schematic |
| partrim_sar, partrim_decode | search with its pin mux; 5-to-31 thermometer decoder | RTL, placed and routed (OpenROAD, no port buffers), the routed netlist as kit cells in the supply bench |

## 2. Pins

| pin | dir | what |
|---|---|---|
| VDD, VSS | supply | 1.4 to 1.95 V, always on |
| VREF | out | 0.648 V; for 1 pF and one nfet gate (the error amplifier's input); no DC load |
| TRIM_PIN[4:0] | in | trim word in normal mode, VDD-level CMOS; the chip holds the code found |
| TEST | in | 1: test mode (comparator on, search, trim word from the search); low while VDD ramps up; an on-chip pull-down (at most 1.4 uA while driven high) holds it low when undriven |
| CLK | in | tester clock, 20 kHz at most; an on-chip pull-down holds it low |
| VTGT | in | tester-forced target, 0.648 V; reaches only the comparator's gate |
| CODE[4:0], DONE | out | the code the search found and its done flag; valid while TEST is high |
| READY | out | 1 once the reference has started and settled since the last power-up or re-arm (section 5's READY timing); drives one kit gate |

## 3. Operating conditions

| condition | value |
|---|---|
| supply VDD | 1.4 to 1.95 V |
| temperature | 0 to 70 C |
| supply ramp at power-up | 10 us to 1 s, and ramps that pause on the way (0.9 and 1.1 V tried) |
| VREF load | 1 pF and one nfet gate (W=4 L=1); no DC current |
| TEST | low while VDD ramps up, and for 3 ms after VDD is up (the start-up's tail settles within 0.3 mV for the first decision); an on-chip pull-down holds it low when undriven |
| CLK (test mode) | 0 to VDD, 20 kHz at most, 20 ns edges or slower |
| VTGT (test mode) | 0.648 V from the tester, through up to 10 kOhm and 10 pF |
| trimming | at 27 C and 1.8 V |

## 4. Trimming procedure and timing

Clock counts from rtl/partrim_sar.sv; their sum, 145, is written by an Icarus run of the search
in `make logic`, and every search bench's windows follow it.

| step | what | clocks | at 20 kHz |
|---|---|---|---|
| 1 | VDD up, TEST low, TRIM_PIN any code; wait for READY (or 3 ms) | | ≥ 3 ms |
| 2 | VTGT forced to 0.648 V; TEST high; reset released through two flops on CLK | 2 | 0.1 ms |
| 3 | b4's trial (code 16) settles, then is decided | 62 | 3.1 ms |
| 4 | b3, b2, b1, b0: each trial settles, then is decided | 26, 22, 18, 15 | 4.05 ms |
| 5 | DONE rises with b0's decision; read CODE | | |
| 6 | drive CODE onto TRIM_PIN, then drop TEST (comparator off, TRIM = TRIM_PIN) | | |
| 7 | VREF settles to its trimmed value (the trim bench reads it 0.8 to 1.0 ms after TEST falls) | | 1 ms |

While TEST is high, VREF is lowered by h, half a step (the TSRCH slice), so comparing VREF − h
with VTGT rounds: the search keeps the code whose normal-mode VREF is nearest 0.648 V. Each
trial's wait is sized for VREF's time constant at the slow corner, taken as 0.26 ms (ss, 0 C,
1.4 V), at 20 kHz; a slower clock only adds settling. Each decision saw VREF within 0.12 mV of its
settled value at ss, and within 0.16 mV with VTGT 1.5 steps away (codes bench, run F; TEST 3 ms after VDD is up). The search takes 145 clocks, 7.25 ms at 20 kHz.

## 5. Electrical characteristics

VDD 1.8 V and 27 C where not said; min and max over the three corners (tt_27C_1v80, ss_0C_1v40
with res and cap high, ff_70C_1v95 with res and cap low) and, where named, local mismatch
samples. View: **extracted** is the core as drawn and extracted (capacitance only) with the rest
schematic; **schematic**; **model** is the Python model fitted to the model bench's block runs
on the extracted core; **RTL** and **routed** for the logic. Runs **E** and **F** are `.ci/run` on a
clean clone of main, named with their commits in the README's results (F with READY and the
routed logic); **T** is `signoff sim` of the tempco, line and step benches at each corner on run
F's circuits, reading VREF settled (12 ms from the ramp; each step level 10 ms; README's results);
**P** is a copy of the startup bench's run folder at ff, 70 C, 1 ms ramp, with VDD 1.4 V, run
directly in ngspice on the extracted core and on the schematic (largest time step 10 us as in the
bench, and 5 us: 2.209 and 2.211 ms extracted; 1.60 ms on the schematic at 10 us), 2026-12-27;
**Y** is `make yield` (doc/yield_record.txt) on run E's circuits.

| parameter | conditions | min | typ | max | unit | view | run |
|---|---|---|---|---|---|---|---|
| VREF, trimmed | search at 27 C, 1.8 V; 30 mismatch samples at each corner | 0.6453 | 0.64953 | 0.6508 | V | extracted | F |
| trimmed error, 1000 draws | process and mismatch, the search with its rounding, comparator offset, VTGT | −0.57 | 0.00 | +0.51 | % | model | Y |
| trim yield within ±1 % | 1000 draws (95 % interval 99.63 to 100 %) | | 100.0 | | % | model | Y |
| VREF, untrimmed 3-sigma spread about 0.648 V | code 16, 27 C, 20 mismatch samples a corner | | 1.11 | 1.44 | % | model | E |
| code found | search at 27 C, 1.8 V, the three corners | 15 | 16 | 16 | | extracted | F |
| search against the best code | | | 1 | 1 | codes | extracted | F |
| temperature coefficient, box | 0 to 70 C, code found at 27 C, VREF settled | 55.2 | 61.1 | 61.1 | ppm/C | extracted | T |
| supply current | test mode off and TEST undriven, the routed logic held | | 14.21 | | nA | extracted | F |
| supply current, 0 to 70 C | as above; 70 C at tt, 1.8 V and ff, 1.95 V | | 18.1 | 26.7 | nA | extracted | F |
| line regulation | VDD 1.4 to 1.95 V, VREF settled | | 0.136 | 0.165 | %/V | extracted | T |
| PSRR | 100 Hz, VREF loaded | 40.0 | 41.7 | | dB | extracted | F |
| start-up time to within 1 % | ramps 10 us and 1 ms, 0 and 70 C; VDD tt 1.8 V, ss 1.4 V, ff 1.95 V | | 0.93 to 1.66 | 1.92 | ms | extracted | F |
| start-up time, local mismatch | ss, 0 C, 1.4 V, 1 ms ramp, 10 samples | 1.56 | | 2.44 | ms | extracted | F |
| start-up time after a slow ramp | 300 ms (0 C) and 1 s (0 and 70 C), from the ramp's end | | 0 | 0 | ms | extracted | F |
| start-up time after a paused ramp | 100 ms at 0.9 or 1.1 V, then 1 ms on; ss and tt | | 0.05 to 0.33 | 1.08 | ms | extracted | F |
| start-up overshoot of VREF | ramps 10 us and 1 ms, 0 and 70 C | 18.6 | 23.9 to 63.1 | 78.4 | % | extracted | F |
| recovery after a fall to 0.6 V for 1 ms | falls over 10 us, 1 ms, 10 ms; returns over 10 us and 1 ms | | 0.76 to 0.86 | 1.11 | ms | extracted | F |
| recovery after a sag | 10 ms fall to 0.70 to 1.00 V, 1 ms there, 1 ms return | | 0.39 to 0.60 | 1.20 | ms | extracted | F |
| overshoot after a brown-out's return | falls to 0.6 V as above | 5.5 | 18.0 to 42.4 | 62.1 | % | extracted | F |
| supply step in range, 1.95-1.4-1.95 V and 1.8-1.55-1.8 V, 1 us edges | lowest VREF; no restart | 95.29 | | | % of final | extracted | T |
| recovery within 1 % after such a step | of the level VREF settles to; VREF settled before the step | | 0.19 to 0.41 | 0.54 | ms | extracted | T |
| trim step | any code to the next | | 0.470 | 0.475 | % | extracted | E |
| trim window, half-width | | 7.382 | 7.414 | | % | extracted | E |
| noise, 0.1 to 10 Hz (estimate from .noise) | code 16 | | 20.3 | 22.0 | uV rms | model | E |
| comparator offset (test mode) | 30 mismatch samples | | | 1.38 | mV | schematic | E |
| comparator current (test mode) | | | 64.5 | 83.8 | nA | schematic | E |
| comparator current, off | | | 0.022 | 0.062 | nA | schematic | E |
| search length | | | 145 | | clocks | RTL | E |
| logic: worst setup slack | slow Liberty, 5 % derate, 20 kHz | | 9994 | | ns | routed | F |
| logic: worst hold slack | fast Liberty, 5 % derate | | 0.237 | | ns | routed | F |
| logic: buffer and delay cells | routed, no port buffers | | 3 | | cells | routed | F |
| core area | bias loop, ctat, ptat as drawn | | 0.0355 | | mm2 | drawn | F |
| ready leaf area | as drawn | | 1870 | | um2 | drawn | F |
| ready leaf current | READY high, leaf alone, IB 0.6 to 0.96 nA | 0.25 | 0.36 | 0.50 | nA | extracted | F |

Not met: the start-up overshoot, after a power-up and after a brown-out's return (design target
10 %; three attempts at this start-up in the design notes), the start-up time over local mismatch
at ss, 0 C (two of ten samples over 2 ms; three attempts), the trim window (target ±8 %, out of reach with steps of 0.5 % at most),
the stretch TC target of 60 ppm/C (61.1 at tt, run T) and the recovery after the 1.95 to 1.4 V
step (target 0.5 ms; 0.54 ms at ss, run T). At ff, 70 C and 1.4 V a 1 ms ramp takes the
extracted core 2.21 ms to settle within 1 %, over the 2 ms of the start-up row, which is
judged on the schematic and met there (1.60 ms; run P). The noise is an estimate:
ngspice has no periodic noise analysis and its devices are silent in transient, so it is the
.noise density of VREF at the operating point, integrated from 0.1 to 10 Hz; it is far below one
step (3 mV).

### READY timing

READY means "started and settled since the last power-up or re-arm". It is not a running
accuracy monitor: an in-range supply step (1.95 to 1.4 V in 1 us: VREF up to 4.7 % low, and back
within 1 % after up to 0.54 ms, run T) and a change of the trim word leave it high, and the integrator holds the trim word from
power-up. Its level is specified while VDD is within 1.4 to 1.95 V; below that it is the
brown-out monitor's domain, and a supply flag in the ready leaf holds READY low under the stages'
headroom (the flag falls at 1.19 V and rises at 1.25 V at ss, 0 C; 1.08 and 1.11 V at tt; 0.92 and
0.95 V at ff, 70 C: a scratch run of the core with a slow fall, design notes).

| parameter | conditions | min | typ | max | unit | view | run |
|---|---|---|---|---|---|---|---|
| READY low | from power-up; within microseconds of SU rising (a re-arm) or of the flag | | | | | extracted | F |
| READY's delay from SU's fall | leaf alone, IB 0.6 to 0.96 nA | 1.99 | 2.23 | 2.23 | ms | extracted | F |
| VREF error while READY is high, after a ramp | 10 us and 1 ms ramps, 0 and 70 C, VDD in range | | 0.20 to 0.61 | 0.84 | % | extracted | F |
| READY after VREF settles, after a ramp | as above | 0.20 | 0.52 to 1.57 | 1.75 | ms | extracted | F |
| READY after VREF settles, slow ramps | 300 ms and 1 s: READY is high before VDD reaches 1.4 V | | | −30 | ms | extracted | F |
| READY after VREF settles, after a re-arm | falls to 0.6 V and sags, every return that re-arms | 1.50 | 1.64 to 2.43 | 3.20 | ms | extracted | F |
| VREF error while READY is high, brown-outs | falls and sags; the 1 ms fall and the sags to 0.95 and 1.00 V at ff, which do not re-arm | | 0.01 to 0.36 | 1.78 | % | extracted | F |
| READY through supply steps in range | lowest level | 0.9999 | | | of VDD | extracted | T |

Not met: READY comes up to 3.2 ms after VREF has settled when the loop has re-armed (target 1 ms):
after a re-arm the start-up's flag SU falls 0.2 ms (tt) to 1.5 ms (ss) after VREF, and the timer,
sized so that READY never rises in the tail of a fast power-up, takes 2 ms on the loop's own
current. And while VDD falls through the range over 1 ms, or returns from a sag that did not
re-arm the loop (ff, 0.95 and 1.00 V), VREF follows the slew by up to 1.8 % with READY high (as it
does on an in-range step, which READY does not watch).

## 6. The model

model/ holds the model of errors and noise. Its parameters come from the model bench's own block
runs of the extracted core at each corner (benches/model_runs.py): operating points, each
started from the nodes of a settled 4 ms transient and checked against it, at 0, 27 and 70 C at
codes 0, 11, 16, 21 and 31 (each stage's slices all off and all on); all 32 codes at the
corner's temperature (the transistors' VREF against which the model is held); TSRCH high at
codes 0, 16 and 31 (h); .noise of VREF at code 16; 20 local-mismatch samples at 27 C.

    VD(T)     = V0_D + s_D·T − γ·(k/q)·T·ln(T/Tr)          diode law in temperature, γ = njs·(XTI − α)
    VCTAT     = VD / 2                                     halving pair
    ΔV_i      = v0_i + m_i(T)·VT·ln(1 + ρ_i(code))         self-cascode stage i = 1, 2, 3
    m_i(T)    = m_i·(1 + κ_i·(T − Tr))
    1 + ρ_i   = (1 + ρ_i0)·f_i^n_i(code)                   each of the stage's n_i slices on multiplies by f_i
    VREF      = VCTAT + ΔV_1 + ΔV_2 + ΔV_3
    TC_box    = (max VREF − min VREF) / (mean VREF · 70 K)

| figure (model bench, run E) | tt_27C_1v80 | ss_0C_1v40 | ff_70C_1v95 |
|---|---|---|---|
| model against transistors, largest over 32 codes (row model_agreement, ≤ 2 mV) | 0.77 mV | 0.50 mV | 0.56 mV |
| VCTAT slope, V0 (straight line, 0 to 70 C) | −1329 uV/K, 0.6461 V | −1333 uV/K, 0.6456 V | −1324 uV/K, 0.6464 V |
| m of stages 1, 2, 3 | 1.081, 1.089, 1.142 | 1.078, 1.088, 1.151 | 1.084, 1.090, 1.136 |
| PTAT slope of stages 1, 2, 3 at code 16 | 506, 458, 402 uV/K | 504, 464, 402 uV/K | 507, 461, 403 uV/K |
| trim step of stages 1, 2, 3 at the corner | 2.98, 2.99, 2.93 mV | 2.77, 2.76, 2.74 mV | 3.23, 3.16, 3.37 mV |
| h at code 16 | 1.505 mV | 1.367 mV | 1.699 mV |
| mismatch sigma of VREF, code 16, 27 C | 1.94 mV | 1.96 mV | 1.95 mV |
| untrimmed 3-sigma spread (row untrimmed_spread, stretch, ≤ 3 %) | 1.11 % | 1.08 % | 1.44 % |
| noise 0.1 to 10 Hz, estimate | 20.3 uV rms | 20.2 uV rms | 22.0 uV rms |
| box TC at code 16, model | 54.3 ppm/C | 53.1 ppm/C | 64.6 ppm/C |

The untrimmed spread takes the model's VREF at code 16 and 27 C and the mismatch sigma of the 20
samples (runs over samples, the kit's local mismatch sections with the bench's own seeds): it is
(|VREF − 0.648 V| + 3 sigma) / 0.648 V.

The trim-yield record (doc/yield_record.txt, `make yield`) draws 1000 dies: a global process
variable p ~ N(0, 1) with ss and ff taken as its 3-sigma points and every model figure on the
line between tt and that corner; VREF's deviations at codes 0, 11, 16, 21 and 31 from the
covariance of the nearest corner's 20 mismatch samples; the comparator's offset from its 30
mismatch samples (sigma 0.716 mV); VTGT with an assumed tester error of 0.1 mV; each trial of the
search settling with τ = 0.26 ms through its wait at 20 kHz. Result (Y): 1000 of 1000 within ±1 %;
trimmed error mean +0.001 %, sigma 0.176 %, −0.57 to +0.51 %; codes found 13 to 18. Not drawn:
the shift between test and normal mode (budget 0.5 mV), slice-to-slice mismatch inside a stage,
the supply's effect.

## 7. The logic

Run F for the benches' rows and the flow's buffer count; the cell count and area are from the
routed netlist that `make flow` writes (mk/routed_netlist.py, the same flow in run F).

| figure | value | run |
|---|---|---|
| logic bench: failed checks over 242 cases and 4,930 checks (every target and both ends, VTGT outside the range, offsets, TEST edges ±1 and ±5 ns from CLK edges, TEST dropped and raised, CLK stopped, 145 clocks at 20 kHz, the decoder's 32 codes), on the RTL and on the routed netlist with the kit's cell models | 0 and 0 | F |
| reset test: unknown outputs after reset (811 check points), RTL and routed netlist | 0 and 0 | F |
| cells after the stock flow (sky130_fd_sc_hd), no port buffers | 139 | F |
| buffer and delay cells among them (the clock tree's; 50 with port buffering, the hold repair's delay cell on TEST and the tree's dummy load) | 3 | F |
| placed cell area, of the core area | 1416 um2, 48 % | F |
| die | 66 × 66 um | F |
| worst setup slack, slow Liberty (ss, −40 C, 1.40 V), 5 % derate | 9994 ns | F |
| worst hold slack, fast Liberty (ff, −40 C, 1.95 V), 5 % derate | 0.237 ns | F |
| routing, DRC, antenna and electrical violations | 0 | F |

Port timing: CMP and the outputs carry a 1 us least budget (CMP moves microseconds after the clock
edge that moved T; the slice switches and the tester need none sooner); TEST and TRIM_PIN are hold
false paths (static; TEST's release is taken by two flops, and its recovery is still checked).

## 8. Curves

Made by measure/plots.py (`make plots`) from run F's folders (VREF against temperature from run
T's, read settled) and the yield record (Y); the
layout pictures by layout/png.py and flow/png.py, the areas from run F.

![VREF against temperature](img/vref_temp.png)

![VREF against code](img/vref_code.png)

![trimmed error](img/trim_error.png)

![start-up](img/startup.png)

| drawn | picture |
|---|---|
| bias loop, 15,840 um2 | [partrim_bias_loop](img/partrim_bias_loop_layout.png) |
| ctat, 4,005 um2 | [partrim_ctat](img/partrim_ctat_layout.png) |
| ptat, 15,696 um2 | [partrim_ptat](img/partrim_ptat_layout.png) |
| ready, 1,870 um2 | [partrim_ready](img/partrim_ready_layout.png) |
| search and decoder, routed | [partrim_logic](img/partrim_logic_routed.png) |

## 9. What was run

`signoff run signoff/partrim.toml` (every row of the specification and the project's own rows,
at the three corners and their mismatch samples, on the extracted core; the model, logic and flow
benches; five planted faults) and `signoff run signoff/partrim_core.toml` (DRC, LVS, extraction,
one row on each drawn leaf alone and a planted layout fault), both in run F, and again in run G
(the README's results: SIGNOFF OPEN and SIGNOFF PASS, the same figures). Only SIGNOFF PASS is signed off; what is
not met stands in signoff/pending with its reason and best figure.
