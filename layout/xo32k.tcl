# xo32k: the five drawn leaves placed and wired, with supply rings (um, origin at lower left)

drc off
units internal
snap internal
foreach leaf {xo_core xo_load xo_reg xo_bias xo_squarer} {
    gds read $leaf.gds
}

# xo_load's height, which sets where everything above it stands
load xo_load
select top cell
set loadH [expr {[lindex [box values] 3] / 200.0}]
select clear
load xo32k

proc u {x} {return [expr {round($x * 200)}]}

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.5}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {w 0.5}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc pad {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# contact stack from level "from" up to level "to" (1 m1 ... 5 m5)
proc via {x y from to} {
    set cut {- via1 via2 via3 via4}
    set metal {- m1 m2 m3 m4 m5}
    set size {- {0.26 0.32 0.32} {0.28 0.5 0.5} {0.32 0.5 0.5} {1.18 1.3 1.7}}
    for {set level $from} {$level < $to} {incr level} {
        lassign [lindex $size $level] cutsize below above
        pad [lindex $metal $level] $x $y $below
        pad [lindex $metal [expr {$level + 1}]] $x $y $above
        pad [lindex $cut $level] $x $y $cutsize
    }
}

# leaf with its origin at x y
proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [u $x] [u $y]
    identify x[string range $cell 3 end]
    select clear
}

# outline: channels either side of xo_core for the crystal pins, rings outside
set W 218.0
set ring 3.0
set axis [expr {$W / 2}]
set xCore 14.0
set yLoad 6.0
set yCore [expr {$yLoad + $loadH + 2.98}]
set rise [expr {$yCore - 116.0}]
set H [expr {486.0 + $rise}]
set yTopRow [expr {393.0 + $rise}]
set xGap 122.0
set xReg 143.0
set yBias [expr {470.5 + $rise}]
set xSquarer 82.9

set xXin 9.5
set xXout [expr {$W - $xXin}]
set xTail 211.5
set xStackL 5.0
set xStackR [expr {$W - $xStackL}]

place xo_load [expr {$axis - 92.82}] $yLoad
place xo_core $xCore $yCore
place xo_reg $xReg $yTopRow
place xo_bias 140.0 $yBias
place xo_squarer $xSquarer $yTopRow

# leaf ports in macro coordinates
set coreTop [expr {$yCore + 262.2}]
set yCorePins [expr {$yCore + 160.0}]
set yLoadPins [expr {$yLoad + $loadH - 0.9}]
set xCoreNb [expr {$xCore + 80.0}]
set xCoreCm [expr {$xCore + 115.0}]
set xCoreVdd [expr {$xCore + 125.0}]
proc reg_y {y} {global yTopRow; return [expr {$yTopRow + $y}]}
proc bias_y {y} {global yBias; return [expr {$yBias + $y}]}
set xRegLeft [expr {$xReg - 3.0}]

# VSS ring on fourth metal, VDD ring over it on fifth
foreach layer {m4 m5} {
    rect $layer 0 0 $W $ring
    rect $layer 0 [expr {$H - $ring}] $W $H
    rect $layer 0 0 $ring $H
    rect $layer [expr {$W - $ring}] 0 $W $H
}

# VSS: load bus down to the bottom ring
rect m3 [expr {$axis - 9.0}] 0.5 [expr {$axis + 9.0}] [expr {$yLoad + 2.0}]
for {set x [expr {$axis - 8.0}]} {$x <= $axis + 8.0} {set x [expr {$x + 2.0}]} {
    via $x 1.5 3 4
}

# VSS: xo_core's first-metal frame out to the side rings
foreach y [list [expr {$yCore + 30.0}] [expr {$yCore + 130.0}] [expr {$yCore + 230.0}]] {
    hwire m1 $y $xStackL [expr {$xCore + 0.5}] 0.6
    via $xStackL $y 1 4
    hwire m4 $y [expr {$ring / 2}] $xStackL 1.0
    hwire m1 $y [expr {$xCore + 189.5}] $xStackR 0.6
    via $xStackR $y 1 4
    hwire m4 $y $xStackR [expr {$W - $ring / 2}] 1.0
}

