# xo_core layout: the kit's device generators, placed and wired by hand (um, origin at lower left)

drc off
units internal
snap internal
load xo_core

# helpers
proc u {x} {return [expr {round($x * 200)}]}

proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.4}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {w 0.4}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc pad {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# contact from layer "from" up to layer "to" (0 li, 1 m1 ... 4 m4)
proc via {x y from to} {
    set cut {mcon via1 via2 via3}
    set metal {li m1 m2 m3 m4}
    set size {{0.17 0.33 0.29} {0.26 0.32 0.32} {0.28 0.37 0.5} {0.32 0.5 0.5}}
    for {set level $from} {$level < $to} {incr level} {
        lassign [lindex $size $level] cutsize below above
        if {$level > $from} {set below 0.5}
        if {$level + 1 < $to} {set above 0.5}
        pad [lindex $metal $level] $x $y $below
        pad [lindex $metal [expr {$level + 1}]] $x $y $above
        pad [lindex $cut $level] $x $y $cutsize
    }
}

# one kit device, its origin at x y, flipped by h or v
proc device {generator name x y flip args} {
    set params [sky130::${generator}_defaults]
    foreach {key value} $args {dict set params $key $value}
    box values 0 0 0 0
    magic::gencell sky130::$generator $name {*}$params
    select cell $name
    set def [instance list celldef]
    delete
    if {$flip eq ""} {
        getcell $def child 0 0 parent [u $x] [u $y]
    } else {
        getcell $def child 0 0 parent [u $x] [u $y] $flip
    }
    identify $name
    select clear
}

proc nfet {name x y w l nf flip args} {
    device sky130_fd_pr__nfet_01v8 $name $x $y $flip w $w l $l nf $nf guard 0 {*}$args
}

# poly snake, each finger l long, one extracted device
proc snake {name x y l nx flip} {
    device sky130_fd_pr__res_xhigh_po_0p35 $name $x $y $flip l $l nx $nx snake 1
}

proc mim {name x y side ny flip} {
    device sky130_fd_pr__cap_mim_m3_1 $name $x $y $flip w $side l $side ny $ny
}

# substrate tap strip with first metal on top
proc ptap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect li $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
}

# contact onto a generator's local interconnect (resistor end, guard ring)
proc tie {x y} {
    pad mcon $x $y 0.17
    pad m1 $x $y 0.32
}

proc port_label {name layer x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
}

set W 190.0
set H 262.4
set xc [expr {$W / 2}]

# supply frame: VSS on first metal round the block
rect m1 0.2 0.2 0.8 [expr {$H - 0.2}]
rect m1 [expr {$W - 0.8}] 0.2 [expr {$W - 0.2}] [expr {$H - 0.2}]
rect m1 0.2 0.2 [expr {$W - 0.2}] 1.0
rect m1 0.2 [expr {$H - 1.0}] [expr {$W - 0.2}] [expr {$H - 0.2}]

# Cf: eight 30 um units in four columns, top plates on tail_gate
set yCf 34.0
for {set k 0} {$k < 4} {incr k} {
    set x [expr {17.93 + $k * 33.36}]
    mim cf$k $x $yCf 30 2 ""
    # bottom plate strip down to the VSS bar
    rect m4 [expr {$x + 15.41}] 0.3 [expr {$x + 15.93}] 2.5
    via [expr {$x + 15.67}] 0.6 1 4
    # Past the last unit the generator's top plate is only a narrow strip, so
    # the tab up to the tail_gate bar starts inside the plate.
    rect m4 [expr {$x - 14.5}] 64.5 [expr {$x + 13.0}] 66.4
}
rect m4 2.0 0.3 134.0 1.1
rect m4 2.0 66.0 134.0 66.8

# Rf, flipped so that tail_gate is at the top left and tail_ref at the bottom right
snake r3 156.81 $yCf 55.17 49 h
tie 136.89 63.2
via 136.89 63.2 1 2
vwire m2 136.89 63.2 68.6
tie 176.73 4.8
hwire m1 4.8 176.73 181.5 0.32
via 181.5 4.8 1 2
vwire m2 181.5 4.8 76.5
tie 156.81 3.17
vwire m1 156.81 0.6 3.17 0.32

