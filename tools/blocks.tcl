namespace eval blocks {
    variable period [expr {1 / 28e9}]
}

# One response of an ac file as {frequency re im} points. The file holds
# core, driver and ratio, each as real and imaginary vectors, and wrdata
# writes the frequency before each vector.
proc blocks::response {path name} {
    set column [dict get {core 1 driver 5 ratio 9} $name]
    set real [wave::read $path [list 0 $column]]
    set imaginary [wave::read $path [list 0 [expr {$column + 2}]]]
    return [lmap re $real im $imaginary {list [lindex $re 0] [lindex $re 1] [lindex $im 1]}]
}

# Magnitude of a response at one frequency, interpolated in log frequency.
proc blocks::magnitude {points frequency} {
    set previous {}
    foreach point $points {
        lassign $point f re im
        set value [expr {hypot($re, $im)}]
        if {$previous ne {} && $f >= $frequency} {
            lassign $previous f0 v0
            set share [expr {log($frequency / $f0) / log($f / $f0)}]
            return [expr {$v0 + $share * ($value - $v0)}]
        }
        set previous [list $f $value]
    }
    error "blocks: the response does not reach $frequency Hz"
}

# A response as the model's form: two poles, with a zero where it fits
# better. Returns the fit of fit::rational.
proc blocks::second_order {points} {
    set best {}
    foreach numerator {0 1} {
        if {[catch {fit::rational $points $numerator 2 1e9 100e9} result]} continue
        if {$best eq {} || [dict get $result error] < [dict get $best error]} {
            set best $result
        }
    }
    if {$best eq {}} {
        error "blocks: no stable second-order fit of the response"
    }
    return $best
}

# Selection timing from the run with opposite inputs: the clock source and
# the core node as {time value} points. Each core crossing is paired with the
# latest source crossing of the same direction that leads it by at least
# least seconds. Returns the delay from the clock to the core node's
# crossing, the skew (how much longer path a's window is than half a
# period), and the crossing times of the core node as {time rise|fall}
# pairs.
proc blocks::selection {clock core from to {least 5e-12}} {
    set sources [wave::crossings $clock 0.0 0.0 $to]
    lassign [wave::plateaus $core $from $to] low high
    set moves [wave::crossings $core [expr {($low + $high) / 2.0}] $from $to]
    if {[llength $moves] < 4} {
        error "blocks: the core node does not alternate between $from and $to"
    }
    set delays [dict create rise {} fall {}]
    foreach move $moves {
        lassign $move time kind
        set paired {}
        foreach source $sources {
            if {[lindex $source 1] eq $kind && [lindex $source 0] <= $time - $least} {
                set paired [lindex $source 0]
            }
        }
        if {$paired eq {}} {
            error "blocks: no clock edge leads the core's $kind at $time"
        }
        dict lappend delays $kind [expr {$time - $paired}]
    }
    set rise [blocks::mean [dict get $delays rise]]
    set fall [blocks::mean [dict get $delays fall]]
    return [list [expr {($rise + $fall) / 2}] [expr {$fall - $rise}] $moves]
}

# Step response of the model's selector, a tanh edge with the given 10 to
# 90 % time through a second-order section (natural frequency pole in Hz,
# quality q), as values every 0.05 ps from 30 ps before the tanh's centre.
# Returns the values and the time at which they first cross one half.
proc blocks::selector_step {edge pole q} {
    set step 0.05e-12
    set tau [expr {$edge / log(9.0)}]
    set values {}
    set crossing {}
    set inputs {}
    for {set index 0} {$index <= 1200} {incr index} {
        lappend inputs [expr {0.5 + 0.5 * tanh((-30e-12 + $index * $step) / $tau)}]
    }
    foreach value [blocks::second_order_response $inputs $step $pole $q 0] {
        lappend values $value
        if {$crossing eq {} && $value >= 0.5} {
            set previous [lindex $values end-1]
            set crossing [expr {-30e-12 + ([llength $values] - 2 + (0.5 - $previous) / ($value - $previous)) * $step}]
        }
    }
    if {$crossing eq {}} {
        error "blocks: the selector's step never reaches one half"
    }
    return [list $values $crossing]
}

# (1 + s/wz) / (1 + s/(q w0) + s^2/w0^2) applied to inputs every step
# seconds, starting at rest at the first input, by the midpoint rule; zero
# is in Hz, 0 for none.
proc blocks::second_order_response {inputs step pole q zero} {
    set w [expr {2 * acos(-1) * $pole}]
    set lead [expr {$zero > 0 ? $pole / $zero : 0.0}]
    set position [lindex $inputs 0]
    set rate 0.0
    set result {}
    foreach input $inputs {
        set halfPosition [expr {$position + 0.5 * $step * $w * $rate}]
        set halfRate [expr {$rate + 0.5 * $step * $w * ($input - $position - $rate / $q)}]
        set position [expr {$position + $step * $w * $halfRate}]
        set rate [expr {$rate + $step * $w * ($input - $halfPosition - $halfRate / $q)}]
        lappend result [expr {$position + $lead * $rate}]
    }
    return $result
}

