# partrim datasheet

Trimmed all-MOS nanowatt voltage reference, SKY130 (sky130A), for the always-on domain of a
power-management chip.

## 1. What it is

partrim gives 0.648 V from 13.6 nA at 1.8 V and 27 C (typical, run E of section 5), for the sleep regulator's error amplifier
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
1.4 V), at 20 kHz; a slower clock only adds settling. Each decision saw VREF within 0.15 mV of its
settled value at ss, and within 0.25 mV with VTGT 1.5 steps away (codes bench, run E; TEST 3 ms after VDD is up). The search takes 145 clocks, 7.25 ms at 20 kHz.

## 5. Electrical characteristics

VDD 1.8 V and 27 C where not said; min and max over the three corners (tt_27C_1v80, ss_0C_1v40
with res and cap high, ff_70C_1v95 with res and cap low) and, where named, local mismatch
samples. View: **extracted** is the core as drawn and extracted (capacitance only) with the rest
schematic; **schematic**; **model** is the Python model fitted to the model bench's block runs
on the extracted core; **RTL** and **routed** for the logic. Run **E** is `.ci/run` on a clean
clone of main, named with its commit in the README's results; **Y** is `make yield`
(doc/yield_record.txt) on run E's circuits.

| parameter | conditions | min | typ | max | unit | view | run |
|---|---|---|---|---|---|---|---|
| VREF, trimmed | search at 27 C, 1.8 V; 30 mismatch samples at each corner | 0.64528 | 0.64652 | 0.65072 | V | extracted | E |
| trimmed error, 1000 draws | process and mismatch, the search with its rounding, comparator offset, VTGT | −0.57 | 0.00 | +0.51 | % | model | Y |
| trim yield within ±1 % | 1000 draws (95 % interval 99.63 to 100 %) | | 100.0 | | % | model | Y |
| VREF, untrimmed 3-sigma spread about 0.648 V | code 16, 27 C, 20 mismatch samples a corner | | 1.11 | 1.44 | % | model | E |
| code found | search at 27 C, 1.8 V, the three corners | 15 | 15 | 16 | | extracted | E |
| search against the best code | | | 0 | 0 | codes | extracted | E |
| temperature coefficient, box | 0 to 70 C, code found at 27 C | 45.7 | 45.7 | 52.5 | ppm/C | extracted | E |
| supply current | test mode off and TEST undriven, logic held | | 13.64 | | nA | extracted | E |
| line regulation | VDD 1.4 to 1.95 V | | 0.116 | 0.124 | %/V | extracted | E |
| PSRR | 100 Hz, VREF loaded | 40.1 | 41.8 | | dB | extracted | E |
| start-up time to within 1 % | ramps 10 us and 1 ms, 0 and 70 C | | 0.91 to 1.63 | 1.89 | ms | extracted | E |
| start-up time, local mismatch | ss, 0 C, 1.4 V, 1 ms ramp, 10 samples | 1.55 | | 2.40 | ms | extracted | E |
| start-up time after a slow ramp | 300 ms (0 C) and 1 s (0 and 70 C), from the ramp's end | | 0 | 0 | ms | extracted | E |
| start-up time after a paused ramp | 100 ms at 0.9 or 1.1 V, then 1 ms on; ss and tt | | 0.06 to 0.33 | 1.01 | ms | extracted | E |
| start-up overshoot of VREF | ramps 10 us and 1 ms, 0 and 70 C | 17.9 | 23.3 to 62.9 | 78.2 | % | extracted | E |
| recovery after a fall to 0.6 V for 1 ms | falls over 10 us, 1 ms, 10 ms; returns over 10 us and 1 ms | | 0.72 to 0.83 | 1.10 | ms | extracted | E |
| recovery after a sag | 10 ms fall to 0.70 to 1.00 V, 1 ms there, 1 ms return | | 0.38 to 0.55 | 1.19 | ms | extracted | E |
| overshoot after a brown-out's return | falls to 0.6 V as above | 5.4 | 17.9 to 42.1 | 61.8 | % | extracted | E |
| supply step in range, 1.95-1.4-1.95 V and 1.8-1.55-1.8 V, 1 us edges | lowest VREF; no restart | 95.4 | | | % of final | extracted | E |
| recovery within 1 % after such a step | | | 0.15 to 0.34 | 0.42 | ms | extracted | E |
| trim step | any code to the next | | 0.470 | 0.475 | % | extracted | E |
| trim window, half-width | | 7.382 | 7.414 | | % | extracted | E |
| noise, 0.1 to 10 Hz (estimate from .noise) | code 16 | | 20.3 | 22.0 | uV rms | model | E |
| comparator offset (test mode) | 30 mismatch samples | | | 1.38 | mV | schematic | E |
| comparator current (test mode) | | | 64.5 | 83.8 | nA | schematic | E |
| comparator current, off | | | 0.022 | 0.062 | nA | schematic | E |
| search length | | | 145 | | clocks | RTL | E |
| logic: worst setup slack | slow Liberty, 5 % derate, 20 kHz | | 9992 | | ns | routed | E |
| logic: worst hold slack | fast Liberty, 5 % derate | | 0.235 | | ns | routed | E |
| core area | bias loop, ctat, ptat as drawn | | 0.0355 | | mm2 | drawn | E |

