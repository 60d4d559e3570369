#!/usr/bin/env tclsh
# usage: tclsh tools/records.tcl offsets|phase RECORD
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools trim.tcl]

proc record {path command lines} {
    set channel [open $path w]
    puts $channel "# made by $command on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]"
    foreach line $lines {
        puts $channel $line
    }
    close $channel
}

proc statistics {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set square 0.0
    foreach value $values {
        set square [expr {$square + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($square / ($count - 1))}]]
}

# untrimmed output offset of each path at tt, 30 fixed seeds, codes at 16
proc offsets {path} {
    set lines [list "seed offset_a_mv offset_b_mv"]
    set columns {a {} b {}}
    for {set seed 1} {$seed <= 30} {incr seed} {
        lassign [trim::standalone tt 27 $seed] directory header netlist
        set figures [trim::run $directory $header $netlist 1]
        set values [lmap {name value} $figures {expr {$name eq "offset_untrimmed_mv" ? $value : [continue]}}]
        if {[llength $values] != 2} {
            error "offsets: seed $seed gave [llength $values] offsets"
        }
        lappend lines "$seed [join $values { }]"
        dict lappend columns a [lindex $values 0]
        dict lappend columns b [lindex $values 1]
    }
    foreach name {a b} {
        lassign [statistics [dict get $columns $name]] mean sigma
        set worst [tcl::mathfunc::max {*}[lmap value [dict get $columns $name] {expr {abs($value)}}]]
        lappend lines [format "path %s: mean %.2f mV, sigma %.2f mV, largest %.2f mV" $name $mean $sigma $worst]
    }
    record $path "make offsets" $lines
}

# pam4 at tt with the data moved against the clock by -5 to +5 ps
proc phase {path} {
    set skews {-5e-12 -2.5e-12 0 2.5e-12 5e-12}
    set lines [list "skew_ps rlm symbol_errors"]
    set clean {}
    foreach skew $skews {
        set output [exec signoff sim [file join $::root signoff lenmux.toml] pam4 --corner tt \
            --at phase_skew=$skew 2>@1]
        if {![regexp {rlm=([-0-9.e+]+)} $output -> rlm] || ![regexp {symbol_errors=(\d+)} $output -> errors]} {
            error "phase: no rlm or symbol_errors at skew $skew:\n$output"
        }
        lappend lines [format "%.1f %s %s" [expr {$skew * 1e12}] $rlm $errors]
        if {$errors == 0} {
            lappend clean [expr {$skew * 1e12}]
        }
    }
    if {[llength $clean] == 0} {
        lappend lines "no skew of the sweep was free of symbol errors"
    } else {
        lappend lines [format "free of symbol errors from %.1f to %.1f ps of the sweep" \
            [tcl::mathfunc::min {*}$clean] [tcl::mathfunc::max {*}$clean]]
    }
    record $path "make phase" $lines
}

if {[llength $argv] != 2 || [lindex $argv 0] ni {offsets phase}} {
    puts stderr "usage: tclsh tools/records.tcl offsets|phase RECORD"
    exit 2
}
if {[catch {[lindex $argv 0] [lindex $argv 1]} message]} {
    puts stderr $message
    exit 1
}
