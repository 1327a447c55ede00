# ---------------------------------------------------------------------------
# kistra_hyst.tcl: fold and latch of the hysteresis stage
# ---------------------------------------------------------------------------

units microns
snap internal
drc off

# Create the cell in memory, since load would read a stale kistra_hyst.mag.
cellname create kistra_hyst
load kistra_hyst

proc rect {layer x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

proc via1 {x y} {
    rect m1   [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect m2   [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------

# Offsets from the device origin, as the kit's generator draws them
#                 device                       w    l   half   bottom  channel         gate strip
set unit(copy)   {sky130_fd_pr__nfet_01v8_lvt  4    2   1.29   -2.285  -2.155  1.845   2.005  2.235}
set unit(source) {sky130_fd_pr__pfet_01v8_lvt  8    6   3.47   -4.490  -4.180  3.820   4.025  4.255}
set unit(fold)   {sky130_fd_pr__pfet_01v8_lvt  2    8   4.47   -1.490  -1.180  0.820   1.025  1.255}
set unit(latch)  {sky130_fd_pr__nfet_01v8      0.5  8   4.29   -0.535  -0.405  0.095   0.255  0.485}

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

set cell_bottom  1.3
set ring_bottom  0.4
set ring_top     56.1
set ring_margin  0.9
set column_gap   0.6
set rail_margin  0.7
set well_gap     2.0
set ring_gap     1.2
set rail_gap     0.45
set rail_width   0.4
set track_width  0.3

set bus_pitch    0.8
set bus_first    [expr {$ring_top + 1.2}]
set bus_order    {vss fold_p fold_n hp hn vbp outp outn}
foreach net $bus_order {
    set bus($net) [expr {$bus_first + [lsearch $bus_order $net] * $bus_pitch}]
}
set pad_y        [expr {$bus(outn) + 1.6}]
set top          [expr {$pad_y + 1.0}]
set ports        {vdd vss vbp outp outn hp hn}
set pad_x        {1.2 8.8 16.4 24.0 31.6 39.2 46.8}

# ---------------------------------------------------------------------------
# Unit columns
# ---------------------------------------------------------------------------

# Column from its left edge, returns the right edge of its rail
proc column {name type left pitch slots tracks} {
    global unit role count cell_bottom ring_bottom ring_top rail_gap rail_width track_width bus reach
    lassign $unit($type) device w l half bottom c0 c1 g0 g1
    set xc   [expr {$left + $half}]
    set pad  [expr {$l / 2.0 + 0.26}]
    set rail [expr {$xc + $l / 2.0 + $rail_gap}]
    set i 0
    foreach code $slots {
        set y  [expr {$cell_bottom - $bottom + $i * $pitch}]
        set yc [expr {$y + ($c0 + $c1) / 2}]
        set yg [expr {$y + ($g0 + $g1) / 2}]
        if {$code eq "D"} {
            set instance dummy_${name}_[incr count(dummy_$name)]
        } else {
            lassign $role($code) base drain gate
            set instance $base[incr count($code)]
        }
        set x0 [format %.3fum $left]
        set y0 [format %.3fum [expr {$y + $bottom}]]
        box $x0 $y0 $x0 $y0
        magic::gencell sky130::$device $instance w $w l $l nf 1 guard 0 botc 0
        rect m1 [expr {$xc + $l / 2.0 + 0.03}] [expr {$y + $c0}] $rail [expr {$y + $c1}]
        if {$code eq "D"} {
            rect m1 [expr {$xc - $pad}] [expr {$yc - 0.13}] $rail [expr {$yc + 0.13}]
            rect m1 [expr {$xc + $l / 2.0 - 0.05}] [expr {$y + $g0}] $rail [expr {$y + $g1}]
        } else {
            set xd [expr {$xc + [dict get $tracks $drain]}]
            set xg [expr {$xc + [dict get $tracks $gate]}]
            rect m1 [expr {$xc - $pad}] [expr {$yc - 0.13}] [expr {$xd + 0.18}] [expr {$yc + 0.13}]
            via1 $xd $yc
            via1 $xg $yg
        }
        incr i
    }
    rect m1 $rail $ring_bottom [expr {$rail + $rail_width}] $ring_top
    dict for {net dx} $tracks {
        set x [expr {$xc + $dx}]
        rect m2 [expr {$x - $track_width / 2}] $cell_bottom \
            [expr {$x + $track_width / 2}] [expr {$bus($net) + 0.18}]
        via1 $x $bus($net)
        lappend reach($net) $x
    }
    return [expr {$rail + $rail_width}]
}

# Tap ring on a centre line
proc ring {x0 y0 x1 y1 tap contact} {
    foreach {a b c d} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1  $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        set horizontal [expr {$b == $d}]
        rect li  [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect m1  [expr {$a - 0.15}]  [expr {$b - 0.15}]  [expr {$c + 0.15}]  [expr {$d + 0.15}]
        if {$horizontal} {
            set inner [list [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$d + 0.085}]]
        } else {
            set inner [list [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$c + 0.085}] [expr {$d - 0.3}]]
        }
        rect $contact {*}$inner
        rect mcon {*}$inner
        rect $tap [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
    }
}

# ---------------------------------------------------------------------------
# Rows and rings
# ---------------------------------------------------------------------------

set source_row {D KP KN KN KP D}
set copy_row   {D MP MN MN MP MP MN MN MP D}
set fold_left  {D QP QN QP QN FP FN QN QP QN QP D}
set fold_right {D QN QP QN QP FN FP QP QN QP QN D}

# The latch row has a dummy in its centre slot, since two groups of seven
# units can share the row's centroid only about a free slot.
set latch_row  {D  DN XP XN DP XP XN DP DN DP XN XP DN XN XP DN  D
                   DP XN XP DP XN XP DN DP DN XP XN DN XP XN DP  D}

set left [expr {$ring_bottom + $ring_margin}]
set x [column source source $left 9.0 $source_row {fold_p -2 fold_n 0 vbp 2}]
set x [column fold1 fold [expr {$x + $column_gap}] 4.5 $fold_left  {fold_p -3 fold_n -1 hp 1 hn 3}]
set x [column fold2 fold [expr {$x + $column_gap}] 4.5 $fold_right {fold_p -3 fold_n -1 hp 1 hn 3}]
set nwell_ring [expr {$x + $rail_margin}]
ring $ring_bottom $ring_bottom $nwell_ring $ring_top nsd nsc
rect nwell 0 0 [expr {$nwell_ring + 0.4}] [expr {$ring_top + 0.4}]

set copy_ring [expr {$nwell_ring + $well_gap}]
set x [column copy copy [expr {$copy_ring + $ring_margin}] 5.4 $copy_row \
    {fold_p -0.75 fold_n -0.25 outp 0.25 outn 0.75}]
set copy_end [expr {$x + $rail_margin}]
ring $copy_ring $ring_bottom $copy_end $ring_top psd psc

set latch_ring [expr {$copy_end + $ring_gap}]
set x [column latch latch [expr {$latch_ring + $ring_margin}] 1.64 $latch_row {hp -1.5 hn 1.5}]
set latch_end [expr {$x + $rail_margin}]
ring $latch_ring $ring_bottom $latch_end $ring_top psd psc

# ---------------------------------------------------------------------------
# Channel and pads
# ---------------------------------------------------------------------------

# vss straps from the tap rings
foreach x [list $copy_ring $latch_ring] {
    rect m1 [expr {$x - 0.2}] $ring_top [expr {$x + 0.2}] $bus(vss)
    lappend reach(vss) $x
}

# Run each pad feed up to the top edge, which lies 1 um above the pad centres.
foreach net $ports x $pad_x {
    set feed [expr {$net eq "vdd" ? $ring_top : $bus($net)}]
    rect m2 [expr {$x - 0.2}] [expr {$feed - 0.2}] [expr {$x + 0.2}] $top
    via1 $x $feed
    if {$net ne "vdd"} {lappend reach($net) $x}
}

# Channel buses
foreach net $bus_order {
    set xs [lsort -real $reach($net)]
    rect m1 [expr {[lindex $xs 0] - 0.2}] [expr {$bus($net) - 0.15}] \
        [expr {[lindex $xs end] + 0.2}] [expr {$bus($net) + 0.15}]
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
