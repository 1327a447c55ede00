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

# Sixteen codes at 1.0 V: static rises 5 mV above the tap, falls 3 mV below,
# but for one code whose error is given. Each full-rate trip point lies 0.1 mV
# outside its half-rate one.
proc transfer_log {odd_code odd_edge odd_error_mv} {
    set text ""
    for {set code 0} {$code < 16} {incr code} {
        set ideal [expr {($code + 1) / 48.0}]
        foreach {edge before shift lag} {rise 0.001 0.005 0.0001 fall 0.999 -0.003 -0.0001} {
            if {$code == $odd_code && $edge eq $odd_edge} {
                set shift [expr {$odd_error_mv / 1000.0}]
            }
            set half [expr {$ideal + $shift}]
            set full [expr {$half + $lag}]
            append text "trip code=$code edge=$edge before=$before value=$full before_half=$before value_half=$half ideal=$ideal vdd=1\n"
        }
    }
    return $text
}

# Moves the full-rate trip point of one record away from its half-rate one.
proc shift_full {text group edge shift_mv} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp "^trip $group edge=$edge " $line] && [regexp {value_half=(\S+)} $line -> half]} {
            set full [expr {$half + $shift_mv / 1000.0}]
            regsub { value=\S+} $line " value=$full" line
        }
        lappend lines $line
    }
    return [join $lines \n]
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

test transfer-half-rate {the half-rate trip point is the one judged} {
    figure [figures::compute transfer [shift_full [transfer_log 3 rise 1] code=0 rise 0.15]] trip_error_mv
} 5

test transfer-rate-shift {a code whose trip point moves 0.3 mV at half the rate fails} -body {
    figures::compute transfer [shift_full [transfer_log 0 rise 5] code=9 fall -0.3]
} -returnCodes error -match glob -result {transfer: code 9 fall: the trip point moved 0.300 mV when the rate was halved*}

test transfer-missing-code {a missing code fails} -body {
    figures::compute transfer [join [lrange [split [transfer_log 0 rise 5] \n] 2 end] \n]
} -returnCodes error -match glob -result {transfer: codes reported are*}

test transfer-never-low {a rise whose output was already high fails} -body {
    figures::compute transfer [string map {"code=4 edge=rise before=0.001" "code=4 edge=rise before=0.999"} [transfer_log 0 rise 5]]
} -returnCodes error -match glob -result {transfer: code 4 rise: the output was not at the opposite level*}

test transfer-never-low-half {a half-rate rise whose output was already high fails} -body {
    figures::compute transfer [regsub {(code=4 edge=rise \S+ \S+ before_half=)0.001} [transfer_log 0 rise 5] {\10.999}]
} -returnCodes error -match glob -result {transfer: code 4 rise: the output was not at the opposite level*}

test transfer-no-crossing {the 1e9 mark of a measure that found nothing fails} -body {
    figures::compute transfer [regsub {(code=9 edge=fall before=0.999 value=)\S+} [transfer_log 0 rise 5] {\11000000000.0}]
} -returnCodes error -match glob -result {transfer: code 9 fall: no output crossing*}

test transfer-no-crossing-half {a half-rate measure that found nothing fails} -body {
    figures::compute transfer [regsub {(code=9 edge=fall before=0.999 value=\S+ before_half=0.999 value_half=)\S+} [transfer_log 0 rise 5] {\11000000000.0}]
} -returnCodes error -match glob -result {transfer: code 9 fall: no output crossing*}

# ---------------------------------------------------------------------------
# Hysteresis, offset and delay
# ---------------------------------------------------------------------------

test hyst-known {one figure a common mode, half-rate rise less fall, in mV} {
    figure [figures::compute hyst [case hyst_three.log]] hyst_mv
} {12 9 19}

test hyst-swapped-edges {edges swapped give a negative hysteresis} {
    set text [string map {edge=rise edge=fall edge=fall edge=rise before=0.0001 before=0.9999 before=0.9999 before=0.0001 before_half=0.0001 before_half=0.9999 before_half=0.9999 before_half=0.0001} [case hyst_three.log]]
    figure [figures::compute hyst $text] hyst_mv
} {-12 -9 -19}

