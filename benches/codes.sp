* codes: the search, then all 32 codes from the pins (one transient).
* TEST is high from 3 ms until 1 ms after the search's DONE (seq_clocks, from the logic's build);
* then code 0 from the pins for 1 ms while the bias recovers from leaving test mode, and the pins
* step through codes 0..31, 1 ms each. VTGT is 0.648 V + dvtgt. Figures: measure.post codes.
.include build/kit/hd_cells.spice
.include build/logic/partrim_sar_cosim.spice
.include build/logic/partrim_decode_hd.spice
.include cells/partrim_logic.spice
.include build/logic/sequence.spice
.include cells/partrim_bias.spice
.include cells/partrim_core.spice
.include cells/partrim.spice
.option klu   $ faster than Sparse here
.param fclk=20k dvtgt=0 t_test=3m
.param t_fall={t_test + (seq_clocks + 2)/fclk + 1m} t_sweep={t_fall + 1m}
.csparam t_end={t_sweep + 32m}

XDUT VDD 0 VREF TP4 TP3 TP2 TP1 TP0 TEST CLK VTGT CODE4 CODE3 CODE2 CODE1 CODE0 DONE READY partrim
VDD VDD 0 PWL(0 0 10u {vdd})
* VREF load: 1 pF kit MIM capacitor and the sleep regulator's error-amplifier gate (nfet W=4 L=1)
XCL VREF 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XEA 0 VREF 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tester target: 0.648 V + dvtgt through 10 kOhm with 10 pF of tester line
VTG VTGS 0 {0.648 + dvtgt}
RTG VTGS VTGT 10k
CTG VTGT 0 10p
* tester clock: 0 to VDD, 20 ns edges, through 1 kOhm into 2 pF
VCKR CKR 0 PULSE(0 1 {0.5/fclk} 20n 20n {0.5/fclk-20n} {1/fclk})
* the tester stops its clock once the search is over (CLK then rests on its pull-down)
VCKG CKG 0 PWL(0 1 {t_fall + 50u} 1 {t_fall + 50.01u} 0)
BCK CKS 0 V = v(CKR)*v(CKG)*{vdd}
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

* tester: TEST through 1 kOhm, t_test to t_fall
VTE TESTS 0 PWL(0 0 {t_test} 0 {t_test + 20n} {vdd} {t_fall} {vdd} {t_fall + 20n} 0)
RTE TESTS TEST 1k
* tester: TRIM_PIN steps through 0..31 from t_sweep, 1 ms a code (VREF settles with a time constant
* near 0.2 ms at tt, 27 C), through 1 kOhm; code 31 is held to the end
VR0 R0 0 PULSE(0 1 {t_sweep + 1m} 20n 20n 1m 2m)
VR1 R1 0 PULSE(0 1 {t_sweep + 2m} 20n 20n 2m 4m)
VR2 R2 0 PULSE(0 1 {t_sweep + 4m} 20n 20n 4m 8m)
VR3 R3 0 PULSE(0 1 {t_sweep + 8m} 20n 20n 8m 16m)
VR4 R4 0 PULSE(0 1 {t_sweep + 16m} 20n 20n 16m 32m)
VHOLD HOLD 0 PWL(0 0 {t_sweep + 31m} 0 {t_sweep + 31m + 20n} 1)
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

.include benches/startup_probe.spice
.control
save v(vref) v(vdd) i(vdd) v(vtgt) v(test) v(done) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.xlogic.trim4) v(xdut.xlogic.trim3) v(xdut.xlogic.trim2) v(xdut.xlogic.trim1) v(xdut.xlogic.trim0) @m.xrms1.msky130_fd_pr__nfet_01v8[id]
tran 10u $&t_end uic
let vref = v(vref)
let vdd = v(vdd)
let idd = -i(vdd)
let istart = @m.xrms1.msky130_fd_pr__nfet_01v8[id]
let vtgt = v(vtgt)
let test = v(test)
let done = v(done)
let code4 = v(code4)
let code3 = v(code3)
let code2 = v(code2)
let code1 = v(code1)
let code0 = v(code0)
let trim4 = v(xdut.xlogic.trim4)
let trim3 = v(xdut.xlogic.trim3)
let trim2 = v(xdut.xlogic.trim2)
let trim1 = v(xdut.xlogic.trim1)
let trim0 = v(xdut.xlogic.trim0)
set filetype=binary
write codes.raw vref vdd idd istart vtgt test done code4 code3 code2 code1 code0 trim4 trim3 trim2 trim1 trim0
.endc
.end
