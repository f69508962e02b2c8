# run from the project root by make layout; coordinates are in um

set out build/layout
file mkdir $out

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

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

load wl_regulator -silent

# rails, tap strip and diffusion bottom of the device row
set rail(vdd) 0.5
set rail(vss) 1.4
set tap_y {2.1 2.51}
set bottom 3.5

# m2 tracks over the device row, lowest first; the resistor nets lie on top,
# nearest the resistor row
set names {
    code0 code1 code2 code3 code4 code_b0 code_b1 code_b2 code_b3 code_b4
    en en_b vref bias_gate servo_tail servo_mirror servo_out mirror_gate
    amp_tail amp_mirror pass_gate pass_source vdd vss
    ladder_tap ladder36 ladder34 ladder30 ladder22 ladder6 ref_mid ref_top
}
set y 9.9
foreach name $names {
    set track($name) $y
    set y [expr {$y + 0.5}]
}

# the corridor between the two rows of capacitors, clear of every capm by
# 1.34 um, where m3 islands reach the top plates
set track(vwl) 31.9
set track(miller) 32.5
set track(ref_comp) 32.5
set plate_bar {32.9 33.6}

# a vertical m1 stub from y0 to the net's track, with its via1
proc up {net x y0} {
    global track reach
    set y $track($net)
    rect metal1 [expr {$x - 0.13}] [expr {min($y0, $y - 0.16)}] [expr {$x + 0.13}] [expr {max($y0, $y + 0.16)}]
    square via1 $x $y 0.26
    lappend reach($net) $x
}

proc down {net x y1} {
    global rail
    set y $rail($net)
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] $y1
    square via1 $x $y 0.26
}

