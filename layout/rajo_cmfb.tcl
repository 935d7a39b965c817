units microns
load rajo_cmfb -silent
box 0 0 0 0

# device sizes: total width, length and fingers in um
set sense {20 1 1}
set reference {20 1 1}
set sourceResistor 19
set tail {12 1 3}
set tailSwitch {8 0.5 1}
set tailOff {1 0.5 1}
set mirror {48 8 12}
set cascode {3 1 1}
set limit {2.5 1 1}
set limitGate {0.5 1 1}
set limitCascode {1 1 1}
set limitSink {2 4 1}
set clampSink {6 4 3}
set loadResistor 115
set replica {20 1 5}
set replicaCascode {98 0.7 14}
set replicaSinkCascode {8 1 2}
set replicaSink {28 4 7}
set replicaSource {4 2 1}
set replicaDiode {4 4 1}
set replicaGate {4 1 1}
set replicaResistor 109.5
set ixDiode {8 4 4}
set ixAmplifier {0.7 4 1}
set ixSource {7 4 1}
set rwSink {8 4 4}
set rwCascode {3 1 1}
set levelSource {4 1 1}
set levelDiode {4 4 1}
set levelResistor1 127
set levelResistor2 65
set filterCap {30 30}
set starver {2 0.5 1}
set starverOff {1 0.5 1}

# Mlow is drawn as two fingers with its drain between them, which halves the junction on the
# low detector's output. that node is slow and sets the sense wells' forward bias on overload.
set low {4 1 2}
set lowSource {1 1 1}
set both {1 0.5 1}
set bothSource {1 6 1}
set bothSwitch {1 0.5 1}
set switch {1 0.5 1}

# segments of the long resistors, kept near the source resistor length
set loadSegments 6
set replicaSegments 6
set level1Segments 7
set level2Segments 4

# floorplan, bottom to top: band name and kind (n on the substrate, p in the vdd well)
set floorplan {
  passives n wells n copies n replican n replicap p mirror1 n mirror2 n mirror3 n mirror4 n sourcep p sourcen n sense n
}
foreach {name kind} $floorplan {
  set items($name) {}
  set rightHalf($name) {}
}

# band contents, right halves mirrored
proc band {name {half left}} {
  global target
  set target [expr {$half eq "left" ? "items($name)" : "rightHalf($name)"}]
}

proc add {item} {
  global target
  lappend ::$target $item
}

proc mos {name kind size nets} {
  add [list mos $name $kind {*}$size {*}$nets]
}

proc group {kind net body} {
  global target
  set outer $target
  set target groupItems
  set ::groupItems {}
  uplevel 2 $body
  set target $outer
  add [list $kind $net $::groupItems]
}

# a well of its own net with guard rings, or a small vdd well among substrate devices
proc well {net body} {
  group well $net $body
}

proc island {body} {
  group island vdd $body
}

# resistor of straight segments in series, the total length split evenly
proc resistor {name length from to {segments 1}} {
  add [list res $name $length $from $to $segments]
}

proc cap {name size top bottom} {
  add [list cap $name {*}$size $top $bottom]
}

# sense and reference pairs with their resistors and tails
foreach side {p n} pair {1 2} half {left right} {
  band sense $half
  well vdd {mos Mdummy$pair pmos $sense {vdd vdd vdd}}
  well vcm {mos Mref$pair pmos $reference [list ref vss refs$pair]}
  well out$side {mos Msense$side pmos $sense [list kc vss sense$side]}
  resistor Rdummy$pair $sourceResistor vss vss
  resistor Rref$pair $sourceResistor tail$side refs$pair
  resistor Rsense$side $sourceResistor tail$side sense$side
  band sourcep $half
  mos Mtail$side pmos $tail [list tailsw$side vbt vdd]
  mos Mtailsw$side pmos $tailSwitch [list tailg$side pd tailsw$side]
  band sourcen $half
  mos Mtailoff$side nmos $tailOff [list tail$side pd kc]
}