test hyst-rate-shift-small {trip points 0.1 mV apart at the full and half rate pass} {
    figure [figures::compute hyst [shift_full [case hyst_three.log] cm=0.225 fall -0.1]] hyst_mv
} {12 9 19}

test hyst-rate-shift-large {trip points 0.3 mV apart at the full and half rate fail} -body {
    figures::compute hyst [shift_full [case hyst_three.log] cm=0.225 fall -0.3]
} -returnCodes error -match glob -result {hyst: cm 0.225 fall: the trip point moved 0.300 mV when the rate was halved, more than 0.2 mV*}

test hyst-rate-shift-inward {a full-rate trip point 0.3 mV inside the half-rate one fails too} -body {
    figures::compute hyst [shift_full [case hyst_three.log] cm=0.45 rise -0.3]
} -returnCodes error -match glob -result {hyst: cm 0.45 rise: the trip point moved 0.300 mV*}

test hyst-no-half-rate {a record without its half-rate trip point fails} -body {
    figures::compute hyst [regsub { before_half=\S+ value_half=\S+} [case hyst_three.log] {}]
} -returnCodes error -match glob -result {hyst: run.log line 2: no field 'before_half'}

test hyst-garbled {an empty value fails} -body {
    figures::compute hyst [case trip_garbled.log]
} -returnCodes error -match glob -result {hyst: *garbled field 'value='*}

test offset-known {offset is the mean half-rate trip less the common mode} {
    set text [join [lrange [split [case hyst_three.log] \n] 3 4] \n]
    list [figure [figures::compute offset $text] vos_mv] [figure [figures::compute offset $text] hyst_mv]
} {0.9 9}

test offset-half-rate {a full-rate rise 0.15 mV further out leaves the offset} {
    set text [shift_full [join [lrange [split [case hyst_three.log] \n] 3 4] \n] cm=0.225 rise 0.15]
    list [figure [figures::compute offset $text] vos_mv] [figure [figures::compute offset $text] hyst_mv]
} {0.9 9}

test offset-rate-shift {an offset sample whose rise moves 0.3 mV at half the rate fails} -body {
    figures::compute offset [shift_full [join [lrange [split [case hyst_three.log] \n] 3 4] \n] cm=0.225 rise 0.3]
} -returnCodes error -match glob -result {offset: cm 0.225 rise: the trip point moved 0.300 mV*}

test offset-two-modes {offset with two common modes fails} -body {
    figures::compute offset [case hyst_three.log]
} -returnCodes error -match glob -result {offset: offset needs one common mode*}

test delay-known {delays in us, near then far, each edge its own figure} {
    figure [figures::compute delay [case delay_two.log]] tpd_us
} {1.5 3.25 2.75 4.5}

test delay-far-first {far records before near ones give the same figures} {
    set lines [split [string trim [case delay_two.log]] \n]
    set text [join [concat [lrange $lines 0 2] [lrange $lines 5 6] [lrange $lines 3 4]] \n]
    figure [figures::compute delay $text] tpd_us
} {1.5 3.25 2.75 4.5}

test delay-static-points {the static trip points are printed from the half-rate records} {
    lindex [figures::compute delay [case delay_two.log]] 0
} {cm 0.000 V  static rise +2.780 mV  fall -2.780 mV}

test delay-missing-edge {a missing near fall fails} -body {
    figures::compute delay [join [lreplace [split [case delay_two.log] \n] 4 4] \n]
} -returnCodes error -match glob -result {delay: near cm 0: no fall record}

test delay-missing-far {a run without far steps fails} -body {
    figures::compute delay [join [lrange [split [case delay_two.log] \n] 0 4] \n]
} -returnCodes error -result {delay: no far delay record}

test delay-far-not-set {a far rise whose output was already high fails} -body {
    figures::compute delay [string map {"start=far edge=rise before=0.0002" "start=far edge=rise before=0.9498"} [case delay_two.log]]
} -returnCodes error -match glob -result {delay: far cm 0 rise: the output was not at the opposite level*}

