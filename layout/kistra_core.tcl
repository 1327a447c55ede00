# ---------------------------------------------------------------------------
# kistra_core.tcl: drawn core, three blocks and their wiring
# ---------------------------------------------------------------------------

# Rename the start cell rather than load one, so that a .mag left by an
# earlier run is never read back. The blocks are read from this folder.
cellname rename "(UNNAMED)" kistra_core
drc off

source [file join [file dirname [info script]] draw.tcl]

proc via3 {x y} {
    square metal3 $x $y 0.3
    square metal4 $x $y 0.3
    square via3   $x $y 0.2
}

proc place {cell name x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell
    identify $name
}

# ---------------------------------------------------------------------------
# Floor plan (um)
# ---------------------------------------------------------------------------

# The preamp and the hysteresis stage stand side by side on the bottom edge.
# The output stage sits beside the top of the hysteresis stage, next to its
# hp and hn pads. Every block has its pads in one row along its top edge.
set origin(preamp)  {0      0}
set origin(hyst)    {66.0   0}
set origin(outbuf)  {116.0  57.88}

set top             83.0
set track_width     0.8
set riser_width     0.6

# Pads, from each block's origin
set pads(preamp) {
    outn 7.78   32.0
    inp  15.78  32.0
    vss  23.78  32.0
    vdd  31.78  32.0
    vbp  39.78  32.0
    inn  47.78  32.0
    outp 55.78  32.0
}
set pads(hyst) {
    vdd  1.2    64.5
    vss  8.8    64.5
    vbp  16.4   64.5
    outp 24.0   64.5
    outn 31.6   64.5
    hp   39.2   64.5
    hold 43.0   64.5
    hn   46.8   64.5
}
set pads(outbuf) {
    vss  0.75   6.62
    hp   4.8    6.62
    hn   8.85   6.62
    out  16.795 6.62
    vdd  21.15  6.62
}

# met3 tracks above the blocks, one a net. The quiet vbp and vss tracks lie
# between the two sides of each pair, and vss runs on past hn as a shield.
set track(vdd)      68.0
set track(outp)     70.0
set track(vbp)      72.0
set track(outn)     74.0
set track(hp)       76.0
set track(vss)      78.0
set track(hn)       80.0
set shield_end      125.5

# Core ports run up on met4 to the top edge
set port_order      {vdd vss vbp inp inn hold out}

# ---------------------------------------------------------------------------
# Blocks
# ---------------------------------------------------------------------------

foreach block {preamp hyst outbuf} {
    place kistra_$block x$block {*}$origin($block)
}

# ---------------------------------------------------------------------------
# Wiring
# ---------------------------------------------------------------------------

# Each pad rises on met4 to its net's track, or to the top edge for a port
# with no track.
foreach block {preamp hyst outbuf} {
    lassign $origin($block) x0 y0
    foreach {net x y} $pads($block) {
        set x [expr {$x0 + $x}]
        set y [expr {$y0 + $y}]
        via3 $x $y
        if {[info exists track($net)]} {
            set end $track($net)
            via3 $x $end
            lappend reach($net) $x
        } else {
            set end $top
            set port_x($net) $x
        }
        rect metal4 [expr {$x - $riser_width / 2}] $y [expr {$x + $riser_width / 2}] $end
    }
}

lappend reach(vss) $shield_end
foreach net [array names track] {
    set half [expr {$track_width / 2}]
    rect metal3 [expr {[tcl::mathfunc::min {*}$reach($net)] - $half}] [expr {$track($net) - $half}] \
        [expr {[tcl::mathfunc::max {*}$reach($net)] + $half}] [expr {$track($net) + $half}]
}

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

# Supply and bias ports sit on their tracks at the left end, the signal ports
# on the tops of their risers.
foreach net $port_order {
    if {[info exists track($net)]} {
        set x [expr {[tcl::mathfunc::min {*}$reach($net)] + 1.0}]
        box [um $x] [um $track($net)] [um $x] [um $track($net)]
        label $net c metal3
    } else {
        box [um $port_x($net)] [um [expr {$top - 0.5}]] [um $port_x($net)] [um [expr {$top - 0.5}]]
        label $net c metal4
    }
    port make
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

select top cell
save kistra_core
gds write kistra_core.gds
quit -noprompt
