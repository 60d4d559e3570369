source [file join [file dirname [info script]] common.tcl]
source [file join $root tools blocks.tcl]

set period [expr {1 / 28e9}]

# the model bench's clock source: 0 until 55 ps, then +-0.4 V with 10 ps
# edges, first edge falling at 60 ps
proc clock_source {time} {
    global period
    if {$time < 55e-12} {
        return 0.0
    }
    set phase [expr {fmod($time - 55e-12, $period)}]
    set value [expr {$phase < 10e-12 ? 0.4 - 0.08e12 * $phase : ($phase < $period / 2 ? -0.4 : ($phase < $period / 2 + 10e-12 ? -0.4 + 0.08e12 * ($phase - $period / 2) : 0.4))}]
    if {$time < 65e-12} {
        set value [expr {$value * ($time - 55e-12) / 10e-12}]
    }
    return $value
}

# core node between low and high: towards high (path a) a rise delay after
# each rising clock crossing and towards low a fall delay after each
# falling one, with straight moves of the given 0 to 100 % time
proc core_node {time rise fall move low high} {
    global period
    set level $low
    for {set edge 0} {$edge < 20} {incr edge} {
        set up [expr {60e-12 + $period / 2 + $edge * $period + $rise}]
        set down [expr {60e-12 + ($edge + 1) * $period + $fall}]
        foreach at [list $up $down] target [list $high $low] from [list $low $high] {
            if {$time >= $at + $move / 2} {
                set level $target
            } elseif {$time > $at - $move / 2} {
                set level [expr {$from + ($target - $from) * ($time - $at + $move / 2) / $move}]
            }
        }
    }
    return $level
}

proc waves {rise fall move} {
    set clock {}
    set core {}
    for {set index 0} {$index <= 4200} {incr index} {
        set time [expr {$index * 0.1e-12}]
        lappend clock [list $time [clock_source $time]]
        lappend core [list $time [core_node $time $rise $fall $move -0.1 0.12]]
    }
    return [list $clock $core]
}

test selection-1 {delay and skew of known moves} -body {
    lassign [waves 19.4e-12 20.2e-12 8e-12] clock core
    lassign [blocks::selection $clock $core 150e-12 415e-12] delay skew
    list [near $delay 19.8e-12 0.05e-12] [near $skew 0.8e-12 0.05e-12]
} -result {1 1}

test selection-2 {a later rise gives a negative skew} -body {
    lassign [waves 20.2e-12 19.4e-12 8e-12] clock core
    lassign [blocks::selection $clock $core 150e-12 415e-12] delay skew
    list [near $delay 19.8e-12 0.05e-12] [near $skew -0.8e-12 0.05e-12]
} -result {1 1}

test selection-3 {a delay beyond half a period is paired with its own edge} -body {
    lassign [waves 27e-12 27e-12 6e-12] clock core
    lassign [blocks::selection $clock $core 150e-12 415e-12] delay skew
    list [near $delay 27e-12 0.05e-12] [near $skew 0 0.05e-12]
} -result {1 1}

test selection-4 {a core node that never moves fails} -body {
    lassign [waves 20e-12 20e-12 8e-12] clock
    blocks::selection $clock [lmap point $clock {list [lindex $point 0] 0.1}] 150e-12 415e-12
} -returnCodes error -match glob -result {*does not alternate*}

# both-high and both-low runs with a relative bump at each move of the
# selection run
proc glitch_runs {towardsA towardsB width delay} {
    set moves {}
    lassign [waves 20e-12 20e-12 8e-12] clock core
    foreach move [wave::crossings $core 0.01 0 420e-12] {
        lappend moves $move
    }
    set high {}
    set low {}
    for {set index 0} {$index <= 4200} {incr index} {
        set time [expr {$index * 0.1e-12}]
        set bump 0.0
        foreach move $moves {
            lassign $move at kind
            set size [expr {$kind eq "rise" ? $towardsA : $towardsB}]
            set bump [expr {$bump + $size * exp(-((($time - $at - $delay) / $width) ** 2))}]
        }
        lappend high [list $time [expr {0.11 * (1 + $bump) + 0.002}]]
        lappend low [list $time [expr {-0.11 * (1 + $bump) + 0.002}]]
    }
    return [list $high $low $moves]
}

test glitch-1 {peaks, width and delay of known bumps} -body {
    lassign [glitch_runs 0.12 0.08 3e-12 1.5e-12] high low moves
    lassign [blocks::glitch $high $low $moves 150e-12 415e-12 0.11] towardsA towardsB width delay
    list [near $towardsA 12 0.05] [near $towardsB 8 0.05] [near $width 3e-12 0.05e-12] [near $delay 1.5e-12 0.1e-12]
} -result {1 1 1 1}

test glitch-2 {the larger bump towards b is kept as b's} -body {
    lassign [glitch_runs 0.05 0.15 3e-12 1.5e-12] high low moves
    lassign [blocks::glitch $high $low $moves 150e-12 415e-12 0.11] towardsA towardsB
    list [near $towardsA 5 0.05] [near $towardsB 15 0.05]
} -result {1 1}

