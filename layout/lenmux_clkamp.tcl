source layout/common.tcl

read_kit
foreach emitters {2 3 4 6} {
    pcell npn13G2_nx$emitters npn13G2 Nx=$emitters
}
pcell nmos_w120_ng12 nmosHV w=120u l=0.45u ng=12
pcell nmos_w60_ng6 nmosHV w=60u l=0.45u ng=6
pcell nmos_w240_ng24 nmosHV w=240u l=0.45u ng=24
pcell nmos_w5_ng1 nmosHV w=5u l=0.45u ng=1
pcell pmos_w50_ng5 pmosHV w=50u l=0.5u ng=5
pcell pmos_w10_ng1 pmosHV w=10.19u l=0.5u ng=1

set r_load [resistor 10 1.66]
set r_tail [resistor 4 0.76]
set r_tail3 [resistor 4 0.71]
set r_efsrc [resistor 2 0.76]
set r_damp [resistor 20 1.27]
set r_ref [resistor 2 1.28]
set r_trim [resistor 1 3.62]
set r_hold_n [resistor 1 2.32]
set r_hold_p [resistor 1 3.10]
set string [dict create base [resistor 1 2.06] pin [resistor 1 3.62] gate [resistor 1 8.64] trim [resistor 1 8.80]]
set r_string [resistor 1 1.28]
set c_large [capacitor 30 30]
set c_small [capacitor 20 20]
set c_start [capacitor 5 5]

load lenmux_clkamp
box values 0 0 0 0

# placement frame of the device being wired: origin and magic orientation
proc frame {x y orient} {set ::frame [list $x $y $orient]}

proc to_parent {u v} {
    lassign $::frame x y orient
    switch -- $orient {
        0 {list [expr {$x + $u}] [expr {$y + $v}]}
        90 {list [expr {$x + $v}] [expr {$y - $u}]}
        180 {list [expr {$x - $u}] [expr {$y - $v}]}
        270 {list [expr {$x - $v}] [expr {$y + $u}]}
        h {list [expr {$x - $u}] [expr {$y + $v}]}
        v {list [expr {$x + $u}] [expr {$y - $v}]}
    }
}

proc lrect {layers u1 v1 u2 v2} {
    rect $layers {*}[to_parent $u1 $v1] {*}[to_parent $u2 $v2]
}

proc lvia {low high u1 v1 u2 v2} {
    stack $low $high {*}[to_parent $u1 $v1] {*}[to_parent $u2 $v2]
}

# mos fingers strapped in the cell's own frame, u across the fingers and v along them.
# Even strips rise past the gate bar to a bus just above, odd strips fall to a bus just
# below, both on m2 and m3 over m1 widened for the vias. The gate bar is m1 over a
# contacted poly bar; TOP 1 adds an m1 pad at the u < 0 end, a higher TOP a via
# stack on it up to that metal.
proc mos {cell x y orient ng pitch finger gate width top} {
    place $cell $x $y $orient
    frame $x $y $orient
    set last [expr {$ng * $pitch}]
    for {set i 0} {$i <= $ng} {incr i} {
        set u [expr {0.15 + $i * $pitch}]
        lrect m1 [expr {$u - 0.15}] 0 [expr {$u + 0.15}] $finger
        lrect {via1 via2} [expr {$u - 0.1}] 0.1 [expr {$u + 0.1}] [expr {$finger - 0.1}]
        if {$i % 2 == 0} {
            lrect {m2 m3} [expr {$u - 0.25}] 0 [expr {$u + 0.25}] [expr {$finger + 1.3 + $width}]
        } else {
            lrect {m2 m3} [expr {$u - 0.25}] [expr {-0.6 - $width}] [expr {$u + 0.25}] $finger
        }
    }
    lrect {m2 m3} -0.1 [expr {$finger + 1.3}] [expr {$last + 0.4}] [expr {$finger + 1.3 + $width}]
    lrect {m2 m3} -0.1 [expr {-0.6 - $width}] [expr {$last + 0.4}] -0.6
    set gate_end [expr {0.34 + ($ng - 1) * $pitch + $gate}]
    lrect poly 0.34 [expr {$finger + 0.1}] $gate_end [expr {$finger + 0.66}]
    lrect pc 0.41 [expr {$finger + 0.31}] [expr {$gate_end - 0.07}] [expr {$finger + 0.47}]
    lrect m1 [expr {$top > 0 ? -1.3 : 0.34}] [expr {$finger + 0.26}] [expr {$gate_end + 0.02}] [expr {$finger + 0.52}]
    if {$top > 0} {
        lrect m1 -1.3 [expr {$finger + 0.1}] -0.5 [expr {$finger + 0.7}]
    }
    if {$top > 1} {
        lvia 1 $top -1.2 [expr {$finger + 0.2}] -0.6 [expr {$finger + 0.6}]
    }
}

# the two halves mirror about y = 0; a half is drawn in outward distance d
set side 1

proc hrect {layers x1 d1 x2 d2} {
    rect $layers $x1 [expr {$::side * $d1}] $x2 [expr {$::side * $d2}]
}

proc hvia {low high x1 d1 x2 d2} {
    stack $low $high $x1 [expr {$::side * $d1}] $x2 [expr {$::side * $d2}]
}

