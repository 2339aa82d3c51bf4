* partrim_ptat: three stacked self-cascode PTAT stages, 31 thermometer trim slices, a half-step search slice.
* Slices 1-11, 12-21, 22-31 in stages 1-3, each switched at its source; sizes from model/ptat_sizing.py.
.subckt partrim_ptat VDD VSS PB VCTAT
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16
+ T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 TSRCH VREF

* ---- upper-device sources from PB: unit composites as in partrim_bias (W=1 L=20 sets the ratio,
*      W=2 L=1 on its drain takes the drain voltage): 1, 1 and 2 units; the ctat sink takes 4 units
XP1   Q1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ 1 unit, stage 1
XP1C  G1 PB Q1 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2   Q2 PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ 1 unit, stage 2
XP2C  G2 PB Q2 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3A  Q3A PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 2 units, stage 3 (faster VREF)
XP3AC G3 PB Q3A VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3B  Q3B PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3BC G3 PB Q3B VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- stage 1: upper fixed part (three equal instances), source X1, drain = gate = G1
XMU1F0 G1 G1 X1 VSS sky130_fd_pr__nfet_01v8 W=27.41 L=3 nf=1 ad=7.949 as=7.949 pd=55.4 ps=55.4 $ fixed part 1/3: L=3 in all upper parts, one law; >= 7 um wide, one W bin
XMU1F1 G1 G1 X1 VSS sky130_fd_pr__nfet_01v8 W=27.41 L=3 nf=1 ad=7.949 as=7.949 pd=55.4 ps=55.4 $ fixed part 2/3
XMU1F2 G1 G1 X1 VSS sky130_fd_pr__nfet_01v8 W=27.41 L=3 nf=1 ad=7.949 as=7.949 pd=55.4 ps=55.4 $ fixed part 3/3
* slices, each switched at its source; slice k on when code >= k
XMU1S1 G1 G1 S1 VSS sky130_fd_pr__nfet_01v8 W=9.51 L=3 nf=1 ad=2.758 as=2.758 pd=19.6 ps=19.6 $ slice 1
XMSW1 S1 T1 X1 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch 1: lvt, VGS ~0.7 V at ss with the source near 0.72 V; 0.26 mV drop
XMU1S2 G1 G1 S2 VSS sky130_fd_pr__nfet_01v8 W=10.57 L=3 nf=1 ad=3.065 as=3.065 pd=21.72 ps=21.72 $ slice 2
XMSW2 S2 T2 X1 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch 2: gate T2
XMU1S3 G1 G1 S3 VSS sky130_fd_pr__nfet_01v8 W=11.75 L=3 nf=1 ad=3.407 as=3.407 pd=24.08 ps=24.08 $ slice 3
XMSW3 S3 T3 X1 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch 3: gate T3
XMU1S4 G1 G1 S4 VSS sky130_fd_pr__nfet_01v8 W=13.06 L=3 nf=1 ad=3.787 as=3.787 pd=26.7 ps=26.7 $ slice 4
XMSW4 S4 T4 X1 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch 4: gate T4
XMU1S5 G1 G1 S5 VSS sky130_fd_pr__nfet_01v8 W=14.53 L=3 nf=1 ad=4.214 as=4.214 pd=29.64 ps=29.64 $ slice 5
XMSW5 S5 T5 X1 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch 5: gate T5
XMU1S6 G1 G1 S6 VSS sky130_fd_pr__nfet_01v8 W=16.16 L=3 nf=1 ad=4.686 as=4.686 pd=32.9 ps=32.9 $ slice 6
XMSW6 S6 T6 X1 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch 6: gate T6
XMU1S7 G1 G1 S7 VSS sky130_fd_pr__nfet_01v8 W=17.98 L=3 nf=1 ad=5.214 as=5.214 pd=36.54 ps=36.54 $ slice 7
XMSW7 S7 T7 X1 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch 7: gate T7
XMU1S8 G1 G1 S8 VSS sky130_fd_pr__nfet_01v8 W=20.03 L=3 nf=1 ad=5.809 as=5.809 pd=40.64 ps=40.64 $ slice 8
XMSW8 S8 T8 X1 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch 8: gate T8
XMU1S9 G1 G1 S9 VSS sky130_fd_pr__nfet_01v8 W=22.28 L=3 nf=1 ad=6.461 as=6.461 pd=45.14 ps=45.14 $ slice 9
XMSW9 S9 T9 X1 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch 9: gate T9
XMU1S10 G1 G1 S10 VSS sky130_fd_pr__nfet_01v8 W=24.82 L=3 nf=1 ad=7.198 as=7.198 pd=50.22 ps=50.22 $ slice 10
XMSW10 S10 T10 X1 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch 10: gate T10
XMU1S11 G1 G1 S11 VSS sky130_fd_pr__nfet_01v8 W=27.64 L=3 nf=1 ad=8.016 as=8.016 pd=55.86 ps=55.86 $ slice 11
XMSW11 S11 T11 X1 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch 11: gate T11
* lower stack: 2 devices of L=7.8 in series (one long device); L longer than the upper 3 um
* so the two L's Vth temperature slopes cancel the stage's 0 K intercept; Sl keeps slices >= 7 um
XML1_1 L1_1 G1 VCTAT VSS sky130_fd_pr__nfet_01v8 W=18.72 L=7.8 nf=1 ad=5.429 as=5.429 pd=38.02 ps=38.02 $ lower 1/2
XML1_2 X1 G1 L1_1 VSS sky130_fd_pr__nfet_01v8 W=18.72 L=7.8 nf=1 ad=5.429 as=5.429 pd=38.02 ps=38.02 $ lower 2/2

