source [file join [file dirname [info script]] common.tcl]

test levels-1 {means of each symbol} -body {
    pam4::levels {-3.1 -2.9 -1 1 3 0.9} {0 0 1 2 3 2}
} -result {-3.0 -1.0 0.95 3.0}

test levels-2 {a symbol that never occurs fails} -body {
    pam4::levels {-3 -1 1} {0 1 2}
} -returnCodes error -match glob -result {*symbol 3 never occurs}

test levels-3 {a count mismatch fails} -body {
    pam4::levels {-3 -1} {0 1 2}
} -returnCodes error -match glob -result {*2 samples for 3 symbols}

test rlm-1 {equally spaced levels give one, at any scale and offset} -body {
    list [near [pam4::rlm {-3 -1 1 3}] 1 1e-12] [near [pam4::rlm {0.1 0.3 0.5 0.7}] 1 1e-12]
} -result {1 1}

test rlm-2 {an inner level moved out is caught on either side} -body {
    list [near [pam4::rlm {-3 -1.2 1 3}] 0.8 1e-9] [near [pam4::rlm {-3 -1 1.2 3}] 0.8 1e-9]
} -result {1 1}

test rlm-3 {an inner level moved in is caught on either side} -body {
    list [near [pam4::rlm {-3 -0.7 1 3}] 0.7 1e-9] [near [pam4::rlm {-3 -1 0.7 3}] 0.7 1e-9]
} -result {1 1}

test rlm-5 {compression below one} -body {
    near [pam4::rlm {-2.7 -1.0 1.0 2.7}] [expr {2 - 3 / 2.7}] 1e-9
} -result 1

test rlm-6 {outer levels swapped fail} -body {
    pam4::rlm {3 1 -1 -3}
} -returnCodes error -match glob -result {*not ordered*}

test rlm-7 {three levels fail} -body {
    pam4::rlm {-3 0 3}
} -returnCodes error -match glob -result {*four levels}

test decide-1 {thresholds midway between levels} -body {
    pam4::decide {-2.5 -0.1 0.1 1.9 2.1 5} {-3 -1 1 3}
} -result {0 1 2 2 3 3}

test decide-2 {non-monotonic levels fail} -body {
    pam4::decide {0} {-3 1 -2 3}
} -returnCodes error -match glob -result {*not monotonic*}

test errors-1 {two swapped symbols are two errors} -body {
    pam4::errors {0 1 2 3 3} {0 2 1 3 3}
} -result 2

# a pattern long enough for the cursor fit, and its samples built from levels,
# a post-cursor per level step of the previous symbol, and a drift in time
set longSymbols {0 3 1 2 2 1 3 0 3 1 0 0 2 3 1 1 2 0 3 2 1 3 0 2 2 3 0 1}
proc synthetic {levels postcursor drift} {
    set samples {}
    set times {}
    set previous 0
    set index 0
    foreach symbol $::longSymbols {
        set time [expr {1e-10 + $index * 1e-11}]
        lappend times $time
        lappend samples [expr {[lindex $levels $symbol] + $postcursor * $previous + $drift * $time}]
        set previous $symbol
        incr index
    }
    list $samples $times
}

test eye-1 {the middle eye is the least, known answer} -body {
    set eye [pam4::inner_eye {-0.31 -0.29 -0.12 -0.08 0.07 0.11 0.28 0.32} {0 0 1 1 2 2 3 3}]
    near $eye 0.15 1e-12
} -result 1

test eye-2 {the upper eye is the least, known answer} -body {
    set eye [pam4::inner_eye {-0.31 -0.29 -0.12 -0.08 0.09 0.15 0.28 0.32} {0 0 1 1 2 2 3 3}]
    near $eye 0.13 1e-12
} -result 1

test eye-3 {an eye is the lowest upper sample less the highest lower one} -body {
    set eye [pam4::inner_eye {-0.29 -0.31 -0.08 -0.12 0.11 0.09 0.32 0.28} {0 0 1 1 2 2 3 3}]
    near $eye 0.17 1e-12
} -result 1

