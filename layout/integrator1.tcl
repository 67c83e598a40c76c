# Molvex first-integrator core

set here [pwd]
file mkdir build/layout
cd build/layout

# Start from an empty cell: load would otherwise read the last run's drawing
file delete -force {*}[glob -nocomplain *.mag *.gds]
load integrator1 -force
snap internal

# ------------------------------------------------------------------
# Drawing helpers (microns, snapped to the 5 nm grid)

proc snapum {v} { return [expr {round($v * 200.0) / 200.0}] }
proc um {v} { return [format %.3fum [snapum $v]] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.16}] [expr {$x + 0.2}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# ------------------------------------------------------------------
# Device cells from the kit's generators

# Read a generated cell's contacts back from its .mag file, in microns
proc readcell {def} {
    set f [open $def.mag]
    set layer ""
    set geom [dict create stripes {} pads {} taps {} box {1e9 1e9 -1e9 -1e9} \
        xpc {} m3 {} capc {}]
    set bb {1e9 1e9 -1e9 -1e9}
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} continue
        set r [list [expr {$a * 0.005}] [expr {$b * 0.005}] [expr {$c * 0.005}] [expr {$d * 0.005}]]
        switch -- $layer {
            checkpaint { continue }
            ndiffc - pdiffc { dict lappend geom stripes $r }
            polycont { dict lappend geom pads $r }
            psubdiffcont - nsubdiffcont { dict lappend geom taps $r }
            xpolycontact { dict lappend geom xpc $r }
            metal3 { dict lappend geom m3 $r }
            mimcapcontact { dict lappend geom capc $r }
        }
        lassign $bb x1 y1 x2 y2
        set bb [list [expr {min($x1, [lindex $r 0])}] [expr {min($y1, [lindex $r 1])}] \
                    [expr {max($x2, [lindex $r 2])}] [expr {max($y2, [lindex $r 3])}]]
    }
    close $f
    dict set geom box $bb
    dict set geom stripes [lsort -real -index 0 [dict get $geom stripes]]
    dict set geom pads [lsort -real -index 0 [dict get $geom pads]]
    return $geom
}

# Generate one cell for a device type and size, reused by every unit of it
array set cellof {}
proc device {type args} {
    global cellof geomof
    set key "$type $args"
    if {[info exists cellof($key)]} { return $cellof($key) }
    box 0 0 0 0
    magic::gencell sky130::$type scratch {*}$args
    set def [instance list celldef scratch]
    select cell scratch
    delete
    writeall force $def
    set cellof($key) $def
    set geomof($def) [readcell $def]
    return $def
}

# Place a cell with its origin at (x, y) and keep its contacts in top-cell
# microns. A flipped cell is mirrored left to right about its origin.
proc place {name def x y {flip 0}} {
    global geomof at
    box 0 0 0 0
    if {$flip} {
        getcell $def h child 0 0 parent [um $x] [um $y]
    } else {
        getcell $def child 0 0 parent [um $x] [um $y]
    }
    identify $name
    set g $geomof($def)
    foreach key {stripes pads taps xpc m3 capc box} {
        set moved {}
        set rects [dict get $g $key]
        if {$key eq "box"} { set rects [list $rects] }
        foreach r $rects {
            lassign $r a b c d
            if {$flip} {
                lappend moved [list [expr {$x - $c}] [expr {$b + $y}] [expr {$x - $a}] [expr {$d + $y}]]
            } else {
                lappend moved [list [expr {$a + $x}] [expr {$b + $y}] [expr {$c + $x}] [expr {$d + $y}]]
            }
        }
        if {$key eq "box"} { set moved [lindex $moved 0] }
        dict set g $key [lsort -real -index 0 $moved]
        if {$key eq "box"} { dict set g $key $moved }
    }
    set at($name) $g
}

proc geom {name key} { global at; return [dict get $at($name) $key] }

# Centre height of a MOS cell's diffusion contacts, relative to its origin
proc stripemid {def} {
    global geomof
    set s [lindex [dict get $geomof($def) stripes] 0]
    return [expr {([lindex $s 1] + [lindex $s 3]) / 2.0}]
}

proc ringleft {name} {
    set best ""
    foreach r [geom $name taps] {
        lassign $r a b c d
        if {$d - $b > $c - $a && ($best eq "" || $a < [lindex $best 0])} { set best $r }
    }
    return [expr {([lindex $best 0] + [lindex $best 2]) / 2.0}]
}

proc ringright {name} {
    set best ""
    foreach r [geom $name taps] {
        lassign $r a b c d
        if {$d - $b > $c - $a && ($best eq "" || $c > [lindex $best 2])} { set best $r }
    }
    return [expr {([lindex $best 0] + [lindex $best 2]) / 2.0}]
}

proc ringtop {name} {
    set top -1e9
    foreach r [geom $name taps] { set top [expr {max($top, [lindex $r 3])}] }
    return $top
}

# ------------------------------------------------------------------
# Tracks (metal2) and spines (metal3)

# Each row carries its nets on metal2 tracks at heights of its own, and every
# net rises on one metal3 spine in the field between OTA1 and the C1 array.
# Metal4 carries the capacitor top plates and the spine shield, metal5 the
# C1 shield.

array set spinex {}
array set taps_on {}
set tracklist {}

# A track runs from its vias to its net's spine, which takes a via2 there.
# Tracks of spine nets are drawn last, so that those of a pair can be made
# to span the same length (drawtracks).
proc track {net y xs} {
    global spinex taps_on tracklist
    if {![info exists spinex($net)]} {
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.13}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.13}]
        return
    }
    lappend xs $spinex($net)
    lappend tracklist [list $net $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    lappend taps_on($net) $y
}

# Merge each net's tracks at one height, give the k-th track (bottom up) of
# each half of a pair the span of both, and draw them all
proc drawtracks {pairs} {
    global tracklist
    array set span {}
    foreach t $tracklist {
        lassign $t net y x1 x2
        set key "$net $y"
        if {[info exists span($key)]} {
            lassign $span($key) a b
            set span($key) [list [expr {min($a, $x1)}] [expr {max($b, $x2)}]]
        } else {
            set span($key) [list $x1 $x2]
        }
    }
    foreach {p n} $pairs {
        set yp [lsort -real [lmap k [array names span "$p *"] {lindex $k 1}]]
        set yn [lsort -real [lmap k [array names span "$n *"] {lindex $k 1}]]
        if {[llength $yp] != [llength $yn]} {
            error "pair $p/$n: [llength $yp] tracks against [llength $yn]"
        }
        foreach a $yp b $yn {
            set keyp "$p $a"
            set keyn "$n $b"
            lassign $span($keyp) p1 p2
            lassign $span($keyn) n1 n2
            set both [list [expr {min($p1, $n1)}] [expr {max($p2, $n2)}]]
            set span($keyp) $both
            set span($keyn) $both
        }
    }
    foreach key [lsort [array names span]] {
        lassign $key net y
        lassign $span($key) x1 x2
        rect metal2 [expr {$x1 - 0.2}] [expr {$y - 0.13}] [expr {$x2 + 0.2}] [expr {$y + 0.13}]
    }
}