# dummy, A B A B, M6, B A B A, dummy: both halves share one centroid with M6
set yT 71.2
set tailA {28.265 63.705 126.295 161.735}
set tailB {45.985 81.425 108.575 144.015}
foreach x $tailA i {0 1 2 3} {nfet m5a$i $x $yT 4 8 2 "" topc 0}
foreach x $tailB i {0 1 2 3} {nfet m5b$i $x $yT 4 8 2 "" topc 0}
nfet m6 $xc $yT 4 8 1 "" topc 0
nfet dummy_tail0 14.69 $yT 4 8 1 "" topc 0
nfet dummy_tail1 175.31 $yT 4 8 1 "" topc 0

set trackVSS [expr {$yT + 2.9}]
set trackS1 [expr {$yT + 3.7}]
set trackS2 [expr {$yT + 4.5}]
set trackRef [expr {$yT + 5.3}]
set yGate [expr {$yT - 2.7}]

# substrate tap under the row, tied to the frame
rect psd 9.5 [expr {$yT - 4.0}] 180.5 [expr {$yT - 3.4}]
rect psc 9.62 [expr {$yT - 3.88}] 180.38 [expr {$yT - 3.52}]
rect li 9.5 [expr {$yT - 4.0}] 180.5 [expr {$yT - 3.4}]
rect m1 0.2 [expr {$yT - 4.0}] [expr {$W - 0.2}] [expr {$yT - 3.4}]

# gate bars onto tail_gate, M6 apart
rect m1 20.14 [expr {$yT - 3.2}] 89.55 [expr {$yT - 2.005}]
rect m1 100.45 [expr {$yT - 3.2}] 169.86 [expr {$yT - 2.005}]
hwire m2 $yGate 20.14 136.89
foreach x [concat $tailA $tailB] {
    foreach dx {-4.145 4.145} {via [expr {$x + $dx}] $yGate 1 2}
}
# Cf bar down to the tail_gate line
via 90.0 66.55 3 4
vwire m3 90.0 66.55 $yGate 0.5
via 90.0 $yGate 2 3

# drains and sources up to their tracks
foreach x [concat $tailA $tailB] {
    foreach dx {-8.29 8.29} {
        vwire m1 [expr {$x + $dx}] [expr {$yT + 2.0}] $trackVSS 0.23
        via [expr {$x + $dx}] $trackVSS 1 2
    }
}
foreach x $tailA {
    vwire m1 $x [expr {$yT + 2.0}] $trackS1 0.23
    via $x $trackS1 1 2
}
foreach x $tailB {
    vwire m1 $x [expr {$yT + 2.0}] $trackS2 0.23
    via $x $trackS2 1 2
}
vwire m1 90.855 [expr {$yT + 2.0}] $trackVSS 0.23
via 90.855 $trackVSS 1 2
vwire m1 99.145 [expr {$yT + 2.0}] $trackRef 0.23
via 99.145 $trackRef 1 2
# M6 is the diode: gate over to drain below the tracks
via $xc [expr {$yT - 2.12}] 1 2
vwire m2 $xc [expr {$yT - 2.12}] $yT
hwire m2 $yT $xc 99.145
via 99.145 $yT 1 2

# dummies to VSS
foreach x {14.69 175.31} {
    rect m1 [expr {$x - 4.26}] [expr {$yT - 4.0}] [expr {$x + 4.26}] [expr {$yT - 2.005}]
    foreach dx {-4.145 4.145} {
        vwire m1 [expr {$x + $dx}] [expr {$yT - 2.5}] $trackVSS 0.23
        via [expr {$x + $dx}] $trackVSS 1 2
    }
}

hwire m2 $trackVSS 10.545 179.455
hwire m2 $trackS1 28.265 166.475
hwire m2 $trackS2 45.985 175.605
hwire m2 $trackRef 99.145 181.5

