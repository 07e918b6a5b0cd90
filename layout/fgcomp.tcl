# Floating-gate comparator layout

# Active devices: name, type, w (total, um), l (um), fingers, drain, gate, source
# The pair is split into four-finger cells for its common-centroid row.
set devices {
    m1  n 32  1    8  dio   fg    tail
    m2  n 32  1    8  out   VB    tail
    m3  n 20  1    10 tail  NBIAS VSS
    m4  p 5   0.25 10 dio   dio   VDD
    m5  p 5   0.25 10 out   dio   VDD
    m6  p 2   0.25 4  stage out   VDD
    m14 n 12  1    3  armed VB    sink
    m7  n 4   1    2  sink  NBIAS VSS
    m8  n 4   0.13 2  stage ARM   armed
    m15 p 0.5 0.13 1  armed ARM   VDD
    m9  p 0.5 0.13 1  stage ARM   VDD
    m10 n 0.5 0.13 1  TRIP  stage VSS
    m11 p 2   0.13 1  TRIP  stage VDD
    m12 n 4   0.13 2  fg    REF   VB
    m13 p 16  0.13 4  fg    REFB  VB
}

# Row order, left to right, with the pair under the mirror and the switches next to the array
set nmos_row {m10 m8 m14 m7 pair m3 m12}
set pmos_row {m11 m9 m15 m6 m4 m5 m13}

# Channel tracks, bottom to top, and the ports labelled on them
# An empty slot (-) on each side of dio and out keeps their neighbours off them.
set tracks {fg VSS VB NBIAS tail - dio - out - stage sink armed ARM TRIP REF REFB VDD}
set channel_ports {VSS VB NBIAS ARM TRIP REF REFB VDD}

# Capacitor array: rows, trim core, pitch
set array_rows 21
set core_columns 15
set core_rows 9
set pitch_x 4.2
set pitch_y 5.0

# Count the units on each input from the schematic
set schematic cells/fgcomp.spice
set unit_counts [dict create RAMP 0 TH 0 T0 0 T1 0 T2 0 T3 0 T4 0 T5 0 T6 0]
set handle [open $schematic]
foreach line [split [read $handle] \n] {
    if {![regexp -nocase {^x\S+\s+fg\s+(\S+)\s+cap_cmim\s+(.*)$} $line -> net parameters]} continue
    if {![dict exists $unit_counts $net]} { error "unit on fg from unknown net $net" }
    if {![regexp {w=2u\s+l=2u} $parameters]} { error "unit is not 2 x 2 um: $line" }
    dict incr unit_counts $net
}
close $handle
if {[dict get $unit_counts T0] != 1} { error "the centre unit needs exactly one T0 unit" }
foreach bit {T1 T2 T3 T4 T5 T6 RAMP TH} {
    if {[dict get $unit_counts $bit] == 0} { error "no units on $bit in $schematic" }
}
foreach bit {T1 T2 T3 T4 T5 T6} {
    if {[dict get $unit_counts $bit] % 2} { error "$bit needs an even unit count" }
}
set unit_total [tcl::mathop::+ {*}[dict values $unit_counts]]

# Widen the array by column pairs until every unit fits
set array_columns $core_columns
while {$array_columns * $array_rows < $unit_total} { incr array_columns 2 }
set spare_count [expr {$array_columns * $array_rows - $unit_total}]
puts "fgcomp: $unit_total units in $array_columns x $array_rows, $spare_count spare"

# Bit buses under the array, top to bottom, with RAMP's set apart
set bit_tracks {RAMP T0 T1 T2 T3 T4 T5 T6 TH}
set fg_bars {3 10 17}

set build build/layout
if {[info exists env(LAYOUT_BUILD)]} { set build $env(LAYOUT_BUILD) }
# Start from an empty folder, since load would read an old fgcomp.mag
file delete -force $build/mag
file mkdir $build/mag
cd $build/mag
random seed 1
drc off

# Geometry helpers, all in um
proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Number the ports in the schematic's order
set port_order {VDD VSS RAMP TH T0 T1 T2 T3 T4 T5 T6 VB NBIAS REF REFB ARM TRIP}
proc port_label {name layer x y} {
    global port_order
    box values [snap [expr {$x - 0.05}]]um [snap [expr {$y - 0.05}]]um \
        [snap [expr {$x + 0.05}]]um [snap [expr {$y + 0.05}]]um
    label $name c $layer
    select area label
    port make [expr {[lsearch $port_order $name] + 1}]
    select clear
}

proc net_label {name layer x y} {
    box values [snap [expr {$x - 0.05}]]um [snap [expr {$y - 0.05}]]um \
        [snap [expr {$x + 0.05}]]um [snap [expr {$y + 0.05}]]um
    label $name c $layer
}

proc place {cell x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $cell child 0 0
}

