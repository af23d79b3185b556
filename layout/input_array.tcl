# Common-centroid input array of the recording channel, drawn with the kit's generators.
# Run by Magic in batch from the output folder: magic -dnull -noconsole
#   -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc input_array.tcl

set pitch 5.3
set columns 12
set rows 18

# Side P on six of the twelve unit columns, mirrored about the array centre.
# Side N takes the neighbouring column of each P column (c xor 1), upside
# down, so every P unit has its N twin beside it in a mirrored row.
set p_columns {0 3 4 7 8 11}

# Side P floorplan, top row first, one letter a unit: CAC (A), DAC bits (4 to
# 0), CT (T) and the spare position (d). The map is point-symmetric about the
# centre except for the one-unit LSB and the spare, which take one pair.
set floorplan {
    {A A 3 4 A T}
    {A A A A A A}
    {T 4 A A 4 A}
    {A A 4 4 A A}
    {3 T A A T 3}
    {A 4 A A A A}
    {4 A T T A 4}
    {T 3 A A A T}
    {A 2 1 A 2 A}
    {A 2 0 1 2 A}
    {T A A A 3 T}
    {4 A T T A 4}
    {A A A A 4 A}
    {3 T A A T 3}
    {A A 4 4 A A}
    {A 4 A A 4 T}
    {A A A A A A}
    {T d 4 3 A A}
}

# Bottom-plate nets of each side. A column carries a track only for the
# groups that it holds, ordered from the CAC edge to the MSB edge. The side
# buses run outward from the units in their own order, which puts a short
# bus (bits 0 to 2) beside each bus that spans the whole array. The CT bus
# lies outermost, nearest the other side's X bus, because CT holds still
# while the loop runs.
set groups {A 4 3 2 1 0 T}
set nets(P) {AP BP4 BP3 BP2 BP1 BP0 TBP}
set nets(N) {AN BN4 BN3 BN2 BN1 BN0 TBN}
set track_order {A T 0 1 2 3 4}
set bus_order {A 0 3 1 4 2 T}
set track_width 0.2
set track_reach 2.1
set msb_gap 1.6
set bus_inner 1.5
set bus_outer -2.0

# switch block, left of the array and centred on it
set switch_columns {-17.0 -14.5 -12.0}
set tap_x -10.0

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# a square contact of the given size, centred
proc via {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {name layer x y index} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    select clear
    select area label
    port make $index
    select clear
}

proc place {cell name x y {orientation ""}} {
    box values [um $x] [um $y] [um $x] [um $y]
    if {$orientation eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orientation child 0 0
    }
    identify $name
    select clear
}

proc side_of {column} {
    return [expr {$column in $::p_columns ? "P" : "N"}]
}

# group of functional unit (column, row), rows counted from the bottom
proc group_at {column row} {
    if {[side_of $column] eq "P"} {
        set k [lsearch $::p_columns $column]
        return [lindex $::floorplan [expr {$::rows - 1 - $row}] $k]
    }
    set k [lsearch $::p_columns [expr {$column ^ 1}]]
    return [lindex $::floorplan $row $k]
}

# An empty column of dummies splits the two middle columns (both side N), so
# that each side has two columns that face AVSS top plates.
set centre_slot [expr {$columns / 2 + 1}]

proc column_x {column} {
    return [expr {($column + 1 + ($column >= $::columns / 2)) * $::pitch}]
}

proc groups_in {column} {
    set present {}
    for {set row 0} {$row < $::rows} {incr row} {
        set group [group_at $column $row]
        if {$group ne "d" && $group ni $present} {
            lappend present $group
        }
    }
    set ordered {}
    foreach group $::track_order {
        if {$group in $present} {
            lappend ordered $group
        }
    }
    return $ordered
}

# Positions from low to high for an ordered list of groups, one step
# between neighbours and msb_gap steps on either side of the MSB.
proc spread {names low high} {
    set steps {}
    set total 0.0
    foreach previous [lrange $names 0 end-1] name [lrange $names 1 end] {
        set step [expr {"4" in [list $previous $name] ? $::msb_gap : 1.0}]
        lappend steps $step
        set total [expr {$total + $step}]
    }
    set unit [expr {($high - $low) / $total}]
    set position $low
    set positions [dict create [lindex $names 0] $position]
    foreach name [lrange $names 1 end] step $steps {
        set position [expr {$position + $step * $unit}]
        dict set positions $name $position
    }
    return $positions
}

