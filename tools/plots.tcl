#!/usr/bin/env tclsh
# usage: tclsh tools/plots.tcl datasheet
#        tclsh tools/plots.tcl eye WAVE FIRST_SAMPLE_S STEP_S PNG CAPTION [SYMBOLS]
set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {wave fit pam4} {
    source [file join $root tools $library.tcl]
}

namespace eval plots {
    variable root $::root
    variable scratch [file join build plots]
    variable corners {tt slow_cold slow_hot fast_hot}
    variable config signoff/lenmux.toml
}

# gnuplot prints only on trouble, so any output fails the plot
proc plots::draw {script png data args} {
    variable root
    if {[auto_execok gnuplot] eq ""} {
        error "plots: gnuplot is not installed"
    }
    file delete $png
    set output [exec gnuplot -c [file join $root tools plots $script] $data $png {*}$args 2>@1]
    if {$output ne ""} {
        error "plots: gnuplot $script: $output"
    }
    if {![file exists $png] || [file size $png] == 0} {
        error "plots: gnuplot $script wrote no $png"
    }
    puts [format "%s: %d kB" $png [expr {([file size $png] + 1023) / 1024}]]
}

# blocks of rows, two blank lines apart (gnuplot's data sets) or, with
# separator "", one (separate lines of one data set)
proc plots::write {path blocks {separator "\n"}} {
    set channel [open $path w]
    foreach block $blocks {
        foreach row $block {
            puts $channel [join $row " "]
        }
        puts $channel $separator
    }
    close $channel
}

# simulations

proc plots::start {bench corner} {
    variable scratch
    variable config
    set folder [file join $scratch $bench-$corner]
    set log [file join $scratch $bench-$corner.log]
    file delete -force $folder
    puts "signoff sim $config $bench --corner $corner -j 1 --out $folder"
    set channel [open |[list signoff sim $config $bench --corner $corner -j 1 --out $folder 2>@1] r]
    list $channel $bench $corner $log
}

proc plots::finish {job} {
    lassign $job channel bench corner log
    set output [read $channel]
    set status [catch {close $channel}]
    set file [open $log w]
    puts -nonewline $file $output
    close $file
    if {$status} {
        error "plots: signoff sim $bench at $corner failed, see $log"
    }
}

# two simulations at a time, each finished in the order started
proc plots::simulate {jobs} {
    variable scratch
    file mkdir $scratch
    set running {}
    foreach job $jobs {
        if {[llength $running] == 2} {
            plots::finish [lindex $running 0]
            set running [lrange $running 1 end]
        }
        lappend running [plots::start {*}$job]
    }
    foreach job $running {
        plots::finish $job
    }
}

proc plots::run_folder {bench corner} {
    variable scratch
    file join $scratch $bench-$corner spec $bench $corner
}

# frequency response

proc plots::ac {png} {
    variable scratch
    variable corners
    variable config
    set blocks {}
    foreach corner $corners {
        foreach path {a b} {
            set points [wave::read [file join [plots::run_folder ac $corner] ac_$path.txt]]
            if {[lindex $points 0 0] > 1e8 || [lindex $points end 0] < 3e11} {
                error "plots: ac_$path.txt at $corner does not span 100 MHz to 300 GHz"
            }
            lappend blocks $points
        }
    }
    set data [file join $scratch ac.dat]
    plots::write $data $blocks
    plots::draw ac.gp $png $data \
        "signoff sim $config ac --corner [join [lrange $corners 0 end-1] {, }] and [lindex $corners end],\
        core, driver and buffers extracted" $corners
}

# static transfer and its distance from the least-squares line over the
# span that gives 600 mVppd out, as fit::deviation takes it
proc plots::dc {png} {
    variable scratch
    variable config
    set low -0.3
    set high 0.3
    set transfers {}
    set deviations {}
    set titles {}
    set froms {}
    set tos {}
    foreach path {a b} {
        set points [lsort -real -index 0 [wave::read [file join [plots::run_folder dc tt] dc_$path.txt] {1 3}]]
        set xs [lmap point $points {lindex $point 0}]
        set ys [lmap point $points {lindex $point 1}]
        set worst [fit::deviation $xs $ys $low $high]

        lassign [fit::span $xs $ys $low $high] spanX spanY
        set from [lindex $spanX 0]
        set to [lindex $spanX end]
        lassign [fit::line $spanX $spanY] slope intercept
        set rows {}
        set largest 0.0
        foreach x $spanX y $spanY {
            set share [expr {100.0 * ($y - ($slope * $x + $intercept)) / ($high - $low)}]
            set largest [expr {max($largest, abs($share))}]
            lappend rows [list [expr {1000 * $x}] $share]
        }
        if {abs($largest - $worst) > 1e-6} {
            error "plots: path $path deviates by $largest % here but $worst % in fit::deviation"
        }

        lappend transfers [lmap point $points {lmap value $point {expr {1000 * $value}}}]
        lappend deviations $rows
        lappend titles [format "path %s, worst %.3f %%" $path $worst]
        lappend froms $from
        lappend tos $to
    }
    set data [file join $scratch dc.dat]
    plots::write $data [concat $transfers $deviations]
    plots::draw dc.gp $png $data "signoff sim $config dc --corner tt, core, driver and buffers extracted" \
        [expr {1000 * [tcl::mathfunc::min {*}$froms]}] [expr {1000 * [tcl::mathfunc::max {*}$tos]}] {*}$titles
}

