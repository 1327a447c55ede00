# ---------------------------------------------------------------------------
# model_records.tcl: model trip points and delays at every corner
# ---------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] benches model.tcl]

namespace eval records {
    variable root             [file dirname [file dirname [file normalize [info script]]]]
    variable corners          {tt ss_cold ff_hot}
    variable runs             build/signoff/kistra/spec/model
    variable output           build/records
    variable codes            {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

    # delay steps, log spaced
    variable least_overdrive  0.002
    variable most_overdrive   0.1
    variable overdrive_count  12
    variable digits           3
}

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

# The testbench prints each overdrive to four digits and the records are
# matched to the list by value, so the list is rounded to three.
proc records::overdrives {} {
    variable least_overdrive
    variable most_overdrive
    variable overdrive_count
    variable digits
    set ratio [expr {$most_overdrive / $least_overdrive}]
    set values {}
    for {set i 0} {$i < $overdrive_count} {incr i} {
        set value [expr {$least_overdrive * pow($ratio, $i / double($overdrive_count - 1))}]
        lappend values [format %.${digits}g $value]
    }
    return $values
}

proc records::parameters {path} {
    if {![file isfile $path]} {
        error "$path is missing, so the corner has no fitted parameters"
    }
    set parameters [dict create]
    set number 0
    foreach line [split [model::read_text $path] \n] {
        incr number
        if {[string trim $line] eq {}} {
            continue
        }
        if {![regexp {^\s*([A-Z_]+)\s+(\S+)\s+(\S+)\s*$} $line -> name value unit]} {
            error "$path line $number: unparsed line '$line'"
        }
        if {![dict exists $model::units $name]} {
            error "$path line $number: $name is no parameter of the model"
        }
        if {$unit ne [dict get $model::units $name]} {
            error "$path line $number: $name is given in $unit, not [dict get $model::units $name]"
        }
        if {![string is double -strict $value]} {
            error "$path line $number: $name '$value' is not a number"
        }
        if {[dict exists $parameters $name]} {
            error "$path line $number: $name is given twice"
        }
        dict set parameters $name $value
    }
    foreach name [dict keys $model::units] {
        if {![dict exists $parameters $name]} {
            error "$path: no $name"
        }
    }
    return $parameters
}

# The supply of the fit, from the trip lines of the same run's core.log
proc records::supply {path} {
    if {![file isfile $path]} {
        error "$path is missing, so the corner's supply is not known"
    }
    set supplies {}
    foreach record [model::records [model::read_text $path] trip $path] {
        lappend supplies [figures::field $record vdd]
    }
    set supplies [lsort -unique -real $supplies]
    if {[llength $supplies] != 1} {
        error "$path: the trip lines give the supplies $supplies"
    }
    return [lindex $supplies 0]
}

# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

# Wake, trip, static, delay and bound records, closed by the $finish of vvp
proc records::check {text source overdrives vdd} {
    variable codes
    set finished 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq {}} {
            continue
        }
        if {$finished} {
            error "$source line $number: '$line' follows the \$finish"
        }
        if {[regexp {^\S+:\d+: \$finish called at \d+ \(\S+\)$} $line]} {
            set finished 1
        } elseif {![regexp {^(wake|trip|static|delay|bound) } $line]} {
            error "$source line $number: unparsed line '$line'"
        }
    }
    if {!$finished} {
        error "$source: the run ended before its \$finish"
    }
    # The model bench's own lists are put back, since the tests share them.
    set saved [list $model::codes $model::overdrives]
    set model::codes      $codes
    set model::overdrives $overdrives
    try {
        set trips   [model::model_trips $text]
        set statics [model::model_statics $text]
        model::search_check $statics $trips
        set near    [model::delays $text $source near]
        set far     [model::delays $text $source far]
        model::ready_time $text model.log
        model::bounds $text model.log $vdd
    } on error {message} {
        error [string map [list model.log $source] $message]
    } finally {
        lassign $saved model::codes model::overdrives
    }
    return [list [expr {2 * [dict size $statics]}] [expr {2 * ([dict size $near] + [dict size $far])}]]
}

proc records::corner {corner runs output overdrives} {
    variable root
    variable codes
    set run  [file join $runs $corner]
    set work [file join $output $corner]
    set log  [file join $output $corner.log]
    file delete $log
    set parameters [parameters [file join $run model_parameters.txt]]
    set vdd        [supply [file join $run core.log]]

    file mkdir $work
    set bench [file join $work testbench.sv]
    set program [file join $work records.vvp]
    set raw [file join $work vvp.log]
    model::write_text $bench [model::testbench \
        [model::read_text [file join $root benches model testbench.sv]] \
        $parameters $vdd $codes $overdrives $model::far_overdrives]
    set started [clock milliseconds]
    model::run [list iverilog -g2012 -o $program $bench \
        [file join $root model kistra.sv] [file join $root rtl kistra_decoder.sv]] \
        [file join $work iverilog.log]
    model::run [list vvp -n $program] $raw
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    set text [model::read_text $raw]
    lassign [check $text $raw $overdrives $vdd] trip_count delay_count
    model::write_text $log $text
    puts [format "records  %-8s %4s V  %d trip points  %d delays  %5.0f s  %s" \
        $corner $vdd $trip_count $delay_count $seconds $log]
}

# ---------------------------------------------------------------------------
# Entry
# ---------------------------------------------------------------------------

proc records::main {arguments} {
    variable corners
    variable runs
    variable output
    variable codes
    if {[llength $arguments] > 2} {
        error "usage: model_records.tcl ?MODEL_RUNS? ?OUTPUT?"
    }
    if {[llength $arguments] > 0} {
        set runs [lindex $arguments 0]
    }
    if {[llength $arguments] > 1} {
        set output [lindex $arguments 1]
    }
    set overdrives [overdrives]
    puts "records  from the real-number model alone, with the fits of $runs"
    puts "records  too long for CI, so they run from make records and judge no row"
    puts [format "records  codes %d to %d both ways, %d overdrives from %g to %g mV" \
        [lindex $codes 0] [lindex $codes end] [llength $overdrives] \
        [expr {1e3 * [lindex $overdrives 0]}] [expr {1e3 * [lindex $overdrives end]}]]
    puts [format "records  far steps at %s mV" [join [lmap value $model::far_overdrives {format %g [expr {1e3 * $value}]}] { and }]]
    file mkdir $output
    set started [clock milliseconds]
    foreach corner $corners {
        corner $corner $runs $output $overdrives
    }
    puts [format "records  %d corners in %.0f s" [llength $corners] \
        [expr {([clock milliseconds] - $started) / 1000.0}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {records::main $::argv} message]} {
        puts stderr "records: $message"
        exit 1
    }
}