# mirror: Mdiode and Mmirror as six units of two fingers each, common centroid over four rows.
# the cascode and the switches of the mirror's nets go to the second row, in equal widths at
# both ends, so the units stay in columns. the first and third rows then have channels of the
# same height, which keeps the rows at equal distances from the middle of the array.
band mirror2
mos Mcasc nmos $cascode {kd vc kc}
mos Mkdoff nmos $switch {kd pd vss}
mos Mkcoff nmos $switch {kc pd vss}
band mirror2 right
mos Mxqc nmos $limitCascode {gl vc gq}
mos Mgqoff nmos $switch {gq pd vss}
mos Mrefoff nmos $switch {ref pd vss}
set unit [list [expr {[lindex $mirror 0] / 6.0}] [lindex $mirror 1] [expr {[lindex $mirror 2] / 6}]]
set placed(diode) 0
set placed(mirror) 0
foreach row {mirror1 mirror2 mirror3 mirror4} order {
  {diode mirror diode} {mirror diode mirror} {mirror diode mirror} {diode mirror diode}
} {
  band $row
  foreach device $order {
    set name M$device[incr placed($device)]
    mos $name nmos $unit [expr {$device eq "diode" ? {ref ref vss} : {kc ref vss}}]
  }
}

# clamp
band wells
well tailwell {
  mos Mlimit pmos $limit {kd gl tailwell}
  mos Mgl pmos $limitGate {gl gl tailwell}
}
band copies
mos Mxq nmos $limitSink {gq ixd vss}
mos Mx0 nmos $clampSink {kc ixd vss}
mos Mxr nmos $rwSink {xs ixd vss}
band passives
resistor Rload $loadResistor vdd tailwell $loadSegments

# replica of the first stage's balance
band wells
well rw {mos Mrep pmos $replica {xr vbt vdd}}
well xr {mos Mrepc pmos $replicaCascode {x pg xr}}
band copies
mos Mxd nmos $ixDiode {ixd ixd vss}
band replican
mos Mrepsinkc nmos $replicaSinkCascode {x cg n1}
mos Mrepsink nmos $replicaSink {n1 vbn vss}
mos Mrepdiode nmos $replicaDiode {repd repd vss}
mos Mrepcasc nmos $replicaGate {vc vc repd}
band copies
mos Mg nmos $ixAmplifier {ixd x vss}
mos Mxrc nmos $rwCascode {rw vc xs}
band replicap
mos Mrepsrc pmos $replicaSource {vc vbt vdd}
mos Mgsrc pmos $ixSource {ixd vbp vdd}
mos Mlb pmos $levelSource {cg vbt vdd}
band passives
resistor Rrw $replicaResistor vdd rw $replicaSegments
resistor Rlb1 $levelResistor1 cg pg $level1Segments
resistor Rlb2 $levelResistor2 pg nb $level2Segments
mos Mlbc nmos $levelDiode {nb cg nbs}
mos Mlbd nmos $levelDiode {nbs nb vss}
cap Cx $filterCap vdd x

# tail starvers, kept in one band with their low detectors
foreach side {p n} half {left right} {
  band sourcen $half
  island {
    mos Mstarv$side pmos $starver [list tail$side low$side tailg$side]
    mos Mlowsrc$side pmos $lowSource [list low$side vbt vdd]
  }
  mos Mstoff$side nmos $starverOff [list tail$side low$side kc]
  mos Mlow$side nmos $low [list vss out$side low$side]
  mos Mlowoff$side nmos $switch [list low$side pd vss]
}

# either-low detector, two pull-downs in parallel
band sourcen left
mos Mbothp nmos $both {bothb lowp vss}
band sourcen right
mos Mbothn nmos $both {bothb lown vss}
band replicap
mos Mbothsrc pmos $bothSource {bothb vbt vdd}
mos Mbothgl pmos $bothSwitch {gl bothb vdd}