Not met: the start-up overshoot, after a power-up and after a brown-out's return (design target
10 %; three attempts at this start-up in the design notes), the start-up time over local mismatch
at ss, 0 C (two of ten samples over 2 ms; three attempts) and the trim window (target ±8 %, out of reach with steps of 0.5 % at most). The noise is an estimate:
ngspice has no periodic noise analysis and its devices are silent in transient, so it is the
.noise density of VREF at the operating point, integrated from 0.1 to 10 Hz; it is far below one
step (3 mV).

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

Run E for the benches' rows; C, the earlier clean-clone run C (commit 07cdea2), for the cell
count and the die, which the flow bench does not print (the logic is unchanged since).

| figure | value | run |
|---|---|---|
| logic bench: failed checks over 242 cases (every target and both ends, VTGT outside the range, offsets, TEST edges ±1 and ±5 ns from CLK edges, TEST dropped and raised, CLK stopped, 145 clocks at 20 kHz, the decoder's 32 codes) | 0 | E |
| reset test: unknown outputs after reset (35 cases) | 0 | E |
| cells after the stock flow (sky130_fd_sc_hd): 24 flops, 101 gates, 11 inverters, 4 clock buffers, 46 repair buffers | 186 | C |
| die, core | 66 × 66 um, 54.7 × 54.4 um | C |
| worst setup slack, slow Liberty (ss, −40 C, 1.40 V), 5 % derate | 9992 ns | E |
| worst hold slack, fast Liberty (ff, −40 C, 1.95 V), 5 % derate | 0.235 ns | E |
| routing, DRC, antenna and electrical violations | 0 | E |

## 8. Curves

Made by measure/plots.py (`make plots`) from run E's folders and the yield record (Y); the
layout pictures by layout/png.py and flow/png.py, the areas from run E.

![VREF against temperature](img/vref_temp.png)

![VREF against code](img/vref_code.png)

![trimmed error](img/trim_error.png)

![start-up](img/startup.png)

| drawn | picture |
|---|---|
| bias loop, 15,840 um2 | [partrim_bias_loop](img/partrim_bias_loop_layout.png) |
| ctat, 4,005 um2 | [partrim_ctat](img/partrim_ctat_layout.png) |
| ptat, 15,696 um2 | [partrim_ptat](img/partrim_ptat_layout.png) |
| search and decoder, routed | [partrim_logic](img/partrim_logic_routed.png) |

## 9. What was run

`signoff run signoff/partrim.toml` (every row of the specification and the project's own rows,
at the three corners and their mismatch samples, on the extracted core; the model, logic and flow
benches; four planted faults) and `signoff run signoff/partrim_core.toml` (DRC, LVS, extraction,
one row on each drawn leaf alone and a planted layout fault), both in run E. Only SIGNOFF PASS is signed off; what is
not met stands in signoff/pending with its reason and best figure.
