# ---------------------------------------------------------------------------
# figures.tcl: bench figures from raw ngspice result lines
# ---------------------------------------------------------------------------

namespace eval figures {
    variable high_share    0.8
    variable low_share     0.2
    variable rate_shift_mv 0.2
    variable icmr_step     0.01
    variable words         {edge step sweep start}
}

# ---------------------------------------------------------------------------
# Result lines
# ---------------------------------------------------------------------------

proc figures::records {text keyword} {
    variable words
    set found {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[lindex [split $line] 0] ne $keyword} {
            continue
        }
        set record [dict create line $number]
        foreach token [lrange [regexp -all -inline {\S+} $line] 1 end] {
            if {![regexp {^([a-z_]+)=(.+)$} $token -> key value]} {
                error "run.log line $number: garbled field '$token' in: $line"
            }
            if {$key ni $words && ![string is double -strict $value]} {
                error "run.log line $number: '$key' is not a number in: $line"
            }
            dict set record $key $value
        }
        lappend found $record
    }
    if {[llength $found] == 0} {
        error "run.log holds no '$keyword' line"
    }
    return $found
}

proc figures::field {record key} {
    if {![dict exists $record $key]} {
        error "run.log line [dict get $record line]: no field '$key'"
    }
    return [dict get $record $key]
}

# The benches mark an output that no measure found with 1e9, which must not
# read as a high level.
proc figures::level {out vdd} {
    variable high_share
    variable low_share
    if {abs($out) > 1e3} {
        error "an output level was never measured (mark $out)"
    }
    if {$out >= $high_share * $vdd} {
        return 1
    }
    if {$out <= $low_share * $vdd} {
        return 0
    }
    return undecided
}

proc figures::format_value {value} {
    return [format %.4g $value]
}

# ---------------------------------------------------------------------------
# Trip points
# ---------------------------------------------------------------------------

# Group trip or delay records by a key, each group holding one rise and one
# fall whose output stood at the opposite level before the input moved.
proc figures::edge_pairs {records key} {
    set pairs [dict create]
    foreach record $records {
        set group [field $record $key]
        set edge  [field $record edge]
        if {$edge ni {rise fall}} {
            error "run.log line [dict get $record line]: edge '$edge' is neither rise nor fall"
        }
        opposite_before $record $key $group $edge before
        found $record $key $group $edge value
        if {[dict exists $pairs $group $edge]} {
            error "$key $group $edge: reported twice"
        }
        dict set pairs $group $edge $record
    }
    dict for {group edges} $pairs {
        foreach edge {rise fall} {
            if {![dict exists $edges $edge]} {
                error "$key $group: no $edge record"
            }
        }
    }
    return $pairs
}

proc figures::opposite_before {record key group edge name} {
    set before [level [field $record $name] [field $record vdd]]
    set wanted [expr {$edge eq "rise" ? 0 : 1}]
    if {$before ne $wanted} {
        error "$key $group $edge: the output was not at the opposite level before the input moved, so no decision was measured"
    }
}

# A measure that finds nothing leaves its 1e9 mark.
proc figures::found {record key group edge name} {
    set value [field $record $name]
    if {abs($value) > 1e3} {
        error "$key $group $edge: no output crossing was found"
    }
    return $value
}

# Static trip points: each approach is repeated at half the rate, and the two
# trip points may differ by no more than rate_shift_mv. The half-rate one is
# the static trip point and replaces value in the records returned.
proc figures::static_pairs {records key} {
    variable rate_shift_mv
    set pairs [edge_pairs $records $key]
    dict for {group edges} $pairs {
        dict for {edge record} $edges {
            opposite_before $record $key $group $edge before_half
            set full [field $record value]
            set half [found $record $key $group $edge value_half]
            set shift [expr {1e3 * abs($half - $full)}]
            if {$shift > $rate_shift_mv} {
                error [format "%s %s %s: the trip point moved %.3f mV when the rate was halved, more than %g mV, so the ramp is not slow enough" \
                    $key $group $edge $shift $rate_shift_mv]
            }
            dict set pairs $group $edge value $half
        }
    }
    return $pairs
}

proc figures::transfer {records} {
    set pairs [static_pairs $records code]
    set codes [lsort -integer [dict keys $pairs]]
    if {$codes ne {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}} {
        error "codes reported are '$codes', not 0 to 15"
    }
    set lines {}
    set worst 0.0
    foreach code $codes {
        foreach edge {rise fall} {
            set record [dict get $pairs $code $edge]
            set trip   [expr {1e3 * [field $record value]}]
            set ideal  [expr {1e3 * [field $record ideal]}]
            set error  [expr {$trip - $ideal}]
            set worst  [expr {max($worst, abs($error))}]
            lappend lines [format "code %2d  %-4s  trip %8.3f mV  ideal %8.3f mV  error %7.3f mV" \
                $code $edge $trip $ideal $error]
        }
    }
    lappend lines "trip_error_mv = [format_value $worst]"
    return $lines
}

