# output driver, drawn from the kit's device cells
# writes build/layout/lenmux_outdrv.gds

source layout/common.tcl

# length of xr_cb, which sets the output pair vce
set cb_length 4.73

read_kit
pcell npn13G2_nx2 npn13G2 Nx=2
pcell npn13G2_nx4 npn13G2 Nx=4
pcell npn13G2_nx8 npn13G2 Nx=8
pcell nmos_w40_ng8 nmosHV w=40u l=0.45u ng=8
pcell nmos_w10_ng2 nmosHV w=10u l=0.45u ng=2
pcell nmos_w2_ng1 nmosHV w=2u l=0.45u ng=1
pcell pmos_w10_ng1 pmosHV w=10.17u l=0.5u ng=1
pcell pmos_w20_ng2 pmosHV w=20u l=0.5u ng=2
pcell pmos_w100_ng10 pmosHV w=100u l=0.5u ng=10

set r_term [resistor 24 4.35]
set r_tail [resistor 8 1.3]
set r_deg [resistor 40 0.82]
set r_shift [resistor 16 4.6]
set r_comp [resistor 1 8.4]
set r_src [resistor 4 16.73]
set r_ref [resistor 2 23.8]
set r_ref_tail [resistor 4 3.22]
set r_gcas [resistor 1 4.5]
set r_cb [resistor 2 $cb_length]
set r_sink [resistor 6 12.48]
set c_shift [capacitor 34.5 34.5]
set c_deg [capacitor 16 16]
set c_start [capacitor 6.5 6.5]
set c_kick [capacitor 2 2]
set c_ref_tail [capacitor 7 7]
set c_cb [capacitor 10 10]

load lenmux_outdrv
box values 0 0 0 0

# drawing helpers

# the side sections are drawn in outward distance u from the axis; side -1 is the
# p side on the left, +1 the n side on the right
set side -1

proc srect {layers u1 y1 u2 y2} {
    rect $layers [expr {$::side * $u1}] $y1 [expr {$::side * $u2}] $y2
}

proc sstack {low high u1 y1 u2 y2} {
    stack $low $high [expr {$::side * $u1}] $y1 [expr {$::side * $u2}] $y2
}

proc sptap {u1 y1 u2 y2} {
    ptap [expr {$::side * $u1}] $y1 [expr {$::side * $u2}] $y2
}

proc slabel {name layer u1 y1 u2 y2} {
    net_label $name $layer [expr {$::side * $u1}] $y1 [expr {$::side * $u2}] $y2
}

# mos PCell with its active's lower corner at (x, y), mirrored when flip is 1; every
# stripe gets metal2 for the current, sources running to source_end and drains to
# drain_end, except for the last bare um toward the far end; one poly bar ties the
# gates. Returns the gate contact's metal1 box.
proc mos {cell x y fingers finger pitch flip source_end drain_end gate_side {bare 0}} {
    set sign [expr {$flip ? -1 : 1}]
    place $cell $x $y [expr {$flip ? "h" : "0"}]
    set top [expr {$y + $finger}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set c [expr {$x + $sign * (0.15 + $pitch * $k)}]
        set end [expr {$k % 2 ? $drain_end : $source_end}]
        set low [expr {$end < $y ? $end : $y + $bare}]
        set high [expr {$end < $y ? $top - $bare : $end}]
        rect m1 [expr {$c - 0.15}] $y [expr {$c + 0.15}] $top
        rect via1 [expr {$c - 0.1}] [expr {max($low, $y) + 0.1}] [expr {$c + 0.1}] [expr {min($high, $top) - 0.1}]
        rect m2 [expr {$c - 0.25}] $low [expr {$c + 0.25}] $high
    }
    # gates start 0.19 past the first stripe's centre and end 0.18 beyond the active
    if {$gate_side eq "bottom"} {
        set bar [list [expr {$y - 0.55}] [expr {$y - 0.15}]]
    } else {
        set bar [list [expr {$top + 0.15}] [expr {$top + 0.55}]]
    }
    lassign $bar low high
    set far [expr {$x + $sign * (0.15 + $pitch * $fingers - 0.19)}]
    set contact [expr {$x - $sign * 0.47}]
    rect poly [expr {$x - $sign * 0.67}] $low $far $high
    rect m1 [expr {$contact - 0.28}] [expr {$low + 0.05}] [expr {$contact + 0.28}] [expr {$high - 0.05}]
    rect pc [expr {$contact - 0.08}] [expr {($low + $high) / 2 - 0.08}] [expr {$contact + 0.08}] [expr {($low + $high) / 2 + 0.08}]
    return [list [expr {$contact - 0.28}] [expr {$low + 0.05}] [expr {$contact + 0.28}] [expr {$high - 0.05}]]
}

