namespace eval corner {}

# The [[corner]] tables of a limits file, as a list of dicts.
proc corner::read {path} {
    return [corner::tables $path corner]
}

# The [[kind]] tables of a TOML file, as a list of dicts. Only the flat
# key = value lines that corners and rows use are read; a list value is
# kept as its text.
proc corner::tables {path kind} {
    if {![file readable $path]} {
        error "corner: cannot read $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set tables {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend tables $current
            }
            set inside [expr {$line eq "\[\[$kind\]\]"}]
            set current [dict create]
        } elseif {$inside && [regexp {^(\w+)\s*=\s*"?([^"]*?)"?$} $line -> key value]} {
            dict set current $key $value
        }
    }
    if {$inside} {
        lappend tables $current
    }
    return $tables
}

# Model lines for a corner as the kit's libraries name them; a seed above
# zero selects the mismatch libraries.
proc corner::header {corners name temp seed} {
    set found {}
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            set found $corner
        }
    }
    if {$found eq {}} {
        error "corner: no corner $name"
    }
    set suffix [expr {$seed > 0 ? "_mismatch" : ""}]
    set process [dict get $found process]
    foreach key {res cap hbt} {
        set $key [expr {[dict exists $found $key] ? [dict get $found $key] : "typ"}]
    }
    if {$temp eq ""} {
        set temp [dict get $found temp]
    }
    set models {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models}
    set models [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] $models]
    return [join [list \
        "* $name at $temp C, seed $seed" \
        ".lib $models/cornerMOSlv.lib mos_$process$suffix" \
        ".lib $models/cornerMOShv.lib mos_$process$suffix" \
        ".lib $models/cornerRES.lib res_$res$suffix" \
        ".lib $models/cornerCAP.lib cap_$cap$suffix" \
        ".lib $models/cornerHBT.lib hbt_$hbt$suffix" \
        ".lib $models/cornerDIO.lib dio_$process" \
        ".include $models/sg13g2_bondpad.lib" \
        ".option seed=[expr {max($seed, 1)}]" \
        ".temp $temp" \
        ".param vdd=[dict get $found vdd]"] \n]
}
