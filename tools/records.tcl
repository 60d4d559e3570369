#!/usr/bin/env tclsh
# usage: tclsh tools/records.tcl offsets|drift RECORD [SAMPLES [JOBS]]
#        tclsh tools/records.tcl phase RECORD [STEPS [JOBS]]
set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {corner wave} {
    source [file join $root tools $library.tcl]
}

namespace eval records {
    variable active 0
}

proc records::write {path command lines} {
    set channel [open $path w]
    puts $channel "# made by $command on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]"
    foreach line $lines {
        puts $channel $line
    }
    close $channel
}

proc records::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

proc records::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "records: statistics of $count values"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set square 0.0
    foreach value $values {
        set square [expr {$square + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($square / ($count - 1))}]]
}

# Complementary error function, by the Chebyshev fit of Numerical Recipes
# (fractional error below 1.2e-7 everywhere).
proc records::erfc {x} {
    set z [expr {abs($x)}]
    set t [expr {1.0 / (1.0 + 0.5 * $z)}]
    set poly [expr {-$z * $z - 1.26551223 + $t * (1.00002368 + $t * (0.37409196 + $t * (0.09678418
        + $t * (-0.18628806 + $t * (0.27886807 + $t * (-1.13520398 + $t * (1.48851587
        + $t * (-0.82215223 + $t * 0.17087277))))))))}]
    set value [expr {$t * exp($poly)}]
    return [expr {$x >= 0 ? $value : 2.0 - $value}]
}

proc records::normal_below {mean sigma x} {
    if {$sigma <= 0} {
        error "records: sigma $sigma"
    }
    return [expr {0.5 * [records::erfc [expr {-($x - $mean) / ($sigma * sqrt(2.0))}]]}]
}

# Offsets at code 16 beyond which the search ends at a rail. The output at
# code c is the offset plus the DAC's change from code 16, so the search
# ends at code 0 once the offset exceeds the change to code 0 less half a
# step, and at code 31 in the same way on the other side. low and high are
# the output changes from code 16 to codes 0 and 31.
proc records::rail_limits {low high} {
    if {$low >= 0 || $high <= 0} {
        error "records: a DAC range of $low to $high does not straddle code 16"
    }
    set step [expr {($high - $low) / 31.0}]
    return [list [expr {-$high + $step / 2}] [expr {-$low - $step / 2}]]
}

# Counts of offsets below the lower and above the upper rail limit.
proc records::rail_count {values low high} {
    lassign [records::rail_limits $low $high] below above
    set count 0
    foreach value $values {
        if {$value < $below || $value > $above} {
            incr count
        }
    }
    return $count
}

proc records::rail_share {mean sigma low high} {
    lassign [records::rail_limits $low $high] below above
    return [expr {[records::normal_below $mean $sigma $below]
        + 1.0 - [records::normal_below $mean $sigma $above]}]
}

# Runs each command, at most jobs at a time, and returns their outputs in
# order. When strict, a command that fails fails the record; otherwise each
# result is its status (ok or the error) and its output. Each output is also
# kept in the folder logs, when one is given.
proc records::run_all {commands jobs {strict 1} {logs {}}} {
    variable active
    variable outputs
    variable statuses
    array unset outputs
    array unset statuses
    set next 0
    set count [llength $commands]
    while {$next < $count || $active > 0} {
        while {$active < $jobs && $next < $count} {
            set pipe [open |[concat [lindex $commands $next] [list 2>@1]] r]
            fconfigure $pipe -blocking 0
            set outputs($next) ""
            fileevent $pipe readable [list records::collect $pipe $next]
            incr active
            incr next
        }
        vwait ::records::active
    }
    set results {}
    set failures {}
    if {$logs ne ""} {
        file mkdir $logs
    }
    for {set index 0} {$index < $count} {incr index} {
        if {$logs ne ""} {
            set channel [open [file join $logs run-$index.log] w]
            puts $channel [join [lindex $commands $index] { }]
            puts -nonewline $channel $outputs($index)
            close $channel
        }
        if {$statuses($index) ne "ok"} {
            lappend failures "[join [lindex $commands $index] { }]: $statuses($index)\n$outputs($index)"
        }
        lappend results [expr {$strict ? $outputs($index) : [list $statuses($index) $outputs($index)]}]
    }
    if {$strict && [llength $failures] > 0} {
        error "records: [llength $failures] runs failed:\n[join $failures \n]"
    }
    return $results
}