proc figures::hysteresis {records} {
    set pairs [static_pairs $records cm]
    set lines {}
    foreach cm [lsort -real [dict keys $pairs]] {
        set rise [field [dict get $pairs $cm rise] value]
        set fall [field [dict get $pairs $cm fall] value]
        set hysteresis [expr {1e3 * ($rise - $fall)}]
        lappend lines [format "cm %.3f V  rise %+.3f mV  fall %+.3f mV" $cm \
            [expr {1e3 * ($rise - $cm)}] [expr {1e3 * ($fall - $cm)}]]
        lappend lines "hyst_mv = [format_value $hysteresis]"
    }
    return $lines
}

proc figures::offset {records} {
    set pairs [static_pairs $records cm]
    if {[dict size $pairs] != 1} {
        error "offset needs one common mode, run.log has [dict size $pairs]"
    }
    set cm   [lindex [dict keys $pairs] 0]
    set rise [field [dict get $pairs $cm rise] value]
    set fall [field [dict get $pairs $cm fall] value]
    return [list \
        "vos_mv = [format_value [expr {1e3 * (($rise + $fall) / 2.0 - $cm)}]]" \
        "hyst_mv = [format_value [expr {1e3 * ($rise - $fall)}]]"]
}

# The delay steps are set from the bench's own static trip points, so those
# must pass the half-rate proof at every common mode that has a delay.
proc figures::delay {trips delays} {
    set static [static_pairs $trips cm]
    set runs [dict create]
    foreach record $delays {
        set start [field $record start]
        if {$start ni {near far}} {
            error "run.log line [dict get $record line]: start '$start' is neither near nor far"
        }
        dict lappend runs $start $record
    }
    foreach start {near far} {
        if {![dict exists $runs $start]} {
            error "no $start delay record"
        }
        try {
            set pairs($start) [edge_pairs [dict get $runs $start] cm]
        } on error {message} {
            error "$start $message"
        }
        foreach cm [dict keys $static] {
            if {![dict exists $pairs($start) $cm]} {
                error "cm $cm: static trip points but no $start delay"
            }
        }
    }
    set lines {}
    foreach cm [lsort -real [dict keys $pairs(near)]] {
        if {![dict exists $static $cm]} {
            error "cm $cm: no static trip points"
        }
        set rise [field [dict get $static $cm rise] value]
        set fall [field [dict get $static $cm fall] value]
        lappend lines [format "cm %.3f V  static rise %+.3f mV  fall %+.3f mV" $cm \
            [expr {1e3 * ($rise - $cm)}] [expr {1e3 * ($fall - $cm)}]]
        foreach start {near far} {
            if {![dict exists $pairs($start) $cm]} {
                error "cm $cm: no $start delay"
            }
            foreach edge {rise fall} {
                set value [field [dict get $pairs($start) $cm $edge] value]
                if {$value <= 0} {
                    error "cm $cm $start $edge: the output crossed before the input edge"
                }
                lappend lines [format "cm %.3f V  %-4s %-4s" $cm $start $edge]
                lappend lines "tpd_us = [format_value [expr {1e6 * $value}]]"
            }
        }
    }
    return $lines
}

# ---------------------------------------------------------------------------
# Decisions
# ---------------------------------------------------------------------------

proc figures::wrong {record} {
    set got [level [field $record out] [field $record vdd]]
    return [expr {$got eq "undecided" || $got != int([field $record expect])}]
}

proc figures::decide {records} {
    set counts [dict create]
    set errors 0
    set lines {}
    foreach record $records {
        set code [field $record code]
        dict incr counts $code
        if {[wrong $record]} {
            incr errors
            lappend lines [format "code %d  %s to %d  wrong, out %.3f V" $code \
                [field $record step] [field $record expect] [field $record out]]
        }
    }
    dict for {code count} $counts {
        if {$count != 4} {
            error "code $code has $count decisions, not 4"
        }
    }
    lappend lines "errors = $errors"
    return $lines
}

