* core_stage: the drawn ptat leaf alone, VREF at all 32 codes and the largest step (extracted leaf).
* Fixtures as in the stage bench: PB from an ideal 0.75 nA out of a diode-connected unit composite
* on its own supply; VCTAT held at 0.2477 V by an ideal source that takes the stage currents; T1..T31
* a thermometer of the swept code (ideal, VDD-level), TSRCH low; VREF loaded by an nfet gate W=4 L=1.
* One DC sweep of the code, 0 to 31. Figures: vref_c0_v, vref_c31_v, step_max_mv, step_min_mv.
.option reltol=1e-5 vntol=1e-8 abstol=1e-15
VDDB VDD 0 {vdd}
VDDF VDDF 0 {vdd}
XPB QPB PB VDDF VDDF sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBC PB PB QPB VDDF sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
IPB PB 0 0.75n
VCT VCTAT 0 0.2477
XDUT VDD 0 PB VCTAT
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16
+ T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 TS VREF partrim_ptat
XLD 0 VREF 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VTS TS 0 0
VCODE CODE 0 0
* slice k on when the code is at least k
BT1 T1 0 V = v(code) > 0.5 ? {vdd} : 0
BT2 T2 0 V = v(code) > 1.5 ? {vdd} : 0
BT3 T3 0 V = v(code) > 2.5 ? {vdd} : 0
BT4 T4 0 V = v(code) > 3.5 ? {vdd} : 0
BT5 T5 0 V = v(code) > 4.5 ? {vdd} : 0
BT6 T6 0 V = v(code) > 5.5 ? {vdd} : 0
BT7 T7 0 V = v(code) > 6.5 ? {vdd} : 0
BT8 T8 0 V = v(code) > 7.5 ? {vdd} : 0
BT9 T9 0 V = v(code) > 8.5 ? {vdd} : 0
BT10 T10 0 V = v(code) > 9.5 ? {vdd} : 0
BT11 T11 0 V = v(code) > 10.5 ? {vdd} : 0
BT12 T12 0 V = v(code) > 11.5 ? {vdd} : 0
BT13 T13 0 V = v(code) > 12.5 ? {vdd} : 0
BT14 T14 0 V = v(code) > 13.5 ? {vdd} : 0
BT15 T15 0 V = v(code) > 14.5 ? {vdd} : 0
BT16 T16 0 V = v(code) > 15.5 ? {vdd} : 0
BT17 T17 0 V = v(code) > 16.5 ? {vdd} : 0
BT18 T18 0 V = v(code) > 17.5 ? {vdd} : 0
BT19 T19 0 V = v(code) > 18.5 ? {vdd} : 0
BT20 T20 0 V = v(code) > 19.5 ? {vdd} : 0
BT21 T21 0 V = v(code) > 20.5 ? {vdd} : 0
BT22 T22 0 V = v(code) > 21.5 ? {vdd} : 0
BT23 T23 0 V = v(code) > 22.5 ? {vdd} : 0
BT24 T24 0 V = v(code) > 23.5 ? {vdd} : 0
BT25 T25 0 V = v(code) > 24.5 ? {vdd} : 0
BT26 T26 0 V = v(code) > 25.5 ? {vdd} : 0
BT27 T27 0 V = v(code) > 26.5 ? {vdd} : 0
BT28 T28 0 V = v(code) > 27.5 ? {vdd} : 0
BT29 T29 0 V = v(code) > 28.5 ? {vdd} : 0
BT30 T30 0 V = v(code) > 29.5 ? {vdd} : 0
BT31 T31 0 V = v(code) > 30.5 ? {vdd} : 0
.control
dc VCODE 0 31 1
let vr = v(vref)
let st = vr[1,31] - vr[0,30]
let vref_c0_v = vr[0]
let vref_c31_v = vr[31]
let step_max_mv = vecmax(st)*1e3
let step_min_mv = vecmin(st)*1e3
echo "vref_c0_v = $&vref_c0_v"
echo "vref_c31_v = $&vref_c31_v"
echo "step_max_mv = $&step_max_mv"
echo "step_min_mv = $&step_min_mv"
.endc
.end