# a box across a band given as {d1 d2}
proc hband {layers x1 x2 band} {
    hrect $layers $x1 [lindex $band 0] $x2 [lindex $band 1]
}

proc hband_label {name layer x1 x2 band} {
    hlabel $name $layer $x1 [lindex $band 0] $x2 [lindex $band 1]
}

proc hptap {x1 d1 x2 d2} {
    ptap $x1 [expr {$::side * $d1}] $x2 [expr {$::side * $d2}]
}

proc hlabel {name layer x1 d1 x2 d2} {
    net_label $name $layer $x1 [expr {$::side * $d1}] $x2 [expr {$::side * $d2}]
}

proc hpin {name layer x1 d1 x2 d2} {
    pin $name $layer $x1 [expr {$::side * $d1}] $x2 [expr {$::side * $d2}]
}

# an hbt by its first emitter, facing out (collector away from the axis) or in
proc hbt {cell x d facing} {
    set orient [expr {($facing eq "out") == ($::side > 0) ? "0" : "v"}]
    place $cell $x [expr {$::side * $d}] $orient
}

# bars of an hbt in outward distance, and the x span of n emitters
proc collector {d facing} {
    expr {$facing eq "out" ? [list [expr {$d + 1.02}] [expr {$d + 1.25}]] : [list [expr {$d - 1.25}] [expr {$d - 1.02}]]}
}
proc base {d facing} {
    expr {$facing eq "out" ? [list [expr {$d - 1.26}] [expr {$d - 1.02}]] : [list [expr {$d + 1.02}] [expr {$d + 1.26}]]}
}
proc emitter {d facing} {
    expr {$facing eq "out" ? [list [expr {$d - 0.785}] [expr {$d + 0.77}]] : [list [expr {$d - 0.77}] [expr {$d + 0.785}]]}
}
proc span {x n {grow 0.925}} {
    list [expr {$x - $grow}] [expr {$x + ($n - 1) * 1.85 + $grow}]
}
proc hbt_cell {n} {
    expr {$n == 1 ? "npn13G2" : "npn13G2_nx$n"}
}

# rows in outward distance
set row_tail 3.78
set row_tail_resistor 9.5
set rail_axis {9.95 12.0}
set bus_base {12.6 13.4}
set row_pair 16.0
set strip_tail {14.7 18.1}
set bus_col {19.3 21.1}
set bus_casc_base {21.6 22.2}
set row_cascode 24.0
set row_follower 31.5
set line_load {30.24 30.48}
set strip_ef {30.2 32.8}
set bus_vcc {33.8 35.0}
set line_trim {33.6 34.6}
set bus_dcc {19.7 21.2}
set rail_vcc {33.5 37.5}
set row_nmos 38.0
set strip_tap {38.9 40.1}
set row_ref 43.9
set bus_efsrc {49.3 50.8}
set row_efsrc 55.5
set bus_ref {59.1 59.7}
set bus_ref_tail {7.4 8.0}
set row_efsrc_resistor 61.0
set rail_vee {61.45 63.6}
set rail_top {59.6 64.0}

# m4 tracks along the axis carry the bias from the bias column to the stages
set track [dict create ref3 {2.75 3.25} ref2 {1.65 2.15} ref1 {0.55 1.05} \
    casc_gate {-1.05 -0.55} casc_base {-2.15 -1.65}]

proc track_via {name x1 x2} {
    lassign [dict get $::track $name] y1 y2
    stack 4 5 $x1 $y1 $x2 $y2
}

# columns
set bias_width 40.0
set stage_pitch 52.8
set stage_width {1 49.6 2 49.6 3 66.0}
set column_x [dict create]
for {set k 1} {$k <= 3} {incr k} {
    dict set column_x $k [expr {$bias_width + 3.2 + ($k - 1) * $stage_pitch}]
}
set right_edge [expr {[dict get $column_x 3] + 66.0 + 8.0}]

# gaps between columns hold a vee strap on m5 and, between stages, the damping resistor
set gaps [list [expr {$bias_width + 1.6}]]
for {set k 1} {$k <= 3} {incr k} {
    lappend gaps [expr {[dict get $column_x $k] + [dict get $stage_width $k] + 1.6}]
}

# net names by stage and half: the half above the axis carries the nets of load1_p
set names [dict create \
    1,1 {base in_n col load1_p load load1_p ef ef1_p efsrc efsrc1_p trim trim_n dcc dcc_n hold hold_n} \
    1,-1 {base in_p col load1_n load load1_n ef ef1_n efsrc efsrc1_n trim trim_p dcc dcc_p hold hold_p} \
    2,1 {base base2_p col col2_n load load2_n ef ef2_n efsrc efsrc2_n} \
    2,-1 {base base2_n col col2_p load load2_p ef ef2_p efsrc efsrc2_p} \
    3,1 {base base3_n col col3_p load load3_p ef out_p efsrc efsrc3_p} \
    3,-1 {base base3_p col col3_n load load3_n ef out_n efsrc efsrc3_n}]

proc net {k role} {dict get [dict get $::names $k,$::side] $role}

