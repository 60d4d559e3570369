namespace eval fit {}

# Least-squares line through the points; returns slope and intercept.
proc fit::line {xs ys} {
    set count [llength $xs]
    if {$count != [llength $ys] || $count < 2} {
        error "fit: need two or more points of equal count"
    }
    set sx 0.0
    set sy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $count}]
    set my [expr {$sy / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx == 0} {
        error "fit: all points share one x"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$my - $slope * $mx}]]
}

# Input at which a rising transfer curve first reaches the given output.
proc fit::reach {xs ys target} {
    set previousX {}
    foreach x $xs y $ys {
        if {$previousX ne {}} {
            if {($previousY - $target) * ($y - $target) <= 0 && $y != $previousY} {
                return [expr {$previousX + ($target - $previousY) * ($x - $previousX) / ($y - $previousY)}]
            }
        }
        set previousX $x
        set previousY $y
    }
    error "fit: the transfer curve never reaches $target"
}

# The points of a rising or falling curve, sorted by x, over the input span
# that gives outputs from low to high, with the span's ends interpolated.
# Returns the xs and the ys.
proc fit::span {xs ys low high} {
    set from [fit::reach $xs $ys $low]
    set to [fit::reach $xs $ys $high]
    if {$from > $to} {
        lassign [list $to $from] from to
    }
    set spanX [list $from]
    set spanY [list $low]
    foreach x $xs y $ys {
        if {$x > $from && $x < $to} {
            lappend spanX $x
            lappend spanY $y
        }
    }
    lappend spanX $to
    lappend spanY $high
    return [list $spanX $spanY]
}

# Largest distance of the curve from its least-squares line over the input
# span that gives outputs from low to high, as a percentage of high - low.
proc fit::deviation {xs ys low high} {
    if {$high <= $low} {
        error "fit: empty output span $low to $high"
    }
    set sorted [lsort -real -index 0 [lmap x $xs y $ys {list $x $y}]]
    set xs [lmap point $sorted {lindex $point 0}]
    set ys [lmap point $sorted {lindex $point 1}]
    lassign [fit::span $xs $ys $low $high] spanX spanY
    if {[llength $spanX] < 5} {
        error "fit: only [llength $spanX] points in the span"
    }
    lassign [fit::line $spanX $spanY] slope intercept
    set worst 0.0
    foreach x $spanX y $spanY {
        set distance [expr {abs($y - ($slope * $x + $intercept))}]
        if {$distance > $worst} {
            set worst $distance
        }
    }
    return [expr {100.0 * $worst / ($high - $low)}]
}

# Least squares by the normal equations, scaled by each column's largest
# magnitude so that seconds and volts share one matrix.
proc fit::least_squares {rows values} {
    set columns [llength [lindex $rows 0]]
    if {[llength $rows] <= $columns} {
        error "fit: [llength $rows] samples cannot fit $columns terms"
    }
    set scales {}
    for {set column 0} {$column < $columns} {incr column} {
        set largest [tcl::mathfunc::max {*}[lmap row $rows {expr {abs([lindex $row $column])}}]]
        lappend scales [expr {$largest > 0 ? $largest : 1.0}]
    }
    set rows [lmap row $rows {lmap x $row scale $scales {expr {$x / $scale}}}]
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j <= $columns} {incr j} {
            set sum 0.0
            foreach row $rows value $values {
                set right [expr {$j == $columns ? $value : [lindex $row $j]}]
                set sum [expr {$sum + [lindex $row $i] * $right}]
            }
            set matrix($i,$j) $sum
        }
    }
    for {set pivot 0} {$pivot < $columns} {incr pivot} {
        set best $pivot
        for {set i $pivot} {$i < $columns} {incr i} {
            if {abs($matrix($i,$pivot)) > abs($matrix($best,$pivot))} {
                set best $i
            }
        }
        if {abs($matrix($best,$pivot)) < 1e-9 * [llength $rows]} {
            error "fit: the fit is singular, a term never varies"
        }
        for {set j 0} {$j <= $columns} {incr j} {
            lassign [list $matrix($pivot,$j) $matrix($best,$j)] a b
            set matrix($pivot,$j) $b
            set matrix($best,$j) $a
        }
        for {set i 0} {$i < $columns} {incr i} {
            if {$i == $pivot} continue
            set factor [expr {$matrix($i,$pivot) / $matrix($pivot,$pivot)}]
            for {set j $pivot} {$j <= $columns} {incr j} {
                set matrix($i,$j) [expr {$matrix($i,$j) - $factor * $matrix($pivot,$j)}]
            }
        }
    }
    set solution {}
    for {set i 0} {$i < $columns} {incr i} {
        lappend solution [expr {$matrix($i,$columns) / $matrix($i,$i) / [lindex $scales $i]}]
    }
    return $solution
}

