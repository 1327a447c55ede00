# ---------------------------------------------------------------------------
# logic.test: counts read from the logic simulations
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches logic.tcl]

proc case {name} {
    set channel [open [file join $::here cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc figure {lines name} {
    set values {}
    foreach line $lines {
        if {[regexp "^$name = (\\S+)\$" $line -> value]} {
            lappend values $value
        }
    }
    return $values
}

# Keeps the failures of the listed codes alone, with their count.
proc only_codes {text codes} {
    set lines {}
    set kept 0
    foreach line [split $text \n] {
        if {[string match "FAIL *" $line]} {
            if {![regexp {^FAIL code (\d+) } $line -> code] || $code ni $codes} {
                continue
            }
            incr kept
        }
        lappend lines $line
    }
    return [regsub -line {^failures = \d+$} [join $lines \n] "failures = $kept"]
}

proc without {text pattern} {
    set lines {}
    foreach line [split $text \n] {
        if {![regexp $pattern $line]} {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

proc power_up_clean {} {
    regsub -line {^unknown_outputs = \d+$} [without [case logic_power_up_model_step.log] {^UNKNOWN }] {unknown_outputs = 0}
}

set clean_icarus    [case logic_icarus_clean.log]
set clean_verilator [case logic_verilator_clean.log]
set fault_icarus    [case logic_icarus_off_by_one.log]
set fault_verilator [case logic_verilator_off_by_one.log]
set three_failures  [only_codes $fault_verilator 15]

# ---------------------------------------------------------------------------
# Bench failures
# ---------------------------------------------------------------------------

test logic-clean {clean runs give no failure and no unknown output} {
    set lines [logic::summary $clean_icarus $clean_verilator [power_up_clean]]
    list [figure $lines failures] [figure $lines unknown_outputs]
} {0 0}

test logic-fault-icarus {the failures of one simulator are counted} {
    figure [logic::summary $fault_icarus $clean_verilator [power_up_clean]] failures
} 52

test logic-fault-verilator {the failures of the other simulator are counted} {
    figure [logic::summary $clean_icarus $fault_verilator [power_up_clean]] failures
} 52

test logic-sum {the failures of both simulators add up} {
    figure [logic::summary $fault_icarus $three_failures [power_up_clean]] failures
} 56

test logic-sum-swapped {unequal failures add up in the other order too} {
    figure [logic::summary [only_codes $fault_icarus 15] $fault_verilator [power_up_clean]] failures
} 56

test logic-listed {each failure is carried to the output with its simulator} {
    set lines [logic::summary $clean_icarus $three_failures [power_up_clean]]
    llength [lsearch -all -glob $lines {verilator: FAIL code 15 *}]
} 4

test logic-figures-once {the output holds each figure once and no other figure} {
    set lines [logic::summary $fault_icarus $fault_verilator [case logic_power_up_no_tap.log]]
    lsearch -all -inline -regexp $lines {^\S+ = }
} {{failures = 104} {unknown_outputs = 44009}}

test logic-no-failures-line {a run that stopped before its count fails} -body {
    logic::summary $clean_icarus [without $clean_verilator {^failures = }] [power_up_clean]
} -returnCodes error -result {verilator: no 'failures' line}

test logic-no-checks-line {a run without its checks line fails} -body {
    logic::summary [without $clean_icarus {^checks = }] $clean_verilator [power_up_clean]
} -returnCodes error -result {icarus: no 'checks' line}

test logic-empty {an empty log fails} -body {
    logic::summary {} $clean_verilator [power_up_clean]
} -returnCodes error -result {icarus: no 'checks' line}

test logic-garbled {a count that is not a number fails} -body {
    logic::summary [string map {"failures = 0" "failures = x"} $clean_icarus] $clean_verilator [power_up_clean]
} -returnCodes error -result {icarus: 'failures = x' is not a count}

test logic-negative {a negative count fails} -body {
    logic::summary $clean_icarus [string map {"failures = 0" "failures = -1"} $clean_verilator] [power_up_clean]
} -returnCodes error -result {verilator: 'failures = -1' is not a count}

test logic-empty-count {a count with no value fails} -body {
    logic::summary [string map {"failures = 0" "failures ="} $clean_icarus] $clean_verilator [power_up_clean]
} -returnCodes error -result {icarus: 'failures = ' is not a count}

test logic-twice {a count printed twice fails} -body {
    logic::summary "$clean_icarus\nfailures = 0\n" $clean_verilator [power_up_clean]
} -returnCodes error -result {icarus: 'failures' printed 2 times}

test logic-no-check-made {a run that made no check fails} -body {
    logic::summary [string map {"checks = 164" "checks = 0"} $clean_icarus] $clean_verilator [power_up_clean]
} -returnCodes error -result {icarus: no check was made}

test logic-checks-differ {simulators that made different numbers of checks fail} -body {
    logic::summary $clean_icarus [string map {"checks = 162" "checks = 161"} $clean_verilator] [power_up_clean]
} -returnCodes error -result {icarus made 162 checks and verilator 161}

test logic-unknown-checks-missing {a run that does not say its unknown checks fails} -body {
    logic::summary [without $clean_icarus {^unknown_checks = }] $clean_verilator [power_up_clean]
} -returnCodes error -result {icarus: no 'unknown_checks' line}

test logic-unknown-checks-verilator {unknown checks from a two-state simulator fail} -body {
    logic::summary $clean_icarus [string map {"unknown_checks = 0" "unknown_checks = 2"} $clean_verilator] [power_up_clean]
} -returnCodes error -result {verilator: unknown_checks = 2, but a two-state simulator makes none}

test logic-unknown-checks-icarus {an Icarus run with no unknown check fails} -body {
    logic::summary [string map {"unknown_checks = 2" "unknown_checks = 0"} $clean_icarus] $clean_verilator [power_up_clean]
} -returnCodes error -result {icarus: no check of an unknown output was made}

test logic-count-short {a count below the failures listed fails} -body {
    logic::summary [string map {"failures = 52" "failures = 0"} $fault_icarus] $clean_verilator [power_up_clean]
} -returnCodes error -result {icarus: failures = 0, but 52 failures are listed}

test logic-count-long {a count above the failures listed fails} -body {
    logic::summary $clean_icarus [string map {"failures = 0" "failures = 2"} $clean_verilator] [power_up_clean]
} -returnCodes error -result {verilator: failures = 2, but 0 failures are listed}

# ---------------------------------------------------------------------------
# Power-up test
# ---------------------------------------------------------------------------

test power-up-known {the unknown outputs past the start-up time are counted} {
    figure [logic::summary $clean_icarus $clean_verilator [case logic_power_up_model_step.log]] unknown_outputs
} 5

test power-up-past-listing {the count holds beyond the cases listed} {
    figure [logic::summary $clean_icarus $clean_verilator [case logic_power_up_no_tap.log]] unknown_outputs
} 44009

test power-up-listed {each listed unknown output is carried to the output} {
    set lines [logic::summary $clean_icarus $clean_verilator [case logic_power_up_model_step.log]]
    llength [lsearch -all -glob $lines {power-up: UNKNOWN at *}]
} 5

test power-up-no-count {a power-up run that stopped before its count fails} -body {
    logic::summary $clean_icarus $clean_verilator [without [case logic_power_up_model_step.log] {^unknown_outputs = }]
} -returnCodes error -result {power-up: no 'unknown_outputs' line}

test power-up-garbled {a garbled power-up count fails} -body {
    logic::summary $clean_icarus $clean_verilator [string map {"unknown_outputs = 5" "unknown_outputs = 5.0"} [case logic_power_up_model_step.log]]
} -returnCodes error -result {power-up: 'unknown_outputs = 5.0' is not a count}

test power-up-no-samples {a power-up run that took no sample fails} -body {
    logic::summary $clean_icarus $clean_verilator [regsub -line {^samples = \d+$} [power_up_clean] {samples = 0}]
} -returnCodes error -result {power-up: no sample was taken}

test power-up-zero-listed {a zero count with unknown outputs listed fails} -body {
    logic::summary $clean_icarus $clean_verilator [string map {"unknown_outputs = 5" "unknown_outputs = 0"} [case logic_power_up_model_step.log]]
} -returnCodes error -result {power-up: unknown_outputs = 0, but 5 unknown outputs are listed}

test power-up-none-listed {a count with no unknown output listed fails} -body {
    logic::summary $clean_icarus $clean_verilator [regsub -line {^unknown_outputs = \d+$} [power_up_clean] {unknown_outputs = 3}]
} -returnCodes error -result {power-up: unknown_outputs = 3, but 0 unknown outputs are listed}

# ---------------------------------------------------------------------------
# Commands
# ---------------------------------------------------------------------------

test run-status {a command that exits non-zero fails} -setup {
    set log [makeFile {} logic_run.log]
} -body {
    logic::run $log sh -c {echo compiled; exit 3}
} -cleanup {
    removeFile logic_run.log
} -returnCodes error -match glob -result {sh exited with status 3, see *logic_run.log}

test run-stderr {a command that writes to stderr and exits 0 passes with its output} -setup {
    set log [makeFile {} logic_run.log]
} -body {
    string trim [logic::run $log sh -c {echo warning >&2; echo failures = 0}]
} -cleanup {
    removeFile logic_run.log
} -result "warning\nfailures = 0"

test run-missing {a simulator that is not installed fails} -setup {
    set log [makeFile {} logic_run.log]
} -body {
    logic::run $log no_such_simulator_here
} -cleanup {
    removeFile logic_run.log
} -returnCodes error -match glob -result {no_such_simulator_here could not run: *}

cleanupTests
