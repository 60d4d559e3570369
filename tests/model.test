source [file join [file dirname [info script]] common.tcl]
source [file join $root tools model.tcl]

set cases [file join $root tests cases]
set idealPath [file join $cases model_ideal.txt]
set ideal [model::read_params $idealPath]
set typical [model::read_params [file join $cases model_typical.txt]]
set pam4Pattern [file join $cases pam4_28g.txt]
set period [expr {1 / 28e9}]
set scratch [makeDirectory model_scratch]
set runs 0

# a parameter file from a base set with some values changed
proc variant {base changes} {
    set path [file join $::scratch params_[incr ::runs].txt]
    model::write_params $path [dict merge $base $changes]
    return $path
}

proc simulate {params pattern {skew 0}} {
    model::simulate $params $pattern [file join $::scratch run_[incr ::runs]] $skew
}

# samples of path a (even) or path b (odd)
proc path_samples {result path} {
    set samples [dict get $result samples]
    set picked {}
    for {set index [expr {$path eq "a" ? 0 : 1}]} {$index < [llength $samples]} {incr index 2} {
        lappend picked [lindex $samples $index]
    }
    return $picked
}

proc path_levels {result path} {
    set picked [path_samples $result $path]
    pam4::levels [lmap sample $picked {lindex $sample 1}] [lmap sample $picked {lindex $sample 2}]
}

proc path_values {result path} {
    lmap sample [path_samples $result $path] {lindex $sample 1}
}

proc all_near {values expected tolerance} {
    foreach value $values want $expected {
        if {![near $value $want $tolerance]} {
            return "$value is not $want"
        }
    }
    return ok
}

# output levels of the linear model for one path gain
proc linear_levels {pathGain} {
    lmap level {-1 -1/3. 1/3. 1} {expr "0.5 * $pathGain * 3.3 * 0.4 * $level"}
}

# a garbled copy of a text file
proc garbled {path map name} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    makeFile [string map $map $text] $name $::scratch
}

test model-levels-1 {levels of each path are the gain product times the source levels} -body {
    set result [simulate [variant $ideal {}] $pam4Pattern]
    list [all_near [path_levels $result a] [linear_levels 0.51] 1e-6] \
        [all_near [path_levels $result b] [linear_levels 0.4] 1e-6]
} -result {ok ok}

test model-levels-2 {samples alternate a and b in the pattern's order} -body {
    set result [simulate [variant $ideal {}] $pam4Pattern]
    set symbols [lmap sample [dict get $result samples] {lindex $sample 2}]
    set times [lmap sample [dict get $result samples] {lindex $sample 0}]
    list [expr {$symbols eq [pam4::interleave [pam4::read_pattern $pam4Pattern]]}] \
        [near [lindex $times 0] [dict get $result first_sample_s] 1e-18] \
        [near [expr {[lindex $times end] - [lindex $times 0]}] [expr {95 * $period / 2}] 1e-18]
} -result {1 1 1}

test model-levels-3 {compression lowers the outer levels by the cubic} -body {
    set changes {path_a_compression_per_v2 2.0 driver_compression_per_v2 1.5}
    set result [simulate [variant $ideal $changes] $pam4Pattern]
    set expectedA {}
    set expectedB {}
    foreach level {-1 -1/3. 1/3. 1} {
        set pin [expr "0.5 * 0.4 * $level"]
        set coreA [expr {0.51 * ($pin - 2.0 * $pin ** 3)}]
        set coreB [expr {0.4 * $pin}]
        lappend expectedA [expr {3.3 * ($coreA - 1.5 * $coreA ** 3)}]
        lappend expectedB [expr {3.3 * ($coreB - 1.5 * $coreB ** 3)}]
    }
    list [all_near [path_levels $result a] $expectedA 1e-6] [all_near [path_levels $result b] $expectedB 1e-6]
} -result {ok ok}

test model-offset-1 {an offset on path a moves only the a samples, by offset times driver gain} -body {
    set plain [simulate [variant $ideal {}] $pam4Pattern]
    set moved [simulate [variant $ideal {path_a_offset_mv 10}] $pam4Pattern]
    set shifts {}
    foreach path {a b} {
        lappend shifts [lsort -unique [lmap before [path_values $plain $path] after [path_values $moved $path] {
            expr {round(($after - $before) * 1e6)}
        }]]
    }
    set shifts
} -result {33000 0}

