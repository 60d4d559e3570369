package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {wave pam4 fit search} {
    source [file join $root tools $library.tcl]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc scratch {name text} {
    makeFile $text $name
}

# square wave between high and low, high for duty of each period, with
# straight edges of the given time, sampled every step
proc square {period duty high low edge step count} {
    set points {}
    set steps [expr {int(round($period * $count / $step))}]
    for {set index 0} {$index <= $steps} {incr index} {
        set time [expr {$index * $step}]
        set phase [expr {fmod($time, $period)}]
        set rise [expr {$edge / 2}]
        set fall [expr {$duty * $period}]
        if {$phase < $rise} {
            set value [expr {$low + ($high - $low) * (0.5 + $phase / $edge)}]
        } elseif {$phase < $fall - $edge / 2} {
            set value $high
        } elseif {$phase < $fall + $edge / 2} {
            set value [expr {$high - ($high - $low) * (($phase - $fall + $edge / 2) / $edge)}]
        } elseif {$phase < $period - $edge / 2} {
            set value $low
        } else {
            set value [expr {$low + ($high - $low) * (($phase - $period + $edge / 2) / $edge)}]
        }
        lappend points [list $time $value]
    }
    return $points
}