proc records::collect {pipe index} {
    variable active
    variable outputs
    variable statuses
    append outputs($index) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set statuses($index) ok
    if {[catch {close $pipe} message]} {
        set statuses($index) [lindex [split $message \n] end]
    }
    incr active -1
}

proc records::figure_values {output name} {
    set values {}
    foreach line [split $output \n] {
        if {[regexp "^$name = (\\S+)\$" $line -> value]} {
            if {![records::is_number $value]} {
                error "records: $name is not a number: $line"
            }
            lappend values $value
        }
    }
    return $values
}

proc records::trim_command {arguments} {
    list [info nameofexecutable] [file join $::root tools trim.tcl] {*}$arguments
}

proc records::spec_max {name} {
    foreach spec [corner::tables [file join $::root signoff lenmux.limits.toml] spec] {
        if {[dict get $spec name] eq $name} {
            return [dict get $spec max]
        }
    }
    error "records: no row $name in the limits"
}

# untrimmed output offset of each path at tt, codes at 16, and the DAC's
# range at tt without mismatch
proc records::offsets {path samples jobs} {
    set commands [list [records::trim_command {--range tt 27 0}]]
    for {set seed 1} {$seed <= $samples} {incr seed} {
        lappend commands [records::trim_command [list --untrimmed tt 27 $seed]]
    }
    set outputs [records::run_all $commands $jobs 1 [file join $::root build records offsets]]

    set range [dict create]
    foreach name {range_a_low_mv range_a_high_mv range_b_low_mv range_b_high_mv} {
        set values [records::figure_values [lindex $outputs 0] $name]
        if {[llength $values] != 1} {
            error "records: the range run gave no $name:\n[lindex $outputs 0]"
        }
        dict set range $name [lindex $values 0]
    }
    set lines [list "DAC range at tt without mismatch, output offset against code 16 (mV):"]
    foreach name {a b} {
        lappend lines [format "path %s: code 0 %.3f, code 31 %.3f" $name \
            [dict get $range range_${name}_low_mv] [dict get $range range_${name}_high_mv]]
    }
    lappend lines "" "seed offset_a_mv offset_b_mv vce_max_v"
    set columns {a {} b {}}
    set seed 0
    foreach output [lrange $outputs 1 end] {
        incr seed
        set values [records::figure_values $output offset_untrimmed_mv]
        set vce [records::figure_values $output vce_max_v]
        if {[llength $values] != 2 || [llength $vce] != 1} {
            error "records: seed $seed gave [llength $values] offsets:\n$output"
        }
        lappend lines "$seed [join $values { }] $vce"
        dict lappend columns a [lindex $values 0]
        dict lappend columns b [lindex $values 1]
    }
    lappend lines ""
    foreach name {a b} {
        set values [dict get $columns $name]
        set low [dict get $range range_${name}_low_mv]
        set high [dict get $range range_${name}_high_mv]
        lassign [records::statistics $values] mean sigma
        lassign [records::rail_limits $low $high] below above
        set worst [tcl::mathfunc::max {*}[lmap value $values {expr {abs($value)}}]]
        set count [records::rail_count $values $low $high]
        lappend lines [format "path %s: mean %.2f mV, sigma %.2f mV, largest %.2f mV" $name $mean $sigma $worst]
        lappend lines [format "path %s: a code ends at 0 above %.2f mV and at 31 below %.2f mV" $name $above $below]
        lappend lines [format "path %s: %d of %d beyond (%.2f %%), normal fit %.3f %%" $name $count \
            [llength $values] [expr {100.0 * $count / [llength $values]}] \
            [expr {100 * [records::rail_share $mean $sigma $low $high]}]]
    }
    records::write $path "make offsets SAMPLES=$samples" $lines
}

