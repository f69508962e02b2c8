# run from the project root by make layout; coordinates are in um

set out build/layout
file mkdir $out

# one column wide; the top edge abuts the array's bottom tap row
set W 4.7
set axis [expr {$W / 2}]

# metal 2 tracks of the column interface
set bl_x 0.81
set dout_x 1.58
set vdd_x $axis
set blb_x [expr {$W - $bl_x}]

# sae comes down to the reset devices on metal 2 between the vss and bitline tracks
set sae_x 0.405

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

# a shape and its mirror image about the column's axis
proc both {layer x1 y1 x2 y2} {
    global W
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {$W - $x2}] $y1 [expr {$W - $x1}] $y2
}

proc mirrored {x} {
    global W
    return [expr {$W - $x}]
}

# contacts of 0.17 at a 0.34 pitch, as many as fit between lo and hi with 0.06 to spare
proc spread {lo hi} {
    set count [expr {int(floor(($hi - $lo - 0.12 + 0.17) / 0.34 + 1e-6))}]
    set span [expr {$count * 0.34 - 0.17}]
    set first [expr {($lo + $hi) / 2 - $span / 2}]
    set places {}
    for {set i 0} {$i < $count} {incr i} {
        lappend places [expr {$first + $i * 0.34}]
    }
    return $places
}

# a column of diffusion contacts centred at x across a device of y1 to y2, li over it
proc contact_column {type x y1 y2} {
    set places [spread $y1 $y2]
    foreach y $places {
        rect $type [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + 0.17}]
    }
    rect locali [expr {$x - 0.085}] [expr {[lindex $places 0] - 0.08}] \
        [expr {$x + 0.085}] [expr {[lindex $places end] + 0.25}]
}

