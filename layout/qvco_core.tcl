# DEVICE SIZES
set sw_w 5                                   ;# switch and coupling pairs, 12 fingers of 5u each
set tail_w 6.5; set tail_nf 4;  set tail_l 0.5
set foot_w 5;  set foot_nf 20
set var_w 5;   set var_nf 12;  set var_l 1   ;# each varactor section
set push_w 6;  set push_l 1
set b0_w 6.25; set b0_nf 8
set b1_w 5.75; set b1_nf 16
set inv_w 0.5
set cfix 25.7; set cb1 16.1; set cb0 12.5; set cvar 14.5; set ccouple 13; set cshunt 4
set res_w 0.5; set bias_l 4; set bank_l 40 ;# tail gate and bank node feeds
set var_res {{1 5} {1 5} {1 5}}        ;# varactor gate feeds of sections 0 to 2, w and l

# ROWS AND COLUMNS
# Depths d are measured from the axis between the cores, offsets u from a
# core's differential axis. Every half-core is drawn once in (u, d) and
# mirrored by the signs sx and sy, so the four halves match by construction.
set d_cp 6;   set d_sw 15.5; set d_tail 25; set d_foot 34.5; set d_b1 44; set d_b0 53.5
set u_tail 3.2; set u_var 28; set u_res {1.5 4.5 7.5}
set d_push 6
set lane_gate 57.9; set lane_sw0 56.9; set lane_sw1 55.9
set u_gate 6.5; set u_vss 11
set u_inv_n 13.5; set u_inv_p 16.5

proc g {v} { expr {round($v * 200) / 200.0} }

