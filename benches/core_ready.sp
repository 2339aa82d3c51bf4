* core_ready: the drawn ready leaf alone, SU's fall to READY and its current once ready (extracted leaf).
* Figures: delay_ms (SU's fall to READY's rise, both at VDD/2), idd_na (the leaf's VDD, CT full).
.include $ROOT/build/kit/hd_cells.spice
VDD VDD 0 PWL(0 0 10u {vdd})
* the leaf's own supply current
VIDD VDD VDDL 0
* PB and NB: a pfet unit diode and an NA-sized nfet diode, each on the corner's IB
XPB PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
IPB PB 0 {ib}
XNB NB NB 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
INB VDD NB {ib}
* their loads in the core: the bias's CPB and CNB, the other gates on each
XCPB PB VDD sky130_fd_pr__cap_mim_m3_1 W=16 L=16
XPBL VDD PB VDD VDD sky130_fd_pr__pfet_01v8 W=15 L=20 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XCNB NB 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XNBL 0 NB 0 0 sky130_fd_pr__nfet_01v8 W=37 L=16 nf=1 ad=10.73 as=10.73 pd=74.58 ps=74.58
* SU: high from the ramp to 0.2 ms, 20 us fall
VSU SU 0 PWL(0 0 10u {vdd} 0.2m {vdd} 0.22m 0)
XDUT VDDL 0 PB NB SU READY partrim_ready
* READY's load: one kit inverter
XLD READY 0 0 VDD VDD RDYB sky130_fd_sc_hd__inv_1
.control
save v(vdd) v(su) v(ready) i(vidd)
tran 1u 8m
let vh = 0.5*vecmax(v(vdd))
meas tran t_su when v(su)=$&vh fall=1
meas tran t_rdy when v(ready)=$&vh rise=1
meas tran idd avg i(vidd) from=7.5m to=8m
let delay_ms = (t_rdy - t_su)*1e3
let idd_na = idd*1e9
echo "delay_ms = $&delay_ms"
echo "idd_na = $&idd_na"
.endc
.end