# output pair
# two rows of sixteen instances, bases toward the channel between the rows; each
# pair of columns sits over a tail of its own polarity, and the columns' collector
# straps (metal3) rise to the collector buses while their emitter straps fall to the
# tail
set pitch 6.7
set row_upper 4.0
set row_lower -4.0
set pair_pattern {n n p p p p n n n n p p p p n n}
set base_bus [dict create p {1.6 2.0} n {-2.0 -1.6}]
set col_n_bus {6.0 11.0}
set col_p_bus {11.6 16.6}
set tail_p_bus {-9.6 -6.6}
set tail_n_bus {-13.0 -10.0}
set row_cascode 18.0
set row_tail -16.0
set row_tail_resistor -21.0
set vee_rail {-40.0 -33.0}
set vcc_rail {33.0 39.0}
set array_edge 53.6

for {set j 0} {$j < 16} {incr j} {
    set x [expr {($j - 7.5) * $pitch}]
    set p [lindex $pair_pattern $j]
    set s [expr {$j % 2 ? -1 : 1}]
    set strap_c [list [expr {$x - $s * 2.9}] [expr {$x - $s * 1.3}]]
    set strap_e [list [expr {$x + $s * 1.3}] [expr {$x + $s * 2.9}]]
    place npn13G2 $x $row_upper 0
    place npn13G2 $x $row_lower v

    # collectors up to the bus of their polarity
    rect m1 [expr {$x - $s * 2.9}] 5.01 [expr {$x + $s * 0.925}] 6.4
    rect m1 [expr {$x - $s * 2.9}] -6.4 [expr {$x + $s * 0.925}] -5.01
    stack 1 3 {*}[lindex $strap_c 0] 5.1 {*}[lindex $strap_c 1] 6.3
    stack 1 3 {*}[lindex $strap_c 0] -6.3 {*}[lindex $strap_c 1] -5.1
    if {$p eq "p"} {
        rect m3 [lindex $strap_c 0] -6.35 [lindex $strap_c 1] [lindex $col_p_bus 1]
        rect via3 [lindex $strap_c 0] [expr {[lindex $col_p_bus 0] + 0.1}] [lindex $strap_c 1] [expr {[lindex $col_p_bus 1] - 0.1}]
    } else {
        rect m3 [lindex $strap_c 0] -6.35 [lindex $strap_c 1] [lindex $col_n_bus 1]
        stack 3 5 [lindex $strap_c 0] [expr {[lindex $col_n_bus 0] + 0.1}] [lindex $strap_c 1] [expr {[lindex $col_n_bus 1] - 0.1}]
    }

    # emitters down to the tail of the column pair
    rect m2 $x 3.215 [expr {$x + $s * 2.9}] 4.77
    rect m2 $x -4.77 [expr {$x + $s * 2.9}] -3.215
    rect via2 [lindex $strap_e 0] 3.3 [lindex $strap_e 1] 4.69
    rect via2 [lindex $strap_e 0] -4.69 [lindex $strap_e 1] -3.3
    rect m3 [lindex $strap_e 0] -14.9 [lindex $strap_e 1] 4.75
    set bus [set tail_${p}_bus]
    rect via3 [lindex $strap_e 0] [expr {[lindex $bus 0] + 0.1}] [lindex $strap_e 1] [expr {[lindex $bus 1] - 0.1}]

    # bases joined across the channel and dropped onto their bus
    rect m1 [expr {$x - 0.2}] -2.98 [expr {$x + 0.2}] 2.98
    lassign [dict get $base_bus $p] low high
    rect via1 [expr {$x - 0.15}] [expr {$low + 0.05}] [expr {$x + 0.15}] [expr {$high - 0.05}]
}
rect m2 -60.5 1.6 51.0 2.0
rect m2 -56.73 -2.0 60.5 -1.6

