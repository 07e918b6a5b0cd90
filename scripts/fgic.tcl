#!/usr/bin/env tclsh
# Floating-gate initial conditions

namespace eval fgic {
    # cap_cmim area and edge terms, typical
    variable carea 1.5e-3
    variable cedge 4.0e-11

    # sg13_lv gate estimate: 2/3 of Cox at 2.24 nm, plus overlap on both sides
    variable cgate_area 1.03e-2
    variable cgate_overlap 4.5e-10

    # Drain or source junction on the node: bottom area of a 0.34 um diffusion
    variable cjunction_area 9.8e-4
    variable diffusion_length 0.34e-6
}

# Convert a SPICE number with its scale suffix
proc fgic::number {text} {
    set text [string tolower [string trim $text]]
    if {![regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$} $text -> mantissa suffix]} {
        error "fgic: '$text' is not a number"
    }
    set scale [dict create t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18]
    set factor 1.0
    if {$suffix ne ""} {
        set factor [dict get $scale $suffix]
    }
    return [expr {$mantissa * $factor}]
}

# Read a netlist into logical lines, continuations joined and comments dropped
proc fgic::read_netlist {path} {
    if {![file exists $path]} {
        error "fgic: no netlist $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines {}
    foreach raw [split $text \n] {
        set line [string trim [regsub {[;$].*} $raw ""]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "fgic: $path starts with a continuation line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Return the ports and body lines of one subcircuit
proc fgic::subckt {lines name} {
    set inside 0
    set body {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {!$inside && $keyword eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
            set inside 1
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} break
                lappend ports [string tolower $word]
            }
            continue
        }
        if {$inside && $keyword eq ".ends"} {
            return [list $ports $body]
        }
        if {$inside} {
            if {$keyword eq ".subckt"} {
                error "fgic: subcircuit $name holds a nested .subckt"
            }
            lappend body $line
        }
    }
    if {$inside} {
        error "fgic: subcircuit $name has no .ends"
    }
    error "fgic: no subcircuit $name in the netlist"
}

# Split an instance line into nodes, model and parameters
proc fgic::instance {line} {
    set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
    set nodes {}
    set parameters {}
    foreach word [lrange $words 1 end] {
        if {[regexp {^([A-Za-z_]\w*)=(.*)$} $word -> key value]} {
            dict set parameters [string tolower $key] $value
        } else {
            if {[dict size $parameters] > 0} {
                error "fgic: node after a parameter in: $line"
            }
            lappend nodes [string tolower $word]
        }
    }
    set model [lindex $nodes end]
    return [list [lrange $nodes 0 end-1] $model $parameters]
}

proc fgic::parameter {parameters key line {default {}}} {
    if {![dict exists $parameters $key]} {
        if {$default ne ""} {
            return $default
        }
        error "fgic: no $key= in: $line"
    }
    if {[catch {number [dict get $parameters $key]} value]} {
        error "fgic: $key= is no number in: $line"
    }
    return $value
}

# Add a capacitance to a node's sum
proc fgic::add {name node value} {
    upvar 1 $name found
    if {[dict exists $found $node]} {
        set value [expr {[dict get $found $node] + $value}]
    }
    dict set found $node $value
}

# Sum the capacitance from node to each other node of a subcircuit body
proc fgic::couplings {body node} {
    variable carea
    variable cedge
    variable cgate_area
    variable cgate_overlap
    variable cjunction_area
    variable diffusion_length
    set node [string tolower $node]
    set found [dict create]
    set seen 0
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        if {[string index $line 0] eq "."} continue
        set kind [string tolower [string index $line 0]]
        set lower [lmap word $words {string tolower $word}]
        if {$node ni [lrange $lower 1 end]} continue
        set seen 1
        switch -- $kind {
            c {
                if {[llength $words] < 4} {
                    error "fgic: capacitor with no value: $line"
                }
                lassign [lrange $lower 1 2] plus minus
                if {[catch {number [lindex $words 3]} value]} {
                    error "fgic: capacitor value is no number in: $line"
                }
                set other [expr {$plus eq $node ? $minus : $plus}]
                add found $other $value
            }
            x {
                lassign [instance $line] nodes model parameters
                switch -glob -- $model {
                    cap_cmim {
                        if {[llength $nodes] != 2} {
                            error "fgic: cap_cmim needs two nodes: $line"
                        }
                        set width [parameter $parameters w $line]
                        set length [parameter $parameters l $line]
                        set value [expr {$carea * $width * $length + $cedge * 2.0 * ($width + $length)}]
                        lassign $nodes plus minus
                        set other [expr {$plus eq $node ? $minus : $plus}]
                        add found $other $value
                    }
                    cparasitic {
                        if {[llength $nodes] != 2} {
                            error "fgic: cparasitic needs two nodes: $line"
                        }
                        set value [parameter $parameters c $line]
                        lassign $nodes plus minus
                        set other [expr {$plus eq $node ? $minus : $plus}]
                        add found $other $value
                    }
                    sg13_lv_nmos - sg13_lv_pmos {
                        if {[llength $nodes] != 4} {
                            error "fgic: MOS needs four nodes: $line"
                        }
                        lassign $nodes drain gate source bulk
                        set width [parameter $parameters w $line]
                        set length [parameter $parameters l $line]
                        if {$gate eq $node} {
                            set value [expr {$cgate_area * $width * $length + 2.0 * $cgate_overlap * $width}]
                            add found $source $value
                        }
                        foreach terminal [list $drain $source] {
                            if {$terminal eq $node} {
                                set value [expr {$cjunction_area * $width * $diffusion_length}]
                                add found $bulk $value
                            }
                        }
                    }
                    default {
                        error "fgic: instance of $model on $node has no known capacitance: $line"
                    }
                }
            }
            m {
                error "fgic: bare M device on $node, use the kit's subcircuits: $line"
            }
            default {
                error "fgic: $node is not floating, it has a DC element: $line"
            }
        }
    }
    if {!$seen} {
        error "fgic: nothing connects to node $node"
    }
    return $found
}

# Total capacitance of a coupling dictionary
proc fgic::total {couplings} {
    set sum 0.0
    dict for {other value} $couplings {
        set sum [expr {$sum + $value}]
    }
    return $sum
}

# Weighted sum of node voltages, failing on a node with no voltage
proc fgic::weighted {couplings voltages what} {
    set sum 0.0
    dict for {other value} $couplings {
        if {![dict exists $voltages $other]} {
            error "fgic: no $what voltage for node $other, which couples [format %.3g $value] F to the floating gate"
        }
        set sum [expr {$sum + $value * [dict get $voltages $other]}]
    }
    return $sum
}

# Check that every named input couples to the floating gate
proc fgic::require {couplings inputs} {
    foreach input $inputs {
        set input [string tolower $input]
        if {![dict exists $couplings $input] || [dict get $couplings $input] <= 0} {
            error "fgic: no coupling capacitance from input $input to the floating gate"
        }
    }
}

# Charge on the floating gate with the gate at vfg and its inputs at voltages
proc fgic::charge {couplings voltages vfg} {
    return [expr {[total $couplings] * $vfg - [weighted $couplings $voltages refresh]}]
}

# VFG = (sum of Ck*Vk + Q0) / CT
proc fgic::voltage {couplings voltages q0} {
    return [expr {([weighted $couplings $voltages "t = 0"] + $q0) / [total $couplings]}]
}

proc fgic::lower_dict {pairs} {
    if {[llength $pairs] % 2} {
        error "fgic: node voltages must come in pairs: $pairs"
    }
    set result [dict create]
    foreach {key value} $pairs {
        if {![string is double -strict $value]} {
            error "fgic: voltage of $key is no number: $value"
        }
        dict set result [string tolower $key] $value
    }
    return $result
}

# Compute one gate's .ic line from the command line options
proc fgic::main {arguments} {
    set options [dict create -subckt fgcomp -node fg -instance {} -inputs {} -voltages {} -q0 {} -refresh {} -vb {} -carea {}]
    foreach {key value} $arguments {
        if {![dict exists $options $key] && $key ne "-netlist"} {
            error "fgic: unknown option $key"
        }
        dict set options $key $value
    }
    if {![dict exists $options -netlist]} {
        error "fgic: -netlist is required"
    }
    if {[dict get $options -carea] ne ""} {
        variable carea
        set carea [dict get $options -carea]
    }
    lassign [subckt [read_netlist [dict get $options -netlist]] [dict get $options -subckt]] ports body
    set couplings [couplings $body [dict get $options -node]]
    require $couplings [dict get $options -inputs]
    set voltages [lower_dict [dict get $options -voltages]]
    if {[dict get $options -q0] ne ""} {
        set q0 [dict get $options -q0]
    } elseif {[dict get $options -refresh] ne "" && [dict get $options -vb] ne ""} {
        set q0 [charge $couplings [lower_dict [dict get $options -refresh]] [dict get $options -vb]]
    } else {
        error "fgic: give -q0, or -refresh with -vb"
    }
    set vfg [voltage $couplings $voltages $q0]
    set path [dict get $options -node]
    if {[dict get $options -instance] ne ""} {
        set path "[dict get $options -instance].$path"
    }
    return [list [format "* %s: CT = %.4g F, Q0 = %.4g C" $path [total $couplings] $q0] [format ".ic v(%s)=%.6f" $path $vfg]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {fgic::main $argv} lines]} {
        puts stderr $lines
        exit 1
    }
    puts [join $lines \n]
}
