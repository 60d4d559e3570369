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

# runs of {skew rlm errors} with errors at -10 ps and below and at 12.5 ps and above
proc phase_runs {skews} {
    lmap skew $skews {list $skew 0.98 [expr {$skew <= -10 || $skew >= 12.5 ? 3 : 0}]}
}

proc fake_phase {lowest highest skews} {
    lappend ::phase_calls $skews
    lmap skew $skews {list 0.98 [expr {$skew <= $lowest || $skew >= $highest ? 3 : 0}]}
}

test phase-window-1 {ends and first errors on each side, in either order} -body {
    set runs [phase_runs {-12.5 -10.0 -7.5 -5.0 0.0 5.0 7.5 10.0 12.5 15.0}]
    list [records::phase_window $runs] [records::phase_window [lreverse $runs]]
} -result {{low -7.5 high 10.0 below -10.0 above 12.5} {low -7.5 high 10.0 below -10.0 above 12.5}}

test phase-window-2 {the window ends at the first errors, though a skew beyond is clean} -body {
    records::phase_window {{-7.5 0.9 0} {-5.0 0.9 1} {-2.5 0.9 0} {0.0 0.9 0} {2.5 0.9 0}}
} -result {low -2.5 high 2.5 below -5.0 above {}}

test phase-window-3 {errors at skew 0 leave no window} -body {
    records::phase_window {{-2.5 0.9 0} {0.0 0.9 2} {2.5 0.9 0}}
} -result {low {} high {} below {} above {}}

test phase-window-4 {no run at skew 0 fails} -body {
    records::phase_window {{-2.5 0.9 0} {2.5 0.9 0}}
} -returnCodes error -match glob -result {*no run at skew 0}

test phase-sweep-1 {steps out on both sides together until each has errors} -body {
    set ::phase_calls {}
    set runs [records::phase_sweep {fake_phase -10 12.5} {-5.0 -2.5 0.0 2.5 5.0} 2.5 6]
    list $::phase_calls [lmap run $runs {lindex $run 0}] [records::phase_window $runs]
} -result {{{-5.0 -2.5 0.0 2.5 5.0} {-7.5 7.5} {-10.0 10.0} 12.5} {-10.0 -7.5 -5.0 -2.5 0.0 2.5 5.0 7.5 10.0 12.5} {low -7.5 high 10.0 below -10.0 above 12.5}}

test phase-sweep-2 {errors inside the base need no step on that side} -body {
    set ::phase_calls {}
    records::phase_sweep {fake_phase -5 7.5} {-5.0 -2.5 0.0 2.5 5.0} 2.5 6
    set ::phase_calls
} -result {{-5.0 -2.5 0.0 2.5 5.0} 7.5}

test phase-sweep-3 {the step limit ends the sweep} -body {
    set ::phase_calls {}
    set runs [records::phase_sweep {fake_phase -10 100} {-5.0 -2.5 0.0 2.5 5.0} 2.5 2]
    list [llength $::phase_calls] [records::phase_window $runs]
} -result {3 {low -7.5 high 10.0 below -10.0 above {}}}

test phase-sweep-4 {errors at skew 0 end the sweep after the base} -body {
    set ::phase_calls {}
    records::phase_sweep {fake_phase 0 0} {-5.0 -2.5 0.0 2.5 5.0} 2.5 6
    llength $::phase_calls
} -result 1

test phase-sweep-5 {a result missing from a round fails} -body {
    records::phase_sweep {apply {{skews} {list {0.98 0}}}} {-2.5 0.0 2.5} 2.5 6
} -returnCodes error -match glob -result {*1 results for the skews*}

test phase-sweep-6 {a garbled result fails} -body {
    records::phase_sweep {apply {{skews} {lmap skew $skews {list 0.98}}}} {-2.5 0.0 2.5} 2.5 6
} -returnCodes error -match glob -result {*garbled result at skew -2.5*}

