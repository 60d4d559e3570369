# input buffer, drawn from the kit's device cells
# writes build/layout/lenmux_inbuf.gds

source layout/common.tcl

read_kit
pcell npn13G2_nx2 npn13G2 Nx=2
pcell nmos_w40_ng8 nmosHV w=40u l=0.45u ng=8
pcell nmos_w2_ng1 nmosHV w=2u l=0.45u ng=1
pcell nmos_w10_ng2 nmosHV w=10u l=0.45u ng=2
pcell pmos_w20_ng2 pmosHV w=20u l=1u ng=2
pcell pmos_w40_ng4 pmosHV w=40u l=1u ng=4

set r_term [resistor 6 0.885]
set r_col [resistor 8 0.885]
set r_shift [resistor 16 2.97]
set r_comp [resistor 1 13.35]
set r_src [resistor 4 6.1]
set r_sink [resistor 2 17.85]
set r_gcas [resistor 1 7.98]
set r_tap [resistor 1 7.42]
set r_tap_ctr [resistor 1 3.58]
set r_kick [resistor 0.5 20]
set c_shift [capacitor 43 43]
set c_ctr [capacitor 20 20]
set c_tap [capacitor 10 10]
set c_start [capacitor 2 2]
set c_kick [capacitor 10 10]
set c_gcas [capacitor 8 8]

load lenmux_inbuf
box values 0 0 0 0

# MOS PCell straps
# metal1 widened over every source and drain strip, metal2 on top, via1 between; returns
# the strip centres from the left
proc strips {x0 y0 count pitch height} {
    set centres {}
    for {set k 0} {$k <= $count} {incr k} {
        set x [expr {$x0 + 0.15 + $k * $pitch}]
        rect m1 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] [expr {$y0 + $height}]
        rect m2 [expr {$x - 0.25}] $y0 [expr {$x + 0.25}] [expr {$y0 + $height}]
        rect via1 [expr {$x - 0.15}] [expr {$y0 + 0.1}] [expr {$x + 0.15}] [expr {$y0 + $height - 0.1}]
        lappend centres $x
    }
    return $centres
}

# poly bar joining the gate fingers beyond one edge of the active, contacted to metal1
proc gate_bar {x1 x2 edge toward} {
    rect poly $x1 [expr {$edge + $toward * 0.1}] $x2 [expr {$edge + $toward * 0.9}]
    rect m1 $x1 [expr {$edge + $toward * 0.3}] $x2 [expr {$edge + $toward * 0.9}]
    rect pc [expr {$x1 + 0.1}] [expr {$edge + $toward * 0.35}] [expr {$x2 - 0.1}] [expr {$edge + $toward * 0.75}]
}

# follower and source rows
# both rows interleave p and n in common-centroid order; x is a device's centre
set pitch 8.55
set pattern {p n n p p n n p}
set columns {}
for {set k 0} {$k < 8} {incr k} {
    lappend columns [expr {($k - 3.5) * $pitch}]
}
set row_end [expr {4 * $pitch}]

proc nx2 {xc y} {
    place npn13G2_nx2 [expr {$xc - 0.925}] $y 0
}

# bus spans in y
set bus [dict create \
    col_n {5.0 6.2} col_p {8.2 9.4} in_p {-4.6 -4.2} in_n {-6.2 -5.8} \
    ef_p {-11.0 -9.8} ef_n {-14.0 -12.8} \
    src_p {-80.6 -78.8} src_n {-83.6 -81.8} ref {-92.9 -92.3} vee {-107.0 -102.0}]

# top edge of the bypass capacitors' bottom plates
set cap_top -14.8

proc low {name} {lindex [dict get $::bus $name] 0}
proc high {name} {lindex [dict get $::bus $name] 1}

