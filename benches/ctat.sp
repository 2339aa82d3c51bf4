* ctat: the diode and the halving pair loaded by the stage currents (the core at code 16, test mode
* off), at 0, 27 and 70 C, each its own supply ramp. Shows the halving ratio VCTAT/VD (R1, R2), the
* pair's current against the residual that the sink leaves in VCTAT (R2), and the 0 K intercepts
* of VCTAT and of VREF from their slopes over 0 to 70 C (V0: the design's central budget).
* Figures: ratio_t000 ratio_t027 ratio_t070, ratio_err_max (largest |VCTAT/VD - 0.5|),
* vd_t027_v, vctat_slope_uvk, v0_ctat_v, v0_vref_v, vref_t027_v, ipair_na, residual_na,
* pair_over_residual, idd_na (all at 27 C where not named).
.include build/kit/hd_cells.spice
.include cells/partrim_bias.spice
.include cells/partrim_core.spice
.option klu   $ faster than Sparse here
XDUT VDD 0 TH TH TH TH TH TH TH TH TH TH TH TH TH TH TH TH
+ TL TL TL TL TL TL TL TL TL TL TL TL TL TL TL TS VREF PB NB SU partrim_core
VDD VDD 0 PWL(0 0 10u {vdd})
XCL VREF 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XEA 0 VREF 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* code 16 (slices 1 to 16 on) and TSRCH low from the logic (bench fixture: follows VDD)
BTH TH 0 V = v(VDD)
VTL TL 0 0
VTS TS 0 0
* the halving pair's currents: replicas of its source devices (as in partrim_ctat) at the same
* terminal voltages, so the figures need no device name inside a leaf (an extracted leaf has none)
EUD UD 0 xdut.xctat.xu 0 1
EUG UG 0 xdut.vd 0 1
EUS US 0 xdut.vctat 0 1
XRU UD UG US US sky130_fd_pr__nfet_01v8 W=69 L=1 nf=1 ad=20.01 as=20.01 pd=138.6 ps=138.6
ELD LD 0 xdut.xctat.xl 0 1
ELG LG 0 xdut.vctat 0 1
XRL LD LG 0 0 sky130_fd_pr__nfet_01v8 W=69 L=1 nf=1 ad=20.01 as=20.01 pd=138.6 ps=138.6
.control
foreach tc 0 27 70
  reset
  save v(vref) v(xdut.vd) v(xdut.vctat) i(vdd) @m.xru.msky130_fd_pr__nfet_01v8[id] @m.xrl.msky130_fd_pr__nfet_01v8[id]
  option temp=$tc
  tran 2u 3m uic
  meas tran vd find v(xdut.vd) at=2.95m
  meas tran vc find v(xdut.vctat) at=2.95m
  meas tran vr find v(vref) at=2.95m
  meas tran iu find @m.xru.msky130_fd_pr__nfet_01v8[id] at=2.95m
  meas tran il find @m.xrl.msky130_fd_pr__nfet_01v8[id] at=2.95m
  meas tran idd avg i(vdd) from=2.5m to=3m
  let ratio = vc/vd
  echo "ratio_t0$tc = $&ratio"
  set vd_$tc = $&vd
  set vc_$tc = $&vc
  set vr_$tc = $&vr
  set r_$tc = $&ratio
  set iu_$tc = $&iu
  set il_$tc = $&il
  set idd_$tc = $&idd
end
* straight lines through 0 and 70 C, extended to 0 K (273.15 K below 0 C)
let vcs = ($vc_70 - $vc_0)/70
let vrs = ($vr_70 - $vr_0)/70
let v0_ctat_v = $vc_0 - vcs*273.15
let v0_vref_v = $vr_0 - vrs*273.15
let vctat_slope_uvk = vcs*1e6
let e0 = abs($r_0 - 0.5)
let e1 = abs($r_27 - 0.5)
let e2 = abs($r_70 - 0.5)
let ratio_err_max = e0
if e1 gt ratio_err_max
  let ratio_err_max = e1
end
if e2 gt ratio_err_max
  let ratio_err_max = e2
end
let vd_t027_v = $vd_27
let vref_t027_v = $vr_27
let ipair_na = abs($iu_27)*1e9
let residual_na = abs($il_27 - $iu_27)*1e9
let pair_over_residual = ipair_na/residual_na
let idd_na = abs($idd_27)*1e9
echo "ratio_err_max = $&ratio_err_max"
echo "vd_t027_v = $&vd_t027_v"
echo "vctat_slope_uvk = $&vctat_slope_uvk"
echo "v0_ctat_v = $&v0_ctat_v"
echo "v0_vref_v = $&v0_vref_v"
echo "vref_t027_v = $&vref_t027_v"
echo "ipair_na = $&ipair_na"
echo "residual_na = $&residual_na"
echo "pair_over_residual = $&pair_over_residual"
echo "idd_na = $&idd_na"
.endc
.end
