source [file join [file dirname [info script]] common.tcl]
set argv0 model_bench.test
source [file join $root tools model_bench.tcl]

proc figures {levels eye rlm} {
    dict create levels $levels eye $eye rlm $rlm rlm_long $rlm
}

test compare-1 {known differences of levels, eye and RLM} -body {
    set result [bench::compare [figures {-0.30 -0.10 0.10 0.30} 0.180 0.98] [figures {-0.302 -0.099 0.1 0.2995} 0.185 0.99]]
    list [near [dict get $result level_error_mv] 2.0 1e-9] [near [dict get $result eye_error_mv] 5.0 1e-9] \
        [near [dict get $result rlm_error] 0.01 1e-12]
} -result {1 1 1}

test compare-2 {the largest level difference is found first or last, either sign} -body {
    set first [bench::compare [figures {-0.31 -0.10 0.10 0.30} 0.18 1] [figures {-0.30 -0.101 0.10 0.30} 0.18 1]]
    set last [bench::compare [figures {-0.30 -0.10 0.10 0.30} 0.18 1] [figures {-0.30 -0.101 0.10 0.31} 0.18 1]]
    list [near [dict get $first level_error_mv] 10 1e-9] [near [dict get $last level_error_mv] 10 1e-9]
} -result {1 1}

test compare-3 {a model eye below the transistors' counts as much as one above} -body {
    set result [bench::compare [figures {-0.3 -0.1 0.1 0.3} 0.170 1] [figures {-0.3 -0.1 0.1 0.3} 0.180 1]]
    near [dict get $result eye_error_mv] 10 1e-9
} -result 1

test compare-4 {levels missing from a figure set fail} -body {
    bench::compare [figures {-0.3 -0.1 0.1} 0.17 1] [figures {-0.3 -0.1 0.1 0.3} 0.18 1]
} -returnCodes error -match glob -result {*3 levels*}

test eye-figures-1 {levels, inner eye and the RLM of the first samples alone} -body {
    set symbols {0 1 2 3 0 1 2 3}
    set samples {-0.3 -0.1 0.1 0.3 -0.3 -0.12 0.1 0.3}
    set result [bench::eye_figures $samples $symbols 4]
    list [near [lindex [dict get $result levels] 1] -0.11 1e-12] [near [dict get $result eye] 0.18 1e-12] \
        [near [dict get $result rlm] 1.0 1e-12] [expr {[dict get $result rlm_long] < 1}]
} -result {1 1 1 1}

# The case from one run of the model bench at tt: the model's parameters
# and the transistors' figures on the 384-symbol pattern.
proc agreement_case {} {
    set channel [open [file join $::root tests cases model_agreement_tt.txt] r]
    set text [read $channel]
    close $channel
    set parameters [dict create]
    set transistors [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(\w+) = (.+)$} $line -> name value]} continue
        switch -- $name {
            transistor_levels_v {dict set transistors levels $value}
            transistor_eye_v {dict set transistors eye $value}
            transistor_rlm {dict set transistors rlm $value}
            default {dict set parameters $name $value}
        }
    }
    return [list $parameters $transistors]
}

proc agreement {changes} {
    lassign [agreement_case] parameters transistors
    set path [file join [temporaryDirectory] agreement_parameters.txt]
    model::write_params $path [dict merge $parameters $changes]
    set pattern [file join $::root tests cases pam4_28g_384.txt]
    set run [model::simulate $path $pattern [file join [temporaryDirectory] agreement]]
    set symbols [pam4::interleave [pam4::read_pattern $pattern]]
    set ours [bench::eye_figures [lmap sample [dict get $run samples] {lindex $sample 1}] $symbols 96]
    dict set transistors rlm_long 0
    return [bench::compare $ours $transistors]
}

proc limit {row} {
    foreach spec [corner::tables [file join $::root signoff lenmux.toml] spec] {
        if {[dict get $spec name] eq $row} {
            return [dict get $spec max]
        }
    }
    error "no row $row"
}

test agreement-1 {the fitted model holds its levels to the transistors' at tt} -body {
    expr {[dict get [agreement {}] level_error_mv] <= [limit model_levels]}
} -result 1

test agreement-2 {without its compression the model's levels miss the row} -body {
    set result [agreement {path_a_compression_per_v2 0 path_b_compression_per_v2 0 driver_compression_per_v2 0}]
    expr {[dict get $result level_error_mv] > [limit model_levels]}
} -result 1

test agreement-3 {with one pole in each path instead of two the model's levels miss the row} -body {
    # q far below one half leaves one pole at the natural frequency and
    # moves the other a hundred times above it
    lassign [agreement_case] parameters
    set changes {}
    foreach path {a b} {
        set pole [dict get $parameters path_${path}_pole_ghz]
        lappend changes path_${path}_pole_ghz [expr {$pole / 0.01}] path_${path}_q 0.01 path_${path}_zero_ghz 0
    }
    expr {[dict get [agreement $changes] level_error_mv] > [limit model_levels]}
} -result 1

file delete -force [file join [temporaryDirectory] agreement] [file join [temporaryDirectory] agreement_parameters.txt]
cleanupTests
