# ngspice decks for the command benches

namespace eval decks {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

proc decks::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "decks: $name is not set, so this must run under signoff"
    }
    return $::env($name)
}

# Lines that start every deck: models, corner, cells and testbench drivers
proc decks::preamble {title vdd temp} {
    variable root
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    return [join [list $title \
        ".include $header" \
        ".include $netlist" \
        ".include [file join $root cells andolin.spice]" \
        ".include [file join $root benches fixture.spice]" \
        ".temp $temp" \
        ".param vdd=$vdd"] \n]
}

# Write a deck into the run folder
proc decks::write {name text} {
    set deck [file join [environment SIGNOFF_DIR] $name.sp]
    set handle [open $deck w]
    puts $handle $text
    puts $handle ".end"
    close $handle
}

# Read a run's log and fail on any ngspice error in it
proc decks::check {name status message} {
    set handle [open [file join [environment SIGNOFF_DIR] $name.log] r]
    set log [read $handle]
    close $handle
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|interrupted due to error} $line]} {
            error "decks: ngspice failed in $name: [string trim $line]"
        }
    }
    if {$status} {
        error "decks: ngspice exited with an error in $name: $message"
    }
    return $log
}

# Write a deck into the run folder, run it and return its log
proc decks::run {name text} {
    write $name $text
    set previous [pwd]
    cd [environment SIGNOFF_DIR]
    set status [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    cd $previous
    return [check $name $status $message]
}

# Run several decks at once, one ngspice process each, and return their logs in order
proc decks::run_all {names texts} {
    set previous [pwd]
    cd [environment SIGNOFF_DIR]
    set pipes {}
    foreach name $names text $texts {
        write $name $text
        puts "decks: starting $name"
        lappend pipes [open [list | ngspice -b $name.sp > $name.log 2>@1] w]
    }

    # Wait for every run before judging any, so none is left running
    set results {}
    foreach name $names pipe $pipes {
        set status [catch {close $pipe} message]
        lappend results $name $status $message
    }
    cd $previous
    set logs {}
    foreach {name status message} $results {
        lappend logs [check $name $status $message]
    }
    return $logs
}

# Find a printed value name = number in a log
proc decks::value {log name} {
    set found {}
    foreach line [split $log \n] {
        if {[regexp -nocase "^\\s*${name}\\s*=\\s*(\\S+)" $line -> value]} {
            set found $value
        }
    }
    if {$found eq "" || ![string is double -strict $found]} {
        error "decks: no value of $name in the log"
    }
    return $found
}

# Supplies, reference through 1 kOhm and the V-to-I converter enabled alone
# Both ramp outputs go into 0.3 V sources, about the middle of a ramp.
proc decks::bias {} {
    return [list \
        "VDD vdd 0 {vdd}" \
        "VREFIN vrefin 0 {vref}" \
        "RREF vrefin vref 1k" \
        "XBIAS vdd 0 vref vdd ira irb vb nbias ready vtoi" \
        "VRA ira 0 0.3" \
        "VRB irb 0 0.3"]
}

# Supplies, reference through 1 kOhm, enable held high and the code through drivers
proc decks::stimulus {code} {
    return [join [list \
        ".param code=$code" \
        "VDD vdd 0 {vdd}" \
        "VREFIN vrefin 0 {vref}" \
        "RREF vrefin vref 1k" \
        "VENIN enin 0 {vdd}" \
        "XEN enin en vdd 0 driver" \
        "XCODE trim0 trim1 trim2 trim3 trim4 trim5 trim6 vdd 0 codebus" \
        "XDUT vdd 0 vref en trim0 trim1 trim2 trim3 trim4 trim5 trim6 clk andolin" \
        "CLOAD clk 0 50f"] \n]
}

# Count the kit MOS devices that a deck places, through every level of subcircuit
# files lists the netlists that define the subcircuits, and text is the deck's own
# lines. Continuation lines are joined first, and a subcircuit that is placed but
# defined nowhere fails, since its devices would go uncounted.
proc decks::mos_count {files text} {
    set bodies [dict create]
    foreach path $files {
        set handle [open $path r]
        set lines [joined [read $handle]]
        close $handle
        set name ""
        foreach line $lines {
            set fields [regexp -all -inline {\S+} $line]
            set first [string tolower [lindex $fields 0]]
            if {$first eq ".subckt"} {
                set name [string tolower [lindex $fields 1]]
                dict set bodies $name {}
            } elseif {$first eq ".ends"} {
                set name ""
            } elseif {$name ne ""} {
                dict lappend bodies $name $line
            }
        }
    }
    return [count_lines $bodies [joined $text] {}]
}

# Join SPICE continuation lines and drop comments
proc decks::joined {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc decks::count_lines {bodies lines path} {
    set count 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[string tolower [string index [lindex $fields 0] 0]] ne "x"} continue
        set model ""
        foreach field [lrange $fields 1 end] {
            if {[string first = $field] >= 0} break
            set model [string tolower $field]
        }
        if {$model in {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}} {
            incr count
        } elseif {[dict exists $bodies $model]} {
            if {$model in $path} {
                error "decks: subcircuit $model places itself"
            }
            incr count [count_lines $bodies [dict get $bodies $model] [concat $path $model]]
        } elseif {$model ni {cap_cmim cap_rfcmim rppd rhigh rsil cparasitic}} {
            error "decks: subcircuit $model is placed but defined in no netlist"
        }
    }
    return $count
}

# Read the Newton iterations and time points of a transient from rusage's report
proc decks::effort {log} {
    set result {}
    foreach {key pattern} {iterations {Transient iterations} points {Transient timepoints} accepted {Accepted timepoints}} {
        if {![regexp "(?n)^\\s*$pattern\\s*=\\s*(\\d+)\\s*$" $log -> value]} {
            error "decks: no '$pattern' in the log, so the run's effort is unknown"
        }
        dict set result $key $value
    }
    return $result
}
