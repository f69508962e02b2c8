# run from the project root by make layout; coordinates are in um

set out build/layout
file mkdir $out

# column pitch, and the metal 2 tracks shared with the array and the sense
# amplifier: vss on both edges, bl, dout, vdd in the middle, d, blb
set W 4.7
set bl_x 0.81
set dout_x 1.58
set vdd_x [expr {$W / 2}]
set d_x 3.12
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

# li to metal 1 at (x, y), metal 1 widened along y for its enclosure rule
proc mcon {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

# metal 1 to metal 2; magic cuts a via1 tile into 0.15 um squares with a
# 0.055 um border, so the tile is painted at 0.26 um
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.165}] [expr {$y - 0.13}] [expr {$x + 0.165}] [expr {$y + 0.13}]
}

proc via_stack {x y} {
    mcon $x $y
    via1 $x $y
}

# vertical and horizontal wires, centred on the given line
proc vwire {layer x y1 y2 {width 0.14}} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

proc hwire {layer y x1 x2 {width 0.14}} {
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

# a row of transistors on one diffusion: contact columns at xs, gates
# between them; each contact column carries li 0.08 um past its contacts
proc diffusion {type y width xs} {
    set first [lindex $xs 0]
    set last [lindex $xs end]
    rect $type [expr {$first - 0.145}] $y [expr {$last + 0.145}] [expr {$y + $width}]
    set contact [expr {$type eq "ndiff" ? "ndc" : "pdc"}]
    set count [expr {max(1, int(($width - 0.08 + 0.17) / 0.34 + 1e-6))}]
    set bottom [expr {$y + ($width - 0.34 * $count + 0.17) / 2}]
    foreach x $xs {
        for {set k 0} {$k < $count} {incr k} {
            set cy [expr {$bottom + 0.34 * $k}]
            rect $contact [expr {$x - 0.085}] $cy [expr {$x + 0.085}] [expr {$cy + 0.17}]
        }
        rect locali [expr {$x - 0.085}] [expr {$bottom - 0.08}] [expr {$x + 0.085}] \
            [expr {$bottom + 0.34 * $count - 0.09}]
    }
}

proc gate {x y1 y2} {
    vwire poly $x $y1 $y2 0.15
}

# poly contact with its li, centred at (x, y)
proc gate_pad {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.175}] [expr {$x + 0.135}] [expr {$y + 0.175}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

# substrate tap on a cell edge, half in each neighbour as in the array's tap
# rows, joined to the vss track
proc edge_tap {x y} {
    rect psd [expr {$x - 0.45}] [expr {$y - 0.2}] [expr {$x + 0.45}] [expr {$y + 0.2}]
    rect psc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$x - 0.17}] [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
    via_stack $x $y
}

# the kit's sram macros hold a write_driver of their own on magic's search
# path, so the cell is made in memory before it is loaded
cellname create write_driver
load write_driver -silent
box values 0 0 0 0

# weak divider: 43 equal res_high_po units W 0.35 L 0.51, five to a row at
# the pitch of W / 5, so the resistor implant runs on into the next column.
# The string runs from top down column 4, up 3, down 2 to row 2, up 1 (34
# units), then down column 0 through rows 8 to 5 (RTOP ends at tail) and 4
# to 0 (RBOTTOM ends at bottom). The two spare slots, rows 0 and 1 of column
# 2, lie inside the implant, which magic closes over gaps under 0.84 um; at
# a column edge they would leave a gap to the neighbour's implant.
set head 2.16
set body 0.35
set unit [expr {2 * $head + $body}]
set res_y 0.65
set res_pitch [expr {$unit + 0.3}]
set res_top [expr {$res_y + 8 * $res_pitch + $unit}]

proc res_x {column} { return [expr {0.47 + 0.94 * $column}] }
proc res_y {row} {
    global res_y res_pitch
    return [expr {$res_y + $row * $res_pitch}]
}

proc res_unit {column row} {
    global head body
    set x [res_x $column]
    set y [res_y $row]
    foreach y1 [list $y [expr {$y + $head + $body}]] {
        rect xpolycontact [expr {$x - 0.175}] $y1 [expr {$x + 0.175}] [expr {$y1 + $head}]
        rect viali [expr {$x - 0.095}] [expr {$y1 + 0.085}] [expr {$x + 0.095}] [expr {$y1 + $head - 0.09}]
        rect metal1 [expr {$x - 0.125}] [expr {$y1 + 0.025}] [expr {$x + 0.125}] [expr {$y1 + $head - 0.03}]
    }
    rect ppolyres [expr {$x - 0.175}] [expr {$y + $head}] [expr {$x + 0.175}] [expr {$y + $head + $body}]
}

