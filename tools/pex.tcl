#!/usr/bin/env tclsh
# usage: tclsh tools/pex.tcl [CORNER]

source [file join [file dirname [file normalize [info script]]] wave.tcl]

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

# Each drawn block extracted against its schematic, in its own configuration, where
# the other drawn blocks come in extracted. The clock amplifier's configuration
# judges the pam4 bench, so its run gives the RLM and the inner eye instead.
proc pex::run {corner} {
    foreach block {core outdrv inbuf} {
        set log build/signoff/$block.sim.ac/spec/ac/$corner/run.log
        set figures {}
        foreach netlist {extracted schematic} options {{} --schematic} {
            file delete $log
            exec signoff sim signoff/$block.toml ac --corner $corner -j 1 {*}$options >@ stdout 2>@ stderr
            dict set figures $netlist [pex::figures $log]
        }
        puts "ac at $corner, lenmux_$block extracted against its schematic"
        puts [pex::table [dict get $figures extracted] [dict get $figures schematic]]
    }

    set folder build/signoff/clkamp.sim.pam4/spec/pam4/$corner
    set lines {}
    foreach netlist {extracted schematic} options {{} --schematic} {
        file delete $folder/post.log
        exec signoff sim signoff/clkamp.toml pam4 --corner $corner -j 1 {*}$options >@ stdout 2>@ stderr
        set figures [wave::figures $folder/post.log]
        foreach name {rlm inner_eye_mv} {
            if {![dict exists $figures $name]} {
                error "pex: $folder/post.log holds no $name"
            }
        }
        lappend lines [format "%-10s %8.4f %10.2f" $netlist [dict get $figures rlm] [dict get $figures inner_eye_mv]]
    }
    puts "pam4 at $corner, lenmux_clkamp extracted against its schematic"
    puts [format "%-10s %8s %10s" {} rlm inner_eye]
    puts [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq "pex.tcl"} {
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh tools/pex.tcl \[CORNER\]"
        exit 2
    }
    pex::run [expr {[llength $argv] ? [lindex $argv 0] : "tt"}]
}