# followers
# collectors up to the collector buses, bases down to the input buses, emitters on metal3
# across both to the follower buses. Over its own bypass capacitor a landing stacks up to
# a finger of the bottom plate. The follower buses lie apart and the plates reach them only
# in fingers, because capacitance between ef_p and ef_n counts twice in the differential
# load of the followers.
foreach xc $columns p $pattern {
    nx2 $xc 0
    rect m1 [expr {$xc - 1.0}] 1.02 [expr {$xc + 1.0}] [high col_$p]
    rect via1 [expr {$xc - 0.9}] [expr {[low col_$p] + 0.1}] [expr {$xc + 0.9}] [expr {[high col_$p] - 0.1}]
    rect m1 [expr {$xc - 0.3}] [low in_$p] [expr {$xc + 0.3}] -1.26
    rect via1 [expr {$xc - 0.2}] [low in_$p] [expr {$xc + 0.2}] [high in_$p]
    rect via2 [expr {$xc - 1.5}] -0.6 [expr {$xc + 1.5}] 0.6
    rect m3 [expr {$xc - 0.5}] [low ef_$p] [expr {$xc + 0.5}] 0.6
    set own [expr {($p eq "p") == ($xc < 0)}]
    if {$own} {
        rect m3 [expr {$xc - 1.5}] [low ef_$p] [expr {$xc + 1.5}] [high ef_$p]
        stack 2 5 [expr {$xc - 1.4}] [expr {[low ef_$p] + 0.2}] [expr {$xc + 1.4}] [expr {[high ef_$p] - 0.2}]
        rect m5 [expr {$xc - 1.6}] $cap_top [expr {$xc + 1.6}] [expr {[high ef_$p] + 0.2}]
    } else {
        rect via2 [expr {$xc - 0.45}] [expr {[low ef_$p] + 0.1}] [expr {$xc + 0.45}] [expr {[high ef_$p] - 0.1}]
    }
}
foreach name {col_n col_p in_p in_n ef_p ef_n} {
    set left [expr {[string match in_* $name] ? -45.5 : -$row_end}]
    rect m2 $left [low $name] $row_end [high $name]
    net_label $name m2 -1.0 [low $name] 1.0 [high $name]
}

# substrate tap under the input buses, joined to the vee spine at the left
ptap -37.5 -8.4 $row_end -7.2

# collector resistors to vcc
# Both sit by the axis, so that no part of a 1.2 um bus carries more than two
# collectors. The n one reaches its bus over the p bus on metal3.
set col_y 12.5
foreach {p x} {p -4.5 n 4.5} {
    resistor_at $r_col $x $col_y 0
    if {$p eq "p"} {
        rect m2 [expr {$x - 3.93}] [high col_p] [expr {$x + 3.93}] 12.0
    } else {
        rect m2 [expr {$x - 3.93}] 10.8 [expr {$x + 3.93}] 12.0
        rect m3 [expr {$x - 3.93}] [low col_n] [expr {$x + 3.93}] 12.0
        rect via2 [expr {$x - 3.6}] 10.9 [expr {$x + 3.6}] 11.9
        rect via2 [expr {$x - 3.6}] [expr {[low col_n] + 0.2}] [expr {$x + 3.6}] [expr {[high col_n] - 0.2}]
    }
    rect m2 [expr {$x - 3.93}] 13.0 [expr {$x + 3.93}] 16.4
    stack 2 6 [expr {$x - 3.4}] 13.6 [expr {$x + 3.4}] 15.9
}

# vcc on TopMetal1 across the top and down the right side to the bias
lassign {51.5 56.5} spine_left spine_right
rect m6 -58.3 13.0 $spine_right 19.0
rect m6 $spine_left -69.9 $spine_right 19.0

# termination
# each resistor has its input head on its own input bus; the centre-tap heads meet on
# metal3 and go up to the bottom plate of the centre-tap capacitor
set term_x -41.0
resistor_at $r_term $term_x -3.72 0
resistor_at $r_term $term_x -6.68 0
rect m2 [expr {$term_x - 2.93}] -3.2225 [expr {$term_x + 2.93}] -2.4
rect m2 [expr {$term_x - 2.93}] -8.0 [expr {$term_x + 2.93}] -7.1775
rect m3 -43.8 -8.0 -42.8 -2.4
rect via2 -43.7 -7.9 -42.9 -7.25
stack 2 5 [expr {$term_x - 2.6}] -3.15 [expr {$term_x + 2.6}] -2.5
rect {m3 m4} [expr {$term_x - 2.8}] -3.22 [expr {$term_x + 2.8}] -2.4
net_label ctr m3 -43.8 -6.0 -42.8 -5.0

