* loopk: the start-up decision K, the open bias leaf held at 0, 5, 20 and 100 % of IB (R32).
* Figures: k_at_Npct_v and k_at_Npct_frac (K and K/VDD: at 0 % the operating point, else at 5.9 ms),
* ib_na (the closed cell's IB).
.include $ROOT/cells/partrim_bias.spice
* the closed cell, started by its own start-up from a supply ramp; its IB through a replica of XP1
VDD VDD 0 PWL(0 0 10u {vdd})
XCLOSED VDD 0 PBT NBT SUT partrim_bias
CPBT PBT 0 60f
CNBT NBT 0 30f
EQ1T RQ1T 0 xclosed.xopen.q1 0 1
VIB VDD VIBS 0
XRP1T RQ1T PBT VIBS VDD sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* held leaves: PB and PBM forced by a composite like XP1/XP1C that carries a share of that IB
* zero current: PB and PBM at VDD, its own supply; read at DC (pA leakages take seconds to settle),
* then unpowered for the transient
VDD0 VDD0 0 {vdd}
XH0 VDD0 0 VDD0 VDD0 NBH0 SUH0 partrim_bias_loop
FH5 PH5 0 VIB 0.05
XRH5 QH5 PH5 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRH5C PH5 PH5 QH5 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
EH5 PBH5 0 PH5 0 1
XH5 VDD 0 PBH5 PBH5 NBH5 SUH5 partrim_bias_loop
FH20 PH20 0 VIB 0.2
XRH20 QH20 PH20 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRH20C PH20 PH20 QH20 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
EH20 PBH20 0 PH20 0 1
XH20 VDD 0 PBH20 PBH20 NBH20 SUH20 partrim_bias_loop
FH100 PH100 0 VIB 1
XRH100 QH100 PH100 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRH100C PH100 PH100 QH100 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
EH100 PBH100 0 PH100 0 1
XH100 VDD 0 PBH100 PBH100 NBH100 SUH100 partrim_bias_loop
.control
op
let k0 = v(xh0.k)
let vd0 = v(vdd0)
alter VDD0 dc=0
save v(vdd) i(vib) v(xh5.k) v(xh20.k) v(xh100.k)
tran 5u 6m uic
meas tran ibm find i(vib) at=5.9m
meas tran k5 find v(xh5.k) at=5.9m
meas tran k20 find v(xh20.k) at=5.9m
meas tran k100 find v(xh100.k) at=5.9m
meas tran k100e find v(xh100.k) at=5.4m
meas tran vd find v(vdd) at=5.9m
let ib_na = ibm*1e9
let k_at_0pct_v = op1.k0
let k_at_5pct_v = k5
let k_at_20pct_v = k20
let k_at_100pct_v = k100
let k_at_0pct_frac = op1.k0/op1.vd0
let k_at_5pct_frac = k5/vd
let k_at_20pct_frac = k20/vd
let k_at_100pct_frac = k100/vd
let k100_move_mv = abs(k100 - k100e)*1e3
echo "ib_na = $&ib_na"
echo "k_at_0pct_v = $&k_at_0pct_v"
echo "k_at_5pct_v = $&k_at_5pct_v"
echo "k_at_20pct_v = $&k_at_20pct_v"
echo "k_at_100pct_v = $&k_at_100pct_v"
echo "k_at_0pct_frac = $&k_at_0pct_frac"
echo "k_at_5pct_frac = $&k_at_5pct_frac"
echo "k_at_20pct_frac = $&k_at_20pct_frac"
echo "k_at_100pct_frac = $&k_at_100pct_frac"
echo "k100_move_mv = $&k100_move_mv"
.endc
.end
