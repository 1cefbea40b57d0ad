# device sizes, as in cells/ingavar_dmgtr.sch, in um
set xm1_w 40.0
set xm1_l 0.15
set xm1_nf 8
set xm3_w 480.0
set xm3_l 1.0
set xm3_nf 30
set xm4_w 16.0
set xm5_w 270.0
set xm5_l 0.15
set xm5_nf 54
set xm7_w 135.0
set xm7_nf 54
set r1_w 5.73
set r1_l 2.53
set r1_mult 2
set r3_w 0.69
set r3_l 12.7
set r5_w 1.41
set r5_l 9.6
set c1_size 31.5
set c3_size 35.0
set c3_mf 2
set xm10_l 0.15

# main pair in four units per device, auxiliary pair and cascodes in units of six fingers
set main_finger [expr {$xm1_w / $xm1_nf}]
set main_unit_fingers [expr {$xm1_nf / 4}]
set tail_finger [expr {$xm3_w / $xm3_nf}]
set aux_unit_fingers 6
set aux_units [expr {$xm5_nf / $aux_unit_fingers}]
set aux_finger [expr {$xm5_w / $xm5_nf}]
set cascode_finger [expr {$xm7_w / $xm7_nf}]

# ladder segments R10 to R33 and XM10 to XM21: half length, strips per half, switch width, fingers
set segments {
    {4.07 1 29.75 6} {3.02 1 37.0 8} {2.16 1 46.24 10} {1.46 1 58.03 12}
    {0.9 1 72.91 15} {2.2 2 91.42 19} {1.48 2 115.23 24} {0.92 2 144.5 29}
    {1.34 3 182.06 37} {0.8 3 229.23 46} {0.92 4 289.0 58} {0.91 5 362.89 73}
}

set ports {vdd vss in_p in_n mid_p mid_n vaux vcas_aux vcm_main itail}
for {set k 0} {$k < 12} {incr k} {lappend ports shunt_n$k}

drc off
load ingavar_dmgtr -force
units microns
snap internal

proc g {v} {return [expr {round($v * 200) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1,$x2)}]]um [g [expr {min($y1,$y2)}]]um \
        [g [expr {max($x1,$x2)}]]um [g [expr {max($y1,$y2)}]]um
    paint $layer
}