# The MSB track sits on the left edge of even columns and the right edge of
# odd ones. Across every gap between columns the MSB tracks of one side then
# face each other (or a dummy column), and the CAC tracks face CAC tracks.
proc track_x {column group} {
    set offsets [spread [groups_in $column] [expr {-$::track_reach}] $::track_reach]
    set offset [dict get $offsets $group]
    if {$column % 2 == 0} {
        set offset [expr {-$offset}]
    }
    return [expr {[column_x $column] + $offset}]
}

proc track_layer {column group} {
    set slot [lsearch [groups_in $column] $group]
    return [expr {($slot + $column) % 2 == 0 ? "m3" : "m2"}]
}

# bus line of a group under the dummy row of its side, A nearest the units
proc bus_y {side group} {
    set y [dict get [spread $::bus_order $::bus_inner $::bus_outer] $group]
    if {$side eq "P"} {
        return $y
    }
    return [expr {($::rows + 1) * $::pitch - $y}]
}

# lowest and highest row of a group in a column
proc rows_of {column group} {
    set found {}
    for {set row 0} {$row < $::rows} {incr row} {
        if {[group_at $column $row] eq $group} {
            lappend found $row
        }
    }
    return [list [lindex $found 0] [lindex $found end]]
}

# kit generators: one unit cell and one switch cell
cellname create input_array
load input_array
box values 0 0 0 0
magic::gencell sg13g2::cap_cmim unit_template w 3.5 l 3.5
set unit_cell [instance list celldef unit_template]
select cell unit_template
delete
# Gate and drain vias of a 0.3 um device come out of the generator closer than
# the Metal2 space, so the device is drawn on Metal1 only and wired here.
magic::gencell sg13g2::sg13_lv_nmos switch_template w 0.3 l 0.13 botc 0 viagate 0 viasrc 0 viadrn 0
set switch_cell [instance list celldef switch_template]
select cell switch_template
delete
select clear

# units, with a ring of dummies and the dummy column in the middle (i, j
# count the slots)
set top_ring [expr {($rows + 1) * $pitch}]
set right_ring [expr {($columns + 2) * $pitch}]
set centre_x [expr {$centre_slot * $pitch}]

# A Metal4 sheet on AVSS lies between the tracks and the bottom plates, with
# a hole around each unit's pad. Without it a track couples to the plate of
# every unit that it passes under, and a TopMetal1 strap sees the tracks
# through the gaps between unit rows.
set sheet_bottom [expr {0.5 * $pitch - 0.75}]
set sheet_top [expr {($rows + 0.5) * $pitch + 0.75}]
rect m4 -1.5 $sheet_bottom [expr {$right_ring + 1.5}] $sheet_top
for {set j 0} {$j <= $rows + 1} {incr j} {
    for {set i 0} {$i <= $columns + 2} {incr i} {
        set x [expr {$i * $pitch}]
        set y [expr {$j * $pitch}]
        if {$i == 0 || $j == 0 || $i == $columns + 2 || $j == $rows + 1 || $i == $centre_slot} {
            place $unit_cell dummy_${i}_$j $x $y
            continue
        }
        set column [expr {$i - 1 - ($i > $centre_slot)}]
        set row [expr {$j - 1}]
        set group [group_at $column $row]
        set side [side_of $column]
        place $unit_cell c${side}${group}_${column}_$row $x $y
        if {$group eq "d"} {
            # spare: both plates joined to the dummy ring beside it
            set ring_y [expr {$side eq "P" ? 0.0 : $top_ring}]
            rect m5 [expr {$x - 2.35}] [expr {min($y, $ring_y)}] [expr {$x + 2.35}] [expr {max($y, $ring_y)}]
            rect m6 [expr {$x - 0.82}] [expr {min($y, $ring_y)}] [expr {$x + 0.82}] [expr {max($y, $ring_y)}]
            continue
        }
        # track up to a Metal4 pad and on to the bottom plate, the vias below
        # Metal4 on the side of the track's bus
        set x [track_x $column $group]
        set toward [expr {$side eq "P" ? -1 : 1}]
        if {[track_layer $column $group] eq "m2"} {
            via via2 $x [expr {$y + $toward * 0.9}] 0.3
            rect m3 [expr {$x - 0.15}] [expr {$y + min($toward * 0.3, $toward * 1.05)}] \
                [expr {$x + 0.15}] [expr {$y + max($toward * 0.3, $toward * 1.05)}]
        }
        box values [um [expr {$x - 0.4}]] [um [expr {$y - 0.85}]] [um [expr {$x + 0.4}]] [um [expr {$y + 0.85}]]
        erase m4
        via via3 $x [expr {$y + $toward * 0.45}] 0.3
        rect m4 [expr {$x - 0.15}] [expr {$y - 0.6}] [expr {$x + 0.15}] [expr {$y + 0.6}]
        via via4 $x [expr {$y - $toward * 0.45}] 0.3
    }
}

