namespace eval pam4 {}

# Mean output level of each of the four symbols, from samples at symbol centres.
proc pam4::levels {samples symbols} {
    if {[llength $samples] != [llength $symbols]} {
        error "pam4: [llength $samples] samples for [llength $symbols] symbols"
    }
    foreach level {0 1 2 3} {
        set sum($level) 0.0
        set count($level) 0
    }
    foreach value $samples symbol $symbols {
        if {$symbol ni {0 1 2 3}} {
            error "pam4: symbol $symbol is not 0 to 3"
        }
        set sum($symbol) [expr {$sum($symbol) + $value}]
        incr count($symbol)
    }
    set result {}
    foreach level {0 1 2 3} {
        if {$count($level) == 0} {
            error "pam4: symbol $level never occurs"
        }
        lappend result [expr {$sum($level) / $count($level)}]
    }
    return $result
}

# Eye heights: for each pair of adjacent levels, lowest first, the lowest
# sample of the upper level less the highest sample of the lower one. A
# closed eye is negative.
proc pam4::heights {samples symbols} {
    pam4::levels $samples $symbols
    foreach level {0 1 2 3} {
        set low($level) Inf
        set high($level) -Inf
    }
    foreach value $samples symbol $symbols {
        set low($symbol) [expr {min($low($symbol), $value)}]
        set high($symbol) [expr {max($high($symbol), $value)}]
    }
    return [lmap level {0 1 2} {expr {$low([expr {$level + 1}]) - $high($level)}}]
}

# Inner eye height, the least of the three.
proc pam4::inner_eye {samples symbols} {
    return [tcl::mathfunc::min {*}[pam4::heights $samples $symbols]]
}

# Least-squares fit of every sample after the first to a mean per level, the
# previous symbol's level (0 to 3) and time. Returns the coefficient of the
# previous symbol (the post-cursor, in volts per level step; negative for
# overshoot) and of time (the drift, in volts per second).
proc pam4::cursors {samples symbols times} {
    pam4::levels $samples $symbols
    if {[llength $times] != [llength $samples]} {
        error "pam4: [llength $times] times for [llength $samples] samples"
    }
    set rows {}
    set values {}
    for {set index 1} {$index < [llength $samples]} {incr index} {
        set row [lmap level {0 1 2 3} {expr {[lindex $symbols $index] == $level ? 1.0 : 0.0}}]
        lappend row [expr {double([lindex $symbols $index-1])}] [lindex $times $index]
        lappend rows $row
        lappend values [lindex $samples $index]
    }
    set solution [fit::least_squares $rows $values]
    return [lrange $solution 4 5]
}

# Ratio of level mismatch, IEEE 802.3 clause 120D.3.2.
proc pam4::rlm {levels} {
    if {[llength $levels] != 4} {
        error "pam4: RLM needs four levels"
    }
    lassign $levels v0 v1 v2 v3
    set middle [expr {($v0 + $v3) / 2.0}]
    if {$v3 <= $v0} {
        error "pam4: the outer levels are not ordered ($v0, $v3)"
    }
    set es1 [expr {($v1 - $middle) / ($v0 - $middle)}]
    set es2 [expr {($v2 - $middle) / ($v3 - $middle)}]
    return [tcl::mathfunc::min [expr {3 * $es1}] [expr {3 * $es2}] \
        [expr {2 - 3 * $es1}] [expr {2 - 3 * $es2}]]
}

# Each sample decided by the thresholds midway between adjacent levels.
proc pam4::decide {samples levels} {
    lassign $levels v0 v1 v2 v3
    set low [expr {($v0 + $v1) / 2.0}]
    set middle [expr {($v1 + $v2) / 2.0}]
    set high [expr {($v2 + $v3) / 2.0}]
    if {!($v0 < $v1 && $v1 < $v2 && $v2 < $v3)} {
        error "pam4: levels are not monotonic: $levels"
    }
    set result {}
    foreach value $samples {
        if {$value < $low} {
            lappend result 0
        } elseif {$value < $middle} {
            lappend result 1
        } elseif {$value < $high} {
            lappend result 2
        } else {
            lappend result 3
        }
    }
    return $result
}

proc pam4::errors {expected decided} {
    if {[llength $expected] != [llength $decided]} {
        error "pam4: [llength $decided] decisions for [llength $expected] symbols"
    }
    set count 0
    foreach want $expected got $decided {
        if {$want != $got} {
            incr count
        }
    }
    return $count
}

# Pattern file: comment lines, then "rate", "a" and "b" lines.
proc pam4::read_pattern {path} {
    if {![file readable $path]} {
        error "pam4: cannot read pattern $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set pattern [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        set key [lindex $fields 0]
        if {$key ni {rate a b}} {
            error "pam4: pattern $path has an unknown line: $line"
        }
        dict set pattern $key [lrange $fields 1 end]
    }
    foreach key {rate a b} {
        if {![dict exists $pattern $key]} {
            error "pam4: pattern $path has no $key line"
        }
    }
    if {[llength [dict get $pattern a]] != [llength [dict get $pattern b]]} {
        error "pam4: pattern $path has paths of unequal length"
    }
    foreach symbol [concat [dict get $pattern a] [dict get $pattern b]] {
        if {$symbol ni {0 1 2 3}} {
            error "pam4: pattern $path holds symbol $symbol"
        }
    }
    return $pattern
}

# Output symbols in order: a0 b0 a1 b1 ...
proc pam4::interleave {pattern} {
    set result {}
    foreach a [dict get $pattern a] b [dict get $pattern b] {
        lappend result $a $b
    }
    return $result
}
