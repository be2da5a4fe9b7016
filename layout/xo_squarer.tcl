# xo_squarer: comparator, starved inverter and kit buffer, generators wired by hand (um, origin at lower left)

drc off
units internal
snap internal
load xo_squarer

proc um {value} { return [expr {round($value * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.4}} {
    set h [expr {$width/2}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.2}} {
    set h [expr {$width/2}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# via with its landing pads
array set via_layers {mcon {li m1 0.145 0.085} via1 {m1 m2 0.16 0.13} via2 {m2 m3 0.2 0.14}}
proc via {type x y} {
    global via_layers
    lassign $via_layers($type) lower upper pad cut
    foreach layer [list $lower $upper] {
        rect $layer [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    rect $type [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
}

# onto the kit cell's own local interconnect, which is not widened
proc contact {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

# from first metal at y up or down a second-metal stub to a third-metal track
proc drop {x y track} {
    via via1 $x $y
    vwire m2 $x $y $track
    via via2 $x $track
}

# Generator devices are centred on their origin. Each one records its centre,
# gate pad, source/drain strips and guard-ring rail; flip v puts the gate below.
proc device {name model x y w l {flip ""}} {
    global cx cy gx gy sy sw rail half small
    set w [expr {double($w)}]
    set l [expr {double($l)}]
    set p [sky130::${model}_defaults]
    foreach {key value} [list w $w l $l botc 0 viagb 100] { dict set p $key $value }
    box values 0 0 0 0
    magic::gencell sky130::$model $name {*}$p
    select cell $name
    set def [instance list celldef]
    delete
    if {$flip eq ""} {
        getcell $def child 0 0 parent [um $x] [um $y]
    } else {
        getcell $def child 0 0 parent [um $x] [um $y] $flip
    }
    identify $name
    select clear

    set pfet [string match *pfet* $model]
    set ring [expr {($w + ($pfet ? 1.31 : 1.26))/2}]
    set sign [expr {$flip eq "v" ? -1 : 1}]
    set cx($name) $x
    set cy($name) $y
    set half($name) [expr {$l/2 + 0.145}]
    set sw($name) [expr {$w/2}]
    set sy($name) [expr {$y + $sign*(-$ring + 0.475 + $w/2)}]
    set gy($name) [expr {$y + $sign*(-$ring + $w + ($pfet ? 0.795 : 0.75))}]
    set gx($name) [expr {max($l/2 - 0.02, 0.145)}]
    set rail($name) [expr {$y - $sign*$ring}]
    set small($name) [expr {$w < 1}]
}

# abutting guard rings, pitch l + 1.43
proc row {model w l x y flip names} {
    set x [expr {$x + ($l + 1.43)/2}]
    foreach name $names {
        device $name $model $x $y $w $l $flip
        set x [expr {$x + $l + 1.43}]
    }
}

proc strip {name side} {
    global cx half
    return [expr {$cx($name) + ($side eq "l" ? -1 : 1)*$half($name)}]
}

# via landing on a strip; on the small devices the pads are pushed apart so that both fit
proc pin {name side} {
    global cx small
    if {$small($name)} { return [expr {$cx($name) + ($side eq "l" ? -0.25 : 0.25)}] }
    return [strip $name $side]
}

proc to_track {name side track} {
    global sy
    drop [pin $name $side] $sy($name) $track
}

# strip straight onto its own guard-ring rail
proc to_rail {name side} {
    global sy sw rail
    set x [strip $name $side]
    set edge [expr {$rail($name) > $sy($name) ? $sy($name) + $sw($name) : $sy($name) - $sw($name)}]
    rect m1 [expr {$x - 0.115}] $edge [expr {$x + 0.115}] $rail($name)
}

# small devices: the gate via sits left of the pad, clear of the strips
proc gate_via {name} {
    global cx gy sy
    set side [expr {$gy($name) > $sy($name) ? 1 : -1}]
    set x [expr {$cx($name) - 0.35}]
    rect m1 [expr {$cx($name) - 0.51}] [expr {$gy($name) - 0.115}] [expr {$cx($name) + 0.145}] [expr {$gy($name) + 0.115}]
    via via1 $x [expr {$gy($name) + $side*0.05}]
    return [list $x [expr {$gy($name) + $side*0.05}]]
}

proc gatebar {a b} {
    global cx gx gy
    rect m1 [expr {$cx($a) - $gx($a)}] [expr {$gy($a) - 0.115}] [expr {$cx($b) + $gx($b)}] [expr {$gy($a) + 0.115}]
}

proc bridge {a b} {
    global sy sw
    rect m1 [expr {[strip $a r] - 0.115}] [expr {$sy($a) - $sw($a) + 0.02}] \
        [expr {[strip $b l] + 0.115}] [expr {$sy($a) + $sw($a) - 0.02}]
}

# every terminal of a dummy onto its rail
proc dummy {name} {
    global gy gx rail cx
    rect m1 [expr {[strip $name l] - 0.115}] $rail($name) [expr {[strip $name r] + 0.115}] \
        [expr {$gy($name) + ($gy($name) > $rail($name) ? 0.115 : -0.115)}]
}

# floorplan
set W 37.6
set H 27.4
set x0 [expr {$W/2}]
set x_vss 0.5
set x_vdd 1.9
set x_nb [expr {$W - 0.6}]

# rows, bottom to top
set y_pair 3.2
set y_load 8.4
set y_p1 11.31
set y_sink 17
set y_n 21.2
set y_p 25.1

# tracks
set t_xin 0.8
set t_xout 1.6
set t_tail 5.1
set t_left 5.9
set t_right 6.7
set t_pb 13.1
set t_compare 13.9
set t_mirror 14.7
set t_nb 15.5
set t_low 18.9
set t_high 19.7
set t_kick_down 23
set t_kick_up 23.8
set t_jog 22.5
set t_top 26.7

# Comparator pair as 1 um fingers, dummy A B B A dummy, then the tail sink;
# gates face down to the pins.
set pair_left [expr {$x0 - 7.29}]
row sky130_fd_pr__nfet_01v8 1 1 $pair_left $y_pair v {dummy_pair1 m1a m2a m2b m1b dummy_pair2}
row sky130_fd_pr__nfet_01v8 1 8 [expr {$x0 + 7.29}] $y_pair v {m11}

# Loads in common centroid, each of M3 to M6 centred on the axis:
# dummy M6 M5 M3 M4 M5 dummy M6 M4 M3 M6 M5 dummy
set load_left [expr {$x0 - 15.795}]
row sky130_fd_pr__pfet_01v8 1 1 $load_left $y_load v \
    {dummy_load1 m6a m5a m3a m4a m5b dummy_load2 m6b m4b m3b m6c m5c dummy_load3}

# Output mirror at both ends, starved-inverter and kick sources between. The
# row sits apart from the loads, because the two rows' ring contacts don't line up.
set p1_left [expr {$x0 - 16.575}]
row sky130_fd_pr__pfet_01v8 1 1 $p1_left $y_p1 "" {m7}
row sky130_fd_pr__pfet_01v8 1 8 [expr {$p1_left + 2.43}] $y_p1 "" {m13a m13b m21}
row sky130_fd_pr__pfet_01v8 1 1 [expr {$x0 + 14.145}] $y_p1 "" {m8}

# mirror diode and copy, then the nb sinks
set sink_left [expr {$x0 - 12.86}]
row sky130_fd_pr__nfet_01v8 1 2 $sink_left $y_sink v {m9 m10}
row sky130_fd_pr__nfet_01v8 1 8 [expr {$sink_left + 6.86}] $y_sink v {m18 m25}

# Minimum devices, NMOS below and PMOS above with each inverter's pair stacked
set small_left [expr {$x0 - 8.5}]
row sky130_fd_pr__nfet_01v8 0.42 0.15 $small_left $y_n "" {m17 m16 m19 m24 m28 m12 m22 m26}
row sky130_fd_pr__pfet_01v8 0.42 0.15 $small_left $y_p v {m14 m15 m20 m23 m27}

# hd buffer, its rail on the PMOS rail
set x_buf [expr {$x0 + 12.5}]
set y_buf [expr {$rail(m14) - 2.72}]
getcell sky130_fd_sc_hd__buf_2 child 0 0 parent [um $x_buf] [um $y_buf]
identify x1
select clear

# dummies
foreach name {dummy_pair1 dummy_pair2 dummy_load1 dummy_load2 dummy_load3} { dummy $name }

# pins to the comparator gates
set x_pin 5.0
foreach name {m1a m1b} {
    drop $cx($name) $gy($name) $t_xin
}
foreach name {m2a m2b} {
    drop $cx($name) $gy($name) $t_xout
}
hwire m3 $t_xin [expr {$x0 - $x_pin}] $cx(m1b)
hwire m3 $t_xout $cx(m2a) [expr {$x0 + $x_pin}]
via via2 [expr {$x0 - $x_pin}] $t_xin
via via2 [expr {$x0 + $x_pin}] $t_xout
vwire m2 [expr {$x0 - $x_pin}] 0.1 $t_xin
vwire m2 [expr {$x0 + $x_pin}] 0.1 $t_xout

# pair drains and sources
foreach {name side track} [list m1a l $t_left m1a r $t_tail m2a l $t_tail m2a r $t_right \
        m2b l $t_right m2b r $t_tail m1b l $t_tail m1b r $t_left m11 l $t_tail] {
    to_track $name $side $track
}
to_rail m11 r
hwire m3 $t_tail [strip m1a r] [strip m11 l]

# load gates and drains: drains on the outer strip, sources on the rail
foreach {name gate drain} {m6a left right m5a right left m3a left left m4a right right m5b right left
                          m6b left right m4b right right m3b left left m6c left right m5c right left} {
    set side [expr {$cx($name) < $x0 ? "l" : "r"}]
    set other [expr {$side eq "l" ? "r" : "l"}]
    drop $cx($name) $gy($name) [set t_$gate]
    to_track $name $side [set t_$drain]
    to_rail $name $other
}

# left and right up to the output mirror gates, past the load dummies
drop $cx(m7) $gy(m7) $t_left
drop $cx(m8) $gy(m8) $t_right
hwire m3 $t_left $cx(m7) [strip m5c r]
hwire m3 $t_right [strip m6a l] $cx(m8)

# output mirror and sources of the second PMOS row
to_rail m7 l
to_rail m8 r
to_track m7 r $t_compare
to_track m8 l $t_mirror
to_rail m13a l
to_rail m13b r
to_rail m21 r
bridge m13a m13b

# pb on the gate bar of M13 and M21
gatebar m13a m21
set x_pb [expr {$x0 + 12.0}]
drop $x_pb $gy(m13a) $t_pb
hwire m3 $t_pb $x_pb [expr {$W - 0.2}]

# mirror: M9 diode joined to both gates, out to M8
gatebar m9 m10
rect m1 [expr {[strip m9 r] - 0.245}] [expr {$gy(m9) - 0.115}] [expr {[strip m9 r] + 0.115}] [expr {$sy(m9) - 0.4}]
drop $cx(m9) $gy(m9) $t_mirror
hwire m3 $t_mirror $cx(m9) [strip m8 l]
to_rail m9 l
to_rail m10 l

# compare: M7 and M10 drains, then up past the sinks
to_track m10 r $t_compare
vwire m2 [strip m10 r] $sy(m10) $t_low
hwire m3 $t_compare [strip m7 r] [strip m10 r]

# nb sinks: one gate bar, out to the right edge and down to M11
gatebar m18 m25
set x_nb_gate [expr {$x0 + 11.5}]
drop $x_nb_gate $gy(m18) $t_nb
hwire m3 $t_nb $x_nb_gate [expr {$W - 0.2}]
drop $cx(m11) $gy(m11) $t_xin
hwire m3 $t_xin $cx(m11) $x_nb
via via2 $x_nb $t_xin
vwire m2 $x_nb $t_xin $t_nb
via via2 $x_nb $t_nb
to_rail m18 r
to_rail m25 r

# starve_p: M13 drains up the left side to M14 and M15
set x_starve_p [expr {$x0 - 10.4}]
drop [strip m13a r] $sy(m13a) $t_pb
hwire m3 $t_pb $x_starve_p [strip m13a r]
via via2 $x_starve_p $t_pb
vwire m2 $x_starve_p $t_pb $t_top
via via2 $x_starve_p $t_top
bridge m14 m15
to_track m15 l $t_top
hwire m3 $t_top $x_starve_p [pin m15 l]
to_rail m14 l

# kick_up_source: M21 drain straight up to M20
set x_kick_source [strip m21 l]
via via1 $x_kick_source $sy(m21)
vwire m2 $x_kick_source $sy(m21) $t_top
via via2 $x_kick_source $t_top
to_track m20 l $t_top
hwire m3 $t_top [pin m20 l] $x_kick_source

# starve_n and kick_down_source from the sinks
to_track m18 l $t_high
bridge m17 m16
to_track m17 r $t_high
hwire m3 $t_high [pin m17 r] [strip m18 l]
to_track m25 l $t_high
to_track m24 l $t_high
hwire m3 $t_high [pin m24 l] [strip m25 l]
to_rail m17 l

# compare onto M12 and up between M17 and M16 to the inverter gates
to_track m12 r $t_low
set x_compare [expr {$cx(m16) - 0.79}]
via via2 $x_compare $t_low
vwire m2 $x_compare $t_low $t_jog
hwire m3 $t_low $x_compare [pin m12 r]
hwire m2 $t_low $x_compare [strip m10 r] 0.4
to_rail m12 l

# stacked inverters: gates and drains straight from NMOS to PMOS
foreach {n p} {m16 m15 m19 m20 m24 m23 m28 m27} {
    via via1 [pin $n r] $sy($n)
    via via1 [pin $p r] $sy($p)
    vwire m2 [pin $n r] $sy($n) $sy($p)
}
foreach {n p} {m16 m15 m19 m20} {
    lassign [gate_via $n] x y1
    lassign [gate_via $p] x y2
    vwire m2 $x $y1 $y2
}
gatebar m19 m28
gatebar m20 m27
foreach name {m19 m28 m23 m27} { to_rail $name l }
hwire m2 $t_jog $x_compare [expr {$cx(m16) - 0.35}] 0.2
hwire m2 $t_jog [pin m16 r] [expr {$cx(m19) - 0.35}] 0.2

# kick_down: M17 gate, M24 and M23 drains, M26 drain
lassign [gate_via m17] x y
vwire m2 $x $y $t_kick_down
via via2 $x $t_kick_down
foreach x [list [pin m24 r] [pin m26 r]] { via via2 $x $t_kick_down }
to_track m26 r $t_kick_down
hwire m3 $t_kick_down [expr {$cx(m17) - 0.35}] [pin m26 r]
to_rail m26 l

# kick_up: M14 gate, M19 and M20 drains, M22 drain
lassign [gate_via m14] x y
vwire m2 $x $y $t_kick_up
via via2 $x $t_kick_up
via via2 [pin m19 r] $t_kick_up
to_track m22 r $t_kick_up
hwire m3 $t_kick_up [expr {$cx(m14) - 0.35}] [pin m22 r]
to_rail m22 l

# en_b: gate bar of M12, M22 and M26, out to the right edge
gatebar m12 m26
set x_en [expr {$x0 + 4.7}]
rect m1 [expr {$cx(m26) + 0.1}] [expr {$gy(m26) - 0.115}] [expr {$x_en + 0.16}] [expr {$gy(m26) + 0.115}]
drop $x_en $gy(m26) $t_low
hwire m3 $t_low $x_en [expr {$W - 0.2}]

# buffer_in: M28 and M27 drains to the buffer input
set x_a [expr {$x_buf + 0.26}]
set y_a [expr {$y_buf + 1.17}]
via via2 [pin m27 r] $sy(m27)
hwire m3 $sy(m27) [pin m27 r] $x_a
via via2 $x_a $sy(m27)
vwire m2 $x_a $y_a $sy(m27)
via via1 $x_a $y_a
contact $x_a $y_a

# CLK from the buffer output to the top edge
set x_clk [expr {$x_buf + 1.19}]
set y_clk [expr {$y_buf + 2.0}]
contact $x_clk $y_clk
via via1 $x_clk $y_clk
vwire m2 $x_clk $y_clk [expr {$H - 0.1}]

# taps for the buffer, which has none of its own
set x_tap [expr {$x_buf + 2.3}]
rect nwell [expr {$x_buf + 1.8}] [expr {$y_buf + 1.305}] [expr {$x_buf + 2.8}] [expr {$y_buf + 3.2}]
foreach {diff cont y} [list psd psc $y_buf nsd nsc [expr {$y_buf + 2.72}]] {
    rect $diff [expr {$x_tap - 0.25}] [expr {$y - 0.3}] [expr {$x_tap + 0.25}] [expr {$y + 0.3}]
    rect $cont [expr {$x_tap - 0.085}] [expr {$y - 0.085}] [expr {$x_tap + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x_tap - 0.24}] [expr {$y - 0.29}] [expr {$x_tap + 0.24}] [expr {$y + 0.29}]
    via mcon $x_tap $y
    hwire m1 $y $x_buf [expr {$x_tap + 0.2}] 0.48
}

# Supplies: VSS and VDD up the left edge, every rail across to them. The rails
# run the whole row, because the generators leave 0.05 um between their ring metal.
rect m2 0 0 1.0 $H
rect m2 1.4 0 2.4 $H
foreach {name last} {dummy_pair1 m11 m9 m25 m17 m26} {
    hwire m1 $rail($name) $x_vss [expr {$cx($last) + $half($last)}] 0.23
    via via1 $x_vss $rail($name)
}
foreach {name last} {m3a dummy_load3 m7 m8 m14 m27} {
    hwire m1 $rail($name) $x_vdd [expr {$cx($last) + $half($last)}] 0.23
    via via1 $x_vdd $rail($name)
}
hwire m1 [expr {($rail(m7) + $rail(m3a))/2}] $p1_left [expr {$W - $p1_left}] 0.6
rect nwell [expr {$load_left - 0.265}] $rail(m3a) [expr {$W - $load_left + 0.265}] $rail(m7)
hwire m1 $rail(m14) $cx(m27) $x_buf 0.3
hwire m1 $rail(m17) $cx(m26) $x_tap 0.3
vwire m1 $x_tap $rail(m17) $y_buf 0.4

# ports
set ports [list \
    VDD m2 $x_vdd [expr {$H - 0.2}] \
    VSS m2 $x_vss [expr {$H/2}] \
    XIN m2 [expr {$x0 - $x_pin}] 0.1 \
    XOUT m2 [expr {$x0 + $x_pin}] 0.1 \
    nb m3 [expr {$W - 0.2}] $t_nb \
    pb m3 [expr {$W - 0.2}] $t_pb \
    en_b m3 [expr {$W - 0.2}] $t_low \
    CLK m2 $x_clk [expr {$H - 0.1}]]
set index 1
foreach {name layer x y} $ports {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make $index
    incr index
}

select top cell
gds write xo_squarer
quit -noprompt
