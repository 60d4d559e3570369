# runs every tests/*.test in its own tclsh and adds up tcltest's counts
set directory [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}
foreach path [lsort [glob -directory $directory *.test]] {
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        incr passed $pass
        incr failed $fail
        if {$skip > 0} {
            lappend broken "[file tail $path] skipped $skip"
        }
        if {$pass + $fail + $skip != $total || $total == 0} {
            lappend broken "[file tail $path] counted $total"
        }
    } else {
        lappend broken "[file tail $path] printed no counts"
    }
}
foreach line $broken {
    puts "broken: $line"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || [llength $broken] > 0}]
