* model: the core (bias, ctat, ptat) at one code from ideal slice levels, for the model's block runs.
* benches/model_runs.py writes the control block (transient, then operating points at chosen codes).
.include cells/partrim_bias.spice
.include cells/partrim_core.spice
.option itl1=1000   $ Newton from the nodesets at every code: the start-up's dead state is a DC solution too
.param code=16
XDUT VDD 0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16
+ T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 TS VREF PB NB SU partrim_core
VDD VDD 0 DC {vdd} AC 1 PWL(0 0 10u {vdd})
* VREF load: 1 pF kit MIM capacitor and the error amplifier's gate
XCL VREF 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XEA 0 VREF 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* supply: DC level for the operating points, AC for .noise, a 10 us ramp for the transients
* slice k on when code >= k; TSRCH low (normal mode)
VT1 T1 0 {code >= 1 ? vdd : 0}
VT2 T2 0 {code >= 2 ? vdd : 0}
VT3 T3 0 {code >= 3 ? vdd : 0}
VT4 T4 0 {code >= 4 ? vdd : 0}
VT5 T5 0 {code >= 5 ? vdd : 0}
VT6 T6 0 {code >= 6 ? vdd : 0}
VT7 T7 0 {code >= 7 ? vdd : 0}
VT8 T8 0 {code >= 8 ? vdd : 0}
VT9 T9 0 {code >= 9 ? vdd : 0}
VT10 T10 0 {code >= 10 ? vdd : 0}
VT11 T11 0 {code >= 11 ? vdd : 0}
VT12 T12 0 {code >= 12 ? vdd : 0}
VT13 T13 0 {code >= 13 ? vdd : 0}
VT14 T14 0 {code >= 14 ? vdd : 0}
VT15 T15 0 {code >= 15 ? vdd : 0}
VT16 T16 0 {code >= 16 ? vdd : 0}
VT17 T17 0 {code >= 17 ? vdd : 0}
VT18 T18 0 {code >= 18 ? vdd : 0}
VT19 T19 0 {code >= 19 ? vdd : 0}
VT20 T20 0 {code >= 20 ? vdd : 0}
VT21 T21 0 {code >= 21 ? vdd : 0}
VT22 T22 0 {code >= 22 ? vdd : 0}
VT23 T23 0 {code >= 23 ? vdd : 0}
VT24 T24 0 {code >= 24 ? vdd : 0}
VT25 T25 0 {code >= 25 ? vdd : 0}
VT26 T26 0 {code >= 26 ? vdd : 0}
VT27 T27 0 {code >= 27 ? vdd : 0}
VT28 T28 0 {code >= 28 ? vdd : 0}
VT29 T29 0 {code >= 29 ? vdd : 0}
VT30 T30 0 {code >= 30 ? vdd : 0}
VT31 T31 0 {code >= 31 ? vdd : 0}
VTS TS 0 0
