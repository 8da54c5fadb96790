# JARRO charging mirror layout

# Unit placement
#   H  threshold units (N_L, node HD)      F  fixed units (N_0, node FD)
#   0 to 6  trim bit k (node BkD)          d  dummy, every terminal at VDD
# Each group fills quads that are symmetric about the centre cell in both
# directions, so every group has its centroid on the centre cell. The quads
# were dealt from the centre outwards in proportion to each group's size, which
# spreads H and F alike over the array.
set placement {
    6H56H6H6HF65646F5H65FH26H6H6H5646F5H1H5F6465H6H6H62HF56H5F64656FH6H6H65H6
    ddFF445533HHHHHH66HH664455FF33HHHH66066HHHH33FF554466HH66HHHHHH335544FFdd
    6H56H6H6HF65646F5H65FH26H6H6H5646F5H1H5F6465H6H6H62HF56H5F64656FH6H6H65H6
}

# Group nets, in track order
set groups {F H 6 5 4 3 2 1 0}
array set drain_net {F FD H HD}
array set output_net {F SUM H ITH}
foreach bit {0 1 2 3 4 5 6} {
    set drain_net($bit) B${bit}D
    set output_net($bit) BIT\[$bit\]
}

# Cascode rows from the array downwards: group, first column, units
set cascode_rows {
    {{H 5 64}}
    {{6 5 64}}
    {{5 0 32} {F 32 24} {4 56 16}}
    {{3 29 8} {2 37 4} {1 41 2} {0 43 1}}
}

# Output drops on metal3, one column per net so that no two drops meet
array set drop_column {H 10 6 14 5 18 F 44 4 64 3 32 2 38 1 41 0 43}

# Switch strips: contact regions and gates from left to right
set trim_regions {VSS 0 F 1 VSS 2 F 3 VSS 4 F 5 VSS 6 F}
set trim_gates {TRIMB[0] TRIM[0] TRIM[1] TRIMB[1] TRIMB[2] TRIM[2] TRIM[3]
                TRIMB[3] TRIMB[4] TRIM[4] TRIM[5] TRIMB[5] TRIMB[6] TRIM[6]}

# Dimensions (um)
set pitch 1.2
set columns 73
set centre_column 36
set unit_length 20.0
set cascode_length 2.0
set channel 1.61
set track_pitch 0.5
set bus_pitch 0.9
set left_spine {-2.2 -1.7}
set right_spine {88.1 88.6}
set vbp_bus -3.2
set vbpc_spine {-0.95 -0.48}
set first_bus 89.8
set tab_columns {4.5 67.5}
set switch_left 33.6

# Drawing primitives

proc um {value} {
    return [expr {round($value * 200.0)}]
}

proc rect {layer x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    box values [um $left] [um $bottom] [um $right] [um $top]
    paint $layer
}

proc column_x {column} {
    global pitch
    return [expr {$column * $pitch}]
}

proc middle {span} {
    return [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]
}