# dummy ring and middle column: bottom plates on Metal5, top plates on
# TopMetal1, both AVSS
rect m5 -2.35 -2.35 [expr {$right_ring + 2.35}] 2.35
rect m5 -2.35 [expr {$top_ring - 2.35}] [expr {$right_ring + 2.35}] [expr {$top_ring + 2.35}]
rect m5 -2.35 -2.35 2.35 [expr {$top_ring + 2.35}]
rect m5 [expr {$right_ring - 2.35}] -2.35 [expr {$right_ring + 2.35}] [expr {$top_ring + 2.35}]
rect m5 [expr {$centre_x - 2.35}] 0 [expr {$centre_x + 2.35}] $top_ring
rect m6 0 -0.82 $right_ring 0.82
rect m6 0 [expr {$top_ring - 0.82}] $right_ring [expr {$top_ring + 0.82}]
rect m6 -0.82 0 0.82 $top_ring
rect m6 [expr {$right_ring - 0.82}] 0 [expr {$right_ring + 0.82}] $top_ring
rect m6 [expr {$centre_x - 0.82}] 0 [expr {$centre_x + 0.82}] $top_ring

# Ring plates tied together outside the ring, where TopMetal1 keeps 0.6 um
# from every MIM, and linked to the ring's TopMetal1 through dummy rows.
set tie_bottom [expr {2 * $pitch}]
set tie_top [expr {($rows - 1) * $pitch}]
rect m5 -5.1 $tie_bottom -2.35 $tie_top
rect m6 -5.0 $tie_bottom -3.3 $tie_top
rect via5 -4.68 [expr {$tie_bottom + 0.5}] -3.62 [expr {$tie_top - 0.5}]
foreach j {4 9 10 15} {
    rect m6 -5.0 [expr {$j * $pitch - 0.82}] 0 [expr {$j * $pitch + 0.82}]
}

# Bit lines: each column carries tracks for its own groups only, from the bus
# of its side (P below, N above) to the group's farthest unit. Neighbouring
# tracks take turns on Metal3 and Metal2, and so do the edge tracks of
# neighbouring columns.
set bus_east [dict create]
for {set column 0} {$column < $columns} {incr column} {
    set side [side_of $column]
    set inward [expr {$side eq "P" ? 1 : -1}]
    foreach group [groups_in $column] {
        set x [track_x $column $group]
        set layer [track_layer $column $group]
        set bus [bus_y $side $group]
        lassign [rows_of $column $group] lowest highest
        set far [expr {($side eq "P" ? $highest : $lowest) + 1}]
        set half [expr {$track_width / 2.0}]
        if {$layer eq "m2"} {
            set start [expr {$bus + $inward * 0.3}]
            set end [expr {$far * $pitch - $inward * 0.75}]
            via via2 $x [expr {$bus + $inward * 0.45}] 0.3
            rect m3 [expr {$x - 0.15}] [expr {min($bus, $bus + $inward * 0.6)}] \
                [expr {$x + 0.15}] [expr {max($bus, $bus + $inward * 0.6)}]
        } else {
            set start [expr {$bus - $inward * 0.14}]
            set end [expr {$far * $pitch - $inward * 0.3}]
        }
        rect $layer [expr {$x - $half}] [expr {min($start, $end)}] [expr {$x + $half}] [expr {max($start, $end)}]
        rect via3 [expr {$x - 0.15}] [expr {$bus - 0.14}] [expr {$x + 0.15}] [expr {$bus + 0.14}]
        set key $side$group
        if {![dict exists $bus_east $key] || [dict get $bus_east $key] < $x + 0.15} {
            dict set bus_east $key [expr {$x + 0.15}]
        }
    }
}

