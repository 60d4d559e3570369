# selector core and dummy path, drawn from the kit's device cells
# writes build/layout/lenmux_core.gds

source layout/common.tcl

read_kit
pcell npn13G2_nx4 npn13G2 Nx=4

set load_length [dict create out 1.66 dummy 1.66]
dict for {kind length} $load_length {
    dict set r_load $kind [resistor 10 $length]
}
set r_deg [resistor 2 0.9]
set r_tail [resistor 2 3.59]
set c_load [capacitor 2.6 2.6]

load lenmux_core
box values 0 0 0 0

# drawing helpers
# y is absolute; a half is drawn in outward distance d from the cascode emitters
set side 1

proc hrect {layers x1 d1 x2 d2} {
    rect $layers $x1 [expr {$::side * $d1}] $x2 [expr {$::side * $d2}]
}

# the A half lies above the cascodes, flipped, so both halves face the cascodes
proc flipped {orient} {
    if {$::side < 0} {return $orient}
    return [dict get {0 v h 180} $orient]
}

# bus edges in outward distance
# The clock and data-collector buses run over n-well tied to vcc, between vcc shields.
# These nets follow vcc, and their capacitance to vee would draw supply ripple through
# the loads: as substrate capacitance it put a notch near 45 GHz into the core output's
# supply response and lifted the output follower's supply-driven peaking past 1 dB.
# The p input and split-tail buses run between the two data rows, the n ones between
# the outer data row and the tails. Side by side, the input buses had 5.9 fF between
# them, which cost RLM, and capacitance between the split-tail buses acts across R_deg.
set bus [dict create \
    ck_on {13.54 14.14} ck_off {15.14 15.74} shield {16.74 17.34} col_p {18.34 19.84} col_n {21.34 22.84} \
    shield2 {23.84 24.44} in_p {31.0 31.3} ofs_p {32.8 33.1} in_n {38.1 38.4} ofs_n {39.6 39.9} \
    tail_bias {54.08 54.88} vee {60.92 64.92}]

# n-well edges and tap edges
set wells {{13.6 24.5 16.54 17.54}}

proc near {name} {lindex [dict get $::bus $name] 0}
proc far {name} {lindex [dict get $::bus $name] 1}

# m1 strap from a device bar to a bus, with its via
proc m1_strap {x halfwidth d name} {
    hrect m1 [expr {$x - $halfwidth}] $d [expr {$x + $halfwidth}] [far $name]
    hrect via1 [expr {$x - $halfwidth}] [near $name] [expr {$x + $halfwidth}] [far $name]
}

# m3 strap from an emitter to a bus
proc m3_strap {x halfwidth d name} {
    hrect m3 [expr {$x - $halfwidth}] $d [expr {$x + $halfwidth}] [far $name]
    hrect via2 [expr {$x - $halfwidth}] [near $name] [expr {$x + $halfwidth}] [far $name]
}

# m1 link between the bars of two devices stacked in one column, run beside them
# at the given side
proc link {x side bar1 bar2} {
    set outer [expr {$x + $side * 2.4}]
    hrect m1 $x [lindex $bar1 0] $outer [lindex $bar1 1]
    hrect m1 $x [lindex $bar2 0] $outer [lindex $bar2 1]
    hrect m1 [expr {$x + $side * 1.6}] [lindex $bar1 0] $outer [lindex $bar2 1]
}

# bars of a device turned to face the cascodes, from its row
proc collector {row} {list [expr {$row - 1.25}] [expr {$row - 1.01}]}
proc base {row} {list [expr {$row + 1.02}] [expr {$row + 1.26}]}