# Least-squares fit y = offset + gain * (x - compression * x^3) over the
# points with x from low to high. Returns gain, compression (per unit of x
# squared) and offset.
proc fit::cubic {xs ys low high} {
    set rows {}
    set values {}
    foreach x $xs y $ys {
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            error "fit: transfer point is not a number: $x $y"
        }
        if {$x >= $low && $x <= $high} {
            lappend rows [list 1.0 $x [expr {$x ** 3}]]
            lappend values $y
        }
    }
    if {[llength $rows] < 6} {
        error "fit: only [llength $rows] points from $low to $high for a cubic"
    }
    lassign [fit::least_squares $rows $values] offset gain third
    if {$gain == 0} {
        error "fit: the cubic has no linear term"
    }
    return [list $gain [expr {-$third / $gain}] $offset]
}

# Rational fit of a frequency response with a delay,
#   H(f) = (b0 + b1 s) / (1 + a1 s + a2 s^2) * exp(-s delay),
# with numerator order 0 or 1 and denominator order 1 or 2, over the points
# {frequency re im} from low to high. Each delay of a scan is fitted by
# Sanathanan-Koerner iterations (Levy's linear form, reweighted by the last
# denominator), and the delay with the least relative error is kept. Returns
# a dict: gain (b0), delay, pole and q (q is 0 for one pole; pole is the
# natural frequency of a pair), zero (0 for none) and error (rms, relative).
proc fit::rational {points numerator denominator low high} {
    if {$numerator ni {0 1} || $denominator ni {1 2}} {
        error "fit: no rational form $numerator/$denominator"
    }
    set data {}
    foreach point $points {
        if {[llength $point] != 3} {
            error "fit: response point is not frequency, real and imaginary: $point"
        }
        lassign $point frequency re im
        foreach value $point {
            if {![string is double -strict $value]} {
                error "fit: response point holds no number: $point"
            }
        }
        if {$frequency >= $low && $frequency <= $high} {
            lappend data [list [expr {$frequency / 1e9}] $re $im]
        }
    }
    if {[llength $data] < 2 * ($numerator + $denominator + 1)} {
        error "fit: only [llength $data] response points from $low to $high"
    }
    # delays from 0 to 40 ps by 1 ps, then by 0.05 ps about the best
    set best {}
    for {set pass 0} {$pass < 2} {incr pass} {
        if {$pass == 0} {
            set delays {}
            for {set step 0} {$step <= 40} {incr step} {
                lappend delays [expr {$step * 1e-12}]
            }
        } elseif {$best eq {}} {
            break
        } else {
            set centre [dict get $best delay]
            set delays {}
            for {set step -20} {$step <= 20} {incr step} {
                lappend delays [expr {max(0.0, $centre + $step * 0.05e-12)}]
            }
        }
        foreach delay $delays {
            if {[catch {fit::rational_at $data $numerator $denominator $delay} result]} continue
            if {$best eq {} || [dict get $result error] < [dict get $best error]} {
                set best $result
            }
        }
    }
    if {$best eq {}} {
        error "fit: no stable fit of order $numerator/$denominator"
    }
    return $best
}