# tail on the axis: four tail instances face the axis over their emitter resistors,
# their collectors joined across it, and the tail cascode is turned so that its drain
# bus rises to the pairs of both halves
proc tail {k X} {
    global side row_tail row_tail_resistor r_tail r_tail3 bus_ref_tail
    set resistor [expr {$k == 3 ? $r_tail3 : $r_tail}]
    lassign $bus_ref_tail ref1 ref2
    foreach side {1 -1} {
        foreach x [list [expr {$X + 3.35}] [expr {$X + 19.3}]] i [expr {$side > 0 ? {0 1} : {2 3}}] {
            hbt npn13G2_nx6 $x $row_tail in
            set center [expr {$x + 4.625}]
            resistor_at $resistor $center [expr {$side * $row_tail_resistor}] 0
            lassign [emitter $row_tail in] e1 e2
            hvia 2 3 [expr {$center - 1.0}] [expr {$e1 + 0.2}] [expr {$center + 1.0}] [expr {$e2 - 0.2}]
            hrect m3 [expr {$center - 1.0}] [expr {$e1 + 0.2}] [expr {$center + 1.0}] [expr {$row_tail_resistor - 0.5}]
            hvia 2 3 [expr {$center - 1.8}] [expr {$row_tail_resistor - 0.75}] [expr {$center + 1.8}] [expr {$row_tail_resistor - 0.5}]
            hlabel tail${k}_e$i m3 [expr {$center - 1.0}] 5.8 [expr {$center + 1.0}] 6.3
            lassign [base $row_tail in] b1 b2
            foreach offset {0.5 7.5} {
                hrect m1 [expr {$x + $offset}] $b1 [expr {$x + $offset + 2.0}] $ref2
                hvia 1 2 [expr {$x + $offset}] [expr {$ref1 + 0.05}] [expr {$x + $offset + 2.0}] [expr {$ref2 - 0.05}]
            }
        }
        hrect m2 [expr {$X + 1.3}] $ref1 [expr {$X + 31.0}] $ref2
        hvia 2 5 [expr {$X + 2.0}] [expr {$ref1 + 0.05}] [expr {$X + 2.6}] [expr {$ref2 - 0.05}]
    }

    # collectors meet on a plate across the axis that runs on to the cascode's source bus
    rect m1 [expr {$X + 2.425}] -2.77 [expr {$X + 34.2}] 2.77
    rect m2 [expr {$X + 2.425}] -2.3 [expr {$X + 34.2}] 2.3
    stack 1 2 [expr {$X + 3.0}] -2.2 [expr {$X + 31.5}] 2.2
    net_label tail${k}_c m2 [expr {$X + 32.5}] -0.5 [expr {$X + 33.5}] 0.5

    mos nmos_w120_ng12 [expr {$X + 45.5}] -5.13 270 12 0.83 10 0.45 2.0 5
    rect m3 [expr {$X + 46.1}] -18.1 [expr {$X + 49.6}] 18.1
    net_label tail$k m3 [expr {$X + 46.5}] -0.5 [expr {$X + 48.0}] 0.5
}

