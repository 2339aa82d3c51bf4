* slowramp: VDD from 0 V over {ramp}, or up to {pause} V in 1 ms, 100 ms there, on over 1 ms; 20 ms after.
* Figures (measure.post slowramp): settle_ms from the supply's end (final value checked 10 ms after
* it against the run's end), overshoot_pct, vref_end10_v; final VREF, IDD, start-up current.
* The core (bias, ctat, ptat) at code 16, its slice gates on the supply: the logic, static with TEST
* low, is left out (at 70 C it holds ngspice to sub-microsecond steps on a slow ramp, both views).
.include build/kit/hd_cells.spice
.include cells/partrim_bias.spice
.include cells/partrim_core.spice
.option klu   $ faster than Sparse here
.param ramp=300m pause=0 tpause=100m
* the rise: ramp alone (pause=0), or 1 ms to the pause level, tpause there, 1 ms on
.param tramp={ramp} tlev={pause}
.param trise={tlev > 0 ? tpause+2m : tramp} tstop={trise+20m}
* time step ramp/4000 (the pause's length/4000): minutes a run
.param tstep={trise/4000}
.csparam tstop={tstop}
.csparam tstep={tstep}

* code 16: T1 to T16 on, T17 to T31 and TSRCH off
XDUT VDD 0 VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VREF PB NB SU partrim_core
* one PWL for both: the ramp's midpoint held 1 ns, or the pause
.param t1={tlev > 0 ? 1m : tramp/2} v1={tlev > 0 ? tlev : vdd/2} t2={tlev > 0 ? 1m+tpause : tramp/2+1n}
VDD VDD 0 PWL(0 0 {t1} {v1} {t2} {v1} {trise} {vdd})
* VREF load: 1 pF kit MIM capacitor and the sleep regulator's error-amplifier gate (nfet W=4 L=1)
XCL VREF 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XEA 0 VREF 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* READY from PB and SU as in partrim, driving a kit inverter; PB's load of the comparator's mirror
XRDY VDD 0 PB NB SU READY partrim_ready
XIR READY 0 0 VDD VDD NRDY sky130_fd_sc_hd__inv_1
CPBL PB 0 10f

* start-up branch current: a replica of XMS1 at its terminal voltages
ESPB SPB 0 PB 0 1
EST ST 0 xdut.xbias.xopen.t 0 1
ESMS SMS 0 xdut.xbias.xopen.ms 0 1
XRMS1 SPB ST SMS 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; as XMS1
.control
save v(vref) v(vdd) i(vdd) v(su) v(ready) @m.xrms1.msky130_fd_pr__nfet_01v8[id]
tran $&tstep $&tstop 0 $&tstep uic
let vref = v(vref)
let vdd = v(vdd)
let idd = -i(vdd)
let istart = @m.xrms1.msky130_fd_pr__nfet_01v8[id]
set filetype=binary
let su = v(su)
let ready = v(ready)
write slowramp.raw vref vdd idd istart su ready
.endc
.end
