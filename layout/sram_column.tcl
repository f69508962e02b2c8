# run from the project root by make layout, once the array, the sense
# amplifier and the write driver are built; coordinates are in um

set out build/layout
set columns 16
set W 4.7

snap internal
set grid [expr {round(1.0 / [cif scale out])}]

proc grid {value} {
    global grid
    return [expr {round($value * $grid)}]
}

# the kit's SRAM macro library has cells named sense_amp and write_driver
path search [join [lsearch -all -inline -not [path search] *sram_macros*]]

foreach cell {sram_array sense_amp write_driver} {
    gds read $out/$cell.gds
}

# outline of a block as drawn, in grid units
proc outline {cell} {
    load $cell
    return [property FIXED_BBOX]
}

proc height {cell} {
    lassign [outline $cell] x1 y1 x2 y2
    return [expr {$y2 - $y1}]
}

# centre of a block's port label, in grid units of the block
proc label_of {cell name} {
    load $cell
    select top cell
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    if {$x2 eq ""} {
        error "$cell has no label $name"
    }
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

# a block placed with its outline's lower left corner at (x, y), in grid units
proc place {cell x y} {
    box values $x $y $x $y
    getcell $cell
}

# stack from the bottom: write drivers, sense amplifiers, array
set driver_top [height write_driver]
set amplifier_top [expr {$driver_top + [height sense_amp]}]
set top [expr {$amplifier_top + [height sram_array]}]
lassign [outline sram_array] array_x1 array_y1 array_x2 array_y2
if {$array_x2 - $array_x1 != [grid [expr {$columns * $W}]]} {
    error "the array is not $columns columns of $W um"
}

set ports {}
foreach {cell name} {write_driver d write_driver wen write_driver weak write_driver vdd write_driver vss
                     sense_amp sae sense_amp dout} {
    dict set ports $cell $name [label_of $cell $name]
}
for {set r 0} {$r < 16} {incr r} {
    dict set ports sram_array wl$r [label_of sram_array wl$r]
}
dict set ports sram_array pre_n [label_of sram_array pre_n]

load sram_column -silent
property FIXED_BBOX "0 0 [grid [expr {$columns * $W}]] $top"
for {set c 0} {$c < $columns} {incr c} {
    set x [grid [expr {$c * $W}]]
    place write_driver $x 0
    place sense_amp $x $driver_top
}
place sram_array 0 $amplifier_top

# dout of each sense amplifier down through its write driver to the bottom
# edge, on the track that the driver leaves free
lassign [dict get $ports sense_amp dout] dout_x dout_y
for {set c 0} {$c < $columns} {incr c} {
    set x [expr {[grid [expr {$c * $W}]] + $dout_x}]
    box values [expr {$x - [grid 0.13]}] 0 [expr {$x + [grid 0.13]}] [expr {$driver_top + $dout_y}]
    paint metal2
}

# ports, on metal drawn in the top cell over the blocks' own labels
proc port_label {name layer x y} {
    box values [expr {$x - 14}] [expr {$y - 14}] [expr {$x + 14}] [expr {$y + 14}]
    paint $layer
    label $name c $layer
}

proc port_from {cell port name layer dx dy} {
    global ports
    lassign [dict get $ports $cell $port] x y
    port_label $name $layer [expr {$x + $dx}] [expr {$y + $dy}]
}

set array_dy [expr {$amplifier_top - $array_y1}]
for {set c 0} {$c < $columns} {incr c} {
    set x [grid [expr {$c * $W}]]
    port_from write_driver d d$c metal2 $x 0
    port_from sense_amp dout dout$c metal2 $x [expr {-$dout_y + [grid 0.2]}]
}
for {set r 0} {$r < 16} {incr r} {
    port_from sram_array wl$r wl$r metal1 0 $array_dy
}
port_from sram_array pre_n pre_n metal1 0 $array_dy
port_from sense_amp sae sae metal1 0 $driver_top
port_from write_driver wen wen metal1 0 0
port_from write_driver weak weak metal1 0 0
port_from write_driver vdd vdd metal2 0 0
port_from write_driver vss vss metal2 0 0

puts "sram_column: [expr {$columns * $W}] x [format %.2f [expr {$top / double($grid)}]] um"
select top cell
gds write $out/sram_column.gds
puts "wrote $out/sram_column.gds"
quit -noprompt
