* partrim_ptat block bench: stage law, trim steps, search half step, temperature slope
* Fixtures (bench only): PB from an ideal 0.75 nA (the bias current at tt, 27 C) pulled out of a
* diode-connected unit composite as in partrim_bias (W=1 L=20 under W=2 L=1) on its own supply;
* VCTAT held at 0.2477 V (the ctat block at tt, 27 C) by an ideal source, which also takes the
* stage currents; the trim word B4..B0 and TSRCH from ideal VDD-level sources (1 us edges), the
* word through the decoder's kit cells on their own supply into T1..T31. VREF loaded as in the
* architecture plan: 1 pF and an nfet_01v8 gate W=4 L=1.
* Sequence, 2 ms a state (each state settles; settle_uv shows it):
*   0 to 6 ms     codes 0, 15, 31 with TSRCH low           (also run at 0 C and at 70 C)
*   6 to 134 ms   codes 0..31, each with TSRCH low then high  (at the corner's temperature)
* Prints: VREF at codes 0 and 31 and midway between 15 and 16; largest and smallest step;
* h (VREF drop with TSRCH high) at codes 0, 15, 31 and its extremes; trim window half-width
* (31 steps plus half a mean step at each end) in % of 0.648 V; VREF slope at codes 0, 15, 31 and
* each stage's m and 0 K intercept from 0 and 70 C; block current; top gate and pfet headroom.
* Stage law: dV_i = m*VT*ln(1 + rho_i). ln(1 + rho_i) below follows from the sizes in the cell
* (model/ptat_sizing.py): stage i at code 15 and each stage's span from its first to last slice
* (let lines in the control block; model/ptat_sizing.py prints them).
.option reltol=1e-5 vntol=1e-8 abstol=1e-15
.include $ROOT/build/kit/hd_cells.spice
.include $ROOT/build/logic/partrim_decode_hd.spice
.include $ROOT/cells/partrim_ptat.spice
.option klu   $ faster than Sparse here

VDDB VDD 0 {vdd}
VDDF VDDF 0 {vdd}
XPB QPB PB VDDF VDDF sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBC PB PB QPB VDDF sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
IPB PB 0 0.75n
VCT VCTAT 0 0.2477
XDUT VDD 0 PB VCTAT
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16
+ T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 TS VREF partrim_ptat
* trim decoder (fixture, own supply)
VDDL VDDL 0 {vdd}
XDEC VDDL 0 B4 B3 B2 B1 B0
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16
+ T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 partrim_decode
CL VREF 0 1p
XLD 0 VREF 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VTS TS 0 pwl(
+ 0u 0 8000u 0 8001u {vdd} 10000u {vdd} 10001u 0 12000u 0 12001u {vdd} 14000u {vdd}
+ 14001u 0 16000u 0 16001u {vdd} 18000u {vdd} 18001u 0 20000u 0 20001u {vdd} 22000u {vdd}
+ 22001u 0 24000u 0 24001u {vdd} 26000u {vdd} 26001u 0 28000u 0 28001u {vdd} 30000u {vdd}
+ 30001u 0 32000u 0 32001u {vdd} 34000u {vdd} 34001u 0 36000u 0 36001u {vdd} 38000u {vdd}
+ 38001u 0 40000u 0 40001u {vdd} 42000u {vdd} 42001u 0 44000u 0 44001u {vdd} 46000u {vdd}
+ 46001u 0 48000u 0 48001u {vdd} 50000u {vdd} 50001u 0 52000u 0 52001u {vdd} 54000u {vdd}
+ 54001u 0 56000u 0 56001u {vdd} 58000u {vdd} 58001u 0 60000u 0 60001u {vdd} 62000u {vdd}
+ 62001u 0 64000u 0 64001u {vdd} 66000u {vdd} 66001u 0 68000u 0 68001u {vdd} 70000u {vdd}
+ 70001u 0 72000u 0 72001u {vdd} 74000u {vdd} 74001u 0 76000u 0 76001u {vdd} 78000u {vdd}
+ 78001u 0 80000u 0 80001u {vdd} 82000u {vdd} 82001u 0 84000u 0 84001u {vdd} 86000u {vdd}
+ 86001u 0 88000u 0 88001u {vdd} 90000u {vdd} 90001u 0 92000u 0 92001u {vdd} 94000u {vdd}
+ 94001u 0 96000u 0 96001u {vdd} 98000u {vdd} 98001u 0 100000u 0 100001u {vdd} 102000u {vdd}
+ 102001u 0 104000u 0 104001u {vdd} 106000u {vdd} 106001u 0 108000u 0 108001u {vdd} 110000u {vdd}
+ 110001u 0 112000u 0 112001u {vdd} 114000u {vdd} 114001u 0 116000u 0 116001u {vdd} 118000u {vdd}
+ 118001u 0 120000u 0 120001u {vdd} 122000u {vdd} 122001u 0 124000u 0 124001u {vdd} 126000u {vdd}
+ 126001u 0 128000u 0 128001u {vdd} 130000u {vdd} 130001u 0 132000u 0 132001u {vdd})
VT4 B4 0 pwl(
+ 0u 0 4000u 0 4001u {vdd} 6000u {vdd} 6001u 0 70000u 0 70001u {vdd})
VT3 B3 0 pwl(
+ 0u 0 2000u 0 2001u {vdd} 6000u {vdd} 6001u 0 38000u 0 38001u {vdd} 70000u {vdd}
+ 70001u 0 102000u 0 102001u {vdd})
VT2 B2 0 pwl(
+ 0u 0 2000u 0 2001u {vdd} 6000u {vdd} 6001u 0 22000u 0 22001u {vdd} 38000u {vdd}
+ 38001u 0 54000u 0 54001u {vdd} 70000u {vdd} 70001u 0 86000u 0 86001u {vdd} 102000u {vdd}
+ 102001u 0 118000u 0 118001u {vdd})
VT1 B1 0 pwl(
+ 0u 0 2000u 0 2001u {vdd} 6000u {vdd} 6001u 0 14000u 0 14001u {vdd} 22000u {vdd}
+ 22001u 0 30000u 0 30001u {vdd} 38000u {vdd} 38001u 0 46000u 0 46001u {vdd} 54000u {vdd}
+ 54001u 0 62000u 0 62001u {vdd} 70000u {vdd} 70001u 0 78000u 0 78001u {vdd} 86000u {vdd}
+ 86001u 0 94000u 0 94001u {vdd} 102000u {vdd} 102001u 0 110000u 0 110001u {vdd} 118000u {vdd}
+ 118001u 0 126000u 0 126001u {vdd})
VT0 B0 0 pwl(
+ 0u 0 2000u 0 2001u {vdd} 6000u {vdd} 6001u 0 10000u 0 10001u {vdd} 14000u {vdd}
+ 14001u 0 18000u 0 18001u {vdd} 22000u {vdd} 22001u 0 26000u 0 26001u {vdd} 30000u {vdd}
+ 30001u 0 34000u 0 34001u {vdd} 38000u {vdd} 38001u 0 42000u 0 42001u {vdd} 46000u {vdd}
+ 46001u 0 50000u 0 50001u {vdd} 54000u {vdd} 54001u 0 58000u 0 58001u {vdd} 62000u {vdd}
+ 62001u 0 66000u 0 66001u {vdd} 70000u {vdd} 70001u 0 74000u 0 74001u {vdd} 78000u {vdd}
+ 78001u 0 82000u 0 82001u {vdd} 86000u {vdd} 86001u 0 90000u 0 90001u {vdd} 94000u {vdd}
+ 94001u 0 98000u 0 98001u {vdd} 102000u {vdd} 102001u 0 106000u 0 106001u {vdd} 110000u {vdd}
+ 110001u 0 114000u 0 114001u {vdd} 118000u {vdd} 118001u 0 122000u 0 122001u {vdd} 126000u {vdd}
+ 126001u 0 130000u 0 130001u {vdd})

.save v(vref) v(vctat) v(vdd) v(xdut.x1) v(xdut.x2) v(xdut.g3) i(vddb)
.control
set num_threads=1
* values are read from a uniform 10 us grid (linearize), at 20 us before each state ends
* ---- the corner's temperature: all 32 codes, TSRCH low and high
tran 10u 134m
linearize
let vlo = vector(32)
let vhi = vector(32)
let settle = 0
let g3max = 0
let k = 0
while k < 64
  let ie = floor((6m + (k+1)*2m - 20u)/10u + 0.5)
  let va = v(vref)[ie]
  let vb = v(vref)[ie - 100]
  let vg = v(xdut.g3)[ie]
  let c = floor(k/2)
  if (k - 2*c) < 0.5
    let vlo[c] = va
  else
    let vhi[c] = va
  end
  if abs(va - vb) > settle
    let settle = abs(va - vb)
  end
  if vg > g3max
    let g3max = vg
  end
  let k = k + 1
end
let ie = floor(133.98m/10u + 0.5)
let idd_na = -mean(i(vddb)[ie-190,ie])*1e9
let vddv = v(vdd)[ie]
let stmax = 0
let stmin = 1
let hmax = 0
let hmin = 1
let c = 1
while c < 32
  let st = vlo[c] - vlo[c-1]
  if st > stmax
    let stmax = st
  end
  if st < stmin
    let stmin = st
  end
  let c = c + 1
end
let c = 0
while c < 32
  let h = vlo[c] - vhi[c]
  if h > hmax
    let hmax = h
  end
  if h < hmin
    let hmin = h
  end
  let c = c + 1
end
let v0 = vlo[0]
let v31 = vlo[31]
let vmid = (vlo[15] + vlo[16])/2
let h0 = (vlo[0] - vhi[0])*1e3
let h15 = (vlo[15] - vhi[15])*1e3
let h31 = (vlo[31] - vhi[31])*1e3
let win = ((v31 - v0)*32/31)/2/0.648*100
let stmax_mv = stmax*1e3
let stmin_mv = stmin*1e3
let hmax_mv = hmax*1e3
let hmin_mv = hmin*1e3
let settle_uv = settle*1e6
let headroom_mv = (vddv - 0.1 - 0.12 - g3max)*1e3
echo "vref_code0_v = $&v0"
echo "vref_code31_v = $&v31"
echo "vref_mid_v = $&vmid"
echo "step_max_mv = $&stmax_mv"
echo "step_min_mv = $&stmin_mv"
echo "h_code0_mv = $&h0"
echo "h_code15_mv = $&h15"
echo "h_code31_mv = $&h31"
echo "h_max_mv = $&hmax_mv"
echo "h_min_mv = $&hmin_mv"
echo "window_pct = $&win"
echo "settle_uv = $&settle_uv"
echo "idd_na = $&idd_na"
echo "g3_max_v = $&g3max"
echo "headroom_mv = $&headroom_mv"
* ---- 0 C and 70 C: codes 0, 15, 31. reset restores the netlist's temperature, so the option
* comes after it; results go to the const plot, which outlives each run's plot.
setplot const
let s1 = vector(6)
let s2 = vector(6)
let s3 = vector(6)
let vr = vector(6)
let n = 0
foreach tc 0 70
  reset
  option temp=$tc
  tran 10u 6m
  linearize
  let j = 0
  while j < 3
    let ie = floor(((j+1)*2m - 20u)/10u + 0.5)
    let const.s1[3*n+j] = v(xdut.x1)[ie] - v(vctat)[ie]
    let const.s2[3*n+j] = v(xdut.x2)[ie] - v(xdut.x1)[ie]
    let const.s3[3*n+j] = v(vref)[ie] - v(xdut.x2)[ie]
    let const.vr[3*n+j] = v(vref)[ie]
    let j = j + 1
  end
  let const.n = n + 1
end
setplot const
* slopes (uV/K) over 70 K; a zero here would mean that the temperature did not change
let kq = 8.617333e-5
let sl0 = (vr[3] - vr[0])/70*1e6
let sl15 = (vr[4] - vr[1])/70*1e6
let sl31 = (vr[5] - vr[2])/70*1e6
echo "slope_code0_uvk = $&sl0"
echo "slope_code15_uvk = $&sl15"
echo "slope_code31_uvk = $&sl31"
* m from each stage's dV at 0 and 70 C, at code 15; ln(1 + rho) from the cell's sizes, as
* printed by model/ptat_sizing.py (its 'stage bench' line)
let ln1_c15 = 5.70918
let ln2_c15 = 4.96098
let ln3_c15 = 4.52461
let dln1 = 1.18341
let dln2 = 1.08187
let dln3 = 1.07129
let m1 = (s1[4] - s1[1])/70/kq/ln1_c15
let m2 = (s2[4] - s2[1])/70/kq/ln2_c15
let m3 = (s3[4] - s3[1])/70/kq/ln3_c15
echo "m_stage1 = $&m1"
echo "m_stage2 = $&m2"
echo "m_stage3 = $&m3"
* m from dV against ln(1 + rho): code 0 to code 31 (each stage from base to full), at 0 and at 70 C
let vt0 = kq*273.15
let vt70 = kq*343.15
let ma1 = (s1[2] - s1[0])/vt0/dln1
let ma2 = (s2[2] - s2[0])/vt0/dln2
let ma3 = (s3[2] - s3[0])/vt0/dln3
let mb1 = (s1[5] - s1[3])/vt70/dln1
let mb2 = (s2[5] - s2[3])/vt70/dln2
let mb3 = (s3[5] - s3[3])/vt70/dln3
echo "m_step_stage1_0c = $&ma1"
echo "m_step_stage2_0c = $&ma2"
echo "m_step_stage3_0c = $&ma3"
echo "m_step_stage1_70c = $&mb1"
echo "m_step_stage2_70c = $&mb2"
echo "m_step_stage3_70c = $&mb3"
* 0 K intercepts (mV) at code 15: each stage's, and the three stages' sum (VREF less VCTAT)
let i1 = (s1[1] - (s1[4] - s1[1])/70*273.15)*1e3
let i2 = (s2[1] - (s2[4] - s2[1])/70*273.15)*1e3
let i3 = (s3[1] - (s3[4] - s3[1])/70*273.15)*1e3
let isum = i1 + i2 + i3
echo "v0_stage1_mv = $&i1"
echo "v0_stage2_mv = $&i2"
echo "v0_stage3_mv = $&i3"
echo "v0_stages_mv = $&isum"
.endc
.end