# fingers on one diffusion from x: cols are the source and drain nets, each
# net or {net width}; gates the finger nets, each net or {net type length};
# fingers on the bar net share a poly bar at the top or bottom edge, the
# others take a contact each and need a length of 0.5 or more
proc mos {x kind width length cols gates {bar {}}} {
    global bottom tap_y
    set top [expr {$bottom + $width}]
    if {$kind eq "n"} {
        set diff ndiff; set contact ndc; set type nfet
        set tap psd; set tap_contact psc; set body vss
    } else {
        set diff pdiff; set contact pdc; set type pfet
        set tap nsd; set tap_contact nsc; set body vdd
    }
    set left [expr {$x + 0.75}]
    set cursor $left
    set fingers {}
    for {set i 0} {$i < [llength $cols]} {incr i} {
        set col [lindex $cols $i]
        set col_width [expr {[llength $col] > 1 ? [lindex $col 1] : 0.34}]
        set center [expr {$cursor + $col_width / 2}]
        rect $contact [expr {$center - 0.085}] [expr {$bottom + 0.1}] [expr {$center + 0.085}] [expr {$top - 0.1}]
        rect locali [expr {$center - 0.085}] [expr {$bottom + 0.02}] [expr {$center + 0.085}] [expr {$top - 0.02}]
        rect viali [expr {$center - 0.085}] [expr {$bottom + 0.1}] [expr {$center + 0.085}] [expr {$top - 0.1}]
        set net [lindex $col 0]
        if {$net eq "vdd" || $net eq "vss"} {
            down $net $center [expr {$top - 0.04}]
        } else {
            up $net $center [expr {$bottom + 0.04}]
        }
        set cursor [expr {$cursor + $col_width}]
        if {$i < [llength $gates]} {
            set gate [lindex $gates $i]
            set gate_type [expr {[llength $gate] > 1 ? [lindex $gate 1] : $type}]
            set gate_length [expr {[llength $gate] > 2 ? [lindex $gate 2] : $length}]
            lappend fingers [list [lindex $gate 0] $gate_type $cursor [expr {$cursor + $gate_length}]]
            set cursor [expr {$cursor + $gate_length}]
        }
    }
    set right $cursor
    rect $diff $left $bottom $right $top

    set bar_net [lindex $bar 0]
    set bar_side [lindex $bar 1]
    set bar_end $left
    foreach finger $fingers {
        lassign $finger net gate_type x1 x2
        set center [expr {($x1 + $x2) / 2}]
        if {$net eq $bar_net && $bar_side eq "top"} {
            rect poly $x1 [expr {$bottom - 0.13}] $x2 [expr {$top + 0.63}]
            set bar_end $x2
        } elseif {$net eq $bar_net} {
            rect poly $x1 [expr {$bottom - 0.75}] $x2 [expr {$top + 0.13}]
            set bar_end $x2
        } else {
            rect poly $x1 [expr {$bottom - 0.13}] $x2 [expr {$top + 0.6}]
            rect pc [expr {$center - 0.085}] [expr {$top + 0.33}] [expr {$center + 0.085}] [expr {$top + 0.5}]
            rect locali [expr {$center - 0.085}] [expr {$top + 0.23}] [expr {$center + 0.085}] [expr {$top + 0.59}]
            rect viali [expr {$center - 0.085}] [expr {$top + 0.33}] [expr {$center + 0.085}] [expr {$top + 0.5}]
            up $net $center [expr {$top + 0.27}]
        }
        rect $gate_type $x1 $bottom $x2 $top
    }

    # shared gate bar with its contact left of the diffusion
    if {$bar ne ""} {
        set gate_x [expr {$left - 0.45}]
        if {$bar_side eq "top"} {
            set y1 [expr {$top + 0.3}]
        } else {
            set y1 [expr {$bottom - 0.75}]
        }
        set y2 [expr {$y1 + 0.33}]
        rect poly [expr {$gate_x - 0.2}] $y1 $bar_end $y2
        rect pc [expr {$gate_x - 0.085}] [expr {$y1 + 0.08}] [expr {$gate_x + 0.085}] [expr {$y2 - 0.08}]
        rect locali [expr {$gate_x - 0.085}] [expr {$y1 - 0.01}] [expr {$gate_x + 0.085}] [expr {$y2 + 0.01}]
        rect viali [expr {$gate_x - 0.085}] [expr {$y1 + 0.08}] [expr {$gate_x + 0.085}] [expr {$y2 - 0.08}]
        up $bar_net $gate_x [expr {$y1 + 0.02}]
    }

    # body tap under the device, tied to its rail right of the diffusion
    set x_end [expr {$right + 0.75}]
    lassign $tap_y t1 t2
    rect $tap [expr {$x + 0.2}] $t1 [expr {$x_end - 0.2}] $t2
    rect $tap_contact [expr {$x + 0.32}] [expr {$t1 + 0.12}] [expr {$x_end - 0.32}] [expr {$t2 - 0.12}]
    rect locali [expr {$x + 0.24}] [expr {$t1 + 0.12}] [expr {$x_end - 0.24}] [expr {$t2 - 0.12}]
    set tap_x [expr {$right + 0.4}]
    rect viali [expr {$tap_x - 0.085}] [expr {$t1 + 0.12}] [expr {$tap_x + 0.085}] [expr {$t2 - 0.12}]
    down $body $tap_x [expr {$t2 - 0.06}]
    if {$kind ne "n"} {
        rect nwell $x [expr {$t1 - 0.2}] $x_end [expr {$top + 0.3}]
    }
    return $x_end
}

