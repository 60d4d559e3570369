#!/usr/bin/env tclsh
# usage: tclsh tools/pex.tcl [CORNER]

namespace eval pex {
    variable paths {a b}
}

# Bandwidth and feedthrough of each path from the ac bench's log, in the order
# the deck prints them: path A selected first, then path B.
proc pex::figures {path} {
    if {![file readable $path]} {
        error "pex: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set figures [dict create bw_ghz {} feedthrough_db {}]
    foreach line [split $text \n] {
        if {![regexp {^\s*(bw_ghz|feedthrough_db)\s*=\s*(\S*)\s*$} $line -> name value]} continue
        if {![string is double -strict $value]} {
            error "pex: $name in $path is not a number: $value"
        }
        dict lappend figures $name $value
    }
    dict for {name values} $figures {
        if {[llength $values] != [llength $pex::paths]} {
            error "pex: $path holds [llength $values] values of $name, not one for each path"
        }
    }
    return $figures
}

proc pex::table {extracted schematic} {
    set lines [list [format "%-5s %10s %10s %10s %10s" path bw_ghz bw_ghz feedthru feedthru] \
        [format "%-5s %10s %10s %10s %10s" {} extracted schematic extracted schematic]]
    foreach path $pex::paths index {0 1} {
        set row [list $path]
        foreach name {bw_ghz feedthrough_db} {
            lappend row [lindex [dict get $extracted $name] $index] [lindex [dict get $schematic $name] $index]
        }
        lappend lines [format "%-5s %10.2f %10.2f %10.2f %10.2f" {*}$row]
    }
    return [join $lines \n]
}

proc pex::run {corner} {
    set log build/signoff/core.sim.ac/spec/ac/$corner/run.log
    exec signoff extract signoff/core.toml lenmux_core >@ stdout 2>@ stderr
    set figures {}
    foreach netlist {extracted schematic} options {{} --schematic} {
        file delete $log
        exec signoff sim signoff/core.toml ac --corner $corner {*}$options >@ stdout 2>@ stderr
        dict set figures $netlist [pex::figures $log]
    }
    puts "ac at $corner, core extracted against schematic"
    puts [pex::table [dict get $figures extracted] [dict get $figures schematic]]
}

if {[info exists argv0] && [file tail $argv0] eq "pex.tcl"} {
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh tools/pex.tcl \[CORNER\]"
        exit 2
    }
    pex::run [expr {[llength $argv] ? [lindex $argv 0] : "tt"}]
}
