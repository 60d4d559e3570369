namespace eval eye {}

foreach library {wave pam4} {
    source [file join [file dirname [file normalize [info script]]] $library.tcl]
}

# Eye of a PAM4 waveform, the symbols given in output order with the first
# centred at first and the others every period (seconds). Returns a dict:
# levels (mean at the centre, symbols 0 to 3), heights (eyes 0 to 2, lowest
# first), height (the least), threshold and width (middle eye), rlm.
proc eye::measure {points symbols first period} {
    if {[llength $points] < 2} {
        error "eye: the waveform holds fewer than two points"
    }
    set index 0
    foreach point $points {
        if {[llength $point] != 2 || ![string is double -strict [lindex $point 0]]
                || ![string is double -strict [lindex $point 1]]} {
            error "eye: point $index is not a time and a value: $point"
        }
        incr index
    }
    if {[llength $symbols] == 0} {
        error "eye: no symbols"
    }
    if {![string is double -strict $first] || ![string is double -strict $period] || $period <= 0} {
        error "eye: bad first centre $first or period $period"
    }

    # every symbol needs its whole window for the width
    set start [lindex $points 0 0]
    set end [lindex $points end 0]
    set last [expr {$first + ([llength $symbols] - 1) * $period}]
    if {$first - $period / 2 < $start || $last + $period / 2 > $end} {
        error "eye: the waveform from $start to $end s is too short for [llength $symbols]\
            symbols centred from $first to $last s"
    }

    # heights at the centre
    set centres {}
    for {set index 0} {$index < [llength $symbols]} {incr index} {
        lappend centres [expr {$first + $index * $period}]
    }
    set samples [wave::sample $points $centres]
    set levels [pam4::levels $samples $symbols]
    set heights [pam4::heights $samples $symbols]

    # middle eye's width, outwards from the centre on a grid of 0.25 ps or
    # finer, with each closing edge interpolated between grid points
    set threshold [expr {([lindex $levels 1] + [lindex $levels 2]) / 2.0}]
    set steps [expr {int(ceil($period / 2 / 0.25e-12))}]
    set step [expr {$period / 2 / $steps}]
    set centre [eye::margin $points $centres $symbols $threshold 0.0]
    set width 0.0
    if {$centre > 0} {
        foreach direction {1 -1} {
            set previous $centre
            set reach [expr {$steps * $step}]
            for {set count 1} {$count <= $steps} {incr count} {
                # the window's end exactly, as the length check took it
                set offset [expr {$count == $steps ? $period / 2 : $count * $step}]
                set margin [eye::margin $points $centres $symbols $threshold [expr {$direction * $offset}]]
                if {$margin <= 0} {
                    set reach [expr {($count - 1 + $previous / ($previous - $margin)) * $step}]
                    break
                }
                set previous $margin
            }
            set width [expr {$width + $reach}]
        }
    }

    dict create levels $levels heights $heights height [tcl::mathfunc::min {*}$heights] \
        threshold $threshold width $width rlm [pam4::rlm $levels]
}

# Least distance of any trace from the threshold on its own side, at one
# offset from the centres; negative where a trace is on the wrong side.
proc eye::margin {points centres symbols threshold offset} {
    set values [wave::sample $points [lmap centre $centres {expr {$centre + $offset}}]]
    set margin Inf
    foreach value $values symbol $symbols {
        if {$symbol >= 2} {
            set margin [expr {min($margin, $value - $threshold)}]
        } else {
            set margin [expr {min($margin, $threshold - $value)}]
        }
    }
    return $margin
}

proc eye::print {wavePath patternPath first period} {
    set result [eye::measure [wave::read $wavePath] [pam4::interleave [pam4::read_pattern $patternPath]] \
        $first $period]
    foreach level {0 1 2 3} value [dict get $result levels] {
        puts [format "eye_level_%d_mv = %.3f" $level [expr {1000 * $value}]]
    }
    foreach index {0 1 2} value [dict get $result heights] {
        puts [format "eye_height_%d_mv = %.3f" $index [expr {1000 * $value}]]
    }
    puts [format "eye_height_mv = %.3f" [expr {1000 * [dict get $result height]}]]
    puts [format "eye_width_ps = %.3f" [expr {1e12 * [dict get $result width]}]]
    puts [format "eye_rlm = %.4f" [dict get $result rlm]]
}

if {[info exists argv0] && [file tail $argv0] eq "eye.tcl"} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh tools/eye.tcl WAVE PATTERN FIRST_CENTRE_S PERIOD_S"
        exit 2
    }
    if {[catch {eye::print {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
