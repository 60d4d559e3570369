#!/usr/bin/env tclsh
# usage: tclsh tools/trim.tcl [--untrimmed] [CORNER TEMP SEED]
set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {wave search corner} {
    source [file join $root tools $library.tcl]
}

namespace eval trim {
    variable period [expr {1 / 28e9}]
    variable marker 0
}

# the macro with static code pins, inputs as dc levels that a duty run
# swaps halfway, and a clock that runs or stays static
proc trim::deck {path header netlist top} {
    variable period
    set swap [expr {20e-12 + 9 * $period}]
    set channel [open $path w]
    puts $channel "lenmux trim"
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    puts $channel ".include $top"
    puts $channel [string map [list @PERIOD@ $period @SWAP@ $swap] {
vcc vcc 0 {vdd}
iref 0 iref 100u
xdut vcc 0 ina_p ina_n inb_p inb_n ck_p ck_n out_p out_n iref
+ ofsa0 ofsa1 ofsa2 ofsa3 ofsa4 ofsb0 ofsb1 ofsb2 ofsb3 ofsb4 dcc0 dcc1 dcc2 dcc3 dcc4 lenmux
vofsa0 ofsa0 0 0
vofsa1 ofsa1 0 0
vofsa2 ofsa2 0 0
vofsa3 ofsa3 0 0
vofsa4 ofsa4 0 {vdd}
vofsb0 ofsb0 0 0
vofsb1 ofsb1 0 0
vofsb2 ofsb2 0 0
vofsb3 ofsb3 0 0
vofsb4 ofsb4 0 {vdd}
vdcc0 dcc0 0 0
vdcc1 dcc1 0 0
vdcc2 dcc2 0 0
vdcc3 dcc3 0 0
vdcc4 dcc4 0 {vdd}

* data: level 0 for offsets, full scale of opposite sign for duty runs
vfull full 0 0
vswap swap 0 pwl(0 1 {@SWAP@-5p} 1 {@SWAP@+5p} -1)
bsrc_a_p src_a_p 0 v = v(vcc) - 0.4 + 0.2 * v(full) * v(swap)
bsrc_a_n src_a_n 0 v = v(vcc) - 0.4 - 0.2 * v(full) * v(swap)
bsrc_b_p src_b_p 0 v = v(vcc) - 0.4 - 0.2 * v(full) * v(swap)
bsrc_b_n src_b_n 0 v = v(vcc) - 0.4 + 0.2 * v(full) * v(swap)
rs_a_p src_a_p ina_p 50
rs_a_n src_a_n ina_n 50
rs_b_p src_b_p inb_p 50
rs_b_n src_b_n inb_n 50

* clock: static at the sign of vstatic, or running when vrun is 1. A
* running clock starts from its crossing, so that both sides of each pair
* start at the temperature that they keep while it runs.
vstatic static 0 1
vrun run 0 0
vclock clock 0 pulse(1 -1 15p 10p 10p {@PERIOD@/2-10p} @PERIOD@)
vclock_gate clock_gate 0 pwl(0 0 10p 0 20p 1)
bsrc_ck_p src_ck_p 0 v = v(vcc) - 0.4 + 0.2 * (v(static) * (1 - v(run)) + v(run) * v(clock) * v(clock_gate))
bsrc_ck_n src_ck_n 0 v = v(vcc) - 0.4 - 0.2 * (v(static) * (1 - v(run)) + v(run) * v(clock) * v(clock_gate))
rs_ck_p src_ck_p ck_p 50
rs_ck_n src_ck_n ck_n 50

rload out_p out_n 100
cload_p out_p 0 30f
cload_n out_n 0 30f
.option method=gear
.save v(out_p) v(out_n) v(vcc)
.end}]
    close $channel
}

proc trim::start {deck directory} {
    set pipe [open [list | stdbuf -oL ngspice -p $deck 2>@1] r+]
    fconfigure $pipe -buffering line
    trim::send $pipe "set num_threads=1"
    return $pipe
}

# Sends one command and returns what ngspice printed for it. Any error
# line ends the trim, since a failed simulation must never read as a result.
proc trim::send {pipe command} {
    variable marker
    incr marker
    puts $pipe $command
    puts $pipe "echo trim_marker_$marker"
    set lines {}
    while {1} {
        if {[gets $pipe line] < 0} {
            error "trim: ngspice ended during '$command': [join $lines \n]"
        }
        if {[string match "*trim_marker_$marker*" $line] && ![string match "*echo*" $line]} {
            break
        }
        if {[regexp -nocase {error|timestep too small|singular matrix} $line]} {
            error "trim: ngspice failed on '$command': $line"
        }
        lappend lines $line
    }
    return $lines
}

proc trim::finish {pipe} {
    puts $pipe "quit"
    flush $pipe
    read $pipe
    if {[catch {close $pipe} message]} {
        error "trim: ngspice did not end cleanly: $message"
    }
}

proc trim::value {pipe expression} {
    foreach line [trim::send $pipe "let trim_value = $expression\necho trim_value \$&trim_value"] {
        if {[regexp {^trim_value\s+(\S+)$} $line -> value] && [string is double -strict $value]} {
            return $value
        }
    }
    error "trim: no value for $expression"
}

proc trim::set_code {pipe prefix code} {
    for {set bit 0} {$bit < 5} {incr bit} {
        trim::send $pipe "alter v$prefix$bit dc=[expr {($code >> $bit) & 1 ? $::trim::vdd : 0}]"
    }
}

