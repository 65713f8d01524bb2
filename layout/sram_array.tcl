# sram_array layout

# Replica cells that pull rbl, counted from the top of the replica column.
# Keep this equal to pulling_cells in scripts/sram_array.tcl.
# One cell sets sae about 135 ps (ff_hot) to 300 ps (ss_cold) after the read
# word line, so that the latch nodes hold well over 6.4 offset sigma when the
# tail starts to conduct. With four, sae rose within 50 ps of the word line
# at ff_hot and the latch still held the wrong sign on column 15.
set pulling_cells 1

source [file join [file dirname [info script]] bitcell_parts.tcl]
set rows 16
set columns 16
if {$pulling_cells < 1 || $pulling_cells > 8} {
    puts stderr "error: pulling_cells must be 1 to 8, got $pulling_cells"
    exit 1
}
start_cell sram_array
foreach cell {sram_bitcell sram_dummy_cell sram_replica_cell} {
    if {![file exists $cell.mag]} {
        puts stderr "error: build/layout/$cell.mag is missing, draw it first"
        exit 1
    }
}
set width $cell_width
set height $cell_height
set m $margin
set p $half_pitch

# Map a point of the cell at row, column to the array
# Odd columns are mirrored in x and even rows in y, so that neighbours
# share their bitline contacts, supply contacts and taps.
proc flip_x {column x} {
    global width
    if {$column % 2} { return [expr {($column + 1) * $width - $x}] }
    return [expr {$column * $width + $x}]
}
proc flip_y {row y} {
    global height
    if {$row % 2 == 0} { return [expr {($row + 1) * $height - $y}] }
    return [expr {$row * $height + $y}]
}
proc cell_rect {layer row column x0 y0 x1 y1} {
    set a [flip_x $column $x0]
    set b [flip_x $column $x1]
    set c [flip_y $row $y0]
    set d [flip_y $row $y1]
    rect $layer [expr {min($a, $b)}] [expr {min($c, $d)}] [expr {max($a, $b)}] [expr {max($c, $d)}]
}

# Place one cell instance under its schematic name
proc place {cell name row column} {
    set orientation ""
    if {$column % 2} { append orientation h }
    if {$row % 2 == 0} { append orientation v }
    set orientation [string map {hv 180} $orientation]
    set x [flip_x $column 0]
    set y [flip_y $row 0]
    box 0 0 0 0
    if {$orientation eq ""} {
        getcell $cell child 0um 0um parent ${x}um ${y}um
    } else {
        getcell $cell $orientation child 0um 0um parent ${x}um ${y}um
    }
    identify $name
}

# data cells and the replica column
puts "sram_array: placing $rows x $columns data cells, replica column and dummy row"
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        place sram_bitcell Xr${row}c${column} $row $column
    }
    place sram_replica_cell Xreplica$row $row $columns
}

# dummy row
for {set column 0} {$column < $columns} {incr column} {
    place sram_dummy_cell Xdummy$column $rows $column
}

# replica gates: the top pulling_cells on dwl, the rest on vss
set first_pulling [expr {$rows - $pulling_cells}]
for {set row 0} {$row < $first_pulling} {incr row} {
    cell_rect m1 $row $columns [expr {$m + 0.915}] 0.37 [expr {$m + 1.235}] 1.04
}
for {set row $first_pulling} {$row < $rows} {incr row} {
    via_pad [flip_x $columns [expr {$m + 2.15}]] [flip_y $row 0.24]
}