# level-shift compensation between the base buses, in the left gap
resistor_at $r_comp -56.3 0.0 0
rect m2 -56.73 1.5 -55.87 4.625
rect m2 -56.73 -4.625 -55.87 -1.5

# collector buses; col_n runs on metal5 so that both cascodes reach their own
rect m5 -$array_edge [lindex $col_n_bus 0] $array_edge [lindex $col_n_bus 1]
rect m4 -$array_edge [lindex $col_p_bus 0] $array_edge [lindex $col_p_bus 1]

# substrate tap between the pair and the cascodes
ptap -55.2 8.4 55.2 9.8

# cascodes, mirrored about the axis, and the back-terminations over their collectors;
# the cascode on col_p drives out_n
set cb_line {15.6 16.2}
foreach sign {-1 1} out {out_n out_p} {
    set inner [expr {$sign * 5.6}]
    set outer [expr {$sign * 20.4}]
    place npn13G2_nx8 [expr {$sign * 19.475}] $row_cascode [expr {$sign < 0 ? "0" : "h"}]

    # emitter to its collector bus
    if {$sign < 0} {
        stack 2 4 [expr {$sign * 5.7}] 17.3 [expr {$sign * 20.3}] 18.69
        rect m3 $inner [lindex $col_p_bus 0] $outer 18.74
        rect via3 [expr {$sign * 5.7}] [expr {[lindex $col_p_bus 0] + 0.1}] [expr {$sign * 20.3}] [expr {[lindex $col_p_bus 1] - 0.1}]
    } else {
        stack 2 5 [expr {$sign * 5.7}] 17.3 [expr {$sign * 20.3}] 18.69
        rect m5 $inner [lindex $col_n_bus 0] $outer 18.74
    }

    # base onto the cb line
    rect m1 [expr {$sign * 5.55}] [lindex $cb_line 0] [expr {$sign * 20.45}] 16.98
    rect via1 [expr {$sign * 5.65}] [expr {[lindex $cb_line 0] + 0.05}] [expr {$sign * 20.35}] [expr {[lindex $cb_line 1] - 0.05}]

    # collector to the termination's lower head over the full head width
    set centre [expr {$sign * 13.0}]
    rect m1 $inner 19.02 $outer 20.8
    rect via1 [expr {$sign * 5.7}] 19.1 [expr {$sign * 20.3}] 20.7
    rect m2 [expr {$centre - 11.93}] 19.1 [expr {$centre + 11.93}] 22.77
    resistor_at $r_term $centre 25.0 0

    # upper head to the vcc rail
    rect m2 [expr {$centre - 11.93}] 27.23 [expr {$centre + 11.93}] 29.9
    stack 2 5 [expr {$centre - 11.85}] 27.4 [expr {$centre + 11.85}] 29.8
    rect m5 [expr {$centre - 11.9}] 27.35 [expr {$centre + 11.9}] 34.5
    rect via5 [expr {$centre - 11.5}] 33.4 [expr {$centre + 11.5}] 34.4

    set edge [expr {$centre + $sign * 11.93}]
    pin $out m2 $edge 20.0 [expr {$edge - $sign * 1.0}] 21.0
}
rect m2 -57.2 [lindex $cb_line 0] 20.45 [lindex $cb_line 1]

# degeneration across the split tails, between the lower pair row and the tails; its
# heads reach the tail buses between the emitter straps
resistor_at $r_deg 0 -10.0 0
foreach {left right} {-17.7 -9.1 -4.3 4.3 9.1 17.7} {
    rect m2 $left -9.535 $right -6.9
    stack 2 4 $left -9.45 $right -6.95
    rect m2 $left -12.4 $right -10.465
    stack 2 4 $left -12.3 $right -10.55
}
foreach p {p n} {
    lassign [set tail_${p}_bus] low high
    rect m4 -49.5 $low 49.5 $high
    net_label tail_$p m4 -49.0 [expr {$low + 0.5}] -48.0 [expr {$high - 0.5}]
}

