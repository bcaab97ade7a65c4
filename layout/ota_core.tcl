# SIZES
# Copied from cells/ota.sp and cells/cmfb.sp: model, total w, l, nf.
# A resistor has its w and l, a capacitor its w and l.
array set size {
  xmtail  {pfet_01v8_lvt 700 2 70}
  xminp   {pfet_01v8_lvt 320 0.5 32}
  xminn   {pfet_01v8_lvt 320 0.5 32}
  xmsinkp {nfet_01v8 500 2 50}
  xmsinkn {nfet_01v8 500 2 50}
  xmcasnp {nfet_01v8 50 0.5 10}
  xmcasnn {nfet_01v8 50 0.5 10}
  xmcaspp {pfet_01v8_lvt 100 0.5 10}
  xmcaspn {pfet_01v8_lvt 100 0.5 10}
  xmsrcp  {pfet_01v8_lvt 240 2 24}
  xmsrcn  {pfet_01v8_lvt 240 2 24}
}

# SETUP
drc off
units microns
snap internal
set out [lindex $argv end]
if {![file isdirectory $out]} {set out build/layout}
file mkdir $out
cd $out
cellname rename (UNNAMED) ota_core
load ota_core

set straps {}
set trunks {}

# PRIMITIVES
proc rect {layer x1 y1 x2 y2} {
  box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
  paint $layer
}

proc via {cut x y} {
  lassign [dict get {via1 {m1 m2 0.13} via2 {m2 m3 0.14} via3 {m3 m4 0.16} mcon {li m1 0.085}} $cut] lower upper half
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
  rect m4 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
  foreach t $::trunks {
    lassign $t n x ty1 ty2
    if {$n ne $net || $x < min($x1, $x2) + 0.2 || $x > max($x1, $x2) - 0.2} continue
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
# enough and below it otherwise. Gate buses run above the gate contacts.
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
      for {set k 1} {$k < $nf} {incr k} {
        set xk [expr {$xc + ($k - $nf / 2.0) * $p}]
        rect m1 [expr {$xk - 0.115}] [expr {$y0 + $wf - 0.2}] [expr {$xk + 0.115}] $yg
      }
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
    strap $net m2 $x1 [expr {$ys($net) - $hs / 2.0}] $x2 [expr {$ys($net) + $hs / 2.0}]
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
# lie more than 15 um from a tap.
proc matched {xc yb body devices patterns nets gates tie {dnf 2}} {
  set letters {A B C D E F G H}
  set i 0
  foreach dev $devices {
    set letter [lindex $letters $i]
    set count 0
    foreach pattern $patterns {incr count [regexp -all $letter $pattern]}
    lassign $dev name gate outer inner
    lassign $::size($name) model w l nf
    if {$nf % $count} {error "$name: $nf fingers do not split into $count units"}
    set split($letter) [list $name $gate $outer $inner [expr {$nf / $count}]]
    set wf [expr {double($w) / $nf}]
    if {$i == 0} {
      set shape [list $model $wf $l]
    } elseif {$shape ne [list $model $wf $l]} {
      error "$name differs from the rest of its group"
    }
    set used($letter) 0
    incr i
  }
  lassign $shape model wf l
  set p [expr {$l + 0.29}]
  set box {}
  foreach pattern $patterns {
    set units [list [list "" $tie $tie $tie $dnf]]
    foreach letter [split $pattern ""] {
      lassign $split($letter) name gate outer inner nf
      lappend units [list ${name}_[incr used($letter)] $gate $outer $inner $nf]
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

# OTA
# Bottom to top: folding sinks and NMOS cascodes on vss, input pair in its
# own well at cs, PMOS cascodes, sources and tail in the vdd well.
set dummies 0
set xc 48

set nbox [group p vss $xc 0 {
  sinks {{{xmsinkp vbn vss foldp} {xmsinkn vbn vss foldn}} {ABABA BABAB ABABA BABAB} {foldp vss foldn} {vbn} vss}
  casn {{{xmcasnp vbnc foldp outp} {xmcasnn vbnc foldn outn}} {ABBA} {outp foldp vss foldn outn} {vbnc} vss}
} box]
set pairbox [group n cs $xc [expr {[lindex $nbox 3] + 3.5}] {
  pair {{{xminp vip cs foldp} {xminn vin cs foldn}} {ABBA BAAB} {foldp cs foldn} {vip vin} cs}
} box]
set pbox [group n vdd $xc [expr {[lindex $pairbox 3] + 3.5}] {
  casp {{{xmcaspp vbpc srcp outp} {xmcaspn vbpc srcn outn}} {ABBA} {outp srcp vdd srcn outn} {vbpc} vdd}
  src {{{xmsrcp vbp vdd srcp} {xmsrcn vbp vdd srcn}} {ABAB BABA} {srcp vdd srcn} {vbp} vdd}
  tail {{{xmtail vbp vdd cs}} {AAAAA AAAAA} {vdd cs} {vbp} vdd}
} box]

# OTA TRUNKS
# Mirrored about the centre line, p side to the left.
lassign $nbox - nb - nt
lassign $pbox - pb - pt
foreach {net dx y1 y2} [list \
    foldp -3 $nb [lindex $pairbox 3] \
    outp -5 [lindex $box(casn) 1] [lindex $box(casp) 3] \
    srcp -7 $pb [lindex $box(src) 3] \
    vss -9 $nb $nt \
    vdd -9 $pb $pt \
    vbn -11 $nb $nt \
    vbpc -11 $pb $pt \
    vip -1.5 [lindex $box(pair) 1] [lindex $box(pair) 3]] {
  trunk $net [expr {$xc + $dx}] $y1 $y2
  set mirror [string map {foldp foldn outp outn srcp srcn vbn vbnc vbpc vbp vip vin} $net]
  trunk $mirror [expr {$xc - $dx}] $y1 $y2
}
trunk cs $xc [lindex $pairbox 1] [lindex $box(tail) 3]

foreach {net dx y} [list vip -1.5 [lindex $box(pair) 3] vin 1.5 [lindex $box(pair) 3] \
    vdd -9 $pt vss -9 $nb vbp 11 $pt vbpc -11 $pt vbn -11 $nb vbnc 11 $nb \
    outp -5 [lindex $box(casp) 3] outn 5 [lindex $box(casp) 3]] {
  pin $net m3 [expr {$xc + $dx}] [expr {$y + ($y < 80 ? 0.3 : -0.3)}]
}

# OUTPUT
select top cell
writeall force
quit -noprompt