# top head of (column, row - 1) to bottom head of (column, row)
proc res_up {column row} {
    global unit
    set x [res_x $column]
    rect metal1 [expr {$x - 0.125}] [expr {[res_y [expr {$row - 1}]] + $unit - 0.3}] \
        [expr {$x + 0.125}] [expr {[res_y $row] + 0.3}]
}

proc res_across {column1 column2 row end} {
    global unit
    set y [expr {$end eq "top" ? [res_y $row] + $unit - 0.305 : [res_y $row] + 0.025}]
    rect metal1 [expr {[res_x $column1] - 0.125}] $y [expr {[res_x $column2] + 0.125}] [expr {$y + 0.28}]
}

foreach column {0 1 3 4} {
    for {set row 0} {$row < 9} {incr row} {
        res_unit $column $row
        if {$row > 0} { res_up $column $row }
    }
}
for {set row 2} {$row < 9} {incr row} {
    res_unit 2 $row
    if {$row > 2} { res_up 2 $row }
}
res_across 3 4 0 bottom
res_across 2 3 8 top
vwire metal1 [res_x 2] [expr {$res_y + 0.025}] [expr {[res_y 2] + 0.3}] 0.25
res_across 1 2 0 bottom

# column 1 to 0 on li, so the bottom wire can pass over it on metal 1
rect locali [expr {[res_x 0] + 0.175}] [expr {$res_top - 0.4}] [expr {[res_x 1] - 0.175}] [expr {$res_top - 0.03}]

# tail between rows 4 and 5 of column 0, out along the left edge; bottom
# from row 0 up the gap between columns 0 and 1, wide for its divider current
set tail_stub [expr {[res_y 5] - 0.15}]
hwire metal1 $tail_stub 0.06 [res_x 0]
rect metal1 [res_x 0] [expr {[res_y 0] + 0.05}] 1.135 [expr {[res_y 0] + 0.35}]

# runs out of the divider: tail up the left edge, bottom up the gap beside
# column 0, top up the right side to PLEVEL
set tail_x 0.13
set top_x 4.3
vwire metal1 [res_x 4] [expr {$res_top - 0.3}] [expr {$res_top + 0.3}] 0.25
rect metal1 [res_x 4] [expr {$res_top + 0.16}] [expr {$top_x + 0.07}] [expr {$res_top + 0.3}]

# T1: NSTRONG and NENABLE on one diffusion, NWEAK_ENABLE and NWEAK on the
# other, tail in the middle, the two wen gates joined below
set bottom_run_y [expr {$res_top + 0.6}]
set tail_run_y [expr {$res_top + 0.89}]
set vss_strap_y [expr {$res_top + 1.29}]
set strong_y [expr {$res_top + 1.84}]
diffusion ndiff $strong_y 1 {1.25 1.8 2.35}
diffusion ndiff $strong_y 1 {2.95 3.5 4.05}
foreach x {1.525 2.075 3.225 3.775} {
    gate $x [expr {$strong_y - 0.13}] [expr {$strong_y + 1.13}]
}
hwire poly [expr {$strong_y - 0.205}] 2.0 3.3 0.15
vwire poly 2.075 [expr {$strong_y - 0.28}] $strong_y 0.15
vwire poly 3.225 [expr {$strong_y - 0.28}] $strong_y 0.15

# substrate taps on both edges and the vss strap under T1
edge_tap 0 $vss_strap_y
edge_tap $W $vss_strap_y
hwire locali $vss_strap_y 0 $W 0.17
foreach x {1.25 4.05} {
    vwire locali $x $vss_strap_y [expr {$strong_y + 0.2}] 0.17
}

