source [file join [file dirname [info script]] common.tcl]
source [file join $root tools pex.tcl]

set log [file join $root tests cases ac_run.log]

test figures-1 {each path's figures in the order printed} -body {
    pex::figures $log
} -result {bw_ghz {80.0461 79.5} feedthrough_db {-44.2122 -41.25}}

test figures-2 {a missing path fails} -body {
    pex::figures [scratch short.log "bw_ghz = 80.1\nfeedthrough_db = -44.2\nbw_ghz = 79.5\n"]
} -returnCodes error -match glob -result {*1 values of feedthrough_db*}

test figures-3 {a garbled value fails} -body {
    pex::figures [scratch garbled.log "bw_ghz = 80.1\nbw_ghz = 7x9\nfeedthrough_db = -44\nfeedthrough_db = -41\n"]
} -returnCodes error -match glob -result {*not a number: 7x9}

test figures-4 {a missing log fails} -body {
    pex::figures [file join [temporaryDirectory] absent.log]
} -returnCodes error -match glob -result {*cannot read*}

test table-1 {each path beside the schematic, not swapped} -body {
    set table [pex::table {bw_ghz {80.0 79.5} feedthrough_db {-44.2 -41.3}} {bw_ghz {74.8 74.1} feedthrough_db {-66.5 -62.0}}]
    lrange [split $table \n] 2 end
} -result {{a          80.00      74.80     -44.20     -66.50} {b          79.50      74.10     -41.30     -62.00}}

cleanupTests