# device row, left to right: servo and bias, mirrors, code inverters and
# switches under the ladder, error amplifier and output
set x 1.7
# servo pair, ABBA about the shared tails
set x [mos $x n 1 1 {servo_out servo_tail servo_mirror servo_tail servo_out} {vref ref_top ref_top vref}]
set x [mos $x n 1 2 {bias_gate vss servo_tail} {bias_gate bias_gate}]
set x [mos $x n 0.42 0.5 {bias_gate vss} {en_b}]
set strap(vss) [expr {$x + 0.3}]
set x [expr {$x + 0.6}]
set x [mos $x p 0.42 8 {bias_gate vdd} {en_b}]
set x [mos $x p 0.42 0.5 {servo_out vdd} {en}]
set x [mos $x p 1 2 {servo_out vdd servo_mirror} {{servo_mirror pfetlvt} {servo_mirror pfetlvt}}]
set x [mos $x p 2 2 {ref_top vdd mirror_gate} {{servo_out pfetlvt} {servo_out pfetlvt}}]
set strap(vdd) [expr {$x + 0.3}]
set x [expr {$x + 0.6}]
set x [mos $x n 2 4 {mirror_gate vss ladder_tap} {mirror_gate mirror_gate}]
set x [mos $x n 0.42 0.5 {mirror_gate vss} {en_b}]
set x [mos $x n 0.42 0.5 {code_b0 vss code_b1} {code0 code1}]
set x [mos $x n 0.42 0.5 {code_b2 vss code_b3} {code2 code3}]
set x [mos $x n 0.42 0.5 {code_b4 vss} {code4}]
set x [expr {$x + 0.6}]
set x [mos $x p 0.42 0.5 {code_b0 vdd code_b1} {code0 code1}]
set x [mos $x p 0.42 0.5 {code_b2 vdd code_b3} {code2 code3}]
set x [mos $x p 0.42 0.5 {code_b4 vdd} {code4}]

# segment switches, 5 um fingers
proc segment_switch {x fingers low high gate} {
    set cols {}
    set gates {}
    for {set i 0} {$i < $fingers} {incr i} {
        lappend cols [expr {$i % 2 ? $high : $low}]
        lappend gates $gate
    }
    lappend cols $low
    return [mos $x p 5 0.15 $cols $gates [list $gate top]]
}
set x [segment_switch $x 4 ladder6 ladder22 code_b4]
set x [segment_switch $x 6 ladder22 ladder30 code_b3]
set x [segment_switch $x 8 ladder30 ladder34 code_b2]
set x [segment_switch $x 12 ladder34 ladder36 code_b1]
set x [segment_switch $x 16 ladder36 ladder_tap code_b0]
set x [expr {$x + 0.6}]

# error-amplifier pair, ABBA about the shared tails
set x [mos $x n 2 1 {pass_gate amp_tail amp_mirror amp_tail pass_gate} {ladder_tap vwl vwl ladder_tap}]
set x [mos $x n 1 4 {amp_tail vss} {mirror_gate}]
set x [mos $x n 2.9 4 {vwl vss vwl} {mirror_gate mirror_gate}]
set x [mos $x n 0.42 0.5 {vwl vss} {en_b}]
set x [mos $x n 0.42 0.5 {en_b vss} {en}]
set x [expr {$x + 0.6}]
set x [mos $x p 0.42 0.5 {en_b vdd} {en}]
set x [mos $x p 0.42 0.5 {pass_gate vdd} {en}]
set x [mos $x p 1 1 {pass_gate vdd amp_mirror} {{amp_mirror pfetlvt} {amp_mirror pfetlvt}}]

# header and pass device, one array: vdd, header, pass_source, pass, vwl
set header {en_b pfethvt 0.15}
set pass {pass_gate pfetlvt 0.5}
set ps {pass_source 0.8}
set x [mos $x p 5 0.5 [list vdd $ps vwl $ps vdd $ps vwl $ps vdd] \
    [list $header $pass $pass $header $header $pass $pass $header] {en_b bottom}]

# rail straps from the vdd and vss tracks
foreach net {vdd vss} {
    down $net $strap($net) [expr {$track($net) + 0.16}]
    up $net $strap($net) $rail($net)
}

