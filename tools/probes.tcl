#!/usr/bin/env tclsh
# usage: tclsh tools/probes.tcl OUTDIR [CELLDIR]

namespace eval probes {
    variable kit {rppd rsil rhigh cap_cmim cap_rfcmim cparasitic sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos ntap1 ptap1}
}

# Subcircuits of a SPICE file: name -> {ports {...} lines {...}}, with
# continuation lines joined, comments dropped and everything in lower case.
proc probes::read_cells {paths} {
    set cells [dict create]
    foreach path $paths {
        if {![file readable $path]} {
            error "probes: cannot read $path"
        }
        set channel [open $path r]
        set text [string tolower [read $channel]]
        close $channel
        set joined {}
        foreach line [split $text \n] {
            regsub {(;|\s\$\s).*$} $line {} line
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "*"} continue
            if {[string index $line 0] eq "+"} {
                if {[llength $joined] == 0} {
                    error "probes: $path begins with a continuation line"
                }
                lset joined end "[lindex $joined end] [string range $line 1 end]"
            } else {
                lappend joined $line
            }
        }
        set current {}
        foreach line $joined {
            set fields [regexp -all -inline {\S+} $line]
            switch -- [lindex $fields 0] {
                .subckt {
                    if {$current ne {}} {
                        error "probes: $path nests .subckt $current"
                    }
                    set current [lindex $fields 1]
                    set ports [lmap field [lrange $fields 2 end] {
                        expr {[string match *=* $field] ? [continue] : $field}
                    }]
                    dict set cells $current [dict create ports $ports lines {}]
                }
                .ends {
                    if {$current eq {}} {
                        error "probes: $path has .ends without .subckt"
                    }
                    set current {}
                }
                default {
                    if {$current ne {}} {
                        dict with cells $current {
                            lappend lines $fields
                        }
                    }
                }
            }
        }
        if {$current ne {}} {
            error "probes: $path leaves .subckt $current open"
        }
    }
    return $cells
}

# Every npn13G2 below the instance, as {path cell instance c b e}, with each
# node named as ngspice names it from the top (top nets bare, inner nets
# path.net).
proc probes::hbts {cells top path nets} {
    if {![dict exists $cells $top]} {
        error "probes: no subcircuit $top"
    }
    set ports [dict get $cells $top ports]
    if {[llength $ports] != [llength $nets]} {
        error "probes: $path connects [llength $nets] nets to the [llength $ports] ports of $top"
    }
    set map [dict create 0 0]
    foreach port $ports net $nets {
        dict set map $port $net
    }
    set result {}
    foreach fields [dict get $cells $top lines] {
        set name [lindex $fields 0]
        if {[string index $name 0] ne "x"} continue
        set positional [lmap field [lrange $fields 1 end] {
            expr {[string match *=* $field] ? [continue] : $field}
        }]
        set model [lindex $positional end]
        set connections [lrange $positional 0 end-1]
        set named [lmap node $connections {
            if {[dict exists $map $node]} {
                dict get $map $node
            } else {
                string cat $path . $node
            }
        }]
        if {$model eq "npn13g2"} {
            if {[llength $named] != 4} {
                error "probes: $path.$name has [llength $named] nodes, not c b e and substrate"
            }
            lassign $named c b e
            lappend result [list $path.$name $top $name $c $b $e]
        } elseif {[dict exists $cells $model]} {
            lappend result {*}[probes::hbts $cells $model $path.$name $named]
        } elseif {$model ni $probes::kit} {
            error "probes: $path.$name is a $model, neither a cell nor a device of the kit"
        }
    }
    return $result
}

# Device class: the cell without its prefix and the first word of the role.
proc probes::class {cell instance} {
    regsub {^lenmux_} $cell {} block
    set role [lindex [split [regsub {^xq_} $instance {}] _] 0]
    return ${block}_$role
}

proc probes::vector {node} {
    if {$node eq "0"} {
        return 0
    }
    return "v($node)"
}

# Largest terminal Vce of every HBT over the current transient plot.
proc probes::vce_max {hbts} {
    set lines [list ".control" "let vce_max_v = -1"]
    foreach hbt $hbts {
        lassign $hbt path cell instance c b e
        lappend lines "let vce_this = vecmax([probes::vector $c] - [probes::vector $e])"
        lappend lines "if vce_this > vce_max_v" "let vce_max_v = vce_this" "end"
    }
    lappend lines "echo \"vce_max_v = \$&vce_max_v\"" ".endc"
    return $lines
}

proc probes::by_class {hbts} {
    set classes [dict create]
    foreach hbt $hbts {
        lassign $hbt path cell instance c b e
        dict lappend classes [probes::class $cell $instance] $hbt
    }
    return $classes
}

proc probes::vce_classes {hbts} {
    set classes [probes::by_class $hbts]
    set lines [list ".control"]
    foreach class [lsort [dict keys $classes]] {
        set first 1
        foreach hbt [dict get $classes $class] {
            lassign $hbt path cell instance c b e
            lappend lines "let vce_this = [probes::vector $c] - [probes::vector $e]"
            if {$first} {
                lappend lines "let vce_low = vce_this" "let vce_high = vce_this"
                set first 0
            } else {
                lappend lines "if vce_this < vce_low" "let vce_low = vce_this" "end"
                lappend lines "if vce_this > vce_high" "let vce_high = vce_this" "end"
            }
        }
        lappend lines "echo \"vce_least_$class = \$&vce_low\"" "echo \"vce_most_$class = \$&vce_high\""
    }
    lappend lines ".endc"
    return $lines
}