# Squared distance of the selector's step from the normalised moves, for
# the logarithms of edge, pole and q.
proc blocks::edge_error {samples logs} {
    lassign [lmap x $logs {expr {exp($x)}}] edge pole q
    if {$edge < 0.5e-12 || $edge > 20e-12 || $pole < 10e9 || $pole > 1e12 || $q < 0.2 || $q > 3} {
        return Inf
    }
    lassign [blocks::selector_step $edge $pole $q] values crossing
    set sum 0.0
    foreach sample $samples {
        lassign $sample offset share
        set index [expr {int(round(($offset + $crossing + 30e-12) / 0.05e-12))}]
        set sum [expr {$sum + ([lindex $values $index] - $share) ** 2}]
    }
    return $sum
}

# The selector's edge time, its section's natural frequency and quality,
# and the delay of its half-way crossing after the tanh's centre, fitted to
# the core node's moves between low and high: each move normalised to 0 to
# 1 and aligned on its crossing, from 8 ps before to 11 ps after it.
proc blocks::edge_shape {core moves low high} {
    set samples {}
    foreach move $moves {
        lassign $move centre kind
        set from [expr {$centre - 8e-12}]
        set to [expr {$centre + 11e-12}]
        if {$from < [lindex $core 0 0] || $to > [lindex $core end 0]} continue
        for {set offset -8} {$offset <= 11} {incr offset} {
            set time [expr {$centre + $offset * 1e-12}]
            set value [lindex [wave::sample $core [list $time]] 0]
            set share [expr {($value - $low) / ($high - $low)}]
            lappend samples [list [expr {$offset * 1e-12}] [expr {$kind eq "rise" ? $share : 1 - $share}]]
        }
    }
    if {[llength $samples] < 20} {
        error "blocks: no whole move of the core node for the selector's edge"
    }
    set start [lmap value {4e-12 80e9 0.6} {expr {log($value)}}]
    lassign [fit::nelder_mead [list blocks::edge_error $samples] $start {0.4 0.4 0.4} 200] logs
    set best [lmap x $logs {expr {exp($x)}}]
    lassign [blocks::selector_step {*}$best] - crossing
    return [list {*}$best $crossing]
}

