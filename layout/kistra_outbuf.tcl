# ---------------------------------------------------------------------------
# kistra_outbuf.tcl: layout of the push-pull output stage
# ---------------------------------------------------------------------------

# Rename the startup cell rather than load one, so that a .mag left by an
# earlier run is never read back.
cellname rename "(UNNAMED)" kistra_outbuf
drc off

source [file join [file dirname [info script]] draw.tcl]

proc via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1   $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.185
    square metal3 $x $y 0.165
    square via2   $x $y 0.14
}

proc mcon {x y} {
    square metal1 $x $y 0.145
    square mcon   $x $y 0.085
}

# Contacts stop short of the corners, as in the kit's own guard rings.
proc tap_ring {diffusion contact x1 y1 x2 y2} {
    set width  0.17
    set margin 0.5
    foreach side [list [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
                       [list $x1 [expr {$y2 - $width}] $x2 $y2] \
                       [list $x1 $y1 [expr {$x1 + $width}] $y2] \
                       [list [expr {$x2 - $width}] $y1 $x2 $y2]] {
        rect locali     {*}$side
        rect $diffusion {*}$side
    }
    rect $contact [expr {$x1 + $margin}] $y1 [expr {$x2 - $margin}] [expr {$y1 + $width}]
    rect $contact [expr {$x1 + $margin}] [expr {$y2 - $width}] [expr {$x2 - $margin}] $y2
    rect $contact $x1 [expr {$y1 + $margin}] [expr {$x1 + $width}] [expr {$y2 - $margin}]
    rect $contact [expr {$x2 - $width}] [expr {$y1 + $margin}] $x2 [expr {$y2 - $margin}]
}

# ---------------------------------------------------------------------------
# Floor plan (um, lower left of the block at the origin)
# ---------------------------------------------------------------------------

set block       {0 0 23.49 7.62}
set strap       0.17
set wire_half   0.16

set nmos_x      0.725
set nmos_y      0.725
set nmos_pitch  1.6
set nmos_ring   {0.125 0.125 9.895 7.495}

set pmos_x      10.825
set pmos_y      5.525
set pmos_pitch  2.0
set pmos_ring   {10.405 4.925 23.185 7.315}
set pmos_well   {10.225 4.745 23.365 7.495}

set pad_y       [expr {[lindex $block 3] - 1.0}]
set pad_half    0.6
set pad_x(vss)  0.75
set pad_x(hp)   4.8
set pad_x(hn)   8.85
set via_above   [expr {$pad_y + 0.33}]
set via_below   [expr {$pad_y - 0.17}]
set hn_column   8.725
set vss_via     [expr {$nmos_x + 0.6}]

# ---------------------------------------------------------------------------
# Offsets inside a unit, from the lower left that place gives it
# ---------------------------------------------------------------------------

set contact_half        0.085
set metal_half          0.115

set nmos_length         8.58
set nmos_contact_left   0.145
set nmos_contact_right  8.435
set nmos_contact_y      0.69
set nmos_gate_low       0.165
set nmos_gate_high      1.215

set pmos_contact_left   0.325
set pmos_contact_right  1.615
set pmos_contact_y      0.75
set pmos_contact_half   0.25
set pmos_gate_x         0.97
set pmos_gate_y         0.18
set pmos_gate_half      0.48

# ---------------------------------------------------------------------------
# NMOS pair, dummy MNU MNO dummy from the bottom, in a p-tap ring at vss
# ---------------------------------------------------------------------------

set nmos_size  {w 0.5 l 8 nf 1 guard 0}
set nmos_units {dummy_n_bottom MNU MNO dummy_n_top}
foreach name $nmos_units {
    set y [expr {$nmos_y + [lsearch $nmos_units $name] * $nmos_pitch}]
    device nfet_01v8 $name $nmos_x $y {*}$nmos_size
    set nmos_unit_y($name) $y
    rect locali [lindex $nmos_ring 0] [expr {$y + $nmos_contact_y - $strap}] \
        [expr {$nmos_x + $nmos_contact_left + $contact_half}] [expr {$y + $nmos_contact_y + $strap}]
}
tap_ring psubdiff psubdiffcont {*}$nmos_ring

foreach name {dummy_n_bottom dummy_n_top} {
    set y $nmos_unit_y($name)
    rect locali [expr {$nmos_x + $nmos_contact_right - $contact_half}] \
        [expr {$y + $nmos_contact_y - $strap}] [lindex $nmos_ring 2] [expr {$y + $nmos_contact_y + $strap}]
}
set nmos_middle [expr {$nmos_x + $nmos_length / 2}]
set bottom_gate [expr {$nmos_unit_y(dummy_n_bottom) + $nmos_gate_low + $contact_half}]
set top_gate    [expr {$nmos_unit_y(dummy_n_top) + $nmos_gate_high - $contact_half}]
rect locali [expr {$nmos_middle - $strap}] [lindex $nmos_ring 1] [expr {$nmos_middle + $strap}] $bottom_gate
rect locali [expr {$nmos_middle - $strap}] $top_gate [expr {$nmos_middle + $strap}] [lindex $nmos_ring 3]

# ---------------------------------------------------------------------------
# PMOS mirror, dummy MPD MPO MPO MPD dummy, in an n-well with an n-tap ring
# ---------------------------------------------------------------------------

set pmos_size  {w 0.5 l 1 nf 1 guard 0 topc 0 botc 1}
set pmos_units {dummy_p_left MPD_1 MPO_1 MPO_2 MPD_2 dummy_p_right}
set sources {
    dummy_p_left {left right}  MPD_1 left  MPO_1 left
    MPO_2 right  MPD_2 right   dummy_p_right {left right}
}
rect nwell {*}$pmos_well
foreach name $pmos_units {
    set x [expr {$pmos_x + [lsearch $pmos_units $name] * $pmos_pitch}]
    device pfet_01v8_lvt $name $x $pmos_y {*}$pmos_size
    set pmos_unit_x($name) $x
    set contact_left($name)  [expr {$x + $pmos_contact_left}]
    set contact_right($name) [expr {$x + $pmos_contact_right}]
    foreach side [dict get $sources $name] {
        set contact [expr {$x + ($side eq "left" ? $pmos_contact_left : $pmos_contact_right)}]
        rect locali [expr {$contact - $contact_half}] [expr {$pmos_y + $pmos_contact_y}] \
            [expr {$contact + $contact_half}] [lindex $pmos_ring 3]
    }
}
tap_ring nsubdiff nsubdiffcont {*}$pmos_ring

foreach name {dummy_p_left dummy_p_right} {
    set x [expr {$pmos_unit_x($name) + $pmos_gate_x}]
    rect locali [expr {$x - $strap}] [lindex $pmos_ring 1] \
        [expr {$x + $strap}] [expr {$pmos_y + $pmos_gate_y + $contact_half}]
}

set contact_low  [expr {$pmos_y + $pmos_contact_y - $pmos_contact_half}]
set contact_high [expr {$pmos_y + $pmos_contact_y + $pmos_contact_half}]
set pad_x(out)   [expr {($contact_right(MPO_1) + $contact_left(MPO_2)) / 2}]
set pad_x(vdd)   $contact_left(dummy_p_right)

# ---------------------------------------------------------------------------
# Net up: MPD drains, every mirror gate and the MNU drain
# ---------------------------------------------------------------------------

set gate_low  [expr {$pmos_y + $pmos_gate_y - $metal_half}]
set gate_high [expr {$pmos_y + $pmos_gate_y + $metal_half}]
rect metal1 [expr {$pmos_unit_x(MPD_1) + $pmos_gate_x - $pmos_gate_half}] $gate_low \
    [expr {$pmos_unit_x(MPD_2) + $pmos_gate_x + $pmos_gate_half}] $gate_high
foreach drain [list $contact_right(MPD_1) $contact_left(MPD_2)] {
    rect metal1 [expr {$drain - $metal_half}] $gate_low [expr {$drain + $metal_half}] $contact_high
}

set up_x [expr {$pmos_unit_x(MPD_1) + $pmos_gate_x}]
set up_y [expr {$nmos_unit_y(MNU) + $nmos_contact_y}]
rect metal1 [expr {$nmos_x + $nmos_contact_right - $metal_half}] [expr {$up_y - $strap}] \
    [expr {$up_x + $strap}] [expr {$up_y + $strap}]
rect metal1 [expr {$up_x - $strap}] [expr {$up_y - $strap}] [expr {$up_x + $strap}] $gate_high

# ---------------------------------------------------------------------------
# Net out: MPO drains, MNO drain and the pad
# ---------------------------------------------------------------------------

rect metal1 [expr {$contact_right(MPO_1) - $metal_half}] $contact_low \
    [expr {$contact_left(MPO_2) + $metal_half}] $contact_high
via1 $pad_x(out) [expr {$pmos_y + $pmos_contact_y}]

set out_x $pad_x(out)
set mno_x [expr {$nmos_x + $nmos_contact_right}]
set mno_y [expr {$nmos_unit_y(MNO) + $nmos_contact_y}]
via1 $mno_x $mno_y
rect metal2 [expr {$mno_x - $wire_half}] [expr {$mno_y - $wire_half}] \
    [expr {$out_x + $wire_half}] [expr {$mno_y + $wire_half}]
rect metal2 [expr {$out_x - $wire_half}] [expr {$mno_y - $wire_half}] [expr {$out_x + $wire_half}] $via_above
via2 $out_x $via_above

# ---------------------------------------------------------------------------
# Gates hp and hn, and the rails to their pads
# ---------------------------------------------------------------------------

foreach {unit column} [list MNU $pad_x(hp) MNO $hn_column] {
    set y [expr {$nmos_unit_y($unit) + $nmos_gate_high}]
    via1 $column $y
    rect metal2 [expr {$column - $wire_half}] $y [expr {$column + $wire_half}] $pad_y
    via2 $column $pad_y
}

set vss_y [expr {$nmos_unit_y(dummy_n_top) + $nmos_gate_high}]
via1 $vss_via $vss_y
rect metal2 $pad_x(vss) [expr {$vss_y - $wire_half}] $vss_via [expr {$vss_y + $wire_half}]
via2 $pad_x(vss) $vss_y

set vdd_x   $pad_x(vdd)
set vdd_tap [expr {[lindex $pmos_ring 3] - $contact_half}]
rect metal1 [expr {$vdd_x - $metal_half}] $contact_low [expr {$vdd_x + $metal_half}] $vdd_tap
rect metal1 [expr {$vdd_x - $wire_half}] $via_above [expr {$vdd_x + $wire_half}] [expr {$vdd_tap + 0.145}]
mcon $vdd_x $vdd_tap
via1 $vdd_x $via_above
rect metal2 [expr {$vdd_x - $wire_half}] $via_below [expr {$vdd_x + $wire_half}] $via_above
via2 $vdd_x $via_below

# ---------------------------------------------------------------------------
# Port pads in the schematic's order
# ---------------------------------------------------------------------------

set index 0
foreach port {vdd vss hp hn out} {
    square metal3 $pad_x($port) $pad_y $pad_half
    label $port c metal3
    port make [incr index]
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

# Fix the cell's box to take in the implant that Magic grows 0.125 um
# around the taps in GDS, so that a block abutted at the box can't overlap it.
property FIXED_BBOX [join [lmap value $block {um $value}]]

select top cell
writeall force
gds write kistra_outbuf
quit -noprompt
