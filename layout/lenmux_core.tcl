# selector core and dummy path, drawn from the kit's device cells
# run from the project root after layout/npn13G2_nx4.py; writes build/layout/lenmux_core.gds

set build build/layout
set kit $env(PDK_ROOT)/ihp-sg13g2

# gds writer for the extblock marker
# Magic writes rppd without EXTBlock (111/0), so LVS would find no resistor there. Each
# resistor gets a read-only marker cell that covers its body and heads as the kit's own
# rppd cell does.
proc gds_real {value} {
    set exponent 64
    while {$value >= 1.0} {set value [expr {$value / 16.0}]; incr exponent}
    while {$value < 0.0625} {set value [expr {$value * 16.0}]; incr exponent -1}
    binary format W [expr {($exponent << 56) | wide($value * 2.0**56 + 0.5)}]
}

proc gds_record {type {data ""}} {
    if {[string length $data] % 2} {append data \0}
    return [binary format SuH4 [expr {[string length $data] + 4}] $type]$data
}

proc write_marker {path name width height} {
    set x [expr {round($width * 500)}]
    set y [expr {round($height * 500)}]
    set date [binary format S12 {2000 1 1 0 0 0 2000 1 1 0 0 0}]
    set gds [gds_record 0002 [binary format S 600]][gds_record 0102 $date][gds_record 0206 marker]
    append gds [gds_record 0305 [gds_real 0.001][gds_real 1e-9]]
    append gds [gds_record 0502 $date][gds_record 0606 $name][gds_record 0800]
    append gds [gds_record 0D02 [binary format S 111]][gds_record 0E02 [binary format S 0]]
    append gds [gds_record 1003 [binary format I10 [list -$x -$y $x -$y $x $y -$x $y -$x -$y]]]
    append gds [gds_record 1100][gds_record 0700][gds_record 0400]
    set channel [open $path wb]
    puts -nonewline $channel $gds
    close $channel
}

# device cells
box values 0 0 0 0
gds readonly true
gds read $kit/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
gds read $build/npn13G2_nx4.gds

proc resistor {w l} {
    set cell [magic::gencell_makecell sg13g2::rppd w $w l $l bar 0 guard 0]
    # poly grown by 0.2 um across the body and by 0.18 um at the heads
    write_marker $::build/extblock_$cell.gds extblock_$cell [expr {$w + 0.4}] [expr {$l + 1.22}]
    gds read $::build/extblock_$cell.gds
    return $cell
}

set load_length [dict create out 1.66 dummy 1.66]
dict for {kind length} $load_length {
    dict set r_load $kind [resistor 10 $length]
}
set r_deg [resistor 2 1.05]
set r_tail [resistor 2 3.59]

load lenmux_core
box values 0 0 0 0

# drawing helpers
# y is absolute; a half is drawn in outward distance d from the cascode emitters
set side 1

proc rect {layers x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    foreach layer $layers {
        paint $layer
    }
}

proc hrect {layers x1 d1 x2 d2} {
    rect $layers $x1 [expr {$::side * $d1}] $x2 [expr {$::side * $d2}]
}

proc place {cell x y orient} {
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
}

proc resistor_at {cell x y orient} {
    place $cell $x $y $orient
    place extblock_$cell $x $y $orient
}

