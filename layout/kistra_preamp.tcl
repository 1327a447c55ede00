# ---------------------------------------------------------------------------
# kistra_preamp.tcl: layout of the DTMOS preamplifier
# ---------------------------------------------------------------------------

# Rename the start cell rather than load one, which would read an old
# kistra_preamp.mag left in the folder.
cellname rename (UNNAMED) kistra_preamp
drc off

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# Wires run 0.2 um past both ends so that they cover the vias there.
proc horizontal_wire {layer y x1 x2 {width 0.5}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - 0.2}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + 0.2}] [expr {$y + $half}]
}

proc vertical_wire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - 0.2}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + 0.2}]
}

proc via1 {x y} {
    square m1   $x $y 0.16
    square via1 $x $y 0.13
}

proc ring_tap {x y} {
    square m1   $x $y 0.16
    square mcon $x $y 0.085
}

# Ring sides onto their rail track
proc tap_sides {sides y} {
    foreach side $sides {
        ring_tap $side $y
        via1     $side $y
    }
}

proc span {values} {
    list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]
}

# Dummy to its ring
proc tie_dummy {x1 x2 middle gate_y ring_y} {
    rect li $x1 [expr {$middle - 0.15}] $x2 [expr {$middle + 0.15}]
    set centre [expr {($x1 + $x2) / 2.0}]
    rect li [expr {$centre - 0.3}] [expr {min($gate_y, $ring_y)}] \
        [expr {$centre + 0.3}] [expr {max($gate_y, $ring_y)}]
}

# Column onto its track
proc column_via {row net x} {
    global track reach
    via1 $x $track($row,$net)
    lappend reach($row,$net) $x
}

# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------

# A generated unit of length L spans L + 1.43 um between guard ring centre
# lines and has its columns L / 2 + 0.145 um off its middle.
set guard_extra    1.43
set column_offset  0.145
set finger_pitch   0.48

set centre_x       31.78
set tail_x         3.2
set pair_gap       2.0
set pad_pitch      8.0

set load_y         0.265
set load_height    9.26
set pair_y         12.525
set pair_height    6.66
set tail_y         22.585
set tail_height    5.31
set pad_y          32.0

# Riser positions
set riser(outn)    0.2
set riser(inp)     1.2
set riser(vss)     2.2
set riser(drain_n) 13.63
foreach {net mirror} {inn inp outp outn drain_p drain_n} {
    set riser($net) [expr {2 * $centre_x - $riser($mirror)}]
}

# Generated row offsets
set load_middle    [expr {$load_y + 4.475}]
set load_gate      [expr {$load_y + 8.75}]
set load_top       [expr {$load_y + $load_height}]
set pair_middle    [expr {$pair_y + $pair_height / 2.0}]
set pair_gate      0.51
set pair_top       [expr {$pair_y + $pair_height}]
set tail_middle    [expr {$tail_y + 2.475}]
set tail_gate      [expr {$tail_y + 4.795}]
set tail_top       [expr {$tail_y + $tail_height}]

# Tracks
set track(load,outn)    [expr {$load_middle + 3.2}]
set track(load,drain_n) [expr {$load_middle + 1.6}]
set track(load,vss)     $load_middle
set track(load,drain_p) [expr {$load_middle - 1.6}]
set track(load,outp)    [expr {$load_middle - 3.2}]
set track(gate,outn)    [expr {$load_top + 0.8}]
set track(gate,outp)    [expr {$load_top + 1.6}]
set track(pair,drain_n) [expr {$pair_middle + 1.6}]
set track(pair,tail)    $pair_middle
set track(pair,drain_p) [expr {$pair_middle - 1.6}]
set track(input,inn)    [expr {$pair_top + 0.9}]
set track(input,inp)    [expr {$pair_top + 1.7}]
set track(drop,tail)    [expr {$pair_top + 2.6}]
set track(tail,vdd)     [expr {$tail_middle + 1.5}]
set track(tail,outn)    [expr {$tail_middle + 0.5}]
set track(tail,outp)    [expr {$tail_middle - 0.5}]
set track(tail,tail)    [expr {$tail_middle - 1.5}]
set track(pad,vss)      [expr {$tail_top + 1.0}]
set track(pad,inp)      [expr {$tail_top + 1.8}]
set track(pad,inn)      [expr {$tail_top + 1.8}]
set track(pad,outn)     [expr {$tail_top + 2.6}]
set track(pad,outp)     [expr {$tail_top + 2.6}]

