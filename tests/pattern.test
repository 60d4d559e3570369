source [file join [file dirname [info script]] common.tcl]
source [file join $root tools pattern.tcl]

test symbols-1 {a seed gives the same symbols every time, all four of them} -body {
    set first [pattern::symbols 48 1]
    list [expr {$first eq [pattern::symbols 48 1]}] [lsort -unique $first]
} -result {1 {0 1 2 3}}

test symbols-2 {another seed gives another pattern} -body {
    expr {[pattern::symbols 48 1] ne [pattern::symbols 48 2]}
} -result 1

test symbols-3 {seed zero fails} -body {
    pattern::symbols 4 0
} -returnCodes error -match glob -result {*seed must be*}

test pwl-1 {levels -1 to 1 and edges centred on the boundaries} -body {
    pattern::pwl {0 3 3} 10.0 2.0
} -result {0 -1.000000 9.0000e+00 -1.000000 1.1000e+01 1.000000 3.0000e+01 1.000000}

test mean-1 {mean of the normalized levels, known answer} -body {
    list [pattern::mean {0 3 3}] [pattern::mean {1 1 2 0}]
} -result {0.333333 -0.333333}

test mean-2 {no symbols fail} -body {
    pattern::mean {}
} -returnCodes error -match glob -result {*no symbols}

test committed-1 {the committed patterns are what their generator makes} -body {
    set directory [makeDirectory patterns]
    set same {}
    foreach {name rate count seed} {pam4_28g 28e9 48 1 pam4_32g 32e9 48 1 pam4_28g_160 28e9 160 2} {
        pattern::write $name $rate $count $seed $directory "tclsh tools/pattern.tcl $name $rate $count $seed"
        foreach extension {txt spice} {
            set channel [open [file join $directory $name.$extension] r]
            set made [read $channel]
            close $channel
            set channel [open [file join $root tests cases $name.$extension] r]
            set committed [read $channel]
            close $channel
            lappend same [expr {$made eq $committed}]
        }
    }
    set same
} -result {1 1 1 1 1 1}

cleanupTests
