# Nepramp comparator cell layout

# sizes from circuits/nepramp_comp.spice
set pair1_w 100.0
set pair1_l 1.2
set pair2_w 16.0
set pair2_l 1.0
set pair3_w 4.0
set pair3_l 0.5
set tail1_w 112.0
set tail2_w 48.0
set tail3_w 48.0
set tail_l 0.5
set bias_w 16.0
set mirror_w 10.0
set mirror_l 10.0
set mirror_cascode_w 20.0
set mirror_cascode_l 0.5
set sink_l 2.0
set diode_w 2.0
set sink_tail_w 6.0
set sink_pullup_w 2.0
set sink_leak_w 4.0
set short_l 0.15
set pullup_bias_w 1.0
set pullup_w 1.0
set pulldown_w 3.0
set leak_w 0.42
set leak_l 1.0
set square_p_w 0.42
set square_p_l 1.0
set square_n_w 1.0
set out_p_w 2.0
set out_n_w 1.0
set leak_pullup_w 0.42
set leak_pullup_l 8.0
set r1_w 1.41
set r1_l 29.7
set r2_w 0.35
set r2_l 39.0
set r3_w 0.35
set r3_l 43.0
set rc_w 0.35
set rc_l 20.0
set rb_w 0.35
set rb_l 207.0
set cap_bias 15.0
set cap_cancel 3.5
set cap_boost 5.0

# finger splits
set pair1_finger 25.0
set pair2_finger 8.0
set tail_finger 8.0
set mirror_cascode_finger 10.0
# Each strip of xrb brings its own end resistance, so the eight strips read about 3% above one strip.
set rb_segments 8

# Every wide device is drawn as parallel fingers, so each split must add up to the schematic width.
foreach {name width finger count} [list \
        pair1 $pair1_w $pair1_finger 4 pair2 $pair2_w $pair2_finger 2 \
        tail1 $tail1_w $tail_finger 14 tail2 $tail2_w $tail_finger 6 tail3 $tail3_w $tail_finger 6 \
        bias $bias_w $tail_finger 2 mirror_cascode $mirror_cascode_w $mirror_cascode_finger 2 \
        sink_tail $sink_tail_w $diode_w 3 sink_leak $sink_leak_w $diode_w 2] {
    if {abs($finger * $count - $width) > 1e-6} {
        error "nepramp_comp: $name drawn as $count x $finger um, schematic has $width um"
    }
}

# contacted region, gate bar and track sizes
set region 0.6
set bar_gap 0.4
set bar_h 0.45
set track 0.32
set head 2.16

source [file join [file dirname [info script]] cell.tcl]

drc off
snap internal
load nepramp_comp

# Draw gates on one diffusion strip. Items alternate region nets and gates {net length side},
# and each gate runs to a poly bar above (t) or below (b) the strip that joins its net.
proc island {name kind x0 y0 fw items} {
    global region bar_gap bar_h isl
    set diff [dict get {n ndiff p pdiff plvt pdiff} $kind]
    set cont [dict get {n ndc p pdc plvt pdc} $kind]
    set fet [dict get {n nfet p pfet plvt pfetlvt} $kind]
    set y1 [expr {$y0 + $fw}]
    set isl($name,y) [list $y0 $y1]
    set isl($name,regions) {}
    set x $x0
    set bars {}
    foreach item $items {
        if {[llength $item] == 1} {
            set xc [expr {$x + $region / 2}]
            lappend isl($name,regions) [list $item $xc]
            rect $cont [expr {$xc - 0.085}] [expr {$y0 + 0.06}] [expr {$xc + 0.085}] [expr {$y1 - 0.06}]
            rect li [expr {$xc - 0.085}] [expr {$y0 - 0.02}] [expr {$xc + 0.085}] [expr {$y1 + 0.02}]
            rect viali [expr {$xc - 0.085}] [expr {$y0 + 0.06}] [expr {$xc + 0.085}] [expr {$y1 - 0.06}]
            rect m1 [expr {$xc - 0.16}] $y0 [expr {$xc + 0.16}] $y1
            set x [expr {$x + $region}]
        } else {
            lassign $item net length side
            set g1 [expr {$x + $length}]
            if {$side eq "t"} {
                set p0 [expr {$y0 - 0.13}]
                set p1 [expr {$y1 + $bar_gap + $bar_h}]
            } else {
                set p0 [expr {$y0 - $bar_gap - $bar_h}]
                set p1 [expr {$y1 + 0.13}]
            }
            rect poly $x $p0 $g1 $p1
            dict lappend bars "$net $side" $x $g1
            set x $g1
        }
    }
    rect $diff $x0 $y0 $x $y1

    # channels over the diffusion, then the bars
    set x $x0
    foreach item $items {
        if {[llength $item] == 1} {
            set x [expr {$x + $region}]
        } else {
            set g1 [expr {$x + [lindex $item 1]}]
            rect $fet $x $y0 $g1 $y1
            set x $g1
        }
    }
    set isl($name,x) [list $x0 $x]
    dict for {key spans} $bars {
        lassign $key net side
        set b0 [tcl::mathfunc::min {*}$spans]
        set b1 [tcl::mathfunc::max {*}$spans]
        if {$b1 - $b0 < 0.6} {
            set mid [expr {($b0 + $b1) / 2}]
            set b0 [expr {$mid - 0.3}]
            set b1 [expr {$mid + 0.3}]
        }
        if {$side eq "t"} {
            set c0 [expr {$y1 + $bar_gap}]
        } else {
            set c0 [expr {$y0 - $bar_gap - $bar_h}]
        }
        rect poly $b0 $c0 $b1 [expr {$c0 + $bar_h}]
        set isl($name,bar,$net) [list $b0 $b1 [expr {$c0 + $bar_h / 2}]]
    }
}

