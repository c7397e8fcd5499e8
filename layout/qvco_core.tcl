# DEVICE SIZES
set sw_w 5;    set sw_nf 12                  ;# switch and coupling pairs, 60u
set tail_w 6.5; set tail_nf 4;  set tail_l 0.5
set foot_w 5;  set foot_nf 20
set var_w 5;   set var_nf 32;  set var_l 0.5
set b0_w 5;    set b0_nf 8
set b1_w 5;    set b1_nf 16
set inv_w 0.5
set cfix 29.2; set cb1 15; set cb0 10.6; set ccouple 13; set cshunt 4
set res_w 0.5; set res_l 40

# ROWS AND COLUMNS
# Depths d are measured from the axis between the cores, offsets u from a
# core's differential axis. Every half-core is drawn once in (u, d) and
# mirrored by the signs sx and sy, so the four halves match by construction.
set d_cp 6;   set d_sw 15.5; set d_tail 25; set d_foot 34.5; set d_b1 44; set d_b0 53.5
set u_pair 8; set u_tail 3.2; set u_var 28; set u_res {1.5 4.5 7.5}
set d_var 6;  set d_hub 16.75
set lane_gate 57.9; set lane_sw0 56.9; set lane_sw1 55.9
set u_gate 6.5; set u_vss 11; set u_vss_out 44; set u_vtune 45.5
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
proc res {u d} {
    global res_w res_l
    place res $u $d sg13g2::rppd w $res_w l $res_l bar 0
}

# DERIVED PLACES
set half_cap [list [expr {$cfix/2.+0.6}] [expr {$cb1/2.+0.6}] [expr {$cb0/2.+0.6}] [expr {$ccouple/2.+0.6}]]
set d 19.7
foreach name {cfix cb1 cb0 cc} h $half_cap {
    set d_$name [expr {$d + $h}]
    set d [expr {$d + 2*$h + 1.5}]
}
set u_cs [expr {$u_var + $ccouple/2. + 0.6 + 2.8 + $cshunt/2. + 0.6}]
set d_res 80
set d_near [expr {$d_res - ($res_l/2. + 0.28)}]
set d_far  [expr {$d_res + ($res_l/2. + 0.28)}]
set lane_b0 [expr {$d_far + 2.2}]; set lane_b1 [expr {$d_far + 3.2}]
set d_inv [expr {max($d_far + 6.7, $d + 2)}]
set buses {vb core_en band0 band1 vdd vss vtune}
set i 0
foreach net $buses {
    set d_bus($net) [expr {$d_inv + 3.5 + 1.2*$i}]
    set u_bus($net) [expr {47 + 1.2*$i}]
    incr i
}
set d_edge [expr {$d_bus(vtune) + 1.3}]

