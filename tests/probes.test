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

# a stand-in npn13G2 whose base sits vbc above its collector for the first
# nanosecond alone, so that a probe reading the last point, or the reverse
# junction, gives another answer
set standin {.subckt npn13G2 c b e s nx=1 vbc=0
vforce b c pwl(0 0 1n {vbc} 2n 0)
rce c e 1k
rsub s e 1meg
.ends
}

set vbcCell {.subckt lenmux_leaf vcc vee in out
xq_pair_1 c1 in out vee npn13G2 Nx=1 vbc=0.3
xq_pair_2 c2 in out vee npn13G2 Nx=1 vbc=0.5
xq_tail_1 out bias vee vee npn13G2 Nx=1 vbc=0.2
xq_tail_2 vee bias2 vee vee npn13G2 Nx=1 vbc=0.1
.ends
}

proc vbc_run {cell} {
    set cells [probes::read_cells [list [scratch vbc_cell.spice $cell]]]
    set hbts [probes::hbts $cells lenmux_leaf xdut {vcc 0 in out}]
    set deck [join [list "vbc probe" $::standin $cell "vcc vcc 0 3" "vin in 0 2" \
        "xdut vcc 0 in out lenmux_leaf" ".control" "tran 0.1n 2n" ".endc" \
        {*}[probes::vbc_classes $hbts] ".end"] \n]
    set output [exec ngspice -b [scratch vbc.sp $deck] 2>@1]
    lmap line [split $output \n] {
        expr {[regexp {^(vbc_most_\w+) = (\S+)} $line -> name value] ? "$name [format %.3f $value]" : [continue]}
    }
}

test vbc-1 {base minus collector, the largest of each class over the run} -body {
    vbc_run $vbcCell
} -result {{vbc_most_leaf_pair 0.500} {vbc_most_leaf_tail 0.200}}

test vbc-2 {base minus collector in the generated line, never the reverse} -body {
    lindex [probes::vbc_classes {{x.q1 lenmux_leaf xq_a c1 b1 e1}}] 1
} -result {let vbc_this = vecmax(v(b1) - v(c1))}

test vbc-3 {a collector on ground is a number} -body {
    lindex [probes::vbc_classes {{x.q1 lenmux_leaf xq_a 0 b1 e1}}] 1
} -result {let vbc_this = vecmax(v(b1) - 0)}

test generate-1 {every file is written, followers found by role} -body {
    set out [file join [temporaryDirectory] probes_out]
    set counts [probes::generate $out $cases "test"]
    set names [lsort [lmap path [glob -directory $out *.inc] {file tail $path}]]
    file delete -force $out
    list $counts $names
} -result {{4 2} {ef_check.inc ef_peaking.inc ef_ripple.inc ef_save.inc vbc_classes.inc vce_classes.inc vce_max.inc vce_save.inc}}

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