# one half of a stage: pairs, cascode, load and followers in a column over the tail,
# the follower sources outside them
proc half {k X} {
    global side row_pair bus_base strip_tail bus_col bus_casc_base row_cascode row_follower \
        line_load strip_ef bus_vcc row_nmos bus_efsrc row_efsrc bus_ref row_efsrc_resistor \
        strip_tap row_ref line_trim bus_dcc rail_axis r_load r_efsrc r_tail r_ref r_trim r_hold_n r_hold_p \
        gaps right_edge
    set middle [expr {$X + ($k == 3 ? 33.0 : 24.0)}]
    set followers [expr {$k == 3 ? 2 : 1}]
    set sources [expr {$k == 3 ? 6 : 3}]
    set fingers [expr {$k == 3 ? 12 : 6}]

    # pairs: bases from the base bus below, emitters to the tail strip, collectors up
    foreach offset {-10.05 -3.35 3.35 10.05} {
        set x [expr {$middle + $offset}]
        hbt npn13G2 $x $row_pair out
        lassign [base $row_pair out] b1 b2
        hrect m1 [expr {$x - 0.9}] [lindex $bus_base 0] [expr {$x + 0.9}] $b2
        hvia 1 2 [expr {$x - 0.8}] [expr {[lindex $bus_base 0] + 0.05}] [expr {$x + 0.8}] [expr {[lindex $bus_base 1] - 0.05}]
        hvia 2 3 [expr {$x - 0.8}] [expr {$row_pair - 0.65}] [expr {$x + 0.8}] [expr {$row_pair + 0.65}]
        lassign [collector $row_pair out] c1 c2
        hrect m1 [expr {$x - 0.9}] $c1 [expr {$x + 0.9}] [lindex $bus_col 1]
        hvia 1 3 [expr {$x - 0.8}] [expr {[lindex $bus_col 0] + 0.1}] [expr {$x + 0.8}] [expr {[lindex $bus_col 1] - 0.1}]
    }
    set left [expr {$k == 1 ? 0.0 : [lindex $gaps [expr {$k - 1}]] + 0.69}]
    hband m2 $left [expr {$middle + 11.0}] $bus_base
    hband_label [net $k base] m2 [expr {$middle - 11.0}] [expr {$middle - 10.0}] $bus_base
    hband m3 [expr {$middle - 11.0}] [expr {$X + 49.6}] $strip_tail
    hband {m2 m3} [expr {$middle - 11.0}] [expr {$middle + 11.0}] $bus_col
    hband_label [net $k col] m2 [expr {$middle - 1.0}] [expr {$middle + 1.0}] $bus_col

    lassign [base $row_follower out] load1 load2
    if {$k == 1} {
        # no cascode: the collector bus rises straight to the load
        hrect m2 [expr {$middle - 3.0}] [lindex $bus_col 1] [expr {$middle + 3.0}] [expr {$row_follower - 0.885}]
        hrect m3 [expr {$middle - 3.0}] [lindex $bus_col 1] [expr {$middle + 3.0}] 29.6
        hvia 2 3 [expr {$middle - 2.8}] 21.2 [expr {$middle + 2.8}] 29.4
    } else {
        # cascode: base from its bus below, emitter down to the collector bus, collector
        # on a plate up to the load
        set x [expr {$middle - 2.775}]
        hbt npn13G2_nx4 $x $row_cascode out
        lassign [base $row_cascode out] b1 b2
        lassign $bus_casc_base s1 s2
        foreach {x1 x2} [list [expr {$x - 0.9}] [expr {$x + 0.4}] [expr {$x + 5.15}] [expr {$x + 6.45}]] {
            hrect m1 $x1 $s1 $x2 $b2
            hvia 1 2 $x1 [expr {$s1 + 0.05}] $x2 [expr {$s2 - 0.05}]
        }
        hrect m2 [expr {$x - 1.0}] $s1 [expr {$middle + 6.7}] $s2
        hvia 2 5 [expr {$middle + 6.0}] [expr {$s1 + 0.05}] [expr {$middle + 6.6}] [expr {$s2 - 0.05}]
        hvia 2 3 [expr {$x - 0.8}] [expr {$row_cascode - 0.65}] [expr {$x + 6.35}] [expr {$row_cascode + 0.6}]
        hrect m3 [expr {$middle - 3.0}] [lindex $bus_col 1] [expr {$middle + 3.0}] [expr {$row_cascode - 0.65}]
        lassign [collector $row_cascode out] c1 c2
        hrect m1 [expr {$middle - 3.6}] $c1 [expr {$middle + 3.6}] [expr {$row_follower - 0.925}]
    }

    # load between two followers a side; bases on the load line, emitters on the ef
    # strip, collectors up to the vcc bus
    resistor_at $r_load $middle [expr {$side * $row_follower}] 0
    set width [expr {6.7 + ($followers - 1) * 1.85}]
    set inner [expr {$middle + 9.05}]
    set xs [list [expr {$middle - 5.7 - 2 * $width + 3.35}] [expr {$middle - 5.7 - $width + 3.35}] $inner [expr {$inner + $width}]]
    foreach x $xs {
        hbt [hbt_cell $followers] $x $row_follower out
        lassign [span $x $followers 0.8] x1 x2
        hvia 2 3 $x1 [expr {$row_follower - 0.65}] $x2 [expr {$row_follower + 0.65}]
        lassign [span $x $followers] x1 x2
        lassign [collector $row_follower out] c1 c2
        hrect m1 $x1 $c1 $x2 [lindex $bus_vcc 1]
        hvia 1 6 [expr {$x1 + 0.1}] [expr {[lindex $bus_vcc 0] + 0.15}] [expr {$x2 - 0.1}] [expr {[lindex $bus_vcc 1] - 0.15}]
    }
    lassign [span [lindex $xs 0] $followers 0.975] far
    lassign [span [lindex $xs 3] $followers 0.975] - near
    hrect m1 $far $load1 $near $load2
    if {$k == 1} {
        # duty trim resistor at the left end of the load line, its far end led to the
        # trim cascode in the bias column
        set x [expr {$X + 3.0}]
        resistor_at $r_trim $x [expr {$side * 32.0}] 0
        hrect m1 [expr {$x - 0.48}] $load1 $far $load2
        hrect m1 [expr {$x - 0.48}] 29.805 [expr {$x + 0.48}] $load2
        hband {m2 m3} [lindex $gaps 0] [expr {$x + 0.48}] $line_trim
        hband_label [net $k trim] m2 [expr {$x - 0.4}] [expr {$x + 0.4}] $line_trim

        # hold current source on the dcc bus, its resistor led down to the axis rail
        set x [expr {$X + 3.85}]
        hbt npn13G2 $x 24.5 in
        lassign [collector 24.5 in] c1 c2
        lassign $bus_dcc s1 s2
        hrect m1 [expr {$x - 0.925}] $s1 [expr {$x + 0.925}] $c2
        hvia 1 2 [expr {$x - 0.85}] [expr {$s1 + 0.1}] [expr {$x + 0.85}] [expr {$s2 - 0.1}]
        lassign [base 24.5 in] b1 b2
        hrect m1 [expr {$X + 2.3}] $b1 [expr {$x - 0.5}] $b2
        hvia 1 5 [expr {$X + 2.0}] 25.34 [expr {$X + 2.6}] 25.94
        set resistor [expr {$side > 0 ? $r_hold_n : $r_hold_p}]
        set length [expr {$side > 0 ? 2.32 : 3.10}]
        set resistor_x [expr {$X + 8.4}]
        resistor_at $resistor $resistor_x [expr {$side * 24.5}] 0
        hrect m2 [expr {$x + 0.15}] 22.55 [expr {$resistor_x + 0.43}] 23.9
        hlabel [net $k hold]_e m2 [expr {$x + 0.5}] 22.55 [expr {$x + 1.5}] 23.9
        set top [expr {24.5 + $length / 2 + 0.385}]
        hrect m1 [expr {$resistor_x - 0.48}] [expr {$top - 0.29}] [expr {$X + 10.0}] $top
        hrect m1 [expr {$X + 9.2}] [lindex $rail_axis 1] [expr {$X + 10.0}] $top
    }
    hlabel [net $k load] m1 [expr {$middle - 3.0}] $load1 [expr {$middle + 3.0}] $load2
    hrect m2 [expr {$middle - 4.9}] [expr {$row_follower + 0.885}] [expr {$middle + 4.9}] [lindex $bus_vcc 1]
    hband m2 $far $near $bus_vcc
    hvia 2 6 [expr {$middle - 4.6}] [expr {[lindex $bus_vcc 0] + 0.15}] [expr {$middle + 1.0}] [expr {[lindex $bus_vcc 1] - 0.15}]
    set ef_end [expr {$k == 3 ? $right_edge : [lindex $gaps $k] - 0.69}]
    hband m3 [expr {[lindex [span [lindex $xs 0] 1] 0] - 0.1}] $ef_end $strip_ef
    hband_label [net $k ef] m3 [expr {$middle - 3.0}] [expr {$middle + 3.0}] $strip_ef

    # ef strip to the source cascode's drain bus, between the two right followers
    set between [expr {([lindex [span $inner $followers] 1] + [lindex [span [lindex $xs 3] 1] 0]) / 2}]
    set half_width [expr {$k == 3 ? 1.75 : 1.6}]
    set x_nmos [expr {$X + 36.1}]
    set bus_end [expr {$x_nmos + $fingers * 0.83 + 0.4}]
    hrect m3 [expr {$between - $half_width}] [expr {[lindex $strip_ef 1] - 0.6}] [expr {$between + $half_width}] [expr {$row_nmos - 0.6}]
    hrect {m2 m3} [expr {min($x_nmos - 0.1, $between - $half_width)}] [expr {$row_nmos - 2.1}] \
        [expr {max($bus_end, $between + $half_width)}] [expr {$row_nmos - 0.6}]
    set orient [expr {$side > 0 ? "0" : "v"}]
    mos nmos_w[expr {$fingers * 10}]_ng$fingers $x_nmos [expr {$side * $row_nmos}] $orient $fingers 0.83 10 0.45 1.5 5

    # follower sources facing the cascode's source bus, emitter resistors outside
    set width [expr {6.7 + ($sources - 1) * 1.85}]
    set row_left [expr {$middle - 2 * $width}]
    set resistor [expr {$k == 3 ? $r_tail : $r_efsrc}]
    set reach [expr {$k == 3 ? 1.8 : 0.8}]
    lassign $bus_efsrc s1 s2
    hrect {m2 m3} $row_left $s1 [expr {$row_left + 4 * $width}] $s2
    hlabel [net $k efsrc]_c m2 [expr {$x_nmos + 1.0}] $s1 [expr {$x_nmos + 2.0}] $s2
    lassign $bus_ref r1 r2
    hrect m2 [expr {$X + 1.3}] $r1 [expr {$row_left + 4 * $width}] $r2
    hvia 2 5 [expr {$X + 2.0}] [expr {$r1 + 0.05}] [expr {$X + 2.6}] [expr {$r2 - 0.05}]
    for {set i 0} {$i < 4} {incr i} {
        set x [expr {$row_left + 3.35 + $i * $width}]
        set center [expr {$x + ($sources - 1) * 0.925}]
        hbt npn13G2_nx$sources $x $row_efsrc in
        lassign [span $x $sources] x1 x2
        lassign [collector $row_efsrc in] c1 c2
        hrect m1 $x1 $s1 $x2 $c2
        hvia 1 3 [expr {$x1 + 0.1}] [expr {$s1 + 0.15}] [expr {$x2 - 0.1}] [expr {$s2 - 0.15}]
        lassign [base $row_efsrc in] b1 b2
        hrect m1 [expr {$x - 0.9}] $b1 [expr {$x + 0.1}] $r2
        hvia 1 2 [expr {$x - 0.9}] [expr {$r1 + 0.05}] [expr {$x + 0.1}] [expr {$r2 - 0.05}]
        lassign [emitter $row_efsrc in] e1 e2
        hvia 2 3 [expr {$center - 1.0}] [expr {$e1 + 0.2}] [expr {$center + 1.0}] [expr {$e2 - 0.2}]
        hrect m3 [expr {$center - 1.0}] [expr {$e1 + 0.2}] [expr {$center + 1.0}] [expr {$row_efsrc_resistor - 0.5}]
        resistor_at $resistor $center [expr {$side * $row_efsrc_resistor}] 0
        hvia 2 3 [expr {$center - $reach}] [expr {$row_efsrc_resistor - 0.75}] [expr {$center + $reach}] [expr {$row_efsrc_resistor - 0.5}]
        hlabel [net $k efsrc]_e$i m3 [expr {$center - 1.0}] 57.5 [expr {$center + 1.0}] 58.0
    }

    # substrate taps beside the source cascode
    set gap_left [lindex $gaps [expr {$k - 1}]]
    set gap_right [lindex $gaps $k]
    lassign $strip_tap t1 t2
    hptap [expr {$gap_left - 1.0}] $t1 [expr {$x_nmos - 1.8}] $t2
    hptap [expr {$bus_end + 1.2}] $t1 [expr {$gap_right + 1.0}] $t2

    # reference diode of the stage above the axis
    if {$side > 0} {
        set x [expr {$X + 8.35}]
        hbt npn13G2_nx2 $x $row_ref out
        lassign [base $row_ref out] b1 b2
        lassign [collector $row_ref out] c1 c2
        hrect m1 [expr {$x - 2.4}] $b1 [expr {$x - 0.9}] $b2
        hrect m1 [expr {$x - 2.4}] $c1 [expr {$x - 0.9}] $c2
        hrect m1 [expr {$x - 2.4}] $b1 [expr {$x - 1.6}] $c2
        hrect m1 [expr {$X + 2.0}] [expr {$row_ref - 0.4}] [expr {$x - 1.6}] [expr {$row_ref + 0.4}]
        hvia 1 5 [expr {$X + 2.0}] [expr {$row_ref - 0.3}] [expr {$X + 2.6}] [expr {$row_ref + 0.3}]
        hlabel ref$k m1 [expr {$x - 2.4}] [expr {$row_ref - 0.4}] [expr {$x - 1.6}] [expr {$row_ref + 0.4}]
        set resistor_x [expr {$X + 15.5}]
        resistor_at $r_ref $resistor_x [expr {$side * $row_ref}] 0
        hrect m2 [expr {$x + 2.0}] [expr {$row_ref - 1.05}] [expr {$resistor_x + 0.9}] [expr {$row_ref - 0.4}]
        hlabel ref${k}_e m2 [expr {$x + 3.0}] [expr {$row_ref - 1.05}] [expr {$x + 4.0}] [expr {$row_ref - 0.4}]
        hrect m1 [expr {$resistor_x - 0.9}] [expr {$row_ref + 0.735}] [expr {$resistor_x + 2.4}] [expr {$row_ref + 1.025}]
        hrect m1 [expr {$resistor_x + 1.6}] [lindex $strip_tap 0] [expr {$resistor_x + 2.4}] [expr {$row_ref + 1.025}]
    }
}