# power-down switches, each in the band of its net
foreach {place name net gate} {
  sourcen Mtailpdp tailp pd  sourcen.right Mtailpdn tailn pd
  replican Mvcoff vc pd  copies Mixdoff ixd pd  replican Mn1off n1 pd  replican Mnboff nb pd
} {
  band {*}[split $place .]
  mos $name nmos $switch [list $net $gate vss]
}
foreach {place name net gate} {
  replicap Mwellon tailwell pdb  replicap Mxon x pdb  replicap Mglon gl pdb  replicap Mbothon bothb pdb
} {
  band {*}[split $place .]
  mos $name pmos $switch [list $net $gate vdd]
}

source [file join [file dirname [info script]] draw.tcl]

# width of an item before it is drawn, so that every band is centred
proc extent {item} {
  global halo gap
  switch [lindex $item 0] {
    mos {
      lassign $item - name kind width length fingers
      return [expr {$fingers * ($length + 0.38) + ($kind eq "pmos" ? 0.92 : 0.3)}]
    }
    well {
      set sum [expr {2 * $halo - $gap}]
      foreach member [lindex $item 2] {set sum [expr {$sum + [extent $member] + $gap}]}
      return $sum
    }
    island {
      set sum [expr {2.3 - $gap}]
      foreach member [lindex $item 2] {set sum [expr {$sum + [extent $member] + $gap}]}
      return $sum
    }
    res {return [expr {0.9 + ([lindex $item 5] - 1) * 0.98}]}
    cap {return [expr {[lindex $item 2] + 1.2}]}
  }
}

