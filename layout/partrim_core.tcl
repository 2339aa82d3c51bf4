# partrim_core layout: bias loop, ctat and ptat leaves from the kit's device generators.
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/partrim_core.tcl

# ---- device table: group  model  W (per finger x fingers)  L  count
set devtab {
  bias.P     pfet_01v8 1    20  3
  bias.PC    pfet_01v8 2    1   3
  bias.KP    pfet_01v8 1    20  2
  bias.KPC   pfet_01v8 2    1   2
  bias.U     pfet_01v8 1    20  7
  bias.UC    pfet_01v8 2    1   4
  bias.NA    nfet_01v8 1    16  2
  bias.NK    nfet_01v8 1    16  12
  bias.NKD   nfet_01v8 1    16  2
  bias.NC    nfet_01v8 4    2   1
  bias.NR    nfet_01v8 0.5  20  19
  bias.NG    nfet_01v8 0.5  20  24
  bias.CPB   cap_mim_m3_1 16 16 1
  bias.CNB   cap_mim_m3_1 10 10 1
  bias.MS    nfet_01v8 0.5  20  2
  bias.MD    nfet_01v8 0.5  20  19
  bias.TG    nfet_01v8 0.5  20  6
  bias.TK    nfet_01v8 0.5  2   2
  bias.CT    cap_mim_m3_1 7  7  1
  bias.CTK   cap_mim_m3_1 4  4  1
  bias.CK    cap_mim_m3_1 8  8  1
  bias.KBN   nfet_01v8 1    2   3
  bias.DH    pfet_01v8_lvt 2 0.5 1
  bias.DP    pfet_01v8_lvt 0.5 2 1
  bias.HS    nfet_01v8 1    16  3
  bias.HO    nfet_01v8 0.5  20  3
  bias.DBP   pfet_01v8 0.5  20  1
  bias.SUP   pfet_01v8 0.5  2   2
  bias.RG    nfet_01v8 0.5  2   2
  bias.CH    cap_mim_m3_1 22 22 1
  bias.CY    cap_mim_m3_1 14 14 1
  bias.CD    cap_mim_m3_1 7  7  1
  ctat.H     nfet_01v8 23x3 1   2
  ctat.HC    nfet_01v8 23x5 1   6
  ctat.F     pfet_01v8 1    20  2
  ctat.FC    pfet_01v8 2    1   2
  ctat.D     pfet_01v8 0.5  0.5 1
  ctat.S     nfet_01v8 1    16  8
  ptat.P     pfet_01v8 1    20  4
  ptat.PC    pfet_01v8 2    1   4
  ptat.F1    nfet_01v8 27.41 3  3
  ptat.F2    nfet_01v8 25.15 3  3
  ptat.F3    nfet_01v8 30.42 3  3
  ptat.S1-11 nfet_01v8 {9.51 10.57 11.75 13.06 14.53 16.16 17.98 20.03 22.28 24.82 27.64} 3 11
  ptat.S12-21 nfet_01v8 {8.78 9.76 10.86 12.08 13.44 14.96 16.65 18.55 20.66 23.01} 3 10
  ptat.S22-31 nfet_01v8 {10.49 11.65 12.96 14.4 16.02 17.81 19.82 22.05 24.54 27.32} 3 10
  ptat.L1    nfet_01v8 18.72 7.8 2
  ptat.L2    nfet_01v8 12.87 7.8 2
  ptat.L3    nfet_01v8 10   7.5 4
  ptat.MT    nfet_01v8 7.2  12.8 2
  ptat.SW    nfet_01v8_lvt 1 0.15 32
  ptat.DUM   nfet_01v8 10   3   6
}
# one group per slice
foreach {g m w l n} $devtab {
  if {[regexp {^ptat\.S(\d+)-(\d+)$} $g -> a b]} {
    for {set k $a} {$k <= $b} {incr k} { lappend devtab ptat.S$k $m [lindex $w [expr {$k-$a}]] $l 1 }
  }
}
proc sz {grp} {
  foreach {g m w l n} $::devtab {
    if {$g ne $grp} continue
    set f 1; regexp {^([0-9.]+)x([0-9]+)$} $w -> w f
    return [list sky130_fd_pr__$m $w $l $f]
  }
  error "no group $grp"
}
# drawn width of a row device
proc wd {grp} { lassign [sz $grp] m w l f; expr {$f*($l+0.29)+0.29} }

# ---- drawing primitives (um)
units microns
set TRK 0.6 ;# track pitch
proc p {layer x0 y0 x1 y1} {
  box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
  paint $layer
}
proc sq {layer x y h} { p $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
proc v1 {x y} { sq via1 $x $y 0.16 }
proc v2 {x y} { sq via2 $x $y 0.2 }
proc v3 {x y} { sq via3 $x $y 0.2 }

# generated device: centre x, diffusion top ytop
proc dev {name grp x ytop} {
  lassign [sz $grp] model w l f
  set key "$model $w $l $f"
  if {![info exists ::defs($key)]} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$model tmp_gen w $w l $l nf $f guard 0 topc 1 botc 0
    set ::defs($key) [instance list celldef tmp_gen]
    select cell tmp_gen
    delete
  }
  set pf [string match *pfet* $model]
  set dy [expr {$pf ? 0.18 : 0.155}]
  set cy [expr {$ytop - $w/2.0 + $dy}]
  getcell $::defs($key) child 0 0 parent $x $cy
  identify $name
  set ::D($name) [list $x $ytop $w $l $pf $::row $f]
}
proc dv {name i} { lindex $::D($name) $i }
# source/drain strip centre: l, r or finger edge k
proc sx {name side} {
  set f [dv $name 6]; set pt [expr {[dv $name 3] + 0.29}]
  set k [expr {$side eq "l" ? 0 : ($side eq "r" ? $f : $side)}]
  expr {[dv $name 0] - $f*$pt/2.0 + $k*$pt}
}
proc sbot {name} { expr {[dv $name 1] - [dv $name 2]} }
# gate pad centre
proc gy {name} { expr {[dv $name 1] + ([dv $name 4] ? 0.32 : 0.275)} }

