source [file join [file dirname [info script]] common.tcl]
source [file join $root tools corner.tcl]

set limits [scratch limits.toml {kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 3.135
temp = -5
res = "wcs"
hbt = "wcs"

[[spec]]
name = "gain"
min = 0
}]

test read-1 {corner tables only, other tables ignored} -body {
    corner::read $limits
} -result {{name tt process tt vdd 3.3 temp 27} {name slow_cold process ss vdd 3.135 temp -5 res wcs hbt wcs}}

test header-1 {typical libraries without a seed} -body {
    set lines [split [corner::header [corner::read $limits] tt "" 0] \n]
    list [lindex $lines 4] [lindex $lines 5] [lindex $lines 8] [lindex $lines 9] [lindex $lines 10]
} -match glob -result {{*cornerCAP.lib cap_typ} {*cornerHBT.lib hbt_typ} {.option seed=1} {.temp 27} {.param vdd=3.3}}

test header-2 {a seed selects the mismatch libraries and the given temperature} -body {
    set lines [split [corner::header [corner::read $limits] slow_cold 85 4] \n]
    list [lindex $lines 3] [lindex $lines 5] [lindex $lines 8] [lindex $lines 9]
} -match glob -result {{*cornerRES.lib res_wcs_mismatch} {*cornerHBT.lib hbt_wcs_mismatch} {.option seed=4} {.temp 85}}

test header-3 {an unknown corner fails} -body {
    corner::header [corner::read $limits] nocorner "" 0
} -returnCodes error -result {corner: no corner nocorner}

test read-2 {a missing limits file fails} -body {
    corner::read [file join [temporaryDirectory] absent.toml]
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