* ---- stage 2: upper fixed part (three equal instances), source X2, drain = gate = G2
XMU2F0 G2 G2 X2 VSS sky130_fd_pr__nfet_01v8 W=25.15 L=3 nf=1 ad=7.293 as=7.293 pd=50.88 ps=50.88 $ fixed part 1/3
XMU2F1 G2 G2 X2 VSS sky130_fd_pr__nfet_01v8 W=25.15 L=3 nf=1 ad=7.293 as=7.293 pd=50.88 ps=50.88 $ fixed part 2/3
XMU2F2 G2 G2 X2 VSS sky130_fd_pr__nfet_01v8 W=25.15 L=3 nf=1 ad=7.293 as=7.293 pd=50.88 ps=50.88 $ fixed part 3/3
* slices, each switched at its source; slice k on when code >= k
XMU2S12 G2 G2 S12 VSS sky130_fd_pr__nfet_01v8 W=8.78 L=3 nf=1 ad=2.546 as=2.546 pd=18.14 ps=18.14 $ slice 12
XMSW12 S12 T12 X2 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch 12: gate T12
XMU2S13 G2 G2 S13 VSS sky130_fd_pr__nfet_01v8 W=9.76 L=3 nf=1 ad=2.83 as=2.83 pd=20.1 ps=20.1 $ slice 13
XMSW13 S13 T13 X2 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch 13: gate T13
XMU2S14 G2 G2 S14 VSS sky130_fd_pr__nfet_01v8 W=10.86 L=3 nf=1 ad=3.149 as=3.149 pd=22.3 ps=22.3 $ slice 14
XMSW14 S14 T14 X2 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch 14: gate T14
XMU2S15 G2 G2 S15 VSS sky130_fd_pr__nfet_01v8 W=12.08 L=3 nf=1 ad=3.503 as=3.503 pd=24.74 ps=24.74 $ slice 15
XMSW15 S15 T15 X2 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch 15: gate T15
XMU2S16 G2 G2 S16 VSS sky130_fd_pr__nfet_01v8 W=13.44 L=3 nf=1 ad=3.898 as=3.898 pd=27.46 ps=27.46 $ slice 16
XMSW16 S16 T16 X2 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch 16: gate T16
XMU2S17 G2 G2 S17 VSS sky130_fd_pr__nfet_01v8 W=14.96 L=3 nf=1 ad=4.338 as=4.338 pd=30.5 ps=30.5 $ slice 17
XMSW17 S17 T17 X2 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch 17: gate T17
XMU2S18 G2 G2 S18 VSS sky130_fd_pr__nfet_01v8 W=16.65 L=3 nf=1 ad=4.828 as=4.828 pd=33.88 ps=33.88 $ slice 18
XMSW18 S18 T18 X2 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch 18: gate T18
XMU2S19 G2 G2 S19 VSS sky130_fd_pr__nfet_01v8 W=18.55 L=3 nf=1 ad=5.38 as=5.38 pd=37.68 ps=37.68 $ slice 19
XMSW19 S19 T19 X2 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch 19: gate T19
XMU2S20 G2 G2 S20 VSS sky130_fd_pr__nfet_01v8 W=20.66 L=3 nf=1 ad=5.991 as=5.991 pd=41.9 ps=41.9 $ slice 20
XMSW20 S20 T20 X2 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch 20: gate T20
XMU2S21 G2 G2 S21 VSS sky130_fd_pr__nfet_01v8 W=23.01 L=3 nf=1 ad=6.673 as=6.673 pd=46.6 ps=46.6 $ slice 21
XMSW21 S21 T21 X2 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch 21: gate T21
* lower stack: 2 devices of L=7.8 in series (one long device); L longer than the upper 3 um
* so the two L's Vth temperature slopes cancel the stage's 0 K intercept; Sl keeps slices >= 7 um
XML2_1 L2_1 G2 X1 VSS sky130_fd_pr__nfet_01v8 W=12.87 L=7.8 nf=1 ad=3.732 as=3.732 pd=26.32 ps=26.32 $ lower 1/2
XML2_2 X2 G2 L2_1 VSS sky130_fd_pr__nfet_01v8 W=12.87 L=7.8 nf=1 ad=3.732 as=3.732 pd=26.32 ps=26.32 $ lower 2/2