set ctr_x -48.5
set ctr_y 10.0
place $c_ctr $ctr_x $ctr_y 0
rect m5 -44.0 -3.4 -38.0 0.0
rect m5 -38.0 16.2 -35.0 18.0

# centre tap feed from the tap node
resistor_at $r_tap_ctr -36.0 19.27 0
rect m2 -36.8 16.4 -35.2 17.425
stack 2 5 -36.7 16.5 -35.3 17.3
rect m2 -36.45 21.0 48.8 21.6
rect via2 48.2 21.0 48.8 21.6

# bypass capacitors, top plate on the shifted output
set cap_y [expr {$cap_top - 22.1}]
set cap_x 24.0
foreach sign {-1 1} {
    place $c_shift [expr {$sign * $cap_x}] $cap_y 0
}

# level shift, compensation and follower sources, mirrored about the axis
set shift_y -62.6
set mos_y -72.4
set mos_height 5.0
set mos_pitch 0.83
foreach sign {-1 1} p {p n} {
    set x [expr {$sign * 15.0}]
    resistor_at $r_shift $x $shift_y 0

    # upper head to the bottom plate
    rect m5 [expr {$x - 7.5}] -61.3 [expr {$x + 7.5}] -59.0
    rect m2 [expr {$x - 7.93}] -61.06 [expr {$x + 7.93}] -59.3
    stack 2 5 [expr {$x - 7.0}] -60.9 [expr {$x + 7.0}] -59.5

    # lower head: the output pad, reaching the top plate through a stack at the side
    set outer [expr {$sign * 28.5}]
    set inner [expr {$sign * 7.0}]
    rect m2 $inner -65.2 $outer -64.14
    rect m2 [expr {$sign * 24.5}] -65.2 $outer -62.2
    stack 2 6 [expr {$sign * 25.0}] -64.9 [expr {$sign * 28.0}] -62.5
    rect m6 [expr {$sign * 24.5}] -65.4 $outer -57.6

    # output to the pin at the side
    rect m2 $outer -65.2 [expr {$sign * 36.5}] -64.14
    pin out_$p m2 [expr {$sign * 35.5}] -65.2 [expr {$sign * 36.5}] -64.14

    # cascode: drains up to the output pad, sources down to a pad, gates on a bar below
    set x0 [expr {$x - 3.47}]
    place nmos_w40_ng8 $x0 $mos_y 0
    set centres [strips $x0 $mos_y 8 $mos_pitch $mos_height]
    foreach centre $centres k {0 1 2 3 4 5 6 7 8} {
        if {$k % 2} {
            rect m2 [expr {$centre - 0.3}] [expr {$mos_y + $mos_height}] [expr {$centre + 0.3}] -65.2
        } else {
            rect m2 [expr {$centre - 0.3}] -73.6 [expr {$centre + 0.3}] $mos_y
        }
    }
    gate_bar [expr {$x0 + 0.34}] [expr {$x0 + 6.6}] $mos_y -1
    rect m2 [expr {$x0 - 0.1}] -75.0 [expr {$x0 + 7.04}] -73.6
    if {$p eq "p"} {
        rect m2 $x0 -78.8 [expr {$x0 + 6.94}] -75.0
    } else {
        rect m2 $x0 -78.0 [expr {$x0 + 6.94}] -75.0
        rect via2 [expr {$x0 + 0.3}] -77.8 [expr {$x0 + 6.64}] -75.2
        rect m3 $x0 [low src_n] [expr {$x0 + 6.94}] -75.0
        rect via2 [expr {$x0 + 0.3}] [expr {[low src_n] + 0.2}] [expr {$x0 + 6.64}] [expr {[high src_n] - 0.2}]
    }
}

# compensation across the outputs
resistor_at $r_comp 0 -67.2 90
foreach sign {-1 1} {
    rect m2 [expr {$sign * 6.73}] -67.63 [expr {$sign * 7.3}] -65.2
}

# gate line from both cascodes to the bias
rect m1 -18.13 -73.3 44.475 -72.7
net_label gcas m1 0 -73.3 1.0 -72.7

# substrate tap between the cascodes and the source row
ptap -37.5 -77.6 $row_end -76.0

