# Tests of the floating-gate initial conditions
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts fgic.tcl]
set cases [file join $here cases]

# Hand-worked three-input case
# C1 = 100 fF from A at 1.0 V, C2 = 200 fF from B at 0.5 V, C3 = 300 fF from C at 0 V, Q0 = 60 fC.
# VFG = (100f * 1.0 + 200f * 0.5 + 300f * 0 + 60f) / 600f = 260 / 600 = 0.433333 V
test three-inputs {hand-worked case gives 0.433333 V} -body {
    fgic::main [list -netlist [file join $cases fg_three_inputs.spice] -subckt three -node fg \
        -inputs {A B C} -voltages {A 1.0 B 0.5 C 0.0} -q0 60e-15]
} -result {{* fg: CT = 6e-13 F, Q0 = 6e-14 C} {.ic v(fg)=0.433333}}

# Q0 from a refresh to 0.6 V with every input at 0 V: Q0 = 600f * 0.6 = 360 fC
# Then A steps to 1.0 V: VFG = (100f * 1.0 + 360f) / 600f = 0.766667 V
test three-inputs-refresh {charge kept from a refresh} -body {
    lindex [fgic::main [list -netlist [file join $cases fg_three_inputs.spice] -subckt three \
        -inputs {A B C} -voltages {A 1.0 B 0 C 0} -refresh {A 0 B 0 C 0} -vb 0.6 -instance xdut]] 1
} -result {.ic v(xdut.fg)=0.766667}

# The same case with A split into 60 + 40 fF and B into 100 + 100 fF gives 0.433333 V again
test split-inputs {capacitors in parallel add up} -body {
    lindex [fgic::main [list -netlist [file join $cases fg_split_inputs.spice] -subckt split \
        -inputs {A B C} -voltages {A 1.0 B 0.5 C 0.0} -q0 60e-15]] 1
} -result {.ic v(fg)=0.433333}

test missing-capacitance {an input with no capacitor to the gate fails by name} -body {
    fgic::main [list -netlist [file join $cases fg_missing_input.spice] -subckt three \
        -inputs {A B C} -voltages {A 1.0 B 0.5 C 0.0} -q0 0]
} -returnCodes error -result {fgic: no coupling capacitance from input b to the floating gate}

test garbled-value {a garbled capacitor value fails} -body {
    fgic::main [list -netlist [file join $cases fg_garbled_value.spice] -subckt three \
        -inputs {A B C} -voltages {A 1.0 B 0.5 C 0.0} -q0 0]
} -returnCodes error -match glob -result {fgic: capacitor value is no number in: C2 B fg 2O0f}

test garbled-no-ends {a subcircuit cut off before .ends fails} -body {
    fgic::main [list -netlist [file join $cases fg_no_ends.spice] -subckt three \
        -inputs {A B} -voltages {A 1.0 B 0.5} -q0 0]
} -returnCodes error -result {fgic: subcircuit three has no .ends}

test missing-netlist {a missing netlist fails} -body {
    fgic::main [list -netlist [file join $cases no_such.spice] -q0 0]
} -returnCodes error -match glob -result {fgic: no netlist *}

test missing-voltage {a coupled node with no voltage fails by name} -body {
    fgic::main [list -netlist [file join $cases fg_three_inputs.spice] -subckt three \
        -inputs {A B C} -voltages {A 1.0 B 0.5} -q0 0]
} -returnCodes error -match glob -result {fgic: no t = 0 voltage for node c*}

test not-floating {a resistor on the gate fails} -body {
    fgic::main [list -netlist [file join $cases fg_resistor.spice] -subckt tied \
        -inputs {A} -voltages {A 1.0 VSS 0} -q0 0]
} -returnCodes error -match glob -result {fgic: fg is not floating*}

# Kit devices: cap_cmim 2 x 2 um = 1.5f * 4 + 0.04f * 8 = 6.32 fF; cparasitic 20 fF;
# gate 16 x 1 um = 10.3f * 16 + 2 * 0.45f * 16 = 179.2 fF to the source S
test kit-devices {cap_cmim, cparasitic and gate terms} -body {
    lassign [fgic::subckt [fgic::read_netlist [file join $cases fg_kit_devices.spice]] kit] ports body
    set couplings [fgic::couplings $body fg]
    lmap node {in vss s} {format %.2f [expr {[dict get $couplings $node] * 1e15}]}
} -result {6.32 20.00 179.20}

test numbers {SPICE suffixes scale} -body {
    lmap text {2u 1.45p 20f 1meg 3k 1e-6 0.5} {format %.4g [fgic::number $text]}
} -result {2e-06 1.45e-12 2e-14 1e+06 3000 1e-06 0.5}

cleanupTests