# tail and bottom from the divider onto T1
vwire metal1 $tail_x $tail_stub [expr {$tail_run_y + 0.07}]
hwire metal1 $tail_run_y [expr {$tail_x - 0.07}] [expr {$vdd_x + 0.07}]
vwire metal1 $vdd_x $tail_run_y [expr {$strong_y + 0.5}]
mcon $vdd_x [expr {$strong_y + 0.5}]
rect metal1 0.745 [expr {[res_y 0] + 0.05}] 1.135 [expr {$bottom_run_y + 0.07}]
hwire metal1 $bottom_run_y 0.745 3.02
vwire metal1 2.95 $bottom_run_y [expr {$strong_y + 0.5}]
mcon 2.95 [expr {$strong_y + 0.5}]

# T1's pads: weak_n and wen on one line, weak above
set pad1_y [expr {$strong_y + 1.45}]
set pad2_y [expr {$strong_y + 2.05}]
vwire poly 1.525 [expr {$strong_y + 1}] [expr {$pad1_y}] 0.15
gate_pad 1.6 $pad1_y
vwire poly 3.225 [expr {$strong_y + 1}] [expr {$pad1_y}] 0.15
gate_pad 3.1 $pad1_y
vwire poly 3.775 [expr {$strong_y + 1}] [expr {$pad2_y}] 0.15
gate_pad 3.5 $pad2_y
hwire poly $pad2_y 3.5 3.85 0.35

# the gates of the weak path beside PLEVEL: NINV_WEAK, NNAND_WEAK and
# NNAND_WEN on one diffusion, their PMOS and PLEVEL (W 1) above it
set nand_y [expr {$strong_y + 2.81}]
set nand_rail_y [expr {$nand_y - 0.26}]
diffusion ndiff $nand_y 0.42 {2.1 2.6 3.1 3.6}
hwire locali $nand_rail_y 2.515 $W 0.17
vwire locali 2.6 $nand_rail_y [expr {$nand_y + 0.2}] 0.17
edge_tap $W $nand_rail_y

set level_y [expr {$nand_y + 1.1}]
diffusion pdiff $level_y 0.42 {2.1 2.6 3.1 3.6 4.1}

# PLEVEL's W 1 rises beside PNAND_WEN's gate end, so its vdd contact there
# sits 0.025 um further out
rect pdiff 3.5 [expr {$level_y + 0.42}] 4.245 [expr {$level_y + 1}]
rect pdc 3.54 [expr {$level_y + 0.535}] 3.71 [expr {$level_y + 0.705}]
rect pdc 4.015 [expr {$level_y + 0.535}] 4.185 [expr {$level_y + 0.705}]
rect locali 3.515 [expr {$level_y + 0.045}] 3.71 [expr {$level_y + 0.785}]
rect locali 4.015 [expr {$level_y + 0.045}] 4.185 [expr {$level_y + 0.785}]
foreach x {2.35 2.85 3.35} {
    gate $x [expr {$nand_y - 0.13}] [expr {$level_y + 0.55}]
}
gate 3.85 [expr {$level_y - 0.5}] [expr {$level_y + 1.13}]
rect nwell 1.1 [expr {$level_y - 0.25}] 4.45 [expr {$level_y + 1.75}]

# weak_n on li from both drains down to T1's pad
vwire locali 2.1 [expr {$nand_y + 0.2}] [expr {$level_y + 0.2}] 0.17
set weak_n_y [expr {$pad1_y + 0.38}]
vwire locali 1.6 $pad1_y $weak_n_y 0.17
hwire locali $weak_n_y 1.515 2.185 0.17
vwire locali 2.1 $weak_n_y [expr {$nand_y + 0.2}] 0.17

# test_n on li between the NAND's drains and PLEVEL's pad
set test_y [expr {$nand_y + 0.7}]
gate_pad 3.85 $test_y
vwire locali 3.1 $test_y [expr {$level_y + 0.2}] 0.17
vwire locali 3.6 [expr {$nand_y + 0.2}] $test_y 0.17
hwire locali $test_y 3.015 3.935 0.17
rect locali 3.515 [expr {$test_y - 0.165}] 3.935 [expr {$test_y + 0.085}]

