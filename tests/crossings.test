source [file join [file dirname [info script]] common.tcl]
source [file join $root tools crossings.tcl]

test config-1 {every crossing as a corner that reads back whole} -body {
    set path [file join [temporaryDirectory] crossings lenmux.toml]
    crossings::config $path
    set corners [corner::read $path]
    list [llength $corners] [lindex $corners 0] [lindex $corners 4]
} -cleanup {
    file delete -force [file join [temporaryDirectory] crossings]
} -result {6 {name slow_high_cold process ss vdd 3.465 temp -5 res wcs cap wcs hbt wcs} {name typ_rc_wcs_hbt_bcs process tt vdd 3.3 temp 27 res wcs cap wcs hbt bcs}}

test config-2 {the project's configuration is included} -body {
    set path [file join [temporaryDirectory] crossings lenmux.toml]
    crossings::config $path
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regexp -line {^include = \["signoff/lenmux.toml"\]$} $text
} -cleanup {
    file delete -force [file join [temporaryDirectory] crossings]
} -result 1

test command-1 {a trim runs signoff's smallest mismatch run, other benches none} -body {
    list [lrange [crossings::command x.toml fast_low_hot trim] end-1 end] \
        [lsearch [crossings::command x.toml fast_low_hot ac] --samples]
} -result {{--samples 2} -1}

test sample-1 {a missing sample log fails} -body {
    crossings::sample_log nocorner
} -returnCodes error -match glob -result {*no log of the first trim sample*}

cleanupTests
