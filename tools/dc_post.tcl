#!/usr/bin/env tclsh
# usage: SIGNOFF_DIR=RUN tclsh tools/dc_post.tcl
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools wave.tcl]
source [file join $root tools fit.tcl]

# Each file holds the pin voltage and the output against the sweep. A path
# whose output never spans 600 mVppd misses the row outright, and prints
# 100 % for it.
proc main {runDirectory} {
    foreach path {a b} {
        set points [wave::read [file join $runDirectory dc_$path.txt] {1 3}]
        set inputs [lmap point $points {lindex $point 0}]
        set outputs [lmap point $points {lindex $point 1}]
        set low [tcl::mathfunc::min {*}$outputs]
        set high [tcl::mathfunc::max {*}$outputs]
        if {$low > -0.3 || $high < 0.3} {
            puts [format "path %s spans only %.1f to %.1f mV" $path [expr {1000 * $low}] [expr {1000 * $high}]]
            puts "deviation_pct = 100"
            continue
        }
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