test eye-4 {a closed eye is negative} -body {
    set eye [pam4::inner_eye {-0.3 -0.05 -0.1 0.1 0.3} {0 0 1 2 3}]
    near $eye -0.05 1e-12
} -result 1

test eye-5 {a level with no sample fails} -body {
    pam4::inner_eye {-0.3 -0.1 0.3} {0 1 3}
} -returnCodes error -match glob -result {*symbol 2 never occurs}

test cursors-1 {overshoot reads a negative post-cursor, drift reads apart} -body {
    lassign [synthetic {-0.3 -0.1 0.1 0.3} -0.009 5e6] samples times
    lassign [pam4::cursors $samples $::longSymbols $times] postcursor drift
    list [near $postcursor -0.009 1e-9] [near $drift 5e6 1e-3]
} -result {1 1}

test cursors-2 {undershoot reads a positive post-cursor} -body {
    lassign [synthetic {-0.3 -0.1 0.1 0.3} 0.004 0] samples times
    lassign [pam4::cursors $samples $::longSymbols $times] postcursor drift
    list [near $postcursor 0.004 1e-9] [near $drift 0 1e-3]
} -result {1 1}

test cursors-3 {drift alone is not read as a post-cursor} -body {
    lassign [synthetic {-0.3 -0.1 0.1 0.3} 0 -2e6] samples times
    lassign [pam4::cursors $samples $::longSymbols $times] postcursor drift
    list [near $postcursor 0 1e-9] [near $drift -2e6 1e-3]
} -result {1 1}

test cursors-4 {times of another count fail} -body {
    lassign [synthetic {-0.3 -0.1 0.1 0.3} 0 0] samples times
    pam4::cursors $samples $::longSymbols [lrange $times 1 end]
} -returnCodes error -match glob -result {*times for*samples}

test cursors-5 {too few samples for the fit fail} -body {
    pam4::cursors {-0.3 -0.1 0.1 0.3 0.3} {0 1 2 3 3} {1 2 3 4 5}
} -returnCodes error -match glob -result {*cannot fit*}

test cursors-6 {a pattern whose previous symbol never varies within a level fails} -body {
    pam4::cursors {-0.3 -0.1 0.1 0.3 -0.3 -0.1 0.1 0.3} {0 1 2 3 0 1 2 3} {1 2 3 4 5 6 7 8}
} -returnCodes error -match glob -result {*singular*}

test pattern-1 {a pattern file is read} -body {
    pam4::read_pattern [scratch p.txt "# made here\nrate 28e9\na 0 1 2\nb 3 2 1\n"]
} -result {rate 28e9 a {0 1 2} b {3 2 1}}

test pattern-2 {a missing file fails} -body {
    pam4::read_pattern [file join [temporaryDirectory] absent.txt]
} -returnCodes error -match glob -result {*cannot read*}

test pattern-3 {an unknown line fails} -body {
    pam4::read_pattern [scratch p.txt "rate 28e9\na 0 1\nb 3 2\nc 1\n"]
} -returnCodes error -match glob -result {*unknown line*}

test pattern-4 {paths of unequal length fail} -body {
    pam4::read_pattern [scratch p.txt "rate 28e9\na 0 1\nb 3\n"]
} -returnCodes error -match glob -result {*unequal length}

test pattern-5 {a symbol out of range fails} -body {
    pam4::read_pattern [scratch p.txt "rate 28e9\na 0 4\nb 3 1\n"]
} -returnCodes error -match glob -result {*holds symbol 4}

test pattern-6 {a missing path fails} -body {
    pam4::read_pattern [scratch p.txt "rate 28e9\na 0 1\n"]
} -returnCodes error -match glob -result {*no b line}

test interleave-1 {path a comes first in each pair} -body {
    pam4::interleave {rate 1 a {0 1} b {2 3}}
} -result {0 2 1 3}

cleanupTests