# resistor row: 132 res_high_po units at a 1.17 um pitch inside one guard
# ring, a dummy at each end; unit k is at x = row_x + (k - 65.5) * 1.17
set row_x 82.05
set row_y 45.4
set units 132
box values [grid $row_x] [grid $row_y] [grid $row_x] [grid $row_y]
magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 units \
    {*}[dict merge [sky130::sky130_fd_pr__res_high_po_0p69_defaults] [list l 13.485 nx $units guard 1]]

proc centre {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {[grid $x] - ($x1 + $x2) / 2}]
    set dy [expr {[grid $y] - ($y1 + $y2) / 2}]
    if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
    if {$dy > 0} { move n $dy } elseif {$dy < 0} { move s [expr {-$dy}] }
    select clear
}
centre units $row_x $row_y

proc unit_x {k} {
    global row_x
    return [expr {$row_x + ($k - 65.5) * 1.17}]
}

# head jumpers of a series string, whose first unit enters at the bottom
proc string_of {first last} {
    global row_y
    for {set k $first} {$k < $last} {incr k} {
        set side [expr {($k - $first) % 2 ? -1 : 1}]
        set y1 [expr {$row_y + $side * 8.3}]
        set y2 [expr {$row_y + $side * 8.795}]
        rect metal1 [expr {[unit_x $k] - 0.295}] [expr {min($y1, $y2)}] [expr {[unit_x [expr {$k + 1}]] + 0.295}] [expr {max($y1, $y2)}]
    }
}
# zero strings, Rref in two halves about the ladder, ladder, Miller zero
string_of 1 50
string_of 88 127
string_of 51 87
string_of 128 130

# bottom-head stubs to the tracks; a vss stub also ties the guard ring
proc head {k net} {
    global row_y
    set x [unit_x $k]
    up $net $x [expr {$row_y - 8.7}]
    if {$net eq "vss"} {
        rect viali [expr {$x - 0.085}] [expr {$row_y - 9.475}] [expr {$x + 0.085}] [expr {$row_y - 9.305}]
    }
}
foreach {k net} {
    1 ref_comp 10 ref_top 50 ref_mid 88 ref_mid 127 vss
    51 vdd 56 ladder6 72 ladder22 80 ladder30 84 ladder34 87 ladder36
    128 vwl
} {
    head $k $net
}

# top-head ends brought down between two units
proc descent {k net} {
    global row_y
    set x [unit_x $k]
    rect metal1 [expr {$x - 0.2}] [expr {$row_y + 7.0}] [expr {$x + 0.715}] [expr {$row_y + 7.4}]
    up $net [expr {$x + 0.585}] [expr {$row_y + 7.4}]
}
descent 87 ladder_tap
descent 130 miller

# shorted dummies, tied to the guard ring
foreach k [list 0 [expr {$units - 1}]] {
    set x [unit_x $k]
    rect metal1 [expr {$x - 0.295}] [expr {$row_y - 9.535}] [expr {$x + 0.295}] [expr {$row_y + 8.795}]
    rect viali [expr {$x - 0.085}] [expr {$row_y - 9.475}] [expr {$x + 0.085}] [expr {$row_y - 9.305}]
}

# capacitors: the reservoir on the upper row over the resistors, two more
# units, the Miller capacitors and their plates' ties on the lower row
proc capacitor {name size x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name \
        {*}[dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $size l $size]]
    centre $name $x $y
}
set upper_y 50.6
for {set i 0} {$i < 5} {incr i} {
    set reservoir_x($i) [expr {15.93 + $i * 33.06}]
    capacitor creservoir$i 30 $reservoir_x($i) $upper_y
}
set reservoir_x(5) 40.99
set reservoir_x(6) 74.05
capacitor creservoir5 30 $reservoir_x(5) 15.2
capacitor creservoir6 30 $reservoir_x(6) 15.2
capacitor cservo 22 11.93 19.2
capacitor cmiller 27 149.67 16.7