# Cs: eight 24.35 um units, halves in a checkerboard, bottom plates on opposite sources
set yB 89.9
set yA [expr {$yB + 30.35}]
set capTop [expr {$yB + 12.175}]
set busS1 [expr {$capTop + 2.4}]
set busS2 [expr {$capTop + 3.6}]
set viaB [expr {$capTop + 1.725}]
set viaA [expr {$capTop + 4.275}]
hwire m2 $busS1 26.0 164.0
hwire m2 $busS2 26.0 164.0
for {set k 0} {$k < 4} {incr k} {
    set x [expr {53.435 + $k * 27.71}]
    # row B: C5 (top s1) on even columns, C4 (top s2) on odd ones
    mim cs_b$k $x $yB 24.35 1 ""
    set top [expr {$k % 2 ? $busS2 : $busS1}]
    set bottom [expr {$k % 2 ? $busS1 : $busS2}]
    rect m4 [expr {$x - 8.3}] [expr {$yB + 11.5}] [expr {$x - 7.7}] [expr {$viaB + 0.25}]
    via [expr {$x - 8}] $viaB 3 4
    vwire m3 [expr {$x - 8}] $viaB $top 0.5
    via [expr {$x - 8}] $top 2 3
    vwire m3 [expr {$x + 4}] [expr {$yB + 12.0}] $bottom 0.5
    via [expr {$x + 4}] $bottom 2 3
    # row A: C4 on even columns, C5 on odd ones
    mim cs_a$k $x $yA 24.35 1 ""
    set top [expr {$k % 2 ? $busS1 : $busS2}]
    set bottom [expr {$k % 2 ? $busS2 : $busS1}]
    rect m4 [expr {$x - 4.3}] [expr {$viaA - 0.25}] [expr {$x - 3.7}] [expr {$yA - 11.5}]
    via [expr {$x - 4}] $viaA 3 4
    vwire m3 [expr {$x - 4}] $viaA $top 0.5
    via [expr {$x - 4}] $top 2 3
    vwire m3 [expr {$x + 8}] [expr {$yA - 12.0}] $bottom 0.5
    via [expr {$x + 8}] $bottom 2 3
}

# Rs, both ends at the bottom, onto the tail tracks
snake r4 171.04 103.115 45.0 12 ""
tie 166.475 80.0
vwire m1 166.475 80.0 $trackS1 0.3
via 166.475 $trackS1 1 2
tie 175.605 80.0
vwire m1 175.605 80.0 $trackS2 0.3
via 175.605 $trackS2 1 2
tie 170.0 78.71
vwire m1 170.0 78.71 $trackVSS 0.3
via 170.0 $trackVSS 1 2

# dummy, M1, M2 (two fingers sharing XOUT), M1, dummy
set yP 180.5
nfet dummy_pair0 89.495 $yP 5 1 1 "" botc 0
nfet m1a 91.925 $yP 5 1 1 "" botc 0
nfet m2 $xc $yP 5 1 2 "" botc 0
nfet m1b 98.075 $yP 5 1 1 "" botc 0
nfet dummy_pair1 100.505 $yP 5 1 1 "" botc 0

set trackPS1 [expr {$yP - 3.6}]
set trackPS2 [expr {$yP - 4.4}]
set trackPXout [expr {$yP - 5.2}]
set trackPXin [expr {$yP - 6.0}]
set yG2 [expr {$yP + 3.5}]
set yG1 [expr {$yP + 4.3}]
set yBottom 134.0

# taps at both ends, dummies tied to them
foreach x {87.2 102.8} {
    rect psd [expr {$x - 0.3}] [expr {$yP - 2.8}] [expr {$x + 0.3}] [expr {$yP + 2.6}]
    rect psc [expr {$x - 0.18}] [expr {$yP - 2.68}] [expr {$x + 0.18}] [expr {$yP + 2.48}]
    rect li [expr {$x - 0.3}] [expr {$yP - 2.8}] [expr {$x + 0.3}] [expr {$yP + 2.6}]
    rect m1 [expr {$x - 0.3}] [expr {$yP - 3.2}] [expr {$x + 0.3}] [expr {$yP + 2.8}]
}
rect m1 87.4 [expr {$yP - 3.2}] 90.3 [expr {$yP - 2.8}]
rect m1 88.735 [expr {$yP - 3.0}] 88.965 [expr {$yP - 2.6}]
rect m1 90.025 [expr {$yP - 3.0}] 90.255 [expr {$yP - 2.6}]
rect m1 87.4 [expr {$yP + 2.5}] 89.975 [expr {$yP + 2.8}]
rect m1 99.7 [expr {$yP - 3.2}] 102.6 [expr {$yP - 2.8}]
rect m1 99.745 [expr {$yP - 3.0}] 99.975 [expr {$yP - 2.6}]
rect m1 101.035 [expr {$yP - 3.0}] 101.265 [expr {$yP - 2.6}]
rect m1 100.025 [expr {$yP + 2.5}] 102.6 [expr {$yP + 2.8}]