# tails, each under the column pair of its polarity, with their emitter resistors and
# the ref_tail line along their base bars
set tail_pattern {n p p n n p p n}
set count [dict create p 0 n 0]
for {set t 0} {$t < 8} {incr t} {
    set x [expr {($t - 3.5) * 2 * $pitch}]
    set p [lindex $tail_pattern $t]
    place npn13G2_nx4 [expr {$x - 2.775}] $row_tail 0
    rect m1 [expr {$x - 3.7}] -14.98 [expr {$x + 3.7}] -13.6
    stack 1 3 [expr {$x - 3.6}] -14.9 [expr {$x + 3.6}] -13.7
    rect m3 [expr {$x - 3.7}] -14.96 [expr {$x + 3.7}] -13.0

    resistor_at $r_tail $x $row_tail_resistor 0
    rect m2 [expr {$x - 3.93}] -20.295 [expr {$x + 3.93}] -15.23
    dict incr count $p
    net_label tail_$p[dict get $count $p] m2 [expr {$x - 0.5}] -19.0 [expr {$x + 0.5}] -18.2
    rect m2 [expr {$x - 3.93}] [lindex $vee_rail 1] [expr {$x + 3.93}] -21.705
}
rect m1 -52.9 -17.26 50.65 -17.02
stack 1 4 -53.3 -17.45 -52.5 -16.83

# substrate tap under the tail resistors, tied to their vee straps
ptap -50.9 -24.4 50.9 -23.4
for {set t 0} {$t < 8} {incr t} {
    set x [expr {($t - 3.5) * 2 * $pitch}]
    rect via1 [expr {$x - 3.8}] -24.3 [expr {$x + 3.8}] -23.5
}

# degeneration capacitor over the tails: bottom plate on tail_n, top plate up to an
# island on tail_p
place $c_deg 0 -19.2 0
rect via4 -8.4 -12.9 8.4 -10.8
rect m5 -2.0 -9.9 2.0 -6.6
rect m6 -2.2 -11.6 2.2 -6.2
rect via5 -1.6 -9.5 1.6 -7.0
rect via4 -1.9 -9.5 1.9 -6.7

# side sections: followers, level shift and its bypass, follower sources
proc section {p} {
    global pitch c_shift r_shift r_src vee_rail
    set columns {}
    for {set k 0} {$k < 8} {incr k} {
        lappend columns [expr {63.35 + $k * $pitch}]
    }

    # followers in one row under the vcc rail; collectors up to the rail, emitters on
    # metal5 down to the bypass capacitor's bottom plate
    foreach u $columns {
        place npn13G2 [expr {$::side * $u}] 28.5 0
        sstack 2 5 [expr {$u - 0.85}] 27.8 [expr {$u + 0.85}] 29.2
        srect m1 [expr {$u - 0.925}] 29.51 [expr {$u + 0.925}] 31.2
        sstack 1 5 [expr {$u - 0.85}] 30.0 [expr {$u + 0.85}] 31.1
        srect m5 [expr {$u - 0.9}] 29.95 [expr {$u + 0.9}] 34.5
        srect via5 [expr {$u - 0.7}] 33.4 [expr {$u + 0.7}] 34.4
    }
    foreach u [lrange $columns 3 end] {
        srect m5 [expr {$u - 0.9}] 23.0 [expr {$u + 0.9}] 29.25
    }
    srect m5 62.4 27.75 80.6 29.25
    srect m5 79.0 23.0 80.6 29.25
    srect m1 60.0 27.24 113.35 27.48
    sstack 1 2 112.3 27.0 113.3 27.7
    set in [expr {$::side * 112.3}]
    pin in_$p m2 $in 27.0 [expr {$in + $::side * 1.0}] 27.7

    # bypass capacitor: its bottom plate (metal5) is ef, its top plate reaches the
    # base junction over an island beside the level-shift resistor
    place $c_shift [expr {$::side * 95.75}] 5.85 0
    srect m6 70.1 0.7 79.5 2.85
    sstack 2 5 70.6 1.2 75.6 2.35
    srect via5 70.6 1.2 75.6 2.35

    # level shift from ef to the base junction
    resistor_at $r_shift [expr {$::side * 69.0}] 4.8 0
    srect m2 61.07 7.155 76.93 8.6
    sstack 2 5 61.2 7.3 76.8 8.5
    srect m5 60.9 7.25 78.5 9.8
    slabel ef_$p m5 61.5 8.8 62.5 9.6
    srect m2 60.5 1.1 77.0 2.445

    # follower source cascode: sources down to the src line, drains up to the base
    # junction, gate out to the gcas riser
    set gate [mos nmos_w40_ng8 [expr {$::side * 61.5}] -6.0 8 5 0.83 [expr {$::side < 0}] -7.7 1.3 bottom 1.5]
    lassign $gate x1 y1 x2 y2
    srect m1 58.8 $y1 61.0 $y2
    sstack 1 4 58.9 [expr {$y1 + 0.02}] 59.5 [expr {$y2 - 0.02}]

    # follower sources in one row, each over its own emitter resistor
    set count 0
    foreach u $columns {
        incr count
        place npn13G2 [expr {$::side * $u}] -11.3 0
        srect m1 [expr {$u - 0.925}] -10.29 [expr {$u + 0.925}] -9.0
        srect via1 [expr {$u - 0.85}] -9.55 [expr {$u + 0.85}] -9.06
        resistor_at $r_src [expr {$::side * $u}] -23.5 0
        srect m2 [expr {$u - 0.925}] -15.08 [expr {$u + 0.925}] -10.53
        slabel src_$p$count m2 [expr {$u - 0.4}] -14.3 [expr {$u + 0.4}] -13.7
        srect m2 [expr {$u - 1.93}] [lindex $vee_rail 1] [expr {$u + 1.93}] -31.92
    }
    srect m2 61.0 -9.8 111.2 -7.6
    srect m1 57.6 -12.56 111.3 -12.32
    sstack 1 4 57.6 -12.8 58.4 -12.1

    # substrate taps: the gap beside the pair, under the followers, over the sources
    # and along the outer edge
    sptap 54.4 [lindex $vee_rail 1] 55.2 24.4
    sptap 55.2 23.4 114.0 24.4
    sptap 70.0 -6.9 114.0 -6.1
    sptap 114.0 [lindex $vee_rail 1] 114.8 24.4
}

