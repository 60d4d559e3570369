source [file join [file dirname [info script]] common.tcl]

# a run folder as the dc deck leaves it: sweep, pins, sweep, output
proc dc_run {name transfer} {
    set directory [makeDirectory $name]
    foreach path {a b} {
        set channel [open [file join $directory dc_$path.txt] w]
        for {set index -100} {$index <= 100} {incr index} {
            set sweep [expr {$index * 0.01}]
            set pins [expr {$sweep / 2}]
            puts $channel "$sweep $pins $sweep [apply [list {x} $transfer] $pins]"
        }
        close $channel
    }
    return $directory
}

proc dc_post {directory} {
    set ::env(SIGNOFF_DIR) $directory
    exec [info nameofexecutable] [file join $::root tools dc_post.tcl] 2>@1
}

test dc-1 {a straight transfer deviates by nothing on both paths} -body {
    dc_post [dc_run straight {expr {1.5 * $x}}]
} -result "deviation_pct = 0.000\ndeviation_pct = 0.000"

# 1.209 % from an independent least-squares fit of the same 87 points
test dc-2 {a cubic compression, known answer} -body {
    set output [dc_post [dc_run cubic {expr {1.5 * $x - 2.0 * $x ** 3}}]]
    regexp {deviation_pct = ([0-9.]+)} $output -> deviation
    near $deviation 1.209 0.002
} -result 1

test dc-3 {an output that never spans 600 mVppd misses outright} -body {
    dc_post [dc_run clipped {expr {0.25 * tanh(8 * $x)}}]
} -match glob -result "path a spans only -249.8 to 249.8 mV\ndeviation_pct = 100\n*"

test dc-4 {a missing sweep file fails} -body {
    set directory [dc_run missing {expr {$x}}]
    file delete [file join $directory dc_b.txt]
    dc_post $directory
} -returnCodes error -match glob -result {*cannot read*dc_b.txt*}

cleanupTests