# emitter resistor below a tail, its m3 strap from the emitter and its m1 to vee; the
# strap carries a label with the tail's emitter net name
proc emitter_resistor {name x row halfwidth} {
    global r_tail row_resistor side
    resistor_at $r_tail $x [expr {$side * $row_resistor}] [flipped 0]
    hrect m3 [expr {$x - $halfwidth}] [expr {$row - 0.5}] [expr {$x + $halfwidth}] [expr {$row_resistor - 2.19}]
    hrect m3 [expr {$x - 0.5}] [expr {$row_resistor - 2.19}] [expr {$x + 0.5}] [expr {$row_resistor - 1.88}]
    hrect via2 [expr {$x - 0.5}] [expr {$row_resistor - 2.19}] [expr {$x + 0.5}] [expr {$row_resistor - 1.88}]
    hrect m1 [expr {$x - 0.9}] [expr {$row_resistor + 1.89}] [expr {$x + 0.9}] [near vee]
    hrect {} [expr {$x - $halfwidth}] [expr {$row + 2.5}] [expr {$x + $halfwidth}] [expr {$row + 3.0}]
    label $name c m3
}

# rows; each array is two rows of eight, and the four rows of a half abut
set row_quad 9.61
set row_data {28.82 35.93}
set row_tail {50.15 43.04}
set row_resistor 58.085
set pitch 6.7
set columns {-22.875 -10.625 10.625 22.875}
set edge 30.15
set spine {32.6 33.6}

# The tail bias join runs 3.3 um from the ck_p join. Right beside it, it took 1.7 fF
# of ck_p into the tail bias.
set tail_join {-40.6 -39.8}
set vee_edge 44.6

# polarity of array columns 1 to 4, mirrored about the centre column; both rows of a
# column have one polarity
set pattern {p n n p}

proc polarity {k} {lindex $::pattern [expr {abs($k) - 1}]}

