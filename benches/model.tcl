# ---------------------------------------------------------------------------
# model.tcl: model parameters from block runs, checked in Icarus
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] figures.tcl]

# The model's records name a state in words.
lappend figures::words state

namespace eval model {
    variable root                 [file dirname [file dirname [file normalize [info script]]]]

    # common modes of the fit as shares of VDD, and the held-out code
    variable fit_shares           {0 0.125 0.25 0.375}
    variable held_out_code        8
    variable segments             48
    variable codes                {0 8 15}

    # delay steps, near and far
    variable fit_overdrives       {0.005 0.02 0.05}
    variable check_overdrive      0.01
    variable overdrives           {0.005 0.01 0.02 0.05}
    variable far_overdrives       {0.01 0.02}
    variable far_fit_overdrive    0.01
    variable far_check_overdrive  0.02
    variable set_margin           0.03
    variable edge_s               1.0e-6
    variable delay_reference      0.01
    variable integration_s        2.0e-9
    variable longest_s            1.0e-3
    variable fit_passes           40
    variable fit_tolerance_s      1.0e-10

    # exponent bounds of the power law, share bounds of the far term
    variable least_exponent       0.01
    variable most_exponent        10.0
    variable least_share          -0.5
    variable most_share           5.0
    variable halvings             80

    # largest distances of the model's search from its static trip points
    # and of its step starts from the core's
    variable search_tolerance     1.0e-4
    variable start_tolerance      1.0e-3

    # reference against its forced start
    variable settle_share         0.05
    variable least_reference      10.0e-9

    # input bounds of the model, shown on the transistors by the whole-IP run
    variable vin_minimum          0.0
    variable vin_above_vdd        0.3

    variable load_cell            sky130_fd_sc_hd__inv_1
    variable load_library         sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    variable decks                {core ladder wake ip}

    variable units {
        OFFSET_V          V
        OFFSET_SLOPE      1
        OFFSET_CURVE      1/V
        HYSTERESIS_V      V
        HYSTERESIS_SLOPE  1
        HYSTERESIS_CURVE  1/V
        RISE_MINIMUM_S    s
        RISE_SCALE_S      s
        RISE_EXPONENT     1
        FALL_MINIMUM_S    s
        FALL_SCALE_S      s
        FALL_EXPONENT     1
        RISE_FAR_SHARE    1
        RISE_FAR_DEPTH_V  V
        FALL_FAR_SHARE    1
        FALL_FAR_DEPTH_V  V
        LOW_EDGE_V        V
        HEADROOM_V        V
        VIN_MINIMUM_V     V
        VIN_ABOVE_VDD_V   V
        RELEASE_S         s
        WAKE_S            s
        CORE_CURRENT_A    A
        STANDBY_CURRENT_A A
        SEGMENT_OHM       ohm
        SWITCH_OHM        ohm
        INPUT_CURRENT_A   A
    }
}

# ---------------------------------------------------------------------------
# Result lines
# ---------------------------------------------------------------------------

# The shared reader names every log run.log, so its messages get the real name.
proc model::records {text keyword source} {
    try {
        return [figures::records $text $keyword]
    } on error {message} {
        error [string map [list run.log $source] $message]
    }
}

# A failed measure in ngspice prints an error and carries on, so every error
# line fails the run, and so does an aborted transient.
proc model::simulator_errors {text source} {
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*Error|failed!|aborted|[Tt]imestep too small} $line]} {
            error "$source line $number: [string trim $line]"
        }
    }
}

# Errors of a shared procedure get the name of the log they came from.
proc model::named {source script} {
    try {
        return [uplevel 1 $script]
    } on error {message} {
        error "$source: $message"
    }
}

proc model::field {record key source} {
    try {
        return [figures::field $record $key]
    } on error {message} {
        error [string map [list run.log $source] $message]
    }
}

proc model::number {record key source {limit 1e3}} {
    set value [field $record $key $source]
    if {abs($value) > $limit} {
        error "$source line [dict get $record line]: $key was never measured (mark $value)"
    }
    return $value
}

proc model::same {a b} {
    return [expr {abs($a - $b) <= 1e-6 * max(1.0, abs($a), abs($b))}]
}

# Key of a dictionary that equals a value, or empty
proc model::key_of {pairs value} {
    set found {}
    foreach key [dict keys $pairs] {
        if {[same $key $value]} {
            set found $key
        }
    }
    return $found
}

# ---------------------------------------------------------------------------
# Least squares
# ---------------------------------------------------------------------------

# Solves the normal equations of rows x coefficients = values by Gaussian
# elimination with partial pivoting.
proc model::least_squares {rows values} {
    set size [llength [lindex $rows 0]]
    if {[llength $rows] < $size} {
        error "least squares: [llength $rows] points for $size coefficients"
    }
    for {set i 0} {$i < $size} {incr i} {
        set line {}
        for {set j 0} {$j < $size} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            lappend line $sum
        }
        set sum 0.0
        foreach row $rows value $values {
            set sum [expr {$sum + [lindex $row $i] * $value}]
        }
        lappend line $sum
        lappend matrix $line
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set i $column} {$i < $size} {incr i} {
            if {abs([lindex $matrix $i $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            error "least squares: the points do not fix the coefficients"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set i 0} {$i < $size} {incr i} {
            if {$i == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $i $column] / [lindex $matrix $column $column]}]
            for {set j $column} {$j <= $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $column $j]}]
            }
        }
    }
    set result {}
    for {set i 0} {$i < $size} {incr i} {
        lappend result [expr {[lindex $matrix $i $size] / [lindex $matrix $i $i]}]
    }
    return $result
}