# run 3 of the pam4 bench, from half a symbol before the first centre to
# half a symbol after the last
proc plots::pam4 {png} {
    variable scratch
    variable config
    set folder [plots::run_folder pam4 tt]
    set figures [wave::figures [file join $folder run.log]]
    foreach name {pam4_first_sample_s pam4_sample_step_s} {
        if {![dict exists $figures $name]} {
            error "plots: the pam4 run log holds no $name"
        }
    }
    set first [dict get $figures pam4_first_sample_s]
    set step [dict get $figures pam4_sample_step_s]
    set channel [open [file join $folder run.sp] r]
    set deck [read $channel]
    close $channel
    if {![regexp -line {^\.param pattern_symbols=(\d+)\s*$} $deck -> symbols]} {
        error "plots: the pam4 deck sets no pattern_symbols"
    }

    set points [wave::read [file join $folder pam4_wave.txt]]
    set from [expr {$first - $step / 2}]
    set to [expr {$first + (2 * $symbols - 0.5) * $step}]
    set trace {}
    foreach point $points {
        lassign $point time value
        if {$time >= $from && $time <= $to} {
            lappend trace [list [expr {1e9 * $time}] [expr {1000 * $value}]]
        }
    }
    set times {}
    for {set index 0} {$index < 2 * $symbols} {incr index} {
        lappend times [expr {$first + $index * $step}]
    }
    set centres [lmap time $times value [wave::sample $points $times] {
        list [expr {1e9 * $time}] [expr {1000 * $value}]
    }]
    set data [file join $scratch pam4.dat]
    plots::write $data [list $trace $centres]
    plots::draw wave.gp $png $data \
        "signoff sim $config pam4 --corner tt, run 3, $symbols symbols a path, core, driver and buffers extracted"
}

# eye over two symbol periods: the waveform around every symbol centre, from
# one period before it to one after
proc plots::eye {wavePath first step png caption {symbols {}}} {
    variable scratch
    foreach {name value} [list FIRST_SAMPLE_S $first STEP_S $step] {
        if {![string is double -strict $value] || $value <= 0} {
            error "plots: $name is $value"
        }
    }
    set points [wave::read $wavePath]
    set final [lindex $points end 0]
    if {$symbols eq ""} {
        set symbols [expr {int(floor(($final - $first - $step) / $step)) + 1}]
    } elseif {![string is integer -strict $symbols] || $symbols < 1} {
        error "plots: SYMBOLS is $symbols"
    }
    set last [expr {$first + ($symbols - 1) * $step}]
    if {$first - $step < [lindex $points 0 0] || $last + $step > $final} {
        error "plots: $wavePath does not hold $symbols symbols from $first s every $step s"
    }

    set blocks {}
    set start 0
    for {set index 0} {$index < $symbols} {incr index} {
        set centre [expr {$first + $index * $step}]
        while {[lindex $points $start 0] < $centre - $step} {
            incr start
        }
        set trace {}
        set count [llength $points]
        for {set position $start} {$position < $count && [lindex $points $position 0] <= $centre + $step} {incr position} {
            lassign [lindex $points $position] time value
            lappend trace [list [format %.3f [expr {1e12 * ($time - $centre)}]] [format %.2f [expr {1000 * $value}]]]
        }
        lappend blocks $trace
    }
    file mkdir $scratch
    set data [file join $scratch eye-[file rootname [file tail $png]].dat]
    plots::write $data $blocks ""
    plots::draw eye.gp $png $data $caption [expr {1e12 * $step}]
}

# the model's eye is drawn by make eye
proc plots::datasheet {} {
    variable root
    variable corners
    set jobs [lmap corner $corners {list ac $corner}]
    lappend jobs {dc tt} {pam4 tt}
    plots::simulate $jobs

    set doc [file join $root doc]
    plots::ac [file join $doc lenmux_ac.png]
    plots::dc [file join $doc lenmux_dc.png]
    plots::pam4 [file join $doc lenmux_pam4_tt.png]
}

if {[info exists argv0] && [file tail $argv0] eq "plots.tcl"} {
    set command [lindex $argv 0]
    if {$command eq "datasheet" && [llength $argv] == 1} {
        cd $root
        set status [catch {plots::datasheet} message]
    } elseif {$command eq "eye" && [llength $argv] in {6 7}} {
        foreach index {1 4} {
            lset argv $index [file normalize [lindex $argv $index]]
        }
        cd $root
        set status [catch {plots::eye {*}[lrange $argv 1 end]} message]
    } else {
        puts stderr "usage: tclsh tools/plots.tcl datasheet"
        puts stderr "       tclsh tools/plots.tcl eye WAVE FIRST_SAMPLE_S STEP_S PNG CAPTION \[SYMBOLS\]"
        exit 2
    }
    if {$status} {
        puts stderr $message
        exit 1
    }
}
