# Cell array of agofloat in Magic Tcl; writes build/gds/cell_array.gds (run from the project's root)

# Any error ends Magic with status 1, since in batch mode it would otherwise go on and exit 0.
if {[catch {

# Dimensions in um. A row is the pMOS well (2 um of device and 0.62 um of enclosure on each side),
# 0.62 um to the nMOS, the 2 um select device, and 0.62 um to the next row's well.
set cell_width 2.09
set row_pitch 6.48
set tie_gap 0.59
set spacer 4.70
set well_left 0.38
set well_right 0.62
set well_top 3.24

proc um {value} { return [format "%.3fum" $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc text {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# Magic writes a label on poly to the GDS only as a pin
proc poly_text {name x y} {
    text $name poly $x $y
    port make
}

# Contact of 0.16 um centred on (x, y)
proc cut {type x y} {
    rect $type [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# Via centred on (x, y). Magic draws the cut of 0.19 um inside the 0.2 um that is painted.
proc via {type x y} {
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Poly contact up to metal1, or on to metal3
proc stack {x y {top m3}} {
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.15}] [expr {$x + 0.18}] [expr {$y + 0.15}]
    cut pc $x $y
    if {$top eq "m1"} { return }
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via via1 $x $y
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    via via2 $x $y
}

# Gate line tied to a substrate tie's metal1 pad, centred on the tie column at x
proc tie_gate {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y + 5.56}] [expr {$x + 0.15}] [expr {$y + 6.28}]
    cut pc $x [expr {$y + 6.13}]
}

# The cell: select and read nMOS in series along the row, coupling pMOS below them in the row's n-well.
# The floating poly runs straight from the read gate down across the pMOS.
cellname create fgcell
load fgcell

rect nwell 0 0 $cell_width $well_top
rect hvpdiff 0.75 0.62 1.88 2.62
rect hvnsd 0.24 1.40 0.54 1.85

rect hvndiff 0 3.86 1.02 5.86
rect hvndiff 1.02 3.86 1.88 4.36

rect poly 0.34 3.68 0.79 6.33
rect poly 1.09 0.44 1.54 4.54
poly_text fg 1.315 3.55

rect m1 0 5.56 0.30 5.86
rect m1 0 3.96 $cell_width 4.26
rect m1 0 1.47 $cell_width 1.77
cut hvndc 0.15 5.71
cut hvndc 1.73 4.11
cut hvpdc 0.90 1.62
cut hvpdc 1.73 1.62
cut hvnsc 0.39 1.62

# Floor plan: a column of edge cells on each side, the data columns with a tie column between 7 and 8 and a
# guard column right of 15, then the reference and replica columns, each between two dummy columns in its
# own wells and behind a spacer wide enough to part their n-wells.
set columns {}
set x 0
lappend columns [list left $x]
for {set c 0} {$c < 16} {incr c} {
    set x [expr {$x + $cell_width + ($c == 8 ? $tie_gap : 0)}]
    lappend columns [list $c $x]
}
foreach {name step} [list guard $cell_width ref_left $spacer ref $cell_width ref_right $cell_width \
        rep_left $spacer rep $cell_width right $cell_width] {
    set x [expr {$x + $step}]
    lappend columns [list $name $x]
}
foreach column $columns { set column_x([lindex $column 0]) [lindex $column 1] }
set bitline_columns {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 ref rep}
set dummy_columns {left guard ref_left ref_right rep_left right}

# Rows from the bottom: edge row, dummy row, data rows 15 to 0, edge row. The reference and replica cells
# sit side by side in row 15, next to the dummy row whose wordline also fires the replica.
set rows [list bottom dummy]
for {set r 15} {$r >= 0} {incr r -1} { lappend rows $r }
lappend rows top
set y 0
foreach row $rows {
    set row_y($row) $y
    set y [expr {$y + $row_pitch}]
}
set array_top [expr {$row_y(top) + 6.6}]
set selected_row 15

# Tie columns: left edge, between data columns 7 and 8, in both spacers, right edge
set left_tie [expr {$column_x(left) - 0.55}]
set reference_tie [expr {$column_x(guard) + 2.13}]
set replica_tie [expr {$column_x(ref_right) + 2.13}]
set right_tie [expr {$column_x(right) + 2.13}]
set ties [list $left_tie [expr {$column_x(7) + 2.13}] $reference_tie $replica_tie $right_tie]

# Reference and replica control-gate lines in the spacers, clear of every floating gate
set reference_gate_x [expr {$column_x(ref_left) - 0.60}]
set replica_gate_x [expr {$column_x(rep_left) - 0.60}]

# Instance names as in spice/cell_array.spice
proc instance {row column} {
    set data_column [string is integer $column]
    switch -- $row {
        dummy { return [expr {$data_column ? "xdum$column" : "xdum_$column"}] }
        top - bottom { return [expr {$data_column ? "x$row$column" : "x${row}_$column"}] }
    }
    return [expr {$data_column ? "xr${row}c$column" : "x$column$row"}]
}

cellname create cell_array
load cell_array

# Cells. Extraction flattens the array and keeps only the top cell's labels, so every floating gate
# is labelled here with its flat name too, on a copy of a piece of its poly.
foreach row $rows {
    foreach column $columns {
        set name [lindex $column 0]
        getcell fgcell child 0 0 parent [um [lindex $column 1]] [um $row_y($row)]
        identify [instance $row $name]
        set x [lindex $column 1]
        rect poly [expr {$x + 1.09}] [expr {$row_y($row) + 3.45}] [expr {$x + 1.54}] [expr {$row_y($row) + 3.65}]
        poly_text [instance $row $name]_fg [expr {$x + 1.315}] [expr {$row_y($row) + 3.55}]
    }
}

set data_left $column_x(left)
set data_right [expr {$column_x(guard) + $cell_width}]

foreach row $rows {
    set y $row_y($row)
    set data_row [string is integer $row]

    # Control-gate n-wells: the data columns with the edge and guard cells, the reference group and the
    # replica group
    rect nwell [expr {$data_left - $well_left}] $y [expr {$column_x(guard) + 1.88 + $well_right}] [expr {$y + $well_top}]
    rect nwell [expr {$column_x(ref_left) - $well_left}] $y [expr {$column_x(ref_right) + 1.88 + $well_right}] [expr {$y + $well_top}]
    rect nwell [expr {$column_x(rep_left) - $well_left}] $y [expr {$column_x(right) + 1.88 + $well_right}] [expr {$y + $well_top}]

    # Control-gate and source-line metal across the tie gap and the spacers
    rect m1 [expr {$column_x(7) + $cell_width}] [expr {$y + 1.47}] $column_x(8) [expr {$y + 1.77}]
    rect m1 [expr {$column_x(7) + $cell_width}] [expr {$y + 3.96}] $column_x(8) [expr {$y + 4.26}]
    rect m1 $data_right [expr {$y + 3.96}] $column_x(ref_left) [expr {$y + 4.26}]
    rect m1 [expr {$column_x(ref_right) + $cell_width}] [expr {$y + 3.96}] $column_x(rep_left) [expr {$y + 4.26}]

    # Reference and replica wells out to their control-gate lines
    rect m1 [expr {$reference_gate_x - 0.15}] [expr {$y + 1.47}] $column_x(ref_left) [expr {$y + 1.77}]
    via via1 $reference_gate_x [expr {$y + 1.62}]
    rect m1 [expr {$replica_gate_x - 0.15}] [expr {$y + 1.47}] $column_x(rep_left) [expr {$y + 1.77}]
    via via1 $replica_gate_x [expr {$y + 1.62}]

    # Substrate ties in the p-type band between wells
    foreach tie $ties {
        rect hvpsd $tie [expr {$y + 5.0}] [expr {$tie + 0.30}] [expr {$y + 5.86}]
        rect m1 $tie [expr {$y + 5.56}] [expr {$tie + 0.30}] [expr {$y + 5.86}]
        cut hvpsc [expr {$tie + 0.15}] [expr {$y + 5.71}]
        via via1 [expr {$tie + 0.15}] [expr {$y + 5.71}]
    }
    rect m1 $left_tie [expr {$y + 5.56}] [expr {$data_left + 0.30}] [expr {$y + 5.86}]

    # Dummy columns drain into VSS lines of their own, drawn as bitlines are
    foreach name $dummy_columns {
        via via1 [expr {$column_x($name) + 0.15}] [expr {$y + 5.71}]
    }

    # Data wordline with the left edge and guard cells, or the VSS gate line of the edge rows
    set wordline_y [expr {$y + 6.13}]
    set line_bottom [expr {$y + 5.93}]
    set line_top [expr {$y + 6.33}]
    if {$data_row} {
        rect poly [expr {$left_tie - 0.80}] $line_bottom [expr {$column_x(guard) + 0.79}] $line_top
        stack [expr {$left_tie - 0.62}] $wordline_y m1
        text WL$row metal1 [expr {$left_tie - 0.76}] $wordline_y
        rect m1 [expr {$left_tie - 0.80}] [expr {$y + 1.47}] $data_left [expr {$y + 1.77}]
        text CG$row metal1 [expr {$left_tie - 0.62}] [expr {$y + 1.62}]
    } elseif {$row eq "dummy"} {
        # The dummy row's cells in columns 0 and 1 sit on VSS, so DWL carries 18 select gates, as a wordline does.
        rect poly $left_tie $line_bottom [expr {$column_x(1) + 0.79}] $line_top
        tie_gate [expr {$left_tie + 0.15}] $y
        rect poly [expr {$column_x(2) + 0.34}] $line_bottom [expr {$column_x(guard) + 3.07}] $line_top
    } else {
        rect poly $left_tie $line_bottom [expr {$column_x(guard) + 0.79}] $line_top
        tie_gate [expr {$left_tie + 0.15}] $y
    }

    # Reference and replica groups: in row 15 a gate line each from a contact in the spacer, elsewhere
    # gates tied to VSS at the next tie column on the right
    if {$row eq $selected_row} {
        rect poly [expr {$reference_tie + 0.80}] $line_bottom [expr {$column_x(ref_right) + 0.79}] $line_top
        stack [expr {$reference_tie + 0.97}] $wordline_y
        rect poly [expr {$replica_tie + 0.80}] $line_bottom [expr {$column_x(right) + 0.79}] $line_top
        stack [expr {$replica_tie + 0.97}] $wordline_y
    } else {
        rect poly [expr {$column_x(ref_left) + 0.34}] $line_bottom [expr {$replica_tie + 0.30}] $line_top
        tie_gate [expr {$replica_tie + 0.15}] $y
        rect poly [expr {$column_x(rep_left) + 0.34}] $line_bottom [expr {$right_tie + 0.30}] $line_top
        tie_gate [expr {$right_tie + 0.15}] $y
    }

    # Bitline vias, rows 0 to 15 only
    if {$data_row} {
        foreach name $bitline_columns {
            via via1 [expr {$column_x($name) + 0.15}] [expr {$y + 5.71}]
        }
    }

    # Edge and dummy rows: drains on VSS through the metal1 line over their bitline contacts
    if {!$data_row} {
        if {$row eq "dummy"} {
            rect m1 $left_tie [expr {$y + 5.56}] [expr {$column_x(guard) + 0.30}] [expr {$y + 5.86}]
            rect m1 $column_x(ref_left) [expr {$y + 5.56}] [expr {$column_x(right) + 0.30}] [expr {$y + 5.86}]
        } else {
            rect m1 $left_tie [expr {$y + 5.56}] [expr {$right_tie + 0.30}] [expr {$y + 5.86}]
        }
    }

    # Wells of the edge rows sit on VSS
    if {$row in {top bottom}} {
        rect m1 $left_tie [expr {$y + 1.47}] $data_left [expr {$y + 1.77}]
        via via1 [expr {$left_tie + 0.15}] [expr {$y + 1.62}]
    }
}

# Vertical metal2: bitlines, VSS, source line, reference and replica control gates
set bitline_top [expr {$row_y(0) + 5.91}]
foreach name $bitline_columns {
    set x $column_x($name)
    rect m2 [expr {$x + 0.03}] 0 [expr {$x + 0.27}] $bitline_top
    switch -- $name {
        ref { set port RBL }
        rep { set port PBL }
        default { set port BL$name }
    }
    text $port metal2 [expr {$x + 0.15}] 0.2
}
rect m2 [expr {$left_tie + 0.03}] 0 [expr {$data_left + 0.27}] $array_top
text VSS metal2 [expr {$left_tie + 0.15}] 0.2
foreach tie [lrange $ties 1 end] {
    rect m2 [expr {$tie + 0.03}] 0 [expr {$tie + 0.27}] $array_top
}
foreach name [lrange $dummy_columns 1 end] {
    rect m2 [expr {$column_x($name) + 0.03}] 0 [expr {$column_x($name) + 0.27}] $array_top
}

set source_x [expr {$right_tie + 0.75}]
rect m2 [expr {$source_x - 0.12}] 0 [expr {$source_x + 0.12}] $array_top
text SL metal2 $source_x 0.2
foreach row $rows {
    set y $row_y($row)
    rect m1 [expr {$column_x(right) + $cell_width}] [expr {$y + 3.96}] [expr {$source_x + 0.15}] [expr {$y + 4.26}]
    via via1 $source_x [expr {$y + 4.11}]
}

foreach {x port} [list $reference_gate_x RCG $replica_gate_x DCG] {
    rect m2 [expr {$x - 0.12}] 0 [expr {$x + 0.12}] $array_top
    text $port metal2 $x 0.2
}

# Dummy wordline: from the dummy row through both spacers to the replica group of row 15, and to the bottom edge
set dummy_x [expr {$column_x(guard) + 2.92}]
set dummy_y [expr {$row_y(dummy) + 6.13}]
set replica_x [expr {$replica_tie + 0.97}]
set replica_y [expr {$row_y($selected_row) + 6.13}]
stack $dummy_x $dummy_y
rect m3 [expr {$dummy_x - 0.15}] [expr {$dummy_y - 0.15}] [expr {$replica_x + 0.15}] [expr {$dummy_y + 0.15}]
rect m3 [expr {$replica_x - 0.15}] [expr {$dummy_y - 0.15}] [expr {$replica_x + 0.15}] [expr {$replica_y + 0.15}]
rect m3 [expr {$dummy_x - 0.15}] 0 [expr {$dummy_x + 0.15}] [expr {$dummy_y + 0.15}]
text DWL metal3 $dummy_x 0.2

# Reference wordline: up to the top edge
set reference_x [expr {$reference_tie + 0.97}]
rect m3 [expr {$reference_x - 0.15}] [expr {$replica_y - 0.15}] [expr {$reference_x + 0.15}] $array_top
text RWL metal3 $reference_x [expr {$array_top - 0.2}]

# Dummy-row control gate: its n-well line into the first spacer, then on metal3 to the replica control-gate line
set gate_x [expr {$column_x(guard) + 3.50}]
set gate_y [expr {$row_y(dummy) + 1.62}]
rect m1 $data_right [expr {$gate_y - 0.15}] [expr {$gate_x + 0.18}] [expr {$gate_y + 0.15}]
rect m2 [expr {$gate_x - 0.2}] [expr {$gate_y - 0.2}] [expr {$gate_x + 0.2}] [expr {$gate_y + 0.2}]
via via1 $gate_x $gate_y
via via2 $gate_x $gate_y
rect m3 [expr {$gate_x - 0.15}] [expr {$gate_y - 0.15}] [expr {$replica_gate_x + 0.15}] [expr {$gate_y + 0.15}]
via via2 $replica_gate_x $gate_y

gds write build/gds/cell_array.gds

} message]} {
    puts stderr "cell_array.tcl: $message"
    exit 1
}
quit -noprompt
