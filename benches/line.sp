* line: VREF at VDD = 1.4 V and 1.95 V, each its own supply ramp from 0 V, code 16 from the pins,
* test mode off. One run a supply, each a fresh ngspice (benches/steps.py sets vsup; d_cosim can't
* be reset). Figures (measure.post line): lr_pct_per_v, and final VREF, IDD, start-up current and
* drift_uv (VREF's move over the 2 ms before its read) of each run.
.include build/kit/hd_cells.spice
.include build/logic/partrim_sar_cosim.spice
.include build/logic/partrim_decode_hd.spice
.include cells/partrim_logic.spice
.include cells/partrim_bias.spice
.include cells/partrim_core.spice
.include cells/partrim.spice
.option klu   $ faster than Sparse here
.param code=16 vsup=1.4

XDUT VDD 0 VREF TP4 TP3 TP2 TP1 TP0 TEST CLK VTGT CODE4 CODE3 CODE2 CODE1 CODE0 DONE READY partrim
VDD VDD 0 PWL(0 0 10u {vsup})
* VREF load: 1 pF kit MIM capacitor and the sleep regulator's error-amplifier gate (nfet W=4 L=1)
XCL VREF 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XEA 0 VREF 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tester target: 0.648 V through 10 kOhm with 10 pF of tester line
VTG VTGS 0 0.648
RTG VTGS VTGT 10k
CTG VTGT 0 10p
* TRIM_PIN at a fixed code {code} (0..31) from the board, whose own supply is up before VDD
* ramps (no pin crosses the logic's threshold on a slow ramp), through 1 kOhm; TEST low; the tester's
* clock is gone, so CLK is held by its on-chip pull-down (1 TOhm of board leakage keeps it a node)
VP4 P4 0 {(floor(code/16)-2*floor(code/32))*vdd}
VP3 P3 0 {(floor(code/8)-2*floor(code/16))*vdd}
VP2 P2 0 {(floor(code/4)-2*floor(code/8))*vdd}
VP1 P1 0 {(floor(code/2)-2*floor(code/4))*vdd}
VP0 P0 0 {(code-2*floor(code/2))*vdd}
RP4 P4 TP4 1k
RP3 P3 TP3 1k
RP2 P2 TP2 1k
RP1 P1 TP1 1k
RP0 P0 TP0 1k
RTE TEST 0 1k
RCK CLK 0 1T
* CODE, DONE and READY each drive a kit inverter
XI4 CODE4 0 0 VDD VDD NC4 sky130_fd_sc_hd__inv_1
XI3 CODE3 0 0 VDD VDD NC3 sky130_fd_sc_hd__inv_1
XI2 CODE2 0 0 VDD VDD NC2 sky130_fd_sc_hd__inv_1
XI1 CODE1 0 0 VDD VDD NC1 sky130_fd_sc_hd__inv_1
XI0 CODE0 0 0 VDD VDD NC0 sky130_fd_sc_hd__inv_1
XID DONE 0 0 VDD VDD NDN sky130_fd_sc_hd__inv_1
XIR READY 0 0 VDD VDD NRDY sky130_fd_sc_hd__inv_1

.include benches/startup_probe.spice
.control
save v(vref) v(vdd) i(vdd) @m.xrms1.msky130_fd_pr__nfet_01v8[id]
* 12 ms: past VREF's slow tail (time constant 1.6 ms at ss, 0 C)
tran 10u 12m uic
let vref = v(vref)
let vdd = v(vdd)
let idd = -i(vdd)
let istart = @m.xrms1.msky130_fd_pr__nfet_01v8[id]
set filetype=binary
write step.raw vref vdd idd istart
.endc
.end