# vias get metal pads, which give the wider enclosure needed on one side
proc via {x y layers {half 0.2}} {
    set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}}
    set pad [expr {$half + 0.06}]
    foreach layer $layers {
        foreach metal [dict get $metals $layer] {
            rect $metal [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        }
    }
    foreach layer $layers {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# m3 stub from a point to a bus, landing on the bus with via3, drawn once the buses are placed
proc stub {net x y channel} {
    global stubs
    lappend stubs [list $net $x $y $channel]
}

proc draw_stub {net x y channel} {
    global bus
    set yb [dict get $bus($channel) $net]
    rect metal3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $yb
    via $x $yb via3
    busreach $channel $net $x
}

# buses are m4 lines from the spine column to their last stub
proc busreach {channel net x} {
    global reach
    set key $channel,$net
    if {![info exists reach($key)] || $reach($key) < $x} {set reach($key) $x}
}

proc channel {name y nets} {
    global bus
    set bus($name) {}
    foreach net $nets {
        dict set bus($name) $net $y
        set y [expr {$y + 1.4}]
    }
    return $y
}

proc place {generator name x y params} {
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    set inst [magic::gencell sky130::$generator $name {*}$params]
    select cell $inst
    set b [box values]
    select clear
    return $b
}

# one MOS unit: drain strips to the upper m2 band, source strips to the lower,
# gate contacts joined by m1 straps above and below and a link on the left.
# First metal covers each strip only under its own band, which keeps drain to
# source coupling off the switches and the mid nodes.
proc mos {kind name x y h nf l drain gate source up down} {
    set params [list w $h l $l nf $nf guard 0 topc 1 botc 1 full_metal 1 viasrc +35 viadrn -35 viagate 100]
    set b [place sky130_fd_pr__${kind}_01v8 $name $x $y $params]
    set cx [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]
    set cy [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]
    set pitch [expr {$l < 0.19 ? 0.48 : $l + 0.29}]
    set x0 [expr {$cx - $nf * $pitch / 2.0}]
    set xn [expr {$cx + $nf * $pitch / 2.0}]
    set top [expr {$cy + $h / 2.0 - 0.06}]
    set bottom [expr {$cy - $h / 2.0 + 0.06}]

    # source and drain bands
    rect metal2 [expr {$x0 - 0.3}] [expr {$top - 0.8}] [expr {$xn + 0.3}] $top
    rect metal2 [expr {$x0 - 0.3}] $bottom [expr {$xn + 0.3}] [expr {$bottom + 0.8}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$x0 + $k * $pitch}]
        if {$k % 2 == 0} {
            set y1 [expr {$top - 0.75}]
        } else {
            set y1 [expr {$bottom + 0.05}]
        }
        rect metal1 [expr {$xk - 0.13}] [expr {$y1 - 0.06}] [expr {$xk + 0.13}] [expr {$y1 + 0.76}]
        rect via1 [expr {$xk - 0.13}] $y1 [expr {$xk + 0.13}] [expr {$y1 + 0.7}]
    }

    # gate straps
    set gt [expr {$cy + $h / 2.0 + 0.16}]
    set gb [expr {$cy - $h / 2.0 - 0.16}]
    rect metal1 [expr {$x0 - 0.7}] $gt [expr {$xn + 1.3}] [expr {$gt + 0.275}]
    rect metal1 [expr {$x0 - 0.7}] $gb [expr {$xn}] [expr {$gb - 0.275}]
    rect metal1 [expr {$x0 - 0.7}] $gb [expr {$x0 - 0.4}] [expr {$gt + 0.275}]
    set xg [expr {$xn + 1.0}]
    if {$up ne ""} {via $xg [expr {$gt + 0.3}] {via1 via2}}

    # stubs to the channels
    set xs [expr {$x0 + $pitch}]
    if {$up ne ""} {
        via $xs [expr {$top - 0.4}] via2
        stub $drain $xs [expr {$top - 0.4}] $up
        stub $gate $xg [expr {$gt + 0.3}] $up
    }
    if {$down ne ""} {
        via $xs [expr {$bottom + 0.4}] via2
        stub $source $xs [expr {$bottom + 0.4}] $down
    }
    return [list $cx $cy $x0 $xn $top $bottom $gt]
}

# res_high_po strip standing upright, with m1 to m3 stacks on both heads
proc strip {name x y w l {top_offset 0} {bottom_offset 0}} {
    set wname [string map {. p} [format %.2f $w]]
    set b [place sky130_fd_pr__res_high_po_$wname $name $x $y [list w $w l $l nx 1 guard 0 full_metal 1]]
    set cx [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]
    set yt [expr {[lindex $b 3] - 1.08}]
    set yb [expr {[lindex $b 1] + 1.08}]
    via [expr {$cx + $top_offset}] $yt {via1 via2}
    via [expr {$cx + $bottom_offset}] $yb {via1 via2}
    return [list $cx $yt $yb [lindex $b 2]]
}

proc ring {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {set diff psd; set contact psc} else {set diff nsd; set contact nsc}
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.8}] $x1 [expr {$y2 - 0.8}] $x2 $y2 \
            $x1 $y1 [expr {$x1 + 0.8}] $y2 [expr {$x2 - 0.8}] $y1 $x2 $y2] {
        bar $diff $contact $a $b $c $d
    }
}

proc bar {diff contact a b c d} {
    rect $diff $a $b $c $d
    rect locali $a $b $c $d
    rect $contact [expr {$a + 0.2}] [expr {$b + 0.2}] [expr {$c - 0.2}] [expr {$d - 0.2}]
    rect metal1 [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$c - 0.1}] [expr {$d - 0.1}]
    rect mcon [expr {$a + 0.25}] [expr {$b + 0.25}] [expr {$c - 0.25}] [expr {$d - 0.25}]
}

set x_start 24.0

