source [file join [file dirname [info script]] common.tcl]
source [file join $root tools pattern.tcl]
source [file join $root tools eye.tcl]

# PAM4 waveform every 1 ps: each symbol flat at its level plus or minus the
# spread (the sign alternating over each symbol's occurrences, so the mean
# levels stay exact), and straight edges of the given time centred on the
# symbol boundaries
proc pam4wave {symbols levels spread edge period first} {
    foreach level {0 1 2 3} {
        set sign($level) 1
    }
    set values {}
    foreach symbol $symbols {
        lappend values [expr {[lindex $levels $symbol] + $sign($symbol) * $spread}]
        set sign($symbol) [expr {-$sign($symbol)}]
    }
    set count [llength $symbols]
    set points {}
    set final [expr {$first + $count * $period}]
    for {set step 0} {$step * 1e-12 <= $final} {incr step} {
        set time [expr {$step * 1e-12}]
        set position [expr {($time - $first) / $period + 0.5}]
        set index [expr {max(0, min($count - 1, int(floor($position))))}]
        set value [lindex $values $index]
        set boundary [expr {$first + ($index + 0.5) * $period}]
        set before [expr {$boundary - $period}]
        if {$index < $count - 1 && $time > $boundary - $edge / 2} {
            set next [lindex $values $index+1]
            set value [expr {$value + ($next - $value) * ($time - $boundary + $edge / 2) / $edge}]
        } elseif {$index > 0 && $time < $before + $edge / 2} {
            set previous [lindex $values $index-1]
            set value [expr {$previous + ($value - $previous) * ($time - $before + $edge / 2) / $edge}]
        }
        lappend points [list $time $value]
    }
    return $points
}

set period [expr {1 / 56e9}]
set first 20e-12
# twice over, so every symbol occurs an even number of times
set symbols [pattern::symbols 300 7]
set symbols [concat $symbols $symbols]

# With levels 2 units apart, a spread of d units and an edge time E, the
# middle eye first closes on a symbol 2 at 1 - d going to a symbol 0 at
# -3 - d (and its mirror, 1 to 3), E (1 - d) / 4 into the edge, so the
# width is T - E (1 + d) / 2: 17.857 - 10 * 1.2 / 2 = 11.857 ps here.
test measure-1 {known levels, heights and width} -body {
    set result [eye::measure [pam4wave $symbols {-0.3 -0.1 0.1 0.3} 0.02 10e-12 $period $first] \
        $symbols $first $period]
    list [lmap value [dict get $result levels] {format %.4f $value}] \
        [lmap value [dict get $result heights] {format %.4f $value}] \
        [format %.4f [dict get $result height]] [format %.4f [dict get $result threshold]] \
        [near [dict get $result width] [expr {$period - 6e-12}] 0.05e-12] \
        [format %.4f [dict get $result rlm]]
} -result {{-0.3000 -0.1000 0.1000 0.3000} {0.1600 0.1600 0.1600} 0.1600 0.0000 1 1.0000}

test measure-2 {a slower edge narrows the eye by its known share} -body {
    set result [eye::measure [pam4wave $symbols {-0.3 -0.1 0.1 0.3} 0.0 12e-12 $period $first] \
        $symbols $first $period]
    near [dict get $result width] [expr {$period - 6e-12}] 0.05e-12
} -result 1

test measure-3 {unequal eyes, the smallest first} -body {
    set result [eye::measure [pam4wave $symbols {-0.3 -0.14 0.1 0.3} 0.01 10e-12 $period $first] \
        $symbols $first $period]
    list [lmap value [dict get $result heights] {format %.4f $value}] [format %.4f [dict get $result height]]
} -result {{0.1400 0.2200 0.1800} 0.1400}

test measure-4 {unequal eyes, the smallest last} -body {
    set result [eye::measure [pam4wave $symbols {-0.3 -0.1 0.14 0.3} 0.01 10e-12 $period $first] \
        $symbols $first $period]
    list [lmap value [dict get $result heights] {format %.4f $value}] [format %.4f [dict get $result height]]
} -result {{0.1800 0.2200 0.1400} 0.1400}

test measure-5 {unequal levels give their RLM} -body {
    set result [eye::measure [pam4wave $symbols {-0.3 -0.14 0.1 0.3} 0.0 10e-12 $period $first] \
        $symbols $first $period]
    format %.4f [dict get $result rlm]
} -result [format %.4f [pam4::rlm {-0.3 -0.14 0.1 0.3}]]

test closed-1 {a closed eye reads negative and zero wide} -body {
    set result [eye::measure [pam4wave $symbols {-0.3 -0.1 0.1 0.3} 0.12 10e-12 $period $first] \
        $symbols $first $period]
    list [format %.4f [dict get $result height]] [dict get $result width]
} -result {-0.0400 0.0}

test closed-2 {a middle eye shut by its edges alone reads zero wide} -body {
    set shifted [expr {$first + $period / 2}]
    set points [pam4wave $symbols {-0.3 -0.1 0.1 0.3} 0.0 10e-12 $period $first]
    set result [eye::measure $points [lrange $symbols 0 end-1] $shifted $period]
    list [expr {[dict get $result height] < 0}] [dict get $result width]
} -result {1 0.0}

test input-1 {an empty waveform fails} -body {
    eye::measure {} {0 1 2 3} 1e-12 1e-12
} -returnCodes error -match glob -result {*fewer than two points}

test input-2 {a garbled point fails} -body {
    eye::measure {{0 0.1} {1e-12 abc} {2e-12 0.2}} {0 1 2 3} 1e-12 1e-12
} -returnCodes error -match glob -result {*point 1 is not a time and a value*}

test input-3 {a waveform shorter than its symbols fails} -body {
    set points [pam4wave $symbols {-0.3 -0.1 0.1 0.3} 0.0 10e-12 $period $first]
    eye::measure [lrange $points 0 end-20] $symbols $first $period
} -returnCodes error -match glob -result {*too short*}

test input-4 {a symbol out of range fails} -body {
    set points [pam4wave $symbols {-0.3 -0.1 0.1 0.3} 0.0 10e-12 $period $first]
    eye::measure $points [lreplace $symbols 5 5 4] $first $period
} -returnCodes error -match glob -result {*symbol 4 is not 0 to 3}

test input-5 {no symbols fail} -body {
    eye::measure {{0 0} {1e-9 0}} {} 1e-10 1e-11
} -returnCodes error -match glob -result {*no symbols}

cleanupTests
