# device sizes, as in cells/ingavar_dmgtr.sch, in um
set xm1_w 40.0
set xm1_l 0.15
set xm1_nf 8
set xm3_w 480.0
set xm3_l 1.0
set xm3_nf 60
set xm4_w 16.0
set xm4_nf 2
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

# ladder segments R10 to R33 and XM10 to XM21: half length, strips per half, switch width, fingers
set segments {
    {3.261 1 17.85 5} {2.372 1 22.2 5} {1.644 1 27.74 7} {1.051 1 34.82 7}
    {0.577 1 43.75 9} {1.678 2 54.85 11} {1.068 2 69.14 15} {0.594 2 86.7 19}
    {0.95 3 109.24 23} {1.058 4 137.54 29} {0.594 4 173.4 35} {0.586 5 217.73 45}
}

# worst DC currents in mA over corners and trim codes (bias_op): the tail at trim code 1 and the
# auxiliary pair at code 7, both at ss_hot_lowv, with some room
set tail_ma 2.5
set aux_ma 0.8
set load_ma [expr {$tail_ma / 2 + $aux_ma}]

set ports {vdd vss in_p in_n mid_p mid_n vaux vcas_aux vcm_main itail}
for {set k 0} {$k < 12} {incr k} {lappend ports shunt_n$k}

set taken {}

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

# cuts that Magic writes for a contact box, from the kit's cut size, spacing and border
proc cuts {layer w h} {
    set rule [dict get {mcon {0 0.17 0.19} via1 {0.055 0.15 0.17} via2 {0.04 0.2 0.2} via3 {0.06 0.2 0.2} via4 {0.19 0.8 0.8}} $layer]
    lassign $rule border size space
    set n 1
    foreach d [list $w $h] {
        set n [expr {$n * max(0, int(floor(($d - 2 * $border + $space) / ($size + $space) + 1e-6)))}]
    }
    return $n
}

# a via array over a rectangle, with metal pads 0.06 um wider than the cut area on each side
proc vias {layers x1 y1 x2 y2} {
    set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}}
    foreach layer $layers {
        foreach metal [dict get $metals $layer] {
            rect $metal [expr {min($x1,$x2) - 0.06}] [expr {min($y1,$y2) - 0.06}] [expr {max($x1,$x2) + 0.06}] [expr {max($y1,$y2) + 0.06}]
        }
    }
    foreach layer $layers {rect $layer $x1 $y1 $x2 $y2}
    return [cuts [lindex $layers 0] [expr {abs($x2 - $x1)}] [expr {abs($y2 - $y1)}]]
}

proc via {x y layers {half 0.2}} {
    vias $layers [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# every DC via and strap with the current that it carries, for the electromigration listing
proc em {item net ma layer amount} {
    global em_items
    lappend em_items [format "%-28s %-10s %7.3f %-7s %g" $item $net $ma $layer $amount]
}

proc viaem {item net ma layers x1 y1 x2 y2} {
    vias $layers $x1 $y1 $x2 $y2
    if {$ma <= 0} return
    foreach layer $layers {
        em $item $net $ma $layer [cuts $layer [expr {abs($x2 - $x1)}] [expr {abs($y2 - $y1)}]]
    }
}

proc place {generator name x y params} {
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    set inst [magic::gencell sky130::$generator $name {*}$params]
    select cell $inst
    set b [box values]
    select clear
    return $b
}

proc label_port {net x y layer} {
    global ports
    box values [g [expr {$x - 0.1}]]um [g [expr {$y - 0.1}]]um [g [expr {$x + 0.1}]]um [g [expr {$y + 0.1}]]um
    label $net c $layer
    if {[lsearch $ports $net] >= 0} {port make [expr {[lsearch $ports $net] + 1}]}
}

# channel lines: m4 from x1 to x2, each stub lands on its line through a via3 array
proc line {net y x1 x2 {width 1.0}} {
    global lines
    lappend lines($net) $y
    rect metal4 $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

# m3 stub from a point on m3 to a line, 0.6 um wide, with two cuts at the line
proc stub {x y yline} {
    global taken
    lappend taken [list $x [expr {min($y, $yline)}] [expr {max($y, $yline)}]]
    rect metal3 [expr {$x - 0.3}] $y [expr {$x + 0.3}] $yline
    vias via3 [expr {$x - 0.2}] [expr {$yline - 0.4}] [expr {$x + 0.2}] [expr {$yline + 0.4}]
}

# one MOS unit with its source and drain bands on m2 inside the diffusion. Sources take the outer
# strips when nf is even. side 1 puts the drain band on top, -1 below. cover is the first-metal share of the
# source strips; the drain strips get 35 % under their own band, which keeps drain to source
# coupling off the switches and the mid nodes.
proc mos {kind name x y h nf l side cover} {
    set band [expr {min(1.2, ($h - 0.52) / 2.0)}]

    # the generator's source strips are the even ones, and + covers the top of a strip
    # Strings, since expr would drop the sign that anchors the contacts. With an odd finger count
    # the generator turns the device round, so its source strips are the odd ones and + is the bottom.
    set odd [expr {$nf % 2}]
    if {($side > 0) != $odd} {set drain_cover "+35"; set source_cover "-35"} else {set drain_cover "-35"; set source_cover "+35"}
    if {$cover == 100} {set source_cover 100}
    if {$odd} {
        set params [list w $h l $l nf $nf guard 0 topc 1 botc 1 full_metal 1 viasrc $drain_cover viadrn $source_cover viagate 100]
    } else {
        set params [list w $h l $l nf $nf guard 0 topc 1 botc 1 full_metal 1 viasrc $source_cover viadrn $drain_cover viagate 100]
    }
    set b [place sky130_fd_pr__${kind}_01v8 $name $x $y $params]
    set cx [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]
    set cy [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]
    set pitch [expr {$l < 0.19 ? 0.48 : $l + 0.29}]
    set x0 [expr {$cx - $nf * $pitch / 2.0}]
    set xn [expr {$cx + $nf * $pitch / 2.0}]
    set top [expr {$cy + $h / 2.0 - 0.06}]
    set bottom [expr {$cy - $h / 2.0 + 0.06}]
    if {$side > 0} {
        set drain_band [list [expr {$top - $band}] $top]
        set source_band [list $bottom [expr {$bottom + $band}]]
    } else {
        set drain_band [list $bottom [expr {$bottom + $band}]]
        set source_band [list [expr {$top - $band}] $top]
    }

    # bands, and each strip joined to its own band
    foreach b [list $drain_band $source_band] {
        rect metal2 [expr {$x0 - 0.3}] [lindex $b 0] [expr {$xn + 0.3}] [lindex $b 1]
    }
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$x0 + $k * $pitch}]
        set b [expr {$k % 2 == 0 ? $source_band : $drain_band}]
        rect metal1 [expr {$xk - 0.13}] [expr {[lindex $b 0] - 0.01}] [expr {$xk + 0.13}] [expr {[lindex $b 1] + 0.01}]
        rect via1 [expr {$xk - 0.13}] [expr {[lindex $b 0] + 0.05}] [expr {$xk + 0.13}] [expr {[lindex $b 1] - 0.05}]
    }

    # gate straps above and below, joined on the left
    set gt [expr {$cy + $h / 2.0 + 0.16}]
    set gb [expr {$cy - $h / 2.0 - 0.16}]
    rect metal1 [expr {$x0 - 0.7}] $gt [expr {$xn + 1.3}] [expr {$gt + 0.275}]
    rect metal1 [expr {$x0 - 0.7}] [expr {$gb - 0.275}] [expr {$xn + 1.3}] $gb
    rect metal1 [expr {$x0 - 0.7}] [expr {$gb - 0.275}] [expr {$x0 - 0.4}] [expr {$gt + 0.275}]
    rect metal1 [expr {$xn + 1.0}] [expr {$gb - 0.275}] [expr {$xn + 1.3}] [expr {$gt + 0.275}]
    return [list $x0 $xn $drain_band $source_band $gt $gb $cy [lindex $b 1] [lindex $b 3]]
}