proc blocks::mean {values} {
    if {[llength $values] == 0} {
        error "blocks: mean of nothing"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# The glitch at the selector's edges, from runs with both inputs high and
# both low: the signal is half their difference, and it is fitted as the
# static level times one plus a Gaussian at each edge of the run with
# opposite inputs (moves), towardsA for edges towards a and towardsB for
# edges towards b, each delay after its edge and of one width. Returns
# towardsA and towardsB (per cent), the width and the delay.
proc blocks::glitch {high low moves from to level} {
    set times {}
    for {set time $from} {$time <= $to} {set time [expr {$time + 0.5e-12}]} {
        lappend times $time
    }
    set signal [lmap h [wave::sample $high $times] l [wave::sample $low $times] {expr {($h - $l) / 2.0}}]
    if {$level == 0} {
        error "blocks: no static level for the glitch"
    }
    set shares [lmap value $signal {expr {$value / $level - 1}}]
    if {[llength [lmap move $moves {expr {[lindex $move 0] >= $from && [lindex $move 0] <= $to ? 1 : [continue]}}]] < 2} {
        error "blocks: fewer than two selector edges between $from and $to"
    }
    set start [list 0.1 0.1 1.0 [expr {log(3.0)}]]
    lassign [fit::nelder_mead [list blocks::glitch_error $times $shares $moves] $start {0.05 0.05 1.0 0.3} 300] best
    lassign $best towardsA towardsB delay logWidth
    return [list [expr {100 * $towardsA}] [expr {100 * $towardsB}] [expr {1e-12 * exp($logWidth)}] [expr {1e-12 * $delay}]]
}

# Squared distance of the glitch's Gaussians (sizes, delay in ps, log of
# the width in ps) from the signal's shares of its static level.
proc blocks::glitch_error {times shares moves values} {
    lassign $values towardsA towardsB delay logWidth
    set width [expr {exp($logWidth)}]
    if {$width < 0.3 || $width > 30 || abs($delay) > 15} {
        return Inf
    }
    set sum 0.0
    foreach time $times share $shares {
        set bump 0.0
        foreach move $moves {
            lassign $move at kind
            set distance [expr {(($time - $at) * 1e12 - $delay) / $width}]
            if {abs($distance) < 5} {
                set bump [expr {$bump + ($kind eq "rise" ? $towardsA : $towardsB) * exp(-$distance * $distance)}]
            }
        }
        set sum [expr {$sum + ($share - $bump) ** 2}]
    }
    return $sum
}

# The self-heating tail of a step at start: its share of the step that the
# output makes within low seconds, in per cent, and its time constant.
proc blocks::tail {points start low high} {
    set before [lindex [wave::sample $points [list [expr {$start - 10e-12}]]] 0]
    lassign [fit::tail $points $start $low $high 0.5e-9 200e-9] final amount tau
    set fast [expr {$final - $amount - $before}]
    if {$fast == 0} {
        error "blocks: the step does not move the output"
    }
    return [list [expr {100 * $amount / $fast}] $tau]
}

# Every model parameter from the block runs in a folder.
proc blocks::parameters {folder} {
    foreach path {a b} {
        set response($path) [file join $folder ac_$path]
    }
    set ratios {}
    foreach path {a b} {
        lappend ratios [blocks::magnitude [blocks::response $response($path) ratio] 1e9]
    }
    set ratio [blocks::mean $ratios]
    set parameters [dict create input_ratio_v_per_v $ratio]

    set static {}

    # tail first, since the driver's offset is referred to its fast part
    lassign [blocks::tail [wave::read [file join $folder tran_step]] 100e-12 0.5e-9 40e-9] tail tau
    foreach path {a b} {
        set fit [blocks::second_order [blocks::response $response($path) core]]
        set transfer [wave::read [file join $folder dc_$path] {1 3}]
        set pins [lmap point $transfer {lindex $point 0}]
        set core [lmap point $transfer {lindex $point 1}]
        lassign [fit::cubic $pins $core -0.22 0.22] staticGain compression offset
        # the core's static levels at full scale, for the selection and glitch runs
        set full [expr {0.4 * $ratio}]
        lappend static [expr {$staticGain * ($full - $compression * $full ** 3)}]
        # and the model's own levels of the core there, to which its selector moves
        set gain [expr {[dict get $fit gain] / $ratio}]
        set level($path,high) [expr {$offset + $gain * ($full - $compression * $full ** 3)}]
        set level($path,low) [expr {$offset - $gain * ($full - $compression * $full ** 3)}]
        dict set parameters path_${path}_gain_v_per_v [expr {[dict get $fit gain] / $ratio}]
        dict set parameters path_${path}_compression_per_v2 $compression
        dict set parameters path_${path}_offset_mv [expr {1000 * $offset}]
        dict set parameters path_${path}_delay_ps [expr {1e12 * [dict get $fit delay]}]
        dict set parameters path_${path}_pole_ghz [expr {1e-9 * [dict get $fit pole]}]
        dict set parameters path_${path}_q [dict get $fit q]
        dict set parameters path_${path}_zero_ghz [expr {1e-9 * [dict get $fit zero]}]
        set transfer [wave::read [file join $folder dc_$path] {3 5}]
        set range [expr {0.22 * abs([dict get $fit gain] / $ratio)}]
        set span($path) [list [lmap point $transfer {lindex $point 0}] [lmap point $transfer {lindex $point 1}] $range]
    }

    # the driver from path a's runs
    set fit [blocks::second_order [blocks::response $response(a) driver]]
    lassign $span(a) core output range
    lassign [fit::cubic $core $output [expr {-$range}] $range] - compression offset
    dict set parameters driver_gain_v_per_v [dict get $fit gain]
    dict set parameters driver_compression_per_v2 $compression
    dict set parameters driver_offset_mv [expr {1000 * $offset / (1 + $tail / 100)}]
    dict set parameters driver_delay_ps [expr {1e12 * [dict get $fit delay]}]
    dict set parameters driver_pole_ghz [expr {1e-9 * [dict get $fit pole]}]
    dict set parameters driver_q [dict get $fit q]
    dict set parameters driver_zero_ghz [expr {1e-9 * [dict get $fit zero]}]

    # selection and glitch from the transients with the clock running
    set clock [wave::read [file join $folder tran_select] {0 1}]
    set core [wave::read [file join $folder tran_select] {2 3}]
    lassign [blocks::selection $clock $core 150e-12 415e-12] delay skew moves
    # the moves are scaled to the model's levels, because where the core does
    # not settle within a window its levels between edges fall short of them
    lassign [blocks::edge_shape $core $moves $level(b,low) $level(a,high)] edge pole q shift
    dict set parameters clock_delay_ps [expr {1e12 * ($delay - $shift)}]
    dict set parameters select_skew_ps [expr {1e12 * $skew}]
    dict set parameters select_edge_ps [expr {1e12 * $edge}]
    dict set parameters select_pole_ghz [expr {1e-9 * $pole}]
    dict set parameters select_q $q
    lassign [blocks::glitch [wave::read [file join $folder tran_high]] \
        [wave::read [file join $folder tran_low]] $moves 150e-12 415e-12 [blocks::mean $static]] towardsA towardsB width delay
    dict set parameters glitch_a_pct $towardsA
    dict set parameters glitch_b_pct $towardsB
    dict set parameters glitch_width_ps [expr {1e12 * $width}]
    # timed from the core's crossing, which the model's section puts shift after the tanh's centre
    dict set parameters glitch_delay_ps [expr {1e12 * ($delay + $shift)}]

    dict set parameters thermal_tail_pct $tail
    dict set parameters thermal_tau_ns [expr {1e9 * $tau}]
    return $parameters
}