# A spine runs between its lowest and highest via2; the two spines of a pair
# take the span of both
proc spine {net {partner ""}} {
    global spinex taps_on
    set x $spinex($net)
    set ys $taps_on($net)
    set span $ys
    if {$partner ne ""} { lappend span {*}$taps_on($partner) }
    set y1 [tcl::mathfunc::min {*}$span]
    set y2 [tcl::mathfunc::max {*}$span]
    rect metal3 [expr {$x - 0.25}] [expr {$y1 - 0.3}] [expr {$x + 0.25}] [expr {$y2 + 0.3}]
    foreach y [lsort -unique -real $ys] { via2 $x $y }
}

# Diffusion stripes of one parity (0 = outer, 1 = inner) onto a track
proc sd {name parity net y} {
    set xs {}
    set k 0
    foreach s [geom $name stripes] {
        if {$k % 2 == $parity} {
            set x [expr {([lindex $s 0] + [lindex $s 2]) / 2.0}]
            via1 $x $y
            lappend xs $x
        }
        incr k
    }
    track $net $y $xs
}

# Guard ring (left side carries metal1) onto a track
proc body {name net y} {
    set x [ringleft $name]
    set top [ringtop $name]
    if {$y > $top - 0.3} {
        rect metal1 [expr {$x - 0.13}] [expr {$top - 0.5}] [expr {$x + 0.13}] $y
    }
    via1 $x $y
    track $net $y [list $x]
}

# Strap the gate contacts on the side facing the gate track and run to it.
# Gates shorter than 0.26 um get their contacts at alternate ends, so the two
# straps are joined over the right side of the ring, which carries no metal1.
proc gate {name net y} {
    lassign [geom $name box] bx1 by1 bx2 by2
    set mid [expr {($by1 + $by2) / 2.0}]
    set near {}
    set far {}
    foreach p [geom $name pads] {
        if {([lindex $p 1] > $mid) == ($y > $mid)} { lappend near $p } else { lappend far $p }
    }
    lassign [padstrap $near] x1 y1 x2 y2
    set xr [expr {([lindex [lindex $near 0] 0] + [lindex [lindex $near 0] 2]) / 2.0}]
    if {[llength $far] > 0} {
        set xc [ringright $name]
        lassign [padstrap $far] fx1 fy1 fx2 fy2
        rect metal1 $x2 $y1 [expr {$xc + 0.13}] $y2
        rect metal1 $fx2 $fy1 [expr {$xc + 0.13}] $fy2
        rect metal1 [expr {$xc - 0.13}] [expr {min($y1, $fy1)}] [expr {$xc + 0.13}] [expr {max($y2, $fy2)}]
    }
    rect metal1 [expr {$xr - 0.13}] [expr {min($y, $y1)}] [expr {$xr + 0.13}] [expr {max($y, $y2)}]
    via1 $xr $y
    track $net $y [list $xr]
}

proc padstrap {pads} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach p $pads {
        lassign $p a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    rect metal1 $x1 $y1 $x2 $y2
    return [list $x1 $y1 $x2 $y2]
}

# Dummy MOS: every stripe and the gate onto its own guard ring
proc dummy {name} {
    set xl [ringleft $name]
    set last [lindex [geom $name stripes] end]
    set y [expr {([lindex $last 1] + [lindex $last 3]) / 2.0}]
    rect metal1 $xl [expr {$y - 0.15}] [expr {([lindex $last 0] + [lindex $last 2]) / 2.0}] [expr {$y + 0.15}]
    lassign [padstrap [geom $name pads]] x1 y1 x2 y2
    rect metal1 [expr {$xl - 0.13}] $y1 $x2 $y2
}

# Source stripe 0 straight onto the guard ring, for devices too short for two tracks
proc tie {name} {
    set s [lindex [geom $name stripes] 0]
    set x [expr {([lindex $s 0] + [lindex $s 2]) / 2.0}]
    set y [expr {([lindex $s 1] + [lindex $s 3]) / 2.0}]
    rect metal1 [ringleft $name] [expr {$y - 0.13}] $x [expr {$y + 0.13}]
}

# ------------------------------------------------------------------
# Rows: units side by side, stripe centres on one height. A gap of
# "shared" overlaps neighbouring guard rings so the units sit in one ring.

proc row {ycentre x0 gap units} {
    global geomof
    set x $x0
    set prev ""
    foreach {name def} $units {
        set g $geomof($def)
        set left [lindex [dict get $g box] 0]
        if {$gap eq "shared" && $prev ne ""} {
            set x [expr {[ringright $prev] - [ringleftof $def]}]
        } elseif {$prev ne ""} {
            set x [expr {[lindex [geom $prev box] 2] + $gap - $left}]
        } else {
            set x [expr {$x0 - $left}]
        }
        place $name $def $x [expr {$ycentre - [stripemid $def]}]
        set prev $name
    }
    return [lindex [geom $prev box] 2]
}

proc ringleftof {def} {
    global geomof
    set best ""
    foreach r [dict get $geomof($def) taps] {
        lassign $r a b c d
        if {$d - $b > $c - $a && ($best eq "" || $a < [lindex $best 0])} { set best $r }
    }
    return [expr {([lindex $best 0] + [lindex $best 2]) / 2.0}]
}

proc extent {defs} {
    global geomof
    set below 0
    set above 0
    foreach def $defs {
        lassign [dict get $geomof($def) box] a b c d
        set mid [stripemid $def]
        set below [expr {max($below, $mid - $b)}]
        set above [expr {max($above, $d - $mid)}]
    }
    return [list $below $above]
}