# res_high_po strip standing upright, its top head at ytop; returns the heads' first-metal boxes
proc strip {name x ytop w l} {
    set wname [string map {. p} [format %.2f $w]]
    set height [expr {$l + 4.16}]
    set b [place sky130_fd_pr__res_high_po_$wname $name $x [expr {$ytop - $height}] [list w $w l $l nx 1 guard 0 full_metal 1]]
    lassign $b x1 y1 x2 y2
    return [list [list [expr {$x1 + 0.02}] [expr {$y2 - 2.105}] [expr {$x2 - 0.02}] [expr {$y2 - 0.06}]] \
        [list [expr {$x1 + 0.02}] [expr {$y1 + 0.06}] [expr {$x2 - 0.02}] [expr {$y1 + 2.105}]]]
}

proc bar {diff contact a b c d} {
    lassign [list [expr {min($a,$c)}] [expr {min($b,$d)}] [expr {max($a,$c)}] [expr {max($b,$d)}]] a b c d
    rect $diff $a $b $c $d
    rect locali $a $b $c $d
    rect $contact [expr {$a + 0.2}] [expr {$b + 0.2}] [expr {$c - 0.2}] [expr {$d - 0.2}]
    rect metal1 [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$c - 0.1}] [expr {$d - 0.1}]
    rect mcon [expr {$a + 0.25}] [expr {$b + 0.25}] [expr {$c - 0.25}] [expr {$d - 0.25}]
}

proc ring {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {set diff psd; set contact psc} else {set diff nsd; set contact nsc}
    bar $diff $contact $x1 $y1 $x2 [expr {$y1 + 0.8}]
    bar $diff $contact $x1 [expr {$y2 - 0.8}] $x2 $y2
    bar $diff $contact $x1 $y1 [expr {$x1 + 0.8}] $y2
    bar $diff $contact [expr {$x2 - 0.8}] $y1 $x2 $y2
}

# the other side's name of a net: the lower half mirrors the upper with p and n exchanged
proc mirror {net} {
    if {[regexp {^(.*)_p$} $net -> stem]} {return ${stem}_n}
    if {[regexp {^(.*)_n$} $net -> stem]} {return ${stem}_p}
    return $net
}

