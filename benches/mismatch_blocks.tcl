#!/usr/bin/env tclsh
# Frequency spread with mismatch drawn in one block at a time, outside CI

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts fgic.tcl]
foreach library {measure decks start} {
    source [file join $root benches lib $library.tcl]
}

set cells {vtoi ramp fgcomp latch trimdrv trimbuf}
set samples [expr {[llength $argv] > 0 ? [lindex $argv 0] : 10}]
set blocks [expr {[llength $argv] > 1 ? [lrange $argv 1 end] : $cells}]
foreach block $blocks {
    if {$block ni $cells} {
        puts stderr "mismatch_blocks: no block $block"
        exit 1
    }
}
set code 64

# Give each set of blocks its own run folder, so that two can run at once
set folder [file join $root build mismatch_blocks [join $blocks _]]
file mkdir $folder
set pdk [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]

# Keep ngspice on one thread and load the kit's compact models, as signoff does
set handle [open [file join $folder .spiceinit] w]
puts $handle "set num_threads=1\nset ng_nomodcheck\nset numdgt=10"
set models [lsort [glob -nocomplain -directory [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi] *.osdi]]
if {[llength $models] == 0} {
    puts stderr "mismatch_blocks: no compact models under PDK_ROOT"
    exit 1
}
foreach model $models {
    puts $handle "osdi '$model'"
}
close $handle

# Write the leaf cells with mismatch switched off outside one block
# mm_ok=0 on a kit device takes it out of the mismatch draw.
proc netlist {path keep} {
    global root cells
    set handle [open $path w]
    foreach block $cells {
        set source [open [file join $root cells $block.spice] r]
        foreach line [split [read $source] \n] {
            if {$block ne $keep && [regexp {^\s*x\S*\s.*\s(sg13_lv_nmos|sg13_lv_pmos|cap_cmim|rppd|rhigh)\s} $line]} {
                append line " mm_ok=0"
            }
            puts $handle $line
        }
        close $source
    }
    close $handle
}

set env(SIGNOFF_DIR) $folder
set env(SIGNOFF_VDD) 1.2
set env(SIGNOFF_TEMP) 27
set env(SIGNOFF_VREF) 0.4
set env(SIGNOFF_CORNER) typical
set results {}
foreach block $blocks {
    set env(SIGNOFF_NETLIST) [file join $folder cells_$block.spice]
    netlist $env(SIGNOFF_NETLIST) $block
    set values {}
    for {set seed 1} {$seed <= $samples} {incr seed} {
        # Draw one sample with the kit's mismatch libraries
        set header [file join $folder header_$seed.spice]
        set handle [open $header w]
        puts $handle [join [list \
            ".lib $pdk/cornerMOSlv.lib mos_tt_mismatch" \
            ".lib $pdk/cornerMOShv.lib mos_tt_mismatch" \
            ".lib $pdk/cornerRES.lib res_typ_mismatch" \
            ".lib $pdk/cornerCAP.lib cap_typ_mismatch" \
            ".lib $pdk/cornerHBT.lib hbt_typ_mismatch" \
            ".lib $pdk/cornerDIO.lib dio_tt" \
            ".include $pdk/sg13g2_bondpad.lib" \
            ".option seed=$seed method=gear reltol=1e-4 pivrel=1e-2 noopiter" \
            ".param vref=0.4"] \n]
        close $handle
        set env(SIGNOFF_HEADER) $header
        array unset start::bias_cache
        set start::guess {}
        set value [start::frequency ${block}_$seed 1.2 27 $code]
        puts [format "mismatch_blocks: %s sample %d: %.6f MHz" $block $seed [expr {$value * 1e-6}]]
        lappend values $value
    }

    # Spread as a relative standard deviation
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value / $mean - 1.0) ** 2}]
    }
    set sigma [expr {100.0 * sqrt($sum / ([llength $values] - 1))}]
    lappend results $block $sigma
    puts [format "mismatch_blocks: %s sigma %.3f%%" $block $sigma]
}
foreach {block sigma} $results {
    puts [format "sigma_%s_pct = %.4f" $block $sigma]
}
