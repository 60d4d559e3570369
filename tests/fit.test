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

cleanupTests
