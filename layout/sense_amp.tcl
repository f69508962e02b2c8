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
proc column {type x y1 y2} {
    set places [spread $y1 $y2]
    foreach y $places {
        rect $type [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + 0.17}]
    }
    rect locali [expr {$x - 0.085}] [expr {[lindex $places 0] - 0.08}] \
        [expr {$x + 0.085}] [expr {[lindex $places end] + 0.25}]
}

# a row of diffusion contacts centred at y across x1 to x2, li over it
proc crow {type y x1 x2} {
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
proc pcon {x y} {
    square pc $x $y 0.085
    rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

# poly contact with its li pad, long in x
proc pconx {x y} {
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
proc hline {y x1 x2} {
    rect metal1 [expr {min($x1, $x2) - 0.145}] [expr {$y - 0.115}] [expr {max($x1, $x2) + 0.145}] [expr {$y + 0.115}]
}

# vertical metal 1 between two contact centres
proc vline {x y1 y2} {
    rect metal1 [expr {$x - 0.07}] [expr {min($y1, $y2)}] [expr {$x + 0.07}] [expr {max($y1, $y2)}]
}

# the kit's SRAM macros hold a cell of the same name, which load would open
path search [join [lsearch -all -inline -not [path search] *sram_macros*]]
load sense_amp -silent
box values 0 0 0 0

# rows from the bottom: output inverter nfet (A), latch nfets (B), latch
# pfets (C), output inverter pfet (D), reset devices (E), cross-coupled
# pfets (F), cross-coupled nfets (G), input pair (H), tail (I)
set ya 0.70
set yb [expr {$ya + 1.0}]
set yb_top [expr {$yb + 0.42}]
set ys [expr {$yb_top + 0.55}]
set yc [expr {$yb_top + 0.90}]
set yc_top [expr {$yc + 1.68}]
set yqb [expr {$yc_top + 0.55}]
set yq [expr {$yqb + 0.37}]
set yd [expr {$yq + 0.32}]
set yd_top [expr {$yd + 0.73}]
set yx [expr {$yd_top + 0.24}]
set yse [expr {$yx + 0.40}]
set ye [expr {$yse + 0.32}]
set ye_top [expr {$ye + 1.0}]
set yf [expr {$ye_top + 0.85}]
set yf_top [expr {$yf + 2.0}]
set yg [expr {$yf_top + 1.0}]
set yg_top [expr {$yg + 2.0}]
set yh [expr {$yg_top + 0.86}]
set yh_top [expr {$yh + 1.0}]
set yi [expr {$yh_top + 0.65}]
set yi_top [expr {$yi + 0.73}]
set yrail [expr {$yi + 0.585}]
set ysae [expr {$yrail + 0.40}]
set H [expr {$ysae + 0.235}]

property FIXED_BBOX "0 0 [grid $W] [grid $H]"

# wells: one n well over the pfets, across the whole column
rect nwell 0 [expr {$yb_top + 0.6}] $W [expr {$yf_top + 0.4}]

# ---- core: columns of the cross-coupled and reset rows, left half
# outer contact, dummy or first gate, contact, second gate, inner contact
# the outer diffusion edge keeps the implants 0.38 from the next column's
set d0 0.32
set c0 [expr {$d0 + 0.145}]
set g0 [expr {$d0 + 0.29}]
set c1 [expr {$d0 + 0.935}]
set g1 [expr {$d0 + 1.08}]
set c2 [expr {$d0 + 1.725}]
set d1 [expr {$d0 + 1.87}]

# E: RDL and RXL on sae, dl outside and xl inside
both pdiff $d0 $ye $d1 $ye_top
both poly $g0 [expr {$ye - 0.13}] [expr {$g0 + 0.5}] [expr {$ye_top + 0.13}]
both poly $g1 [expr {$ye - 0.13}] [expr {$g1 + 0.5}] [expr {$ye_top + 0.13}]
foreach x [list $c0 $c1 $c2] {
    column pdc $x $ye $ye_top
    column pdc [mirrored $x] $ye $ye_top
}

# F: PXL with its dummy, vdd outside, xl inside
both pdiff $d0 $yf $d1 $yf_top
both poly $g0 [expr {$yf - 0.13}] [expr {$g0 + 0.5}] [expr {$yf_top + 0.13}]
both poly $g1 [expr {$yf - 0.13}] [expr {$g1 + 0.5}] [expr {$yf_top + 0.13}]
foreach x [list $c0 $c1 $c2] {
    column pdc $x $yf $yf_top
    column pdc [mirrored $x] $yf $yf_top
}

# G: NXL, dl outside, xl inside; its gate is PXL's poly. The dummies of G
# and H are poly beside the diffusion's outer end, on vss: a dummy device
# shorted to dl extracts with the area of its outer region on one side and
# half its inner one on the other
set gx [expr {$c1 - 0.72}]
both ndiff [expr {$c1 - 0.145}] $yg $d1 $yg_top
both poly $gx [expr {$yg - 0.13}] [expr {$gx + 0.5}] [expr {$yg_top + 0.13}]
both poly $g1 $yf_top [expr {$g1 + 0.5}] [expr {$yg_top + 0.13}]
foreach x [list $c1 $c2] {
    column ndc $x $yg $yg_top
    column ndc [mirrored $x] $yg $yg_top
}

# H: INL, tail shared in the middle
set hx 0.84
rect ndiff 1.415 $yh [mirrored 1.415] $yh_top
both poly $hx [expr {$yh - 0.13}] [expr {$hx + 0.5}] [expr {$yh_top + 0.13}]
both poly 1.705 [expr {$yh - 0.13}] 2.205 [expr {$yh_top + 0.13}]
column ndc 1.56 $yh $yh_top
column ndc [mirrored 1.56] $yh $yh_top
column ndc $axis $yh $yh_top

# I: TAIL across the axis, gate horizontal, tail below and vss above
rect ndiff 1.85 $yi 2.85 $yi_top
crow ndc [expr {$yi + 0.145}] 1.85 2.85
crow ndc [expr {$yi + 0.585}] 1.85 2.85
rect poly 1.44 [expr {$yi + 0.29}] [mirrored 1.44] [expr {$yi + 0.44}]
both poly 1.44 [expr {$yi + 0.2}] 1.71 [expr {$yi + 0.53}]

# E-F gap: dummy gates of F on vdd with F's outer contacts, and vdd to the track
set ydum [expr {$ye_top + 0.505}]
both poly $g0 [expr {$ydum - 0.165}] [expr {$g0 + 0.5}] $yf
both pc [expr {$g0 + 0.165}] [expr {$ydum - 0.085}] [expr {$g0 + 0.335}] [expr {$ydum + 0.085}]
both locali [expr {$c0 - 0.085}] [expr {$ydum - 0.085}] [expr {$c1 + 0.085}] [expr {$ydum + 0.085}]
both locali [expr {$c0 - 0.085}] [expr {$ydum - 0.085}] [expr {$c0 + 0.085}] $yf
both locali [expr {$c1 - 0.085}] $ye_top [expr {$c1 + 0.085}] $yf
mcon $c1 $ydum
mcon [mirrored $c1] $ydum
hline $ydum $c1 [mirrored $c1]
via $vdd_x $ydum

# xl and xr straight from E through F to G
both locali [expr {$c2 - 0.085}] $ye_top [expr {$c2 + 0.085}] $yg

# F-G gap: the cross-coupling, one line a side at two heights
set y1 [expr {$yf_top + 0.32}]
set y2 [expr {$y1 + 0.37}]
set gl [expr {$g1 + 0.25}]
pcon $gl $y1
mcon $gl $y1
mcon [mirrored $c2] $y1
hline $y1 $gl [mirrored $c2]
pcon [mirrored $gl] $y2
mcon [mirrored $gl] $y2
mcon $c2 $y2
hline $y2 $c2 [mirrored $gl]

# G-H gap: dummy poly of G and H joined and tied to vss, dl from G to H
set yvss [expr {$yg_top + 0.505}]
both poly $gx $yg_top [expr {$gx + 0.5}] [expr {$yvss + 0.165}]
both poly $gx [expr {$yvss - 0.165}] [expr {$hx + 0.5}] [expr {$yvss + 0.165}]
both poly $hx $yvss [expr {$hx + 0.5}] $yh
foreach x [list [expr {$gx + 0.25}] [mirrored [expr {$gx + 0.25}]]] {
    pcon $x $yvss
    mcon $x $yvss
}
hline $yvss 0 [expr {$gx + 0.25}]
hline $yvss [mirrored [expr {$gx + 0.25}]] $W
via 0 $yvss
via $W $yvss
both locali [expr {$c1 - 0.085}] $yg_top [expr {$c1 + 0.085}] [expr {$yvss + 0.085}]
both locali [expr {$c1 - 0.085}] [expr {$yvss - 0.085}] [expr {1.56 + 0.085}] [expr {$yvss + 0.085}]
both locali [expr {1.56 - 0.085}] [expr {$yvss - 0.085}] [expr {1.56 + 0.085}] $yh

# H-I gap: input gates to bl and blb, tail up to the tail device
set yin [expr {$yh_top + 0.275}]
both poly 1.705 $yh_top 2.205 [expr {$yin + 0.165}]
foreach x {1.955} {
    pcon $x $yin
    mcon $x $yin
    pcon [mirrored $x] $yin
    mcon [mirrored $x] $yin
}
hline $yin $bl_x 1.955
hline $yin [mirrored 1.955] $blb_x
via $bl_x $yin
via $blb_x $yin
rect locali [expr {$axis - 0.085}] $yh_top [expr {$axis + 0.085}] [expr {$yi + 0.145}]

# I: tail gate on sae at both ends, vss rail with taps at both sides
foreach x [list 1.575 [mirrored 1.575]] {
    square pc $x [expr {$yi + 0.365}] 0.085
    rect locali [expr {$x - 0.085}] [expr {$yi + 0.2}] [expr {$x + 0.085}] [expr {$ysae + 0.085}]
    mcon $x $ysae
}
foreach x {1.96 2.35 2.74} {
    mcon $x $yrail
}
foreach x [list 0.53 [mirrored 0.53]] {
    rect psd [expr {$x - 0.21}] [expr {$yrail - 0.17}] [expr {$x + 0.21}] [expr {$yrail + 0.17}]
    square psc $x $yrail 0.085
    rect locali [expr {$x - 0.165}] [expr {$yrail - 0.085}] [expr {$x + 0.165}] [expr {$yrail + 0.085}]
    mcon $x $yrail
}
rect metal1 0 [expr {$yrail - 0.115}] $W [expr {$yrail + 0.115}]
via 0 $yrail
via $W $yrail

# sae line across the column, and down to the reset gates on metal 2
rect metal1 0 [expr {$ysae - 0.115}] $W [expr {$ysae + 0.115}]
foreach x [list $sae_x [mirrored $sae_x]] {
    via $x $ysae
    via $x $yse
    rect metal2 [expr {$x - 0.07}] $yse [expr {$x + 0.07}] $ysae
}

# D-E gap: reset gates joined below E, sae contact between them
both poly $g0 [expr {$yse - 0.165}] [expr {$g1 + 0.5}] [expr {$yse + 0.165}]
both poly $g0 [expr {$yse - 0.165}] [expr {$g0 + 0.5}] $ye
both poly $g1 [expr {$yse - 0.165}] [expr {$g1 + 0.5}] $ye
foreach x [list $c1 [mirrored $c1]] {
    pconx $x $yse
    mcon $x $yse
}
hline $yse $sae_x $c1
hline $yse [mirrored $c1] [mirrored $sae_x]

# dl: from E's outer contact up to G's on metal 1
set ydl_e [expr {[lindex [spread $ye $ye_top] end] + 0.085}]
set ydl_g [expr {[lindex [spread $yg $yg_top] 0] + 0.085}]
foreach {x to} [list $c0 $c1 [mirrored $c0] [mirrored $c1]] {
    mcon $x $ydl_e
    mcon $to $ydl_g
    rect metal1 [expr {$x - 0.115}] $ydl_e [expr {$x + 0.115}] $ydl_g
    hline $ydl_g $x $to
}

# xl and xr: from E's inner contact down to the output inverters
set xl_down 0.52
set yxe [expr {[lindex [spread $ye $ye_top] 0] + 0.085}]
foreach {from to} [list $c2 $xl_down [mirrored $c2] [mirrored $xl_down]] {
    mcon $from $yxe
    rect metal1 [expr {$from - 0.115}] [expr {$yx - 0.115}] [expr {$from + 0.115}] $yxe
    hline $yx $from $to
}

# ---- output stage: inverter and NOR latch a side
# left, from the outside: sl, PSL/NSL gate xl, vdd or vss, gate sl, pqb or qb, gate q, qb or vss
set r0 0.47
set k1 0.615
set r1 0.995
set k2 1.165
set r2 1.46
set k3 1.605
set r3 1.90
set end_x 2.045

# B: nfets, 0.42 wide
both ndiff 0.325 $yb $end_x $yb_top
foreach k [list $k1 $k2 $k3] {
    both poly $k [expr {$yb - 0.13}] [expr {$k + 0.15}] [expr {$yb_top + 0.13}]
}
foreach x [list $r0 $r1 $r2 $r3] {
    column ndc $x $yb $yb_top
    column ndc [mirrored $x] $yb $yb_top
}

# C: hvt pfets, PSL 0.84 wide and the NOR 1.68 wide; the step clears PSL's gate end
set yc_psl [expr {$yc + 0.84}]
both pdiff 0.325 $yc 0.84 $yc_psl
both pdiff 0.84 $yc $end_x $yc_top
both poly $k1 $yb_top [expr {$k1 + 0.15}] $yc_psl
foreach k [list $k2 $k3] {
    both poly $k $yb_top [expr {$k + 0.15}] [expr {$yc_top + 0.13}]
}
both pfethvt $k1 $yc [expr {$k1 + 0.15}] $yc_psl
foreach k [list $k2 $k3] {
    both pfethvt $k $yc [expr {$k + 0.15}] $yc_top
}
column pdc $r0 $yc $yc_psl
column pdc [mirrored $r0] $yc $yc_psl
foreach x [list $r1 $r3] {
    column pdc $x $yc $yc_top
    column pdc [mirrored $x] $yc $yc_top
}

# B-C gap: sl and sr into the NOR gates, qb and q from B up to C
both locali [expr {$r0 - 0.085}] [expr {$yb_top - 0.1}] [expr {$r0 + 0.085}] [expr {$yc + 0.2}]
both locali [expr {$r0 - 0.085}] [expr {$ys - 0.085}] [expr {$k2 + 0.24}] [expr {$ys + 0.085}]
both poly [expr {$k2 - 0.06}] [expr {$ys - 0.165}] [expr {$k2 + 0.21}] [expr {$ys + 0.165}]
both pc [expr {$k2 - 0.01}] [expr {$ys - 0.085}] [expr {$k2 + 0.16}] [expr {$ys + 0.085}]
set yqj [expr {$yb_top + 0.125}]
both locali [expr {$r2 - 0.085}] [expr {$yb_top - 0.2}] [expr {$r2 + 0.085}] [expr {$yqj + 0.17}]
both locali [expr {$r2 - 0.085}] $yqj [expr {$r3 + 0.085}] [expr {$yqj + 0.17}]
both locali [expr {$r3 - 0.085}] $yqj [expr {$r3 + 0.085}] [expr {$yc + 0.2}]

# C: xl and xr onto PSL's and PSR's gates beside the NOR
set ypsl [expr {$yc_psl + 0.32}]
foreach side {1 0} {
    set x [expr {$side ? $xl_down : [mirrored $xl_down]}]
    set k [expr {$side ? $k1 : [mirrored [expr {$k1 + 0.15}]]}]
    rect poly [expr {min($x - 0.135, $k)}] [expr {$ypsl - 0.165}] [expr {max($x + 0.135, $k + 0.15)}] [expr {$ypsl + 0.165}]
    rect poly $k $yc_psl [expr {$k + 0.15}] $ypsl
    square pc $x $ypsl 0.085
    rect locali [expr {$x - 0.165}] [expr {$ypsl - 0.085}] [expr {$x + 0.165}] [expr {$ypsl + 0.085}]
    mcon $x $ypsl
    rect metal1 [expr {$x - 0.07}] $ypsl [expr {$x + 0.07}] $yx
}

# C-D gap: the latch's cross-coupling, q on the left gate, qb on the right one
rect poly 1.325 [expr {$yq - 0.165}] [expr {$k3 + 0.15}] [expr {$yq + 0.165}]
rect poly $k3 $yc_top [expr {$k3 + 0.15}] $yq
pcon $r2 $yq
mcon $r2 $yq
rect locali [expr {[mirrored $r3] - 0.085}] $yc_top [expr {[mirrored $r3] + 0.085}] [expr {$yq + 0.085}]
mcon [mirrored $r3] $yq
hline $yq $r2 [mirrored $r3]

set k3r [mirrored [expr {$k3 + 0.15}]]
rect poly $k3r [expr {$yqb - 0.165}] [mirrored 1.325] [expr {$yqb + 0.165}]
pcon [mirrored $r2] $yqb
mcon [mirrored $r2] $yqb
rect locali [expr {$r3 - 0.085}] $yc_top [expr {$r3 + 0.085}] [expr {$yqb + 0.085}]
mcon $r3 $yqb
hline $yqb $r3 [mirrored $r2]

# qb's gate runs on to the output inverter, up to D and down to A
rect poly $k3r $yc_top [expr {$k3r + 0.15}] [expr {$yd + 0.44}]
rect poly $k3r [expr {$ya + 0.29}] [expr {$k3r + 0.15}] $yb

# D: POUT, horizontal gate, vdd below and dout above, and the well tap
set pout_x1 0.85
set pout_x2 2.85
rect pdiff $pout_x1 $yd $pout_x2 $yd_top
rect poly 0.72 [expr {$yd + 0.29}] [expr {$k3r + 0.15}] [expr {$yd + 0.44}]
rect pfethvt $pout_x1 [expr {$yd + 0.29}] $pout_x2 [expr {$yd + 0.44}]
crow pdc [expr {$yd + 0.145}] $pout_x1 $pout_x2
crow pdc [expr {$yd + 0.585}] $pout_x1 $pout_x2
rect locali [expr {$r1 - 0.085}] $yc_top [expr {$r1 + 0.085}] [expr {$yd + 0.23}]
set r1r [mirrored $r1]
rect locali [expr {$r1r - 0.085}] $yc_top [expr {$r1r + 0.085}] [expr {$yd + 0.31}]
rect locali [expr {$pout_x2 - 0.2}] [expr {$yd + 0.06}] [expr {$r1r + 0.085}] [expr {$yd + 0.23}]
rect nsd [expr {$r1r - 0.25}] [expr {$yd + 0.145 - 0.2}] [expr {$r1r + 0.25}] [expr {$yd + 0.145 + 0.2}]
square nsc $r1r [expr {$yd + 0.145}] 0.085
mcon $vdd_x [expr {$yd + 0.145}]
via $vdd_x [expr {$yd + 0.145}]
mcon $dout_x [expr {$yd + 0.585}]
via $dout_x [expr {$yd + 0.585}]

# A: NOUT, horizontal gate, dout below and vss above; vss rail with taps
set nout_x1 1.1
set nout_x2 2.1
rect ndiff $nout_x1 $ya $nout_x2 [expr {$ya + 0.73}]
rect poly 0.97 [expr {$ya + 0.29}] [expr {$k3r + 0.15}] [expr {$ya + 0.44}]
crow ndc [expr {$ya + 0.145}] $nout_x1 $nout_x2
crow ndc [expr {$ya + 0.585}] $nout_x1 $nout_x2
mcon $dout_x [expr {$ya + 0.145}]
via $dout_x [expr {$ya + 0.145}]
set yvr [expr {$ya + 0.585}]
rect locali 0.335 [expr {$yvr - 0.085}] [mirrored 0.335] [expr {$yvr + 0.085}]
foreach x [list $r1 $r3] {
    both locali [expr {$x - 0.085}] $yvr [expr {$x + 0.085}] [expr {$yb + 0.2}]
}
foreach x [list 0.53 [mirrored 0.53]] {
    rect psd [expr {$x - 0.21}] [expr {$yvr - 0.135}] [expr {$x + 0.21}] [expr {$yvr + 0.135}]
    square psc $x $yvr 0.085
    mcon $x $yvr
}
foreach x {1.40 1.80 2.8 3.7} {
    mcon $x $yvr
}
rect metal1 0 [expr {$yvr - 0.115}] $W [expr {$yvr + 0.115}]
via 0 $yvr
via $W $yvr

# ---- metal 2 tracks edge to edge, dout from the output down
foreach x [list 0 $bl_x $vdd_x $blb_x $W] {
    rect metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $H
}
rect metal2 [expr {$dout_x - 0.13}] 0 [expr {$dout_x + 0.13}] [expr {$yd + 0.585 + 0.165}]

# ports, on metal drawn in the top cell
proc port_label {name layer x y} {
    rect $layer [expr {$x - 0.07}] [expr {$y - 0.07}] [expr {$x + 0.07}] [expr {$y + 0.07}]
    label $name c $layer
}
port_label bl metal2 $bl_x [expr {$H - 0.2}]
port_label blb metal2 $blb_x [expr {$H - 0.2}]
port_label sae metal1 [expr {$W / 2}] $ysae
port_label dout metal2 $dout_x 0.2
port_label vdd metal2 $vdd_x [expr {$H - 0.2}]
port_label vss metal2 0 [expr {$H - 0.2}]

puts "sense_amp: $W x [format %.2f $H] um"
select top cell
gds write $out/sense_amp.gds
puts "wrote $out/sense_amp.gds"
quit -noprompt
