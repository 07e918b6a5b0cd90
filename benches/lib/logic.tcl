# Icarus and Yosys runs for the trim search benches

namespace eval logic {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable design [list [file join $root rtl trimsearch.sv]]
    variable model [file join $root benches logic clock_model.sv]

    # Oldest Icarus whose SystemVerilog the benches need
    variable oldest 13.0
}

# Work in the run folder under signoff, or in build/logic alone
proc logic::folder {name} {
    variable root
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        set ::env(SIGNOFF_DIR) [file join $root build logic $name]
    }
    file mkdir $::env(SIGNOFF_DIR)
    return $::env(SIGNOFF_DIR)
}

# Read the version from the first line of iverilog -V
proc logic::version {text} {
    variable oldest
    if {![regexp {Icarus Verilog version (\d+)\.(\d+)} $text -> major minor]} {
        error "logic: no Icarus version in '[lindex [split $text \n] 0]'"
    }
    set version $major.$minor
    if {$version < $oldest} {
        error "logic: Icarus $version is older than $oldest, check that PATH finds the newer one"
    }
    return $version
}

# Compile sources into name.vvp, with parameters as -P pairs
proc logic::compile {name sources {parameters {}}} {
    set folder [folder $name]
    catch {exec iverilog -V 2>@1} banner
    puts "logic: Icarus [version $banner]"
    set options {}
    foreach {parameter value} $parameters {
        lappend options -P$parameter=$value
    }
    set output [file join $folder $name.vvp]
    puts "logic: compiling $name"
    if {[catch {exec iverilog -g2012 -Wall {*}$options -o $output {*}$sources 2>@1} message]} {
        error "logic: iverilog failed on $name: $message"
    }
    if {[string trim $message] ne ""} {
        puts $message
    }
    return $output
}

# Run a compiled testbench and return its log
proc logic::simulate {name} {
    set folder [folder $name]
    set log [file join $folder $name.log]
    puts "logic: running $name"
    set status [catch {exec vvp -n [file join $folder $name.vvp] > $log 2>@1} message]
    set handle [open $log r]
    set text [read $handle]
    close $handle
    puts -nonewline $text
    if {$status} {
        error "logic: vvp failed on $name: $message"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal|internal error)\b|^vvp:} $line]} {
            error "logic: vvp reported an error in $name: [string trim $line]"
        }
    }
    return $text
}

# Find the last count printed as name = N in a log
proc logic::figure {log name} {
    set found ""
    foreach line [split $log \n] {
        if {[regexp "^\\s*${name}\\s*=\\s*(\\S+)\\s*$" $line -> value]} {
            set found $value
        }
    }
    if {$found eq ""} {
        error "logic: no value of $name in the log"
    }
    if {![string is integer -strict $found] || $found < 0} {
        error "logic: $name is no count: $found"
    }
    return $found
}

# Count the cells, flip-flops and latches in a Yosys stat report
proc logic::cells {report} {
    set total ""
    set flops 0
    set latches 0
    set kinds 0
    foreach line [split $report \n] {
        if {[regexp {^\s*(\d+)\s+cells\s*$} $line -> count]} {
            set total $count
        } elseif {[regexp {^\s*(\d+)\s+(\$\S+)\s*$} $line -> count kind]} {
            incr kinds
            if {[string match -nocase {*latch*} $kind] || [string match {$_SR_*} $kind] || $kind eq {$sr}} {
                incr latches $count
            } elseif {[string match -nocase {*dff*} $kind]} {
                incr flops $count
            }
        }
    }
    if {$total eq "" || $kinds == 0} {
        error "logic: no cell counts in the Yosys report"
    }
    return [dict create cells $total flip_flops $flops latches $latches]
}

# Count of CLK cycles that a frequency gives over a window of tester cycles
proc logic::counts {frequency cycles period} {
    return [expr {$frequency * $cycles * $period}]
}

# Smallest step between adjacent codes, as a share of the lower code's frequency
proc logic::smallest_step {frequencies} {
    if {[llength $frequencies] < 2} {
        error "logic: a step needs at least two codes"
    }
    set smallest ""
    for {set code 1} {$code < [llength $frequencies]} {incr code} {
        set low [lindex $frequencies [expr {$code - 1}]]
        set step [expr {abs([lindex $frequencies $code] - $low) / $low}]
        if {$smallest eq "" || $step < $smallest} {
            set smallest $step
        }
    }
    if {$smallest <= 0.0} {
        error "logic: two adjacent codes give the same frequency"
    }
    return $smallest
}

# Tester cycles of a window in which one count is at most half the smallest step
proc logic::window {step frequency period} {
    return [expr {int(ceil(2.0 / ($step * $frequency * $period)))}]
}

# Frequency of a code, or midway between two adjacent codes for a half position
proc logic::position_frequency {frequencies position} {
    set low [expr {int(floor($position))}]
    set share [expr {$position - $low}]
    if {$low < 0 || $low >= [llength $frequencies] || ($share > 0.0 && $low + 1 >= [llength $frequencies])} {
        error "logic: position $position lies outside codes 0 to [expr {[llength $frequencies] - 1}]"
    }
    if {$share == 0.0} {
        return [lindex $frequencies $low]
    }
    if {$share != 0.5} {
        error "logic: position $position is neither on a code nor midway between two"
    }
    return [expr {([lindex $frequencies $low] + [lindex $frequencies [expr {$low + 1}]]) / 2.0}]
}

# Code whose frequency lies nearest a frequency, the lower one on a tie
proc logic::nearest {frequencies frequency} {
    set best 0
    for {set code 1} {$code < [llength $frequencies]} {incr code} {
        if {abs([lindex $frequencies $code] - $frequency) < abs([lindex $frequencies $best] - $frequency)} {
            set best $code
        }
    }
    return $best
}
