source [file join [file dirname [info script]] common.tcl]

set step 2.9e-3
proc linear {offset code} {
    global step calls
    incr calls
    expr {($code - 16) * $step + $offset}
}

test code-1 {a figure that rises with the code is driven to its nearest zero} -body {
    set calls 0
    lassign [search::code {linear 0.0003}] code figure
    list $code [near $figure 0.0003 1e-12]
} -result {16 1}

test code-2 {an offset just under one step, positive: within half a step} -body {
    lassign [search::code [list linear [expr {0.99 * $step}]]] code figure
    list $code [expr {abs($figure) <= $step / 2}]
} -result {15 1}

test code-3 {an offset just under one step, negative: the neighbour is kept} -body {
    lassign [search::code [list linear [expr {-0.99 * $step}]]] code figure
    list $code [expr {abs($figure) <= $step / 2}]
} -result {17 1}

test code-4 {each code is measured once, seven at most} -body {
    set calls 0
    search::code {linear 0.0011}
    expr {$calls <= 7}
} -result 1

test code-5 {a figure beyond the range ends at the rail} -body {
    lindex [search::code {linear 1.0}] 0
} -result 0

test code-6 {the other rail} -body {
    lindex [search::code {linear -1.0}] 0
} -result 31

test code-7 {a figure that is not a number fails} -body {
    search::code {apply {{code} {return nan?}}}
} -returnCodes error -match glob -result {*not a number}

test duty-1 {half duty with 1.5 mV offsets on both paths reads 0.5} -body {
    set points [square 35.7e-12 0.5 [expr {0.6 + 1.5e-3}] [expr {-0.6 + 1.5e-3}] 8e-12 0.1e-12 12]
    near [search::duty $points 0 [expr {12 * 35.7e-12}]] 0.5 0.001
} -result 1

test duty-2 {sixty percent is not read as forty} -body {
    set points [square 35.7e-12 0.6 0.3 -0.3 8e-12 0.1e-12 12]
    near [search::duty $points 0 [expr {12 * 35.7e-12}]] 0.6 0.001
} -result 1

test duty-7 {unequal levels and slow edges still read the crossing at their midpoint} -body {
    set points [square 35.7e-12 0.45 0.35 -0.25 14e-12 0.1e-12 12]
    near [search::duty $points 0 [expr {12 * 35.7e-12}]] 0.45 0.001
} -result 1

test selection-1 {a narrowing common to both runs cancels} -body {
    set period 35.7e-12
    set straight [square $period 0.47 0.3 -0.3 8e-12 0.1e-12 12]
    set swapped [square $period 0.47 0.3 -0.3 8e-12 0.1e-12 12]
    set end [expr {12 * $period}]
    near [search::selection_duty [search::duty $straight 0 $end] [search::duty $swapped 0 $end]] 0.5 0.001
} -result 1

test selection-2 {a selection duty of 0.55 reads 0.55, not 0.45} -body {
    set period 35.7e-12
    set straight [square $period 0.55 0.3 -0.3 8e-12 0.1e-12 12]
    set swapped [square $period 0.45 0.3 -0.3 8e-12 0.1e-12 12]
    set end [expr {12 * $period}]
    near [search::selection_duty [search::duty $straight 0 $end] [search::duty $swapped 0 $end]] 0.55 0.001
} -result 1

test duty-3 {a flat output fails} -body {
    search::duty [lmap index [lsearch -all [lrepeat 100 x] x] {list [expr {$index * 1e-12}] 0.1}] 0 1e-10
} -returnCodes error -match glob -result {*does not alternate*}

test duty-4 {too few points fail} -body {
    search::duty {{0 0} {1 1}} 0 1
} -returnCodes error -match glob -result {*too few points*}

# the averages of the two runs hold A(2D-1) plus the mean offset and
# -A(2D-1) plus the same offset; half their difference cancels the offset
test duty-5 {swapped inputs cancel 1.5 mV offsets on both paths} -body {
    set period 35.7e-12
    set straight [square $period 0.5 [expr {0.2 + 1.5e-3}] [expr {-0.2 + 1.5e-3}] 8e-12 0.05e-12 10]
    set swapped [square $period 0.5 [expr {0.2 + 1.5e-3}] [expr {-0.2 + 1.5e-3}] 8e-12 0.05e-12 10]
    set swapped [lmap point $swapped {list [lindex $point 0] [expr {3e-3 - [lindex $point 1]}]}]
    set end [expr {10 * $period}]
    set figure [search::duty_figure [wave::average $straight 0 $end] [wave::average $swapped 0 $end]]
    near $figure 0 1e-5
} -result 1

test duty-6 {a duty of 0.55 gives A(2D-1) with its sign} -body {
    set period 35.7e-12
    set straight [square $period 0.55 0.2 -0.2 8e-12 0.05e-12 10]
    set swapped [lmap point $straight {list [lindex $point 0] [expr {-[lindex $point 1]}]}]
    set end [expr {10 * $period}]
    near [search::duty_figure [wave::average $straight 0 $end] [wave::average $swapped 0 $end]] \
        [expr {0.2 * (2 * 0.55 - 1)}] 1e-4
} -result 1

cleanupTests
