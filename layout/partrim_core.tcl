# partrim_core layout: bias loop, ctat, ptat and ready leaves from the kit's device generators.
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/partrim_core.tcl

# ---- device table: group  model  W (per finger x fingers)  L  count
set devtab {
  bias.P     pfet_01v8 1    20  3
  bias.PC    pfet_01v8 2    1   3
  bias.KP    pfet_01v8 1    20  2
  bias.KPC   pfet_01v8 2    1   2
  bias.U     pfet_01v8 1    20  2
  bias.UC    pfet_01v8 2    1   2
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
  bias.DIN   nfet_01v8_lvt 1 1  1
  bias.CT    cap_mim_m3_1 7  7  1
  bias.CTK   cap_mim_m3_1 4  4  1
  bias.CK    cap_mim_m3_1 8  8  1
  bias.KBN   nfet_01v8 1    2   2
  bias.KL    pfet_01v8_lvt 0.5 8 1
  bias.PUS   pfet_01v8 0.5  1   1
  bias.PU    pfet_01v8_lvt 0.5 20 20
  bias.SC    nfet_01v8 0.5  20  2
  bias.MSS   nfet_01v8 0.5  20  10
  bias.SG    nfet_01v8 0.5  20  1
  bias.QP    pfet_01v8_hvt 0.5 20 3
  bias.QD    nfet_01v8_lvt 4 1  1
  bias.QN    nfet_01v8 1    16  2
  bias.CE    cap_mim_m3_1 4  4  1
  bias.CH    cap_mim_m3_1 22 22 1
  bias.EK    nfet_01v8 0.5  1   3
  bias.ENA   nfet_01v8 1    16  2
  bias.ENB   nfet_01v8 1    16  4
  bias.ENH   nfet_01v8 1    16  8
  bias.DIP   pfet_01v8_lvt 0.5 8 1
  bias.DBP   pfet_01v8_lvt 0.5 4 1
  bias.DBN   nfet_01v8_lvt 0.5 4 1
  bias.RG    nfet_01v8_lvt 0.5 2 1
  bias.SBK   nfet_01v8 0.5  20  2
  bias.SUP   pfet_01v8 0.5  2   2
  bias.SUN   nfet_01v8 1    16  1
  bias.DH    pfet_01v8_lvt 2 0.5 1
  bias.DP    pfet_01v8_lvt 0.5 2 1
  bias.FL    nfet_01v8 0.5  20  1
  bias.EF    nfet_01v8 0.5  4   1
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
  ready.IN   nfet_01v8 0.5  20  2
  ready.IP   pfet_01v8 1    20  1
  ready.TP   pfet_01v8 0.5  20  1
  ready.TPC  pfet_01v8 1    1   1
  ready.TS   nfet_01v8 0.5  1   2
  ready.CT   cap_mim_m3_1 34 34 1
  ready.LD1  pfet_01v8 1    16  1
  ready.LD   nfet_01v8 1    16  1
  ready.LN   nfet_01v8 0.5  16  1
  ready.LC   pfet_01v8 1    16  1
  ready.LS   nfet_01v8 0.5  16  2
  ready.VP   pfet_01v8 0.5  4   1
  ready.VN   nfet_01v8 0.5  4   1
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
proc cnt {grp} { foreach {g m w l n} $::devtab { if {$g eq $grp} { return $n } }; error "no group $grp" }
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
# gate tied to left (or right) strip
proc tie {name {side l}} {
  set x [sx $name $side]; set g [gy $name]
  set x0 [expr {$side eq "l" ? $x-0.115 : $x-0.3}]; set x1 [expr {$side eq "l" ? $x+0.3 : $x+0.115}]
  p metal1 $x0 [expr {[dv $name 1]-0.2}] $x1 [expr {$g+0.115}]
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
# kit MIM, both plates to spines in m4; y "" stacks it in the column at x; gives the bottom lead's y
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
  return $yt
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
# kit cell pin: li (or a rail's metal1) in metal2 to a track
proc kpin {x y net r {li 1}} {
  if {$li} { sq mcon $x $y 0.085 }
  v1 $x $y
  set yt $::T($r,$net)
  p metal2 [expr {$x-0.1}] [expr {min($y,$yt)-0.16}] [expr {$x+0.1}] [expr {max($y,$yt)+0.16}]
  lappend ::TX($r,$net) $x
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
# spines left of the rows (m3); E, EN and EH have short ones at their comparator
set i 0
foreach n {VDD VSS PB PBM NB G R CB T D K KB DB SUB SU F Q PUS H} { set SP($n) [expr {-2.0 - 0.7*$i}]; incr i }

# -- mirror: P2 | P1 | P3, each under its cascode (self-cascode composite, joint at the bottom);
#    the decision's units KP1, KP2 beside P3, same orientation (compared against IB)
row {P2C bias.PC P2 bias.P P1 bias.P P1C bias.PC P3 bias.P P3C bias.PC
     KP1 bias.KP KP1C bias.KPC KP2 bias.KP KP2C bias.KPC} {VDD K PB NB G} 0
set yw0 [expr {$ybot-1.15}]; set xw1 $xend
tap n VDD
joint P2C r P2 l; joint P1 r P1C l; joint P3 r P3C l; joint KP1 r KP1C l; joint KP2 r KP2C l
drop P2C l NB; drop P2 r VDD; drop P1 l VDD; drop P1C r PB; drop P3 l VDD; drop P3C r G
drop KP1 l VDD; drop KP1C r K; drop KP2 l VDD; drop KP2C r K
bar P2C P2 PBM; bar P1 P1C; bar P3 KP2C
# -- PB units of KB and SUB; DB, SU, K and PUS pfets; the replica's hvt diode QP and E's two
#    copies of it side by side, drains facing at E's spine, then DIP; all in the mirror's n-well
row {KBP bias.U KBPC bias.UC SBP bias.U SBPC bias.UC DBP bias.DBP KL bias.KL SUP bias.SUP
     KD bias.SUP PUS bias.PUS QP bias.QP EP1 bias.QP EP2 bias.QP DIP bias.DIP} {VDD K E KB SUB DB D SU PUS Q PB PBM} 0
gup P1 PB $row; gup P3 PBM $row
p nwell -1.6 $yw0 [expr {max($xend,$xw1)+0.4}] [expr {[dv KBP 1]+0.6}]
tap n VDD
joint KBP r KBPC l; joint SBP r SBPC l
drop KBP l VDD; drop KBPC r KB; drop SBP l VDD; drop SBPC r SUB
drop DBP l DB; drop DBP r VDD; drop DIP l D; drop DIP r VDD; drop SUP l SU; drop SUP r VDD
drop KD l K; drop KD r VDD; drop PUS l PUS; drop PUS r VDD; drop KL l VDD; drop KL r K; tie KL
drop QP l Q; drop QP r VDD; tie QP; drop EP1 l VDD; drop EP1 r E; drop EP2 l E; drop EP2 r VDD
bar KBP SBPC PBM; bar QP EP2

# -- pair: NA 2 units, NK 12 units, common centroid on a 4 x 4 grid, dummies at two corners;
#    the NB copies of E's comparator (ENA, ENB), the replica's sink (QN) and SU's half unit beside
#    the grid in its rows, on its NB line; start-up and re-arm nfets after them, XEF beside E's
#    comparator, XFL on the VSS strip; XDP and the H diode XDH in their own n-well at H
set rows {
  {NKD1 bias.NKD NK1 bias.NK NK2 bias.NK NK3 bias.NK}
  {NK4 bias.NK NA1 bias.NA NK5 bias.NK NK6 bias.NK}
  {NK7 bias.NK NK8 bias.NK NA2 bias.NA NK9 bias.NK}
  {NK10 bias.NK NK11 bias.NK NK12 bias.NK NKD2 bias.NKD}
}
set extra {
  {MS1 bias.MS MS2 bias.MS SBK1 bias.SBK SBK2 bias.SBK DBN bias.DBN}
  {ENB4 bias.ENB ENB3 bias.ENB ENB2 bias.ENB ENB1 bias.ENB DIN bias.DIN}
  {SUN bias.SUN ENA2 bias.ENA ENA1 bias.ENA ENK bias.EK END bias.EK ENS bias.EK XEF bias.EF}
  {QN2 bias.QN QN1 bias.QN XQD bias.QD NC bias.NC TK bias.TK KBN bias.KBN XRG bias.RG TD bias.TK SBD bias.KBN
   XFL bias.FL - 3.0 XDP bias.DP XDH bias.DH}
}
set chans {
  {VSS CB R DB PB SUB E D KB}
  {VSS NB CB R EN T K D}
  {EN VSS NB CB E R SU EH}
  {VSS CB R PB G Q T KB SUB D H F VDD}
}
for {set k 0} {$k < 4} {incr k} {
  set r [lindex $rows $k]
  row [concat $r - 1.5 [lindex $extra $k]] [lindex $chans $k] 0
  tap p VSS -0.8 [expr {$k == 3 ? [sx XFL r]+0.5 : $xend}]
  foreach {n g} $r {
    switch -glob $n {
      NKD* { tie $n; drop $n l VSS; drop $n r VSS }
      NA*  { drop $n l VSS; drop $n r NB }
      NK*  { drop $n l R; drop $n r CB }
    }
  }
  switch $k {
    0 {
      bar NK1 NK3; gup DBP D $row; gup DIP E $row; gup SUP SUB $row; gup KD DB $row; gup PUS KB $row
      drop MS1 l PB; joint MS1 r MS2 l; drop MS2 r VSS; bar MS1 MS2
      drop SBK1 l SUB; joint SBK1 r SBK2 l; drop SBK2 r VSS; bar SBK1 SBK2
      drop DBN l DB; drop DBN r VSS
    }
    1 {
      bar NK4 ENB1 NB; gup NK2 NB $row; gup MS1 T $row; gup SBK1 K $row; gup DBN D $row
      drop ENB4 l VSS; joint ENB4 r ENB3 l; joint ENB3 r ENB2 l; joint ENB2 r ENB1 l; drop ENB1 r EN
      drop DIN l D; drop DIN r VSS
    }
    2 {
      bar NK7 ENA1 NB; bar END ENS; gup DIN E $row
      drop SUN l SU; drop SUN r VSS; drop ENA2 l VSS; joint ENA2 r ENA1 l; drop ENA1 r EN
      drop ENK l EN; drop ENK r E; drop END l E; drop END r EN; drop ENS l E; drop ENS r EH
      drop XEF l E; drop XEF r VSS
    }
    3 {
      bar NK10 NK12 NB; gup ENK KB $row; gup END D $row; gup XEF F $row
      drop NC l CB; drop NC r PB
      drop QN2 l VSS; joint QN2 r QN1 l; joint QN1 r XQD l; drop XQD r Q; tie XQD r; bar QN2 QN1
      drop TK l T; drop TK r VSS; drop KBN l KB; drop KBN r VSS
      drop XRG l G; drop XRG r VSS; drop TD l T; drop TD r VSS; drop SBD l SUB; drop SBD r VSS; bar XRG SBD
      drop XFL l VSS; drop XFL r F
      set xh [expr {[sx XDP l]-0.6}]; set xh1 [expr {[sx XDH r]+0.5}]
      p nwell [expr {$xh-0.9}] [expr {$ybot-1.15}] [expr {$xh1+0.3}] [expr {$ytop+0.6}]
      tap n H $xh $xh1
      drop XDP l H; drop XDP r F; drop XDH l H; drop XDH r VDD; tie XDH
    }
  }
}

# -- the long chains upright in one band (gate length vertical): NR and NG interleaved, MD, TG and
#    SG on the G line; SC and MSS on TS; ENH on NB; the lvt XPU chain in an n-well at VDD on VSS.
#    Series joints alternately over and under the band (NR and the rest in metal1, NG in metal2,
#    so each chain's joints pass over the other's devices); each gate line in metal2 across the
#    middle, fed from a track in a slot of its own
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
  set pf [string match *pfet* $model]
  set ::D($name) [list $cx $cy $w $l $pf]
  # gate pad on the right: via1 onto the gate line
  v1 [expr {$cx + $w/2.0 + ($pf ? 0.235 : 0.215)}] $cy
}
# gate via of an upright device
proc rgx {name} { expr {[dv $name 0] + [dv $name 2]/2.0 + ([dv $name 4] ? 0.235 : 0.215)} }
# upright strip centre (t, b)
proc rsx {name} { expr {[dv $name 0] - ([dv $name 4] ? 0.18 : 0.155)} }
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
# series chain in the band, first end at e0 (t, b)
proc rchain {names k nin nout {e0 t}} {
  if {$nin ne "-"} { rend [lindex $names 0] $e0 $nin }
  set e [expr {$e0 eq "t" ? "b" : "t"}]
  for {set j 0} {$j < [llength $names]-1} {incr j} {
    rjoint [lindex $names $j] [lindex $names $j+1] $e $k
    set e [expr {$e eq "b" ? "t" : "b"}]
  }
  rend [lindex $names end] $e $nout
}
# devices side by side in slots from bx (1.4 um, 1.9 um for W=1)
proc rput {names grp} {
  set sl [expr {[lindex [sz $grp] 1] > 0.5 ? 1.9 : $::RP}]
  foreach n $names { rdev $n $grp [expr {$::bx + $sl/2.0}] $::ycb; set ::bx [expr {$::bx + $sl}] }
  return $names
}
# empty slot for a feed
proc slot {} { set x [expr {$::bx + $::RP/2.0}]; set ::bx [expr {$::bx + $::RP}]; return $x }
# PRE a .. PRE b
proc names {pre a b} {
  set d [expr {$b >= $a ? 1 : -1}]; set l {}
  for {set i $a} {$i != $b + $d} {incr i $d} { lappend l $pre$i }
  return $l
}
# gate line from a feed slot at x (riser to a band track) to the last device's gate via
proc gline {x last net r} {
  set x1 [rgx $last]
  p metal2 [expr {min($x,$x1)-0.16}] [expr {$::ycb-0.16}] [expr {max($x,$x1)+0.16}] [expr {$::ycb+0.16}]
  v1 $x $::ycb
  set y $::T($r,$net)
  p metal1 [expr {$x-0.115}] [expr {min($y,$::ycb)-0.16}] [expr {$x+0.115}] [expr {max($y,$::ycb)+0.16}]
  v1 $x $y; lappend ::TX($r,$net) $x
}
# band tap strip: p (substrate, VSS at x0) or n (well, VDD at x1)
proc rtap {kind x0 x1 y r} {
  set d [expr {$kind eq "p" ? "psd" : "nsd"}]; set c [expr {$kind eq "p" ? "psc" : "nsc"}]
  set net [expr {$kind eq "p" ? "VSS" : "VDD"}]; set xc [expr {$kind eq "p" ? $x0 : $x1}]
  p $d [expr {$x0-0.3}] [expr {$y-0.225}] [expr {$x1+0.3}] [expr {$y+0.225}]
  p $c [expr {$x0-0.085}] [expr {$y-0.085}] [expr {$x1+0.085}] [expr {$y+0.085}]
  p li [expr {$x0-0.165}] [expr {$y-0.085}] [expr {$x1+0.165}] [expr {$y+0.085}]
  p mcon [expr {$xc-0.085}] [expr {$y-0.085}] [expr {$xc+0.085}] [expr {$y+0.085}]
  p metal1 [expr {$xc-0.145}] [expr {$y-0.145}] [expr {$xc+0.145}] [expr {$y+0.145}]
  set yt $::T($r,$net)
  p metal1 [expr {$xc-0.115}] [expr {min($y,$yt)-0.16}] [expr {$xc+0.115}] [expr {max($y,$yt)+0.16}]
  v1 $xc $yt; lappend ::TX($r,$net) $xc
}
# band geometry: tracks under the band (the top row's gates, bottom ends, feeds), then above it
set L20 [lindex [sz bias.NR] 2]
set y [expr {$ycur + 0.6}]
foreach n {VDD D K KB G NB EH VSS} { set T(bb,$n) $y; set y [expr {$y + $TRK}] }
set ybt [expr {$T(bb,VSS) + 1.0}]
set ycb [expr {$ybt + 0.6 + 1.3 + $L20/2.0}]
set ytt [expr {$ycb + $L20/2.0 + 1.9}]
set y [expr {$ytt + 0.6}]
foreach n {VSS R T K TS PB PUS VDD} { set T(bt,$n) $y; set y [expr {$y + $TRK}] }
set ycur $y
set RP 1.4
# NG's share spread over 43 slots
set seq {}; set ng 0; set nr 0
for {set s 0} {$s < 43} {incr s} {
  if {int(($s+1)*24/43) > $ng} { incr ng; lappend seq NG$ng } else { incr nr; lappend seq NR$nr }
}
set bx -0.1
foreach n $seq { rput $n bias.[string range $n 0 1] }
set nrs [lsearch -all -inline $seq NR*]; set ngs [lsearch -all -inline $seq NG*]
rchain $nrs 1 R VSS
rchain $ngs 2 - R
# NG1 is diode-connected: its drain strip to its gate pad
set x1 [dv NG1 0]
p metal1 [expr {$x1-0.1}] [expr {[rsy NG1 t]-0.4}] [expr {$x1+0.4}] [expr {[rsy NG1 t]+0.115}]
# MD (K to VSS, a copy of NR), TG (T to VSS) and SG (TS to VSS) beside NR and NG, on the G line
set mds [rput [names MD 1 [cnt bias.MD]] bias.MD]; rchain $mds 1 K VSS
set tgs [rput [names TG 1 [cnt bias.TG]] bias.TG]; rchain $tgs 1 T VSS
rput SG bias.SG; rchain SG 1 TS VSS
p metal2 [expr {$SP(G)-0.2}] [expr {$ycb-0.16}] [expr {[rgx SG]+0.16}] [expr {$ycb+0.16}]
v2 $SP(G) $ycb; lappend SY(G) $ycb
# the TS diode SC beside its copy MSS (PB to VSS), on the TS line
set xf [slot]
rput {SC1 SC2} bias.SC; rchain SC1 1 TS VSS; rchain SC2 1 TS VSS
set mss [rput [names MSS 1 [cnt bias.MSS]] bias.MSS]; rchain $mss 1 PB VSS
gline $xf MSS[cnt bias.MSS] TS bt
# E's hysteresis sink ENH (EH to VSS) on the NB line, EH's end under the band at ENS's spine
set xf [slot]
set enh [rput [names ENH [cnt bias.ENH] 1] bias.ENH]; rchain [lreverse $enh] 1 EH VSS b
gline $xf ENH1 NB bb
set xn1 [expr {$bx + 0.3}]
# XPU (TS to PUS) in an n-well at VDD, on the VSS line
set bx [expr {$bx + 2.6}]; set nw0 [expr {$bx - 0.9}]
set pus [rput [names XPU [cnt bias.PU] 1] bias.PU]; rchain $pus 1 TS PUS
set xf [slot]
gline $xf XPU[cnt bias.PU] VSS bt
set nw1 [expr {$bx + 1.2}]
p nwell $nw0 [expr {$ybt-0.7}] $nw1 [expr {$ytt+0.7}]
rtap p -0.6 $xn1 $ybt bb
rtap p -0.6 $xn1 $ytt bt
rtap n [expr {$nw0+0.7}] [expr {$nw1-0.6}] $ytt bt
rtap n [expr {$nw0+0.7}] [expr {$nw1-0.6}] $ybt bt
# the top row's gates up to the band's tracks
gup XRG D bb; gup KBN K bb; gup TK KB bb; gup NC G bb; gup QN1 NB bb; gup XDP VDD bb; gup XFL VDD bb

# -- capacitors: one column over the rows (m3/m4 only)
set capx [expr {$nw0 + 8.0}]; set capy 1.0
set yv [mim CPB bias.CPB $capx "" PB VDD]
mim CNB bias.CNB $capx "" NB VSS
mim XCH bias.CH $capx "" H VSS
mim XCK bias.CK $capx "" K VDD
mim XCT bias.CT $capx "" T DB
mim XCTK bias.CTK $capx "" T K
# E's comparator: its spines just left of the column, XCE on CPB's VDD lead
set xce [expr {$capx - 13.1}] ;# bottom plates 1.2 apart (capm.2b)
set SP(E) [expr {$xce - 4.3}]; set SP(EN) [expr {$xce - 1.6}]; set SP(EH) [expr {$xce - 0.3}]
mim XCE bias.CE $xce [expr {$yv - 2.9}] E VDD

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

# ================================================================ partrim_ready
newcell partrim_ready
# spines; the slow nodes LOK and LW nearest, their devices at the rows' left ends
set i 0
foreach n {LOK LW RC LV RD in1 SU NB PB READY VSS VDD} { set SP($n) [expr {-2.0 - 0.7*$i}]; incr i }
set xe {}
# -- the flag's IB/8 against LOK (series pair, ls under the diffusion)
row {XLS1 ready.LS XLS2 ready.LS} {VSS LOK} 0
lappend xe $xend
tap p VSS
joint XLS1 r XLS2 l; drop XLS1 l LOK; drop XLS2 r VSS; bar XLS1 XLS2 NB
# -- the replica's nfet diode over its IB/4 sink (LS2 under the diffusion), beside its copy above
row {XLD2 ready.LD XLN ready.LN} {LW VSS} 0
lappend xe $xend
tap p VSS
drop XLD2 l LW; tie XLD2; joint XLD2 r XLN l; drop XLN r VSS
# -- LOK's nfet, the timer's switches, trip's lower nfet
row {XVN ready.VN XTS ready.TS XTL ready.TS XIN2 ready.IN} {NB VSS LV RC in1} 0
lappend xe $xend
gup XLN NB $row
tap p VSS
drop XVN l VSS; drop XVN r LV; drop XTS l VSS; drop XTS r RC; drop XTL l VSS; drop XTL r RC
drop XIN2 l VSS; drop XIN2 r in1
# -- trip's upper nfet; the kit's nor3_1 after it, VGND on the row's tap strip (li); C, B, A down
#    to its tracks (nearest first, leftmost first), Y and VPWR up to the next row's two lowest
row {XIN1 ready.IN} {LV SU RD LOK RC in1 VSS} 0
gup XVN LOK $row; gup XTS SU $row; gup XTL LV $row; gup XIN2 RC $row
tap p VSS
drop XIN1 l in1; drop XIN1 r RD; bar XIN1 XIN1 RC
set xn [expr {$xend + 1.0}]; set yn [expr {$ybot - 0.725}]
box 0um 0um 0um 0um
getcell sky130_fd_sc_hd__nor3_1 child 0 0 parent $xn $yn
identify XNOR
p li [expr {$xend - 0.2}] [expr {$yn - 0.085}] [expr {$xn + 0.3}] [expr {$yn + 0.085}]
kpin [expr {$xn + 0.255}] [expr {$yn + 1.16}] LV $row
kpin [expr {$xn + 0.71}] [expr {$yn + 1.6}] SU $row
kpin [expr {$xn + 1.62}] [expr {$yn + 0.85}] RD $row
lappend xe [expr {$xn + 2.3}]
# -- pfets in one n-well with the nor's: LOK's pfet and trip's; the timer's source (composite);
#    LOK's copy of the replica's pfet diode beside it (gates tied, LW)
set ycur [expr {max($ycur, $yn + 2.6)}]
row {XVP ready.VP XIP ready.IP} {RD LV VDD READY} 0
lappend xe $xend
set yw0 [expr {$ybot - 1.15}]
kpin [expr {$xn + 0.255}] [expr {$yn + 2.1}] READY $row
kpin [expr {$xn + 1.2}] [expr {$yn + 2.72}] VDD $row 0
tap n VDD -0.6
drop XVP l VDD; drop XVP r LV; drop XIP l VDD; drop XIP r RD
row {XTP ready.TP XTPC ready.TPC} {LOK RC VDD} 0
lappend xe $xend
gup XVP LOK $row; gup XIP RC $row
tap n VDD -0.6
joint XTP r XTPC l; drop XTP l VDD; drop XTPC r RC; bar XTP XTPC PB
row {XLC ready.LC XLD1 ready.LD1} {LOK LW VDD} 0
lappend xe $xend
tap n VDD -0.6
drop XLC l LOK; drop XLC r VDD; drop XLD1 l LW; drop XLD1 r VDD; bar XLC XLD1; tie XLD1
set xw [expr {[tcl::mathfunc::max {*}$xe] + 0.4}]
p nwell -1.2 $yw0 $xw [expr {$ytop + 0.6}]
p nwell [expr {$xn - 0.19}] [expr {$yn + 1.305}] [expr {$xn + 2.03}] [expr {$yw0 + 0.1}]
# -- XCT over the rows (m3/m4 only): the kit's MIM is at most 30 um a side, so the table's area
#    in equal parts in parallel, stacked in one column
lassign [sz ready.CT] m cw cl
set pw [expr {min($cw, 30.0)}]; set np [expr {int(ceil($cw*$cl/($pw*30.0)))}]
lappend devtab ready.CTP cap_mim_m3_1 $pw [expr {round(100.0*$cw*$cl/$np/$pw)/100.0}] $np
set capy 0.0
for {set k 1} {$k <= $np} {incr k} { mim XCT$k ready.CTP [expr {$xw / 2.0}] "" RC VSS }
save partrim_ready {VDD VSS PB NB SU READY}
quit -noprompt
