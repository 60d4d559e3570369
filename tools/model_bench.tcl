#!/usr/bin/env tclsh
# usage: tclsh tools/model_bench.tcl fit|agreement (in a signoff run folder)
#        tclsh tools/model_bench.tcl eye CORNER TEMP SEED
set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {wave fit pam4 corner search trim blocks model pattern eye records} {
    source [file join $root tools $library.tcl]
}

namespace eval bench {
    variable pattern [file join $::root tests cases pam4_28g_384]
    # the pam4 bench's own pattern is the first 48 symbols of each path
    variable shortSymbols 96
}

proc bench::code_pins {codes} {
    set lines {}
    foreach name {ofsa ofsb dcc} {
        set code [dict get $codes $name]
        for {set bit 0} {$bit < 5} {incr bit} {
            lappend lines "v$name$bit $name$bit 0 [expr {($code >> $bit) & 1 ? {{vdd}} : 0}]"
        }
    }
    return [join $lines \n]
}

proc bench::write {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Runs a deck in its folder; an error line or a non-zero exit fails the bench.
proc bench::ngspice {folder deck} {
    set log [file join $folder [file rootname [file tail $deck]].log]
    set status [catch {exec ngspice -b [file tail $deck] >& $log < /dev/null} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[trim::failure $line]} {
            error "model: ngspice failed in $deck: $line"
        }
    }
    if {$status} {
        error "model: ngspice failed in $deck: $message"
    }
    return $log
}

proc bench::in_folder {folder script} {
    set here [pwd]
    cd $folder
    try {
        uplevel 1 $script
    } finally {
        cd $here
    }
}

# Block runs at the given codes, fitted to the model's parameters.
proc bench::parameters {folder header netlist codes} {
    set deck [file join $folder blocks.sp]
    bench::write $deck [join [list "lenmux model blocks" ".include $header" ".include $netlist" \
        ".include [file join $::root cells lenmux.spice]" [bench::code_pins $codes] \
        ".include [file join $::root benches model_blocks.inc]" ".end"] \n]
    bench::in_folder $folder {bench::ngspice $folder $deck}
    set parameters [blocks::parameters $folder]
    model::write_params [file join $folder parameters.txt] $parameters
    return $parameters
}

# The pam4 bench's delay and pattern runs on the transistors, without its
# supply ramp.
proc bench::transistors {folder header netlist pattern} {
    set deck [file join $folder pattern.sp]
    # the control blocks are copied in, because ngspice loses the variables
    # that one included control block sets for the next
    set lines [list "lenmux pattern on the transistors" ".include $header" ".include $netlist" \
        ".include [file join $::root cells lenmux.spice]" ".param rate=28e9" ".include $pattern.spice" \
        ".include [file join $::root benches pam4_stimulus.inc]" ".control" "set num_threads=1" ".endc"]
    foreach part {pam4_delays pam4_pattern} {
        set channel [open [file join $::root benches $part.inc] r]
        lappend lines [string trimright [read $channel]]
        close $channel
    }
    bench::write $deck [join [lappend lines ".end"] \n]
    set log [bench::in_folder $folder {bench::ngspice $folder $deck}]
    set figures [wave::figures $log]
    foreach name {pam4_first_sample_s pam4_sample_step_s} {
        if {![dict exists $figures $name]} {
            error "model: the transistor run printed no $name"
        }
    }
    set symbols [pam4::interleave [pam4::read_pattern $pattern.txt]]
    set times {}
    for {set index 0} {$index < [llength $symbols]} {incr index} {
        lappend times [expr {[dict get $figures pam4_first_sample_s] + $index * [dict get $figures pam4_sample_step_s]}]
    }
    return [wave::sample [wave::read [file join $folder pam4_wave.txt]] $times]
}

# Levels, inner eye and RLM of samples at symbol centres, over all of them,
# and the RLM over the first count.
proc bench::eye_figures {samples symbols count} {
    set levels [pam4::levels $samples $symbols]
    set short [pam4::levels [lrange $samples 0 $count-1] [lrange $symbols 0 $count-1]]
    return [dict create levels $levels eye [pam4::inner_eye $samples $symbols] \
        rlm [pam4::rlm $short] rlm_long [pam4::rlm $levels]]
}

# The figures that hold the model to the transistors: the RLM difference
# over the pam4 bench's pattern, and the largest difference of a mean level
# and of the inner eye over the whole pattern.
proc bench::compare {model transistors} {
    foreach figures [list $model $transistors] {
        if {[llength [dict get $figures levels]] != 4} {
            error "model: [llength [dict get $figures levels]] levels to compare, not 4"
        }
    }
    set levelError 0.0
    foreach ours [dict get $model levels] theirs [dict get $transistors levels] {
        set levelError [expr {max($levelError, abs($ours - $theirs))}]
    }
    return [dict create rlm_error [expr {abs([dict get $model rlm] - [dict get $transistors rlm])}] \
        level_error_mv [expr {1000 * $levelError}] \
        eye_error_mv [expr {1000 * abs([dict get $model eye] - [dict get $transistors eye])}]]
}

proc bench::print {name value} {
    puts "$name = [format %.6g $value]"
}

proc bench::print_parameters {parameters} {
    foreach name [model::names] {
        bench::print $name [dict get $parameters $name]
    }
}

proc bench::fit {folder header netlist} {
    set parameters [bench::parameters $folder $header $netlist {ofsa 16 ofsb 16 dcc 16}]
    bench::print_parameters $parameters
    foreach gain [model::gain [file join $folder parameters.txt]] {
        bench::print gain_db $gain
    }
}

