# procedures that the block layout scripts share; they run from the project root

set build build/layout
set kit $env(PDK_ROOT)/ihp-sg13g2
file mkdir $build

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

    # moved in whole, because builds of two blocks may write one marker at once
    set partial $path.[pid]
    set channel [open $partial wb]
    puts -nonewline $channel $gds
    close $channel
    file rename -force $partial $path
}

# device cells
# The kit's GDS holds the one-emitter npn13G2. Everything else that the deck accepts
# comes from KLayout's PCells, each run in a python process of its own.
proc read_kit {} {
    box values 0 0 0 0
    gds readonly true
    gds read $::kit/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
}

proc pcell {name device args} {
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    exec $python layout/pcell.py $::build/$name.gds $name $device {*}$args
    gds read $::build/$name.gds
    return $name
}

proc resistor {w l} {
    set cell [magic::gencell_makecell sg13g2::rppd w $w l $l bar 0 guard 0]
    # poly grown by 0.2 um across the body and by 0.18 um at the heads, the length
    # rounded up to 10 nm so that both ends stay on the 5 nm grid
    set length [expr {ceil(($l + 1.22) * 100 - 1e-6) / 100.0}]
    write_marker $::build/extblock_$cell.gds extblock_$cell [expr {$w + 0.4}] $length
    gds read $::build/extblock_$cell.gds
    return $cell
}

proc capacitor {w l} {
    magic::gencell_makecell sg13g2::cap_cmim w $w l $l
}

# drawing, in um
proc rect {layers x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    foreach layer $layers {
        paint $layer
    }
}

# via stack from metal LOW to metal HIGH; each metal is grown past the cuts, so the
# maximal deck's endcap rules hold wherever magic's cut grid falls
proc stack {low high x1 y1 x2 y2} {
    for {set level $low} {$level <= $high} {incr level} {
        set margin [expr {$level == 6 ? 0.45 : ($level == 5 && $high == 6 ? 0.12 : 0.07)}]
        rect m$level [expr {min($x1, $x2) - $margin}] [expr {min($y1, $y2) - $margin}] \
            [expr {max($x1, $x2) + $margin}] [expr {max($y1, $y2) + $margin}]
    }
    for {set level $low} {$level < $high} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
    }
}

# substrate tap on vee, n-well tap on vcc
proc ptap {x1 y1 x2 y2} {
    rect {psd m1} $x1 $y1 $x2 $y2
    rect psc [expr {min($x1, $x2) + 0.2}] [expr {min($y1, $y2) + 0.2}] [expr {max($x1, $x2) - 0.2}] [expr {max($y1, $y2) - 0.2}]
}

proc ntap {x1 y1 x2 y2} {
    rect nwell [expr {min($x1, $x2) - 0.5}] [expr {min($y1, $y2) - 0.5}] [expr {max($x1, $x2) + 0.5}] [expr {max($y1, $y2) + 0.5}]
    rect {nsd m1} $x1 $y1 $x2 $y2
    rect nsc [expr {min($x1, $x2) + 0.2}] [expr {min($y1, $y2) + 0.2}] [expr {max($x1, $x2) - 0.2}] [expr {max($y1, $y2) - 0.2}]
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

# a label that names an inner net for the probes, which the extraction would leave unnamed
proc net_label {name layer x1 y1 x2 y2} {
    rect {} $x1 $y1 $x2 $y2
    label $name c $layer
}