set side -1
section p
set side 1
section n

# the n side's base junction sits above its bus
rect m2 59.5 -2.1 61.0 1.3

# cb riser on the left
stack 2 4 -57.2 15.65 -56.4 16.15

# vee rail across the block, with substrate taps under it
set block_edge 117.0
lassign $vee_rail low high
rect {m1 m2 m3} -$block_edge $low $block_edge $high
rect psd [expr {-$block_edge + 0.2}] [expr {$low + 0.8}] [expr {$block_edge - 0.2}] [expr {$high - 0.8}]
rect psc [expr {-$block_edge + 0.4}] [expr {$low + 1.0}] [expr {$block_edge - 0.4}] [expr {$high - 1.0}]
rect {via1 via2} -$block_edge [expr {$low + 0.1}] $block_edge [expr {$low + 0.8}]
rect {via1 via2} -$block_edge [expr {$high - 0.8}] $block_edge [expr {$high - 0.1}]
pin vee m2 -1.0 [expr {$low + 2.0}] 1.0 [expr {$low + 3.0}]

# vcc rail on topmetal1
lassign $vcc_rail low high
rect m6 -$block_edge $low $block_edge $high
pin vcc m6 -$block_edge $low [expr {-$block_edge + 2.0}] $high

# local references under the vee rail: emitter resistors, the reference and sink
# transistors, metal3 buses, then the mos and the vcc return
set row_bias_resistor -44.5
set row_bias -52.0
set bias_bus [dict create ref {-57.0 -56.4 -60.0 60.0} ref_tail {-58.2 -57.6 -53.3 -10.0} \
    gcas {-59.4 -58.8 -59.6 59.6} cb {-60.6 -60.0 -57.2 4.5} ib {-61.8 -61.2 -60.0 -20.0}]
dict for {name bus} $bias_bus {
    lassign $bus low high left right
    rect m3 $left $low $right $high
}
proc onto {name x1 x2} {
    lassign [dict get $::bias_bus $name] low high
    stack 1 3 $x1 [expr {$low + 0.05}] $x2 [expr {$high - 0.05}]
}

# emitter resistors, turned, their outer heads up to the rail
resistor_at $r_ref -32.0 $row_bias_resistor 90
resistor_at $r_ref_tail -12.0 $row_bias_resistor 90
resistor_at $r_sink 8.0 $row_bias_resistor 90
resistor_at $r_ref 32.0 $row_bias_resistor 90
foreach {x1 x2} {-44.325 -43.955 -14.035 -13.665 14.295 14.665 43.955 44.325} {
    rect m2 [expr {$x1 - 0.05}] -46.0 [expr {$x2 + 0.05}] [lindex $vee_rail 0]
}