# generated cell placed by its lower left corner, returning its width and height
proc generate {name type x y args} {
  box 0 0 0 0
  magic::gencell sg13g2::$type $name {*}$args
  select cell $name
  lassign [box values] x1 y1 x2 y2
  move to [format %.3f $x]um [format %.3f $y]um
  select clear
  return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# metal5 kept clear of the trunks
proc reserve {x1 y1 x2 y2} {
  global reserved
  lappend reserved [list $x1 $y1 $x2 $y2]
}

# a terminal to be carried up to the channel above its band
proc stub {x y net kind} {
  global stubs
  lappend stubs [list $x $y $net $kind]
}

# devices: drains on even contacts, sources on odd, gates taken from the top contact row
proc draw_mos {item x y} {
  global top
  lassign $item - name kind width length fingers d g s
  set w [expr {$width / double($fingers)}]
  set cover [expr {$w >= 7 ? 90 : ($w >= 4 || $fingers > 1 ? 80 : 100)}]
  lassign [generate $name sg13_lv_$kind $x $y w $w l $length nf $fingers guard 0 botc 0 \
    conn_gates [expr {$fingers > 1}] viasrc $cover viadrn $cover] dx dy
  set cx [expr {$x + $dx / 2.0}]
  set cy [expr {$y + $dy - 0.37 - $w / 2.0}]
  set pitch [expr {$length + 0.38}]
  for {set k 0} {$k <= $fingers} {incr k} {
    set sx [expr {$cx + ($k - $fingers / 2.0) * $pitch}]
    stub $sx $cy [expr {$k % 2 ? $s : $d}] m2
    if {$w < 1} {
      rect m2 [expr {$sx - 0.1}] [expr {$cy - 0.54}] [expr {$sx + 0.1}] [expr {$cy + $w / 2.0 - 0.03}]
    }
  }

  # a lone gate contact's metal2 is below the minimum area, so it is stretched upwards
  set gx [expr {$cx + (0.5 - $fingers / 2.0) * $pitch}]
  set gy [expr {$cy + $w / 2.0 + 0.22}]
  stub $gx $gy $g m2
  if {$fingers == 1} {
    rect m2 [expr {$gx - 0.14}] [expr {$gy - 0.145}] [expr {$gx + 0.14}] [expr {$gy + 0.4}]
  }
  set top [expr {max($top, $y + $dy)}]
  return [expr {$x + $dx}]
}

# resistor segments side by side, joined in series at alternate ends by metal2
proc draw_res {item x y} {
  global top
  lassign $item - name length from to segments
  set length [format %.2f [expr {$length / double($segments)}]]
  lassign [generate $name rppd $x $y w 0.5 l $length nx $segments bar 0 guard 0] dx dy
  set cy [expr {$y + $dy / 2.0}]
  set head [expr {$length / 2.0 + 0.24}]
  set xa [expr {$x + 0.25}]
  set yh [expr {$cy + $head}]
  stub $xa $yh $from m2
  rect m2 [expr {$xa - 0.18}] [expr {$yh - 0.185}] [expr {$xa + 0.18}] [expr {$yh + 0.315}]
  for {set k 1} {$k < $segments} {incr k} {
    set xa [expr {$x + 0.25 + ($k - 1) * 0.98}]
    set yh [expr {$cy + ($k % 2 ? -1 : 1) * $head}]
    rect m2 [expr {$xa - 0.18}] [expr {$yh - 0.185}] [expr {$xa + 0.98 + 0.18}] [expr {$yh + 0.185}]
  }
  set xa [expr {$x + 0.25 + ($segments - 1) * 0.98}]
  if {$segments % 2} {
    set yh [expr {$cy - $head}]
    rect m2 [expr {$xa - 0.18}] [expr {$yh - 0.315}] [expr {$xa + 0.18}] [expr {$yh + 0.185}]

    # a lone segment's lower end steps aside on metal2, clear of the stub from its upper end
    if {$segments == 1} {
      rect m2 $xa [expr {$yh - 0.315}] [expr {$xa + 0.7}] [expr {$yh - 0.015}]
      set xa [expr {$xa + 0.6}]
      set yh [expr {$yh - 0.165}]
    }
  } else {
    set yh [expr {$cy + $head}]
    rect m2 [expr {$xa - 0.18}] [expr {$yh - 0.185}] [expr {$xa + 0.18}] [expr {$yh + 0.315}]
  }
  stub $xa $yh $to m2
  set top [expr {max($top, $y + $dy)}]
  return [expr {$x + $dx + 0.4}]
}

# mim capacitor: bottom plate straight up on metal5, top plate out on topmetal1 and down a topvia1
proc draw_cap {item x y} {
  global top
  lassign $item - name width length upper lower
  lassign [generate $name cap_cmim $x $y w $width l $length] dx dy
  set edge [expr {$y + $dy}]
  set xt [expr {$x + 2.0}]
  rect m6 [expr {$xt - 0.82}] [expr {$edge - 1.4}] [expr {$xt + 0.82}] [expr {$edge + 1.7}]
  rect m5 [expr {$xt - 0.31}] [expr {$edge + 0.69}] [expr {$xt + 0.31}] [expr {$edge + 1.31}]
  rect via5 [expr {$xt - 0.31}] [expr {$edge + 0.69}] [expr {$xt + 0.31}] [expr {$edge + 1.31}]
  stub $xt [expr {$edge + 1.0}] $upper m5
  stub [expr {$x + $dx - 1.5}] [expr {$edge - 0.5}] $lower m5
  reserve [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + $dx + 0.5}] [expr {$edge + 0.5}]
  set top [expr {max($top, $edge + 1.7)}]
  return [expr {$x + $dx}]
}

# a well of its own net: devices side by side, tap ring on the well net, substrate ring outside
proc draw_well {item x y} {
  global top halo gap
  lassign $item - net members
  set x1 [expr {$x + $halo}]
  set cursor $x1
  set high $y
  foreach member $members {
    set top $y
    set cursor [expr {[draw_mos $member $cursor $y] + $gap}]
    set high [expr {max($high, $top)}]
  }
  set x2 [expr {$cursor - $gap}]
  rect nwell [expr {$x1 - 2.0}] [expr {$y - 2.0}] [expr {$x2 + 2.0}] [expr {$high + 2.0}]
  ring n [expr {$x1 - 1.6}] [expr {$y - 1.6}] [expr {$x2 + 1.6}] [expr {$high + 1.6}] 1.0
  ring p [expr {$x1 - $halo}] [expr {$y - $halo}] [expr {$x2 + $halo}] [expr {$high + $halo}] 0.6
  stub [expr {$x1 - 1.1}] [expr {$high + 1.1}] $net m1
  stub [expr {$x1 - 2.9}] [expr {$high + 2.9}] vss m1
  set top [expr {$high + $halo}]
  return [expr {$x2 + $halo}]
}