# metal2 tracks under the row
proc channel {nets} {
  set y [expr {$::ybot - 1.3}]
  foreach n $nets { set ::T($::row,$n) $y; set y [expr {$y - $::TRK}] }
}
# strip down to a track
proc drop {name side net {r ""}} {
  set x [sx $name $side]; if {$r eq ""} { set r [dv $name 5] }
  set y $::T($r,$net)
  p metal1 [expr {$x-0.115}] [expr {$y-0.16}] [expr {$x+0.115}] [expr {[sbot $name]+0.01}]
  v1 $x $y
  lappend ::TX($r,$net) $x
}
# gate pad up to a track
proc gup {name net r} {
  set x [dv $name 0]; set y $::T($r,$net)
  p metal1 [expr {$x-0.115}] [expr {[gy $name]}] [expr {$x+0.115}] [expr {$y+0.16}]
  v1 $x $y
  lappend ::TX($r,$net) $x
}
# series joint under the diffusion
proc joint {a sa b sb} {
  set xa [sx $a $sa]; set xb [sx $b $sb]
  set yb [expr {min([sbot $a],[sbot $b]) - 0.45}]
  set x0 [expr {min($xa,$xb) - 0.115}]; set x1 [expr {max($xa,$xb) + 0.115}]
  p metal1 [expr {$xa-0.115}] $yb [expr {$xa+0.115}] [expr {[sbot $a]+0.01}]
  p metal1 [expr {$xb-0.115}] $yb [expr {$xb+0.115}] [expr {[sbot $b]+0.01}]
  p metal1 $x0 $yb $x1 [expr {$yb+0.3}]
}
# gate bar, optionally to a spine
proc bar {a b {net ""}} {
  set y [gy $a]
  set x0 [expr {min([sx $a l] + 0.165, [dv $a 0] - 0.145)}]
  set x1 [expr {max([sx $b r] - 0.165, [dv $b 0] + 0.145)}]
  if {$net ne ""} {
    set s $::SP($net)
    set x0 [expr {$s + 0.5}]
    v1 $x0 $y; p metal2 [expr {$s-0.2}] [expr {$y-0.16}] [expr {$x0+0.16}] [expr {$y+0.16}]
    v2 $s $y; lappend ::SY($net) $y
  }
  p metal1 $x0 [expr {$y-0.115}] $x1 [expr {$y+0.115}]
}
# gate tied to left strip
proc tie {name} {
  set x [sx $name l]; set g [gy $name]
  p metal1 [expr {$x-0.115}] [expr {[dv $name 1]-0.2}] [expr {$x+0.3}] [expr {$g+0.115}]
}
# tracks from spine to drops
proc tracks {} {
  foreach k [array names ::TX] {
    lassign [split $k ,] r n
    set y $::T($r,$n); set xs $::TX($k)
    if {[info exists ::SP($n)]} { lappend xs $::SP($n); v2 $::SP($n) $y; lappend ::SY($n) $y }
    p metal2 [expr {[tcl::mathfunc::min {*}$xs]-0.16}] [expr {$y-0.16}] [expr {[tcl::mathfunc::max {*}$xs]+0.16}] [expr {$y+0.16}]
  }
  array unset ::TX
}
# metal3 spines
proc spines {} {
  foreach n [array names ::SY] {
    set x $::SP($n); set ys $::SY($n)
    p metal3 [expr {$x-0.2}] [expr {[tcl::mathfunc::min {*}$ys]-0.4}] [expr {$x+0.2}] [expr {[tcl::mathfunc::max {*}$ys]+0.4}]
  }
}
# tap strip under the row; columns at gaps
proc tap {kind net {x -0.8} {x1 ""} {col 0}} {
  if {$x1 eq ""} { set x1 $::xend }
  set d [expr {$kind eq "p" ? "psd" : "nsd"}]; set c [expr {$kind eq "p" ? "psc" : "nsc"}]
  set y0 [expr {$::ybot - 0.95}]; set y1 [expr {$::ybot - 0.5}]
  p $d [expr {$x-0.3}] $y0 $x1 $y1
  p $c [expr {$x-0.085}] [expr {$y0+0.14}] [expr {$x1-0.2}] [expr {$y1-0.14}]
  p li [expr {$x-0.165}] [expr {$y0+0.14}] [expr {$x1-0.12}] [expr {$y1-0.14}]
  foreach xg $::gaps {
    p $d [expr {$xg-0.3}] $y0 [expr {$xg+0.3}] $::ytop
    p $c [expr {$xg-0.085}] [expr {$y0+0.14}] [expr {$xg+0.085}] [expr {$::ytop-0.14}]
    p li [expr {$xg-0.085}] [expr {$y0+0.06}] [expr {$xg+0.085}] [expr {$::ytop-0.06}]
  }
  if {$col} {
    set yt [expr {$::ybot + $col}]
    p $d [expr {$x-0.3}] $y0 [expr {$x+0.3}] $yt
    p $c [expr {$x-0.085}] [expr {$y0+0.14}] [expr {$x+0.085}] [expr {$yt-0.14}]
    p li [expr {$x-0.085}] [expr {$y0+0.06}] [expr {$x+0.085}] [expr {$yt-0.06}]
  }
  p mcon [expr {$x-0.085}] [expr {$y0+0.14}] [expr {$x+0.085}] [expr {$y1-0.14}]
  set y $::T($::row,$net)
  p metal1 [expr {$x-0.115}] [expr {$y-0.16}] [expr {$x+0.115}] [expr {$y1-0.1}]
  p metal1 [expr {$x-0.145}] [expr {$y0+0.08}] [expr {$x+0.145}] [expr {$y1-0.08}]
  v1 $x $y; lappend ::TX($::row,$net) $x
}
# kit MIM, both plates to spines in m4; y "" stacks it in the column at x
proc mim {name grp x y top bot} {
  lassign [sz $grp] model w l
  if {$y eq ""} { set y [expr {$::capy + $l/2.0 + 0.3}]; set ::capy [expr {$y + $l/2.0 + 1.8}] }
  box 0um 0um 0um 0um
  magic::gencell sky130::$model $name w $w l $l
  set def [instance list celldef $name]
  select cell $name; delete
  getcell $def child 0 0 parent $x $y
  identify $name
  set cx [expr {$x - 0.73}]
  # top plate
  set s $::SP($top)
  p metal4 [expr {$s-0.25}] [expr {$y-0.25}] [expr {$cx}] [expr {$y+0.25}]
  v3 $s $y; lappend ::SY($top) $y
  # bottom plate strip
  set s $::SP($bot); set xb [expr {$x + $w/2.0 + 0.67}]; set yt [expr {$y + $l/2.0 + 0.9}]
  p metal4 [expr {$xb-0.24}] [expr {$y}] [expr {$xb+0.24}] [expr {$yt+0.25}]
  p metal4 [expr {$s-0.25}] [expr {$yt-0.25}] [expr {$xb+0.24}] [expr {$yt+0.25}]
  v3 $s $yt; lappend ::SY($bot) $yt
}
# port on a spine
proc pin {net i} {
  set x $::SP($net); set y [tcl::mathfunc::max {*}$::SY($net)]
  box [format %.3fum [expr {$x-0.2}]] [format %.3fum [expr {$y-0.2}]] [format %.3fum [expr {$x+0.2}]] [format %.3fum [expr {$y+0.2}]]
  label $net c metal3
  port make $i
}
# port on a metal2 pad
proc pin2 {net i x y} {
  box [format %.3fum [expr {$x-0.16}]] [format %.3fum [expr {$y-0.16}]] [format %.3fum [expr {$x+0.16}]] [format %.3fum [expr {$y+0.16}]]
  label $net c metal2
  port make $i
}
proc newcell {name} {
  load $name -force
  array unset ::D; array unset ::T; array unset ::TX; array unset ::SP; array unset ::SY
  set ::row 0; set ::ycur 0; set ::xend 0; set ::gaps {}
}
# device centres of a row ("- g" gap, "| g" tap column)
proc rowpos {devs {x0 0} {gap 0.7}} {
  set x $x0; set lprev ""; set pos {}; set ::gaps {}; set pend 0
  foreach {n g} $devs {
    if {$n eq "-"} { set x [expr {$x + $g}]; continue }
    if {$n eq "|"} { set x [expr {$x + $g}]; set pend $g; continue }
    set l [expr {[wd $g] - 0.58}]
    if {$lprev ne ""} { set x [expr {$x + $lprev/2.0 + $l/2.0 + 0.58 + $gap}] } else { set x [expr {$x + $l/2.0 + 0.4}] }
    if {$pend > 0} { lappend ::gaps [expr {$x - $l/2.0 - 0.29 - ($gap + $pend)/2.0}]; set pend 0 }
    dict set pos $n $x; set lprev $l
  }
  if {$pend > 0} { lappend ::gaps [expr {$x + $lprev/2.0 + 0.29 + ($gap + $pend)/2.0}]; set x [expr {$x + $pend + 0.3}] }
  if {$lprev ne ""} { set ::xend [expr {$x + $lprev/2.0 + 0.4}] }
  return $pos
}
# row of devices, tops aligned
set ycur 0
proc row {devs nets {x0 0} {gap 0.7}} {
  incr ::row
  set wmax 0
  foreach {n g} $devs { if {$n ni {- |}} { set wmax [expr {max($wmax, [lindex [sz $g] 1])}] } }
  set ::ybot [expr {$::ycur + 1.9 + ([llength $nets]-1)*$::TRK}]
  set ytop [expr {$::ybot + $wmax}]; set ::ytop $ytop
  set pos [rowpos $devs $x0 $gap]
  foreach {n g} $devs { if {$n ni {- |}} { dev $n $g [dict get $pos $n] $ytop } }
  channel $nets
  set ::ycur [expr {$ytop + 0.32}]
}
# row at given centres
proc rowx {devs nets} {
  incr ::row
  set wmax 0
  foreach {n g x} $devs { set wmax [expr {max($wmax, [lindex [sz $g] 1])}] }
  set ::ybot [expr {$::ycur + 1.9 + ([llength $nets]-1)*$::TRK}]
  set ytop [expr {$::ybot + $wmax}]; set ::ytop $ytop; set ::gaps {}
  foreach {n g x} $devs { dev $n $g $x $ytop }
  channel $nets
  set ::ycur [expr {$ytop + 0.32}]
}
proc save {name ports} {
  tracks; spines
  set i 1; foreach n $ports { pin $n $i; incr i }
  select top cell
  file mkdir build/layout
  gds write build/layout/$name.gds
}

