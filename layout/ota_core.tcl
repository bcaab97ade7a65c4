# SIZES
# Copied from cells/ota.sp and cells/cmfb.sp: model, total w, l, nf.
# A resistor has its w and l, a capacitor its w and l.
array set size {
  xmtail  {pfet_01v8_lvt 1200 2 120}
  xminp   {pfet_01v8_lvt 480 0.5 48}
  xminn   {pfet_01v8_lvt 480 0.5 48}
  xmsinkp {nfet_01v8 640 2 64}
  xmsinkn {nfet_01v8 640 2 64}
  xmcasnp {nfet_01v8 32 0.5 8}
  xmcasnn {nfet_01v8 32 0.5 8}
  xmcaspp {pfet_01v8_lvt 64 0.5 8}
  xmcaspn {pfet_01v8_lvt 64 0.5 8}
  xmsrcp  {pfet_01v8_lvt 160 2 16}
  xmsrcn  {pfet_01v8_lvt 160 2 16}

  xmshp   {nfet_01v8 26 8 4}
  xmshn   {nfet_01v8 26 8 4}
  xmshr   {nfet_01v8 26 8 4}
  xmshc   {nfet_01v8 26 8 4}
  xmfcna  {nfet_01v8_lvt 14 1 2}
  xmfcnb  {nfet_01v8_lvt 14 1 2}
  xmfdio  {pfet_01v8_lvt 84 12 12}
  xmfeed  {pfet_01v8_lvt 84 12 12}
  xmfsrc  {pfet_01v8_lvt 30 2 4}
  xmflev  {pfet_01v8_lvt 84 1 12}
  xmfrep  {pfet_01v8_lvt 28 1 4}
  xmfsnk  {nfet_01v8 12 2 2}
  xmfgsrc {pfet_01v8_lvt 7.5 2 1}
  xmfgdio {nfet_01v8_lvt 14 1 2}
  xmfma   {nfet_01v8_lvt 7 1 1}
  xmfmb   {nfet_01v8_lvt 7 1 1}
  xmfmsnk {nfet_01v8 26 8 4}
  xmta1   {pfet_01v8_lvt 128 8 16}
  xmta2   {pfet_01v8_lvt 128 8 16}
  xmtb1   {pfet_01v8_lvt 128 8 16}
  xmtb2   {pfet_01v8_lvt 128 8 16}
  xma1    {pfet_01v8_lvt 40 1 4}
  xma2    {pfet_01v8_lvt 40 1 4}
  xmb1    {pfet_01v8_lvt 40 1 4}
  xmb2    {pfet_01v8_lvt 40 1 4}
  xmsnka  {nfet_01v8 124 8 16}
  xmsnkb  {nfet_01v8 124 8 16}
  xmcsa   {nfet_01v8 2.5 0.5 1}
  xmcsb   {nfet_01v8 2.5 0.5 1}
  xmmira  {pfet_01v8_lvt 8 2 1}
  xmmirb  {pfet_01v8_lvt 8 2 1}
  xmc     {pfet_01v8_lvt 40 0.5 8}
  xm2p    {pfet_01v8_lvt 18 0.5 2}
  xm2n    {pfet_01v8_lvt 18 0.5 2}

  xrshp   {res_high_po_1p41 1.41 128.79}
  xrshn   {res_high_po_1p41 1.41 128.79}
  xrshr   {res_high_po_1p41 1.41 128.79}
  xrdega1 {res_high_po_1p41 1.41 128.67}
  xrdega2 {res_high_po_1p41 1.41 128.67}
  xrdegb1 {res_high_po_1p41 1.41 128.67}
  xrdegb2 {res_high_po_1p41 1.41 128.67}
  xrmira  {res_high_po_1p41 1.41 86.26}
  xrmirb  {res_high_po_1p41 1.41 86.26}
  xrfdio  {res_high_po_1p41 1.41 128.79}
  xrfeed  {res_high_po_1p41 1.41 128.79}

  xccp    {cap_mim_m3_1 22.2 22.2}
  xccn    {cap_mim_m3_1 22.2 22.2}
  xcbp    {cap_mim_m3_1 10 10}
  xcbn    {cap_mim_m3_1 10 10}
}

# SETUP
drc off
units microns
snap internal
file mkdir build/layout
cd build/layout
cellname rename (UNNAMED) ota_core
load ota_core

set straps {}
set trunks {}
set hbuses {}

# PRIMITIVES
proc rect {layer x1 y1 x2 y2} {
  box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
  paint $layer
}

