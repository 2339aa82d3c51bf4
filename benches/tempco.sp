* tempco: the search at 27 C and 1.8 V (the tester latches CODE onto the pins and drops TEST), then
* with that code from the pins and test mode off, 0 to 70 C in 10 C steps at the corner's supply,
* each temperature its own supply ramp from 0 V. One run a step, each a fresh ngspice
* (benches/steps.py sets srch, b4..b0 and the temperature; d_cosim can't be reset). Figures
* (measure.post tempco): tc_ppm (box method), code_found, vref_ref_v, VREF at each temperature, and
* final VREF, IDD, start-up current and drift_uv (VREF's move over the 2 ms before its read) of each run.
.include build/kit/hd_cells.spice
.include build/logic/partrim_sar_cosim.spice
.include build/logic/partrim_decode_hd.spice
.include cells/partrim_logic.spice
.include build/logic/sequence.spice
.include cells/partrim_bias.spice
.include cells/partrim_core.spice
.include cells/partrim.spice
.option klu   $ faster than Sparse here
.param fclk=20k srch=1 b4=0 b3=0 b2=0 b1=0 b0=0 t_test=3m
.param t_srch={t_test + (seq_clocks + 2)/fclk + 0.11m + 1m}

XDUT VDD 0 VREF TP4 TP3 TP2 TP1 TP0 TEST CLK VTGT CODE4 CODE3 CODE2 CODE1 CODE0 DONE READY partrim
VDD VDD 0 PWL(0 0 10u {srch*1.8+(1-srch)*vdd})
* VREF load: 1 pF kit MIM capacitor and the sleep regulator's error-amplifier gate (nfet W=4 L=1)
XCL VREF 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XEA 0 VREF 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tester target: 0.648 V through 10 kOhm with 10 pF of tester line
VTG VTGS 0 0.648
RTG VTGS VTGT 10k
CTG VTGT 0 10p
* tester clock: 0 to VDD, 20 ns edges, through 1 kOhm into 2 pF
VCK CKS 0 PULSE(0 {1.8*srch} {0.5/fclk} 20n 20n {0.5/fclk-20n} {1/fclk})
RCK CKS CLK 1k
CCK CLK 0 2p
* CODE, DONE and READY each drive a kit inverter
XI4 CODE4 0 0 VDD VDD NC4 sky130_fd_sc_hd__inv_1
XI3 CODE3 0 0 VDD VDD NC3 sky130_fd_sc_hd__inv_1
XI2 CODE2 0 0 VDD VDD NC2 sky130_fd_sc_hd__inv_1
XI1 CODE1 0 0 VDD VDD NC1 sky130_fd_sc_hd__inv_1
XI0 CODE0 0 0 VDD VDD NC0 sky130_fd_sc_hd__inv_1
XID DONE 0 0 VDD VDD NDN sky130_fd_sc_hd__inv_1
XIR READY 0 0 VDD VDD NRDY sky130_fd_sc_hd__inv_1

* ---- the tester (bench only): latches CODE 10 us after DONE rises, drops TEST 100 us later
VST STS 0 PWL(0 0 {t_test} 0 {t_test + 1u} {srch})
ASTART [STS] [DSTART] tadc1
.model tadc1 adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1n fall_delay=1n)
AREAD [DONE CODE4 CODE3 CODE2 CODE1 CODE0] [DDONE DC4 DC3 DC2 DC1 DC0] tadc
.model tadc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1n fall_delay=1n)
AONE DONE_ONE tpu
.model tpu d_pullup
AZERO DZERO tpd
.model tpd d_pulldown
AL4 DC4 DSTROBE DZERO DZERO Q4 NQ4 tff
AL3 DC3 DSTROBE DZERO DZERO Q3 NQ3 tff
AL2 DC2 DSTROBE DZERO DZERO Q2 NQ2 tff
AL1 DC1 DSTROBE DZERO DZERO Q1 NQ1 tff
AL0 DC0 DSTROBE DZERO DZERO Q0 NQ0 tff
AGOT DONE_ONE DSTROBE DZERO DZERO QGOT NQGOT tff
.model tff d_dff(clk_delay=1n set_delay=1n reset_delay=1n)
* the tester strobes CODE 10 us after DONE rises (CODE and DONE change on the same clock edge)
ASTB DDONE DSTROBE tstb
.model tstb d_buffer(rise_delay=10u fall_delay=1n)
ADLY QGOT QGOTD tdly
.model tdly d_buffer(rise_delay=100u fall_delay=1n)
ANOT QGOTD NGOTD tinv
.model tinv d_inverter(rise_delay=1n fall_delay=1n)
AAND [DSTART NGOTD] DTEST tand
.model tand d_and(rise_delay=1n fall_delay=1n)
AOUT [DTEST Q4 Q3 Q2 Q1 Q0] [TESTS P4 P3 P2 P1 P0] tdac
.model tdac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=20n t_fall=20n)
RTE TESTS TEST 1k
* after the search the board holds the found code on the pins (its own supply, up before VDD)
BP4 PB4 0 V = v(P4) + {b4*vdd}
RP4 PB4 TP4 1k
* after the search the board holds the found code on the pins (its own supply, up before VDD)
BP3 PB3 0 V = v(P3) + {b3*vdd}
RP3 PB3 TP3 1k
* after the search the board holds the found code on the pins (its own supply, up before VDD)
BP2 PB2 0 V = v(P2) + {b2*vdd}
RP2 PB2 TP2 1k
* after the search the board holds the found code on the pins (its own supply, up before VDD)
BP1 PB1 0 V = v(P1) + {b1*vdd}
RP1 PB1 TP1 1k
* after the search the board holds the found code on the pins (its own supply, up before VDD)
BP0 PB0 0 V = v(P0) + {b0*vdd}
RP0 PB0 TP0 1k

.include benches/startup_probe.spice
.csparam srch={srch}
.csparam t_srch={t_srch}
.control
save v(vref) v(vdd) i(vdd) v(test) v(done) v(code4) v(code3) v(code2) v(code1) v(code0) v(tp4) v(tp3) v(tp2) v(tp1) v(tp0) @m.xrms1.msky130_fd_pr__nfet_01v8[id]
* the search: 3 ms of start-up, seq_clocks, 110 us to TEST's fall, then 1 ms in normal mode;
* each temperature: 12 ms from the ramp, past VREF's slow tail (time constant 1.6 ms at ss, 0 C)
if srch > 0.5
  tran 10u $&t_srch uic
else
  tran 10u 12m uic
end
let vref = v(vref)
let vdd = v(vdd)
let idd = -i(vdd)
let istart = @m.xrms1.msky130_fd_pr__nfet_01v8[id]
let test = v(test)
let done = v(done)
let code4 = v(code4)
let code3 = v(code3)
let code2 = v(code2)
let code1 = v(code1)
let code0 = v(code0)
let pin4 = v(tp4)
let pin3 = v(tp3)
let pin2 = v(tp2)
let pin1 = v(tp1)
let pin0 = v(tp0)
set filetype=binary
write step.raw vref vdd idd istart test done code4 code3 code2 code1 code0 pin4 pin3 pin2 pin1 pin0
.endc
.end
