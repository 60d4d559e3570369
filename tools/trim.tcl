#!/usr/bin/env tclsh
# usage: tclsh tools/trim.tcl [--untrimmed | --range | --drift] [CORNER TEMP SEED]
set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {wave search corner} {
    source [file join $root tools $library.tcl]
}

# A duty run starts the clock at clockStart, waits settle periods, averages
# measure periods, swaps the inputs and does the same again. At slow_hot the
# output's duty is within 0.04 % of its settled value one period after the
# clock starts and within the first period after the swap, so two periods
# keep a margin of one.
namespace eval trim {
    variable period [expr {1 / 28e9}]
    variable clockStart 20e-12
    variable settle 2
    variable measure 3
    variable marker 0
    variable vceLines {}
    variable vceMax -1
}

proc trim::swap_time {} {
    variable period
    variable clockStart
    variable settle
    variable measure
    return [expr {$clockStart + ($settle + $measure) * $period}]
}

# the macro with code pins that follow vcc, inputs as dc levels that a duty
# run swaps halfway, and a clock that runs or stays static
proc trim::deck {path header netlist top probes} {
    variable period
    set swap [trim::swap_time]
    set channel [open $path w]
    puts $channel "lenmux trim"
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    puts $channel ".include $top"
    puts $channel ".include $probes"
    set pins {}
    foreach name {ofsa ofsb dcc} {
        for {set bit 0} {$bit < 5} {incr bit} {
            lappend pins "vbit_$name$bit bit_$name$bit 0 [expr {$bit == 4 ? 1 : 0}]" \
                "b$name$bit $name$bit 0 v = v(vcc) * v(bit_$name$bit)"
        }
    }
    puts $channel [string map [list @PERIOD@ $period @SWAP@ $swap @PINS@ [join $pins \n]] {
vcc vcc 0 {vdd}
iref 0 iref 100u
xdut vcc 0 ina_p ina_n inb_p inb_n ck_p ck_n out_p out_n iref
+ ofsa0 ofsa1 ofsa2 ofsa3 ofsa4 ofsb0 ofsb1 ofsb2 ofsb3 ofsb4 dcc0 dcc1 dcc2 dcc3 dcc4 lenmux

* code pins at 0 or vcc, code 16 to start
@PINS@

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
.options klu rshunt=1e12
.save v(out_p) v(out_n) v(vcc)
.end}]
    close $channel
}

# An ngspice line that means a failed simulation. klu warns of a singular matrix
# on the first newton pass of every operating point and then converges, while a
# point that fails still prints an error. The warning can land inside a model's
# debug line, because ngspice's two output streams share the log.
proc trim::failure {line} {
    regsub -all {Warning: singular matrix} $line {} line
    regexp -nocase {error|timestep too small|singular matrix|aborted} $line
}