# a via2 on the margin of a bottom plate, right of its capm
proc bottom_plate {x size net} {
    global track rail reach
    set via_x [expr {$x + $size / 2.0 - 0.47}]
    if {$net eq "vss"} {
        set y $rail(vss)
    } else {
        set y $track($net)
        lappend reach($net) $via_x
    }
    square via2 $via_x $y 0.28
}
bottom_plate $reservoir_x(5) 30 vss
bottom_plate $reservoir_x(6) 30 vss
bottom_plate 11.93 22 servo_out
bottom_plate 149.67 27 pass_gate

# upper bottom plates joined in m3, and carried across the corridor to the
# lower reservoir units
for {set i 0} {$i < 4} {incr i} {
    rect metal3 [expr {$reservoir_x($i) + 15.93}] 35.4 [expr {$reservoir_x([expr {$i + 1}]) - 15.93}] 65.8
}
foreach i {5 6} {
    rect metal3 [expr {$reservoir_x($i) - 12}] 30.0 [expr {$reservoir_x($i) - 10}] 35.8
}

# top plates: m4 into the corridor, m3 islands down to the m2 tracks
lassign $plate_bar bar1 bar2
proc island {x net} {
    global track bar1 bar2 reach
    set y $track($net)
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {($bar1 + $bar2) / 2 + 0.22}]
    square via2 $x $y 0.28
    square via3 $x [expr {($bar1 + $bar2) / 2}] 0.32
    rect metal4 [expr {$x - 0.3}] $bar1 [expr {$x + 0.3}] $bar2
    lappend reach($net) $x
}
# a stub 0.1 um into the top plate, whose edge is 0.195 um inside the capm
proc top_plate {x y size} {
    global bar1 bar2
    set edge [expr {$size / 2.0 - 0.295}]
    if {$y > $bar2} {
        rect metal4 [expr {$x - 1.5}] $bar1 [expr {$x + 1.5}] [expr {$y - $edge}]
    } else {
        rect metal4 [expr {$x - 1.5}] [expr {$y + $edge}] [expr {$x + 1.5}] $bar2
    }
}
for {set i 0} {$i < 5} {incr i} { top_plate $reservoir_x($i) $upper_y 30 }
foreach i {5 6} { top_plate $reservoir_x($i) 15.2 30 }
rect metal4 [expr {$reservoir_x(0) - 1.5}] $bar1 [expr {$reservoir_x(4) + 1.5}] $bar2
island 100 vwl
island 130 vwl
top_plate 4 19.2 22
island 4 ref_comp
top_plate 158.67 16.7 27
island 158.67 miller

# ports on the tracks and rails at the left edge
foreach net {vwl vref en code0 code1 code2 code3 code4} {
    lappend reach($net) 0.3
}

# m2 tracks over all their stubs
foreach net [array names reach] {
    set xs [lsort -real $reach($net)]
    set y $track($net)
    rect metal2 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.15}]
}
set width 164.1
foreach net {vdd vss} {
    rect metal2 0 [expr {$rail($net) - 0.3}] $width [expr {$rail($net) + 0.3}]
}

proc port_label {name layer x y} {
    rect $layer [expr {$x - 0.07}] [expr {$y - 0.07}] [expr {$x + 0.07}] [expr {$y + 0.07}]
    label $name c $layer
}
foreach net {vwl vref en code0 code1 code2 code3 code4} {
    port_label $net metal2 0.3 $track($net)
}
foreach net {vdd vss} {
    port_label $net metal2 0.3 $rail($net)
}

# inner nets of both loops named on their tracks, so that a bench finds the
# loop breaks by name on a drawing that no longer matches the schematic
foreach net {amp_tail amp_mirror pass_gate servo_tail servo_mirror servo_out ref_top} {
    port_label $net metal2 [lindex $reach($net) 0] $track($net)
}

select top cell
gds write $out/wl_regulator.gds
puts "wrote $out/wl_regulator.gds"
quit -noprompt