# Distance between the centres of a cell's bottom and top ring bars
proc ringpitch {def} {
    global geomof
    set ys {}
    foreach r [dict get $geomof($def) taps] {
        lassign $r a b c d
        if {$c - $a > $d - $b} { lappend ys [expr {($b + $d) / 2.0}] }
    }
    return [expr {[tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}]
}

proc ringbottoms {names} {
    set bottom 1e9
    foreach n $names {
        foreach r [geom $n taps] { set bottom [expr {min($bottom, [lindex $r 1])}] }
    }
    return $bottom
}

proc ringtops {names} {
    set top -1e9
    foreach n $names { set top [expr {max($top, [ringtop $n])}] }
    return $top
}

# ------------------------------------------------------------------
# Device cells

set pmos {guard 1 botc 0 viagl 100}
set nmos {guard 1 botc 0 viagl 100}

set source [device sky130_fd_pr__pfet_01v8 w 4 l 2 nf 4 {*}$pmos]
set tailsource [device sky130_fd_pr__pfet_01v8 w 4 l 2 nf 20 {*}$pmos]
set outsource [device sky130_fd_pr__pfet_01v8 w 4 l 2 nf 36 {*}$pmos]
set cmsource [device sky130_fd_pr__pfet_01v8 w 4 l 2 nf 8 {*}$pmos]
set pairunit [device sky130_fd_pr__pfet_01v8_lvt w 10 l 3 nf 8 {*}$pmos]
set pairdummy [device sky130_fd_pr__pfet_01v8_lvt w 10 l 3 nf 2 {*}$pmos]
set pairunitlow [device sky130_fd_pr__pfet_01v8_lvt w 10 l 3 nf 8 guard 1 topc 0 botc 1 viagl 100]
set pairdummylow [device sky130_fd_pr__pfet_01v8_lvt w 10 l 3 nf 2 guard 1 topc 0 botc 1 viagl 100]
set cmpairunit [device sky130_fd_pr__pfet_01v8_lvt w 10 l 0.5 nf 2 {*}$pmos]
set cmdummy [device sky130_fd_pr__pfet_01v8_lvt w 10 l 0.5 nf 1 {*}$pmos]
set loadunit [device sky130_fd_pr__nfet_01v8 w 6 l 12 nf 2 {*}$nmos]
set injectunit [device sky130_fd_pr__nfet_01v8 w 6 l 12 nf 1 {*}$nmos]
set outsink [device sky130_fd_pr__nfet_01v8_lvt w 5 l 0.5 nf 24 {*}$nmos]
set seriesn [device sky130_fd_pr__nfet_01v8_lvt w 5 l 0.15 nf 60 {*}$nmos]
set seriesp [device sky130_fd_pr__pfet_01v8_lvt w 5 l 0.35 nf 4 {*}$pmos]
set shuntn [device sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 2 {*}$nmos]
set shuntp [device sky130_fd_pr__pfet_01v8 w 5 l 0.15 nf 2 {*}$pmos]
set invn [device sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 {*}$nmos]
set invp [device sky130_fd_pr__pfet_01v8 w 2 l 0.15 nf 1 {*}$pmos]

set rinunit [device sky130_fd_pr__res_high_po_5p73 l 199.40 guard 0]
set rdacunit [device sky130_fd_pr__res_high_po_5p73 l 203.71 guard 0]
set nullres [device sky130_fd_pr__res_high_po_1p41 l 3.97 guard 0]
set senseres [device sky130_fd_pr__res_high_po_0p35 l 55 guard 0]
set c1unit [device sky130_fd_pr__cap_mim_m3_1 w 33.65 l 33.65 wmax 40 lmax 40]
set millercap [device sky130_fd_pr__cap_mim_m3_1 w 32 l 32 wmax 40 lmax 40]
set sensecap [device sky130_fd_pr__cap_mim_m3_1 w 10 l 10]
puts "layout: [array size geomof] device cells generated"

# ------------------------------------------------------------------
# Floorplan, bottom up: input switches, Rin and Rdac1 array, OTA1 rows.
# The spine field runs up their right side, with the OTA1 passives and the
# C1 array beyond it.

set y 0.0
set rowgap 2.5

# input switches, NMOS row
set units {MNSERP $seriesn MNSHP $shuntn MNTI $invn MNSHN $shuntn MNSERN $seriesn}
set units [subst $units]
lassign [extent [list $seriesn $shuntn $invn]] below above
set ysn [expr {$y + $below}]
set rightmost [row $ysn 0 2.0 $units]
set y [expr {$ysn + $above + 1.2 + $rowgap}]

# input switches, PMOS row
set units [subst {MPSERP $seriesp MPSHP $shuntp MPTI $invp MPSHN $shuntp MPSERN $seriesp}]
lassign [extent [list $seriesp $shuntp $invp]] below above
set ysp [expr {$y + $below}]
set rightmost [expr {max($rightmost, [row $ysp 0 2.0 $units])}]
set y [expr {$ysp + $above + 1.2 + $rowgap}]

# Rin and Rdac1 array: 16 units interleaved so every chain has its
# centroid at the middle, one orientation, a dummy at each end
set resorder {RDUM1 RINP1 RINN1 RDACP1 RDACN1 RDACN2 RDACP2 RINN2 RINP2
              RINP3 RINN3 RDACP3 RDACN3 RDACN4 RDACP4 RINN4 RINP4 RDUM2}
set respitch 7.2
set resbottomlanes $y
set y [expr {$y + 9 * 0.7 + 1.5}]
set bandbottom $y
set reshalf [expr {[lindex [dict get $geomof($rdacunit) box] 3]}]
set yres [expr {$y + $reshalf}]
set k 0
foreach name $resorder {
    set def [expr {[string match RDAC* $name] ? $rdacunit : $rinunit}]
    place $name $def [expr {3.0 + $k * $respitch}] $yres
    incr k
}
set rightmost [expr {max($rightmost, 3.0 + $k * $respitch)}]
set restoplanes [expr {$yres + $reshalf + 1.5}]

# Lanes above the array, bottom up. Each pair sits between VSS lanes (G).
set toplanes {VSS SWP SWN G1 DAC1P DAC1N G2 RINP2 RINN2 RDACP2 RDACN2 G3 SUMP SUMN G4}
set y [expr {$restoplanes + [llength $toplanes] * 0.7 + $rowgap}]

# OTA1 output devices
set units [subst {M2P $outsink M2N $outsink}]
lassign [extent [list $outsink]] below above
set yn2 [expr {$y + $below}]
set rightmost [expr {max($rightmost, [row $yn2 0 3.0 $units])}]
set y [expr {$yn2 + $above + 1.2 + $rowgap}]

# NBIAS diode and the CMFB mirror, interdigitated between end dummies
set units [subst {MNF $loadunit DM1 $injectunit MNCB1 $loadunit MNCR1 $loadunit MNCR2 $loadunit
                  MNCB2 $loadunit DM2 $injectunit}]
lassign [extent [list $loadunit $injectunit]] below above
set yn1b [expr {$y + $below}]
place MNF $loadunit [expr {-[lindex [dict get $geomof($loadunit) box] 0]}] [expr {$yn1b - [stripemid $loadunit]}]
set x0 [expr {[lindex [geom MNF box] 2] + 3.0}]
set rightmost [expr {max($rightmost, [row $yn1b $x0 shared [lrange $units 2 end]])}]
set y [expr {$yn1b + $above + 1.8 + $rowgap}]

# Loads and CMFB injection, interdigitated in one ring. The end dummies
# give the outer units the same neighbours as the inner ones.
set units [subst {DL1 $injectunit MLP1 $loadunit MLN1 $loadunit MLN2 $loadunit MLP2 $loadunit
                  MCP1 $injectunit MCN1 $injectunit MCN2 $injectunit MCP2 $injectunit DL2 $injectunit}]
lassign [extent [list $loadunit $injectunit]] below above
set yn1a [expr {$y + $below}]
set rightmost [expr {max($rightmost, [row $yn1a 0 shared $units])}]
set y [expr {$yn1a + $above + 1.2 + $rowgap}]

# CMFB pair, interdigitated in its CMTAIL well, dummies at the ends
set units [subst {DC1 $cmdummy MCS1 $cmpairunit MCR1 $cmpairunit MCR2 $cmpairunit MCS2 $cmpairunit DC2 $cmdummy}]
lassign [extent [list $cmpairunit $cmdummy]] below above
set yp3 [expr {$y + $below}]
set rightmost [expr {max($rightmost, [row $yp3 0 shared $units])}]
set y [expr {$yp3 + $above + 1.2 + $rowgap}]

# Input pair: two rows in common centroid (ABBAAB over BAABBA), a dummy at
# each end. The rows share their middle ring bar, so the whole array sits in
# one TAIL well and ring. The lower row has its gate contacts at the bottom.
set units [subst {D3 $pairdummylow M1N4 $pairunitlow M1P4 $pairunitlow M1P5 $pairunitlow
                  M1N5 $pairunitlow M1N6 $pairunitlow M1P6 $pairunitlow D4 $pairdummylow}]
lassign [extent [list $pairunitlow $pairdummylow]] below above
set ypb [expr {$y + 1.2 + $below}]
set rightmost [expr {max($rightmost, [row $ypb 0 shared $units])}]
set units [subst {D1 $pairdummy M1P1 $pairunit M1N1 $pairunit M1N2 $pairunit
                  M1P2 $pairunit M1P3 $pairunit M1N3 $pairunit D2 $pairdummy}]
set ypa [expr {$ypb - [stripemid $pairunitlow] + [ringpitch $pairunit] + [stripemid $pairunit]}]
set rightmost [expr {max($rightmost, [row $ypa 0 shared $units])}]
set y [expr {$ypa + $above + 1.2 + $rowgap}]

# Current sources. The output pair gets a row of its own, which keeps
# OTA1 no wider than the input pair and clear of the spine field.
set units [subst {MPT $tailsource MPB $source MPF $source MPC $cmsource}]
lassign [extent [list $outsource]] below above
set yp1 [expr {$y + $below}]
set rightmost [expr {max($rightmost, [row $yp1 0 2.0 $units])}]
set y [expr {$yp1 + $above + 0.6 + $rowgap}]
set yp2 [expr {$y + $below}]
set rightmost [expr {max($rightmost, [row $yp2 0 2.0 [subst {MPOP $outsource MPON $outsource}]])}]

# ------------------------------------------------------------------
# Spine field

# The two halves of every pair sit side by side, P on the left, between
# VSS shield spines (G), so each half sees the same neighbours. The OTA1
# outputs nest inside the first-stage outputs that drive them. The sense
# spine has shields of its own, and the DAC1 spines are far from the
# virtual grounds.
set field [expr {ceil($rightmost) + 4.0}]
set order {VDD VSS INP INN G SWP SWN G DAC1P DAC1N G VCM TEST TESTB IB TAIL CMTAIL
           NBIAS CMB CMR VOCM G SENSE G SUMP SUMN G FP OTAP OTAN FN G ZP ZN G OUTP OUTN G}
set pairs {INP INN SWP SWN DAC1P DAC1N SUMP SUMN FP FN OTAP OTAN ZP ZN OUTP OUTN}
set nets {}
set shieldx {}
set k 0
foreach net $order {
    if {$net eq "G"} {
        lappend shieldx [expr {$field + 1.0 * $k}]
    } else {
        set spinex($net) [expr {$field + 1.0 * $k}]
        lappend nets $net
    }
    incr k
}
set fieldend [expr {$field + 1.0 * $k + 3.0}]
puts "layout: rows placed, spine field at x = $field um"

# Right of the field, the OTA1 passives and then the C1 array stack up in
# the band beside the resistor bodies, where the left side has no tracks.
# Their lanes would otherwise cross the left side's tracks in the field.
set bandtop $restoplanes
lassign [dict get $geomof($c1unit) box] ux1 uy1 ux2 uy2
set gapx 6.0
set gapy 4.0
set pitchx [expr {$ux2 - $ux1 + $gapx}]
set pitchy [expr {$uy2 - $uy1 + $gapy}]
set arrayx [expr {$fieldend + 8.0}]

# OTA1 passives above their lanes, low in the band, mirrored about the
# middle of the row with the N side's cells flipped: sense resistors
# outermost, then the sense and Miller capacitors, and the nulling
# resistors between dummies in the middle
set passivelanes $bandbottom
set y [expr {$passivelanes + 15 * 0.7 + 2.0}]
set shalf [lindex [dict get $geomof($senseres) box] 3]
set x $arrayx
set sensenames {RSDL RSP1 RSP2 RSP3 RSP4 RSP5 RSP6 RSP7 RSP8}
foreach name $sensenames {
    place $name $senseres $x [expr {$y + $shalf}]
    set x [expr {$x + 2.0}]
}
set x [expr {$x + 4.0}]
set sbox [dict get $geomof($sensecap) box]
place CSP $sensecap [expr {$x - [lindex $sbox 0]}] [expr {$y - [lindex $sbox 1]}]
set x [expr {[lindex [geom CSP box] 2] + 5.0}]
set capbox [dict get $geomof($millercap) box]
set capy [expr {$y - [lindex $capbox 1]}]
place CCP $millercap [expr {$x - [lindex $capbox 0]}] $capy
set x [expr {[lindex [geom CCP box] 2] + 6.0}]
place RZDL $nullres [expr {$x + 1.0}] [expr {$y + 3.0}]
place RZP $nullres [expr {$x + 6.0}] [expr {$y + 3.0}]
place RZN $nullres [expr {$x + 11.0}] [expr {$y + 3.0}]
place RZDR $nullres [expr {$x + 16.0}] [expr {$y + 3.0}]
set x [expr {$x + 23.0}]
place CCN $millercap [expr {$x + [lindex $capbox 2]}] $capy 1
set x [expr {[lindex [geom CCN box] 2] + 5.0}]
place CSN $sensecap [expr {$x + [lindex $sbox 2]}] [expr {$y - [lindex $sbox 1]}] 1
set x [expr {[lindex [geom CSN box] 2] + 4.0}]
foreach name {RSN8 RSN7 RSN6 RSN5 RSN4 RSN3 RSN2 RSN1 RSDR} {
    place $name $senseres $x [expr {$y + $shalf}]
    set x [expr {$x + 2.0}]
}
set passiveright [expr {$x - 2.0}]
set passivetop [expr {$y + 2 * $shalf}]

# C1 lanes below the array, top down: VSS, OUTN, OUTP, VSS, SUMN, SUMP, VSS
set arrayy [expr {$passivetop + 10.0}]
if {$arrayy - 1.5 > $bandtop} {
    error "C1 lanes at [expr {$arrayy - 8.0}] um fall outside the free band"
}

# ------------------------------------------------------------------
# Input switches

# Tie the switch row's sources and drains to their lanes, NMOS and PMOS
# alike. The PMOS row takes the P side's tracks above the stripe centre and
# the N side's below, the NMOS row the other way round, so each input has
# one outer track at either edge.
proc switchrow {type y side supply} {
    set p [expr {$side eq "below" ? -1.0 : 1.0}]
    sd M${type}SERP 0 INP [expr {$y + 2.0 * $p}]
    sd M${type}SERP 1 SWP [expr {$y + 1.5 * $p}]
    sd M${type}SHP 0 SWP [expr {$y + 1.5 * $p}]
    sd M${type}SHP 1 VCM [expr {$y + 1.0 * $p}]
    tie M${type}TI
    sd M${type}TI 1 TESTB $y
    sd M${type}SHN 0 SWN [expr {$y - 1.5 * $p}]
    sd M${type}SHN 1 VCM [expr {$y - 1.0 * $p}]
    sd M${type}SERN 0 INN [expr {$y - 2.0 * $p}]
    sd M${type}SERN 1 SWN [expr {$y - 1.5 * $p}]

    # Shields on the row's body supply outside both input tracks, and the
    # VCM and TESTB tracks stretched over the whole row, so they cross both
    # inputs' stripes
    set xs {}
    foreach name [list M${type}SERP M${type}SERN] {
        foreach s [geom $name stripes] { lappend xs [lindex $s 0] [lindex $s 2] }
    }
    track $supply [expr {$y - 2.5}] $xs
    track $supply [expr {$y + 2.5}] $xs
    track VCM [expr {$y - 1.0}] $xs
    track VCM [expr {$y + 1.0}] $xs
    track TESTB $y $xs
}


set gy [expr {[ringtops {MNSERP MNSHP MNTI MNSHN MNSERN}] + 0.6}]
switchrow N $ysn below VSS
foreach name {MNSERP MNSHP MNTI MNSHN MNSERN} { body $name VSS [expr {$ysn + 2.5}] }
gate MNSERP TESTB $gy
gate MNSERN TESTB $gy
foreach name {MNSHP MNTI MNSHN} { gate $name TEST [expr {$gy + 0.6}] }

set gy [expr {[ringtops {MPSERP MPSHP MPTI MPSHN MPSERN}] + 0.6}]
switchrow P $ysp above VDD
foreach name {MPSERP MPSHP MPTI MPSHN MPSERN} { body $name VDD [expr {$ysp + 2.5}] }
foreach name {MPSHP MPSHN} { gate $name TESTB $gy }
foreach name {MPSERP MPTI MPSERN} { gate $name TEST [expr {$gy + 0.6}] }

# ------------------------------------------------------------------
# Rin and Rdac1 chains: each unit end rises on metal1 to its lane

proc resend {name end lane} {
    set pads [lsort -real -index 1 [geom $name xpc]]
    set p [expr {$end eq "top" ? [lindex $pads end] : [lindex $pads 0]}]
    lassign $p x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    if {$end eq "top"} {
        rect metal1 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] [expr {$lane + 0.16}]
    } else {
        rect metal1 [expr {$x - 0.3}] [expr {$lane - 0.16}] [expr {$x + 0.3}] $y2
    }
    via1 $x $lane
    return $x
}