# ladder: switch row in its n-well ring, then one row of strips with upper and lower halves interleaved
set y_well 2.0
set y_switch [expr {$y_well + 2.5}]
set switch_height 5.0
set y_well_top [expr {$y_switch + $switch_height + 3.0}]
set bus(well_bottom) [dict create vss [expr {$y_well - 1.1}] vdd [expr {$y_well + 0.8}]]
set bus(well_top) [dict create vdd [expr {$y_well_top - 0.8}] vss [expr {$y_well_top + 1.1}]]
set y [channel ladder_mid [expr {$y_well_top + 2.5}] mid_n]
set y_strips [expr {$y + 0.5}]
set strip_pitch 7.0
set longest 0
foreach segment $segments {set longest [expr {max($longest, [lindex $segment 0])}]}
set strip_height [expr {max($longest, $r1_l) + 4.4}]
set y [channel ladder_top [expr {$y_strips + $strip_height + 2.0}] {mid_p vdd}]
set y_ladder_end $y

proc dummy_strip {name x} {
    global r1_w y_strips
    set s [strip $name $x $y_strips $r1_w 2.0]
    stub vss [lindex $s 0] [lindex $s 1] well_top
}

set x [expr {$x_start + 2.0}]
dummy_strip dummy_left $x
set x [expr {$x + $strip_pitch}]

# loads, the lower half's heads offset so that its upper column passes the lower head
for {set n 0} {$n < $r1_mult} {incr n} {
    set s [strip load_p$n $x $y_strips $r1_w $r1_l]
    stub mid_p [lindex $s 0] [lindex $s 1] ladder_top
    stub vdd [lindex $s 0] [lindex $s 2] well_top
    set x [expr {$x + $strip_pitch}]
    set s [strip load_n$n $x $y_strips $r1_w $r1_l]
    stub mid_n [lindex $s 0] [lindex $s 2] ladder_mid
    stub vdd [lindex $s 0] [lindex $s 1] ladder_top
    set x [expr {$x + $strip_pitch}]
}

# segments: each switch below its two halves
set x_well [expr {$x - 1.0}]
set k 0
foreach segment $segments {
    lassign $segment length strips width fingers
    set finger [g [expr {$width / $fingers}]]
    set switch_width [expr {$fingers * 0.48 + 3.0}]
    set column [expr {max(2 * $strips * $strip_pitch, $switch_width)}]
    set xs [expr {$x + ($column - $fingers * 0.48) / 2.0 - 0.5}]
    set m [mos pfet switch$k $xs [expr {$y_switch + ($switch_height - $finger) / 2.0}] $finger $fingers $xm10_l \
        shunt_p$k shunt_n$k shunt_n_side$k "" ""]
    lassign $m cx cy x0 xn top bottom gt
    rect metal2 [expr {$x + 0.5}] [expr {$top - 0.8}] [expr {$x + $column - 0.5}] $top
    rect metal2 [expr {$x + 0.5}] $bottom [expr {$x + $column - 0.5}] [expr {$bottom + 0.8}]
    box values [g $x0]um [g $gt]um [g $xn]um [g [expr {$gt + 0.275}]]um
    label shunt_n$k c metal1
    port make [expr {[lsearch $ports shunt_n$k] + 1}]
    set xr [expr {$x + ($column - 2 * $strips * $strip_pitch) / 2.0 + 0.5}]
    for {set n 0} {$n < $strips} {incr n} {
        set s [strip shunt_p${k}_$n $xr $y_strips $r1_w $length]
        stub mid_p [lindex $s 0] [lindex $s 1] ladder_top
        rect metal3 [expr {[lindex $s 0] - 0.2}] [lindex $s 2] [expr {[lindex $s 0] + 0.2}] [expr {$top - 0.4}]
        via [lindex $s 0] [expr {$top - 0.4}] via2
        set xr [expr {$xr + $strip_pitch}]
        set s [strip shunt_n${k}_$n $xr $y_strips $r1_w $length -1.5 1.5]
        set xn_column [expr {[lindex $s 0] - 1.5}]
        stub mid_n [expr {[lindex $s 0] + 1.5}] [lindex $s 2] ladder_mid
        rect metal3 [expr {$xn_column - 0.2}] [lindex $s 1] [expr {$xn_column + 0.2}] [expr {$bottom + 0.4}]
        via $xn_column [expr {$bottom + 0.4}] via2
        set xr [expr {$xr + $strip_pitch}]
    }
    set x [expr {$x + $column + 1.5}]
    incr k
}
set x_well_end [expr {$x - 0.5}]
rect nwell $x_well $y_well $x_well_end $y_well_top
ring n [expr {$x_well + 0.4}] [expr {$y_well + 0.4}] [expr {$x_well_end - 0.4}] [expr {$y_well_top - 0.4}]
via [expr {$x_well + 0.8}] [expr {$y_well + 0.8}] {via1 via2 via3}
via [expr {$x_well + 0.8}] [expr {$y_well_top - 0.8}] {via1 via2 via3}
busreach well_bottom vdd $x_well_end
busreach well_top vdd $x_well_end