# vdd rail over the PMOS, with a well tap, and top onto PLEVEL's drain
set level_rail_y [expr {$level_y + 1.26}]
hwire locali $level_rail_y 1.3 3.685 0.17
foreach x {2.6 3.6} {
    vwire locali $x [expr {$level_y + 0.2}] $level_rail_y 0.17
}
rect nsd 1.28 [expr {$level_rail_y - 0.2}] 1.72 [expr {$level_rail_y + 0.2}]
rect nsc 1.415 [expr {$level_rail_y - 0.085}] 1.585 [expr {$level_rail_y + 0.085}]
via_stack $vdd_x $level_rail_y
vwire metal1 $top_x [expr {$res_top + 0.16}] [expr {$level_y + 0.6}]
mcon 4.1 [expr {$level_y + 0.5}]
hwire metal1 [expr {$level_y + 0.5}] 4.1 [expr {$top_x + 0.07}] 0.29

# the two weak gates joined above the PMOS
hwire poly [expr {$level_y + 0.625}] 2.275 2.925 0.15
vwire poly 2.6 [expr {$level_y + 0.55}] [expr {$level_rail_y + 0.6}] 0.15
# tail up from T1, stepped left past the vdd via
set tail_step_y [expr {$pad2_y + 0.2}]
vwire metal1 $vdd_x [expr {$strong_y + 0.5}] [expr {$tail_step_y + 0.07}]
hwire metal1 $tail_step_y 1.63 [expr {$vdd_x + 0.07}]

# control lines: weak below wen, both across the whole width on metal 1
set weak_y [expr {$level_rail_y + 0.81}]
set wen_y [expr {$weak_y + 0.5}]
hwire metal1 $weak_y 0 $W 0.2
hwire metal1 $wen_y 0 $W 0.2

# weak: the NAND's and inverter's gates on a pad under the line, T1's
# from its pad straight up
vwire poly 2.6 [expr {$level_rail_y + 0.6}] $weak_y 0.15
gate_pad 2.6 $weak_y
mcon 2.6 $weak_y
mcon 3.5 $pad2_y
vwire metal1 3.5 $pad2_y $weak_y

# wen: NNAND_WEN's gate on up under the weak line to a pad under wen; T1's
# pad up on metal 1, then on li under the weak line
gate 3.35 [expr {$level_y + 0.55}] $wen_y
gate_pad 3.35 $wen_y
mcon 3.1 $pad1_y
set wen_step_y [expr {$level_rail_y + 0.36}]
vwire metal1 3.1 $pad1_y $wen_step_y
mcon 3.1 $wen_step_y
vwire locali 3.1 $wen_step_y $wen_y 0.17
rect locali 3.015 [expr {$wen_y - 0.165}] 3.435 [expr {$wen_y + 0.165}]
mcon 3.35 $wen_y

# tail up past the lines on li, wide for the cell current
set tail_x 1.7
vwire metal1 $tail_x $tail_step_y $wen_step_y
mcon $tail_x $wen_step_y
set tail_over_y [expr {$wen_y + 0.45}]
vwire locali $tail_x $wen_step_y $tail_over_y 0.3
mcon $tail_x $tail_over_y

# T2: the data devices, bl and blb on li out to their tracks
set data_y [expr {$wen_y + 0.95}]
diffusion ndiff $data_y 1 {1.85 2.35 2.85}
foreach x {2.1 2.6} {
    gate $x [expr {$data_y - 0.13}] [expr {$data_y + 1.45}]
}
set data_mid [expr {$data_y + 0.5}]
set tail_jog_y [expr {$tail_over_y + 0.15}]
vwire metal1 $tail_x $tail_over_y [expr {$tail_jog_y + 0.07}]
hwire metal1 $tail_jog_y [expr {$tail_x - 0.07}] [expr {$vdd_x + 0.07}]
vwire metal1 $vdd_x $tail_jog_y $data_mid
mcon $vdd_x $data_mid
hwire locali $data_mid $bl_x 1.85 0.17
hwire locali $data_mid 2.85 $blb_x 0.17
via_stack $bl_x $data_mid
via_stack $blb_x $data_mid
set data_pad_y [expr {$data_y + 1.45}]
gate_pad 2.1 $data_pad_y
gate_pad 2.6 $data_pad_y

# wen up the right side to the inverter at the top
set wen_x 4.3