proc pin {name layer x1 y1 x2 y2} {
    rect {} $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

# the A half lies above the cascodes, flipped, so both halves face the cascodes
proc flipped {orient} {
    if {$::side < 0} {return $orient}
    return [dict get {0 v h 180} $orient]
}

# bus edges in outward distance
# The clock, data-collector, split-tail and input buses run over n-well tied to vcc,
# between vcc shields. These nets follow vcc, and their capacitance to vee would draw
# supply ripple through the loads: as substrate capacitance it put a notch near 45 GHz
# into the core output's supply response and lifted the output follower's
# supply-driven peaking past 1 dB. The split-tail buses sit at the channel's two edges,
# because capacitance between them acts across R_deg and lifts the core's peaking.
set bus [dict create \
    ck_on {13.54 14.14} ck_off {15.14 15.74} shield {16.74 17.34} col_p {18.34 19.84} col_n {21.34 22.84} \
    shield2 {23.84 24.44} ofs_p {32.75 33.15} in_p {34.15 34.65} in_n {35.65 36.15} ofs_n {37.15 37.55} \
    tail_bias {45.86 46.66} vee {52.7 56.7}]

# n-well edges and tap edges
set wells {{13.6 24.5 16.54 17.54} {32.6 37.7 34.8 35.5}}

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

# rows
set row_quad 9.61
set row_data 28.82
set row_tail 41.93
set row_resistor 49.865
set pitch 6.7
set columns {-22.875 -10.625 10.625 22.875}

# polarity of array columns 1 to 8, mirrored about the centre column
set pattern {p n n p p n n p}

proc polarity {k} {lindex $::pattern [expr {abs($k) - 1}]}

proc half {cell} {
    global side row_quad row_data row_tail row_resistor pitch columns r_deg r_tail wells
    set side [expr {$cell eq "a" ? 1 : -1}]

    # quads: dummy 1, 1, 2, dummy 2 from left to right
    foreach xc $columns col {col_p col_p col_n col_n} ck {ck_off ck_on ck_on ck_off} {
        set orient [expr {$xc < 0 ? "0" : "h"}]
        set origin [expr {$xc < 0 ? $xc - 2.775 : $xc + 2.775}]
        place npn13G2_nx4 $origin [expr {$side * $row_quad}] [flipped $orient]

        # collector to the cascode emitter
        hrect m1 [expr {$xc - 1.0}] [expr {$row_quad - 2.4}] [expr {$xc + 1.0}] [expr {$row_quad - 1.02}]
        hrect {via1 via2} [expr {$xc - 1.0}] [expr {$row_quad - 2.4}] [expr {$xc + 1.0}] [expr {$row_quad - 1.1}]
        hrect m3 [expr {$xc - 1.0}] 0 [expr {$xc + 1.0}] [expr {$row_quad - 1.1}]

        m1_strap $xc 1.0 [expr {$row_quad + 1.02}] $ck
        hrect via2 [expr {$xc - 3.0}] [expr {$row_quad - 0.5}] [expr {$xc + 3.0}] [expr {$row_quad + 0.5}]
        m3_strap $xc 1.0 $row_quad $col
    }

    # data pairs over split tails; one m3 strap ties each data emitter to the tail
    # collector below it and to its split-tail bus
    for {set k -8} {$k <= 8} {incr k} {
        set x [expr {$k * $pitch}]
        if {$k == 0} continue
        set p [polarity $k]

        place npn13G2 $x [expr {$side * $row_data}] [flipped 0]
        m1_strap $x 0.8 [expr {$row_data - 1.01}] col_$p
        m1_strap $x 0.8 [expr {$row_data + 1.02}] in_$p
        hrect via2 [expr {$x - 0.5}] [expr {$row_data - 0.5}] [expr {$x + 0.5}] [expr {$row_data + 0.5}]

        place npn13G2 $x [expr {$side * $row_tail}] [flipped 0]
        hrect m1 [expr {$x - 0.8}] [expr {$row_tail - 2.0}] [expr {$x + 0.8}] [expr {$row_tail - 1.01}]
        hrect {via1 via2} [expr {$x - 0.8}] [expr {$row_tail - 2.0}] [expr {$x + 0.8}] [expr {$row_tail - 1.1}]
        hrect m3 [expr {$x - 0.25}] [expr {$row_data - 0.5}] [expr {$x + 0.25}] [expr {$row_tail - 1.1}]
        hrect via2 [expr {$x - 0.25}] [near ofs_$p] [expr {$x + 0.25}] [far ofs_$p]
        m1_strap $x 0.8 [expr {$row_tail + 1.02}] tail_bias
    }

    # degeneration across the split tails, in the centre column
    resistor_at $r_deg 0 [expr {$side * $row_data}] 90
    hrect via2 -0.93 [expr {$row_data - 0.6}] -0.6 [expr {$row_data + 0.6}]
    hrect via2 0.6 [expr {$row_data - 0.6}] 0.93 [expr {$row_data + 0.6}]
    hrect m3 -1.38 [expr {$row_data - 0.6}] -0.6 [far ofs_p]
    hrect via2 -1.38 [near ofs_p] -0.6 [far ofs_p]
    hrect m3 0.6 [expr {$row_data - 0.6}] 1.38 [far ofs_n]
    hrect via2 0.6 [near ofs_n] 1.38 [far ofs_n]

    # tail reference, diode connected by a strap beside the emitter
    place npn13G2 0 [expr {$side * $row_tail}] [flipped 0]
    hrect m1 -0.9 [expr {$row_tail - 1.25}] 1.8 [expr {$row_tail - 1.01}]
    hrect m1 -0.9 [expr {$row_tail + 1.02}] 1.8 [expr {$row_tail + 1.26}]
    hrect m1 1.3 [expr {$row_tail - 1.25}] 1.8 [expr {$row_tail + 1.26}]
    m1_strap 0 0.8 [expr {$row_tail + 1.02}] tail_bias

    # emitter resistors to vee, each emitter net labelled with its tail's name
    set count [dict create p 0 n 0]
    for {set k -8} {$k <= 8} {incr k} {
        set x [expr {$k * $pitch}]
        if {$k == 0} {
            set name deg_ref[expr {$cell eq "a" ? 1 : 2}]
        } else {
            set p [polarity $k]
            dict incr count $p
            set name deg_$cell[dict get $count $p]$p
        }
        resistor_at $r_tail $x [expr {$side * $row_resistor}] [flipped 0]
        hrect via2 [expr {$x - 0.5}] [expr {$row_tail - 0.5}] [expr {$x + 0.5}] [expr {$row_tail + 0.5}]
        hrect m3 [expr {$x - 0.5}] [expr {$row_tail - 0.5}] [expr {$x + 0.5}] [expr {$row_resistor - 1.88}]
        hrect via2 [expr {$x - 0.5}] [expr {$row_resistor - 2.19}] [expr {$x + 0.5}] [expr {$row_resistor - 1.88}]
        hrect m1 [expr {$x - 0.9}] [expr {$row_resistor + 1.89}] [expr {$x + 0.9}] [near vee]
        hrect {} [expr {$x - 0.5}] [expr {$row_tail + 2.5}] [expr {$x + 0.5}] [expr {$row_tail + 3.0}]
        label $name c m3
    }

    # buses; each clock bus reaches only as far as its quads
    foreach name {col_p col_n ofs_p in_p in_n ofs_n} {
        hrect m2 -56.95 [near $name] 56.95 [far $name]
    }
    foreach name {shield shield2} {
        hrect m2 -59.9 [near $name] 59.9 [far $name]
        hrect {via2 via3 via4} -59.9 [near $name] -58.9 [far $name]
        hrect {via2 via3 via4} 58.9 [near $name] 59.9 [far $name]
    }
    hrect m2 -61.3 [near tail_bias] 56.95 [far tail_bias]
    set ck_p [expr {$cell eq "a" ? "ck_on" : "ck_off"}]
    set ck_n [expr {$cell eq "a" ? "ck_off" : "ck_on"}]
    set reach [dict create ck_on 11.625 ck_off 23.875]
    hrect m2 -36.5 [near $ck_p] [dict get $reach $ck_p] [far $ck_p]
    hrect m2 [expr {-[dict get $reach $ck_n]}] [near $ck_n] 36.5 [far $ck_n]
    hrect via2 -36.5 [near $ck_p] -35.5 [far $ck_p]
    hrect via2 35.5 [near $ck_n] 36.5 [far $ck_n]
    hrect via2 -61.3 [near tail_bias] -60.5 [far tail_bias]

    # n-well under the channels, tapped at both ends up to the vcc spines on metal5
    foreach well $wells {
        lassign $well low high tap_low tap_high
        hrect nwell -60.3 $low 60.3 $high
        foreach sign {-1 1} {
            hrect m1 [expr {$sign * 57.6}] $tap_low [expr {$sign * 59.9}] $tap_high
            hrect nsd [expr {$sign * 57.6}] $tap_low [expr {$sign * 58.6}] $tap_high
            hrect nsc [expr {$sign * 57.75}] [expr {$tap_low + 0.15}] [expr {$sign * 58.45}] [expr {$tap_high - 0.15}]
            hrect {via1 via2 via3 via4} [expr {$sign * 58.9}] $tap_low [expr {$sign * 59.9}] $tap_high
        }
    }

    # vee bus over its substrate taps
    hrect {m1 m2} -64.8 [near vee] 64.8 [far vee]
    hrect psd -64.6 [expr {[near vee] + 0.8}] 64.6 [expr {[far vee] - 0.8}]
    hrect psc -64.4 [expr {[near vee] + 1.0}] 64.4 [expr {[far vee] - 1.0}]
    hrect via1 -64.8 [near vee] 64.8 [expr {[near vee] + 0.7}]
    hrect via1 -64.8 [expr {[far vee] - 0.7}] 64.8 [far vee]

    # pins
    foreach {net name x} [list in_p in${cell}_p -56.95 in_n in${cell}_n 55.95 ofs_p ofs${cell}_p -56.95 ofs_n ofs${cell}_n 55.95] {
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

# vcc on TopMetal1 across the band, down to each load's far terminal and to the
# n-well spines at both sides
set vcc_low [expr {$load_y - 2.5}]
set vcc_high [expr {$load_y + 2.5}]
rect m6 -60.5 $vcc_low 60.5 $vcc_high
set inner [expr {1.94 - [bar out inner]}]
set outer [expr {31.56 + [bar dummy inner]}]
foreach {x1 x2} [list -$inner $inner -34.0 -$outer $outer 34.0] {
    rect m2 $x1 [expr {$load_y - 4.5}] $x2 [expr {$load_y + 4.5}]
    rect {via2 via3 via4 via5} $x1 [expr {$vcc_low + 0.5}] $x2 [expr {$vcc_high - 0.5}]
}
set spine [expr {[lindex $wells end 3]}]
foreach sign {-1 1} {
    rect m5 [expr {$sign * 58.9}] -$spine [expr {$sign * 59.9}] $spine
    rect via5 [expr {$sign * 58.95}] [expr {$vcc_low + 0.5}] [expr {$sign * 59.85}] [expr {$vcc_high - 0.5}]
}
pin vcc m6 -60.5 $vcc_low -58.5 $vcc_high

# joins between the halves at the sides
rect m3 -36.5 -15.74 -35.5 14.14
rect m3 35.5 -14.14 36.5 15.74
rect m3 -61.3 -46.66 -60.5 46.66
rect m2 -64.8 -56.7 -61.8 56.7
rect m2 61.8 -56.7 64.8 56.7
pin ck_p m3 -36.5 -1 -35.5 1
pin ck_n m3 35.5 -1 36.5 1
pin tail_bias m3 -61.3 -1 -60.5 1
pin vee m2 -64.8 -1 -61.8 1

gds write $build/lenmux_core.gds
quit -noprompt
