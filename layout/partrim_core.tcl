# partrim_core layout: bias loop, ctat and ptat leaves from the kit's device generators.
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/partrim_core.tcl

# ---- device table: group  model  W  L  count
set devtab {
  bias.P     pfet_01v8 1    20  3
  bias.PC    pfet_01v8 2    1   3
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
  bias.CT    cap_mim_m3_1 7  7  1
}
proc sz {grp} {
  foreach {g m w l n} $::devtab { if {$g eq $grp} { return [list sky130_fd_pr__$m $w $l] } }
  error "no group $grp"
}

# ---- drawing primitives (um)
units microns
set TRK 0.6 ;# channel track pitch
proc p {layer x0 y0 x1 y1} {
  box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
  paint $layer
}
proc sq {layer x y h} { p $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
proc v1 {x y} { sq via1 $x $y 0.16 }
proc v2 {x y} { sq via2 $x $y 0.2 }
proc v3 {x y} { sq via3 $x $y 0.2 }

# a generated device, diffusion top at ytop, centred on x; returns nothing, records geometry
proc dev {name grp x ytop} {
  lassign [sz $grp] model w l
  set key "$model $w $l"
  if {![info exists ::defs($key)]} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$model tmp_gen w $w l $l nf 1 guard 0 topc 1 botc 0
    set ::defs($key) [instance list celldef tmp_gen]
    select cell tmp_gen
    delete
  }
  set pf [string match *pfet* $model]
  set dy [expr {$pf ? 0.18 : 0.155}]
  set cy [expr {$ytop - $w/2.0 + $dy}]
  getcell $::defs($key) child 0 0 parent $x $cy
  identify $name
  set ::D($name) [list $x $ytop $w $l $pf $::row]
}
proc dv {name i} { lindex $::D($name) $i }
# strip centre x: side l or r
proc sx {name side} {
  set d [expr {[dv $name 3]/2.0 + 0.145}]
  expr {$side eq "l" ? [dv $name 0] - $d : [dv $name 0] + $d}
}
proc sbot {name} { expr {[dv $name 1] - [dv $name 2]} }
# gate pad y centre
proc gy {name} { expr {[dv $name 1] + ([dv $name 4] ? 0.32 : 0.275)} }

