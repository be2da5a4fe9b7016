# xo_load layout: two mirrored MIM arrays from the kit's generator (um, origin at lower left)

drc off
units internal
snap internal
load xo_load

proc u {x} {return [expr {round($x * 200)}]}

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

# one column of MIM units centred at x y, mirrored when flip is h
proc column {name x y side rows flip} {
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w $side
    dict set params l $side
    dict set params ny $rows
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$params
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

# Units are 23.78 um, not the 24.35 um of 12 pF in the schematic, because
# Magic's extraction adds metal4 over metal3 across each MIM (0.55 pF a pin).
# Extracted, each pin is 12.00 pF at tt (signoff run of xo_load).
set side 23.78
set plate [expr {$side + 1.86}]
set pitchX [expr {$plate + 1.2}]
set pitchY [expr {$side + 1.6}]

set margin 1.0
set middle 25.0
set half [expr {3 * $plate + 2 * 1.2}]
set W [expr {2 * ($margin + $half) + $middle}]
set yBottom 3.2
set yTop [expr {$yBottom + 4 * $pitchY - 1.2}]
set strapLow [expr {$yTop + 1.5}]
set strapHigh [expr {$yTop + 3.5}]
set H $strapHigh

# Both halves are drawn from the left half's coordinates, the right one
# reflected about the centre line, so that XIN and XOUT get the same wiring.
proc side_x {mirror x} {
    global W
    return [expr {$mirror ? $W - $x : $x}]
}

proc side_rect {mirror layer x1 y1 x2 y2} {
    rect $layer [side_x $mirror $x1] $y1 [side_x $mirror $x2] $y2
}

foreach {mirror pin} {0 XIN 1 XOUT} {
    set flip [expr {$mirror ? "h" : ""}]
    set prefix [string tolower $pin]

    # Four units in the outer two columns and two at the top of the inner one.
    # The middle and the space under the inner columns stay open for the trim bank.
    set xOuter [expr {$margin + $plate / 2}]
    set xInner [expr {$xOuter + 2 * $pitchX}]
    set yFull [expr {($yBottom + $yTop) / 2}]
    set yRow2 [expr {$yBottom + 2 * $pitchY}]
    set yShort [expr {($yRow2 + $yTop) / 2}]
    column ${prefix}_outer [side_x $mirror $xOuter] $yFull $side 4 $flip
    column ${prefix}_centre [side_x $mirror [expr {$xOuter + $pitchX}]] $yFull $side 4 $flip
    column ${prefix}_inner [side_x $mirror $xInner] $yShort $side 2 $flip

    # bottom plates joined into one sheet on VSS
    set xEdge [expr {$margin + $half}]
    side_rect $mirror m3 $margin $yBottom [expr {$xEdge - $plate - 1.2}] $yTop
    side_rect $mirror m3 $margin $yRow2 $xEdge $yTop

    # top plates up to the pin strap, clear of each bottom-plate strip
    side_rect $mirror m3 0 $strapLow $xEdge $strapHigh
    foreach x [list $xOuter [expr {$xOuter + $pitchX}] $xInner] {
        set x1 [expr {$x - 5.0}]
        set x2 [expr {$x + 3.0}]
        side_rect $mirror m4 $x1 [expr {$yTop - 1.0}] $x2 $strapHigh
        side_rect $mirror via3 [expr {$x1 + 0.1}] [expr {$strapLow + 0.1}] [expr {$x2 - 0.1}] [expr {$strapHigh - 0.1}]
    }
}

# VSS bus along the bottom edge, on the substrate tap
rect m3 $margin 0 [expr {$W - $margin}] $yBottom
set x1 2.0
set x2 [expr {$W - 2.0}]
rect psd $x1 0.35 $x2 0.95
rect psc [expr {$x1 + 0.12}] 0.47 [expr {$x2 - 0.12}] 0.83
rect li $x1 0.35 $x2 0.95
rect mcon [expr {$x1 + 0.2}] 0.5 [expr {$x2 - 0.2}] 0.8
rect m1 $x1 0.3 $x2 2.9
rect via1 [expr {$x1 + 0.2}] 1.35 [expr {$x2 - 0.2}] 1.65
rect m2 $x1 1.2 $x2 2.9
rect via2 [expr {$x1 + 0.2}] 2.25 [expr {$x2 - 0.2}] 2.6

# ports
set ports [list \
    XIN 0 [expr {$strapLow + 0.5}] 0.5 [expr {$strapHigh - 0.5}] \
    XOUT [expr {$W - 0.5}] [expr {$strapLow + 0.5}] $W [expr {$strapHigh - 0.5}] \
    VSS [expr {$W / 2 - 0.5}] 0 [expr {$W / 2 + 0.5}] 0.5]
set index 1
foreach {name x1 y1 x2 y2} $ports {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c m3
    port make $index
    incr index
}

puts "xo_load: [format %.3f $W] x [format %.3f $H] um, open column from [format %.3f [expr {$margin + $half}]] to [format %.3f [expr {$W - $margin - $half}]] um"
select top cell
box values 0 0 [u $W] [u $H]
gds write xo_load.gds
quit -noprompt
