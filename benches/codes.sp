* codes: the search, then all 32 codes from the pins (one transient).
* TEST is high from 2 ms to 6 ms (the search ends near 5.1 ms at 10 kHz, 3.6 ms at 20 kHz; VREF in
* test mode then settles at the found code); the bias recovers from leaving test mode for 0.7 ms
* at code 0, then from 7 ms the pins step through codes 0..31, 1 ms each (code 0 from 6 ms,
* code 31 to the end at 39 ms). Figures (measure.post codes): code_found, code_best, search_error_codes,
* step_max_mv, step_min_mv, step_max_pct, step_min_pct, window_pct, monotonic, h_mv,
* decision_err_max_mv (VREF at each decision against its settled value), vref_code0_v,
* vref_code31_v, final VREF, IDD, start-up current.
.include build/kit/hd_cells.spice
.include build/logic/partrim_sar_cosim.spice
.include build/logic/partrim_decode_hd.spice
.include cells/partrim_bias.spice
.include cells/partrim_core.spice
.include cells/partrim.spice
.param fclk=10k

XDUT VDD 0 VREF TP4 TP3 TP2 TP1 TP0 TEST CLK VTGT CODE4 CODE3 CODE2 CODE1 CODE0 DONE partrim
VDD VDD 0 PWL(0 0 10u {vdd})
* VREF load: 1 pF kit MIM capacitor and the sleep regulator's error-amplifier gate (nfet W=4 L=1)
XCL VREF 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XEA 0 VREF 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tester target: 0.648 V through 10 kOhm with 10 pF of tester line
VTG VTGS 0 0.648
RTG VTGS VTGT 10k
CTG VTGT 0 10p
* tester clock: 0 to VDD, 20 ns edges, through 1 kOhm into 2 pF
VCKR CKR 0 PULSE(0 1 {0.5/fclk} 20n 20n {0.5/fclk-20n} {1/fclk})
* the tester stops its clock once the search is over (CLK then rests on its pull-down)
VCKG CKG 0 PWL(0 1 6.05m 1 6.05001m 0)
BCK CKS 0 V = v(CKR)*v(CKG)*{vdd}
RCK CKS CLK 1k
CCK CLK 0 2p
* CODE and DONE each drive a kit inverter
XI4 CODE4 0 0 VDD VDD NC4 sky130_fd_sc_hd__inv_1
XI3 CODE3 0 0 VDD VDD NC3 sky130_fd_sc_hd__inv_1
XI2 CODE2 0 0 VDD VDD NC2 sky130_fd_sc_hd__inv_1
XI1 CODE1 0 0 VDD VDD NC1 sky130_fd_sc_hd__inv_1
XI0 CODE0 0 0 VDD VDD NC0 sky130_fd_sc_hd__inv_1
XID DONE 0 0 VDD VDD NDN sky130_fd_sc_hd__inv_1

* tester: TEST through 1 kOhm, 2 ms to 6 ms
VTE TESTS 0 PWL(0 0 2m 0 2.00002m {vdd} 6m {vdd} 6.00002m 0)
RTE TESTS TEST 1k
* tester: TRIM_PIN steps through 0..31 from 7 ms, 1 ms a code (VREF settles with a time constant
* near 0.2 ms at tt, 27 C), through 1 kOhm; code 31 from 38 ms is held to the end (each bit high
* after 38 ms), so the final 1 ms is one code
VR0 R0 0 PULSE(0 1 8m 20n 20n 1m 2m)
VR1 R1 0 PULSE(0 1 9m 20n 20n 2m 4m)
VR2 R2 0 PULSE(0 1 11m 20n 20n 4m 8m)
VR3 R3 0 PULSE(0 1 15m 20n 20n 8m 16m)
VR4 R4 0 PULSE(0 1 23m 20n 20n 16m 32m)
VHOLD HOLD 0 PWL(0 0 38m 0 38.00002m 1)
BP0 P0 0 V = {vdd}*max(v(R0), v(HOLD))
BP1 P1 0 V = {vdd}*max(v(R1), v(HOLD))
BP2 P2 0 V = {vdd}*max(v(R2), v(HOLD))
BP3 P3 0 V = {vdd}*max(v(R3), v(HOLD))
BP4 P4 0 V = {vdd}*max(v(R4), v(HOLD))
RP4 P4 TP4 1k
RP3 P3 TP3 1k
RP2 P2 TP2 1k
RP1 P1 TP1 1k
RP0 P0 TP0 1k

.control
save v(vref) v(vdd) i(vdd) v(test) v(done) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0) @m.xdut.xcore.xbias.xopen.xms1.msky130_fd_pr__nfet_01v8[id]
tran 10u 39m uic
let vref = v(vref)
let vdd = v(vdd)
let idd = -i(vdd)
let istart = @m.xdut.xcore.xbias.xopen.xms1.msky130_fd_pr__nfet_01v8[id]
let test = v(test)
let done = v(done)
let code4 = v(code4)
let code3 = v(code3)
let code2 = v(code2)
let code1 = v(code1)
let code0 = v(code0)
let trim4 = v(xdut.trim4)
let trim3 = v(xdut.trim3)
let trim2 = v(xdut.trim2)
let trim1 = v(xdut.trim1)
let trim0 = v(xdut.trim0)
set filetype=binary
write codes.raw vref vdd idd istart test done code4 code3 code2 code1 code0 trim4 trim3 trim2 trim1 trim0
.endc
.end
