namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable names [list \
        input_ratio_v_per_v \
        path_a_gain_v_per_v path_a_compression_per_v2 path_a_offset_mv path_a_delay_ps \
        path_a_pole_ghz path_a_q path_a_zero_ghz \
        path_b_gain_v_per_v path_b_compression_per_v2 path_b_offset_mv path_b_delay_ps \
        path_b_pole_ghz path_b_q path_b_zero_ghz \
        clock_delay_ps select_skew_ps select_edge_ps select_pole_ghz select_q \
        glitch_a_pct glitch_b_pct glitch_width_ps glitch_delay_ps \
        driver_gain_v_per_v driver_compression_per_v2 driver_offset_mv driver_delay_ps \
        driver_pole_ghz driver_q driver_zero_ghz \
        thermal_tail_pct thermal_tau_ns]
}

proc model::names {} {
    variable names
    return $names
}

proc model::binary {} {
    variable root
    set path [file join $root build model lenmux_tb]
    if {![file executable $path]} {
        error "model: $path is not built (make model)"
    }
    return $path
}

proc model::check {params source} {
    variable names
    foreach name $names {
        if {![dict exists $params $name]} {
            error "model: $source has no $name"
        }
        if {![string is double -strict [dict get $params $name]]} {
            error "model: $source: $name is not a number: [dict get $params $name]"
        }
    }
    foreach name [dict keys $params] {
        if {$name ni $names} {
            error "model: $source has an unknown parameter $name"
        }
    }
}

proc model::write_params {path params} {
    variable names
    model::check $params "the parameters for $path"
    set channel [open $path w]
    foreach name $names {
        puts $channel "$name = [dict get $params $name]"
    }
    close $channel
}

proc model::read_params {path} {
    if {![file readable $path]} {
        error "model: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set params [dict create]
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^([^=\s]+)\s*=\s*(\S+)$} $line -> name value]} {
            error "model: $path line $lineNumber is not name = value: $line"
        }
        if {[dict exists $params $name]} {
            error "model: $path line $lineNumber repeats $name"
        }
        dict set params $name $value
    }
    model::check $params $path
    return $params
}

# figures printed by the binary, as a dict
proc model::run {arguments figures} {
    if {[catch {exec [model::binary] {*}$arguments +verilator+quiet 2>@1} output]} {
        error "model: the run failed: $output"
    }
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    foreach name $figures {
        if {![dict exists $result $name] || ![string is double -strict [dict get $result $name]]} {
            error "model: the run printed no $name: $output"
        }
    }
    return $result
}

# Runs a parameter file on a pattern file, leaving samples and wave in
# folder. The skew is in ps.
proc model::simulate {params pattern folder {skew 0}} {
    file mkdir $folder
    set samplesPath [file join $folder model_samples.txt]
    set wavePath [file join $folder model_wave.txt]
    file delete $samplesPath $wavePath
    set result [model::run [list +params=$params +pattern=$pattern +samples=$samplesPath \
        +wave=$wavePath +skew_ps=$skew] {data_delay_ps clock_delay_ps first_sample_s sample_step_s}]

    set channel [open $samplesPath r]
    set text [read $channel]
    close $channel
    set samples {}
    foreach line [split [string trim $text] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3 || ![string is double -strict [lindex $fields 0]]
            || ![string is double -strict [lindex $fields 1]] || [lindex $fields 2] ni {0 1 2 3}} {
            error "model: $samplesPath has a bad line: $line"
        }
        lappend samples $fields
    }
    if {[llength $samples] == 0} {
        error "model: $samplesPath holds no samples"
    }
    dict set result samples $samples
    dict set result wave $wavePath
    return $result
}

# gains of path a and path b in dB, pins to output at 1 GHz
proc model::gain {params} {
    set result [model::run [list +params=$params +gain] {gain_a_db gain_b_db}]
    return [list [dict get $result gain_a_db] [dict get $result gain_b_db]]
}
