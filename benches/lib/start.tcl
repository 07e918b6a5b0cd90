# Whole-circuit transients started from the floating-gate script's .ic lines

namespace eval start {
    variable stop_ns 360

    # Periods measured after one settling period
    # The .ic start holds every slow node near its running level, so three periods
    # after the first hold the frequency within the numerical error that the trim
    # and code range benches print.
    variable periods 3
    variable couplings {}

    # Cap the time step below the comparator's output edge
    # At 1.32 V and 125 C that edge takes about 0.2 ns. A 0.2 ns step taken
    # across its start leaves ngspice unable to converge at any shorter step,
    # so the run stops with a time step too small.
    variable max_step_ns 0.1

    # Extra .option lines, trapezoidal
    # KLU ran no faster than the sparse solver, and at ss and -40 C it found no
    # operating point even with the stricter pivot ratio. A bench may loosen the
    # tolerance as well.
    variable options {{.option method=trap}}

    # Node voltages of the first-guess operating point, read once a bench run
    variable guess {}
}

# Read the coupling capacitances of fgcomp's floating gate from the netlist
proc start::couplings {} {
    variable couplings
    if {$couplings eq ""} {
        lassign [fgic::subckt [fgic::read_netlist [decks::environment SIGNOFF_NETLIST]] fgcomp] ports body
        set couplings [fgic::couplings $body fg]
        fgic::require $couplings {ramp th t0 t1 t2 t3 t4 t5 t6}
    }
    return $couplings
}

proc start::tag {vdd temp} {
    return [string map {. p - m} "${vdd}v_${temp}c"]
}

# Running levels at each process corner, read off 0.5 to 1.5 us runs from .ic
# starts at codes 0 and 127, with the 25.8 um timing capacitor
# charge: what the threshold and trim drivers draw from VREF in a period at code 0,
# which grows as 325 + code; slope and ends: the period law T = slope * (ends - code);
# precharge_tau and share: the recharge time constant of the threshold's precharge
# capacitor and the part of its level that a share leaves; gate_0 and gate_127: how
# far below the charge equation's level half A's gate runs at codes 0 and 127.
# They only place the .ic start near the state that the circuit settles to (VB's
# 59 pF takes about 15 periods), and the benches measure what the circuit does.
namespace eval start {
    variable levels {
        typical   {charge 1.611e-12 slope 0.1747e-9 ends 358.2 precharge_tau 61e-9 share 0.821
                   gate_0 8.4e-3 gate_127 5.1e-3}
        slow_cold {charge 1.753e-12 slope 0.2160e-9 ends 353.4 precharge_tau 68e-9 share 0.808
                   gate_0 8.3e-3 gate_127 4.8e-3}
        fast_hot  {charge 1.478e-12 slope 0.1389e-9 ends 368.5 precharge_tau 46e-9 share 0.818
                   gate_0 7.6e-3 gate_127 4.9e-3}
    }
}

proc start::running {key} {
    variable levels
    set corner [decks::environment SIGNOFF_CORNER]
    if {![dict exists $levels $corner]} {
        error "start: no running levels for corner '$corner'"
    }
    return [dict get $levels $corner $key]
}

# Period at a code, from the corner's law
proc start::period {code} {
    return [expr {[running slope] * ([running ends] - $code)}]
}

# Mean level of VREF at the drivers and at the converter's filtered input
# The drivers' charge in a period, drawn through the outside 1 kOhm, sags VREF by
# 1 kOhm times that charge over the period.
proc start::running_vref {code} {
    set vref [decks::environment SIGNOFF_VREF]
    set charge [expr {[running charge] * (325.0 + $code) / 325.0}]
    set sag [expr {1e3 * $charge / [period $code]}]
    return [format %.4f [expr {$vref - $sag}]]
}

