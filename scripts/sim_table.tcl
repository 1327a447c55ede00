#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# sim_table.tcl: trip points of every code from one transfer run
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. benches figures.tcl]

namespace eval sim_table {}

proc sim_table::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# signoff sim names the blocks it simulated from their schematics on its last
# line; every other listed cell ran from its extracted layout.
proc sim_table::netlist {summary} {
    if {![regexp {Schematic of ([^;]+);} $summary -> cells]} {
        error "the signoff output names no schematic cells"
    }
    set schematic {}
    foreach cell [split $cells ,] {
        set cell [string trim $cell]
        if {$cell ne "sky130_fd_sc_hd__inv_1"} {
            lappend schematic $cell
        }
    }
    if {"kistra_core" in $schematic} {
        return "every block from its schematic ([join $schematic {, }])"
    }
    return "kistra_core extracted from its layout, [join $schematic {, }] from schematics"
}

proc sim_table::corner {text} {
    if {![regexp -line {^Circuit: \* run at (\S+), ([0-9.]+) v, (-?[0-9.]+) c} $text -> name vdd temp]} {
        error "run.log does not say its corner"
    }
    return [list $name $vdd $temp]
}

proc sim_table::rows {text} {
    set pairs [figures::static_pairs [figures::records $text trip] code]
    set codes [lsort -integer [dict keys $pairs]]
    if {$codes ne {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}} {
        error "codes reported are '$codes', not 0 to 15"
    }
    set rows {}
    foreach code $codes {
        set rise  [expr {1e3 * [figures::field [dict get $pairs $code rise] value]}]
        set fall  [expr {1e3 * [figures::field [dict get $pairs $code fall] value]}]
        set ideal [expr {1e3 * [figures::field [dict get $pairs $code rise] ideal]}]
        lappend rows [list $code $ideal $rise $fall [expr {$rise - $ideal}] [expr {$fall - $ideal}]]
    }
    return $rows
}

proc sim_table::format_table {text summary} {
    lassign [corner $text] name vdd temp
    set lines [list \
        "Transfer at corner $name ($vdd V, $temp C), [netlist $summary]" \
        "" \
        [format "%4s  %10s  %10s  %10s  %10s  %10s" code "tap (mV)" "rise (mV)" "fall (mV)" "rise err" "fall err"]]
    set worst 0.0
    foreach row [rows $text] {
        lassign $row code ideal rise fall rise_error fall_error
        set worst [expr {max($worst, abs($rise_error), abs($fall_error))}]
        lappend lines [format "%4d  %10.3f  %10.3f  %10.3f  %+10.3f  %+10.3f" {*}$row]
    }
    lappend lines "" [format "Worst trip error %.3f mV (limit 30 mV)" $worst]
    return $lines
}

proc sim_table::main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: sim_table.tcl RUN_LOG SIGNOFF_OUTPUT"
    }
    lassign $arguments log output
    foreach line [format_table [read_file $log] [read_file $output]] {
        puts $line
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {sim_table::main $::argv} message]} {
        puts stderr "sim_table: $message"
        exit 1
    }
}