test model-gain-1 {gain of each path without poles, zeros or compression} -body {
    lassign [model::gain [variant $ideal {}]] gainA gainB
    list [near $gainA [expr {20 * log10(0.51 * 3.3)}] 0.05] [near $gainB [expr {20 * log10(0.4 * 3.3)}] 0.05]
} -result {1 1}

test model-gain-2 {a driver pole at 1 GHz takes 3 dB from both paths} -body {
    lassign [model::gain [variant $ideal {driver_pole_ghz 1 driver_q 0.70710678}]] gainA gainB
    list [near $gainA [expr {20 * log10(0.51 * 3.3) - 10 * log10(2)}] 0.01] \
        [near $gainB [expr {20 * log10(0.4 * 3.3) - 10 * log10(2)}] 0.01]
} -result {1 1}

test model-gain-3 {real poles on path a, a complex pair and a zero on path b} -body {
    set changes {path_a_pole_ghz 5 path_a_q 0.3 path_b_pole_ghz 5 path_b_q 2 path_b_zero_ghz 2}
    lassign [model::gain [variant $ideal $changes]] gainA gainB
    set x 0.2
    set lossA [expr {10 * log10((1 - $x ** 2) ** 2 + ($x / 0.3) ** 2)}]
    set lossB [expr {10 * log10((1 - $x ** 2) ** 2 + ($x / 2) ** 2) - 10 * log10(1 + 0.5 ** 2)}]
    list [near $gainA [expr {20 * log10(0.51 * 3.3) - $lossA}] 0.01] \
        [near $gainB [expr {20 * log10(0.4 * 3.3) - $lossB}] 0.01]
} -result {1 1}

# Both paths step from their mean, 0, to -1 at the first symbol. The step
# shows at the output when the first a window opens, a quarter period before
# the first sample, and the level holds for more than 10 time constants.
test model-tail-1 {the thermal tail reaches 1 - exp(-1) of its share after its time constant} -body {
    set tau 0.5e-9
    set symbols "[string repeat {0 } 150][string repeat {3 } 150]"
    set pattern [makeFile "rate 28e9\na $symbols\nb $symbols" step.txt $scratch]
    set changes [list path_b_gain_v_per_v 0.51 thermal_tail_pct 10 thermal_tau_ns [expr {$tau * 1e9}]]
    set result [simulate [variant $ideal $changes] $pattern]
    set start [expr {[dict get $result first_sample_s] - $period / 4}]
    set step [lindex [linear_levels 0.51] 0]
    set times [list [expr {$start - 5e-12}] [expr {$start + $tau}] [expr {$start + 10 * $tau}]]
    lassign [wave::sample [wave::read [dict get $result wave]] $times] before one ten
    list [near $before 0 1e-9] [near [expr {$one / $step}] [expr {1 + 0.1 * (1 - exp(-1))}] 2e-4] \
        [near [expr {$ten / $step}] [expr {1 + 0.1 * (1 - exp(-10))}] 2e-4]
} -result {1 1 1}

test model-tail-2 {the model starts in its steady state, tail included} -body {
    set changes {path_b_gain_v_per_v 0.51 thermal_tail_pct 3.3}
    set result [simulate [variant $ideal $changes] [file join $cases model_same.txt]]
    set level [expr {[lindex [linear_levels 0.51] 3] * 1.033}]
    set wave [wave::read [dict get $result wave]]
    list [near [lindex $wave 0 1] $level 1e-9] [near [lindex $wave 50 1] $level 1e-9] \
        [all_near [lmap sample [dict get $result samples] {lindex $sample 1}] \
            [lrepeat 64 $level] 1e-6]
} -result {1 1 ok}

test model-delay-1 {data and clock delays of the linear model} -body {
    set result [simulate [variant $ideal {}] $pam4Pattern]
    list [near [dict get $result data_delay_ps] 9 0.1] [near [dict get $result clock_delay_ps] 26 0.1]
} -result {1 1}

test model-delay-2 {data delay grows by exactly the added delay of path a, not of path b} -body {
    set plain [simulate [variant $typical {}] $pam4Pattern]
    set longA [simulate [variant $typical {path_a_delay_ps 8.3}] $pam4Pattern]
    set longB [simulate [variant $typical {path_b_delay_ps 8.3}] $pam4Pattern]
    set base [dict get $plain data_delay_ps]
    list [near [expr {[dict get $longA data_delay_ps] - $base}] 3.3 1e-3] \
        [near [dict get $longB data_delay_ps] $base 1e-9]
} -result {1 1}