# Metal4 buses from the ports on the left to the last track of the group
foreach side {P N} {
    foreach group $groups {
        set y [bus_y $side $group]
        set west [expr {$group eq "A" ? -7.05 : -5.0}]
        rect m4 $west [expr {$y - 0.1}] [dict get $bus_east $side$group] [expr {$y + 0.1}]
    }
}

# the sheet's ties to the dummy ring, once a gap between unit rows
for {set gap 0} {$gap <= $rows} {incr gap} {
    set y [expr {($gap + 0.5) * $pitch}]
    rect via4 -1.3 [expr {$y - 0.5}] -0.3 [expr {$y + 0.5}]
    rect via4 [expr {$right_ring + 0.3}] [expr {$y - 0.5}] [expr {$right_ring + 1.3}] [expr {$y + 0.5}]
}

# top plates: TopMetal1 down each column, TopMetal2 over the dummy row to the
# bus of the side (XP above, XN below)
set xp_bus [expr {$top_ring + 2.9}]
set xn_bus -2.9
for {set column 0} {$column < $columns} {incr column} {
    set x [column_x $column]
    set first 0
    set last [expr {$rows - 1}]
    if {[group_at $column $first] eq "d"} {incr first}
    if {[group_at $column $last] eq "d"} {incr last -1}
    rect m6 [expr {$x - 0.82}] [expr {($first + 1) * $pitch}] [expr {$x + 0.82}] [expr {($last + 1) * $pitch}]
    if {[side_of $column] eq "P"} {
        set y [expr {($last + 1) * $pitch}]
        via via6 $x $y 1.9
        rect m7 [expr {$x - 1.0}] [expr {$y - 0.95}] [expr {$x + 1.0}] [expr {$xp_bus + 3.0}]
    } else {
        set y [expr {($first + 1) * $pitch}]
        via via6 $x $y 1.9
        rect m7 [expr {$x - 1.0}] [expr {$xn_bus - 3.0}] [expr {$x + 1.0}] [expr {$y + 0.95}]
    }
}
set x_west [expr {[column_x 0] - 1.0}]
set x_east [expr {[column_x [expr {$columns - 1}]] + 1.0}]
rect m7 $x_west $xp_bus $x_east [expr {$xp_bus + 3.0}]
rect m7 $x_west [expr {$xn_bus - 3.0}] $x_east $xn_bus