# ================================================================ partrim_bias_loop
newcell partrim_bias_loop
# spines left of the rows (m3)
set i 0
foreach n {VDD VSS PB PBM NB G R CB T H D K KB DB Y1 Y2 SUB SU} { set SP($n) [expr {-2.0 - 0.7*$i}]; incr i }

# -- mirror: P2 | P1 | P3, each under its cascode (self-cascode composite, joint at the bottom);
#    the decision's units KP1, KP2 beside P3, same orientation (compared against IB)
row {P2C bias.PC P2 bias.P P1 bias.P P1C bias.PC P3 bias.P P3C bias.PC
     KP1 bias.KP KP1C bias.KPC KP2 bias.KP KP2C bias.KPC} {VDD PB NB G K} 0
set yw0 [expr {$ybot-1.15}]; set xw1 $xend
tap n VDD
joint P2C r P2 l; joint P1 r P1C l; joint P3 r P3C l; joint KP1 r KP1C l; joint KP2 r KP2C l
drop P2C l NB; drop P2 r VDD; drop P1 l VDD; drop P1C r PB; drop P3 l VDD; drop P3C r G
drop KP1 l VDD; drop KP1C r K; drop KP2 l VDD; drop KP2C r K
bar P2C P2 PBM; bar P1 P1C; bar P3 KP2C
# -- PB units of KB, Y1 and SUB; DB and SU pfets; all in the mirror's n-well
row {KBP bias.U KBPC bias.UC HP bias.U HPC bias.UC SBP bias.U SBPC bias.UC DBP bias.DBP SUP bias.SUP KD bias.SUP} \
    {VDD KB Y1 SUB DB SU PB PBM K} 0
