source [file join [file dirname [info script]] common.tcl]
source [file join $root tools probes.tcl]

set cases [file join $root tests cases probes]

test read-1 {ports, joined lines and lower case} -body {
    set cells [probes::read_cells [glob -directory $cases *.spice]]
    list [dict get $cells lenmux_leaf ports] [lindex [dict get $cells lenmux lines] 1]
} -result {{vcc vee in out} {xleaf_b vcc vee mid out lenmux_leaf}}

test read-2 {an unterminated subcircuit fails} -body {
    probes::read_cells [list [scratch open.spice ".subckt a b\nr1 b 0 1\n"]]
} -returnCodes error -match glob -result {*leaves .subckt a open}

test read-3 {a missing file fails} -body {
    probes::read_cells [list [file join [temporaryDirectory] absent.spice]]
} -returnCodes error -match glob -result {*cannot read*}

test hbts-1 {each HBT with its nodes named from the top} -body {
    set cells [probes::read_cells [glob -directory $cases *.spice]]
    probes::hbts $cells lenmux xdut {vcc vee in out}
} -result {{xdut.xleaf_a.xq_ef_p lenmux_leaf xq_ef_p vcc in xdut.mid} {xdut.xleaf_a.xq_tail_1 lenmux_leaf xq_tail_1 xdut.mid xdut.xleaf_a.bias vee} {xdut.xleaf_b.xq_ef_p lenmux_leaf xq_ef_p vcc xdut.mid out} {xdut.xleaf_b.xq_tail_1 lenmux_leaf xq_tail_1 out xdut.xleaf_b.bias vee}}

test hbts-2 {a wrong port count fails} -body {
    set cells [probes::read_cells [glob -directory $cases *.spice]]
    probes::hbts $cells lenmux xdut {vcc vee in}
} -returnCodes error -match glob -result {*connects 3 nets to the 4 ports*}

test hbts-3 {an instance of an unknown subcircuit fails} -body {
    set cells [probes::read_cells [list [scratch top.spice ".subckt lenmux a b\nx1 a b missing_cell\n.ends\n"]]]
    probes::hbts $cells lenmux xdut {a b}
} -returnCodes error -match glob -result {*neither a cell nor a device*}

test class-1 {classes from the cell and the role} -body {
    list [probes::class lenmux_core xq_tail_a1] [probes::class lenmux_outdrv xq_ef_n]
} -result {core_tail outdrv_ef}

test followers-1 {followers by role, numbered by stage or not} -body {
    llength [probes::followers {{x.a lenmux_clkamp xq_ef1_p c b e} {x.b lenmux_inbuf xq_ef_n c b e} {x.c lenmux_clkamp xq_efsrc1_p c b e}}]
} -result 2

test vce-1 {collector minus emitter, never the reverse} -body {
    set lines [probes::vce_max {{x.q1 lenmux_leaf xq_a c1 b1 e1}}]
    lindex $lines 2
} -result {let vce_this = vecmax(v(c1) - v(e1))}

test vce-2 {ground is a number, not a vector} -body {
    lindex [probes::vce_max {{x.q1 lenmux_leaf xq_a c1 b1 0}}] 2
} -result {let vce_this = vecmax(v(c1) - 0)}

test generate-1 {every file is written, followers found by role} -body {
    set out [file join [temporaryDirectory] probes_out]
    set counts [probes::generate $out $cases "test"]
    set names [lsort [lmap path [glob -directory $out *.inc] {file tail $path}]]
    file delete -force $out
    list $counts $names
} -result {{4 2} {ef_check.inc ef_peaking.inc ef_ripple.inc ef_save.inc vce_classes.inc vce_max.inc vce_save.inc}}

test generate-2 {a cell folder without the top fails} -body {
    set empty [file join [temporaryDirectory] empty_cells]
    file mkdir $empty
    set channel [open [file join $empty lenmux_leaf.spice] w]
    puts $channel ".subckt lenmux_leaf a\n.ends"
    close $channel
    catch {probes::generate [file join [temporaryDirectory] none] $empty test} message
    file delete -force $empty
    set message
} -match glob -result {*lenmux*}

cleanupTests