# input chopper and reference switches: side P below the centre line, side N
# mirrored above it, gates facing each other
set centre [expr {$top_ring / 2.0}]
set names(P) {XSAP XSBP XSIP}
set names(N) {XSAN XSBN XSIN}
set outer(P) {INP INN AVSS}
set outer(N) {INN INP AVSS}
foreach side {P N} sign {-1 1} {
    set y0 [expr {$centre + $sign * 1.2}]
    set line(A$side) [expr {$centre + $sign * 3.0}]
    set line(INP$side) [expr {$centre + $sign * ($side eq "P" ? 3.6 : 4.2)}]
    set line(INN$side) [expr {$centre + $sign * ($side eq "P" ? 4.2 : 3.6)}]
    set line(AVSS$side) [expr {$centre + $sign * 4.8}]
    foreach x $switch_columns name $names($side) net $outer($side) {
        place $switch_cell $name $x $y0 [expr {$side eq "P" ? "" : "v"}]
        set pad [expr {$y0 + $sign * 0.015}]
        # outer terminal on the left, CAC plate on the right
        foreach dx {-0.255 0.255} target [list $line($net$side) $line(A$side)] {
            set xc [expr {$x + $dx}]
            rect m1 [expr {$xc - 0.15}] [expr {min($pad, $target - 0.15)}] [expr {$xc + 0.15}] [expr {max($pad, $target + 0.15)}]
            via via1 $xc $target 0.3
        }
    }
    rect m2 [expr {[lindex $switch_columns 0] - 0.6}] [expr {$line(A$side) - 0.15}] -6.75 [expr {$line(A$side) + 0.15}]
    rect m2 -20.25 [expr {$line(INP$side) - 0.15}] [expr {[lindex $switch_columns 1] - 0.05}] [expr {$line(INP$side) + 0.15}]
    rect m2 -20.25 [expr {$line(INN$side) - 0.15}] [expr {[lindex $switch_columns 1] - 0.05}] [expr {$line(INN$side) + 0.15}]
    rect m2 [expr {[lindex $switch_columns 0] - 0.6}] [expr {$line(AVSS$side) - 0.15}] -5.8 [expr {$line(AVSS$side) + 0.15}]

    # CAC plate: Metal4 from the switch bus to the A bus of the side
    via via2 -7.2 $line(A$side) 0.3
    rect m3 -7.35 [expr {$line(A$side) - 0.15}] -6.75 [expr {$line(A$side) + 0.15}]
    via via3 -6.9 $line(A$side) 0.3
    set a_bus [bus_y $side A]
    rect m4 -7.05 [expr {min($a_bus, $line(A$side)) - 0.15}] -6.75 [expr {max($a_bus, $line(A$side)) + 0.15}]

    # AVSS: staircase up to the ring's Metal5
    set y $line(AVSS$side)
    via via2 -5.95 $y 0.3
    rect m3 -6.1 [expr {$y - 0.15}] -4.0 [expr {$y + 0.15}]
    via via3 -4.25 $y 0.3
    rect m4 -4.4 [expr {$y - 0.15}] -2.6 [expr {$y + 0.15}]
    via via4 -2.95 $y 0.3
}

# gates: one Metal1 line joins the P and N device of each column
foreach x $switch_columns {
    rect m1 [expr {$x - 0.13}] [expr {$centre - 1.2 + 0.195}] [expr {$x + 0.13}] [expr {$centre + 1.2 - 0.195}]
}

# INP and INN cross between the two bus groups on Metal3
foreach net {INP INN} x {-19.5 -20.1} {
    rect m3 [expr {$x - 0.15}] [expr {min($line(${net}P), $line(${net}N)) - 0.15}] [expr {$x + 0.15}] [expr {max($line(${net}P), $line(${net}N)) + 0.15}]
    via via2 $x $line(${net}P) 0.3
    via via2 $x $line(${net}N) 0.3
}

# substrate tap of the switches, on AVSS
rect psd [expr {$tap_x - 0.3}] [expr {$centre - 0.3}] [expr {$tap_x + 0.3}] [expr {$centre + 0.3}]
via psc $tap_x $centre 0.16
rect m1 [expr {$tap_x - 0.15}] [expr {$line(AVSSP) - 0.15}] [expr {$tap_x + 0.15}] [expr {$line(AVSSN) + 0.15}]
via via1 $tap_x $line(AVSSP) 0.3
via via1 $tap_x $line(AVSSN) 0.3

# ports, in the order of the schematic
pin INP m3 -19.5 $centre 1
pin INN m3 -20.1 $centre 2
pin XP m7 $centre_x [expr {$xp_bus + 1.5}] 3
pin XN m7 $centre_x [expr {$xn_bus - 1.5}] 4
set index 5
foreach side {P N} {
    foreach group {4 3 2 1 0} net [lrange $nets($side) 1 5] {
        pin $net m4 -4.6 [bus_y $side $group] $index
        incr index
    }
}
pin TBP m4 -4.6 [bus_y P T] 15
pin TBN m4 -4.6 [bus_y N T] 16
foreach net {GA GB GI} x $switch_columns index {17 18 19} {
    pin $net m1 $x $centre $index
}
pin AVSS m2 -8.0 $line(AVSSP) 20

select top cell
expand
save input_array
gds write input_array.gds
quit -noprompt