# Each part trimmed at tt, 3.3 V, 27 C, and its codes held at both ends of
# the temperature and supply ranges. Runs at code 16 in fresh sessions at
# -5 and 85 C check that the held runs keep the trim's mismatch draw.
proc records::drift {path samples jobs} {
    set offsetLimit [records::spec_max trim_offset]
    set dutyLimit [records::spec_max trim_duty]
    set commands {}
    for {set seed 1} {$seed <= $samples} {incr seed} {
        lappend commands [records::trim_command [list --drift tt 27 $seed]] \
            [records::trim_command [list --untrimmed tt -5 $seed]] \
            [records::trim_command [list --untrimmed tt 85 $seed]]
    }
    set outputs [records::run_all $commands $jobs 1 [file join $::root build records drift]]

    set lines [list "limits: offset $offsetLimit mV, duty error $dutyLimit %" ""]
    lappend lines "seed codes temp_c vdd_v offset_a_mv offset_b_mv duty_error_pct untrimmed_a_mv untrimmed_b_mv"
    set misses {}
    set worst [dict create]
    set vceMax 0

    # Two operating points of one part agree to a few microvolts, since each
    # converges on its own; another part's draw differs by millivolts.
    set drawTolerance 0.1
    set drawDifference 0.0
    for {set seed 1} {$seed <= $samples} {incr seed} {
        lassign [lrange $outputs [expr {3 * ($seed - 1)}] [expr {3 * $seed - 1}]] drift cold hot
        set rows [records::held_rows $drift]
        set codes [join [lmap name {code_ofsa code_ofsb code_dcc} {records::figure_values $drift $name}] /]
        if {[llength [split $codes /]] != 3} {
            error "records: seed $seed printed no codes:\n$drift"
        }
        set trimmed [records::figure_values $drift offset_untrimmed_mv]
        set vceMax [expr {max($vceMax, [lindex [records::figure_values $drift vce_max_v] 0])}]

        # the draw: code 16 at the trim, and in fresh sessions at both ends
        set fresh [dict create -5 [records::figure_values $cold offset_untrimmed_mv] \
            85 [records::figure_values $hot offset_untrimmed_mv]]
        foreach row $rows {
            set temp [dict get $row temp]
            set untrimmed [list [dict get $row offset_untrimmed_a_mv] [dict get $row offset_untrimmed_b_mv]]
            if {[dict get $row vdd] == 3.3 && $temp == 27} {
                set expected $trimmed
            } elseif {[dict get $row vdd] == 3.3 && [dict exists $fresh $temp]} {
                set expected [dict get $fresh $temp]
            } else {
                continue
            }
            foreach value $untrimmed reference $expected {
                set difference [expr {abs($value - $reference)}]
                set drawDifference [expr {max($drawDifference, $difference)}]
                if {$difference > $drawTolerance} {
                    error "records: seed $seed at $temp C reads $value mV at code 16, against $reference mV"
                }
            }
        }

        foreach row $rows {
            set condition "[dict get $row temp] C [dict get $row vdd] V"
            lappend lines [format "%d %s %s %s %.3f %.3f %.3f %.3f %.3f" $seed $codes \
                [dict get $row temp] [dict get $row vdd] \
                [dict get $row offset_a_mv] [dict get $row offset_b_mv] [dict get $row duty_error_pct] \
                [dict get $row offset_untrimmed_a_mv] [dict get $row offset_untrimmed_b_mv]]
            set offset [expr {max(abs([dict get $row offset_a_mv]), abs([dict get $row offset_b_mv]))}]
            set duty [dict get $row duty_error_pct]
            if {![dict exists $worst $condition] || $offset > [lindex [dict get $worst $condition] 0]} {
                dict set worst $condition [list $offset [expr {[dict exists $worst $condition] ? [lindex [dict get $worst $condition] 1] : 0}]]
            }
            if {$duty > [lindex [dict get $worst $condition] 1]} {
                dict set worst $condition [list [lindex [dict get $worst $condition] 0] $duty]
            }
            if {$offset > $offsetLimit} {
                lappend misses [format "seed %d at %s: offset %.3f mV" $seed $condition $offset]
            }
            if {$duty > $dutyLimit} {
                lappend misses [format "seed %d at %s: duty error %.3f %%" $seed $condition $duty]
            }
        }
    }
    lappend lines "" "worst over $samples parts:"
    dict for {condition figures} $worst {
        lappend lines [format "%s: offset %.3f mV, duty error %.3f %%" $condition {*}$figures]
    }
    lappend lines [format "code 16 against the trim and fresh sessions at -5 and 85 C: largest difference %.3f mV" $drawDifference]
    lappend lines [format "largest Vce of every run: %.4f V" $vceMax]
    if {[llength $misses] == 0} {
        lappend lines "every figure within its limit"
    } else {
        lappend lines "outside the limits:" {*}$misses
    }
    records::write $path "make drift SAMPLES=$samples" $lines
}

