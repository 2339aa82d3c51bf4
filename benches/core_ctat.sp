* core_ctat: the drawn ctat leaf alone, halving ratio at the corner's temperature (extracted leaf).
* Fixtures: PB from an ideal 0.75 nA out of a diode-connected unit composite (W=1 L=20 under W=2
* L=1) on its own supply; NB from 0.75 nA into a diode-connected unit (two W=1 L=16); the stage
* currents as an ideal 3.0 nA (4 units) from VDD into VCTAT, which the leaf's sink takes out.
* Figures: vd_v, vctat_v, ratio (VCTAT/VD), ratio_err (|ratio - 0.5|).
VDD VDD 0 PWL(0 0 10u {vdd})
VDDF VDDF 0 {vdd}
XPB QPB PB VDDF VDDF sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBC PB PB QPB VDDF sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
IPB PB 0 0.75n
XNB1 NB NB 0 0 sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB2 NB NB 0 0 sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
INB VDDF NB 0.75n
ISTG VDD VCTAT 3.0n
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
