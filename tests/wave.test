source [file join [file dirname [info script]] common.tcl]

test read-1 {two columns are read in order} -body {
    wave::read [scratch ramp.txt " 0.0 1.0\n 1e-12 2.0\n 2e-12 4.0\n"]
} -result {{0.0 1.0} {1e-12 2.0} {2e-12 4.0}}

test read-2 {a missing file fails} -body {
    wave::read [file join [temporaryDirectory] absent.txt]
} -returnCodes error -match glob -result {wave: cannot read*}

test read-3 {a garbled line fails} -body {
    wave::read [scratch garbled.txt "0 1\n1e-12 nan?\n"]
} -returnCodes error -match glob -result {*line 2 has no numbers*}

test read-6 {other columns, as wrdata writes two vectors} -body {
    wave::read [scratch two.txt "0 0.1 0 5\n1 0.2 1 6\n"] {1 3}
} -result {{0.1 5} {0.2 6}}

test read-7 {a missing column fails} -body {
    wave::read [scratch short.txt "0 0.1 0\n1 0.2 1\n"] {1 3}
} -returnCodes error -match glob -result {*no numbers in columns 1 3*}

test read-4 {a single point fails} -body {
    wave::read [scratch single.txt "0 1\n"]
} -returnCodes error -match glob -result {*fewer than two points}

test read-5 {time running backwards fails} -body {
    wave::read [scratch back.txt "0 1\n2 1\n1 1\n"]
} -returnCodes error -match glob -result {*goes back in time*}

test sample-1 {interpolation on a ramp} -body {
    wave::sample {{0 0} {10 1} {20 3}} {5 15 20}
} -result {0.5 2.0 3.0}

test sample-2 {a time outside the run fails} -body {
    wave::sample {{0 0} {10 1}} {11}
} -returnCodes error -match glob -result {*outside*}

test average-1 {a 30 % square wave of plus and minus one averages -0.4} -body {
    set points [square 1.0 0.3 1.0 -1.0 0.0 0.001 10]
    near [wave::average $points 0.0 10.0] -0.4 0.002
} -result 1

test average-2 {an empty window fails} -body {
    wave::average {{0 0} {1 1}} 0.5 0.5
} -returnCodes error -match glob -result {*empty averaging window*}

test span-1 {peak-to-peak of a sine over one period} -body {
    set points {}
    for {set index 0} {$index <= 2000} {incr index} {
        set time [expr {$index * 0.001}]
        lappend points [list $time [expr {0.01 * sin(2 * acos(-1) * $time)}]]
    }
    near [wave::span $points 0.5 1.5] 0.02 1e-6
} -result 1

test span-2 {the ends of the window are interpolated} -body {
    near [wave::span {{0 0} {10 1} {20 3}} 2 15] 1.8 1e-12
} -result 1

test span-3 {a window outside the run fails} -body {
    wave::span {{0 0} {10 1}} 5 12
} -returnCodes error -match glob -result {*outside*}

test span-4 {an empty window fails} -body {
    wave::span {{0 0} {10 1}} 5 5
} -returnCodes error -match glob -result {*empty window*}

test crossings-1 {rises and falls of a sine, in order} -body {
    set points {}
    for {set index 0} {$index <= 2000} {incr index} {
        set time [expr {$index * 0.001}]
        lappend points [list $time [expr {sin(2 * acos(-1) * $time)}]]
    }
    set edges [wave::crossings $points 0.0 0.1 1.9]
    list [llength $edges] [lindex $edges 0 1] [near [lindex $edges 0 0] 0.5 1e-3] \
        [lindex $edges 1 1] [near [lindex $edges 1 0] 1.0 1e-3]
} -result {3 fall 1 rise 1}

test figures-1 {the last value of each name is kept, other lines ignored} -body {
    set path [scratch log.txt "gain_db = 1.5\nnoise\nbw_ghz = 40e0\ngain_db = 2.5\nbad = x\n"]
    dict get [wave::figures $path]
} -result {gain_db 2.5 bw_ghz 40e0}

test plateaus-1 {the two levels of a square wave, either order} -body {
    set up [square 1e-9 0.5 0.3 -0.1 0.1e-9 0.01e-9 6]
    set down [lmap point $up {list [lindex $point 0] [expr {0.2 - [lindex $point 1]}]}]
    list {*}[lmap value [wave::plateaus $up 0 6e-9] {format %.6f $value}] \
        {*}[lmap value [wave::plateaus $down 0 6e-9] {format %.6f $value}]
} -result {-0.100000 0.300000 -0.100000 0.300000}

test plateaus-2 {a flat waveform fails} -body {
    wave::plateaus {{0 1} {1e-9 1} {2e-9 1} {3e-9 1} {4e-9 1} {5e-9 1} {6e-9 1} {7e-9 1} {8e-9 1} {9e-9 1} {10e-9 1}} 0 10e-9
} -returnCodes error -match glob -result {*does not alternate*}

cleanupTests