# channel tracks below the current row: metal2, one per net, first just under the row
proc channel {nets} {
  set y [expr {$::ybot - 1.3}]
  foreach n $nets { set ::T($::row,$n) $y; set y [expr {$y - $::TRK}] }
  set ::chbot($::row) [expr {$y + $::TRK - 0.16}]
}
# strip down to its net's track in the row's channel
proc drop {name side net} {
  set x [sx $name $side]; set r [dv $name 5]
  set y $::T($r,$net)
  p metal1 [expr {$x-0.115}] [expr {$y-0.16}] [expr {$x+0.115}] [expr {[sbot $name]+0.01}]
  v1 $x $y
  lappend ::TX($r,$net) $x
}
# gate pad up to a net's track in channel of row r
proc gup {name net r} {
  set x [dv $name 0]; set y $::T($r,$net)
  p metal1 [expr {$x-0.115}] [expr {[gy $name]}] [expr {$x+0.115}] [expr {$y+0.16}]
  v1 $x $y
  lappend ::TX($r,$net) $x
}
# series joint: two neighbouring strips joined under the diffusion
proc joint {a sa b sb} {
  set xa [sx $a $sa]; set xb [sx $b $sb]
  set yb [expr {min([sbot $a],[sbot $b]) - 0.45}]
  set x0 [expr {min($xa,$xb) - 0.115}]; set x1 [expr {max($xa,$xb) + 0.115}]
  p metal1 [expr {$xa-0.115}] $yb [expr {$xa+0.115}] [expr {[sbot $a]+0.01}]
  p metal1 [expr {$xb-0.115}] $yb [expr {$xb+0.115}] [expr {[sbot $b]+0.01}]
  p metal1 $x0 $yb $x1 [expr {$yb+0.3}]
}
# gate bar over devices a..b; to its net's spine on the left when spine given
proc bar {a b {net ""}} {
  set y [gy $a]
  set x0 [expr {[dv $a 0] - max([dv $a 3]/2.0-0.02, 0.145)}]
  set x1 [expr {[dv $b 0] + max([dv $b 3]/2.0-0.02, 0.145)}]
  if {$net ne ""} {
    set s $::SP($net)
    set x0 [expr {$s + 0.5}]
    v1 $x0 $y; p metal2 [expr {$s-0.2}] [expr {$y-0.16}] [expr {$x0+0.16}] [expr {$y+0.16}]
    v2 $s $y; lappend ::SY($net) $y
  }
  p metal1 $x0 [expr {$y-0.115}] $x1 [expr {$y+0.115}]
}
# dummy: gate tied to its left strip
proc tie {name} {
  set x [sx $name l]; set g [gy $name]
  p metal1 [expr {$x-0.115}] [expr {[dv $name 1]-0.2}] [expr {$x+0.3}] [expr {$g+0.115}]
}
# tracks: metal2 from the net's spine (or from xs) across the drops that reach it
proc tracks {} {
  foreach k [array names ::TX] {
    lassign [split $k ,] r n
    set y $::T($r,$n); set xs $::TX($k)
    if {[info exists ::SP($n)]} { lappend xs $::SP($n); v2 $::SP($n) $y; lappend ::SY($n) $y }
    p metal2 [expr {[tcl::mathfunc::min {*}$xs]-0.16}] [expr {$y-0.16}] [expr {[tcl::mathfunc::max {*}$xs]+0.16}] [expr {$y+0.16}]
  }
  array unset ::TX
}
# spines: metal3, vertical, over every level they reach
proc spines {} {
  foreach n [array names ::SY] {
    set x $::SP($n); set ys $::SY($n)
    p metal3 [expr {$x-0.2}] [expr {[tcl::mathfunc::min {*}$ys]-0.2}] [expr {$x+0.2}] [expr {[tcl::mathfunc::max {*}$ys]+0.2}]
  }
}
# substrate or well tap: a strip under the row (li only), to its net's track at the left end
proc tap {kind net {x -0.8}} {
  set d [expr {$kind eq "p" ? "psd" : "nsd"}]; set c [expr {$kind eq "p" ? "psc" : "nsc"}]
  set y0 [expr {$::ybot - 0.95}]; set y1 [expr {$::ybot - 0.5}]
  p $d [expr {$x-0.3}] $y0 $::xend $y1
  p $c [expr {$x-0.085}] [expr {$y0+0.14}] [expr {$::xend-0.2}] [expr {$y1-0.14}]
  p li [expr {$x-0.165}] [expr {$y0+0.14}] [expr {$::xend-0.12}] [expr {$y1-0.14}]
  p mcon [expr {$x-0.085}] [expr {$y0+0.14}] [expr {$x+0.085}] [expr {$y1-0.14}]
  set y $::T($::row,$net)
  p metal1 [expr {$x-0.115}] [expr {$y-0.16}] [expr {$x+0.115}] [expr {$y1-0.1}]
  p metal1 [expr {$x-0.145}] [expr {$y0+0.08}] [expr {$x+0.145}] [expr {$y1-0.08}]
  v1 $x $y; lappend ::TX($::row,$net) $x
}
# kit MIM capacitor centred at x y; top plate (m4) and bottom plate (m4 strip) to spines via m4
proc mim {name grp x y top bot} {
  lassign [sz $grp] model w l
  box 0um 0um 0um 0um
  magic::gencell sky130::$model $name w $w l $l
  set def [instance list celldef $name]
  select cell $name; delete
  getcell $def child 0 0 parent $x $y
  identify $name
  set cx [expr {$x - 0.73}]
  # top plate: m4 left to the spine
  set s $::SP($top)
  p metal4 [expr {$s-0.25}] [expr {$y-0.25}] [expr {$cx}] [expr {$y+0.25}]
  v3 $s $y; lappend ::SY($top) $y
  # bottom plate strip: m4 up and over to the spine
  set s $::SP($bot); set xb [expr {$x + $w/2.0 + 0.67}]; set yt [expr {$y + $l/2.0 + 0.9}]
  p metal4 [expr {$xb-0.24}] [expr {$y}] [expr {$xb+0.24}] [expr {$yt+0.25}]
  p metal4 [expr {$s-0.25}] [expr {$yt-0.25}] [expr {$xb+0.24}] [expr {$yt+0.25}]
  v3 $s $yt; lappend ::SY($bot) $yt
}
# port label on a spine's top
proc pin {net i} {
  set x $::SP($net); set y [tcl::mathfunc::max {*}$::SY($net)]
  box [format %.3fum [expr {$x-0.2}]] [format %.3fum [expr {$y-0.2}]] [format %.3fum [expr {$x+0.2}]] [format %.3fum [expr {$y+0.2}]]
  label $net c metal3
  port make $i
}
proc newcell {name} {
  load $name -force
  array unset ::D; array unset ::T; array unset ::TX; array unset ::SP; array unset ::SY
  set ::row 0
}
# a row: {name group ...} left to right from x0, tops aligned, channel of nets under it
set ycur 0
proc row {devs nets {x0 0} {gap 0.7}} {
  incr ::row
  set wmax 0; set lprev ""
  foreach {n g} $devs { set wmax [expr {max($wmax, [lindex [sz $g] 1])}] }
  set ::ybot [expr {$::ycur + 1.9 + ([llength $nets]-1)*$::TRK}]
  set ytop [expr {$::ybot + $wmax}]
  set x $x0
  foreach {n g} $devs {
    set l [lindex [sz $g] 2]
    if {$lprev ne ""} { set x [expr {$x + $lprev/2.0 + $l/2.0 + 0.58 + $gap}] } else { set x [expr {$x + $l/2.0 + 0.4}] }
    dev $n $g $x $ytop; set lprev $l
  }
  if {$lprev ne ""} { set ::xend [expr {$x + $lprev/2.0 + 0.4}] }
  channel $nets
  set ::ycur [expr {$ytop + 0.32}]
}
proc save {name} {
  tracks; spines
  select top cell
  file mkdir build/layout
  gds write build/layout/$name.gds
}