gup P1 PB $row; gup P3 PBM $row
p nwell -1.6 $yw0 [expr {max($xend,$xw1)+0.4}] [expr {[dv KBP 1]+0.6}]
tap n VDD
joint KBP r KBPC l; joint HP r HPC l; joint SBP r SBPC l
drop KBP l VDD; drop KBPC r KB; drop HP l VDD; drop HPC r Y1; drop SBP l VDD; drop SBPC r SUB
drop DBP l DB; drop DBP r VDD; drop SUP l SU; drop SUP r VDD; drop KD l K; drop KD r VDD
bar KBP SBPC PBM

# -- pair: NA 2 units, NK 12 units, common centroid on a 4 x 4 grid, dummies at two corners;
#    start-up and re-arm nfets beside the grid, their gates up to the next row's channel
set rows {
  {NKD1 bias.NKD NK1 bias.NK NK2 bias.NK NK3 bias.NK}
  {NK4 bias.NK NA1 bias.NA NK5 bias.NK NK6 bias.NK}
  {NK7 bias.NK NK8 bias.NK NA2 bias.NA NK9 bias.NK}
  {NK10 bias.NK NK11 bias.NK NK12 bias.NK NKD2 bias.NKD}
}
set extra {
  {MS1 bias.MS MS2 bias.MS}
  {HO bias.HO HO2 bias.HO DBN bias.HO}
  {HS bias.HS SUN bias.HS}
  {HD bias.HS KBN bias.KBN SBK bias.KBN TK bias.TK TD bias.TK SBD bias.KBN}
}
set chans {
  {VSS NB CB R PB SUB D DB}
  {VSS NB CB R D DB T}
  {VSS NB CB R SU Y2 D}
  {VSS NB CB R Y1 Y2 KB SUB T}
}
for {set k 0} {$k < 4} {incr k} {
  set r [lindex $rows $k]
  row [concat $r - 1.5 [lindex $extra $k]] [lindex $chans $k] 0
  tap p VSS
  foreach {n g} $r {
    switch -glob $n {
      NKD* { tie $n; drop $n l VSS; drop $n r VSS }
      NA*  { drop $n l VSS; drop $n r NB }
      NK*  { drop $n l R; drop $n r CB }
    }
  }
  switch $k {
    0 {
      bar NK1 NK3; gup DBP D $row; gup SUP SUB $row; gup KD DB $row
      drop MS1 l PB; joint MS1 r MS2 l; drop MS2 r VSS; bar MS1 MS2
    }
    1 {
      bar NK4 NK6 NB; gup NK2 NB $row; gup MS1 T $row
      drop HO l D; joint HO r HO2 l; drop HO2 r VSS; bar HO HO2; drop DBN l DB; drop DBN r VSS
    }
    2 {
      bar NK7 SUN NB; gup HO Y2 $row; gup DBN D $row
      drop HS l Y2; drop HS r VSS; drop SUN l SU; drop SUN r VSS
    }
    3 {
      bar NK10 NK12 NB
      tie HD; drop HD l Y1; drop HD r Y2
      drop KBN l KB; drop KBN r VSS; drop SBK l SUB; drop SBK r VSS; bar KBN SBK
      drop TK l T; drop TK r VSS; drop TD l T; drop TD r VSS; drop SBD l SUB; drop SBD r VSS; bar TD SBD
    }
  }
}