# The rows of a held-code run, each a dict of its figures.
proc records::held_rows {output} {
    set rows {}
    foreach line [split $output \n] {
        if {[string match "held *" $line]} {
            set fields [lrange [regexp -all -inline {\S+} $line] 1 end]
            if {[llength $fields] % 2} {
                error "records: garbled held row: $line"
            }
            foreach {name value} $fields {
                if {![records::is_number $value]} {
                    error "records: $name is not a number: $line"
                }
            }
            lappend rows [dict create {*}$fields]
        }
    }
    if {[llength $rows] == 0} {
        error "records: no held rows:\n$output"
    }
    return $rows
}

# rlm and symbol errors of one pam4 run, from the post script's own log in
# its run folder
proc records::phase_figures {folder skew} {
    set logs [glob -nocomplain [file join $folder spec pam4 * post.log]]
    if {[llength $logs] != 1} {
        error "phase: [llength $logs] post logs at skew $skew ps in $folder"
    }
    set figures [wave::figures [lindex $logs 0]]
    if {![dict exists $figures rlm] || ![dict exists $figures symbol_errors]} {
        error "phase: no rlm or symbol_errors at skew $skew ps in [lindex $logs 0]"
    }
    set errors [dict get $figures symbol_errors]
    if {![string is integer -strict $errors] || $errors < 0} {
        error "phase: symbol_errors $errors at skew $skew ps in [lindex $logs 0]"
    }
    return [list [dict get $figures rlm] $errors]
}

# pam4 at tt with the data moved against the clock by each skew (ps), jobs
# runs at a time
proc records::phase_runs {jobs skews} {
    set commands {}
    set folders {}
    foreach skew $skews {
        set folder [file join $::root build phase [format skew_%.1fps $skew]]
        file delete -force $folder
        lappend folders $folder
        lappend commands [list signoff sim [file join $::root signoff lenmux.toml] pam4 --corner tt \
            --at phase_skew=[format %g [expr {$skew * 1e-12}]] --out $folder]
    }
    set results [records::run_all $commands $jobs 0]
    foreach folder $folders command $commands result $results {
        lassign $result status output
        set channel [open [file join $folder signoff.log] w]
        puts -nonewline $channel $output
        close $channel
        records::phase_status $status $output [join $command { }]
    }
    lmap skew $skews folder $folders {records::phase_figures $folder $skew}
}

# signoff sim also exits non-zero when a row is missed, which the skews at
# the window's ends must be free to do. Any other failure fails the record.
proc records::phase_status {status output command} {
    if {$status eq "ok"} {
        return
    }
    set missed 0
    set broken 0
    foreach {line word} [regexp -all -line -inline {^row \S+, (.*?):} $output] {
        if {[regexp {^missed( on the schematic)?$} $word]} {
            incr missed
        } elseif {![regexp {^met( on the schematic)?$} $word]} {
            incr broken
        }
    }
    if {$missed == 0 || $broken > 0} {
        error "phase: $command: $status\n$output"
    }
}

# The window free of symbol errors about skew 0, from runs of {skew rlm
# errors} in any order: its ends, and the first skew with errors beyond each
# end, or {} where none was run. Both ends are {} when skew 0 has errors.
proc records::phase_window {runs} {
    set sorted [lsort -real -index 0 $runs]
    set centre -1
    for {set index 0} {$index < [llength $sorted]} {incr index} {
        if {abs([lindex $sorted $index 0]) < 1e-9} {
            set centre $index
        }
    }
    if {$centre < 0} {
        error "phase: no run at skew 0"
    }
    set window [dict create low {} high {} below {} above {}]
    if {[lindex $sorted $centre 2] != 0} {
        return $window
    }
    foreach {end beyond direction} {low below -1 high above 1} {
        for {set index $centre} {$index >= 0 && $index < [llength $sorted]} {incr index $direction} {
            lassign [lindex $sorted $index] skew rlm errors
            if {$errors != 0} {
                dict set window $beyond $skew
                break
            }
            dict set window $end $skew
        }
    }
    return $window
}