# Decisions of one icmr sweep by step, nearest 0 V first. Each step holds one
# decision to each level, and the 0 V step also the set that precedes them.
proc figures::sweep_steps {records sweep} {
    variable icmr_step
    set steps [dict create]
    foreach record $records {
        if {[field $record sweep] ne $sweep} {
            continue
        }
        set cm   [field $record cm]
        set step [field $record step]
        if {$step ni {set decide}} {
            error "run.log line [dict get $record line]: step '$step' is neither set nor decide"
        }
        dict lappend steps [format %.4f [expr {$cm + 0.0}]] [list $step [field $record expect] [wrong $record]]
    }
    if {[dict size $steps] < 2} {
        error "the $sweep sweep has [dict size $steps] steps"
    }
    set order [expr {$sweep eq "up" ? "-increasing" : "-decreasing"}]
    set levels [lsort -real $order [dict keys $steps]]
    if {[lindex $levels 0] != 0} {
        error "the $sweep sweep starts at [lindex $levels 0] V, not at 0 V"
    }
    set result {}
    set previous {}
    foreach cm $levels {
        if {$previous ne {} && abs(abs($cm - $previous) - $icmr_step) > 1e-6} {
            error "the $sweep sweep has no step between $previous and $cm V"
        }
        set previous $cm
        set kinds {}
        set failed 0
        foreach decision [dict get $steps $cm] {
            lassign $decision step expect wrong
            lappend kinds "$step [expr {int($expect)}]"
            set failed [expr {$failed || $wrong}]
        }
        set wanted {{decide 0} {decide 1}}
        if {$cm == 0} {
            set wanted {{decide 0} {decide 1} {set 0}}
        }
        if {[lsort $kinds] ne $wanted} {
            error "the $sweep sweep at $cm V holds '[join [lsort $kinds] {, }]', not '[join $wanted {, }]'"
        }
        lappend result $cm $failed
    }
    return $result
}

# Each sweep starts at 0 V and goes out until decisions fail. An edge is the
# last common mode up to which every step from 0 V decides, and both figures
# read VDD when 0 V fails in either sweep. A sweep that decides at every step
# out to its far end has found no edge and fails.
proc figures::input_range {records} {
    foreach record $records {
        if {[field $record sweep] ni {up down}} {
            error "run.log line [dict get $record line]: sweep '[field $record sweep]' is neither up nor down"
        }
    }
    set vdd [field [lindex $records 0] vdd]
    set lines {}
    set zero_fails 0
    foreach sweep {up down} {
        set steps [sweep_steps $records $sweep]
        set zero_fails [expr {$zero_fails || [lindex $steps 1]}]
        set edge($sweep) {}
        set failure {}
        foreach {cm failed} $steps {
            if {$failed} {
                set failure $cm
                break
            }
            set edge($sweep) $cm
        }
        if {$failure eq {}} {
            error "the $sweep sweep decides at every step from 0 to [format %.3f [lindex $steps end-1]] V, its far end, so it found no edge"
        }
        lappend lines [format "%-4s sweep  first failure at %.3f V" $sweep $failure]
    }
    if {$zero_fails} {
        lappend lines "headroom_v = [format_value $vdd]"
        lappend lines "low_edge_v = [format_value $vdd]"
    } else {
        lappend lines "headroom_v = [format_value [expr {$vdd - $edge(up)}]]"
        lappend lines "low_edge_v = [format_value $edge(down)]"
    }
    return $lines
}

proc figures::input_current {records} {
    set worst [dict create inp 0.0 inn 0.0]
    foreach record $records {
        if {[wrong $record]} {
            error "cm [field $record cm]: the output did not reach [field $record expect], so that state's input current was not measured"
        }
        foreach input {inp inn} {
            set current [expr {1e9 * abs([field $record $input])}]
            if {$current > [dict get $worst $input]} {
                dict set worst $input $current
            }
        }
    }
    set lines {}
    foreach input {inp inn} {
        lappend lines "$input worst"
        lappend lines "iin_na = [format_value [dict get $worst $input]]"
    }
    return $lines
}

# ---------------------------------------------------------------------------
# Entry
# ---------------------------------------------------------------------------

proc figures::compute {bench text} {
    if {$bench ni {transfer hyst offset delay decide icmr iin}} {
        error "unknown bench '$bench'"
    }
    try {
        switch -- $bench {
            transfer { return [transfer      [records $text trip]] }
            hyst     { return [hysteresis    [records $text trip]] }
            offset   { return [offset        [records $text trip]] }
            delay    { return [delay         [records $text trip] [records $text delay]] }
            decide   { return [decide        [records $text decision]] }
            icmr     { return [input_range   [records $text decision]] }
            iin      { return [input_current [records $text current]] }
        }
    } on error {message} {
        error "$bench: $message"
    }
}

proc figures::main {arguments} {
    global env
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        error "usage: figures.tcl BENCH ?RUN_LOG?"
    }
    lassign $arguments bench path
    if {$path eq {}} {
        if {![info exists env(SIGNOFF_DIR)]} {
            error "SIGNOFF_DIR is not set and no run.log was named"
        }
        set path [file join $env(SIGNOFF_DIR) run.log]
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach line [compute $bench $text] {
        puts $line
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {figures::main $::argv} message]} {
        puts stderr "figures: $message"
        exit 1
    }
}