# a row of units in the upper half with its mirror image in the lower half, centred on x.
# A unit is {name h nf l side cover drain gate source}; dummies have no nets and are tied to
# the net of their source band. Returns, for each placed unit, its geometry and nets.
proc rows {units xcenter ylow} {
    set total 0
    foreach unit $units {
        lassign $unit name h nf l
        set pitch [expr {$l < 0.19 ? 0.48 : $l + 0.29}]
        set total [expr {$total + $nf * $pitch + 0.29 + 3.0}]
    }
    set placed {}
    foreach half {1 -1} {
        set x [expr {$xcenter - $total / 2.0 + 1.5}]
        foreach unit $units {
            lassign $unit name h nf l side cover drain gate source
            set pitch [expr {$l < 0.19 ? 0.48 : $l + 0.29}]
            set kind nfet
            set height [expr {$h + 0.88}]
            set y [expr {$half > 0 ? $ylow : -$ylow - $height}]
            set suffix [expr {$half > 0 ? "" : "_lower"}]
            set m [mos $kind $name$suffix $x $y $h $nf $l [expr {$side * $half}] $cover]
            if {$half < 0} {
                set drain [mirror $drain]
                set gate [mirror $gate]
                set source [mirror $source]
            }
            lappend placed [list $name$suffix $m $drain $gate $source $half]
            set x [expr {$x + $nf * $pitch + 0.29 + 3.0}]
        }
    }
    return $placed
}

# a dummy's bands and gate joined on m2 at its right end
proc tie_dummy {m} {
    lassign $m x0 xn drain_band source_band gt gb
    set lo [expr {min([lindex $drain_band 0], [lindex $source_band 0])}]
    set hi [expr {max([lindex $drain_band 1], [lindex $source_band 1])}]
    rect metal2 [expr {$xn + 0.1}] [expr {min($lo, $gb - 0.275)}] [expr {$xn + 0.7}] [expr {max($hi, $gt + 0.275)}]
    foreach b [list $drain_band $source_band] {rect metal2 [expr {$xn - 0.2}] [lindex $b 0] [expr {$xn + 0.7}] [lindex $b 1]}
    vias via1 [expr {$xn + 0.2}] [expr {$gt + 0.008}] [expr {$xn + 0.6}] [expr {$gt + 0.268}]
    vias via1 [expr {$xn + 0.2}] [expr {$gb - 0.268}] [expr {$xn + 0.6}] [expr {$gb - 0.008}]
}

# a diode's gate strap on the drain side joined to its drain band
proc tie_diode {m} {
    lassign $m x0 xn drain_band source_band gt gb cy
    if {[lindex $drain_band 0] > $cy} {set ys [list [lindex $drain_band 0] [expr {$gt + 0.275}]]} else {set ys [list [expr {$gb - 0.275}] [lindex $drain_band 1]]}
    rect metal2 [expr {$x0 + 0.2}] [lindex $ys 0] [expr {$xn - 0.2}] [lindex $ys 1]
    set yg [expr {[lindex $drain_band 0] > $cy ? $gt + 0.1375 : $gb - 0.1375}]
    vias via1 [expr {$x0 + 0.3}] [expr {$yg - 0.13}] [expr {$xn - 0.3}] [expr {$yg + 0.13}]
}

# the first of the candidate positions where a stub from y to yline keeps clear of the others
proc free_x {candidates y yline} {
    global taken
    set lo [expr {min($y, $yline) - 0.5}]
    set hi [expr {max($y, $yline) + 0.5}]
    foreach x $candidates {
        set clear 1
        foreach t $taken {
            lassign $t xt ylo yhi
            if {abs($xt - $x) < 0.95 && $ylo < $hi && $yhi > $lo} {set clear 0; break}
        }
        if {$clear} {return $x}
    }
    error "no room for a stub near [lindex $candidates 0]"
}

# stubs from a unit's drain band, source band or gate strap to the line of its net in that half
proc band_stub {m which net {ma 0} {item ""}} {
    global lines
    lassign $m x0 xn drain_band source_band gt gb cy
    set b [expr {$which eq "drain" ? $drain_band : $source_band}]
    set yline [line_of $net $cy]
    set yb [expr {([lindex $b 0] + [lindex $b 1]) / 2.0}]
    set centre [expr {($x0 + $xn) / 2.0 - ($which eq "drain" ? 0.0 : 0.2)}]

    # wide units carrying more than one stub's share get two
    if {$ma > 0.45} {
        set places [list [expr {$x0 + 0.3 * ($xn - $x0)}] [expr {$x0 + 0.7 * ($xn - $x0)}]]
        set ma [expr {$ma / 2.0}]
    } else {
        set places [list $centre]
    }
    foreach place $places {
        set x [free_x [list $place [expr {$x0 + 0.3}] [expr {$xn - 0.3}] [expr {$place - 0.6}] [expr {$place + 0.6}]] $yb $yline]
        vias via2 [expr {$x - 0.2}] [expr {[lindex $b 0] + 0.1}] [expr {$x + 0.2}] [expr {[lindex $b 1] - 0.1}]
        stub $x $yb $yline
        if {$ma > 0} {
            em "$item $which band" $net $ma via2 [cuts via2 0.4 [expr {[lindex $b 1] - [lindex $b 0] - 0.2}]]
            em "$item $which stub" $net $ma via3 [cuts via3 0.4 0.8]
            em "$item $which stub" $net $ma metal3 0.6
        }
    }
}

proc gate_stub {m net} {
    lassign $m x0 xn drain_band source_band gt gb cy
    set yline [line_of $net $cy]
    set x [expr {$xn + 1.15}]
    set y [expr {$yline > $cy ? $gt + 0.14 : $gb - 0.14}]
    via $x $y {via1 via2} 0.15
    stub $x $y $yline
}