proc via {cut x y} {
  lassign [dict get {via1 {m1 m2 0.13} via2 {m2 m3 0.14} via3 {m3 m4 0.16}} $cut] lower upper half
  set pad [expr {$half + 0.06}]
  rect $lower [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
  rect $upper [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
  rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {model name x y args} {
  box 0 0 0 0
  magic::gencell sky130::sky130_fd_pr__$model $name {*}$args
  select cell $name
  set def [instance list celldef $name]
  delete
  box 0 0 0 0
  getcell $def child 0 0 parent $x $y
  identify $name
  select clear
}

proc strap {net layer x1 y1 x2 y2} {
  rect $layer $x1 $y1 $x2 $y2
  lappend ::straps [list $net $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

# Vertical metal3 wire with a via onto every strap of its net that it crosses.
proc trunk {net x y1 y2 {half 0.2}} {
  foreach t $::trunks {
    lassign $t n tx ty1 ty2
    if {$n ne $net && abs($tx - $x) < 0.7 && $ty1 < max($y1, $y2) + 0.3 && $ty2 > min($y1, $y2) - 0.3} {
      error "trunk $net at $x runs into $n at $tx"
    }
  }
  rect m3 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
  lappend ::trunks [list $net $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
  foreach s $::straps {
    lassign $s n layer sx1 sy1 sx2 sy2
    if {$n ne $net || $sx1 > $x - 0.25 || $sx2 < $x + 0.25} continue
    set y [expr {($sy1 + $sy2) / 2.0}]
    if {$y < min($y1, $y2) + 0.2 || $y > max($y1, $y2) - 0.2} continue
    if {$layer eq "m1"} {via via1 $x $y}
    via via2 $x $y
  }
}

# Horizontal metal4 wire with a via onto every trunk of its net that it crosses.
proc hbus {net y x1 x2 {half 0.3}} {
  foreach h $::hbuses {
    lassign $h n hy hx1 hx2
    if {$n ne $net && abs($hy - $y) < 0.9 && $hx1 < max($x1, $x2) + 0.9 && $hx2 > min($x1, $x2) - 0.9} {
      error "hbus $net at $y runs into $n at $hy"
    }
  }
  set xa [expr {min($x1, $x2)}]
  set xb [expr {max($x1, $x2)}]
  lappend ::hbuses [list $net $y $xa $xb]
  rect m4 [expr {$xa - 0.3}] [expr {$y - $half}] [expr {$xb + 0.3}] [expr {$y + $half}]
  foreach t $::trunks {
    lassign $t n x ty1 ty2
    if {$n ne $net || $x < $xa - 0.01 || $x > $xb + 0.01} continue
    if {$y < $ty1 + 0.2 || $y > $ty2 - 0.2} continue
    via via3 $x $y
  }
}

proc pin {net layer x y} {
  box [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
  label $net c $layer
  port make
}

# TAP RINGS
proc frame {layer x1 y1 x2 y2 t} {
  rect $layer $x1 $y1 $x2 [expr {$y1 + $t}]
  rect $layer $x1 [expr {$y2 - $t}] $x2 $y2
  rect $layer $x1 $y1 [expr {$x1 + $t}] $y2
  rect $layer [expr {$x2 - $t}] $y1 $x2 $y2
}

# A tap ring just outside the box, its metal1 registered as a strap of net.
# An n-type ring also draws the n-well over everything it encloses.
proc ring {type net x1 y1 x2 y2} {
  if {$type eq "p"} {lassign {psd psc} diff cont} else {lassign {nsd nsc} diff cont}
  set b 0.41
  foreach {layer inset} [list $diff 0 $cont 0.12 li 0.04 mcon 0.12 m1 0.03] {
    frame $layer [expr {$x1 - $b + $inset}] [expr {$y1 - $b + $inset}] [expr {$x2 + $b - $inset}] [expr {$y2 + $b - $inset}] [expr {$b - 2 * $inset}]
  }
  if {$type eq "n"} {
    rect nwell [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
  }
  lappend ::straps [list $net m1 [expr {$x1 - 0.38}] [expr {$y1 - 0.38}] [expr {$x2 + 0.38}] [expr {$y1 - 0.03}]]
  lappend ::straps [list $net m1 [expr {$x1 - 0.38}] [expr {$y2 + 0.03}] [expr {$x2 + 0.38}] [expr {$y2 + 0.38}]]
  return [list [expr {$x1 - $b}] [expr {$y1 - $b}] [expr {$x2 + $b}] [expr {$y2 + $b}]]
}

# A horizontal tap strip centred on y, registered like a ring side.
proc tapline {type net x1 x2 y} {
  if {$type eq "p"} {lassign {psd psc} diff cont} else {lassign {nsd nsc} diff cont}
  foreach {layer inset} [list $diff 0 $cont 0.12 li 0.04 mcon 0.12 m1 0.03] {
    rect $layer [expr {$x1 + $inset}] [expr {$y - 0.205 + $inset}] [expr {$x2 - $inset}] [expr {$y + 0.205 - $inset}]
  }
  lappend ::straps [list $net m1 [expr {$x1 + 0.03}] [expr {$y - 0.175}] [expr {$x2 - 0.03}] [expr {$y + 0.175}]]
}

# MATCHED ROWS
# Draws one row of units, left to right from x0, bottom edge at yb. Each unit
# is {instance gate outer inner nf}: outer nets go to the even stripes,
# counted from the left, inner nets to the odd ones. A dummy is
# {"" tie tie tie nf}, its gate strapped to its own stripes. Source and drain
# straps are metal2 across the row, over the diffusion where it is wide
# enough and below it otherwise. Signal straps are kept to 0.5 um, because
# they cross every stripe of the row. Gate buses run above the gate contacts.
proc row {model wf l x0 yb units nets gates} {
  set p [expr {$l + 0.29}]
  set gtp [expr {[string match pfet* $model] ? 0.32 : 0.275}]
  set n [llength $nets]
  set avail [expr {$wf - 0.4}]
  set hs [expr {min(1.0, ($avail - ($n - 1) * 0.3) / $n)}]
  if {$hs >= 0.34} {
    set pitch [expr {$n > 1 ? ($avail - $hs) / ($n - 1) : 0}]
    set y0 $yb
    set first [expr {$y0 + 0.2 + $hs / 2.0}]
  } else {
    set hs 0.4
    set pitch 0.75
    set first [expr {$yb + 0.3}]
    set y0 [expr {$first + ($n - 1) * $pitch + 0.6}]
  }
  set i 0
  foreach net $nets {
    set ys($net) [expr {$first + $i * $pitch}]
    incr i
  }
  set yc [expr {$y0 + $wf / 2.0}]
  set yg [expr {$y0 + $wf + $gtp}]
  set i 0
  foreach net $gates {
    set ybus($net) [expr {$yg + 0.8 + $i * 0.75}]
    incr i
  }
  set top [expr {$i ? $yg + 1.0 + ($i - 1) * 0.75 : $yg + 0.2}]

  set x $x0
  foreach unit $units {
    lassign $unit name gate outer inner nf
    if {$name eq ""} {set name dummy[incr ::dummies]}
    set xc [expr {$x + 0.145 + $nf * $p / 2.0}]
    # With no bottom contacts the generator centres the cell, not the diffusion.
    place $model $name $xc [expr {$yc + ($gtp + 0.035) / 2.0}] w $wf l $l nf $nf guard 0 topc 1 botc 0
    for {set k 0} {$k <= $nf} {incr k} {
      set xk [expr {$xc + ($k - $nf / 2.0) * $p}]
      set net [expr {$k % 2 ? $inner : $outer}]
      if {$ys($net) < $y0} {
        rect m1 [expr {$xk - 0.115}] [expr {$ys($net) - 0.16}] [expr {$xk + 0.115}] [expr {$y0 + 0.2}]
      }
      via via1 $xk $ys($net)
    }
    set half [expr {$l / 2.0 - 0.02}]
    set gx1 [expr {$xc - ($nf - 1) * $p / 2.0 - $half}]
    set gx2 [expr {$xc + ($nf - 1) * $p / 2.0 + $half}]
    rect m1 $gx1 [expr {$yg - 0.115}] $gx2 [expr {$yg + 0.115}]
    if {$gate eq $outer && $gate eq $inner} {
      for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$xc + ($k - $nf / 2.0) * $p}]
        rect m1 [expr {$xk - 0.115}] [expr {$y0 + $wf - 0.2}] [expr {$xk + 0.115}] [expr {$yg + 0.115}]
      }
      rect m1 [expr {$xc - $nf * $p / 2.0 - 0.115}] [expr {$yg - 0.115}] [expr {$xc + $nf * $p / 2.0 + 0.115}] [expr {$yg + 0.115}]
    } else {
      set xs [expr {$nf % 2 ? $xc : $xc + $p / 2.0}]
      rect m1 [expr {$xs - 0.16}] $yg [expr {$xs + 0.16}] $ybus($gate)
      via via1 $xs $ybus($gate)
    }
    set x [expr {$xc + $nf * $p / 2.0 + 0.855}]
  }
  set x1 [expr {$x0 - 0.3}]
  set x2 [expr {$x - 0.41}]
  foreach net $nets {
    set h [expr {$net in {vdd vss cs} ? $hs : min($hs, 0.5)}]
    strap $net m2 $x1 [expr {$ys($net) - $h / 2.0}] $x2 [expr {$ys($net) + $h / 2.0}]
  }
  foreach net $gates {
    strap $net m2 $x1 [expr {$ybus($net) - 0.2}] $x2 [expr {$ybus($net) + 0.2}]
  }
  return [list $x0 $yb [expr {$x - 0.71}] $top]
}

# Rows of one matched group centred on xc, stacked from yb up, one pattern
# string a row. Letters name the devices in order; every device is split into
# equal units, and a dummy of dnf fingers, tied to tie, ends each row. A tap
# strip of the body {type net} separates the rows, because no diffusion may
# lie more than 15 um from a tap. A device drawn across several calls gives
# its total unit count as split.
proc matched {xc yb body devices patterns nets gates tie {dnf 2} {split 0}} {
  set letters {A B C D E F G H}
  set i 0
  foreach dev $devices {
    set letter [lindex $letters $i]
    set count 0
    foreach pattern $patterns {incr count [regexp -all $letter $pattern]}
    if {$split} {set count $split}
    lassign $dev name gate outer inner
    lassign $::size($name) model w l nf
    if {$nf % $count} {error "$name: $nf fingers do not split into $count units"}
    set share($letter) [list $name $gate $outer $inner [expr {$nf / $count}]]
    set wf [expr {double($w) / $nf}]
    if {$i == 0} {
      set shape [list $model $wf $l]
    } elseif {$shape ne [list $model $wf $l]} {
      error "$name differs from the rest of its group"
    }
    incr i
  }
  lassign $shape model wf l
  set p [expr {$l + 0.29}]
  set box {}
  foreach pattern $patterns {
    set units [list [list "" $tie $tie $tie $dnf]]
    foreach letter [split $pattern ""] {
      lassign $share($letter) name gate outer inner nf
      lappend units [list ${name}_[incr ::used($name)] $gate $outer $inner $nf]
    }
    lappend units [list "" $tie $tie $tie $dnf]
    set width -0.71
    foreach unit $units {set width [expr {$width + [lindex $unit 4] * $p + 1.0}]}
    set x0 [expr {$xc - $width / 2.0}]
    if {$box ne ""} {
      tapline {*}$body [expr {min($x0, [lindex $box 0]) - 0.5}] [expr {max($x0 + $width, [lindex $box 2]) + 0.5}] [expr {[lindex $box 3] + 0.9}]
      set yb [expr {[lindex $box 3] + 1.8}]
    }
    set r [row $model $wf $l $x0 $yb $units $nets $gates]
    set box [expr {$box eq "" ? $r : [list [expr {min([lindex $box 0], [lindex $r 0])}] [lindex $box 1] [expr {max([lindex $box 2], [lindex $r 2])}] [lindex $r 3]]}]
  }
  return $box
}

# Matched groups stacked from yb up in one tap ring of {type net}. Returns the
# ring's outer box and stores each group's box in the array named by boxes.
proc group {type net xc yb specs boxes} {
  upvar 1 $boxes b
  set box {}
  foreach {name spec} $specs {
    if {$box ne ""} {
      set yb [expr {[lindex $box 3] + 1.8}]
    }
    set r [matched $xc $yb [list $type $net] {*}$spec]
    if {$box ne ""} {
      tapline $type $net [expr {min([lindex $r 0], [lindex $box 0]) - 0.5}] [expr {max([lindex $r 2], [lindex $box 2]) + 0.5}] [expr {[lindex $box 3] + 0.9}]
    }
    set b($name) $r
    set box [expr {$box eq "" ? $r : [list [expr {min([lindex $box 0], [lindex $r 0])}] [lindex $box 1] [expr {max([lindex $box 2], [lindex $r 2])}] [lindex $r 3]]}]
  }
  return [ring $type $net {*}[grow $box 1.2]]
}

proc grow {box d} {
  lassign $box x1 y1 x2 y2
  return [list [expr {$x1 - $d}] [expr {$y1 - $d}] [expr {$x2 + $d}] [expr {$y2 + $d}]]
}

# RESISTORS
# A bank of resistors left to right from x0, bodies centred on yc. Each is one
# generator cell of nseg bars of l/nseg, joined in series by metal1 at
# alternate ends; its first bar's bottom pad is net a and its last free pad
# net b. A resistor whose a is the previous one's b starts at that pad's end
# and is bridged to it. A dummy bar ends the bank on each side, both its pads
# on net dummy. Returns the bank's box.
proc resbar {model w ls x yc net} {
  place $model dummyres[incr ::dummies] $x $yc w $w l $ls nx 1 guard 0
  set reach [expr {$ls / 2.0 - 0.08 + 1.08}]
  set half [expr {$w / 2.0 - 0.05}]
  foreach y [list [expr {$yc - $reach}] [expr {$yc + $reach}]] {
    lappend ::straps [list $net m1 [expr {$x - $half}] [expr {$y - 1.0}] [expr {$x + $half}] [expr {$y + 1.0}]]
  }
}

proc resistors {x0 yc bank dummy} {
  set x $x0
  set last ""
  set side 0
  foreach {name nseg a b} $bank {
    lassign $::size($name) model w l
    set ls [expr {round($l / $nseg * 100) / 100.0}]
    set pitch [expr {$w + 0.48}]
    if {$x == $x0} {resbar $model $w $ls [expr {$x - $pitch}] $yc $dummy}
    set xc [expr {$x + ($nseg - 1) * $pitch / 2.0}]
    place $model $name $xc $yc w $w l $ls nx $nseg guard 0
    set reach [expr {$ls / 2.0 - 0.08 + 1.08}]
    set half [expr {$w / 2.0 - 0.05}]
    set sign [expr {$a eq $last ? -$side : 1}]
    if {$a eq $last} {
      set y [expr {$yc - $sign * $reach}]
      rect m1 [expr {$x - $pitch}] [expr {$y - 0.5}] $x [expr {$y + 0.5}]
    }
    for {set k 0} {$k < $nseg - 1} {incr k} {
      set xk [expr {$x + $k * $pitch}]
      set y [expr {$k % 2 ? $yc - $sign * $reach : $yc + $sign * $reach}]
      rect m1 $xk [expr {$y - 0.5}] [expr {$xk + $pitch}] [expr {$y + 0.5}]
    }
    set side [expr {$nseg % 2 ? $sign : -$sign}]
    set yfirst [expr {$yc - $sign * $reach}]
    set xlast [expr {$x + ($nseg - 1) * $pitch}]
    set ylast [expr {$yc + $side * $reach}]
    lappend ::straps [list $a m1 [expr {$x - $half}] [expr {$yfirst - 1.0}] [expr {$x + $half}] [expr {$yfirst + 1.0}]]
    lappend ::straps [list $b m1 [expr {$xlast - $half}] [expr {$ylast - 1.0}] [expr {$xlast + $half}] [expr {$ylast + 1.0}]]
    set ::pads($name) [list $x $yfirst $xlast $ylast]
    set x [expr {$xlast + $pitch}]
    set last $b
  }
  resbar $model $w $ls $x $yc $dummy
  set top [expr {$yc + $reach + 1.05}]
  return [list [expr {$x0 - 1.5 * $pitch}] [expr {2 * $yc - $top}] [expr {$x + $pitch / 2.0}] $top]
}

# CAPACITORS
# Two MIM capacitors side by side with their bottom plates joined in metal3.
# Each top plate is brought up in metal4 to a via onto metal3 2.7 um above the
# plate, clear of the capm spacing rule. Returns those two points.
proc capacitors {xc yc left right} {
  set points {}
  foreach {name side} [list $left -1 $right 1] {
    lassign $::size($name) model w l
    set half [expr {$w / 2.0}]
    set x [expr {$xc + $side * ($half + 1.18)}]
    place $model $name $x $yc w $w l $l
    rect m4 [expr {$x - 2}] [expr {$yc + $half - 1.6}] [expr {$x + 2}] [expr {$yc + $half + 3.3}]
    via via3 $x [expr {$yc + $half + 2.9}]
    lappend points $x [expr {$yc + $half + 2.9}]
  }
  rect m3 [expr {$xc - 0.5}] [expr {$yc - $half - 0.2}] [expr {$xc + 0.5}] [expr {$yc + $half + 0.2}]
  return $points
}

# OTA
# Bottom to top: folding sinks and NMOS cascodes on vss, input pair in its
# own well at cs, then stage-2 sources, PMOS cascodes, sources and tail in
# the vdd well. The stage-2 sources sit here, next to the folding nodes.
set dummies 0
set xc 46

set nbox [group p vss $xc 0 {
  sinks {{{xmsinkp vbn vss foldp} {xmsinkn vbn vss foldn}} {ABAB BABA ABAB BABA} {foldp vss foldn} {vbn} vss}
  casn {{{xmcasnp vbnc foldp outp} {xmcasnn vbnc foldn outn}} {ABBA} {outp foldp vss foldn outn} {vbnc} vss}
} box]
set pairbox [group n cs $xc [expr {[lindex $nbox 3] + 3.5}] {
  pair {{{xminp vip cs foldp} {xminn vin cs foldn}} {ABBA BAAB} {foldp cs foldn} {vip vin} cs}
} box]
set pbox [group n vdd $xc [expr {[lindex $pairbox 3] + 3.5}] {
  stage2 {{{xm2p cmg vdd foldp} {xm2n cmg vdd foldn}} {ABBA} {foldp vdd foldn} {cmg} vdd}
  casp {{{xmcaspp vbpc srcp outp} {xmcaspn vbpc srcn outn}} {ABBA} {outp srcp vdd srcn outn} {vbpc} vdd}
  src {{{xmsrcp vbp vdd srcp} {xmsrcn vbp vdd srcn}} {ABAB BABA} {srcp vdd srcn} {vbp} vdd}
  tail {{{xmtail vbp vdd cs}} {AAAAA AAAAA AAAAA AAAAA} {vdd cs} {vbp} vdd}
} box]

# OTA TRUNKS
# Mirrored about the centre line, p side to the left.
lassign $nbox - nb - nt
lassign $pbox - pb - pt
foreach {net dx y1 y2} [list \
    foldp -3 $nb [lindex $box(stage2) 3] \
    outp -5 [lindex $box(casn) 1] [lindex $box(casp) 3] \
    srcp -7 [lindex $box(casp) 1] [lindex $box(src) 3] \
    vdd -4 $pb $pt \
    vss -9 $nb $nt \
    vdd -9 $pb $pt \
    vbn -10 $nb $nt \
    vbpc -10 $pb $pt \
    vip -1.5 [lindex $box(pair) 1] [lindex $box(pair) 3]] {
  trunk $net [expr {$xc + $dx}] $y1 $y2
  set mirror [string map {foldp foldn outp outn srcp srcn vbn vbnc vbpc vbp vip vin} $net]
  trunk $mirror [expr {$xc - $dx}] $y1 $y2
}
trunk cs $xc [lindex $pairbox 1] [lindex $box(tail) 3]
lassign $box(stage2) - s1 - s2
trunk cmg [expr {$xc - 1.5}] $s1 $s2

# CMFB, FIRST COLUMN
# Bottom to top: NMOS sinks and cascodes on vss, then the PMOS tails,
# reference mirror and stage-1 mirror on vdd.
set xc1 150
set cnbox [group p vss $xc1 0 {
  shift {{{xmshp vbn vss outps} {xmshn vbn vss outns} {xmshr vbn vss refs} {xmshc vbn vss fcopy} {xmfmsnk vbn vss fmid}} {ACEDB BDECA} {outps refs vss fcopy fmid outns} {vbn} vss 1}
  sink {{{xmsnka vbn vss fa} {xmsnkb vbn vss fb}} {ABBA BAAB ABBA BAAB} {fa vss fb} {vbn} vss 1}
  casc {{{xmcsa vbnc fa ma} {xmcsb vbnc fb cmb}} {AB} {ma fa vss fb cmb} {vbnc} vss}
  fcn {{{xmfcna fgate fcopy fdiode} {xmfcnb fgate fcopy fdiode} {xmfgdio fgate frep fgate} {xmfma wa fmid vdd} {xmfmb wb fmid vdd}} {DACBE} {fdiode fcopy frep fgate fmid vdd vss} {fgate wa wb} vss}
} box]
set cpbox [group n vdd $xc1 [expr {[lindex $cnbox 3] + 3.5}] {
  tails {{{xmta1 vbp vdd sa1} {xmta2 vbp vdd sa2} {xmtb1 vbp vdd sb1} {xmtb2 vbp vdd sb2}} {ABCD BADC CDAB DCBA ABCD BADC CDAB DCBA} {sa1 sa2 vdd sb2 sb1} {vbp} vdd 1}
  feed {{{xmfdio fdiode pfdio fdiode} {xmfeed fdiode pfeed vcmref}} {AB BA AB BA} {fdiode pfdio vdd pfeed vcmref} {fdiode} vdd 1}
  mirror {{{xmmira ma pma ma} {xmmirb ma pmb cmb}} {AB} {ma pma vdd pmb cmb} {ma} vdd}
} box]

# FEED GATE GENERATOR
# Its sink sits left of the stage-1 cascodes and its two sources left of the
# stage-1 mirror, each a row of its own in the free corner of its ring.
set fsnkbox [matched [expr {[lindex $box(casc) 0] - 9.2}] [lindex $box(casc) 1] {p vss} \
    {{xmfsnk vbn vss frep}} {AA} {frep vss} {vbn} vss 1]
set fsrcbox [matched [expr {[lindex $box(feed) 0] + 12.5}] [lindex $box(mirror) 1] {n vdd} \
    {{xmfsrc vbp vdd flev} {xmfgsrc vbp vdd fgate}} {AABAA} {flev vdd fgate} {vbp} vdd 1]

# CMFB, SECOND COLUMN
# Bottom to top: Cc, Mc in its well at cmg, the two DDA pairs, each a
# cross-quad of four wells that sit at their own device's source, a band of
# links, then the resistor bank.
set xc2 [expr {[lindex $cpbox 2] + 34}]
set capy 9
set cappoints [capacitors $xc2 $capy xccp xccn]
set mcbox [group n cmg $xc2 33 {
  mc {{{xmc vmc cmg cc}} {A} {cc cmg} {vmc} cmg}
} box]

# One DDA pair as a cross-quad, each unit in its own well and ring at its
# source.
proc quad {xc yb first second} {
  lassign $first name1 gate1 source1 drain1
  lassign $second name2 gate2 source2 drain2
  set cells {}
  foreach {dx dy name gate source drain} [list \
      -6.5 0 $name1 $gate1 $source1 $drain1 6.5 0 $name2 $gate2 $source2 $drain2 \
      -6.5 17 $name2 $gate2 $source2 $drain2 6.5 17 $name1 $gate1 $source1 $drain1] {
    lappend cells [group n $source [expr {$xc + $dx}] [expr {$yb + $dy}] [list \
      q [list [list [list $name $gate $source $drain]] {A} [list $drain $source] [list $gate] $source 1 2]] box]
  }
  return $cells
}
set qa [expr {$xc2 - 14}]
set qb [expr {$xc2 + 14}]
set quada [quad $qa [expr {[lindex $mcbox 3] + 5}] {xma1 outps sa1 fa} {xma2 refs sa2 fb}]
set quadb [quad $qb [expr {[lindex $mcbox 3] + 5}] {xmb1 outns sb1 fa} {xmb2 refs sb2 fb}]
set q1 [lindex $quada 0 1]
set q2 [lindex $quada 3 3]

set band [expr {$q2 + 1.5}]
set resbox [resistors [expr {$xc2 - 14 * 1.89}] [expr {$band + 40}] {
  xrshp 3 outps outp
  xrshn 3 outns outn
  xrshr 3 refs vcmref
  xrdega1 3 sa1 wa
  xrdega2 3 wa sa2
  xrdegb1 3 sb1 wb
  xrdegb2 3 wb sb2
  xrmira 2 vdd pma
  xrmirb 2 pmb vdd
  xrfdio 3 vdd pfdio
  xrfeed 3 pfeed vdd
} vss]
set resring [ring p vss {*}[grow $resbox 1.5]]

# The follower and the replica diode of the feed gate, in their own well at
# flev, above the resistor bank.
set levbox [group n flev [expr {$xc2 - 20.4}] 200 {
  lev {{{xmflev refs flev vss} {xmfrep frep flev frep}} {ABA ABA} {vss flev frep} {refs frep} flev 1}
} box]

# CMFB TRUNKS
proc pad {name end} {
  lassign $::pads($name) xa ya xb yb
  return [expr {$end eq "a" ? $xa : $xb}]
}
lassign $cnbox - c1 - c2
lassign $cpbox - p1 - p2
lassign $resring - r1 - r2
set ycmg [expr {($s1 + $s2) / 2.0}]
set yvbp [expr {max([lindex $box(tails) 3], $pb) + 1}]
# The links to the OTA's bias trunks run where both columns reach.
set yvbn [expr {min([lindex $box(sink) 3], $nt) - 0.5}]
set ycasc [expr {min([lindex $box(casc) 3], $nt) - 2.0}]
set yquad [expr {$q1 + 5}]
set yfrep [expr {[lindex $levbox 1] + 4}]
set yfgate [expr {[lindex $fsrcbox 1] + 1.5}]
set yflev [expr {[lindex $fsrcbox 1] + 3}]
proc level {i} {return [expr {$::band + $i}]}

# Narrow rows of the first column: one net a slot, 0.8 um apart. Long
# trunks on the right of the column reach the second one.
proc slot {i} {return [expr {$::xc1 - 4 + 0.8 * $i}]}
proc long {i} {return [expr {$::xc1 + 36 + $i}]}
foreach {net x y1 y2} [list \
    wa [slot 0] [lindex $box(fcn) 1] [expr {[level 5] + 0.3}] \
    ma [slot 1] [lindex $box(casc) 1] [lindex $box(mirror) 3] \
    cmb [slot 2] [lindex $box(casc) 1] [lindex $box(mirror) 3] \
    fdiode [slot 3] [lindex $box(fcn) 1] [lindex $box(feed) 3] \
    fa [slot 4] $c1 [expr {max($yquad + 3.3, [lindex $box(casc) 3])}] \
    vss [slot 5] $c1 $c2 \
    fb [slot 6] $c1 [expr {max($yquad + 4.3, [lindex $box(casc) 3])}] \
    fcopy [slot 7] $c1 $c2 \
    vbnc [slot 8] [expr {min([lindex $box(casc) 1], $ycasc - 0.3)}] [lindex $box(casc) 3] \
    wb [slot 9] [lindex $box(fcn) 1] [expr {[level 6] + 0.3}] \
    fgate [slot 10] [lindex $box(fcn) 1] [expr {$yfgate + 0.3}] \
    frep [slot 11] [lindex $box(fcn) 1] [expr {$yfrep + 0.3}] \
    vdd [slot 4] [lindex $box(fcn) 1] [lindex $box(feed) 1] \
    fmid [expr {$xc1 - 8.8}] $c1 [lindex $box(fcn) 3] \
    vdd [slot 4] [lindex $box(feed) 1] $p2 \
    pma [expr {$xc1 - 8}] [expr {[level 13] - 0.3}] [lindex $box(mirror) 3] \
    pmb [expr {$xc1 + 8}] [expr {[level 14] - 0.3}] [lindex $box(mirror) 3] \
    vbn [expr {$xc1 - 10}] $c1 [lindex $fsnkbox 3] \
    vbp [expr {$xc1 - 43.5}] [lindex $box(tails) 1] [lindex $fsrcbox 3] \
    outps [long 0] $c1 [expr {[level 2] + 0.3}] \
    outns [long 1] $c1 [expr {[level 3] + 0.3}] \
    refs [long 2] $c1 [expr {[level 4] + 0.3}] \
    sa1 [long 3] [expr {$yquad + 4.7}] [lindex $box(tails) 3] \
    sa2 [long 4] [expr {$yquad + 5.7}] [lindex $box(tails) 3] \
    sb1 [long 5] [expr {$yquad + 6.7}] [lindex $box(tails) 3] \
    sb2 [long 6] [expr {$yquad + 7.7}] [lindex $box(tails) 3] \
    vdd [long 7] $p1 [lindex $box(feed) 3] \
    vcmref [long 13] [expr {[level 11] - 0.3}] [lindex $box(feed) 3] \
    pfdio [long 8] [expr {[level 15] - 0.3}] [lindex $box(feed) 3] \
    pfeed [long 9] [expr {[level 16] - 0.3}] [lindex $box(feed) 3]] {
  trunk $net $x $y1 $y2
}

# Feed gate generator: its own trunks, and the follower's well above the bank.
lassign $fsnkbox xs ys - ysnk
lassign $fsrcbox xf yf - ysrc
lassign $levbox - l1 - l2
foreach {net x y1 y2} [list \
    frep [expr {$xs + 2.5}] $ys [expr {$yfrep + 0.3}] \
    vss [expr {$xs + 6}] [expr {$ys - 1.5}] $ysnk \
    vdd [expr {$xf + 8.5}] $yf [lindex $cpbox 3] \
    flev [expr {$xf + 12.5}] $yf $ysrc \
    fgate [expr {$xf + 16.5}] $yf $ysrc \
    flev [expr {$xc2 - 25.4}] $l1 $l2 \
    frep [expr {$xc2 - 22.4}] $l1 $l2 \
    refs [pad xrshr a] [lindex $resbox 1] $l2] {
  trunk $net $x $y1 $y2
}

# Quads: one trunk a net in each column of cells.
foreach {xq d} [list $qa a $qb b] {
  set nets [expr {$d eq "a" ? {fa fb outps refs sa1 sa2} : {fa fb outns refs sb1 sb2}}]
  foreach column {-6.5 6.5} {
    set x [expr {$xq + $column - 3.5}]
    foreach net $nets {
      trunk $net $x $q1 $q2
      set x [expr {$x + 1.0}]
    }
  }
}

# Resistor bank: each pad's trunk reaches its level in the band below.
foreach {name end net i} {
    xrshp b outp 0 xrshn b outn 1 xrshp a outps 2 xrshn a outns 3 xrshr a refs 4
    xrdega1 b wa 5 xrdegb1 b wb 6 xrdega1 a sa1 7 xrdega2 b sa2 8 xrdegb1 a sb1 9
    xrdegb2 b sb2 10 xrshr b vcmref 11 xrmira a vdd 12 xrmirb b vdd 12 xrmira b pma 13
    xrmirb a pmb 14 xrfeed b vdd 12 xrfdio b pfdio 15 xrfeed a pfeed 16} {
  lassign $pads($name) xa ya xb yb
  set x [expr {$end eq "a" ? $xa : $xb}]
  set y [expr {$end eq "a" ? $ya : $yb}]
  trunk $net $x [expr {[level $i] - 0.3}] [expr {$y + 0.5}]
}
# SHIFTER BYPASS
# One MIM a side above the resistor bank, the n side's above the p side's.
# The output's trunk climbs from the shifter's top pad into the bottom plate,
# and the top plate comes down in metal4 to a via onto the trunk from the
# shifter's bottom pad, the shifted node.
proc bypass {name shifter shifted output xc yb} {
  lassign $::size($name) model w l
  lassign $::pads($shifter) xa ya xb yb0
  place $model $name $xc [expr {$yb + $w / 2.0}] w $w l $l
  rect m4 [expr {$xa - 2}] [expr {$yb - 3.3}] [expr {$xa + 2}] [expr {$yb + 1.6}]
  via via3 $xa [expr {$yb - 2.9}]
  trunk $shifted $xa $ya [expr {$yb - 2.7}]
  trunk $output $xb $yb0 [expr {$yb + 1}]
  return [expr {$yb + $w}]
}
lassign $pads(xrshp) xbyp
set ybyp [expr {[lindex $resring 3] + 4.5}]
set ybyp [bypass xcbp xrshp outps outp [expr {$xbyp - 1.4}] $ybyp]
bypass xcbn xrshn outns outn [expr {$xbyp + 4.3}] [expr {$ybyp + 5}]

set xvss [expr {[lindex $resbox 2] - 0.945}]
trunk vss $xvss 29.5 $r2
trunk vss [expr {[lindex $resbox 0] + 0.945}] $r1 $r2
# The feed gate's follower takes vss from the ring on the right, clear of
# the shifter bypass capacitors above the bank's left end.
trunk vss [expr {[lindex $levbox 2] - 2.7}] [expr {$r2 - 1}] [lindex $levbox 3]

# Cc and Mc. Two trunks between the columns take the outputs down to Cc.
lassign $cappoints xccp yccp xccn yccn
set xcorner [expr {[lindex $cpbox 2] + 2}]
trunk outp $xcorner 27.7 [expr {[level 0] + 0.3}]
trunk outn [expr {$xcorner + 1.5}] 26.2 [expr {[level 1] + 0.3}]
trunk outp $xccp [expr {$yccp - 0.2}] 28.3
trunk outn $xccn [expr {$yccn - 0.2}] 26.8
trunk cc $xc2 [expr {$capy + [lindex $size(xccp) 1] / 2.0 - 1}] [lindex $box(mc) 3]
trunk cmg [expr {$xc2 + 1}] [lindex $mcbox 1] [expr {$ycmg + 0.3}]
trunk vmc [expr {$xc2 + 2}] [lindex $box(mc) 1] [expr {[lindex $mcbox 3] + 2}]

# LINKS
set right [expr {$qb + 10}]
foreach {net y x1 x2} [list \
    vss 12 [expr {$xc + 9}] [slot 5] \
    vss 30 [slot 5] $xvss \
    vbn $yvbn [expr {$xc - 10}] [expr {$xc1 - 10}] \
    vbnc $ycasc [expr {$xc + 10}] [slot 8] \
    outp 28 $xcorner $xccp \
    outn 26.5 [expr {$xcorner + 1.5}] $xccn \
    outps $yquad [long 0] [expr {$qa + 10}] \
    outns [expr {$yquad + 1}] [long 1] $right \
    refs [expr {$yquad + 2}] [long 2] $right \
    fa [expr {$yquad + 3}] [slot 4] $right \
    fb [expr {$yquad + 4}] [slot 6] $right \
    sa1 [expr {$yquad + 5}] [long 3] [expr {$qa + 10}] \
    sa2 [expr {$yquad + 6}] [long 4] [expr {$qa + 10}] \
    sb1 [expr {$yquad + 7}] [long 5] $right \
    sb2 [expr {$yquad + 8}] [long 6] $right \
    outp [level 0] [expr {$xc - 5}] [pad xrshp b] \
    outn [level 1] [expr {$xc + 5}] [pad xrshn b] \
    outps [level 2] [long 0] [pad xrshp a] \
    outns [level 3] [long 1] [pad xrshn a] \
    refs [level 4] [long 2] [pad xrshr a] \
    wa [level 5] [slot 0] [pad xrdega1 b] \
    wb [level 6] [slot 9] [pad xrdegb1 b] \
    pfdio [level 15] [long 8] [pad xrfdio b] \
    pfeed [level 16] [long 9] [pad xrfeed a] \
    sa1 [level 7] [long 3] [pad xrdega1 a] \
    sa2 [level 8] [long 4] [pad xrdega2 b] \
    sb1 [level 9] [long 5] [pad xrdegb1 a] \
    sb2 [level 10] [long 6] [pad xrdegb2 b] \
    vcmref [level 11] [long 13] [pad xrshr b] \
    vdd [level 12] [long 7] [pad xrfeed b] \
    frep $yfrep [expr {$xs + 2.5}] [expr {$xc2 - 22.4}] \
    fgate $yfgate [expr {$xf + 16.5}] [slot 10] \
    flev $yflev [expr {$xf + 12.5}] [expr {$xc2 - 25.4}] \
    pma [level 13] [expr {$xc1 - 8}] [pad xrmira b] \
    pmb [level 14] [expr {$xc1 + 8}] [pad xrmirb a] \
    vbp $yvbp [expr {$xc + 10}] [expr {$xc1 - 43.5}] \
    cmg $ycmg [expr {$xc - 1.5}] [expr {$xc2 + 1}] \
    vdd [expr {min($p2, $pt) - 1.2}] [expr {$xc + 9}] [slot 4]] {
  hbus $net $y $x1 $x2
}

# PORTS
# In the order of the schematic's subcircuit line.
foreach {net x y} [list \
    vdd [expr {$xc - 9}] [expr {$pt - 0.3}] \
    vss [expr {$xc - 9}] [expr {$nb + 0.3}] \
    vip [expr {$xc - 1.5}] [expr {[lindex $box(pair) 3] - 0.3}] \
    vin [expr {$xc + 1.5}] [expr {[lindex $box(pair) 3] - 0.3}] \
    outp [expr {$xc - 5}] [expr {[lindex $box(casp) 3] - 0.3}] \
    outn [expr {$xc + 5}] [expr {[lindex $box(casp) 3] - 0.3}] \
    vcmref [long 13] [expr {[lindex $box(feed) 3] - 0.3}] \
    cmb [slot 2] [expr {[lindex $box(mirror) 3] - 0.3}] \
    cmg [expr {$xc2 + 1}] [expr {$ycmg - 0.3}] \
    vbp [expr {$xc + 10}] [expr {$pt - 0.3}] \
    vbpc [expr {$xc - 10}] [expr {$pt - 0.3}] \
    vbnc [expr {$xc + 10}] [expr {$nb + 0.3}] \
    vbn [expr {$xc - 10}] [expr {$nb + 0.3}] \
    vmc [expr {$xc2 + 2}] [expr {[lindex $mcbox 3] + 1.7}]] {
  pin $net m3 $x $y
}

# OUTPUT
select top cell
writeall force
gds write ota_core
quit -noprompt