proc damp {x} {
    global r_damp side strip_ef
    foreach side {1 -1} {
        resistor_at $r_damp $x [expr {$side * 23.1}] 90
        hvia 2 3 [expr {$x - 1.0}] [expr {[lindex $strip_ef 0] + 0.2}] [expr {$x - 0.75}] [expr {[lindex $strip_ef 1] - 0.2}]
    }
}

for {set k 1} {$k <= 3} {incr k} {
    set X [dict get $column_x $k]
    tail $k $X
    foreach side {1 -1} {
        half $k $X
    }
    if {$k < 3} {
        damp [lindex $gaps $k]
    }

    # bias lines of the stage on m5, each dropped onto its track
    rect m5 [expr {$X + 2.0}] -59.77 [expr {$X + 2.6}] 59.77
    track_via ref$k [expr {$X + 2.0}] [expr {$X + 2.6}]
    rect m5 [expr {$X + 34.7}] -48.7 [expr {$X + 35.8}] 48.7
    track_via casc_gate [expr {$X + 34.7}] [expr {$X + 35.8}]
    if {$k > 1} {
        set middle [expr {$X + ($k == 3 ? 33.0 : 24.0)}]
        rect m5 [expr {$middle + 6.0}] -22.22 [expr {$middle + 6.6}] 22.22
        track_via casc_base [expr {$middle + 6.0}] [expr {$middle + 6.6}]
    }
}

