# Nepramp ramp cell layout

# sizes from circuits/nepramp_ramp.spice
set unit_w 10.0
set unit_l 10.0
set cascode_w 20.0
set cascode_l 0.5
set cr_side 29.38
set reset_w 10.0
set reset_dummy_w 4.0
set inverter_n_w 1.0
set inverter_p_w 2.0
set short_l 0.15

# row height, contact and spacings
set row 0.42
set cut 0.17
set gap 0.6
set end_gap 3.0

# Each cascode is drawn as two fingers across its unit's strip, so its width must be twice the unit's.
if {$cascode_w != 2 * $unit_w} {
    error "nepramp_ramp: cascode width $cascode_w is not two unit strips"
}

source [file join [file dirname [info script]] cell.tcl]

drc off
snap internal
load nepramp_ramp

# Draw a diffusion contact row with its local interconnect
proc contact_row {type x0 x1 y0} {
    global row cut
    set c0 [expr {$y0 + ($row - $cut) / 2}]
    set c1 [expr {$c0 + $cut}]
    rect $type [expr {$x0 + 0.1}] $c0 [expr {$x1 - 0.1}] $c1
    rect li [expr {$x0 + 0.02}] $c0 [expr {$x1 - 0.02}] $c1
}

# Drop a local interconnect to metal1 contact on a contact row
proc mcon_row {x0 x1 y0} {
    global row cut
    set c0 [expr {$y0 + ($row - $cut) / 2}]
    rect viali $x0 $c0 $x1 [expr {$c0 + $cut}]
    rect m1 [expr {$x0 - 0.06}] [expr {$c0 - 0.06}] [expr {$x1 + 0.06}] [expr {$c0 + $cut + 0.06}]
}

# poly pad and contact at the end of a short gate whose bottom edge is at yg
proc gate_contact {x0 yg} {
    global short_l cut
    rect poly $x0 [expr {$yg - 0.11}] [expr {$x0 + 0.65}] [expr {$yg + $short_l + 0.11}]
    rect pc [expr {$x0 + 0.1}] [expr {$yg - 0.01}] [expr {$x0 + 0.5}] [expr {$yg + $cut - 0.01}]
    rect li [expr {$x0 + 0.02}] [expr {$yg - 0.01}] [expr {$x0 + 0.58}] [expr {$yg + $cut - 0.01}]
    rect viali [expr {$x0 + 0.2}] [expr {$yg - 0.01}] [expr {$x0 + 0.4}] [expr {$yg + $cut - 0.01}]
}

# mirror column rows, bottom to top
set y_source 0.0
set y_mirror_gate $row
set y_nr [expr {$y_mirror_gate + $unit_l}]
set y_cascode1 [expr {$y_nr + $row}]
set y_drain [expr {$y_cascode1 + $cascode_l}]
set y_cascode2 [expr {$y_drain + $row}]
set y_nr_top [expr {$y_cascode2 + $cascode_l}]
set y_column_top [expr {$y_nr_top + $row}]

# column places: dummy, eight units (reference a, output b), dummy
set pattern {a b b a a b b a}
set x_first [expr {$unit_w + $end_gap}]
set pitch [expr {$unit_w + $gap}]
set x_last_end [expr {$x_first + 7 * $pitch + $unit_w}]
set x_dummy_right [expr {$x_last_end + $end_gap}]
set x_array_end [expr {$x_dummy_right + $unit_w}]

# buses in metal2 above the array: bottom edge of each
set bus_w 0.5
set bus(vgp) 13.6
set bus(nr) 14.6
set bus(no) 15.6
set bus(x) 16.6
set bus(vgc) 17.6
set bus(ramp) 19.6
set strap_top [expr {$bus(ramp) + $bus_w + 0.1}]

# well, taps and vdd rail under the array
rect nwell -1.8 -2.0 [expr {$x_array_end + 1.8}] [expr {$y_column_top + 0.6}]
rect nsubdiff -0.5 -1.2 [expr {$x_array_end + 0.5}] -0.78
contact_row nsc -0.5 [expr {$x_array_end + 0.5}] -1.2
mcon_row -0.3 [expr {$x_array_end + 0.3}] -1.2
rect m1 -1.0 -1.3 117.5 0.33

# mirror and cascode columns
proc column {x0} {
    global unit_w y_source y_nr y_drain y_nr_top y_column_top
    rect pdiff $x0 $y_source [expr {$x0 + $unit_w}] $y_column_top
    foreach y [list $y_source $y_nr $y_drain $y_nr_top] {
        contact_row pdc $x0 [expr {$x0 + $unit_w}] $y
    }
    mcon_row [expr {$x0 + 0.3}] [expr {$x0 + $unit_w - 0.3}] $y_source
}

