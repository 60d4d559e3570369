namespace eval search {}

# Binary search of a 5-bit code whose figure rises with the code. The
# measure command gets a code and returns the figure; each code is measured
# once, and known holds figures already measured by code. The bits are
# decided from the MSB on the figure's sign, and then the final code and its
# upper neighbour are compared, because a search on the sign alone can stop
# a whole step from zero.
proc search::code {measure {known {}}} {
    set seen [dict create {*}$known]
    set code 0
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        set figure [search::measure_once $measure $trial seen]
        if {$figure < 0} {
            set code $trial
        }
    }
    set figure [search::measure_once $measure $code seen]
    if {$code < 31} {
        set above [search::measure_once $measure [expr {$code + 1}] seen]
        if {abs($above) < abs($figure)} {
            incr code
            set figure $above
        }
    }
    return [list $code $figure]
}

proc search::measure_once {measure code seenName} {
    upvar 1 $seenName seen
    if {![dict exists $seen $code]} {
        set figure [{*}$measure $code]
        if {![string is double -strict $figure]} {
            error "search: code $code measured '$figure', not a number"
        }
        dict set seen $code $figure
    }
    return [dict get $seen $code]
}

# Half the difference of the averages of two runs with the inputs swapped:
# the alternating output averages A(2D-1) plus the mean offset in the first
# and -A(2D-1) plus the same offset in the second, so this leaves A(2D-1).
proc search::duty_figure {averageStraight averageSwapped} {
    return [expr {($averageStraight - $averageSwapped) / 2.0}]
}

# Selection duty of path A from the output duty of the two runs: A's window
# is the high state with the inputs straight and the low state with them
# swapped. The mean cancels whatever narrows the output's high state in both
# runs alike, such as a glitch of one sign at every clock edge, which is no
# error of the selection timing.
proc search::selection_duty {dutyStraight dutySwapped} {
    return [expr {($dutyStraight + 1.0 - $dutySwapped) / 2.0}]
}

# Duty cycle of the output's high state, read from its crossings of the
# level midway between its two levels. Each level is the mean of the output
# at the middle of its intervals, found by a first pass at the mean, because
# peaks would carry the edges' overshoot.
proc search::duty {points from to} {
    lassign [wave::plateaus $points $from $to] low high
    set middle [expr {($low + $high) / 2.0}]
    set edges [wave::crossings $points $middle $from $to]
    set rises [lmap edge $edges {expr {[lindex $edge 1] eq "rise" ? [lindex $edge 0] : [continue]}}]
    if {[llength $rises] < 3} {
        error "search: fewer than two whole periods between $from and $to"
    }
    set first [lindex $rises 0]
    set last [lindex $rises end]
    set highTime 0.0
    set state ""
    set since 0.0
    foreach edge $edges {
        lassign $edge time kind
        if {$time < $first || $time > $last} continue
        if {$kind eq "rise"} {
            set since $time
            set state high
        } elseif {$state eq "high"} {
            set highTime [expr {$highTime + $time - $since}]
            set state low
        }
    }
    return [expr {$highTime / ($last - $first)}]
}