# reference diodes; each emitter strip reaches its resistor's inner head
foreach {x name bus} {-20.5 ref_e ref -10.0 ref_tail_e ref_tail} {
    place npn13G2 $x $row_bias 0
    rect m2 [expr {$x - 0.925}] -52.785 [expr {$x + 0.925}] -44.0
    net_label $name m2 [expr {$x - 0.4}] -47.6 [expr {$x + 0.4}] -47.0
    set link [expr {$x - 2.5}]
    rect m1 $link -50.99 [expr {$x - 0.9}] -50.75
    rect m1 $link -53.26 [expr {$x - 0.9}] -53.02
    lassign [dict get $bias_bus $bus] low high
    rect m1 $link $low [expr {$link + 0.6}] -50.75
    onto $bus [expr {$link + 0.05}] [expr {$link + 0.55}]
}

# sinks for the cascode gate chain and the cascode base; bases on ref, collectors
# down to their nmos
place npn13G2_nx2 0.5 $row_bias 0
rect m2 -0.425 -52.785 3.275 -46.0
net_label cb_e m2 1.0 -47.6 2.0 -47.0
place npn13G2 20.5 $row_bias 0
rect m2 19.575 -52.785 21.425 -44.0
net_label gcas_e m2 20.1 -47.6 20.9 -47.0
foreach {x right} {1.9 3.275 20.5 21.425} {
    rect m1 [expr {$x - 0.3}] -57.0 [expr {$x + 0.3}] -53.02
    onto ref [expr {$x - 0.25}] [expr {$x + 0.25}]
    set riser [expr {$right + 1.6}]
    rect m1 $right -50.99 [expr {$riser + 0.3}] -50.75
    rect m1 [expr {$riser - 0.3}] -55.0 [expr {$riser + 0.3}] -50.75
    rect via1 [expr {$riser - 0.25}] -54.95 [expr {$riser + 0.25}] -54.5
}

# cascode base chain: xm_casc_cb, the sources up to the sink's collector, the drain
# down and back up to cb on metal3
set gate [mos nmos_w10_ng2 3.0 -70.0 2 5 0.83 0 -63.3 -71.5 bottom]
rect m2 2.9 -63.8 5.06 -63.3
rect m2 4.3 -63.8 4.9 -54.45
net_label cb_m m2 4.3 -62.5 4.9 -62.0
rect m2 3.0 -72.0 5.0 -71.5
rect via2 3.7 -71.95 4.3 -71.55
rect m3 3.65 -72.0 4.35 -60.3
lassign $gate x1 y1 x2 y2
rect m1 1.7 $y1 $x2 $y2
rect m1 1.7 $y1 2.26 -59.0
onto gcas 1.73 2.23

# gcas diode: source up to the sink's collector, gate tied to the drain and up to gcas
set gate [mos nmos_w2_ng1 22.95 -67.0 1 2 0.83 0 -54.5 -68.5 bottom]
net_label gcas_m m2 22.85 -62.5 23.35 -62.0
rect m2 23.6 -69.0 24.6 -68.5
lassign $gate x1 y1 x2 y2
rect m1 $x1 -69.0 $x2 $y2
rect m1 $x1 -69.0 24.5 -68.5
rect via1 23.7 -68.95 24.4 -68.55
rect via2 23.7 -68.95 24.4 -68.55
rect m3 23.7 -69.0 24.4 -58.8

# resistors from vcc to gcas and cb
resistor_at $r_gcas 28.0 -70.0 0
rect m2 27.57 -67.695 28.43 -59.3
rect via2 27.65 -59.35 28.35 -58.85
rect m2 27.57 -76.2 28.43 -72.305
resistor_at $r_cb -3.0 -70.0 0
set head [expr {$cb_length / 2 + 0.055}]
rect m2 -3.93 [expr {-70.0 + $head}] -2.07 -60.3
rect via2 -3.85 -60.55 -2.15 -60.05
rect m2 -3.93 -76.2 -2.07 [expr {-70.0 - $head}]

