# xo_reg: amplitude regulator, kit generators wired by hand

drc off
units internal
snap internal
load xo_reg

proc um {value} { return [expr {round($value * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.4}} {
    rect $layer $x1 [expr {$y - $width/2}] $x2 [expr {$y + $width/2}]
}

proc vwire {layer x y1 y2 {width 0.2}} {
    rect $layer [expr {$x - $width/2}] $y1 [expr {$x + $width/2}] $y2
}

# via with its landing pads
array set via_layers {via1 {m1 m2 0.16 0.13} via2 {m2 m3 0.2 0.14} via3 {m3 m4 0.2 0.16}}
proc via {type x y} {
    global via_layers
    lassign $via_layers($type) lower upper pad cut
    foreach layer [list $lower $upper] {
        rect $layer [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    rect $type [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
}

# generator cell centred at x y, optionally flipped upside down
proc device {name model x y parameters {flip 0}} {
    set p [sky130::${model}_defaults]
    foreach {key value} $parameters { dict set p $key $value }
    box values 0 0 0 0
    magic::gencell sky130::$model $name {*}$p
    select cell $name
    if {$flip} { upsidedown }
    lassign [box values] x1 y1 x2 y2
    move to [expr {[um $x] - ($x2 - $x1)/2}] [expr {[um $y] - ($y2 - $y1)/2}]
    select clear
}

# Rows of W = 1 devices abut on their guard rings. Each device records its
# centre, its source/drain pad height and its gate bar height; flipped rows
# have their gate bars below.
proc row {model length x y flip names {extra {}}} {
    global cx sy gy half
    set pfet [string match *pfet* $model]
    set sd [expr {$pfet ? -0.18 : -0.155}]
    set gate [expr {$pfet ? 0.64 : 0.62}]
    set sign [expr {$flip ? -1 : 1}]
    set x [expr {$x + ($length + 1.43)/2}]
    foreach name $names {
        device $name $model $x $y [list w 1 l $length botc 0 viagb 100 {*}$extra] $flip
        set cx($name) $x
        set half($name) [expr {$length/2 + 0.145}]
        set sy($name) [expr {$y + $sign*$sd}]
        set gy($name) [expr {$y + $sign*$gate}]
        set x [expr {$x + $length + 1.43}]
    }
}

proc left {name} { global cx half; return [expr {$cx($name) - $half($name)}] }
proc right {name} { global cx half; return [expr {$cx($name) + $half($name)}] }
proc between {a b} { return [expr {([right $a] + [left $b])/2}] }

# source/drain of one device to the next, across the shared ring
proc bridge {a b} {
    global sy
    rect m1 [expr {[right $a] - 0.115}] [expr {$sy($a) - 0.2}] [expr {[left $b] + 0.115}] [expr {$sy($a) + 0.2}]
}

proc gatebar {a b} {
    global cx gy
    hwire m1 $gy($a) $cx($a) $cx($b) 0.23
}

# every terminal of a dummy to its row's ground rail
proc dummy {name rail} {
    global gy
    rect m1 [expr {[left $name] - 0.115}] $rail [expr {[right $name] + 0.115}] [expr {$gy($name) + 0.115}]
}

# heights of rows, tracks and blocks
set y_ab 45.0
set y_d 39.3
set y_c1 35.46
set y_c2 33.2
set rail_ab [expr {$y_ab - 1.13}]
set rail_d [expr {$y_d - 1.155}]
set rail_c1 [expr {$y_c1 + 1.13}]
set rail_c2 [expr {$y_c2 - 1.13}]
set track_hold 49.4
set track_xin 47.0
set track_cm 47.8
set track_xout 48.6
set track_a 41.4
set track_b 42.2
set track_c 43.0
set track_r 30.9
set x_vss -1.5
set x_left -3.0

# The top's VDD and tail_ref wires join the cell at x_right and run on over the
# drive block, so their tracks on first and second metal carry nothing else
# between x_right and x_edge.
set x_right 62.5
set x_edge 67.5
set y_n [expr {$y_c2 - 2.26}]
set y_p1 27.6
set y_p2 [expr {$y_p1 - 2.31}]
set y_p3 [expr {$y_p2 - 2.31}]
set track_boost 37.4
set track_drive_b 29.0

# One lvt row: the detector and reference followers in common centroid
# (m1 m8 m9 m2), then the comparator pair as two 1 um fingers each,
# interdigitated m17 m18 m18 m17. Each group has a dummy at both ends.
row sky130_fd_pr__nfet_01v8_lvt 4 0 $y_ab 0 {da1 m1 m8 m9 m2 da2}
row sky130_fd_pr__nfet_01v8_lvt 2 32.58 $y_ab 0 {db1 m17a m18a m18b m17b db2}

# pmos turn, detector supply switch and boost mirror, placed so that the
# mirror diode's drain lies under the comparator's boost node
row sky130_fd_pr__pfet_01v8 0.5 30.94 $y_d 0 {m23}
row sky130_fd_pr__pfet_01v8 8 32.87 $y_d 0 {m14 m21 m22}

# sinks: hold and comparator tails above, reference and the drive tail's
# lower unit below, gates facing
row sky130_fd_pr__nfet_01v8 8 0 $y_c1 1 {m3 m4 m5 m6 m20 m19 m25}
row sky130_fd_pr__nfet_01v8 8 0 $y_c2 0 {m13 m12 m11 m10 m15 m16 m26}

# Drive block right of the resistor: the tail switch and the inverter's nfet
# under the sinks, then the pfet switches, the second boost diode and the second
# boost output in one well. The switch's drain lies under m26's source and each
# pfet switch's drain over its mirror leg's drain, so the links run straight.
# The short devices share a ring side with a long one whose contacts theirs
# would not line up with, so they draw no contacts on that side.
row sky130_fd_pr__nfet_01v8 0.5 56.58 $y_n 1 {m24} {gbc 0 viagb 0}
row sky130_fd_pr__nfet_01v8 0.5 62.87 $y_n 1 {m31} {gbc 0 viagb 0}
row sky130_fd_pr__pfet_01v8 0.5 57.3 $y_p1 0 {m29} {gbc 0 viagb 0}
row sky130_fd_pr__pfet_01v8 0.5 62.87 $y_p1 0 {m32 m30} {gbc 0 viagb 0}
row sky130_fd_pr__pfet_01v8 8 57.3 $y_p2 1 {m27}
row sky130_fd_pr__pfet_01v8 8 57.3 $y_p3 0 {m28}

# hold clamp
device m7 sky130_fd_pr__nfet_01v8 2.5 $y_d {w 0.42 l 1 botc 0 viagb 100}
array set cx {m7 2.5}
array set half {m7 0.645}
array set sy [list m7 [expr {$y_d - 0.155}]]
array set gy [list m7 [expr {$y_d + 0.33}]]

# offset resistor, one snake with its ends on top
set segments 66
set segment 26.16
set r_height [expr {$segment + 3.81}]
set r_half [expr {($segments*0.83 + 0.65)/2}]
device r1 sky130_fd_pr__res_xhigh_po_0p35 28.29 [expr {$r_height/2}] \
    [list l $segment nx $segments snake 1 viagl 100] 1

# hold capacitor, two 22.3 um units
set x_mim 27.75
set y_mim 63.4
device c1 sky130_fd_pr__cap_mim_m3_1 $x_mim $y_mim {w 22.3 l 22.3 nx 2}

# rails
hwire m1 $rail_ab $x_vss 53.16 0.23
hwire m1 $rail_d 30.94 $x_right 0.23
hwire m1 $rail_c1 $x_vss 66.01 0.23
hwire m1 $rail_c2 $x_vss 66.01 0.23
foreach rail [list $rail_ab $rail_c1 $rail_c2 [expr {$y_d - 0.84}]] { via via1 $x_vss $rail }
rect m1 $x_vss [expr {$y_d - 0.955}] 1.5 [expr {$y_d - 0.725}]
vwire m2 $x_vss 14.0 $y_mim 0.4

# resistor's guard ring
rect m1 [expr {$x_vss - 0.4}] 14.0 1.0 14.5
via via1 $x_vss 14.25

# dummies
foreach name {da1 da2 db1 db2} { dummy $name [expr {$rail_ab - 0.115}] }

# shared diffusion nets across the rings
foreach {a b} {m1 m8 m8 m9 m9 m2 m17a m18a m18a m18b m18b m17b
               m23 m14 m21 m22 m3 m4 m4 m5 m5 m6 m6 m20 m20 m19
               m13 m12 m12 m11 m11 m10 m10 m15 m15 m16 m19 m25} { bridge $a $b }
foreach {a b} {m8 m9 m18a m18b m21 m22 m3 m25 m13 m16} { gatebar $a $b }

# source ties to the rails
foreach x [list [between m23 m14] [between m21 m22]] {
    rect m1 [expr {$x - 0.2}] $rail_d [expr {$x + 0.2}] $sy(m14)
}
set x [between m6 m20]
rect m1 [expr {$x - 0.2}] $sy(m6) [expr {$x + 0.2}] $rail_c1
foreach x [list [left m13] [right m16]] {
    rect m1 [expr {$x - 0.115}] $rail_c2 [expr {$x + 0.115}] $sy(m13)
}
rect m1 [expr {[left m7] - 0.115}] [expr {$y_d - 0.84}] [expr {[left m7] + 0.115}] $sy(m7)

# boost mirror diode
rect m1 [expr {[left m21] - 0.115}] $sy(m21) [expr {$cx(m21) - 3.8}] [expr {$gy(m21) + 0.115}]

# nb: the facing gate bars of the sink rows, out to the left edge
foreach name {m13 m12 m11 m10 m15 m16 m26} {
    rect m1 [expr {$cx($name) - 0.5}] $gy(m13) [expr {$cx($name) + 0.5}] $gy(m3)
}
hwire m1 $gy(m13) $x_left $cx(m13) 0.23

# hold: both detector sources, comparator gates, sink, clamp and capacitor
hwire m3 $track_hold [left m3] [expr {$cx(m17b) + 0.2}]
foreach x [list [left m1] [right m2]] {
    via via1 $x $sy(m1)
    vwire m2 $x $sy(m1) $track_hold
    via via2 $x $track_hold
}
foreach name {m17a m17b} {
    via via1 $cx($name) $gy($name)
    vwire m2 $cx($name) $gy($name) $track_hold
    via via2 $cx($name) $track_hold
}
via via1 [left m3] $sy(m3)
vwire m2 [left m3] $sy(m3) $track_hold
via via2 [left m3] $track_hold
via via1 [right m7] $sy(m7)
hwire m2 $sy(m7) [left m3] [right m7] 0.2
foreach x [list [expr {$x_mim - 13.41}] [expr {$x_mim + 11.95}]] {
    rect m4 [expr {$x - 0.5}] [expr {$track_hold - 0.2}] [expr {$x + 0.5}] [expr {$y_mim - 10.9}]
    via via3 $x $track_hold
}

# bottom plates joined, to VSS
rect m3 [expr {$x_mim - 0.6}] [expr {$y_mim - 11.35}] [expr {$x_mim + 0.6}] [expr {$y_mim + 11.35}]
rect m3 [expr {$x_vss - 0.4}] [expr {$y_mim - 5}] [expr {$x_mim - 24.55}] [expr {$y_mim + 5}]
via via2 $x_vss $y_mim

# crystal pins and common mode to the left edge
foreach {name track} [list m1 $track_xin m8 $track_cm m2 $track_xout] {
    set x [expr {$name eq "m8" ? [between m8 m9] : $cx($name)}]
    via via1 $x $gy($name)
    vwire m2 $x $gy($name) $track
    via via2 $x $track
    hwire m3 $track $x_left $x
}

# det_vdd: follower drains and the supply switch
hwire m3 $track_a [right m1] [left m23]
foreach x [list [right m1] [right m9]] {
    via via1 $x $sy(m1)
    vwire m2 $x $sy(m1) $track_a
    via via2 $x $track_a
}
via via1 [left m23] $sy(m23)
vwire m2 [left m23] $sy(m23) $track_a
via via2 [left m23] $track_a

# VDD: comparator drains to the mirror's rail
hwire m3 $track_a [left m17a] [between m21 m22]
foreach x [list [left m17a] [right m17b]] {
    via via1 $x $sy(m17a)
    vwire m2 $x $sy(m17a) $track_a
    via via2 $x $track_a
}
set x [between m21 m22]
via via1 $x $sy(m21)
vwire m2 $x $sy(m21) $track_a
via via2 $x $track_a

# ct: comparator sources to the tail sink
hwire m3 $track_b [right m17a] [right m19]
foreach x [list [right m17a] [right m18b] [right m19]] {
    set y [expr {$x == [right m19] ? $sy(m19) : $sy(m17a)}]
    via via1 $x $y
    vwire m2 $x $y $track_b
    via via2 $x $track_b
}

# boost: comparator drain straight down to the mirror diode
set x_boost [between m18a m18b]
via via1 $x_boost $sy(m18a)
via via1 $x_boost $sy(m21)
vwire m2 $x_boost $sy(m21) $sy(m18a)

# ref: resistor end, pmos turn and reference gates on one vertical
set x_ref [right m14]
via via1 $x_ref $sy(m14)
via via1 $x_ref $gy(m18a)
vwire m2 $x_ref $track_r $gy(m18a)
via via2 $x_ref $track_r

# ref0: reference followers, reference sinks and the other resistor end
set x_ref0 [between m8 m9]
via via1 $x_ref0 $sy(m8)
vwire m2 $x_ref0 $track_r $sy(m8)
via via2 $x_ref0 $track_r
via via1 [right m10] $sy(m10)
vwire m2 [right m10] $track_r $sy(m10)
via via2 [right m10] $track_r

# resistor ends: contacts, then up to the track
foreach {side x_end} [list ref0 [expr {28.29 - $r_half + 0.74}] ref [expr {28.29 + $r_half - 0.74}]] {
    set top [expr {$r_height - 0.59}]
    rect mcon [expr {$x_end - 0.095}] [expr {$top - 2.0}] [expr {$x_end + 0.095}] $top
    rect m1 [expr {$x_end - 0.125}] [expr {$top - 2.07}] [expr {$x_end + 0.125}] [expr {$top + 0.07}]
    via via1 $x_end [expr {$top - 0.2}]
    vwire m2 $x_end [expr {$top - 0.2}] $track_r
    via via2 $x_end $track_r
    if {$side eq "ref0"} {
        hwire m3 $track_r $x_end [right m10]
    } else {
        hwire m3 $track_r $x_ref $x_end
    }
}

# en_b: clamp gate and supply switch gate, out to the left edge
set x_en 30.7
rect m1 [expr {$cx(m23) - 0.23}] $gy(m23) [expr {$cx(m23) + 0.23}] [expr {$y_d + 1.75}]
rect m1 [expr {$x_en - 0.16}] [expr {$y_d + 1.45}] [expr {$cx(m23) + 0.23}] [expr {$y_d + 1.75}]
via via1 $x_en [expr {$y_d + 1.6}]
vwire m2 $x_en [expr {$y_d + 1.6}] $track_b
via via1 $cx(m7) $gy(m7)
vwire m2 $cx(m7) $gy(m7) $track_b
foreach x [list $cx(m7) $x_en] { via via2 $x $track_b }
hwire m3 $track_b $x_left $x_en

# pb: pmos turn gate
via via1 34.5 $gy(m14)
vwire m2 34.5 $gy(m14) $track_c
via via2 34.5 $track_c
hwire m3 $track_c $x_left 34.5

# tail_ref: mirror outputs to the right edge
via via1 [right m22] $sy(m22)
hwire m2 $sy(m22) [right m22] $x_edge 0.32

# drive tail: second unit's ends across the rows, foot down to the switch
foreach {upper lower x} [list m25 m26 [right m25] m26 m24 [left m26]] {
    via via1 $x $sy($upper)
    via via1 $x $sy($lower)
    vwire m2 $x $sy($lower) $sy($upper)
}

# rail ties of the drive block
foreach {name side} {m24 right m31 left} {
    set x [$side $name]
    rect m1 [expr {$x - 0.115}] $sy($name) [expr {$x + 0.115}] $rail_c2
}
foreach {name side rail} [list m32 left [expr {$y_p1 - 1.155}] m27 right [expr {$y_p2 + 1.155}] \
                               m28 left [expr {$y_p3 - 1.155}]] {
    set x [$side $name]
    rect m1 [expr {$x - 0.115}] $sy($name) [expr {$x + 0.115}] $rail
}

# VDD down to the drive block's well rails
set x_vdd 61.5
foreach y [list [expr {$y_p3 - 1.155}] [expr {$y_p1 - 1.155}] $rail_d] { via via1 $x_vdd $y }
vwire m2 $x_vdd [expr {$y_p3 - 1.155}] $rail_d

# second boost diode and output: gates facing, drains up to their switches
rect m1 [expr {$cx(m27) - 0.5}] $gy(m28) [expr {$cx(m27) + 0.5}] $gy(m27)
foreach {leg switch side} {m27 m29 left m28 m30 right} {
    set x [$side $leg]
    via via1 $x $sy($leg)
    via via1 $x $sy($switch)
    vwire m2 $x $sy($leg) $sy($switch)
}

# boost: diode switch and gates, up and across to the comparator's boost node
set x_switch [right m29]
via via1 $x_switch $sy(m29)
via via1 $x_switch $gy(m27)
vwire m2 $x_switch $gy(m27) $sy(m29)
via via2 $x_switch [expr {$y_p2 + 0.7}]
vwire m3 $x_switch [expr {$y_p2 + 0.7}] [expr {$track_boost + 0.15}] 0.3
hwire m3 $track_boost $x_boost [expr {$x_switch + 0.15}] 0.3
via via2 $x_boost $track_boost
vwire m2 $x_boost $track_boost $sy(m21) 0.32

# tail_ref: output switch up to the mirror's output wire
set x [left m30]
set y [expr {$gy(m30) + 0.06}]
via via1 $x $sy(m30)
vwire m2 $x $sy(m30) $y
via via2 $x $y
vwire m3 $x $y $sy(m22) 0.3
via via2 $x $sy(m22)

# drive_b: inverter drains and the pfet switches' gates
hwire m1 $track_drive_b $cx(m29) $cx(m30) 0.23
foreach name {m29 m30} { vwire m1 $cx($name) $gy($name) $track_drive_b 0.23 }
set x [right m32]
foreach y [list $sy(m32) $track_drive_b $sy(m31)] { via via1 $x $y }
vwire m2 $x $sy(m32) $sy(m31)

# DRIVE: tail switch and inverter gates, out to the right edge
set x_drive 62.45
hwire m1 $gy(m24) $cx(m24) 66.5 0.23
foreach y [list $gy(m31) $gy(m32)] { via via1 $x_drive $y }
vwire m2 $x_drive $gy(m32) $gy(m31)
hwire m1 $gy(m32) $x_drive $cx(m32) 0.23
via via1 66.5 $gy(m24)
hwire m2 $gy(m24) 66.5 67.0 0.32
via via2 67.0 $gy(m24)
hwire m3 $gy(m24) 67.0 $x_edge 0.4

# ports
set ports [list \
    VDD m1 [expr {$x_right - 0.4}] $rail_d \
    VSS m2 $x_vss 20.0 \
    XIN m3 [expr {$x_left + 0.2}] $track_xin \
    XOUT m3 [expr {$x_left + 0.2}] $track_xout \
    cm m3 [expr {$x_left + 0.2}] $track_cm \
    tail_ref m2 [expr {$x_right - 0.2}] $sy(m22) \
    nb m1 [expr {$x_left + 0.2}] $gy(m13) \
    pb m3 [expr {$x_left + 0.2}] $track_c \
    en_b m3 [expr {$x_left + 0.2}] $track_b \
    DRIVE m3 [expr {$x_edge - 0.2}] $gy(m24)]
set index 1
foreach {name layer x y} $ports {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make $index
    incr index
}

select top cell
gds write xo_reg
quit -noprompt
