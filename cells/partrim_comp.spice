* partrim_comp: two-stage open-loop comparator of the trim search, powered only in test mode.
* OUT high when INP > INN; EN low opens every bias path and parks each inner node at a rail.
.subckt partrim_comp VDD VSS PB EN INP INN OUT

* EN complement for the switches
XIEN EN VSS VSS VDD VDD ENB sky130_fd_sc_hd__inv_1

* bias: 3 separate unit copies of the PB source (W=1 L=16 each), gates always on PB
XMB1 PS1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of PB, 1 nA
XMB2 PS1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of PB, 1 nA
XMB3 PS1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of PB, 1 nA
XSB  NBC ENB PS1 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drain-side switch, on with EN: a few mV at 3 nA
XMD  NBC NBC VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode of the nfet mirror; L=4 keeps its gate load and turn-on short
XPN  NBC ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ parks NBC at VSS when off: tail off

* stage 1
XMT  TAIL NBC VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=4 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ tail x12, about 40 nA: gm of the pair sets the 1 mV decision time
XM1  X INP TAIL VSS sky130_fd_pr__nfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ input pair, weak inversion; W*L=100: 0.48 mV sigma of the pair
XM2  D INN TAIL VSS sky130_fd_pr__nfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ input pair, matched to XM1
XL2  D D VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=10 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror diode; W*L=160 for the load's share of offset; wide enough that X sits 0.3 V up at ss 1.4 V
XL1  X D VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=10 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror output, matched to XL2
XC1  X X D VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp, X above D: halves the swing to undo; off at the trip point
XC2  D D X VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp, X below D
XPD  D EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ parks the mirror gate at VDD when off
XPX  X EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ parks X at VDD when off: stage 2 off

* stage 2 and its replica
XM3  OUT X VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ gain stage; narrow and L=8: small gate on X, about 20 nA at balance
XRA  RM D VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ replica of XM3 at 1/4 W/L, gate on D: stage 2 trips at X = D, no systematic offset
XRB  NS D RM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ replica, upper half of the stack
XDR  NS NS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode taking the replica's current
XMS  OUT NS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink x4 of the replica: equals XM3's current when X = D
XPS  NS ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ parks NS at VSS when off
XPO  OUT ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ parks OUT at VSS when off

* estimated wire loads
CW1 X VSS 2f $ estimated wire load
CW2 D VSS 2f $ estimated wire load
CW3 TAIL VSS 2f $ estimated wire load
CW4 NBC VSS 2f $ estimated wire load
CW5 OUT VSS 2f $ estimated wire load
CW6 PS1 VSS 1f $ estimated wire load
CW7 ENB VSS 1f $ estimated wire load
CW8 NS VSS 1f $ estimated wire load
CW9 RM VSS 0.5f $ estimated wire load
.ends partrim_comp