# Pads
set port_order     {vdd vss vbp inp inn outp outn}
set pad_slots      {outn inp vss vdd vbp inn outp}
foreach net $pad_slots slot {-3 -2 -1 0 1 2 3} {
    set pad_x($net) [expr {$centre_x + $slot * $pad_pitch}]
}

# ---------------------------------------------------------------------------
# Tail and shift bias row
# ---------------------------------------------------------------------------

# Units in order, left column first
set tail_row {
    dummy 2 {}
    MT    2 {tail vdd}
    MBN   6 {outn vdd}
    MT    2 {tail vdd}
    MBP   6 {outp vdd}
    MT    2 {tail vdd}
    MT    2 {vdd  tail}
    MBP   6 {vdd  outp}
    MT    2 {vdd  tail}
    MBN   6 {vdd  outn}
    MT    2 {vdd  tail}
    dummy 2 {}
}

set x          $tail_x
set ring_sides [list $x]
set gate_ends  {}
foreach {name length nets} $tail_row {
    set width  [expr {$length + $guard_extra}]
    set middle [expr {$x + $width / 2.0}]
    set offset [expr {$length / 2.0 + $column_offset}]
    device pfet_01v8_lvt tail_[llength $ring_sides] $x $tail_y w 4 l $length nf 1 guard 1 botc 0
    if {$name eq "dummy"} {
        tie_dummy $x [expr {$x + $width}] $tail_middle $tail_gate $tail_top
    } else {
        column_via tail [lindex $nets 0] [expr {$middle - $offset}]
        column_via tail [lindex $nets 1] [expr {$middle + $offset}]
        lappend gate_ends [expr {$middle - $length / 2.0}] [expr {$middle + $length / 2.0}]
    }
    set x [expr {$x + $width}]
    lappend ring_sides $x
}
set tail_end $x

tap_sides $ring_sides $track(tail,vdd)

horizontal_wire m2 $track(tail,vdd)  $tail_x $tail_end
horizontal_wire m2 $track(tail,tail) {*}[span $reach(tail,tail)]
horizontal_wire m2 $track(tail,outn) {*}[span [concat $reach(tail,outn) $riser(outn)]]
horizontal_wire m2 $track(tail,outp) {*}[span [concat $reach(tail,outp) $riser(outp)]]
horizontal_wire m1 $tail_gate        {*}[span $gate_ends] 0.23

# ---------------------------------------------------------------------------
# DTMOS input pair
# ---------------------------------------------------------------------------

# Halves between dummies, widths between ring lines
set pair_row {
    dummy_left  {}  {}      1 1.58
    MIP1        inp drain_n 8 4.98
    MIN1        inn drain_p 8 4.98
    MIN2        inn drain_p 8 4.98
    MIP2        inp drain_n 8 4.98
    dummy_right {}  {}      1 1.58
}

set pair_width [expr {-$pair_gap}]
foreach {name gate drain fingers width} $pair_row {
    set pair_width [expr {$pair_width + $width + $pair_gap}]
}
set x [expr {$centre_x - $pair_width / 2.0}]
set dummy_middles {}
foreach {name gate drain fingers width} $pair_row {
    set middle [expr {$x + $width / 2.0}]
    device pfet_01v8 pair_$name $x $pair_y w 5 l 0.15 nf $fingers guard 1 viagate 0
    foreach gate_y [list [expr {$pair_y + $pair_gate}] [expr {$pair_top - $pair_gate}]] {
        rect li $x [expr {$gate_y - 0.085}] [expr {$x + $width}] [expr {$gate_y + 0.085}]
    }
    ring_tap $middle $pair_top
    if {$gate eq ""} {
        rect li $x [expr {$pair_middle - 0.15}] [expr {$x + $width}] [expr {$pair_middle + 0.15}]
        lappend dummy_middles $middle
    } else {
        for {set column 0} {$column <= $fingers} {incr column} {
            set column_x [expr {$middle + ($column - $fingers / 2.0) * $finger_pitch}]
            column_via pair [expr {$column % 2 ? "tail" : $drain}] $column_x
        }
        vertical_wire m1 $middle $pair_top $track(input,$gate)
        via1 $middle $track(input,$gate)
        lappend reach(input,$gate) $middle
    }
    set x [expr {$x + $width + $pair_gap}]
}

# Both drain tracks span the same length, so that the two sides load alike.
horizontal_wire m2 $track(pair,tail) {*}[span $reach(pair,tail)]
foreach net {drain_n drain_p} {
    horizontal_wire m2 $track(pair,$net) $riser(drain_n) $riser(drain_p)
}
horizontal_wire m2 $track(input,inp) {*}[span [concat $reach(input,inp) $riser(inp)]]
horizontal_wire m2 $track(input,inn) {*}[span [concat $reach(input,inn) $riser(inn)]]