# Via from metal1 to metal2, centred on (x, y)
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Via from metal2 to metal3, centred on (x, y)
proc via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Horizontal metal2 track and vertical metal3 bus
proc track {y x1 x2} {
    rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc bus {x y1 y2} {
    rect metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

# Diffusion contact and li pad at a strip end. The gate edge is at y, side is
# +1 for an end above the gate and -1 below it, and metal stacks an mcon.
proc strip_contact {x y side {metal 0}} {
    rect li [expr {$x - 0.115}] [expr {$y + $side * 0.02}] [expr {$x + 0.115}] [expr {$y + $side * 0.35}]
    rect pdc [expr {$x - 0.085}] [expr {$y + $side * 0.10}] [expr {$x + 0.085}] [expr {$y + $side * 0.27}]
    if {$metal} {
        rect mcon [expr {$x - 0.085}] [expr {$y + $side * 0.10}] [expr {$x + 0.085}] [expr {$y + $side * 0.27}]
    }
}

# PMOS strip, W = 0.42, across a gate from y1 to y2 and contacted at both ends
proc strip {x y1 y2 {metal 0}} {
    rect pdiff [expr {$x - 0.21}] [expr {$y1 - 0.33}] [expr {$x + 0.21}] [expr {$y2 + 0.33}]
    strip_contact $x $y2 1 $metal
    strip_contact $x $y1 -1 $metal
}

# Metal1 stub from a strip end contact to a metal2 track
proc stub {x edge side track_y} {
    rect metal1 [expr {$x - 0.145}] [expr {$edge + $side * 0.33}] [expr {$x + 0.145}] [expr {$track_y - $side * 0.16}]
    via1 $x $track_y
}

# N-tap strip across the core, 0.6 um from a gate edge at y
proc ntap_strip {y side x1 x2} {
    rect nsd $x1 [expr {$y + $side * 0.60}] $x2 [expr {$y + $side * 1.01}]
    rect li $x1 [expr {$y + $side * 0.72}] $x2 [expr {$y + $side * 0.89}]
    rect nsc [expr {$x1 + 0.1}] [expr {$y + $side * 0.72}] [expr {$x2 - 0.1}] [expr {$y + $side * 0.89}]
}

# Contact column in an n-diffusion from y1 to y2, with a metal1 stripe up or down to y_end
proc source_drain {x y1 y2 y_end} {
    rect li [expr {$x - 0.085}] [expr {$y1 + 0.04}] [expr {$x + 0.085}] [expr {$y2 - 0.04}]
    rect ndc [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    if {$y_end > $y2} {
        rect metal1 [expr {$x - 0.145}] [expr {$y1 + 0.06}] [expr {$x + 0.145}] $y_end
    } else {
        rect metal1 [expr {$x - 0.145}] $y_end [expr {$x + 0.145}] [expr {$y2 - 0.06}]
    }
}

# Gate across an n-diffusion from y1 to y2, contacted below it, with a metal1 lead down to y_pin
proc gate {x length y1 y2 y_pin {device ""}} {
    set half [expr {$length / 2.0}]
    rect poly [expr {$x - $half}] [expr {$y1 - 0.3}] [expr {$x + $half}] [expr {$y2 + 0.13}]
    if {$device ne ""} {
        rect $device [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    }
    rect poly [expr {$x - 0.165}] [expr {$y1 - 0.6}] [expr {$x + 0.165}] [expr {$y1 - 0.3}]
    rect li [expr {$x - 0.115}] [expr {$y1 - 0.63}] [expr {$x + 0.115}] [expr {$y1 - 0.30}]
    rect pc [expr {$x - 0.085}] [expr {$y1 - 0.55}] [expr {$x + 0.085}] [expr {$y1 - 0.38}]
    rect mcon [expr {$x - 0.085}] [expr {$y1 - 0.55}] [expr {$x + 0.085}] [expr {$y1 - 0.38}]
    rect metal1 [expr {$x - 0.145}] $y_pin [expr {$x + 0.145}] [expr {$y1 - 0.32}]
}

# Label on a metal box, made a port when the index is above 0
proc pin {name layer x1 y1 x2 y2 index} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

# Read the placement table

puts "jarro_mirror: reading the placement"
set table {}
foreach line $placement {
    if {[string length $line] != $columns} {
        puts stderr "jarro_mirror: placement row $line has [string length $line] columns, not $columns"
        exit 1
    }
    foreach symbol [split $line ""] {
        if {$symbol ne "d" && [lsearch -exact $groups $symbol] < 0} {
            puts stderr "jarro_mirror: unknown placement symbol $symbol"
            exit 1
        }
    }
    lappend table [split $line ""]
}

# Report each group's units and centroid, in pitches from the centre cell. A
# group off centre by more than 0.001 pitch stops the script, since on this
# grid any real offset is at least 1/64 pitch.
set centroid_tolerance 0.001
set centre_row [expr {([llength $table] - 1) / 2}]
set placement_errors {}
foreach group $groups {
    set count 0
    set sum_x 0.0
    set sum_y 0.0
    for {set row 0} {$row < [llength $table]} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            if {[lindex $table $row $column] eq $group} {
                incr count
                set sum_x [expr {$sum_x + $column - $centre_column}]
                set sum_y [expr {$sum_y + $centre_row - $row}]
            }
        }
    }
    set centroid_x [expr {$count ? $sum_x / $count : 0.0}]
    set centroid_y [expr {$count ? $sum_y / $count : 0.0}]
    puts [format "jarro_mirror: %-4s %2d units, centroid (%+.3f, %+.3f)" $drain_net($group) $count $centroid_x $centroid_y]
    if {$count == 0} {
        lappend placement_errors "$drain_net($group) has no units"
    } elseif {abs($centroid_x) > $centroid_tolerance || abs($centroid_y) > $centroid_tolerance} {
        lappend placement_errors [format "%s centroid (%+.3f, %+.3f) is off the centre cell by more than %.3f pitch" \
            $drain_net($group) $centroid_x $centroid_y $centroid_tolerance]
    }
}

# Require the two outer rows to be equal
if {[lindex $placement 0] ne [lindex $placement end]} {
    lappend placement_errors "the outer placement rows differ"
}

# Stop before drawing if the placement is not common-centroid
if {[llength $placement_errors] > 0} {
    foreach message $placement_errors {
        puts stderr "jarro_mirror: $message"
    }
    exit 1
}

# Open the cell

cellname rename (UNNAMED) jarro_mirror
units internal
snap internal
drc off

set core_left [lindex $left_spine 0]
set core_right [lindex $right_spine 1]

# Stack the array rows from the bottom: placement row or dummy, gate bottom, drain side
set array_rows {}
set y 0.0
foreach {row side} {dummy 0 2 -1 1 1 0 -1 dummy 0} {
    lappend array_rows [list $row $y $side]
    set y [expr {$y + $unit_length + $channel}]
}
set array_top [expr {$y - $channel}]

# Place the drain-net buses right of the array
set index 0
foreach group $groups {
    set bus_x($group) [expr {$first_bus + $index * $bus_pitch}]
    incr index
}

# Draw the unit array

puts "jarro_mirror: drawing the unit array"
set poly_left [expr {[middle $left_spine] - 0.165}]
set poly_right [expr {[middle $right_spine] + 0.165}]
foreach record $array_rows {
    lassign $record row bottom side
    set top [expr {$bottom + $unit_length}]

    # Sort the columns into dummies and active units
    set active {}
    for {set column -1} {$column <= $columns} {incr column} {
        set symbol d
        if {$row ne "dummy" && $column >= 0 && $column < $columns} {
            set symbol [lindex $table $row $column]
        }
        set kind($column) $symbol
        if {$symbol ne "d"} {
            lappend active $column
        }
    }

    # Draw the strips
    for {set column -1} {$column <= $columns} {incr column} {
        strip [column_x $column] $bottom $top
    }

    # Draw the gates. Dummy gates are poly of their own tied to VDD, so that
    # every dummy is shorted as in the schematic and LVS drops it.
    if {$active eq {}} {
        rect poly $poly_left $bottom $poly_right $top
    } else {
        set first [lindex $active 0]
        set last [lindex $active end]
        rect poly [expr {[column_x $first] - 0.41}] $bottom [expr {[column_x $last] + 0.41}] $top
        rect poly $poly_left $bottom [expr {[column_x [expr {$first - 1}]] + 0.41}] $top
        rect poly [expr {[column_x [expr {$last + 1}]] - 0.41}] $bottom $poly_right $top
    }
    foreach spine [list $left_spine $right_spine] {
        set x [middle $spine]
        rect pc [expr {$x - 0.085}] [expr {$bottom + 1.0}] [expr {$x + 0.085}] [expr {$top - 1.0}]
    }

    if {$row eq "dummy"} {
        continue
    }

    # Assign tracks over the drain end of the row: VBP, then the groups present
    set drain_edge [expr {$side > 0 ? $top : $bottom}]
    set row_groups {}
    foreach group $groups {
        if {[lsearch -exact [lindex $table $row] $group] >= 0} {
            lappend row_groups $group
        }
    }
    set index 0
    foreach name [concat VBP $row_groups] {
        set track_y($name) [expr {$drain_edge - $side * (0.55 + $index * $track_pitch)}]
        incr index
    }

    # Strap each unit's drain to its group's track
    foreach column $active {
        set group $kind($column)
        set x [column_x $column]
        strip_contact $x $drain_edge $side 1
        stub $x $drain_edge $side $track_y($group)
        lappend track_start($row,$group) $x
    }

    # Tie the dummy drains to the channel's tap strap
    for {set column -1} {$column <= $columns} {incr column} {
        if {$kind($column) eq "d"} {
            set x [column_x $column]
            rect li [expr {$x - 0.115}] [expr {$drain_edge + $side * 0.02}] [expr {$x + 0.115}] [expr {$drain_edge + $side * 0.89}]
        }
    }

    # Contact the VBP sheet through tabs in the drain channel, since the
    # dummy gates close both ends of the row
    foreach tab $tab_columns {
        set x [expr {$tab * $pitch}]
        rect poly [expr {$x - 0.165}] [expr {$drain_edge - $side * 0.1}] [expr {$x + 0.165}] [expr {$drain_edge + $side * 0.35}]
        rect li [expr {$x - 0.115}] [expr {$drain_edge + $side * 0.02}] [expr {$x + 0.115}] [expr {$drain_edge + $side * 0.35}]
        rect pc [expr {$x - 0.085}] [expr {$drain_edge + $side * 0.10}] [expr {$x + 0.085}] [expr {$drain_edge + $side * 0.27}]
        rect mcon [expr {$x - 0.085}] [expr {$drain_edge + $side * 0.10}] [expr {$x + 0.085}] [expr {$drain_edge + $side * 0.27}]
        stub $x $drain_edge $side $track_y(VBP)
    }
    track $track_y(VBP) [expr {$vbp_bus - 0.2}] [expr {[lindex $tab_columns end] * $pitch + 0.3}]
    via2 $vbp_bus $track_y(VBP)
    lappend vbp_points $track_y(VBP)

    # Run the group tracks out to their buses
    foreach group $row_groups {
        set x_first [tcl::mathfunc::min {*}$track_start($row,$group)]
        track $track_y($group) [expr {$x_first - 0.3}] [expr {$bus_x($group) + 0.2}]
        via2 $bus_x($group) $track_y($group)
        lappend bus_points($group) $track_y($group)
    }
}

# Fill the channels between the rows, and the edges above and below. Every
# channel holds an n-tap strip, because a 20 um strip tapped at one end only
# would break the 15 um latch-up rule (LU.3).

puts "jarro_mirror: drawing taps and VDD straps"
set channels [list [list [expr {-$channel}] 0.0 below]]
foreach lower [lrange $array_rows 0 end-1] upper [lrange $array_rows 1 end] {
    lassign $lower lower_row lower_bottom lower_side
    lassign $upper upper_row upper_bottom upper_side
    if {$lower_row ne "dummy" && $lower_side > 0 || $upper_row ne "dummy" && $upper_side < 0} {
        set type drain
    } else {
        set type source
    }
    lappend channels [list [expr {$lower_bottom + $unit_length}] $upper_bottom $type $lower_row $upper_row]
}
lappend channels [list $array_top [expr {$array_top + $channel}] above]

foreach record $channels {
    lassign $record low high type lower_row upper_row
    if {$type eq "below"} {
        ntap_strip $high -1 $core_left $core_right
        set strap [list [expr {$high - 0.89}] [expr {$high - 0.72}]]
    } else {
        ntap_strip $low 1 $core_left $core_right
        set strap [list [expr {$low + 0.72}] [expr {$low + 0.89}]]
    }

    # Cover the source and dummy contacts with VDD li
    switch $type {
        below {
            rect li $core_left [expr {$high - 0.89}] $core_right [expr {$high - 0.02}]
        }
        above {
            rect li $core_left [expr {$low + 0.02}] $core_right [expr {$low + 0.89}]
        }
        source {
            rect li $core_left [expr {$low + 0.02}] $core_right [expr {$high - 0.02}]
        }
        drain {
            if {$lower_row eq "dummy"} {
                rect li $core_left [expr {$low + 0.02}] $core_right [expr {$low + 0.89}]
            }
            if {$upper_row eq "dummy"} {
                rect li $core_left [expr {$low + 0.72}] $core_right [expr {$high - 0.02}]
            }
        }
    }

    # Join the strap to both VDD spines
    foreach spine [list $left_spine $right_spine] {
        set x [middle $spine]
        rect mcon [expr {$x - 0.085}] [lindex $strap 0] [expr {$x + 0.085}] [lindex $strap 1]
    }
}

# Draw the cascode rows below the array. Each group's cascodes share one
# source strap and one drain strap, so they merge into one device.

puts "jarro_mirror: drawing the cascode rows"
set band_top -1.28
foreach cascode_row $cascode_rows {

    # Assign the drain-net tracks above the row
    set index 0
    foreach segment $cascode_row {
        set cascode_track([lindex $segment 0]) [expr {$band_top - 0.15 - $index * $track_pitch}]
        incr index
    }
    set top [expr {$band_top - 0.15 - ($index - 1) * $track_pitch - 0.78}]
    set bottom [expr {$top - $cascode_length}]

    # Draw the VBPC sheet and contact it at the left
    set last_column 0
    foreach segment $cascode_row {
        lassign $segment group first units
        set last_column [expr {max($last_column, $first + $units - 1)}]
    }
    set x [middle $vbpc_spine]
    rect poly [expr {$x - 0.165}] $bottom [expr {[column_x $last_column] + 0.41}] $top
    rect li [expr {$x - 0.185}] [expr {$bottom + 0.22}] [expr {$x + 0.185}] [expr {$top - 0.22}]
    rect pc [expr {$x - 0.085}] [expr {$bottom + 0.3}] [expr {$x + 0.085}] [expr {$top - 0.3}]
    rect mcon [expr {$x - 0.085}] [expr {$bottom + 0.3}] [expr {$x + 0.085}] [expr {$top - 0.3}]
    lappend vbpc_points $bottom $top

    foreach segment $cascode_row {
        lassign $segment group first units
        set x_first [column_x $first]
        set x_last [column_x [expr {$first + $units - 1}]]
        for {set column $first} {$column < $first + $units} {incr column} {
            strip [column_x $column] $bottom $top 1
        }

        # Strap the sources and take them up to the drain net's bus
        rect metal1 [expr {$x_first - 0.145}] [expr {$top + 0.07}] [expr {$x_last + 0.145}] [expr {$top + 0.30}]
        set x_riser [column_x [expr {$first + $units / 2}]]
        rect metal1 [expr {$x_riser - 0.145}] [expr {$top + 0.07}] [expr {$x_riser + 0.145}] [expr {$cascode_track($group) + 0.16}]
        via1 $x_riser $cascode_track($group)
        track $cascode_track($group) [expr {$x_riser - 0.3}] [expr {$bus_x($group) + 0.2}]
        via2 $bus_x($group) $cascode_track($group)
        lappend bus_points($group) $cascode_track($group)

        # Strap the drains and drop them to metal3
        set strap_y [expr {$bottom - 0.185}]
        rect metal1 [expr {$x_first - 0.145}] [expr {$bottom - 0.30}] [expr {$x_last + 0.145}] [expr {$bottom - 0.07}]
        set x_drop [column_x $drop_column($group)]
        via1 $x_drop $strap_y
        via2 $x_drop $strap_y
        set drop_top($group) $strap_y
    }

    set band_top [expr {$bottom - 0.625}]
    set cascode_bottom $bottom
}

# Tap the well under the cascodes
ntap_strip $cascode_bottom -1 $core_left $core_right
foreach spine [list $left_spine $right_spine] {
    set x [middle $spine]
    rect mcon [expr {$x - 0.085}] [expr {$cascode_bottom - 0.89}] [expr {$x + 0.085}] [expr {$cascode_bottom - 0.72}]
}
set well_bottom [expr {$cascode_bottom - 1.3}]

# Draw the n-well, the VDD spines and the bias buses
rect nwell [expr {$core_left - 0.4}] $well_bottom [expr {$core_right + 0.4}] [expr {$array_top + $channel + 0.2}]
foreach spine [list $left_spine $right_spine] {
    rect li [lindex $spine 0] [expr {$cascode_bottom - 0.89}] [lindex $spine 1] [expr {$array_top + 0.89}]
    rect metal1 [lindex $spine 0] [expr {$cascode_bottom - 0.92}] [lindex $spine 1] [expr {$array_top + 0.92}]
}
bus $vbp_bus [expr {[tcl::mathfunc::min {*}$vbp_points] - 0.2}] [expr {[tcl::mathfunc::max {*}$vbp_points] + 0.2}]
rect metal1 [lindex $vbpc_spine 0] [expr {[tcl::mathfunc::min {*}$vbpc_points] + 0.2}] \
    [lindex $vbpc_spine 1] [expr {[tcl::mathfunc::max {*}$vbpc_points] - 0.2}]
foreach group $groups {
    bus $bus_x($group) [expr {[tcl::mathfunc::min {*}$bus_points($group)] - 0.2}] [expr {[tcl::mathfunc::max {*}$bus_points($group)] + 0.2}]
}

# Draw the output tracks and the switches

puts "jarro_mirror: drawing the switches"
set index 0
foreach name {6 5 4 3 2 1 0 F VSS} {
    set output_track($name) [expr {$well_bottom - 0.5 - $index * $track_pitch}]
    set x_start [expr {$name eq "VSS" ? $core_left : -0.6}]
    track $output_track($name) $x_start [column_x [expr {$columns - 1}]]
    incr index
}

# Drop each cascode output onto its track
foreach group $groups {
    if {$group ne "H"} {
        set x_drop [column_x $drop_column($group)]
        bus $x_drop [expr {$output_track($group) - 0.2}] [expr {$drop_top($group) + 0.2}]
        via2 $x_drop $output_track($group)
    }
}

# Place the p-tap strap and the switch strips below the tracks
set tap_top [expr {$output_track(VSS) - 0.5}]
set switch_top [expr {$tap_top - 0.68}]
set switch_bottom [expr {$switch_top - 2.0}]
set pin_y [expr {$switch_bottom - 1.4}]
set trim_right [expr {$switch_left + 0.9 + 14 * 0.5 + 13 * 0.6}]
set steer_left [expr {$trim_right + 1.0}]
set steer_right [expr {$steer_left + 2.5}]
rect psd [expr {$switch_left - 0.3}] [expr {$tap_top - 0.41}] [expr {$steer_right + 0.3}] $tap_top
rect li [expr {$switch_left - 0.3}] [expr {$tap_top - 0.29}] [expr {$steer_right + 0.3}] [expr {$tap_top - 0.12}]
rect psc [expr {$switch_left - 0.2}] [expr {$tap_top - 0.29}] [expr {$steer_right + 0.2}] [expr {$tap_top - 0.12}]

# Draw the trim and dump switches, 2/0.5, as pairs sharing SUM, BIT and VSS
rect ndiff $switch_left $switch_bottom $trim_right $switch_top
set index 0
foreach net $trim_regions {
    set x [expr {$switch_left + 0.15 + 1.1 * $index}]
    source_drain $x $switch_bottom $switch_top [expr {$output_track($net) + 0.16}]
    via1 $x $output_track($net)
    if {$net eq "VSS"} {
        rect mcon [expr {$x - 0.085}] [expr {$tap_top - 0.29}] [expr {$x + 0.085}] [expr {$tap_top - 0.12}]
    }
    incr index
}
set index 0
foreach name $trim_gates {
    set x [expr {$switch_left + 0.7 + 1.1 * $index}]
    gate $x 0.5 $switch_bottom $switch_top $pin_y
    set pin_x($name) $x
    incr index
}

# Draw the steering switches, low-Vt 1/0.15
set steer_bottom [expr {$switch_top - 1.0}]
rect ndiff $steer_left $steer_bottom $steer_right $switch_top
set pin_x(RAMP1) [expr {$steer_left + 0.15}]
set pin_x(PH1) [expr {$steer_left + 0.775}]
set pin_x(PH2) [expr {$steer_left + 1.725}]
set pin_x(RAMP2) [expr {$steer_left + 2.35}]
set x_sum [expr {$steer_left + 1.25}]
source_drain $pin_x(RAMP1) $steer_bottom $switch_top $pin_y
source_drain $x_sum $steer_bottom $switch_top [expr {$output_track(F) + 0.16}]
via1 $x_sum $output_track(F)
source_drain $pin_x(RAMP2) $steer_bottom $switch_top $pin_y
gate $pin_x(PH1) 0.15 $steer_bottom $switch_top $pin_y nfetlvt
gate $pin_x(PH2) 0.15 $steer_bottom $switch_top $pin_y nfetlvt

# Take ITH down to the pin row
set pin_x(ITH) [column_x $drop_column(H)]
bus $pin_x(ITH) $pin_y [expr {$drop_top(H) + 0.2}]

# Label the ports in the schematic's order

puts "jarro_mirror: labelling ports"
pin VDD metal1 [lindex $left_spine 0] [expr {$array_top + 0.4}] [lindex $left_spine 1] [expr {$array_top + 0.9}] 1
pin VSS metal2 $core_left [expr {$output_track(VSS) - 0.15}] [expr {$core_left + 0.5}] [expr {$output_track(VSS) + 0.15}] 2
pin VBP metal3 [expr {$vbp_bus - 0.2}] [expr {[lindex $vbp_points 0] - 0.2}] [expr {$vbp_bus + 0.2}] [expr {[lindex $vbp_points 0] + 0.2}] 3
pin VBPC metal1 [lindex $vbpc_spine 0] [expr {[lindex $vbpc_points 1] - 0.7}] [lindex $vbpc_spine 1] [expr {[lindex $vbpc_points 1] - 0.2}] 4
set index 5
foreach name {TRIM[6] TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0]
              TRIMB[6] TRIMB[5] TRIMB[4] TRIMB[3] TRIMB[2] TRIMB[1] TRIMB[0] PH1 PH2 ITH RAMP1 RAMP2} {
    if {$name eq "ITH"} {
        pin $name metal3 [expr {$pin_x($name) - 0.2}] $pin_y [expr {$pin_x($name) + 0.2}] [expr {$pin_y + 0.4}] $index
    } else {
        pin $name metal1 [expr {$pin_x($name) - 0.145}] $pin_y [expr {$pin_x($name) + 0.145}] [expr {$pin_y + 0.3}] $index
    }
    incr index
}

# Name the inner nets as in the schematic
foreach group $groups {
    set y [lindex $bus_points($group) 0]
    pin $drain_net($group) metal3 [expr {$bus_x($group) - 0.2}] [expr {$y - 0.2}] [expr {$bus_x($group) + 0.2}] [expr {$y + 0.2}] 0
    if {$group ne "H"} {
        set y $output_track($group)
        pin $output_net($group) metal2 -0.6 [expr {$y - 0.15}] -0.2 [expr {$y + 0.15}] 0
    }
}

# Write the layout

file mkdir build/layout
cd build/layout
select top cell
set size [box size]
puts [format "jarro_mirror: %.2f x %.2f um" [expr {[lindex $size 0] / 200.0}] [expr {[lindex $size 1] / 200.0}]]
save jarro_mirror
gds write jarro_mirror.gds
puts "jarro_mirror: wrote build/layout/jarro_mirror.mag and .gds"
quit -noprompt