# vdd island: n-well over the devices with a tap column at its left
proc draw_island {item x y} {
  global top gap
  lassign $item - net members
  set cursor [expr {$x + 2.0}]
  set high $y
  foreach member $members {
    set top $y
    set cursor [expr {[draw_mos $member $cursor $y] + $gap}]
    set high [expr {max($high, $top)}]
  }
  set x2 [expr {$cursor - $gap + 0.3}]
  rect nwell $x [expr {$y - 0.25}] $x2 [expr {$high + 0.25}]
  strip n [expr {$x + 0.4}] $y [expr {$x + 1.4}] $high
  stub [expr {$x + 0.9}] [expr {$high - 0.3}] $net m1
  set top [expr {$high + 0.25}]
  return $x2
}

# bands: a tap strip, devices in a row, then a channel of metal4 tracks, one for each net
# of the band, reached by metal3 stubs straight up from the terminals
set halo 3.2
set gap 0.8
set trackPitch 0.6
set base 0.0

# the slow nodes of the starvers and sense pairs take the shortest stubs, on the lowest tracks.
# kd is listed so that its track never runs beside gl, the clamp's gate.
set firstTracks {lowp lown tailgp tailgn tailp tailn sensep sensen refs1 refs2 kc kd tailwell}
set tracks {}
set reserved {}
set labelled {}