# Levels of the two precharge capacitors when half A is released
# A share leaves k of the capacitor's level (its ratio to TH's load), and the
# capacitor then recharges towards VREF with precharge_tau. In the steady state the
# gap to VREF just after a share is X = VREF (1 - k) / (1 - k E), with E the decay
# over a period. Half B has just shared, and half A shared half a period ago.
proc start::precharge_levels {vref code} {
    set k [running share]
    set tau [running precharge_tau]
    set period [period $code]
    set gap [expr {$vref * (1.0 - $k) / (1.0 - $k * exp(-$period / $tau))}]
    return [list [expr {$vref - $gap * exp(-0.5 * $period / $tau)}] [expr {$vref - $gap}]]
}

# Solve the V-to-I converter alone at the running VREF and read VB
# VB follows VREF through the replica, so it is taken at the level the whole
# circuit runs at rather than at the pin's. The operating point with EN high gives
# the level that a transient reaches once VB's 59 pF has settled (0.01 mV within
# 8 us), at a small part of the cost, because the start-up circuit leaves the
# converter no state without current.
proc start::bias {vdd temp {code 64}} {
    variable bias_cache
    set level [running_vref $code]
    set key "$vdd $temp $level"
    if {[info exists bias_cache($key)]} {
        return $bias_cache($key)
    }
    set log [decks::run "bias_[tag $vdd $temp]_[string map {. p} $level]" [bias_deck $vdd $temp $level]]
    if {[decks::value $log ready_level] < 0.5 * $vdd} {
        error "start: the converter's operating point at $key has READY low"
    }
    set bias_cache($key) [decks::value $log vb_settled]
    return $bias_cache($key)
}

# Build the bias deck, which reads VB at the operating point
proc start::bias_deck {vdd temp level} {
    if {![string is double -strict $level]} {
        error "start: VREF level '$level' is not a number"
    }
    return [join [list [decks::preamble "V-to-I converter bias" $vdd $temp] \
        "VDD vdd 0 {vdd}" \
        "VREFIN vref 0 $level" \
        "VENIN enin 0 {vdd}" \
        "XEN enin en vdd 0 driver" \
        "XBIAS vdd 0 vref en ira irb vb nbias ready vtoi" \
        "VRA ira 0 0.3" \
        "VRB irb 0 0.3" \
        ".control" \
        "op" \
        "let vb_settled = v(vb)" \
        "let ready_level = v(ready)" \
        "print vb_settled ready_level" \
        ".endc"] \n]
}

# How far the gate runs below the charge equation's level after a real refresh
# In 0.5 to 1.5 us runs from .ic starts at codes 0 and 127 at all three corners, half
# A's gate 3 ns after its release settled 7.6 to 8.6 mV below its first value at code
# 0 and 4.8 to 5.3 mV below it at code 127, while half B, whose refresh ran within
# the run, started within 1 mV of its own.
# These offsets were read with the refresh switch's PMOS well at VDD, when at
# slow_cold it had about 7.4 kOhm and a start off this level drifted over ten
# periods; with its well at VB it has about 1.8 kOhm and the gate keeps about a
# third of its error from one period to the next.
proc start::gate_offset {code} {
    set low [running gate_0]
    return [expr {$low + ([running gate_127] - $low) * $code / 127.0}]
}