set bottomlanes {VSS RINP1 RINN1 RDACP1 RDACN1 RINP3 RINN3 RDACP3 RDACN3}
foreach net $toplanes { set lanex($net) {} }
foreach net $bottomlanes { set lanex($net) {} }
proc toplane {net} { global toplanes restoplanes; expr {$restoplanes + 0.7 * [lsearch $toplanes $net]} }
proc bottomlane {net} { global bottomlanes resbottomlanes; expr {$resbottomlanes + 0.7 * [lsearch $bottomlanes $net]} }

# Every chain is wired by the same loop, so both halves get the same risers and lanes
set chains {RINP {SWP SUMN} RINN {SWN SUMP} RDACP {DAC1P SUMP} RDACN {DAC1N SUMN}}
foreach {chain ends} $chains {
    lassign $ends first last
    lappend lanex($first) [resend ${chain}1 top [toplane $first]]
    lappend lanex(${chain}1) [resend ${chain}1 bottom [bottomlane ${chain}1]]
    lappend lanex(${chain}1) [resend ${chain}2 bottom [bottomlane ${chain}1]]
    lappend lanex(${chain}2) [resend ${chain}2 top [toplane ${chain}2]]
    lappend lanex(${chain}2) [resend ${chain}3 top [toplane ${chain}2]]
    lappend lanex(${chain}3) [resend ${chain}3 bottom [bottomlane ${chain}3]]
    lappend lanex(${chain}3) [resend ${chain}4 bottom [bottomlane ${chain}3]]
    lappend lanex($last) [resend ${chain}4 top [toplane $last]]
}
foreach name {RDUM1 RDUM2} {
    lappend lanex(VSS) [resend $name top [toplane VSS]]
    lappend lanex(VSSB) [resend $name bottom [bottomlane VSS]]
}
foreach net $toplanes {
    if {[string match G* $net]} {
        track VSS [toplane $net] $lanex(VSS)
    } else {
        track $net [toplane $net] $lanex($net)
    }
}
foreach net [lrange $bottomlanes 1 end] { track $net [bottomlane $net] $lanex($net) }
track VSS [bottomlane VSS] $lanex(VSSB)

