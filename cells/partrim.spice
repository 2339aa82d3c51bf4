* partrim: the IP at its pins (a level; decks .include it with one view of partrim_logic).
.subckt partrim VDD VSS VREF TRIM_PIN4 TRIM_PIN3 TRIM_PIN2 TRIM_PIN1 TRIM_PIN0 TEST CLK VTGT
+ CODE4 CODE3 CODE2 CODE1 CODE0 DONE READY
XCORE VDD VSS
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16
+ T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 TSRCH VREF PB NB SU partrim_core
* READY: started and settled since the last power-up or re-arm
XRDY VDD VSS PB NB SU READY partrim_ready
* comparator: on only in test mode; EN is TEST through a kit buffer (real level and edge)
XENB TEST VSS VSS VDD VDD EN sky130_fd_sc_hd__buf_1
XCOMP VDD VSS PB EN VREF VTGT CMPO partrim_comp
* the comparator's output enters the logic through a kit gate
XCMPB CMPO VSS VSS VDD VDD CMP sky130_fd_sc_hd__buf_1
* search and decoder: one logic block (d_cosim search and kit-cell decoder, or the routed netlist)
XLOGIC VDD VSS TEST CLK CMP TRIM_PIN4 TRIM_PIN3 TRIM_PIN2 TRIM_PIN1 TRIM_PIN0
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16
+ T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 TSRCH CODE4 CODE3 CODE2 CODE1 CODE0 DONE partrim_logic
* CLK pull-down: holds CLK low when the tester is gone; four W=0.5 L=20 in series with the gate on
* VDD, ~1 uA while the tester drives CLK high (1 mV across its 1 kOhm), nothing while CLK is low.
XCPD1 CLK VDD CP1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCPD2 CP1 VDD CP2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCPD3 CP2 VDD CP3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCPD4 CP3 VDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* TEST pull-down: holds TEST low (normal mode) when no tester drives it; as CLK's, 0.37 to 1.43 uA
* (ss 1.4 V to ff 1.95 V) while the tester's 1 kOhm drives it high (1.4 mV lost of 10), none when low.
XTPD1 TEST VDD TN1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTPD2 TN1 VDD TN2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTPD3 TN2 VDD TN3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTPD4 TN3 VDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* estimated wire loads: VREF runs to the comparator and the pin; the logic nets are short
CWVREF VREF VSS 20f
CWCMP CMPO VSS 2f
.ends partrim