* ---- stage 3: upper fixed part (three equal instances), source VREF, drain = gate = G3
XMU3F0 G3 G3 VREF VSS sky130_fd_pr__nfet_01v8 W=30.42 L=3 nf=1 ad=8.822 as=8.822 pd=61.42 ps=61.42 $ fixed part 1/3
XMU3F1 G3 G3 VREF VSS sky130_fd_pr__nfet_01v8 W=30.42 L=3 nf=1 ad=8.822 as=8.822 pd=61.42 ps=61.42 $ fixed part 2/3
XMU3F2 G3 G3 VREF VSS sky130_fd_pr__nfet_01v8 W=30.42 L=3 nf=1 ad=8.822 as=8.822 pd=61.42 ps=61.42 $ fixed part 3/3
* slices, each switched at its source; slice k on when code >= k
XMU3S22 G3 G3 S22 VSS sky130_fd_pr__nfet_01v8 W=10.49 L=3 nf=1 ad=3.042 as=3.042 pd=21.56 ps=21.56 $ slice 22
XMSW22 S22 T22 VREF VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch 22: gate T22
XMU3S23 G3 G3 S23 VSS sky130_fd_pr__nfet_01v8 W=11.65 L=3 nf=1 ad=3.378 as=3.378 pd=23.88 ps=23.88 $ slice 23
XMSW23 S23 T23 VREF VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch 23: gate T23
XMU3S24 G3 G3 S24 VSS sky130_fd_pr__nfet_01v8 W=12.96 L=3 nf=1 ad=3.758 as=3.758 pd=26.5 ps=26.5 $ slice 24
XMSW24 S24 T24 VREF VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch 24: gate T24
XMU3S25 G3 G3 S25 VSS sky130_fd_pr__nfet_01v8 W=14.4 L=3 nf=1 ad=4.176 as=4.176 pd=29.38 ps=29.38 $ slice 25
XMSW25 S25 T25 VREF VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch 25: gate T25
XMU3S26 G3 G3 S26 VSS sky130_fd_pr__nfet_01v8 W=16.02 L=3 nf=1 ad=4.646 as=4.646 pd=32.62 ps=32.62 $ slice 26
XMSW26 S26 T26 VREF VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch 26: gate T26
XMU3S27 G3 G3 S27 VSS sky130_fd_pr__nfet_01v8 W=17.81 L=3 nf=1 ad=5.165 as=5.165 pd=36.2 ps=36.2 $ slice 27
XMSW27 S27 T27 VREF VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch 27: gate T27
XMU3S28 G3 G3 S28 VSS sky130_fd_pr__nfet_01v8 W=19.82 L=3 nf=1 ad=5.748 as=5.748 pd=40.22 ps=40.22 $ slice 28
XMSW28 S28 T28 VREF VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch 28: gate T28
XMU3S29 G3 G3 S29 VSS sky130_fd_pr__nfet_01v8 W=22.05 L=3 nf=1 ad=6.394 as=6.394 pd=44.68 ps=44.68 $ slice 29
XMSW29 S29 T29 VREF VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch 29: gate T29
XMU3S30 G3 G3 S30 VSS sky130_fd_pr__nfet_01v8 W=24.54 L=3 nf=1 ad=7.117 as=7.117 pd=49.66 ps=49.66 $ slice 30
XMSW30 S30 T30 VREF VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch 30: gate T30
XMU3S31 G3 G3 S31 VSS sky130_fd_pr__nfet_01v8 W=27.32 L=3 nf=1 ad=7.923 as=7.923 pd=55.22 ps=55.22 $ slice 31
XMSW31 S31 T31 VREF VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch 31: gate T31
* lower stack: 4 devices of L=7.5 in series (one long device); L longer than the upper 3 um
* so the two L's Vth temperature slopes cancel the stage's 0 K intercept; Sl keeps slices >= 7 um
XML3_1 L3_1 G3 X2 VSS sky130_fd_pr__nfet_01v8 W=10 L=7.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lower 1/4
XML3_2 L3_2 G3 L3_1 VSS sky130_fd_pr__nfet_01v8 W=10 L=7.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lower 2/4
XML3_3 L3_3 G3 L3_2 VSS sky130_fd_pr__nfet_01v8 W=10 L=7.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lower 3/4
XML3_4 VREF G3 L3_3 VSS sky130_fd_pr__nfet_01v8 W=10 L=7.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lower 4/4

* ---- TSRCH slice: two series devices across stage 1's source-side lower device: stage 1's Sl rises
* ~6 %, VREF falls by h ~ 1.50 mV (half a step) at any code; L from model/ptat_sizing.py; switch at source
XMT1 TSA G1 TSB VSS sky130_fd_pr__nfet_01v8 W=7.2 L=12.8 nf=1 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ TSRCH slice, source side
XMT2 L1_1 G1 TSA VSS sky130_fd_pr__nfet_01v8 W=7.2 L=12.8 nf=1 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ TSRCH slice, drain side
XMTSW TSB TSRCH VCTAT VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ TSRCH switch at VCTAT (VGS >= 1.1 V on)
.ends partrim_ptat

