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

# Largest distance of the curve from its least-squares line over the input
# span that gives outputs from low to high, as a percentage of high - low.
proc fit::deviation {xs ys low high} {
    if {$high <= $low} {
        error "fit: empty output span $low to $high"
    }
    set sorted [lsort -real -index 0 [lmap x $xs y $ys {list $x $y}]]
    set xs [lmap point $sorted {lindex $point 0}]
    set ys [lmap point $sorted {lindex $point 1}]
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
