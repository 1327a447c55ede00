# ---------------------------------------------------------------------------
# records.test: inputs and checks of the model records
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts model_records.tcl]

proc case {name} {
    set channel [open [file join $::here cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Ready at 34 us, sixteen codes 5 mV either side of the tap at 1.0 V,
# searched 20 uV outward, a near delay at each overdrive, the far delays, the
# two bounds and the closing line of vvp
proc records_log {} {
    set lines {{wake ready_at=3.38985e-05 vdd=1}}
    foreach code $records::codes {
        set tap [expr {($code + 1) / 48.0}]
        foreach {edge shift} {rise 0.005 fall -0.005} {
            set static [expr {$tap + $shift}]
            lappend lines [format "trip code=%d edge=%s failures=0 value=%.9g low=%.9g high=%.9g vdd=1" \
                $code $edge [expr {$static + 0.004 * $shift}] [expr {$tap - 0.06}] [expr {$tap + 0.06}]]
            lappend lines [format "static code=%d edge=%s value=%.9g vdd=1" $code $edge $static]
        }
    }
    foreach overdrive [records::overdrives] {
        set delay [expr {0.8e-6 + 1.6e-6 * pow(0.01 / $overdrive, 0.85)}]
        lappend lines "delay overdrive=[format %.4g $overdrive] start=near edge=rise before=0.0 value=$delay from=0.15 vdd=1"
        lappend lines "delay overdrive=[format %.4g $overdrive] start=near edge=fall before=1.0 value=$delay from=0.22 vdd=1"
    }
    foreach overdrive $model::far_overdrives {
        set delay [expr {1.25 * (0.8e-6 + 1.6e-6 * pow(0.01 / $overdrive, 0.85))}]
        lappend lines "delay overdrive=$overdrive start=far edge=rise before=0.0 value=$delay from=0 vdd=1"
        lappend lines "delay overdrive=$overdrive start=far edge=fall before=1.0 value=$delay from=0.45 vdd=1"
    }
    lappend lines {bound code=15 edge=rise before=0 out=1 value=1.3 ready=1 vdd=1}
    lappend lines {bound code=0 edge=fall before=1 out=0 value=0 ready=1 vdd=1}
    lappend lines {testbench.sv:227: $finish called at 71783370000 (1ps)}
    return "[join $lines \n]\n"
}

proc check {text} {
    return [records::check $text vvp.log [records::overdrives] 1.0]
}

proc parameter_file {text} {
    return [makeFile $text model_parameters.txt]
}

proc good_parameters {} {
    set parameters [dict create]
    dict for {name unit} $model::units {
        dict set parameters $name 1.0
    }
    return "[join [model::parameter_lines $parameters] \n]\n"
}

# ---------------------------------------------------------------------------
# Overdrives
# ---------------------------------------------------------------------------

test overdrives-span {twelve overdrives from 2 to 100 mV} {
    set values [records::overdrives]
    list [llength $values] [lindex $values 0] [lindex $values end]
} {12 0.002 0.1}

test overdrives-log {each overdrive is the same ratio above the last} {
    set values [records::overdrives]
    set ratios {}
    foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
        lappend ratios [format %.2f [expr {$high / $low}]]
    }
    lsort -unique $ratios
} {1.42 1.43}

test overdrives-printed {the testbench's four digits print each overdrive as listed} {
    set changed 0
    foreach value [records::overdrives] {
        if {[format %.4g $value] != $value} {
            incr changed
        }
    }
    set changed
} 0

# ---------------------------------------------------------------------------
# Parameters and supply
# ---------------------------------------------------------------------------

test parameters-read {every parameter of the model is read} {
    set parameters [records::parameters [parameter_file [good_parameters]]]
    list [dict size $parameters] [dict get $parameters SWITCH_OHM]
} {27 1.000000e+00}

test parameters-missing-file {a corner without its parameter file fails} -body {
    records::parameters /nonexistent/model_parameters.txt
} -returnCodes error -result {/nonexistent/model_parameters.txt is missing, so the corner has no fitted parameters}

test parameters-unparsed {a line that is no parameter fails} -body {
    records::parameters [parameter_file "[good_parameters]fit ended early\n"]
} -returnCodes error -match glob -result {*model_parameters.txt line 28: unparsed line 'fit ended early'}

test parameters-missing {a parameter left out fails} -body {
    records::parameters [parameter_file [regsub -line {^HEADROOM_V .*$} [good_parameters] {}]]
} -returnCodes error -match glob -result {*model_parameters.txt: no HEADROOM_V}

test parameters-unit {a parameter in another unit fails} -body {
    records::parameters [parameter_file [regsub -line {^(WAKE_S .*)  s$} [good_parameters] {\1  us}]]
} -returnCodes error -match glob -result {*model_parameters.txt line 22: WAKE_S is given in us, not s}

test parameters-twice {a parameter given twice fails} -body {
    records::parameters [parameter_file "[good_parameters]OFFSET_V 1.0 V\n"]
} -returnCodes error -match glob -result {*model_parameters.txt line 28: OFFSET_V is given twice}

test supply-core {the supply is that of the core's trip lines} {
    records::supply [makeFile [case model_core.log] core.log]
} 1

test supply-mixed {trip lines at two supplies fail} -body {
    records::supply [makeFile [regsub {vdd=1\n} [case model_core.log] "vdd=1.1\n"] core.log]
} -returnCodes error -match glob -result {*core.log: the trip lines give the supplies 1 1.1}

# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

test check-clean {a whole log counts every trip point and delay} {
    check [records_log]
} {32 28}

test check-restores {the model bench's lists are left as they were} {
    check [records_log]
    list $model::codes $model::overdrives
} {{0 8 15} {0.005 0.01 0.02 0.05}}

test check-unparsed {a line that is no record fails} -body {
    check [string map {"trip code=3 edge=fall" "WARNING: step\ntrip code=3 edge=fall"} [records_log]]
} -returnCodes error -result {vvp.log line 16: unparsed line 'WARNING: step'}

test check-unfinished {a run without its closing line fails} -body {
    check [regsub {testbench.sv:\d+: [^\n]*\n} [records_log] {}]
} -returnCodes error -result {vvp.log: the run ended before its $finish}

test check-after-finish {a line after the closing line fails} -body {
    check "[records_log]trip code=3 edge=rise\n"
} -returnCodes error -match glob -result {vvp.log line 97: 'trip code=3 edge=rise' follows the $finish}

test check-lost-state {a search whose probes lost their set state fails} -body {
    check [string map {"code=12 edge=rise failures=0" "code=12 edge=rise failures=3"} [records_log]]
} -returnCodes error -result {vvp.log: code 12 rise: 3 probes did not reach a decided state}

test check-missing-code {a log without code 11 fails} -body {
    check [regsub -all {trip code=11 [^\n]*\n} [records_log] {}]
} -returnCodes error -result {vvp.log: no rise trip point at code 11}

test check-missing-delay {a log without the 100 mV delays fails} -body {
    check [regsub -all {delay overdrive=0.1 [^\n]*\n} [records_log] {}]
} -returnCodes error -result {vvp.log: no near delay at 0.1 V overdrive}

test check-lost-delay {a step that never decided fails} -body {
    check [regsub {(delay overdrive=0.0241 start=near edge=fall before=1.0 value=)\S+} [records_log] {\11e+09}]
} -returnCodes error -result {vvp.log: near overdrive 0.0241 fall: no output crossing was found}

test check-missing-far {a log without the far steps fails} -body {
    check [regsub -all {delay overdrive=\S+ start=far [^\n]*\n} [records_log] {}]
} -returnCodes error -result {vvp.log: no far delay step}

test check-missing-static {a log without the static trip points of code 11 fails} -body {
    check [regsub -all {static code=11 [^\n]*\n} [records_log] {}]
} -returnCodes error -result {vvp.log: no static rise trip point at code 11}

test check-never-ready {a model that never became ready fails} -body {
    check [string map {ready_at=3.38985e-05 ready_at=1e+09} [records_log]]
} -returnCodes error -match glob -result {vvp.log line 1: ready_at was never measured*}

test check-bound-unknown {a model unknown at its top bound fails} -body {
    check [string map {"before=0 out=1 value=1.3" "before=0 out=0.5 value=1.3"} [records_log]]
} -returnCodes error -result {vvp.log: code 15 at vin = 1.3000 V decides nothing, not high}

test check-bound-missing {a log without the top bound fails} -body {
    check [regsub {bound code=15 [^\n]*\n} [records_log] {}]
} -returnCodes error -result {vvp.log: no decision at the bound of code 15}

test check-search-off {a search more than 0.1 mV from the static trip point fails} -body {
    check [regsub {(trip code=5 edge=fall failures=0 value=)\S+} [records_log] {\10.1}]
} -returnCodes error -match glob -result {vvp.log: code 5 fall: the search finds 100.0000 mV*}

cleanupTests
