# run from the project root by make layout; coordinates are in um

set out build/layout
file mkdir $out

set rows 16
set columns 16

# column pitch, row pitch, tap row and precharge heights
set W 4.7
set H 1.7
set tap_height 1.6
set pre_height 2.9

# metal 2 tracks: vss on the column edges, bl, vdd in the middle, blb
set bl_x 0.81
set vdd_x [expr {$W / 2}]
set blb_x [expr {$W - $bl_x}]

# box values works in grid units and prints nothing, unlike box
snap internal
set grid [expr {round(1.0 / [cif scale out])}]

proc grid {value} {
    global grid
    return [expr {round($value * $grid)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# the 180 degree turn about the cell centre, which maps the bl half of the
# bitcell onto the blb half
proc turned {layer x1 y1 x2 y2} {
    global W H
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {$W - $x2}] [expr {$H - $y2}] [expr {$W - $x1}] [expr {$H - $y1}]
}

# mcon and via1 from li at (x, y) up to metal 2, metal 1 widened along x for
# its enclosure rules
proc via_stack {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.165}] [expr {$y - 0.13}] [expr {$x + 0.165}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc new_cell {name width height {bottom 0}} {
    load $name -silent
    box values 0 0 0 0
    property FIXED_BBOX "0 [grid $bottom] [grid $width] [grid [expr {$bottom + $height}]]"
}

proc tracks {y1 y2} {
    global W bl_x vdd_x blb_x
    foreach x [list 0 $bl_x $vdd_x $blb_x $W] {
        rect metal2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    }
}

# bitcell, the bl half; its contacts on the row edges overlap the mirrored
# neighbour row exactly
new_cell pg_bitcell $W $H

# left pull-down and access device: vss, PDL, q, PGL, bl
turned ndiff 0.6 -0.145 1.02 [expr {$H + 0.145}]
turned poly 0.47 0.15 1.55 0.30
turned poly 0.12 0.775 1.15 0.925
turned poly 0.12 0.715 0.45 0.985
turned pc 0.2 0.765 0.37 0.935
turned locali 0.115 0.765 0.455 0.935
turned viali 0.2 0.765 0.37 0.935
turned ndc 0.725 -0.085 0.895 0.085
turned ndc 0.725 0.36 0.895 0.53
turned ndc 0.725 [expr {$H - 0.085}] 0.895 [expr {$H + 0.085}]

# left pull-up: vdd, PUL (hvt, L 0.8), q
turned pdiff 1.54 -0.145 1.96 1.22
turned poly 1.41 0.15 2.09 0.95
turned pfethvt 1.54 0.15 1.96 0.95
turned pdc 1.665 -0.085 1.835 0.085
turned pdc 1.665 1.01 1.835 1.18

# gate of the right inverter, reached from the gap between the pull-ups
turned poly 2.09 1.18 2.7 1.45
turned pc 2.2 1.23 2.37 1.40

# q on li: PDL and PGL drain, PUL drain, right gate
turned locali 0.645 0.36 1.835 0.53
turned locali 1.665 0.36 1.835 1.18
turned locali 1.665 1.01 2.45 1.40

# vss and bl contacts, vdd contact carried to the middle track
turned locali 0.64 -0.085 0.98 0.085
turned locali 0.64 [expr {$H - 0.085}] 0.98 [expr {$H + 0.085}]
turned locali 1.585 -0.085 [expr {$vdd_x + 0.085}] 0.085
turned viali 0.725 -0.085 0.895 0.085
turned metal1 -0.16 -0.13 0.975 0.13
turned via1 -0.13 -0.13 0.13 0.13
via_stack $bl_x $H
via_stack $blb_x 0
via_stack $vdd_x 0
via_stack $vdd_x $H

# word line strap and nwell
rect metal1 0 [expr {$H / 2 - 0.15}] $W [expr {$H / 2 + 0.15}]
rect nwell 1.36 -0.33 [expr {$W - 1.36}] [expr {$H + 0.33}]
tracks -0.16 [expr {$H + 0.16}]

# tap row: substrate tap under each vss track, well tap under the vdd track,
# and metal 1 straps that join the tracks of all columns
new_cell pg_tap $W $tap_height
foreach x [list 0 $W] {
    rect psd [expr {$x - 0.45}] 0.7 [expr {$x + 0.45}] 1.1
    rect psc [expr {$x - 0.085}] 0.815 [expr {$x + 0.085}] 0.985
    rect locali [expr {$x - 0.17}] 0.815 [expr {$x + 0.17}] 0.985
    rect viali [expr {$x - 0.085}] 0.815 [expr {$x + 0.085}] 0.985
    rect via1 [expr {$x - 0.13}] 0.77 [expr {$x + 0.13}] 1.03
}
rect metal1 -0.16 0.75 [expr {$W + 0.16}] 1.05
rect nwell 1.36 0 [expr {$W - 1.36}] [expr {$tap_height + 0.33}]
rect nsd [expr {$vdd_x - 0.25}] 0.3 [expr {$vdd_x + 0.25}] 0.58
rect nsc [expr {$vdd_x - 0.085}] 0.355 [expr {$vdd_x + 0.085}] 0.525
rect locali [expr {$vdd_x - 0.17}] 0.355 [expr {$vdd_x + 0.17}] 0.525
rect viali [expr {$vdd_x - 0.085}] 0.355 [expr {$vdd_x + 0.085}] 0.525
rect via1 [expr {$vdd_x - 0.13}] 0.31 [expr {$vdd_x + 0.13}] 0.57
rect metal1 -0.16 0.3 [expr {$W + 0.16}] 0.58
tracks 0 $tap_height

# precharge: PPRE_BL and PPRE_BLB on one diffusion about the vdd contact,
# PEQUALIZE on a second one, all gates on one poly to the pre_n strap
new_cell pg_precharge $W $pre_height
rect nwell 0 0 $W $pre_height
rect pdiff [expr {$bl_x - 0.145}] 0.5 [expr {$blb_x + 0.145}] 1.34
rect pdiff [expr {$bl_x - 0.145}] 1.75 [expr {$blb_x + 0.145}] 2.17
foreach x [list $bl_x $vdd_x $blb_x] {
    rect pdc [expr {$x - 0.085}] 0.58 [expr {$x + 0.085}] 0.75
    rect pdc [expr {$x - 0.085}] 1.09 [expr {$x + 0.085}] 1.26
    rect locali [expr {$x - 0.085}] 0.50 [expr {$x + 0.085}] 1.34
    via_stack $x 0.92
}
foreach x [list $bl_x $blb_x] {
    rect pdc [expr {$x - 0.085}] 1.875 [expr {$x + 0.085}] 2.045
    rect locali [expr {$x - 0.17}] 1.875 [expr {$x + 0.17}] 2.045
    via_stack $x 1.96
}
rect poly 1.48 0.37 1.63 1.62
rect poly [expr {$W - 1.63}] 0.37 [expr {$W - 1.48}] 1.62
rect poly 1.48 1.47 [expr {$W - 1.48}] 1.62
rect poly [expr {$vdd_x - 0.075}] 1.47 [expr {$vdd_x + 0.075}] 2.64
rect poly [expr {$vdd_x - 0.165}] 2.37 [expr {$vdd_x + 0.165}] 2.64
rect pc [expr {$vdd_x - 0.085}] 2.42 [expr {$vdd_x + 0.085}] 2.59
rect locali [expr {$vdd_x - 0.17}] 2.42 [expr {$vdd_x + 0.17}] 2.59
rect viali [expr {$vdd_x - 0.085}] 2.42 [expr {$vdd_x + 0.085}] 2.59
rect metal1 0 2.36 $W 2.65
foreach x [list $bl_x $blb_x] {
    rect metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] 2.13
}
rect metal2 [expr {$vdd_x - 0.13}] 0 [expr {$vdd_x + 0.13}] 1.1

# array: row r is mirrored when odd, so rows share their edge contacts; the
# outline starts at the bottom tap row's lower edge, which the column abuts
new_cell sram_array [expr {$columns * $W}] [expr {$rows * $H + 2 * $tap_height + $pre_height}] [expr {-$tap_height}]

proc place {cell x y {orientation ""}} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    if {$orientation eq ""} { getcell $cell } else { getcell $cell $orientation }
}