# ------------------------------------------------------------------
# OTA1 rows

# output devices
set gy [expr {[ringtops {M2P M2N}] + 0.6}]
foreach name {M2P M2N} { sd $name 0 VSS $yn2; body $name VSS $yn2 }
sd M2P 1 OTAP [expr {$yn2 - 1.2}]
sd M2N 1 OTAN [expr {$yn2 + 1.2}]
gate M2P FP $gy
gate M2N FN [expr {$gy + 0.6}]

# NBIAS diode and CMFB mirror
set gy [expr {[ringtops {MNF DM1 MNCB1 MNCR1 MNCR2 MNCB2 DM2}] + 0.6}]
foreach name {MNF MNCB1 MNCR1 MNCR2 MNCB2} { sd $name 0 VSS $yn1b; body $name VSS $yn1b }
foreach name {DM1 DM2} { dummy $name }
sd MNF 1 NBIAS [expr {$yn1b - 1.0}]
gate MNF NBIAS $gy
foreach name {MNCB1 MNCB2} { sd $name 1 CMB [expr {$yn1b + 1.0}]; gate $name CMB [expr {$gy + 0.6}] }
foreach name {MNCR1 MNCR2} { sd $name 1 CMR [expr {$yn1b + 2.0}]; gate $name CMR [expr {$gy + 1.2}] }

