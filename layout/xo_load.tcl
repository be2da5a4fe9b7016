# xo_load: fixed load and trim bank on each crystal pin, with their switches and drivers (um, origin at lower left)

drc off
units internal
snap internal
load xo_load

proc um {value} { return [expr {round($value * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc pad {layer x y wx wy} {
    rect $layer [expr {$x - $wx/2.0}] [expr {$y - $wy/2.0}] [expr {$x + $wx/2.0}] [expr {$y + $wy/2.0}]
}

# Vias with their landing pads, the directional overlaps along y. A stack
# runs from level "from" to level "to" (1 m1 ... 5 m5).
proc via {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        switch $level {
            1 { pad m1 $x $y 0.26 0.32; pad m2 $x $y 0.26 0.32; pad via1 $x $y 0.26 0.26 }
            2 { pad m2 $x $y 0.28 0.37; pad m3 $x $y 0.33 0.33; pad via2 $x $y 0.28 0.28 }
            3 { pad m3 $x $y 0.32 0.38; pad m4 $x $y 0.33 0.33; pad via3 $x $y 0.32 0.32 }
            4 { pad m4 $x $y 1.18 1.18; pad m5 $x $y 1.42 1.42; pad via4 $x $y 1.18 1.18 }
        }
    }
}

# kit generator cell placed with its origin at x y
proc device {name model x y parameters {orient 0}} {
    set p [sky130::${model}_defaults]
    foreach {key value} $parameters { dict set p $key $value }
    box values 0 0 0 0
    magic::gencell sky130::$model $name {*}$p
    select cell $name
    set def [instance list celldef]
    delete
    place_def $def $name $x $y $orient
}

proc place_def {def name x y orient} {
    box values 0 0 0 0
    if {$orient eq "0"} {
        getcell $def child 0 0 parent [um $x] [um $y]
    } else {
        getcell $def child 0 0 parent [um $x] [um $y] $orient
    }
    identify $name
    select clear
}

# MIM plate definitions, by the size of the cap layer as placed with its
# bottom-plate contact strip at the top (270) or bottom (90) of the plate
proc plate_def {sx sy {coverage 100}} {
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $sy
    dict set p l $sx
    dict set p ccov $coverage
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 scratch_plate {*}$p
    select cell scratch_plate
    set def [instance list celldef]
    delete
    return $def
}

set plate_count 0
proc plate {def cx cy strip} {
    global plate_count
    incr plate_count
    if {$strip eq "top"} {
        place_def $def plate$plate_count $cx [expr {$cy + 0.73}] 270
    } else {
        place_def $def plate$plate_count $cx [expr {$cy - 0.73}] 90
    }
}

# floorplan

set W 185.64
set xMid [expr {$W / 2}]

set seg 14.36
set unit 3.47
set dummy 2.0
set fixedW 26.4
set fixedH 22.20

# vertical order, bottom up: VSS bus, devices, lines, bit buses, bank, fixed part
set yRing 3.0
set yLines 28.0
set linePitch 0.7
set lineNames {VDD pb nb tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0 g7 g6 g5 g4 g3 g2 g1 g0 VSS}
set i 0
foreach name $lineNames {
    set line($name) [expr {$yLines + $i * $linePitch}]
    incr i
}
# a free track between the lines and the bit buses
set yClear [expr {$yLines + [llength $lineNames] * $linePitch}]
set yBus0 [expr {$yClear + 0.75}]
# the segments' buses nearest the bank, where a bus couples to the pin sheet
foreach bit {0 1 2 3 4 5 6 7} i {0 1 2 3 4 5 6 7} {
    set bus($bit) [expr {$yBus0 + $i * 0.75}]
}

set yUnit 49.45
set unitCy [expr {$yUnit + 0.2 + $unit / 2}]
set yUnitTop [expr {$yUnit + $unit + 1.86}]
set rowBottomCy [expr {$yUnitTop + 0.2 + $dummy / 2}]
set ySegBase [expr {$yUnitTop + $dummy + 1.86}]
set segPitchY [expr {$seg + 1.86}]
for {set r 0} {$r < 3} {incr r} {
    set segCy($r) [expr {$ySegBase + 0.2 + $seg / 2 + $r * $segPitchY}]
}
set ySegTop [expr {$ySegBase + 3 * $segPitchY}]
set rowTopCy [expr {$ySegTop + 0.2 + $dummy / 2}]
set yDummyTop [expr {$ySegTop + $dummy + 1.86}]

set yFixed0 [expr {$yDummyTop + 0.5}]
set fixedCy0 [expr {$yFixed0 + 1.66 + $fixedH / 2}]
set yFixedMid [expr {$yFixed0 + $fixedH + 1.86}]
set fixedCy1 [expr {$yFixedMid + 0.5 + 0.2 + $fixedH / 2}]
set yFixedTop [expr {$yFixedMid + 0.5 + $fixedH + 1.86}]
set H [expr {$yFixedTop + 2.0}]

# bank columns of the left (XIN) half, mirrored for the right one
set xBank 3.4
set segPitchX [expr {$seg + 0.9}]
set xDummyL [expr {$xBank + 0.2 + $dummy / 2}]
for {set c 0} {$c < 5} {incr c} {
    set segCx($c) [expr {$xBank + $dummy + 0.9 + 0.2 + $seg / 2 + $c * $segPitchX}]
}
set xDummyR [expr {$segCx(4) + $seg / 2 + 0.2 + 0.5 + 0.2 + $dummy / 2}]
set xBankEnd [expr {$xDummyR + $dummy / 2 + 0.2}]
set xBankMid [expr {($xBank + $xBankEnd) / 2}]
set unitPitch [expr {$unit + 0.9}]
set unitCx0 [expr {$xBankMid - 8 * $unitPitch}]

proc side_x {mirror x} {
    global W
    return [expr {$mirror ? $W - $x : $x}]
}

proc side_rect {mirror layer x1 y1 x2 y2} {
    rect $layer [side_x $mirror $x1] $y1 [side_x $mirror $x2] $y2
}

proc side_via {mirror x y from to} {
    via [side_x $mirror $x] $y $from $to
}

# plates

# A via can't sit on the top-plate contact, so segments and units leave the
# top 15% of the plate uncontacted, where each segment's via to its trunk lands.
set defSeg [plate_def $seg $seg +85]
set defUnit [plate_def $unit $unit +85]
set defDummyCol [plate_def $dummy $seg]
set defDummyRow [plate_def $seg $dummy]
set defCorner [plate_def $dummy $dummy]
set defDummyUnit [plate_def $unit $unit]
set defFixed [plate_def $fixedW $fixedH]

# Segments in common centroid about the centre plate (bit 4), rows from the bottom
set pattern {{7 5 7 6 7} {6 7 4 7 6} {7 6 7 5 7}}
# units in one row, bit 0 at the centre, a dummy unit at each end
set unitBits {d 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3 d}

# Each segment column carries the m5 trunks of its bits, placed midway
# between the unit plates' stubs below so that their landings clear them.
set trunkX(0) {7 -2.255 6 2.115}
set trunkX(1) {5 -4.405 7 -0.035 6 4.335}
set trunkX(2) {7 -2.185 4 2.185}
set trunkX(3) {6 -4.335 7 0.035 5 4.405}
set trunkX(4) {6 -2.115 7 2.255}

# shorts a dummy's top plate to its own contact strip, on the pin
proc short_dummy {mirror cx cy sx sy} {
    side_rect $mirror m4 [expr {$cx - 0.4}] [expr {$cy + $sy / 2 - 0.5}] [expr {$cx + 0.4}] [expr {$cy + $sy / 2 + 1.4}]
}

proc bank {mirror} {
    global defSeg defUnit defDummyUnit defDummyCol defDummyRow defCorner defFixed
    global seg unit dummy fixedW fixedH pattern unitBits trunkX
    global segCx segCy xDummyL xDummyR unitCx0 unitPitch unitCy rowBottomCy rowTopCy
    global xBank xBankEnd yUnit yUnitTop ySegBase ySegTop yDummyTop
    global yFixed0 yFixedMid yFixedTop fixedCy0 fixedCy1 bus

    # dummies round the segments
    foreach cy [list $rowBottomCy $rowTopCy] {
        foreach cx [list $xDummyL $xDummyR] {
            plate $defCorner [side_x $mirror $cx] $cy top
            short_dummy $mirror $cx $cy $dummy $dummy
        }
        for {set c 0} {$c < 5} {incr c} {
            plate $defDummyRow [side_x $mirror $segCx($c)] $cy top
            short_dummy $mirror $segCx($c) $cy $seg $dummy
        }
    }
    for {set r 0} {$r < 3} {incr r} {
        foreach cx [list $xDummyL $xDummyR] {
            plate $defDummyCol [side_x $mirror $cx] $segCy($r) top
            short_dummy $mirror $cx $segCy($r) $dummy $seg
        }
    }

    # segments, each with a via to its bit's trunk
    for {set r 0} {$r < 3} {incr r} {
        for {set c 0} {$c < 5} {incr c} {
            set bit [lindex $pattern $r $c]
            plate $defSeg [side_x $mirror $segCx($c)] $segCy($r) top
            set x [expr {$segCx($c) + [dict get $trunkX($c) $bit]}]
            set y [expr {$segCy($r) + $seg / 2 - 1.1}]
            side_rect $mirror m4 [expr {$x - 0.59}] [expr {$segCy($r) + $seg / 2 - 0.2 - 0.15 * ($seg - 0.4)}] [expr {$x + 0.59}] [expr {$y + 0.59}]
            side_via $mirror $x $y 4 5
            set top($c,$bit) $y
        }
    }

    # trunks down to the bit buses
    for {set c 0} {$c < 5} {incr c} {
        foreach {bit offset} $trunkX($c) {
            set x [expr {$segCx($c) + $offset}]
            side_rect $mirror m5 [expr {$x - 0.8}] [expr {$bus($bit) - 0.71}] [expr {$x + 0.8}] [expr {$top($c,$bit) + 0.71}]
            side_via $mirror $x $bus($bit) 3 5
            lappend busX($bit) $x
        }
    }

    # unit row, each plate's top plate straight down to its bus
    set i 0
    foreach bit $unitBits {
        set cx [expr {$unitCx0 + $i * $unitPitch}]
        if {$bit eq "d"} {
            plate $defDummyUnit [side_x $mirror $cx] $unitCy top
            short_dummy $mirror $cx $unitCy $unit $unit
        } else {
            plate $defUnit [side_x $mirror $cx] $unitCy top
            side_rect $mirror m4 [expr {$cx - 0.25}] [expr {$bus($bit) - 0.17}] [expr {$cx + 0.25}] [expr {$unitCy - $unit / 2 + 0.2}]
            side_via $mirror $cx $bus($bit) 3 4
            lappend busX($bit) $cx
        }
        incr i
    }

    # bottom plates: one metal3 sheet for the pin
    side_rect $mirror m3 $xBank [expr {$yUnitTop - 0.1}] $xBankEnd $yDummyTop
    side_rect $mirror m3 [expr {$unitCx0 - $unit / 2 - 0.2}] $yUnit [expr {$unitCx0 + 16 * $unitPitch + $unit / 2 + 0.2}] [expr {$yUnitTop + 0.1}]
    side_rect $mirror m3 $xBank $yFixed0 $xBankEnd $yFixedTop
    side_rect $mirror m3 $xBank [expr {$yDummyTop - 0.1}] $xBankEnd [expr {$yFixed0 + 0.1}]

    # fixed part: two rows of three plates, top plates on VSS
    set x0 [expr {$xBank + 0.2 + $fixedW / 2}]
    set pitch [expr {$fixedW + 0.9}]
    foreach cy [list $fixedCy0 $fixedCy1] strip {bottom top} {
        for {set c 0} {$c < 3} {incr c} {
            plate $defFixed [side_x $mirror [expr {$x0 + $c * $pitch}]] $cy $strip
        }
    }
    foreach cy [list $fixedCy0 $fixedCy1] {
        side_rect $mirror m4 [expr {$x0 - 1.0}] [expr {$cy - 2.0}] [expr {$x0 + 2 * $pitch + 1.0}] [expr {$cy + 2.0}]
    }
    foreach c {0 1 2} {
        set x [expr {$x0 + $c * $pitch}]
        side_rect $mirror m4 [expr {$x - 2.0}] $fixedCy0 [expr {$x + 2.0}] $fixedCy1
    }

    # VSS on fourth metal from the fixed part down the outer edge to the bus
    side_rect $mirror m4 0.3 [expr {$fixedCy0 - 2.0}] $x0 [expr {$fixedCy0 + 2.0}]
    side_rect $mirror m4 0.3 0.2 2.7 [expr {$fixedCy0 + 2.0}]
    foreach y {0.8 1.6 2.4} {
        foreach x {0.9 1.5 2.1} {
            side_via $mirror $x $y 3 4
        }
    }

    # pin strap along the top edge, out to the side
    side_rect $mirror m3 0 [expr {$yFixedTop - 0.1}] $xBankEnd [expr {$yFixedTop + 1.7}]

    return [array get busX]
}

array set busLeft [bank 0]
array set busRight [bank 1]

# VSS bus along the bottom edge, on the substrate tap. Its second metal and
# vias stay out of the middle, where the TRIM inputs cross it.

rect m3 0 0 $W 3.2
set x1 2.0
set x2 [expr {$W - 2.0}]
rect psd $x1 0.35 $x2 0.95
rect psc [expr {$x1 + 0.12}] 0.47 [expr {$x2 - 0.12}] 0.83
rect li $x1 0.35 $x2 0.95
rect mcon [expr {$x1 + 0.2}] 0.5 [expr {$x2 - 0.2}] 0.8
rect m1 $x1 0.3 $x2 [expr {$yRing + 0.2}]
foreach {a b} [list $x1 75.0 [expr {$W - 75.0}] $x2] {
    rect m2 $a 1.2 $b 2.9
    rect via1 [expr {$a + 0.2}] 1.35 [expr {$b - 0.2}] 1.65
    rect via2 [expr {$a + 0.2}] 2.25 [expr {$b - 0.2}] 2.6
}

# switch and clamp of each bit, one slice a bit under each bank

array set switchW {7 8 6 4 5 2 4 1 3 0.5 2 0.42 1 0.42 0 0.42}
set sliceX0 4.0
set slicePitch 8.4
set clampCy 12.0
set yHead 22.2
set yJoin 23.6

# Offsets of the generators' devices with one gate contact: the pads sit
# 0.155 (nfet) or 0.18 (pfet) um off the origin, away from the gate contact.
proc slice {mirror xs bit} {
    global switchW yRing clampCy yHead yJoin line bus
    set w $switchW($bit)
    set ysw [expr {$yRing + $w / 2.0 + 0.63}]
    set ypad [expr {$ysw - 0.155}]
    set xsw [expr {$xs + 1.0}]
    set name [expr {$mirror ? "xout" : "xin"}]
    device ${name}_switch$bit sky130_fd_pr__nfet_01v8 [side_x $mirror $xsw] $ysw \
        [list w $w l 0.15 topc 1 botc 0 viagb 100]

    # source to the ring and the VSS bus
    side_rect $mirror m1 [expr {$xsw - 0.335}] $yRing [expr {$xsw - 0.105}] $ypad

    # gate up to its line
    set gy [expr {$ysw + $w / 2.0 + 0.12}]
    set xg [expr {$xs + 0.3}]
    side_rect $mirror m1 [expr {$xg - 0.13}] [expr {$gy - 0.115}] [expr {$xsw + 0.145}] [expr {$gy + 0.115}]
    side_via $mirror $xg $gy 1 2
    side_rect $mirror m2 [expr {$xg - 0.1}] $gy [expr {$xg + 0.1}] $line(g$bit)
    side_via $mirror $xg $line(g$bit) 2 3

    # clamp on its side: ring strip toward the switch, gate strip outward, and
    # its short head above it, the only part of the clamp on the node
    set xc [expr {$xs + 4.5}]
    set xcp [expr {$xc - 0.155}]
    device ${name}_clamp$bit sky130_fd_pr__nfet_01v8 [side_x $mirror $xc] $clampCy \
        [list w 0.42 l 16 topc 1 botc 0 viagb 100] [expr {$mirror ? 270 : 90}]
    side_rect $mirror m1 [expr {$xc - 0.955}] $yRing [expr {$xc - 0.725}] [expr {$clampCy - 8.4}]
    set top [expr {$clampCy + 8.145}]
    set bottom [expr {$clampCy - 8.145}]
    device ${name}_head$bit sky130_fd_pr__nfet_01v8 [side_x $mirror $xc] $yHead \
        [list w 0.42 l 0.5 topc 0 botc 1 viagb 0 viagt 100]
    set headPad [expr {$yHead + 0.155}]
    set headGate [expr {$yHead - 0.33}]
    side_rect $mirror m1 [expr {$xc - 0.955}] [expr {$clampCy + 8.4}] [expr {$xc - 0.725}] [expr {$yHead + 0.84}]
    side_rect $mirror m1 [expr {$xc - 0.145}] [expr {$headGate - 0.115}] [expr {$xc + 0.4}] [expr {$headGate + 0.115}]
    side_rect $mirror m1 [expr {$xc + 0.26}] [expr {$clampCy + 7.5}] [expr {$xc + 0.4}] [expr {$headGate + 0.115}]
    side_via $mirror $xcp $top 1 2
    side_rect $mirror m2 [expr {$xcp - 0.1}] $top [expr {$xcp + 0.1}] $headPad
    side_rect $mirror m2 [expr {$xc - 0.395}] [expr {$headPad - 0.16}] [expr {$xcp + 0.1}] [expr {$headPad + 0.16}]
    side_via $mirror [expr {$xc - 0.395}] $headPad 1 2

    # head to the bit bus, joined by the switch's drain
    set xh [expr {$xc + 0.395}]
    set xd [expr {$xs + 2.6}]
    side_via $mirror $xh $headPad 1 2
    side_rect $mirror m2 [expr {$xh - 0.1}] $headPad [expr {$xh + 0.1}] $bus($bit)
    side_via $mirror $xh $bus($bit) 2 3
    side_via $mirror [expr {$xsw + 0.22}] $ypad 1 2
    side_rect $mirror m2 [expr {$xsw + 0.22}] [expr {$ypad - 0.1}] [expr {$xd + 0.1}] [expr {$ypad + 0.1}]
    side_rect $mirror m2 [expr {$xd - 0.1}] $ypad [expr {$xd + 0.1}] [expr {$yJoin + 0.1}]
    side_rect $mirror m2 [expr {$xd - 0.1}] [expr {$yJoin - 0.1}] [expr {$xh + 0.1}] [expr {$yJoin + 0.1}]

    # clamp drain to trim_b
    set xt [expr {$xs + 6.6}]
    side_via $mirror $xcp $bottom 1 2
    side_rect $mirror m2 $xcp [expr {$bottom - 0.1}] [expr {$xt + 0.1}] [expr {$bottom + 0.1}]
    side_rect $mirror m2 [expr {$xt - 0.1}] $bottom [expr {$xt + 0.1}] $line(tb$bit)
    side_via $mirror $xt $line(tb$bit) 2 3

    # clamp gate to nb
    set xn [expr {$xs + 6.0}]
    set yn [expr {$clampCy + 7.5}]
    side_via $mirror [expr {$xc + 0.33}] $yn 1 2
    side_rect $mirror m2 [expr {$xc + 0.33}] [expr {$yn - 0.1}] [expr {$xn + 0.1}] [expr {$yn + 0.1}]
    side_rect $mirror m2 [expr {$xn - 0.1}] $yn [expr {$xn + 0.1}] $line(nb)
    side_via $mirror $xn $line(nb) 2 3

    return [list $xg $xh $xn $xt]
}

foreach mirror {0 1} {
    foreach bit {7 6 5 4 3 2 1 0} j {0 1 2 3 4 5 6 7} {
        lassign [slice $mirror [expr {$sliceX0 + $j * $slicePitch}] $bit] xg xc xn xt
        set riser($mirror,g$bit) [side_x $mirror $xg]
        set riser($mirror,tb$bit) [side_x $mirror $xt]
        set riser($mirror,nb$bit) [side_x $mirror $xn]
        set nodeX($mirror,$bit) $xc
    }
}

# Bit buses of each bank, from its trunks and stubs to its slice. An open
# bit still adds its node's capacitance to ground, which is about the same
# for every bit and would pile up at the carries, so every bus runs the
# same 48 um over a second-metal plate on the pin, which gives each bit
# some of it back toward the pin. In the bank bench on the extracted block,
# a longer plate evens the steps further at ff_70C but leaves the carries
# into the segments too small at ss_0C.
set xPlate0 20.0
set xPlate1 68.0
set yPlate0 [expr {$yClear - 0.3}]
set yPlate1 [expr {$yUnit - 0.3}]
set plateGaps {24.535 42.015 50.755 59.495}
foreach mirror {0 1} {
    foreach bit {7 6 5 4 3 2 1 0} {
        set xs [expr {$mirror ? $busRight($bit) : $busLeft($bit)}]
        lappend xs $nodeX($mirror,$bit) $xPlate0 $xPlate1
        set xs [lsort -real $xs]
        side_rect $mirror m3 [expr {[lindex $xs 0] - 0.25}] [expr {$bus($bit) - 0.2}] \
            [expr {[lindex $xs end] + 0.25}] [expr {$bus($bit) + 0.2}]
    }

    # the plate, slotted round the risers that pass through it to their buses
    set slots {}
    foreach bit {7 6 5 4 3 2 1 0} {
        set x $nodeX($mirror,$bit)
        if {$x > $xPlate0 && $x < $xPlate1} { lappend slots [list $x $bus($bit)] }
    }
    set slots [lsort -real -index 0 $slots]
    set x $xPlate0
    foreach slot $slots {
        lassign $slot xs ys
        side_rect $mirror m2 $x $yPlate0 [expr {$xs - 0.5}] $yPlate1
        side_rect $mirror m2 [expr {$xs - 0.5}] [expr {$ys + 0.55}] [expr {$xs + 0.5}] $yPlate1
        set x [expr {$xs + 0.5}]
    }
    side_rect $mirror m2 $x $yPlate0 $xPlate1 $yPlate1

    # the plate up into the gaps of the unit row, onto the pin's sheet
    foreach x $plateGaps {
        side_rect $mirror m2 [expr {$x - 0.2}] [expr {$yPlate1 - 0.1}] [expr {$x + 0.2}] [expr {$unitCy + 0.2}]
        side_via $mirror $x $unitCy 2 3
    }
}

# drivers, one column a bit in the middle: input inverter, fast pull-down,
# and the slow pull-up through the pb source and its switch

set driverPitch 4.1
set xDriver [expr {$xMid - 4 * $driverPitch}]
set yN [expr {$yRing + 0.84}]
set yP 7.1
set ySource 17.5
set yTap [expr {$yP + 0.865}]

proc driver {xk bit} {
    global yRing yN yP ySource yTap line
    set xa [expr {$xk + 1.15}]
    set xb [expr {$xk + 3.0}]
    set xc [expr {$xk + 2.275}]
    device inv_n$bit sky130_fd_pr__nfet_01v8 $xa $yN {w 0.42 l 0.5 topc 1 botc 0 viagb 100}
    device pull_down$bit sky130_fd_pr__nfet_01v8 $xb $yN {w 0.42 l 0.15 topc 1 botc 0 viagb 100}
    device inv_p$bit sky130_fd_pr__pfet_01v8 $xa $yP {w 0.42 l 0.5 topc 0 botc 1 viagb 0 viagt 100}
    device pull_switch$bit sky130_fd_pr__pfet_01v8 $xb $yP {w 0.42 l 0.15 topc 0 botc 1 viagb 0 viagt 100}
    device pull_source$bit sky130_fd_pr__pfet_01v8 $xc $ySource {w 1 l 16 topc 1 botc 0 viagb 100} 90

    set nPad [expr {$yN - 0.155}]
    set nGate [expr {$yN + 0.33}]
    set pPad [expr {$yP + 0.18}]
    set pGate [expr {$yP - 0.35}]
    set yMid [expr {($nGate + $pGate) / 2}]

    # sources to the rings
    rect m1 [expr {$xa - 0.51}] $yRing [expr {$xa - 0.28}] $nPad
    rect m1 [expr {$xb - 0.335}] $yRing [expr {$xb - 0.105}] $nPad
    rect m1 [expr {$xa - 0.51}] $pPad [expr {$xa - 0.28}] $yTap

    # TRIM up from the bottom edge to both inverter gates
    set xt [expr {$xk + 0.35}]
    rect m2 [expr {$xt - 0.1}] 0 [expr {$xt + 0.1}] $yMid
    via $xt $yMid 1 2
    rect m1 [expr {$xt - 0.07}] [expr {$nGate - 0.115}] [expr {$xt + 0.07}] [expr {$pGate + 0.115}]
    rect m1 [expr {$xt - 0.07}] [expr {$nGate - 0.115}] [expr {$xa + 0.145}] [expr {$nGate + 0.115}]
    rect m1 [expr {$xt - 0.07}] [expr {$pGate - 0.115}] [expr {$xa + 0.145}] [expr {$pGate + 0.115}]

    # trim_b: inverter drains, the other two gates, up to its line
    set xn [expr {$xa + 0.395}]
    via $xn $nPad 1 2
    via $xn $pPad 1 2
    rect m2 [expr {$xn - 0.1}] $nPad [expr {$xn + 0.1}] $line(tb$bit)
    via $xn $line(tb$bit) 2 3
    rect m1 [expr {$xb - 0.07}] [expr {$nGate - 0.115}] [expr {$xb + 0.07}] [expr {$pGate + 0.115}]
    via $xb $yMid 1 2
    rect m2 $xn [expr {$yMid - 0.1}] $xb [expr {$yMid + 0.1}]

    # gate of the bank switches: pull-down and pull-up drains, up to its line
    set xd [expr {$xb + 0.22}]
    set xg [expr {$xb + 0.45}]
    foreach y [list $nPad $pPad] {
        via $xd $y 1 2
        rect m2 $xd [expr {$y - 0.16}] [expr {$xg + 0.1}] [expr {$y + 0.16}]
    }
    rect m2 [expr {$xg - 0.1}] $nPad [expr {$xg + 0.1}] $line(g$bit)
    via $xg $line(g$bit) 2 3

    # pull node: switch source to the pb source's drain
    set xp [expr {$xb - 0.22}]
    set xq [expr {$xc - 0.18}]
    set yd [expr {$ySource - 8.145}]
    via $xp $pPad 1 2
    via $xq $yd 1 2
    rect m2 [expr {$xp - 0.1}] $pPad [expr {$xp + 0.1}] [expr {$yd + 0.16}]
    rect m2 $xq [expr {$yd - 0.16}] [expr {$xp + 0.1}] [expr {$yd + 0.16}]

    # VDD: the source's ring down to the pfet taps, its source pad, up to the line
    set xr [expr {$xc - 1.155}]
    rect m1 [expr {$xr - 0.115}] $yTap [expr {$xr + 0.115}] [expr {$ySource - 8.4}]
    set ys [expr {$ySource + 8.145}]
    rect m1 [expr {$xr - 0.115}] [expr {$ys - 0.115}] [expr {$xq + 0.3}] [expr {$ys + 0.115}]
    set xv [expr {$xc - 1.275}]
    via $xv $ys 1 2
    rect m2 [expr {$xv - 0.1}] $ys [expr {$xv + 0.1}] $line(VDD)
    via $xv $line(VDD) 2 3

    # pb on the source's gate strip
    set xs [expr {$xc + 0.64}]
    via $xs [expr {$ySource + 7.3}] 1 2
    rect m2 [expr {$xs - 0.1}] [expr {$ySource + 7.3}] [expr {$xs + 0.1}] $line(pb)
    via $xs $line(pb) 2 3

    return [list $xt $xg $xs $xv $xn]
}

foreach bit {7 6 5 4 3 2 1 0} j {0 1 2 3 4 5 6 7} {
    set xk [expr {$xDriver + $j * $driverPitch}]
    lassign [driver $xk $bit] trimX($bit) driverG($bit) driverPb($bit) driverVdd($bit) driverTb($bit)
}
set xDriverEnd [expr {$xDriver + 8 * $driverPitch}]
rect m1 $xDriver [expr {$yTap - 0.115}] $xDriverEnd [expr {$yTap + 0.115}]
rect nwell [expr {$xDriver - 0.3}] [expr {$yP - 1.13}] [expr {$xDriverEnd + 0.3}] [expr {$ySource + 8.98}]

# gate capacitors between the banks: pfets in accumulation, their well on VSS

array set capW {7 40 6 20 5 10 4 10 3 5 2 5 1 5 0 5}
array set capRiser {0 87.0 1 89.0 2 89.8 3 90.6 4 93.0 5 93.8 6 94.6 7 95.4}
set capVss [expr {$xMid + 5.5}]
set y [expr {$yBus0 + 0.1}]
foreach bit {0 1 2 3 4 5 6 7} {
    set w $capW($bit)
    set hy [expr {$w / 2.0 + 0.655}]
    set cy [expr {$y + $hy}]
    device gate_cap$bit sky130_fd_pr__pfet_01v8 $xMid $cy [list w $w l 12 topc 0 botc 1 viagb 0 viagt 100]
    foreach side {-1 1} {
        set x [expr {$xMid + $side * 6.145}]
        rect m1 [expr {$x - 0.115}] [expr {$cy + 0.18}] [expr {$x + 0.115}] [expr {$cy + $hy}]
    }
    set x $capRiser($bit)
    set gy [expr {$cy - $w / 2.0 - 0.14}]
    via $x $gy 1 2
    rect m2 [expr {$x - 0.1}] $line(g$bit) [expr {$x + 0.1}] $gy
    via $x $line(g$bit) 2 3
    via $capVss [expr {$cy + $hy}] 1 2
    set y [expr {$y + 2 * $hy}]
}
set yCapTop $y
rect m2 [expr {$capVss - 0.1}] $line(VSS) [expr {$capVss + 0.1}] [expr {$yCapTop - 0.1}]
via $capVss $line(VSS) 2 3

# horizontal lines on third metal between the devices and the bit buses

proc span {name xs} {
    global line
    set xs [lsort -real $xs]
    rect m3 [expr {[lindex $xs 0] - 0.25}] [expr {$line($name) - 0.17}] [expr {[lindex $xs end] + 0.25}] [expr {$line($name) + 0.17}]
}

# VDD, nb and pb from the left edge
set xEdge(VDD) 0.6
set xEdge(nb) 1.4
set xEdge(pb) 2.2
set yLabel(VDD) 95.0
set yLabel(nb) 98.0
set yLabel(pb) 101.0
foreach name {VDD nb pb} {
    set x $xEdge($name)
    rect m1 [expr {$x - 0.1}] $line($name) [expr {$x + 0.1}] $yLabel($name)
    via $x $line($name) 1 3
    via $x $yLabel($name) 1 2
    rect m2 0 [expr {$yLabel($name) - 0.15}] $x [expr {$yLabel($name) + 0.15}]
}

set xsVdd [list $xEdge(VDD)]
set xsPb [list $xEdge(pb)]
foreach bit {7 6 5 4 3 2 1 0} {
    lappend xsVdd $driverVdd($bit)
    lappend xsPb $driverPb($bit)
}
span VDD $xsVdd
span pb $xsPb
set xsNb [list $xEdge(nb)]
foreach bit {7 6 5 4 3 2 1 0} {
    lappend xsNb $riser(0,nb$bit) $riser(1,nb$bit)
    span tb$bit [list $riser(0,tb$bit) $riser(1,tb$bit) $driverTb($bit)]
    span g$bit [list $riser(0,g$bit) $riser(1,g$bit) $driverG($bit) $capRiser($bit)]
}
span nb $xsNb
span VSS [list 1.5 [expr {$W - 1.5}]]
via 1.5 $line(VSS) 3 4
via [expr {$W - 1.5}] $line(VSS) 3 4

# ports: pins on the top straps, supplies and bias on the left edge, TRIM
# on the bottom edge under the drivers

set ports [list \
    XIN m3 0 [expr {$yFixedTop + 0.2}] 0.5 [expr {$yFixedTop + 1.4}] \
    XOUT m3 [expr {$W - 0.5}] [expr {$yFixedTop + 0.2}] $W [expr {$yFixedTop + 1.4}] \
    VDD m2 0 [expr {$yLabel(VDD) - 0.15}] 0.3 [expr {$yLabel(VDD) + 0.15}] \
    VSS m3 [expr {$xMid - 0.5}] 0 [expr {$xMid + 0.5}] 0.5 \
    nb m2 0 [expr {$yLabel(nb) - 0.15}] 0.3 [expr {$yLabel(nb) + 0.15}] \
    pb m2 0 [expr {$yLabel(pb) - 0.15}] 0.3 [expr {$yLabel(pb) + 0.15}]]
foreach bit {7 6 5 4 3 2 1 0} {
    lappend ports TRIM\[$bit\] m2 [expr {$trimX($bit) - 0.1}] 0 [expr {$trimX($bit) + 0.1}] 0.3
}
set index 1
foreach {name layer x1 y1 x2 y2} $ports {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
    incr index
}

puts "xo_load: [format %.3f $W] x [format %.3f $H] um"
select top cell
box values 0 0 [um $W] [um $H]
gds write xo_load.gds
quit -noprompt