proc half {cell} {
    global side row_quad row_data row_tail pitch columns r_deg wells edge spine tail_join vee_edge
    set side [expr {$cell eq "a" ? 1 : -1}]
    lassign $row_data data1 data2
    lassign $row_tail tail1 tail2
    lassign $spine spine_in spine_out

    # quads: dummy 1, 1, 2, dummy 2 from left to right
    foreach xc $columns col {col_p col_p col_n col_n} ck {ck_off ck_on ck_on ck_off} {
        set orient [expr {$xc < 0 ? "0" : "h"}]
        set origin [expr {$xc < 0 ? $xc - 2.775 : $xc + 2.775}]
        place npn13G2_nx4 $origin [expr {$side * $row_quad}] [flipped $orient]

        # collector to the cascode emitter
        # The via stack sits 1.6 um off the emitter bar, because its coupling to the
        # emitter does not cancel between the two quads of an inactive cell.
        hrect m1 [expr {$xc - 1.0}] [expr {$row_quad - 3.0}] [expr {$xc + 1.0}] [expr {$row_quad - 1.02}]
        hrect {via1 via2} [expr {$xc - 1.0}] [expr {$row_quad - 3.0}] [expr {$xc + 1.0}] [expr {$row_quad - 2.4}]
        hrect m3 [expr {$xc - 1.0}] 0 [expr {$xc + 1.0}] [expr {$row_quad - 2.4}]

        m1_strap $xc 1.0 [expr {$row_quad + 1.02}] $ck
        hrect via2 [expr {$xc - 3.0}] [expr {$row_quad - 0.5}] [expr {$xc + 3.0}] [expr {$row_quad + 0.5}]
        m3_strap $xc 1.0 $row_quad $col
    }

    # data pairs over split tails, two of each in a column; the column's collectors
    # and bases are linked beside the devices, and one m3 strap down its middle ties
    # both data emitters, both tail collectors and the split-tail bus
    set count [dict create p 0 n 0]
    for {set k -4} {$k <= 4} {incr k} {
        if {$k == 0} continue
        set x [expr {$k * $pitch}]
        set out [expr {$k < 0 ? -1 : 1}]
        set p [polarity $k]

        foreach row $row_data {
            place npn13G2 $x [expr {$side * $row}] [flipped 0]
            hrect via2 [expr {$x - 0.25}] [expr {$row - 0.5}] [expr {$x + 0.25}] [expr {$row + 0.5}]
        }
        m1_strap $x 0.5 [expr {$data1 - 1.01}] col_$p
        foreach row $row_data {
            set bar [collector $row]
            hrect m1 $x [lindex $bar 0] [expr {$x + $out * 2.25}] [lindex $bar 1]
            hrect {m1 via1 via2} [expr {$x + $out * 1.75}] [expr {[lindex $bar 0] - 0.2}] [expr {$x + $out * 2.25}] [lindex $bar 1]
        }
        hrect m3 [expr {$x + $out * 1.75}] [expr {[lindex [collector $data1] 0] - 0.2}] [expr {$x + $out * 2.25}] [lindex [collector $data2] 1]
        link $x [expr {-$out}] [base $data1] [base $data2]
        if {$p eq "p"} {
            hrect via1 [expr {$x - $out * 1.6}] [near in_p] [expr {$x - $out * 2.4}] [far in_p]
        } else {
            m1_strap $x 0.3 [expr {$data2 + 1.02}] in_n
        }

        foreach row $row_tail {
            place npn13G2 $x [expr {$side * $row}] [flipped 0]
            hrect m1 [expr {$x - 0.4}] [expr {$row - 2.0}] [expr {$x + 0.4}] [expr {$row - 1.01}]
            hrect {via1 via2} [expr {$x - 0.4}] [expr {$row - 2.0}] [expr {$x + 0.4}] [expr {$row - 1.1}]
        }
        hrect m3 [expr {$x - 0.25}] [expr {$data1 - 0.5}] [expr {$x + 0.25}] [expr {$tail1 - 1.1}]
        hrect via2 [expr {$x - 0.25}] [near ofs_$p] [expr {$x + 0.25}] [far ofs_$p]
        link $x [expr {-$out}] [base $tail2] [base $tail1]
        m1_strap $x 0.5 [expr {$tail1 + 1.02}] tail_bias

        # emitter resistors to vee, each emitter net labelled with its tail's name; the
        # emitters leave by m2 to straps at the sides, clear of the middle strap
        foreach row $row_tail toward [list $out [expr {-$out}]] {
            dict incr count $p
            set strap [expr {$x + $toward * 1.7}]
            hrect m2 $x [expr {$row - 0.3}] [expr {$x + $toward * 2.2}] [expr {$row + 0.3}]
            hrect via2 [expr {$strap - 0.25}] [expr {$row - 0.3}] [expr {$strap + 0.25}] [expr {$row + 0.3}]
            emitter_resistor deg_$cell[dict get $count $p]$p $strap $row 0.25
        }
    }

    # degeneration across the split tails, in the centre column of the outer data row
    resistor_at $r_deg 0 [expr {$side * $data2}] 90
    hrect via2 -0.93 [expr {$data2 - 0.6}] -0.6 [expr {$data2 + 0.6}]
    hrect via2 0.6 [expr {$data2 - 0.6}] 0.93 [expr {$data2 + 0.6}]
    hrect m3 -1.38 [expr {$data2 - 0.6}] -0.6 [far ofs_p]
    hrect via2 -1.38 [near ofs_p] -0.6 [far ofs_p]
    hrect m3 0.6 [expr {$data2 - 0.6}] 1.38 [far ofs_n]
    hrect via2 0.6 [near ofs_n] 1.38 [far ofs_n]

    # tail reference in the outer tail row, diode connected by a strap beside the emitter
    place npn13G2 0 [expr {$side * $tail1}] [flipped 0]
    hrect m1 -0.9 [expr {$tail1 - 1.25}] 1.8 [expr {$tail1 - 1.01}]
    hrect m1 -0.9 [expr {$tail1 + 1.02}] 1.8 [expr {$tail1 + 1.26}]
    hrect m1 1.3 [expr {$tail1 - 1.25}] 1.8 [expr {$tail1 + 1.26}]
    m1_strap 0 0.8 [expr {$tail1 + 1.02}] tail_bias
    hrect via2 -0.5 [expr {$tail1 - 0.5}] 0.5 [expr {$tail1 + 0.5}]
    emitter_resistor deg_ref[expr {$cell eq "a" ? 1 : 2}] 0 $tail1 0.5

    # buses; each clock bus reaches only as far as its quads
    foreach name {col_p col_n ofs_p in_p in_n ofs_n} {
        hrect m2 -$edge [near $name] $edge [far $name]
    }
    foreach name {shield shield2} {
        hrect m2 -$spine_out [near $name] $spine_out [far $name]
        hrect {via2 via3 via4} -$spine_out [near $name] -$spine_in [far $name]
        hrect {via2 via3 via4} $spine_in [near $name] $spine_out [far $name]
    }
    hrect m2 [lindex $tail_join 0] [near tail_bias] $edge [far tail_bias]
    set ck_p [expr {$cell eq "a" ? "ck_on" : "ck_off"}]
    set ck_n [expr {$cell eq "a" ? "ck_off" : "ck_on"}]
    set reach [dict create ck_on 11.625 ck_off 23.875]
    hrect m2 -36.5 [near $ck_p] [dict get $reach $ck_p] [far $ck_p]
    hrect m2 [expr {-[dict get $reach $ck_n]}] [near $ck_n] 36.5 [far $ck_n]
    hrect via2 -36.5 [near $ck_p] -35.5 [far $ck_p]
    hrect via2 35.5 [near $ck_n] 36.5 [far $ck_n]
    hrect via2 [lindex $tail_join 0] [near tail_bias] [lindex $tail_join 1] [far tail_bias]

    # n-well under the collector channel, tapped at both ends up to the vcc spines on metal5
    foreach well $wells {
        lassign $well low high tap_low tap_high
        hrect nwell -34.0 $low 34.0 $high
        foreach sign {-1 1} {
            hrect m1 [expr {$sign * 31.0}] $tap_low [expr {$sign * $spine_out}] $tap_high
            hrect nsd [expr {$sign * 31.0}] $tap_low [expr {$sign * 32.0}] $tap_high
            hrect nsc [expr {$sign * 31.15}] [expr {$tap_low + 0.15}] [expr {$sign * 31.85}] [expr {$tap_high - 0.15}]
            hrect {via1 via2 via3 via4} [expr {$sign * $spine_in}] $tap_low [expr {$sign * $spine_out}] $tap_high
        }
    }

    # vee bus over its substrate taps
    set tap [expr {$vee_edge - 0.2}]
    set contact [expr {$vee_edge - 0.4}]
    hrect {m1 m2} -$vee_edge [near vee] $vee_edge [far vee]
    hrect psd -$tap [expr {[near vee] + 0.8}] $tap [expr {[far vee] - 0.8}]
    hrect psc -$contact [expr {[near vee] + 1.0}] $contact [expr {[far vee] - 1.0}]
    hrect via1 -$vee_edge [near vee] $vee_edge [expr {[near vee] + 0.7}]
    hrect via1 -$vee_edge [expr {[far vee] - 0.7}] $vee_edge [far vee]

    # pins
    set left [expr {-$edge}]
    set right [expr {$edge - 1}]
    foreach {net name x} [list in_p in${cell}_p $left in_n in${cell}_n $right ofs_p ofs${cell}_p $left ofs_n ofs${cell}_n $right] {
        pin $name m2 $x [expr {$side * [near $net]}] [expr {$x + 1}] [expr {$side * [far $net]}]
    }
}