test glitch-3 {a dip is negative} -body {
    lassign [glitch_runs -0.1 -0.1 3e-12 0] high low moves
    lassign [blocks::glitch $high $low $moves 150e-12 415e-12 0.11] towardsA towardsB
    list [near $towardsA -10 0.05] [near $towardsB -10 0.05]
} -result {1 1}

# core moves shaped as the model's selector: each edge a tanh of the given
# 10 to 90 % time through the given section, centred so that it crosses
# half-way at the clock's edge plus 20 ps
proc shaped_core {edge pole q} {
    global period
    lassign [blocks::selector_step $edge $pole $q] values crossing
    set points {}
    for {set index 0} {$index <= 4200} {incr index} {
        set time [expr {$index * 0.1e-12}]
        set level 0.0
        for {set edgeIndex 0} {$edgeIndex < 20} {incr edgeIndex} {
            foreach at [list [expr {60e-12 + $period / 2 + $edgeIndex * $period}] [expr {60e-12 + ($edgeIndex + 1) * $period}]] \
                    sign {1 -1} {
                set offset [expr {$time - ($at + 20e-12) + $crossing + 30e-12}]
                set position [expr {int(floor($offset / 0.05e-12))}]
                if {$position >= [llength $values] - 1} {
                    set step [lindex $values end]
                } elseif {$position < 0} {
                    set step 0.0
                } else {
                    set step [lindex $values $position]
                }
                set level [expr {$level + $sign * $step}]
            }
        }
        lappend points [list $time [expr {-0.1 + 0.2 * $level}]]
    }
    return $points
}

test edge-1 {a known selector shape is found again} -body {
    lassign [waves 20e-12 20e-12 8e-12] clock
    set core [shaped_core 4.5e-12 95e9 0.55]
    lassign [blocks::selection $clock $core 150e-12 415e-12] delay skew moves
    lassign [blocks::edge_shape $core $moves -0.1 0.1] edge pole q shift
    list [near $edge 4.5e-12 0.2e-12] [near $pole 95e9 5e9] [near $q 0.55 0.03] [near $delay 20e-12 0.05e-12]
} -result {1 1 1 1}

test edge-2 {a slower edge through a slower section} -body {
    lassign [waves 20e-12 20e-12 8e-12] clock
    set core [shaped_core 7e-12 60e9 0.55]
    lassign [blocks::selection $clock $core 150e-12 415e-12] delay skew moves
    lassign [blocks::edge_shape $core $moves -0.1 0.1] edge pole q
    list [near $edge 7e-12 0.3e-12] [near $pole 60e9 3e9]
} -result {1 1}

test edge-3 {the step's half-way crossing follows the section's delay} -body {
    lassign [blocks::selector_step 4e-12 1e12 0.5] - fast
    lassign [blocks::selector_step 40e-12 50e9 0.5] - slow
    # a critically damped section delays a slow ramp by 2 / w0
    list [near $fast [expr {2 / (2 * acos(-1) * 1e12)}] 0.05e-12] [near $slow [expr {2 / (2 * acos(-1) * 50e9)}] 0.3e-12]
} -result {1 1}

test second-order-1 {a step through one resonant section overshoots by its known amount} -body {
    set inputs [concat [lrepeat 10 0.0] [lrepeat 4000 1.0]]
    set response [blocks::second_order_response $inputs 0.05e-12 100e9 1.0 0]
    # q 1: overshoot exp(-pi / sqrt(4 q^2 - 1))
    near [tcl::mathfunc::max {*}$response] [expr {1 + exp(-acos(-1) / sqrt(3))}] 0.002
} -result 1

test tail-1 {share of a step and time constant} -body {
    set points {}
    for {set index 0} {$index <= 4000} {incr index} {
        set time [expr {$index * 10e-12}]
        if {$time < 100e-12} {
            set value -0.3
        } else {
            set value [expr {0.3 + 0.6 * 0.033 * (1 - exp(-($time - 100e-12) / 12.8e-9))}]
        }
        lappend points [list $time $value]
    }
    lassign [blocks::tail $points 100e-12 0.5e-9 40e-9] share tau
    list [near $share 3.3 0.01] [near $tau 12.8e-9 0.01e-9]
} -result {1 1}

test response-1 {the columns of an ac file} -body {
    set lines {}
    foreach f {1e8 1e9 1e10} {
        lappend lines [join [list $f 0.1 $f 0.2 $f 3.0 $f -0.1 $f 0.5 $f 0.0] " "]
    }
    set path [scratch ac_test [join $lines \n]]
    list [lindex [blocks::response $path core] 1] [lindex [blocks::response $path driver] 2] \
        [near [blocks::magnitude [blocks::response $path ratio] 1e9] 0.5 1e-12]
} -result {{1e9 0.1 0.2} {1e10 3.0 -0.1} 1}

test response-2 {a garbled ac file fails} -body {
    blocks::response [scratch ac_bad "1e8 0.1 1e8\n1e9 x"] core
} -returnCodes error -match glob -result {*no numbers*}

test response-3 {a missing ac file fails} -body {
    blocks::response /nonexistent/ac_a core
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