# Starts with the base skews and steps out by step on each side whose end has
# no errors, both sides in one round, for at most limit rounds. run takes a
# list of skews (ps) and returns their {rlm errors}.
proc records::phase_sweep {run base step limit} {
    set runs [records::phase_run $run $base]
    for {set round 0} {$round < $limit} {incr round} {
        set window [records::phase_window $runs]
        if {[dict get $window low] eq ""} {
            break
        }
        set next {}
        if {[dict get $window below] eq ""} {
            lappend next [expr {[dict get $window low] - $step}]
        }
        if {[dict get $window above] eq ""} {
            lappend next [expr {[dict get $window high] + $step}]
        }
        if {[llength $next] == 0} {
            break
        }
        lappend runs {*}[records::phase_run $run $next]
    }
    return [lsort -real -index 0 $runs]
}

proc records::phase_run {run skews} {
    set results [{*}$run $skews]
    if {[llength $results] != [llength $skews]} {
        error "phase: [llength $results] results for the skews $skews"
    }
    lmap skew $skews figures $results {
        if {[llength $figures] != 2} {
            error "phase: garbled result at skew $skew ps: $figures"
        }
        list $skew {*}$figures
    }
}

# The record's lines, and what kept the window from being found ({} if
# nothing did)
proc records::phase_lines {runs} {
    set lines [list "skew_ps rlm symbol_errors"]
    foreach run [lsort -real -index 0 $runs] {
        lassign $run skew rlm errors
        lappend lines [format "%.1f %s %s" $skew $rlm $errors]
    }
    set window [records::phase_window $runs]
    dict with window {}
    if {$low eq ""} {
        set problem "symbol errors at skew 0, so there is no window"
        lappend lines $problem
        return [list $lines $problem]
    }
    set open {}
    if {$below eq ""} {
        lappend open [format "down to %.1f ps" $low]
    }
    if {$above eq ""} {
        lappend open [format "up to %.1f ps" $high]
    }
    lappend lines [format "free of symbol errors from %.1f to %.1f ps" $low $high]
    if {[llength $open] == 0} {
        lappend lines [format "first symbol errors at %.1f and %.1f ps" $below $above]
        return [list $lines {}]
    }
    set problem "no symbol errors [join $open { or }], where the step limit ended the sweep"
    lappend lines $problem
    return [list $lines $problem]
}

# pam4 at tt with the data moved against the clock: -5 to +5 ps, then out in
# 2.5 ps steps on each side until a skew has symbol errors
proc records::phase {path jobs limit} {
    file delete -force [file join $::root build phase]
    set runs [records::phase_sweep [list records::phase_runs $jobs] {-5.0 -2.5 0.0 2.5 5.0} 2.5 $limit]
    lassign [records::phase_lines $runs] lines problem
    records::write $path "make phase" $lines
    if {$problem ne ""} {
        error "phase: $problem"
    }
}

proc records::main {arguments} {
    lassign $arguments kind path count jobs
    if {$jobs eq ""} {
        set jobs 1
    }
    set least [expr {$kind eq "phase" ? 1 : 2}]
    if {[llength $arguments] < 2 || $kind ni {offsets drift phase}
            || ($count ne "" && (![string is integer -strict $count] || $count < $least))
            || ![string is integer -strict $jobs] || $jobs < 1} {
        error "usage: tclsh tools/records.tcl offsets|drift RECORD \[SAMPLES \[JOBS\]\]\n       tclsh tools/records.tcl phase RECORD \[STEPS \[JOBS\]\]"
    }
    switch -- $kind {
        offsets {records::offsets $path [expr {$count eq "" ? 30 : $count}] $jobs}
        drift {records::drift $path [expr {$count eq "" ? 20 : $count}] $jobs}
        phase {records::phase $path $jobs [expr {$count eq "" ? 6 : $count}]}
    }
}

if {[info exists argv0] && [file tail $argv0] eq "records.tcl"} {
    if {[catch {records::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
