# Bukira core layout (both TIAs, the eight mixer switches, their capacitors), run by `make layout`

# Sizes from cells/tia.sch and cells/mixer.sch. Each entry is W L nf; resistors
# are the poly length, capacitors the unit side and the unit count.
set tia_mn   {216 1 36}
set tia_mp   {800 1 160}
set tia_msn  {10 0.15 2}
set tia_msp  {4 0.15 1}
set tia_men  {1 0.18 1}
set tia_mjd  {16 1 4}
set tia_mjo  {64 1 16}
set tia_mje  {2 0.18 1}
set tia_mju  {1 0.18 1}
set tia_mjp  {10 0.35 2}
set tia_mkd  {4 1 1}
set tia_mko  {16 1 4}
set tia_mke  {4 0.18 1}
set tia_mku  {1 0.18 1}
set tia_mkn  {5 0.15 1}
set tia_inv_p {2 0.18 1}
set tia_inv_n {1 0.18 1}
set tia_nand_n {2 0.18 1}
set tia_rln 8.3
set tia_rlp 10.5
set tia_rc  17.4
set tia_ro  26.4
set tia_rjs 8.3
set tia_rks 15.6
set tia_ccn {30 11}
set tia_ccp {30 16}
set tia_co  {30 16}
set mix_sw  {76 0.15 8}
set mix_rg  17.4
set mix_cg  {17.5 1}
set mix_csh {30 5}

# matched devices are split into this many pieces for the common-centroid rows
set mn_pieces 2
set mp_pieces 2
set sw_pieces 2

set out_gds build/layout/core.gds

# Drawing helpers, in um