# the NORs: NNOR_BL_WEN, NNOR_BL_D, NNOR_BLB_D and NNOR_BLB_WEN, each
# output on li down to its data gate, vss on metal 1 to the left edge
set nor_y [expr {$data_y + 2.0}]
diffusion ndiff $nor_y 0.42 {1.35 1.85 2.35 2.85 3.35}
set nor_mid [expr {$nor_y + 0.21}]
foreach x {1.85 2.85} {
    vwire locali $x $data_pad_y [expr {$nor_y + 0.2}] 0.17
}
hwire locali $data_pad_y 1.765 2.185 0.33
hwire locali $data_pad_y 2.515 2.935 0.33
foreach x {1.35 2.35 3.35} {
    mcon $x $nor_mid
}
hwire metal1 $nor_mid 0 3.465 0.29
edge_tap 0 $nor_mid

# their PMOS, hvt, with a well tap under the vdd contact
set nor_p_y [expr {$nor_y + 1.65}]
diffusion pdiff $nor_p_y 0.42 {1.35 1.85 2.35 2.85 3.35}
foreach x {1.6 2.1 2.6 3.1} {
    rect pfethvt [expr {$x - 0.075}] $nor_p_y [expr {$x + 0.075}] [expr {$nor_p_y + 0.42}]
}
set nor_tap_y [expr {$nor_y + 1.14}]
rect nsd 0.68 [expr {$nor_tap_y - 0.2}] 1.12 [expr {$nor_tap_y + 0.2}]
rect nsc 0.815 [expr {$nor_tap_y - 0.085}] 0.985 [expr {$nor_tap_y + 0.085}]
rect locali 0.73 [expr {$nor_tap_y - 0.085}] 1.07 [expr {$nor_tap_y + 0.085}]
mcon 0.9 $nor_tap_y
via_stack $vdd_x [expr {$nor_p_y + 0.21}]
vwire metal1 $vdd_x $nor_tap_y [expr {$nor_p_y + 0.21}]
hwire metal1 $nor_tap_y 0.9 [expr {$vdd_x + 0.07}]

# gbl and gblb from the PMOS drains down to the NMOS drains
set nor_link_y [expr {$nor_y + 0.75}]
vwire locali 1.35 $nor_link_y [expr {$nor_p_y + 0.2}] 0.17
vwire locali 3.35 $nor_link_y [expr {$nor_p_y + 0.2}] 0.17
hwire locali $nor_link_y 1.265 1.935 0.17
hwire locali $nor_link_y 2.765 3.435 0.17
foreach x {1.85 2.85} {
    vwire locali $x [expr {$nor_y + 0.2}] $nor_link_y 0.17
}

# gates: d and dn pads over the PMOS, wen_n through to the hold devices
foreach x {2.1 2.6} {
    gate $x [expr {$nor_y - 0.13}] [expr {$nor_p_y + 0.55}]
}
set d_pad_y [expr {$nor_p_y + 0.9}]
set dn_pad_y [expr {$d_pad_y + 0.5}]
vwire poly 2.1 [expr {$nor_p_y + 0.42}] $d_pad_y 0.15
gate_pad 2.1 $d_pad_y
vwire poly 2.6 [expr {$nor_p_y + 0.42}] $dn_pad_y 0.15
gate_pad 2.6 $dn_pad_y
mcon 2.1 $d_pad_y
hwire metal1 $d_pad_y 2.1 $d_x
via1 $d_x $d_pad_y
mcon 2.6 $dn_pad_y

# T4: the bitline hold, W 2
set hold_y [expr {$dn_pad_y + 1.05}]
diffusion pdiff $hold_y 2 {1.35 1.85 2.35 2.85 3.35}
set hold_mid [expr {$hold_y + 1}]
hwire locali $hold_mid $bl_x 1.35 0.17
hwire locali $hold_mid 3.35 $blb_x 0.17
via_stack $bl_x $hold_mid
via_stack $blb_x $hold_mid
via_stack $vdd_x $hold_mid
set hold_pad_y [expr {$dn_pad_y + 0.6}]
foreach x {2.1 2.6} {
    gate $x $hold_pad_y [expr {$hold_y + 2.13}]
    gate_pad $x $hold_pad_y
}
vwire locali 1.35 [expr {$nor_p_y + 0.2}] $hold_pad_y 0.17
hwire locali $hold_pad_y 1.265 2.1 0.17
vwire locali 3.35 [expr {$nor_p_y + 0.2}] $hold_pad_y 0.17
hwire locali $hold_pad_y 2.6 3.435 0.17