test model-delay-3 {clock delay grows by the added clock and driver delays, data delay by the driver's} -body {
    set plain [simulate [variant $typical {}] $pam4Pattern]
    set later [simulate [variant $typical {clock_delay_ps 25 driver_delay_ps 5.5}] $pam4Pattern]
    list [near [expr {[dict get $later clock_delay_ps] - [dict get $plain clock_delay_ps]}] 4.5 1e-3] \
        [near [expr {[dict get $later data_delay_ps] - [dict get $plain data_delay_ps]}] 1.5 1e-3]
} -result {1 1}

# The ideal set, because with the typical driver pole and selector edge the
# shorter window's edge is not quite settled and moves the crossing by 0.02 ps.
test model-skew-1 {a positive select skew moves the edge towards a earlier, a negative one later} -body {
    set plain [simulate [variant $ideal {}] $pam4Pattern]
    set early [simulate [variant $ideal {select_skew_ps 4}] $pam4Pattern]
    set late [simulate [variant $ideal {select_skew_ps -4}] $pam4Pattern]
    set base [dict get $plain clock_delay_ps]
    list [near [expr {[dict get $early clock_delay_ps] - $base}] -2 1e-3] \
        [near [expr {[dict get $late clock_delay_ps] - $base}] 2 1e-3]
} -result {1 1}

# mean time per period that the output spends above zero, with a high and b low
proc a_window {result} {
    set wave [wave::read [dict get $result wave]]
    set first [dict get $result first_sample_s]
    set rises {}
    set falls {}
    foreach point [lrange $wave 0 end-1] next [lrange $wave 1 end] {
        lassign $point time value
        lassign $next nextTime nextValue
        if {$time < $first || ($value < 0) == ($nextValue < 0)} continue
        set crossing [expr {$time + ($nextTime - $time) * $value / ($value - $nextValue)}]
        if {$value < 0} {
            lappend rises $crossing
        } elseif {[llength $rises] > 0} {
            lappend falls $crossing
        }
    }
    set sum 0.0
    foreach rise [lrange $rises 0 19] fall [lrange $falls 0 19] {
        set sum [expr {$sum + $fall - $rise}]
    }
    expr {$sum / 20}
}

test model-skew-2 {a positive select skew lengthens the a window, a negative one shortens it} -body {
    set pattern [file join $cases model_duty.txt]
    set windows {}
    foreach skew {4 0 -4} {
        set changes [list path_b_gain_v_per_v 0.51 select_edge_ps 8 select_skew_ps $skew]
        set window [a_window [simulate [variant $ideal $changes] $pattern]]
        lappend windows [near $window [expr {$period / 2 + $skew * 1e-12}] 0.05e-12]
    }
    set windows
} -result {1 1 1}

test model-skew-3 {the run's own skew moves the pattern, not the selection} -body {
    set params [variant $typical {}]
    set plain [simulate $params $pam4Pattern]
    set skewed [simulate $params $pam4Pattern 5]
    list [expr {[dict get $skewed clock_delay_ps] == [dict get $plain clock_delay_ps]}] \
        [expr {[dict get $skewed samples] ne [dict get $plain samples]}]
} -result {1 1}

# With the glitch delay at a quarter period, each sample sits on the peak of
# the glitch of the edge that opened its window, and one glitch width earlier
# it sits where the glitch has fallen to 1/e. Samples are interpolated
# between steps of 0.25 ps, which rounds the peak by up to 0.05 %.
test model-glitch-1 {each edge's glitch scales the level, a's and b's apart} -body {
    # b's last sample is left out, because path a has moved to its rest
    # level by then and the glitch follows both paths
    set level [lindex [linear_levels 0.51] 3]
    set checks {}
    foreach offset {0 3} factor {1 exp(-1)} {
        set changes [list path_b_gain_v_per_v 0.51 glitch_a_pct 17 glitch_b_pct 8 \
            glitch_delay_ps [expr {$period / 4 * 1e12 - $offset}]]
        set result [simulate [variant $ideal $changes] [file join $cases model_same.txt]]
        lappend checks [all_near [path_values $result a] [lrepeat 32 [expr "$level * (1 + 0.17 * $factor)"]] 2e-4] \
            [all_near [lrange [path_values $result b] 0 end-1] [lrepeat 31 [expr "$level * (1 + 0.08 * $factor)"]] 2e-4]
    }
    set checks
} -result {ok ok ok ok}