proc gate_strips {x0 x1} {
    global y_mirror_gate y_cascode1 y_cascode2 unit_l cascode_l
    rect poly $x0 $y_mirror_gate $x1 [expr {$y_mirror_gate + $unit_l}]
    rect poly $x0 $y_cascode1 $x1 [expr {$y_cascode1 + $cascode_l}]
    rect poly $x0 $y_cascode2 $x1 [expr {$y_cascode2 + $cascode_l}]
}

# Tie a dummy column to vdd through a strap on its outer side
proc dummy {x0 side} {
    global unit_w y_source y_nr y_drain y_nr_top y_mirror_gate y_cascode1 y_cascode2 unit_l cascode_l row cut
    set x1 [expr {$x0 + $unit_w}]
    if {$side < 0} {
        gate_strips [expr {$x0 - 0.8}] [expr {$x1 + 0.2}]
        set s0 [expr {$x0 - 0.7}]
        set s1 [expr {$x0 - 0.33}]
        set row0 $s0
        set row1 $x1
    } else {
        gate_strips [expr {$x0 - 0.2}] [expr {$x1 + 0.8}]
        set s0 [expr {$x1 + 0.33}]
        set s1 [expr {$x1 + 0.7}]
        set row0 $x0
        set row1 $s1
    }
    column $x0
    rect li $s0 [expr {$y_source + 0.1}] $s1 [expr {$y_nr_top + $row - 0.1}]
    foreach y [list $y_source $y_nr $y_drain $y_nr_top] {
        rect li $row0 [expr {$y + ($row - $cut) / 2}] $row1 [expr {$y + ($row + $cut) / 2}]
    }
    set p0 [expr {$s0 + 0.1}]
    set p1 [expr {$s1 - 0.1}]
    rect pc $p0 [expr {$y_mirror_gate + 0.18}] $p1 [expr {$y_mirror_gate + $unit_l - 0.18}]
    foreach y [list $y_cascode1 $y_cascode2] {
        rect pc $p0 [expr {$y + ($cascode_l - $cut) / 2}] $p1 [expr {$y + ($cascode_l + $cut) / 2}]
    }
}

dummy 0.0 -1
dummy $x_dummy_right 1

# Share one poly strip per gate across the eight units
set vgp_poly0 [expr {$unit_w + 0.8}]
set vgc_poly0 [expr {$unit_w + 1.95}]
rect poly $vgp_poly0 $y_mirror_gate [expr {$x_array_end - $vgp_poly0}] [expr {$y_mirror_gate + $unit_l}]
foreach y [list $y_cascode1 $y_cascode2] {
    rect poly $vgc_poly0 $y [expr {$x_array_end - $vgc_poly0}] [expr {$y + $cascode_l}]
}

set index 0
foreach group $pattern {
    set x0 [expr {$x_first + $index * $pitch}]
    column $x0
    if {$group eq "a"} {
        set node nr
        set drain x
    } else {
        set node no
        set drain ramp
    }

    # straps: inner node on the left edge, drain in the middle, both up to the top bus
    set n0 [expr {$x0 + 0.15}]
    set n1 [expr {$x0 + 0.65}]
    set d0 [expr {$x0 + $unit_w / 2 - 0.25}]
    set d1 [expr {$x0 + $unit_w / 2 + 0.25}]
    mcon_row [expr {$n0 + 0.1}] [expr {$n1 - 0.1}] $y_nr
    mcon_row [expr {$n0 + 0.1}] [expr {$n1 - 0.1}] $y_nr_top
    mcon_row [expr {$d0 + 0.1}] [expr {$d1 - 0.1}] $y_drain
    rect m1 $n0 [expr {$y_nr + 0.08}] $n1 $strap_top
    rect m1 $d0 [expr {$y_drain + 0.06}] $d1 $strap_top
    rect m2c $n0 $bus($node) $n1 [expr {$bus($node) + $bus_w}]
    rect m2c $d0 $bus($drain) $d1 [expr {$bus($drain) + $bus_w}]
    incr index
}

# gate contacts in both end gaps, mirrored about the array's centre
proc mirrored {layer x0 y0 x1 y1} {
    global x_array_end
    rect $layer $x0 $y0 $x1 $y1
    rect $layer [expr {$x_array_end - $x1}] $y0 [expr {$x_array_end - $x0}] $y1
}