test delay-start-garbled {a start that is neither near nor far fails} -body {
    figures::compute delay [string map {start=far start=mid} [case delay_two.log]]
} -returnCodes error -match glob -result {delay: run.log line 6: start 'mid' is neither near nor far}

test delay-rate-shift {a static trip point that moves 0.3 mV at half the rate fails} -body {
    figures::compute delay [shift_full [case delay_two.log] cm=0 rise 0.3]
} -returnCodes error -match glob -result {delay: cm 0 rise: the trip point moved 0.300 mV*}

test delay-no-trip {delays without static trip points fail} -body {
    figures::compute delay [join [lrange [split [case delay_two.log] \n] 3 6] \n]
} -returnCodes error -result {delay: run.log holds no 'trip' line}

test delay-other-mode {delays at a common mode without static trip points fail} -body {
    figures::compute delay [string map {"delay cm=0 " "delay cm=0.2 "} [case delay_two.log]]
} -returnCodes error -match glob -result {delay: cm 0: static trip points but no near delay}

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
} -returnCodes error -match glob -result {decide: code 15 has 3 decisions*}

# ---------------------------------------------------------------------------
# Input range
# ---------------------------------------------------------------------------

test icmr-edges {each edge is the last step before the first failure from 0 V} {
    set lines [figures::compute icmr [case icmr_two_edges.log]]
    list [figure $lines headroom_v] [figure $lines low_edge_v]
} {0.88 -0.02}

test icmr-edges-reversed {the edges do not rest on the order of the lines} {
    set lines [lreverse [split [string trim [case icmr_two_edges.log]] \n]]
    set lines [figures::compute icmr [join $lines \n]]
    list [figure $lines headroom_v] [figure $lines low_edge_v]
} {0.88 -0.02}

test icmr-negative-zero {a down sweep that prints its first step as -0 keeps it with the set} {
    set lines [figures::compute icmr [string map {"sweep=down cm=0 step=decide" "sweep=down cm=-0.0 step=decide"} [case icmr_two_edges.log]]]
    list [figure $lines headroom_v] [figure $lines low_edge_v]
} {0.88 -0.02}

test icmr-top-edge {an undecided output ends the range} {
    set lines [figures::compute icmr [case icmr_top_edge.log]]
    list [figure $lines headroom_v] [figure $lines low_edge_v]
} {0.93 0}

test icmr-zero-fails {a failing 0 V step gives VDD} {
    figure [figures::compute icmr [case icmr_fails_at_zero.log]] headroom_v
} 0.95

test icmr-zero-fails-low-edge {a failing 0 V step gives VDD for the low edge too, although steps below decide} {
    figure [figures::compute icmr [case icmr_fails_at_zero.log]] low_edge_v
} 0.95

test icmr-zero-fails-down {a 0 V step that fails in the down sweep alone gives VDD too} {
    set text [string map {"sweep=down cm=0 step=decide expect=1 out=0.948" "sweep=down cm=0 step=decide expect=1 out=0.002"} [case icmr_two_edges.log]]
    set lines [figures::compute icmr $text]
    list [figure $lines headroom_v] [figure $lines low_edge_v]
} {0.95 0.95}

test icmr-zero-set-fails {a 0 V step whose set failed gives VDD} {
    set text [string map {"sweep=up cm=0 step=set expect=0 out=0.001" "sweep=up cm=0 step=set expect=0 out=0.948"} [case icmr_two_edges.log]]
    figure [figures::compute icmr $text] headroom_v
} 0.95

test icmr-decides-from-20mv {failing at 0 and 10 mV but deciding from 20 mV up still gives VDD} {
    set lines [figures::compute icmr [case icmr_decides_from_20mv.log]]
    list [figure $lines headroom_v] [figure $lines low_edge_v]
} {0.95 0.95}

test icmr-all-good {an up sweep good at every step has found no edge and fails} -body {
    figures::compute icmr [string map {out=0.500 out=0.948} [case icmr_top_edge.log]]
} -returnCodes error -result {icmr: the up sweep decides at every step from 0 to 0.040 V, its far end, so it found no edge}