# bias column: terminations, duty trim cascodes and pmos mirror, the level string below
# the axis and the decoupling capacitors over all of it. Its nets meet on m3 lanes along
# the column's right side, from which the m4 tracks leave for the stages.
set lane [dict create ctap 32.5 pin_bias 33.5 trim_gate 34.5 casc_gate 35.5 casc_base 36.5 ref1 37.5 ref2 38.5 ref3 39.5]
set lane_span [dict create ctap {-11.1 25.3} pin_bias {-45.0 47.6} trim_gate {-51.1 22.6} \
    casc_gate {-47.6 -0.3} casc_base {-40.8 -1.4} ref1 {-46.55 35.85} ref2 {1.4 36.85} ref3 {2.5 37.85}]

proc lane {name} {
    set x [dict get $::lane $name]
    list [expr {$x - 0.25}] [expr {$x + 0.25}]
}

# m2 from x across to a lane, with a via onto it
proc lane_tap {name x d1 d2} {
    lassign [lane $name] l1 l2
    hrect m2 $x $d1 $l2 $d2
    hvia 2 3 $l1 $d1 $l2 $d2
}

# a capacitor's top plate led out on topmetal1 to an m5 island over its lane
proc island {name d} {
    lassign [lane $name] l1 l2
    hvia 3 5 $l1 [expr {$d - 0.3}] $l2 [expr {$d + 0.3}]
    hvia 5 6 [expr {$l2 + 0.2}] [expr {$d - 0.4}] [expr {$l2 + 1.0}] [expr {$d + 0.4}]
    hrect m5 [expr {$l1 - 0.07}] [expr {$d - 0.5}] [expr {$l2 + 1.12}] [expr {$d + 0.5}]
    hrect m6 30.9 [expr {$d - 1.0}] [expr {$l2 + 1.45}] [expr {$d + 1.0}]
}

