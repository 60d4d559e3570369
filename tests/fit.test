source [file join [file dirname [info script]] common.tcl]

proc grid {from to step} {
    set result {}
    set count [expr {int(round(($to - $from) / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        lappend result [expr {$from + $index * $step}]
    }
    return $result
}

test line-1 {slope and intercept of an exact line} -body {
    lassign [fit::line {0 1 2 3} {1 3 5 7}] slope intercept
    list [near $slope 2 1e-12] [near $intercept 1 1e-12]
} -result {1 1}

test line-2 {one point fails} -body {
    fit::line {1} {2}
} -returnCodes error -match glob -result {*two or more*}

test line-3 {points on one x fail} -body {
    fit::line {1 1 1} {1 2 3}
} -returnCodes error -match glob -result {*share one x}

test deviation-1 {a straight transfer deviates by nothing} -body {
    set xs [grid -0.5 0.5 0.01]
    set ys [lmap x $xs {expr {3 * $x}}]
    near [fit::deviation $xs $ys -0.3 0.3] 0 1e-9
} -result 1

# a bump of d at one of the 61 points of the span moves the line by d/61
test deviation-2 {a single bump, known answer} -body {
    set xs [grid -0.5 0.5 0.01]
    set ys [lmap x $xs {expr {abs($x) < 1e-9 ? $x + 0.012 : $x}}]
    near [fit::deviation $xs $ys -0.3 0.3] [expr {100 * 0.012 * 60 / 61 / 0.6}] 1e-6
} -result 1

test deviation-3 {the larger of two bumps wins, in either order} -body {
    set xs [grid -0.5 0.5 0.01]
    set first [lmap x $xs {expr {abs($x + 0.1) < 1e-9 ? $x + 0.02 : (abs($x - 0.1) < 1e-9 ? $x - 0.01 : $x)}}]
    set second [lmap x $xs {expr {abs($x + 0.1) < 1e-9 ? $x + 0.01 : (abs($x - 0.1) < 1e-9 ? $x - 0.02 : $x)}}]
    set a [fit::deviation $xs $first -0.3 0.3]
    set b [fit::deviation $xs $second -0.3 0.3]
    list [near $a $b 1e-9] [expr {$a > 100 * 0.019 / 0.6}]
} -result {1 1}

test deviation-4 {the span follows the output, not the input} -body {
    set xs [grid -0.5 0.5 0.01]
    set ys [lmap x $xs {expr {2 * $x + ($x > 0.2 ? 0.5 : 0)}}]
    near [fit::deviation $xs $ys -0.3 0.3] 0 1e-9
} -result 1

test deviation-5 {a curve that never reaches the span fails} -body {
    set xs [grid -0.5 0.5 0.01]
    fit::deviation $xs [lmap x $xs {expr {0.1 * $x}}] -0.3 0.3
} -returnCodes error -match glob -result {*never reaches*}

test deviation-6 {an empty output span fails} -body {
    fit::deviation {0 1 2} {0 1 2} 0.3 0.3
} -returnCodes error -match glob -result {*empty output span*}

test deviation-7 {unsorted input is sorted first} -body {
    set xs [lreverse [grid -0.5 0.5 0.01]]
    set ys [lmap x $xs {expr {$x}}]
    near [fit::deviation $xs $ys -0.3 0.3] 0 1e-9
} -result 1

test cubic-1 {gain, compression and offset of a known cubic} -body {
    set xs [grid -0.3 0.3 0.01]
    set ys [lmap x $xs {expr {0.01 + 2.0 * ($x - 3.0 * $x ** 3)}}]
    lassign [fit::cubic $xs $ys -0.25 0.25] gain compression offset
    list [near $gain 2.0 1e-6] [near $compression 3.0 1e-6] [near $offset 0.01 1e-9]
} -result {1 1 1}

test cubic-2 {expansion gives a negative compression} -body {
    set xs [grid -0.3 0.3 0.01]
    lassign [fit::cubic $xs [lmap x $xs {expr {$x + 0.5 * $x ** 3}}] -0.3 0.3] gain compression
    near $compression -0.5 1e-6
} -result 1

test cubic-3 {too few points in the span fail} -body {
    fit::cubic {0 0.1 0.2} {0 0.1 0.2} -0.3 0.3
} -returnCodes error -match glob -result {*only 3 points*}

test cubic-4 {a value that is not a number fails} -body {
    set xs [grid -0.3 0.3 0.05]
    fit::cubic $xs [lreplace $xs 3 3 x] -0.3 0.3
} -returnCodes error -match glob -result {*not a number*}

# response of g (1 + s/wz) / (1 + s/(q w0) + s^2/w0^2) exp(-s delay), with
# wz 0 for no zero and q 0 for one pole at f0, as {f re im} points
proc response {gain f0 q fz delay} {
    set points {}
    foreach f [grid 1e8 200e9 1e9] {
        set s [expr {2 * acos(-1) * $f}]
        set w0 [expr {2 * acos(-1) * $f0}]
        set nr $gain
        set ni [expr {$fz > 0 ? $gain * $s / (2 * acos(-1) * $fz) : 0.0}]
        if {$q > 0} {
            set dr [expr {1 - ($s / $w0) ** 2}]
            set di [expr {$s / ($q * $w0)}]
        } else {
            set dr 1.0
            set di [expr {$s / $w0}]
        }
        set m [expr {$dr ** 2 + $di ** 2}]
        set hr [expr {($nr * $dr + $ni * $di) / $m}]
        set hi [expr {($ni * $dr - $nr * $di) / $m}]
        set angle [expr {-$s * $delay}]
        lappend points [list $f [expr {$hr * cos($angle) - $hi * sin($angle)}] \
            [expr {$hr * sin($angle) + $hi * cos($angle)}]]
    }
    return $points
}

test rational-1 {a complex pair with a zero and a delay is found} -body {
    set fit [fit::rational [response 0.28 57e9 0.95 120e9 3.7e-12] 1 2 1e9 100e9]
    list [near [dict get $fit gain] 0.28 1e-3] [near [dict get $fit pole] 57e9 0.3e9] \
        [near [dict get $fit q] 0.95 0.01] [near [dict get $fit zero] 120e9 2e9] \
        [near [dict get $fit delay] 3.7e-12 0.1e-12] [expr {[dict get $fit error] < 1e-3}]
} -result {1 1 1 1 1 1}

test rational-2 {two real poles give q below one half} -body {
    set fit [fit::rational [response 1.0 40e9 0.3 0 2e-12] 0 2 1e9 100e9]
    list [near [dict get $fit q] 0.3 0.005] [near [dict get $fit pole] 40e9 0.2e9] \
        [near [dict get $fit delay] 2e-12 0.1e-12] [dict get $fit zero]
} -result {1 1 1 0.0}

test rational-3 {one pole} -body {
    set fit [fit::rational [response 3.0 90e9 0 0 2.4e-12] 0 1 1e9 100e9]
    list [near [dict get $fit gain] 3.0 1e-3] [near [dict get $fit pole] 90e9 0.5e9] \
        [near [dict get $fit delay] 2.4e-12 0.1e-12] [dict get $fit q]
} -result {1 1 1 0.0}

test rational-4 {a point without a number fails} -body {
    fit::rational [lreplace [response 1.0 40e9 0.7 0 0] 20 20 {2e10 x 0}] 0 2 1e9 100e9
} -returnCodes error -match glob -result {*holds no number*}

test rational-5 {too few points in the band fail} -body {
    fit::rational [response 1.0 40e9 0.7 0 0] 0 2 1e9 2e9
} -returnCodes error -match glob -result {*only*response points*}

test rational-6 {an unknown order fails} -body {
    fit::rational [response 1.0 40e9 0.7 0 0] 2 2 1e9 100e9
} -returnCodes error -match glob -result {*no rational form*}

test tail-1 {share and time constant of a slow tail} -body {
    set points {}
    foreach t [grid 0 40e-9 0.1e-9] {
        lappend points [list $t [expr {1.0 - 0.05 * exp(-$t / 12e-9)}]]
    }
    lassign [fit::tail $points 0 0.5e-9 40e-9 1e-9 100e-9] final amount tau
    list [near $final 1.0 1e-6] [near $amount 0.05 1e-6] [near $tau 12e-9 0.01e-9]
} -result {1 1 1}

test tail-2 {a falling tail has a negative amount} -body {
    set points {}
    foreach t [grid 0 40e-9 0.1e-9] {
        lappend points [list $t [expr {0.5 + 0.02 * exp(-$t / 5e-9)}]]
    }
    lassign [fit::tail $points 0 0.5e-9 40e-9 1e-9 100e-9] final amount tau
    list [near $amount -0.02 1e-6] [near $tau 5e-9 0.01e-9]
} -result {1 1}

test tail-3 {too few points fail} -body {
    fit::tail {{0 0} {1e-9 1}} 0 0 1e-9 1e-9 1e-8
} -returnCodes error -match glob -result {*only 2 points*}

proc bowl {values} {
    lassign $values x y
    expr {($x - 3.0) ** 2 + 10 * ($y + 2.0) ** 2 + 1.0}
}

test nelder-mead-1 {the least of a known bowl} -body {
    lassign [fit::nelder_mead bowl {0.0 0.0} {1.0 1.0} 200] best value
    lassign $best x y
    list [near $x 3.0 1e-4] [near $y -2.0 1e-4] [near $value 1.0 1e-6]
} -result {1 1 1}

test nelder-mead-2 {a step for each value is needed} -body {
    fit::nelder_mead bowl {0.0 0.0} {1.0} 10
} -returnCodes error -match glob -result {*a step for each value*}

cleanupTests