proc trim::start {deck} {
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
        if {[trim::failure $line]} {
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

# A finite number as ngspice prints it; Tcl would also take nan and inf.
proc trim::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

proc trim::value {pipe expression} {
    foreach line [trim::send $pipe "let trim_value = $expression\necho trim_value \$&trim_value"] {
        if {[regexp {^trim_value\s+(\S+)$} $line -> value] && [trim::is_number $value]} {
            return $value
        }
    }
    error "trim: no value for $expression"
}

# The control lines of the largest-Vce probe, without their .control and
# .endc, to be sent after every analysis.
proc trim::probe_lines {path} {
    if {![file readable $path]} {
        error "trim: cannot read the probe $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*" || $line in {.control .endc}} continue
        lappend lines $line
    }
    if {![string match "*vce_max_v*" [lindex $lines end]]} {
        error "trim: $path does not end by printing vce_max_v"
    }
    return [join $lines \n]
}

# Largest Vce of the analysis just run, kept if it is the largest so far.
proc trim::check_vce {pipe} {
    variable vceLines
    return [trim::keep_vce [trim::vce_value [trim::send $pipe $vceLines]]]
}

proc trim::keep_vce {value} {
    variable vceMax
    if {$value > $vceMax} {
        set vceMax $value
    }
    return $value
}

proc trim::vce_value {lines} {
    set values {}
    foreach line $lines {
        if {[regexp {^vce_max_v\s*=\s*(\S+)\s*$} $line -> value]} {
            lappend values $value
        }
    }
    if {[llength $values] != 1 || ![trim::is_number [lindex $values 0]]} {
        error "trim: the Vce probe printed [llength $values] values: [join $lines \n]"
    }
    return [lindex $values 0]
}

proc trim::set_code {pipe prefix code} {
    set commands {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend commands "alter vbit_$prefix$bit dc=[expr {($code >> $bit) & 1}]"
    }
    trim::send $pipe [join $commands \n]
}

proc trim::operating_point {pipe} {
    trim::send $pipe "op"
    trim::check_vce $pipe
    return [trim::value $pipe "v(out_p) - v(out_n)"]
}

proc trim::offset {pipe prefix code} {
    trim::set_code $pipe $prefix $code
    return [trim::operating_point $pipe]
}

# One duty run: the inputs at full scale, swapped halfway. Returns the half
# difference of the two averages, the selection duty of path A from the
# crossings of both halves, and the duty of the first half's output alone.
proc trim::duty_run {pipe directory code} {
    variable period
    variable clockStart
    variable settle
    variable measure
    trim::set_code $pipe dcc $code
    set swap [trim::swap_time]
    set stop [expr {$swap + ($settle + $measure) * $period}]

    # a picosecond more, because wrdata rounds the last time below stop
    trim::send $pipe "tran 0.5p [expr {$stop + 1e-12}] 0 1p"
    trim::check_vce $pipe
    set file [file join $directory trim_wave.txt]
    file delete $file
    trim::send $pipe "let trim_output = v(out_p) - v(out_n)\nwrdata $file trim_output"
    set points [wave::read $file]
    set straightFrom [expr {$clockStart + $settle * $period}]
    set swappedFrom [expr {$swap + $settle * $period}]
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

proc trim::millivolts {value} {
    format %.3f [expr {1000 * $value}]
}

proc trim::percent_error {duty} {
    format %.3f [expr {100 * abs($duty - 0.5)}]
}

# Offsets with the clock static on the path and both inputs at zero. The
# offset at code 16 is kept for the search, which starts there.
proc trim::offsets {pipe untrimmedOnly} {
    set figures {}
    set codes [dict create]
    foreach path {a b} sign {1 -1} {
        trim::send $pipe "alter vstatic dc=$sign"
        set before [trim::offset $pipe ofs$path 16]
        lappend figures offset_untrimmed_mv [trim::millivolts $before]
        if {$untrimmedOnly} continue
        lassign [search::code [list trim::offset $pipe ofs$path] [dict create 16 $before]] code residual
        trim::set_code $pipe ofs$path $code
        dict set codes ofs$path $code
        lappend figures code_ofs$path $code offset_mv [trim::millivolts [expr {abs($residual)}]]
    }
    return [list $figures $codes]
}

proc trim::run_duty {pipe} {
    trim::send $pipe "alter vrun dc=1\nalter vfull dc=1"
}

proc trim::run_static {pipe} {
    trim::send $pipe "alter vrun dc=0\nalter vfull dc=0"
}

proc trim::open_run {directory header netlist} {
    variable vceLines
    variable vceMax -1
    set vceLines [trim::probe_lines [file join $::root build probes vce_max.inc]]
    set deck [file join $directory trim.sp]
    trim::deck $deck $header $netlist [file join $::root cells lenmux.spice] \
        [file join $::root build probes vce_save.inc]
    return [trim::start $deck]
}

# The trim, which leaves its codes set. Returns its figures and its codes.
proc trim::trim {pipe directory} {
    lassign [trim::offsets $pipe 0] figures codes

    # duty: clock running, full-scale inputs of opposite sign, swapped halfway
    trim::run_duty $pipe
    variable duties [dict create]
    variable pulses [dict create]
    lassign [search::code [list trim::duty_measure $pipe $directory]] code figure
    trim::set_code $pipe dcc $code
    dict set codes dcc $code
    lappend figures code_dcc $code
    lappend figures duty_error_untrimmed_pct [trim::percent_error [dict get $duties 16]]
    lappend figures duty_error_pct [trim::percent_error [dict get $duties $code]]
    lappend figures output_pulse_error_pct [trim::percent_error [dict get $pulses $code]]
    set rail 0
    dict for {name value} $codes {
        if {$value == 0 || $value == 31} {
            incr rail
        }
    }
    lappend figures codes_at_rail $rail
    return [list $figures $codes]
}

# Offsets and duty error with the trimmed codes held, at another temperature
# and supply in the same session, so the mismatch draw is the trim's own.
# The offsets at code 16 are read too, for comparison with the trim's.
proc trim::held {pipe directory codes temp vdd} {
    trim::send $pipe "option temp=$temp\nalter vcc dc=$vdd"
    trim::run_static $pipe
    set figures [list temp $temp vdd $vdd]
    foreach path {a b} sign {1 -1} {
        trim::send $pipe "alter vstatic dc=$sign"
        lappend figures offset_untrimmed_${path}_mv [trim::millivolts [trim::offset $pipe ofs$path 16]]
        set held [trim::offset $pipe ofs$path [dict get $codes ofs$path]]
        lappend figures offset_${path}_mv [trim::millivolts $held]
    }
    trim::run_duty $pipe
    lassign [trim::duty_run $pipe $directory [dict get $codes dcc]] figure duty pulse
    lappend figures duty_error_pct [trim::percent_error $duty]
    return $figures
}

# Output offset of each path at codes 0, 16 and 31, and path A's selection
# duty at duty codes 0, 16 and 31.
proc trim::range {pipe directory} {
    set figures {}
    foreach path {a b} sign {1 -1} {
        trim::send $pipe "alter vstatic dc=$sign"
        foreach code {0 16 31} {
            set value($code) [trim::offset $pipe ofs$path $code]
        }
        trim::set_code $pipe ofs$path 16
        lappend figures range_${path}_low_mv [trim::millivolts [expr {$value(0) - $value(16)}]] \
            range_${path}_high_mv [trim::millivolts [expr {$value(31) - $value(16)}]]
    }
    trim::run_duty $pipe
    foreach code {0 16 31} {
        lassign [trim::duty_run $pipe $directory $code] - duty
        lappend figures duty_code_${code}_pct [format %.3f [expr {100 * $duty}]]
    }
    trim::run_static $pipe
    return $figures
}

proc trim::vce_figure {} {
    variable vceMax
    if {$vceMax < 0} {
        error "trim: no analysis was probed for Vce"
    }
    return [list vce_max_v [format %.4f $vceMax]]
}

# mode: trim, untrimmed, range or drift; drift conditions are temp and vdd
# pairs at which the trimmed codes are held
proc trim::run {directory header netlist mode {conditions {}}} {
    set pipe [trim::open_run $directory $header $netlist]
    switch -- $mode {
        untrimmed {
            lassign [trim::offsets $pipe 1] figures
        }
        range {
            set figures [trim::range $pipe $directory]
        }
        trim {
            lassign [trim::trim $pipe $directory] figures
        }
        drift {
            lassign [trim::trim $pipe $directory] figures codes
            set rows [list $figures]
            foreach {temp vdd} $conditions {
                lappend rows [trim::held $pipe $directory $codes $temp $vdd]
            }
            lappend rows [trim::vce_figure]
            trim::finish $pipe
            return $rows
        }
        default {
            error "trim: no mode $mode"
        }
    }
    lappend figures {*}[trim::vce_figure]
    trim::finish $pipe
    return $figures
}

# The cells that a configuration takes from their layouts: each [[cell]] table
# with a layout key.
proc trim::drawn_cells {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set cells {}
    foreach table [regexp -all -inline -indices {\[\[cell\]\]} $text] {
        set rest [string range $text [lindex $table 1]+1 end]
        regexp {^(.*?)(\n\[|$)} $rest -> body
        if {[regexp {\nname\s*=\s*"([^"]+)"} $body -> name] && [regexp {\nlayout\s*=} $body]} {
            lappend cells $name
        }
    }
    return $cells
}

# A run folder with the corner's model lines and the leaf cells, for runs
# outside signoff (make trim, make offsets, make drift).
proc trim::standalone {mode cornerName temp seed} {
    global root env
    set directory [file join $root build trim $mode $cornerName-$temp-$seed]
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
    set drawn [trim::drawn_cells [file join $root signoff lenmux.toml]]
    foreach path [lsort [glob -directory [file join $root cells] lenmux_*.spice]] {
        # each block that the macro's configuration takes from its layout, as
        # extracted, as signoff simulates it
        set name [file rootname [file tail $path]]
        if {$name in $drawn} {
            set path [file join $root build extracted $name.spice]
            if {![file readable $path]} {
                close $channel
                error "trim: no extracted $name at $path (make extract)"
            }
        }
        set cell [open $path r]
        puts $channel [read $cell]
        close $cell
    }
    close $channel
    return [list $directory $header $netlist]
}

proc trim::main {arguments} {
    global env
    set mode trim
    if {[lindex $arguments 0] in {--untrimmed --range --drift}} {
        set mode [string range [lindex $arguments 0] 2 end]
        set arguments [lrange $arguments 1 end]
    }
    if {[llength $arguments] == 3} {
        lassign [trim::standalone $mode {*}$arguments] directory header netlist
    } elseif {[llength $arguments] == 0 && $mode eq "trim" && [info exists env(SIGNOFF_DIR)]} {
        set directory $env(SIGNOFF_DIR)
        set header $env(SIGNOFF_HEADER)
        set netlist $env(SIGNOFF_NETLIST)
    } else {
        error "usage: tclsh tools/trim.tcl \[--untrimmed | --range | --drift\] \[CORNER TEMP SEED\]"
    }
    if {$mode eq "drift"} {
        set rows [trim::run $directory $header $netlist drift [trim::drift_conditions [lindex $arguments 1]]]
        foreach {name value} [lindex $rows 0] {
            puts "$name = $value"
        }
        foreach row [lrange $rows 1 end-1] {
            puts "held [join $row { }]"
        }
        lassign [lindex $rows end] name value
        puts "$name = $value"
        return
    }
    foreach {name value} [trim::run $directory $header $netlist $mode] {
        puts "$name = $value"
    }
}

# Both ends of the temperature range at 3.3 V, both ends of the supply at
# the trim's temperature, and the trim's own condition as a check of the draw.
proc trim::drift_conditions {temp} {
    return [list $temp 3.3 -5 3.3 85 3.3 $temp 3.135 $temp 3.465]
}

if {[info exists argv0] && [file tail $argv0] eq "trim.tcl"} {
    if {[catch {trim::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
