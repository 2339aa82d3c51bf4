* sar_smoke: short check of the trim search's d_cosim view alone (not a signoff row)
* A bench fixture stands in for the reference: VREF rises 3.24 mV a code, 0.648 V midway between
* codes 15 and 16, and TSRCH lowers it by half a step; the fixture's comparison of VREF with the
* target drives CMP through a kit buf_1 (as the comparator does in the level partrim). The target is
* set 0.5 mV above code 22, so the search must find 22. CLK 10 kHz through 1 kOhm into 2 pF, 20 ns
* edges; TEST rises at 0.2 ms; TRIM_PIN = 00110 through 1 kOhm (TRIM follows it until the search
* starts). CODE and DONE each drive a kit inverter. DONE must rise on the 30th clock after TEST.
.include $ROOT/build/kit/hd_cells.spice
.include $ROOT/build/logic/partrim_sar_cosim.spice

.param vdd=1.8
.param lsb=3.24m
.param vtgt={0.648 + (22 - 15.5)*lsb + 0.5m}
VDD VDD 0 {vdd}

* tester: clock, test mode, pins
VCK CKS 0 PULSE(0 {vdd} 50u 20n 20n 49.98u 100u)
RCK CKS CLK 1k
CCK CLK 0 2p
VTS TSS 0 PULSE(0 {vdd} 0.2m 20n 20n 1 2)
RTS TSS TEST 1k
VP4 P4S 0 0
VP3 P3S 0 0
VP2 P2S 0 {vdd}
VP1 P1S 0 {vdd}
VP0 P0S 0 0
RP4 P4S TRIM_PIN4 1k
RP3 P3S TRIM_PIN3 1k
RP2 P2S TRIM_PIN2 1k
RP1 P1S TRIM_PIN1 1k
RP0 P0S TRIM_PIN0 1k

* reference stand-in and comparison (bench fixture)
BCODE NCODE 0 V = (16*V(TRIM4) + 8*V(TRIM3) + 4*V(TRIM2) + 2*V(TRIM1) + V(TRIM0)) / {vdd}
BVREF VREF 0 V = 0.648 + (V(NCODE) - 15.5)*{lsb} - 0.5*{lsb}*V(TSRCH)/{vdd}
RVR VREF 0 1e9
BCMP CMPS 0 V = {vdd} / (1 + exp(-(V(VREF) - {vtgt})/0.2m))
XCB CMPS 0 0 VDD VDD CMP sky130_fd_sc_hd__buf_1

XSAR VDD 0 TEST CLK CMP TRIM_PIN4 TRIM_PIN3 TRIM_PIN2 TRIM_PIN1 TRIM_PIN0
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TSRCH CODE4 CODE3 CODE2 CODE1 CODE0 DONE partrim_sar

* loads: one kit inverter on each of CODE and DONE
XL4 CODE4 0 0 VDD VDD CB4 sky130_fd_sc_hd__inv_1
XL3 CODE3 0 0 VDD VDD CB3 sky130_fd_sc_hd__inv_1
XL2 CODE2 0 0 VDD VDD CB2 sky130_fd_sc_hd__inv_1
XL1 CODE1 0 0 VDD VDD CB1 sky130_fd_sc_hd__inv_1
XL0 CODE0 0 0 VDD VDD CB0 sky130_fd_sc_hd__inv_1
XLD DONE 0 0 VDD VDD DONEB sky130_fd_sc_hd__inv_1

.control
set num_threads=1
tran 0.5u 3.5m
let vh = 0.5*vecmax(v(vdd))
meas tran t_test when v(test)=$&vh rise=1
meas tran t_done when v(done)=$&vh rise=1
meas tran t_ck1 when v(clk)=$&vh rise=1 from=$&t_test
meas tran pin_code find v(ncode) at=0.15m
meas tran found find v(ncode) at=3.45m
meas tran c4 find v(code4) at=3.45m
meas tran c3 find v(code3) at=3.45m
meas tran c2 find v(code2) at=3.45m
meas tran c1 find v(code1) at=3.45m
meas tran c0 find v(code0) at=3.45m
meas tran tsrch_on find v(tsrch) at=3.45m
let code_pins = (16*c4 + 8*c3 + 4*c2 + 2*c1 + c0)/vecmax(v(vdd))
let done_clocks = 1 + (t_done - t_ck1)/100u
let trim_code = found
echo "code_expected = 22"
echo "code_found = $&code_pins"
echo "trim_code = $&trim_code"
echo "pin_code = $&pin_code"
echo "done_clocks = $&done_clocks"
let pin4 = v(trim_pin4)
let pin3 = v(trim_pin3)
let pin2 = v(trim_pin2)
let pin1 = v(trim_pin1)
let pin0 = v(trim_pin0)
write sar_smoke.raw vref vdd test clk done code4 code3 code2 code1 code0 trim4 trim3 trim2 trim1 trim0 pin4 pin3 pin2 pin1 pin0
.endc
.end