half a
half b

# cascodes over the load columns; sum straps from both halves meet on their emitters
foreach xc $columns {
    set orient [expr {$xc < 0 ? "0" : "h"}]
    place npn13G2_nx4 [expr {$xc < 0 ? $xc - 2.775 : $xc + 2.775}] 0 $orient
    rect via2 [expr {$xc - 3.0}] -0.5 [expr {$xc + 3.0}] 0.5
    rect m1 [expr {$xc - 3.6}] 1.02 [expr {$xc + 3.6}] 2.4
    rect via1 [expr {$xc - 3.4}] 1.1 [expr {$xc + 3.4}] 2.3
    rect m1 [expr {$xc - 1.0}] -5.0 [expr {$xc + 1.0}] -1.02
    rect via1 [expr {$xc - 1.0}] -5.0 [expr {$xc + 1.0}] -4.2
}
rect m2 -29.5 -5.0 29.5 -4.2
pin casc_base m2 -29.5 -5.0 -28.5 -4.2

# loads, turned so that each sits beside its cascode: output loads in the centre,
# dummy loads outside, the dummy path the mirror image of the output path
set load_y 1.87
foreach {x orient kind} {-31.56 90 dummy -1.94 90 out 1.94 270 out 31.56 270 dummy} {
    resistor_at [dict get $r_load $kind] $x $load_y $orient
}

