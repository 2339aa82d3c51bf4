* core_ctat: the drawn ctat leaf alone, halving ratio at the corner's temperature (extracted leaf).
* PB and NB from the bias (partrim_bias over the bias leaf); the stage currents from four PB unit
* composites, as the ptat's stage sources, into VCTAT, which the leaf's sink takes out.
* Figures: vd_v, vctat_v, ratio (VCTAT/VD), ratio_err (|ratio - 0.5|).
.include $ROOT/cells/partrim_bias.spice
VDD VDD 0 PWL(0 0 10u {vdd})
XBIAS VDD 0 PB NB SU partrim_bias
* stage sources: 1, 1 and 2 units
XS1  QS1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1C VCTAT PB QS1 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2  QS2 PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2C VCTAT PB QS2 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3  QS3 PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3C VCTAT PB QS3 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4  QS4 PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4C VCTAT PB QS4 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gate loads of the ptat and comparator copies on PB and NB: estimated
CPBL PB 0 40f
CNBL NB 0 10f
XDUT VDD 0 PB NB VD VCTAT partrim_ctat
.control
save v(vd) v(vctat)
tran 2u 3m uic
meas tran vd_v find v(vd) at=2.95m
meas tran vctat_v find v(vctat) at=2.95m
let ratio = vctat_v/vd_v
let ratio_err = abs(ratio - 0.5)
echo "ratio = $&ratio"
echo "ratio_err = $&ratio_err"
.endc
.end
