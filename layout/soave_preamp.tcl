# Layout of soave_preamp (cells/soave_preamp.spice), drawn from the kit's device generators and wired by hand.
# Run from the project's root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
# layout/soave_preamp.tcl. It writes build/layout/: the .mag of the top cell and of each generated device, and
# soave_preamp.gds.
#
# Wiring layers: metal1 on the devices, metal2 across them (horizontal), metal3 along the cell (vertical), metal4
# on the MIM top plates. Coordinates are in um; the pair's centre is the origin.

# start from an empty folder, since load would read an old soave_preamp.mag and draw over it
file delete -force build/layout
file mkdir build/layout
cd build/layout
snap internal
load soave_preamp -force
box values 0 0 0 0

# ---------------------------------------------------------------------------------------------------------------
# drawing helpers

proc u {x} { return [expr {int(round($x * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

# a via of the given centre and size, with each metal grown past it by its enclosure in both directions
proc via {kind x y w h} {
    set x1 [expr {$x - $w / 2.0}]; set x2 [expr {$x + $w / 2.0}]
    set y1 [expr {$y - $h / 2.0}]; set y2 [expr {$y + $h / 2.0}]
    switch $kind {
        1 { set below metal1; set above metal2; set grow 0.04; set cut via1 }
        2 { set below metal2; set above metal3; set grow 0.05; set cut via2 }
        3 { set below metal3; set above metal4; set grow 0.04; set cut via3 }
    }
    rect $below [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    rect $above [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    rect $cut $x1 $y1 $x2 $y2
}

proc vwire {layer x half y1 y2} { rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 }

# ---------------------------------------------------------------------------------------------------------------
# generated MOS rows
#
# A generated device of nf fingers has nf + 1 diffusion strips, each under a 0.23 um metal1 strip, and a gate
# contact with a metal1 pad at each end of each finger; nothing is wired. Finger pitch is L + 0.29 um. The
# placed cell's fixed box is centred on the device, and the guard ring runs along its edge.

array set dev {}

# places a device with its fixed box's lower left corner at (x, y); records its centre, pitch and sizes
proc mos {model name x y w l nf args} {
    box values [u $x] [u $y] [u $x] [u $y]
    magic::gencell sky130::$model $name w $w l $l nf $nf guard 1 {*}$args
    select cell $name
    set b [box values]
    select clear
    global dev
    set cx [expr {([lindex $b 0] + [lindex $b 2]) / 400.0}]
    set cy [expr {([lindex $b 1] + [lindex $b 3]) / 400.0}]
    set dev($name) [list $cx $cy $w $l $nf [expr {$l + 0.29}] {*}[mos_size $model $w $l $nf]]
    return $dev($name)
}

proc d {name key} {
    global dev
    set i [lsearch {cx cy w l nf p bw bh} $key]
    return [lindex $dev($name) $i]
}

proc strip_x {name s} { expr {[d $name cx] + ($s - [d $name nf] / 2.0) * [d $name p]} }
proc gate_x {name g} { expr {[d $name cx] + ($g - ([d $name nf] - 1) / 2.0) * [d $name p]} }

# via from diffusion strip s up to a metal2 bus that covers y1..y2 across the device
proc strip_via {name s y1 y2} {
    set x [strip_x $name $s]
    rect metal1 [expr {$x - 0.17}] [expr {$y1 + 0.1}] [expr {$x + 0.17}] [expr {$y2 - 0.1}]
    rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.15}] [expr {$x + 0.13}] [expr {$y2 - 0.15}]
}

# metal1 from the gate pad at one end (side 1 top, -1 bottom) out to yend
proc gate_ext {name g side yend} {
    set x [gate_x $name $g]
    set half [expr {[d $name l] / 2.0 - 0.02}]
    set y0 [expr {[d $name cy] + $side * ([d $name w] / 2.0 + 0.22)}]
    rect metal1 [expr {$x - $half}] $y0 [expr {$x + $half}] $yend
}
# via from a gate's metal1, drawn out by gate_ext, up to a metal2 bus at y1..y2
proc gate_via {name g y1 y2} {
    set x [gate_x $name $g]
    set half [expr {min(0.5, [d $name l] / 2.0 - 0.07)}]
    rect via1 [expr {$x - $half}] [expr {$y1 + 0.15}] [expr {$x + $half}] [expr {$y2 - 0.15}]
}

# a dummy's gate tied to the outer strip s beside it, through metal1 at the gate's end (side 1 top, -1 bottom)
proc dummy_tie {name g s side} {
    set xs [strip_x $name $s]
    set xg [gate_x $name $g]
    set cy [d $name cy]
    set edge [expr {[d $name w] / 2.0}]
    rect metal1 [expr {$xs - 0.115}] [expr {$cy + $side * ($edge - 0.1)}] [expr {$xs + 0.115}] [expr {$cy + $side * ($edge + 0.435)}]
    rect metal1 [expr {$xs - 0.115}] [expr {$cy + $side * ($edge + 0.16)}] $xg [expr {$cy + $side * ($edge + 0.435)}]
}

# via from the guard ring's metal1 on the left (-1) or right (1) side up to a metal2 bus at y1..y2
proc ring_via {name side y1 y2} {
    set x [expr {[d $name cx] + $side * [d $name bw] / 2.0}]
    rect metal1 [expr {$x - 0.17}] [expr {$y1 + 0.1}] [expr {$x + 0.17}] [expr {$y2 - 0.1}]
    rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.15}] [expr {$x + 0.13}] [expr {$y2 - 0.15}]
}

# a metal2 bus over y1..y2 from x1 to x2
proc bus {y1 y2 x1 x2} { rect metal2 $x1 $y1 $x2 $y2 }

# fixed box of a generated MOS, width and height
proc mos_size {model w l nf} {
    set edge [expr {[string match *pfet* $model] ? 0.83 : 0.785}]
    return [list [expr {$nf * ($l + 0.29) + 1.14}] [expr {$w + 2 * $edge}]]
}

# A row of generated devices, abutting at their fixed boxes so that neighbours share one side of their guard
# rings, left to right from x0 with their bottom at y0. Each segment is a string with one letter a finger: X a
# dummy, any other letter the device it belongs to. Returns the segments' names.
array set roles {}
proc mos_row {model prefix x0 y0 w l segments} {
    global roles
    set names {}
    set x $x0
    set i 0
    foreach seg $segments {
        set name $prefix$i
        set nf [string length $seg]
        mos $model $name $x $y0 $w $l $nf viagl 100 viagr 100
        set roles($name) $seg
        lappend names $name
        set x [expr {$x + [lindex [mos_size $model $w $l $nf] 0]}]
        incr i
    }
    return $names
}

# Wires one segment. Strips alternate source and drain from the source end of its active fingers (anchor left or
# right); a dummy's outer strip takes the net of the strip beside it, and its gate is tied to the outer strip at
# side tie, so that the dummy is shorted. drains and gates map each device letter to its drain net and to its gate
# net and side (1 above, -1 below); band(NET,ROW) gives each net's bus.
proc wire_seg {name row source drains gates {anchor left} {tie 1}} {
    global roles band
    set seg $roles($name)
    set nf [string length $seg]
    regexp -indices {[^X]} $seg where
    set fa [lindex $where 0]
    set la [expr {$nf - 1 - [lindex [regexp -inline -indices {[^X]} [string reverse $seg]] 0 0]}]
    for {set s 0} {$s <= $nf} {incr s} {
        set t [expr {min(max($s, $fa), $la + 1)}]
        set k [expr {$anchor eq "left" ? $t - $fa : $la + 1 - $t}]
        if {$k % 2 == 0} {
            set net $source
        } else {
            set net [dict get $drains [string index $seg [expr {max($t - 1, $fa)}]]]
        }
        strip_via $name $s {*}$band($net,$row)
    }
    for {set g 0} {$g < $nf} {incr g} {
        set role [string index $seg $g]
        if {$role eq "X"} {
            dummy_tie $name $g [expr {$g < $fa ? $g : $g + 1}] $tie
            continue
        }
        lassign [dict get $gates $role] net side
        lassign $band($net,$row) y1 y2
        gate_ext $name $g $side [expr {$side > 0 ? $y2 + 0.1 : $y1 - 0.1}]
        gate_via $name $g $y1 $y2
    }
}

# via from each side of each segment's guard ring (metal1) up to the bus of net
proc tie_rings {names row net} {
    global band
    foreach name $names { ring_via $name -1 {*}$band($net,$row) }
    ring_via [lindex $names end] 1 {*}$band($net,$row)
}

# ---------------------------------------------------------------------------------------------------------------
# input pair: two rows of 80 fingers of 40 by 1.5 um and a dummy at each end of each row. A is XINN (gate VIN,
# drain OUTN), B is XINP (gate VREF, drain OUTP). Segments of 10 fingers, so that no diffusion lies more than
# about 10 um from a tap of the rings (LU.3 asks for less than 15 um); AABBBBAA over BBAAAABB, so that both devices share one
# centroid in x and in y. The rings (n tap) and the n-well between the rows are TAIL.

set A10 [string repeat A 10]
set B10 [string repeat B 10]
set pseg(PAIR1_) [list X$A10 $A10 $B10 $B10 $B10 $B10 $A10 ${A10}X]
set pseg(PAIR2_) [list X$B10 $B10 $A10 $A10 $A10 $A10 $B10 ${B10}X]
set pw 0
foreach seg $pseg(PAIR1_) { set pw [expr {$pw + [lindex [mos_size pfet 40 1.5 [string length $seg]] 0]}] }
set pbh [lindex [mos_size pfet 40 1.5 10] 1]
set pgap 4.0
set ybase(PAIR1_) [expr {$pgap / 2}]
set ybase(PAIR2_) [expr {-$pgap / 2 - $pbh}]
foreach row {PAIR1_ PAIR2_} {
    set names($row) [mos_row sky130_fd_pr__pfet_01v8_lvt $row [expr {-$pw / 2}] $ybase($row) 40 1.5 $pseg($row)]
    set cy [expr {$ybase($row) + $pbh / 2}]
    set top [expr {$cy + $pbh / 2}]
    set bot [expr {$cy - $pbh / 2}]
    set band(OUTN,$row) [list [expr {$cy + 9}] [expr {$cy + 11}]]
    set band(TAIL,$row) [list [expr {$cy - 1}] [expr {$cy + 1}]]
    set band(OUTP,$row) [list [expr {$cy - 11}] [expr {$cy - 9}]]
    set band(VIN,$row) [list [expr {$top + 0.4}] [expr {$top + 1.6}]]
    set band(VREF,$row) [list [expr {$bot - 1.6}] [expr {$bot - 0.4}]]
    bus {*}$band(TAIL,$row) [expr {-$pw / 2 - 0.5}] [expr {$pw / 2 + 0.5}]
    foreach net {OUTN OUTP VIN VREF} { bus {*}$band($net,$row) [expr {-$pw / 2 + 0.5}] [expr {$pw / 2 - 0.5}] }
    foreach name $names($row) {
        wire_seg $name $row TAIL {A OUTN B OUTP} {A {VIN 1} B {VREF -1}}
    }
    tie_rings $names($row) $row TAIL
}
# one well over both rows
rect nwell [expr {-$pw / 2 - 0.265}] [expr {-$pgap / 2 - 0.3}] [expr {$pw / 2 + 0.265}] [expr {$pgap / 2 + 0.3}]

# ---------------------------------------------------------------------------------------------------------------
# tail: 16 units of 20 by 2 um (XTAIL1 to XTAIL16), eight in a row above the pair and eight below it, each row
# centred on the pair with a dummy at each end. Sources and rings VDDA, drains TAIL, gates VBT on a bus on the
# side away from the pair.

set tseg [list X[string repeat T 8]X]
lassign [mos_size pfet 20 2 10] tbw tbh
set tgap 3.84
set ybase(TAILT_) [expr {$pgap / 2 + $pbh + $tgap}]
set ybase(TAILB_) [expr {-$pgap / 2 - $pbh - $tgap - $tbh}]
foreach row {TAILT_ TAILB_} side {1 -1} {
    set names($row) [mos_row sky130_fd_pr__pfet_01v8 $row [expr {-$tbw / 2}] $ybase($row) 20 2 $tseg]
    set cy [expr {$ybase($row) + $tbh / 2}]
    set band(VDDA,$row) [list [expr {$cy + $side * 3}] [expr {$cy + $side * 6}]]
    set band(TAIL,$row) [list [expr {$cy - $side * 6}] [expr {$cy - $side * 3}]]
    if {$side > 0} {
        set band(VBT,$row) [list [expr {$cy + $tbh / 2 + 0.4}] [expr {$cy + $tbh / 2 + 1.6}]]
    } else {
        set band(VBT,$row) [list [expr {$cy - $tbh / 2 - 1.6}] [expr {$cy - $tbh / 2 - 0.4}]]
    }
    foreach net {VDDA TAIL VBT} {
        set band($net,$row) [lsort -real $band($net,$row)]
    }
    bus {*}$band(TAIL,$row) [expr {-$tbw / 2 + 0.5}] [expr {$tbw / 2 - 0.5}]
    wire_seg [lindex $names($row) 0] $row VDDA {T TAIL} [list T [list VBT $side]] left [expr {-$side}]
    tie_rings $names($row) $row VDDA
}

# ---------------------------------------------------------------------------------------------------------------
# vertical lines on metal3, with a via down to each bus that they meet (a list of {y1 y2})

proc vline {x half y1 y2 buses} {
    vwire metal3 $x $half $y1 $y2
    foreach b $buses {
        lassign $b b1 b2
        via 2 $x [expr {($b1 + $b2) / 2.0}] [expr {2 * $half - 0.2}] [expr {$b2 - $b1 - 0.3}]
    }
}
proc span {bands} {
    set all [concat {*}$bands]
    return [list [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all]]
}
proc vnet {x half bands} { vline $x $half {*}[span $bands] $bands }

# trunks on the left: VBT and VDDA
set xvbt -82.0
set xvdda -86.0
foreach row {TAILT_ TAILB_} {
    bus {*}$band(VDDA,$row) [expr {$xvdda - 1.0}] [expr {$tbw / 2 + 0.5}]
    bus {*}$band(VBT,$row) [expr {$xvbt - 0.8}] [expr {$tbw / 2 - 0.5}]
}

# TAIL: four lines from the upper tail row through both pair rows to the lower one
foreach x {-10 -6 6 10} {
    vnet $x 0.6 [list $band(TAIL,TAILT_) $band(TAIL,PAIR1_) $band(TAIL,PAIR2_) $band(TAIL,TAILB_)]
}
# the gate buses of the two rows
vnet -60 0.6 [list $band(VIN,PAIR1_) $band(VIN,PAIR2_)]
vnet 60 0.6 [list $band(VREF,PAIR1_) $band(VREF,PAIR2_)]

# ---------------------------------------------------------------------------------------------------------------
# output capacitors: two columns of four MIM units of 22.35 by 22.35 um right of the pair, OUTP's column inner;
# the top plates (metal4) of a column are joined, and all bottom plates (metal3) are one VSSA plate

set mw 24.21
set mh 22.75
set mgap 1.5
set xcap(P) 84.0
set xcap(N) [expr {84.0 + $mw + 2.0}]
set ycap -44.0
set ytop [expr {$ycap + 4 * $mh + 3 * $mgap}]
foreach side {P N} {
    for {set k 1} {$k <= 4} {incr k} {
        set y [expr {$ycap + ($k - 1) * ($mh + $mgap)}]
        box values [u $xcap($side)] [u $y] [u $xcap($side)] [u $y]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCLOAD$side$k w 22.35 l 22.35
        set cx [expr {$xcap($side) + $mw / 2}]
        if {$k < 4} {
            rect metal4 [expr {$cx - 8}] [expr {$y + $mh / 2 + 10.9}] [expr {$cx + 6}] [expr {$y + $mh + $mgap + $mh / 2 - 10.9}]
        }
    }
}
rect metal3 $xcap(P) $ycap [expr {$xcap(N) + $mw}] $ytop

# routes from the pair's output lines to the columns, under them
set band(OUTN,CAP) {-47.9 -46.9}
set band(OUTP,CAP) {-50.4 -49.4}
set xoutn2 28.0
set xoutp2 -28.0
set xoutn -1.665
set xoutp 1.665
foreach side {P N} x0 [list $xoutp $xoutn2] {
    set cx [expr {$xcap($side) + $mw / 2}]
    lassign $band(OUT$side,CAP) y1 y2
    set yc [expr {($y1 + $y2) / 2}]
    bus $y1 $y2 [expr {$x0 - 0.7}] [expr {$cx + 0.7}]
    rect metal4 [expr {$cx - 1}] [expr {$yc - 0.6}] [expr {$cx + 1}] [expr {$ycap + $mh / 2 - 10.9}]
    via 3 $cx $yc 1.2 0.6
    via 2 $cx $yc 1.2 0.6
}

# ---------------------------------------------------------------------------------------------------------------
# current sinks: XSINKP and XSINKN, 14 fingers of 8 by 4 um each, in two rows of two segments of seven fingers,
# P N over N P, with a dummy at the outer end of each segment, shorted to its source; the rows stand 1 um apart,
# since rings that abut across a row's length clash at their corners. Sources SRCP and SRCN, drains OUTP and OUTN,
# gates VSINK on a bus above the upper row and below the lower one. Rings (p tap) VSSA, tied at the rows' ends.

set P7 [string repeat P 7]
set N7 [string repeat N 7]
set sseg(SINK1_) [list X$P7 ${N7}X]
set sseg(SINK2_) [list X$N7 ${P7}X]
lassign [mos_size nfet 8 4 8] sbw sbh
set stop -75.0
set ybase(SINK1_) [expr {$stop - $sbh}]
set ybase(SINK2_) [expr {$stop - 2 * $sbh - 1.0}]
foreach row {SINK1_ SINK2_} side {1 -1} {
    set names($row) [mos_row sky130_fd_pr__nfet_01v8 $row [expr {-$sbw}] $ybase($row) 8 4 $sseg($row)]
    set cy [expr {$ybase($row) + $sbh / 2}]
    foreach net {OUTP OUTN SRCP SRCN} lo {2.2 0.6 -1.9 -3.5} {
        set band($net,$row) [list [expr {$cy + $lo}] [expr {$cy + $lo + 1.3}]]
        bus {*}$band($net,$row) [expr {[strip_x [lindex $names($row) 0] 0] - 0.2}] [expr {[strip_x [lindex $names($row) 1] 8] + 0.2}]
    }
    if {$side > 0} {
        set band(VSINK,$row) [list [expr {$cy + $sbh / 2 + 0.4}] [expr {$cy + $sbh / 2 + 1.6}]]
    } else {
        set band(VSINK,$row) [list [expr {$cy - $sbh / 2 - 1.6}] [expr {$cy - $sbh / 2 - 0.4}]]
    }
    set band(VSSA,$row) $band(SRCN,$row)
    lassign $names($row) left right
    set gates [list P [list VSINK $side] N [list VSINK $side]]
    wire_seg $left $row [expr {$row eq "SINK1_" ? "SRCP" : "SRCN"}] {P OUTP N OUTN} $gates left [expr {-$side}]
    wire_seg $right $row [expr {$row eq "SINK1_" ? "SRCN" : "SRCP"}] {P OUTP N OUTN} $gates right [expr {-$side}]
    ring_via $left -1 {*}$band(VSSA,$row)
    ring_via $right 1 {*}$band(VSSA,$row)
    bus {*}$band(VSSA,$row) -40.6 [expr {-$sbw + 0.17}]
    bus {*}$band(VSSA,$row) [expr {$sbw - 0.17}] 40.6
}
# the upper gate bus runs left to the sink feed
bus {*}$band(VSINK,SINK1_) -96.0 [expr {$sbw - 0.5}]
bus {*}$band(VSINK,SINK2_) [expr {-$sbw + 0.5}] [expr {$sbw - 0.5}]

# sink diode XSDIODE, 5 fingers and a dummy at each end, drains and gates VSINK, sources SRCD; and the power-down
# pull-down XPDSINK left of it, its source tied to its ring and that ring to the diode's, its drain on the VSINK bus
lassign [mos_size nfet 8 4 7] dbw dbh
set dtop -97.0
set xd 4.0
set xvsink 6.0
set names(SD_) [mos_row sky130_fd_pr__nfet_01v8 SD_ $xd [expr {$dtop - $dbh}] 8 4 [list X[string repeat D 5]X]]
set cy [expr {$dtop - $dbh / 2}]
set band(VSINK,SD_) [list [expr {$cy + 0.8}] [expr {$cy + 3.3}]]
set band(SRCD,SD_) [list [expr {$cy - 3.3}] [expr {$cy - 0.8}]]
set band(VSINKG,SD_) [list [expr {$cy - $dbh / 2 - 1.6}] [expr {$cy - $dbh / 2 - 0.4}]]
set sd [lindex $names(SD_) 0]
bus {*}$band(SRCD,SD_) [expr {[strip_x $sd 0] - 0.2}] [expr {[strip_x $sd 7] + 0.2}]
bus {*}$band(VSINKG,SD_) [expr {$xvsink - 0.8}] [expr {[gate_x $sd 5] + 1.5}]
wire_seg $sd SD_ SRCD {D VSINK} {D {VSINKG -1}} left 1
ring_via $sd 1 {*}$band(SRCD,SD_)
bus {*}$band(SRCD,SD_) [expr {$xd + $dbw - 0.17}] 40.6

lassign [mos_size nfet 1 0.5 1] kbw kbh
set kcy [expr {$cy + 2.05}]
set xk [expr {$xd - 0.6 - $kbw}]
mos sky130_fd_pr__nfet_01v8 XPDSINK $xk [expr {$kcy - $kbh / 2}] 1 0.5 1 viagl 100 viagr 100
rect metal1 [expr {$xk - 0.115}] [expr {$kcy - 0.3}] [strip_x XPDSINK 0] [expr {$kcy + 0.3}]
rect metal1 [expr {$xk + $kbw}] [expr {$kcy - 0.3}] [expr {$xd + 0.115}] [expr {$kcy + 0.3}]
strip_via XPDSINK 1 [expr {$kcy - 0.45}] [expr {$kcy + 0.45}]
bus {*}$band(VSINK,SD_) [expr {[strip_x XPDSINK 1] - 0.2}] [expr {[strip_x $sd 7] + 0.2}]
set band(ENB,PD) [list [expr {$kcy - $kbh / 2 - 1.6}] [expr {$kcy - $kbh / 2 - 0.4}]]
gate_ext XPDSINK 0 -1 [expr {[lindex $band(ENB,PD) 0] - 0.1}]
gate_via XPDSINK 0 {*}$band(ENB,PD)
bus {*}$band(ENB,PD) [expr {[gate_x XPDSINK 0] - 0.6}] [expr {[gate_x XPDSINK 0] + 0.6}]

# ---------------------------------------------------------------------------------------------------------------
# generated poly resistors: nx bars side by side, with a metal1 head at each end of each bar

proc res {model name x y l nx} {
    box values [u $x] [u $y] [u $x] [u $y]
    magic::gencell sky130::$model $name l $l nx $nx guard 1 viagl 100 viagr 100
    global dev
    set pitch [expr {[string match *2p85 $model] ? 3.33 : 1.89}]
    set half [expr {[string match *2p85 $model] ? 1.405 : 0.655}]
    set bw [expr {$nx * $pitch + 0.65}]
    set bh [expr {$l + 5.29}]
    set dev($name) [list [expr {$x + $bw / 2}] [expr {$y + $bh / 2}] $l $nx $pitch $half $bw $bh]
}
proc r {name key} {
    global dev
    return [lindex $dev($name) [lsearch {cx cy l nx pitch half bw bh} $key]]
}
proc bar_x {name i} { expr {[r $name cx] + ($i - ([r $name nx] - 1) / 2.0) * [r $name pitch]} }
proc head_y {name side} { expr {[r $name cy] + $side * ([r $name l] / 2.0 + 0.9975)} }

# a stacked via from a head (metal1) up to metal2 and metal3, or to metal2 alone with up 2
proc head_via {name i side {up 3}} {
    set x [bar_x $name $i]
    set y [head_y $name $side]
    via 1 $x $y 0.8 1.0
    if {$up == 3} { via 2 $x $y 0.8 1.0 }
}

# an array with a dummy bar at each end: the dummies' top heads tied to the ring's sides, all bottom heads and
# the ring joined by a metal1 bar, which is VSSA
proc res_array {name} {
    set n [r $name nx]
    set yt [head_y $name 1]
    set x1 [expr {[r $name cx] - [r $name bw] / 2}]
    set x2 [expr {[r $name cx] + [r $name bw] / 2}]
    rect metal1 [expr {$x1 - 0.115}] [expr {$yt - 0.9}] [expr {[bar_x $name 0] - 1.0}] [expr {$yt + 0.9}]
    rect metal1 [expr {[bar_x $name [expr {$n - 1}]] + 1.0}] [expr {$yt - 0.9}] [expr {$x2 + 0.115}] [expr {$yt + 0.9}]
    set yb [head_y $name -1]
    rect metal1 [expr {$x1 - 0.115}] [expr {$yb - 0.9}] [expr {$x2 + 0.115}] [expr {$yb + 0.9}]
}

set rtop -110.0
# loads: D XRLN XRLP D, under the two output lines
res sky130_fd_pr__res_high_po_2p85 RL -6.985 [expr {$rtop - 28.2 - 5.29}] 28.2 4
res_array RL
head_via RL 1 1
head_via RL 2 1
# degeneration: D XRSN XRSP D
res sky130_fd_pr__res_high_po_2p85 RS -26.985 [expr {$rtop - 13.6 - 5.29}] 13.6 4
res_array RS
head_via RS 1 1
head_via RS 2 1
# sink diode's degeneration: D XRSD D
res sky130_fd_pr__res_high_po_2p85 RSD 14.68 [expr {$rtop - 37.3 - 5.29}] 37.3 3
res_array RSD
head_via RSD 1 1
# VSSA rail along the bottom, and a line down to it from each array's bottom bar
set band(VSSA,RAIL) {-162.0 -159.0}
bus {*}$band(VSSA,RAIL) -100.0 [expr {$xcap(N) + $mw}]
foreach name {RL RS RSD} {
    set x [r $name cx]
    set y [head_y $name -1]
    via 1 $x $y 1.0 1.0
    via 2 $x $y 1.0 1.0
    vline $x 0.6 -161.0 $y [list $band(VSSA,RAIL)]
}

# ---------------------------------------------------------------------------------------------------------------
# lines along the cell

# outputs: one line of each net near the centre, from the upper pair row to the load heads, and one further out
foreach net {OUTN OUTP} x [list $xoutn $xoutp] {
    set bands [list $band($net,PAIR1_) $band($net,PAIR2_) $band($net,SINK1_) $band($net,SINK2_)]
    if {$net eq "OUTP"} { lappend bands $band(OUTP,CAP) }
    vline $x 0.6 [head_y RL 1] [lindex $band($net,PAIR1_) 1] $bands
}
vnet $xoutn2 0.6 [list $band(OUTN,PAIR1_) $band(OUTN,PAIR2_) $band(OUTN,SINK1_) $band(OUTN,SINK2_) $band(OUTN,CAP)]
vnet $xoutp2 0.6 [list $band(OUTP,PAIR1_) $band(OUTP,PAIR2_) $band(OUTP,SINK1_) $band(OUTP,SINK2_)]
# sink sources to their degeneration
foreach net {SRCN SRCP} i {1 2} {
    vline [bar_x RS $i] 0.6 [head_y RS 1] [lindex $band($net,SINK1_) 1] [list $band($net,SINK1_) $band($net,SINK2_)]
}
vline [bar_x RSD 1] 0.6 [head_y RSD 1] [lindex $band(SRCD,SD_) 1] [list $band(SRCD,SD_)]
# VSINK: both sink gate buses and the diode
vnet $xvsink 0.6 [list $band(VSINK,SINK1_) $band(VSINK,SINK2_) $band(VSINK,SD_) $band(VSINKG,SD_)]
# VSSA from the sink rings and the MIM plate
vline -40.0 0.6 -161.0 [lindex $band(VSSA,SINK1_) 1] [list $band(VSSA,SINK1_) $band(VSSA,SINK2_) $band(VSSA,RAIL)]
vline 40.0 0.6 -161.0 [lindex $band(VSSA,SINK1_) 1] [list $band(VSSA,SINK1_) $band(VSSA,SINK2_) $band(SRCD,SD_) $band(VSSA,RAIL)]
rect metal3 [expr {$xcap(N) + $mw - 4.0}] -161.5 [expr {$xcap(N) + $mw}] $ycap
via 2 [expr {$xcap(N) + $mw - 2.0}] -160.5 3.0 2.4

# ---------------------------------------------------------------------------------------------------------------
# bias, left of the pair: the filter XRFILTER1 and XRFILTER2 as one array of two bars joined at the bottom
# (FILTERMID), the reference diode XDIODE above it, the pull-ups XPD and XPDT above that, and the sink feed
# XSFEED low on the left, beside the sinks' gate bus

res sky130_fd_pr__res_high_po_1p41 RF -95.215 -29.19 53.9 2
rect metal1 [expr {[bar_x RF 0] - 0.655}] [expr {[head_y RF -1] - 0.9}] [expr {[bar_x RF 1] + 0.655}] [expr {[head_y RF -1] + 0.9}]
# ring (VSSA) from its left side to a VSSA line down to the rail
set band(VSSA,RF) {-0.6 0.6}
set xring [expr {[r RF cx] - [r RF bw] / 2}]
rect metal1 [expr {$xring - 0.17}] -0.5 [expr {$xring + 0.17}] 0.5
rect via1 [expr {$xring - 0.13}] -0.45 [expr {$xring + 0.13}] 0.45
bus {*}$band(VSSA,RF) -99.6 [expr {$xring + 0.17}]
vline -99.0 0.6 -161.0 0.6 [list $band(VSSA,RF) $band(VSSA,RAIL)]
# heads: XRFILTER1 to VBP on the left, XRFILTER2 to VBT on the right
set xvbp -97.5
set yh [head_y RF 1]
set band(VBP,RF) [list [expr {$yh - 0.4}] [expr {$yh + 0.4}]]
head_via RF 0 1 2
head_via RF 1 1 2
bus {*}$band(VBP,RF) [expr {$xvbp - 0.6}] [expr {[bar_x RF 0] + 0.45}]
bus {*}$band(VBP,RF) [expr {[bar_x RF 1] - 0.45}] [expr {$xvbt + 0.6}]
set band(VBT,RF) $band(VBP,RF)

# reference diode: strip 0 drain VBP, strip 1 source VDDA, gate VBP on a bus below it, ring VDDA
lassign [mos_size pfet 20 2 1] gbw gbh
set names(DIODE_) [mos_row sky130_fd_pr__pfet_01v8 DIODE_ -95.5 36.0 20 2 [list G]]
set dn [lindex $names(DIODE_) 0]
set cy [d $dn cy]
set band(VDDA,DIODE_) [list [expr {$cy + 3}] [expr {$cy + 6}]]
set band(VBP,DIODE_) [list [expr {$cy - 6}] [expr {$cy - 3}]]
set band(VBPG,DIODE_) [list [expr {36.0 - 1.6}] [expr {36.0 - 0.4}]]
wire_seg $dn DIODE_ VDDA {G VBP} {G {VBPG -1}} right
tie_rings $names(DIODE_) DIODE_ VDDA
bus {*}$band(VDDA,DIODE_) [expr {-95.5 - 0.3}] [expr {$xvdda + 1.0}]
bus {*}$band(VBP,DIODE_) [expr {$xvbp - 0.6}] [expr {[strip_x $dn 0] + 0.2}]
bus {*}$band(VBPG,DIODE_) [expr {$xvbp - 0.6}] [expr {[gate_x $dn 0] + 0.8}]

# pull-ups, one device each: XPD (strip 0 VBP, strip 1 VDDA) and XPDT (strip 0 VDDA, strip 1 VBT), gates EN on
# one bus above them; each source is tied to its ring, and the ring to the VDDA trunk
lassign [mos_size pfet 1 0.5 1] ubw ubh
set ucy 67.33
set band(PU,PD) [list [expr {$ucy - 0.4}] [expr {$ucy + 0.4}]]
set band(EN,PD) [list [expr {$ucy + $ubh / 2 + 0.4}] [expr {$ucy + $ubh / 2 + 1.6}]]
set xpd -92.0
set xpdt -85.3
mos sky130_fd_pr__pfet_01v8 XPD $xpd [expr {$ucy - $ubh / 2}] 1 0.5 1 viagl 100 viagr 100
mos sky130_fd_pr__pfet_01v8 XPDT $xpdt [expr {$ucy - $ubh / 2}] 1 0.5 1 viagl 100 viagr 100
strip_via XPD 0 {*}$band(PU,PD)
bus {*}$band(PU,PD) [expr {$xvbp - 0.6}] [expr {[strip_x XPD 0] + 0.2}]
rect metal1 [strip_x XPD 1] [expr {$ucy - 0.3}] [expr {$xpd + $ubw + 0.115}] [expr {$ucy + 0.3}]
rect metal1 [expr {$xpd + $ubw - 0.17}] [expr {$ucy - 0.45}] [expr {$xpd + $ubw + 0.17}] [expr {$ucy + 0.45}]
rect via1 [expr {$xpd + $ubw - 0.13}] [expr {$ucy - 0.25}] [expr {$xpd + $ubw + 0.13}] [expr {$ucy + 0.25}]
bus {*}$band(PU,PD) [expr {$xpd + $ubw - 0.2}] [expr {$xvdda + 0.6}]
rect metal1 [expr {$xpdt - 0.115}] [expr {$ucy - 0.3}] [strip_x XPDT 0] [expr {$ucy + 0.3}]
rect metal1 [expr {$xpdt - 0.17}] [expr {$ucy - 0.45}] [expr {$xpdt + 0.17}] [expr {$ucy + 0.45}]
rect via1 [expr {$xpdt - 0.13}] [expr {$ucy - 0.25}] [expr {$xpdt + 0.13}] [expr {$ucy + 0.25}]
bus {*}$band(PU,PD) [expr {$xvdda - 0.6}] [expr {$xpdt + 0.2}]
strip_via XPDT 1 {*}$band(PU,PD)
bus {*}$band(PU,PD) [expr {[strip_x XPDT 1] - 0.2}] [expr {$xvbt + 0.6}]
foreach name {XPD XPDT} {
    gate_ext $name 0 1 [expr {[lindex $band(EN,PD) 1] + 0.1}]
    gate_via $name 0 {*}$band(EN,PD)
}
bus {*}$band(EN,PD) [expr {[gate_x XPD 0] - 0.6}] [expr {[gate_x XPDT 0] + 0.6}]
set band(VBP,PD) $band(PU,PD)
set band(VDDA,PD) $band(PU,PD)
set band(VBT,PD) $band(PU,PD)

# sink feed: strip 0 drain VSINK on the sinks' upper gate bus, strip 1 source VDDA, gate VBT below, ring VDDA
set fcy [expr {([lindex $band(VSINK,SINK1_) 0] + [lindex $band(VSINK,SINK1_) 1]) / 2}]
set names(FEED_) [mos_row sky130_fd_pr__pfet_01v8 FEED_ -96.0 [expr {$fcy - $gbh / 2}] 20 2 [list F]]
set fn [lindex $names(FEED_) 0]
set band(VSINK,FEED_) $band(VSINK,SINK1_)
set band(VDDA,FEED_) [list [expr {$fcy - 6}] [expr {$fcy - 3}]]
set band(VBT,FEED_) [list [expr {$fcy - $gbh / 2 - 1.6}] [expr {$fcy - $gbh / 2 - 0.4}]]
wire_seg $fn FEED_ VDDA {F VSINK} {F {VBT -1}} right
tie_rings $names(FEED_) FEED_ VDDA
bus {*}$band(VDDA,FEED_) [expr {-96.0 - 0.3}] [expr {$xvdda + 1.0}]
bus {*}$band(VBT,FEED_) [expr {[gate_x $fn 0] - 0.8}] [expr {$xvbt + 0.6}]

# trunks and the VBP line
vnet $xvdda 1.0 [list $band(VDDA,TAILT_) $band(VDDA,TAILB_) $band(VDDA,DIODE_) $band(VDDA,PD) $band(VDDA,FEED_)]
vnet $xvbt 0.6 [list $band(VBT,TAILT_) $band(VBT,TAILB_) $band(VBT,RF) $band(VBT,PD) $band(VBT,FEED_)]
vnet $xvbp 0.6 [list $band(VBP,RF) $band(VBPG,DIODE_) $band(VBP,DIODE_) $band(VBP,PD)]

# ---------------------------------------------------------------------------------------------------------------
# labels: the ports in the schematic's order, then the inner nets that benches probe

proc tag {text layer x y {index 0}} {
    box values [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
    label $text c $layer
    if {$index > 0} {
        port make $index
    }
}
set i 0
foreach {text layer x y} [list \
        VDDA metal3 $xvdda 0 \
        VSSA metal2 0 -160.5 \
        VIN metal2 -40 [expr {[lindex $band(VIN,PAIR1_) 0] + 0.6}] \
        VREF metal2 40 [expr {[lindex $band(VREF,PAIR2_) 0] + 0.6}] \
        OUTP metal3 $xoutp2 0 \
        OUTN metal3 $xoutn2 0 \
        VBP metal3 $xvbp 32 \
        EN metal2 -88 [expr {[lindex $band(EN,PD) 0] + 0.6}] \
        ENB metal2 [gate_x XPDSINK 0] [expr {[lindex $band(ENB,PD) 0] + 0.6}]] {
    tag $text $layer $x $y [incr i]
}
foreach {text layer x y} [list \
        TAIL metal3 6 46 \
        SRCP metal3 [bar_x RS 2] -100 \
        SRCN metal3 [bar_x RS 1] -100 \
        VSINK metal3 $xvsink -90 \
        VBT metal3 $xvbt 0] {
    tag $text $layer $x $y
}

# ---------------------------------------------------------------------------------------------------------------
# every generated device is a cell of its own, so all of them are written, then the GDS

select top cell
writeall force
gds write soave_preamp.gds
quit -noprompt