# Read the rectangles of a generated cell from its saved file
proc cell_rects {cell} {
    load $cell
    save $cell
    set scale 0.01
    set layer ""
    set rects [dict create]
    set handle [open $cell.mag]
    foreach line [split [read $handle] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {
            set scale [expr {0.01 * $num / $den}]
        } elseif {[regexp {^<< (\w+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    close $handle
    return $rects
}

# Generate a cell once in a scratch cell and return its name
proc generate {device args} {
    load generator_scratch
    set before [cellname list children generator_scratch]
    box values 0 0 0 0
    magic::gencell sg13g2::$device g[llength $before] {*}$args
    foreach child [cellname list children generator_scratch] {
        if {[lsearch $before $child] < 0} { return $child }
    }
    error "no cell made for $device $args"
}

# Generate the MOS cells
set mos_cells [dict create]
proc mos_cell {type w l fingers} {
    global mos_cells
    set key "$type $w $l $fingers"
    if {[dict exists $mos_cells $key]} { return [dict get $mos_cells $key] }
    set finger_w [expr {double($w) / $fingers}]
    if {$type eq "n"} {
        set cell [generate sg13_lv_nmos w $finger_w l $l nf $fingers guard 0 topc 1 botc 0 \
            viasrc 0 viadrn 0 viagate 0]
    } else {
        set cell [generate sg13_lv_pmos w $finger_w l $l nf $fingers guard 0 topc 0 botc 1 \
            viasrc 0 viadrn 0 viagate 0]
    }
    set rects [cell_rects $cell]
    set columns {}
    foreach layer {ndiffc pdiffc} {
        if {[dict exists $rects $layer]} { set columns [lsort -real -index 0 [dict get $rects $layer]] }
    }
    set gates [dict get $rects polycont]
    set xmin 1e9; set ymin 1e9; set xmax -1e9; set ymax -1e9
    foreach layer {ndiff pdiff poly metal1 ndiffc pdiffc polycont} {
        if {![dict exists $rects $layer]} continue
        foreach r [dict get $rects $layer] {
            lassign $r x1 y1 x2 y2
            set xmin [expr {min($xmin, $x1)}]; set ymin [expr {min($ymin, $y1)}]
            set xmax [expr {max($xmax, $x2)}]; set ymax [expr {max($ymax, $y2)}]
        }
    }
    set gxmin 1e9; set gymin 1e9; set gymax -1e9
    foreach r $gates {
        lassign $r x1 y1 x2 y2
        set gxmin [expr {min($gxmin, $x1)}]; set gymin [expr {min($gymin, $y1)}]; set gymax [expr {max($gymax, $y2)}]
    }
    set info [dict create cell $cell columns $columns bbox [list $xmin $ymin $xmax $ymax] \
        gate [list $gxmin $gymin $gymax]]
    dict set mos_cells $key $info
    return $info
}

# Generate the capacitor unit
set cap_cell [generate cap_cmim w 2 l 2]
puts "fgcomp: capacitor unit $cap_cell"

# Expand the row lists into placed fingers
set sizes [dict create]
foreach {name type w l fingers drain gate source} $devices {
    dict set sizes $name [list $type $w $l $fingers $drain $gate $source]
}

proc row_items {row} {
    global sizes
    set items {}
    foreach name $row {
        if {$name ne "pair"} {
            lappend items [concat $name [dict get $sizes $name]]
            continue
        }
        lassign [dict get $sizes m1] type w l fingers
        for {set i 0} {$i < $fingers / 2} {incr i} {
            set side [expr {($i % 4 == 0 || $i % 4 == 3) ? "m1" : "m2"}]
            lassign [dict get $sizes $side] type w l fingers drain gate source
            lappend items [list $side $type [expr {4.0 * $w / $fingers}] $l 4 $drain $gate $source]
        }
    }
    return $items
}

# Generate every MOS cell before drawing, since reading one loads it
foreach item [concat [row_items $nmos_row] [row_items $pmos_row]] {
    lassign $item name type w l fingers
    mos_cell $type $w $l $fingers
}
load fgcomp
box values 0 0 0 0

# Track heights in the channel
set track_y [dict create]
set index 0
foreach net $tracks {
    if {$net ne "-"} { dict set track_y $net [expr {1.2 + 0.7 * $index}] }
    incr index
}
set pmos_gate_y [expr {[dict get $track_y [lindex $tracks end]] + 1.2}]
set nmos_gate_y 0.0
set left_x 0.0
set pins [dict create]
set rail_columns {}

proc add_pin {net x} {
    global pins
    dict lappend pins $net $x
}

# Place a row of MOS devices and drop their stubs to the channel
proc place_row {items kind {x ""}} {
    global left_x nmos_gate_y pmos_gate_y track_y
    if {$x eq ""} { set x [expr {$left_x + 1.5}] }
    set bottom 1e9
    set top -1e9
    foreach item $items {
        lassign $item name type w l fingers drain gate source
        set info [mos_cell $type $w $l $fingers]
        lassign [dict get $info bbox] bx1 by1 bx2 by2
        lassign [dict get $info gate] gx1 gy1 gy2
        set ox [expr {$x - $bx1}]
        if {$kind eq "n"} {
            set oy [expr {$nmos_gate_y - $gy1}]
        } else {
            set oy [expr {$pmos_gate_y - $gy1}]
        }
        set ox [snap $ox]
        set oy [snap $oy]
        place [dict get $info cell] $ox $oy
        if {$name in {m1 m2} && ![info exists ::pair_x]} { set ::pair_x [expr {$ox + $bx1}] }
        set bottom [expr {min($bottom, $oy + $by1)}]
        set top [expr {max($top, $oy + $by2)}]

        # Gate bar and pad beyond the right edge
        set bar_lo [expr {$oy + $gy1}]
        set bar_hi [expr {$oy + $gy2}]
        set gate_x [expr {$ox + $bx2 + 0.45}]
        rect metal1 [expr {$ox + $gx1}] $bar_lo [expr {$gate_x + 0.15}] $bar_hi
        if {$kind eq "n"} {
            rect metal1 [expr {$gate_x - 0.15}] $bar_lo [expr {$gate_x + 0.15}] [expr {$bar_lo + 0.45}]
            set via_y [expr {$bar_lo + 0.3}]
        } else {
            rect metal1 [expr {$gate_x - 0.15}] [expr {$bar_hi - 0.45}] [expr {$gate_x + 0.15}] $bar_hi
            set via_y [expr {$bar_hi - 0.3}]
        }
        stub $kind $gate_x $via_y $gate

        # Source and drain columns alternate, source first
        # With an even finger count every drain is then shared by two fingers, which
        # halves the junction on out, dio and stage against drains at the ends.
        set index 0
        foreach column [dict get $info columns] {
            lassign $column cx1 cy1 cx2 cy2
            set cx [expr {$ox + ($cx1 + $cx2) / 2.0}]
            set net [expr {$index % 2 == 0 ? $source : $drain}]
            if {$kind eq "n" && $net eq "VSS"} {
                lappend ::rail_columns [list n $cx [expr {$oy + $cy1 + 0.1}]]
            } elseif {$kind eq "p" && $net eq "VDD"} {
                lappend ::rail_columns [list p $cx [expr {$oy + $cy2 - 0.1}]]
            } elseif {$kind eq "n"} {
                stub n $cx [expr {$oy + $cy2 - 0.15}] $net
            } else {
                stub p $cx [expr {$oy + $cy1 + 0.15}] $net
            }
            incr index
        }
        set x [expr {$gate_x + 0.15 + 1.2}]
    }
    return [list $x $bottom $top]
}

# A stub runs on Metal2 (NMOS, up) or Metal4 (PMOS, down) from a Metal1 via to its track
proc stub {kind x y net} {
    global track_y
    set ty [dict get $track_y $net]
    if {$kind eq "n"} {
        via via1 $x $y
        rect metal2 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$ty + 0.15}]
        via via2 $x $ty
    } else {
        via via1 $x $y
        via via2 $x $y
        via via3 $x $y
        rect metal2 [expr {$x - 0.13}] [expr {$y - 0.3}] [expr {$x + 0.13}] [expr {$y + 0.3}]
        rect metal3 [expr {$x - 0.13}] [expr {$y - 0.3}] [expr {$x + 0.13}] [expr {$y + 0.3}]
        rect metal4 [expr {$x - 0.13}] [expr {$ty - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
        via via3 $x $ty
    }
    add_pin $net $x
}

# MOS rows
lassign [place_row [row_items $nmos_row] n] nmos_end nmos_bottom nmos_top
lassign [place_row [row_items [lrange $pmos_row 0 end-1]] p] row_end pmos_bottom pmos_top

# Align the PMOS switch with the row end, so both halves of the refresh switch sit at fg
set switch [lindex [row_items [lrange $pmos_row end end]] 0]
set switch_box [dict get [mos_cell {*}[lrange $switch 1 4]] bbox]
set switch_x [expr {$nmos_end - ([lindex $switch_box 2] - [lindex $switch_box 0]) - 1.8}]
lassign [place_row [list $switch] p $switch_x] pmos_end switch_bottom switch_top
set pmos_bottom [expr {min($pmos_bottom, $switch_bottom)}]
set pmos_top [expr {max($pmos_top, $switch_top)}]
set block_end [expr {max($nmos_end, $pmos_end)}]
puts "fgcomp: MOS rows end at $block_end um"

# Substrate tie under the NMOS row, left of the pair
set tie_x1 [expr {$left_x - 0.3}]
set tie_x2 [expr {$block_end - 0.5}]
set ptap_y [expr {$nmos_bottom - 1.3}]
set pair_tie_x [expr {$pair_x - 0.6}]
rect psd $tie_x1 $ptap_y $pair_tie_x [expr {$ptap_y + 0.6}]
rect psc [expr {$tie_x1 + 0.1}] [expr {$ptap_y + 0.22}] [expr {$pair_tie_x - 0.2}] [expr {$ptap_y + 0.38}]

# Substrate tie beside the input pair and the NMOS switch
rect psd $pair_tie_x $ptap_y $tie_x2 [expr {$ptap_y + 0.6}]
rect psc [expr {$pair_tie_x + 0.2}] [expr {$ptap_y + 0.22}] [expr {$tie_x2 - 0.1}] [expr {$ptap_y + 0.38}]

# Rail over both substrate ties
rect metal1 $tie_x1 [expr {$ptap_y + 0.12}] $tie_x2 [expr {$ptap_y + 0.48}]

# NWell ties over the PMOS row: VDD's over the row up to the switch, and VB's over the
# switch alone, whose well sits at VB so that its PMOS has no body effect at 1.08 V
set ntap_y [expr {$pmos_top + 0.8}]
set well_x2 [expr {$row_end - 0.5}]
set switch_well_x1 [expr {$switch_x - 0.5}]
proc ntap {x1 x2} {
    global ntap_y
    rect nsd $x1 $ntap_y $x2 [expr {$ntap_y + 1.0}]
    rect nsc [expr {$x1 + 0.1}] [expr {$ntap_y + 0.42}] [expr {$x2 - 0.1}] [expr {$ntap_y + 0.58}]
    rect metal1 $x1 [expr {$ntap_y + 0.32}] $x2 [expr {$ntap_y + 0.68}]
}
ntap $tie_x1 $well_x2
ntap $switch_well_x1 $tie_x2

# Supply columns straight to the rails on Metal1
# A via stack on every source column sat 0.37 um from each drain stack and gave
# out, dio and stage most of their wiring load to VDD.
foreach column $rail_columns {
    lassign $column kind cx y
    if {$kind eq "n"} {
        rect metal1 [expr {$cx - 0.08}] [expr {$ptap_y + 0.3}] [expr {$cx + 0.08}] $y
    } else {
        rect metal1 [expr {$cx - 0.08}] $y [expr {$cx + 0.08}] [expr {$ntap_y + 0.5}]
    }
}
rect nwell [expr {$tie_x1 - 0.5}] [expr {$pmos_bottom - 0.6}] [expr {$well_x2 + 0.5}] [expr {$ntap_y + 1.5}]
rect nwell [expr {$switch_well_x1 - 0.5}] [expr {$pmos_bottom - 0.6}] [expr {$tie_x2 + 0.5}] [expr {$ntap_y + 1.5}]

# Tie the wells to the rails at the left end
set tie_stub_x [expr {$left_x + 0.6}]
rect metal1 [expr {$tie_stub_x - 0.15}] [expr {$ptap_y + 0.12}] [expr {$tie_stub_x + 0.15}] [expr {$ptap_y + 0.6}]
stub n $tie_stub_x [expr {$ptap_y + 0.3}] VSS
rect metal1 [expr {$tie_stub_x - 0.15}] [expr {$ntap_y + 0.2}] [expr {$tie_stub_x + 0.15}] [expr {$ntap_y + 0.68}]
stub p $tie_stub_x [expr {$ntap_y + 0.5}] VDD

# Tie the switch's well to VB at its right end, clear of the switch's gate stub
set switch_tie_x [expr {$tie_x2 - 0.3}]
stub p $switch_tie_x [expr {$ntap_y + 0.5}] VB

# Array placement: the middle fg bar lines up with the fg track
set fg_y [dict get $track_y fg]
set fg_exit_x [expr {$block_end + 3.0}]
set array_x [expr {$fg_exit_x + 4.5}]
set array_y [expr {$fg_y - ([lindex $fg_bars 1] + 1) * $pitch_y}]
proc slot_x {column} { global array_x pitch_x; return [expr {$array_x + ($column + 1) * $pitch_x}] }
proc slot_y {row} { global array_y pitch_y; return [expr {$array_y + ($row + 1) * $pitch_y}] }

# Channel tracks, with the port nets reaching the left edge
dict lappend pins fg $fg_exit_x
dict lappend pins VSS $array_x
foreach net $tracks {
    if {$net eq "-"} continue
    set xs [dict get $pins $net]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    if {[lsearch $channel_ports $net] >= 0} { set x1 [expr {$left_x - 1.0}] }
    set y [dict get $track_y $net]
    rect metal3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    if {[lsearch $channel_ports $net] >= 0} {
        port_label $net metal3 [expr {$x1 + 0.1}] $y
    } elseif {$net ne "fg"} {
        net_label $net metal3 [expr {$x1 + 0.1}] $y
    }
}

# Assign the array slots in point-symmetric pairs
set center_column [expr {($array_columns - 1) / 2}]
set center_row [expr {($array_rows - 1) / 2}]
set core_dx [expr {($core_columns - 1) / 2}]
set core_dy [expr {($core_rows - 1) / 2}]
set spares {}
for {set column 0} {$column < $spare_count / 2} {incr column} { lappend spares [list $column 0] }
set odd_spare [list [expr {$spare_count / 2}] 0]
set core_pairs {}
set band_pairs {}
set outer_pairs {}
for {set row 0} {$row < $array_rows} {incr row} {
    for {set column 0} {$column < $array_columns} {incr column} {
        if {$row > $center_row || ($row == $center_row && $column >= $center_column)} continue
        if {[lsearch $spares [list $column $row]] >= 0} continue
        if {$spare_count % 2 && [list $column $row] eq $odd_spare} continue
        set dx [expr {($column - $center_column) * $pitch_x}]
        set dy [expr {($row - $center_row) * $pitch_y}]
        set key [list [expr {round(($dx * $dx + $dy * $dy) * 1000)}] [expr {atan2($dy, $dx)}] $column $row]
        if {abs($column - $center_column) > $core_dx} {
            lappend outer_pairs $key
        } elseif {abs($row - $center_row) <= $core_dy} {
            lappend core_pairs $key
        } else {
            lappend band_pairs $key
        }
    }
}
set core_pairs [lsort -index 0 -integer [lsort -index 1 -real $core_pairs]]
set band_pairs [lsort -index 0 -integer [lsort -index 1 -real $band_pairs]]
set outer_pairs [lsort -index 0 -integer [lsort -index 1 -real $outer_pairs]]

# Spread each group over the pairs in proportion, innermost first
proc spread {pairs groups} {
    set total [llength $pairs]
    set given [dict create]
    dict for {group count} $groups { dict set given $group 0 }
    set result {}
    set step 0
    foreach pair $pairs {
        incr step
        set best ""
        set best_deficit -1e9
        dict for {group count} $groups {
            set deficit [expr {double($count) * $step / $total - [dict get $given $group]}]
            if {$deficit > $best_deficit + 1e-9} { set best $group; set best_deficit $deficit }
        }
        dict incr given $best
        lappend result [list $pair $best]
    }
    return $result
}

set trim_pairs {}
set trim_count 0
foreach bit {T1 T2 T3 T4 T5 T6} {
    lappend trim_pairs $bit [expr {[dict get $unit_counts $bit] / 2}]
    incr trim_count [expr {[dict get $unit_counts $bit] / 2}]
}
if {$trim_count > [llength $core_pairs]} { error "the trim needs $trim_count pairs, the core holds [llength $core_pairs]" }
set leftover [lrange $core_pairs $trim_count end]
set assigned [spread [lrange $core_pairs 0 [expr {$trim_count - 1}]] $trim_pairs]
set ramp_pairs [expr {[dict get $unit_counts RAMP] / 2}]
set th_pairs [expr {[dict get $unit_counts TH] / 2}]

# Fill the trim core's columns with TH and keep RAMP to the outer columns
# Every RAMP track that ran up a core column lay beside the trim tracks for its
# whole length, which loaded the ramp with about 0.15 pF.
set inner_pairs [concat $leftover $band_pairs]
if {$th_pairs < [llength $inner_pairs]} { error "TH has too few units to fill the core columns" }
foreach pair $inner_pairs { lappend assigned [list $pair TH] }
set outer_groups [list RAMP $ramp_pairs TH [expr {$th_pairs - [llength $inner_pairs]}]]
if {[dict get $unit_counts RAMP] % 2 && [dict get $unit_counts TH] % 2} { lappend outer_groups MIX 1 }
lappend assigned {*}[spread $outer_pairs $outer_groups]

proc mirror {slot} {
    global array_columns array_rows
    return [list [expr {$array_columns - 1 - [lindex $slot 0]}] [expr {$array_rows - 1 - [lindex $slot 1]}]]
}
set slot_group [dict create]
dict set slot_group [list $center_column $center_row] T0
foreach spare $spares {
    dict set slot_group $spare DUMMY
    dict set slot_group [mirror $spare] DUMMY
}

# Pair a lone RAMP or TH unit with the odd spare in the corner
if {$spare_count % 2} {
    dict set slot_group $odd_spare DUMMY
    dict set slot_group [mirror $odd_spare] [expr {[dict get $unit_counts RAMP] % 2 ? "RAMP" : "TH"}]
}
foreach entry $assigned {
    lassign $entry pair group
    lassign $pair -> -> column row
    set mirror [mirror [list $column $row]]
    if {$group eq "MIX"} {
        dict set slot_group [list $column $row] RAMP
        dict set slot_group $mirror TH
    } else {
        dict set slot_group [list $column $row] $group
        dict set slot_group $mirror $group
    }
}

# Check the unit counts and centroids
if {[dict size $slot_group] != $array_columns * $array_rows} { error "[dict size $slot_group] slots filled, not [expr {$array_columns * $array_rows}]" }
set tally [dict create]
dict for {slot group} $slot_group {
    lassign $slot column row
    dict incr tally $group
    dict lappend centroid $group [list $column $row]
}
foreach {group count} $unit_counts {
    if {[dict get $tally $group] != $count} { error "group $group has [dict get $tally $group] units, not $count" }
    set sx 0.0; set sy 0.0
    foreach slot [dict get $centroid $group] {
        set sx [expr {$sx + [lindex $slot 0]}]; set sy [expr {$sy + [lindex $slot 1]}]
    }
    puts [format "fgcomp: %-4s %3d units, centroid offset %+.3f %+.3f pitches" $group $count \
        [expr {$sx / $count - $center_column}] [expr {$sy / $count - $center_row}]]
}

# Capacitor units, the dummy ring included
set ring_columns [list -1 $array_columns]
set ring_rows [list -1 $array_rows]
for {set row -1} {$row <= $array_rows} {incr row} {
    for {set column -1} {$column <= $array_columns} {incr column} {
        place $cap_cell [slot_x $column] [slot_y $row]
    }
}

# Trim tracks run only in the columns that hold their bit, up to the bit's highest unit
# A track through every core column loaded T0 with 0.35 pF of wiring against its
# 6.9 fF unit and a switch sized for one unit.
set trim_top [dict create]
dict for {slot group} $slot_group {
    if {$group ni {T0 T1 T2 T3 T4 T5 T6}} continue
    lassign $slot column row
    set key [list $column $group]
    if {![dict exists $trim_top $key] || [dict get $trim_top $key] < $row} { dict set trim_top $key $row }
}

# Spread the tracks present in each column evenly, RAMP and TH alternate on the column boundaries
set trim_dx [dict create]
for {set column 0} {$column < $array_columns} {incr column} {
    set present {}
    foreach bit {T0 T1 T2 T3 T4 T5 T6} {
        if {[dict exists $trim_top [list $column $bit]]} { lappend present $bit }
    }
    set count [llength $present]
    set index 0
    foreach bit $present {
        set dx [expr {$count == 1 ? 0.0 : -1.5 + 3.0 * $index / ($count - 1)}]
        dict set trim_dx [list $column $bit] $dx
        incr index
    }
}
proc boundary_net {boundary} { return [expr {$boundary % 2 ? "TH" : "RAMP"}] }
set core_first [expr {$center_column - $core_dx}]
set core_last [expr {$center_column + $core_dx}]

# A RAMP track on the edge of the trim core moves 1 um under the outer plates, away from the trim tracks
proc boundary_x {boundary} {
    global pitch_x core_first core_last
    set x [expr {[slot_x $boundary] - $pitch_x / 2.0}]
    if {[boundary_net $boundary] eq "RAMP"} {
        if {$boundary == $core_first} { set x [expr {$x - 1.0}] }
        if {$boundary == $core_last + 1} { set x [expr {$x + 1.0}] }
    }
    return $x
}

proc track_x {column group} {
    global trim_dx
    if {[dict exists $trim_dx [list $column $group]]} { return [expr {[slot_x $column] + [dict get $trim_dx [list $column $group]]}] }
    if {[boundary_net $column] eq $group} { return [boundary_x $column] }
    return [boundary_x [expr {$column + 1}]]
}

# Bottom-plate extension, with its via stack and stub to the bit track
dict for {slot group} $slot_group {
    lassign $slot column row
    set x [slot_x $column]
    set y [slot_y $row]
    rect metal5 [expr {$x - 1.6}] [expr {$y - 2.4}] [expr {$x + 1.6}] [expr {$y - 1.6}]
    if {$group eq "DUMMY"} continue
    set vy [expr {$y - 1.92}]
    via via4 $x $vy
    via via3 $x $vy
    rect metal4 [expr {$x - 0.25}] [expr {$vy - 0.15}] [expr {$x + 0.25}] [expr {$vy + 0.15}]
    set tx [track_x $column $group]
    rect metal3 [expr {min($x - 0.25, $tx - 0.15)}] [expr {$vy - 0.15}] [expr {max($x + 0.25, $tx + 0.15)}] [expr {$vy + 0.15}]
    via via2 $tx $vy
}

# Dummy ring plates, joined on Metal5 and TopMetal1
set ring_x1 [expr {[slot_x -1] - 1.6}]
set ring_x2 [expr {[slot_x $array_columns] + 1.6}]
set ring_y1 [expr {[slot_y -1] - 2.4}]
set ring_y2 [expr {[slot_y $array_rows] + 1.6}]
foreach row $ring_rows {
    set y [slot_y $row]
    rect metal5 $ring_x1 [expr {$y - 2.4}] $ring_x2 [expr {$y + 1.6}]
    rect metal6 [expr {[slot_x -1] - 0.82}] [expr {$y - 0.82}] [expr {[slot_x $array_columns] + 0.82}] [expr {$y + 0.82}]
}
foreach column $ring_columns {
    set x [slot_x $column]
    rect metal5 [expr {$x - 1.6}] $ring_y1 [expr {$x + 1.6}] $ring_y2
    rect metal6 [expr {$x - 0.82}] [expr {[slot_y -1] - 0.82}] [expr {$x + 0.82}] [expr {[slot_y $array_rows] + 0.82}]
}

# Spare slots join the ring next to them
dict for {slot group} $slot_group {
    if {$group ne "DUMMY"} continue
    lassign $slot c r
    set x [slot_x $c]
    set y [slot_y $r]
    if {$r == 0} {
        rect metal5 [expr {$x - 1.6}] [expr {$y - 3.4}] [expr {$x + 1.6}] [expr {$y - 2.4}]
        rect metal6 [expr {$x - 0.82}] [expr {$y - 5.0}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    } else {
        rect metal5 [expr {$x - 1.6}] [expr {$y + 1.6}] [expr {$x + 1.6}] [expr {$y + 2.6}]
        rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 5.0}]
    }
}

# Floating gate on TopMetal1: a stripe on every column and bars across
for {set column 0} {$column < $array_columns} {incr column} {
    set low 0
    set high [expr {$array_rows - 1}]
    if {[dict get $slot_group [list $column $low]] eq "DUMMY"} { incr low }
    if {[dict get $slot_group [list $column $high]] eq "DUMMY"} { incr high -1 }
    set x [slot_x $column]
    rect metal6 [expr {$x - 0.82}] [expr {[slot_y $low] - 0.82}] [expr {$x + 0.82}] [expr {[slot_y $high] + 0.82}]
}
foreach row $fg_bars {
    set y [slot_y $row]
    rect metal6 [expr {[slot_x 0] - 0.82}] [expr {$y - 0.82}] [expr {[slot_x [expr {$array_columns - 1}]] + 0.82}] [expr {$y + 0.82}]
}

# Shield on Metal4 under the plate gaps, tied to VSS
# Only the TH tracks and, inside the trim core's columns, the trim tracks run under
# a gap, so only those gaps are covered. The TH strips are narrow and centred,
# 0.35 um clear of the plate edges, because a strip that reaches under a plate's
# edge loads that plate's input. RAMP's tracks get no shield.
set mesh_y1 [expr {[slot_y -1] - 3.05}]
set mesh_y2 [expr {[slot_y $array_rows] + 1.6}]
proc shielded {boundary} {
    global array_columns
    return [expr {$boundary >= 0 && $boundary <= $array_columns && [boundary_net $boundary] eq "TH"}]
}
for {set column -1} {$column < $array_columns} {incr column} {
    if {![shielded [expr {$column + 1}]]} continue
    set x [slot_x $column]
    rect metal4 [expr {$x + 1.95}] $mesh_y1 [expr {$x + 2.25}] $mesh_y2
}
foreach column $ring_columns {
    set x [slot_x $column]
    rect metal4 [expr {$x - 0.4}] $mesh_y1 [expr {$x + 0.4}] $mesh_y2
}

# Close the gaps over the trim tracks and join each patch to its column's TH strip
for {set column $core_first} {$column <= $core_last} {incr column} {
    set x [slot_x $column]
    set side [expr {[boundary_net $column] eq "TH" ? -1 : 1}]
    for {set row -1} {$row <= $center_row + $core_dy} {incr row} {
        set y [slot_y $row]
        rect metal4 [expr {$x - 1.68}] [expr {$y - 3.4}] [expr {$x + 1.68}] [expr {$y - 2.4}]
        rect metal4 [expr {$x + $side * 1.4}] [expr {$y - 3.05}] [expr {$x + $side * 2.0}] [expr {$y - 2.75}]
    }
}

# Mesh to ring vias, and ring TopMetal1 to its Metal5
for {set column -1} {$column < $array_columns} {incr column} {
    if {![shielded [expr {$column + 1}]]} continue
    foreach row $ring_rows {
        via via4 [expr {[slot_x $column] + 2.1}] [slot_y $row]
    }
}
for {set row 0} {$row <= $array_rows} {incr row} {
    foreach column $ring_columns {
        set x [slot_x $column]
        set y [slot_y $row]
        if {$row % 2} {
            via via4 $x [expr {$y - 2.975}]
        } else {
            rect via5 [expr {$x - 0.31}] [expr {$y - 2.81}] [expr {$x + 0.31}] [expr {$y - 2.19}]
        }
    }
}

# VSS track onto the ring's Metal4
via via3 $array_x [dict get $track_y VSS]

# Floating gate exit over the ring on TopMetal2, down to its track
set exit_y [slot_y [lindex $fg_bars 1]]
set inner_x [slot_x 0]
rect metal6 [expr {$inner_x - 1.2}] [expr {$exit_y - 1.2}] [expr {$inner_x + 1.2}] [expr {$exit_y + 1.2}]
rect via6 [expr {$inner_x - 0.95}] [expr {$exit_y - 0.95}] [expr {$inner_x + 0.95}] [expr {$exit_y + 0.95}]
rect metal7 [expr {$fg_exit_x - 1.3}] [expr {$exit_y - 1.3}] [expr {$inner_x + 1.3}] [expr {$exit_y + 1.3}]
rect metal6 [expr {$fg_exit_x - 1.2}] [expr {$exit_y - 1.2}] [expr {$fg_exit_x + 1.2}] [expr {$exit_y + 1.2}]
rect via6 [expr {$fg_exit_x - 0.95}] [expr {$exit_y - 0.95}] [expr {$fg_exit_x + 0.95}] [expr {$exit_y + 0.95}]
rect metal5 [expr {$fg_exit_x - 0.5}] [expr {$exit_y - 0.5}] [expr {$fg_exit_x + 0.5}] [expr {$exit_y + 0.5}]
rect via5 [expr {$fg_exit_x - 0.31}] [expr {$exit_y - 0.31}] [expr {$fg_exit_x + 0.31}] [expr {$exit_y + 0.31}]
rect metal4 [expr {$fg_exit_x - 0.25}] [expr {$exit_y - 0.25}] [expr {$fg_exit_x + 0.25}] [expr {$exit_y + 0.25}]
via via4 $fg_exit_x $exit_y
via via3 $fg_exit_x $exit_y
net_label fg metal7 $inner_x $exit_y

# VSS tracks on the empty RAMP boundaries inside the trim core, tied to the ring
# Without them the trim tracks of neighbouring columns face each other, and T6's
# step couples into T0 through about 25 fF.
for {set boundary [expr {$core_first + 1}]} {$boundary <= $core_last} {incr boundary} {
    if {[boundary_net $boundary] ne "RAMP"} continue
    set x [boundary_x $boundary]
    set y [slot_y -1]
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {[slot_y [expr {$center_row + $core_dy}]] - 1.77}]
    via via2 $x $y
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    via via3 $x $y
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    via via4 $x $y
}

# Bit tracks down to their buses under the array
set bus_y [dict create]
set index 0
foreach bit $bit_tracks {
    dict set bus_y $bit [expr {[slot_y -1] - 4.5 - 0.72 * $index - ($index > 0 ? 0.78 : 0.0)}]
    incr index
}
set bus_left [expr {$ring_x1 - 1.0}]
set track_top [dict create]

# End each RAMP and TH track at the highest unit that it serves
set boundary_top [dict create]
dict for {slot group} $slot_group {
    if {$group ni {RAMP TH}} continue
    lassign $slot column row
    set boundary [expr {[boundary_net $column] eq $group ? $column : $column + 1}]
    if {![dict exists $boundary_top $boundary] || [dict get $boundary_top $boundary] < $row} {
        dict set boundary_top $boundary $row
    }
}
dict for {boundary top_row} $boundary_top {
    dict lappend track_top [boundary_net $boundary] [list [boundary_x $boundary] $top_row]
}
dict for {key top_row} $trim_top {
    lassign $key column bit
    dict lappend track_top $bit [list [track_x $column $bit] $top_row]
}
foreach bit $bit_tracks {
    set by [dict get $bus_y $bit]
    set right -1e9
    foreach track [dict get $track_top $bit] {
        lassign $track tx top_row
        set ty [expr {[slot_y $top_row] - 1.92 + 0.15}]
        rect metal2 [expr {$tx - 0.1}] [expr {$by - 0.15}] [expr {$tx + 0.1}] $ty
        via via2 $tx $by
        set right [expr {max($right, $tx + 0.2)}]
    }
    rect metal3 $bus_left [expr {$by - 0.18}] $right [expr {$by + 0.18}]
    port_label $bit metal3 [expr {$bus_left + 0.1}] $by
}

# Write the views
foreach cell [cellname list children fgcomp] {
    load $cell
    save $cell
}
load fgcomp
select top cell
puts "fgcomp: cell spans [box values] um"
save fgcomp
gds write ../fgcomp.gds
puts "fgcomp: wrote $build/fgcomp.gds"
quit -noprompt