# Dummy wells to the tail ring
foreach middle $dummy_middles {
    vertical_wire m1 $middle $pair_top $tail_y
    ring_tap $middle $tail_y
}

# Tail down the centre gap
vertical_wire m2 $centre_x $track(tail,tail) $track(drop,tail)
via1             $centre_x $track(drop,tail)
vertical_wire m1 $centre_x $track(drop,tail) $track(pair,tail)
via1             $centre_x $track(pair,tail)

# ---------------------------------------------------------------------------
# Loads and shifts
# ---------------------------------------------------------------------------

# Loads in the middle, shifts outside
set load_row {
    dummy {}   {}
    MSN   outn {outn    drain_n}
    MSP   outp {outp    drain_p}
    MLN   outn {drain_n vss}
    MLP   outp {drain_p vss}
    MLP   outp {vss     drain_p}
    MLN   outn {vss     drain_n}
    MSP   outp {drain_p outp}
    MSN   outn {drain_n outn}
    dummy {}   {}
}

set load_length 2
set unit_width  [expr {$load_length + $guard_extra}]
set offset      [expr {$load_length / 2.0 + $column_offset}]
set x           [expr {$centre_x - [llength $load_row] / 3 * $unit_width / 2.0}]
set ring_sides  [list $x]
foreach {name gate nets} $load_row {
    set middle [expr {$x + $unit_width / 2.0}]
    device nfet_01v8_lvt load_[llength $ring_sides] $x $load_y w 8 l $load_length nf 1 guard 1 botc 0
    if {$name eq "dummy"} {
        tie_dummy $x [expr {$x + $unit_width}] $load_middle $load_gate $load_top
    } else {
        column_via load [lindex $nets 0] [expr {$middle - $offset}]
        column_via load [lindex $nets 1] [expr {$middle + $offset}]
        vertical_wire m1 $middle $load_gate $track(gate,$gate)
        via1 $middle $track(gate,$gate)
        lappend reach(gate,$gate) $middle
    }
    set x [expr {$x + $unit_width}]
    lappend ring_sides $x
}
set load_end $x

tap_sides $ring_sides $track(load,vss)

horizontal_wire m2 $track(load,vss)  $riser(vss) $load_end
horizontal_wire m2 $track(load,outn) {*}[span [concat $reach(load,outn) $riser(outn)]]
horizontal_wire m2 $track(load,outp) {*}[span [concat $reach(load,outp) $riser(outp)]]
foreach net {drain_n drain_p} {
    horizontal_wire m2 $track(load,$net) $riser(drain_n) $riser(drain_p)
}
horizontal_wire m2 $track(gate,outn) {*}[span [concat $reach(gate,outn) $riser(outn)]]
horizontal_wire m2 $track(gate,outp) {*}[span [concat $reach(gate,outp) $riser(outp)]]

# ---------------------------------------------------------------------------
# Side risers
# ---------------------------------------------------------------------------

set joins {
    outn    {load,outn gate,outn tail,outn pad,outn}
    outp    {load,outp gate,outp tail,outp pad,outp}
    vss     {load,vss pad,vss}
    inp     {input,inp pad,inp}
    inn     {input,inn pad,inn}
    drain_n {load,drain_n pair,drain_n}
    drain_p {load,drain_p pair,drain_p}
}
foreach {net tracks} $joins {
    set heights {}
    foreach name $tracks {
        via1 $riser($net) $track($name)
        lappend heights $track($name)
    }
    vertical_wire m1 $riser($net) {*}[span $heights]
}

# ---------------------------------------------------------------------------
# Port pads
# ---------------------------------------------------------------------------

foreach net {outn inp vss inn outp} {
    horizontal_wire m2 $track(pad,$net) $riser($net) $pad_x($net)
    vertical_wire   m2 $pad_x($net) $track(pad,$net) $pad_y
}
vertical_wire m2 $pad_x(vdd) $track(tail,vdd) $pad_y
vertical_wire m2 $pad_x(vbp) $tail_gate $pad_y
via1             $pad_x(vbp) $tail_gate

# The via2 sits below the pad centre, so that the label there lies on met3
# and not on the via.
foreach net $port_order {
    square m2   $pad_x($net) $pad_y 1.0
    square via2 $pad_x($net) [expr {$pad_y - 0.3}] 0.2
    square m3   $pad_x($net) $pad_y 0.6
    box [um $pad_x($net)] [um $pad_y] [um $pad_x($net)] [um $pad_y]
    label $net c m3
    port make
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

writeall force
gds write kistra_preamp.gds
quit -noprompt