snap internal
proc iu {v} { return [expr {int(round($v * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    paint $layer
}

# contact cuts, painted after all metal
set cuts {}
proc cut {layer x1 y1 x2 y2} {
    global cuts
    lappend cuts [list $layer $x1 $y1 $x2 $y2]
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    cut via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    cut via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    cut via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# li contact on a guard ring, with a short first-metal stub to x_to
proc ring_tap {x y x_to} {
    cut viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {min($x - 0.115, $x_to)}] [expr {$y - 0.17}] [expr {max($x + 0.115, $x_to)}] [expr {$y + 0.17}]
}

set devcache [dict create]
proc device {gen params} {
    global devcache
    set key "$gen $params"
    if {![dict exists $devcache $key]} {
        dict set devcache $key [magic::gencell_makecell sky130::sky130_fd_pr__$gen {*}$params]
    }
    return [dict get $devcache $key]
}

proc place {def inst x y} {
    load core
    box values [iu $x] [iu $y] [iu $x] [iu $y]
    getcell $def child 0 0
    identify $inst
}

# Channel tracks: one horizontal second-metal track a net

set track_space 0.5
set track_wide [dict create rfp 4.0 rfn 4.0 bbip 4.0 bbin 4.0 bbqp 4.0 bbqn 4.0 \
    p1 2.0 p2 2.0 p3 2.0 p4 2.0 vdd 3.0 vss 3.0]
proc track_width {net} {
    global track_wide
    if {[dict exists $track_wide $net]} { return [dict get $track_wide $net] }
    return 0.6
}
set track_y [dict create]
set track_x [dict create]

proc track_use {net x} {
    global track_x
    dict lappend track_x $net $x
}

proc track {net} {
    global track_y
    if {![dict exists $track_y $net]} { error "no track for $net" }
    return [dict get $track_y $net]
}

set row_a_stubs {}
set logging 0

# x positions that keep a stub 0.8 um clear of every row A stub, which
# shares the channel from the other side
proc clear {xs} {
    global row_a_stubs
    foreach x $xs {
        foreach a $row_a_stubs { if {abs($x - $a) < 0.8} { return 0 } }
    }
    return 1
}

set wire_length [dict create]
proc tally {net layer length} {
    global wire_length
    set sofar 0
    if {[dict exists $wire_length $net $layer]} { set sofar [dict get $wire_length $net $layer] }
    dict set wire_length $net $layer [expr {$sofar + abs($length)}]
}
proc length_of {net layer} {
    global wire_length
    if {[dict exists $wire_length $net $layer]} { return [dict get $wire_length $net $layer] }
    return 0
}

# vertical first-metal stub from y0 down or up to the net's track
proc stub {net x y0} {
    global logging row_a_stubs
    if {$logging} { lappend row_a_stubs $x }
    set yt [track $net]
    tally $net m1 [expr {$yt - $y0}]
    if {$y0 > $yt} {
        rect m1 [expr {$x - 0.17}] [expr {$yt - 0.16}] [expr {$x + 0.17}] $y0
    } else {
        rect m1 [expr {$x - 0.17}] $y0 [expr {$x + 0.17}] [expr {$yt + 0.16}]
    }
    via1 $x $yt
    track_use $net $x
}

# MOS item: body stub left of the ring, gate, source and drain stubs right of
# it. Source and drain straps are second metal across the fingers. Returns the
# x where the next item may start.
proc mos {inst gen w l nf d g s b x0 yedge dir} {
    set fw [expr {double($w) / $nf}]
    set pitch [expr {$l + 0.29}]
    if {$nf > 1 && $l < 0.26} { set pitch 0.48 }
    set diffhalf [expr {$nf * $pitch / 2.0 + 0.145}]
    set ringx [expr {$diffhalf + 0.51}]
    set ringy [expr {$fw / 2.0 + 0.87}]
    if {[string match "pfet*" $gen]} { set ringy [expr {$fw / 2.0 + 0.915}] }

    while {![clear [list [expr {$x0 + 0.6}] [expr {$x0 + 1.2 + 2 * $ringx + 0.7}] \
            [expr {$x0 + 1.2 + 2 * $ringx + 1.5}] [expr {$x0 + 1.2 + 2 * $ringx + 2.3}]]]} {
        set x0 [expr {$x0 + 0.5}]
    }
    set xc [expr {$x0 + 1.2 + $ringx}]
    set yc [expr {$yedge - $dir * $ringy}]
    set def [device $gen [list w $fw l $l nf $nf]]
    place $def $inst $xc $yc

    set xb [expr {$xc - $ringx - 0.6}]
    set xg [expr {$xc + $ringx + 0.7}]
    set xs [expr {$xg + 0.8}]
    set xd [expr {$xs + 0.8}]

    # body
    ring_tap [expr {$xc - $ringx + 0.085}] $yc $xb
    stub $b $xb $yc

    # gate straps over the poly contacts, top and bottom
    set phalf [expr {($l - 0.04 > 0.29 ? $l - 0.04 : 0.29) / 2.0}]
    set xfirst [expr {$xc - ($nf - 1) * $pitch / 2.0 - $phalf}]
    foreach side {1 -1} {
        set y1 [expr {$yc + $side * ($fw / 2.0 + 0.16)}]
        set y2 [expr {$yc + $side * ($fw / 2.0 + 0.39)}]
        rect m1 $xfirst $y1 [expr {$xg + 0.17}] $y2
    }
    set ygfar [expr {$yc - $dir * ($fw / 2.0 + 0.39)}]
    stub $g $xg $ygfar

    # source and drain straps
    set hs [expr {$fw / 8.0}]
    if {$hs < 0.16} { set hs 0.16 }
    if {$hs > 0.4} { set hs 0.4 }
    set ys [expr {$yc + $fw / 4.0}]
    set yd [expr {$yc - $fw / 4.0}]
    set x_left [expr {$xc - $nf * $pitch / 2.0}]
    rect m2 [expr {$x_left - 0.16}] [expr {$ys - $hs}] [expr {$xs + 0.16}] [expr {$ys + $hs}]
    rect m2 [expr {$x_left - 0.16}] [expr {$yd - $hs}] [expr {$xd + 0.16}] [expr {$yd + $hs}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$x_left + $k * $pitch}]
        if {$k % 2 == 0} { via1 $xk $ys } else { via1 $xk $yd }
    }
    via1 $xs $ys
    via1 $xd $yd
    stub $s $xs $ys
    stub $d $xd $yd

    return [list [expr {$xd + 0.8}] $xc $yc [expr {$xc - $ringx}] [expr {$xc + $ringx}] [expr {$yc - $ringy}] [expr {$yc + $ringy}]]
}

# High-resistance poly resistor, vertical. Terminal a is the end near the
# channel, b the far end; the guard ring goes to vss.
proc res {inst gen l a b x0 yedge dir} {
    if {$gen eq "res_high_po_0p35"} { set ringx 0.825 } else { set ringx 1.355 }
    set ringy [expr {$l / 2.0 + 2.73}]
    while {![clear [list [expr {$x0 + 0.6}] [expr {$x0 + 1.2 + $ringx}] [expr {$x0 + 1.2 + 2 * $ringx + 0.7}]]]} {
        set x0 [expr {$x0 + 0.5}]
    }
    set xc [expr {$x0 + 1.2 + $ringx}]
    set yc [expr {$yedge - $dir * $ringy}]
    set def [device $gen [list l $l]]
    place $def $inst $xc $yc
    set xb [expr {$xc - $ringx - 0.6}]
    set xr [expr {$xc + $ringx + 0.7}]
    ring_tap [expr {$xc - $ringx + 0.085}] $yc $xb
    stub vss $xb $yc
    set ya [expr {$yc + $dir * ($l / 2.0 + 1.0)}]
    set yb [expr {$yc - $dir * ($l / 2.0 + 1.0)}]
    stub $a $xc $ya
    via1 $xc $yb
    rect m2 [expr {$xc - 0.16}] [expr {$yb - 0.16}] [expr {$xr + 0.16}] [expr {$yb + 0.16}]
    via1 $xr $yb
    stub $b $xr $yb
    return [list [expr {$xr + 0.8}] $xc $yc [expr {$xc - $ringx}] [expr {$xc + $ringx}] [expr {$yc - $ringy}] [expr {$yc + $ringy}]]
}

# Net names. TIA ports map onto the core's nets, its inner nets get a prefix.

set tia_port_i [dict create inp bbip inn bbin outp outip outn outin]
set tia_port_q [dict create inp bbqp inn bbqn outp outqp outn outqn]
set shared {vbp vbn short src_p snk_n step_en en vdd vss}

proc tn {side net} {
    global tia_port_i tia_port_q shared
    set ports [expr {$side eq "i" ? $tia_port_i : $tia_port_q}]
    if {[dict exists $ports $net]} { return [dict get $ports $net] }
    if {$net in $shared} { return $net }
    return "${side}_$net"
}

# TIA devices outside the matched rows: name, kind, size, then d g s b (MOS)
# or the two ends (resistor)
proc tia_small {side} {
    global tia_msn tia_msp tia_men tia_mjd tia_mjo tia_mje tia_mju tia_mjp
    global tia_mkd tia_mko tia_mke tia_mku tia_mkn tia_inv_p tia_inv_n tia_nand_n
    global tia_rln tia_rlp tia_rc tia_ro tia_rjs tia_rks
    set p pfet_01v8
    set n nfet_01v8
    set list {}
    foreach {name gen size d g s b} [list \
        msn1 $p $tia_msn gnp short_b vbn vdd \
        msn2 $p $tia_msn gnn short_b vbn vdd \
        mjd $p $tia_mjd jbias jbias vdd vdd \
        mjo $p $tia_mjo jsrc jbias vdd vdd \
        mju $p $tia_mju jbias inj vdd vdd \
        mjp pfet_01v8_lvt $tia_mjp inp src_p_b jsrc vdd \
        mjn pfet_01v8_lvt $tia_mjp inn src_p jsrc vdd \
        mke $p $tia_mke ksnk_r inj_b vdd vdd \
        mis1 $p $tia_inv_p short_b short vdd vdd \
        mip1 $p $tia_inv_p src_p_b src_p vdd vdd \
        mik1 $p $tia_inv_p snk_n_b snk_n vdd vdd \
        mna1 $p $tia_inv_p inj_b step_en vdd vdd \
        mna2 $p $tia_inv_p inj_b en vdd vdd \
        mii1 $p $tia_inv_p inj inj_b vdd vdd \
        msp1 $n $tia_msp vbp short gpp vss \
        msp2 $n $tia_msp vbp short gpn vss \
        mep $n $tia_men cop en dpp vss \
        men $n $tia_men con en dpn vss \
        mje $n $tia_mje jsrc_r inj vss vss \
        mkd $n $tia_mkd kbias kbias vss vss \
        mko $n $tia_mko ksnk kbias vss vss \
        mku $n $tia_mku kbias inj_b vss vss \
        mkn $n $tia_mkn inn snk_n ksnk vss \
        mkp $n $tia_mkn inp snk_n_b ksnk vss \
        mis2 $n $tia_inv_n short_b short vss vss \
        mip2 $n $tia_inv_n src_p_b src_p vss vss \
        mik2 $n $tia_inv_n snk_n_b snk_n vss vss \
        mna3 $n $tia_nand_n inj_b step_en nand_mid vss \
        mna4 $n $tia_nand_n nand_mid en vss vss \
        mii2 $n $tia_inv_n inj inj_b vss vss] {
        lappend list [list mos ${side}_$name $gen {*}$size \
            [tn $side $d] [tn $side $g] [tn $side $s] [tn $side $b]]
    }
    set h1 res_high_po_1p41
    set h0 res_high_po_0p35
    foreach {name gen l a b} [list \
        rln1 $h1 $tia_rln dnp vdd  rln2 $h1 $tia_rln dnn vdd \
        rlp1 $h1 $tia_rlp dpp vss  rlp2 $h1 $tia_rlp dpn vss \
        rcn1 $h0 $tia_rc gnp vbn   rcn2 $h0 $tia_rc gnn vbn \
        rcp1 $h0 $tia_rc gpp vbp   rcp2 $h0 $tia_rc gpn vbp \
        ron1 $h0 $tia_ro outp dnp  rop1 $h0 $tia_ro cop outp \
        ron2 $h0 $tia_ro outn dnn  rop2 $h0 $tia_ro con outn \
        rjs $h0 $tia_rjs jsrc_r jbias  rks $h0 $tia_rks kbias ksnk_r] {
        lappend list [list res ${side}_$name $gen $l [tn $side $a] [tn $side $b]]
    }
    return $list
}

# Matched rows. Pieces of the four devices go A C B D D B C A, so every
# device has its centroid in the middle and I and Q alternate.
proc centroid {devices pieces} {
    set order {}
    for {set k 0} {$k < $pieces / 2} {incr k} {
        lappend order {*}$devices {*}[lreverse $devices]
    }
    return $order
}

lassign $tia_mp mp_w mp_l mp_nf
set mp_piece_nf [expr {$mp_nf / $mp_pieces}]
set mp_piece_w [expr {double($mp_w) / $mp_pieces}]
set mp_finger [expr {double($mp_w) / $mp_nf}]
set row_a {}
lappend row_a [list mos mp_dummy_l pfet_01v8_lvt [expr {4 * $mp_finger}] $mp_l 4 vdd vdd vdd vdd]
set count [dict create]
foreach dev [centroid {i_mp1 q_mp1 i_mp2 q_mp2} $mp_pieces] {
    lassign [split $dev _] side name
    dict incr count $dev
    set k [dict get $count $dev]
    set src [tn $side [expr {$name eq "mp1" ? "inp" : "inn"}]]
    set drn [tn $side [expr {$name eq "mp1" ? "dpp" : "dpn"}]]
    set gat [tn $side [expr {$name eq "mp1" ? "gpp" : "gpn"}]]
    lappend row_a [list mos ${dev}_$k pfet_01v8_lvt $mp_piece_w $mp_l $mp_piece_nf $drn $gat $src $src]
}
lappend row_a [list mos mp_dummy_r pfet_01v8_lvt [expr {4 * $mp_finger}] $mp_l 4 vdd vdd vdd vdd]

# nMOS of both TIAs: one deep n-well, one p-well pocket a piece, since each
# piece has its body on its own source
lassign $tia_mn mn_w mn_l mn_nf
set mn_piece_nf [expr {$mn_nf / $mn_pieces}]
set mn_piece_w [expr {double($mn_w) / $mn_pieces}]
set mn_finger [expr {double($mn_w) / $mn_nf}]
set mn_group {}
set count [dict create]
set order [centroid {i_mn1 q_mn1 i_mn2 q_mn2} $mn_pieces]
set last [expr {[llength $order] - 1}]
set idx 0
foreach dev $order {
    lassign [split $dev _] side name
    dict incr count $dev
    set k [dict get $count $dev]
    set src [tn $side [expr {$name eq "mn1" ? "inp" : "inn"}]]
    set drn [tn $side [expr {$name eq "mn1" ? "dnp" : "dnn"}]]
    set gat [tn $side [expr {$name eq "mn1" ? "gnp" : "gnn"}]]
    set pocket {}
    if {$idx == 0} { lappend pocket [list mos mn_dummy_l nfet_01v8_lvt [expr {2 * $mn_finger}] $mn_l 2 $src $src $src $src] }
    lappend pocket [list mos ${dev}_$k nfet_01v8_lvt $mn_piece_w $mn_l $mn_piece_nf $drn $gat $src $src]
    if {$idx == $last} { lappend pocket [list mos mn_dummy_r nfet_01v8_lvt [expr {2 * $mn_finger}] $mn_l 2 $src $src $src $src] }
    lappend mn_group $pocket
    incr idx
}

# Mixer switches: halves in the order 1 3 2 4 5 7 6 8, mirrored, with a
# dummy at each end, all in one p-well pocket on bbcm
lassign $mix_sw sw_w sw_l sw_nf
set sw_piece_w [expr {double($sw_w) / $sw_pieces}]
set sw_piece_nf [expr {$sw_nf / $sw_pieces}]
set switches [dict create \
    ms1 {bbip g1p rfp} ms2 {bbin g1n rfn} ms3 {bbqp g2p rfp} ms4 {bbqn g2n rfn} \
    ms5 {bbin g3p rfp} ms6 {bbip g3n rfn} ms7 {bbqn g4p rfp} ms8 {bbqp g4n rfn}]
set pocket {}
lappend pocket [list mos sw_dummy_l nfet_01v8 $sw_piece_w $sw_l $sw_piece_nf bbcm bbcm bbcm bbcm]
set count [dict create]
foreach name [centroid {ms1 ms3 ms2 ms4 ms5 ms7 ms6 ms8} $sw_pieces] {
    lassign [dict get $switches $name] d g s
    dict incr count $name
    set k [dict get $count $name]
    lappend pocket [list mos ${name}_$k nfet_01v8 $sw_piece_w $sw_l $sw_piece_nf $d $g $s bbcm]
}
lappend pocket [list mos sw_dummy_r nfet_01v8 $sw_piece_w $sw_l $sw_piece_nf bbcm bbcm bbcm bbcm]
set sw_group [list $pocket]

set rg_list {}
foreach g {g1p g1n g2p g2n g3p g3n g4p g4n} {
    lappend rg_list [list res rg_$g res_high_po_0p35 $mix_rg $g ret]
}

# switches at the west end, next to the RF and phase ports
set row_b [concat [list [list dnwell $sw_group]] $rg_list [tia_small i] \
    [list [list dnwell $mn_group]] [lreverse [tia_small q]]]

# Capacitors: name, unit side, units, top plate, bottom plate
set caps {}
foreach side {i q} {
    foreach {name size top bot} [list \
        ccn1 $tia_ccn gnp inn  ccn2 $tia_ccn gnn inp \
        ccp1 $tia_ccp gpp inn  ccp2 $tia_ccp gpn inp \
        con1 $tia_co dnp outp  cop1 $tia_co dpp outp \
        con2 $tia_co dnn outn  cop2 $tia_co dpn outn] {
        lappend caps [list ${side}_$name {*}$size [tn $side $top] [tn $side $bot]]
    }
}
foreach {name top} {csh1 bbip csh2 bbin csh3 bbqp csh4 bbqn} {
    lappend caps [list $name {*}$mix_csh $top vss]
}
set cg_caps {}
foreach {name top bot} {cg1p g1p p1 cg1n g1n p1 cg2p g2p p2 cg2n g2n p2
                        cg3p g3p p3 cg3n g3n p3 cg4p g4p p4 cg4n g4n p4} {
    lappend cg_caps [list $name {*}$mix_cg $top $bot]
}

# Tracks, bottom (row B side) to top (row A side)

set nets {vss vdd rfp rfn p1 p2 p3 p4 g1p g1n g2p g2n g3p g3n g4p g4n ret bbcm
          bbip bbin bbqp bbqn outip outin outqp outqn vbp vbn short src_p snk_n step_en en}
set fixed_count [llength $nets]
proc collect {items} {
    global nets
    foreach item $items {
        switch [lindex $item 0] {
            mos { set these [lrange $item 6 9] }
            res { set these [lrange $item 4 5] }
            dnwell { foreach pocket [lindex $item 1] { collect $pocket }; set these {} }
        }
        foreach net $these { if {$net ni $nets} { lappend nets $net } }
    }
}
collect $row_a
collect $row_b
foreach cap [concat $caps $cg_caps] {
    foreach net [lrange $cap 3 4] { if {$net ni $nets} { lappend nets $net } }
}
set nets [concat [lrange $nets 0 $fixed_count-1] [lsort [lrange $nets $fixed_count end]]]

set west {vss vdd rfp rfn p1 p2 p3 p4 ret bbcm bbip bbin bbqp bbqn}
set east {outip outin outqp outqn vbp vbn short src_p snk_n step_en en}
set probed {g1p g1n g2p g2n g3p g3n g4p g4n}

# Vertical plan: row B, channel, row A, centred in the capacitor field

set unit30 [expr {30 + 1.6}]
set field_rows 12
set block_gap 2.0
set field_h [expr {$field_rows * $unit30 + 4 * $block_gap}]
set row_b_h 34.0
set chan_h 1.0
foreach net $nets { set chan_h [expr {$chan_h + [track_width $net] + $track_space}] }
set row_a_h 8.0
set band_h [expr {$row_b_h + $chan_h + $row_a_h}]
set y_band [expr {round(($field_h - $band_h) / 2.0)}]
set y_edge_b [expr {$y_band + $row_b_h}]
set y_chan [expr {$y_edge_b + 1.0}]
set y [expr {$y_chan + 0.5}]
foreach net $nets {
    set w [track_width $net]
    dict set track_y $net [expr {$y + $w / 2.0}]
    set y [expr {$y + $w + $track_space}]
}
set y_edge_a [expr {$y_chan + $chan_h + 1.0}]
set y_chan_mid [expr {$y_chan + $chan_h / 2.0}]

load core
box values 0 0 0 0

proc draw_items {items x yedge dir} {
    foreach item $items {
        switch [lindex $item 0] {
            mos {
                lassign $item kind inst gen w l nf d g s b
                set x [lindex [mos $inst $gen $w $l $nf $d $g $s $b $x $yedge $dir] 0]
            }
            res {
                lassign $item kind inst gen l a b
                set x [lindex [res $inst $gen $l $a $b $x $yedge $dir] 0]
            }
            dnwell {
                set x [draw_dnwell [lindex $item 1] $x $yedge $dir]
            }
        }
    }
    return $x
}

# Deep n-well with one p-well pocket a group of items. The n-well ring
# overlaps the deep n-well 0.5 um outside and 1.5 um inside, and walls
# of n-well part the pockets.
proc draw_dnwell {pockets x yedge dir} {
    set x [expr {$x + 6.0}]
    while {![clear [list [expr {$x + 0.5}]]]} { set x [expr {$x + 0.5}] }
    set dn_x0 $x
    set x [expr {$x + 1.5}]
    set walls {}
    set ylow $yedge
    set first 1
    foreach pocket $pockets {
        if {!$first} {
            lappend walls $x
            set x [expr {$x + 2.0}]
        }
        set first 0
        if {![info exists px0]} { set px0 $x }
        foreach item $pocket {
            lassign $item kind inst gen w l nf d g s b
            set geom [mos $inst $gen $w $l $nf $d $g $s $b $x $yedge $dir]
            set x [lindex $geom 0]
            set ylow [expr {min($ylow, [lindex $geom 5])}]
        }
    }
    set px1 $x
    set py0 [expr {$ylow - 0.8}]
    set py1 [expr {$yedge + 0.8}]
    set dn_x1 [expr {$px1 + 1.5}]
    set dn_y0 [expr {$py0 - 1.5}]
    set dn_y1 [expr {$py1 + 1.5}]
    rect dnwell $dn_x0 $dn_y0 $dn_x1 $dn_y1
    set ox0 [expr {$dn_x0 - 0.5}]
    set ox1 [expr {$dn_x1 + 0.5}]
    set oy0 [expr {$dn_y0 - 0.5}]
    set oy1 [expr {$dn_y1 + 0.5}]
    rect nwell $ox0 $oy0 $px0 $oy1
    rect nwell $px1 $oy0 $ox1 $oy1
    rect nwell $ox0 $oy0 $ox1 $py0
    rect nwell $ox0 $py1 $ox1 $oy1
    foreach wx $walls { rect nwell $wx $py0 [expr {$wx + 2.0}] $py1 }

    # n-well ties on the top of the ring, at both corners and over every wall
    set ty [expr {$py1 + 1.1}]
    foreach tx [concat [expr {$dn_x0 + 0.5}] [lmap wx $walls {expr {$wx + 1.0}}] [expr {$dn_x1 - 0.5}]] {
        if {![clear [list $tx]]} { continue }
        rect nsubdiff [expr {$tx - 0.3}] [expr {$ty - 0.3}] [expr {$tx + 0.3}] [expr {$ty + 0.3}]
        rect li [expr {$tx - 0.2}] [expr {$ty - 0.2}] [expr {$tx + 0.2}] [expr {$ty + 0.9}]
        rect m1 [expr {$tx - 0.17}] [expr {$ty + 0.4}] [expr {$tx + 0.17}] [expr {$ty + 0.8}]
        cut nsc [expr {$tx - 0.085}] [expr {$ty - 0.085}] [expr {$tx + 0.085}] [expr {$ty + 0.085}]
        cut viali [expr {$tx - 0.085}] [expr {$ty + 0.515}] [expr {$tx + 0.085}] [expr {$ty + 0.685}]
        stub vdd $tx [expr {$ty + 0.6}]
    }
    return [expr {$ox1 + 6.0}]
}

set logging 1
set x_end_a [draw_items $row_a 2.0 $y_edge_a -1]
set logging 0
set x_end_b [draw_items $row_b 2.0 $y_edge_b 1]

# Capacitor field: columns of unit stacks, each stack one generator
# instance. A stack's plates leave on its left through third-metal (bottom)
# and fourth-metal (top) tabs, and straps in the gap run to the tracks. The
# nearest strap keeps 1.34 um from the stack's MIM layer (capm.11).

proc fill_columns {caplist rows} {
    global block_gap
    set columns {}
    set col {}
    set used 0
    foreach cap $caplist {
        lassign $cap name size units top bot
        set pitch [expr {$size + 1.6}]
        set left $units
        while {$left > 0} {
            set room [expr {$rows - $used}]
            if {$room <= 0} {
                lappend columns $col
                set col {}
                set used 0
                set room $rows
            }
            set n [expr {min($left, $room)}]
            lappend col [list $name $size $n $top $bot]
            set used [expr {$used + $n}]
            set left [expr {$left - $n}]
        }
    }
    if {$col ne {}} { lappend columns $col }
    return $columns
}

set half_i [lrange $caps 0 7]
set half_q [lrange $caps 8 15]
set csh [lrange $caps 16 end]
set columns [concat [list [lmap c $cg_caps {list {*}[lrange $c 0 1] 1 {*}[lrange $c 3 4]}]] \
    [fill_columns $csh $field_rows] [fill_columns $half_i $field_rows] [fill_columns $half_q $field_rows]]

# Slot order of a column's terminals {layer tab_y track_y net}, nearest the
# column first, or "" if the straps would cross
proc strap_order {terms} {
    set count [llength $terms]
    set order {}
    while {[llength $order] < $count} {
        set found -1
        for {set a 0} {$a < $count} {incr a} {
            if {$a in $order} { continue }
            lassign [lindex $terms $a] la ya ta
            set free 1
            for {set b 0} {$b < $count} {incr b} {
                if {$b == $a || $b in $order} { continue }
                lassign [lindex $terms $b] lb yb
                if {$la eq $lb && $yb > min($ya, $ta) - 0.8 && $yb < max($ya, $ta) + 0.8} { set free 0 }
                if {$la eq "m4" && $lb eq "m3" && abs($yb - $ta) < 0.8} { set free 0 }
            }
            if {$free} { set found $a; break }
        }
        if {$found < 0} { return "" }
        lappend order $found
    }
    return $order
}

# point inside one unit of a stack, as near to y as the plates allow
proc unit_point {y yc n pitch} {
    set j [expr {round(($y - $yc) / $pitch + ($n - 1) / 2.0)}]
    set j [expr {max(0, min($n - 1, $j))}]
    set yj [expr {$yc + ($j - ($n - 1) / 2.0) * $pitch}]
    set lim [expr {$pitch / 2.0 - 1.6}]
    return [expr {max($yj - $lim, min($yj + $lim, $y))}]
}

set x [expr {2.0}]
set cap_count 0
foreach col $columns {
    set nblocks [llength $col]
    set gap [expr {2 * $nblocks * 1.0 + 2.5}]
    set xl [expr {$x + $gap}]
    set size [lindex $col 0 1]
    set half [expr {$size / 2.0 + 0.93}]
    set xc [expr {$xl + $half}]
    set pitch [expr {$size + 1.6}]

    # Stack from the top of the field; the gate capacitors sit across the
    # channel, which keeps the switch gates short. A tab crosses the slots
    # nearer the column, so a terminal whose tab lies along another's strap
    # takes the nearer slot. Where two stacks block each other that way,
    # the stacking order of the column is reversed.
    set ytop0 $field_h
    if {$size != 30} {
        set stack [expr {[llength $col] * ($pitch + $block_gap) - $block_gap}]
        set ytop0 [expr {$y_chan_mid + $stack / 2.0}]
    }
    set order {}
    foreach trial [list $col [lreverse $col]] {
        set ytop $ytop0
        set stacks {}
        set terms {}
        foreach blk $trial {
            lassign $blk name size n top bot
            set h [expr {$n * $pitch}]
            set yc [expr {$ytop - $h / 2.0}]
            lappend stacks [list $name $n $yc]
            lappend terms [list m3 [unit_point [track $bot] $yc $n $pitch] [track $bot] $bot]
            lappend terms [list m4 [unit_point [track $top] $yc $n $pitch] [track $top] $top]
            set ytop [expr {$ytop - $h - $block_gap}]
        }
        set order [strap_order $terms]
        if {$order ne ""} { break }
    }
    if {$order eq ""} { error "no strap order for column at x $xl: $terms" }
    foreach stack $stacks {
        lassign $stack name n yc
        set def [device cap_mim_m3_1 [list w $size l $size nx 1 ny $n]]
        place $def cap_[incr cap_count]_$name $xc $yc
    }

    set slot 0
    foreach a $order {
        lassign [lindex $terms $a] layer ytab ytrack net
        set xs [expr {$xl - 1.75 - $slot * 1.0}]
        incr slot
        if {$layer eq "m3"} {
            rect m3 [expr {$xs - 0.25}] [expr {$ytab - 0.25}] [expr {$xl + 1.0}] [expr {$ytab + 0.25}]
            rect m3 [expr {$xs - 0.25}] [expr {min($ytab, $ytrack) - 0.25}] [expr {$xs + 0.25}] [expr {max($ytab, $ytrack) + 0.25}]
        } else {
            rect m4 [expr {$xs - 0.25}] [expr {$ytab - 0.25}] [expr {$xl + 1.4}] [expr {$ytab + 0.25}]
            rect m4 [expr {$xs - 0.25}] [expr {min($ytab, $ytrack) - 0.25}] [expr {$xs + 0.25}] [expr {max($ytab, $ytrack) + 0.25}]
            via3 $xs $ytrack
        }
        via2 $xs $ytrack
        track_use $net $xs
        tally $net $layer [expr {$ytrack - $ytab}]
    }
    set x [expr {$xl + 2 * $half}]
}
set x_end_c $x

set core_w [expr {ceil(max($x_end_a, $x_end_b, $x_end_c) + 2.0)}]
set core_h [expr {ceil($field_h)}]

# Tracks and port labels. Port indices follow the schematic's order.
set port_order {rfp rfn bbip bbin bbqp bbqn outip outin outqp outqn p1 p2 p3 p4
                ret bbcm vbp vbn short src_p snk_n step_en en vdd vss}
foreach net $nets {
    if {![dict exists $track_x $net]} { continue }
    set xs [dict get $track_x $net]
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    if {$net in $west} { set x0 0 }
    if {$net in $east} { set x1 $core_w }
    set y [track $net]
    set half [expr {[track_width $net] / 2.0}]
    rect m2 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
    tally $net m2 [expr {$x1 - $x0}]
    if {$net in $west || $net in $east || $net in $probed} {
        if {$net in $east} { set lx [expr {$core_w - 0.5}] } else { set lx [expr {$x0 + 0.5}] }
        box values [iu [expr {$lx - 0.2}]] [iu [expr {$y - 0.2}]] [iu [expr {$lx + 0.2}]] [iu [expr {$y + 0.2}]]
        # probed inner nets carry the flat name of the schematic's node
        label [expr {$net in $probed ? "xmixer_$net" : $net}] c metal2
        if {$net ni $probed} { port make [expr {[lsearch $port_order $net] + 1}] }
    }
}

foreach c $cuts { rect {*}$c }

puts "core outline $core_w x $core_h um, channel $y_chan to [expr {$y_chan + $chan_h}] um"
foreach net $nets {
    set xs [dict get $track_x $net]
    puts [format "track %-16s y %7.2f  x %7.2f to %7.2f  m1 %7.1f m2 %7.1f m3 %6.1f m4 %6.1f" $net [track $net] \
        [expr {$net in $west ? 0 : [tcl::mathfunc::min {*}$xs] - 0.3}] \
        [expr {$net in $east ? $core_w : [tcl::mathfunc::max {*}$xs] + 0.3}] \
        [length_of $net m1] [length_of $net m2] [length_of $net m3] [length_of $net m4]]
}

select top cell
file mkdir [file dirname $out_gds]
gds write $out_gds
quit -noprompt