dict for {name span} $lane_span {
    lassign [lane $name] x1 x2
    rect m3 $x1 [lindex $span 0] $x2 [lindex $span 1]
    net_label $name m3 $x1 [expr {[lindex $span 0] + 0.1}] $x2 [expr {[lindex $span 0] + 0.6}]
}
set stage1 [dict get $column_x 1]

foreach side {1 -1} {
    set name [expr {$side > 0 ? "n" : "p"}]

    # termination, its centre tap on the ctap lane
    resistor_at $r_load 26.0 [expr {$side * 11.8}] 0
    lane_tap ctap 30.8 10.58 10.88
    hpin in_$name m2 0 12.6 1 13.4

    # trim cascode, turned so that its gate leaves toward the lanes
    mos nmos_w240_ng24 29.5 [expr {$side * 32.5}] [expr {$side > 0 ? "180" : "h"}] 24 0.83 10 0.45 1.5 2
    lane_tap trim_gate 30.1 21.9 22.3
    hband m2 0 9.3 $bus_dcc
    hband m2 29.5 [expr {$stage1 + 5.0}] $bus_dcc
    hpin dcc_$name m2 0 [lindex $bus_dcc 0] 1 [lindex $bus_dcc 1]
    hband m2 29.5 [lindex $gaps 0] $line_trim
    hptap 9.5 15.0 [expr {[lindex $gaps 0] + 1.0}] 16.2
    hvia 1 5 [expr {[lindex $gaps 0] - 0.8}] 15.2 [expr {[lindex $gaps 0] + 0.8}] 16.0

    # capacitors: plates on one vcc sheet per half, fed from topmetal1 between them
    place $c_large 16.1 [expr {$side * 17.0}] 0
    place $c_small 21.1 [expr {$side * 47.96}] 0
    hrect m5 10.5 32.6 31.7 37.36
    hband m6 0.5 [lindex $gaps 0] {34.0 35.8}
    hvia 5 6 11.0 34.3 31.2 35.5
}

# top plates above the axis, and the pin-bias resistor from ctap
set side 1
island ctap 6.5
island pin_bias 47.0
resistor_at [dict get $string pin] 31.0 27.0 0
lane_tap ctap 30.6 24.8 25.1
lane_tap pin_bias 30.6 28.9 29.2

# pmos mirror: the diode's gate pad is led down to its drain and out to the ib pin; the
# mirror drains reach their lanes on m4 in steps, so that no two cross
mos pmos_w10_ng1 2.5 41.0 0 1 0.88 10.19 0.5 1.5 1
foreach x {4.68 10.38 16.08} {
    mos pmos_w50_ng5 $x 41.0 0 5 0.88 10 0.5 1.5 0
}
rect m1 1.2 39.0 2.0 51.89
rect m2 0 38.9 3.0 40.4
stack 1 2 1.25 39.05 1.95 40.25
pin ib m2 0 38.9 1 40.4
rect m1 1.2 51.45 20.44 51.85
rect {m2 m3} 2.4 52.3 20.88 53.99
rect nwell 1.88 40.38 21.4 56.7
ntap 2.5 55.0 20.5 56.2
stack 1 5 12.0 55.2 20.0 56.0
stack 3 5 11.0 52.5 20.5 53.8
foreach name {ref1 ref2 ref3} x {6.5 12.2 17.9} d {35.3 36.3 37.3} {
    stack 2 4 $x 39.1 [expr {$x + 1.0}] 40.2
    rect m4 $x [expr {$d - 0.3}] [expr {$x + 1.0}] 40.2
    lassign [lane $name] l1 l2
    rect m4 $x [expr {$d - 0.35}] [expr {$l2 + 0.07}] [expr {$d + 0.35}]
    stack 3 4 $l1 [expr {$d - 0.25}] $l2 [expr {$d + 0.25}]
    net_label $name m4 $x [expr {$d - 0.3}] [expr {$x + 1.0}] [expr {$d + 0.3}]
}