# -- cascode NC; re-arm XRG, XRN (empty G and NB while D is high); D's PB quarter unit DU1-4 in
#    an n-well at VDD; XDP and the H diode XDH in their own n-well at H
row {NC bias.NC XRG bias.RG XRN bias.RG - 3.0 DU1 bias.U DU2 bias.U DU3 bias.U DU4 bias.U DUC bias.UC
     - 3.0 XDP bias.DP XDH bias.DH} {CB PB G NB VSS VDD H D K KB} 0
gup KBN K $row; gup TK KB $row; gup SBD D $row
tap p VSS -0.8 [expr {[sx XRN r]+0.5}]
set xv [expr {[sx DU1 l]-0.6}]; set xv1 [expr {[sx DUC r]+0.5}]
set xh [expr {[sx XDP l]-0.6}]; set xh1 [expr {[sx XDH r]+0.5}]
p nwell [expr {$xv-0.9}] [expr {$ybot-1.15}] [expr {$xv1+0.3}] [expr {$ytop+0.6}]
p nwell [expr {$xh-0.9}] [expr {$ybot-1.15}] [expr {$xh1+0.3}] [expr {$ytop+0.6}]
tap n VDD $xv $xv1
tap n H $xh $xh1
drop NC l CB; drop NC r PB; bar NC NC G
drop XRG l G; drop XRG r VSS; drop XRN l NB; drop XRN r VSS; bar XRG XRN
drop DU1 l VDD; joint DU1 r DU2 l; joint DU2 r DU3 l; joint DU3 r DU4 l; joint DU4 r DUC l
drop DUC r D; bar DU1 DUC
drop XDP l H; drop XDP r D; drop XDH l H; drop XDH r VDD; tie XDH

# -- NR (R to VSS) and NG (G to R) chains: one band of devices turned upright (gate length
#    vertical), NR and NG interleaved, series joints alternately over and under the band (NR in
#    metal1, NG in metal2, so each chain's joints pass over the other's devices), gates on one
#    metal2 line G across the middle
set RP 1.4
proc rdev {name grp cx cy} {
  lassign [sz $grp] model w l
  set key "$model $w $l"
  if {![info exists ::defs($key)]} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$model tmp_gen w $w l $l nf 1 guard 0 topc 1 botc 0
    set ::defs($key) [instance list celldef tmp_gen]
    select cell tmp_gen; delete
  }
  getcell $::defs($key) 90 child 0 0 parent $cx $cy
  identify $name
  set ::D($name) [list $cx $cy $w $l]
  # gate pad on the right: via1 onto the G line
  v1 [expr {$cx + $w/2.0 + 0.215}] $cy
}
# upright strip centre (t, b)
proc rsx {name} { expr {[dv $name 0] - 0.155} }
proc rsy {name e} {
  set h [expr {[dv $name 3]/2.0 + 0.145}]
  expr {$e eq "t" ? [dv $name 1] + $h : [dv $name 1] - $h}
}
# joint level (1 m1, 2 m2)
proc rlev {name e k} {
  set h [expr {[dv $name 3]/2.0 + ($k == 1 ? 0.65 : 1.15)}]
  expr {$e eq "t" ? [dv $name 1] + $h : [dv $name 1] - $h}
}
proc rjoint {a b e k} {
  set ya [rsy $a $e]; set yl [rlev $a $e $k]
  set xa [rsx $a]; set xb [rsx $b]
  set m [expr {$k == 1 ? "metal1" : "metal2"}]
  foreach x [list $xa $xb] {
    if {$k == 2} { v1 $x $ya }
    p $m [expr {$x-0.115}] [expr {min($ya,$yl)-0.15}] [expr {$x+0.115}] [expr {max($ya,$yl)+0.15}]
  }
  p $m [expr {min($xa,$xb)-0.115}] [expr {$yl-0.15}] [expr {max($xa,$xb)+0.115}] [expr {$yl+0.15}]
}
# chain end to a band track
proc rend {name e net} {
  set r [expr {$e eq "t" ? "bt" : "bb"}]
  set x [rsx $name]; set y $::T($r,$net); set ys [rsy $name $e]
  p metal1 [expr {$x-0.115}] [expr {min($y,$ys)-0.16}] [expr {$x+0.115}] [expr {max($y,$ys)+0.16}]
  v1 $x $y; lappend ::TX($r,$net) $x
}
# series chain in the band
proc rchain {names k nin nout} {
  if {$nin ne "-"} { rend [lindex $names 0] t $nin }
  set e b
  for {set j 0} {$j < [llength $names]-1} {incr j} {
    rjoint [lindex $names $j] [lindex $names $j+1] $e $k
    set e [expr {$e eq "b" ? "t" : "b"}]
  }
  rend [lindex $names end] $e $nout
}
# band tap strip
proc rtap {x0 x1 y r} {
  p psd [expr {$x0-0.3}] [expr {$y-0.225}] $x1 [expr {$y+0.225}]
  p psc [expr {$x0-0.085}] [expr {$y-0.085}] [expr {$x1-0.2}] [expr {$y+0.085}]
  p li [expr {$x0-0.165}] [expr {$y-0.085}] [expr {$x1-0.12}] [expr {$y+0.085}]
  p mcon [expr {$x0-0.085}] [expr {$y-0.085}] [expr {$x0+0.085}] [expr {$y+0.085}]
  p metal1 [expr {$x0-0.145}] [expr {$y-0.145}] [expr {$x0+0.145}] [expr {$y+0.145}]
  set yt $::T($r,VSS)
  p metal1 [expr {$x0-0.115}] [expr {min($y,$yt)-0.16}] [expr {$x0+0.115}] [expr {max($y,$yt)+0.16}]
  v1 $x0 $yt; lappend ::TX($r,VSS) $x0
}
# band geometry: gate tracks of the row below, then VSS, under the band
set L20 [lindex [sz bias.NR] 2]
set T(bb,VDD) [expr {$ycur + 0.6}]; set T(bb,PBM) [expr {$ycur + 1.2}]; set T(bb,D) [expr {$ycur + 1.8}]
set T(bb,VSS) [expr {$ycur + 2.4}]
set ybt [expr {$T(bb,VSS) + 1.0}]
set ycb [expr {$ybt + 0.6 + 1.3 + $L20/2.0}]
set ytt [expr {$ycb + $L20/2.0 + 1.9}]
set T(bt,VSS) [expr {$ytt + 0.6}]; set T(bt,R) [expr {$ytt + 1.2}]; set T(bt,T) [expr {$ytt + 1.8}]
set T(bt,K) [expr {$ytt + 2.4}]
set ycur [expr {$T(bt,K) + 0.3}]
# NG's share spread over 43 slots
set seq {}; set ng 0; set nr 0
for {set s 0} {$s < 43} {incr s} {
  if {int(($s+1)*24/43) > $ng} { incr ng; lappend seq NG$ng bias.NG } else { incr nr; lappend seq NR$nr bias.NR }
}
set x [expr {0.6}]
set ngs {}; set nrs {}
foreach {n g} $seq {
  rdev $n $g $x $ycb; set x [expr {$x + $RP}]
  if {$g eq "bias.NG"} { lappend ngs $n } else { lappend nrs $n }
}
set xband $x
rchain $nrs 1 R VSS
rchain $ngs 2 - R
# NG1 is diode-connected: its drain strip to its gate pad
set x1 [dv NG1 0]
p metal1 [expr {$x1-0.1}] [expr {[rsy NG1 t]-0.4}] [expr {$x1+0.4}] [expr {[rsy NG1 t]+0.115}]
# G line (metal2) to its spine
p metal2 [expr {$SP(G)-0.2}] [expr {$ycb-0.16}] [expr {$xband}] [expr {$ycb+0.16}]
v2 $SP(G) $ycb; lappend SY(G) $ycb