# substrate taps along the well
bar psd psc $x_well [expr {$y_well - 1.5}] $x_well_end [expr {$y_well - 0.7}]
bar psd psc $x_well [expr {$y_well_top + 0.7}] $x_well_end [expr {$y_well_top + 1.5}]
via [expr {$x_well + 0.4}] [expr {$y_well - 1.1}] {via1 via2 via3}
via [expr {$x_well + 0.4}] [expr {$y_well_top + 1.1}] {via1 via2 via3}
busreach well_bottom vss $x_well_end
busreach well_top vss $x_well_end
dummy_strip dummy_right $x

# a row of n-channel units centred on x, bottoms at y
proc row {units xcenter y} {
    set total 0
    foreach unit $units {
        lassign $unit name h nf l
        set pitch [expr {$l < 0.19 ? 0.48 : $l + 0.29}]
        set total [expr {$total + $nf * $pitch + 0.29 + 3.0}]
    }
    set x [expr {$xcenter - $total / 2.0}]
    set top 0
    foreach unit $units {
        lassign $unit name h nf l drain gate source up down
        set pitch [expr {$l < 0.19 ? 0.48 : $l + 0.29}]
        set m [mos nfet $name [expr {$x + 1.5}] $y $h $nf $l $drain $gate $source $up $down]
        set top [expr {max($top, [lindex $m 6] + 0.6)}]
        set x [expr {$x + $nf * $pitch + 0.29 + 3.0}]
    }
    return [list [expr {$xcenter - $total / 2.0}] [expr {$xcenter + $total / 2.0}] $top]
}

proc dummy {name h nf l up down} {return [list $name $h $nf $l vss vss vss $up $down]}

proc pring {x1 y1 x2 y2 channel} {
    ring p $x1 $y1 $x2 $y2
    via [expr {$x1 + 0.4}] [expr {$y1 + 0.4}] {via1 via2 via3}
    busreach $channel vss $x2
}

# main pair in common centroid, tail halves below and above it
set main_center [expr {$x_start + 21.0}]
set y_main [expr {$y_ladder_end + 3.0}]
set y [channel main0 [expr {$y_main + 0.4}] vss]
set y [expr {$y + 1.0}]
set tail_dummy [dummy tail_dummy_left $tail_finger 1 $xm3_l main1a main0]
set r [row [list $tail_dummy \
    [list tail_low $tail_finger [expr {$xm3_nf / 2}] $xm3_l tail itail vss main1a main0] \
    [list tail_diode $xm4_w 1 $xm3_l itail itail vss main1a main0] \
    [lreplace $tail_dummy 0 0 tail_dummy_right]] $main_center $y]
lappend tap_bars [expr {[lindex $r 2] + 0.5}]
set y [channel main1a [expr {[lindex $r 2] + 2.2}] {tail itail vss}]
set y [channel main1b $y {tail vss}]

# one row of the main pair, a dummy at each end
proc pair_row {order dummies up down y} {
    global main_finger main_unit_fingers xm1_l main_center
    set side(a) [list $main_finger $main_unit_fingers $xm1_l mid_n gate_main_p tail]
    set side(b) [list $main_finger $main_unit_fingers $xm1_l mid_p gate_main_n tail]
    set units [list [dummy [lindex $dummies 0] $main_finger 2 $xm1_l $up $down]]
    foreach name $order {
        lappend units [concat main_$name $side([string index $name 0]) $up $down]
    }
    lappend units [dummy [lindex $dummies 1] $main_finger 2 $xm1_l $up $down]
    return [row $units $main_center [expr {$y + 0.5}]]
}