# the nearest line of a net on the same side of the axis as y
proc line_of {net y} {
    global lines
    set best ""
    foreach yl $lines($net) {
        if {$yl * $y > 0 && ($best eq "" || abs($yl - $y) < abs($best - $y))} {set best $yl}
    }
    if {$best eq ""} {error "no line of $net beside $y"}
    return $best
}

# a channel of lines in the upper half and its mirror in the lower half
proc channel {y nets x1 x2 {pitch 1.6}} {
    foreach net $nets {
        line $net $y $x1 $x2
        line [mirror $net] [expr {-$y}] $x1 $x2
        set y [expr {$y + $pitch}]
    }
    return $y
}

proc unit_height {h} {return [expr {$h + 0.88}]}

# centre: tail rows about the axis, then the main pair, the cascodes and the auxiliary pair,
# each row mirrored in the lower half with p and n exchanged
set main_finger [expr {$xm1_w / $xm1_nf}]
set main_unit_fingers [expr {$xm1_nf / 4}]
set tail_finger [expr {$xm3_w / $xm3_nf}]
set tail_unit_fingers [expr {$xm3_nf / 4}]
set aux_unit_fingers 6
set aux_units [expr {$xm5_nf / $aux_unit_fingers}]
set aux_finger [expr {$xm5_w / $xm5_nf}]
set cascode_finger [expr {$xm7_w / $xm7_nf}]
set centre_left -34.6
set centre_right 34.6
set lines_right [expr {$centre_right + 0.3}]

# tail rows, one tail diode finger inside each, sources on one bar along the axis
set y_tail 2.4
set tail [list \
    [list tail_dummy_left $tail_finger 2 $xm3_l 1 100 "" "" ""] \
    [list tail_left $tail_finger $tail_unit_fingers $xm3_l 1 100 tail itail vss] \
    [list tail_diode $tail_finger 1 $xm3_l 1 100 itail itail vss] \
    [list tail_right $tail_finger $tail_unit_fingers $xm3_l 1 100 tail itail vss] \
    [list tail_dummy_right $tail_finger 2 $xm3_l 1 100 "" "" ""]]
set y [expr {$y_tail + [unit_height $tail_finger] + 1.4}]
set y_tap_tail [expr {$y + 2.4}]
set y [channel $y {tail itail gate_main_p gate_main_n} $centre_left $lines_right]
set y_main [expr {$y + 0.6}]
set y [expr {$y_main + [unit_height $main_finger] + 1.4}]
set y_mid_line $y
set y [channel $y {mid_p mid_n} $centre_left $lines_right 2.0]
set y_cascode [expr {$y + 0.8}]
set y [expr {$y_cascode + [unit_height $cascode_finger] + 1.4}]
set y_tap_aux [expr {$y + 3.2}]
set y [channel $y {aux_drain_p aux_drain_n vcas_aux gate_aux_p gate_aux_n} $centre_left $lines_right]
set y_aux [expr {$y + 0.6}]
set y_aux_top [expr {$y_aux + [unit_height $aux_finger]}]

set placed [rows $tail 0 $y_tail]

set main {}
lappend main [list main_dummy_left $main_finger 2 $xm1_l 1 35 "" "" ""]
foreach name {a0 b0 b1 a1} {
    if {[string index $name 0] eq "a"} {set nets {mid_n gate_main_p tail}} else {set nets {mid_p gate_main_n tail}}
    lappend main [concat main_$name $main_finger $main_unit_fingers $xm1_l 1 100 $nets]
}
lappend main [list main_dummy_right $main_finger 2 $xm1_l 1 35 "" "" ""]
set placed [concat $placed [rows $main 0 $y_main]]

set cascodes [list [list cascode_dummy_left $cascode_finger 2 $xm5_l -1 35 "" "" ""]]
set auxes [list [list aux_dummy_left $aux_finger 2 $xm5_l -1 100 "" "" ""]]
for {set n 0} {$n < $aux_units} {incr n} {
    set side [expr {$n % 2 == 0 ? "p" : "n"}]
    set other [expr {$side eq "p" ? "n" : "p"}]
    lappend cascodes [list cascode_$side$n $cascode_finger $aux_unit_fingers $xm5_l -1 35 mid_$other vcas_aux aux_drain_$side]
    lappend auxes [list aux_$side$n $aux_finger $aux_unit_fingers $xm5_l -1 100 aux_drain_$side gate_aux_$side vss]
}
lappend cascodes [list cascode_dummy_right $cascode_finger 2 $xm5_l -1 35 "" "" ""]
lappend auxes [list aux_dummy_right $aux_finger 2 $xm5_l -1 100 "" "" ""]
set placed [concat $placed [rows $cascodes 0 $y_cascode] [rows $auxes 0 $y_aux]]

# unit stubs: each unit to the lines of its nets in its own half
set main_unit_ma [expr {$tail_ma / 8.0}]
set tail_unit_ma [expr {$tail_ma / 4.0}]
set aux_unit_ma [expr {$aux_ma / $aux_units}]
foreach p $placed {
    lassign $p name m drain gate source half
    switch -glob $name {
        *dummy* {
            tie_dummy $m
            if {[string match main* $name]} {band_stub $m source tail}
            if {[string match cascode* $name]} {gate_stub $m vcas_aux}
        }
        main* {
            band_stub $m drain $drain $main_unit_ma $name
            band_stub $m source $source $main_unit_ma $name
            gate_stub $m $gate
        }
        tail_diode* {
            band_stub $m drain itail
            tie_diode $m
        }
        tail* {
            band_stub $m drain tail $tail_unit_ma $name
        }
        cascode* {
            band_stub $m drain $drain $aux_unit_ma $name
            band_stub $m source $source $aux_unit_ma $name
            gate_stub $m $gate
        }
        aux* {
            band_stub $m drain $drain $aux_unit_ma $name
            gate_stub $m $gate
        }
    }
}