# Largest forward base-collector voltage of each device class over the
# current plot, from the terminal nodes. It works on an operating point, a
# sweep or a transient alike.
proc probes::vbc_classes {hbts} {
    set classes [probes::by_class $hbts]
    set lines [list ".control"]
    foreach class [lsort [dict keys $classes]] {
        set first 1
        foreach hbt [dict get $classes $class] {
            lassign $hbt path cell instance c b e
            lappend lines "let vbc_this = vecmax([probes::vector $b] - [probes::vector $c])"
            if {$first} {
                lappend lines "let vbc_high = vbc_this"
                set first 0
            } else {
                lappend lines "if vbc_this > vbc_high" "let vbc_high = vbc_this" "end"
            }
        }
        lappend lines "echo \"vbc_most_$class = \$&vbc_high\""
    }
    lappend lines ".endc"
    return $lines
}

proc probes::followers {hbts} {
    lmap hbt $hbts {
        lassign $hbt path cell instance
        expr {[regexp {_ef\d*$} [probes::class $cell $instance]] ? $hbt : [continue]}
    }
}

proc probes::saves {hbts} {
    set nodes {}
    foreach hbt $hbts {
        lassign $hbt path cell instance c b e
        lappend nodes $c $b $e
    }
    set lines {}
    foreach node [lsort -unique $nodes] {
        if {$node ne "0"} {
            lappend lines ".save [probes::vector $node]"
        }
    }
    return $lines
}

# Peaking of each follower from its base to its emitter over the current
# AC plot, relative to its lowest frequency. A follower whose base the
# excitation does not reach is left for another run; ef_check.inc fails the
# run when one was never reached.
proc probes::peaking {followers} {
    set lines [list ".control" "let ef_peaking = -100"]
    set index 0
    foreach hbt $followers {
        lassign $hbt path cell instance c b e
        lappend lines "if \$?ef_seen_$index = 0" "set ef_seen_$index = 0" "end"
        lappend lines "let ef_drive = mag([probes::vector $b])"
        lappend lines "if ef_drive\[0\] > 1e-3"
        lappend lines "let ef_response = mag([probes::vector $e] / [probes::vector $b])"
        lappend lines "let ef_this = db(vecmax(ef_response) / ef_response\[0\])"
        lappend lines "if ef_this > ef_peaking" "let ef_peaking = ef_this" "end"
        lappend lines "set ef_seen_$index = 1" "end"
        incr index
    }
    lappend lines "if ef_peaking > -100" "echo \"peaking_db = \$&ef_peaking\"" "end" ".endc"
    return $lines
}

proc probes::check {followers} {
    set lines [list ".control"]
    set index 0
    foreach hbt $followers {
        lassign $hbt path
        lappend lines "if \$?ef_seen_$index = 0" "set ef_seen_$index = 0" "end"
        lappend lines "if \$ef_seen_$index = 0"
        lappend lines "echo \"error: no excitation reached the follower $path\""
        lappend lines "let ef_unreached = no_excitation_reached_$index" "end"
        incr index
    }
    lappend lines ".endc"
    return $lines
}

# Peak-to-peak of each follower's emitter between the vectors ef_from and
# ef_to that the deck sets, over the current transient plot.
proc probes::ripple {followers} {
    set lines [list ".control" "let ef_ripple = 0"]
    set index 0
    foreach hbt $followers {
        lassign $hbt path cell instance c b e
        lappend lines "meas tran ef_pp$index pp [probes::vector $e] from=\$&ef_from to=\$&ef_to"
        lappend lines "if ef_pp$index > ef_ripple" "let ef_ripple = ef_pp$index" "end"
        incr index
    }
    lappend lines "let ef_ripple_mv = ef_ripple * 1000" "echo \"ripple_mv = \$&ef_ripple_mv\"" ".endc"
    return $lines
}

proc probes::write {path command lines} {
    set channel [open $path w]
    puts $channel "* generated by $command"
    foreach line $lines {
        puts $channel $line
    }
    close $channel
}

proc probes::generate {outdir celldir command} {
    set cells [probes::read_cells [lsort [glob -directory $celldir *.spice]]]
    set top lenmux
    # the benches tie vee to ground and keep every other pin's name
    set ports [lmap port [dict get $cells $top ports] {expr {$port eq "vee" ? 0 : $port}}]
    set hbts [probes::hbts $cells $top xdut $ports]
    if {[llength $hbts] == 0} {
        error "probes: no npn13G2 below $top"
    }
    set followers [probes::followers $hbts]
    if {[llength $followers] == 0} {
        error "probes: no emitter follower (xq_ef...) below $top"
    }
    file mkdir $outdir
    probes::write [file join $outdir vce_save.inc] $command [probes::saves $hbts]
    probes::write [file join $outdir vce_max.inc] $command [probes::vce_max $hbts]
    probes::write [file join $outdir vce_classes.inc] $command [probes::vce_classes $hbts]
    probes::write [file join $outdir vbc_classes.inc] $command [probes::vbc_classes $hbts]
    probes::write [file join $outdir ef_save.inc] $command [probes::saves $followers]
    probes::write [file join $outdir ef_peaking.inc] $command [probes::peaking $followers]
    probes::write [file join $outdir ef_ripple.inc] $command [probes::ripple $followers]
    probes::write [file join $outdir ef_check.inc] $command [probes::check $followers]
    return [list [llength $hbts] [llength $followers]]
}

if {[info exists argv0] && [file tail $argv0] eq "probes.tcl"} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh tools/probes.tcl OUTDIR \[CELLDIR\]"
        exit 2
    }
    set outdir [lindex $argv 0]
    set celldir [expr {[llength $argv] == 2 ? [lindex $argv 1] : "cells"}]
    lassign [probes::generate $outdir $celldir "tclsh tools/probes.tcl $argv"] hbtCount followerCount
    puts "probes: $hbtCount HBTs, $followerCount emitter followers"
}
