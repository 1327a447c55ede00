# ---------------------------------------------------------------------------
# kistra_hyst.tcl: fold, latch and reset of the hysteresis stage
# ---------------------------------------------------------------------------

units microns
snap internal
drc off

# Create the cell in memory, since load would read a stale kistra_hyst.mag.
cellname create kistra_hyst
load kistra_hyst

source [file join [file dirname [info script]] draw.tcl]

proc via1 {x y} {
    rect m1   [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect m2   [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# met1 stub to a track
proc stub {net x0 x1 y} {
    global reach
    rect m1 $x0 [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]
    via1 $x1 $y
    lappend reach($net,$x1) $y
}

# Tap line on a centre line
proc tap_line {x0 y0 x1 y1 tap contact metal} {
    set horizontal [expr {$y0 == $y1}]
    rect li   [expr {$x0 - 0.085}] [expr {$y0 - 0.085}] [expr {$x1 + 0.085}] [expr {$y1 + 0.085}]
    rect $tap [expr {$x0 - 0.085}] [expr {$y0 - 0.085}] [expr {$x1 + 0.085}] [expr {$y1 + 0.085}]
    if {$horizontal} {
        set inner [list [expr {$x0 + 0.3}] [expr {$y0 - 0.085}] [expr {$x1 - 0.3}] [expr {$y1 + 0.085}]]
    } else {
        set inner [list [expr {$x0 - 0.085}] [expr {$y0 + 0.3}] [expr {$x1 + 0.085}] [expr {$y1 - 0.3}]]
    }
    rect $contact {*}$inner
    if {$metal} {
        rect m1   [expr {$x0 - 0.15}] [expr {$y0 - 0.15}] [expr {$x1 + 0.15}] [expr {$y1 + 0.15}]
        rect mcon {*}$inner
    }
}

# Tap ring on a centre line
proc ring {x0 y0 x1 y1 tap contact bare} {
    foreach {side a b c d} [list s $x0 $y0 $x1 $y0  n $x0 $y1 $x1 $y1  w $x0 $y0 $x0 $y1  e $x1 $y0 $x1 $y1] {
        tap_line $a $b $c $d $tap $contact [expr {$side ni $bare}]
    }
}

# ---------------------------------------------------------------------------
# Units
# ---------------------------------------------------------------------------

# Draw every unit without the kit's gate contact strip and give each gate a
# small contact at one end, since the strip along the whole gate carries more
# capacitance than the gate itself.

# Latch unit length, 8 or 4
set latch_length 8

# Half bounding box, no gate contact
#                 device                        w    l    width  height
set unit(source) {sky130_fd_pr__pfet_01v8_lvt   8    6    3.47   4.31}
set unit(fold)   {sky130_fd_pr__pfet_01v8_lvt   2    8    4.47   1.31}
set unit(copy)   {sky130_fd_pr__nfet_01v8_lvt   4    2    1.29   2.13}
set unit(reset)  {sky130_fd_pr__nfet_01v8       0.5  0.5  0.54   0.38}
set latch(8)     {sky130_fd_pr__nfet_01v8       0.5  8    4.29   0.38}
set latch(4)     {sky130_fd_pr__nfet_01v8       0.5  4    2.29   0.38}
set unit(latch)  $latch($latch_length)

# Offsets beyond a gate end
set contact_inner 0.03
set contact_li    0.06
set contact_outer 0.26
set diff_end      0.29
set track_reach   0.32

# Gate contact, inward from the gate end and up from the channel edge. The
# cut keeps 0.235 from the diffusion, the p-implant spacing of a pfet.
#                  inward       up
set pad(poly)     {{0    0.5}   {0.08  0.485}}
set pad(cut)      {{0.08 0.25}  {0.235 0.405}}
set pad(li)       {{0    0.33}  {0.235 0.405}}
set pad(metal)    {{0.02 0.31}  {0.205 0.435}}
set gate_rise     0.32

#               base  drain   gate
array set role {
    MP         {MMP_  fold_p  outp}
    MN         {MMN_  fold_n  outn}
    KP         {MKP   fold_p  vbp}
    KN         {MKN   fold_n  vbp}
    FP         {MFP   fold_p  fold_p}
    FN         {MFN   fold_n  fold_n}
    QP         {MQP   hp      fold_p}
    QN         {MQN   hn      fold_n}
    DP         {MDP   hp      hp}
    DN         {MDN   hn      hn}
    XP         {MXP   hp      hn}
    XN         {MXN   hn      hp}
}

# Gate contact at one gate end
proc pad {x y gate_end channel_edge side} {
    global pad
    set end  [expr {$x + $side * $gate_end}]
    set edge [expr {$y + $channel_edge}]
    foreach {layers part} {poly poly {polycont mcon} cut li li m1 metal} {
        lassign $pad($part) inward up
        foreach layer $layers {
            rect $layer [expr {$end - $side * [lindex $inward 0]}] [expr {$edge + [lindex $up 0]}] \
                [expr {$end - $side * [lindex $inward 1]}] [expr {$edge + [lindex $up 1]}]
        }
    }
}

# Gate contact joined to a contact
proc jumper {x y gate_end channel_edge side} {
    global pad contact_inner contact_outer
    lassign $pad(metal) inward up
    set edge  [expr {$y + $channel_edge}]
    set outer [expr {$x + $side * ($gate_end + $contact_outer)}]
    rect m1 [expr {$x + $side * ($gate_end - [lindex $inward 1])}] [expr {$edge + [lindex $up 0]}] \
        $outer [expr {$edge + [lindex $up 1]}]
    rect m1 [expr {$x + $side * ($gate_end + $contact_inner)}] [expr {$edge - 0.1}] \
        $outer [expr {$edge + [lindex $up 1]}]
}

# Contact tied to a rail
proc tie {x y gate_end side kind rail} {
    global contact_inner contact_li
    if {$kind eq "metal"} {
        rect m1 [expr {$x + $side * ($gate_end + $contact_inner)}] [expr {$y - 0.13}] $rail [expr {$y + 0.13}]
    } else {
        rect li [expr {$x + $side * ($gate_end + $contact_li)}] [expr {$y - 0.085}] $rail [expr {$y + 0.085}]
    }
}

# ---------------------------------------------------------------------------
# Columns
# ---------------------------------------------------------------------------

# Column of units from slot 0 at y0 upwards. Each net has its track on the
# west (-1) or east (1) side. A drain faces the track of its net, or the side
# that the column fixes for all drains; the source ties to the rail on the
# other side, and a dummy ties both contacts to the rails.
#   drain_side  side of every drain, or 0 for the side of each drain's net
#   drain_y     height of the drain stub above the unit centre
#   tracks      side and x of each net's track
#   rails       kind and x of the rail on each side
proc column {name type x y0 pitch slots drain_side drain_y tracks rails} {
    global unit role count pad contact_inner gate_rise
    lassign $unit($type) device w l width height
    set gate_end [expr {$l / 2.0}]
    set channel_edge [expr {$w / 2.0}]
    set i 0
    foreach code $slots {
        set y [expr {$y0 + $i * $pitch}]
        incr i
        if {$code eq "D"} {
            set instance dummy_${name}_[incr count(dummy_$name)]
        } else {
            lassign $role($code) base drain gate
            set instance $base[incr count($code)]
        }
        box [format %.3fum [expr {$x - $width}]] [format %.3fum [expr {$y - $height}]] \
            [format %.3fum [expr {$x - $width}]] [format %.3fum [expr {$y - $height}]]
        magic::gencell sky130::$device $instance w $w l $l nf 1 guard 0 topc 0 botc 0
        if {$code eq "D"} {
            foreach side {-1 1} {
                tie $x $y $gate_end $side {*}[dict get $rails $side]
            }
            pad $x $y $gate_end $channel_edge -1
            jumper $x $y $gate_end $channel_edge -1
            continue
        }
        lassign [dict get $tracks $drain] drain_at drain_x
        lassign [dict get $tracks $gate] gate_at gate_x
        if {$drain_side != 0} {
            set drain_at $drain_side
        }
        tie $x $y $gate_end [expr {-$drain_at}] {*}[dict get $rails [expr {-$drain_at}]]
        pad $x $y $gate_end $channel_edge $gate_at
        # A diode whose gate contact faces the other side joins its drain
        # through a second gate contact.
        if {$gate eq $drain && $gate_at != $drain_at} {
            pad $x $y $gate_end $channel_edge $drain_at
            jumper $x $y $gate_end $channel_edge $drain_at
        } else {
            set edge [expr {$x + $drain_at * ($gate_end + $contact_inner)}]
            stub $drain $edge $drain_x [expr {$y + $drain_y}]
        }
        if {$gate eq $drain && $gate_at == $drain_at} {
            jumper $x $y $gate_end $channel_edge $gate_at
        } else {
            set edge [expr {$x + $gate_at * ($gate_end - [lindex $pad(metal) 0 1])}]
            stub $gate $edge $gate_x [expr {$y + $channel_edge + $gate_rise}]
        }
    }
}

# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------

set source_row {D KP KN KN KP D}
set copy_row   {D MP MN MN MP MP MN MN MP D}
set fold_left  {D QP QN QP QN FP FN QN QP QN QP D}
set fold_right {D QN QP QN QP FN FP QP QN QP QN D}

# The latch row has a dummy in its centre slot, since two groups of seven
# units can share the row's centroid only about a free slot.
set latch_row  {D  DN XP XN DP XP XN DP DN DP XN XP DN XN XP DN  D
                   DP XN XP DP XN XP DN DP DN XP XN DN XP XN DP  D}

# West to east: the source column, the channel of its drains and the left
# fold column's gates, the fold columns about the hp and hn channel, the
# channel of the right fold column's gates and the copy column's drains, the
# copy column, outn, outp, the wall, hp, the latch column and hn. A tap strip
# lies in the middle of every channel, under a met2 shield between fold_p and
# fold_n.
set width        47.99
set ring_left    0.4
set ring_bottom  0.4
set ring_top     54.6
set tap_half     0.085
set diff_gap     0.27
set well_margin  0.265
set well_gap     0.215
set track_width  0.14

#                   pitch
set channel(source) 1.0
set channel(fold)   1.3
set channel(copy)   1.0
set channel(latch)  0.845

proc half_length {type} {
    global unit
    expr {[lindex $unit($type) 2] / 2.0}
}

set vbp_x        [expr {$ring_left + 0.15 + $track_reach}]
set source_x     [expr {$ring_left + $tap_half + $diff_gap + [half_length source] + $diff_end}]

set x [expr {$source_x + [half_length source] + $contact_outer + $track_reach}]
foreach net {fold_n source_strip fold_p} {
    set track($net,source) $x
    set x [expr {$x + $channel(source)}]
}
set fold_left_x  [expr {$track(fold_p,source) + $track_reach + $contact_outer + [half_length fold]}]

set x [expr {$fold_left_x + [half_length fold] + $contact_outer + $track_reach}]
foreach net {hp fold_strip hn} {
    set track($net,fold) $x
    set x [expr {$x + $channel(fold)}]
}
set fold_right_x [expr {$track(hn,fold) + $track_reach + $contact_outer + [half_length fold]}]

set well_ring    [expr {$fold_right_x + [half_length fold] + $diff_end + $diff_gap + $tap_half}]
set well_right   [expr {$well_ring + $well_margin}]
set copy_ring    [expr {$well_right + $well_gap}]

set x [expr {$fold_right_x + [half_length fold] + $contact_outer + $track_reach}]
foreach net {fold_p copy_strip fold_n} {
    set track($net,copy) $x
    set x [expr {$x + $channel(copy)}]
}
set copy_x       [expr {$track(fold_n,copy) + $track_reach + $contact_outer + [half_length copy]}]

# Latch against the east ring
set track(outn,latch) [expr {$copy_x + [half_length copy] + $contact_outer + $track_reach}]
set track(outp,latch) [expr {$track(outn,latch) + $channel(latch)}]
set latch_ring        [expr {$width - 0.15}]
set track(hn,latch)   [expr {$latch_ring - $tap_half - 0.2}]
set latch_x           [expr {$track(hn,latch) - $track_reach - $contact_outer - [half_length latch]}]
set track(hp,latch)   [expr {$latch_x - [half_length latch] - $contact_outer - $track_reach}]
set track(wall,latch) [expr {($track(outp,latch) + $track(hp,latch)) / 2}]

# Set the source and copy stubs half a micron off the fold gate stubs, since
# both cross the channels that those columns share. The source and copy
# pitches exceed multiples of the fold pitch by 1 um, so the offset holds on
# every row.
#                y0     pitch  drain stub
set rows(source) {4.8    9.0   -0.18}
set rows(fold)   {8.8    4.0    0.87}
set rows(copy)   {5.3    5.0   -1.68}
set rows(latch)  {1.05   1.64  -0.12}

# Links where the tracks end, between fold rows
lassign $rows(fold) y0 pitch
set link(fold_p) [expr {$y0 + 0.55 * $pitch}]
set link(fold_n) [expr {$y0 + 10.55 * $pitch}]

# ---------------------------------------------------------------------------
# Rows and rings
# ---------------------------------------------------------------------------

lassign $rows(source) y0 pitch drain_y
column source source $source_x $y0 $pitch $source_row 1 $drain_y \
    [dict create fold_p [list 1 $track(fold_p,source)] fold_n [list 1 $track(fold_n,source)] \
        vbp [list -1 $vbp_x]] \
    [dict create -1 [list metal $ring_left] 1 [list local $track(source_strip,source)]]

# Face the left fold column's drains east and the right column's west, so
# that every fold group has as many units in each direction. Their drain
# stubs leave from opposite ends of the contacts, since they meet in the
# channel between the columns.
lassign $rows(fold) y0 pitch drain_y
column fold1 fold $fold_left_x $y0 $pitch $fold_left 1 [expr {-$drain_y}] \
    [dict create hp [list 1 $track(hp,fold)] hn [list 1 $track(hn,fold)] \
        fold_p [list -1 $track(fold_p,source)] fold_n [list -1 $track(fold_n,source)]] \
    [dict create -1 [list local $track(source_strip,source)] 1 [list local $track(fold_strip,fold)]]
column fold2 fold $fold_right_x $y0 $pitch $fold_right -1 $drain_y \
    [dict create hp [list -1 $track(hp,fold)] hn [list -1 $track(hn,fold)] \
        fold_p [list 1 $track(fold_p,copy)] fold_n [list 1 $track(fold_n,copy)]] \
    [dict create -1 [list local $track(fold_strip,fold)] 1 [list local $well_ring]]

lassign $rows(copy) y0 pitch drain_y
column copy copy $copy_x $y0 $pitch $copy_row -1 $drain_y \
    [dict create fold_p [list -1 $track(fold_p,copy)] fold_n [list -1 $track(fold_n,copy)] \
        outp [list 1 $track(outp,latch)] outn [list 1 $track(outn,latch)]] \
    [dict create -1 [list local $track(copy_strip,copy)] 1 [list local $track(wall,latch)]]

# Mirror the latch's hn units, drains east and sources west, so that hp wires
# stay west and hn wires east and none crosses the other net's track.
lassign $rows(latch) y0 pitch drain_y
column latch latch $latch_x $y0 $pitch $latch_row 0 $drain_y \
    [dict create hp [list -1 $track(hp,latch)] hn [list 1 $track(hn,latch)]] \
    [dict create -1 [list local $track(wall,latch)] 1 [list local $latch_ring]]

ring $ring_left $ring_bottom $well_ring $ring_top nsd nsc {e}
rect nwell 0 0 $well_right [expr {$ring_top + $well_margin}]
ring $copy_ring $ring_bottom $latch_ring $ring_top psd psc {w e}

foreach {x tap contact} [list $track(source_strip,source) nsd nsc $track(fold_strip,fold) nsd nsc \
        $track(copy_strip,copy) psd psc $track(wall,latch) psd psc] {
    tap_line $x $ring_bottom $x $ring_top $tap $contact 0
}

# Links across the fold columns
foreach net {fold_n fold_p} {
    set x0 $track($net,source)
    set x1 $track($net,copy)
    rect m1 $x0 [expr {$link($net) - 0.15}] $x1 [expr {$link($net) + 0.15}]
    via1 $x0 $link($net)
    via1 $x1 $link($net)
    lappend reach($net,$x0) $link($net)
    lappend reach($net,$x1) $link($net)
}

# ---------------------------------------------------------------------------
# Pad row and buses
# ---------------------------------------------------------------------------

# Ports in the schematic's order. The hold pad lies midway between the hp
# and hn pads.
set ports  {vdd vss vbp outp outn hold hp hn}
set pad_x  {1.2 8.8 16.4 24.0 31.6 43.0 39.2 46.8}
set pad_y  64.5
set top    [expr {$pad_y + 1.0}]

# Buses over the rings
#               y
set line(hn)    56.0
set line(vss)   57.3
set line(hp)    58.6
set line(outn)  59.9
set line(outp)  60.7
set line(vbp)   61.5

# ---------------------------------------------------------------------------
# Reset pair
# ---------------------------------------------------------------------------

# MRP and MRN stand above the latch ring between the hp and hn pad feeds,
# each the other's mirror about a tap strip under the hold feed, so that hp
# and hn carry the same drain and stub. The drain stubs lie on the hp bus
# line, where the hp stub meets the bus end.
lassign $unit(reset) reset_device reset_w reset_l reset_width reset_height
set reset_gate    [expr {$reset_l / 2.0}]
set reset_edge    [expr {$reset_w / 2.0}]
set reset_tap     [lindex $pad_x [lsearch $ports hold]]
set reset_y       [expr {$line(hp) - [lindex $rows(latch) 2]}]
set reset_offset  [expr {$tap_half + $diff_gap + $reset_width}]
set line(hold)    [expr {$reset_y + $reset_edge + $gate_rise}]

# Each drain faces its net's pad feed and each source the tap strip. MRN's
# gate joins its source, MRP's runs to the hold feed.
#                   net  side
foreach {instance net side} {
    MRP             hp   -1
    MRN             hn    1
} {
    set x [expr {$reset_tap + $side * $reset_offset}]
    box [um [expr {$x - $reset_width}]] [um [expr {$reset_y - $reset_height}]] \
        [um [expr {$x - $reset_width}]] [um [expr {$reset_y - $reset_height}]]
    magic::gencell sky130::$reset_device $instance w $reset_w l $reset_l nf 1 guard 0 topc 0 botc 0
    tie $x $reset_y $reset_gate [expr {-$side}] local $reset_tap
    stub $net [expr {$x + $side * ($reset_gate + $contact_inner)}] [lindex $pad_x [lsearch $ports $net]] \
        [expr {$reset_y + [lindex $rows(latch) 2]}]
    pad $x $reset_y $reset_gate $reset_edge [expr {-$side}]
    if {$net eq "hn"} {
        jumper $x $reset_y $reset_gate $reset_edge [expr {-$side}]
    } else {
        stub hold [expr {$x - $side * ($reset_gate - [lindex $pad(metal) 0 1])}] $reset_tap $line(hold)
    }
}

# Tap strip of the pair, fed from the ring below. Its metal stops short of
# the hold via above it.
set tap_bottom [expr {$reset_y - 0.9}]
tap_line $reset_tap $tap_bottom $reset_tap [expr {$reset_y + 0.1}] psd psc 1
rect m2 [expr {$reset_tap - $track_width / 2}] $ring_top \
    [expr {$reset_tap + $track_width / 2}] [expr {$tap_bottom + 0.18}]
via1 $reset_tap $ring_top
via1 $reset_tap $tap_bottom

# ---------------------------------------------------------------------------
# Channel tracks and pads
# ---------------------------------------------------------------------------

# fold_p and fold_n shields
foreach x [list $track(source_strip,source) $track(copy_strip,copy)] {
    rect m2 [expr {$x - $track_width / 2}] $ring_bottom [expr {$x + $track_width / 2}] $ring_top
    via1 $x $ring_top
}

# Run the vss bus down to the ring and on past the hp pad, so that it lies
# between the hp and hn buses wherever both run.
set x $track(wall,latch)
rect m2 [expr {$x - $track_width / 2}] $ring_top [expr {$x + $track_width / 2}] $line(vss)
via1 $x $ring_top
via1 $x $line(vss)
lappend ends(vss) $x [expr {[lindex $pad_x [lsearch $ports hp]] + 0.3}]

# Channel tracks, up to their buses
foreach key [array names reach] {
    lassign [split $key ,] net x
    set ys [lsort -real $reach($key)]
    set y0 [lindex $ys 0]
    set y1 [lindex $ys end]
    if {[info exists line($net)] && $y1 < $ring_top} {
        set y1 $line($net)
        via1 $x $y1
        lappend ends($net) $x
    }
    rect m2 [expr {$x - $track_width / 2}] [expr {$y0 - 0.18}] \
        [expr {$x + $track_width / 2}] [expr {$y1 + 0.18}]
}

# Run each pad feed up to the top edge, which lies 1 um above the pad
# centres. Step the vdd feed east of the vbp track, which rises beside it.
foreach net $ports x $pad_x {
    rect m2 [expr {$x - 0.2}] [expr {$pad_y - 0.3}] [expr {$x + 0.2}] $top
    switch $net {
        vdd {
            set x [expr {$x + 0.11}]
            rect m2 [expr {$x - 0.15}] $ring_top [expr {$x + 0.15}] [expr {$pad_y - 0.3}]
            via1 $x $ring_top
        }
        default {
            rect m2 [expr {$x - 0.15}] $line($net) [expr {$x + 0.15}] [expr {$pad_y - 0.3}]
            via1 $x $line($net)
            lappend ends($net) $x
        }
    }
}

foreach net [array names ends] {
    set xs [lsort -real $ends($net)]
    rect m1 [expr {[lindex $xs 0] - 0.18}] [expr {$line($net) - 0.15}] \
        [expr {[lindex $xs end] + 0.18}] [expr {$line($net) + 0.15}]
}

# Port pads
set index 0
foreach net $ports x $pad_x {
    rect via2 [expr {$x - 0.2}] [expr {$pad_y - 0.2}] [expr {$x + 0.2}] [expr {$pad_y + 0.2}]
    rect m3   [expr {$x - 0.6}] [expr {$pad_y - 0.6}] [expr {$x + 0.6}] [expr {$pad_y + 0.6}]
    label $net c metal3
    port make [incr index]
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

# Write only this cell and its devices, since writeall would also try the
# unnamed startup cell.
select top cell
writeall force kistra_hyst {*}[cellname list children kistra_hyst]
gds write kistra_hyst
quit -noprompt