proc bench::agreement {folder header netlist} {
    variable pattern
    variable shortSymbols
    set parameters [bench::parameters $folder $header $netlist {ofsa 16 ofsb 16 dcc 16}]
    bench::print_parameters $parameters
    set symbols [pam4::interleave [pam4::read_pattern $pattern.txt]]

    set run [model::simulate [file join $folder parameters.txt] $pattern.txt [file join $folder model]]
    set modelSamples [lmap sample [dict get $run samples] {lindex $sample 1}]
    set ours [bench::eye_figures $modelSamples $symbols $shortSymbols]

    set theirs [bench::eye_figures [bench::transistors $folder $header $netlist $pattern] $symbols $shortSymbols]

    foreach {name figures} [list "" $ours _transistors $theirs] {
        bench::print rlm$name [dict get $figures rlm]
        bench::print rlm_long$name [dict get $figures rlm_long]
        foreach level [dict get $figures levels] index {0 1 2 3} {
            bench::print level_${index}${name}_mv [expr {1000 * $level}]
        }
        bench::print inner_eye${name}_mv [expr {1000 * [dict get $figures eye]}]
    }
    dict for {name value} [bench::compare $ours $theirs] {
        bench::print $name $value
    }
    bench::write_case [file join $folder agreement.txt] $parameters $theirs
}

# The transistors' figures and the model's parameters of one run, which
# the model's tests take as a case.
proc bench::write_case {path parameters transistors} {
    set lines [list "# written by tclsh tools/model_bench.tcl agreement, signoff bench model"]
    lappend lines "transistor_levels_v = [dict get $transistors levels]" \
        "transistor_eye_v = [dict get $transistors eye]" "transistor_rlm = [dict get $transistors rlm]"
    foreach name [model::names] {
        lappend lines "$name = [dict get $parameters $name]"
    }
    bench::write $path [join $lines \n]
}

# The part trimmed at its seed, the model's parameters taken with its codes,
# and a PRBS13 pattern of 8,192 symbols a path through the model.
proc bench::eye {cornerName temp seed} {
    lassign [trim::standalone eye $cornerName $temp $seed] trimFolder header netlist
    set trimmed [trim::run $trimFolder $header $netlist trim]
    set codes [dict create]
    foreach name {ofsa ofsb dcc} {
        dict set codes $name [dict get $trimmed code_$name]
    }
    set parameters [bench::parameters $trimFolder $header $netlist $codes]

    set folder [file join $::root build eye $cornerName-$temp-$seed]
    file mkdir $folder
    set command "make eye CORNER=$cornerName TEMP=$temp SEED=$seed"
    pattern::write_prbs pattern 28e9 8192 1 4321 $folder "$command (tools/pattern.tcl, PRBS13 seeds 1 and 4321)"
    set run [model::simulate [file join $trimFolder parameters.txt] [file join $folder pattern.txt] $folder]
    file rename -force [dict get $run wave] [file join $folder wave.txt]
    set symbols [pam4::interleave [pam4::read_pattern [file join $folder pattern.txt]]]
    set first [dict get $run first_sample_s]
    set step [dict get $run sample_step_s]
    set result [eye::measure [wave::read [file join $folder wave.txt]] $symbols $first $step]

    set lines [list "trimmed at $cornerName, $temp C, seed $seed: codes ofsa [dict get $codes ofsa], ofsb [dict get $codes ofsb], dcc [dict get $codes dcc]"]
    set offsets [lmap {name value} $trimmed {expr {$name eq "offset_mv" ? $value : [continue]}}]
    lappend lines "residual offset after trim (mV, paths a and b): [join $offsets {, }]; duty error [dict get $trimmed duty_error_pct] %"
    lappend lines "model parameters from the block runs at the trimmed codes:"
    foreach name [model::names] {
        lappend lines "  $name = [format %.6g [dict get $parameters $name]]"
    }
    lappend lines "model on PRBS13, Gray-coded PAM4, 8192 symbols a path at 28 GBd (56 GBd out):"
    set figures [list first_sample_s $first sample_step_s $step]
    foreach level {0 1 2 3} value [dict get $result levels] {
        lappend figures eye_level_${level}_mv [format %.2f [expr {1000 * $value}]]
    }
    foreach index {0 1 2} value [dict get $result heights] {
        lappend figures eye_height_${index}_mv [format %.2f [expr {1000 * $value}]]
    }
    lappend figures eye_width_ps [format %.2f [expr {1e12 * [dict get $result width]}]] \
        eye_rlm [format %.4f [dict get $result rlm]]
    set channel [open [file join $folder figures.txt] w]
    foreach {name value} $figures {
        puts $channel "$name = $value"
        if {![string match *_s $name]} {
            puts "$name = $value"
            lappend lines "  $name = $value"
        }
    }
    close $channel
    set tag [join [list $cornerName $temp $seed] _]
    records::write [file join $::root records eye_$tag.txt] $command $lines
    exec [info nameofexecutable] [file join $::root tools plots.tcl] eye [file join $folder wave.txt] $first $step \
        [file join $::root doc lenmux_eye_$tag.png] "model, $command, 8192 symbols a path" [llength $symbols]
}

proc bench::main {arguments} {
    global env
    lassign $arguments mode
    if {$mode eq "eye" && [llength $arguments] == 4} {
        bench::eye {*}[lrange $arguments 1 end]
    } elseif {$mode in {fit agreement} && [llength $arguments] == 1} {
        foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
            if {![info exists env($name)]} {
                error "model: $name is not set; run this through signoff"
            }
        }
        bench::$mode $env(SIGNOFF_DIR) $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)
    } else {
        error "usage: tclsh tools/model_bench.tcl fit|agreement, or eye CORNER TEMP SEED"
    }
}

if {[info exists argv0] && [file tail $argv0] eq "model_bench.tcl"} {
    if {[catch {bench::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