# ---- decision and start-up chains beside NR and NG: MD (K to VSS, a copy of NR) and TG (T to VSS)
proc cnt {grp} { foreach {g m w l n} $::devtab { if {$g eq $grp} { return $n } }; error "no group $grp" }
set mds {}
for {set i 1} {$i <= [cnt bias.MD]} {incr i} { rdev MD$i bias.MD $x $ycb; lappend mds MD$i; set x [expr {$x + $RP}] }
rchain $mds 1 K VSS
set tgs {}
for {set i 1} {$i <= [cnt bias.TG]} {incr i} { rdev TG$i bias.TG $x $ycb; lappend tgs TG$i; set x [expr {$x + $RP}] }
rchain $tgs 1 T VSS
p metal2 $xband [expr {$ycb-0.16}] [expr {$x - $RP + 0.7}] [expr {$ycb+0.16}]
rtap -0.6 $x $ybt bb
rtap -0.6 $x $ytt bt
# the NC row's gates up to the band's tracks
gup XRG D bb; gup DU1 PBM bb; gup XDP VDD bb

# -- capacitors: one column over the rows (m3/m4 only); CK and CT beside XCH, between its lines
set capx 105; set capy 1.0
mim CPB bias.CPB $capx "" PB VDD
mim CNB bias.CNB $capx "" NB VSS
set c0 $capy
mim XCH bias.CH $capx "" H VSS
mim XCK bias.CK 86 [expr {$c0 + 4.7}] K VDD
mim XCT bias.CT 86 [expr {$c0 + 16.75}] T DB
mim XCD bias.CD $capx "" D VSS
mim XCY bias.CY $capx "" Y2 VDD
mim XCTK bias.CTK $capx "" T K

save partrim_bias_loop {VDD VSS PB PBM NB SU}

# ================================================================ partrim_ctat
newcell partrim_ctat
set i 0
foreach n {VDD VSS PB NB VD VCTAT} { set SP($n) [expr {-2.0 - 0.7*$i}]; incr i }

# -- halving pair: two identical halves side by side, each in its own isolated p-well
#    (one deep n-well, n-well ring and divider at VDD); body tapped at each half's source
row {HU ctat.H HUC1 ctat.HC | 1.0 HUC2 ctat.HC | 1.0 HUC3 ctat.HC - 2.4
     HL ctat.H HLC1 ctat.HC | 1.0 HLC2 ctat.HC | 1.0 HLC3 ctat.HC} {VD VCTAT XU XL VDD VSS} 2.2