# sources and drains down to the tracks
foreach {x track} [list 91.28 $trackPXin 92.57 $trackPS1 93.71 $trackPS2 95.0 $trackPXout \
        96.29 $trackPS2 97.43 $trackPS1 98.72 $trackPXin] {
    vwire m1 $x [expr {$yP - 2.6}] $track 0.23
    via $x $track 1 2
}
hwire m2 $trackPS1 85.0 97.43
hwire m2 $trackPS2 93.71 105.0
hwire m2 $trackPXout 84.2 100.4
hwire m2 $trackPXin 89.6 105.8

# gates: g2 on the middle fingers, g1 on the outer ones above it
rect m1 93.875 [expr {$yP + 2.505}] 96.125 [expr {$yP + 2.735}]
vwire m1 $xc [expr {$yP + 2.75}] $yG2 0.3
via $xc $yG2 1 2
foreach x {91.925 98.075} {
    vwire m1 $x [expr {$yP + 2.75}] $yG1 0.3
    via $x $yG1 1 2
}
hwire m2 $yG1 57.0 98.075
hwire m2 $yG2 $xc 133.0

# verticals below the pair: s1, VSS, XIN | XOUT, VSS, s2
foreach {x top bus bottom} [list 85.0 $trackPS1 $busS1 $trackS1 105.0 $trackPS2 $busS2 $trackS2] {
    vwire m1 $x $top $bottom
    foreach y [list $top $bus $bottom] {via $x $y 1 2}
}
foreach x {87.2 102.8} {
    vwire m1 $x [expr {$yP - 3.0}] $trackVSS
    via $x $trackVSS 1 2
}
foreach {x top} [list 89.6 $trackPXin 100.4 $trackPXout] {
    vwire m1 $x $top $yBottom
    foreach y [list $top $yBottom] {via $x $y 1 2}
}
hwire m2 $yBottom 0.5 89.6
hwire m2 $yBottom 100.4 189.5

# Each Cc is reached only at its side edges: the gate at the outer edge, on the
# top plate, and the drain at the inner edge, on the bottom plate's contact strip.
# C1 is mirrored so that its strip also faces the pair.
set yC 159.225
mim c2 70.6 $yC 22.3 2 ""
mim c1 119.4 $yC 22.3 2 h
via 84.2 $trackPXout 2 4
hwire m4 $trackPXout 82.08 84.45 0.6
via 105.8 $trackPXin 2 4
hwire m4 $trackPXin 105.55 107.92 0.6

# gate bias snakes at the far edges, VSS between them
snake r1 28.51 $yC 41.54 65 ""
snake r2 161.49 $yC 41.54 65 h
tie 55.07 181.6
hwire m1 181.6 55.07 57.0 0.32
via 57.0 181.6 1 4
vwire m2 57.0 181.6 $yG1
hwire m4 181.6 56.7 59.12 0.6
tie 134.93 181.6
hwire m1 181.6 133.0 134.93 0.32
via 133.0 181.6 1 4
vwire m2 133.0 181.6 $yG2
hwire m4 181.6 130.88 133.3 0.6
tie 1.95 136.6
vwire m1 1.95 136.6 $yBottom 0.3
via 1.95 $yBottom 1 2
tie 188.05 136.6
vwire m1 188.05 136.6 $yBottom 0.3
via 188.05 $yBottom 1 2
foreach x {1.21 188.79} {
    tie $x $yC
}
hwire m1 $yC 0.2 1.37 0.32
hwire m1 $yC 188.63 189.8 0.32

# pins up the edges to the load and averaging band
set yTop 186.2
vwire m2 0.5 $yBottom $yTop
vwire m2 189.5 $yBottom $yTop
hwire m2 $yTop 0.5 75.0
hwire m2 $yTop 115.0 189.5

# loads, follower and averaging
set yL 190.8
device sky130_fd_pr__pfet_01v8 m3m4 $xc $yL "" w 2 l 20 nf 2
via 74.71 $yL 1 2
vwire m2 74.71 $yL $yTop
via 115.29 $yL 1 2
vwire m2 115.29 $yL $yTop
rect m1 74.875 [expr {$yL + 1.205}] 115.125 [expr {$yL + 1.435}]

# VDD: source, n-well ring and the follower's drain
set yVdd [expr {$yL + 2.5}]
set yLoad [expr {$yL + 3.7}]
via $xc $yL 1 2
tie $xc [expr {$yL + 1.83}]
via $xc [expr {$yL + 1.83}] 1 2
vwire m2 $xc $yL $yVdd
hwire m2 $yVdd $xc 112.56