# XIN and XOUT: trunks up the channels from the load straps past xo_core's pins
# to the buses above it, mirror images of each other
set yBusNb [expr {$coreTop + 3.0}]
set yBusXin [expr {$coreTop + 5.8}]
set yBusXout [expr {$coreTop + 8.6}]
set yBusTail [expr {$coreTop + 11.4}]
vwire m3 $xXin [expr {$yLoadPins - 0.5}] $yBusXin 1.0
vwire m3 $xXout [expr {$yLoadPins - 0.5}] $yBusXout 1.0
hwire m3 $yLoadPins $xXin [expr {$axis - 90.0}] 1.5
hwire m3 $yLoadPins [expr {$axis + 90.0}] $xXout 1.5
rect m3 0 [expr {$yCorePins - 0.4}] [expr {$xCore + 0.5}] [expr {$yCorePins + 0.4}]
via [expr {$xCore + 0.5}] $yCorePins 2 3
rect m3 [expr {$xCore + 189.5}] [expr {$yCorePins - 0.4}] $W [expr {$yCorePins + 0.4}]
via [expr {$xCore + 189.5}] $yCorePins 2 3

# gap verticals on second metal between the squarer and xo_reg
set xNb [expr {$xGap + 1.0}]
set xEnb [expr {$xGap + 2.2}]
set xPb [expr {$xGap + 3.4}]
set xTailGap [expr {$xGap + 4.6}]
set xXinGap [expr {$xGap + 5.8}]
set xCmGap $xCoreCm
set xXoutGap [expr {$xGap + 8.2}]

# nb: xo_core's top port, the squarer, xo_reg and xo_bias
set yRegNb [reg_y 33.82]
set yBiasIref [bias_y 3.2]
vwire m4 $xCoreNb [expr {$coreTop - 0.5}] $yBusNb 0.6
via $xCoreNb $yBusNb 3 4
hwire m3 $yBusNb $xCoreNb $xNb
via $xNb $yBusNb 2 3
vwire m2 $xNb $yBusNb $yBiasIref
hwire m1 $yRegNb $xNb $xRegLeft 0.23
via $xNb $yRegNb 1 2

# bias outputs to the left of xo_bias, down the gap
foreach {name x y} [list IREF $xNb 3.2 tail_ref $xTailGap 4.0 en_b $xEnb 4.8 pb $xPb 6.4] {
    hwire m3 [bias_y $y] $x 140.2 0.4
    via $x [bias_y $y] 2 3
}
vwire m2 $xEnb [reg_y 42.2] [bias_y 4.8]
vwire m2 $xPb [reg_y 43.0] [bias_y 6.4]
foreach {x y} [list $xEnb 42.2 $xPb 43.0] {
    hwire m3 [reg_y $y] $x $xRegLeft 0.4
    via $x [reg_y $y] 2 3
}

# tail_ref: xo_bias, then across under xo_reg to the right channel and down to xo_core
vwire m2 $xTailGap $yBusTail [bias_y 4.0]
via $xTailGap $yBusTail 2 3
hwire m3 $yBusTail $xTailGap $xTail
via $xTail $yBusTail 2 3
set yRegTail [reg_y 39.12]
vwire m2 $xTail [expr {$yCore + 40.0}] $yRegTail
hwire m2 $yRegTail [expr {$xReg + 62.3}] $xTail 0.32
hwire m2 [expr {$yCore + 40.0}] [expr {$xCore + 181.5}] $xTail 0.4

# crystal pins into xo_reg's left edge
hwire m3 $yBusXin $xXin $xXinGap 1.0
via $xXinGap $yBusXin 2 3
vwire m2 $xXinGap $yBusXin [reg_y 47.0]
hwire m3 [reg_y 47.0] $xXinGap $xRegLeft 0.4
via $xXinGap [reg_y 47.0] 2 3
hwire m3 $yBusXout $xXout [expr {$xXout - ($xXinGap - $xXin)}] 1.0
via $xXoutGap $yBusXout 2 3
vwire m2 $xXoutGap $yBusXout [reg_y 48.6]
hwire m3 [reg_y 48.6] $xXoutGap $xRegLeft 0.4
via $xXoutGap [reg_y 48.6] 2 3

