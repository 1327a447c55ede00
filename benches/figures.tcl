# ---------------------------------------------------------------------------
# figures.tcl: bench figures from raw ngspice result lines
# ---------------------------------------------------------------------------

namespace eval figures {
    variable high_share 0.8
    variable low_share  0.2
    variable words      {edge step}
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

proc figures::level {out vdd} {
    variable high_share
    variable low_share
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
        set vdd    [field $record vdd]
        set before [level [field $record before] $vdd]
        set wanted [expr {$edge eq "rise" ? 0 : 1}]
        if {$before ne $wanted} {
            error "$key $group $edge: the output was not at the opposite level before the input moved, so no decision was measured"
        }
        set value [field $record value]
        if {abs($value) > 1e3} {
            error "$key $group $edge: no output crossing was found"
        }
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

proc figures::transfer {records} {
    set pairs [edge_pairs $records code]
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
    set pairs [edge_pairs $records cm]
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
    set pairs [edge_pairs $records cm]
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

proc figures::delay {records} {
    set pairs [edge_pairs $records cm]
    set lines {}
    foreach cm [lsort -real [dict keys $pairs]] {
        foreach edge {rise fall} {
            set value [field [dict get $pairs $cm $edge] value]
            if {$value <= 0} {
                error "cm $cm $edge: the output crossed before the input edge"
            }
            lappend lines [format "cm %.3f V  %-4s" $cm $edge]
            lappend lines "tpd_us = [format_value [expr {1e6 * $value}]]"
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

# headroom_v is VDD less the highest common mode up to which every step from
# the lowest one decides correctly; it is VDD when the lowest step fails.
proc figures::input_range {records} {
    set steps [dict create]
    set vdd {}
    foreach record $records {
        set cm [field $record cm]
        set vdd [field $record vdd]
        dict lappend steps $cm [wrong $record]
    }
    set lowest {}
    foreach cm [lsort -real [dict keys $steps]] {
        if {[lsearch [dict get $steps $cm] 1] < 0} {
            set lowest $cm
            break
        }
    }
    set lines {}
    set contiguous {}
    foreach cm [lsort -real [dict keys $steps]] {
        if {[lsearch [dict get $steps $cm] 1] >= 0} {
            break
        }
        set contiguous $cm
    }
    if {$contiguous eq {}} {
        lappend lines "headroom_v = [format_value $vdd]"
    } else {
        lappend lines "headroom_v = [format_value [expr {$vdd - $contiguous}]]"
    }
    if {$lowest ne {}} {
        lappend lines "low_edge_v = [format_value $lowest]"
    } else {
        lappend lines "no common mode decided both ways"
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
    switch -- $bench {
        transfer { return [transfer      [records $text trip]] }
        hyst     { return [hysteresis    [records $text trip]] }
        offset   { return [offset        [records $text trip]] }
        delay    { return [delay         [records $text delay]] }
        decide   { return [decide        [records $text decision]] }
        icmr     { return [input_range   [records $text decision]] }
        iin      { return [input_current [records $text current]] }
    }
    error "unknown bench '$bench'"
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