set g0 [expr {$unit_w + 1.0}]
mirrored pc [expr {$g0 + 0.15}] [expr {$y_mirror_gate + 0.18}] [expr {$g0 + 0.45}] [expr {$y_mirror_gate + $unit_l - 0.18}]
mirrored li [expr {$g0 + 0.07}] [expr {$y_mirror_gate + 0.18}] [expr {$g0 + 0.53}] [expr {$y_mirror_gate + $unit_l - 0.18}]
mirrored viali [expr {$g0 + 0.2}] [expr {$y_mirror_gate + 0.28}] [expr {$g0 + 0.4}] [expr {$y_mirror_gate + $unit_l - 0.28}]
mirrored m1 $g0 [expr {$y_mirror_gate + 0.18}] [expr {$g0 + 0.6}] [expr {$bus(vgp) + $bus_w + 0.1}]
mirrored m2c $g0 $bus(vgp) [expr {$g0 + 0.6}] [expr {$bus(vgp) + $bus_w}]

set c0 [expr {$unit_w + 2.0}]
foreach y [list $y_cascode1 $y_cascode2] {
    set p0 [expr {$y + ($cascode_l - $cut) / 2}]
    mirrored pc [expr {$c0 + 0.15}] $p0 [expr {$c0 + 0.45}] [expr {$p0 + $cut}]
    mirrored viali [expr {$c0 + 0.2}] $p0 [expr {$c0 + 0.4}] [expr {$p0 + $cut}]
}
mirrored li [expr {$c0 + 0.07}] [expr {$y_cascode1 + 0.165}] [expr {$c0 + 0.53}] [expr {$y_cascode2 + 0.335}]
mirrored m1 $c0 [expr {$y_cascode1 + 0.06}] [expr {$c0 + 0.6}] [expr {$bus(vgc) + $bus_w + 0.1}]
mirrored m2c $c0 $bus(vgc) [expr {$c0 + 0.6}] [expr {$bus(vgc) + $bus_w}]

foreach name {vgc vgp nr no x} {
    rect m2 [expr {$g0 - 0.1}] $bus($name) [expr {$x_array_end - $g0 + 0.1}] [expr {$bus($name) + $bus_w}]
}
rect m2 [expr {$g0 - 0.1}] $bus(ramp) 121.4 [expr {$bus(ramp) + $bus_w}]

# reset inverter: pmos on the vdd rail, nmos above, gates joined on the left
rect nwell 114.4 -1.8 117.6 2.4
rect nsubdiff 115.0 -1.2 117.0 -0.78
contact_row nsc 115.0 117.0 -1.2
mcon_row 115.2 116.8 -1.2
rect pdiff 115.0 0.8 [expr {115.0 + $inverter_p_w}] [expr {0.8 + 2 * $row + $short_l}]
rect ndiff 115.5 3.2 [expr {115.5 + $inverter_n_w}] [expr {3.2 + 2 * $row + $short_l}]
rect poly 114.3 [expr {0.8 + $row}] 117.2 [expr {0.8 + $row + $short_l}]
rect poly 114.3 [expr {3.2 + $row}] 116.7 [expr {3.2 + $row + $short_l}]
rect poly 114.3 [expr {0.8 + $row}] 114.9 [expr {3.2 + $row + $short_l}]
contact_row pdc 115.0 117.0 0.8
contact_row pdc 115.0 117.0 [expr {0.8 + $row + $short_l}]
contact_row ndc 115.5 116.5 3.2
contact_row ndc 115.5 116.5 [expr {3.2 + $row + $short_l}]
mcon_row 115.2 116.8 0.8
rect m1 115.0 0.33 117.0 1.15

# inverter output rst_gb in local interconnect, then metal2 to the dummy's gate
rect li 115.5 1.5 116.5 3.5
rect viali 115.75 2.3 116.25 2.6
rect m1 115.6 2.15 116.4 2.75
rect m2c 115.7 2.2 116.3 2.7
rect m2 115.6 2.2 122.35 2.7
rect m2 121.7 2.2 122.5 8.45

# rst_g from the inverter's gate to the switch's gate
rect pc 114.4 2.3 114.7 2.6
rect li 114.32 2.3 114.78 2.6
rect viali 114.45 2.3 114.65 2.6
rect m1 113.2 2.2 114.75 2.7
rect m1 113.2 2.2 113.7 6.75

# substrate tap and vss plate
rect psubdiff 114.5 5.0 124.0 5.42
contact_row psc 114.5 124.0 5.0
mcon_row 118.0 123.5 5.0
rect li 115.52 3.895 124.0 4.065
rect viali 118.0 3.895 123.5 4.065
rect m1 117.5 3.83 124.2 6.36
rect m1 123.0 -2.5 124.2 3.83

