* loop: gain around the bias's positive-feedback loop at its operating point.
* partrim_bias_loop is partrim_bias with its loop opened at the mirror's gate: PB (the reference
* device's gate and drain) and PBM (the gate of every copy). The DC-closing fixture: a 1 TH
* inductor joins PB to PBM, so the operating point is the closed loop's, and a 1 F capacitor
* injects the AC test signal into PBM; at 1 Hz the inductor is open (6 TOhm against ~40 MOhm at PB)
* and gain = v(PB)/v(PBM). Loads on PB and NB: the gates of the blocks that copy them.
* The .op is checked against a settled transient of the closed cell (partrim_bias).
* Figures: gain (magnitude at 1 Hz), phase_deg, ib_op_na, ib_tran_na, op_vs_tran_pct.
.param ginj=1
.include $ROOT/cells/partrim_bias.spice
VDD VDD 0 {vdd}
XOPEN VDD 0 PB PBM NB partrim_bias_loop
LDC PB PBM 1T
CINJ PBM INJ 1
VINJ INJ 0 DC 0 AC 1
* gate loads of the copies elsewhere (ctat, ptat, comparator): estimated
CPBL PBM 0 60f
CNBL NB 0 30f
* the closed cell, started by its own start-up from a supply ramp
XCLOSED VDDT 0 PBT NBT partrim_bias
VDDT VDDT 0 PWL(0 0 10u {vdd})
CPBT PBT 0 60f
CNBT NBT 0 30f
* the bias current: replicas of the reference device XP1 (as in partrim_bias_loop) at its terminal
* voltages, so the figures need no device name inside the leaf (an extracted leaf has none)
EQ1 RQ1 0 xopen.q1 0 1
XRP1 RQ1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
EQ1T RQ1T 0 xclosed.xopen.q1 0 1
XRP1T RQ1T PBT VDDT VDDT sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.nodeset v(PB)={vdd-0.8} v(PBM)={vdd-0.8}
.control
op
let ib_op_na = abs(@m.xrp1.msky130_fd_pr__pfet_01v8[id])*1e9
echo "ib_op_na = $&ib_op_na"
ac lin 1 1 1
let g = v(pb)/v(pbm)
let gain = mag(g)
let phase_deg = 180/pi*ph(g)
echo "gain = $&gain"
echo "phase_deg = $&phase_deg"
save v(pbt) @m.xrp1t.msky130_fd_pr__pfet_01v8[id]
tran 2u 3m uic
meas tran ibt find @m.xrp1t.msky130_fd_pr__pfet_01v8[id] at=2.9m
let ib_tran_na = abs(ibt)*1e9
let op_vs_tran_pct = abs(op1.ib_op_na/ib_tran_na - 1)*100
echo "ib_tran_na = $&ib_tran_na"
echo "op_vs_tran_pct = $&op_vs_tran_pct"
.endc
.end
