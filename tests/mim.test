# Tests of Magic's MIM.e on kit units
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set script [file join $here .. layout mim_pair.tcl]
set folder [makeDirectory mim_cases]
set mim_e "MiM cap spacing to unrelated metal6 < 0.6um (MIM.e)"

# Read the unit count and the counts by rule from a run's output
proc parse {output case} {
    set units ""
    set total ""
    set counts [dict create]
    foreach line [split $output \n] {
        if {[regexp {^mim case: (\w+), (\d+) units} $line -> seen number]} {
            if {$seen ne $case} { error "mim pair: output is for case $seen, not $case" }
            set units $number
        } elseif {[regexp {^mim pair: total (\d+)$} $line -> total]} {
        } elseif {[regexp {^mim pair: (\d+) (.+)$} $line -> number rule]} {
            dict incr counts $rule $number
        } elseif {[string match "mim pair:*" $line]} {
            error "mim pair: unparsed line '$line'"
        }
    }
    if {$total eq ""} { error "mim pair: no total line" }
    if {$units eq ""} { error "mim pair: no unit count" }
    set sum [tcl::mathop::+ 0 {*}[dict values $counts]]
    if {$sum != $total} { error "mim pair: rules add up to $sum, total says $total" }
    return [list $units $total $counts]
}

# Draw and check one case in Magic
# Feed Magic an empty input and a time limit, since a script that fails to load leaves it at its prompt with status 0.
proc run_case {case {path ""}} {
    global script folder
    if {$path eq ""} { set path $script }
    if {![info exists ::env(PDK_ROOT)]} { error "mim pair: PDK_ROOT is not set" }
    if {[auto_execok magic] eq ""} { error "mim pair: magic not found" }
    set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {![file exists $rcfile]} { error "mim pair: no magicrc at $rcfile" }
    set ::env(MIM_PAIR_CASE) $case
    set ::env(MIM_PAIR_DIR) [file join $folder $case]
    puts "mim: drawing case $case"
    if {[catch {exec timeout 600 magic -dnull -noconsole -rcfile $rcfile $path < /dev/null 2>@1} output]} {
        error "mim pair: magic failed on case $case: [join [lrange [split $output \n] end-4 end] \n]"
    }
    set result [parse $output $case]
    puts "mim: case $case, [lindex $result 0] units, [lindex $result 1] errors"
    return $result
}

# Sum the counts of every rule but MIM.e
proc others {counts} {
    return [tcl::mathop::+ 0 {*}[dict values [dict remove $counts $::mim_e]]]
}

test one-unit {one kit unit alone gives the 4 MIM.e boxes of its own rim and nothing else} -body {
    lassign [run_case one] units total counts
    list $units [dict get $counts $mim_e] [others $counts]
} -result {1 4 0}

test pair {two units 2.2 um apart give 8 MIM.e boxes, 4 each, and nothing else} -body {
    lassign [run_case pair] units total counts
    list $units [dict get $counts $mim_e] [others $counts]
} -result {2 8 0}

test missing-script {a script Magic cannot read fails} -body {
    run_case one [file join $folder none.tcl]
} -returnCodes error -result {mim pair: no total line}

test no-total {output without a total line fails} -body {
    parse "mim case: one, 1 units, gap 2.2 um\nmim pair: 4 $mim_e\n" one
} -returnCodes error -result {mim pair: no total line}

test garbled-line {an unparsed count line fails} -body {
    parse "mim case: one, 1 units, gap 2.2 um\nmim pair: four $mim_e\nmim pair: total 4\n" one
} -returnCodes error -result {mim pair: unparsed line 'mim pair: four MiM cap spacing to unrelated metal6 < 0.6um (MIM.e)'}

test short-total {counts that do not add up to the total fail} -body {
    parse "mim case: one, 1 units, gap 2.2 um\nmim pair: 4 $mim_e\nmim pair: total 5\n" one
} -returnCodes error -result {mim pair: rules add up to 4, total says 5}

test wrong-case {output for another case fails} -body {
    parse "mim case: pair, 2 units, gap 2.2 um\nmim pair: total 0\n" one
} -returnCodes error -result {mim pair: output is for case pair, not one}

cleanupTests
