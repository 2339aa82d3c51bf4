* comp: block bench of partrim_comp (offset, on and off current, decision time, off level)
* Bias fixture: an ideal 1 nA pulled out of a diode-connected unit pfet gives PB, as partrim_bias
* will. INN is the tester target, 0.648 V through 10 kOhm with 10 pF of line; INP stands for VREF
* and is driven through 1 kOhm. OUT drives a kit buf_1, as in the level partrim. EN (TEST) is
* driven from a 0-to-VDD source through 1 kOhm with 20 ns edges.
* Run 1 (one transient): EN low 1 ms (off current, OUT's off level); EN high; INP ramps slowly
* from INN - 10 mV to INN + 10 mV and back (5 uV/us); the two trip points, input-referred, give the
* offset (mean) and the hysteresis (difference).
* Run 2: from 10 mV on the far side, INP steps to 1 mV past the trip point found in run 1, in both
* directions; the decision time is the longer of the two, from the step to OUT crossing VDD/2.
.include $ROOT/build/kit/hd_cells.spice
.include $ROOT/cells/partrim_comp.spice

.param vdd=1.8
VDUT VDD 0 {vdd}
VFIX VDDF 0 {vdd}

* bias fixture
XPB PB PB VDDF VDDF sky130_fd_pr__pfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
IPB PB 0 1n

* EN: off until 1 ms in run 1 (run 2 alters the delay)
VEN ENS 0 PULSE(0 {vdd} 1m 20n 20n 1 2)
REN ENS EN 1k

* INN: tester target through its line
VTG VTGS 0 0.648
RTG VTGS INN 10k
CTG INN 0 10p

* INP = 0.648 + ka*ramp + kb*step + adj (volts), through 1 kOhm
VRAMP RAMP 0 PWL(0 -10m 1.5m -10m 5.5m 10m 6m 10m 10m -10m 10.5m -10m)
VSTEP STEP 0 PWL(0 -10m 1m -10m 1.001m 1m 1.3m 1m 1.301m 10m 1.6m 10m 1.601m -1m 2m -1m)
VKA KA 0 1
VKB KB 0 0
VADJ ADJ 0 0
BINP INPS 0 V = 0.648 + V(KA)*V(RAMP) + V(KB)*V(STEP) + V(ADJ)
RINP INPS INP 1k

XDUT VDD 0 PB EN INP INN OUT partrim_comp
* the next stage: one kit gate, powered apart so that its current is not the comparator's
VLD VDDL 0 {vdd}
XLD OUT 0 0 VDDL VDDL CMPB sky130_fd_sc_hd__buf_1
CLD CMPB 0 2f

.control
set num_threads=1
* ---- run 1: off state, then the slow ramps
tran 1u 10.5m
let vsup = vecmax(v(vdd))
let vh = 0.5*vsup
meas tran ioff_a avg i(vdut) from=0.6m to=0.99m
meas tran vout_off_v find v(out) at=0.99m
meas tran ion_lo_a avg i(vdut) from=1.3m to=1.5m
meas tran ion_hi_a avg i(vdut) from=5.8m to=6m
meas tran t_up when v(out)=$&vh rise=1 from=1.5m
meas tran t_dn when v(out)=$&vh fall=1 from=6m
meas tran vp_up find v(inp) at=$&t_up
meas tran vn_up find v(inn) at=$&t_up
meas tran vp_dn find v(inp) at=$&t_dn
meas tran vn_dn find v(inn) at=$&t_dn
let trip_up = vp_up - vn_up
let trip_dn = vp_dn - vn_dn
let trip = 0.5*(trip_up + trip_dn)
let offset_mv = 1e3*abs(trip)
let hyst_mv = 1e3*abs(trip_up - trip_dn)
let ioff_na = -1e9*ioff_a
let ion_na = -1e9*ion_lo_a
if (-1e9*ion_hi_a) gt ion_na
  let ion_na = -1e9*ion_hi_a
end
let ion_lo_na = -1e9*ion_lo_a
let ion_hi_na = -1e9*ion_hi_a
let trip_mv = 1e3*trip
echo "offset_mv = $&offset_mv"
echo "trip_mv = $&trip_mv"
echo "hyst_mv = $&hyst_mv"
echo "ion_na = $&ion_na"
echo "ion_lo_na = $&ion_lo_na"
echo "ion_hi_na = $&ion_hi_na"
echo "ioff_na = $&ioff_na"
echo "vout_off_v = $&vout_off_v"
* ---- run 2: 1 mV past the trip point, from 10 mV on the far side, both directions
alter VKA dc = 0
alter VKB dc = 1
alter VADJ dc = $&trip
alter @VEN[pulse] = [ 0 $&vsup 0.1m 20n 20n 1 2 ]
tran 0.2u 2m
let vh2 = 0.5*vecmax(v(vdd))
meas tran tr_at when v(out)=$&vh2 rise=1 from=1m
meas tran tf_at when v(out)=$&vh2 fall=1 from=1.6m
let tdec_rise_us = 1e6*(tr_at - 1m)
let tdec_fall_us = 1e6*(tf_at - 1.6m)
let tdec_us = tdec_rise_us
if tdec_fall_us gt tdec_us
  let tdec_us = tdec_fall_us
end
echo "tdec_rise_us = $&tdec_rise_us"
echo "tdec_fall_us = $&tdec_fall_us"
echo "tdec_us = $&tdec_us"
.endc
.end
