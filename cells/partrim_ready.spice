* partrim_ready: READY, high a settling time after SU falls; low while SU is high or VDD is short.
.subckt partrim_ready VDD VSS PB NB SU READY

* supply flag LV: an NB sink of IB/4 under a replica of the stages' top (a pfet diode over an nfet
* diode, 0.07 V over the stages' own floor at ss); the pfet diode's copy against IB/8: LOK falls
* once VDD can't carry the stack and the sink (1.19 V down, 1.25 V up at ss; 0.92 V down at ff)
XLD1 LW LW VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; replica stack: the stages' pfet VSG
XLD2 LW LW LS2 VSS sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; and an nfet VGS, as G3 over VREF
XLN LS2 NB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58     ; IB/4 from NB (a quarter of NA)
XLC LOK LW VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; copy of the stack's current
XLS1 LOK NB ls VSS sky130_fd_pr__nfet_01v8 W=0.5 L=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58     ; IB/8 against it: trips at half
XLS2 ls NB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XVP LV LOK VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58      ; LV = not LOK, long: little
XVN LV LOK VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58      ; current while LOK crosses

* timer: a narrow PB copy charges CT from 0 V; SU or LV empties it
XTP RC1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58     ; ~1.1 IB (narrow: more per width), 10 um2 on PB
XTPC RC PB RC1 VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCT1 RC VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=19.27                                            ; 2 x 578 um2, ~2.3 pF: READY past the
XCT2 RC VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=19.27                                            ; start's tail, ss to ff (a kit MIM is 30 um at most)
XTS RC SU VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58     ; SU empties it in microseconds
XTL RC LV VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58     ; so does LV

* trip: a weak inverter near half of VDD (the timer then scales as VDD / IB, nearly flat over the
* corners); long devices: little current while CT crosses; RD rail to rail after it
XIP RD RC VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; pfet twice as wide: trip ~0.4 VDD
XIN1 RD RC in1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIN2 in1 RC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* READY = not (RD or SU or LV): a kit gate, falls at once when SU or LV rises
XNOR RD SU LV VSS VSS VDD VDD READY sky130_fd_sc_hd__nor3_1
.ends partrim_ready
