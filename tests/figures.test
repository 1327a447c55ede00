# ---------------------------------------------------------------------------
# figures.test: known answers of the bench figures
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches figures.tcl]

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

# Sixteen codes at 1.0 V: rises 5 mV above the tap, falls 3 mV below, but for
# one code whose error is given.
proc transfer_log {odd_code odd_edge odd_error_mv} {
    set text ""
    for {set code 0} {$code < 16} {incr code} {
        set ideal [expr {($code + 1) / 48.0}]
        foreach {edge before shift} {rise 0.001 0.005 fall 0.999 -0.003} {
            if {$code == $odd_code && $edge eq $odd_edge} {
                set shift [expr {$odd_error_mv / 1000.0}]
            }
            append text "trip code=$code edge=$edge before=$before value=[expr {$ideal + $shift}] ideal=$ideal vdd=1\n"
        }
    }
    return $text
}

# ---------------------------------------------------------------------------
# Transfer
# ---------------------------------------------------------------------------

test transfer-known {worst trip error in mV, signed error taken as magnitude} {
    figure [figures::compute transfer [transfer_log 7 fall -12.5]] trip_error_mv
} 12.5

test transfer-worst-first {worst at code 0 is found} {
    figure [figures::compute transfer [transfer_log 0 rise 21]] trip_error_mv
} 21

test transfer-worst-last {worst at code 15 is found} {
    figure [figures::compute transfer [transfer_log 15 fall 17]] trip_error_mv
} 17

test transfer-small {errors under the common 5 mV leave 5 mV} {
    figure [figures::compute transfer [transfer_log 3 rise 1]] trip_error_mv
} 5

test transfer-missing-code {a missing code fails} -body {
    figures::compute transfer [join [lrange [split [transfer_log 0 rise 5] \n] 2 end] \n]
} -returnCodes error -match glob -result {codes reported are*}

test transfer-never-low {a rise whose output was already high fails} -body {
    figures::compute transfer [string map {"code=4 edge=rise before=0.001" "code=4 edge=rise before=0.999"} [transfer_log 0 rise 5]]
} -returnCodes error -match glob -result {code 4 rise: the output was not at the opposite level*}

test transfer-no-crossing {the 1e9 mark of a measure that found nothing fails} -body {
    figures::compute transfer [regsub {(code=9 edge=fall before=0.999 value=)\S+} [transfer_log 0 rise 5] {\11000000000.0}]
} -returnCodes error -match glob -result {code 9 fall: no output crossing*}

# ---------------------------------------------------------------------------
# Hysteresis, offset and delay
# ---------------------------------------------------------------------------

test hyst-known {one figure a common mode, rise less fall, in mV} {
    figure [figures::compute hyst [case hyst_three.log]] hyst_mv
} {12 9 19}

test hyst-swapped-edges {edges swapped give a negative hysteresis} {
    set text [string map {edge=rise edge=fall edge=fall edge=rise before=0.0001 before=0.9999 before=0.9999 before=0.0001} [case hyst_three.log]]
    figure [figures::compute hyst $text] hyst_mv
} {-12 -9 -19}

test hyst-garbled {an empty value fails} -body {
    figures::compute hyst [case trip_garbled.log]
} -returnCodes error -match glob -result {*garbled field 'value='*}

test offset-known {offset is the mean trip less the common mode} {
    set text [join [lrange [split [case hyst_three.log] \n] 3 4] \n]
    list [figure [figures::compute offset $text] vos_mv] [figure [figures::compute offset $text] hyst_mv]
} {0.9 9}

test offset-two-modes {offset with two common modes fails} -body {
    figures::compute offset [case hyst_three.log]
} -returnCodes error -match glob -result {offset needs one common mode*}

test delay-known {delays in us, each edge its own figure} {
    figure [figures::compute delay [case delay_two.log]] tpd_us
} {1.5 3.25}

test delay-missing-edge {a missing fall fails} -body {
    figures::compute delay [join [lrange [split [case delay_two.log] \n] 0 1] \n]
} -returnCodes error -match glob -result {cm 0: no fall record}

# ---------------------------------------------------------------------------
# Decisions
# ---------------------------------------------------------------------------

test decide-never-set {a decision whose set step failed counts as an error} {
    figure [figures::compute decide [case decide_never_set.log]] errors
} 2

test decide-clean {three codes decided right give no error} {
    set lines [split [string trim [case decide_never_set.log]] \n]
    set text [join [concat [lrange $lines 0 8] [string map {code=8 code=15} [lrange $lines 5 8]]] \n]
    figure [figures::compute decide $text] errors
} 0

test decide-undecided {an output between the levels is an error} {
    figure [figures::compute decide [string map {"code=0 step=decide expect=1 out=0.9497" "code=0 step=decide expect=1 out=0.475"} [case decide_never_set.log]]] errors
} 3

test decide-short {a code with three decisions fails} -body {
    figures::compute decide [join [lrange [split [case decide_never_set.log] \n] 0 11] \n]
} -returnCodes error -match glob -result {code 15 has 3 decisions*}

test icmr-zero-fails {a failing 0 V step gives VDD} {
    figure [figures::compute icmr [case icmr_fails_at_zero.log]] headroom_v
} 0.95

test icmr-zero-fails-low-edge {the low edge is the first step decided both ways} {
    figure [figures::compute icmr [case icmr_fails_at_zero.log]] low_edge_v
} 0.01

test icmr-top-edge {the first failing step ends the range} {
    figure [figures::compute icmr [case icmr_top_edge.log]] headroom_v
} 0.93

test icmr-all-good {every step good gives VDD less the top step} {
    figure [figures::compute icmr [string map {out=0.500 out=0.948} [case icmr_top_edge.log]]] headroom_v
} 0.91

test icmr-none {no decision line fails} -body {
    figures::compute icmr "Circuit: * run\n"
} -returnCodes error -result {run.log holds no 'decision' line}

test iin-known {the worst magnitude of each input, in nA} {
    figure [figures::compute iin [case iin_states.log]] iin_na
} {3.1 6.5}

test iin-order {the worst of inn is found whichever comes first} {
    set lines [split [string trim [case iin_states.log]] \n]
    figure [figures::compute iin [join [concat [lindex $lines 0] [lreverse [lrange $lines 1 end]]] \n]] iin_na
} {3.1 6.5}

test iin-state-missed {a state not reached fails} -body {
    figures::compute iin [string map {"expect=0 inp=-0.4e-09 inn=-6.5e-09 out=0.0001" "expect=0 inp=-0.4e-09 inn=-6.5e-09 out=1.0"} [case iin_states.log]]
} -returnCodes error -match glob -result {cm 0: the output did not reach 0*}

# ---------------------------------------------------------------------------
# Entry
# ---------------------------------------------------------------------------

test main-missing-log {a missing run.log fails} -body {
    figures::main [list hyst [file join $here cases no_such.log]]
} -returnCodes error -match glob -result {couldn't open*}

test main-unknown-bench {an unknown bench fails} -body {
    figures::compute noise [case hyst_three.log]
} -returnCodes error -result {unknown bench 'noise'}

cleanupTests
