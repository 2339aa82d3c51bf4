* loop: gain around the bias's positive-feedback loop at its operating point.
* partrim_bias_loop is partrim_bias with its loop opened at the mirror's gate: PB (the reference
* device's gate and drain) and PBM (the gate of every copy). The DC-closing fixture: a 1 TH
* inductor joins PB to PBM, so the operating point is the closed loop's, and a 1 F capacitor
* injects the AC test signal into PBM; at 1 Hz the inductor is open (6 TOhm against ~40 MOhm at PB)
* and gain = v(PB)/v(PBM). Loads on PB and NB: the gates of the blocks that copy them.
* The .op is checked against a settled transient of the closed cell (partrim_bias).
* Figures: gain (magnitude at 1 Hz), phase_deg, ib_op_na, ib_tran_na, op_vs_tran_pct; su_threshold_frac,
* the start-up decision's threshold as a fraction of IB: K's pull-up (k PB units, read as the current
* of an MD replica at K's voltage) over MD's saturated current at the operating point; su_fall_ms.
.param ginj=1
.include $ROOT/cells/partrim_bias.spice
VDD VDD 0 {vdd}
XOPEN VDD 0 PB PBM NB SU partrim_bias_loop
LDC PB PBM 1T
CINJ PBM INJ 1
VINJ INJ 0 DC 0 AC 1
* gate loads of the copies elsewhere (ctat, ptat, comparator): estimated
CPBL PBM 0 60f
CNBL NB 0 30f
* the closed cell, started by its own start-up from a supply ramp
XCLOSED VDDT 0 PBT NBT SUT partrim_bias
VDDT VDDT 0 PWL(0 0 10u {vdd})
CPBT PBT 0 60f
CNBT NBT 0 30f
* the bias current: replicas of the reference device XP1 (as in partrim_bias_loop) at its terminal
* voltages, so the figures need no device name inside the leaf (an extracted leaf has none)
EQ1 RQ1 0 xopen.q1 0 1
XRP1 RQ1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
EQ1T RQ1T 0 xclosed.xopen.q1 0 1
XRP1T RQ1T PBT VDDT VDDT sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MD replica (a G-driven copy of NR, saturated) on the open leaf's G
EG GR 0 xopen.g 0 1
VDM DM 0 0.9
XRM1 DM GR md1 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRM2 md1 GR md2 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRM3 md2 GR md3 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRM4 md3 GR md4 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRM5 md4 GR md5 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRM6 md5 GR md6 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRM7 md6 GR md7 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRM8 md7 GR md8 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRM9 md8 GR md9 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRM10 md9 GR md10 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRM11 md10 GR md11 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRM12 md11 GR md12 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRM13 md12 GR md13 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRM14 md13 GR md14 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRM15 md14 GR md15 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRM16 md15 GR md16 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRM17 md16 GR md17 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRM18 md17 GR md18 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRM19 md18 GR 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* K's pull-up: an MD replica with its drain at K (in triode it sinks what the PB units give)
EK KR 0 xopen.k 0 1
VKM KR KM 0
XRK1 KM GR mk1 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRK2 mk1 GR mk2 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRK3 mk2 GR mk3 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRK4 mk3 GR mk4 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRK5 mk4 GR mk5 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRK6 mk5 GR mk6 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRK7 mk6 GR mk7 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRK8 mk7 GR mk8 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRK9 mk8 GR mk9 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRK10 mk9 GR mk10 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRK11 mk10 GR mk11 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRK12 mk11 GR mk12 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRK13 mk12 GR mk13 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRK14 mk13 GR mk14 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRK15 mk14 GR mk15 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRK16 mk15 GR mk16 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRK17 mk16 GR mk17 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRK18 mk17 GR mk18 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRK19 mk18 GR 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.option itl1=1000
.nodeset v(PB)={vdd-0.8} v(PBM)={vdd-0.8} v(xopen.k)=0.05 v(xopen.kb)={vdd} v(xopen.d)=0 v(xopen.db)={vdd} v(xopen.e)={vdd} v(xopen.ts)=0 v(xopen.t)=0 v(xopen.g)=0.67 v(NB)=0.39 v(xopen.q)={vdd-0.8} v(xopen.h)={vdd} v(xopen.f)=0 v(xopen.en)={vdd-0.57} v(xopen.eh)=0
+ v(xopen.q1)={vdd-0.14} v(xopen.r)=0.056 v(xopen.cb)=0.29 v(xopen.sub)={vdd} v(SU)=0 v(xopen.pus)=0.6
.control
op
let ib_op_na = abs(@m.xrp1.msky130_fd_pr__pfet_01v8[id])*1e9
let r_eq = abs(i(vdm))/abs(@m.xrp1.msky130_fd_pr__pfet_01v8[id])
echo "ib_op_na = $&ib_op_na"
let k_eff = abs(i(vkm))/abs(@m.xrp1.msky130_fd_pr__pfet_01v8[id])
let su_threshold_frac = k_eff/r_eq
echo "md_over_ib_op = $&r_eq"
echo "k_units = $&k_eff"
echo "su_threshold_frac = $&su_threshold_frac"
ac lin 1 1 1
let g = v(pb)/v(pbm)
let gain = mag(g)
let phase_deg = 180/pi*ph(g)
echo "gain = $&gain"
echo "phase_deg = $&phase_deg"
save v(pbt) v(sut) v(vddt) @m.xrp1t.msky130_fd_pr__pfet_01v8[id]
tran 2u 3m uic
meas tran ibt find @m.xrp1t.msky130_fd_pr__pfet_01v8[id] at=2.9m
let ib_tran_na = abs(ibt)*1e9
let op_vs_tran_pct = abs(op1.ib_op_na/ib_tran_na - 1)*100
echo "ib_tran_na = $&ib_tran_na"
echo "op_vs_tran_pct = $&op_vs_tran_pct"
let suh = v(sut) - v(vddt)/2
meas tran tsu when suh=0 fall=last
let tsu_ms = tsu*1e3
echo "su_fall_ms = $&tsu_ms"
.endc
.end