# One delay of fit::rational, frequencies in GHz. Fails if a pole or the
# zero lies in the right half plane.
proc fit::rational_at {data numerator denominator delay} {
    set turn [expr {2 * acos(-1) * $delay * 1e9}]
    set rotated {}
    foreach point $data {
        lassign $point f re im
        # H times exp(+j w delay)
        set angle [expr {$turn * $f}]
        set c [expr {cos($angle)}]
        set s [expr {sin($angle)}]
        lappend rotated [list [expr {2 * acos(-1) * $f}] [expr {$re * $c - $im * $s}] [expr {$re * $s + $im * $c}]]
    }
    set weights [lrepeat [llength $rotated] 1.0]
    for {set iteration 0} {$iteration < 6} {incr iteration} {
        set rows {}
        set values {}
        foreach point $rotated weight $weights {
            lassign $point w hr hi
            # b0 + b1 jw - H (a1 jw - a2 w^2) = H, split into real and imaginary rows
            set real [list 1.0]
            set imaginary [list 0.0]
            if {$numerator == 1} {
                lappend real 0.0
                lappend imaginary $w
            }
            lappend real [expr {$w * $hi}]
            lappend imaginary [expr {-$w * $hr}]
            if {$denominator == 2} {
                lappend real [expr {$w * $w * $hr}]
                lappend imaginary [expr {$w * $w * $hi}]
            }
            lappend rows [lmap x $real {expr {$x * $weight}}] [lmap x $imaginary {expr {$x * $weight}}]
            lappend values [expr {$hr * $weight}] [expr {$hi * $weight}]
        }
        set solution [fit::least_squares $rows $values]
        set b0 [lindex $solution 0]
        set b1 [expr {$numerator == 1 ? [lindex $solution 1] : 0.0}]
        set a1 [lindex $solution [expr {1 + $numerator}]]
        set a2 [expr {$denominator == 2 ? [lindex $solution end] : 0.0}]
        set weights [lmap point $rotated {
            set w [lindex $point 0]
            expr {1.0 / hypot(1 - $a2 * $w * $w, $a1 * $w)}
        }]
    }
    if {$a1 <= 0 || $a2 < 0 || $b0 == 0 || $b1 / $b0 < 0} {
        error "fit: unstable or right-half-plane fit at delay $delay"
    }
    set sum 0.0
    foreach point $rotated {
        lassign $point w hr hi
        set dr [expr {1 - $a2 * $w * $w}]
        set di [expr {$a1 * $w}]
        set nr $b0
        set ni [expr {$b1 * $w}]
        set magnitude [expr {$dr * $dr + $di * $di}]
        set fr [expr {($nr * $dr + $ni * $di) / $magnitude}]
        set fi [expr {($ni * $dr - $nr * $di) / $magnitude}]
        set sum [expr {$sum + (($hr - $fr) ** 2 + ($hi - $fi) ** 2) / ($hr * $hr + $hi * $hi)}]
    }
    # coefficients are in ns (w in rad/ns)
    if {$denominator == 2} {
        set pole [expr {1e9 / sqrt($a2) / (2 * acos(-1))}]
        set q [expr {sqrt($a2) / $a1}]
    } else {
        set pole [expr {1e9 / $a1 / (2 * acos(-1))}]
        set q 0.0
    }
    set zero [expr {$b1 == 0 ? 0.0 : 1e9 * $b0 / $b1 / (2 * acos(-1))}]
    return [dict create gain $b0 delay $delay pole $pole q $q zero $zero \
        error [expr {sqrt($sum / [llength $rotated])}]]
}

