namespace eval wave {}

# Reads two columns of a text file, as ngspice wrdata writes it: by default
# time and value, or the given columns (wrdata repeats the scale before each
# vector, so the second vector of a file is column 3).
proc wave::read {path {columns {0 1}}} {
    if {![file readable $path]} {
        error "wave: cannot read $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set points {}
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set line [string trim $line]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        set point [lmap column $columns {lindex $fields $column}]
        if {![string is double -strict [lindex $point 0]] || ![string is double -strict [lindex $point 1]]} {
            error "wave: $path line $lineNumber has no numbers in columns $columns: $line"
        }
        lappend points $point
    }
    if {[llength $points] < 2} {
        error "wave: $path holds fewer than two points"
    }
    if {$columns ne {0 1}} {
        return $points
    }
    set last -Inf
    foreach point $points {
        if {[lindex $point 0] < $last} {
            error "wave: $path goes back in time at [lindex $point 0]"
        }
        set last [lindex $point 0]
    }
    return $points
}

# Linear interpolation of the waveform at each of the given times.
proc wave::sample {points times} {
    set first [lindex $points 0 0]
    set final [lindex $points end 0]
    set values {}
    set index 0
    set count [llength $points]
    foreach time [lsort -real $times] {
        if {$time < $first || $time > $final} {
            error "wave: sample time $time lies outside $first to $final"
        }
    }
    foreach time $times {
        set low 0
        set high [expr {$count - 1}]
        while {$high - $low > 1} {
            set middle [expr {($low + $high) / 2}]
            if {[lindex $points $middle 0] <= $time} {
                set low $middle
            } else {
                set high $middle
            }
        }
        lassign [lindex $points $low] t0 v0
        lassign [lindex $points $high] t1 v1
        if {$t1 == $t0} {
            lappend values $v1
        } else {
            lappend values [expr {$v0 + ($v1 - $v0) * double($time - $t0) / ($t1 - $t0)}]
        }
    }
    return $values
}

# Time average over a window, by the trapezoid rule on the simulator's own points.
proc wave::average {points from to} {
    if {$to <= $from} {
        error "wave: empty averaging window $from to $to"
    }
    lassign [wave::sample $points [list $from $to]] vFrom vTo
    set area 0.0
    set previousTime $from
    set previousValue $vFrom
    foreach point $points {
        lassign $point time value
        if {$time <= $from} continue
        if {$time >= $to} break
        set area [expr {$area + 0.5 * ($value + $previousValue) * ($time - $previousTime)}]
        set previousTime $time
        set previousValue $value
    }
    set area [expr {$area + 0.5 * ($vTo + $previousValue) * ($to - $previousTime)}]
    return [expr {$area / ($to - $from)}]
}

# Peak-to-peak over a window, with the window's ends interpolated.
proc wave::span {points from to} {
    if {$to <= $from} {
        error "wave: empty window $from to $to"
    }
    set values [wave::sample $points [list $from $to]]
    foreach point $points {
        lassign $point time value
        if {$time <= $from} continue
        if {$time >= $to} break
        lappend values $value
    }
    return [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
}

# The two levels between which a waveform alternates from from to to, each
# the mean of its values at the middle of the intervals between its
# crossings of its own mean, because peaks would carry the edges' overshoot.
# Returns the low and the high level.
proc wave::plateaus {points from to} {
    set values {}
    foreach point $points {
        lassign $point time value
        if {$time >= $from && $time <= $to} {
            lappend values $value
        }
    }
    if {[llength $values] < 10} {
        error "wave: too few points between $from and $to"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    set edges [wave::crossings $points $mean $from $to]
    if {[llength $edges] < 4} {
        error "wave: the waveform does not alternate between $from and $to"
    }
    set levels [dict create rise {} fall {}]
    foreach start [lrange $edges 0 end-1] stop [lrange $edges 1 end] {
        set centre [expr {([lindex $start 0] + [lindex $stop 0]) / 2.0}]
        dict lappend levels [lindex $start 1] [lindex [wave::sample $points [list $centre]] 0]
    }
    set highs [dict get $levels rise]
    set lows [dict get $levels fall]
    return [list [expr {[tcl::mathop::+ {*}$lows] / [llength $lows]}] [expr {[tcl::mathop::+ {*}$highs] / [llength $highs]}]]
}

# Times at which the waveform crosses a level, each tagged rise or fall.
proc wave::crossings {points level from to} {
    set result {}
    set previous {}
    foreach point $points {
        lassign $point time value
        if {$time < $from} continue
        if {$time > $to} break
        if {$previous ne {}} {
            lassign $previous t0 v0
            if {$v0 < $level && $value >= $level} {
                lappend result [list [expr {$t0 + ($level - $v0) * double($time - $t0) / ($value - $v0)}] rise]
            } elseif {$v0 >= $level && $value < $level} {
                lappend result [list [expr {$t0 + ($level - $v0) * double($time - $t0) / ($value - $v0)}] fall]
            }
        }
        set previous $point
    }
    return $result
}

# Reads "name = number" lines from a simulator log, the last value of each name.
proc wave::figures {path} {
    if {![file readable $path]} {
        error "wave: cannot read $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set result $name $value
        }
    }
    return $result
}
