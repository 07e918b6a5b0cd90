# Tests of the deck helpers
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib decks.tcl]

test value-last {the last printed value of a name is taken} -body {
    decks::value "vb_settled = 0.51\nother = 2\nvb_settled = 5.780000e-01\n" vb_settled
} -result 5.780000e-01

test value-missing {a name that was never printed fails} -body {
    decks::value "other = 2\n" vb_settled
} -returnCodes error -result {decks: no value of vb_settled in the log}

test value-failed {a failed measure, printed as failed, fails} -body {
    decks::value "vb_settled = failed\n" vb_settled
} -returnCodes error -result {decks: no value of vb_settled in the log}

test environment-missing {a run outside signoff fails} -body {
    unset -nocomplain ::env(SIGNOFF_NOSUCH)
    decks::environment SIGNOFF_NOSUCH
} -returnCodes error -match glob -result {decks: SIGNOFF_NOSUCH is not set*}

test run-error {an ngspice error voids the run} -body {
    set folder [file join [temporaryDirectory] decks_case]
    file delete -force $folder
    file mkdir $folder
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {decks::run broken "Broken deck\nR1 a 0 1k\nXU1 a b nosuchcell\n.op"} message]
    file delete -force $folder
    list $status [string match {decks: ngspice*} $message]
} -result {1 1}

test run-all-logs {decks run at once return their logs in order} -body {
    set folder [file join [temporaryDirectory] decks_all]
    file delete -force $folder
    file mkdir $folder
    set ::env(SIGNOFF_DIR) $folder
    set logs [decks::run_all {first second} [list \
        "First deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(a)\n.endc" \
        "Second deck\nV1 a 0 2\nR1 a 0 1k\n.control\nop\nprint v(a)\n.endc"]]
    file delete -force $folder
    list [decks::value [lindex $logs 0] v\\(a\\)] [decks::value [lindex $logs 1] v\\(a\\)]
} -result {1.000000e+00 2.000000e+00} -output {*} -match glob

test run-all-error {one broken deck among several fails the whole run} -body {
    set folder [file join [temporaryDirectory] decks_all_broken]
    file delete -force $folder
    file mkdir $folder
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {decks::run_all {good broken} [list \
        "Good deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(a)\n.endc" \
        "Broken deck\nR1 a 0 1k\nXU1 a b nosuchcell\n.op"]} message]
    file delete -force $folder
    list $status [string match {decks: ngspice*broken*} $message]
} -result {1 1} -output {*} -match glob

test bias-lines {the converter's bias deck lines hold its supply, reference and instance} -body {
    set lines [decks::bias]
    list [llength $lines] [lindex $lines 0] [expr {[lsearch -glob $lines "XBIAS *vtoi"] >= 0}]
} -result {6 {VDD vdd 0 {vdd}} 1}

# A two-level netlist: an inverter of two MOS placed three times in a cell
set counted [makeFile {* Counted cells
.subckt inv A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=2u
+ l=0.13u
XN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends inv
.subckt chain A Y VDD VSS
* three stages and a load
X1 A B VDD VSS inv
X2 B C VDD VSS inv
X3 C Y VDD VSS inv
XC Y VSS cap_cmim w=2u l=2u
XR A VSS rppd w=1u l=2u
.ends chain
} counted.spice]

test mos-nested {devices are counted through every level} -body {
    decks::mos_count [list $counted] "Top\nX1 a b vdd 0 chain\nX2 b c vdd 0 inv\nXM c a 0 0 sg13_lv_nmos w=1u l=0.13u"
} -result 9

test mos-passives {the kit's passives are no MOS} -body {
    decks::mos_count [list $counted] "Top\nXC a 0 cap_cmim w=2u l=2u\nXW a 0 cparasitic c=1f"
} -result 0

test mos-undefined {a placed subcircuit that no netlist defines fails} -body {
    decks::mos_count [list $counted] "Top\nX1 a b vdd 0 nosuchcell"
} -returnCodes error -result {decks: subcircuit nosuchcell is placed but defined in no netlist}

test effort-read {iterations and time points come from rusage} -body {
    decks::effort "Transient iterations = 12833\nTransient timepoints = 4043\nAccepted timepoints = 3829\n"
} -result {iterations 12833 points 4043 accepted 3829}

test effort-missing {a log without rusage fails} -body {
    decks::effort "No. of Data Rows : 1\n"
} -returnCodes error -match glob -result {decks: no 'Transient iterations'*}

cleanupTests