# source row
# collectors up to the source buses, bases down to the ref bus, each emitter on metal3
# down to its own resistor; the strap carries the emitter net's name
set src_y -88.4
set src_r -96.975
set count [dict create p 0 n 0]
foreach xc $columns p $pattern {
    nx2 $xc $src_y
    rect m1 [expr {$xc - 1.0}] [expr {$src_y + 1.02}] [expr {$xc + 1.0}] [high src_$p]
    rect via1 [expr {$xc - 0.9}] [expr {[low src_$p] + 0.1}] [expr {$xc + 0.9}] [expr {[high src_$p] - 0.1}]
    rect m1 [expr {$xc - 0.3}] [low ref] [expr {$xc + 0.3}] [expr {$src_y - 1.26}]
    rect via1 [expr {$xc - 0.2}] [low ref] [expr {$xc + 0.2}] [high ref]
    rect via2 [expr {$xc - 1.5}] [expr {$src_y - 0.6}] [expr {$xc + 1.5}] [expr {$src_y + 0.6}]
    rect m3 [expr {$xc - 0.5}] -93.87 [expr {$xc + 0.5}] [expr {$src_y + 0.6}]

    resistor_at $r_src $xc $src_r 0
    rect m2 [expr {$xc - 1.93}] -93.87 [expr {$xc + 1.93}] -93.2
    rect m3 [expr {$xc - 1.6}] -93.87 [expr {$xc + 1.6}] -93.2
    rect via2 [expr {$xc - 1.5}] -93.8 [expr {$xc + 1.5}] -93.27
    rect m2 [expr {$xc - 1.93}] [high vee] [expr {$xc + 1.93}] -100.08

    dict incr count $p
    net_label src_$p[dict get $count $p] m3 [expr {$xc - 0.5}] -92.0 [expr {$xc + 0.5}] -91.0
}
foreach name {src_p src_n} {
    rect m2 -$row_end [low $name] $row_end [high $name]
    net_label $name m2 -1.0 [low $name] 1.0 [high $name]
}
rect m2 -$row_end [low ref] 51.3 [high ref]
net_label ref m2 -1.0 [low ref] 1.0 [high ref]

# bias sinks
# three exact copies of the reference leg beside the source row: tap sink, cascode-gate
# sink and the reference diode; their emitter resistors lie across below them
set sinks [dict create tap 37.55 gcas 44.25 ref 50.95]
set sink_r [dict create tap -94.5 gcas -97.5 ref -100.5]
set sink_r_x 46.0
dict for {name xc} $sinks {
    place npn13G2 $xc $src_y 0
    rect m1 [expr {$xc - 0.3}] [low ref] [expr {$xc + 0.3}] [expr {$src_y - 1.26}]
    rect via1 [expr {$xc - 0.2}] [low ref] [expr {$xc + 0.2}] [high ref]
    rect via2 [expr {$xc - 0.7}] [expr {$src_y - 0.6}] [expr {$xc + 0.7}] [expr {$src_y + 0.6}]

    set y [dict get $sink_r $name]
    resistor_at $r_sink $sink_r_x $y 90
    rect m3 [expr {$xc - 0.5}] [expr {$y - 0.9}] [expr {$xc + 0.5}] [expr {$src_y + 0.6}]
    rect m3 36.1 [expr {$y - 0.9}] [expr {$xc + 0.5}] [expr {$y + 0.9}]
    rect m2 36.1 [expr {$y - 0.93}] 37.02 [expr {$y + 0.93}]
    rect via2 36.2 [expr {$y - 0.75}] 36.9 [expr {$y + 0.75}]
    net_label ${name}_e m3 [expr {$xc - 0.5}] -92.0 [expr {$xc + 0.5}] -91.0
}
rect m2 54.98 -95.43 56.0 [high vee]

# reference diode: collector to the ref line above, base to the ref bus below, joined
# beside the emitter
set xc [dict get $sinks ref]
rect m1 [expr {$xc - 0.925}] [expr {$src_y + 1.01}] [expr {$xc + 1.8}] [expr {$src_y + 1.25}]
rect m1 [expr {$xc - 0.975}] [expr {$src_y - 1.26}] [expr {$xc + 1.8}] [expr {$src_y - 1.02}]
rect m1 [expr {$xc + 1.3}] [expr {$src_y - 1.26}] [expr {$xc + 1.8}] [expr {$src_y + 1.25}]
rect m1 [expr {$xc - 0.4}] [expr {$src_y + 1.01}] [expr {$xc + 0.4}] -85.6
rect via1 [expr {$xc - 0.35}] -86.3 [expr {$xc + 0.35}] -85.7
rect m2 [expr {$xc - 0.5}] -86.4 71.84 -85.6

