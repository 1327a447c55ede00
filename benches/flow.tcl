# ---------------------------------------------------------------------------
# flow.tcl: decoder through the stock OpenROAD flow
# ---------------------------------------------------------------------------

namespace eval flow {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable config  flow/config.mk
    variable design  sky130hd/kistra_decoder/base
    variable corners {slow fast}
}

# Timing session of the final design, run by the flow's own run target so
# that it reads the same corners, Liberty files and SDC as the flow.
set flow::timing {
    define_corners {*}$::env(CORNERS)
    foreach corner $::env(CORNERS) {
        foreach library $::env([string toupper $corner]_LIB_FILES) {
            read_liberty -corner $corner $library
            puts "liberty $corner $library"
        }
    }
    read_db   $::env(RESULTS_DIR)/6_final.odb
    read_spef $::env(RESULTS_DIR)/6_final.spef
    read_sdc  $::env(SDC_FILE)

    foreach corner $::env(CORNERS) {
        foreach delay {max min} {
            foreach port [all_outputs] {
                set name [get_full_name $port]
                set path [lindex [find_timing_paths -to $port -path_delay $delay -scenes $corner] 0]
                if {$path eq ""} {
                    error "no $delay path to $name at $corner"
                }
                puts "slack $corner $delay $name [get_property $path slack]"
            }
        }
    }
}

# ---------------------------------------------------------------------------
# Flow
# ---------------------------------------------------------------------------

proc flow::make {work log args} {
    variable root
    variable config
    set command [list make -f $::env(FLOW_HOME)/Makefile \
        DESIGN_CONFIG=$root/$config WORK_HOME=$work NUM_CORES=1 {*}$args]
    set here [pwd]
    cd $work
    set failed [catch {exec {*}$command >>& $log} message]
    cd $here
    if {$failed} {
        set channel [open $log]
        set lines [split [string trimright [read $channel]] \n]
        close $channel
        puts stderr [join [lrange $lines end-40 end] \n]
        error "flow: make $args failed, see $log: $message"
    }
}

proc flow::text {path} {
    if {![file isfile $path]} {
        error "flow: $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# ---------------------------------------------------------------------------
# Reports
# ---------------------------------------------------------------------------

proc flow::finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < 1e20}]
}

proc flow::metric {path key} {
    set found [regexp -all -inline "\"$key\":\\s*(\[-0-9.e+\]+)" [text $path]]
    if {[llength $found] == 0} {
        error "flow: $path holds no $key"
    }
    set value [lindex $found end]
    if {![finite $value]} {
        error "flow: $key in $path is not a number: $value"
    }
    return $value
}

proc flow::overflow {path} {
    set text [text $path]
    set start [string last {[INFO GRT-0096] Final congestion report} $text]
    if {$start < 0} {
        error "flow: $path holds no final congestion report"
    }
    if {![regexp -line {^Total\s.*/\s*(\d+)\s*$} [string range $text $start end] -> total]} {
        error "flow: $path holds no total overflow"
    }
    return $total
}

proc flow::slacks {path} {
    variable corners
    set slacks [dict create]
    foreach line [split [text $path] \n] {
        if {![string match {slack *} $line]} {
            continue
        }
        if {[llength $line] != 5 || ![finite [lindex $line 4]]} {
            error "flow: unparsed slack line in $path: $line"
        }
        lassign $line - corner delay port slack
        dict lappend slacks [list $corner $delay] $slack
    }
    foreach corner $corners {
        foreach delay {max min} {
            if {![dict exists $slacks [list $corner $delay]]} {
                error "flow: $path holds no $delay slack at $corner"
            }
        }
    }
    return $slacks
}

proc flow::worst {slacks corners delay} {
    set found {}
    foreach corner $corners {
        lappend found {*}[dict get $slacks [list $corner $delay]]
    }
    return [tcl::mathfunc::min {*}$found]
}

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    error "flow: SIGNOFF_DIR is not set"
}
if {![info exists env(FLOW_HOME)] || ![file isfile $env(FLOW_HOME)/Makefile]} {
    error "flow: FLOW_HOME holds no Makefile"
}

set work [file join [file normalize $env(SIGNOFF_DIR)] orfs]
set log  $work/flow.log
set logs $work/logs/$flow::design

file delete -force $work
file mkdir $work
set start [clock seconds]

flow::make $work $log
set channel [open $work/final_timing.tcl w]
puts $channel $flow::timing
close $channel
flow::make $work $log run RUN_SCRIPT=$work/final_timing.tcl RUN_LOG_NAME_STEM=6_timing

set drc       [flow::metric $logs/5_2_route.json detailedroute__route__drc_errors]
set antenna   [flow::metric $logs/5_2_route.json detailedroute__antenna__violating__nets]
set overflow  [flow::overflow $logs/5_1_grt.log]
set cells     [flow::metric $logs/6_report.json finish__design__instance__count__stdcell]
set area      [flow::metric $logs/6_report.json finish__design__instance__area__stdcell]
set slacks    [flow::slacks $logs/6_timing.log]
set seconds   [expr {[clock seconds] - $start}]

foreach line [split [flow::text $logs/6_timing.log] \n] {
    if {[string match {liberty *} $line]} {
        puts $line
    }
}
foreach corner $flow::corners {
    puts [format "corner %-4s  setup %.3f ns  hold %.3f ns" $corner \
        [flow::worst $slacks $corner max] [flow::worst $slacks $corner min]]
}
puts [format "routing     %d DRC, %d antenna nets, %d overflow" $drc $antenna $overflow]
puts [format "design      %d cells, %.1f um2" $cells $area]
puts [format "run time    %d s" $seconds]

puts "route_violations = [expr {$drc + $antenna + $overflow}]"
puts [format "setup_slack_ns = %.3f" [flow::worst $slacks $flow::corners max]]
puts [format "hold_slack_ns = %.3f" [flow::worst $slacks $flow::corners min]]