# Write the .ic lines for half A just released with the given code
# Half A is prepared and its ramp just let go, half B has just toggled to idle with
# its refresh closed and its timer about to run, and the latch's flag is set.
proc start::initial_conditions {vdd code vb} {
    set vref [running_vref $code]

    # Start VREF at its mean
    # The threshold's top-up draws about 0.2 pC from the 80 pF reservoir about 1.5 ns
    # after the toggle, and VREF is within 0.7 mV of its mean at the toggle itself.
    # Half A's trims start at that level, and its gate was refreshed with TH there.
    set toggled $vref

    # Start both precharge capacitors on their running levels
    lassign [precharge_levels $vref $code] precharge_a precharge_b
    set precharge_a [format %.4f $precharge_a]
    set precharge_b [format %.4f $precharge_b]
    set couplings [couplings]
    set start [dict create ramp 0.0 th 0.0 ref 0.0 refb $vdd vss 0.0 vdd $vdd vb $vb]
    set refresh [dict create ramp 0.0 th $vref ref $vdd refb 0.0 vss 0.0 vdd $vdd vb $vb]
    for {set bit 0} {$bit < 7} {incr bit} {
        dict set start t$bit [expr {(($code >> $bit) & 1) * $toggled}]
        dict set refresh t$bit 0.0
    }

    # Hold inner nodes at one voltage in both states, so that they cancel
    dict for {node value} $couplings {
        if {![dict exists $start $node]} {
            dict set start $node 0.0
            dict set refresh $node 0.0
        }
    }
    set q0 [fgic::charge $couplings $refresh $vb]
    set vfg [expr {[fgic::voltage $couplings $start $q0] - [gate_offset $code]}]

    # Start the filtered copy of VREF and VB at their mean levels
    # The idle half's refresh is closed, so its gate starts on VB as well.
    return [list \
        [format ".ic v(xdut.xcompa.fg)=%.6f v(xdut.xcompb.fg)=%.6f v(xdut.vb)=%.6f" $vfg $vb $vb] \
        ".ic v(xdut.rampa)=0 v(xdut.rampb)=0" \
        ".ic v(vref)=$toggled v(xdut.xbias.vrefin)=$vref" \
        ".ic v(xdut.pha)=$vdd v(xdut.phb)=0" \
        ".ic v(xdut.xlatch.qa)=$vdd v(xdut.xlatch.qb)=0 v(xdut.xlatch.flag)=$vdd" \
        ".ic v(xdut.xdrva.tm)=$vdd v(xdut.xdrvb.tm)=$vdd" \
        ".ic v(xdut.xdrva.precharge)=$precharge_a v(xdut.xdrvb.precharge)=$precharge_b"]
}

# Run the whole circuit from .ic lines, saving the named vectors each to its own file
# extra holds more deck lines, such as test currents on the floating gates.
proc start::run {name vdd temp code vectors {extra {}} {stop_ns {}}} {
    variable options
    decks::run $name [deck $name $vdd $temp $code $vectors [concat $options $extra] $stop_ns]
    return [waves $name $vectors]
}

# Build the deck of one whole-circuit run from .ic lines
proc start::deck {name vdd temp code vectors extra {stop_ns {}}} {
    variable max_step_ns
    if {$stop_ns eq ""} {
        set stop_ns $start::stop_ns
    }
    set vb [bias $vdd $temp $code]
    set lines [list [decks::preamble "Andolin from .ic lines" $vdd $temp] \
        [decks::stimulus $code] {*}[initial_conditions $vdd $code $vb] {*}[guess] {*}$extra \
        ".control" "save [join $vectors]" "tran 0.2n ${stop_ns}n 0 ${max_step_ns}n" "rusage all"]
    set index 0
    foreach vector $vectors {
        lappend lines "wrdata ${name}_$index.txt $vector"
        incr index
    }
    lappend lines ".endc"
    return [join $lines \n]
}

# Start every whole-circuit deck's operating point from a first guess
# At -40 C, gmin stepping from all nodes at zero failed in 6 of the 88 trim decks
# there (CI run), and in 18 of 60 runs of those six decks stepped from -40 to
# -39.88 C, while the operating points that were found lay within 10 mV of one
# another. Newton's first steps put large voltages across the rppd sections, whose
# conductance then collapses, so the node between two sections in series is left
# with none and the matrix is singular ("check nodes xr.bar and xr.xbar2"), from which every stepping
# method fails. The guess is the operating point of the same circuit at 1.2 V, 27 C
# and code 64 in the bench's own corner and samples, as .nodeset lines, which steer
# only the first iterations, so the point found is still the deck's own. With such a
# guess all 18 failing runs found their operating point; a guess on the converter's
# nodes alone left 17 of the 60 without one.
proc start::guess {} {
    variable guess
    variable options
    if {$guess ne ""} {
        return $guess
    }
    set name guess_1p2v_27c_code64
    set vb [bias 1.2 27 64]
    set lines [list [decks::preamble "Andolin operating point for the first guess" 1.2 27] \
        [decks::stimulus 64] {*}[initial_conditions 1.2 64 $vb] {*}$options \
        ".control" "tran 0.01n 0.01n" "set filetype=ascii" "write $name.raw all" ".endc"]
    decks::run $name [join $lines \n]
    set guess [nodeset_lines [read_raw_point [file join [decks::environment SIGNOFF_DIR] $name.raw]]]
    return $guess
}