# cm: straight up from xo_core to xo_reg
vwire m3 $xCmGap [expr {$coreTop - 0.5}] [expr {$coreTop + 1.2}] 0.5
via $xCmGap [expr {$coreTop + 1.2}] 2 3
vwire m2 $xCmGap [expr {$coreTop + 1.2}] [reg_y 47.8]
hwire m3 [reg_y 47.8] $xCmGap $xRegLeft 0.4
via $xCmGap [reg_y 47.8] 2 3

# squarer: crystal pins up from the buses, bias lines from the gap
set xSqXin [expr {$xSquarer + 13.8}]
set xSqXout [expr {$xSquarer + 23.8}]
via $xSqXin $yBusXin 2 3
vwire m2 $xSqXin $yBusXin [expr {$yTopRow + 0.5}] 0.4
via $xSqXout $yBusXout 2 3
vwire m2 $xSqXout $yBusXout [expr {$yTopRow + 0.5}] 0.4
set xSqRight [expr {$xSquarer + 37.4}]
foreach {x y} [list $xPb 13.1 $xNb 15.5 $xEnb 18.9] {
    hwire m3 [expr {$yTopRow + $y}] $xSqRight $x 0.4
    via $x [expr {$yTopRow + $y}] 2 3
}
vwire m2 $xEnb [expr {$yTopRow + 18.9}] [reg_y 42.2]
vwire m2 $xPb [expr {$yTopRow + 13.1}] [reg_y 43.0]

# squarer's supply rails to the left ring
set ySqVss [expr {$yTopRow + 5.0}]
via [expr {$xSquarer + 0.5}] $ySqVss 2 4
hwire m4 $ySqVss [expr {$ring / 2}] [expr {$xSquarer + 0.5}] 1.0
set ySqVdd [expr {$yTopRow + 20.0}]
via [expr {$xSquarer + 1.9}] $ySqVdd 2 5
hwire m5 $ySqVdd [expr {$ring / 2}] [expr {$xSquarer + 1.9}] 1.7

# CLK up to the top edge, away from the crystal pins
set xClk [expr {$xSquarer + 32.49}]
set yClk [expr {$yTopRow + 30.0}]
vwire m2 $xClk [expr {$yTopRow + 27.2}] $yClk 0.4
via $xClk $yClk 2 3
rect m3 [expr {$xClk - 0.3}] $yClk [expr {$xClk + 0.3}] $H

# VSS strap down the gap on fourth metal, to xo_reg and xo_bias
set xVss [expr {$xGap + 11.0}]
rect m4 [expr {$xVss - 1.0}] [expr {$yTopRow + 2.0}] [expr {$xVss + 1.0}] $H
set yRegVss [reg_y 20.0]
via [expr {$xReg - 1.5}] $yRegVss 2 4
hwire m4 $yRegVss $xVss [expr {$xReg - 1.5}] 1.0
set yBiasVss [bias_y 0.3]
via 141.0 $yBiasVss 2 4
hwire m4 $yBiasVss $xVss 141.0 1.0

# VDD strap down the gap on fifth metal, to xo_core, xo_bias and over to the right ring for xo_reg
set xVdd [expr {$xGap + 15.0}]
rect m5 [expr {$xVdd - 1.0}] [expr {$coreTop + 0.4}] [expr {$xVdd + 1.0}] $H
vwire m4 $xCoreVdd [expr {$coreTop - 0.5}] [expr {$coreTop + 1.2}] 0.6
via $xCoreVdd [expr {$coreTop + 1.2}] 4 5
hwire m5 [expr {$coreTop + 1.2}] $xVdd $xCoreVdd 1.7
set yBiasVdd [bias_y 9.13]
via 141.5 $yBiasVdd 2 5
hwire m5 $yBiasVdd $xVdd 141.5 1.7
set yRegVdd [reg_y 38.145]
hwire m1 $yRegVdd [expr {$xReg + 62.0}] $xStackR 0.23
via $xStackR $yRegVdd 1 5
hwire m5 $yRegVdd $xStackR [expr {$W - $ring / 2}] 1.7

