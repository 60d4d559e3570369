#!/usr/bin/env tclsh
# usage: tclsh tools/pam4_post.tcl PATTERN (in the run folder $SIGNOFF_DIR)
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools wave.tcl]
source [file join $root tools pam4.tcl]

proc main {patternPath runDirectory} {
    set pattern [pam4::read_pattern $patternPath]
    set figures [wave::figures [file join $runDirectory run.log]]
    foreach name {pam4_first_sample_s pam4_sample_step_s} {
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
    set samples [wave::sample [wave::read [file join $runDirectory pam4_wave.txt]] $times]
    set levels [pam4::levels $samples $expected]
    puts "rlm = [format %.4f [pam4::rlm $levels]]"
    foreach level $levels index {0 1 2 3} {
        puts "level_${index}_mv = [format %.2f [expr {1000 * $level}]]"
    }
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
