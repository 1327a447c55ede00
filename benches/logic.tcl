# ---------------------------------------------------------------------------
# logic.tcl: decoder bench and power-up test in Icarus and Verilator
# ---------------------------------------------------------------------------

namespace eval logic {
    variable root      [file dirname [file dirname [file normalize [info script]]]]
    variable sources   {model/kistra.sv rtl/kistra_decoder.sv}
    variable bench     benches/logic/kistra_tb.sv
    variable power_up  benches/logic/power_up_tb.sv
    variable jobs      2
}

# ---------------------------------------------------------------------------
# Simulators
# ---------------------------------------------------------------------------

# Both output streams go to the log, so that a warning on stderr is not
# taken for a failure and only the exit status judges the command.
proc logic::run {log args} {
    try {
        exec {*}$args >& $log
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
        error "[file tail [lindex $args 0]] exited with status $status, see $log"
    } trap CHILDKILLED {message options} {
        error "[file tail [lindex $args 0]] was killed, see $log"
    } trap POSIX {message} {
        error "[file tail [lindex $args 0]] could not run: $message"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    return $text
}

proc logic::files {top} {
    variable root
    variable sources
    set paths {}
    foreach path [list $top {*}$sources] {
        lappend paths [file join $root $path]
    }
    return $paths
}

proc logic::icarus {build name top source} {
    variable root
    set program [file join $build $name.vvp]
    run [file join $build $name.build.log] iverilog -g2012 -I [file join $root benches logic] \
        -s $top -o $program {*}[files $source]
    return [run [file join $build $name.log] vvp -n $program]
}

proc logic::verilator {build name top source} {
    variable jobs
    variable root
    set folder [file join $build $name]
    run [file join $build $name.build.log] verilator --binary --timing -j $jobs \
        -I[file join $root benches logic] --Mdir $folder --top-module $top -o $top {*}[files $source]
    return [run [file join $build $name.log] [file join $folder $top]]
}

# ---------------------------------------------------------------------------
# Counts
# ---------------------------------------------------------------------------

proc logic::count {text name} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*$name\\s*=(.*)\$" $line -> value]} {
            lappend values [string trim $value]
        }
    }
    if {[llength $values] == 0} {
        error "no '$name' line"
    }
    if {[llength $values] > 1} {
        error "'$name' printed [llength $values] times"
    }
    set value [lindex $values 0]
    if {![string is digit -strict $value]} {
        error "'$name = $value' is not a count"
    }
    scan $value %d number
    return $number
}

proc logic::listed {text prefix} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match "$prefix *" $line]} {
            lappend lines [string trim $line]
        }
    }
    return $lines
}

# Every failure of the bench is listed on a line of its own, so the count
# must equal the lines listed. Checks of an unknown output run in Icarus
# alone, which prints how many of its checks they are.
proc logic::bench_counts {simulator text} {
    try {
        set checks   [count $text checks]
        set failures [count $text failures]
        set unknown  [count $text unknown_checks]
    } on error {message} {
        error "$simulator: $message"
    }
    if {$simulator eq "verilator" && $unknown != 0} {
        error "verilator: unknown_checks = $unknown, but a two-state simulator makes none"
    }
    if {$simulator eq "icarus" && $unknown == 0} {
        error "icarus: no check of an unknown output was made"
    }
    if {$checks == 0} {
        error "$simulator: no check was made"
    }
    incr checks -$unknown
    set lines [listed $text FAIL]
    if {[llength $lines] != $failures} {
        error "$simulator: failures = $failures, but [llength $lines] failures are listed"
    }
    return [list $checks $failures $lines]
}

# The power-up test lists only its first unknown outputs, so a count is
# held only to whether any is listed.
proc logic::power_up_counts {text} {
    try {
        set samples [count $text samples]
        set unknown [count $text unknown_outputs]
    } on error {message} {
        error "power-up: $message"
    }
    if {$samples == 0} {
        error "power-up: no sample was taken"
    }
    set lines [listed $text UNKNOWN]
    if {($unknown > 0) != ([llength $lines] > 0)} {
        error "power-up: unknown_outputs = $unknown, but [llength $lines] unknown outputs are listed"
    }
    return [list $samples $unknown $lines]
}

proc logic::summary {icarus verilator power_up} {
    set lines {}
    set total 0
    set checked {}
    foreach simulator {icarus verilator} text [list $icarus $verilator] {
        lassign [bench_counts $simulator $text] checks failures listed
        foreach line $listed {
            lappend lines "$simulator: $line"
        }
        lappend lines [format "%-10s %6d checks  %6d failures" $simulator $checks $failures]
        lappend checked $checks
        incr total $failures
    }
    if {[lindex $checked 0] != [lindex $checked 1]} {
        error "icarus made [lindex $checked 0] checks and verilator [lindex $checked 1]"
    }

    lassign [power_up_counts $power_up] samples unknown listed
    foreach line $listed {
        lappend lines "power-up: $line"
    }
    lappend lines [format "%-10s %6d samples %6d unknown" power-up $samples $unknown]

    lappend lines "failures = $total"
    lappend lines "unknown_outputs = $unknown"
    return $lines
}

# ---------------------------------------------------------------------------
# Entry
# ---------------------------------------------------------------------------

proc logic::main {} {
    variable bench
    variable power_up
    global env
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set build [file join [file normalize $env(SIGNOFF_DIR)] build]
    file delete -force $build
    file mkdir $build

    set icarus    [icarus    $build icarus    kistra_tb   $bench]
    set verilator [verilator $build verilator kistra_tb   $bench]
    set powered   [icarus    $build power_up  power_up_tb $power_up]

    foreach line [summary $icarus $verilator $powered] {
        puts $line
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {logic::main} message]} {
        puts stderr "logic: $message"
        exit 1
    }
}
