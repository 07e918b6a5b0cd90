# Magic DRC of kit MIM units

# Read the case and the scratch folder
if {![info exists env(MIM_PAIR_CASE)] || $env(MIM_PAIR_CASE) ni {one pair}} {
    puts "mim case: set MIM_PAIR_CASE to one or pair"
    exit 1
}
set case $env(MIM_PAIR_CASE)
set folder build/layout/mim_pair
if {[info exists env(MIM_PAIR_DIR)]} { set folder $env(MIM_PAIR_DIR) }
set gap 2.2

# Start from an empty folder, since load would read an old cell
file delete -force $folder
file mkdir $folder
cd $folder
drc off

# Read the rectangles of one layer from a saved cell, in um
proc layer_rects {cell wanted} {
    save $cell
    set scale 0.01
    set layer ""
    set rects {}
    set handle [open $cell.mag]
    foreach line [split [read $handle] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {
            set scale [expr {0.01 * $num / $den}]
        } elseif {[regexp {^<< (\w+) >>} $line -> layer]} {
        } elseif {$layer eq $wanted && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend rects [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    close $handle
    return $rects
}

# Generate one 2 x 2 um unit in a scratch cell
load generator_scratch
box values 0 0 0 0
magic::gencell sg13g2::cap_cmim g0 w 2 l 2
set unit [lindex [cellname list children generator_scratch] 0]
if {$unit eq ""} {
    puts "mim case: no cap_cmim cell made"
    exit 1
}

# Find the MIM edges of the unit
load $unit
set left 1e9
set right -1e9
foreach layer {mimcap mimcapcontact} {
    foreach r [layer_rects $unit $layer] {
        set left [expr {min($left, [lindex $r 0])}]
        set right [expr {max($right, [lindex $r 2])}]
    }
}
if {$right <= $left} {
    puts "mim case: no MIM layer in $unit"
    exit 1
}

# Place the units, the second one gap past the first's MIM edge
load mim_case
set count [expr {$case eq "pair" ? 2 : 1}]
for {set i 0} {$i < $count} {incr i} {
    set x [format %.3f [expr {$i * ($right - $left + $gap)}]]
    box values ${x}um 0 ${x}um 0
    getcell $unit child 0 0
}
save mim_case

# Check a flat copy with the full rule set
flatten mim_flat
load mim_flat
set placed [llength [layer_rects mim_flat mimcapcontact]]
puts "mim case: $case, $placed units, gap $gap um"
if {$placed != $count} {
    puts "mim case: $placed MIM units in the flat cell, $count placed"
    exit 1
}
select top cell
drc style drc(full)
drc on
drc check
drc catchup

# Count by rule
set total 0
foreach {rule boxes} [drc listall why] {
    set number [llength $boxes]
    incr total $number
    puts "mim pair: $number $rule"
}
puts "mim pair: total $total"
quit -noprompt