test phase-lines-1 {every skew in order, the window and its first errors} -body {
    records::phase_lines [lreverse [phase_runs {-10.0 -7.5 0.0 10.0 12.5}]]
} -result {{{skew_ps rlm symbol_errors} {-10.0 0.98 3} {-7.5 0.98 0} {0.0 0.98 0} {10.0 0.98 0} {12.5 0.98 3} {free of symbol errors from -7.5 to 10.0 ps} {first symbol errors at -10.0 and 12.5 ps}} {}}

test phase-lines-2 {a side without errors is a problem} -body {
    lindex [records::phase_lines [phase_runs {-10.0 -7.5 0.0 7.5 10.0}]] 1
} -result {no symbol errors up to 10.0 ps, where the step limit ended the sweep}

test phase-lines-3 {errors at skew 0 are a problem} -body {
    lindex [records::phase_lines {{-2.5 0.9 0} {0.0 0.7 4} {2.5 0.9 0}}] 1
} -result {symbol errors at skew 0, so there is no window}

proc phase_folder {text} {
    set folder [file join [temporaryDirectory] phase]
    file delete -force $folder
    file mkdir [file join $folder spec pam4 tt_phase_skew_0]
    if {$text ne ""} {
        set channel [open [file join $folder spec pam4 tt_phase_skew_0 post.log] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $folder
}

test phase-figures-1 {rlm and symbol errors from the post log} -body {
    records::phase_figures [phase_folder "level_0 = -0.3\nrlm = 0.9873\nsymbol_errors = 2\n"] 0.0
} -cleanup {
    file delete -force [file join [temporaryDirectory] phase]
} -result {0.9873 2}

test phase-figures-2 {a missing post log fails} -body {
    records::phase_figures [phase_folder ""] 0.0
} -cleanup {
    file delete -force [file join [temporaryDirectory] phase]
} -returnCodes error -match glob -result {*0 post logs at skew 0.0 ps*}

test phase-figures-3 {a log without symbol errors fails} -body {
    records::phase_figures [phase_folder "rlm = 0.9873\n"] 0.0
} -cleanup {
    file delete -force [file join [temporaryDirectory] phase]
} -returnCodes error -match glob -result {*no rlm or symbol_errors*}

test phase-figures-4 {a count that is not a whole number fails} -body {
    records::phase_figures [phase_folder "rlm = 0.9873\nsymbol_errors = 1.5\n"] 0.0
} -cleanup {
    file delete -force [file join [temporaryDirectory] phase]
} -returnCodes error -match glob -result {*symbol_errors 1.5*}

test phase-status-1 {a missed row at a window end is no failure} -body {
    records::phase_status "child process exited abnormally" \
        "row rlm, missed on the schematic: 0.8984 (at least 0.92) at tt\nrow power, met on the schematic: 408.723 mW (at most 580) at tt\n" signoff
} -result {}

test phase-status-2 {a row not measured fails} -body {
    records::phase_status "child process exited abnormally" \
        "row rlm, missed: 0.8984 (at least 0.92) at tt\nrow power, not measured: ngspice: timestep too small\n" signoff
} -returnCodes error -match glob -result {phase: signoff: child process exited abnormally*not measured*}

test phase-status-3 {a failed run whose rows were all met fails} -body {
    records::phase_status "child process exited abnormally" "row power, met: 408.723 mW (at most 580) at tt\n" signoff
} -returnCodes error -match glob -result {phase: signoff:*}

test phase-status-4 {a failed run without rows fails} -body {
    records::phase_status "child process exited abnormally" "SIGNOFF ERROR: there is no bench pam4\n" signoff
} -returnCodes error -match glob -result {*SIGNOFF ERROR*}

test phase-status-5 {a run that exits 0 passes} -body {
    records::phase_status ok "" signoff
} -result {}

test main-1 {a step limit below 1 fails} -body {
    records::main {phase records/phase.txt 0 2}
} -returnCodes error -match glob -result {usage:*phase RECORD*}

cleanupTests