proc trim::offset {pipe prefix code} {
    trim::set_code $pipe $prefix $code
    trim::send $pipe "op"
    return [trim::value $pipe "v(out_p) - v(out_n)"]
}

# One duty run: the inputs at full scale, swapped halfway. Returns the half
# difference of the two averages, the selection duty of path A from the
# crossings of both halves, and the duty of the first half's output alone.
proc trim::duty_run {pipe directory code} {
    variable period
    trim::set_code $pipe dcc $code
    set swap [expr {20e-12 + 9 * $period}]
    set stop [expr {$swap + 9 * $period}]
    trim::send $pipe "tran 0.5p $stop 0 1p"
    set file [file join $directory trim_wave.txt]
    file delete $file
    trim::send $pipe "let trim_output = v(out_p) - v(out_n)\nwrdata $file trim_output"
    set points [wave::read $file]
    set straightFrom [expr {20e-12 + 3 * $period}]
    set swappedFrom [expr {$swap + 3 * $period}]
    set straight [wave::average $points $straightFrom $swap]
    set swapped [wave::average $points $swappedFrom $stop]
    set dutyStraight [search::duty $points $straightFrom $swap]
    set dutySwapped [search::duty $points $swappedFrom $stop]
    return [list [search::duty_figure $straight $swapped] \
        [search::selection_duty $dutyStraight $dutySwapped] $dutyStraight]
}

proc trim::duty_measure {pipe directory code} {
    variable duties
    variable pulses
    lassign [trim::duty_run $pipe $directory $code] figure duty pulse
    dict set duties $code $duty
    dict set pulses $code $pulse
    return $figure
}

proc trim::run {directory header netlist untrimmedOnly} {
    variable vdd
    set figures {}
    set deck [file join $directory trim.sp]
    trim::deck $deck $header $netlist [file join $::root cells lenmux.spice]
    set pipe [trim::start $deck $directory]
    trim::send $pipe "op"
    set vdd [trim::value $pipe "v(vcc)"]

    # offsets: clock static, inputs at zero
    set codes [dict create]
    foreach path {a b} sign {1 -1} {
        trim::send $pipe "alter vstatic dc=$sign"
        set before [trim::offset $pipe ofs$path 16]
        lappend figures offset_untrimmed_mv [format %.3f [expr {1000 * $before}]]
        if {$untrimmedOnly} continue
        lassign [search::code [list trim::offset $pipe ofs$path]] code residual
        trim::offset $pipe ofs$path $code
        dict set codes ofs$path $code
        lappend figures code_ofs$path $code offset_mv [format %.3f [expr {1000 * abs($residual)}]]
    }
    if {$untrimmedOnly} {
        trim::finish $pipe
        return $figures
    }

    # duty: clock running, full-scale inputs of opposite sign, swapped halfway
    trim::send $pipe "alter vrun dc=1"
    trim::send $pipe "alter vfull dc=1"
    variable duties [dict create]
    variable pulses [dict create]
    lassign [search::code [list trim::duty_measure $pipe $directory]] code figure
    dict set codes dcc $code
    lappend figures code_dcc $code
    lappend figures duty_error_untrimmed_pct [format %.3f [expr {100 * abs([dict get $duties 16] - 0.5)}]]
    lappend figures duty_error_pct [format %.3f [expr {100 * abs([dict get $duties $code] - 0.5)}]]
    lappend figures output_pulse_error_pct [format %.3f [expr {100 * abs([dict get $pulses $code] - 0.5)}]]
    set rail 0
    dict for {name value} $codes {
        if {$value == 0 || $value == 31} {
            incr rail
        }
    }
    lappend figures codes_at_rail $rail
    trim::finish $pipe
    return $figures
}

# A run folder with the corner's model lines and the leaf cells, for runs
# outside signoff (make trim, make offsets).
proc trim::standalone {cornerName temp seed} {
    global root env
    set directory [file join $root build trim $cornerName-$temp-$seed]
    file mkdir $directory
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $directory
    set env(SPICE_USERINIT_DIR) $directory
    set env(PDK) ihp-sg13g2
    set corners [corner::read [file join $root signoff lenmux.limits.toml]]
    set header [file join $directory header.spice]
    set channel [open $header w]
    puts $channel [corner::header $corners $cornerName $temp $seed]
    close $channel
    set netlist [file join $directory cells.spice]
    set channel [open $netlist w]
    foreach path [lsort [glob -directory [file join $root cells] lenmux_*.spice]] {
        set cell [open $path r]
        puts $channel [read $cell]
        close $cell
    }
    close $channel
    return [list $directory $header $netlist]
}

proc trim::main {arguments} {
    global env
    set untrimmedOnly 0
    if {[lindex $arguments 0] eq "--untrimmed"} {
        set untrimmedOnly 1
        set arguments [lrange $arguments 1 end]
    }
    if {[llength $arguments] == 3} {
        lassign [trim::standalone {*}$arguments] directory header netlist
    } elseif {[llength $arguments] == 0 && [info exists env(SIGNOFF_DIR)]} {
        set directory $env(SIGNOFF_DIR)
        set header $env(SIGNOFF_HEADER)
        set netlist $env(SIGNOFF_NETLIST)
    } else {
        error "usage: tclsh tools/trim.tcl \[--untrimmed\] \[CORNER TEMP SEED\]"
    }
    foreach {name value} [trim::run $directory $header $netlist $untrimmedOnly] {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file tail $argv0] eq "trim.tcl"} {
    if {[catch {trim::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