# start capacitor in the first stage, bottom plate on the tap strip there
set x [expr {$stage1 + 23.1}]
place $c_start $x 44.1 0
rect m5 [expr {$x - 3.1}] 38.9 [expr {$x - 1.1}] 41.0
stack 1 5 [expr {$x - 2.9}] 39.1 [expr {$x - 1.3}] 39.9
stack 5 6 [expr {$x - 5.7}] 44.6 [expr {$x - 4.9}] 45.4
stack 4 5 [expr {$x - 5.7}] 44.75 [expr {$x - 4.9}] 45.25
rect m6 [expr {$x - 6.15}] 44.15 [expr {$x - 2.3}] 45.85
rect m4 1.2 44.7 [expr {$x - 4.9}] 45.3
stack 1 4 1.25 44.75 1.95 45.25
net_label ib m4 3.0 44.7 4.0 45.3

# level string below the axis: four resistors side by side, inner ends level at d 40.3
set side -1
island casc_base 6.5
island casc_gate 47.0
foreach key {base pin gate trim} x {29.0 26.8 24.6 22.4} length {2.06 3.62 8.64 8.80} {
    resistor_at [dict get $string $key] $x [expr {-(40.685 + $length / 2)}] 0
}
hrect m1 26.32 40.0 29.48 40.59
lane_tap casc_base 26.5 40.0 40.5
stack 2 5 28.6 -42.86 29.4 -43.12
hrect m1 25.45 44.4 25.95 49.71
hrect m1 25.45 44.4 26.4 44.69
hrect m1 25.0 49.42 25.95 49.71
lane_tap pin_bias 26.5 44.4 44.7
hrect m1 21.92 40.0 25.08 40.59
hrect m1 22.0 38.5 23.0 40.59
stack 1 2 22.1 -38.55 22.9 -38.95
lane_tap casc_gate 17.2 38.5 39.0
hrect m2 18.4 49.3 22.9 50.8
lane_tap trim_gate 22.0 50.3 50.8

# string cascode and transistor, its emitter resistor led out to the vee rail
mos nmos_w5_ng1 18.5 -42.0 v 1 0.83 5 0.45 1.5 1
hrect m1 17.2 38.5 17.8 47.7
stack 1 2 17.25 -38.55 17.75 -38.95
hrect m2 12.0 39.9 19.73 41.4
hlabel string_c m2 14.5 39.9 15.5 41.4
hbt npn13G2 13.0 44.5 in
hrect m1 12.075 39.9 13.925 43.48
stack 1 2 12.15 -40.0 13.85 -41.3
hrect m1 12.3 45.52 13.7 46.27
stack 1 4 12.4 -45.8 13.6 -46.2
hrect m4 12.4 45.7 37.75 46.3
lassign [lane ref1] l1 l2
stack 3 4 $l1 -45.75 $l2 -46.25
resistor_at $r_string 7.5 -44.5 0
hrect m2 7.1 43.5 12.5 44.0
hlabel string_e m2 9.0 43.5 10.0 44.0
hrect m1 7.1 45.235 7.9 [lindex $rail_vee 0]

# vee: rails over substrate taps, m5 straps in the gaps and topmetal1 along both edges
lassign $rail_axis a1 a2
lassign $rail_vee v1 v2
set first [expr {[lindex $gaps 0] - 1.0}]
set last [expr {[lindex $gaps end] + 1.0}]
foreach side {1 -1} {
    hrect {m1 m2} $first $a1 $last $a2
    hptap $first 10.45 $last 11.85
    hrect {m1 m2} 0.5 $v1 $last $v2
    hptap 0.5 61.95 $last 63.4
    hband m6 0 $right_edge $rail_top
    hband m6 $first $right_edge $rail_vcc
}
foreach x $gaps {
    rect m5 [expr {$x - 1.0}] -63.6 [expr {$x + 1.0}] 63.6
    foreach side {1 -1} {
        foreach {d1 d2} {10.5 11.75 39.1 39.9 61.65 63.4} {
            hvia 1 5 [expr {$x - 0.8}] $d1 [expr {$x + 0.8}] $d2
        }
        hvia 5 6 [expr {$x - 0.8}] 60.3 [expr {$x + 0.8}] 63.2
    }
}
rect m6 [expr {$right_edge - 4.5}] -37.5 [expr {$right_edge - 0.5}] 37.5
pin vcc m6 [expr {$right_edge - 4.5}] -1.0 [expr {$right_edge - 0.5}] 1.0
pin vee m6 0 [lindex $rail_top 0] 2.0 [lindex $rail_top 1]
foreach side {1 -1} {
    hpin [net 3 ef] m3 [expr {$right_edge - 1.0}] [lindex $strip_ef 0] $right_edge [lindex $strip_ef 1]
}

# tracks along the axis, each from its lane to the last stage that takes it
set reach [dict create ref1 1 ref2 2 ref3 3 casc_gate 3 casc_base 3]
dict for {name span} $track {
    lassign $span y1 y2
    lassign [lane $name] x1 x2
    set X [dict get $column_x [dict get $reach $name]]
    set end [dict get [dict create ref1 3.0 ref2 3.0 ref3 3.0 casc_gate 36.0 casc_base 40.0] $name]
    rect m4 $x1 $y1 [expr {$X + $end}] $y2
    stack 3 4 $x1 [expr {$y1 + 0.05}] $x2 [expr {$y2 - 0.05}]
}

gds write $build/lenmux_clkamp.gds
quit -noprompt