# dwl from the dummy row's end down the replica column
# dwl is a full row of 32 access gates in metal 2 like any word line, and
# only then turns down to the pulling cells, so that it rises like wl0..wl15.
# Its 88.6 um of metal 2 (0.26 um, 0.125 ohm/sq) are 341 squares, and the
# metal 1 drop of 2.72 um a row (0.3 um wide) adds 9 squares for each pulling
# cell: about 44 ohm to the one pulling cell, against 41 ohm for wl0..wl15.
set dwl_y [flip_y $rows 0.24]
rect m2 [flip_x $columns 0] [expr {$dwl_y - 0.13}] [flip_x $columns [expr {$m + 2.31}]] [expr {$dwl_y + 0.13}]
via_pad [flip_x $columns [expr {$m + 2.15}]] $dwl_y
rect m1 [flip_x $columns [expr {$m + 2.0}]] [expr {[flip_y $first_pulling 0.24] - 0.13}] \
    [flip_x $columns [expr {$m + 2.3}]] [expr {$dwl_y + 0.13}]

# ground shield between bl15 and rbl
# rbl falls by the whole supply just before sae, and with the two lines side by
# side its 1.6 fF of coupling pulled bl15 about 70 mV the wrong way in a read
# of 1 there. A grounded metal 1 track on the column boundary takes that
# coupling, tied to the ground rail of every row.
set shield_x [expr {$columns * $width}]
rect m1 [expr {$shield_x - 0.15}] 0 [expr {$shield_x + 0.15}] [expr {$rows * $height}]
for {set row 0} {$row < $rows} {incr row} {
    via_pad $shield_x [flip_y $row 1.17]
}

# supply straps on the far side, joining every row's rails
# The dummy row's ground rail crosses the empty corner to reach its strap.
set right [expr {($columns + 1) * $width}]
set top [expr {($rows + 1) * $height}]
set vss_x [expr {$right + 0.3}]
set vdd_x [expr {$right + 0.9}]
rect m1 [expr {$vss_x - 0.2}] -0.13 [expr {$vss_x + 0.2}] $top
rect m1 [expr {$vdd_x - 0.2}] -0.13 [expr {$vdd_x + 0.2}] $top
for {set row 0} {$row <= $rows} {incr row} {
    set y [flip_y $row 1.17]
    rect m2 [flip_x $columns 0] [expr {$y - 0.13}] [expr {$vss_x + 0.2}] [expr {$y + 0.13}]
    via_pad $vss_x $y
}
for {set edge 0} {$edge <= $rows + 1} {incr edge 2} {
    set y [expr {$edge * $height}]
    rect m2 $right [expr {$y - 0.13}] [expr {$vdd_x + 0.2}] [expr {$y + 0.13}]
    via_pad $vdd_x $y
}

# ports in the schematic's order
# Each label sits on a piece of metal drawn in this cell, because Magic
# makes a port only of a label on the cell's own paint.
puts "sram_array: labelling ports"
proc port_pad {name layer x0 y0 x1 y1 index} {
    rect $layer $x0 $y0 $x1 $y1
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make $index
}
set index 0
foreach side {0 1} name {bl blb} {
    for {set column 0} {$column < $columns} {incr column} {
        set x [flip_x $column [expr {$side * $p + $m + 0.4}]]
        port_pad $name$column m1 [expr {$x - 0.115}] 0 [expr {$x + 0.115}] 0.4 [incr index]
    }
}
for {set row 0} {$row < $rows} {incr row} {
    set y [flip_y $row 0.24]
    port_pad wl$row m2 0 [expr {$y - 0.13}] 0.4 [expr {$y + 0.13}] [incr index]
}
port_pad dwl m2 0 [expr {$dwl_y - 0.13}] 0.4 [expr {$dwl_y + 0.13}] [incr index]
set x [flip_x $columns [expr {$m + 0.4}]]
port_pad rbl m1 [expr {$x - 0.115}] 0 [expr {$x + 0.115}] 0.4 [incr index]
port_pad vdd m1 [expr {$vdd_x - 0.2}] 0.4 [expr {$vdd_x + 0.2}] 0.8 [incr index]
port_pad vss m1 [expr {$vss_x - 0.2}] 0.4 [expr {$vss_x + 0.2}] 0.8 [incr index]

finish_cell sram_array
puts "sram_array: [format %.2f [expr {$right + 1.1}]] x [format %.2f $top] um"
quit -noprompt
