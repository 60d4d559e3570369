#!/usr/bin/env tclsh
# usage: tclsh tools/pam4_post.tcl PATTERN (in the run folder $SIGNOFF_DIR)
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools wave.tcl]
source [file join $root tools fit.tcl]
source [file join $root tools pam4.tcl]

proc main {patternPath runDirectory} {
    set pattern [pam4::read_pattern $patternPath]
    set figures [wave::figures [file join $runDirectory run.log]]
    foreach name {pam4_first_sample_s pam4_sample_step_s pam4_glitch_from_s pam4_glitch_to_s} {
        if {![dict exists $figures $name]} {
            error "pam4: the run printed no $name"
        }
    }
    set first [dict get $figures pam4_first_sample_s]
    set step [dict get $figures pam4_sample_step_s]
    set expected [pam4::interleave $pattern]
    set times {}
    for {set index 0} {$index < [llength $expected]} {incr index} {
        lappend times [expr {$first + $index * $step}]
    }
    set wave [wave::read [file join $runDirectory pam4_wave.txt]]
    set samples [wave::sample $wave $times]
    set levels [pam4::levels $samples $expected]
    puts "rlm = [format %.4f [pam4::rlm $levels]]"
    foreach level $levels index {0 1 2 3} {
        puts "level_${index}_mv = [format %.2f [expr {1000 * $level}]]"
    }
    puts "inner_eye_mv = [format %.2f [expr {1000 * [pam4::inner_eye $samples $expected]}]]"
    lassign [pam4::cursors $samples $expected $times] postcursor drift
    puts "postcursor_mv = [format %.2f [expr {1000 * $postcursor}]]"
    puts "drift_mv_per_ns = [format %.2f [expr {$drift * 1e-6}]]"
    set glitch [wave::span $wave [dict get $figures pam4_glitch_from_s] [dict get $figures pam4_glitch_to_s]]
    puts "glitch_mv = [format %.2f [expr {1000 * $glitch}]]"
    if {[catch {pam4::decide $samples $levels} decided]} {
        puts "symbol_errors = [llength $expected]"
    } else {
        puts "symbol_errors = [pam4::errors $expected $decided]"
    }
}

if {[llength $argv] != 1 || ![info exists env(SIGNOFF_DIR)]} {
    puts stderr "usage: SIGNOFF_DIR=RUN tclsh tools/pam4_post.tcl PATTERN"
    exit 2
}
if {[catch {main [lindex $argv 0] $env(SIGNOFF_DIR)} message]} {
    puts stderr $message
    exit 1
}