# Read the first point of an ASCII raw file as a dict of node voltages
# Device-internal nodes (with a #) and branch currents are left out.
proc start::read_raw_point {path} {
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set count [lsearch -glob $lines "No. Variables:*"]
    set start [lsearch -exact $lines "Variables:"]
    set values [lsearch -exact $lines "Values:"]
    if {$count < 0 || $start < 0 || $values < 0} {
        error "start: $path is not an ASCII raw file"
    }
    set total [lindex [lindex $lines $count] end]
    if {![string is integer -strict $total] || $total < 2} {
        error "start: $path gives no count of variables"
    }
    set point {}
    for {set index 0} {$index < $total} {incr index} {
        lassign [lindex $lines [expr {$start + 1 + $index}]] number name type
        set line [lindex $lines [expr {$values + 1 + $index}]]
        set value [lindex $line end]
        if {$number != $index || ![string is double -strict $value]} {
            error "start: $path has no value of variable $index in its first point"
        }
        if {$value != $value || abs($value) > 1e3} {
            error "start: $path gives variable $index the value $value, which is no guess"
        }
        if {$type eq "voltage" && [string first # $name] < 0} {
            dict set point $name $value
        }
    }
    if {[dict size $point] == 0} {
        error "start: $path holds no node voltage"
    }
    return $point
}

# Write node voltages as .nodeset lines, eight to a line
proc start::nodeset_lines {point} {
    set lines {}
    set line ".nodeset"
    set count 0
    dict for {node value} $point {
        if {$count == 8} {
            lappend lines $line
            set line "+"
            set count 0
        }
        append line [format " %s=%.6g" $node $value]
        incr count
    }
    lappend lines $line
    return $lines
}

# Read the saved vectors of a run
proc start::waves {name vectors} {
    set waves {}
    set index 0
    foreach vector $vectors {
        lappend waves [measure::read_wave [file join [decks::environment SIGNOFF_DIR] ${name}_$index.txt]]
        incr index
    }
    return $waves
}

# Length of a run that holds periods + 2 rising clock edges, in ns
# CLK first rises half a period after the start, when half A trips, so the last
# edge needed comes at periods + 1.5 periods. The corner's law gives the period at
# its process, supply and temperature, and the margin of 0.4 periods and 10 ns
# covers mismatch and the law's spread over supply and temperature.
proc start::stop_for {code} {
    variable periods
    return [expr {int(ceil((($periods + 1.9) * [period $code] + 10e-9) * 1e8)) * 10}]
}

# Length of a run whose period is already known from a measurement, in ns
# The last edge needed comes at periods + 1.5 periods, so margin, a share of the
# period, covers only the error of that knowledge, and 2 ns the edge itself.
proc start::stop_sized {period margin} {
    variable periods
    if {![string is double -strict $period] || $period <= 0.0 || ![string is double -strict $margin] || $margin < 0.0} {
        error "start: no run length from period '$period' and margin '$margin'"
    }
    return [expr {int(ceil((($periods + 1.5) * $period * (1.0 + $margin) + 2e-9) * 1e9))}]
}

# Run until the clock shows periods + 2 rising edges and return the clock
# A run too short for them is run again, lengthened from the periods it shows.
proc start::clock_run {name vdd temp code {extra {}}} {
    return [lindex [clock_waves $name $vdd $temp $code $extra {v(clk)}] 0]
}

# The same, saving more vectors after the clock and returning every wave
# sizing, a period and its margin, sizes the run from a period already measured
# instead of from the corner's law.
proc start::clock_waves {name vdd temp code extra vectors {sizing {}}} {
    variable periods
    if {[lindex $vectors 0] ne "v(clk)"} {
        error "start: the clock must be the first vector"
    }
    if {$sizing eq ""} {
        set stop [stop_for $code]
    } else {
        set stop [stop_sized {*}$sizing]
    }
    set waves [run $name $vdd $temp $code $vectors $extra $stop]
    set edges [measure::crossings [lindex $waves 0] [expr {$vdd / 2.0}] rise]
    if {[llength $edges] < $periods + 2 && [llength $edges] >= 2} {
        set period [expr {([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1)}]
        set needed [expr {[lindex $edges 0] + ($periods + 1) * $period + 10e-9}]
        set stop_ns [expr {int(ceil($needed * 1e9 / 10.0) * 10)}]
        puts "start: $name too short for $periods periods, run again to $stop_ns ns"
        set waves [run $name $vdd $temp $code $vectors $extra $stop_ns]
        set edges [measure::crossings [lindex $waves 0] [expr {$vdd / 2.0}] rise]
    }
    if {[llength $edges] < $periods + 2} {
        error "only [llength $edges] rising clock edges in $name"
    }
    return $waves
}

# Frequency over the periods after the first
proc start::frequency {name vdd temp code {extra {}}} {
    set wave [clock_run $name $vdd $temp $code $extra]
    return [window_frequency $wave $vdd]
}

proc start::window_frequency {wave vdd} {
    variable periods
    set edges [measure::crossings $wave [expr {$vdd / 2.0}] rise]
    if {[llength $edges] < $periods + 2} {
        error "start: only [llength $edges] rising clock edges, [expr {$periods + 2}] needed"
    }

    # Skip the first period and take the next ones, so that the window is the same
    # in a run of any length
    set first [lindex $edges 1]
    set last [lindex $edges [expr {$periods + 1}]]
    return [expr {$periods / ($last - $first)}]
}

# Run several codes, each as long as its guessed period needs
# guesses holds code and period pairs, and each run is sized as stop_for sizes
# it from that period, or with margin, when given, as stop_sized does for a
# period taken from measured codes. A run that still ends short is run again
# alone and lengthened. The sign-off runs corners and samples side by side, so a bench runs
# one simulation at a time unless parallel says otherwise: four at a time under
# it put 10 to 12 processes on 8 cores, and the code-126 run at typical took 144 s
# against 65 s for code 127 run alone, with the same Newton iterations.
proc start::frequencies {prefix vdd temp guesses {extra {}} {parallel 1} {margin {}}} {
    variable periods
    variable options
    set pending {}
    dict for {code period} $guesses {
        if {$margin eq ""} {
            set stop [expr {int(ceil((($periods + 1.9) * $period + 10e-9) * 1e8)) * 10}]
        } else {
            set stop [stop_sized $period $margin]
        }
        lappend pending $code $stop
    }
    set results {}
    while {[llength $pending] > 0} {
        set batch [lrange $pending 0 [expr {2 * $parallel - 1}]]
        set pending [lrange $pending [expr {2 * $parallel}] end]
        set names {}
        set texts {}
        foreach {code stop} $batch {
            lappend names ${prefix}$code
            lappend texts [deck ${prefix}$code $vdd $temp $code {v(clk)} [concat $options $extra] $stop]
        }
        decks::run_all $names $texts
        foreach {code stop} $batch name $names {
            lassign [waves $name {v(clk)}] wave
            if {[catch {window_frequency $wave $vdd} value]} {
                puts "start: $name ended short at $stop ns, run again alone"
                set value [frequency $name $vdd $temp $code $extra]
            }
            dict set results $code $value
        }
    }
    return $results
}