# ================================================================ partrim_bias_loop
newcell partrim_bias_loop
# spines left of the rows (m3); link slots a, b beside the rows on both sides
set i 0
foreach n {VDD VSS PB PBM NB G R CB T} { set SP($n) [expr {-4.0 - $i}]; incr i }
set LA -1.6; set LB -2.6

# -- mirror: P2 | P1 | P3, each under its cascode (self-cascode composite, joint at the bottom)
row {P2C bias.PC P2 bias.P P1 bias.P P1C bias.PC P3 bias.P P3C bias.PC} {VDD PB NB G} 0
set yp [dv P1 1]
p nwell -1.6 [expr {$ybot-1.15}] [expr {$xend+0.4}] [expr {$yp+0.6}]
tap n VDD
joint P2C r P2 l; joint P1 r P1C l; joint P3 r P3C l
drop P2C l NB; drop P2 r VDD; drop P1 l VDD; drop P1C r PB; drop P3 l VDD; drop P3C r G
bar P2C P2 PBM; bar P1 P1C; bar P3 P3C
set rp $row
row {} {PB PBM} 0
gup P1 PB $row; gup P3 PBM $row

# -- pair: NA 2 units, NK 12 units, common centroid on a 4 x 4 grid, dummies at two corners
set rows {
  {NKD1 bias.NKD NK1 bias.NK NK2 bias.NK NK3 bias.NK}
  {NK4 bias.NK NA1 bias.NA NK5 bias.NK NK6 bias.NK}
  {NK7 bias.NK NK8 bias.NK NA2 bias.NA NK9 bias.NK}
  {NK10 bias.NK NK11 bias.NK NK12 bias.NK NKD2 bias.NKD}
}
set prev ""
foreach r $rows {
  row $r {VSS NB CB R} 0
  tap p VSS
  set names {}; foreach {n g} $r { lappend names $n }
  foreach n $names {
    switch -glob $n {
      NKD* { tie $n; drop $n l VSS; drop $n r VSS }
      NA*  { drop $n l VSS; drop $n r NB }
      NK*  { drop $n l R; drop $n r CB }
    }
  }
  if {[string match NKD* [lindex $names 0]]} {
    bar [lindex $names 1] [lindex $names 3]; set prev [lindex $names 2]
  } elseif {[string match NKD* [lindex $names 3]]} {
    bar [lindex $names 0] [lindex $names 2] NB
  } else { bar [lindex $names 0] [lindex $names 3] NB }
  if {$prev ne "" && $r ne [lindex $rows 0]} { gup $prev NB $row; set prev "" }
}