# strips and generator contacts of the units that carry the most current per strip
em "main drain strip" mid_p $main_unit_ma via1 [cuts via1 0.26 1.1]
em "main drain strip" mid_p $main_unit_ma metal1 0.26
em "main drain strip" mid_p $main_unit_ma mcon [cuts mcon 0.17 [expr {0.35 * $main_finger}]]
em "main source strip" tail [expr {$main_unit_ma / 2}] mcon [cuts mcon 0.17 [expr {$main_finger - 0.2}]]
em "tail strip" tail [expr {$tail_ma / $xm3_nf * 2}] via1 [cuts via1 0.26 1.1]
em "tail strip" tail [expr {$tail_ma / $xm3_nf * 2}] mcon [cuts mcon 0.17 [expr {0.35 * $tail_finger}]]
em "aux strip" aux_drain_p [expr {$aux_ma / $xm5_nf * 2}] via1 [cuts via1 0.26 1.1]
em "tail line" tail [expr {$tail_ma / 2}] metal4 1.0
em "aux drain line" aux_drain_p [expr {$aux_ma * 5 / 9.0}] metal4 1.0
em "mid line" mid_p $load_ma metal4 1.0

set tail_rows [lsearch -all -inline -glob $placed tail*]

# the gates of each tail row on one first-metal strap on the far side from the axis
foreach half {1 -1} {
    set xs {}
    foreach p $tail_rows {
        if {[lindex $p 5] != $half || [string match *dummy* [lindex $p 0]]} continue
        lappend xs [lindex $p 1 0] [lindex $p 1 1]
        set yg [expr {$half > 0 ? [lindex $p 1 4] : [lindex $p 1 5] - 0.275}]
    }
    rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.7}] $yg [expr {[tcl::mathfunc::max {*}$xs] + 1.3}] [expr {$yg + 0.275}]
}