# reset switch: vss row, gate rst_g, ramp row
set y_reset 6.0
rect ndiff 114.0 $y_reset [expr {114.0 + $reset_w}] [expr {$y_reset + 2 * $row + $short_l}]
rect poly 113.55 [expr {$y_reset + $row}] 124.2 [expr {$y_reset + $row + $short_l}]
gate_contact 113.1 [expr {$y_reset + $row}]
contact_row ndc 114.0 124.0 $y_reset
contact_row ndc 114.0 124.0 [expr {$y_reset + $row + $short_l}]
mcon_row 118.0 123.5 $y_reset
mcon_row 114.3 123.7 [expr {$y_reset + $row + $short_l}]

# charge dummy: both rows on the ramp, gate rst_gb contacted on the right
set y_dummy 7.6
rect ndiff 116.5 $y_dummy [expr {116.5 + $reset_dummy_w}] [expr {$y_dummy + 2 * $row + $short_l}]
rect poly 116.3 [expr {$y_dummy + $row}] 121.9 [expr {$y_dummy + $row + $short_l}]
gate_contact 121.75 [expr {$y_dummy + $row}]
rect m1 121.7 7.75 122.5 8.45
rect m2c 121.8 7.85 122.4 8.35
set dummy_end [expr {116.5 + $reset_dummy_w}]
contact_row ndc 116.5 $dummy_end $y_dummy
contact_row ndc 116.5 $dummy_end [expr {$y_dummy + $row + $short_l}]
mcon_row 116.8 [expr {$dummy_end - 0.3}] $y_dummy
mcon_row 116.8 [expr {$dummy_end - 0.3}] [expr {$y_dummy + $row + $short_l}]

# ramp from the switch and dummy up to the bus
rect m1 118.75 [expr {$y_reset + $row + $short_l}] 119.25 [expr {$bus(ramp) + $bus_w + 0.1}]
rect m2c 118.75 $bus(ramp) 119.25 [expr {$bus(ramp) + $bus_w}]

# ramp capacitor: bottom plate vss on metal3, top plate ramp through metal4
set cap_x0 127.0
set cap_y0 -1.0
set cap_x1 [expr {$cap_x0 + $cr_side}]
set cap_y1 [expr {$cap_y0 + $cr_side}]
rect m3 [expr {$cap_x0 - 1.5}] [expr {$cap_y0 - 1.5}] [expr {$cap_x1 + 1.5}] [expr {$cap_y1 + 1.5}]
rect mimcap $cap_x0 $cap_y0 $cap_x1 $cap_y1

# Contact the top plate through a short strip only. Magic counts metal4 over the
# bottom plate as ramp wiring even where the top plate shields it.
set strip_y0 [expr {$bus(ramp) - 2.75}]
rect m4 [expr {$cap_x0 + 0.9}] [expr {$strip_y0 - 0.1}] [expr {$cap_x0 + 2.1}] [expr {$strip_y0 + 6.1}]
rect mimcc [expr {$cap_x0 + 1.0}] $strip_y0 [expr {$cap_x0 + 2.0}] [expr {$strip_y0 + 6.0}]
rect m4 121.8 [expr {$bus(ramp) - 0.15}] [expr {$cap_x0 + 1.0}] [expr {$bus(ramp) + $bus_w + 0.15}]
rect m3 120.6 [expr {$bus(ramp) - 0.1}] 122.6 [expr {$bus(ramp) + $bus_w + 0.1}]
rect m3c 120.7 $bus(ramp) 121.3 [expr {$bus(ramp) + $bus_w}]
rect v3 121.9 [expr {$bus(ramp) - 0.05}] 122.5 [expr {$bus(ramp) + $bus_w + 0.05}]

# bottom plate down to the vss plate
rect m3 122.8 [expr {$cap_y0 - 1.5}] [expr {$cap_x0 - 1.5}] [expr {$cap_y0 - 0.7}]
rect m2 123.0 -2.5 125.3 -1.7
rect m2c 123.1 -2.4 123.7 -1.8
rect m3c 124.6 -2.4 125.2 -1.8

# ports
label_port vdd m1 -1.0 -1.3 0.0 0.33 1
label_port vss m1 123.0 -2.5 124.2 -1.7 2
label_port vgp m2 $g0 $bus(vgp) [expr {$g0 + 0.6}] [expr {$bus(vgp) + $bus_w}] 3
label_port vgc m2 $c0 $bus(vgc) [expr {$c0 + 0.6}] [expr {$bus(vgc) + $bus_w}] 4
label_port x m2 30.0 $bus(x) 31.0 [expr {$bus(x) + $bus_w}] 5
label_port ramp m2 100.0 $bus(ramp) 101.0 [expr {$bus(ramp) + $bus_w}] 6
label_port rst_g m1 113.2 3.0 113.7 3.5 7

# check and write
finish_cell nepramp_ramp
quit -noprompt
