source [file join [file dirname [info script]] common.tcl]

# a run folder as the pam4 deck leaves it: symbol centres every 10 ps from
# 100 ps, levels at -300, -100, 100 and 300 mV with a ramp between symbols
proc pam4_run {name symbols {levels {-0.3 -0.1 0.1 0.3}}} {
    set directory [makeDirectory $name]
    set channel [open [file join $directory run.log] w]
    puts $channel "pam4_first_sample_s = 1e-10\npam4_sample_step_s = 1e-11\nvce_max_v = 1.2"
    close $channel
    set channel [open [file join $directory pam4_wave.txt] w]
    puts $channel " 0.0 [lindex $levels [lindex $symbols 0]]"
    set index 0
    foreach symbol $symbols {
        set centre [expr {100e-12 + $index * 10e-12}]
        set level [lindex $levels $symbol]
        puts $channel " [expr {$centre - 3e-12}] $level"
        puts $channel " [expr {$centre + 3e-12}] $level"
        incr index
    }
    puts $channel " 1e-9 0.0"
    close $channel
    return $directory
}

proc post {directory pattern} {
    set env(SIGNOFF_DIR) $directory
    set ::env(SIGNOFF_DIR) $directory
    exec [info nameofexecutable] [file join $::root tools pam4_post.tcl] $pattern 2>@1
}

set pattern [scratch pattern.txt "# test\nrate 28e9\na 0 1 2 3 3\nb 3 2 1 0 1\n"]

test post-1 {equal spacing reads RLM 1 and no error} -body {
    post [pam4_run clean {0 3 1 2 2 1 3 0 3 1}] $pattern
} -result "rlm = 1.0000\nlevel_0_mv = -300.00\nlevel_1_mv = -100.00\nlevel_2_mv = 100.00\nlevel_3_mv = 300.00\nsymbol_errors = 0"

test post-2 {a compressed top level lowers RLM} -body {
    set output [post [pam4_run compressed {0 3 1 2 2 1 3 0 3 1} {-0.3 -0.1 0.1 0.25}] $pattern]
    regexp {rlm = ([0-9.]+)} $output -> rlm
    near $rlm [expr {2 - 3 * (0.1 + 0.025) / (0.25 + 0.025)}] 1e-3
} -result 1

test post-3 {two swapped output symbols are two errors} -body {
    set output [post [pam4_run swapped {0 3 1 2 2 1 3 0 1 3}] $pattern]
    regexp {symbol_errors = (\d+)} $output -> errors
    set errors
} -result 2

test post-4 {a run folder with no log fails} -body {
    set directory [pam4_run nolog {0 3 1 2 2 1 3 0 3 1}]
    file delete [file join $directory run.log]
    post $directory $pattern
} -returnCodes error -match glob -result {*cannot read*run.log*}

test post-5 {a log without the sample times fails} -body {
    set directory [pam4_run notimes {0 3 1 2 2 1 3 0 3 1}]
    set channel [open [file join $directory run.log] w]
    puts $channel "power_mw = 400"
    close $channel
    post $directory $pattern
} -returnCodes error -match glob -result {*printed no pam4_first_sample_s*}

cleanupTests