set r [pair_row {a0 b0 b1 a1} {pair_dummy_0 pair_dummy_1} main2a main1b $y]
lappend tap_bars [expr {[lindex $r 2] + 0.5}]
set y [channel main2a [expr {[lindex $r 2] + 2.2}] {mid_n vss mid_p gate_main_p gate_main_n}]
set y [channel main2b $y {tail vss}]

set r [pair_row {b2 a2 a3 b3} {pair_dummy_2 pair_dummy_3} main3a main2b $y]
lappend tap_bars [expr {[lindex $r 2] + 0.5}]
set y [channel main3a [expr {[lindex $r 2] + 2.2}] {mid_n vss mid_p gate_main_p gate_main_n}]
set y [channel main3b $y vss]

set tail_dummy [dummy tail_dummy_2 $tail_finger 1 $xm3_l main4 main3b]
set r [row [list $tail_dummy \
    [list tail_high $tail_finger [expr {$xm3_nf / 2}] $xm3_l tail itail vss main4 main3b] \
    [lreplace $tail_dummy 0 0 tail_dummy_3]] $main_center [expr {$y + 0.5}]]
lappend tap_bars [expr {[lindex $r 2] + 0.5}]
set y [channel main4 [expr {[lindex $r 2] + 2.2}] {tail itail vss}]
set main_right [expr {$main_center + 21.0}]
pring $x_start $y_main $main_right [expr {$y + 0.5}] main0
foreach tap $tap_bars {bar psd psc $x_start $tap $main_right [expr {$tap + 0.8}]}

# auxiliary pair and cascodes, interdigitated, cascode unit above its input unit
set aux_center [expr {$x_start + 70.0}]
set y_aux [expr {$y + 3.0}]
set y [channel aux0 [expr {$y_aux + 0.4}] vss]
set units [list [dummy aux_dummy_0 $aux_finger 2 $xm5_l aux1a aux0]]
set cascodes [list [dummy cascode_dummy_0 $aux_finger 2 $xm5_l aux2 aux1b]]
for {set n 0} {$n < $aux_units} {incr n} {
    lappend units [list aux_p$n $aux_finger $aux_unit_fingers $xm5_l aux_drain_p gate_aux_p vss aux1a aux0]
    lappend units [list aux_n$n $aux_finger $aux_unit_fingers $xm5_l aux_drain_n gate_aux_n vss aux1a aux0]
    lappend cascodes [list cascode_p$n $cascode_finger $aux_unit_fingers $xm5_l mid_n vcas_aux aux_drain_p aux2 aux1b]
    lappend cascodes [list cascode_n$n $cascode_finger $aux_unit_fingers $xm5_l mid_p vcas_aux aux_drain_n aux2 aux1b]
}
lappend units [dummy aux_dummy_1 $aux_finger 2 $xm5_l aux1a aux0]
lappend cascodes [dummy cascode_dummy_1 $aux_finger 2 $xm5_l aux2 aux1b]
set r [row $units $aux_center [expr {$y + 1.0}]]
set aux_right [lindex $r 1]
set y [channel aux1a [expr {[lindex $r 2] + 1.0}] {aux_drain_p aux_drain_n gate_aux_p gate_aux_n vss}]
set y [channel aux1b $y {aux_drain_p aux_drain_n vss}]
set r [row $cascodes $aux_center [expr {$y + 0.5}]]
set y [channel aux2 [expr {[lindex $r 2] + 1.0}] {mid_n vss mid_p vcas_aux}]
pring $x_start $y_aux [expr {$aux_right + 1.0}] [expr {$y + 0.5}] aux0

