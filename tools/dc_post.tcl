#!/usr/bin/env tclsh
# usage: SIGNOFF_DIR=RUN tclsh tools/dc_post.tcl
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools wave.tcl]
source [file join $root tools fit.tcl]

# each file holds the pin voltage and the output against the sweep
proc main {runDirectory} {
    foreach path {a b} {
        set points [wave::read [file join $runDirectory dc_$path.txt] {1 3}]
        set inputs [lmap point $points {lindex $point 0}]
        set outputs [lmap point $points {lindex $point 1}]
        puts "deviation_pct = [format %.3f [fit::deviation $inputs $outputs -0.3 0.3]]"
    }
}

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "usage: SIGNOFF_DIR=RUN tclsh tools/dc_post.tcl"
    exit 2
}
if {[catch {main $env(SIGNOFF_DIR)} message]} {
    puts stderr $message
    exit 1
}
