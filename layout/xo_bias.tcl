# xo_bias: reference mirror and enable, kit generators wired by hand (um, origin at lower left)

drc off
units internal
snap internal
load xo_bias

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
array set via_layers {via1 {m1 m2 0.16 0.13} via2 {m2 m3 0.2 0.14}}
proc via {type x y} {
    global via_layers
    lassign $via_layers($type) lower upper pad cut
    foreach layer [list $lower $upper] {
        rect $layer [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    rect $type [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
}

# generator cell with its origin at x y, upside down if flip
proc device {name model x y parameters flip} {
    set p [sky130::${model}_defaults]
    foreach {key value} $parameters { dict set p $key $value }
    box values 0 0 0 0
    magic::gencell sky130::$model $name {*}$p
    select cell $name
    set def [instance list celldef]
    delete
    if {$flip} {
        getcell $def child 0 0 parent [um $x] [um $y] v
    } else {
        getcell $def child 0 0 parent [um $x] [um $y]
    }
    identify $name
    select clear
}

# A row of devices abutting on their guard rings, from the left edge of the
# first ring. Each device records its centre and the heights of its pads and
# gate bar. A flipped row has its gate bars below.
proc row {model width length x y flip names} {
    global cx sy gy half
    set pfet [string match *pfet* $model]
    set sd [expr {$pfet ? -0.18 : -0.155}]
    set gate [expr {$sd + $width/2.0 + ($pfet ? 0.32 : 0.275)}]
    set sign [expr {$flip ? -1 : 1}]
    set x [expr {$x + ($length + 1.43)/2.0 + 0.085}]
    foreach name $names {
        device $name $model $x $y [list w $width l $length botc 0 viagb 100] $flip
        set cx($name) $x
        set half($name) [expr {$length/2.0 + 0.145}]
        set sy($name) [expr {$y + $sign*$sd}]
        set gy($name) [expr {$y + $sign*$gate}]
        set x [expr {$x + $length + 1.43}]
    }
}

proc left {name} { global cx half; return [expr {$cx($name) - $half($name)}] }
proc right {name} { global cx half; return [expr {$cx($name) + $half($name)}] }
proc between {a b} { return [expr {([right $a] + [left $b])/2}] }

# shared pad of two neighbours, across their common ring, tied to the rail
proc bridge {a b rail} {
    global sy
    set x [between $a $b]
    rect m1 [expr {[right $a] - 0.115}] [expr {$sy($a) - 0.2}] [expr {[left $b] + 0.115}] [expr {$sy($a) + 0.2}]
    rect m1 [expr {$x - 0.2}] $sy($a) [expr {$x + 0.2}] $rail
}

proc gatebar {a b} {
    global cx gy
    hwire m1 $gy($a) $cx($a) $cx($b) 0.23
}

# one pad straight to the rail
proc tie {x name rail} {
    global sy
    rect m1 [expr {$x - 0.115}] $sy($name) [expr {$x + 0.115}] $rail
}

# diode: the pad at x joined to its own gate bar
proc diode {name x} {
    global cx sy gy half
    set bar [expr {$gy($name) + ($gy($name) > $sy($name) ? 0.115 : -0.115)}]
    set reach [expr {$half($name) - 0.345}]
    set inner [expr {$x < $cx($name) ? $cx($name) - $reach : $cx($name) + $reach}]
    rect m1 [expr {$x + ($x < $cx($name) ? -0.115 : 0.115)}] $sy($name) $inner $bar
}

# every terminal of a dummy to its rail
proc dummy {name rail} {
    global gy
    set bar [expr {$gy($name) + ($gy($name) > $rail ? 0.115 : -0.115)}]
    rect m1 [expr {[left $name] - 0.115}] $rail [expr {[right $name] + 0.115}] $bar
}

# m2 riser from a device's pad or gate to a third metal track
proc riser {x y track} {
    via via1 $x $y
    vwire m2 $x $y $track
    via via2 $x $track
}

set W 56.4
set H 9.42

# rows, rails and tracks. The switches' rings are smaller, so their rows sit
# 0.29 um off the mirror rows to share the rails.
set y_n 1.6
set y_sw [expr {$y_n - 0.29}]
set y_p [expr {$y_n + 6.2}]
set y_psw [expr {$y_p + 0.29}]
set rail_vss [expr {$y_n - 1.13}]
set rail_vdd [expr {$y_p + 1.155}]
set track_iref [expr {$y_n + 1.6}]
set track_tail [expr {$y_n + 2.4}]
set track_enb [expr {$y_n + 3.2}]
set track_en [expr {$y_n + 4.0}]
set track_pb [expr {$y_n + 4.8}]

# Mirror units in rows of five with dummies at the ends. M3 sits at the
# centre between M5 and a dummy unit, and the two pb diode units flank M9.
row sky130_fd_pr__nfet_01v8 1 8 0.4 $y_n 0 {dn0 m5 m3 dn1 dn2}
row sky130_fd_pr__pfet_01v8 1 8 0.4 $y_p 1 {dp0 m7a m9 m7b dp1}

# switches 0.8 um past the last ring, the pmos pair above the nmos ones
set x_switch [expr {[right dn2] + 0.655 + 0.8}]
row sky130_fd_pr__nfet_01v8 0.42 1 $x_switch $y_sw 0 {m2 m4 m10}
row sky130_fd_pr__pfet_01v8 0.42 1 $x_switch $y_psw 1 {m1 m8}

# Join the mirror and switch wells (both VDD) across the gap, because a row of
# five pmos units leaves them 0.44 um apart, under the 1.27 um nwell spacing.
rect nwell [right dp1] [expr {$y_psw - 1.13}] [left m1] [expr {$y_psw + 1.13}]

# supply rails along the bottom and top edges
rect m1 0 0 $W [expr {$rail_vss + 0.115}]
rect m2 0 0 $W [expr {$rail_vss + 0.115}]
rect m1 0 [expr {$rail_vdd - 0.115}] $W $H
rect m2 0 [expr {$rail_vdd - 0.115}] $W $H
for {set x 1.0} {$x < $W} {set x [expr {$x + 2.5}]} {
    via via1 $x [expr {($rail_vss + 0.115)/2}]
    via via1 $x [expr {($rail_vdd - 0.115 + $H)/2}]
}

foreach name {dn0 dn1 dn2} { dummy $name $rail_vss }
foreach name {dp0 dp1} { dummy $name $rail_vdd }

# IREF: M3 drain to the gate line of the row, out to both edges
diode m3 [left m3]
gatebar m5 m3
hwire m3 $track_iref 0 $W
riser $cx(m3) $gy(m3) $track_iref
riser [right m4] $sy(m4) $track_iref

# sources to the rails
tie [right m5] m5 $rail_vss
tie [right m3] m3 $rail_vss
tie [right m10] m10 $rail_vss
bridge m2 m4 $rail_vss
bridge m7a m9 $rail_vdd
tie [left m7b] m7b $rail_vdd
bridge m1 m8 $rail_vdd

# pb: both diode units on the gate bar, M5 drain straight up to M7a, and the M8 drain
diode m7a [left m7a]
diode m7b [right m7b]
gatebar m7a m7b
hwire m3 $track_pb 0 [right m8]
via via1 [left m5] $sy(m5)
vwire m2 [left m5] $sy(m5) $sy(m7a)
via via1 [left m7a] $sy(m7a)
via via2 [left m5] $track_pb
riser [right m8] $sy(m8) $track_pb

# tail_ref: M9 drain and M10 drain
hwire m3 $track_tail 0 [left m10]
riser [right m9] $sy(m9) $track_tail
riser [left m10] $sy(m10) $track_tail

# en_b: inverter drains, one riser through every track, and the gates of M4 and M10
set x_enb [left m2]
via via1 $x_enb $sy(m2)
vwire m2 $x_enb $sy(m2) $sy(m1)
via via1 $x_enb $sy(m1)
via via2 $x_enb $track_enb
gatebar m4 m10
set x_gate [between m4 m10]
riser $x_gate $gy(m4) $track_enb
hwire m3 $track_enb 0 $x_gate

# EN: inverter gates and M8, in from the right edge
gatebar m1 m8
via via1 $cx(m2) $gy(m2)
vwire m2 $cx(m2) $gy(m2) $gy(m1)
via via1 $cx(m1) $gy(m1)
via via2 $cx(m2) $track_en
hwire m3 $track_en $cx(m2) $W

# ports
set ports [list \
    VDD m2 0.2 [expr {($rail_vdd - 0.115 + $H)/2}] \
    VSS m2 0.2 [expr {($rail_vss + 0.115)/2}] \
    IREF m3 [expr {$W - 0.2}] $track_iref \
    EN m3 [expr {$W - 0.2}] $track_en \
    en_b m3 0.2 $track_enb \
    pb m3 0.2 $track_pb \
    tail_ref m3 0.2 $track_tail \
    IREF m3 0.2 $track_iref]
set index 1
foreach {name layer x y} $ports {
    box values [um [expr {$x - 0.2}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    if {[info exists port($name)]} {
        port make $port($name)
    } else {
        set port($name) $index
        port make $index
        incr index
    }
}

select top cell
gds write xo_bias
quit -noprompt
