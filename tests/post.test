source [file join [file dirname [info script]] common.tcl]

# a run folder as the pam4 deck leaves it: symbol centres every 10 ps from
# 100 ps, levels at -300, -100, 100 and 300 mV with a ramp between symbols, a
# post-cursor per level step of the previous symbol, and after the symbols a
# static output at -300 mV that carries a glitch of 20 mVpp every 20 ps
proc pam4_run {name symbols {levels {-0.3 -0.1 0.1 0.3}} {postcursor 0}} {
    set directory [makeDirectory $name]
    set channel [open [file join $directory run.log] w]
    puts $channel "pam4_first_sample_s = 1e-10\npam4_sample_step_s = 1e-11\nvce_max_v = 1.2"
    puts $channel "pam4_glitch_from_s = 3.65e-10\npam4_glitch_to_s = 4.05e-10"
    close $channel
    set channel [open [file join $directory pam4_wave.txt] w]
    puts $channel " 0.0 [lindex $levels [lindex $symbols 0]]"
    set index 0
    set previous 0
    foreach symbol $symbols {
        set centre [expr {100e-12 + $index * 10e-12}]
        set level [expr {[lindex $levels $symbol] + $postcursor * $previous}]
        puts $channel " [expr {$centre - 3e-12}] $level"
        puts $channel " [expr {$centre + 3e-12}] $level"
        set previous $symbol
        incr index
    }
    for {set time 310e-12} {$time < 450e-12} {set time [expr {$time + 20e-12}]} {
        puts $channel " $time -0.3\n [expr {$time + 5e-12}] -0.29\n [expr {$time + 10e-12}] -0.3\n [expr {$time + 15e-12}] -0.31"
    }
    puts $channel " 1e-9 -0.3"
    close $channel
    return $directory
}

proc figure {output name} {
    if {![regexp "$name = (\\S+)" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

proc post {directory pattern} {
    set env(SIGNOFF_DIR) $directory
    set ::env(SIGNOFF_DIR) $directory
    exec [info nameofexecutable] [file join $::root tools pam4_post.tcl] $pattern 2>@1
}

set pattern [scratch pattern.txt "# test\nrate 28e9\na 0 1 2 3 3 2 0 1 3 2\nb 3 2 1 0 1 0 2 3 1 0\n"]
set clean {0 3 1 2 2 1 3 0 3 1 2 0 0 2 1 3 3 1 2 0}

test post-1 {equal spacing reads RLM 1, the whole eyes and no error} -body {
    set output [post [pam4_run clean $clean] $pattern]
    list [figure $output rlm] [figure $output level_0_mv] [figure $output level_3_mv] \
        [figure $output inner_eye_mv] [expr {abs([figure $output postcursor_mv]) < 0.01}] \
        [figure $output symbol_errors]
} -result {1.0000 -300.00 300.00 200.00 1 0}

test post-2 {a compressed top level lowers RLM} -body {
    set output [post [pam4_run compressed $clean {-0.3 -0.1 0.1 0.25}] $pattern]
    near [figure $output rlm] [expr {2 - 3 * (0.1 + 0.025) / (0.25 + 0.025)}] 1e-3
} -result 1

test post-3 {two swapped output symbols are two errors} -body {
    set output [post [pam4_run swapped [lreplace $clean 8 9 1 3]] $pattern]
    figure $output symbol_errors
} -result 2

test post-6 {an overshoot of 8 mV a level step} -body {
    set output [post [pam4_run overshoot $clean {-0.3 -0.1 0.1 0.3} -0.008] $pattern]
    near [figure $output postcursor_mv] -8.0 0.01
} -result 1

test post-7 {the glitch is the peak-to-peak in its window} -body {
    figure [post [pam4_run glitch $clean] $pattern] glitch_mv
} -result 20.00

test post-4 {a run folder with no log fails} -body {
    set directory [pam4_run nolog $clean]
    file delete [file join $directory run.log]
    post $directory $pattern
} -returnCodes error -match glob -result {*cannot read*run.log*}

test post-5 {a log without the sample times fails} -body {
    set directory [pam4_run notimes $clean]
    set channel [open [file join $directory run.log] w]
    puts $channel "power_mw = 400"
    close $channel
    post $directory $pattern
} -returnCodes error -match glob -result {*printed no pam4_first_sample_s*}

test post-8 {a log without the glitch window fails} -body {
    set directory [pam4_run noglitch $clean]
    set channel [open [file join $directory run.log] w]
    puts $channel "pam4_first_sample_s = 1e-10\npam4_sample_step_s = 1e-11"
    close $channel
    post $directory $pattern
} -returnCodes error -match glob -result {*printed no pam4_glitch_from_s*}

cleanupTests