# loads and CMFB injection
set names {MLP1 MLN1 MLN2 MLP2 MCP1 MCN1 MCN2 MCP2}
set gy [expr {[ringtops $names] + 0.6}]
foreach name $names { sd $name 0 VSS $yn1a; body $name VSS $yn1a }
foreach name {DL1 DL2} { dummy $name }
foreach name {MLP1 MLP2 MCP1 MCP2} { sd $name 1 FP [expr {$yn1a - 1.5}] }
foreach name {MLN1 MLN2 MCN1 MCN2} { sd $name 1 FN [expr {$yn1a + 1.5}] }
foreach name {MLP1 MLN1 MLN2 MLP2} { gate $name NBIAS $gy }
foreach name {MCP1 MCN1 MCN2 MCP2} { gate $name CMB [expr {$gy + 0.6}] }

# CMFB pair
set names {MCS1 MCR1 MCR2 MCS2}
set gy [expr {[ringtops $names] + 0.6}]
foreach name $names { sd $name 0 CMTAIL $yp3; body $name CMTAIL $yp3 }
foreach name {DC1 DC2} { dummy $name }
foreach name {MCS1 MCS2} { sd $name 1 CMB [expr {$yp3 - 1.5}]; gate $name SENSE $gy }
foreach name {MCR1 MCR2} { sd $name 1 CMR [expr {$yp3 + 1.5}]; gate $name VOCM [expr {$gy + 0.6}] }

# input pair: gate tracks below the lower row and above the upper row
set lower {D3 M1N4 M1P4 M1P5 M1N5 M1N6 M1P6 D4}
set upper {D1 M1P1 M1N1 M1N2 M1P2 M1P3 M1N3 D2}
set gyb [expr {[ringbottoms $lower] - 0.6}]
set gya [expr {[ringtops $upper] + 0.6}]

# The generated left ring metal stops 0.05 um short of the shared middle
# bar, so bridge it at every unit to avoid a metal1 spacing error.
set ymid [expr {[ringbottoms $upper] + 0.085}]
foreach name $upper {
    set x [ringleft $name]
    rect metal1 [expr {$x - 0.115}] [expr {$ymid - 0.2}] [expr {$x + 0.115}] [expr {$ymid + 0.2}]
}
# SUMP takes the inner gate track below and SUMN the inner one above
foreach {yrow names gp gn} [list $ypb $lower $gyb [expr {$gyb - 0.6}] $ypa $upper [expr {$gya + 0.6}] $gya] {
    foreach name $names { body $name TAIL $yrow }
    foreach name [lrange $names 1 end-1] {
        sd $name 0 TAIL $yrow
        if {[string match M1P* $name]} {
            sd $name 1 FP [expr {$yrow - 1.5}]
            gate $name SUMP $gp
        } else {
            sd $name 1 FN [expr {$yrow + 1.5}]
            gate $name SUMN $gn
        }
    }
    dummy [lindex $names 0]
    dummy [lindex $names end]
}

# Substrate taps in a ring round the input pair's well, taken to the VSS
# spine at the bottom and top bars. They sit between the gate tracks of the
# pair and those of the rows below and above it.
set pairnames [concat $lower $upper]
set tapx1 1e9
set tapx2 -1e9
foreach name $pairnames {
    lassign [geom $name box] a b c d
    set tapx1 [expr {min($tapx1, $a)}]
    set tapx2 [expr {max($tapx2, $c)}]
}
set tapx1 [expr {$tapx1 - 1.2}]
set tapx2 [expr {$tapx2 + 1.2}]
set tapy1 [expr {[ringbottoms $lower] - 1.8}]
set tapy2 [expr {[ringtops $upper] + 1.8}]
proc tapbar {x1 y1 x2 y2} {
    rect psubdiff [expr {$x1 - 0.205}] [expr {$y1 - 0.205}] [expr {$x2 + 0.205}] [expr {$y2 + 0.205}]
    rect psubdiffcont [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    rect locali [expr {$x1 - 0.165}] [expr {$y1 - 0.165}] [expr {$x2 + 0.165}] [expr {$y2 + 0.165}]
    rect viali [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    rect metal1 [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
}
tapbar $tapx1 $tapy1 $tapx2 $tapy1
tapbar $tapx1 $tapy2 $tapx2 $tapy2
tapbar $tapx1 $tapy1 $tapx1 $tapy2
tapbar $tapx2 $tapy1 $tapx2 $tapy2
set tapvia [expr {$tapx2 + 2.0}]
foreach y [list $tapy1 $tapy2] {
    rect metal1 $tapx2 [expr {$y - 0.15}] [expr {$tapvia + 0.13}] [expr {$y + 0.15}]
    via1 $tapvia $y
    track VSS $y [list $tapvia]
}

# current sources
set names {MPT MPB MPF MPC}
set gy [expr {[ringtops $names] + 0.6}]
foreach name $names { sd $name 0 VDD [expr {$yp1 - 1.5}]; body $name VDD [expr {$yp1 - 1.5}]; gate $name IB $gy }
sd MPB 1 IB [expr {$yp1 - 0.5}]
sd MPF 1 NBIAS $yp1
sd MPC 1 CMTAIL [expr {$yp1 + 0.5}]
sd MPT 1 TAIL [expr {$yp1 + 1.0}]

# output current sources
set gy [expr {[ringtops {MPOP MPON}] + 0.6}]
foreach name {MPOP MPON} { sd $name 0 VDD $yp2; body $name VDD $yp2; gate $name IB $gy }
sd MPOP 1 OTAP [expr {$yp2 - 1.0}]
sd MPON 1 OTAN [expr {$yp2 + 1.0}]

# ------------------------------------------------------------------
# OTA1 passives

# Lanes bottom up, each pair between VSS lanes, in the order of how far
# right they reach, so a riser of either half crosses the same lanes. Each
# VSS lane reaches as far as the pair above it.
set passivenets {VSS FP FN VSS ZP ZN VSS OTAP OTAN VSS OUTP OUTN VSS SENSE VSS}
proc plane {net} {
    global passivelanes passivenets
    expr {$passivelanes + 0.7 * [lsearch $passivenets $net]}
}
array set reach {}
proc lane {net y x} {
    global reach
    set reach($net) [expr {[info exists reach($net)] ? max($reach($net), $x) : $x}]
    track $net $y [list $x]
}

# Bottom plate down on metal3 at the cell's outer edge; top plate out past
# the plate on metal4
proc capbottom {name net flip} {
    lassign [geom $name box] bx1 by1 bx2 by2
    set m3bottom 1e9
    foreach r [geom $name m3] { set m3bottom [expr {min($m3bottom, [lindex $r 1])}] }
    set x [expr {$flip ? $bx2 - 1.0 : $bx1 + 1.0}]
    set y [plane $net]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$m3bottom + 0.5}]
    via2 $x $y
    lane $net $y $x
}

proc captop {name net} {
    set c [lindex [geom $name capc] 0]
    lassign $c cx1 cy1 cx2 cy2
    set m3bottom 1e9
    foreach r [geom $name m3] { set m3bottom [expr {min($m3bottom, [lindex $r 1])}] }
    set x [expr {($cx1 + $cx2) / 2.0}]
    set yv [expr {$m3bottom - 1.8}]
    set y [plane $net]
    rect metal4 [expr {$x - 0.5}] [expr {$yv - 0.3}] [expr {$x + 0.5}] [expr {$cy1 + 0.5}]
    via3 $x $yv
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] $yv
    via2 $x $y
    lane $net $y $x
}