foreach {name kind} $floorplan {
  if {[llength $items($name)] + [llength $rightHalf($name)] == 0} continue
  set ringed 0
  set members [concat $items($name) [lreverse $rightHalf($name)]]
  foreach item $members {
    if {[lindex $item 0] eq "well"} {set ringed 1}
  }
  set y [expr {$base + ($kind eq "n" ? 1.5 : 2.0) + ($ringed ? $halo : 0)}]
  set stubs {}
  set width [expr {-$gap}]
  foreach item $members {set width [expr {$width + [extent $item] + $gap}]}
  set left [expr {round(-$width / 2.0 * 100) / 100.0}]
  set x $left
  set bandTop $y
  foreach item $members {
    set top $y
    set x [expr {[draw_[lindex $item 0] $item $x $y] + $gap}]
    set bandTop [expr {max($bandTop, $top)}]
  }
  set right [expr {$x - $gap}]

  # tap strip at the foot of the band, with the vdd well in a p band
  if {$kind eq "n"} {
    strip p [expr {$left - 1.2}] [expr {$base + 0.3}] [expr {$right + 1.2}] [expr {$base + 0.9}]
    stub [expr {$left - 0.9}] [expr {$base + 0.6}] vss m1
    set floor [expr {$bandTop + 0.8}]
  } else {
    strip n [expr {$left - 1.2}] [expr {$base + 0.4}] [expr {$right + 1.2}] [expr {$base + 1.4}]
    rect nwell [expr {$left - 1.8}] $base [expr {$right + 1.8}] [expr {$bandTop + 0.4}]
    stub [expr {$left - 0.7}] [expr {$base + 0.9}] vdd m1
    set floor [expr {$bandTop + 1.2}]
  }

  # channel
  set nets {}
  foreach net $firstTracks {
    if {[lsearch -exact -index 2 $stubs $net] >= 0} {lappend nets $net}
  }
  foreach s $stubs {
    set net [lindex $s 2]
    if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
  }
  set i 0
  foreach net $nets {
    set ty [expr {$floor + $i * $trackPitch}]
    set xs {}
    foreach s $stubs {
      lassign $s sx sy snet start
      if {$snet ne $net} continue
      lappend xs $sx
      switch $start {
        m2 {via 2 $sx $sy}
        m1 {stack $sx $sy 1 3}
      }
      if {$start eq "m5"} {
        rect m5 [expr {$sx - 0.15}] [expr {$sy - 0.15}] [expr {$sx + 0.15}] [expr {$ty + 0.15}]
        via 4 $sx $ty
        reserve [expr {$sx - 0.31}] [expr {$sy - 0.35}] [expr {$sx + 0.31}] [expr {$ty + 0.3}]
      } else {
        rect m3 [expr {$sx - 0.1}] [expr {$sy - 0.15}] [expr {$sx + 0.1}] [expr {$ty + 0.15}]
        via 3 $sx $ty
      }
    }
    lappend tracks [list $net $ty [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    incr i
  }
  set base [expr {$floor + ($i - 1) * $trackPitch + 0.8}]
}

# metal5 trunks join the tracks of a net in different channels, each on a free column near
# the middle of its tracks. a spare column is kept between trunks to cut their coupling.
set column 0.6
set trunks {}
foreach track $tracks {
  set net [lindex $track 0]
  if {[info exists span($net)]} {
    lassign $span($net) lo hi sum count
    set span($net) [list [expr {min($lo, [lindex $track 1])}] [expr {max($hi, [lindex $track 1])}] \
      [expr {$sum + [lindex $track 2] + [lindex $track 3]}] [expr {$count + 2}]]
  } else {
    set span($net) [list [lindex $track 1] [lindex $track 1] [expr {[lindex $track 2] + [lindex $track 3]}] 2]
    lappend trunks $net
  }
}
proc free {x lo hi} {
  global reserved
  foreach r $reserved {
    lassign $r x1 y1 x2 y2
    if {$x + 0.75 > $x1 && $x - 0.75 < $x2 && $hi + 0.3 > $y1 && $lo - 0.3 < $y2} {return 0}
  }
  return 1
}
foreach net $trunks {
  lassign $span($net) lo hi sum count
  if {$lo == $hi} continue
  set lo [expr {$lo - 0.2}]
  set hi [expr {$hi + 0.2}]
  set want [expr {round($sum / $count / $column)}]
  for {set k 0} {1} {incr k} {
    set xa [expr {($want + $k) * $column}]
    if {[free $xa $lo $hi]} break
    set xa [expr {($want - $k) * $column}]
    if {[free $xa $lo $hi]} break
  }
  reserve [expr {$xa - 0.15}] $lo [expr {$xa + 0.15}] $hi
  rect m5 [expr {$xa - 0.15}] $lo [expr {$xa + 0.15}] $hi
  set trunk($net) $xa
}

# tracks, stretched to their trunk
foreach track $tracks {
  lassign $track net ty x1 x2
  if {[info exists trunk($net)]} {
    set x1 [expr {min($x1, $trunk($net))}]
    set x2 [expr {max($x2, $trunk($net))}]
    via 4 $trunk($net) $ty
  }
  rect m4 [expr {min($x1 - 0.2, $x2 - 0.5)}] [expr {$ty - 0.13}] [expr {$x2 + 0.2}] [expr {$ty + 0.13}]
  if {![info exists where($net)]} {set where($net) [list $x1 $ty]}
}

# ports in the order of the schematic, then every inner net under its schematic name
set ports {vdd vss outp outn vcm tailwell vbp vbt vbn pd pdb}
foreach net [concat $ports [lsort [array names where]]] {
  if {[lsearch -exact $labelled $net] >= 0} continue
  lappend labelled $net
  lassign $where($net) lx ly
  box [format %.3f $lx]um [format %.3f [expr {$ly - 0.1}]]um [format %.3f [expr {$lx + 0.2}]]um [format %.3f [expr {$ly + 0.1}]]um
  label $net c m4
  if {[lsearch -exact $ports $net] >= 0} {port make}
}

select top cell
writeall force
gds write rajo_cmfb.gds

# magic writes rppd without its EXTBlock (111/0), and reading the gds back finds no
# resistor without it, so the layer is added over each resistor's pSD
set python [file normalize [file join [file dirname [info script]] .. build venv bin python]]
if {![file executable $python]} {
  set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
}
set extblock {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        cell.shapes(extblock).insert(db.Region(cell.shapes(psd)).merged())
layout.write(sys.argv[1])
}
if {[catch {exec $python -c $extblock rajo_cmfb.gds 2>@1} problem]} {
  puts "Error: no EXTBlock added: $problem"
}
quit -noprompt