# xo_load's bias and supply: nb and pb from the gap along the top-left corner and
# down the left channel on second metal, VDD in from the left ring on fifth
set xLoad [expr {$axis - 92.82}]
set xLeftNb 6.6
set xLeftPb 7.6
set yLeftNb [expr {$yTopRow + 32.5}]
set yLeftPb [expr {$yTopRow + 31.0}]
hwire m1 $yLeftNb $xLeftNb $xNb 0.3
via $xNb $yLeftNb 1 2
via $xLeftNb $yLeftNb 1 2
hwire m1 $yLeftPb $xLeftPb $xPb 0.3
via $xPb $yLeftPb 1 2
via $xLeftPb $yLeftPb 1 2
set yLoadNb [expr {$yLoad + 98.0}]
set yLoadPb [expr {$yLoad + 101.0}]
set yLoadVdd [expr {$yLoad + 95.0}]
vwire m2 $xLeftNb $yLoadNb $yLeftNb 0.5
hwire m2 $yLoadNb $xLeftNb [expr {$xLoad + 0.3}] 0.3
vwire m2 $xLeftPb $yLoadPb $yLeftPb 0.5
hwire m2 $yLoadPb $xLeftPb [expr {$xLoad + 0.3}] 0.3
via 4.5 $yLoadVdd 2 5
hwire m5 $yLoadVdd [expr {$ring / 2}] 4.5 1.7
hwire m2 $yLoadVdd 4.5 [expr {$xLoad + 0.3}] 0.3

# TRIM straight down from xo_load's bottom edge to the macro's, under the VSS bus
set trimX {7 76.77 6 80.87 5 84.97 4 89.07 3 93.17 2 97.27 1 101.37 0 105.47}
foreach {bit x} $trimX {
    vwire m2 [expr {$xLoad + $x}] 0.2 [expr {$yLoad + 0.1}] 0.4
}

# DRIVE from xo_reg's right edge to the macro's
set yDrive [reg_y 30.32]
rect m3 [expr {$xReg + 67.0}] [expr {$yDrive - 0.2}] $W [expr {$yDrive + 0.2}]

# ports of the hard macro
set ports [list \
    VDD m5 [expr {$W - 1.5}] [expr {$H / 2}] inout power \
    VSS m4 1.5 [expr {$H / 2}] inout ground \
    XIN m3 0.4 $yCorePins inout signal \
    XOUT m3 [expr {$W - 0.4}] $yCorePins inout signal \
    IREF m3 [expr {$W - 0.4}] [bias_y 3.2] inout signal \
    EN m3 [expr {$W - 0.4}] [bias_y 5.6] input signal \
    CLK m3 $xClk [expr {$H - 0.4}] output signal \
    DRIVE m3 [expr {$W - 0.4}] $yDrive input signal]
foreach {bit x} $trimX {
    lappend ports TRIM\[$bit\] m2 [expr {$xLoad + $x}] 0.4 input signal
}
# IREF and EN from xo_bias's right edge to the macro's
rect m3 196.2 [bias_y 3.0] $W [bias_y 3.4]
rect m3 196.2 [bias_y 5.4] $W [bias_y 5.8]
set index 1
foreach {name layer x y class use} $ports {
    box values [u [expr {$x - 0.2}]] [u [expr {$y - 0.2}]] [u [expr {$x + 0.2}]] [u [expr {$y + 0.2}]]
    label $name c $layer
    port make $index
    port class $class
    port use $use
    incr index
}

select top cell
box values 0 0 [u $W] [u $H]
property FIXED_BBOX "0 0 [u $W] [u $H]"
gds write xo32k
lef write xo32k -hide
quit -noprompt