# Nulling resistor: bottom end straight down, top end round its inner side
proc rzends {name topnet bottomnet side} {
    set pads [lsort -real -index 1 [geom $name xpc]]
    lassign [lindex $pads 0] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [plane $bottomnet]
    rect metal1 [expr {$x - 0.3}] [expr {$y - 0.16}] [expr {$x + 0.3}] $y2
    via1 $x $y
    lane $bottomnet $y $x
    lassign [lindex $pads end] x1 y1 x2 y2
    set y [plane $topnet]
    if {$side eq "right"} {
        set xr [expr {$x2 + 1.0}]
        rect metal1 $x1 $y1 [expr {$xr + 0.3}] $y2
    } else {
        set xr [expr {$x1 - 1.0}]
        rect metal1 [expr {$xr - 0.3}] $y1 $x2 $y2
    }
    rect metal1 [expr {$xr - 0.3}] [expr {$y - 0.16}] [expr {$xr + 0.3}] $y2
    via1 $xr $y
    lane $topnet $y $xr
}

# Dummy resistor: both ends joined over the body and taken down to VSS
proc dummyres {name} {
    set pads [lsort -real -index 1 [geom $name xpc]]
    lassign [lindex $pads 0] x1 y1 x2 y2
    lassign [lindex $pads end] u1 v1 u2 v2
    global passivelanes passivenets
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {$passivelanes + 0.7 * ([llength $passivenets] - 1)}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] $v2
    via1 $x $y
    lane VSS $y $x
}

capbottom CCP OTAP 0
capbottom CCN OTAN 1
captop CCP ZP
captop CCN ZN
rzends RZP ZP FP right
rzends RZN ZN FN left
captop CSP OUTP
captop CSN OUTN
capbottom CSP SENSE 0
capbottom CSN SENSE 1
foreach name {RZDL RZDR RSDL RSDR} { dummyres $name }


# Sense resistors: eight 55 um sections a side, linked end to end
proc senselink {a b end} {
    set pa [lsort -real -index 1 [geom $a xpc]]
    set pb [lsort -real -index 1 [geom $b xpc]]
    set i [expr {$end eq "top" ? "end" : 0}]
    lassign [lindex $pa $i] x1 y1 x2 y2
    lassign [lindex $pb $i] u1 v1 u2 v2
    rect metal1 [expr {min($x1, $u1)}] $y1 [expr {max($x2, $u2)}] $y2
}
foreach side {P N} {
    for {set k 1} {$k < 8} {incr k} {
        senselink RS$side$k RS$side[expr {$k + 1}] [expr {$k % 2 ? "top" : "bottom"}]
    }
}
proc senseend {name net} {
    set p [lindex [lsort -real -index 1 [geom $name xpc]] 0]
    lassign $p x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [plane $net]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] $y2
    via1 $x $y
    lane $net $y $x
}
senseend RSP1 SENSE
senseend RSN1 SENSE
senseend RSP8 OUTP
senseend RSN8 OUTN
for {set k 0} {$k < [llength $passivenets] - 1} {incr k} {
    if {[lindex $passivenets $k] eq "VSS"} {
        set above [lindex $passivenets [expr {$k + 1}]]
        set partner [lindex $passivenets [expr {$k + 2}]]
        track VSS [expr {$passivelanes + 0.7 * $k}] [list $reach($above) $reach($partner)]
    }
}

# ------------------------------------------------------------------
# C1 array: 4 x 2 units in common centroid inside a ring of dummies, rows
# listed bottom up (P: SUMN over OUTP, N: SUMP over OUTN). The array is
# mirrored about its middle column gap: N units and the right half's
# dummies are flipped, so every unit keeps its bottom plate's metal4 edge
# away from the gap it is wired in. P units take the gap on their left, N
# units the gap on their right, where the bottom plate's metal3 bus runs
# under the top plate's metal4 bus. The middle gap holds both pairs, N on
# its left half.

set pattern {
    {D D D D}
    {D N P D}
    {D P N D}
    {D P N D}
    {D N P D}
    {D D D D}
}
set rows [llength $pattern]
set cols [llength [lindex $pattern 0]]
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $cols} {incr c} {
        set kind [lindex $pattern $r $c]
        set flip [expr {$kind eq "N" || ($kind eq "D" && 2 * $c >= $cols)}]
        set name C1_${r}_$c
        set x [expr {$arrayx + $c * $pitchx + ($flip ? $ux2 : -$ux1)}]
        place $name $c1unit $x [expr {$arrayy + $r * $pitchy - $uy1}] $flip
        set kindof($r,$c) $kind
        set flipof($r,$c) $flip
    }
}
proc unitcentre {r c} {
    global at
    lassign [geom C1_${r}_$c box] a b cc d
    return [list [expr {($a + $cc) / 2.0}] [expr {($b + $d) / 2.0}]]
}
proc colgap {g} { global arrayx pitchx gapx; expr {$arrayx + ($g + 1) * $pitchx - $gapx / 2.0} }

# bus pairs in each column gap: {x bottom-net top-net}
set buses {}
for {set g 0} {$g < $cols - 1} {incr g} {
    set left 0
    set right 0
    for {set r 0} {$r < $rows} {incr r} {
        if {$kindof($r,$g) eq "N"} { set left 1 }
        if {$kindof($r,[expr {$g + 1}]) eq "P"} { set right 1 }
    }
    set xg [colgap $g]
    set offset [expr {$left && $right ? 1.2 : 0.0}]
    if {$left} { lappend buses [list [expr {$xg - $offset}] OUTN SUMP] }
    if {$right} { lappend buses [list [expr {$xg + $offset}] OUTP SUMN] }
    set busx($g,N) [expr {$xg - $offset}]
    set busx($g,P) [expr {$xg + $offset}]
}

set lanes(VSS) [expr {$arrayy - 2.0}]
set lanes(OUTN) [expr {$arrayy - 3.0}]
set lanes(OUTP) [expr {$arrayy - 4.0}]
set lanes(VSS2) [expr {$arrayy - 5.0}]
set lanes(SUMN) [expr {$arrayy - 6.0}]
set lanes(SUMP) [expr {$arrayy - 7.0}]
set lanes(VSS3) [expr {$arrayy - 8.0}]