set yt [dv HUC1 1]; set yd0 0.0; set yd1 [expr {$yt + 2.0}]
set xa0 [expr {[sx HU l] - 0.145}]; set xa1 [expr {[sx HUC3 r] + 0.145}]
set xb0 [expr {[sx HL l] - 0.145}]; set xb1 [expr {[sx HLC3 r] + 0.145}]
set xd0 [expr {$xa0 - 2.3}]; set xd1 [expr {$xb1 + 1.6}]
p dnwell $xd0 $yd0 $xd1 $yd1
p nwell [expr {$xd0-0.4}] [expr {$yd0-0.4}] [expr {$xd1+0.4}] [expr {$yd0+1.1}]
p nwell [expr {$xd0-0.4}] [expr {$yd1-1.1}] [expr {$xd1+0.4}] [expr {$yd1+0.4}]
p nwell [expr {$xd0-0.4}] [expr {$yd0-0.4}] [expr {$xd0+1.1}] [expr {$yd1+0.4}]
p nwell [expr {$xd1-1.1}] [expr {$yd0-0.4}] [expr {$xd1+0.4}] [expr {$yd1+0.4}]
p nwell [expr {$xa1+0.5}] $yd0 [expr {$xa1+1.5}] $yd1
# ring tap (VDD)
set xt [expr {$xd0 + 0.335}]
p nsd $xd0 [expr {$yd0+0.05}] $xd1 [expr {$yd0+0.5}]
p nsc [expr {$xd0+0.25}] [expr {$yd0+0.19}] [expr {$xd1-0.25}] [expr {$yd0+0.36}]
p li [expr {$xd0+0.17}] [expr {$yd0+0.19}] [expr {$xd1-0.17}] [expr {$yd0+0.36}]
p mcon [expr {$xt-0.085}] [expr {$yd0+0.19}] [expr {$xt+0.085}] [expr {$yd0+0.36}]
p metal1 [expr {$xt-0.145}] [expr {$yd0+0.13}] [expr {$xt+0.145}] [expr {$yd0+0.42}]
p metal1 [expr {$xt-0.115}] [expr {$yd0+0.13}] [expr {$xt+0.115}] [expr {$T($row,VDD)+0.16}]
v1 $xt $T($row,VDD); lappend TX($row,VDD) $xt
# bodies: VCTAT (upper half), VSS (lower half)
tap p VCTAT [expr {$xa0-0.6}] [expr {$xa1+0.2}] [expr {$yt - $ybot}]
tap p VSS [expr {$xb0-0.6}] [expr {$xb1+0.2}] [expr {$yt - $ybot}]
# finger edges: even, odd nets (drain devices alternate so that neighbours share a net)
foreach {n ev od} {HU VCTAT XU HUC1 XU VDD HUC2 VDD XU HUC3 XU VDD
                   HL VSS XL HLC1 XL VCTAT HLC2 VCTAT XL HLC3 XL VCTAT} {
  for {set k 0} {$k <= [dv $n 6]} {incr k} { drop $n $k [expr {$k % 2 ? $od : $ev}] }
}
bar HU HUC3 VD; bar HL HLC3
set ycur [expr {$yd1 + 4.6}]

# -- diode feed (two PB units, composites) and the diode pfet in its own n-well at VSS
row {F2C ctat.FC F2 ctat.F F1 ctat.F F1C ctat.FC - 3.0 XD ctat.D} {VD VSS VDD PB VCTAT} 0
gup HL VCTAT $row
set yp [dv F1 1]
p nwell -1.2 [expr {$ybot-1.15}] [expr {[dv F1C 0]+1.3}] [expr {$yp+0.6}]
set xdl [expr {[dv XD 0]-1.0}]
p nwell [expr {$xdl-0.9}] [expr {$ybot-1.15}] [expr {[dv XD 0]+1.0}] [expr {$yp+0.6}]
tap n VDD -0.6 [expr {[dv F1C 0]+1.0}]
tap n VSS $xdl [expr {[dv XD 0]+0.7}]
joint F2C r F2 l; joint F1 r F1C l
drop F2C l VD; drop F2 r VDD; drop F1 l VDD; drop F1C r VD
bar F2C F1C PB
tie XD; drop XD l VD; drop XD r VD

# -- NB sink: 8 half units, two to a row, at the edge toward the stage sources
foreach {a b} {S1 S2 S3 S4 S5 S6 S7 S8} {
  row [list $a ctat.S $b ctat.S] {VSS VCTAT} 0
  tap p VSS
  drop $a l VSS; drop $a r VCTAT; drop $b l VCTAT; drop $b r VSS
  bar $a $b NB
}
save partrim_ctat {VDD VSS PB NB VD VCTAT}