# -- cascode NC
row {NC bias.NC} {CB PB VSS} 0
tap p VSS
drop NC l CB; drop NC r PB; bar NC NC G

# -- NR (R to VSS) and NG (G to R) chains, four to a row, rows interleaved, serpentine
proc chainrow {names grp k nin nout} {
  set devs {}
  set pos [expr {$k % 2 ? [lreverse $names] : $names}]
  foreach n $pos { lappend devs $n $grp }
  set nets [lsort -unique [list $nin $nout VSS]]
  row $devs $nets 0
  tap p VSS
  set si [expr {$k % 2 ? "r" : "l"}]; set so [expr {$k % 2 ? "l" : "r"}]
  drop [lindex $names 0] $si $nin
  drop [lindex $names end] $so $nout
  for {set j 0} {$j < [llength $names]-1} {incr j} { joint [lindex $names $j] $so [lindex $names $j+1] $si }
  bar [lindex $pos 0] [lindex $pos end] G
}
proc chain {pfx grp n per k} {
  set names {}; for {set i 1} {$i <= $n} {incr i} { lappend names $pfx$i }
  return [lrange $names [expr {$k*$per}] [expr {$k*$per+$per-1}]]
}
proc link {pfx k slotl slotr} {
  set n ${pfx}_$k
  set ::SP($n) [expr {$k % 2 ? $slotl : $slotr}]
  return $n
}
set rx [expr {4*(20+0.58+0.7)+0.1}]
set RA [expr {$rx + 1.6}]; set RB [expr {$rx + 2.6}]
for {set k 0} {$k < 6} {incr k} {
  set nin [expr {$k == 0 ? "G" : "NG_[expr {$k-1}]"}]
  set nout [expr {$k == 5 ? "R" : [link NG $k $LA $RA]}]
  chainrow [chain NG bias.NG 24 4 $k] bias.NG $k $nin $nout
  if {$k < 5} {
    set nin [expr {$k == 0 ? "R" : "NR_[expr {$k-1}]"}]
    set nout [expr {$k == 4 ? "VSS" : [link NR $k $LB $RB]}]
    chainrow [chain NR bias.NR 19 4 $k] bias.NR $k $nin $nout
  }
}
set ytopres $ycur

# -- hold capacitors over the chains (m3/m4 only)
mim CPB bias.CPB 30 [expr {$ytopres - 40}] PB VDD
mim CNB bias.CNB 30 [expr {$ytopres - 15}] NB VSS

# ---- start-up: MS1/MS2 pull PB down while T is high; MD chain (copy of NR) discharges T; CT
row {MS1 bias.MS MS2 bias.MS} {PB VSS} 0
tap p VSS
drop MS1 l PB; joint MS1 r MS2 l; drop MS2 r VSS
bar MS1 MS2 T
for {set k 0} {$k < 5} {incr k} {
  set nin [expr {$k == 0 ? "T" : "MD_[expr {$k-1}]"}]
  set nout [expr {$k == 4 ? "VSS" : [link MD $k $LA $RA]}]
  chainrow [chain MD bias.MD 19 4 $k] bias.MD $k $nin $nout
}
mim CT bias.CT 30 [expr {$ycur - 8}] T VDD

set i 1; foreach n {VDD VSS PB PBM NB} { pin $n $i; incr i }
save partrim_bias_loop