# region and gate bar places
proc region_x {name index} {
    global isl
    return [lindex [lindex $isl($name,regions) $index] 1]
}

proc bar_y {name net} {
    global isl
    return [lindex $isl($name,bar,$net) 2]
}

proc first_region {name net} {
    global isl
    foreach entry $isl($name,regions) {
        if {[lindex $entry 0] eq $net} {
            return [lindex $entry 1]
        }
    }
}

# Drop a via1 on a region's strip at y, stretching the strip if y is off the diffusion
proc region_via {name index y} {
    global isl
    set xc [region_x $name $index]
    lassign $isl($name,y) y0 y1
    rect m1 [expr {$xc - 0.16}] [expr {min($y0, $y - 0.16)}] [expr {$xc + 0.16}] [expr {max($y1, $y + 0.16)}]
    rect m2 [expr {$xc - 0.16}] [expr {$y - 0.16}] [expr {$xc + 0.16}] [expr {$y + 0.16}]
    rect m2c [expr {$xc - 0.13}] [expr {$y - 0.13}] [expr {$xc + 0.13}] [expr {$y + 0.13}]
}

# Join every region of a net with a metal2 track at y, optionally stretched to x0 and x1
proc track {name net y {x0 ""} {x1 ""}} {
    global isl
    set xs {}
    set index 0
    foreach entry $isl($name,regions) {
        if {[lindex $entry 0] eq $net} {
            region_via $name $index $y
            lappend xs [lindex $entry 1]
        }
        incr index
    }
    set a [expr {[tcl::mathfunc::min {*}$xs] - 0.16}]
    set b [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
    if {$x0 ne ""} { set a [expr {min($a, $x0)}] }
    if {$x1 ne ""} { set b [expr {max($b, $x1)}] }
    rect m2 $a [expr {$y - 0.16}] $b [expr {$y + 0.16}]
}

# Contact a gate bar at x up to metal1, and to metal2 if asked
proc gate_pad {name net x {via 1}} {
    set y [bar_y $name $net]
    rect poly [expr {$x - 0.3}] [expr {$y - 0.225}] [expr {$x + 0.3}] [expr {$y + 0.225}]
    rect pc [expr {$x - 0.2}] [expr {$y - 0.085}] [expr {$x + 0.2}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.28}] [expr {$y - 0.085}] [expr {$x + 0.28}] [expr {$y + 0.085}]
    rect viali [expr {$x - 0.1}] [expr {$y - 0.085}] [expr {$x + 0.1}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    if {$via} {
        rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        rect m2c [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
}

# Stack a via from metal2 up to metal3, or from metal3 to metal4, at a point
proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3c [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# Draw a straight res_high_po strip upward from its bottom head at (x, y) with
# contacted heads on metal1. Magic extracts the body length plus 0.16 um.
proc resistor {name x y w l} {
    global head res
    set body [expr {$l - 0.16}]
    set y1 [expr {$y + $head}]
    set y2 [expr {$y1 + $body}]
    set y3 [expr {$y2 + $head}]
    rect xpc $x $y [expr {$x + $w}] $y1
    rect xhrpoly $x $y1 [expr {$x + $w}] $y2
    rect xpc $x $y2 [expr {$x + $w}] $y3
    foreach {h0 h1} [list $y $y1 $y2 $y3] {
        rect viali [expr {$x + 0.08}] [expr {$h0 + 0.09}] [expr {$x + $w - 0.08}] [expr {$h1 - 0.09}]
        rect m1 [expr {$x + 0.02}] [expr {$h0 + 0.03}] [expr {$x + $w - 0.02}] [expr {$h1 - 0.03}]
    }
    set res($name) [list $x [expr {$x + $w}] $y $y3]
}

# A resistor head's centre: bottom (b) or top (t)
proc head_xy {name end} {
    global res head
    lassign $res($name) x0 x1 y0 y3
    set xc [expr {($x0 + $x1) / 2}]
    if {$end eq "b"} {
        return [list $xc [expr {$y0 + $head / 2}]]
    }
    return [list $xc [expr {$y3 - $head / 2}]]
}

# Drop a via1 with its metal2 pad on a resistor head at height dy from the head's centre
proc head_via {name end {dy 0.0}} {
    lassign [head_xy $name $end] xc yc
    set y [expr {$yc + $dy}]
    rect m2 [expr {$xc - 0.16}] [expr {$y - 0.16}] [expr {$xc + 0.16}] [expr {$y + 0.16}]
    rect m2c [expr {$xc - 0.13}] [expr {$y - 0.13}] [expr {$xc + 0.13}] [expr {$y + 0.13}]
    return [list $xc $y]
}

# Draw a MIM with its metal3 bottom plate and a metal4 top plate contact
proc mim {name x y side} {
    global cap
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + $side + 0.3}] [expr {$y + $side + 0.3}]
    rect mimcap $x $y [expr {$x + $side}] [expr {$y + $side}]
    set c0 [expr {$side / 2 - 0.6}]
    rect mimcc [expr {$x + $c0}] [expr {$y + $c0}] [expr {$x + $c0 + 1.2}] [expr {$y + $c0 + 1.2}]
    rect m4 [expr {$x + $c0 - 0.1}] [expr {$y + $c0 - 0.1}] [expr {$x + $c0 + 1.3}] [expr {$y + $c0 + 1.3}]
    set cap($name) [list $x $y [expr {$x + $side}] [expr {$y + $side}]]
}

# Tie a dummy's gate and both ends together on metal1 at its bar
proc tie_dummy {name} {
    global isl
    set net vdd
    set y [bar_y $name $net]
    set left [region_x $name 0]
    set right [region_x $name 1]
    gate_pad $name $net [expr {($left + $right) / 2}] 0
    lassign $isl($name,y) y0 y1
    if {$y > $y1} {
        rect m1 [expr {$left - 0.16}] $y0 [expr {$right + 0.16}] [expr {$y + 0.16}]
        rect m1 [expr {$left + 0.16}] $y0 [expr {$right - 0.16}] [expr {$y - 0.16}]
    }
}

# Go down or up in metal3 from one metal2 point to another height, then along metal2 to x1
proc drop {x y0 y1 x1} {
    via2 $x $y0
    via2 $x $y1
    rect m3 [expr {$x - 0.2}] [expr {min($y0, $y1) - 0.2}] [expr {$x + 0.2}] [expr {max($y0, $y1) + 0.2}]
    rect m2 [expr {min($x, $x1) - 0.16}] [expr {$y1 - 0.16}] [expr {max($x, $x1) + 0.16}] [expr {$y1 + 0.16}]
}

# Join a drain region to an inverter's two gates on metal2 and metal3
proc inverter_input {net drain n_island p_island y} {
    global isl
    set x [expr {[lindex $isl($n_island,bar,$net) 0] + 0.3}]
    region_via $drain 0 $y
    gate_pad $n_island $net $x
    gate_pad $p_island $net $x
    rect m2 [expr {[region_x $drain 0] - 0.16}] [expr {$y - 0.16}] $x [expr {$y + 0.16}]
    via2 $x $y
    via2 $x [bar_y $n_island $net]
    via2 $x [bar_y $p_island $net]
    rect m3 [expr {$x - 0.2}] [expr {[bar_y $n_island $net] - 0.2}] [expr {$x + 0.2}] [expr {[bar_y $p_island $net] + 0.2}]
}

# levels, bottom to top
set y_res_top 51.6
set y_nwell 52.0
set y_pair1 54.0
set y_pair2 58.0
set y_pair3 60.0
set y_mirror 80.0
set y_tail 82.0
set y_rail 91.6
set y_well_top 93.2
set x_well 8.5
set x_well_end 81.8
set x_end 98.8
set y_bias 40.0
set y_nrow 47.5
set y_prow 54.0

# rails: vss with substrate taps at the bottom, vdd with well taps at the top
rect m1 0.0 0.0 $x_end 1.2
rect m2 0.0 0.0 $x_end 1.2
rect m2c 0.3 0.44 [expr {$x_end - 0.3}] 0.76
rect psubdiff 0.3 0.3 [expr {$x_end - 0.3}] 0.9
rect psc 0.4 0.515 [expr {$x_end - 0.4}] 0.685
rect li 0.32 0.515 [expr {$x_end - 0.32}] 0.685
rect viali 0.5 0.515 [expr {$x_end - 0.5}] 0.685
set x_rail [expr {$x_well + 0.2}]
rect nwell $x_well $y_nwell $x_well_end $y_well_top
rect m1 $x_rail $y_rail $x_end [expr {$y_rail + 1.0}]
rect m2 $x_rail $y_rail $x_end [expr {$y_rail + 1.0}]
rect m2c [expr {$x_rail + 0.3}] [expr {$y_rail + 0.34}] [expr {$x_end - 0.3}] [expr {$y_rail + 0.66}]
rect nsubdiff [expr {$x_well + 0.5}] [expr {$y_rail + 0.2}] [expr {$x_well_end - 0.8}] [expr {$y_rail + 0.8}]
rect nsc [expr {$x_well + 0.6}] [expr {$y_rail + 0.415}] [expr {$x_well_end - 0.9}] [expr {$y_rail + 0.585}]
rect li [expr {$x_well + 0.52}] [expr {$y_rail + 0.415}] [expr {$x_well_end - 0.82}] [expr {$y_rail + 0.585}]
rect viali [expr {$x_well + 0.7}] [expr {$y_rail + 0.415}] [expr {$x_well_end - 1.0}] [expr {$y_rail + 0.585}]
set y_vdd [expr {$y_rail + 0.5}]

# Run a second well tap along the lower edge, in local interconnect only under the
# output stage, so that every PMOS lies within 15 um of a tap.
rect nsubdiff 9.0 52.2 69.5 52.62
rect nsc 9.1 52.325 69.4 52.495
rect li 9.02 52.325 69.48 52.495
rect viali 9.2 52.325 48.8 52.495
rect m1 9.0 52.23 49.0 52.59

# Add tap columns on both sides of the first pair, whose fingers are too tall for the edge taps to reach.
foreach {x0 x1} {8.7 9.1 30.8 31.4} {
    rect nsubdiff $x0 52.2 $x1 79.0
    rect nsc [expr {$x0 + 0.115}] 52.9 [expr {$x1 - 0.115}] 78.8
    rect li [expr {$x0 + 0.115}] 52.82 [expr {$x1 - 0.115}] 78.88
    rect viali [expr {$x0 + 0.115}] 52.9 [expr {$x1 - 0.115}] 78.8
    rect m1 $x0 52.23 $x1 79.0
}

# input pair: AABBBBAA fingers with a dummy at each end, sources outermost so both drains see the same neighbours
set x_pair1 9.5
set a [list ramp $pair1_l t]
set b [list vth $pair1_l b]
set dummy [list vdd [list vdd $pair1_l t] vdd]
island pair1_left plvt $x_pair1 $y_pair1 $pair1_finger $dummy
set x [expr {$x_pair1 + 2 * $region + $pair1_l + 0.5}]
island pair1 plvt $x $y_pair1 $pair1_finger [list s1 $a d1a $a s1 $b d1b $b s1 $b d1b $b s1 $a d1a $a s1]
set x [expr {[lindex $isl(pair1,x) 1] + 0.5}]
island pair1_right plvt $x $y_pair1 $pair1_finger $dummy
tie_dummy pair1_left
rect m1 [expr {[region_x pair1_left 0] - 0.16}] 52.4 [expr {[region_x pair1_left 0] + 0.16}] $y_pair1
tie_dummy pair1_right

# second pair: ABBA with dummies, its bars level with the first pair's drain tracks
set x_pair2 [expr {[lindex $isl(pair1_right,x) 1] + 1.7}]
set a [list d1a $pair2_l b]
set b [list d1b $pair2_l t]
set dummy [list vdd [list vdd $pair2_l t] vdd]
island pair2_left plvt $x_pair2 $y_pair2 $pair2_finger $dummy
set x [expr {$x_pair2 + 2 * $region + $pair2_l + 0.5}]
island pair2 plvt $x $y_pair2 $pair2_finger [list d2a $a s2 $b d2b $b s2 $a d2a]
set x [expr {[lindex $isl(pair2,x) 1] + 0.5}]
island pair2_right plvt $x $y_pair2 $pair2_finger $dummy
tie_dummy pair2_left
tie_dummy pair2_right

# third pair, bars level with the second pair's drain tracks
set x_pair3 [expr {[lindex $isl(pair2_right,x) 1] + 1.5}]
island pair3 plvt $x_pair3 $y_pair3 $pair3_w [list d3a [list d2a $pair3_l b] s3 [list d2b $pair3_l t] d3b]

# first pair wiring: drains level with the second pair's bars, source under the tail
set y_d1a [bar_y pair2 d1a]
set y_d1b [bar_y pair2 d1b]
set y_s1 77.0
set y_dummy1 78.2
set x_land 7.75
track pair1 d1a $y_d1a [expr {$x_land - 0.2}] [expr {[lindex $isl(pair2,bar,d1a) 0] + 0.46}]
track pair1 d1b $y_d1b [expr {$x_land - 0.2}] [expr {[lindex $isl(pair2,bar,d1b) 0] + 0.46}]
track pair1 s1 $y_s1
gate_pad pair2 d1a [expr {[lindex $isl(pair2,bar,d1a) 0] + 0.5}]
gate_pad pair2 d1b [expr {[lindex $isl(pair2,bar,d1b) 0] + 0.5}]
track pair1_left vdd $y_dummy1
track pair1_right vdd $y_dummy1 [region_x pair1_left 0]
drop [region_x pair1_left 0] $y_dummy1 $y_vdd [region_x pair1_left 0]

# Keep the ramp gate's wiring to one contact, and bring vth out along the bottom edge
set x_ramp [region_x pair1 4]
gate_pad pair1 ramp $x_ramp 0
set x_vth [region_x pair1 3]
gate_pad pair1 vth $x_vth
set y_vth [bar_y pair1 vth]
rect m2 4.0 [expr {$y_vth - 0.16}] [expr {$x_vth + 0.16}] [expr {$y_vth + 0.16}]

# second and third pair wiring
track pair2 d2a [bar_y pair3 d2a] "" [expr {[lindex $isl(pair3,bar,d2a) 0] + 0.46}]
track pair2 d2b [bar_y pair3 d2b] "" [expr {[lindex $isl(pair3,bar,d2b) 0] + 0.46}]
gate_pad pair3 d2a [expr {[lindex $isl(pair3,bar,d2a) 0] + 0.3}]
gate_pad pair3 d2b [expr {[lindex $isl(pair3,bar,d2b) 0] + 0.3}]
set y_s2 62.0
track pair2_left vdd 61.0
track pair2_right vdd 61.0 [region_x pair2_left 0]
drop [region_x pair2_left 0] 61.0 $y_vdd [region_x pair2_left 0]
set x_d3a_wire 56.0
track pair3 d3a 61.0 "" $x_d3a_wire
track pair3 d3b 63.0

# tails: cascoded stage 1 and 2 units, stage 3 and the bias pair, sharing vdd regions
set x_tail $x_pair1
set items [list vdd]
foreach {count inner source} {7 s1c s1 3 s2c s2} {
    for {set unit 0} {$unit < $count} {incr unit} {
        lappend items [list vbp $tail_l b] $inner [list vbpc $tail_l t] $source \
            [list vbpc $tail_l t] $inner [list vbp $tail_l b] vdd
    }
}
for {set unit 0} {$unit < 3} {incr unit} {
    lappend items [list vbp $tail_l b] s3 [list vbp $tail_l b] vdd
}
lappend items [list vbp $tail_l b] nk [list vbpc $tail_l t] vbp [list vbpc $tail_l t] nk [list vbp $tail_l b] vdd
island tail p $x_tail $y_tail $tail_finger $items

# tail wiring: vdd regions straight up to the rail, the rest on two tracks
set y_inner [expr {$y_tail + 2.0}]
set y_source [expr {$y_tail + 5.0}]
foreach net {s1c s2c nk} {
    track tail $net $y_inner
}
foreach net {s1 s2 s3 vbp} {
    track tail $net $y_source
}
foreach entry $isl(tail,regions) {
    lassign $entry net xc
    if {$net eq "vdd"} {
        rect m1 [expr {$xc - 0.16}] [expr {$y_tail + $tail_finger}] [expr {$xc + 0.16}] [expr {$y_rail + 0.5}]
    }
}
foreach index {2 6} {
    set x [region_x pair1 $index]
    drop $x $y_source $y_s1 $x
}
set x_s2 [first_region tail s2]
track pair2 s2 $y_s2 "" $x_s2
drop $x_s2 $y_source $y_s2 $x_s2
set x_s3 [first_region tail s3]
track pair3 s3 $y_s2 "" $x_s3
drop $x_s3 $y_source $y_s2 $x_s3

# tail bias: xmb2's drain meets the vbp bar, the vbpc bar is taken up to a track under the rail
set x_vbp [first_region tail vbp]
set y_vbp [bar_y tail vbp]
gate_pad tail vbp $x_vbp
rect m1 [expr {$x_vbp - 0.16}] [expr {$y_vbp - 0.16}] [expr {$x_vbp + 0.16}] $y_tail
set x_vbpc_pad [expr {$x_vbp - 0.55}]
set y_vbpc_pad [bar_y tail vbpc]
set y_vbpc [expr {$y_rail - 0.4}]
gate_pad tail vbpc $x_vbpc_pad
rect m2 [expr {$x_vbpc_pad - 0.16}] [expr {$y_vbpc_pad - 0.16}] [expr {$x_vbpc_pad + 0.16}] [expr {$y_vbpc + 0.16}]

# bias copy of one ramp mirror unit and its cascode
set x_mirror 67.0
island mirror p $x_mirror $y_mirror $mirror_w [list vdd [list vgp $mirror_l b] nu \
    [list vgc $mirror_cascode_l t] nb [list vgc $mirror_cascode_l t] nu]
rect m1 [expr {[region_x mirror 0] - 0.16}] [expr {$y_mirror + $mirror_w}] [expr {[region_x mirror 0] + 0.16}] [expr {$y_rail + 0.5}]
track mirror nu 85.0
set x_nb [region_x mirror 2]
region_via mirror 2 83.0
set x_vgp [expr {$x_mirror + $region + $mirror_l / 2}]
gate_pad mirror vgp $x_vgp 0
set x_vgc [expr {$x_mirror + 2 * $region + $mirror_l + $mirror_cascode_l / 2}]
gate_pad mirror vgc $x_vgc 0

# bias capacitors on the right: one vdd plate under both, top plates out to the left
set x_cap 83.5
mim cbpc $x_cap 57.0 $cap_bias
mim cbp $x_cap 74.5 $cap_bias
rect m3 [expr {$x_cap - 0.3}] 56.7 [expr {$x_cap + $cap_bias + 0.3}] [expr {$y_rail + 1.0}]
for {set x [expr {$x_cap + 0.5}]} {$x < $x_cap + $cap_bias} {set x [expr {$x + 1.0}]} {
    via2 $x $y_vdd
}
set x_vbp_wire 81.7
set x_vbpc_wire 80.7
set centre [expr {$x_cap + $cap_bias / 2}]
rect m4 [expr {$x_vbp_wire - 0.3}] [expr {$y_vbp - 0.25}] $centre [expr {$y_vbp + 0.25}]
rect m4 [expr {$centre - 0.25}] [expr {$y_vbp - 0.25}] [expr {$centre + 0.25}] [expr {74.5 + $cap_bias / 2}]
via3 $x_vbp_wire $y_vbp
set y_cbpc [expr {57.0 + $cap_bias / 2}]
rect m4 [expr {$x_vbpc_wire - 0.3}] [expr {$y_cbpc - 0.25}] $centre [expr {$y_cbpc + 0.25}]
via3 $x_vbpc_wire $y_cbpc
rect m2 [expr {$x_vbp - 0.16}] [expr {$y_vbp - 0.16}] $x_vbp_wire [expr {$y_vbp + 0.16}]
rect m2 [expr {$x_vbpc_pad - 0.16}] [expr {$y_vbpc - 0.16}] $x_vbpc_wire [expr {$y_vbpc + 0.16}]

# cancelling capacitors left of the first pair: xcna vth over d1a, xcnb d1b over vss
set x_cancel 2.5
set y_cna [expr {$y_d1a - $cap_cancel / 2}]
set y_cnb [expr {$y_d1b - $cap_cancel / 2}]
mim cna $x_cancel $y_cna $cap_cancel
mim cnb $x_cancel $y_cnb $cap_cancel
set x_mid [expr {$x_cancel + $cap_cancel / 2}]
rect m3 [expr {$x_cancel + $cap_cancel}] [expr {$y_d1a - 0.3}] [expr {$x_land + 0.3}] [expr {$y_d1a + 0.3}]
via2 $x_land $y_d1a
rect m4 [expr {$x_mid - 0.25}] [expr {$y_vth - 0.3}] [expr {$x_mid + 0.25}] [expr {$y_d1a}]
via3 $x_mid $y_vth
via2 $x_mid $y_vth
rect m4 $x_mid [expr {$y_d1b - 0.25}] [expr {$x_land + 0.3}] [expr {$y_d1b + 0.25}]
via3 $x_land $y_d1b
via2 $x_land $y_d1b
rect m3 0.3 [expr {$y_d1b - 0.3}] $x_cancel [expr {$y_d1b + 0.3}]
rect m3 0.3 0.3 1.0 [expr {$y_d1b + 0.3}]
via2 0.65 0.6

# load resistors under their pairs, each pair between two dummies tied to vss
proc resistor_group {name x pitch w l} {
    global y_res_top head
    set length [expr {$l - 0.16 + 2 * $head}]
    set y [expr {$y_res_top - $length}]
    foreach part {dummy_left a b dummy_right} {
        resistor ${name}_$part $x $y $w $l
        rect m1 [expr {$x + 0.02}] 1.0 [expr {$x + $w - 0.02}] [expr {$y + 0.1}]
        if {[string match dummy* $part]} {
            rect m1 [expr {$x + 0.02}] $y [expr {$x + $w - 0.02}] $y_res_top
        }
        set x [expr {$x + $pitch}]
    }
}
resistor_group r1 12.0 [expr {$r1_w + 1.0}] $r1_w $r1_l
resistor_group r2 36.0 [expr {$r2_w + 0.6}] $r2_w $r2_l
resistor_group r3 45.5 [expr {$r3_w + 0.6}] $r3_w $r3_l

# drains down to their loads
foreach {pair index load dy y} {
    pair1 1 r1_a -0.42 50.1  pair1 5 r1_b 0.38 50.9
    pair2 0 r2_a -0.42 50.1  pair2 2 r2_b 0.38 50.9
    pair3 0 r3_a -0.42 50.1  pair3 2 r3_b 0.38 50.9} {
    set net [lindex [lindex $isl($pair,regions) $index] 0]
    set x [region_x $pair $index]
    set from [dict get [list d1a $y_d1a d1b $y_d1b d2a [bar_y pair3 d2a] d2b [bar_y pair3 d2b] d3a 61.0 d3b 63.0] $net]
    lassign [head_via $load t $dy] xh yh
    drop $x $from $y $xh
}

# output stage and squaring inverters: PMOS on the well's lower edge, NMOS below it
island pullup p 56.0 $y_prow $pullup_w [list u [list g $short_l t] vdd]
island pulldown n 56.0 $y_nrow $pulldown_w [list u [list d3a $short_l b] vss]
island leak n 58.5 $y_nrow $leak_w [list u [list k $leak_l b] vss]
island square_n n 62.0 $y_nrow $square_n_w [list ub [list u $short_l b] vss]
island square_p p [expr {62.0 + $short_l / 2 - $square_p_l / 2}] $y_prow $square_p_w [list ub [list u $square_p_l t] vdd]
island out_n n 64.5 $y_nrow $out_n_w [list fire [list ub $short_l b] vss]
island out_p p 64.5 $y_prow $out_p_w [list fire [list ub $short_l t] vdd]
island pullup_bias p 67.0 $y_prow $pullup_bias_w [list vbo [list vbo $short_l t] vdd]
island leak_p p 56.5 66.0 $leak_pullup_w [list k [list vss $leak_pullup_l t] kp [list vss $leak_pullup_l t] vdd]

# drains joined across the well edge
set y_mid 52.4
foreach {nmos pmos} {pulldown pullup square_n square_p out_n out_p} {
    set xn [region_x $nmos 0]
    set xp [region_x $pmos 0]
    rect m1 [expr {$xn - 0.16}] [lindex $isl($nmos,y) 1] [expr {$xn + 0.16}] [expr {$y_mid + 0.16}]
    rect m1 [expr {$xp - 0.16}] [expr {$y_mid - 0.16}] [expr {$xp + 0.16}] $y_prow
    rect m1 [expr {min($xn, $xp) - 0.16}] [expr {$y_mid - 0.16}] [expr {max($xn, $xp) + 0.16}] [expr {$y_mid + 0.16}]
}

# sources on one track per row, vdd up to the rail and vss down to the bottom one
set y_pvdd [expr {$y_prow + 0.21}]
set y_nvss [expr {$y_nrow + 0.21}]
set x_pvdd 75.5
set x_nvss 54.3
foreach name {pullup square_p out_p pullup_bias} {
    region_via $name 1 $y_pvdd
}
rect m2 [expr {[region_x pullup 1] - 0.16}] [expr {$y_pvdd - 0.16}] $x_pvdd [expr {$y_pvdd + 0.16}]
drop $x_pvdd $y_pvdd $y_vdd $x_pvdd
foreach name {pulldown leak square_n out_n} {
    region_via $name 1 $y_nvss
}
rect m2 $x_nvss [expr {$y_nvss - 0.16}] 71.16 [expr {$y_nvss + 0.16}]
drop $x_nvss $y_nvss 0.6 $x_nvss

# substrate tap beside the NMOS
rect psubdiff 55.0 45.0 78.0 45.6
rect psc 55.1 45.215 77.9 45.385
rect li 55.02 45.215 77.98 45.385
rect viali 55.2 45.215 77.8 45.385
rect m1 54.1 45.0 78.1 45.6
rect m2c [expr {$x_nvss - 0.13}] 45.17 [expr {$x_nvss + 0.13}] 45.43
via2 $x_nvss 45.3

# u: both drains, the leak's drain and the first inverter's gates
set y_u 49.5
region_via leak 0 $y_u
inverter_input u pulldown square_n square_p $y_u

# ub: the first inverter's drains and the second's gates
inverter_input ub square_n out_n out_p 51.5

# fire out to the right on metal2
set y_fire 52.8
set x_fire [region_x out_n 0]
rect m1 [expr {$x_fire - 0.16}] $y_mid [expr {$x_fire + 0.16}] $y_prow
rect m1 [expr {$x_fire - 0.16}] [expr {$y_fire - 0.16}] [expr {$x_fire + 0.16}] [expr {$y_fire + 0.16}]
rect m2c [expr {$x_fire - 0.13}] [expr {$y_fire - 0.13}] [expr {$x_fire + 0.13}] [expr {$y_fire + 0.13}]
rect m2 [expr {$x_fire - 0.16}] [expr {$y_fire - 0.16}] 69.5 [expr {$y_fire + 0.16}]

# d3a to the output NMOS gate
set x_pulldown_gate [expr {[lindex $isl(pulldown,bar,d3a) 0] + 0.3}]
set y_low [bar_y pulldown d3a]
gate_pad pulldown d3a $x_pulldown_gate
drop $x_d3a_wire 61.0 $y_low $x_pulldown_gate

# pull-up bias diode, gate pad joined to its drain
set x_diode [expr {[lindex $isl(pullup_bias,bar,vbo) 0] + 0.3}]
set y_diode [bar_y pullup_bias vbo]
set x_vbo [region_x pullup_bias 0]
gate_pad pullup_bias vbo $x_diode 0
rect m1 [expr {$x_vbo - 0.16}] [expr {$y_diode - 0.16}] [expr {$x_diode + 0.16}] [expr {$y_diode + 0.16}]
rect m1 [expr {$x_vbo - 0.16}] $y_prow [expr {$x_vbo + 0.16}] $y_diode

# NMOS bias: diode, tail and pull-up sinks, leak switch, all on one nb bar
island sink_a n 58.0 $y_bias $diode_w [list vbo [list nb $sink_l t] vss [list nb $sink_l t] nb]
island sink_b n 64.6 $y_bias $diode_w [list vbpc [list nb $sink_l t] vss [list nb $sink_l t] vbpc \
    [list nb $sink_l t] vss [list nb $sink_l t] k [list nb $sink_l t] vss]
set y_nb [bar_y sink_a nb]
rect poly [lindex $isl(sink_a,bar,nb) 0] [expr {$y_nb - $bar_h / 2}] [lindex $isl(sink_b,bar,nb) 1] [expr {$y_nb + $bar_h / 2}]
set x_diode_n [region_x sink_a 2]
gate_pad sink_a nb $x_diode_n
rect m1 [expr {$x_diode_n - 0.16}] [expr {$y_bias + $diode_w}] [expr {$x_diode_n + 0.16}] $y_nb
rect m2 [expr {$x_diode_n - 0.16}] [expr {$y_nb - 0.16}] $x_nb [expr {$y_nb + 0.16}]
drop $x_nb 83.0 $y_nb $x_nb
track sink_a vss [expr {$y_bias + 0.5}] $x_nvss
track sink_b vss [expr {$y_bias + 0.5}] $x_nvss
track sink_b vbpc [expr {$y_bias + 1.5}] "" $x_vbpc_wire

# vbpc down from the tail bar's track past the sinks
via2 $x_vbpc_wire $y_vbpc
via2 $x_vbpc_wire [expr {$y_bias + 1.5}]

# k from its sink to the leak gate and up to its pull-up pair
set y_k 44.0
set x_k [expr {[lindex $isl(leak,bar,k) 0] + 0.5}]
region_via sink_b 4 $y_k
gate_pad leak k $x_k
rect m2 $x_k [expr {$y_k - 0.16}] [expr {[region_x sink_b 4] + 0.16}] [expr {$y_k + 0.16}]
set y_leak_p [expr {66.0 + $leak_pullup_w / 2}]
via2 $x_k $y_k
via2 $x_k [bar_y leak k]
via2 $x_k $y_leak_p
rect m3 [expr {$x_k - 0.2}] [expr {$y_k - 0.2}] [expr {$x_k + 0.2}] [expr {$y_leak_p + 0.2}]
region_via leak_p 0 $y_leak_p
rect m2 [expr {[region_x leak_p 0] - 0.16}] [expr {$y_leak_p - 0.16}] $x_k [expr {$y_leak_p + 0.16}]
region_via leak_p 2 $y_leak_p
rect m2 [region_x leak_p 2] [expr {$y_leak_p - 0.16}] $x_pvdd [expr {$y_leak_p + 0.16}]
via2 $x_pvdd $y_leak_p
set x_leak_gate 71.0
gate_pad leak_p vss $x_leak_gate
drop $x_leak_gate [bar_y leak_p vss] $y_nvss $x_leak_gate

# vbo from its sink to the diode and the bias resistor
set y_vbo 43.3
region_via sink_a 0 $y_vbo
rect m1 [expr {$x_vbo - 0.16}] [expr {$y_prow - 2.0}] [expr {$x_vbo + 0.16}] $y_prow
rect m2c [expr {$x_vbo - 0.13}] [expr {$y_prow - 1.97}] [expr {$x_vbo + 0.13}] [expr {$y_prow - 1.71}]
drop $x_vbo [expr {$y_prow - 1.84}] $y_vbo [region_x sink_a 0]
via2 $x_nvss [expr {$y_bias + 0.5}]

# pull-up bias resistor in series strips and the cascode bias resistor, below the sinks
set y_bias_res 36.0
set pitch [expr {$rb_w + 0.6}]
set segment [expr {$rb_l / $rb_segments}]
set length [expr {$segment - 0.16 + 2 * $head}]
for {set index 0} {$index < $rb_segments} {incr index} {
    resistor rb_$index [expr {60.0 + $index * $pitch}] [expr {$y_bias_res - $length}] $rb_w $segment
    if {$index > 0} {
        set end [expr {$index % 2 ? "b" : "t"}]
        lassign [head_xy rb_[expr {$index - 1}] $end] x0 y0
        lassign [head_xy rb_$index $end] x1 y1
        rect m1 [expr {$x0 - 0.155}] [expr {$y0 - 0.5}] [expr {$x1 + 0.155}] [expr {$y0 + 0.5}]
    }
}
set last rb_[expr {$rb_segments - 1}]
set x_rc [expr {60.0 + $rb_segments * $pitch + 0.6}]
resistor rc $x_rc [expr {$y_bias_res - $rc_l + 0.16 - 2 * $head}] $rc_w $rc_l

# vbo, vbp and vbpc down to the resistor heads
lassign [head_via rb_0 t 0.28] x y
drop $x_vbo $y_vbo $y $x
lassign [head_via rc t 0.08] x y
drop $x_vbp_wire $y_vbp $y $x
lassign [head_via rc b] x y
drop $x_vbpc_wire $y_vbpc $y $x

# g: pull-up gate, boost capacitor top plate and the end of the bias resistor
set x_boost 47.5
set y_boost 68.0
mim cb $x_boost $y_boost $cap_boost
set x_g [expr {$x_boost + $cap_boost / 2}]
set y_g_land [expr {$y_boost - 2.0}]
rect m4 [expr {$x_g - 0.25}] $y_g_land [expr {$x_g + 0.25}] [expr {$y_boost + $cap_boost / 2}]
via3 $x_g $y_g_land
set x_pullup_gate [expr {[lindex $isl(pullup,bar,g) 0] + 0.3}]
set y_pullup_gate [bar_y pullup g]
gate_pad pullup g $x_pullup_gate
lassign [head_via $last t -0.72] x y
rect m3 [expr {$x_g - 0.2}] [expr {$y - 0.2}] [expr {$x_g + 0.2}] $y_g_land
via2 $x_g $y_pullup_gate
via2 $x_g $y
rect m2 [expr {$x_g - 0.16}] [expr {$y_pullup_gate - 0.16}] $x_pullup_gate [expr {$y_pullup_gate + 0.16}]
rect m2 [expr {$x_g - 0.16}] [expr {$y - 0.16}] $x [expr {$y + 0.16}]

# boost capacitor bottom plate to d3a
set y_tab [expr {$y_boost + 2.0}]
rect m3 [expr {$x_boost + $cap_boost}] [expr {$y_tab - 0.3}] [expr {$x_boost + $cap_boost + 1.1}] [expr {$y_tab + 0.3}]
via2 [expr {$x_boost + $cap_boost + 0.8}] $y_tab
via2 $x_d3a_wire $y_tab
rect m2 [expr {$x_boost + $cap_boost + 0.8}] [expr {$y_tab - 0.16}] $x_d3a_wire [expr {$y_tab + 0.16}]
rect m3 [expr {$x_d3a_wire - 0.2}] 61.0 [expr {$x_d3a_wire + 0.2}] [expr {$y_tab + 0.2}]

# ports
label_port vdd m1 $x_rail $y_rail [expr {$x_rail + 1.0}] [expr {$y_rail + 1.0}] 1
label_port vss m1 0.0 0.0 1.0 1.2 2
label_port ramp m1 [expr {$x_ramp - 0.16}] [expr {[bar_y pair1 ramp] - 0.16}] [expr {$x_ramp + 0.16}] [expr {[bar_y pair1 ramp] + 0.16}] 3
label_port vth m2 5.0 [expr {$y_vth - 0.16}] 6.0 [expr {$y_vth + 0.16}] 4
label_port vgp m1 [expr {$x_vgp - 0.16}] [expr {[bar_y mirror vgp] - 0.16}] [expr {$x_vgp + 0.16}] [expr {[bar_y mirror vgp] + 0.16}] 5
label_port vgc m1 [expr {$x_vgc - 0.16}] [expr {[bar_y mirror vgc] - 0.16}] [expr {$x_vgc + 0.16}] [expr {[bar_y mirror vgc] + 0.16}] 6
label_port fire m2 68.5 [expr {$y_fire - 0.16}] 69.5 [expr {$y_fire + 0.16}] 7

# check and write
finish_cell nepramp_comp
quit -noprompt