# HALF CORE
proc half {} {
    global sw_w sw_nf tail_w tail_nf tail_l foot_w foot_nf var_w var_nf var_l
    global cfix cb1 cb0 ccouple cshunt
    global d_cp d_sw d_tail d_foot u_pair u_tail u_var u_res d_var d_hub
    global lane_gate lane_sw0 lane_sw1 u_gate u_vss u_vss_out u_vtune
    global d_cfix d_cb1 d_cb0 d_cc u_cs d_res d_near d_far lane_b0 lane_b1 d_bus d_edge

    # SWITCH AND COUPLING PAIRS
    set q [expr {$sw_w/4.}]
    mos nmos $u_pair $d_cp $sw_w 0.13 $sw_nf
    mos nmos $u_pair $d_sw $sw_w 0.13 $sw_nf
    bar $u_pair [expr {$d_cp - $q}] 0.13 $sw_nf 1
    bar $u_pair [expr {$d_cp + $q}] 0.13 $sw_nf 0
    bar $u_pair [expr {$d_sw - $q}] 0.13 $sw_nf 1
    bar $u_pair $d_hub 0.13 $sw_nf 0 {} $u_var
    foreach u {7 9 11} {
        v via3 $u [expr {$d_cp + $q}]; v via3 $u [expr {$d_sw - $q}]
        vw m4 $u [expr {$d_cp + $q}] [expr {$d_sw - $q}]
    }

    # switch gate to the centre
    gate $u_pair $d_sw $sw_w 0.13 $sw_nf -1 0.35 0.6
    set dg [expr {$d_sw - $sw_w/2. - 0.22}]
    v via3 0.6 $dg
    vw m4 0.6 $dg $d_hub 0.4

    # TAIL
    set qt [expr {$tail_w/4.}]
    mos nmos $u_tail $d_tail $tail_w $tail_l $tail_nf
    bar $u_tail [expr {$d_tail - $qt}] $tail_l $tail_nf 0 0 {}
    bar $u_tail [expr {$d_tail + $qt}] $tail_l $tail_nf 1
    v via3 5.0 [expr {$d_cp - $q}]; v via3 5.0 [expr {$d_tail - $qt}]
    vw m4 5.0 [expr {$d_cp - $q}] [expr {$d_tail - $qt}]
    set d_footbar [expr {$d_foot - $foot_w/4.}]
    foreach u {2.5 4.0} {
        v via3 $u [expr {$d_tail + $qt}]; v via3 $u $d_footbar
        vw m4 $u [expr {$d_tail + $qt}] $d_footbar
    }

    # TAIL GATE, DIVIDER AND FEED
    set dg [gate $u_tail $d_tail $tail_w $tail_l $tail_nf 1 [expr {$u_gate + 0.2}] $u_gate]
    v via3 $u_gate $dg
    vw m4 $u_gate $dg $d_cc
    v via3 $u_gate $lane_gate
    v via3 $u_gate $d_cc
    hw m3 $d_cc $u_gate 19.8
    up 19.8 $d_cc 3 5
    r m5 19.4 [expr {$d_cc - 0.5}] [expr {$u_var - $ccouple/2. - 0.6}] [expr {$d_cc + 0.5}]
    set u_tv1 [expr {$u_var + $ccouple/2. + 2.4}]
    r m5 [expr {$u_var + $ccouple/2.}] [expr {$d_cc - 0.5}] [expr {$u_tv1 + 0.5}] [expr {$d_cc + 0.5}]
    v via5 $u_tv1 $d_cc 1.0
    r m6 [expr {$u_tv1 - 0.9}] [expr {$d_cc - 0.9}] [expr {$u_cs - $cshunt/2. + 0.5}] [expr {$d_cc + 0.9}]
    cap $u_cs $d_cc $cshunt
    r m5 [expr {$u_cs + $cshunt/2.}] [expr {$d_cc - 0.5}] [expr {$u_vss_out + 0.45}] [expr {$d_cc + 0.5}]
    v via4 $u_vss_out $d_cc

    # VARACTOR
    mos pmos $u_var $d_var $var_w $var_l $var_nf
    set s [concat [strips $u_var $var_l $var_nf 0] [strips $u_var $var_l $var_nf 1]]
    foreach u $s { v via2 $u $d_var 0.2 0.4 }
    hw m3 $d_var [expr {$u_var - $var_nf/2.*[pitch $var_l] - 0.25}] [expr {$u_vtune + 0.25}]
    set ring [expr {$u_var + $var_nf/2.*[pitch $var_l] + 0.59}]
    r m1 [expr {$ring - 0.16}] [expr {$d_var - 0.2}] [expr {$ring + 0.9}] [expr {$d_var + 0.2}]
    v via1 [expr {$ring + 0.6}] $d_var; v via2 [expr {$ring + 0.6}] $d_var
    v via3 $u_vtune $d_var
    vw m4 $u_vtune $d_var $d_bus(vtune)
    v via3 $u_vtune $d_bus(vtune)
    set dg [gate $u_var $d_var $var_w $var_l $var_nf 1 $u_var $u_var]
    vw m3 $u_var $dg $d_hub 0.4

    # TANK
    # The tank node rises to TopMetal2 at the hub and runs out to the inductor on a spine
    # over the capacitors, whose top plates drop onto it.
    up $u_var $d_hub 3 7
    vw m7 $u_var $d_hub $d_edge 3.0
    foreach dc [list $d_cfix $d_cb1 $d_cb0 $d_cc] c [list $cfix $cb1 $cb0 $ccouple] {
        cap $u_var $dc $c
        v via6 $u_var $dc 2.0
    }
    r m5 [expr {$u_var + $cfix/2.}] [expr {$d_cfix - 0.5}] [expr {$u_vss_out + 0.45}] [expr {$d_cfix + 0.5}]
    v via4 $u_vss_out $d_cfix
    vw m4 $u_vss_out $d_cfix $d_bus(vss)
    v via3 $u_vss_out $d_bus(vss)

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
    foreach u $u_res lane [list $lane_gate $lane_sw0 $lane_sw1] far [list $d_bus(vb) $lane_b0 $lane_b1] {
        res $u $d_res
        vw m2 $u $lane $d_near 0.36
        v via2 $u $lane 0.36 0.4
        vw m2 $u $d_far $far 0.36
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
proc inverter {lane band} {
    global u_inv_n u_inv_p inv_w d_inv d_bus
    foreach type {nmos pmos} uc [list $u_inv_n $u_inv_p] rail {vss vdd} {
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
        r m1 [expr {$uc - 0.845}] [expr {$d_inv + 1.8}] [expr {$uc - 0.125}] [expr {$d_inv + 2.1}]
        v via1 $us [expr {$d_inv + 1.95}] 0.26 0.3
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

# CROSSINGS
# In each core the switch gates cross at the centre, the p tank on Metal3 and the
# n tank on Metal5. Each tank then feeds the other core's coupling gate on a Metal4
# line of the same length. The I lines run inside the Q lines, because the coupling
# inverts once around the ring and the two pairs cannot mirror each other.
proc crossings {} {
    global sx sy sw_w sw_nf d_cp d_hub u_pair
    set sx 1
    foreach sy {-1 1} feed_p {1.8 -3.0} feed_n {-1.8 3.0} {
        hw m3 $d_hub [expr {-$u_pair + 3.31}] 2.05
        v via3 0.6 $d_hub
        hw m3 $d_hub 3.7 [expr {$u_pair - 3.31}]
        up 3.9 $d_hub 3 5
        hw m5 $d_hub -2.05 4.15
        v via4 -0.6 $d_hub
        v via3 $feed_p $d_hub
        v via4 $feed_n $d_hub
        set dg [expr {$d_cp - $sw_w/2. - 0.22}]
        foreach u [list $feed_p $feed_n] {
            vw m4 $u $d_hub [expr {-$dg}] 0.4
        }
    }
    # coupling gate taps
    foreach sy {-1 1} u_via {3.0 1.8} {
        foreach s {-1 1} {
            set to [expr {$s*($u_via - 0.25)}]
            gate [expr {$s*$u_pair}] $d_cp $sw_w 0.13 $sw_nf -1 $to [expr {$s*$u_via}]
            v via3 [expr {$s*$u_via}] [expr {$d_cp - $sw_w/2. - 0.22}]
        }
    }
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

select clear
file mkdir build/layout
gds write build/layout/qvco_core.gds
quit -noprompt
