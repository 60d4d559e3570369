#!/usr/bin/env tclsh
# usage: tclsh tools/typ.tcl RUN_FOLDER (a pam4 run of signoff sim)
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools wave.tcl]

namespace eval typ {
    variable names {level_0_mv level_1_mv level_2_mv level_3_mv rlm symbol_errors inner_eye_mv power_mw}
}

# the deck prints the power, the post script the levels and the eye
proc typ::figures {folder} {
    set figures [dict merge [wave::figures [file join $folder run.log]] [wave::figures [file join $folder post.log]]]
    foreach name $typ::names {
        if {![dict exists $figures $name]} {
            error "typ: the run in $folder printed no $name"
        }
    }
    return $figures
}

proc typ::report {figures} {
    set levels [lmap index {0 1 2 3} {format %.1f [dict get $figures level_${index}_mv]}]
    return [join [list \
        [format "%-14s %s mV" "output levels" [join $levels "  "]] \
        [format "%-14s %.4f" rlm [dict get $figures rlm]] \
        [format "%-14s %d" "symbol errors" [expr {int([dict get $figures symbol_errors])}]] \
        [format "%-14s %.1f mV" "inner eye" [dict get $figures inner_eye_mv]] \
        [format "%-14s %.1f mW" power [dict get $figures power_mw]]] \n]
}

if {[info exists argv0] && [file tail $argv0] eq "typ.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh tools/typ.tcl RUN_FOLDER"
        exit 2
    }
    if {[catch {typ::report [typ::figures [lindex $argv 0]]} report]} {
        puts stderr $report
        exit 1
    }
    puts $report
}