test model-glitch-2 {opposite levels on the two paths carry no glitch} -body {
    set with [simulate [variant $ideal {path_b_gain_v_per_v 0.51 glitch_a_pct 17 glitch_b_pct 8}] [file join $cases model_duty.txt]]
    set without [simulate [variant $ideal {path_b_gain_v_per_v 0.51}] [file join $cases model_duty.txt]]
    all_near [lrange [lmap s [dict get $with samples] {lindex $s 1}] 0 end-2] [lrange [lmap s [dict get $without samples] {lindex $s 1}] 0 end-2] 1e-9
} -result ok

test model-params-1 {a parameter file round trip keeps names and order} -body {
    set path [file join $scratch round_trip.txt]
    model::write_params $path $typical
    list [expr {[model::read_params $path] eq $typical}] [expr {[dict keys $typical] eq [model::names]}] \
        [llength [model::names]]
} -result {1 1 33}

test model-params-2 {writing with a name missing fails} -body {
    model::write_params [file join $scratch missing.txt] [dict remove $ideal path_b_q]
} -returnCodes error -match glob -result {*has no path_b_q}

test model-params-3 {writing with an extra name fails} -body {
    model::write_params [file join $scratch extra.txt] [dict merge $ideal {path_c_q 1}]
} -returnCodes error -match glob -result {*unknown parameter path_c_q}

foreach {name map tclMessage binaryMessage} {
    missing {"thermal_tau_ns = 12.8" ""} {*has no thermal_tau_ns} {*has no thermal_tau_ns*}
    unknown {"path_a_q = 0.6" "path_a_q = 0.6\npath_c_q = 0.6"} {*unknown parameter path_c_q}
        {*unknown parameter path_c_q*}
    repeated {"path_a_q = 0.6" "path_a_q = 0.6\npath_a_q = 0.7"} {*repeats path_a_q} {*repeats path_a_q*}
    text {"path_a_q = 0.6" "path_a_q = 0.6x"} {*path_a_q is not a number*} {*path_a_q is not a number*}
    empty {"path_a_q = 0.6" "path_a_q ="} {*not name = value*} {*path_a_q is not a number*}
} {
    set path [garbled $idealPath $map model_$name.txt]
    test model-params-read-$name "a $name parameter fails to read" -body {
        model::read_params $path
    } -returnCodes error -match glob -result $tclMessage
    test model-params-run-$name "a $name parameter stops the run" -body {
        model::gain $path
    } -returnCodes error -match glob -result $binaryMessage
}

foreach {name map message} {
    symbol {"a 0 0 2 3" "a 0 0 4 3"} {*holds symbol 4*}
    length {"a 0 0 2 3" "a 0 2 3"} {*unequal length*}
    unknown {"rate 28e9" "rate 28e9\nc 0 1"} {*line 3 is unknown: c*}
    rate {"rate 28e9" "rate fast"} {*holds no rate*}
    norate {"rate 28e9" ""} {*needs rate, a and b lines*}
    repeated {"rate 28e9" "rate 28e9\nrate 28e9"} {*repeats its rate line*}
} {
    set path [garbled $pam4Pattern $map model_pattern_$name.txt]
    test model-pattern-$name "a garbled pattern ($name) stops the run" -body {
        simulate $idealPath $path
    } -returnCodes error -match glob -result $message
}

test model-pattern-absent {a missing pattern stops the run} -body {
    simulate $idealPath [file join $scratch absent.txt]
} -returnCodes error -match glob -result {*cannot read pattern*}

test model-arguments-1 {a skew that is not a number stops the run} -body {
    simulate $idealPath $pam4Pattern 1ps
} -returnCodes error -match glob -result {*+skew_ps=1ps is not a number*}

test model-arguments-2 {an unknown plusarg stops the run} -body {
    exec [model::binary] +params=$idealPath +gain +gian
} -returnCodes error -match glob -result {*unknown or empty argument +gian*}

test model-arguments-3 {a run without parameters stops} -body {
    exec [model::binary] +pattern=$pam4Pattern
} -returnCodes error -match glob -result {*+params=FILE is required*}

test model-arguments-4 {a missing parameter file stops the run} -body {
    model::gain [file join $scratch absent.txt]
} -returnCodes error -match glob -result {*cannot read parameters*}

test model-binary-1 {a missing binary fails clearly} -setup {
    set saved $model::root
    set model::root $scratch
} -body {
    model::binary
} -cleanup {
    set model::root $saved
} -returnCodes error -match glob -result {*lenmux_tb is not built*}

cleanupTests
