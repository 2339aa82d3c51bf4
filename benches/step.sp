* step: VDD ramps to its first level in 10 us, then steps down and back with 1 us edges (seq).
* Figures (measure.post step): vref_min_pct, step_recover_ms, step_peak_pct, su_max_frac (the start-up
* flag SU over VDD), drift_uv (VREF's move over each level's last 2 ms); final VREF, IDD, start-up current.
.include build/kit/hd_cells.spice
.include build/logic/partrim_sar_cosim.spice
.include build/logic/partrim_decode_hd.spice
.include cells/partrim_logic.spice
.include cells/partrim_bias.spice
.include cells/partrim_core.spice
.include cells/partrim.spice
.option klu   $ faster than Sparse here
* seq: hi = 1.95 -> 1.4 -> 1.95 V, mid = 1.8 -> 1.55 -> 1.8 V (the bench sets its own supply)
.param code=16 hi=1 mid=2 seq=hi
.param vtop={seq==hi ? 1.95 : 1.8} vlow={seq==hi ? 1.4 : 1.55}
* first edge at 12 ms, past the start's slow tail; each level 10 ms, past its own (VREF read settled)
.param tedge=1u t1=12m hold=10m
.param t2={t1+hold} tstop={t2+hold}
.include benches/startup_probe.spice
.csparam tstop={tstop}

XDUT VDD 0 VREF TP4 TP3 TP2 TP1 TP0 TEST CLK VTGT CODE4 CODE3 CODE2 CODE1 CODE0 DONE READY partrim
VDD VDD 0 PWL(0 0 10u {vtop} {t1} {vtop} {t1+tedge} {vlow} {t2} {vlow} {t2+tedge} {vtop})
* VREF load: 1 pF kit MIM capacitor and the sleep regulator's error-amplifier gate (nfet W=4 L=1)
XCL VREF 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XEA 0 VREF 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tester target: 0.648 V through 10 kOhm with 10 pF of tester line
VTG VTGS 0 0.648
RTG VTGS VTGT 10k
CTG VTGT 0 10p
* TRIM_PIN at code {code} (0..31) from the board: at the first level before VDD ramps (no pin
* crosses the logic's threshold on the ramp), then tied to VDD or VSS, so the pins follow every
* step; through 1 kOhm; TEST low; CLK held by its on-chip pull-down (1 TOhm of board leakage)
BBRD BRD 0 V = time < 10u ? {vtop} : v(VDD)   ; board level: first level, then VDD
BP4 P4 0 V = ({floor(code/16)-2*floor(code/32)})*v(BRD)
BP3 P3 0 V = ({floor(code/8)-2*floor(code/16)})*v(BRD)
BP2 P2 0 V = ({floor(code/4)-2*floor(code/8)})*v(BRD)
BP1 P1 0 V = ({floor(code/2)-2*floor(code/4)})*v(BRD)
BP0 P0 0 V = ({code-2*floor(code/2)})*v(BRD)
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

.control
save v(vref) v(vdd) i(vdd) v(xdut.su) v(ready) @m.xrms1.msky130_fd_pr__nfet_01v8[id]
tran 10u $&tstop uic
let vref = v(vref)
let vdd = v(vdd)
let idd = -i(vdd)
let istart = @m.xrms1.msky130_fd_pr__nfet_01v8[id]
let su = v(xdut.su)
set filetype=binary
let ready = v(ready)
write step.raw vref vdd idd istart su ready
.endc
.end