# DRAWING HELPERS
proc r {layer u1 d1 u2 d2} {
    global sx sy
    set x1 [g [expr {$sx*$u1}]]; set x2 [g [expr {$sx*$u2}]]
    set y1 [g [expr {$sy*$d1}]]; set y2 [g [expr {$sy*$d2}]]
    box [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}
proc hw {layer d u1 u2 {w 0.5}} { r $layer $u1 [expr {$d-$w/2.}] $u2 [expr {$d+$w/2.}] }
proc vw {layer u d1 d2 {w 0.5}} { r $layer [expr {$u-$w/2.}] $d1 [expr {$u+$w/2.}] $d2 }
proc v {type u d {a 0.4} {b {}}} {
    if {$b eq {}} { set b $a }
    r $type [expr {$u-$a/2.}] [expr {$d-$b/2.}] [expr {$u+$a/2.}] [expr {$d+$b/2.}]
}
proc up {u d from to} {
    # one cut at each level
    for {set m $from} {$m < $to} {incr m} {
        if {$m < 5} { v via$m $u $d 0.4 } elseif {$m == 5} { v via5 $u $d 1.0; v m6 $u $d 1.8 } \
            else { v via6 $u $d 2.0; v m7 $u $d 2.4 }
    }
}

# DEVICES
array set cells {}
proc place {key u d args} {
    global cells sx sy
    if {![info exists cells($key)]} { set cells($key) [magic::gencell_makecell {*}$args] }
    set x [g [expr {$sx*$u}]]; set y [g [expr {$sy*$d}]]
    box $x $y $x $y
    if {$sx > 0} { getcell $cells($key) h child 0 0 parent $x $y } else { getcell $cells($key) child 0 0 parent $x $y }
}
# Long devices get 90% source and drain vias, which keeps their Metal2 clear of the gate bars.
proc mos {type u d w l nf} {
    set cover [expr {$l > 0.13 ? 90 : 100}]
    place "$type $w $l $nf" $u $d sg13g2::sg13_lv_$type w $w l $l nf $nf guard 1 conn_gates 1 \
        viagate 100 viasrc $cover viadrn $cover
}
proc pitch {l} { expr {$l + 0.38} }
proc strips {uc l nf parity} {
    set out {}
    for {set k $parity} {$k <= $nf} {incr k 2} { lappend out [expr {$uc + ($k - $nf/2.) * [pitch $l]}] }
    return $out
}
# Join the drain (parity 0) or source (parity 1) strips of a device on a Metal3 bar.
proc bar {uc d l nf parity {u1 {}} {u2 {}}} {
    set s [strips $uc $l $nf $parity]
    foreach u $s { v via2 $u $d 0.2 0.4 }
    if {$u1 eq {}} { set u1 [expr {[lindex $s 0] - 0.25}] }
    if {$u2 eq {}} { set u2 [expr {[lindex $s end] + 0.25}] }
    hw m3 $d $u1 $u2
}
# Gate bar of a device, inner (side -1) or outer (+1), lengthened to u_to and brought up to Metal3 at u_via.
proc gate {uc dc w l nf side u_to u_via} {
    set dg [expr {$dc + $side*($w/2. + 0.22)}]
    set half [expr {$nf/2. * [pitch $l]}]
    if {$u_to < $uc} { set u_from [expr {$uc - $half}] } else { set u_from [expr {$uc + $half}] }
    hw m2 $dg $u_from $u_to 0.2
    v via2 $u_via $dg 0.29 0.2
    v m3 $u_via $dg 0.4
    return $dg
}
proc cap {u d c} {
    place "cap $c" $u $d sg13g2::cap_cmim w $c l $c
}
proc res {u d w l} {
    place "res $w $l" $u $d sg13g2::rppd w $w l $l bar 0
}
# A pmos with drain, source and well on one net, brought out on Metal3 at its centre line to u_to.
proc tied {u d w l nf u_to} {
    mos pmos $u $d $w $l $nf
    foreach u_strip [concat [strips $u $l $nf 0] [strips $u $l $nf 1]] { v via2 $u_strip $d 0.2 0.4 }
    hw m3 $d [expr {$u - $nf/2.*[pitch $l] - 0.25}] [expr {$u_to + 0.3}]
    set ring [expr {$u + $nf/2.*[pitch $l] + 0.59}]
    r m1 [expr {$ring - 0.16}] [expr {$d - 0.2}] [expr {$ring + 0.9}] [expr {$d + 0.2}]
    v via1 [expr {$ring + 0.6}] $d; v via2 [expr {$ring + 0.6}] $d
    v via3 $u_to $d
}

# DERIVED PLACES
# The fixed, bank and section capacitors stack outward on the tank spine, and the divider
# takes the band after them. A section's band also holds its varactor and gate feed.
set half_cap [list [expr {$cfix/2.+0.6}] [expr {$cb1/2.+0.6}] [expr {$cb0/2.+0.6}]]
foreach feed $var_res {
    lassign $feed w l
    lappend half_cap [expr {max($cvar/2.+0.6, $l/2.+1.17, $var_w/2.+1.05)}]
}
lappend half_cap [expr {$ccouple/2.+0.6}]
set d 19.7
foreach name {cfix cb1 cb0 sec0 sec1 sec2 cc} h $half_cap {
    set d_$name [expr {$d + $h}]
    set d [expr {$d + 2*$h + 1.5}]
}
set d_sec [list $d_sec0 $d_sec1 $d_sec2]
set d_res 80
set d_far [expr {$d_res + (max($bias_l, $bank_l)/2. + 0.28)}]
set lane_b0 [expr {$d_res + $bank_l/2. + 2.48}]; set lane_b1 [expr {$lane_b0 + 1}]
set d_inv [expr {max($d_far + 6.7, $d + 2)}]

# Varactors and their feeds sit outboard of the section capacitors, and the buses outboard of them.
set u_join [expr {$u_var + $cvar/2. + 1.3}]
set var_half [expr {$var_nf/2.*[pitch $var_l] + 0.97}]
set u_dev [expr {$u_join + 1.2 + $var_half}]
set res_half 0
foreach feed $var_res { set res_half [expr {max($res_half, [lindex $feed 0]/2. + 0.74)}] }
set u_feed [expr {$u_dev + $var_half + 1.2 + $res_half}]
set u_bus0 [expr {max($u_feed + $res_half, $u_var + $cfix/2. + 0.6) + 2}]

set buses {vb core_en band0 band1 vdd vss vtune vbvar_low vbvar_high}
set i 0
foreach net $buses {
    set d_bus($net) [expr {$d_inv + 3.5 + 1.2*$i}]
    set u_bus($net) [expr {$u_bus0 + 1.2*$i}]
    incr i
}
set d_edge [expr {$d_bus([lindex $buses end]) + 1.3}]

# VARACTOR SECTION
# The capacitor hangs on the spine, and its bottom plate, the varactor's gate bar and the
# near end of the feed resistor meet at u_join. The varactor is brought out to the vtune
# bus and the far end of the feed to the section's bias bus, both on Metal3.
proc section {k dc bias} {
    global cvar var_w var_l var_nf var_res u_var u_join u_dev u_feed u_bus
    lassign [lindex $var_res $k] w l
    cap $u_var $dc $cvar
    v via6 $u_var $dc 2.0
    r m5 [expr {$u_var + $cvar/2.}] [expr {$dc - 0.5}] [expr {$u_join + 0.45}] [expr {$dc + 0.5}]
    v via4 $u_join $dc

    set dg [expr {$dc - ($var_w/2. + 0.22)}]
    vw m4 $u_join $dg $dc
    v via3 $u_join $dg
    v via2 $u_join $dg 0.29 0.2
    v m3 $u_join $dg 0.4
    hw m2 $dg [expr {$u_join - 0.2}] $u_feed 0.2
    tied $u_dev $dc $var_w $var_l $var_nf $u_bus(vtune)

    res $u_feed $dc $w $l
    set head [expr {$l/2. + 0.24}]
    vw m2 $u_feed [expr {$dc - $head}] $dg 0.36
    v via2 $u_feed [expr {$dc + $head}] 0.36 0.4
    hw m3 [expr {$dc + $head}] [expr {$u_feed - 0.2}] [expr {$u_bus($bias) + 0.3}] 0.4
    v via3 $u_bus($bias) [expr {$dc + $head}]
}

# HALF CORE
proc half {} {
    global sx sw_w tail_w tail_nf tail_l foot_w foot_nf push_w push_l
    global cfix cb1 cb0 ccouple cshunt res_w bias_l bank_l
    global d_cp d_sw d_tail d_foot u_tail u_var u_res d_push
    global lane_gate lane_sw0 lane_sw1 u_gate u_vss
    global d_cfix d_cb1 d_cb0 d_cc d_sec d_res lane_b0 lane_b1 d_bus u_bus d_edge

    # TAIL
    set qt [expr {$tail_w/4.}]
    mos nmos $u_tail $d_tail $tail_w $tail_l $tail_nf
    bar $u_tail [expr {$d_tail - $qt}] $tail_l $tail_nf 0 0 {}
    bar $u_tail [expr {$d_tail + $qt}] $tail_l $tail_nf 1
    # tail node from the coupling row, on a wide line for the core current
    v via3 5.0 [expr {$d_cp - 1.5}]; v via3 5.0 [expr {$d_tail - $qt}]
    vw m4 5.0 [expr {$d_cp - 1.5}] [expr {$d_tail - $qt}] 0.6
    set d_footbar [expr {$d_foot - $foot_w/4.}]
    foreach u {2.5 4.0} {
        v via3 $u [expr {$d_tail + $qt}]; v via3 $u $d_footbar
        vw m4 $u [expr {$d_tail + $qt}] $d_footbar
    }

    # TAIL GATE AND DIVIDER
    # The divider sits between the core's halves in the band past the spine's capacitors,
    # beyond the bias resistors: the shunt capacitor next to the axis, then the
    # coupling capacitor, whose top plate takes a TopMetal2 branch from the tank spine.
    set dg [gate $u_tail $d_tail $tail_w $tail_l $tail_nf 1 [expr {$u_gate + 0.2}] $u_gate]
    v via3 $u_gate $dg
    vw m4 $u_gate $dg $d_cc
    v via3 $u_gate $lane_gate
    set u_sh [expr {0.85 + $cshunt/2.}]
    set u_cc [expr {$u_gate + 2.4 + $ccouple/2.}]
    cap $u_sh $d_cc $cshunt
    cap $u_cc $d_cc $ccouple
    # gate line onto the coupling capacitor's bottom plate and the shunt's top plate
    v via4 $u_gate $d_cc
    r m5 [expr {$u_gate - 0.4}] [expr {$d_cc - 0.5}] [expr {$u_cc - $ccouple/2. - 0.3}] [expr {$d_cc + 0.5}]
    v via5 $u_gate $d_cc 1.0
    r m6 [expr {$u_sh + $cshunt/2. - 0.5}] [expr {$d_cc - 0.9}] [expr {$u_gate + 0.9}] [expr {$d_cc + 0.9}]
    # shunt bottom plate to the inner vss line, passing under the coupling capacitor
    set d_low [expr {$d_cc - $ccouple/2. - 1.6}]
    r m5 [expr {$u_sh - 0.5}] [expr {$d_low - 0.5}] [expr {$u_sh + 0.5}] [expr {$d_cc - $cshunt/2.}]
    r m5 [expr {$u_sh - 0.5}] [expr {$d_low - 0.5}] [expr {$u_vss + 0.45}] [expr {$d_low + 0.5}]
    v via4 $u_vss $d_low
    # tank branch
    hw m7 $d_cc $u_cc $u_var 3.0
    v via6 $u_cc $d_cc 2.0

    # SUPPLY COMPENSATION
    # The push device sits by the switch row, with its gate on the tank bar where the bar
    # rises to the spine.
    tied $u_var $d_push $push_w $push_l 1 $u_bus(vss)
    set dg [gate $u_var $d_push $push_w $push_l 1 1 $u_var $u_var]
    set d_hub [expr {$d_sw + $sx*0.6}]
    vw m3 $u_var $dg $d_hub 0.4

    # TANK
    # The tank node rises to TopMetal2 where its bar from the switch row ends, and runs out
    # to the inductor on a spine over the capacitors, whose top plates drop onto it.
    up $u_var $d_hub 3 7
    vw m7 $u_var $d_hub $d_edge 3.0
    foreach dc [list $d_cfix $d_cb1 $d_cb0] c [list $cfix $cb1 $cb0] {
        cap $u_var $dc $c
        v via6 $u_var $dc 2.0
    }
    r m5 [expr {$u_var + $cfix/2.}] [expr {$d_cfix - 0.5}] [expr {$u_bus(vss) + 0.45}] [expr {$d_cfix + 0.5}]
    v via4 $u_bus(vss) $d_cfix

    # VARACTOR SECTIONS
    foreach k {0 1 2} dc $d_sec bias {vss vbvar_low vbvar_high} { section $k $dc $bias }

    # BANK
    r m5 16.0 [expr {$d_cb1 - 0.5}] [expr {$u_var - $cb1/2.}] [expr {$d_cb1 + 0.5}]
    up 16.5 $d_cb1 4 5
    vw m4 16.5 $lane_sw1 $d_cb1
    v via3 16.5 $lane_sw1
    hw m3 $lane_sw1 3.25 16.75
    r m5 18.0 [expr {$d_cb0 - 0.5}] [expr {$u_var - $cb0/2.}] [expr {$d_cb0 + 0.5}]
    up 18.5 $d_cb0 4 5
    vw m4 18.5 $lane_sw0 $d_cb0
    v via3 18.5 $lane_sw0
    hw m3 $lane_sw0 1.75 18.75

    # RESISTORS
    foreach u $u_res l [list $bias_l $bank_l $bank_l] lane [list $lane_gate $lane_sw0 $lane_sw1] \
            far [list $d_bus(vb) $lane_b0 $lane_b1] {
        res $u $d_res $res_w $l
        set head [expr {$l/2. + 0.24}]
        vw m2 $u $lane [expr {$d_res - $head}] 0.36
        v via2 $u $lane 0.36 0.4
        vw m2 $u [expr {$d_res + $head}] $far 0.36
        v via2 $u $far 0.36 0.4
    }
    hw m3 $lane_gate 1.25 [expr {$u_gate + 0.25}]

    # FOOTER SOURCE AND SUBSTRATE
    set d_src [expr {$d_foot + $foot_w/4.}]
    set ring [expr {$foot_nf/2.*0.51 + 0.59}]
    r m1 [expr {$ring - 0.16}] [expr {$d_src - 0.2}] 6.2 [expr {$d_src + 0.2}]
    v via1 6.0 $d_src; v via2 6.0 $d_src
    v via3 $u_vss $d_src
    vw m4 $u_vss $d_src $d_bus(vss)
    v via3 $u_vss $d_bus(vss)
}

# BAND INVERTER
# Drains face outward, so the side's flip keeps the wiring the same on both sides.
# The p device takes its source from vb and keeps its well on vdd.
proc inverter {lane band} {
    global u_inv_n u_inv_p inv_w d_inv d_bus
    foreach type {nmos pmos} uc [list $u_inv_n $u_inv_p] rail {vss vb} well {vss vdd} {
        place "inv $type" $uc $d_inv sg13g2::sg13_lv_$type w $inv_w l 0.13 nf 1 guard 1 \
            viagate 0 viasrc 0 viadrn 0 gtc 0 gbc 0 full_metal 0
        set ud [expr {$uc + 0.255}]; set us [expr {$uc - 0.255}]
        v via1 $ud $d_inv 0.26 0.36
        vw m2 $ud $lane [expr {$d_inv + 0.18}] 0.26
        v via2 $ud $lane 0.26 0.4
        v via1 $us $d_inv 0.26 0.36
        vw m2 $us [expr {$d_inv - 0.18}] $d_bus($rail) 0.26
        v via2 $us $d_bus($rail) 0.26 0.5
        r m1 [expr {$uc - 0.13}] [expr {$d_inv - 0.75}] [expr {$uc + 0.13}] [expr {$d_inv - 0.39}]
        r m1 [expr {$uc - 0.13}] [expr {$d_inv + 0.39}] [expr {$uc + 0.13}] [expr {$d_inv + 1.45}]
        r m1 [expr {$uc - 0.13}] [expr {$d_inv + 1.15}] [expr {$uc + 1.05}] [expr {$d_inv + 1.45}]
        v via1 [expr {$uc + 0.9}] [expr {$d_inv + 1.3}] 0.3 0.3
        vw m2 [expr {$uc + 0.9}] [expr {$d_inv + 1.15}] $d_bus($band) 0.3
        v via2 [expr {$uc + 0.9}] $d_bus($band) 0.3 0.5
        r m1 [expr {$uc - 0.845}] [expr {$d_inv + 0.5}] [expr {$uc - 0.685}] [expr {$d_inv + 2.1}]
        if {$well eq $rail} {
            r m1 [expr {$uc - 0.845}] [expr {$d_inv + 1.8}] [expr {$uc - 0.125}] [expr {$d_inv + 2.1}]
            v via1 $us [expr {$d_inv + 1.95}] 0.26 0.3
        } else {
            # well tie on its own line beside the source line
            set uw [expr {$uc - 0.765}]
            r m1 [expr {$uw - 0.15}] [expr {$d_inv + 1.8}] [expr {$uw + 0.15}] [expr {$d_inv + 2.1}]
            v via1 $uw [expr {$d_inv + 1.95}] 0.26 0.3
            vw m2 $uw [expr {$d_inv + 1.8}] $d_bus($well) 0.26
            v via2 $uw $d_bus($well) 0.26 0.5
        }
    }
}

# CORE CENTRE
proc centre {} {
    global sx foot_w foot_nf b0_w b0_nf b1_w b1_nf d_foot d_b0 d_b1 u_vss
    global lane_sw0 lane_sw1 lane_b0 lane_b1 u_inv_p d_bus

    # FOOTER
    set sx 1
    mos nmos 0 $d_foot $foot_w 0.13 $foot_nf
    bar 0 [expr {$d_foot - $foot_w/4.}] 0.13 $foot_nf 0
    bar 0 [expr {$d_foot + $foot_w/4.}] 0.13 $foot_nf 1 [expr {-$u_vss - 0.25}] [expr {$u_vss + 0.25}]
    set dg [gate 0 $d_foot $foot_w 0.13 $foot_nf 1 0 0]
    v via3 0 $dg
    vw m4 0 $dg $d_bus(core_en)
    v via3 0 $d_bus(core_en)

    # BANK SWITCHES
    # Drains take the p side and sources the n side.
    foreach w [list $b1_w $b0_w] nf [list $b1_nf $b0_nf] dc [list $d_b1 $d_b0] \
            u_sw {3.5 2.0} lane [list $lane_sw1 $lane_sw0] u_band {5.3 -5.3} band {band1 band0} {
        mos nmos 0 $dc $w 0.13 $nf
        set dd [expr {$dc - $w/4.}]; set ds [expr {$dc + $w/4.}]
        set edge [expr {$nf/2. * 0.51 + 0.25}]
        bar 0 $dd 0.13 $nf 0 -$edge $edge
        bar 0 $ds 0.13 $nf 1 -$edge $edge
        foreach u [list -$u_sw $u_sw] d [list $dd $ds] {
            v via3 $u $d; v via3 $u $lane
            vw m4 $u $d $lane
        }
        set to [expr {$u_band + ($u_band > 0 ? 0.25 : -0.25)}]
        set dg [gate 0 $dc $w 0.13 $nf -1 $to $u_band]
        v via3 $u_band $dg
        vw m4 $u_band $dg $d_bus($band)
        v via3 $u_band $d_bus($band)
    }

    # BAND INVERTERS AND THEIR OUTPUT LANES
    hw m3 $lane_b0 [expr {-$u_inv_p - 0.4}] 4.75
    hw m3 $lane_b1 -7.75 [expr {$u_inv_p + 0.4}]
    set sx -1; inverter $lane_b0 band0
    set sx 1;  inverter $lane_b1 band1
}

# PAIR ROWS
# Each pair is one row of 5 um fingers across the core's axis, in two-finger units
# ordered ABBAABBAABBA so that both devices share one centroid, with a dummy finger
# (E) at each end. The switch devices share no node, so an isolation finger (I) with
# its gate on the substrate ring parts each A group from the next B group. Each group
# is one generator cell; neighbouring cells overlap on their shared strip. A and B
# take their gate contacts on the sides named in pads, and E and I theirs on the
# other side, tied to the ring, so that no two gate nets meet. Every cell has the
# same gate via setting, since that setting moves the strips' via columns.
set sw_row {E A A I B B B B I A A A A I B B B B I A A A A I B B B B I A A E}
set cp_row {E A A B B B B A A A A B B B B A A A A B B B B A A E}

proc finger_u {j n} { expr {($j - ($n - 1) / 2.) * 0.51} }
proc strip_u {k n} { expr {($k - $n / 2.) * 0.51} }
proc groups {fingers} {
    set out {}
    set j 0
    while {$j < [llength $fingers]} {
        set letter [lindex $fingers $j]
        set count 1
        if {$letter in {A B}} {
            while {[lindex $fingers [expr {$j + $count}]] eq $letter} { incr count }
        }
        lappend out [list $letter $j $count]
        incr j $count
    }
    return $out
}
# Nets of the strips: an A or B group alternates source and drain from its source
# end, and a dummy's outer strip takes the net of its inner one.
proc strip_nets {fingers a b} {
    set n [llength $fingers]
    set nets [lrepeat [expr {$n + 1}] {}]
    foreach group [groups $fingers] {
        lassign $group letter first count
        if {$letter ni {A B}} continue
        set pair [expr {$letter eq "A" ? $a : $b}]
        for {set k 0} {$k <= $count} {incr k} { lset nets [expr {$first + $k}] [lindex $pair [expr {$k % 2}]] }
    }
    lset nets 0 [lindex $nets 1]
    lset nets $n [lindex $nets [expr {$n - 1}]]
    return $nets
}
# Draw a row at depth dc; a and b are the {source drain} nets, pads the gate side of
# each letter (1 outer, -1 inner), bars {net offset u1 u2} the Metal3 strip bars.
proc row {fingers dc a b pads bars} {
    global cells sx sy sw_w
    set sx 1
    set n [llength $fingers]
    set half_w [expr {$sw_w/2.}]
    foreach group [groups $fingers] {
        lassign $group letter first count
        set side [dict get $pads $letter]
        set top [expr {$side > 0 ? 1 : 0}]
        set key "row $count $top"
        if {![info exists cells($key)]} {
            set cells($key) [magic::gencell_makecell sg13g2::sg13_lv_nmos w $sw_w l 0.13 nf $count guard 0 \
                conn_gates 1 viagate 100 viasrc 100 viadrn 100 topc $top botc [expr {1 - $top}]]
        }
        set uc [expr {([finger_u $first $n] + [finger_u [expr {$first + $count - 1}] $n]) / 2.}]
        # The generator centres its cell on the box that holds the gate pad, 0.095 um off the active.
        set y [g [expr {$sy*($dc + $side*0.095)}]]
        set x [g $uc]
        box $x $y $x $y
        if {$sy > 0} { getcell $cells($key) child 0 0 parent $x $y } else { getcell $cells($key) v child 0 0 parent $x $y }
        # E and I gates: Metal1 onto the ring, and Metal2 out to the minimum area
        if {$letter ni {A B}} {
            r m1 [expr {$uc - 0.1}] [expr {$dc + $side*2.72}] [expr {$uc + 0.1}] [expr {$dc + $side*3.09}]
            r m2 [expr {$uc - 0.145}] [expr {$dc + $side*2.72}] [expr {$uc + 0.145}] [expr {$dc + $side*3.4}]
        }
    }
    # substrate ring on the centre lines of its contacts
    set hu [expr {$n/2.*0.51 + 0.51}]
    set y1 [expr {$sy*($dc - ($half_w + 0.59))}]; set y2 [expr {$sy*($dc + $half_w + 0.59)}]
    box [g -$hu] [g [expr {min($y1,$y2)}]] [g $hu] [g [expr {max($y1,$y2)}]]
    sg13g2::subconn_guard_draw
    # strip bars
    set nets [strip_nets $fingers $a $b]
    foreach bar $bars {
        lassign $bar net offset u1 u2
        for {set k 0} {$k <= $n} {incr k} {
            if {[lindex $nets $k] eq $net} { v via2 [strip_u $k $n] [expr {$dc + $offset}] 0.2 0.4 }
        }
        hw m3 [expr {$dc + $offset}] $u1 $u2 0.4
    }
}
# Gate contact of each group of a letter onto a Metal3 bar at the given height on the
# letter's side; a bar beyond the pads is reached by a Metal2 stub.
proc gate_bar {fingers dc letter side height u1 u2} {
    global sx
    set sx 1
    set n [llength $fingers]
    foreach group [groups $fingers] {
        lassign $group l first count
        if {$l ne $letter} continue
        set uc [expr {([finger_u $first $n] + [finger_u [expr {$first + $count - 1}] $n]) / 2.}]
        if {$height > 2.72} { vw m2 $uc [expr {$dc + $side*2.72}] [expr {$dc + $side*$height}] 0.31 }
        v via2 $uc [expr {$dc + $side*$height}] 0.29 0.2
    }
    hw m3 [expr {$dc + $side*$height}] $u1 $u2 0.4
}
proc jump {u d1 d2 {w 0.4}} {
    v via3 $u $d1; v via3 $u $d2
    vw m4 $u $d1 $d2 $w
}

# Both rows of one core. Switch row: A is the p device (drain outp, gate outn), B the
# n device; the S/D bars from the inner side are sp, outp, outn and sn, so each tank
# bar has a tank bar on one side and a source bar on the other; both gate bars lie beyond
# the ring on Metal2 stubs, so that neither runs beside a source bar, which had put 1.1 fF
# more on the n tank than on the p tank. Coupling row: A takes
# cp on the inner side, where the feeds from the other core arrive, and B cn outside.
proc rows {} {
    global sx sy sw_row cp_row d_sw d_cp u_var
    row $sw_row $d_sw {sp outp} {sn outn} {A 1 B 1 I -1 E -1} \
        [list {sp -1.8 -8.3 8.3} [list outp -0.6 -$u_var 8.3] [list outn 0.6 -8.3 $u_var] {sn 1.8 -8.3 8.3}]
    gate_bar $sw_row $d_sw A 1 3.7 -7.7 8.2
    gate_bar $sw_row $d_sw B 1 4.68 -8.2 5.4
    set sx 1
    jump 8 [expr {$d_sw + 3.7}] [expr {$d_sw + 0.6}]
    jump -8 [expr {$d_sw + 4.68}] [expr {$d_sw - 0.6}]

    row $cp_row $d_cp {tail sp} {tail sn} {A -1 B 1 E 1} \
        {{tail -1.5 -7.2 7.2} {sp 0 -7.2 7.2} {sn 1.5 -7.2 7.2}}
    gate_bar $cp_row $d_cp A -1 2.72 -5.9 5.9
    gate_bar $cp_row $d_cp B 1 2.72 -4.4 4.4
    set sx 1
    foreach u {-6 -7} { jump $u $d_cp [expr {$d_sw - 1.8}] }
    foreach u {6 7} { jump $u [expr {$d_cp + 1.5}] [expr {$d_sw + 1.8}] }
}

# CROSSINGS
# Each tank feeds the other core's coupling gate on a Metal4 line. All four lines run
# from just beyond the tank bars of their own switch row to just beyond the outer gate
# bar of the other coupling row, so they have one length and cross the same bars, and
# a grounded Metal4 line on either side keeps each from the others. The I lines feed
# the Q row's B and A gates and the Q lines the I row's A and B gates, since the
# coupling inverts once around the ring.
set feeds {
    ip -3 -1 -0.6  1
    in  3 -1  0.6 -1
    qp -1  1 -0.6 -1
    qn  1  1  0.6  1
}
proc crossings {} {
    global sx sy feeds d_sw d_cp sw_w
    set sx 1; set sy 1
    set d_out [expr {$d_sw + 0.9}]
    set d_in [expr {$d_cp + 3.02}]
    # net, column, source core, tank bar offset, target gate side
    foreach {net u core offset target} $feeds {
        set d_tank [expr {$core*($d_sw + $offset)}]
        set d_gate [expr {-$core*($d_cp + $target*2.72)}]
        v via3 $u $d_tank
        v via3 $u $d_gate
        vw m4 $u [expr {$core*$d_out}] [expr {-$core*$d_in}] 0.4
    }
    # shields, tied through a Metal3 bar on the axis to both coupling rows' rings
    foreach u {-4 -2 0 2 4} {
        vw m4 $u -$d_out $d_out 0.4
        v via3 $u 0
    }
    hw m3 0 -4.3 6.3 0.4
    v via2 6.0 0 0.4; v via1 6.0 0 0.4
    set ring [expr {$d_cp - $sw_w/2. - 0.59}]
    vw m1 6.0 -$ring $ring 0.3
}

# SHARED PINS
# Each pin has a bus along the outer edge of both cores, joined by a Metal4 line
# at each side of the block.
proc buses {} {
    global sx sy buses d_bus u_bus
    set sx 1
    foreach net $buses {
        set d $d_bus($net); set u $u_bus($net)
        foreach sy {-1 1} { hw m3 $d [expr {-$u - 0.3}] [expr {$u + 0.3}] 0.6 }
        foreach x [list -$u $u] {
            set sy 1
            vw m4 $x [expr {-$d - 0.3}] [expr {$d + 0.3}] 0.6
            foreach sy {-1 1} { v via3 $x $d 0.6 }
        }
    }
}

# BUILD
load qvco_core
foreach sy {-1 1} {
    foreach sx {-1 1} { half }
    centre
    rows
}
crossings
buses

# PORTS
foreach {net x y} [list ip -$u_var -$d_edge in $u_var -$d_edge qp -$u_var $d_edge qn $u_var $d_edge] {
    set y [expr {$y - ($y > 0 ? 1 : -1)}]
    box $x $y $x $y
    label $net c metal7
    port make
}
foreach net $buses {
    box -$u_bus($net) 0 -$u_bus($net) 0
    label $net c metal4
    port make
}

# PROBE LABELS
# Inner nets take their schematic path inside qvco_core as their name, so that a
# bench probes the same node on the schematic and on the extraction.
foreach sy {-1 1} core {I Q} {
    foreach {net u d} [list \
            sp$core 0 $d_cp \
            sn$core 0 [expr {$d_cp + 1.5}] \
            tail$core 0 [expr {$d_cp - 1.5}] \
            xcore$core.foot 0 [expr {$d_foot - $foot_w/4.}] \
            xcore$core.gate_p -3 $lane_gate \
            xcore$core.gate_n 3 $lane_gate \
            xtune$core.sw0_p -10 $lane_sw0 \
            xtune$core.sw0_n 10 $lane_sw0 \
            xtune$core.sw1_p -10 $lane_sw1 \
            xtune$core.sw1_n 10 $lane_sw1 \
            xtune$core.band0_b -10 $lane_b0 \
            xtune$core.band1_b 10 $lane_b1] {
        set y [g [expr {$sy*$d}]]
        box $u $y $u $y
        label $net c metal3
    }
}
foreach sy {-1 1} core {I Q} {
    foreach sx {-1 1} side {p n} {
        foreach k {0 1 2} dc $d_sec {
            set x [g [expr {$sx*$u_join}]]; set y [g [expr {$sy*($dc - 1.5)}]]
            box $x $y $x $y
            label xtune$core.gvar${k}_$side c metal4
        }
    }
}

select clear
file mkdir build/layout
gds write build/layout/qvco_core.gds
quit -noprompt