set top_tap [expr {$rows * $H}]
for {set c 0} {$c < $columns} {incr c} {
    set x [expr {$c * $W}]
    place pg_tap $x [expr {-$tap_height}]
    for {set r 0} {$r < $rows} {incr r} {
        place pg_bitcell $x [expr {$r * $H}] [expr {$r % 2 ? "v" : ""}]
    }
    place pg_tap $x $top_tap v
    place pg_precharge $x [expr {$top_tap + $tap_height}]
}

# ports, on metal drawn in the top cell itself
proc port_label {name layer x y} {
    rect $layer [expr {$x - 0.07}] [expr {$y - 0.07}] [expr {$x + 0.07}] [expr {$y + 0.07}]
    label $name c $layer
}
for {set c 0} {$c < $columns} {incr c} {
    port_label bl$c metal2 [expr {$c * $W + $bl_x}] [expr {-$tap_height + 0.1}]
    port_label blb$c metal2 [expr {$c * $W + $blb_x}] [expr {-$tap_height + 0.1}]
}
for {set r 0} {$r < $rows} {incr r} {
    port_label wl$r metal1 0.3 [expr {$r * $H + $H / 2}]
}
port_label pre_n metal1 $vdd_x [expr {$top_tap + $tap_height + 2.505}]
port_label vdd metal2 $vdd_x [expr {-$tap_height + 0.1}]
port_label vss metal2 0 [expr {-$tap_height + 0.1}]

select top cell
gds write $out/sram_array.gds
puts "wrote $out/sram_array.gds"
quit -noprompt