# wen_n gates from the NORs through the hold devices, joined above them
set wen_n_bar_y [expr {$hold_y + 2.55}]
foreach x {1.6 3.1} {
    gate $x [expr {$nor_y - 0.13}] [expr {$wen_n_bar_y + 0.075}]
}
hwire poly $wen_n_bar_y 1.525 3.175 0.15

# the inverters of d and wen, hvt, at the top
set inv_p_y [expr {$wen_n_bar_y + 0.55}]
set inv_y [expr {$inv_p_y + 1.0}]
diffusion pdiff $inv_p_y 0.42 {1.85 2.35 2.85}
diffusion ndiff $inv_y 0.42 {1.85 2.35 2.85}
foreach x {2.1 2.6} {
    rect pfethvt [expr {$x - 0.075}] $inv_p_y [expr {$x + 0.075}] [expr {$inv_p_y + 0.42}]
    gate $x [expr {$inv_p_y - 0.13}] [expr {$inv_y + 0.55}]
}
foreach x {1.85 2.85} {
    vwire locali $x [expr {$inv_p_y + 0.2}] [expr {$inv_y + 0.2}] 0.17
}
via_stack $vdd_x [expr {$inv_p_y + 0.21}]
rect nwell 0.5 [expr {$nor_y + 0.76}] 3.8 [expr {$inv_p_y + 0.6}]

# wen_n onto the bar, dn down to its pad
gate_pad $vdd_x $wen_n_bar_y
vwire locali 2.85 $wen_n_bar_y [expr {$inv_p_y + 0.2}] 0.17
hwire locali $wen_n_bar_y $vdd_x 2.935 0.17
mcon 1.85 [expr {$inv_p_y + 0.21}]
vwire metal1 1.85 $dn_pad_y [expr {$inv_p_y + 0.21}]
hwire metal1 $dn_pad_y 1.78 2.6

# vss of the inverters on metal 1 to the left edge
set inv_mid [expr {$inv_y + 0.21}]
mcon $vdd_x $inv_mid
hwire metal1 $inv_mid 0 $vdd_x 0.29
edge_tap 0 $inv_mid

# wen and d onto the inverters' pads above them
set wen_pad_y [expr {$inv_y + 0.85}]
set d_top_y [expr {$wen_pad_y + 0.5}]
vwire poly 2.6 [expr {$inv_y + 0.42}] $wen_pad_y 0.15
gate_pad 2.6 $wen_pad_y
mcon 2.6 $wen_pad_y
vwire metal1 $wen_x $wen_y $wen_pad_y
hwire metal1 $wen_pad_y 2.6 [expr {$wen_x + 0.07}]
vwire poly 2.1 [expr {$inv_y + 0.42}] $d_top_y 0.15
gate_pad 2.1 $d_top_y
mcon 2.1 $d_top_y
hwire metal1 $d_top_y 2.1 $d_x
via1 $d_x $d_top_y

set H [expr {$d_top_y + 0.85}]
puts "cell height $H"


# metal 2 tracks edge to edge, but bl and blb only down to their lowest
# devices, since below them the tracks would only load the bitlines; d from
# the bottom edge to its last via. The column block draws the dout track
# through the cell, which would float in the cell alone
foreach x [list 0 $vdd_x $W] {
    vwire metal2 $x 0 $H 0.26
}
set bitline_end [expr {min($data_mid, $hold_mid) - 0.165}]
foreach x [list $bl_x $blb_x] {
    vwire metal2 $x $bitline_end $H 0.26
}
vwire metal2 $d_x 0 [expr {$d_top_y + 0.2}] 0.26

# ports, on metal drawn in the top cell itself
proc port_label {name layer x y} {
    rect $layer [expr {$x - 0.07}] [expr {$y - 0.07}] [expr {$x + 0.07}] [expr {$y + 0.07}]
    label $name c $layer
}
set label_y [expr {$H - 0.3}]
port_label bl metal2 $bl_x $label_y
port_label blb metal2 $blb_x $label_y
port_label vdd metal2 $vdd_x $label_y
port_label vss metal2 0 $label_y
port_label d metal2 $d_x 0.3
port_label wen metal1 0.3 $wen_y
port_label weak metal1 0.3 $weak_y

select top cell
property FIXED_BBOX "0 0 [grid $W] [grid $H]"
gds write $out/write_driver.gds
puts "wrote $out/write_driver.gds"
quit -noprompt
