#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# decoder_spice.tcl: SPICE netlist of the synthesised decoder
# ---------------------------------------------------------------------------

package require json

set top     kistra_decoder
set netlist [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/decoder/$top.json"}]
set output  [expr {[llength $argv] > 1 ? [lindex $argv 1] : "build/netlist/$top.spice"}]
set library $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

set supply {VPWR vdd VPB vdd VGND vss VNB vss}

proc fail {message} {
    puts stderr "decoder_spice: $message"
    exit 1
}

# Yosys numbers signal bits from 2 and writes constants as the strings 0 1 x z,
# which Tcl can't tell from numbers, so bits 0 and 1 count as constants.
proc is_signal {bit} {
    expr {[string is integer -strict $bit] && $bit >= 2}
}

proc bit_name {name offset upto width index} {
    if {$width == 1} {
        return $name
    }
    if {$upto} {
        return "$name\[[expr {$offset + $width - 1 - $index}]\]"
    }
    return "$name\[[expr {$offset + $index}]\]"
}

# ---------------------------------------------------------------------------
# Cell pin order from the kit
# ---------------------------------------------------------------------------

if {[catch {open $library} channel]} {
    fail "cannot read $library"
}
set pin_order [dict create]
set line ""
while {[gets $channel raw] >= 0} {
    if {[string match "+*" $raw]} {
        append line " [string range $raw 1 end]"
        continue
    }
    if {[string match -nocase ".subckt *" $line]} {
        dict set pin_order [lindex $line 1] [lrange $line 2 end]
    }
    set line $raw
}
if {[string match -nocase ".subckt *" $line]} {
    dict set pin_order [lindex $line 1] [lrange $line 2 end]
}
close $channel

# ---------------------------------------------------------------------------
# Synthesised module
# ---------------------------------------------------------------------------

if {[catch {open $netlist} channel]} {
    fail "cannot read $netlist"
}
if {[catch {json::json2dict [read $channel]} design]} {
    fail "cannot parse $netlist: $design"
}
close $channel

if {![dict exists $design modules $top]} {
    fail "no module $top in $netlist"
}
set module [dict get $design modules $top]

# Port bits name their nets first, so every net on a port keeps the port name.
set net_of [dict create]
set ports {}
foreach {name port} [dict get $module ports] {
    set bits   [dict get $port bits]
    set width  [llength $bits]
    set offset [expr {[dict exists $port offset] ? [dict get $port offset] : 0}]
    set upto   [expr {[dict exists $port upto] ? [dict get $port upto] : 0}]
    set names  {}
    for {set index 0} {$index < $width} {incr index} {
        set bit [lindex $bits $index]
        if {![is_signal $bit]} {
            fail "port $name is tied to constant $bit"
        }
        set net [bit_name $name $offset $upto $width $index]
        dict set net_of $bit $net
        lappend names $net
    }
    dict set ports $name [lsort -dictionary -decreasing $names]
}
foreach name {code sel} {
    if {![dict exists $ports $name]} {
        fail "module $top has no port $name"
    }
}

foreach {name wire} [dict get $module netnames] {
    if {[dict get $wire hide_name]} {
        continue
    }
    set bits   [dict get $wire bits]
    set width  [llength $bits]
    set offset [expr {[dict exists $wire offset] ? [dict get $wire offset] : 0}]
    set upto   [expr {[dict exists $wire upto] ? [dict get $wire upto] : 0}]
    for {set index 0} {$index < $width} {incr index} {
        set bit [lindex $bits $index]
        if {[is_signal $bit] && ![dict exists $net_of $bit]} {
            dict set net_of $bit [bit_name $name $offset $upto $width $index]
        }
    }
}

# ---------------------------------------------------------------------------
# Instances
# ---------------------------------------------------------------------------

set instances {}
set seen [dict create]
foreach {name cell} [dict get $module cells] {
    set type [dict get $cell type]
    if {![dict exists $pin_order $type]} {
        fail "cell $name: no subcircuit $type in $library"
    }
    set connections [dict get $cell connections]
    foreach pin [dict keys $connections] {
        if {$pin ni [dict get $pin_order $type]} {
            fail "cell $name: $type has no pin $pin"
        }
    }

    set nodes {}
    foreach pin [dict get $pin_order $type] {
        if {[dict exists $supply $pin]} {
            lappend nodes [dict get $supply $pin]
            continue
        }
        if {![dict exists $connections $pin]} {
            fail "cell $name: pin $pin of $type is unconnected"
        }
        set bits [dict get $connections $pin]
        if {[llength $bits] != 1} {
            fail "cell $name: pin $pin of $type has [llength $bits] bits"
        }
        set bit [lindex $bits 0]
        if {![is_signal $bit]} {
            fail "cell $name: pin $pin of $type is tied to constant $bit"
        }
        if {![dict exists $net_of $bit]} {
            dict set net_of $bit "net$bit"
        }
        lappend nodes [dict get $net_of $bit]
    }

    set instance x[regsub -all {[^A-Za-z0-9_]} $name ""]
    if {[dict exists $seen $instance]} {
        fail "cell $name: instance name $instance is taken"
    }
    dict set seen $instance 1
    lappend instances [list $instance $nodes $type]
}
if {[llength $instances] == 0} {
    fail "module $top has no cells"
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

file mkdir [file dirname $output]
set channel [open $output w]
puts $channel "* ---------------------------------------------------------------------------"
puts $channel "* $top.spice: decoder cells, written by decoder_spice.tcl"
puts $channel "* ---------------------------------------------------------------------------"
puts $channel ""
puts $channel ".subckt $top vdd vss [join [dict get $ports code]] [join [dict get $ports sel]]"
foreach instance [lsort -dictionary -index 0 $instances] {
    lassign $instance name nodes type
    puts $channel [format "%-8s %s %s" $name [join $nodes] $type]
}
puts $channel ".ends $top"
close $channel