# mirror pmos in one n-well: sources down to vcc, drains up to ib, ref and ref_tail
foreach {cell x fingers finger bus} {pmos_w100_ng10 -48.0 10 10 ref_tail pmos_w20_ng2 -36.0 2 10 ref pmos_w10_ng1 -31.0 1 10.17 ib} {
    lassign [dict get $bias_bus $bus] low high
    set gate [mos $cell $x -75.0 $fingers $finger 0.88 0 -76.8 [expr {$high - 0.1}] top]
    for {set k 1} {$k <= $fingers} {incr k 2} {
        set c [expr {$x + 0.15 + 0.88 * $k}]
        rect via2 [expr {$c - 0.2}] [expr {$low + 0.05}] [expr {$c + 0.2}] [expr {$high - 0.05}]
    }
    lassign $gate x1 y1 x2 y2
    rect m1 $x1 $y1 $x2 -61.2
    onto ib [expr {$x1 + 0.03}] [expr {$x2 - 0.03}]
}
rect poly -48.67 -64.85 -31.5 -64.45
rect nwell -49.5 -79.0 -28.3 -63.6
ntap -48.5 -77.9 -29.5 -77.1
rect via1 -48.4 -77.8 -29.6 -77.2

# vcc return: metal2 bar under the sources, topmetal1 rail, and risers at both edges
rect m2 -49.5 -81.0 35.0 -76.2
stack 2 6 -49.0 -80.8 34.5 -79.6
rect m6 -$block_edge -86.0 $block_edge -79.0
foreach sign {-1 1} {
    rect m6 [expr {$sign * 115.0}] -86.0 [expr {$sign * $block_edge}] [lindex $vcc_rail 1]
}

# substrate tap beside the bias nmos, tied to the rail on metal4
ptap 0.0 -74.5 35.5 -73.5
stack 1 4 34.7 -74.4 35.3 -73.6
rect m4 34.5 -74.4 35.5 -34.0
stack 3 4 34.6 -39.5 35.4 -34.5

# capacitors: cb, ref_tail and ref to vcc, ib to vee
place $c_cb -12.0 -68.0 0
rect m5 -17.6 -80.8 -6.4 -73.6
rect m6 -14.0 -63.5 -10.0 -58.3
rect m5 -13.8 -61.8 -10.2 -59.0
rect via5 -13.4 -61.3 -10.6 -59.3
stack 3 5 -13.6 -60.55 -10.4 -60.05

place $c_ref_tail -44.0 -68.0 0
rect m5 -48.1 -80.8 -39.9 -72.1
rect m6 -54.4 -70.0 -46.0 -66.0
rect m5 -54.0 -69.6 -51.8 -66.4
rect via5 -53.8 -69.2 -52.2 -66.8
rect via4 -53.25 -69.5 -52.55 -66.5

place $c_kick -20.0 -68.0 0
rect m5 -21.6 -80.8 -18.4 -69.6
rect m6 -21.0 -68.0 -19.0 -55.0
rect m5 -21.6 -58.6 -18.4 -55.4
rect via5 -20.6 -58.2 -19.4 -55.8
stack 3 5 -21.2 -56.95 -18.8 -56.45

place $c_start -44.0 -45.0 0
rect m5 -47.85 -41.15 -40.15 -34.0
stack 3 5 -47.5 -39.5 -40.5 -34.5
rect m6 -46.0 -62.5 -42.0 -47.5
rect m5 -46.0 -62.6 -42.0 -60.4
rect via5 -45.6 -62.2 -42.4 -60.8
stack 3 5 -45.8 -61.75 -42.2 -61.25

# risers from the gaps: ref and gcas on both sides, cb and ref_tail on the left
foreach sign {-1 1} {
    rect m4 [expr {$sign * 57.6}] -56.95 [expr {$sign * 58.4}] -12.8
    rect via3 [expr {$sign * 57.65}] -56.95 [expr {$sign * 58.35}] -56.45
    rect m4 [expr {$sign * 58.8}] -59.35 [expr {$sign * 59.6}] -6.4
    rect via3 [expr {$sign * 58.85}] -59.35 [expr {$sign * 59.55}] -58.85
}
rect m4 -57.2 -60.55 -56.4 16.2
rect via3 -57.15 -60.55 -56.45 -60.05
rect m4 -53.3 -69.8 -52.5 -17.45
rect via3 -53.25 -58.15 -52.55 -57.65
pin ib m3 -60.0 -61.8 -59.0 -61.2

gds write $build/lenmux_outdrv.gds
quit -noprompt