# load_gate from the follower and the sink to the load gates
vwire m1 80.0 [expr {$yL + 1.3}] $yLoad 0.3
via 80.0 $yLoad 1 2
hwire m2 $yLoad 73.77 108.27

# sink (four 1/8 in series, gates on nb) and follower
set yS 198.8
nfet sink 90.35 $yS 1 8 4 "" topc 0
nfet m7 110.415 $yS 4 4 1 "" botc 0
rect m1 73.935 [expr {$yS - 0.735}] 106.765 [expr {$yS - 0.505}]
via 73.77 [expr {$yS + 0.15}] 1 2
vwire m2 73.77 [expr {$yS + 0.15}] $yLoad
vwire m1 108.27 [expr {$yS - 2.0}] $yLoad 0.23
via 108.27 $yLoad 1 2
vwire m1 112.56 [expr {$yS - 2.0}] $yVdd 0.23
via 112.56 $yVdd 1 2
ptap 73.5 [expr {$yS + 3.2}] 114.0 [expr {$yS + 3.8}]
vwire m1 106.93 [expr {$yS + 0.5}] [expr {$yS + 3.5}] 0.23
# VSS from the pair's tap up the middle on third metal
via 102.8 [expr {$yP + 2.0}] 1 3
vwire m3 102.8 [expr {$yP + 2.0}] [expr {$yS + 3.5}] 0.5
via 102.8 [expr {$yS + 3.5}] 1 3

# bypass capacitors, bottom plates on the pins, top plates on cm
set y6 215.5
set y7 239.7
mim c6 $xc $y6 22.3 1 h
mim c7 $xc $y7 22.3 1 ""
rect m4 88.0 [expr {$y6 + 10.8}] 102.0 [expr {$y7 - 10.8}]
via 74.0 $yTop 2 3
vwire m3 74.0 $yTop $y6 0.5
hwire m3 $y6 74.0 83.5 0.5
via 116.0 $yTop 2 3
vwire m3 116.0 $yTop $y7 0.5
hwire m3 $y7 106.5 116.0 0.5

# averaging snakes, pins at the bottom, cm at the top
set yR 223.64
set yCm 260.6
snake r5 35.98 $yR 65.17 83 ""
snake r6 154.02 $yR 65.17 83 h
tie 1.95 189.3
vwire m1 1.95 189.3 $yTop 0.3
via 1.95 $yTop 1 2
tie 188.05 189.3
vwire m1 188.05 189.3 $yTop 0.3
via 188.05 $yTop 1 2
tie 70.01 258.0
vwire m1 70.01 258.0 $yCm 0.3
via 70.01 $yCm 1 2
tie 119.99 258.0
vwire m1 119.99 258.0 $yCm 0.3
via 119.99 $yCm 1 2
hwire m2 $yCm 70.01 119.99
rect m4 94.4 [expr {$y7 + 10.8}] 95.6 [expr {$yCm + 0.3}]
via $xc $yCm 2 4
via 110.415 [expr {$yS + 2.12}] 1 2
vwire m2 110.415 [expr {$yS + 2.12}] $yCm
foreach x {1.21 188.79} {
    tie $x $yR
}
hwire m1 $yR 0.2 1.37 0.32
hwire m1 $yR 188.63 189.8 0.32

# nb, VDD and cm up to the top edge, where the macro's wiring meets them
set yEdge [expr {$H - 0.2}]
via 80.0 [expr {$yS - 0.62}] 1 4
vwire m4 80.0 [expr {$yS - 0.62}] $yEdge 0.6
via 104.0 $yVdd 2 4
hwire m4 $yVdd 104.0 125.0 0.6
vwire m4 125.0 $yVdd $yEdge 0.6
via 115.0 $yCm 2 3
vwire m3 115.0 $yCm $yEdge 0.5

# ports
port_label VSS m1 0.5 100.0
port_label VDD m4 125.0 [expr {$yEdge - 0.3}]
port_label XIN m2 0.5 160.0
port_label XOUT m2 189.5 160.0
port_label tail_ref m2 181.5 40.0
port_label nb m4 80.0 [expr {$yEdge - 0.3}]
port_label cm m3 115.0 [expr {$yEdge - 0.3}]

select top cell
box values 0 0 [u $W] [u $H]
gds write xo_core.gds
quit -noprompt