# ================================================================ partrim_ptat
newcell partrim_ptat
set i 0
foreach n {VDD VSS PB VCTAT VREF G1 G2 G3 X1 X2} { set SP($n) [expr {-2.0 - 0.7*$i}]; incr i }
# -- stage sources: PB unit composites, 1, 1 and 2 units (G1, G2, G3), at the bottom edge
#    (toward the ctat sink at the top edge of partrim_ctat)
row {P1C ptat.PC P1 ptat.P P2 ptat.P P2C ptat.PC P3AC ptat.PC P3A ptat.P P3B ptat.P P3BC ptat.PC} {VDD G1 G2 G3}
set yp [dv P1 1]
p nwell -1.2 [expr {$ybot-1.15}] [expr {$xend+0.4}] [expr {$yp+0.6}]
tap n VDD -0.6
joint P1C r P1 l; joint P2 r P2C l; joint P3AC r P3A l; joint P3B r P3BC l
drop P1C l G1; drop P1 r VDD; drop P2 l VDD; drop P2C r G2; drop P3AC l G3; drop P3A r VDD; drop P3B l VDD; drop P3BC r G3
bar P1C P3BC PB
# stage rows: upper device (fixed part, slices) around the lower stack, dummies at the ends
set order(1) {| 1.0 DUM1a DUM S11 S S9 S S7 S | 1.0 S5 S S3 S S1 S F10 F1 | 1.0 L1_2 L1 F11 F1 L1_1 L1
              F12 F1 | 1.0 S2 S S4 S S6 S S8 S | 1.0 S10 S MT2 MT | 1.0 MT1 MT | 1.0 DUM1b DUM | 1.0}
set order(2) {| 1.0 DUM2a DUM S21 S S19 S S17 S | 1.0 S15 S S13 S F20 F2 | 1.0 L2_2 L2 F21 F2 L2_1 L2
              | 1.0 F22 F2 S12 S S14 S | 1.0 S16 S S18 S S20 S DUM2b DUM | 1.0}
set order(3) {| 1.0 DUM3a DUM S31 S S29 S S27 S | 1.0 S25 S S23 S F30 F3 | 1.0 L3_4 L3 L3_3 L3 | 1.0 F31 F3
              | 1.0 L3_2 L3 L3_1 L3 | 1.0 F32 F3 S22 S S24 S | 1.0 S26 S S28 S S30 S DUM3b DUM | 1.0}
set lower(1) {L1_2 {X1 L11} L1_1 {L11 VCTAT} MT2 {L11 -} MT1 {- TSB}}
set lower(2) {L2_2 {X2 L21} L2_1 {L21 X1}}
set lower(3) {L3_4 {VREF -} L3_3 {- L32} L3_2 {L32 -} L3_1 {- X2}}
set joints(1) {MT2 MT1}; set joints(2) {}; set joints(3) {L3_4 L3_3 L3_2 L3_1}
set lint(1) L11; set lint(2) L21; set lint(3) L32
set xo {0 VCTAT 1 X1 2 X2 3 VREF}
for {set st 1} {$st <= 3} {incr st} {
  set xi [dict get $xo $st]; set xp [dict get $xo [expr {$st-1}]]; set gi G$st
  set devs {}
  foreach {n g} $order($st) {
    if {$n eq "|"} { lappend devs | $g; continue }
    if {$g eq "S"} { set g S[string range $n 1 end] }
    lappend devs $n ptat.$g
  }
  set pos [rowpos $devs]
  # switch row: each slice's switch under it, the TSRCH switch under MT1's far strip
  set sw {}
  foreach {n g} $devs {
    if {[string match ptat.S* $g]} { lappend sw SW[string range $n 1 end] ptat.SW [dict get $pos $n] }
  }
  if {$st == 1} { lappend sw TSW ptat.SW [expr {[dict get $pos MT1] + 5.0}] }
  rowx $sw [expr {$st == 1 ? "SS $xi VSS VCTAT" : "SS $xi VSS"}]
  set rsw $row
  tap p VSS
  foreach {n g x} $sw {
    set k [string range $n 2 end]
    if {$n eq "TSW"} { set src VCTAT; set dn TSB } else { set src $xi; set dn S$k }
    set T($rsw,$dn) $T($rsw,SS)
    drop $n l $src; drop $n r $dn
  }
  # stage row
  set nets [list $gi $xi $xp $lint($st) VSS TT]
  row $devs $nets
  set rst $row
  tap p VSS
  foreach {n g x} $sw {
    if {$n eq "TSW"} { set tn TSRCH } else { set tn T[string range $n 2 end] }
    set T($rst,$tn) $T($rst,TT)
    gup $n $tn $rst
    lappend pins2 $tn [dv $n 0] $T($rst,TT)
  }
  set first ""; set last ""
  foreach {n g} $devs {
    if {$n eq "|"} continue
    switch -glob $g {
      ptat.DUM { tie $n; drop $n l VSS; drop $n r VSS; continue }
      ptat.S*  { tie $n; drop $n r S[string range $n 1 end] $rsw }
      ptat.F*  { tie $n; drop $n r $xi; if {[string index $n end] eq "1"} { drop $n l $gi } }
      default  {
        lassign [dict get $lower($st) $n] nl nr
        if {$nl ne "-"} { drop $n l $nl }
        if {$nr eq "TSB"} { drop $n r TSB $rsw } elseif {$nr ne "-"} { drop $n r $nr }
      }
    }
    if {$first eq ""} { set first $n }; set last $n
  }
  foreach {a b} $joints($st) { joint $a r $b l }
  bar $first $last
}
tracks; spines
set i 1; foreach n {VDD VSS PB VCTAT} { pin $n $i; incr i }
for {set k 1} {$k <= 31} {incr k} { set pn($k) [expr {4 + $k}] }
foreach {tn x y} $pins2 {
  if {$tn eq "TSRCH"} { pin2 TSRCH 36 $x $y } else { pin2 $tn $pn([string range $tn 1 end]) $x $y }
}
pin VREF 37
select top cell
gds write build/layout/partrim_ptat.gds
quit -noprompt
