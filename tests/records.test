source [file join [file dirname [info script]] common.tcl]
source [file join $root tools records.tcl]

test statistics-1 {mean and sample sigma} -body {
    lassign [records::statistics {1 2 3 4}] mean sigma
    list $mean [near $sigma 1.2909944 1e-6]
} -result {2.5 1}

test statistics-2 {one value fails} -body {
    records::statistics {1.0}
} -returnCodes error -match glob -result {*statistics of 1 values}

test erfc-1 {known values on both sides of zero} -body {
    list [near [records::erfc 1.0] 0.1572992 1e-6] [near [records::erfc -1.0] 1.8427008 1e-6] \
        [near [records::erfc 0.0] 1.0 1e-6]
} -result {1 1 1}

test normal-1 {the tail beyond 3.29 sigma, below and above the mean} -body {
    list [near [records::normal_below 0 1 -3.29] 5.01e-4 2e-6] \
        [near [records::normal_below 2 4 15.16] [expr {1 - 5.01e-4}] 2e-6]
} -result {1 1}

test normal-2 {a zero sigma fails} -body {
    records::normal_below 0 0 1
} -returnCodes error -match glob -result {*sigma 0}

# a DAC that moves the output by -48 mV at code 0 and +45 mV at code 31
# has a 3 mV step; a positive offset needs low codes
test rail-1 {limits half a step inside the range, each on its own side} -body {
    records::rail_limits -48.0 45.0
} -result {-43.5 46.5}

test rail-2 {a range that does not straddle code 16 fails} -body {
    records::rail_limits 48.0 -45.0
} -returnCodes error -match glob -result {*does not straddle*}

test rail-3 {counts on both sides, in either order} -body {
    list [records::rail_count {-44 -43 0 46 47} -48.0 45.0] [records::rail_count {47 46 0 -43 -44} -48.0 45.0]
} -result {2 2}

test rail-4 {45 mV stays inside on the code 0 side, -45 mV ends at code 31} -body {
    list [records::rail_count {45.0} -48.0 45.0] [records::rail_count {-45.0} -48.0 45.0]
} -result {0 1}

test rail-5 {an offset inside both limits does not count} -body {
    records::rail_count {46.4 -43.4} -48.0 45.0
} -result 0

test share-1 {normal share beyond both limits} -body {
    # limits -43.5 and 46.5 at sigma 10: tails beyond 4.35 and 4.65 sigma
    near [records::rail_share 0 10 -48.0 45.0] 8.4666e-6 2e-9
} -result 1

test share-2 {a mean offset of either sign, against the nearer limit on the code 31 side} -body {
    list [near [records::rail_share -5 10 -48.0 45.0] 5.9189e-5 2e-9] \
        [near [records::rail_share 5 10 -48.0 45.0] 1.7241e-5 2e-9]
} -result {1 1}

test values-1 {every value of a name, in order} -body {
    records::figure_values "offset_untrimmed_mv = 4.035\ncode_ofsa = 14\noffset_untrimmed_mv = -7.8\n" offset_untrimmed_mv
} -result {4.035 -7.8}

test values-2 {a value that is not a number fails} -body {
    records::figure_values "offset_untrimmed_mv = nan\n" offset_untrimmed_mv
} -returnCodes error -match glob -result {*not a number*}

test held-1 {held rows as dicts} -body {
    records::held_rows "code_dcc = 15\nheld temp 85 vdd 3.3 offset_a_mv 1.2\nheld temp -5 vdd 3.3 offset_a_mv -0.4\n"
} -result {{temp 85 vdd 3.3 offset_a_mv 1.2} {temp -5 vdd 3.3 offset_a_mv -0.4}}

test held-2 {a garbled row fails} -body {
    records::held_rows "held temp 85 vdd\n"
} -returnCodes error -match glob -result {*garbled held row*}

test held-3 {a value that is not a number fails} -body {
    records::held_rows "held temp 85 vdd x\n"
} -returnCodes error -match glob -result {*not a number*}

test held-4 {no rows fail} -body {
    records::held_rows "code_dcc = 15\n"
} -returnCodes error -match glob -result {*no held rows*}

test run-1 {outputs in the order of the commands, two at a time} -body {
    set shell [info nameofexecutable]
    set slow [scratch slow.tcl "after 300\nputs first\n"]
    set fast [scratch fast.tcl "puts second\n"]
    lmap output [records::run_all [list [list $shell $slow] [list $shell $fast]] 2] {string trim $output}
} -result {first second}

test run-2 {a failing command fails a strict run} -body {
    set shell [info nameofexecutable]
    records::run_all [list [list $shell [scratch fail.tcl "puts broken\nexit 3\n"]]] 1
} -returnCodes error -match glob -result {*1 runs failed*broken*}

test run-3 {a failing command is kept with its status otherwise} -body {
    set shell [info nameofexecutable]
    set results [records::run_all [list [list $shell [scratch fail.tcl "puts broken\nexit 3\n"]] \
        [list $shell [scratch fast.tcl "puts second\n"]]] 1 0]
    list [expr {[lindex $results 0 0] ne "ok"}] [string trim [lindex $results 0 1]] [lindex $results 1 0]
} -result {1 broken ok}

test run-4 {each output is kept in the log folder with its command} -body {
    set shell [info nameofexecutable]
    set logs [file join [temporaryDirectory] logs]
    set script [scratch fast.tcl "puts second\n"]
    records::run_all [list [list $shell $script]] 1 1 $logs
    set channel [open [file join $logs run-0.log] r]
    set text [read $channel]
    close $channel
    expr {$text eq "$shell $script\nsecond\n"}
} -cleanup {
    file delete -force [file join [temporaryDirectory] logs]
} -result 1

test spec-1 {the trim rows' limits from the locked limits} -body {
    list [records::spec_max trim_offset] [records::spec_max trim_duty]
} -result {3 1}

cleanupTests