# a turned load's terminal bar, inner edge or middle, from the load's centre
proc bar {kind where} {
    expr {[dict get $::load_length $kind] / 2 + ($where eq "inner" ? 0.055 : 0.24)}
}

# collector to load
foreach {xc load kind name} {-22.875 -31.56 dummy {} -10.625 -1.94 out out_n 10.625 1.94 out out_p 22.875 31.56 dummy {}} {
    set toward [expr {$load > $xc ? -1 : 1}]
    set terminal [expr {$load + $toward * [bar $kind middle]}]
    rect m2 $xc 1.02 $terminal 3.2
    rect m2 [expr {$xc - 3.6}] 1.02 [expr {$xc + 3.6}] 2.4
    if {$name ne ""} {
        pin $name m2 [expr {$terminal + $toward * 0.2}] 1.5 [expr {$terminal + $toward * 1.2}] 2.7
    }
}

# capacitors from the core outputs and dummy loads to vcc, under the vcc band, each
# bottom plate taken down to its collector strap at the side toward the load
foreach {x toward} {-26.5 -1 -6.0 1 6.0 -1 26.5 1} {
    place $c_load $x $load_y 0
    set via [expr {$x + $toward * 1.65}]
    rect {via2 via3 via4} [expr {$via - 0.25}] 1.3 [expr {$via + 0.25}] 2.9
}

# vcc on TopMetal1 across the band, down to each load's far terminal and to the
# n-well spines at both sides
set vcc_low [expr {$load_y - 2.5}]
set vcc_high [expr {$load_y + 2.5}]
rect m6 -35.0 $vcc_low 35.0 $vcc_high
set inner [expr {1.94 - [bar out inner]}]
set outer [expr {31.56 + [bar dummy inner]}]
foreach {x1 x2} [list -$inner $inner -34.0 -$outer $outer 34.0] {
    rect m2 $x1 [expr {$load_y - 4.5}] $x2 [expr {$load_y + 4.5}]
    rect {via2 via3 via4 via5} $x1 [expr {$vcc_low + 0.5}] $x2 [expr {$vcc_high - 0.5}]
}
set reach [far shield2]
lassign $spine spine_in spine_out
foreach sign {-1 1} {
    rect m5 [expr {$sign * $spine_in}] -$reach [expr {$sign * $spine_out}] $reach
    rect via5 [expr {$sign * ($spine_in + 0.05)}] [expr {$vcc_low + 0.5}] [expr {$sign * ($spine_out - 0.05)}] [expr {$vcc_high - 0.5}]
}
pin vcc m6 -35.0 $vcc_low -33.0 $vcc_high

# joins between the halves at the sides
rect m3 -36.5 -15.74 -35.5 14.14
rect m3 35.5 -14.14 36.5 15.74
set reach [far tail_bias]
lassign $tail_join join_left join_right
rect m3 $join_left -$reach $join_right $reach
set reach [far vee]
set vee_join [expr {$vee_edge - 3.0}]
rect m2 -$vee_edge -$reach -$vee_join $reach
rect m2 $vee_join -$reach $vee_edge $reach
pin ck_p m3 -36.5 -1 -35.5 1
pin ck_n m3 35.5 -1 36.5 1
pin tail_bias m3 $join_left -1 $join_right 1
pin vee m2 -$vee_edge -1 -$vee_join 1

gds write $build/lenmux_core.gds
quit -noprompt