# sources of both tail rows on one bar along the axis, with a substrate tap under it
set y_bar [expr {$y_tail + 0.44 + 0.06 + 1.2}]
set xs {}
foreach p $tail_rows {
    lassign [lindex $p 1] x0 xn drain_band source_band
    lappend xs $x0 $xn
    set n [vias via2 [expr {$x0 - 0.2}] [expr {[lindex $source_band 0] + 0.1}] [expr {$xn + 0.2}] [expr {[lindex $source_band 1] - 0.1}]]
    if {![string match *dummy* [lindex $p 0]] && ![string match *diode* [lindex $p 0]]} {
        em "[lindex $p 0] source band" vss $tail_unit_ma via2 $n
    }
}
set axis_left [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
set axis_right [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
set xs {}
foreach p $placed {lappend xs [lindex $p 1 0] [lindex $p 1 1]}
set ring_left [expr {[tcl::mathfunc::min {*}$xs] - 2.6}]
set ring_right [expr {[tcl::mathfunc::max {*}$xs] + 2.6}]
rect metal3 [expr {$centre_left - 3.0}] [expr {-$y_bar}] $axis_right $y_bar
bar psd psc $axis_left -0.4 $axis_right 0.4
vias {via1 via2} [expr {$axis_left + 0.3}] -0.2 [expr {$axis_right - 0.3}] 0.2
em "tail source bar" vss $tail_ma metal3 [expr {2 * $y_bar}]

# auxiliary sources on a bar above each auxiliary row, returned to the spine
set y_vss_bar [expr {$y_aux_top + 0.2}]
foreach p [lsearch -all -inline -glob $placed aux*] {
    lassign [lindex $p 1] x0 xn drain_band source_band
    set n [vias via2 [expr {$x0 - 0.2}] [expr {[lindex $source_band 0] + 0.1}] [expr {$xn + 0.2}] [expr {[lindex $source_band 1] - 0.1}]]
    if {![string match *dummy* [lindex $p 0]]} {em "[lindex $p 0] source band" vss $aux_unit_ma via2 $n}
}
foreach s {1 -1} {
    rect metal3 [expr {$centre_left - 3.0}] [expr {$s * ($y_aux_top - 1.5)}] $axis_right [expr {$s * ($y_vss_bar + 2.4)}]
    rect metal4 -43.0 [expr {$s * ($y_aux_top - 1.5)}] $axis_right [expr {$s * ($y_vss_bar + 2.4)}]
    vias via3 [expr {$centre_left + 0.3}] [expr {$s * ($y_aux_top - 1.2)}] [expr {$axis_right - 0.3}] [expr {$s * ($y_vss_bar + 2.1)}]
    vias {via1 via2} [expr {$axis_left + 0.3}] [expr {$s * ($y_vss_bar + 0.8)}] [expr {$axis_right - 0.3}] [expr {$s * ($y_vss_bar + 1.2)}]
}
em "aux source bar" vss $aux_ma metal3 3.9
em "aux source bar" vss $aux_ma metal4 3.9

# substrate ring round the centre, and tap bars across it under the tail and auxiliary channels
set ring_top [expr {$y_vss_bar + 1.4}]
ring p $ring_left [expr {-$ring_top}] $ring_right $ring_top
foreach s {1 -1} {
    foreach y [list $y_tap_tail $y_tap_aux] {bar psd psc $ring_left [expr {$s * $y - 0.4}] $ring_right [expr {$s * $y + 0.4}]}
}

# passives above each auxiliary row: gate lines, the bias resistors, then the coupling capacitors
set y_gate [expr {$ring_top + 2.4}]
set y [channel $y_gate {gate_main_p gate_aux_p} -56.0 100.0]
set y_resistors [expr {$y + 1.0}]
set y_bias [expr {$y_resistors + max($r3_l, $r5_l) + 4.16 + 2.0}]
channel $y_bias {vcm_main vaux} -56.0 -17.0
set x -30.0
foreach {name width length gate bias} [list bias_main_p $r3_w $r3_l gate_main_p vcm_main bias_aux_p $r5_w $r5_l gate_aux_p vaux] {
    foreach s {1 -1} {
        set top [expr {$y_resistors + $length + 4.16}]
        set suffix [expr {$s > 0 ? "" : "_lower"}]
        set ytop [expr {$s > 0 ? $top : -$y_resistors}]
        lassign [strip $name$suffix $x $ytop $width $length] head_top head_bottom
        if {$s > 0} {set inner $head_bottom; set outer $head_top} else {set inner $head_top; set outer $head_bottom}
        foreach {head net} [list $inner [expr {$s > 0 ? $gate : [mirror $gate]}] $outer $bias] {
            lassign $head x1 y1 x2 y2
            set xc [expr {($x1 + $x2) / 2.0}]
            set yc [expr {($y1 + $y2) / 2.0}]
            via $xc $yc {via1 via2} [expr {min(0.2, ($x2 - $x1) / 2.0 - 0.07)}]
            set yline [line_of $net $yc]
            rect metal3 [expr {$xc - 0.4}] $yc [expr {$xc + 0.4}] $yline
            vias via3 [expr {$xc - 0.3}] [expr {$yline - 0.3}] [expr {$xc + 0.3}] [expr {$yline + 0.3}]
        }
    }
    set x [expr {$x + 5.0}]
}

set caps [list cap_main_p $c1_size gate_main_p]
for {set n 0} {$n < $c3_mf} {incr n} {lappend caps cap_aux_p$n $c3_size gate_aux_p}
set x -14.0
set y_caps [expr {$y_resistors + 1.0}]
set y_input [expr {$y_caps + $c3_size + 5.0}]
channel $y_input in_p -14.0 100.0
foreach {name size gate} $caps {
    foreach s {1 -1} {
        set suffix [expr {$s > 0 ? "" : "_lower"}]
        set yc [expr {$s > 0 ? $y_caps : -$y_caps - $size - 0.0}]
        set b [place sky130_fd_pr__cap_mim_m3_1 $name$suffix $x $yc [list w $size l $size lmax 40 wmax 40]]
        set cx [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]
        set cy [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]
        set xb [expr {$cx + $size / 2.0 + 0.67}]
        set yb [expr {$cy - $s * ($size / 2.0 + 2.0)}]
        rect metal4 [expr {$xb - 0.3}] $yb [expr {$xb + 0.3}] $cy
        via $xb $yb via3
        set yline [line_of [expr {$s > 0 ? $gate : [mirror $gate]}] $yb]
        rect metal3 [expr {$xb - 0.4}] $yb [expr {$xb + 0.4}] $yline
        vias via3 [expr {$xb - 0.3}] [expr {$yline - 0.3}] [expr {$xb + 0.3}] [expr {$yline + 0.3}]
        set yt [expr {$cy + $s * ($size / 2.0 + 2.0)}]
        rect metal4 [expr {$cx - 0.3}] $cy [expr {$cx + 0.3}] $yt
        via $cx $yt via3
        set yline [line_of [expr {$s > 0 ? "in_p" : "in_n"}] $yt]
        rect metal3 [expr {$cx - 0.4}] $yt [expr {$cx + 0.4}] $yline
        vias via3 [expr {$cx - 0.3}] [expr {$yline - 0.3}] [expr {$cx + 0.3}] [expr {$yline + 0.3}]
    }
    set x [expr {[lindex $b 2] + 3.0}]
}
label_port in_p 0.0 $y_input metal4
label_port in_n 0.0 [expr {-$y_input}] metal4

# spine on the left: one m3 riser a net, joining that net's lines in both halves. Each pair of
# p and n lines runs to the farther riser of the pair, so the two sides see equal lengths.
rect metal3 -43.0 [expr {-$y_vss_bar - 2.4}] -37.0 [expr {$y_vss_bar + 2.4}]
label_port vss -40.0 0.0 metal3

# the auxiliary returns also run on m5 over the riser, since m4 lines cross it
rect metal4 -43.0 [expr {-$y_bar}] $centre_left $y_bar
vias via3 [expr {$centre_left - 2.7}] [expr {-$y_bar + 0.3}] [expr {$axis_right - 0.3}] [expr {$y_bar - 0.3}]
rect metal4 $centre_left [expr {-$y_bar}] $axis_right $y_bar
rect metal5 -42.8 [expr {-$y_vss_bar - 2.4}] -37.2 [expr {$y_vss_bar + 2.4}]
foreach {y1 y2} [list [expr {-$y_bar}] $y_bar [expr {$y_aux_top - 1.5}] [expr {$y_vss_bar + 2.4}] [expr {-$y_vss_bar - 2.4}] [expr {-$y_aux_top + 1.5}]] {
    rect via4 -42.4 [expr {$y1 + 0.4}] -37.6 [expr {$y2 - 0.4}]
}
em "vss riser" vss $aux_ma metal3 6.0
em "vss riser" vss $aux_ma via4 [cuts via4 4.8 [expr {$y_vss_bar + 2.4 - $y_aux_top + 1.5 - 0.8}]]
em "vss riser" vss $aux_ma metal5 5.6
set spine {aux_drain_p aux_drain_n itail vcas_aux gate_aux_p gate_aux_n gate_main_p gate_main_n vcm_main vaux}
set x -44.5
foreach net $spine {
    set riser($net) $x
    set x [expr {$x - 1.5}]
}
foreach net $spine {
    set reach [expr {min($riser($net), $riser([mirror $net]))}]
    set ys [lsort -real $lines($net)]
    foreach y $ys {
        rect metal4 [expr {$reach - 0.5}] [expr {$y - 0.5}] $centre_left [expr {$y + 0.5}]
        vias via3 [expr {$riser($net) - 0.3}] [expr {$y - 0.3}] [expr {$riser($net) + 0.3}] [expr {$y + 0.3}]
    }
    rect metal3 [expr {$riser($net) - 0.4}] [expr {[lindex $ys 0] - 0.4}] [expr {$riser($net) + 0.4}] [expr {[lindex $ys end] + 0.4}]
    label_port $net $riser($net) [lindex $ys end] metal3
}

# inner nets labelled too, so that the merged extraction keeps their names
foreach net {tail aux_drain_p aux_drain_n} {label_port $net 0.0 [lindex [lsort -real $lines($net)] end] metal4}

# ladder on the right: a switch row in its n-well along the axis, the upper halves' strips above
# it and the lower halves' below, mirrored. The loads come first, then the segments from the
# lowest resistance out, so the strongest currents have the shortest paths to the drains.
set strip_pitch 7.0
set y_strip_top 16.45
set y_bus [expr {$y_strip_top - 2.05}]
set bus_width 6.0
# right spine: risers joining the mid and tail lines of the two halves, the mid risers between two
# tail risers so that each has the same neighbours
set right_spine {tail mid_n mid_p tail}
set x [expr {$centre_right + 1.6}]
foreach net $right_spine {
    lappend risers($net) $x
    set x [expr {$x + 1.6}]
}
foreach net {tail mid_n mid_p} {
    set reach [tcl::mathfunc::max {*}$risers($net) {*}$risers([mirror $net])]
    set ys [lsort -real $lines($net)]
    foreach y $ys {
        rect metal4 $lines_right [expr {$y - 0.5}] [expr {$reach + 0.5}] [expr {$y + 0.5}]
    }
    foreach xr $risers($net) {
        foreach y $ys {vias via3 [expr {$xr - 0.3}] [expr {$y - 0.3}] [expr {$xr + 0.3}] [expr {$y + 0.3}]}
        rect metal3 [expr {$xr - 0.4}] [expr {[lindex $ys 0] - 0.4}] [expr {$xr + 0.4}] [expr {[lindex $ys end] + 0.4}]
    }
}
em "mid riser" mid_n [expr {$main_unit_ma * 2 + $aux_unit_ma * 5}] metal3 0.8
set x_jog [expr {$x + 0.4}]
set x_ladder [expr {$x_jog + $bus_width + 3.0}]

# both mid buses stacked on m3 and m4, joined to the centre's mid lines by a short wide jog
set y_mid_p [line_of mid_p 1]
set jog_top [expr {$y_mid_p + 0.5}]
foreach s {1 -1} {
    foreach layer {metal3 metal4} {
        rect $layer $x_jog [expr {$s * $y_bus}] [expr {$x_jog + $bus_width}] [expr {$s * $jog_top}]
    }
    rect metal4 $lines_right [expr {$s * ($y_mid_p - 0.5)}] $x_jog [expr {$s * ($y_mid_p + 0.5)}]
    vias via3 [expr {$x_jog + 0.3}] [expr {$s * ($y_bus + 0.3)}] [expr {$x_jog + $bus_width - 0.3}] [expr {$s * ($jog_top - 0.3)}]
}
em "mid jog" mid_p $load_ma metal3 $bus_width

set x $x_ladder
set columns [list [list loads $r1_l $r1_mult 0 0]]
for {set k 11} {$k >= 0} {incr k -1} {lappend columns [concat $k [lindex $segments $k]]}

foreach column $columns {
    lassign $column k length strips width fingers
    if {$k eq "loads"} {
        set span [expr {$strips * $strip_pitch}]
    } else {
        set finger [g [expr {$width / $fingers}]]
        set span [expr {max($strips * $strip_pitch, $fingers * 0.48 + 3.0)}]
    }

    # the switch, or for the loads a vdd bar
    if {$k eq "loads"} {
        set band_top [list 1.0 3.0]
        set band_bottom [list -3.0 -1.0]
        foreach layer {metal2 metal3} {rect $layer [expr {$x + 0.5}] -3.0 [expr {$x + $span - 0.5}] 3.0}
        vias via2 [expr {$x + 0.8}] -2.7 [expr {$x + $span - 0.8}] 2.7
        label_port vdd [expr {$x + $span / 2.0}] 0.0 metal3
        em "vdd bar" vdd [expr {2 * $load_ma}] metal3 6.0
        set x_well_start [expr {$x - 1.0}]
    } else {
        set xs [expr {$x + ($span - $fingers * 0.48) / 2.0 - 0.5}]
        set m [mos pfet switch$k $xs [expr {-($finger + 1.0) / 2.0}] $finger $fingers $xm10_l 1 35]
        lassign $m x0 xn band_top band_bottom gt gb
        foreach b [list $band_top $band_bottom] {rect metal2 [expr {$x + 0.5}] [lindex $b 0] [expr {$x + $span - 0.5}] [lindex $b 1]}
        label_port shunt_n$k [expr {($x0 + $xn) / 2.0}] [expr {$gt + 0.14}] metal1
        label_port shunt_p$k [expr {$x + 0.7}] [expr {([lindex $band_top 0] + [lindex $band_top 1]) / 2.0}] metal2
        label_port shunt_n_side$k [expr {$x + 0.7}] [expr {([lindex $band_bottom 0] + [lindex $band_bottom 1]) / 2.0}] metal2
    }

    # strips: outer heads on the mid bus, inner heads down to the switch's band on a wide m3 riser
    set xr [expr {$x + ($span - $strips * $strip_pitch) / 2.0 + 0.635}]
    for {set n 0} {$n < $strips} {incr n} {
        foreach s {1 -1} {
            set side [expr {$s > 0 ? "p" : "n"}]
            set name [expr {$k eq "loads" ? "load_$side$n" : "shunt_$side${k}_$n"}]
            set height [expr {$length + 4.16}]
            set ytop [expr {$s > 0 ? $y_strip_top : -$y_strip_top + $height}]
            lassign [strip $name $xr $ytop $r1_w $length] head_top head_bottom
            if {$s > 0} {set outer $head_top; set inner $head_bottom; set band $band_top} else {set outer $head_bottom; set inner $head_top; set band $band_bottom}
            set ma [expr {$k eq "loads" ? $load_ma / $r1_mult : 0}]
            set mid [expr {$s > 0 ? "mid_p" : "mid_n"}]
            lassign $outer x1 y1 x2 y2
            viaem "$name outer head" $mid $ma {via1 via2} [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
            lassign $inner x1 y1 x2 y2
            set net [expr {$k eq "loads" ? "vdd" : ($s > 0 ? "shunt_p$k" : "shunt_n_side$k")}]
            viaem "$name inner head" $net $ma {via1 via2} [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
            set yb [expr {$s > 0 ? [lindex $band 0] : [lindex $band 1]}]
            set yh [expr {$s > 0 ? $y2 : $y1}]
            rect metal3 $x1 $yb $x2 $yh
            viaem "$name riser foot" $net $ma via2 [expr {$x1 + 0.15}] [expr {[lindex $band 0] + 0.1}] [expr {$x2 - 0.15}] [expr {[lindex $band 1] - 0.1}]
            if {$ma > 0} {
                em "$name riser" vdd $ma metal3 [expr {$x2 - $x1}]
                em "$name at mid bus" $mid $ma via3 [cuts via3 [expr {$x2 - $x1 - 0.6}] [expr {$bus_width - 0.6}]]
            }
        }
        set xr [expr {$xr + $strip_pitch}]
    }
    set x [expr {$x + $span + 1.5}]
}
set x_ladder_end [expr {$x - 1.0}]

# the mid buses over the outer heads
foreach s {1 -1} {
    set y1 [expr {$s * $y_bus}]
    set y2 [expr {$s * ($y_bus + $bus_width)}]
    foreach layer {metal3 metal4} {rect $layer $x_jog $y1 $x_ladder_end $y2}
    vias via3 [expr {$x_jog + 0.3}] [expr {$y1 + $s * 0.3}] [expr {$x_ladder_end - 0.3}] [expr {$y2 - $s * 0.3}]
}
label_port mid_p [expr {$x_ladder + $r1_mult * $strip_pitch / 2.0}] [expr {$y_bus + $bus_width / 2.0}] metal4
label_port mid_n [expr {$x_ladder + $r1_mult * $strip_pitch / 2.0}] [expr {-$y_bus - $bus_width / 2.0}] metal4
em "mid bus" mid_p $load_ma metal3 $bus_width

# the switch well, tied along its length, with substrate taps outside it
set well_half 5.5
rect nwell $x_well_start [expr {-$well_half}] $x_ladder_end $well_half
ring n [expr {$x_well_start + 0.4}] [expr {-$well_half + 0.4}] [expr {$x_ladder_end - 0.4}] [expr {$well_half - 0.4}]
foreach s {1 -1} {
    vias {via1 via2} [expr {$x_well_start + 0.6}] [expr {$s * 1.0}] [expr {$x_well_start + 1.0}] [expr {$s * 2.9}]
    bar psd psc [expr {$ring_right - 0.8}] [expr {$s * ($well_half + 0.7)}] $x_ladder_end [expr {$s * ($well_half + 1.5)}]
}
rect metal3 [expr {$x_well_start + 0.5}] -3.0 [expr {$x_ladder + 0.5}] 3.0

select top cell
set f [open ingavar_dmgtr.em w]
puts $f [join $em_items \n]
close $f
save ingavar_dmgtr
writeall force
gds write ingavar_dmgtr
quit -noprompt
