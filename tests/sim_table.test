# ---------------------------------------------------------------------------
# sim_table.test: known answers of the make sim table
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts sim_table.tcl]

set summary_extracted "transfer tt: trip_error_mv=5.9\nNot a sign-off. Schematic of sky130_fd_sc_hd__inv_1, kistra_bias, kistra_ready, kistra_decoder, kistra_ladder; runs in build/signoff/kistra.sim.transfer/spec\n"
set summary_schematic "Not a sign-off. Schematic of sky130_fd_sc_hd__inv_1, kistra_bias, kistra_core, kistra_ladder; runs in build/x\n"

# Every code rises 4 mV above its tap and falls 7 mV below, at 0.95 V, but
# for one code whose rise is 12 mV above; half-rate records sit 0.05 mV inside.
proc transfer_log {codes} {
    set text "Circuit: * run at ss_cold, 0.95 v, 0 c\n"
    foreach code $codes {
        set ideal [expr {0.95 * ($code + 1) / 48.0}]
        foreach {edge before shift lag} {rise 0.001 0.004 0.00005 fall 0.949 -0.007 -0.00005} {
            if {$code == 9 && $edge eq "rise"} {
                set shift 0.012
            }
            set half [expr {$ideal + $shift}]
            set full [expr {$half + $lag}]
            append text "trip code=$code edge=$edge before=$before value=$full before_half=$before value_half=$half ideal=$ideal vdd=0.95\n"
        }
    }
    return $text
}

set all_codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

test sim-table-1 {each code's trip points and errors against the tap} -body {
    set lines [sim_table::format_table [transfer_log $all_codes] $summary_extracted]
    list [lindex $lines 0] [string trim [lindex $lines 12]] [lindex $lines end]
} -result [list \
    "Transfer at corner ss_cold (0.95 V, 0 C), kistra_core extracted from its layout, kistra_bias, kistra_ready, kistra_decoder, kistra_ladder from schematics" \
    "9     197.917     209.917     190.917     +12.000      -7.000" \
    "Worst trip error 12.000 mV (limit 30 mV)"]

test sim-table-2 {sixteen rows in code order} -body {
    set lines [sim_table::format_table [transfer_log [lreverse $all_codes]] $summary_extracted]
    set codes {}
    foreach line [lrange $lines 3 18] {
        lappend codes [lindex $line 0]
    }
    set codes
} -result $all_codes

test sim-table-3 {a schematic core is said so} -body {
    sim_table::netlist $summary_schematic
} -result "every block from its schematic (kistra_bias, kistra_core, kistra_ladder)"

test sim-table-4 {a missing code fails} -body {
    sim_table::format_table [transfer_log [lrange $all_codes 0 14]] $summary_extracted
} -returnCodes error -result "codes reported are '0 1 2 3 4 5 6 7 8 9 10 11 12 13 14', not 0 to 15"

test sim-table-5 {a log without its corner fails} -body {
    set text [join [lrange [split [transfer_log $all_codes] \n] 1 end] \n]
    sim_table::format_table $text $summary_extracted
} -returnCodes error -result "run.log does not say its corner"

test sim-table-6 {a signoff output that names no netlist fails} -body {
    sim_table::format_table [transfer_log $all_codes] "transfer tt: trip_error_mv=5.9\n"
} -returnCodes error -result "the signoff output names no schematic cells"

test sim-table-7 {an empty run.log fails} -body {
    sim_table::format_table "" $summary_extracted
} -returnCodes error -result "run.log does not say its corner"

cleanupTests