# tap cascode and gate diode over their sinks
set nmos_y -83.4
foreach {name x0} [list tap [expr {[dict get $sinks tap] - 0.565}] gcas [expr {[dict get $sinks gcas] - 0.565}]] {
    place nmos_w2_ng1 $x0 $nmos_y 0
    strips $x0 $nmos_y 1 $mos_pitch 2.0
    gate_bar [expr {$x0 + 0.34}] [expr {$x0 + 0.79}] [expr {$nmos_y + 2.0}] 1
    rect m1 [expr {$x0 - 0.05}] [expr {$src_y + 1.01}] [expr {$x0 + 0.35}] $nmos_y
    rect m1 [expr {$x0 + 0.34}] [expr {$nmos_y + 2.9}] [expr {$x0 + 0.79}] -72.7
    net_label ${name}_m m1 [expr {$x0 - 0.05}] -85.0 [expr {$x0 + 0.35}] -84.5
    if {$name eq "gcas"} {
        rect m1 [expr {$x0 + 0.78}] [expr {$nmos_y + 1.9}] [expr {$x0 + 1.18}] [expr {$nmos_y + 2.9}]
        rect m1 [expr {$x0 + 0.34}] [expr {$nmos_y + 2.3}] [expr {$x0 + 1.18}] [expr {$nmos_y + 2.9}]
        rect m1 [expr {$x0 + 0.79}] -79.0 47.43 -78.5
    } else {
        rect m2 [expr {$x0 + 0.73}] $nmos_y [expr {$x0 + 1.23}] -79.6
    }
}

# gate and tap resistors from vcc
resistor_at $r_gcas 47.0 -74.5 0
resistor_at $r_tap 49.5 -74.5 0
rect m2 46.57 -70.455 47.43 -69.6
rect m2 49.07 -70.735 49.93 -69.6

# tap node: to its resistor, its capacitor and up the right side to the centre-tap feed
set tap_x0 [expr {[dict get $sinks tap] - 0.565 + 0.73}]
rect m2 $tap_x0 -80.2 49.93 -79.6
rect m2 49.07 -80.2 49.93 -78.265
rect via2 48.2 -80.2 48.8 -79.6
rect m3 48.2 -80.2 48.8 21.6
net_label tap m3 48.2 0 48.8 1.0

place $c_tap 54.0 -57.0 0
rect m5 47.9 -63.6 50.0 -62.0
stack 3 5 48.2 -63.4 48.8 -62.8

# local vcc strap, up to the TopMetal1 spine
rect m2 46.5 -69.6 80.0 -68.2
stack 2 6 52.0 -69.4 56.0 -68.4

# reference mirror and its diode in one n-well, sources up to the vcc strap, gates on a
# bar below
set pmos_y -82.6
set diode_x0 63.0
set mirror_x0 67.3
place pmos_w20_ng2 $diode_x0 $pmos_y 0
place pmos_w40_ng4 $mirror_x0 $pmos_y 0
rect nwell 62.0 -84.0 74.2 -69.9
ntap 62.6 -71.6 73.6 -70.4
rect {m1 m2} 62.4 -71.8 73.8 -70.2
rect m2 62.4 -71.8 73.8 -68.2
rect via1 62.6 -71.6 73.6 -70.4
set diode [strips $diode_x0 $pmos_y 2 1.38 10.0]
set mirror [strips $mirror_x0 $pmos_y 4 1.38 10.0]
foreach centre [concat $diode $mirror] k {0 1 2 0 1 2 3 4} {
    if {$k % 2 == 0} {
        rect m2 [expr {$centre - 0.3}] [expr {$pmos_y + 10.0}] [expr {$centre + 0.3}] -69.6
    }
}
gate_bar [expr {$diode_x0 + 0.34}] [expr {$mirror_x0 + 5.48}] $pmos_y -1
set centre [lindex $diode 1]
rect m2 [expr {$centre - 0.25}] -83.5 [expr {$centre + 0.25}] $pmos_y
rect via1 [expr {$centre - 0.15}] -83.45 [expr {$centre + 0.15}] -82.95
foreach centre [list [lindex $mirror 1] [lindex $mirror 3]] {
    rect m2 [expr {$centre - 0.3}] -86.4 [expr {$centre + 0.3}] $pmos_y
}