# Fit of a settling tail, y = final - amount * exp(-(t - start) / tau), over
# the points from start + low to start + high; tau from a logarithmic scan
# from tauLow to tauHigh and then a golden-section search. Returns final,
# amount and tau.
proc fit::tail {points start low high tauLow tauHigh} {
    set times {}
    set values {}
    foreach point $points {
        lassign $point time value
        set since [expr {$time - $start}]
        if {$since >= $low && $since <= $high} {
            lappend times $since
            lappend values $value
        }
    }
    if {[llength $times] < 8} {
        error "fit: only [llength $times] points in the tail"
    }
    if {$tauLow <= 0 || $tauHigh <= $tauLow} {
        error "fit: bad time-constant range $tauLow to $tauHigh"
    }
    set ratio [expr {($tauHigh / $tauLow) ** (1.0 / 60)}]
    set best {}
    for {set step 0} {$step <= 60} {incr step} {
        set tau [expr {$tauLow * $ratio ** $step}]
        set result [fit::tail_at $times $values $tau]
        if {$best eq {} || [lindex $result 3] < [lindex $best 3]} {
            set best $result
            set bestStep $step
        }
    }
    set left [expr {$tauLow * $ratio ** max($bestStep - 1, 0)}]
    set right [expr {$tauLow * $ratio ** min($bestStep + 1, 60)}]
    set golden [expr {(sqrt(5) - 1) / 2}]
    for {set iteration 0} {$iteration < 40} {incr iteration} {
        set one [expr {$right - $golden * ($right - $left)}]
        set two [expr {$left + $golden * ($right - $left)}]
        if {[lindex [fit::tail_at $times $values $one] 3] < [lindex [fit::tail_at $times $values $two] 3]} {
            set right $two
        } else {
            set left $one
        }
    }
    return [lrange [fit::tail_at $times $values [expr {($left + $right) / 2}]] 0 2]
}

proc fit::tail_at {times values tau} {
    set rows [lmap time $times {list 1.0 [expr {-exp(-$time / $tau)}]}]
    lassign [fit::least_squares $rows $values] final amount
    set sum 0.0
    foreach time $times value $values {
        set sum [expr {$sum + ($value - $final + $amount * exp(-$time / $tau)) ** 2}]
    }
    return [list $final $amount $tau $sum]
}

# Nelder-Mead search for the least of a command that takes a list of
# values and returns a number, from a start with a step for each value.
# Returns the best values and the command's value there.
proc fit::nelder_mead {command start steps iterations} {
    set count [llength $start]
    if {$count == 0 || [llength $steps] != $count} {
        error "fit: a start and a step for each value are needed"
    }
    set simplex [list [list $start [{*}$command $start]]]
    for {set index 0} {$index < $count} {incr index} {
        set point [lreplace $start $index $index [expr {[lindex $start $index] + [lindex $steps $index]}]]
        lappend simplex [list $point [{*}$command $point]]
    }
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        set simplex [lsort -real -index 1 $simplex]
        set worst [lindex $simplex end]
        set centroid [lrepeat $count 0.0]
        foreach vertex [lrange $simplex 0 end-1] {
            set centroid [lmap c $centroid x [lindex $vertex 0] {expr {$c + $x / $count}}]
        }
        set trial [lmap c $centroid x [lindex $worst 0] {expr {2 * $c - $x}}]
        set trialValue [{*}$command $trial]
        if {$trialValue < [lindex $simplex 0 1]} {
            set far [lmap c $centroid x [lindex $worst 0] {expr {3 * $c - 2 * $x}}]
            set farValue [{*}$command $far]
            if {$farValue < $trialValue} {
                lset simplex end [list $far $farValue]
            } else {
                lset simplex end [list $trial $trialValue]
            }
        } elseif {$trialValue < [lindex $simplex end-1 1]} {
            lset simplex end [list $trial $trialValue]
        } else {
            set near [lmap c $centroid x [lindex $worst 0] {expr {0.5 * ($c + $x)}}]
            set nearValue [{*}$command $near]
            if {$nearValue < [lindex $worst 1]} {
                lset simplex end [list $near $nearValue]
            } else {
                set best [lindex $simplex 0 0]
                set simplex [lmap vertex $simplex {
                    set point [lmap b $best x [lindex $vertex 0] {expr {0.5 * ($b + $x)}}]
                    list $point [{*}$command $point]
                }]
            }
        }
    }
    return [lindex [lsort -real -index 1 $simplex] 0]
}
