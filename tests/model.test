# ---------------------------------------------------------------------------
# model.test: known answers of the model fits and comparisons
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches model.tcl]

proc case {name} {
    set channel [open [file join $::here cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc figure {lines name} {
    foreach line $lines {
        if {[regexp "^$name = (\\S+)\$" $line -> value]} {
            return $value
        }
    }
    error "no $name line"
}

# Rounds each number of a list to the given significant digits.
proc rounded {values {digits 4}} {
    set result {}
    foreach value $values {
        lappend result [format %.${digits}g $value]
    }
    return $result
}

proc fitted {{core {}}} {
    if {$core eq {}} {
        set core [case model_core.log]
    }
    return [model::parameters $core [case model_ladder.log] [case model_wake.log] 1.0]
}

# Swaps two strings in the lines of a text that start with a keyword.
proc swap {text keyword first second} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match "$keyword *" $line]} {
            set line [string map [list $first $second $second $first] $line]
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# ---------------------------------------------------------------------------
# Defaults
# ---------------------------------------------------------------------------

# The defaults are read from a source written here, so that a refit of the
# model does not move the known answers.
proc model_source {} {
    return [makeFile [join {
        "    parameter real HYSTERESIS_V      =  11.95e-3,"
        "    parameter real RELEASE_S         =  0.8934e-6,"
        "    parameter real WAKE_S            =  14.90e-6,"
    } \n] defaults.sv]
}

test defaults-current {defaults within 0.1 % of the fit are not stale} {
    model::stale_defaults [model_source] [dict create HYSTERESIS_V 11.951e-3 RELEASE_S 0.8934e-6]
} {}

test defaults-stale {a default 1 % off the fit is stale} {
    model::stale_defaults [model_source] [dict create HYSTERESIS_V 12.07e-3 RELEASE_S 0.8934e-6]
} {HYSTERESIS_V}

test defaults-stale-wake {a wake default twice the fit is stale} {
    model::stale_defaults [model_source] [dict create HYSTERESIS_V 11.951e-3 WAKE_S 7.45e-6]
} {WAKE_S}

test defaults-missing {a fitted parameter with no default fails} -body {
    model::stale_defaults [model_source] [dict create NO_SUCH_PARAMETER 1.0]
} -returnCodes error -result {defaults.sv: no default for NO_SUCH_PARAMETER}

# ---------------------------------------------------------------------------
# Least squares
# ---------------------------------------------------------------------------

test least-squares-line {a line through four points that no line meets} {
    rounded [model::least_squares {{1 0} {1 1} {1 2} {1 3}} {1 2 2 3}]
} {1.1 0.6}

test least-squares-short {fewer points than coefficients fail} -body {
    model::least_squares {{1 0 0} {1 1 1}} {1 2}
} -returnCodes error -result {least squares: 2 points for 3 coefficients}

test least-squares-singular {points that do not fix the coefficients fail} -body {
    model::least_squares {{1 2} {1 2} {1 2}} {1 2 3}
} -returnCodes error -result {least squares: the points do not fix the coefficients}

test quadratic-known {a quadratic through four points is found exactly} {
    rounded [model::quadratic {0 0.25 0.5 0.75} {1.0 1.6875 2.75 4.1875}]
} {1 2 3}

test quadratic-order {the order of the points does not matter} {
    rounded [model::quadratic {0.75 0 0.5 0.25} {4.1875 1.0 2.75 1.6875}]
} {1 2 3}

test ladder-known {segment from the string current, switch from sixteen taps} {
    set ks {}
    set resistances {}
    for {set k 1} {$k <= 16} {incr k} {
        lappend ks $k
        lappend resistances [expr {1e5 * $k * (48 - $k) / 48.0 + 2e3}]
    }
    rounded [model::ladder_fit $ks $resistances [expr {1.0 / (48 * 1e5)}] 1.0]
} {1e+05 2000}

# A least-squares fit of both terms gives these taps a switch of -118 ohm.
test ladder-rising-switch {a switch that rises with the tap gives its mean} {
    set ks {}
    set resistances {}
    for {set k 1} {$k <= 16} {incr k} {
        lappend ks $k
        lappend resistances [expr {1e5 * $k * (48 - $k) / 48.0 + 2e3 + 30.0 * $k * $k}]
    }
    rounded [model::ladder_fit $ks $resistances [expr {1.0 / (48 * 1e5)}] 1.0]
} {1e+05 4805}

test ladder-supply {the segment scales with the supply over the string current} {
    rounded [lindex [model::ladder_fit {1 16} {1e5 1e6} 1e-7 0.96] 0]
} 2e+05

# ---------------------------------------------------------------------------
# Delay law
# ---------------------------------------------------------------------------

test power-law-known {the law through three delays of a known law} {
    set law {0.8e-6 1.6e-6 0.85}
    set delays {}
    foreach overdrive {0.005 0.02 0.05} {
        lappend delays [model::law_delay $law $overdrive]
    }
    rounded [model::power_law {0.005 0.02 0.05} $delays]
} {8e-07 1.6e-06 0.85}

test power-law-order {overdrives out of order give the same law} {
    set law {0.8e-6 1.6e-6 0.85}
    set delays {}
    foreach overdrive {0.05 0.005 0.02} {
        lappend delays [model::law_delay $law $overdrive]
    }
    rounded [model::power_law {0.05 0.005 0.02} $delays]
} {8e-07 1.6e-06 0.85}

test power-law-rising {delays that grow with the overdrive fail} -body {
    model::power_law {0.005 0.02 0.05} {1e-6 2e-6 3e-6}
} -returnCodes error -match glob -result {power law: the delays 1e-6 2e-6 3e-6 do not fall*}

test power-law-negative-minimum {a law whose minimum would be negative fails} -body {
    model::power_law {0.005 0.02 0.05} {4e-6 1.2e-6 0.3e-6}
} -returnCodes error -match glob -result {power law: the minimum delay comes out negative*}

test power-law-two {two points fail} -body {
    model::power_law {0.005 0.02} {4e-6 2e-6}
} -returnCodes error -result {power law: needs three overdrives and three delays}

# With no exponent the delay is 2 us at any overdrive. The input crosses the
# trip point 0.8 us into the edge, 0.3 us after its midpoint.
test step-delay-flat {a flat law decides its delay after the input crosses} {
    format %.4f [expr {1e6 * [model::step_delay {1e-6 1e-6 0} 0.01 0.04]}]
} 2.3000

test step-delay-swing {a deeper start crosses later} {
    format %.4f [expr {1e6 * [model::step_delay {1e-6 1e-6 0} 0.01 0.09]}]
} 2.4000

test step-delay-overdrive {twice the overdrive beyond a 1/overdrive law decides sooner} {
    set near [model::step_delay {0.5e-6 2e-6 1} 0.01 0.04]
    set far  [model::step_delay {0.5e-6 2e-6 1} 0.02 0.04]
    expr {$far < $near - 0.5e-6}
} 1

test step-delay-never {a law too slow to decide within the run fails} -body {
    model::step_delay {1.0 1.0 1} 0.01 0.04
} -returnCodes error -match glob -result {step delay: no decision within*}

test edge-fit-known {the fit finds the law whose step delays were given} {
    set law {0.78e-6 1.57e-6 0.866}
    set delays {}
    foreach overdrive {0.005 0.02 0.05} {
        lappend delays [model::step_delay $law $overdrive 0.043]
    }
    rounded [model::edge_fit {0.005 0.02 0.05} $delays 0.043] 3
} {7.8e-07 1.57e-06 0.866}

test edge-fit-lag {the fitted law is faster than the step delays it meets} {
    set delays {4.081461e-06 1.937509e-06 1.287124e-06}
    set law [model::edge_fit {0.005 0.02 0.05} $delays 0.043]
    expr {[model::law_delay $law 0.005] < [lindex $delays 0]}
} 1

test stretched-law {a share stretches the minimum and scale alike} {
    rounded [model::stretched {0.8e-6 1.6e-6 0.85} 0.25]
} {1e-06 2e-06 0.85}

test far-share-known {the share whose far step delay was given is found} {
    set law {0.78e-6 1.57e-6 0.866}
    set delay [model::step_delay [model::stretched $law 0.2] 0.01 0.196]
    format %.4f [model::far_share $law 0.01 $delay 0.196]
} 0.2000

test far-share-none {a far step as fast as the near law gives no share} {
    set law {0.78e-6 1.57e-6 0.866}
    format %.4f [expr {abs([model::far_share $law 0.01 [model::step_delay $law 0.01 0.196] 0.196])}]
} 0.0000

test far-share-out-of-range {a far step far faster than the near law fails} -body {
    model::far_share {0.78e-6 1.57e-6 0.866} 0.01 1.0e-6 0.196
} -returnCodes error -match glob -result {far share: no share from -0.5 to 5 gives the far step's delay of 1e-06 s}

# ---------------------------------------------------------------------------
# Parameters from block runs
# ---------------------------------------------------------------------------

test parameters-offset {offset quadratic of the mean trip point less inn} {
    set parameters [dict get [fitted] parameters]
    rounded [list [dict get $parameters OFFSET_V] [dict get $parameters OFFSET_SLOPE] [dict get $parameters OFFSET_CURVE]]
} {0.0005 0.01 -0.02}

test parameters-hysteresis {hysteresis quadratic of rise less fall, the held-out tap left out} {
    set parameters [dict get [fitted] parameters]
    rounded [list [dict get $parameters HYSTERESIS_V] [dict get $parameters HYSTERESIS_SLOPE] [dict get $parameters HYSTERESIS_CURVE]]
} {0.012 0.004 0.008}

test parameters-held-out {the held-out tap moves no coefficient} {
    set text [regsub {(cm=0.1875 edge=rise before=1.6e-05 value=)\S+( before_half=1.6e-05 value_half=)\S+} [case model_core.log] {\10.2\20.2}]
    set parameters [dict get [fitted $text] parameters]
    rounded [list [dict get $parameters OFFSET_V] [dict get $parameters HYSTERESIS_V]]
} {0.0005 0.012}

test parameters-delay {delay laws of both edges from 5, 20 and 50 mV} {
    set parameters [dict get [fitted] parameters]
    list [rounded [list [dict get $parameters RISE_MINIMUM_S] [dict get $parameters RISE_SCALE_S] [dict get $parameters RISE_EXPONENT]] 3] \
         [rounded [list [dict get $parameters FALL_MINIMUM_S] [dict get $parameters FALL_SCALE_S] [dict get $parameters FALL_EXPONENT]] 3]
} {{7.8e-07 1.57e-06 0.866} {7e-07 1.65e-06 0.84}}

test parameters-edges-swapped {rise and fall delays swapped swap the laws} {
    set text [swap [case model_core.log] delay "start=near edge=rise before=1.3e-05" "start=near edge=fall before=0.99999"]
    set parameters [dict get [fitted $text] parameters]
    rounded [list [dict get $parameters RISE_EXPONENT] [dict get $parameters FALL_EXPONENT]] 3
} {0.84 0.866}

# The canned far steps were made with shares of 0.25 and 0.3.
test parameters-far {far shares from the 10 mV far steps, depths from their starts} {
    set parameters [dict get [fitted] parameters]
    set values {}
    foreach name {RISE_FAR_SHARE FALL_FAR_SHARE RISE_FAR_DEPTH_V FALL_FAR_DEPTH_V} {
        lappend values [dict get $parameters $name]
    }
    rounded $values
} {0.25 0.3 0.1827 0.2543}

test parameters-far-held-out {the 20 mV far steps move no far share} {
    set text [regsub {(overdrive=0.02 start=far edge=fall [^\n]*value=)\S+} [case model_core.log] {\13.0e-06}]
    set parameters [dict get [fitted $text] parameters]
    rounded [list [dict get $parameters RISE_FAR_SHARE] [dict get $parameters FALL_FAR_SHARE]]
} {0.25 0.3}

test parameters-near-law-alone {the far steps move no near law} {
    set text [string map {value=3.408225e-06 value=4.0e-06} [case model_core.log]]
    set parameters [dict get [fitted $text] parameters]
    rounded [list [dict get $parameters RISE_MINIMUM_S] [dict get $parameters RISE_SCALE_S] [dict get $parameters RISE_EXPONENT]] 3
} {7.8e-07 1.57e-06 0.866}

test parameters-far-lost {a far step that never decided fails} -body {
    fitted [regsub {(overdrive=0.01 start=far edge=fall [^\n]*value=)\S+} [case model_core.log] {\11e+09}]
} -returnCodes error -result {core.log: far overdrive 0.01 fall: no output crossing was found}

test parameters-far-missing {a log without far steps fails} -body {
    fitted [regsub -all {delay overdrive=\S+ start=far [^\n]*\n} [case model_core.log] {}]
} -returnCodes error -result {core.log: no far delay step}

test parameters-far-overdrive-missing {a far overdrive left out fails} -body {
    fitted [regsub -all {delay overdrive=0.02 start=far [^\n]*\n} [case model_core.log] {}]
} -returnCodes error -result {core.log: no far delay at 0.02 V overdrive}

test parameters-far-not-set {a far step whose output started low fails} -body {
    fitted [string map {"start=far edge=fall before=0.99999" "start=far edge=fall before=1.3e-05"} [case model_core.log]]
} -returnCodes error -match glob -result {core.log: far overdrive 0.0* fall: the output was not at the opposite level*}

test parameters-far-shallow {a far step that starts no deeper than a near one fails} -body {
    fitted [string map {"start=far edge=rise before=1.3e-05 value=3.408225e-06 from=0 " "start=far edge=rise before=1.3e-05 value=3.408225e-06 from=0.16 "} [case model_core.log]]
} -returnCodes error -result {core.log: the far rise step starts 22.66 mV beyond the other trip point, no deeper than the near steps' 30.00 mV}

test parameters-far-start-unmeasured {a far start from a failed measure fails} -body {
    fitted [string map {"value=3.533313e-06 from=0.45" "value=3.533313e-06 from=1e+09"} [case model_core.log]]
} -returnCodes error -match glob -result {core.log line *: from was never measured*}

test parameters-start-unknown {a delay step that is neither near nor far fails} -body {
    fitted [string map {"overdrive=0.05 start=near edge=rise" "overdrive=0.05 start=mid edge=rise"} [case model_core.log]]
} -returnCodes error -match glob -result {core.log line *: start 'mid' is neither near nor far}

test parameters-start-missing {a delay step without its start fails} -body {
    fitted [string map {"overdrive=0.05 start=near edge=rise" "overdrive=0.05 edge=rise"} [case model_core.log]]
} -returnCodes error -match glob -result {core.log line *: no field 'start'}

test parameters-others {range, bounds, wake, currents and ladder} {
    set parameters [dict get [fitted] parameters]
    set values {}
    foreach name {LOW_EDGE_V HEADROOM_V VIN_MINIMUM_V VIN_ABOVE_VDD_V RELEASE_S WAKE_S INPUT_CURRENT_A SEGMENT_OHM SWITCH_OHM} {
        lappend values [dict get $parameters $name]
    }
    rounded $values
} {-0.02 0.96 0 0.3 8.934e-07 1.49e-05 -5.5e-12 1e+05 2000}

# The core's larger state draws 2.04 uA and the ready leaf 8.63 nA.
test parameters-core-current {the core's current holds the ready leaf's running current} {
    rounded [dict get [fitted] parameters CORE_CURRENT_A]
} 2.049e-06

# The reference, leaf and core leak 13.8 pA, the string 38.4 pA and the
# decoder 64.4 pA.
test parameters-standby {the standby current adds the string's and decoder's leakage} {
    rounded [dict get [fitted] parameters STANDBY_CURRENT_A]
} 1.167e-10

test parameters-supply-order {the larger state's supply current is taken in either order} {
    set text [string map {idd=2.04e-06 idd=1.95e-06 idd=1.95e-06 idd=2.04e-06} [case model_core.log]]
    rounded [dict get [fitted $text] parameters CORE_CURRENT_A]
} 2.049e-06

test parameters-lost-trip {a trip point never found fails} -body {
    fitted [regsub {(cm=0.25 edge=fall [^\n]*value_half=)\S+} [case model_core.log] {\11e+09}]
} -returnCodes error -match glob -result {core.log: cm 0.25 fall: no output crossing was found}

test parameters-rate-shift {a trip point that moves 0.3 mV at half the rate fails} -body {
    fitted [regsub {(cm=0.125 edge=rise before=1.6e-05 value=)\S+} [case model_core.log] {\10.13305}]
} -returnCodes error -match glob -result {core.log: cm 0.125 rise: the trip point moved 0.300 mV*}

test parameters-missing-mode {a common mode left out fails} -body {
    fitted [regsub -all {trip cm=0.375 [^\n]*\n} [case model_core.log] {}]
} -returnCodes error -result {core.log: no static trip points at cm 0.3750 V}

test parameters-extra-mode {a common mode more than asked for fails} -body {
    fitted "[case model_core.log][regsub -all {cm=0.375 } [join [regexp -all -inline {trip cm=0.375 [^\n]*\n} [case model_core.log]] {}] {cm=0.4 }]"
} -returnCodes error -result {core.log: trip points at 6 common modes, not 5}

test parameters-delay-not-set {a delay step whose output started high fails} -body {
    fitted [string map {"overdrive=0.02 start=near edge=rise before=1.3e-05" "overdrive=0.02 start=near edge=rise before=0.99999"} [case model_core.log]]
} -returnCodes error -match glob -result {core.log: near overdrive 0.02 rise: the output was not at the opposite level*}

test parameters-delay-lost {a delay step that never decided fails} -body {
    fitted [regsub {(overdrive=0.005 start=near edge=fall [^\n]*value=)\S+} [case model_core.log] {\11e+09}]
} -returnCodes error -result {core.log: near overdrive 0.005 fall: no output crossing was found}

test parameters-delay-missing {an overdrive left out fails} -body {
    fitted [regsub -all {delay overdrive=0.01 start=near [^\n]*\n} [case model_core.log] {}]
} -returnCodes error -result {core.log: no near delay at 0.01 V overdrive}

test parameters-current-undecided {a current state the output did not reach fails} -body {
    fitted [string map {"expect=0 out=1.3e-05" "expect=0 out=0.5"} [case model_core.log]]
} -returnCodes error -result {core.log: the output did not reach the low state, so its currents were not measured}

test parameters-current-missing {a state without its current fails} -body {
    fitted [regsub {current state=high [^\n]*\n} [case model_core.log] {}]
} -returnCodes error -result {core.log: no current in the high state}

test parameters-current-garbled {a current that is not a number fails} -body {
    fitted [string map {inn=-7.5e-12 inn=-7.5e-1.2} [case model_core.log]]
} -returnCodes error -match glob -result {core.log line *: 'inn' is not a number*}

test parameters-range-missing {a log without the input-range sweep fails} -body {
    fitted [regsub -all {decision [^\n]*\n} [case model_core.log] {}]
} -returnCodes error -result {core.log holds no 'decision' line}

test ladder-missing-code {a ladder log without code 7 fails} -body {
    model::taps [regsub {tap code=7 [^\n]*\n} [case model_ladder.log] {}]
} -returnCodes error -result {ladder.log: codes reported are '0 1 2 3 4 5 6 8 9 10 11 12 13 14 15', not 0 to 15}

test ladder-unmeasured {a tap resistance from a failed measure fails} -body {
    model::taps [regsub {(tap code=3 [^\n]*resistance=)\S+} [case model_ladder.log] {\12.5e+17}]
} -returnCodes error -match glob -result {ladder.log line 5: resistance was never measured*}

test ladder-string-missing {a ladder log without the string current fails} -body {
    model::taps [regsub {string [^\n]*\n} [case model_ladder.log] {}]
} -returnCodes error -result {ladder.log holds no 'string' line}

test ladder-string-unmeasured {a string current from a failed measure fails} -body {
    model::taps [regsub {(string current=)\S+} [case model_ladder.log] {\1-1e+09}]
} -returnCodes error -match glob -result {ladder.log line 18: current was never measured*}

test ladder-string-garbled {a string current that is not a number fails} -body {
    model::taps [string map {current=2.08333333e-07 current=2.08333333e-0.7} [case model_ladder.log]]
} -returnCodes error -match glob -result {ladder.log line 18: 'current' is not a number*}

test ladder-string-zero {a string that draws no current fails} -body {
    model::taps [regsub {(string current=)\S+} [case model_ladder.log] {\10}]
} -returnCodes error -result {ladder.log line 18: the string current is 0 A}

test ladder-string-twice {a string current reported twice fails} -body {
    model::taps "[case model_ladder.log]string current=2.1e-07 vdd=1\n"
} -returnCodes error -result {ladder.log: 2 string currents are reported, not one}

test ladder-tap-error {the largest open tap error against VDD k / 48} {
    format %.3f [expr {1e3 * [dict get [model::taps [case model_ladder.log]] error_v]}]
} 0.300

test ladder-leakage {the string's and decoder's leakage add up} {
    format %.4g [dict get [model::taps [case model_ladder.log]] leakage]
} 1.028e-10

test ladder-leakage-missing {a ladder log without the standby leakage fails} -body {
    model::taps [regsub {leakage [^\n]*\n} [case model_ladder.log] {}]
} -returnCodes error -result {ladder.log holds no 'leakage' line}

test ladder-leakage-unmeasured {a leakage from a failed measure fails} -body {
    model::taps [string map {decoder=6.4412E-11 decoder=-1e+09} [case model_ladder.log]]
} -returnCodes error -match glob -result {ladder.log line 19: decoder was never measured*}

test ladder-leakage-negative {a string that returns current to the supply fails} -body {
    model::taps [string map {string=3.8413E-11 string=-3.8413E-11} [case model_ladder.log]]
} -returnCodes error -result {ladder.log line 19: the string leaks -3.8413E-11 A out of the supply}

test wake-known {release and wake from en's midpoint, currents of the leaf} {
    set wake [model::wake [case model_wake.log]]
    rounded [list [dict get $wake release] [dict get $wake wake] [dict get $wake standby] [dict get $wake leaf] [dict get $wake reference]]
} {8.934e-07 1.49e-05 1.383e-11 8.63e-09 2.643e-07}

test wake-ramp-later {a ramp that wakes later than en sets the wake} {
    set wake [model::wake [string map {wake=8.51496E-06 wake=2.5E-05} [case model_wake.log]]]
    rounded [list [dict get $wake release] [dict get $wake wake]]
} [rounded {8.934e-07 2.5e-05}]

test wake-ramp-release {a ramp release later than en's sets the release} {
    set wake [model::wake [string map {release=-8.5336E-07 release=1.5E-06} [case model_wake.log]]]
    rounded [list [dict get $wake release] [dict get $wake wake]]
} [rounded {1.5e-06 1.48985e-05}]

test wake-ramp-missing {a run without its ramp line fails} -body {
    model::wake [join [lsearch -all -inline -not -glob [split [case model_wake.log] \n] {ramp *}] \n]
} -returnCodes error -result {wake.log holds no 'ramp' line}

test wake-order {release and wake are not swapped} {
    set wake [model::wake [string map {release=8.934E-07 release=2.0E-06} [case model_wake.log]]]
    rounded [list [dict get $wake release] [dict get $wake wake]]
} {2e-06 1.49e-05}

test wake-never-ready {a ready that never rose fails} -body {
    model::wake [string map {wake=1.48985E-05 wake=9.99999699e+08} [case model_wake.log]]
} -returnCodes error -match glob -result {wake.log line 2: wake was never measured*}

test wake-hold-low {a hold that was low before en rose fails} -body {
    model::wake [string map {hold_before=1 hold_before=0.002} [case model_wake.log]]
} -returnCodes error -result {wake.log: hold was not high before en rose}

test wake-ready-high {a ready that was high before en rose fails} -body {
    model::wake [string map {ready_before=1.62577E-08 ready_before=0.99} [case model_wake.log]]
} -returnCodes error -result {wake.log: ready was not low before en rose}

test wake-release-early {a hold that fell before en's midpoint fails} -body {
    model::wake [string map {release=8.934E-07 release=-2.0E-07} [case model_wake.log]]
} -returnCodes error -result {wake.log: the release comes -2e-07 s after en's midpoint}

test wake-late {a ready later than the running window fails} -body {
    model::wake [string map {ready_at=0.000315398 ready_at=0.000435} [case model_wake.log]]
} -returnCodes error -result {wake.log: ready rose after the running currents' window opened}

test wake-garbled {a release that is not a number fails} -body {
    model::wake [string map {release=8.934E-07 release=8.934E-0.7} [case model_wake.log]]
} -returnCodes error -match glob -result {wake.log line 2: 'release' is not a number*}

test wake-missing {a log without the wake line fails} -body {
    model::wake [regsub {wake [^\n]*\n} [case model_wake.log] {}]
} -returnCodes error -result {wake.log holds no 'wake' line}

test wake-standby-missing {a log without the standby current fails} -body {
    model::wake [regsub {current state=standby [^\n]*\n} [case model_wake.log] {}]
} -returnCodes error -result {wake.log: no standby current}

test wake-output-high {a running current taken with the output high fails} -body {
    model::wake [string map {out=1.26286E-05 out=0.98} [case model_wake.log]]
} -returnCodes error -match glob -result {wake.log: the output did not stay low while running*}

test reference-zero-state {a reference that settles away from the forced start fails} -body {
    model::reference [string map {"start=natural current=2.64339E-07" "start=natural current=1.0e-11"} [case model_wake.log]]
} -returnCodes error -match glob -result {wake.log: the reference settles at 1e-11 A*}

test reference-no-forced {a forced start that holds no current fails} -body {
    model::reference [string map {"start=forced current=2.64339E-07" "start=forced current=2e-12"} [case model_wake.log]]
} -returnCodes error -match glob -result {wake.log: the forced start holds 2e-12 A*}

test reference-missing {a log without the forced start fails} -body {
    model::reference [regsub {reference start=forced [^\n]*\n} [case model_wake.log] {}]
} -returnCodes error -result {wake.log: no forced start}

test reference-unknown {a start that is neither natural nor forced fails} -body {
    model::reference [string map {start=forced start=slow} [case model_wake.log]]
} -returnCodes error -match glob -result {wake.log line *: start 'slow' is neither natural nor forced}

# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

test compare-figures {trip, hysteresis, delay and tap figures} {
    set lines [model::compare [fitted] [case model_ip.log] [case model_run.log]]
    list [figure $lines trip_error_mv] [figure $lines hyst_error_mv] [figure $lines delay_error_pct] [figure $lines tap_error_mv]
} {0.25 0.05 3 0.3}

# The canned fit is 12 + 4 x + 8 x^2 mV at the code 8 tap, x = 0.1875 V.
test compare-hysteresis-fit {the fitted hysteresis at the code 8 tap} {
    figure [model::compare [fitted] [case model_ip.log] [case model_run.log]] hyst_fit_mv
} 13.03

# A latch three times as wide at every common mode triples the fit.
test hysteresis-fit-tripled {trip points three times as far apart triple the fitted hysteresis} {
    set lines {}
    foreach line [split [case model_core.log] \n] {
        if {[regexp {^trip cm=(\S+) } $line -> cm]} {
            foreach key {value value_half} {
                regexp " $key=(\\S+)" $line -> value
                set line [string map [list " $key=$value " [format " %s=%.9g " $key [expr {$cm + 3.0 * ($value - $cm)}]]] $line]
            }
        }
        lappend lines $line
    }
    set parameters [dict get [fitted [join $lines \n]] parameters]
    format %.2f [expr {1e3 * [model::fitted_hysteresis $parameters 0.1875]}]
} 39.09

test compare-ready-fell {a whole-IP search during which ready fell fails} -body {
    model::compare [fitted] [string map {"ideal=0.1875 ready=0.998152" "ideal=0.1875 ready=0.3"} [case model_ip.log]] [case model_run.log]
} -returnCodes error -result {ip.log: code 8 rise: ready fell during the search}

test compare-ready-missing {a whole-IP log without ready's rise fails} -body {
    model::compare [fitted] [regsub {wake [^\n]*\n} [case model_ip.log] {}] [case model_run.log]
} -returnCodes error -result {ip.log holds no 'wake' line}

test compare-model-never-ready {a model that never became ready fails} -body {
    model::compare [fitted] [case model_ip.log] [string map {ready_at=3.38985e-05 ready_at=1e+09} [case model_run.log]]
} -returnCodes error -match glob -result {model.log line 1: ready_at was never measured*}

test bound-wrong-top {a whole IP that decides low at the top bound fails} -body {
    model::compare [fitted] [string map {out=0.998001 out=0.0013} [case model_ip.log]] [case model_run.log]
} -returnCodes error -result {ip.log: code 15 at vin = 1.3000 V decides low, not high}

test bound-wrong-bottom {a whole IP that decides high at the bottom bound fails} -body {
    model::compare [fitted] [string map {out=0.000151533 out=0.97} [case model_ip.log]] [case model_run.log]
} -returnCodes error -result {ip.log: code 0 at vin = 0.0000 V decides high, not low}

test bound-model-unknown {a model unknown at its bound fails} -body {
    model::compare [fitted] [case model_ip.log] [string map {"before=0 out=1" "before=0 out=0.5"} [case model_run.log]]
} -returnCodes error -result {model.log: code 15 at vin = 1.3000 V decides nothing, not high}

test bound-not-set {a bound decision whose opposite state was never set fails} -body {
    model::compare [fitted] [string map {before=1.00233 before=0.0002} [case model_ip.log]] [case model_run.log]
} -returnCodes error -match glob -result {ip.log: code 0 fall: the output was not at the opposite level*}

test bound-elsewhere {a decision short of the bound fails} -body {
    model::compare [fitted] [string map {value=1.3 value=1.2} [case model_ip.log]] [case model_run.log]
} -returnCodes error -result {ip.log: code 15 steps rise to 1.2000 V, not rise to the bound 1.3000 V}

test bound-not-ready {a bound decided with ready low fails} -body {
    model::compare [fitted] [string map {ready=0.99997 ready=0.01} [case model_ip.log]] [case model_run.log]
} -returnCodes error -result {ip.log: code 0 at the bound: ready was not high}

test bound-missing {a model log without the bottom bound fails} -body {
    model::compare [fitted] [case model_ip.log] [regsub {bound code=0 [^\n]*\n} [case model_run.log] {}]
} -returnCodes error -result {model.log: no decision at the bound of code 0}

test bound-twice {a bound reported twice fails} -body {
    model::compare [fitted] "[case model_ip.log]bound code=0 edge=fall before=1.0 out=0.0 value=0 ready=1.0 vdd=1\n" [case model_run.log]
} -returnCodes error -result {ip.log: the bound of code 0 is reported twice}

test bound-garbled {a bound whose output is not a number fails} -body {
    model::compare [fitted] [string map {out=0.998001 out=0.99.8} [case model_ip.log]] [case model_run.log]
} -returnCodes error -match glob -result {ip.log line *: 'out' is not a number*}

test compare-static-trips {the figures take the static trip points, not the search} {
    set text [string map {value=0.327547333 value=0.327497333 value=0.1957515 value=0.1958015} [case model_run.log]]
    set lines [model::compare [fitted] [case model_ip.log] $text]
    list [figure $lines trip_error_mv] [figure $lines hyst_error_mv]
} {0.25 0.05}

test compare-trip-first {the worst trip error is found at code 0 too} {
    set text [string map {value=0.0276003889 value=0.0283 value=0.0276303889 value=0.0283} [case model_run.log]]
    figure [model::compare [fitted] [case model_ip.log] $text] trip_error_mv
} 0.7196

test compare-search-off {a search more than 0.1 mV from the static trip point fails} -body {
    model::compare [fitted] [case model_ip.log] [string map {value=0.1957515 value=0.1958315} [case model_run.log]]
} -returnCodes error -result {model.log: code 8 rise: the search finds 195.8315 mV, +0.1100 mV from the static trip point 195.7215 mV}

test compare-static-missing {a model log without the static trip points of code 0 fails} -body {
    model::compare [fitted] [case model_ip.log] [regsub -all {static code=0 [^\n]*\n} [case model_run.log] {}]
} -returnCodes error -result {model.log: no static rise trip point at code 0}

test compare-static-unread {a static trip point the testbench could not read fails} -body {
    model::compare [fitted] [case model_ip.log] [string map {"static code=8 edge=fall value=0.18264025" "static code=8 edge=fall value=1e+09"} [case model_run.log]]
} -returnCodes error -result {model.log line 13: value was never measured (mark 1e+09)}

test compare-static-twice {a static trip point reported twice fails} -body {
    model::compare [fitted] [case model_ip.log] "[case model_run.log]static code=8 edge=rise value=0.1957215 vdd=1\n"
} -returnCodes error -result {model.log: the static rise trip point of code 8 is reported twice}

test compare-delay-rise {the worse delay edge is found on the rise too} {
    set text [string map {value=2.790919e-06 value=2.901e-06} [case model_run.log]]
    format %.2f [figure [model::compare [fitted] [case model_ip.log] $text] delay_error_pct]
} 6.02

test compare-held-out {only the near 10 mV and far 20 mV delays count} {
    set text [string map {value=1.288411e-06 value=1.5e-06 value=3.412347e-06 value=3.8e-06} [case model_run.log]]
    figure [model::compare [fitted] [case model_ip.log] $text] delay_error_pct
} 3

test compare-far-held-out {the far 20 mV delay counts} {
    set text [string map {value=2.538261e-06 value=2.4e-06} [case model_run.log]]
    format %.2f [figure [model::compare [fitted] [case model_ip.log] $text] delay_error_pct]
} 6.39

test compare-far-start {a model far step that starts elsewhere than the core's fails} -body {
    model::compare [fitted] [case model_ip.log] [string map {"value=2.538261e-06 from=0.45" "value=2.538261e-06 from=0.4"} [case model_run.log]]
} -returnCodes error -result {model.log: the far fall step at 0.02 V overdrive starts at 0.4000 V, the core's at 0.4500 V}

test compare-far-lost {a model far step that never decided fails} -body {
    model::compare [fitted] [case model_ip.log] [string map {value=2.517083e-06 value=1e+09} [case model_run.log]]
} -returnCodes error -result {model.log: far overdrive 0.02 rise: no output crossing was found}

test compare-far-unprepared {a model step whose opposite state was never set fails} -body {
    model::compare [fitted] [case model_ip.log] [string map {"start=far edge=rise before=0.0 value=3.412347e-06" "start=far edge=rise before=0.5 value=3.412347e-06"} [case model_run.log]]
} -returnCodes error -match glob -result {model.log: far overdrive 0.01 rise: the output was not at the opposite level*}

test compare-set-lost {a model search whose probes lost their set state fails} -body {
    model::compare [fitted] [case model_ip.log] [string map {"code=8 edge=fall failures=0" "code=8 edge=fall failures=2"} [case model_run.log]]
} -returnCodes error -result {model.log: code 8 fall: 2 probes did not reach a decided state}

test compare-window-edge {a model trip point at the edge of its window fails} -body {
    model::compare [fitted] [case model_ip.log] [regsub {(trip code=15 edge=rise failures=0 value=)\S+} [case model_run.log] {\10.39332}]
} -returnCodes error -match glob -result {model.log: code 15 rise: the trip point 0.3933 V lies at the edge*}

test compare-model-missing {a model log without code 15 fails} -body {
    model::compare [fitted] [case model_ip.log] [regsub -all {trip code=15 [^\n]*\n} [case model_run.log] {}]
} -returnCodes error -result {model.log: no rise trip point at code 15}

test compare-ip-lost {a whole-IP trip point never found fails} -body {
    model::compare [fitted] [regsub {(code=8 edge=rise [^\n]*value_half=)\S+} [case model_ip.log] {\11e+09}] [case model_run.log]
} -returnCodes error -result {ip.log: code 8 rise: no output crossing was found}

test compare-model-delay-lost {a model step that never decided fails} -body {
    model::compare [fitted] [case model_ip.log] [string map {value=2.654210e-06 value=1e+09} [case model_run.log]]
} -returnCodes error -result {model.log: near overdrive 0.01 fall: no output crossing was found}

# ---------------------------------------------------------------------------
# Runs and files
# ---------------------------------------------------------------------------

test simulator-error {a failed measure in an ngspice log fails} -body {
    model::simulator_errors "Circuit: run\nError: measure  found_trip  (WHEN) : out of interval\n" core.log
} -returnCodes error -result {core.log line 2: Error: measure  found_trip  (WHEN) : out of interval}

test simulator-aborted {an aborted transient fails} -body {
    model::simulator_errors "doAnalyses: TRAN:  Timestep too small; time = 1e-05\nrun simulation(s) aborted\n" ip.log
} -returnCodes error -match glob -result {ip.log line 1: doAnalyses*}

test simulator-clean {a log without errors passes} {
    model::simulator_errors [case model_core.log] core.log
} {}

test run-failed {a command that exits non-zero fails} -body {
    model::run {sh -c {exit 3}} [makeFile {} exit.log]
} -returnCodes error -match glob -result {sh failed, see exit.log*}

test search-order {the held-out code is searched last} {
    model::search_order {0 8 15}
} {0 15 8}

test search-order-missing {codes without the held-out code fail} -body {
    model::search_order {0 15}
} -returnCodes error -match glob -result {testbench: the codes 0 15 leave out code 8*}

test testbench-filled {the testbench takes the codes and overdrives of the bench} {
    set parameters [dict create]
    dict for {name unit} $model::units {
        dict set parameters $name 1.0
    }
    set template [model::read_text [file join $here .. benches model testbench.sv]]
    set bench [model::testbench $template $parameters 0.95 $model::codes $model::overdrives $model::far_overdrives]
    list [regexp -all {@[a-z_]+@} $bench] \
         [regexp -inline {int  selected_codes\[\] = '\{[^\}]*\};} $bench] \
         [regexp -inline {real overdrives\[\]     = '\{[^\}]*\};} $bench] \
         [regexp -inline {real far_overdrives\[\] = '\{[^\}]*\};} $bench] \
         [regexp -inline {SUPPLY_V\s+= [^;]*;} $bench]
} {0 {{int  selected_codes[] = '{0, 15, 8};}} {{real overdrives[]     = '{0.005, 0.01, 0.02, 0.05};}} {{real far_overdrives[] = '{0.01, 0.02};}} {{SUPPLY_V        = 0.95;}}}

test testbench-parameters {every parameter of the model reaches the testbench's instance} {
    set template [model::read_text [file join $here .. benches model testbench.sv]]
    set missing {}
    dict for {name unit} $model::units {
        if {![regexp "\\.$name\\s+\\($name\\)" $template]} {
            lappend missing $name
        }
    }
    set missing
} {}

test load-cell-kit {the load inverter is taken from the kit's library} {
    set pdk [makeDirectory pdk]
    file mkdir [file join $pdk [file dirname $model::load_library]]
    set channel [open [file join $pdk $model::load_library] w]
    puts $channel ".subckt sky130_fd_sc_hd__inv_16 A VGND VNB VPB VPWR Y\nX0 VGND A Y VNB n w=1 l=1\n.ends\n"
    puts $channel ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 VGND A Y VNB n w=2 l=1\n.ends\n"
    close $channel
    lindex [split [model::load_cell "" $pdk] \n] 2
} {X0 VGND A Y VNB n w=2 l=1}

test load-cell-netlist {a load inverter in the cells is not copied again} {
    model::load_cell ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n" /nonexistent
} "* sky130_fd_sc_hd__inv_1 is in the cells\n"

test main-unset {a run without SIGNOFF_DIR fails} -setup {
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
} -body {
    model::main
} -cleanup {
    array set env $saved
} -returnCodes error -result {SIGNOFF_DIR is not set}

cleanupTests
