* partrim_ctat: junction diode VD = njs VT ln(ID/IS), halved by a stacked nfet pair, VCTAT = VD/2.
* The NB sink takes the stage currents of partrim_ptat back out of VCTAT.
.subckt partrim_ctat VDD VSS PB NB VD VCTAT
* diode feed: two PB units (composites as in partrim_bias), ID ~ 1.8 nA at tt, 27 C
XF1  QF1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF1C VD PB QF1 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF2  QF2 PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF2C VD PB QF2 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the diode: its current IS its junction, so the areas are those drawn: W=0.5 with 0.29 um of
* diffusion each side (0.29 um2, 3.16 um of perimeter, perimeter-dominated). VD ~ 0.50 V at tt, 27 C.
XD VD VD VD VSS sky130_fd_pr__pfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* halving pair: each half a self-cascode composite of L=1 devices (the kit's L=0.15 nfet has a
* higher threshold than L=1, and L=0.5 carries no more per W): a source device W=69 L=1 (S=69:
* 2 nA at ss, 27 C, the weakest corner; the sink's 0.2 nA residual at 70 C then moves the ratio
* by < 0.003) under a drain device of 3 x W=115 L=1 (S=345, 5x the source device).
* The source device then sits at VDS ~ 4.5 VT in both halves, and the upper half's 1.3 V more of
* drain voltage moves its VGS by < 1 mV (plain W=40 L=1: 7.7 mV).
XHU   XU VD VCTAT VCTAT sky130_fd_pr__nfet_01v8 W=69 L=1 nf=1 ad=20.01 as=20.01 pd=138.6 ps=138.6   ; upper half, own p-well at VCTAT: no body effect
XHUC1 VDD VD XU VCTAT sky130_fd_pr__nfet_01v8 W=115 L=1 nf=1 ad=33.35 as=33.35 pd=230.6 ps=230.6    ; drain on VDD: the pair draws nothing from VD
XHUC2 VDD VD XU VCTAT sky130_fd_pr__nfet_01v8 W=115 L=1 nf=1 ad=33.35 as=33.35 pd=230.6 ps=230.6
XHUC3 VDD VD XU VCTAT sky130_fd_pr__nfet_01v8 W=115 L=1 nf=1 ad=33.35 as=33.35 pd=230.6 ps=230.6
XHL   XL VCTAT VSS VSS sky130_fd_pr__nfet_01v8 W=69 L=1 nf=1 ad=20.01 as=20.01 pd=138.6 ps=138.6     ; lower half, own p-well at VSS
XHLC1 VCTAT VCTAT XL VSS sky130_fd_pr__nfet_01v8 W=115 L=1 nf=1 ad=33.35 as=33.35 pd=230.6 ps=230.6
XHLC2 VCTAT VCTAT XL VSS sky130_fd_pr__nfet_01v8 W=115 L=1 nf=1 ad=33.35 as=33.35 pd=230.6 ps=230.6
XHLC3 VCTAT VCTAT XL VSS sky130_fd_pr__nfet_01v8 W=115 L=1 nf=1 ad=33.35 as=33.35 pd=230.6 ps=230.6
* The upper half's isolated p-well sits at VCTAT over a deep n-well at VDD. The kit has no
* p-well/deep-n-well diode model, and its p-well/n-diffusion diode as a stand-in stops the transient
* (timestep too small at the ramp); that reverse junction (~pA at 70 C) is left to the extraction.
* NB sink: 4 units (8 x W=1 L=16, each half a unit, as NA in partrim_bias) take the stage currents,
* matched to the 4 PB units of the stage sources, so the pair carries only its own current
XS1 VCTAT NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2 VCTAT NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3 VCTAT NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4 VCTAT NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5 VCTAT NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS6 VCTAT NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS7 VCTAT NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS8 VCTAT NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* estimated wire loads
CWVD VD VSS 3f
CWVC VCTAT VSS 5f
.ends partrim_ctat