test icmr-no-top-failure {an up sweep that decides out to its top fails} -body {
    figures::compute icmr [string map {out=0.012 out=0.948 out=0.003 out=0.948} [case icmr_two_edges.log]]
} -returnCodes error -result {icmr: the up sweep decides at every step from 0 to 0.100 V, its far end, so it found no edge}

test icmr-no-bottom-failure {a down sweep that decides out to its bottom fails} -body {
    figures::compute icmr [string map {out=0.611 out=0.001 out=0.002 out=0.948} [case icmr_two_edges.log]]
} -returnCodes error -result {icmr: the down sweep decides at every step from 0 to -0.050 V, its far end, so it found no edge}

test icmr-missing-step {a sweep with a step left out fails} -body {
    figures::compute icmr [regsub -all {decision sweep=up cm=0.05 [^\n]*\n} [case icmr_two_edges.log] {}]
} -returnCodes error -result {icmr: the up sweep has no step between 0.0400 and 0.0600 V}

test icmr-missing-decision {a step with one decision fails} -body {
    figures::compute icmr [regsub {decision sweep=down cm=-0.01 step=decide expect=0 [^\n]*\n} [case icmr_two_edges.log] {}]
} -returnCodes error -match glob -result {icmr: the down sweep at -0.0100 V holds 'decide 1', not*}

test icmr-missing-set {a 0 V step without its set fails} -body {
    figures::compute icmr [regsub {decision sweep=up cm=0 step=set [^\n]*\n} [case icmr_two_edges.log] {}]
} -returnCodes error -match glob -result {icmr: the up sweep at 0.0000 V holds*}

test icmr-missing-sweep {a log without the down sweep fails} -body {
    figures::compute icmr [regsub -all {decision sweep=down [^\n]*\n} [case icmr_two_edges.log] {}]
} -returnCodes error -result {icmr: the down sweep has 0 steps}

test icmr-garbled-sweep {a sweep that is neither up nor down fails} -body {
    figures::compute icmr [string map {"sweep=down cm=-0.02" "sweep=sideways cm=-0.02"} [case icmr_two_edges.log]]
} -returnCodes error -result {icmr: run.log line 30: sweep 'sideways' is neither up nor down}

test icmr-garbled-out {an output that is not a number fails} -body {
    figures::compute icmr [string map {out=0.611 out=0.6.11} [case icmr_two_edges.log]]
} -returnCodes error -match glob -result {icmr: run.log line 33: 'out' is not a number*}

test icmr-unmeasured {a decision whose output was never measured fails} -body {
    figures::compute icmr [regsub {(step=decide expect=1 out=)\S+} [case icmr_two_edges.log] {\11e+09}]
} -returnCodes error -match glob -result {icmr: an output level was never measured*}

test decide-unmeasured {a decision whose output was never measured fails} -body {
    figures::compute decide [regsub {(step=decide expect=1 out=)\S+} [case decide_never_set.log] {\11e+09}]
} -returnCodes error -match glob -result {decide: an output level was never measured*}

test icmr-none {no decision line fails} -body {
    figures::compute icmr "Circuit: * run\n"
} -returnCodes error -result {icmr: run.log holds no 'decision' line}

test iin-known {the worst magnitude of each input, in nA} {
    figure [figures::compute iin [case iin_states.log]] iin_na
} {3.1 6.5}

test iin-order {the worst of inn is found whichever comes first} {
    set lines [split [string trim [case iin_states.log]] \n]
    figure [figures::compute iin [join [concat [lindex $lines 0] [lreverse [lrange $lines 1 end]]] \n]] iin_na
} {3.1 6.5}

test iin-state-missed {a state not reached fails} -body {
    figures::compute iin [string map {"expect=0 inp=-0.4e-09 inn=-6.5e-09 out=0.0001" "expect=0 inp=-0.4e-09 inn=-6.5e-09 out=1.0"} [case iin_states.log]]
} -returnCodes error -match glob -result {iin: cm 0: the output did not reach 0*}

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