# supply kick on ref
# the nmos diode between the strap and the mirror: sources down to the ref line, drain
# and gate bar up to the kick landing, which carries the bleed resistor below and the
# kick capacitor's bottom plate above
set kick_x0 57.0
set kick_y -78.5
place nmos_w10_ng2 $kick_x0 $kick_y 0
set kick_strips [strips $kick_x0 $kick_y 2 $mos_pitch 5.0]
foreach centre [list [lindex $kick_strips 0] [lindex $kick_strips 2]] {
    rect m2 [expr {$centre - 0.3}] -86.4 [expr {$centre + 0.3}] $kick_y
}
gate_bar [expr {$kick_x0 + 0.34}] [expr {$kick_x0 + 1.62}] [expr {$kick_y + 5.0}] 1
rect m1 [expr {$kick_x0 + 0.78}] [expr {$kick_y + 4.9}] [expr {$kick_x0 + 1.18}] [expr {$kick_y + 5.9}]
rect m1 [expr {$kick_x0 + 1.62}] -73.2 61.4 -72.6
rect m1 60.2 -73.2 61.4 -71.8
stack 1 5 60.4 -73.0 61.2 -72.0
rect m5 60.33 -72.07 61.9 -62.0
net_label kick m5 60.4 -68.0 61.2 -67.0

resistor_at $r_kick 60.8 -85.0 0
rect m1 60.55 -74.9 61.05 -73.2
rect m2 60.5 -75.2 61.1 -74.5
rect m2 60.4 -102.0 61.2 -95.1

# substrate tap for the diode's latch-up distance
ptap 62.0 -91.0 64.0 -89.6
rect m1 62.5 -102.0 63.5 -91.0

place $c_kick 67.0 -57.0 0

# cascode gate capacitor, its bottom plate back to the end of the gate line on metal4,
# clear of the bypass capacitor's plate
place $c_gcas 67.0 -46.0 0
rect m1 44.475 -73.3 46.3 -72.7
stack 1 4 45.4 -73.25 46.2 -72.75
rect m4 45.33 -73.32 47.8 -72.5
rect m4 47.0 -73.32 47.8 -46.7
rect m4 47.0 -47.5 63.47 -46.7
stack 4 5 62.6 -47.4 63.4 -46.8

# both capacitors' top plates to the vcc spine
rect m6 $spine_right -61.5 66.0 -42.5

# start-up capacitor from ib to vee
rect m1 72.5 -85.5 76.5 -82.9
stack 1 6 74.3 -85.3 76.2 -83.1
place $c_start 75.5 -92.0 0
rect m6 74.3 -92.6 76.7 -82.6
rect m5 73.0 -105.7 78.0 -92.8
stack 2 5 73.3 -105.8 77.7 -102.2
pin ib m1 72.5 -85.5 73.5 -84.5

# vee bus over its substrate taps, with the spine at the left that ties the upper taps
ptap -37.5 [low vee] 78.5 [high vee]
rect m2 -37.5 [low vee] 78.5 [high vee]
rect via1 -37.3 [expr {[low vee] + 0.1}] 70.0 [expr {[low vee] + 0.8}]
rect m3 -37.5 [low vee] -36.0 -7.2
stack 1 3 -37.3 -8.3 -36.2 -7.3
stack 1 3 -37.3 -77.4 -36.2 -76.2
rect via2 -37.3 [expr {[low vee] + 0.2}] -36.2 [expr {[high vee] - 0.2}]

# pins
foreach name {in_p in_n} {
    pin $name m2 -45.5 [low $name] -44.5 [high $name]
}
pin vee m2 -37.5 [low vee] -35.5 [high vee]
pin vcc m6 $spine_left 17.0 $spine_right 19.0

gds write $build/lenmux_inbuf.gds
quit -noprompt