# a row of diffusion contacts centred at y across x1 to x2, li over it
proc contact_row {type y x1 x2} {
    set places [spread $x1 $x2]
    foreach x $places {
        rect $type $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
    }
    rect locali [expr {[lindex $places 0] - 0.08}] [expr {$y - 0.085}] \
        [expr {[lindex $places end] + 0.25}] [expr {$y + 0.085}]
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# poly contact with its li pad, long in y
proc poly_contact {x y} {
    square pc $x $y 0.085
    rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

# poly contact with its li pad, long in x
proc poly_contact_wide {x y} {
    square pc $x $y 0.085
    rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
}

# li to metal 1
proc mcon {x y} {
    square viali $x $y 0.085
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# metal 1 to metal 2
proc via {x y} {
    square via1 $x $y 0.13
    rect metal1 [expr {$x - 0.165}] [expr {$y - 0.13}] [expr {$x + 0.165}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.165}] [expr {$x + 0.13}] [expr {$y + 0.165}]
}

# horizontal metal 1 between two contact centres
proc wire_across {y x1 x2} {
    rect metal1 [expr {min($x1, $x2) - 0.145}] [expr {$y - 0.115}] [expr {max($x1, $x2) + 0.145}] [expr {$y + 0.115}]
}


# the kit's SRAM macros hold a cell of the same name, which load would open
path search [join [lsearch -all -inline -not [path search] *sram_macros*]]
load sense_amp -silent
box values 0 0 0 0

# rows from the bottom: output inverter nfet (A), latch nfets (B), latch
# pfets (C), output inverter pfet (D), reset devices (E), cross-coupled
# pfets (F), cross-coupled nfets (G), input pair (H), tail (I)
set nout_y 0.70
set latch_n_y [expr {$nout_y + 1.0}]
set latch_n_top [expr {$latch_n_y + 0.42}]
set sl_y [expr {$latch_n_top + 0.55}]
set latch_p_y [expr {$latch_n_top + 0.90}]
set latch_p_top [expr {$latch_p_y + 1.68}]
set qb_y [expr {$latch_p_top + 0.55}]
set q_y [expr {$qb_y + 0.37}]
set pout_y [expr {$q_y + 0.32}]
set pout_top [expr {$pout_y + 0.73}]
set xl_y [expr {$pout_top + 0.24}]
set reset_gate_y [expr {$xl_y + 0.40}]
set reset_y [expr {$reset_gate_y + 0.32}]
set reset_top [expr {$reset_y + 1.0}]
set pcross_y [expr {$reset_top + 0.85}]
set pcross_top [expr {$pcross_y + 2.0}]
set ncross_y [expr {$pcross_top + 1.0}]
set ncross_top [expr {$ncross_y + 2.0}]
set input_y [expr {$ncross_top + 0.86}]
set input_top [expr {$input_y + 1.0}]
set tail_y [expr {$input_top + 0.65}]
set tail_top [expr {$tail_y + 0.73}]
set rail_y [expr {$tail_y + 0.585}]
set sae_y [expr {$rail_y + 0.40}]
set H [expr {$sae_y + 0.235}]

property FIXED_BBOX "0 0 [grid $W] [grid $H]"

# wells: one n well over the pfets, across the whole column
rect nwell 0 [expr {$latch_n_top + 0.6}] $W [expr {$pcross_top + 0.4}]

# columns of the reset and cross-coupled rows, left half
# outer contact, dummy or first gate, contact, second gate, inner contact
# the outer diffusion edge keeps the implants 0.38 from the next column's
set outer_x 0.32
set outer_contact [expr {$outer_x + 0.145}]
set outer_gate [expr {$outer_x + 0.29}]
set middle_contact [expr {$outer_x + 0.935}]
set inner_gate [expr {$outer_x + 1.08}]
set inner_contact [expr {$outer_x + 1.725}]
set inner_x [expr {$outer_x + 1.87}]

# E: RDL and RXL on sae, dl outside and xl inside
both pdiff $outer_x $reset_y $inner_x $reset_top
both poly $outer_gate [expr {$reset_y - 0.13}] [expr {$outer_gate + 0.5}] [expr {$reset_top + 0.13}]
both poly $inner_gate [expr {$reset_y - 0.13}] [expr {$inner_gate + 0.5}] [expr {$reset_top + 0.13}]
foreach x [list $outer_contact $middle_contact $inner_contact] {
    contact_column pdc $x $reset_y $reset_top
    contact_column pdc [mirrored $x] $reset_y $reset_top
}

# F: PXL with its dummy, vdd outside, xl inside
both pdiff $outer_x $pcross_y $inner_x $pcross_top
both poly $outer_gate [expr {$pcross_y - 0.13}] [expr {$outer_gate + 0.5}] [expr {$pcross_top + 0.13}]
both poly $inner_gate [expr {$pcross_y - 0.13}] [expr {$inner_gate + 0.5}] [expr {$pcross_top + 0.13}]
foreach x [list $outer_contact $middle_contact $inner_contact] {
    contact_column pdc $x $pcross_y $pcross_top
    contact_column pdc [mirrored $x] $pcross_y $pcross_top
}

# G: NXL, dl outside, xl inside; its gate is PXL's poly. The dummies of G
# and H are poly beside the diffusion's outer end, on vss: a dummy device
# shorted to dl extracts with the area of its outer region on one side and
# half its inner one on the other
set ncross_dummy [expr {$middle_contact - 0.72}]
both ndiff [expr {$middle_contact - 0.145}] $ncross_y $inner_x $ncross_top
both poly $ncross_dummy [expr {$ncross_y - 0.13}] [expr {$ncross_dummy + 0.5}] [expr {$ncross_top + 0.13}]
both poly $inner_gate $pcross_top [expr {$inner_gate + 0.5}] [expr {$ncross_top + 0.13}]
foreach x [list $middle_contact $inner_contact] {
    contact_column ndc $x $ncross_y $ncross_top
    contact_column ndc [mirrored $x] $ncross_y $ncross_top
}

# H: INL, tail shared in the middle
set input_dummy 0.84
rect ndiff 1.415 $input_y [mirrored 1.415] $input_top
both poly $input_dummy [expr {$input_y - 0.13}] [expr {$input_dummy + 0.5}] [expr {$input_top + 0.13}]
both poly 1.705 [expr {$input_y - 0.13}] 2.205 [expr {$input_top + 0.13}]
contact_column ndc 1.56 $input_y $input_top
contact_column ndc [mirrored 1.56] $input_y $input_top
contact_column ndc $axis $input_y $input_top

# I: TAIL across the axis, gate horizontal, tail below and vss above
rect ndiff 1.85 $tail_y 2.85 $tail_top
contact_row ndc [expr {$tail_y + 0.145}] 1.85 2.85
contact_row ndc [expr {$tail_y + 0.585}] 1.85 2.85
rect poly 1.44 [expr {$tail_y + 0.29}] [mirrored 1.44] [expr {$tail_y + 0.44}]
both poly 1.44 [expr {$tail_y + 0.2}] 1.71 [expr {$tail_y + 0.53}]

# E-F gap: dummy gates of F on vdd with F's outer contacts, and vdd to the track
set dummy_y [expr {$reset_top + 0.505}]
both poly $outer_gate [expr {$dummy_y - 0.165}] [expr {$outer_gate + 0.5}] $pcross_y
both pc [expr {$outer_gate + 0.165}] [expr {$dummy_y - 0.085}] [expr {$outer_gate + 0.335}] [expr {$dummy_y + 0.085}]
both locali [expr {$outer_contact - 0.085}] [expr {$dummy_y - 0.085}] [expr {$middle_contact + 0.085}] [expr {$dummy_y + 0.085}]
both locali [expr {$outer_contact - 0.085}] [expr {$dummy_y - 0.085}] [expr {$outer_contact + 0.085}] $pcross_y
both locali [expr {$middle_contact - 0.085}] $reset_top [expr {$middle_contact + 0.085}] $pcross_y
mcon $middle_contact $dummy_y
mcon [mirrored $middle_contact] $dummy_y
wire_across $dummy_y $middle_contact [mirrored $middle_contact]
via $vdd_x $dummy_y

# xl and xr straight from E through F to G
both locali [expr {$inner_contact - 0.085}] $reset_top [expr {$inner_contact + 0.085}] $ncross_y

# F-G gap: the cross-coupling, one line a side at two heights
set cross_left_y [expr {$pcross_top + 0.32}]
set cross_right_y [expr {$cross_left_y + 0.37}]
set cross_gate [expr {$inner_gate + 0.25}]
poly_contact $cross_gate $cross_left_y
mcon $cross_gate $cross_left_y
mcon [mirrored $inner_contact] $cross_left_y
wire_across $cross_left_y $cross_gate [mirrored $inner_contact]
poly_contact [mirrored $cross_gate] $cross_right_y
mcon [mirrored $cross_gate] $cross_right_y
mcon $inner_contact $cross_right_y
wire_across $cross_right_y $inner_contact [mirrored $cross_gate]

# G-H gap: dummy poly of G and H joined and tied to vss, dl from G to H
set dummy_vss_y [expr {$ncross_top + 0.505}]
both poly $ncross_dummy $ncross_top [expr {$ncross_dummy + 0.5}] [expr {$dummy_vss_y + 0.165}]
both poly $ncross_dummy [expr {$dummy_vss_y - 0.165}] [expr {$input_dummy + 0.5}] [expr {$dummy_vss_y + 0.165}]
both poly $input_dummy $dummy_vss_y [expr {$input_dummy + 0.5}] $input_y
foreach x [list [expr {$ncross_dummy + 0.25}] [mirrored [expr {$ncross_dummy + 0.25}]]] {
    poly_contact $x $dummy_vss_y
    mcon $x $dummy_vss_y
}
wire_across $dummy_vss_y 0 [expr {$ncross_dummy + 0.25}]
wire_across $dummy_vss_y [mirrored [expr {$ncross_dummy + 0.25}]] $W
via 0 $dummy_vss_y
via $W $dummy_vss_y
both locali [expr {$middle_contact - 0.085}] $ncross_top [expr {$middle_contact + 0.085}] [expr {$dummy_vss_y + 0.085}]
both locali [expr {$middle_contact - 0.085}] [expr {$dummy_vss_y - 0.085}] [expr {1.56 + 0.085}] [expr {$dummy_vss_y + 0.085}]
both locali [expr {1.56 - 0.085}] [expr {$dummy_vss_y - 0.085}] [expr {1.56 + 0.085}] $input_y

# H-I gap: input gates to bl and blb, tail up to the tail device
set input_gate_y [expr {$input_top + 0.275}]
both poly 1.705 $input_top 2.205 [expr {$input_gate_y + 0.165}]
foreach x {1.955} {
    poly_contact $x $input_gate_y
    mcon $x $input_gate_y
    poly_contact [mirrored $x] $input_gate_y
    mcon [mirrored $x] $input_gate_y
}
wire_across $input_gate_y $bl_x 1.955
wire_across $input_gate_y [mirrored 1.955] $blb_x
via $bl_x $input_gate_y
via $blb_x $input_gate_y
rect locali [expr {$axis - 0.085}] $input_top [expr {$axis + 0.085}] [expr {$tail_y + 0.145}]

# I: tail gate on sae at both ends, vss rail with taps at both sides
foreach x [list 1.575 [mirrored 1.575]] {
    square pc $x [expr {$tail_y + 0.365}] 0.085
    rect locali [expr {$x - 0.085}] [expr {$tail_y + 0.2}] [expr {$x + 0.085}] [expr {$sae_y + 0.085}]
    mcon $x $sae_y
}
foreach x {1.96 2.35 2.74} {
    mcon $x $rail_y
}
foreach x [list 0.53 [mirrored 0.53]] {
    rect psd [expr {$x - 0.21}] [expr {$rail_y - 0.17}] [expr {$x + 0.21}] [expr {$rail_y + 0.17}]
    square psc $x $rail_y 0.085
    rect locali [expr {$x - 0.165}] [expr {$rail_y - 0.085}] [expr {$x + 0.165}] [expr {$rail_y + 0.085}]
    mcon $x $rail_y
}
rect metal1 0 [expr {$rail_y - 0.115}] $W [expr {$rail_y + 0.115}]
via 0 $rail_y
via $W $rail_y

# sae line across the column, and down to the reset gates on metal 2
rect metal1 0 [expr {$sae_y - 0.115}] $W [expr {$sae_y + 0.115}]
foreach x [list $sae_x [mirrored $sae_x]] {
    via $x $sae_y
    via $x $reset_gate_y
    rect metal2 [expr {$x - 0.07}] $reset_gate_y [expr {$x + 0.07}] $sae_y
}

# D-E gap: reset gates joined below E, sae contact between them
both poly $outer_gate [expr {$reset_gate_y - 0.165}] [expr {$inner_gate + 0.5}] [expr {$reset_gate_y + 0.165}]
both poly $outer_gate [expr {$reset_gate_y - 0.165}] [expr {$outer_gate + 0.5}] $reset_y
both poly $inner_gate [expr {$reset_gate_y - 0.165}] [expr {$inner_gate + 0.5}] $reset_y
foreach x [list $middle_contact [mirrored $middle_contact]] {
    poly_contact_wide $x $reset_gate_y
    mcon $x $reset_gate_y
}
wire_across $reset_gate_y $sae_x $middle_contact
wire_across $reset_gate_y [mirrored $middle_contact] [mirrored $sae_x]

# dl: from E's outer contact up to G's on metal 1
set dl_reset_y [expr {[lindex [spread $reset_y $reset_top] end] + 0.085}]
set dl_ncross_y [expr {[lindex [spread $ncross_y $ncross_top] 0] + 0.085}]
foreach {x to} [list $outer_contact $middle_contact [mirrored $outer_contact] [mirrored $middle_contact]] {
    mcon $x $dl_reset_y
    mcon $to $dl_ncross_y
    rect metal1 [expr {$x - 0.115}] $dl_reset_y [expr {$x + 0.115}] $dl_ncross_y
    wire_across $dl_ncross_y $x $to
}

# xl and xr: from E's inner contact down to the output inverters
set xl_x 0.52
set xl_reset_y [expr {[lindex [spread $reset_y $reset_top] 0] + 0.085}]
foreach {from to} [list $inner_contact $xl_x [mirrored $inner_contact] [mirrored $xl_x]] {
    mcon $from $xl_reset_y
    rect metal1 [expr {$from - 0.115}] [expr {$xl_y - 0.115}] [expr {$from + 0.115}] $xl_reset_y
    wire_across $xl_y $from $to
}

# output stage: an inverter and a NOR of the latch a side
# left, from the outside: sl, PSL/NSL gate xl, vdd or vss, gate sl, pqb or qb, gate q, qb or vss
set sl_x 0.47
set xl_gate 0.615
set supply_x 0.995
set sl_gate 1.165
set pqb_x 1.46
set q_gate 1.605
set qb_x 1.90
set latch_end 2.045

# B: nfets, 0.42 wide
both ndiff 0.325 $latch_n_y $latch_end $latch_n_top
foreach k [list $xl_gate $sl_gate $q_gate] {
    both poly $k [expr {$latch_n_y - 0.13}] [expr {$k + 0.15}] [expr {$latch_n_top + 0.13}]
}
foreach x [list $sl_x $supply_x $pqb_x $qb_x] {
    contact_column ndc $x $latch_n_y $latch_n_top
    contact_column ndc [mirrored $x] $latch_n_y $latch_n_top
}

# C: hvt pfets, PSL 0.84 wide and the NOR 1.68 wide; the step clears PSL's gate end
set psl_top [expr {$latch_p_y + 0.84}]
both pdiff 0.325 $latch_p_y 0.84 $psl_top
both pdiff 0.84 $latch_p_y $latch_end $latch_p_top
both poly $xl_gate $latch_n_top [expr {$xl_gate + 0.15}] $psl_top
foreach k [list $sl_gate $q_gate] {
    both poly $k $latch_n_top [expr {$k + 0.15}] [expr {$latch_p_top + 0.13}]
}
both pfethvt $xl_gate $latch_p_y [expr {$xl_gate + 0.15}] $psl_top
foreach k [list $sl_gate $q_gate] {
    both pfethvt $k $latch_p_y [expr {$k + 0.15}] $latch_p_top
}
contact_column pdc $sl_x $latch_p_y $psl_top
contact_column pdc [mirrored $sl_x] $latch_p_y $psl_top
foreach x [list $supply_x $qb_x] {
    contact_column pdc $x $latch_p_y $latch_p_top
    contact_column pdc [mirrored $x] $latch_p_y $latch_p_top
}

# B-C gap: sl and sr into the NOR gates, qb and q from B up to C
both locali [expr {$sl_x - 0.085}] [expr {$latch_n_top - 0.1}] [expr {$sl_x + 0.085}] [expr {$latch_p_y + 0.2}]
both locali [expr {$sl_x - 0.085}] [expr {$sl_y - 0.085}] [expr {$sl_gate + 0.24}] [expr {$sl_y + 0.085}]
both poly [expr {$sl_gate - 0.06}] [expr {$sl_y - 0.165}] [expr {$sl_gate + 0.21}] [expr {$sl_y + 0.165}]
both pc [expr {$sl_gate - 0.01}] [expr {$sl_y - 0.085}] [expr {$sl_gate + 0.16}] [expr {$sl_y + 0.085}]
set qb_jog_y [expr {$latch_n_top + 0.125}]
both locali [expr {$pqb_x - 0.085}] [expr {$latch_n_top - 0.2}] [expr {$pqb_x + 0.085}] [expr {$qb_jog_y + 0.17}]
both locali [expr {$pqb_x - 0.085}] $qb_jog_y [expr {$qb_x + 0.085}] [expr {$qb_jog_y + 0.17}]
both locali [expr {$qb_x - 0.085}] $qb_jog_y [expr {$qb_x + 0.085}] [expr {$latch_p_y + 0.2}]

# C: xl and xr onto PSL's and PSR's gates beside the NOR
set psl_gate_y [expr {$psl_top + 0.32}]
foreach side {1 0} {
    set x [expr {$side ? $xl_x : [mirrored $xl_x]}]
    set k [expr {$side ? $xl_gate : [mirrored [expr {$xl_gate + 0.15}]]}]
    rect poly [expr {min($x - 0.135, $k)}] [expr {$psl_gate_y - 0.165}] [expr {max($x + 0.135, $k + 0.15)}] [expr {$psl_gate_y + 0.165}]
    rect poly $k $psl_top [expr {$k + 0.15}] $psl_gate_y
    square pc $x $psl_gate_y 0.085
    rect locali [expr {$x - 0.165}] [expr {$psl_gate_y - 0.085}] [expr {$x + 0.165}] [expr {$psl_gate_y + 0.085}]
    mcon $x $psl_gate_y
    rect metal1 [expr {$x - 0.07}] $psl_gate_y [expr {$x + 0.07}] $xl_y
}

# C-D gap: the latch's cross-coupling, q on the left gate, qb on the right one
rect poly 1.325 [expr {$q_y - 0.165}] [expr {$q_gate + 0.15}] [expr {$q_y + 0.165}]
rect poly $q_gate $latch_p_top [expr {$q_gate + 0.15}] $q_y
poly_contact $pqb_x $q_y
mcon $pqb_x $q_y
rect locali [expr {[mirrored $qb_x] - 0.085}] $latch_p_top [expr {[mirrored $qb_x] + 0.085}] [expr {$q_y + 0.085}]
mcon [mirrored $qb_x] $q_y
wire_across $q_y $pqb_x [mirrored $qb_x]

set qb_gate [mirrored [expr {$q_gate + 0.15}]]
rect poly $qb_gate [expr {$qb_y - 0.165}] [mirrored 1.325] [expr {$qb_y + 0.165}]
poly_contact [mirrored $pqb_x] $qb_y
mcon [mirrored $pqb_x] $qb_y
rect locali [expr {$qb_x - 0.085}] $latch_p_top [expr {$qb_x + 0.085}] [expr {$qb_y + 0.085}]
mcon $qb_x $qb_y
wire_across $qb_y $qb_x [mirrored $pqb_x]

# qb's gate runs on to the output inverter, up to D and down to A
rect poly $qb_gate $latch_p_top [expr {$qb_gate + 0.15}] [expr {$pout_y + 0.44}]
rect poly $qb_gate [expr {$nout_y + 0.29}] [expr {$qb_gate + 0.15}] $latch_n_y

# D: POUT, horizontal gate, vdd below and dout above, and the well tap
set pout_left 0.85
set pout_right 2.85
rect pdiff $pout_left $pout_y $pout_right $pout_top
rect poly 0.72 [expr {$pout_y + 0.29}] [expr {$qb_gate + 0.15}] [expr {$pout_y + 0.44}]
rect pfethvt $pout_left [expr {$pout_y + 0.29}] $pout_right [expr {$pout_y + 0.44}]
contact_row pdc [expr {$pout_y + 0.145}] $pout_left $pout_right
contact_row pdc [expr {$pout_y + 0.585}] $pout_left $pout_right
rect locali [expr {$supply_x - 0.085}] $latch_p_top [expr {$supply_x + 0.085}] [expr {$pout_y + 0.23}]
set supply_right [mirrored $supply_x]
rect locali [expr {$supply_right - 0.085}] $latch_p_top [expr {$supply_right + 0.085}] [expr {$pout_y + 0.31}]
rect locali [expr {$pout_right - 0.2}] [expr {$pout_y + 0.06}] [expr {$supply_right + 0.085}] [expr {$pout_y + 0.23}]
rect nsd [expr {$supply_right - 0.25}] [expr {$pout_y + 0.145 - 0.2}] [expr {$supply_right + 0.25}] [expr {$pout_y + 0.145 + 0.2}]
square nsc $supply_right [expr {$pout_y + 0.145}] 0.085
mcon $vdd_x [expr {$pout_y + 0.145}]
via $vdd_x [expr {$pout_y + 0.145}]
mcon $dout_x [expr {$pout_y + 0.585}]
via $dout_x [expr {$pout_y + 0.585}]

# A: NOUT, horizontal gate, dout below and vss above; vss rail with taps
set nout_left 1.1
set nout_right 2.1
rect ndiff $nout_left $nout_y $nout_right [expr {$nout_y + 0.73}]
rect poly 0.97 [expr {$nout_y + 0.29}] [expr {$qb_gate + 0.15}] [expr {$nout_y + 0.44}]
contact_row ndc [expr {$nout_y + 0.145}] $nout_left $nout_right
contact_row ndc [expr {$nout_y + 0.585}] $nout_left $nout_right
mcon $dout_x [expr {$nout_y + 0.145}]
via $dout_x [expr {$nout_y + 0.145}]
set vss_rail_y [expr {$nout_y + 0.585}]
rect locali 0.335 [expr {$vss_rail_y - 0.085}] [mirrored 0.335] [expr {$vss_rail_y + 0.085}]
foreach x [list $supply_x $qb_x] {
    both locali [expr {$x - 0.085}] $vss_rail_y [expr {$x + 0.085}] [expr {$latch_n_y + 0.2}]
}
foreach x [list 0.53 [mirrored 0.53]] {
    rect psd [expr {$x - 0.21}] [expr {$vss_rail_y - 0.135}] [expr {$x + 0.21}] [expr {$vss_rail_y + 0.135}]
    square psc $x $vss_rail_y 0.085
    mcon $x $vss_rail_y
}
foreach x {1.40 1.80 2.8 3.7} {
    mcon $x $vss_rail_y
}
rect metal1 0 [expr {$vss_rail_y - 0.115}] $W [expr {$vss_rail_y + 0.115}]
via 0 $vss_rail_y
via $W $vss_rail_y

# metal 2 tracks edge to edge, dout from the output down
foreach x [list 0 $bl_x $vdd_x $blb_x $W] {
    rect metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $H
}
rect metal2 [expr {$dout_x - 0.13}] 0 [expr {$dout_x + 0.13}] [expr {$pout_y + 0.585 + 0.165}]

# ports, on metal drawn in the top cell
proc port_label {name layer x y} {
    rect $layer [expr {$x - 0.07}] [expr {$y - 0.07}] [expr {$x + 0.07}] [expr {$y + 0.07}]
    label $name c $layer
}
port_label bl metal2 $bl_x [expr {$H - 0.2}]
port_label blb metal2 $blb_x [expr {$H - 0.2}]
port_label sae metal1 [expr {$W / 2}] $sae_y
port_label dout metal2 $dout_x 0.2
port_label vdd metal2 $vdd_x [expr {$H - 0.2}]
port_label vss metal2 0 [expr {$H - 0.2}]

puts "sense_amp: $W x [format %.2f $H] um"
select top cell
gds write $out/sense_amp.gds
puts "wrote $out/sense_amp.gds"
quit -noprompt