# gate bias resistors, then the coupling capacitors above them
set y [channel passive0 [expr {$y + 3.0}] {vcm_main vaux}]
set x [expr {$x_start + 2.0}]
foreach {name width length gate bias} [list bias_main_p $r3_w $r3_l gate_main_p vcm_main \
        bias_main_n $r3_w $r3_l gate_main_n vcm_main bias_aux_p $r5_w $r5_l gate_aux_p vaux \
        bias_aux_n $r5_w $r5_l gate_aux_n vaux] {
    set s [strip $name $x [expr {$y + 1.0}] $width $length]
    stub $bias [lindex $s 0] [lindex $s 2] passive0
    lappend bias_heads [list $gate [lindex $s 0] [lindex $s 1]]
    set x [expr {$x + 5.0}]
}
set y [channel passive1a [expr {$y + 1.0 + max($r3_l, $r5_l) + 6.0}] {gate_main_p gate_main_n gate_aux_p gate_aux_n}]
foreach head $bias_heads {stub {*}$head passive1a}
set y [channel passive1b $y {gate_main_p gate_main_n gate_aux_p gate_aux_n}]

set x [expr {$x_start + 2.0}]
set y_caps [expr {$y + 2.0}]
set caps [list cap_main_p $c1_size in_p gate_main_p cap_main_n $c1_size in_n gate_main_n]
for {set n 0} {$n < $c3_mf} {incr n} {lappend caps cap_aux_p$n $c3_size in_p gate_aux_p}
for {set n 0} {$n < $c3_mf} {incr n} {lappend caps cap_aux_n$n $c3_size in_n gate_aux_n}
foreach {name size input gate} $caps {
    set b [place sky130_fd_pr__cap_mim_m3_1 $name $x $y_caps [list w $size l $size lmax 40 wmax 40]]
    set cx [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]
    set cy [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]
    set xb [expr {$cx + $size / 2.0 + 0.67}]
    set yb [expr {$cy - $size / 2.0 - 2.0}]
    rect metal4 [expr {$xb - 0.3}] $yb [expr {$xb + 0.3}] $cy
    via $xb $yb via3
    stub $gate $xb [expr {$yb - 0.2}] passive1b
    lappend tops [list $input $cx [expr {$cy + $size / 2.0 + 2.0}]]
    rect metal4 [expr {$cx - 0.3}] $cy [expr {$cx + 0.3}] [expr {$cy + $size / 2.0 + 2.0}]
    via $cx [expr {$cy + $size / 2.0 + 2.0}] via3
    set x [expr {[lindex $b 2] + 3.0}]
}
set y [channel passive2 [expr {$y_caps + max($c1_size, $c3_size) + 5.0}] {in_p in_n}]
foreach top $tops {stub {*}$top passive2}

foreach s $stubs {draw_stub {*}$s}

# spines: one m3 column per net on the left, joining its buses
set spine 1.0
foreach net [list mid_p vdd vss mid_n vaux vcas_aux vcm_main itail tail in_p in_n \
        gate_main_p gate_main_n gate_aux_p gate_aux_n aux_drain_p aux_drain_n] {
    set ys {}
    foreach key [array names reach *,$net] {
        set channel [lindex [split $key ,] 0]
        set yb [dict get $bus($channel) $net]
        rect metal4 [expr {$spine - 0.3}] [expr {$yb - 0.3}] [expr {$reach($key) + 0.3}] [expr {$yb + 0.3}]
        via $spine $yb via3
        lappend ys $yb
    }
    if {[llength $ys] > 0} {
        set ys [lsort -real $ys]
        rect metal3 [expr {$spine - 0.3}] [expr {[lindex $ys 0] - 0.5}] [expr {$spine + 0.3}] [expr {[lindex $ys end] + 0.5}]
        box values [g [expr {$spine - 0.1}]]um [g [expr {[lindex $ys end] - 0.1}]]um [g [expr {$spine + 0.1}]]um [g [expr {[lindex $ys end] + 0.1}]]um
        # inner nets get labels too, so that benches and the merged extraction keep their names
        label $net c metal3
        if {[lsearch $ports $net] >= 0} {
            port make [expr {[lsearch $ports $net] + 1}]
        }
    }
    set spine [expr {$spine + 1.3}]
}

select top cell
save ingavar_dmgtr
writeall force
gds write ingavar_dmgtr
quit -noprompt
