# Magic DRC of fgcomp

set build build/layout
if {[info exists env(LAYOUT_BUILD)]} { set build $env(LAYOUT_BUILD) }
cd $build/mag
load fgcomp

# Check a flat copy with the full rule set
flatten fgcomp_flat
load fgcomp_flat
select top cell
drc style drc(full)
drc on
drc check
drc catchup

# Count by rule; MIM.e is reported apart because Magic flags every kit cap_cmim with it
set known "MiM cap spacing to unrelated metal6 < 0.6um (MIM.e)"
set total 0
set unexpected 0
set report [open ../magic_drc.txt w]
foreach {rule boxes} [drc listall why] {
    set count [llength $boxes]
    incr total $count
    if {$rule ne $known} {
        incr unexpected $count
        puts "magic drc: $count $rule"
    }
    puts $report "$count $rule"
    foreach area [lrange $boxes 0 4] { puts $report "    $area" }
}
puts $report "total $total"
puts $report "other than MIM.e $unexpected"
close $report
puts "magic drc: $total errors, $unexpected other than MIM.e"
if {$unexpected > 0} { exit 1 }
quit -noprompt
