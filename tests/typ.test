source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tools typ.tcl]

set cases [file join $root tests cases typ]

proc run_folder {run post} {
    set folder [makeDirectory typ_run]
    foreach {name text} [list run.log $run post.log $post] {
        if {$text ne ""} {
            set channel [open [file join $folder $name] w]
            puts -nonewline $channel $text
            close $channel
        }
    }
    return $folder
}

test typ-1 {a pam4 run's figures in the order of the levels} -body {
    typ::report [typ::figures $cases]
} -result "output levels  -322.1  -105.7  113.2  329.1 mV
rlm            0.9894
symbol errors  0
inner eye      185.7 mV
power          408.7 mW"

test typ-2 {power read from the deck's log, eye from the post script's} -body {
    set figures [typ::figures $cases]
    list [dict get $figures power_mw] [dict get $figures inner_eye_mv]
} -result {408.729 185.66}

test typ-3 {a run without its post script's log fails} -body {
    typ::figures [run_folder "power_mw = 408.7\n" ""]
} -returnCodes error -match glob -result {wave: cannot read *post.log}

test typ-4 {a garbled level fails} -body {
    set post [string map {"level_2_mv = 113.23" "level_2_mv = 113.2x"} [read [open [file join $cases post.log]]]]
    typ::figures [run_folder "power_mw = 408.7\n" $post]
} -returnCodes error -result "typ: the run in [file join [temporaryDirectory] typ_run] printed no level_2_mv"

test typ-5 {a run that printed no power fails} -body {
    typ::figures [run_folder "vce_max_v = 1.3\n" [read [open [file join $cases post.log]]]]
} -returnCodes error -match glob -result {typ: the run in * printed no power_mw}

cleanupTests