proc model::quadratic {xs ys} {
    set rows {}
    foreach x $xs {
        lappend rows [list 1.0 $x [expr {$x * $x}]]
    }
    return [least_squares $rows $ys]
}

# R(k) = R_segment k (48 - k) / 48 + R_switch. The segment comes from the
# string's current and the switch term is the mean of what the taps leave,
# since a least-squares fit of both lets the segment take up the switch's
# rise with the tap voltage and drives the switch term negative.
proc model::ladder_fit {taps resistances current vdd} {
    variable segments
    set segment [expr {$vdd / ($segments * $current)}]
    set sum 0.0
    foreach k $taps resistance $resistances {
        set sum [expr {$sum + $resistance - $segment * $k * ($segments - $k) / double($segments)}]
    }
    return [list $segment [expr {$sum / [llength $taps]}]]
}

# ---------------------------------------------------------------------------
# Delay law
# ---------------------------------------------------------------------------

proc model::law_delay {law overdrive} {
    variable delay_reference
    lassign $law minimum scale exponent
    return [expr {$minimum + $scale * pow($delay_reference / $overdrive, $exponent)}]
}

# Three overdrives fix the three parameters of t = minimum + scale *
# (10 mV / overdrive)^exponent, so the law passes through each point. The
# exponent is found by halving, since the ratio of the two delay differences
# rises with it.
proc model::power_law {overdrives delays} {
    variable delay_reference
    variable least_exponent
    variable most_exponent
    variable halvings
    if {[llength $overdrives] != 3 || [llength $delays] != 3} {
        error "power law: needs three overdrives and three delays"
    }
    set order [lsort -real -indices $overdrives]
    set xs {}
    set ts {}
    foreach i $order {
        lappend xs [expr {$delay_reference / [lindex $overdrives $i]}]
        lappend ts [lindex $delays $i]
    }
    lassign $xs x1 x2 x3
    lassign $ts t1 t2 t3
    if {!($t1 > $t2 && $t2 > $t3)} {
        error [format "power law: the delays %s do not fall as the overdrives %s rise" $delays $overdrives]
    }
    set target [expr {($t1 - $t2) / ($t2 - $t3)}]
    set low  $least_exponent
    set high $most_exponent
    foreach bound [list $low $high] {
        set ratio($bound) [expr {(pow($x1, $bound) - pow($x2, $bound)) / (pow($x2, $bound) - pow($x3, $bound))}]
    }
    if {$target < $ratio($low) || $target > $ratio($high)} {
        error [format "power law: no exponent from %g to %g passes through the delays %s" $low $high $delays]
    }
    for {set i 0} {$i < $halvings} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        set ratio_middle [expr {(pow($x1, $middle) - pow($x2, $middle)) / (pow($x2, $middle) - pow($x3, $middle))}]
        if {$ratio_middle < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set exponent [expr {($low + $high) / 2.0}]
    set scale    [expr {($t1 - $t2) / (pow($x1, $exponent) - pow($x2, $exponent))}]
    set minimum  [expr {$t2 - $scale * pow($x2, $exponent)}]
    if {$minimum < 0} {
        error [format "power law: the minimum delay comes out negative (%.4g s) from the delays %s" $minimum $delays]
    }
    return [list $minimum $scale $exponent]
}

# Delay of the model from the midpoint of a 1 us edge that starts swing below
# the trip point and ends overdrive beyond it. As in the model, the progress
# grows by dt / delay(overdrive) while the input lies beyond the trip point
# and the decision falls due when it reaches one.
proc model::step_delay {law overdrive swing} {
    variable edge_s
    variable integration_s
    variable longest_s
    set span     [expr {$swing + $overdrive}]
    set progress 0.0
    set t        0.0
    while {$t < $longest_s} {
        set beyond [expr {-$swing + $span * min(($t + $integration_s / 2.0) / $edge_s, 1.0)}]
        set rate 0.0
        if {$beyond > 0} {
            set rate [expr {1.0 / [law_delay $law $beyond]}]
        }
        set gain [expr {$rate * $integration_s}]
        if {$progress + $gain >= 1.0} {
            return [expr {$t + (1.0 - $progress) / $rate - $edge_s / 2.0}]
        }
        set progress [expr {$progress + $gain}]
        set t [expr {$t + $integration_s}]
    }
    error [format "step delay: no decision within %g s at %g V overdrive" $longest_s $overdrive]
}

# The model lags on the input edge by more than the transistors, so the
# power law is refitted to targets moved by the model's own error until its
# step delays meet the measured ones.
proc model::edge_fit {overdrives delays swing} {
    variable fit_passes
    variable fit_tolerance_s
    set targets $delays
    for {set pass 0} {$pass < $fit_passes} {incr pass} {
        set law   [power_law $overdrives $targets]
        set worst 0.0
        set next  {}
        foreach overdrive $overdrives delay $delays target $targets {
            set response [step_delay $law $overdrive $swing]
            set worst [expr {max($worst, abs($response - $delay))}]
            lappend next [expr {$target + $delay - $response}]
        }
        if {$worst < $fit_tolerance_s} {
            return $law
        }
        set targets $next
    }
    error [format "edge fit: the model's step delays stay %.3g s from the measured ones after %d passes" $worst $fit_passes]
}

proc model::stretched {law share} {
    lassign $law minimum scale exponent
    return [list [expr {$minimum * (1.0 + $share)}] [expr {$scale * (1.0 + $share)}] $exponent]
}

# A far step starts deep beyond the other trip point, where the model slows
# the near law by 1 + share. The share is found by halving, since the step
# delay rises with it.
proc model::far_share {law overdrive delay swing} {
    variable least_share
    variable most_share
    variable halvings
    set low  $least_share
    set high $most_share
    set fastest [step_delay [stretched $law $low] $overdrive $swing]
    set slowest [step_delay [stretched $law $high] $overdrive $swing]
    if {$delay < $fastest || $delay > $slowest} {
        error [format "far share: no share from %g to %g gives the far step's delay of %.4g s" $low $high $delay]
    }
    for {set i 0} {$i < $halvings} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[step_delay [stretched $law $middle] $overdrive $swing] < $delay} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# ---------------------------------------------------------------------------
# Block runs
# ---------------------------------------------------------------------------

# Static trip points by common mode, each pair passing the half-rate proof
proc model::static_trips {text vdd} {
    variable fit_shares
    variable held_out_code
    variable segments
    set records [records $text trip core.log]
    set pairs [named core.log {figures::static_pairs $records cm}]
    set wanted {}
    foreach share $fit_shares {
        lappend wanted [expr {$share * $vdd}]
    }
    lappend wanted [expr {($held_out_code + 1) * $vdd / $segments}]
    set trips [dict create]
    foreach cm $wanted {
        set found [key_of $pairs $cm]
        if {$found eq {}} {
            error [format "core.log: no static trip points at cm %.4f V" $cm]
        }
        dict set trips $cm rise [figures::field [dict get $pairs $found rise] value]
        dict set trips $cm fall [figures::field [dict get $pairs $found fall] value]
    }
    if {[dict size $pairs] != [llength $wanted]} {
        error "core.log: trip points at [dict size $pairs] common modes, not [llength $wanted]"
    }
    return $trips
}

# Delays of the near or far steps by overdrive and edge, each from the
# opposite level, with the level that each step started from
proc model::delays {text source start} {
    variable overdrives
    variable far_overdrives
    set wanted [expr {$start eq "far" ? $far_overdrives : $overdrives}]
    set chosen {}
    foreach record [records $text delay $source] {
        set found [field $record start $source]
        if {$found ni {near far}} {
            error "$source line [dict get $record line]: start '$found' is neither near nor far"
        }
        if {$found eq $start} {
            lappend chosen $record
        }
    }
    if {[llength $chosen] == 0} {
        error "$source: no $start delay step"
    }
    try {
        set pairs [figures::edge_pairs $chosen overdrive]
    } on error {message} {
        error "$source: $start [string map [list run.log $source] $message]"
    }
    set result [dict create]
    foreach overdrive $wanted {
        set found [key_of $pairs $overdrive]
        if {$found eq {}} {
            error "$source: no $start delay at $overdrive V overdrive"
        }
        foreach edge {rise fall} {
            set record [dict get $pairs $found $edge]
            set value [field $record value $source]
            if {$value <= 0} {
                error "$source: $start overdrive $overdrive $edge: the output crossed before the input edge"
            }
            dict set result $overdrive $edge value $value
            dict set result $overdrive $edge from [number $record from $source]
        }
    }
    if {[dict size $pairs] != [llength $wanted]} {
        error "$source: $start delays at [dict size $pairs] overdrives, not [llength $wanted]"
    }
    return $result
}

# Input and supply current in both decided states
proc model::currents {text} {
    set states [dict create]
    foreach record [records $text current core.log] {
        set state [figures::field $record state]
        if {$state ni {high low}} {
            error "core.log line [dict get $record line]: state '$state' is neither high nor low"
        }
        if {[figures::wrong $record]} {
            error "core.log: the output did not reach the $state state, so its currents were not measured"
        }
        if {[dict exists $states $state]} {
            error "core.log: the $state state is reported twice"
        }
        dict set states $state [list [number $record inn core.log] [number $record idd core.log]]
    }
    foreach state {high low} {
        if {![dict exists $states $state]} {
            error "core.log: no current in the $state state"
        }
    }
    lassign [dict get $states high] inn_high idd_high
    lassign [dict get $states low]  inn_low  idd_low
    # supply current of the larger state, as the supply bench takes it
    return [dict create \
        input  [expr {($inn_high + $inn_low) / 2.0}] \
        supply [expr {max($idd_high, $idd_low)}] \
        states $states]
}

proc model::input_range {text} {
    set records [records $text decision core.log]
    set lines [named core.log {figures::input_range $records}]
    set edges [dict create]
    foreach line $lines {
        if {[regexp {^(headroom_v|low_edge_v) = (\S+)$} $line -> name value]} {
            dict set edges $name $value
        }
    }
    return $edges
}

proc model::taps {text} {
    variable segments
    set taps [dict create]
    foreach record [records $text tap ladder.log] {
        set code [expr {int([figures::field $record code])}]
        if {[dict exists $taps $code]} {
            error "ladder.log: code $code is reported twice"
        }
        set resistance [number $record resistance ladder.log 1e8]
        if {$resistance <= 0} {
            error "ladder.log: code $code has a tap resistance of $resistance ohm"
        }
        dict set taps $code [list [number $record open ladder.log] $resistance [figures::field $record vdd]]
    }
    set codes [lsort -integer [dict keys $taps]]
    if {$codes ne {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}} {
        error "ladder.log: codes reported are '$codes', not 0 to 15"
    }
    set ks {}
    set resistances {}
    set worst 0.0
    foreach code $codes {
        lassign [dict get $taps $code] open resistance vdd
        set k [expr {$code + 1}]
        lappend ks $k
        lappend resistances $resistance
        set worst [expr {max($worst, abs($open - $vdd * $k / double($segments)))}]
    }
    lassign [string_current $text] current string_vdd
    lassign [ladder_fit $ks $resistances $current $string_vdd] segment switch
    return [dict create segment $segment switch $switch current $current error_v $worst taps $taps \
        leakage [leakage $text]]
}

# Standby leakage of the string and the decoder with en low
proc model::leakage {text} {
    set records [records $text leakage ladder.log]
    if {[llength $records] != 1} {
        error "ladder.log: [llength $records] standby leakages are reported, not one"
    }
    set record [lindex $records 0]
    set total 0.0
    foreach part {string decoder} {
        set current [number $record $part ladder.log]
        if {$current < 0} {
            error "ladder.log line [dict get $record line]: the $part leaks $current A out of the supply"
        }
        set total [expr {$total + $current}]
    }
    return $total
}

proc model::string_current {text} {
    set records [records $text string ladder.log]
    if {[llength $records] != 1} {
        error "ladder.log: [llength $records] string currents are reported, not one"
    }
    set record [lindex $records 0]
    set current [number $record current ladder.log]
    if {$current <= 0} {
        error "ladder.log line [dict get $record line]: the string current is $current A"
    }
    return [list $current [figures::field $record vdd]]
}

# A reference stuck in its zero state never lets ready rise, and one that
# settles elsewhere misses the current of a start forced from outside.
proc model::reference {text} {
    variable settle_share
    variable least_reference
    set runs [dict create]
    foreach record [records $text reference wake.log] {
        set start [figures::field $record start]
        if {$start ni {natural forced}} {
            error "wake.log line [dict get $record line]: start '$start' is neither natural nor forced"
        }
        if {[dict exists $runs $start]} {
            error "wake.log: the $start start is reported twice"
        }
        dict set runs $start [number $record current wake.log]
    }
    foreach start {natural forced} {
        if {![dict exists $runs $start]} {
            error "wake.log: no $start start"
        }
    }
    set forced  [dict get $runs forced]
    set natural [dict get $runs natural]
    if {$forced < $least_reference} {
        error [format "wake.log: the forced start holds %.3g A, so there is no current to compare with" $forced]
    }
    if {abs($natural - $forced) > $settle_share * $forced} {
        error [format "wake.log: the reference settles at %.4g A, not at the forced start's %.4g A" $natural $forced]
    }
    return $natural
}

# Release and wake from en's midpoint, and the standby and running currents
proc model::wake {text} {
    set records [records $text wake wake.log]
    if {[llength $records] != 1} {
        error "wake.log: [llength $records] wake lines are reported, not one"
    }
    set record [lindex $records 0]
    set vdd [field $record vdd wake.log]
    foreach {name wanted} {hold_before 1 ready_before 0} {
        if {[named wake.log {figures::level [field $record $name wake.log] $vdd}] ne $wanted} {
            error "wake.log: [lindex [split $name _] 0] was not [expr {$wanted ? {high} : {low}}] before en rose"
        }
    }
    set times [dict create]
    foreach name {release wake} {
        set time [number $record $name wake.log]
        if {$time <= 0} {
            error [format "wake.log: the %s comes %.4g s after en's midpoint" $name $time]
        }
        dict set times $name $time
    }
    if {[number $record ready_at wake.log] >= [number $record late wake.log]} {
        error "wake.log: ready rose after the running currents' window opened"
    }

    # A supply ramp with en high wakes on its own time, counted from where
    # the ramp passes the lowest supply, and the model takes the later of
    # the two, so that it is never ready before the transistors. On the
    # ramp the latch may be released before that point, which the en time
    # then covers.
    set ramps [records $text ramp wake.log]
    if {[llength $ramps] != 1} {
        error "wake.log: [llength $ramps] ramp lines are reported, not one"
    }
    foreach name {release wake} {
        set time [number [lindex $ramps 0] $name wake.log]
        if {$time > [dict get $times $name]} {
            dict set times $name $time
        }
    }

    set currents [dict create]
    foreach current [records $text current wake.log] {
        set state [figures::field $current state]
        if {$state ni {standby running}} {
            error "wake.log line [dict get $current line]: state '$state' is neither standby nor running"
        }
        if {[dict exists $currents $state]} {
            error "wake.log: the $state current is reported twice"
        }
        dict set currents $state $current
    }
    foreach state {standby running} {
        if {![dict exists $currents $state]} {
            error "wake.log: no $state current"
        }
    }
    set running [dict get $currents running]
    if {[named wake.log {figures::wrong $running}]} {
        error "wake.log: the output did not stay low while running, so the running current is not that of the low state"
    }
    set standby [number [dict get $currents standby] idd wake.log]
    set leaf    [number $running leaf wake.log]
    foreach {name value} [list standby $standby leaf $leaf] {
        if {$value < 0} {
            error "wake.log: the $name current is $value A"
        }
    }
    return [dict merge $times [dict create standby $standby leaf $leaf \
        running [number $running idd wake.log] reference [reference $text]]]
}

# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

proc model::parameters {core ladder wake vdd} {
    variable fit_shares
    variable held_out_code
    variable segments
    variable fit_overdrives
    variable far_fit_overdrive
    variable set_margin
    variable vin_minimum
    variable vin_above_vdd

    set trips [static_trips $core $vdd]
    set xs {}
    set offsets {}
    set hystereses {}
    foreach share $fit_shares {
        set cm [expr {$share * $vdd}]
        set rise [dict get $trips $cm rise]
        set fall [dict get $trips $cm fall]
        lappend xs $cm
        lappend offsets    [expr {($rise + $fall) / 2.0 - $cm}]
        lappend hystereses [expr {$rise - $fall}]
    }
    lassign [quadratic $xs $offsets]    offset_v offset_slope offset_curve
    lassign [quadratic $xs $hystereses] hysteresis_v hysteresis_slope hysteresis_curve

    set held_out [expr {($held_out_code + 1) * $vdd / $segments}]
    set rise  [dict get $trips $held_out rise]
    set fall  [dict get $trips $held_out fall]
    set swing [expr {$rise - $fall + $set_margin}]
    set near  [delays $core core.log near]
    set far   [delays $core core.log far]
    foreach edge {rise fall} {
        set measured {}
        foreach overdrive $fit_overdrives {
            lappend measured [dict get $near $overdrive $edge value]
        }
        set law($edge) [edge_fit $fit_overdrives $measured $swing]

        # The depth is the far start's distance from the other trip point.
        set from [dict get $far $far_fit_overdrive $edge from]
        if {$edge eq "rise"} {
            set depth($edge) [expr {$fall - $from}]
            set far_swing    [expr {$rise - $from}]
        } else {
            set depth($edge) [expr {$from - $rise}]
            set far_swing    [expr {$from - $fall}]
        }
        if {$depth($edge) <= $set_margin} {
            error [format "core.log: the far %s step starts %.2f mV beyond the other trip point, no deeper than the near steps' %.2f mV" \
                $edge [expr {1e3 * $depth($edge)}] [expr {1e3 * $set_margin}]]
        }
        set stretch($edge) [far_share $law($edge) $far_fit_overdrive \
            [dict get $far $far_fit_overdrive $edge value] $far_swing]
    }

    set edges    [input_range $core]
    set currents [currents $core]
    set ladder   [taps $ladder]
    set wake     [wake $wake]

    set parameters [dict create \
        OFFSET_V          $offset_v \
        OFFSET_SLOPE      $offset_slope \
        OFFSET_CURVE      $offset_curve \
        HYSTERESIS_V      $hysteresis_v \
        HYSTERESIS_SLOPE  $hysteresis_slope \
        HYSTERESIS_CURVE  $hysteresis_curve \
        RISE_MINIMUM_S    [lindex $law(rise) 0] \
        RISE_SCALE_S      [lindex $law(rise) 1] \
        RISE_EXPONENT     [lindex $law(rise) 2] \
        FALL_MINIMUM_S    [lindex $law(fall) 0] \
        FALL_SCALE_S      [lindex $law(fall) 1] \
        FALL_EXPONENT     [lindex $law(fall) 2] \
        RISE_FAR_SHARE    $stretch(rise) \
        RISE_FAR_DEPTH_V  $depth(rise) \
        FALL_FAR_SHARE    $stretch(fall) \
        FALL_FAR_DEPTH_V  $depth(fall) \
        LOW_EDGE_V        [dict get $edges low_edge_v] \
        HEADROOM_V        [dict get $edges headroom_v] \
        VIN_MINIMUM_V     $vin_minimum \
        VIN_ABOVE_VDD_V   $vin_above_vdd \
        RELEASE_S         [dict get $wake release] \
        WAKE_S            [dict get $wake wake] \
        CORE_CURRENT_A    [expr {[dict get $currents supply] + [dict get $wake leaf]}] \
        STANDBY_CURRENT_A [expr {[dict get $wake standby] + [dict get $ladder leakage]}] \
        SEGMENT_OHM       [dict get $ladder segment] \
        SWITCH_OHM        [dict get $ladder switch] \
        INPUT_CURRENT_A   [dict get $currents input]]
    return [dict create parameters $parameters trips $trips \
        delays [dict create near $near far $far] \
        currents $currents ladder $ladder wake $wake held_out $held_out vdd $vdd]
}

# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

# Static trip points of the model by code, read from its own state
proc model::model_statics {text} {
    variable codes
    set statics [dict create]
    foreach record [records $text static model.log] {
        set code [expr {int([field $record code model.log])}]
        set edge [field $record edge model.log]
        if {$edge ni {rise fall}} {
            error "model.log line [dict get $record line]: edge '$edge' is neither rise nor fall"
        }
        if {[dict exists $statics $code $edge]} {
            error "model.log: the static $edge trip point of code $code is reported twice"
        }
        dict set statics $code $edge [number $record value model.log]
    }
    require_edges $statics $codes "static "
    return $statics
}

# Both edges of every code in the model's log
proc model::require_edges {trips codes kind} {
    foreach code $codes {
        foreach edge {rise fall} {
            if {![dict exists $trips $code $edge]} {
                error "model.log: no $kind$edge trip point at code $code"
            }
        }
    }
}

# Model trip points by code, from a search that never lost its set state
# and found its trip point inside the window
proc model::model_trips {text} {
    variable codes
    set trips [dict create]
    foreach record [records $text trip model.log] {
        set code [expr {int([figures::field $record code])}]
        set edge [figures::field $record edge]
        if {$edge ni {rise fall}} {
            error "model.log line [dict get $record line]: edge '$edge' is neither rise nor fall"
        }
        if {[figures::field $record failures] != 0} {
            error "model.log: code $code $edge: [figures::field $record failures] probes did not reach a decided state"
        }
        set value [figures::field $record value]
        set low   [figures::field $record low]
        set high  [figures::field $record high]
        set resolution [expr {1e-3 * ($high - $low)}]
        if {$value - $low < $resolution || $high - $value < $resolution} {
            error [format "model.log: code %d %s: the trip point %.4f V lies at the edge of the window %.4f to %.4f V" \
                $code $edge $value $low $high]
        }
        if {[dict exists $trips $code $edge]} {
            error "model.log: code $code $edge is reported twice"
        }
        dict set trips $code $edge $value
    }
    require_edges $trips $codes ""
    return $trips
}

# Every search must run with ready high throughout.
proc model::ip_trips {text} {
    variable codes
    set records [records $text trip ip.log]
    set pairs [named ip.log {figures::static_pairs $records code}]
    set trips [dict create]
    foreach code $codes {
        if {![dict exists $pairs $code]} {
            error "ip.log: no trip points at code $code"
        }
        foreach edge {rise fall} {
            set record [dict get $pairs $code $edge]
            if {[named ip.log {figures::level [field $record ready ip.log] [field $record vdd ip.log]}] ne 1} {
                error "ip.log: code $code $edge: ready fell during the search"
            }
            dict set trips $code $edge [figures::field $record value]
        }
    }
    return $trips
}

# Ready's rise before the first decision
proc model::ready_time {text source} {
    set records [records $text wake $source]
    if {[llength $records] != 1} {
        error "$source: [llength $records] wake lines are reported, not one"
    }
    return [number [lindex $records 0] ready_at $source]
}

# Decisions at the input bounds: code 15 rising to VDD + VIN_ABOVE_VDD_V and
# code 0 falling to VIN_MINIMUM_V, each from the opposite state and with
# ready high.
proc model::bounds {text source vdd} {
    variable vin_minimum
    variable vin_above_vdd
    set wanted [dict create 15 [list rise [expr {$vdd + $vin_above_vdd}]] 0 [list fall $vin_minimum]]
    set found [dict create]
    foreach record [records $text bound $source] {
        set code [expr {int([field $record code $source])}]
        if {![dict exists $wanted $code]} {
            error "$source line [dict get $record line]: code $code has no bound"
        }
        if {[dict exists $found $code]} {
            error "$source: the bound of code $code is reported twice"
        }
        lassign [dict get $wanted $code] edge level
        set value [number $record value $source]
        if {[field $record edge $source] ne $edge || ![same $value $level]} {
            error [format "%s: code %d steps %s to %.4f V, not %s to the bound %.4f V" \
                $source $code [field $record edge $source] $value $edge $level]
        }
        set record_vdd [field $record vdd $source]
        if {[named $source {figures::level [field $record ready $source] $record_vdd}] ne 1} {
            error "$source: code $code at the bound: ready was not high"
        }
        named $source {figures::opposite_before $record code $code $edge before}
        set expect [expr {$edge eq "rise" ? 1 : 0}]
        set got [named $source {figures::level [field $record out $source] $record_vdd}]
        if {$got ne $expect} {
            error [format "%s: code %d at vin = %.4f V decides %s, not %s" $source $code $value \
                [expr {$got eq "undecided" ? "nothing" : ($got ? "high" : "low")}] \
                [expr {$expect ? "high" : "low"}]]
        }
        dict set found $code $value
    }
    foreach code [dict keys $wanted] {
        if {![dict exists $found $code]} {
            error "$source: no decision at the bound of code $code"
        }
    }
    return $found
}

# The search waits a limited time at each probe and so reads slightly
# outward, so the figures take the model's static trip points, and the
# search only has to agree with them.
proc model::search_check {statics searched} {
    variable search_tolerance
    dict for {code edges} $statics {
        dict for {edge static} $edges {
            set search [dict get $searched $code $edge]
            if {abs($search - $static) > $search_tolerance} {
                error [format "model.log: code %d %s: the search finds %.4f mV, %+.4f mV from the static trip point %.4f mV" \
                    $code $edge [expr {1e3 * $search}] [expr {1e3 * ($search - $static)}] [expr {1e3 * $static}]]
            }
        }
    }
}

# The model's hysteresis at a common mode, from its fitted quadratic
proc model::fitted_hysteresis {parameters cm} {
    return [expr {[dict get $parameters HYSTERESIS_V] + [dict get $parameters HYSTERESIS_SLOPE] * $cm
        + [dict get $parameters HYSTERESIS_CURVE] * $cm * $cm}]
}

proc model::compare {fitted ip model} {
    variable codes
    variable held_out_code
    variable check_overdrive
    variable far_check_overdrive
    variable start_tolerance
    set lines {}

    set ip_trips [ip_trips $ip]
    set statics  [model_statics $model]
    set searched [model_trips $model]
    search_check $statics $searched
    set worst 0.0
    foreach code $codes {
        foreach edge {rise fall} {
            set transistors [dict get $ip_trips $code $edge]
            set modelled    [dict get $statics $code $edge]
            set search      [dict get $searched $code $edge]
            set error [expr {1e3 * ($modelled - $transistors)}]
            set worst [expr {max($worst, abs($error))}]
            lappend lines [format "code %2d  %-4s  whole IP %8.3f mV  model %8.3f mV  error %7.3f mV  search %+.3f mV" \
                $code $edge [expr {1e3 * $transistors}] [expr {1e3 * $modelled}] $error \
                [expr {1e3 * ($search - $modelled)}]]
        }
    }
    set trip_error $worst

    set held_out [dict get $fitted held_out]
    set core_hysteresis  [expr {[dict get $fitted trips $held_out rise] - [dict get $fitted trips $held_out fall]}]
    set model_hysteresis [expr {[dict get $statics $held_out_code rise] - [dict get $statics $held_out_code fall]}]
    set hyst_error [expr {1e3 * abs($model_hysteresis - $core_hysteresis)}]
    set hyst_fit [fitted_hysteresis [dict get $fitted parameters] $held_out]
    lappend lines [format "code %d  hysteresis  core %.3f mV  model %.3f mV  fit %.3f mV" $held_out_code \
        [expr {1e3 * $core_hysteresis}] [expr {1e3 * $model_hysteresis}] [expr {1e3 * $hyst_fit}]]

    set vdd [dict get $fitted vdd]
    set ip_ready    [ready_time $ip ip.log]
    set model_ready [ready_time $model model.log]
    lappend lines [format "ready  whole IP %.2f us  model %.2f us" [expr {1e6 * $ip_ready}] [expr {1e6 * $model_ready}]]
    set ip_bounds    [bounds $ip ip.log $vdd]
    set model_bounds [bounds $model model.log $vdd]
    foreach code [lsort -integer -decreasing [dict keys $ip_bounds]] {
        lappend lines [format "bound code %2d  vin %.4f V  whole IP and model %s" $code \
            [dict get $ip_bounds $code] [expr {$code > 0 ? "high" : "low"}]]
    }

    set delay_error 0.0
    foreach start {near far} check [list $check_overdrive $far_check_overdrive] {
        set core_delays  [dict get $fitted delays $start]
        set model_delays [delays $model model.log $start]
        dict for {overdrive edges} $model_delays {
            foreach edge {rise fall} {
                set transistors [dict get $core_delays $overdrive $edge value]
                set modelled    [dict get $edges $edge value]
                set core_from   [dict get $core_delays $overdrive $edge from]
                set model_from  [dict get $edges $edge from]
                if {abs($model_from - $core_from) > $start_tolerance} {
                    error [format "model.log: the %s %s step at %g V overdrive starts at %.4f V, the core's at %.4f V" \
                        $start $edge $overdrive $model_from $core_from]
                }
                set share [expr {100.0 * ($modelled - $transistors) / $transistors}]
                set note ""
                if {[same $overdrive $check]} {
                    set delay_error [expr {max($delay_error, abs($share))}]
                    set note "  held out"
                }
                lappend lines [format "delay %-4s %4.1f mV  %-4s  core %.4f us  model %.4f us  error %+.2f %%%s" \
                    $start [expr {1e3 * $overdrive}] $edge [expr {1e6 * $transistors}] [expr {1e6 * $modelled}] $share $note]
            }
        }
    }

    lappend lines "trip_error_mv = [figures::format_value $trip_error]"
    lappend lines "hyst_error_mv = [figures::format_value $hyst_error]"
    lappend lines "hyst_fit_mv = [figures::format_value [expr {1e3 * $hyst_fit}]]"
    lappend lines "delay_error_pct = [figures::format_value $delay_error]"
    lappend lines "tap_error_mv = [figures::format_value [expr {1e3 * [dict get $fitted ladder error_v]}]]"
    return $lines
}

# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------

proc model::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc model::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The load inverter comes from the kit's library unless the cells define it.
proc model::load_cell {cells pdk} {
    variable load_cell
    variable load_library
    if {[regexp -line "^\\.subckt\\s+$load_cell\\s" $cells]} {
        return "* $load_cell is in the cells\n"
    }
    set body {}
    foreach line [split [read_text [file join $pdk $load_library]] \n] {
        if {$body eq {} && [regexp "^\\.subckt\\s+$load_cell\\s" $line]} {
            lappend body $line
        } elseif {$body ne {}} {
            lappend body $line
            if {[regexp {^\.ends} $line]} {
                return "* $load_cell\n[join $body \n]\n"
            }
        }
    }
    error "$load_cell is not in [file join $pdk $load_library]"
}

proc model::parameter_lines {parameters} {
    variable units
    set lines {}
    dict for {name unit} $units {
        lappend lines [format "%-18s %- .6e  %s" $name [dict get $parameters $name] $unit]
    }
    return $lines
}

proc model::localparams {parameters} {
    variable units
    set lines {}
    dict for {name unit} $units {
        lappend lines [format "    localparam real %-18s = %.9e;" $name [dict get $parameters $name]]
    }
    return [join $lines \n]
}

# The held-out code is searched last, so its trip points set the delay steps.
proc model::search_order {codes} {
    variable held_out_code
    if {$held_out_code ni $codes} {
        error "testbench: the codes $codes leave out code $held_out_code, whose trip points set the delay steps"
    }
    return [list {*}[lsearch -all -inline -not -exact $codes $held_out_code] $held_out_code]
}

proc model::testbench {template parameters vdd codes overdrives far_overdrives} {
    return [string map [list \
        @parameters@      [localparams $parameters] \
        @supply@          $vdd \
        @codes@           [join [search_order $codes] {, }] \
        @overdrives@      [join $overdrives {, }] \
        @far_overdrives@  [join $far_overdrives {, }]] $template]
}

# The model's defaults are its typical fit, so at tt each is held to the fit
# of the run, and a design change that moves a parameter shows up here.
proc model::stale_defaults {source parameters} {
    set text [read_text $source]
    set stale {}
    dict for {name value} $parameters {
        if {![regexp "parameter real\\s+$name\\s*=\\s*(\[^,\\s\]+)" $text -> default]} {
            error "[file tail $source]: no default for $name"
        }
        if {![string is double -strict $default]} {
            error "[file tail $source]: the default of $name is '$default'"
        }
        if {abs($default - $value) > max(1e-3 * abs($value), 1e-15)} {
            lappend stale $name
        }
    }
    return $stale
}

proc model::run {command log} {
    if {[catch {exec {*}$command >& $log} message]} {
        error "[lindex $command 0] failed, see [file tail $log]: $message"
    }
}

# ---------------------------------------------------------------------------
# Entry
# ---------------------------------------------------------------------------

proc model::main {} {
    global env
    variable root
    variable decks
    variable codes
    variable overdrives
    variable far_overdrives
    variable vin_minimum
    variable vin_above_vdd
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD PDK_ROOT} {
        if {![info exists env($name)] || $env($name) eq {}} {
            error "$name is not set"
        }
    }
    set dir $env(SIGNOFF_DIR)
    set vdd $env(SIGNOFF_VDD)
    cd $dir

    write_text load.spice [load_cell [read_text $env(SIGNOFF_NETLIST)] $env(PDK_ROOT)]
    set map [list @header@ $env(SIGNOFF_HEADER) @cells@ $env(SIGNOFF_NETLIST) \
        @load@ [file join $dir load.spice] @root@ $root \
        @vin_minimum@ $vin_minimum @vin_above_vdd@ $vin_above_vdd]
    foreach deck $decks {
        write_text $deck.sp [string map $map [read_text [file join $root benches model $deck.sp]]]
    }

    foreach deck $decks {
        run [list ngspice -b $deck.sp] $deck.log
        set log($deck) [read_text $deck.log]
        simulator_errors $log($deck) $deck.log
    }

    set fitted [parameters $log(core) $log(ladder) $log(wake) $vdd]
    set parameters [dict get $fitted parameters]
    write_text model_parameters.txt "[join [parameter_lines $parameters] \n]\n"

    write_text testbench.sv [testbench [read_text [file join $root benches model testbench.sv]] \
        $parameters $vdd $codes $overdrives $far_overdrives]
    run [list iverilog -g2012 -o model.vvp testbench.sv \
        [file join $root model kistra.sv] [file join $root rtl kistra_decoder.sv]] iverilog.log
    run [list vvp -n model.vvp] model.log
    set log(model) [read_text model.log]

    foreach line [parameter_lines $parameters] {
        puts "parameter  $line"
    }
    dict for {cm edges} [dict get $fitted trips] {
        puts [format "cm %.4f V  static rise %+.3f mV  fall %+.3f mV" $cm \
            [expr {1e3 * ([dict get $edges rise] - $cm)}] [expr {1e3 * ([dict get $edges fall] - $cm)}]]
    }
    dict for {state values} [dict get $fitted currents states] {
        puts [format "state %-4s  inn %+.4g nA into the pin  supply %.4g uA" $state \
            [expr {1e9 * [lindex $values 0]}] [expr {1e6 * [lindex $values 1]}]]
    }
    puts [format "string current %.4g uA" [expr {1e6 * [dict get $fitted ladder current]}]]
    set wake [dict get $fitted wake]
    puts [format "wake  release %.3f us  ready %.3f us  reference %.4g nA" \
        [expr {1e6 * [dict get $wake release]}] [expr {1e6 * [dict get $wake wake]}] \
        [expr {1e9 * [dict get $wake reference]}]]
    puts [format "supply  standby %.4g nA with the string and decoder %.4g nA  running %.4g uA with the leaf %.4g nA" \
        [expr {1e9 * [dict get $wake standby]}] [expr {1e9 * [dict get $fitted ladder leakage]}] \
        [expr {1e6 * [dict get $wake running]}] [expr {1e9 * [dict get $wake leaf]}]]
    puts "ready_current_na = [figures::format_value [expr {1e9 * [dict get $wake leaf]}]]"
    foreach line [compare $fitted $log(ip) $log(model)] {
        puts $line
    }
    if {[info exists env(SIGNOFF_CORNER)] && $env(SIGNOFF_CORNER) eq "tt"} {
        set stale [stale_defaults [file join $root model kistra.sv] $parameters]
        foreach name $stale {
            puts "stale default $name"
        }
        puts "stale_defaults = [llength $stale]"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