set bustop -1e9
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $cols} {incr c} {
        set name C1_${r}_$c
        lassign [geom $name capc] cap
        lassign $cap cx1 cy1 cx2 cy2
        lassign [geom $name box] bx1 by1 bx2 by2
        lassign [unitcentre $r $c] xc yc
        set kind $kindof($r,$c)
        if {$kind eq "D"} {
            # dummy: top plate tied to the bottom plate's metal4 edge
            if {$flipof($r,$c)} {
                rect metal4 [expr {$bx1 + 0.2}] [expr {$yc - 2.0}] [expr {$cx1 + 0.5}] [expr {$yc + 2.0}]
            } else {
                rect metal4 [expr {$cx2 - 0.5}] [expr {$yc - 2.0}] [expr {$bx2 - 0.2}] [expr {$yc + 2.0}]
            }
            continue
        }
        set xb [expr {$kind eq "P" ? $busx([expr {$c - 1}],P) : $busx($c,N)}]
        if {$xb < $xc} {
            rect metal3 [expr {$xb - 0.5}] [expr {$yc - 1.5}] [expr {$bx1 + 2.0}] [expr {$yc + 1.5}]
            rect metal4 [expr {$xb - 0.5}] [expr {$yc - 1.5}] [expr {($cx1 + $cx2) / 2.0}] [expr {$yc + 1.5}]
        } else {
            rect metal3 [expr {$bx2 - 2.0}] [expr {$yc - 1.5}] [expr {$xb + 0.5}] [expr {$yc + 1.5}]
            rect metal4 [expr {($cx1 + $cx2) / 2.0}] [expr {$yc - 1.5}] [expr {$xb + 0.5}] [expr {$yc + 1.5}]
        }
        set bustop [expr {max($bustop, $yc + 2.0)}]
    }
}

# Every bus pair runs from the top active row down to its lanes: the
# bottom plate's metal3 stops at its OUT lane, the top plate's metal4 goes
# on to its SUM lane
foreach bus $buses {
    lassign $bus x bottom top
    rect metal3 [expr {$x - 0.5}] [expr {$lanes($bottom) - 0.3}] [expr {$x + 0.5}] $bustop
    via2 $x $lanes($bottom)
    track $bottom $lanes($bottom) [list $x]
    rect metal4 [expr {$x - 0.5}] [expr {$lanes($top) - 0.3}] [expr {$x + 0.5}] $bustop
    via3 $x $lanes($top)
    via2 $x $lanes($top)
    track $top $lanes($top) [list $x]
}
set arrayright [lindex [geom C1_0_[expr {$cols - 1}] box] 2]
foreach lane {VSS2 VSS3} { track VSS $lanes($lane) [list $arrayright] }

# Dummies to VSS: the outer columns chain down on metal3, the bottom row
# drops to a lane under the array and the top row links across the gaps,
# above the ends of the column buses
set dummyx {}
for {set r 0} {$r < $rows} {incr r} {
    foreach c [list 0 [expr {$cols - 1}]] {
        lassign [unitcentre $r $c] xc yc
        if {$r < $rows - 1} {
            rect metal3 [expr {$xc - 1.0}] $yc [expr {$xc + 1.0}] [expr {$yc + $pitchy}]
        }
    }
}
for {set c 0} {$c < $cols} {incr c} {
    lassign [unitcentre 0 $c] xc yc
    rect metal3 [expr {$xc - 1.0}] [expr {$lanes(VSS) - 0.3}] [expr {$xc + 1.0}] $yc
    via2 $xc $lanes(VSS)
    lappend dummyx $xc
    if {$c < $cols - 1} {
        lassign [unitcentre [expr {$rows - 1}] $c] xc yc
        rect metal3 $xc [expr {$yc - 1.0}] [expr {$xc + $pitchx}] [expr {$yc + 1.0}]
    }
}
track VSS $lanes(VSS) $dummyx

# ------------------------------------------------------------------
# Spines and ports

drawtracks $pairs
foreach {p n} $pairs {
    spine $p $n
    spine $n $p
}
foreach net $nets {
    if {[lsearch -exact $pairs $net] < 0} { spine $net }
}

# Shield spines run the height of the field and meet a VSS strap at the
# top resistor lane, which no other net crosses the field at
set shieldbottom 1e9
set shieldtop -1e9
foreach net $nets {
    set shieldbottom [expr {min($shieldbottom, [tcl::mathfunc::min {*}$taps_on($net)])}]
    set shieldtop [expr {max($shieldtop, [tcl::mathfunc::max {*}$taps_on($net)])}]
}
set strapy [toplane VSS]
rect metal2 [expr {$spinex(VSS) - 0.2}] [expr {$strapy - 0.13}] [expr {[lindex $shieldx end] + 0.2}] [expr {$strapy + 0.13}]
foreach x $shieldx {
    rect metal3 [expr {$x - 0.25}] [expr {$shieldbottom - 0.3}] [expr {$x + 0.25}] [expr {$shieldtop + 0.3}]
    via2 $x $strapy
}
puts "layout: [llength $nets] spines and [llength $shieldx] shields drawn"

# Shields to VSS for the virtual grounds: metal4 over their two spines,
# joined to the shield spines either side, and metal5 over the whole C1
# array, taken down to the top VSS lane left of it
set left [expr {$spinex(SUMP) - 1.0}]
set right [expr {$spinex(SUMN) + 1.0}]
set y1 [expr {min([tcl::mathfunc::min {*}$taps_on(SUMP)], [tcl::mathfunc::min {*}$taps_on(SUMN)])}]
set y2 [expr {max([tcl::mathfunc::max {*}$taps_on(SUMP)], [tcl::mathfunc::max {*}$taps_on(SUMN)])}]
rect metal4 [expr {$left - 0.3}] [expr {$y1 - 0.3}] [expr {$right + 0.3}] [expr {$y2 + 0.3}]
for {set y $y1} {$y <= $y2} {set y [expr {$y + 20.0}]} {
    via3 $left $y
    via3 $right $y
}

proc via4 {x y} {
    rect metal4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    rect metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect via4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
}
lassign [geom C1_0_0 box] a b c d
lassign [geom C1_[expr {$rows - 1}]_[expr {$cols - 1}] box] e f g h
set xs [expr {$arrayx - 4.0}]
via2 $xs $lanes(VSS)
via3 $xs $lanes(VSS)
via4 $xs $lanes(VSS)
rect metal5 [expr {$xs - 0.8}] [expr {$lanes(VSS) - 0.8}] [expr {$g + 1.0}] [expr {$h + 1.0}]

set port 1
foreach net {VDD VSS INP INN DAC1P DAC1N OUTP OUTN VOCM VCM TEST IB OTAP OTAN SUMP SUMN} {
    set x $spinex($net)
    set y [tcl::mathfunc::max {*}$taps_on($net)]
    box [um [expr {$x - 0.25}]] [um [expr {$y + 0.1}]] [um [expr {$x + 0.25}]] [um [expr {$y + 0.3}]]
    label $net c metal3
    port make $port
    incr port
}

# ------------------------------------------------------------------
# Save

select top cell
lassign [box size] width height
puts [format "layout: core %.1f x %.1f um" [expr {$width * 0.005}] [expr {$height * 0.005}]]
writeall force
gds write integrator1.gds
cd $here
quit -noprompt
