* partrim_bias_loop: resistor-free self-biased subthreshold current source, loop opened at the mirror.
* PB: reference gate and drain; PBM: gate of every copy (joined in partrim_bias, opened on the loop bench).
* SU: high while the start-up injects or re-arms (K or D).
.subckt partrim_bias_loop VDD VSS PB PBM NB SU

* pfet mirror, self-cascode composites (upper W=1 L=20 sets the unit; lower W=2 L=1 takes the VDS)
XP1  Q1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; long: sets the ratio, low DIBL
XP1C PB PB Q1 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    ; S ratio 40: keeps Q1 ~3 VT below VDD
XP2  Q2 PBM VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; long: sets the ratio, low DIBL
XP2C NB PBM Q2 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    ; S ratio 40: keeps Q2 ~3 VT below VDD
XP3  Q3 PBM VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; long: sets the ratio, low DIBL
XP3C G PBM Q3 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    ; S ratio 40: keeps Q3 ~3 VT below VDD
* weak-inversion pair: NA one unit of two W=1 L=16 devices, NK six units (K = 6, VR = VT ln 6 ~ 46 mV + body)
XNA1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; diode, half of the unit
XNA2 NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; diode, half of the unit
XNK1 CB NB R VSS sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; K: separate instances, each its own draw
XNK2 CB NB R VSS sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; K: separate instances, each its own draw
XNK3 CB NB R VSS sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; K: separate instances, each its own draw
XNK4 CB NB R VSS sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; K: separate instances, each its own draw
XNK5 CB NB R VSS sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; K: separate instances, each its own draw
XNK6 CB NB R VSS sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; K: separate instances, each its own draw
XNK7 CB NB R VSS sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; K: separate instances, each its own draw
XNK8 CB NB R VSS sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; K: separate instances, each its own draw
XNK9 CB NB R VSS sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; K: separate instances, each its own draw
XNK10 CB NB R VSS sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; K: separate instances, each its own draw
XNK11 CB NB R VSS sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; K: separate instances, each its own draw
XNK12 CB NB R VSS sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; K: separate instances, each its own draw
XNC PB G CB VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; cascode: holds CB ~0.3 V at any VDD
* self-cascode 'resistor': NR 19 x (W=0.5 L=20) from R to VSS, NG 24 x (W=0.5 L=20) from G to R; common gate G.
* (W=0.5, not 0.42: the kit's W=0.42 L=20 nfet stops the transient at ss with 'timestep too small'.)
* Moderate inversion (IC ~ 1 to 3) at 0.9 nA: long and narrow, so the loop gain stays ~0.65 (weak inversion would make it 1).
XNR1 R G r1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNR2 r1 G r2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNR3 r2 G r3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNR4 r3 G r4 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNR5 r4 G r5 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNR6 r5 G r6 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNR7 r6 G r7 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNR8 r7 G r8 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNR9 r8 G r9 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNR10 r9 G r10 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNR11 r10 G r11 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNR12 r11 G r12 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNR13 r12 G r13 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNR14 r13 G r14 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNR15 r14 G r15 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNR16 r15 G r16 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNR17 r16 G r17 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNR18 r17 G r18 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNR19 r18 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNG1 G G g1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNG2 g1 G g2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNG3 g2 G g3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNG4 g3 G g4 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNG5 g4 G g5 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNG6 g5 G g6 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNG7 g6 G g7 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNG8 g7 G g8 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNG9 g8 G g9 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNG10 g9 G g10 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNG11 g10 G g11 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNG12 g11 G g12 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNG13 g12 G g13 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNG14 g13 G g14 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNG15 g14 G g15 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNG16 g15 G g16 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNG17 g16 G g17 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNG18 g17 G g18 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNG19 g18 G g19 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNG20 g19 G g20 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNG21 g20 G g21 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNG22 g21 G g22 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNG23 g22 G g23 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNG24 g23 G R VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* start-up: T lifted through CT when DB rises (the supply's ramp, or the return above the loop's
* headroom after a re-arm) or K rises; MS pulls PB down while T is high; KB or a high G empties T
XMS1 PB T MS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; injection: T's charge, no static pull-up to fight
XMS2 MS T VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; stacked: off at VGS=0 with fA-level leakage
XCT T DB sky130_fd_pr__cap_mim_m3_1 W=7 L=7                           ; 0.1 pF: T follows DB to about half its swing
XCTK T K sky130_fd_pr__cap_mim_m3_1 W=4 L=4                           ; and K: a return that did not re-arm injects too
XTK T KB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58     ; ends the injection once K decides running
XTD T D VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58      ; no kick while re-armed: T waits for the release
XTG1 T G tg1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; G near its final value empties T: 6 x L=20
XTG2 tg1 G tg2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; (4 let go early at ss, 0 C; 12 late at ss, 70 C)
XTG3 tg2 G tg3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTG4 tg3 G tg4 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTG5 tg4 G tg5 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTG6 tg5 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* decision K: two PB units up against MD, a G-driven copy of NR, down. Once running MD carries
* ~3.2 units, so K falls where G's drive reaches 2/3.2 of the PB current's: a fixed fraction of
* IB at every corner (a fixed pull-up would not scale with IB, R15)
XKP1 KQ1 PBM VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; unit as XP1
XKP1C K PBM KQ1 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKP2 KQ2 PBM VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; second unit: k = 2
XKP2C K PBM KQ2 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCK K VDD sky130_fd_pr__cap_mim_m3_1 W=8 L=8                          ; K follows VDD up: not running until decided
XMD1 K G d1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD2 d1 G d2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD3 d2 G d3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD4 d3 G d4 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD5 d4 G d5 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD6 d5 G d6 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD7 d6 G d7 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD8 d7 G d8 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD9 d8 G d9 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD10 d9 G d10 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD11 d10 G d11 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD12 d11 G d12 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD13 d12 G d13 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD14 d13 G d14 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD15 d14 G d15 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD16 d15 G d16 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD17 d16 G d17 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD18 d17 G d18 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD19 d18 G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XKD K DB VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; a re-arm sets K: the return injects
* KB = not K: one PB unit up, a short nfet down
XKBP KBQ PBM VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKBPC KB PBM KBQ VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKBN KB K VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; beats the unit at K ~ Vt
* K leaker: holds K high at zero current, pA against two PB units once running
XKL K VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; off lvt pfet: 0.06 nA at ff, 70 C, 3 % of two units
* static injection while K says not running: a bounded current, so the start needs no supply edge.
* XPU (gate at VSS) feeds the TS diode through XPUS (on while KB is low); MSS copies it into PB at
* 1/20. A high G empties TS (XSG); a running loop (K low, KB high) opens XPUS.
XPUS PUS KB VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; small gate: KB stays quiet on a ramp
XPU1 pu1 VSS PUS VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; 20 x lvt L=20: 0.1 nA at ss 1.1 V to 3 nA at ff 1.95 V after the copy
XPU2 pu2 VSS pu1 VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPU3 pu3 VSS pu2 VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPU4 pu4 VSS pu3 VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPU5 pu5 VSS pu4 VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPU6 pu6 VSS pu5 VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPU7 pu7 VSS pu6 VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPU8 pu8 VSS pu7 VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPU9 pu9 VSS pu8 VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPU10 pu10 VSS pu9 VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPU11 pu11 VSS pu10 VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPU12 pu12 VSS pu11 VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPU13 pu13 VSS pu12 VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPU14 pu14 VSS pu13 VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPU15 pu15 VSS pu14 VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPU16 pu16 VSS pu15 VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPU17 pu17 VSS pu16 VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPU18 pu18 VSS pu17 VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPU19 pu19 VSS pu18 VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPU20 TS VSS pu19 VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSC1 TS TS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; diode of two units
XSC2 TS TS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSS1 PB TS mss1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; copy: 10 units in series, 1/20 of XPU's current
XMSS2 mss1 TS mss2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSS3 mss2 TS mss3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSS4 mss3 TS mss4 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSS5 mss4 TS mss5 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSS6 mss5 TS mss6 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSS7 mss6 TS mss7 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSS8 mss7 TS mss8 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSS9 mss8 TS mss9 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSS10 mss9 TS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSG TS G VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; G near or over its final value empties TS (R33)
* headroom replica: an hvt diode (VSG ~ P1's, Q ~ PB) over an lvt diode (0.08 to 0.22 V) and an
* IB/4 sink. Its current falls once VDD < VSG + that diode + VDSsat, 0.1 to 0.2 V before the loop's own
* floor (PB ~ 0.1 V). E compares two hvt copies of it (IB/2 nominal) with 3/8 IB of NB copies:
* E low once the replica carries under 75 % (loop at ~80 % of IB: 1.15 V ss, 1.02 V tt, 0.84 V ff).
XQP Q Q VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; hvt W=0.5 L=20 at IB/4: VSG within 5 mV of P1's
XQD Q Q QD VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; the margin over the loop's floor
XQN1 QD NB qn1 VSS sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; IB/4
XQN2 qn1 NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEP1 E Q VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; copies of XQP: IB/2 while the replica has headroom
XEP2 E Q VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCE E VDD sky130_fd_pr__cap_mim_m3_1 W=4 L=4                            ; E starts high on power-up: no re-arm from a ramp
XENK E KB EN VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; re-arms only a running loop (K low):
XEND E D EN VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; a start's kick drops the replica too
XENA1 EN NB ena1 VSS sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; IB/4
XENA2 ena1 NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENB1 EN NB enb1 VSS sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; IB/8: 3/8 IB in all
XENB2 enb1 NB enb2 VSS sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENB3 enb2 NB enb3 VSS sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENB4 enb3 NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENS E D EH VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; while re-armed, IB/16 more: release at 87.5 %
XENH1 EH NB enh1 VSS sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; IB/16: the hysteresis
XENH2 enh1 NB enh2 VSS sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENH3 enh2 NB enh3 VSS sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENH4 enh3 NB enh4 VSS sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENH5 enh4 NB enh5 VSS sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENH6 enh5 NB enh6 VSS sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENH7 enh6 NB enh7 VSS sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENH8 enh7 NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* re-arm D = not E, latched by XENS: all or nothing. D empties G and sets K, so the static path
* biases the replica; D falls once it reads headroom again, and DB's edge kicks T through CT.
* Release 1.25 V ss, 1.14 V tt, 0.90 V ff (hysteresis 0.06 to 0.12 V).
* fast dips: H keeps the supply's level (lvt diode, 1 pF); XDP lifts F from H once VDD falls a
* threshold under it, and F empties E: D re-arms in microseconds, where the replica's nA comparison
* against E's wiring takes a millisecond. XFL (gate VDD) holds F down at any VDD in range.
XDH H H VDD H sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; lvt diode: H within ~0.1 V of VDD
XCH H VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22                        ; ~1 pF: holds H through the dip
XDP F VDD H H sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; on once VDD < H - |Vt|; long: ~1 nA leak at ff, 70 C
XFL F VDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; 1.5 uA at VDD 1.4 beats XDP on a 1.95-1.4 V step; 9 nA at 0.6 V
XEF E F VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58     ; empties E; long: pA off, against E's IB/2
XDIP D E VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; lvt: D reaches VDD at 0.6 V, ss; weak:
XDIN D E VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; D falls once E is 0.5 V up at 1.4 V (0.24 V at 0.6 V, ss)
XDBP DB D VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; DB = not D, lvt for low VDD
XDBN DB D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRG G D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; empties G's 5 pF while re-armed; lvt for low VDD
* SU = K or D: SUB pulled up by a PB unit, down by K or D; SU from SUB
XSBP SBQ PBM VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSBPC SUB PBM SBQ VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSBK1 SUB K sbk VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; 2 x L=20: off at K ~ 0.4 V,
XSBK2 sbk K VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; which a rising step couples into K
XSBD SUB D VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSUP SU SUB VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; SU high while SUB low
XSUN SU NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     ; half a unit pulls SU low once SUB is high
* PB and NB hold the gate voltage of every copy: kit MIM capacitors to their own rails keep the
* comparator's switching and supply steps off them (PB to VDD holds VSG; NB to VSS holds VGS),
* so a kick does not reach the slow G node (5 pF of stack gates) and take milliseconds to die.
XCPB PB VDD sky130_fd_pr__cap_mim_m3_1 W=16 L=16   ; ~0.5 pF
XCNB NB VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10   ; ~0.2 pF
.ends partrim_bias_loop
