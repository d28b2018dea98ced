# layout/core.tcl: the vensettle core, drawn with the sky130A kit's own device procedures. Run by
# `make layout` from the project's root (magic -dnull -noconsole, the kit's sky130A.magicrc); it
# writes build/layout/CELL.gds for each cell of core_cells (nothing that it writes is committed).
# A cell is rows of kit fingers (one kit MOS per row segment, its fingers sharing diffusion),
# metal2 stubs from every terminal to metal1 tracks, metal3 risers, the kit's guard rings, and its
# ports labelled on metal in its top. Units: um.
if {![info exists core_cells]} {set core_cells {cmfb bias ota}}
snap internal

# ---- shared procs -------------------------------------------------------------------------------
proc q {v} {expr {round($v * 200) / 200.0}}
proc at {x1 y1 x2 y2} {box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um}
proc rect {layer x1 y1 x2 y2} {at $x1 $y1 $x2 $y2; paint $layer}
proc selbox {type} {             ;# bounding box (um) of one layer's paint in the edit cell
    at -500 -500 500 500; select clear; select area $type
    set b [lmap v [select bbox] {expr {$v * [cif scale out]}}]; select clear; return $b
}
# One kit device (kind, its parameters) in a cell of its own, drawn once; ::geo holds the box of
# its gates (MOS), its plate (MIM) or its end contacts (resistor) in the cell's coordinates.
proc kit {kind pars} {
    global cell geo kits
    set key "$kind $pars"
    if {[info exists kits($key)]} {return $kits($key)}
    set name ${cell}_[array size kits]
    set kits($key) $name
    load $name; box values 0 0 0 0
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $pars]
    property FIXED_BBOX {}       ;# the kit's MIM sets one; the cell's box is its paint
    if {[string match *cap_mim* $kind]} {
        set geo($name) [selbox mimcap]
    } elseif {[string match *res_* $kind]} {   ;# poly resistor: its end contacts
        set geo($name) [selbox xpc]
    } else {                     ;# gates, and the poly contacts' centre line
        set g [selbox [string map {_ ""} [regsub {^sky130_fd_pr__(.fet)_01v8} $kind {\1}]]]
        set c [selbox pc]
        set geo($name) [concat $g [expr {([lindex $c 1] + [lindex $c 3]) / 2}]]
    }
    load $cell
    return $name
}
# Place a kit cell so that its point (cx, cy) lands on (x, y); orient h mirrors it left to right.
proc place {name cx cy x y {orient ""}} {
    at $x $y $x $y
    if {$orient eq "h"} {set cx [expr {-$cx}]}
    getcell $name {*}$orient child [q $cx]um [q $cy]um
}
# A row of fingers of one kit MOS, sharing diffusion: nets = {d0 g1 d1 ... gn dn}, diffusion
# columns at x0 + k * pitch, the diffusion's centre line at y. side t or b puts every gate contact
# on top or bottom; straps then leave the gates that way and the diffusion the other way.
# Pitch: at least 0.54 (gate contacts on one side at L 0.15, a via1 on every column).
proc row {kind w l x0 y nets side {pitch 0}} {
    global geo term
    set n [expr {([llength $nets] - 1) / 2}]
    set p [expr {max($pitch, $l + 0.29, 0.54)}]
    set t [expr {$side eq "t"}]
    set name [kit $kind [list w $w l $l nf $n guard 0 topc $t botc [expr {!$t}] min_allc 0 \
                             gate_to_diffcont [expr {($p - $l) / 2.0}]]]
    lassign $geo($name) gx1 gy1 gx2 gy2 pcy
    set gy [expr {($gy1 + $gy2) / 2.0}]
    place $name [expr {$gx1 + $l / 2.0 - $p / 2.0}] $gy $x0 $y
    set yd [expr {$y - ($t ? 1 : -1) * max(0, $w / 2.0 - 0.2)}]   ;# via1 at the diffusion's far end
    set yg [expr {$y + $pcy - $gy}]
    for {set k 0} {$k <= $n} {incr k} {
        set x [expr {$x0 + $k * $p}]
        lappend term([lindex $nets [expr {2 * $k}]]) [list $x $yd]
        if {$k == $n} break
        lappend term([lindex $nets [expr {2 * $k + 1}]]) [list [expr {$x + $p / 2.0}] $yg]
    }
    return $p
}
# A kit via n (1 m1-m2, 2 m2-m3, 3 m3-m4) centred on x y.
proc via {n x y} {
    set h [lindex {0 0.13 0.14 0.16} $n]
    at [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    sky130::via${n}_draw
}
# Strap a net: a metal2 stub and two via1 from each of its terminals with y in [ylo, yhi] to a
# metal1 track at y, which runs from the first stub to the last, or to the x in reach if farther.
proc strap {net y {reach {}} {ylo -1e9} {yhi 1e9}} {
    set xs $reach
    foreach t $::term($net) {
        lassign $t x ty
        if {$ty < $ylo || $ty > $yhi} continue
        via 1 $x $ty; via 1 $x $y
        rect m2 [expr {$x - 0.13}] [expr {min($ty, $y)}] [expr {$x + 0.13}] [expr {max($ty, $y)}]
        lappend xs $x
    }
    rect m1 [expr {[tcl::mathfunc::min {*}$xs] - 0.18}] [expr {$y - 0.13}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.18}] [expr {$y + 0.13}]
}
# A metal3 riser at x from a metal1 track at y1 to y2, where it ends on a metal1 track (end 1),
# in a metal3 plate (end 3) or on a via3 to metal4 (end 4).
proc rise {x y1 y2 {end 1}} {
    via 1 $x $y1; via 2 $x $y1
    rect m3 [expr {$x - 0.15}] [expr {min($y1, $y2)}] [expr {$x + 0.15}] [expr {max($y1, $y2)}]
    switch $end {1 {via 2 $x $y2; via 1 $x $y2} 4 {via 3 $x $y2}}
}
# Guard ring (the kit's guard_ring: tap diffusion and li all round, metal1 on top and bottom) on
# the contact centre lines x1 y1 x2 y2; well n: n+ taps in an nwell that covers the ring and all
# inside it; p: p+ taps in the substrate (vss, the one substrate net).
proc ring {x1 y1 x2 y2 well} {
    set xc [expr {($x1 + $x2) / 2}]; set yc [expr {($y1 + $y2) / 2}]
    at $xc $yc $xc $yc
    set t [expr {$well eq "n" ? {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
                              : {plus_diff_type psd plus_contact_type psc sub_type psub}}]
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] \
        [dict merge $sky130::ruleset $t {viagt 100 viagb 100}]
    property FIXED_BBOX {}
}
# A MIM cap of side a with its plate's lower-left corner at x y; flip puts its bottom-plate
# contact on the left.
proc mim {a x y {flip 0}} {
    global geo
    set name [kit sky130_fd_pr__cap_mim_m3_1 [list w $a l $a]]
    lassign $geo($name) cx1 cy1
    place $name [expr {$flip ? -$cx1 - $a : $cx1}] $cy1 $x $y [expr {$flip ? "h" : ""}]
}
# A substrate tap strip (p+ diffusion, its contacts, local interconnect and metal1) along y from
# x1 to x2: a vss track that also taps the substrate.
proc tap {x1 x2 y} {
    rect psd $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect psc [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.14}] [expr {$y - 0.145}] [expr {$x2 - 0.14}] [expr {$y + 0.145}]
}
# A port: its label on metal (layer m1..m4) at x y, in the cell's top.
proc pin {net layer x y} {
    at [expr {$x - 0.07}] [expr {$y - 0.07}] [expr {$x + 0.07}] [expr {$y + 0.07}]
    label $net c $layer
    select clear; select area label; port make; select clear
}

# ---- cmfb: passive switched-capacitor CMFB (xschem/cmfb.sch) ------------------------------------
proc draw_cmfb {} {
    # Every size, here only (LVS holds them to the schematic):
    set cs 6.976       ;# sense caps CSEP/CSEN, side (um): 0.1 pF, vcmc to voutp/voutn
    set cr 12.08       ;# refresh caps CRP/CRN, side (um): 0.3 pF, three sense caps: a p2 leaves 1/4
    set wn 0.42        ;# every NMOS switch W (um), L 0.15: minimum, its charge lands on the caps
    set ln 0.15
    set wb 1.0         ;# PMOS bottom-plate switches (to vcm, vout) W: Ron 26 kohm at ss_cold
    set wt 0.42        ;# PMOS top-plate switches (to vcmref, vcmc) W: minimum, injection on vcmc
    set lp 0.35        ;# every PMOS L: the shortest pfet_01v8_lvt
    set n sky130_fd_pr__nfet_01v8_lvt
    set pm sky130_fd_pr__pfet_01v8_lvt
    # Columns (x = (k - 6) * p, k 0..12): both rows share them, so the NMOS and PMOS of each
    # transmission gate meet on one metal2 stub; the p half mirrors the n half about x = 0 (vcmc).
    set p [expr {$lp + 0.29}]
    set x0 [expr {-6 * $p}]
    # Heights: NMOS gate tracks, NMOS row in a p+ ring, the channel's six tracks, PMOS row in an
    # n+ ring, PMOS gate tracks, then the caps.
    set yn 2.35                              ;# p2, p1 tracks at 0, 0.5; the p+ ring at 1.1
    set t0 [expr {$yn + 1.55}]               ;# channel tracks t0 .. t0 + 2.5
    set yp [expr {$t0 + 4.4}]                ;# the n+ ring at t0 + 3.1
    row $n $wn $ln $x0 $yn {voutp p2 rbp p1 vcm} b $p
    row $n $wn $ln [expr {$x0 + 4 * $p}] $yn {vcmref p1 rtp p2 vcmc p2 rtn p1 vcmref} b $p
    row $n $wn $ln [expr {$x0 + 10 * $p}] $yn {vcm p1 rbn p2 voutn} b $p
    row $pm $wb $lp $x0 $yp {voutp p2b rbp p1b vcm} t
    row $pm $wt $lp [expr {$x0 + 4 * $p}] $yp {vcmref p1b rtp p2b vcmc p2b rtn p1b vcmref} t
    row $pm $wb $lp [expr {$x0 + 10 * $p}] $yp {vcm p1b rbn p2b voutn} t
    set xr [expr {-$x0 + 0.9}]
    ring -$xr 1.1 $xr [expr {$yn + 0.94}] p
    ring -$xr [expr {$yp - 1.3}] $xr [expr {$yp + 1.6}] n
    # Caps: CRP CSEP | CSEN CRN, the left half mirrored, bottom-plate contacts outward.
    set yv [expr {$yp + 3.5}]                ;# via3 to the top plates, 1.34 um below any plate
    set yc [expr {$yv + 1.8}]                ;# lower edge of the bottom plates
    set xs 1.0                               ;# half the gap between the sense plates
    set xe [expr {$xs + $cs + 3.46}]         ;# refresh plates' inner edges
    mim $cs [expr {-$xs - $cs}] [expr {$yc + 0.2}] 1
    mim $cs $xs [expr {$yc + 0.2}]
    mim $cr [expr {-$xe - $cr}] [expr {$yc + 0.2}] 1
    mim $cr $xe [expr {$yc + 0.2}]
    # Straps: channel tracks (bottom up), gate tracks; risers to the plates.
    set xo [expr {$xr + 0.8}]                ;# voutp/voutn risers, under the sense caps
    set xb [expr {$xe + $cr / 2 + 1.5}]      ;# rbp/rbn risers, under the refresh caps
    set xt [expr {$xe + $cr / 2 - 1.5}]      ;# rtp/rtn risers to the refresh top plates
    foreach {net i reach} [list voutp 0 -$xo voutn 0 $xo rbp 1 -$xb rbn 1 $xb vcm 2 {} vcmref 3 {} \
                               rtp 4 -$xt rtn 4 $xt vcmc 5 {}] {
        strap $net [expr {$t0 + 0.5 * $i}] $reach
    }
    strap p1 0.5; strap p2 0; strap p1b [expr {$yp + 2.2}]; strap p2b [expr {$yp + 2.7}]
    foreach s {-1 1} {
        rise [expr {$s * $xo}] $t0 [expr {$yc + 1}] 3
        rise [expr {$s * $xb}] [expr {$t0 + 0.5}] [expr {$yc + 1}] 3
        rise [expr {$s * $xt}] [expr {$t0 + 2}] $yv 4
        rect m4 [expr {$s * $xt - 0.2}] $yv [expr {$s * $xt + 0.2}] [expr {$yc + 1.5}]
    }
    rise 0 [expr {$t0 + 2.5}] $yv 4
    rect m4 -0.2 $yv 0.2 [expr {$yc + 2}]
    rect m4 [expr {-$xs - 0.6}] [expr {$yc + 1}] [expr {$xs + 0.6}] [expr {$yc + 2}]
    # Ports.
    foreach {net x y} [list voutp [expr {0.5 - $xo}] $t0 voutn [expr {$xo - 0.5}] $t0 \
                           vcm 0 [expr {$t0 + 1}] vcmref 0 [expr {$t0 + 1.5}] p1 0 0.5 p2 0 0 \
                           p1b 0 [expr {$yp + 2.2}] p2b 0 [expr {$yp + 2.7}] \
                           vdd 0 [expr {$yp + 1.6}] vss 0 1.1] {
        pin $net m1 $x $y
    }
    pin vcmc m4 0 [expr {$yc + 1.5}]
}

# ---- bias: wide-swing cascode bias with binary legs (xschem/bias.sch) ---------------------------
# A folded poly resistor (the kit's res_high_po_0p69 with snake 1: nx fingers of length l, both end
# contacts at the bottom) with its left end contact's centre at x y; an mcon on each end contact,
# its terminals n0 (left) and n1 (right). Returns the right contact's x.
proc res {nx l x y n0 n1} {
    global geo term
    set kind sky130_fd_pr__res_high_po_0p69
    set pars [list w 0.69 l $l nx $nx snake 1 guard 0]
    set name [kit $kind $pars]
    lassign $geo($name) x1 y1 x2 y2
    # Flattened into the cell: Magic writes a resistor in a subcell without its RPM layer, and
    # then it reads back as res_generic_po.
    flatten -doinplace [place $name [expr {$x1 + 0.345}] [expr {($y1 + $y2) / 2}] $x $y]
    set xr [expr {$x + $x2 - $x1 - 0.69}]
    foreach xt [list $x $xr] net [list $n0 $n1] {
        at [expr {$xt - 0.085}] [expr {$y - 0.085}] [expr {$xt + 0.085}] [expr {$y + 0.085}]
        sky130::mcon_draw
        lappend term($net) [list $xt $y]
    }
    return $xr
}
# Rows of one band, left to right from x, gap um apart: each {kind w l pitch nets}. Returns the
# last column's x.
proc band {x y side gap rows} {
    foreach r $rows {
        lassign $r kind w l pitch nets
        set pp [row $kind $w $l $x $y $nets $side $pitch]
        set x [expr {$x + $pp * ([llength $nets] - 1) / 2 + $gap}]
    }
    return [expr {$x - $gap}]
}
# Strap the net's terminals with y in [ylo, yhi] to a track at y, which reaches the x in reach and
# the net's spine (a metal3 riser at spine(net), right of every row) if it has one.
proc track {net y ylo yhi {reach {}}} {
    global spine tracks
    if {[info exists spine($net)]} {lappend reach $spine($net)}
    strap $net $y $reach $ylo $yhi
    lappend tracks($net) $y
}
proc draw_bias {} {
    global term spine tracks
    # Every size, here only (LVS holds them to the schematic):
    set wu 4.0         ;# every matched MOS finger W (um): the kit's models bin by finger width
    set lu 1.0         ;# the NMOS mirror's L: MI0 and the legs, 2-finger units of 4 / 1 um
    set lm 0.5         ;# PMOS mirror, vbnc diode MBC, replica MDRa..c/MRFB, MA, MC: L 0.5
    set lz 9.5        ;# RZRDB, 0.69 wide, folded once: Magic extracts l = 19.99 um
    set lq 8.0         ;# MRQB, the follower's small load: 2 / 8
    set lf 1.0         ;# MBL1/MBL2, the triode foot: 0.42 / 1
    set ls 0.15        ;# leg switches (W 2), MSB (W 1), inverter (MIN 0.5, MIP 1): minimum L
    set n sky130_fd_pr__nfet_01v8
    set nl ${n}_lvt
    set p sky130_fd_pr__pfet_01v8
    set pl ${p}_lvt
    set pd 0.8         ;# pitch where a diffusion strap crosses its row (metal2 stubs 0.4 apart)
    # Heights (bottom up): the mirror band N1 (gates down) and its drain tracks; band N2 (vbnc and
    # vcmref generators, gates up) with tracks below and above; the PMOS band P (gates down), the
    # vdd well and MA's own well, with tracks below and above; the cap band; the resistors under
    # the big caps. Tracks 0.5 apart; a ring 0.6 from the nearest track.
    set y1 4.125                             ;# N1: iref, lpb tracks at 0, 0.5; p+ ring at 1.1
    set t1 [expr {$y1 + 3.35}]               ;# N1 drain tracks t1 .. t1 + 2.5, N2's t1 + 3 .. 5
    set y2 [expr {$t1 + 8.35}]               ;# N2: p+ ring from y2 - 2.75 to y2 + 3.025
    set t2 [expr {$y2 + 3.625}]              ;# N2 gate tracks t2 .. t2 + 2 (lp, shared with P)
    set y3 [expr {$t2 + 7.125}]              ;# P: gate tracks t2 + 2 .. 3.5, n+ rings at y3 - 3.025
    set t3 [expr {$y3 + 3.35}]               ;# P diffusion tracks t3 .. t3 + 2 (xn, shared)
    set tc [expr {$t3 + 2.5}]                ;# cap band tc .. tc + 2.5
    set yr [expr {$tc + 5.3}]                ;# resistors' end contacts; their p+ ring at yr - 2.2
    array unset spine; array unset tracks
    set x 63.0
    foreach net {vss vdd vbp lpb vicm vbpc vbnc rdb yn} {
        set spine($net) $x; set x [expr {$x + 0.8}]
    }
    # (Widths are written as decimals: row halves W, and in Tcl 1 / 2 is 0.)
    # N1: the mirror, 20 units of one 2-finger device (S g D g S, sources shared), mirror-
    # symmetric about the centre but for the two 1-unit legs ML1 (vbp) and ML2 (l2) beside it:
    # MI0 8 units (iref), ML4 4 (l4), ML3 2 (l3), MU1 2 (vicm), MU2 2 (vbpc); a shorted dummy at
    # each end. Then the leg switches MS2, MS3 (shared drain vbp) and MS4.
    set nets {vss vss vss}
    foreach d {vicm l4 iref l3 iref l4 iref vbpc iref vbp l2 iref vbpc iref l4 iref l3 iref l4 vicm} {
        lappend nets iref $d iref vss
    }
    lappend nets vss vss
    set xr1 [band 1.6 $y1 b 2.0 [list [list $n $wu $lu 0 $nets] \
        [list $n 2.0 $ls 0 {l2 lpb vbp lpb l3}] [list $n 2.0 $ls 0 {vbp lpb l4}]]]
    ring 0.7 1.1 [expr {$xr1 + 0.9}] [expr {$y1 + 2.75}] p
    track iref 0 -1e9 $t1
    track lpb 0.5 -1e9 $y1
    strap vss 1.1 {} -1e9 $y1                ;# the dummies' gates, on the ring
    track vss [expr {$y1 + 2.75}] $y1 $t1
    foreach {net i} {vicm 0 vbpc 1 l2 2 l3 3 l4 4 vbp 5} {
        track $net [expr {$t1 + 0.5 * $i}] $y1 $t1
    }
    # N2: MRQB, the replica MDRa..c, MRFB (LVT), the vbnc diode MBC over its triode foot
    # MBL1/MBL2, MSB, MIN. The replica is one diffusion of 21 fingers in series units, vss ->
    # MDRc (7) -> mdr_2 -> MDRb (7) -> mdr_1 -> MDRa (7) -> rdb, a shorted dummy at each end.
    set mdr {vss vss vss}
    foreach {u n1 n2} {c mdr_2 vss b mdr_1 mdr_2 a rdb mdr_1} {
        for {set k 0} {$k < 7} {incr k} {lappend mdr vcmref [expr {$k % 2 ? $n2 : $n1}]}
    }
    lappend mdr rdb rdb
    set mrfb vcmref
    for {set k 0} {$k < 6} {incr k} {lappend mrfb rdb vdd rdb vcmref}
    set xr2 [band 1.6 $y2 t 1.8 [list [list $nl 2.0 $lq 0 {vcmref vcmref vss}] \
        [list $nl $wu $lm $pd $mdr] [list $nl $wu $lm $pd $mrfb] \
        [list $n $wu $lm $pd {ybc vbnc vbnc vbnc ybc}] [list $n 0.42 $lf 0 {ybc vbnc yb2 vbnc vss}] \
        [list $n 1.0 $ls 0 {yb2 lpb vss}] [list $n 0.5 $ls $pd {vss lp lpb}]]]
    ring 0.7 [expr {$y2 - 2.75}] [expr {$xr2 + 0.9}] [expr {$y2 + 3.025}] p
    # RZRDB (rdb -> rdbz), right of the band, end contacts at its centre line: to rdb's track
    # above, and on metal3 to CRRDB's top plate (below).
    set xz 57.0
    res 2 $lz $xz $y2 rdbz rdb
    set lo [expr {$t1 + 2.75}]; set hi [expr {$t2 + 2.25}]
    foreach {net i} {ybc 0 yb2 1 vdd 2 mdr_2 3 mdr_1 4} {
        track $net [expr {$t1 + 3 + 0.5 * $i}] $lo $y2
    }
    track vss [expr {$y2 - 2.75}] $lo $y2
    strap vss [expr {$y2 + 3.025}] {} $y2 $hi        ;# the replica's end dummy's gate, on the ring
    foreach {net i} {vbnc 0 lpb 1 vcmref 2 rdb 3} {
        track $net [expr {$t2 + 0.5 * $i}] $lo $hi
    }
    # P: MA in its own n-well (xn, its bulk), then in the vdd well the PMOS mirror as 2-finger
    # units R D R C R (MPR 3 units, rdb; MPD, the vbp diode; MPC, vbnc) between shorted dummies,
    # the cascode replica MC (LVT) and the inverter's MIP.
    set xd 2.2
    row $pl $wu $lm $xd $y3 {xn vicm vicm vicm xn} b $pd
    ring [expr {$xd - 0.9}] [expr {$y3 - 3.025}] [expr {$xd + 2 * $pd + 0.9}] [expr {$y3 + 2.75}] n
    lappend term(xn) [list [expr {$xd + $pd}] [expr {$y3 + 2.75}]]
    set xp [expr {$xd + 2 * $pd + 4.8}]
    set nets {vdd vdd vdd}
    foreach d {rdb vbp rdb vbnc rdb} {lappend nets vbp $d vbp vdd}
    lappend nets vdd vdd
    set xr3 [band $xp $y3 b 2.0 [list [list $p $wu $lm $pd $nets] \
        [list $pl $wu $lm $pd {yn vbpc vbpc vbpc yn}] [list $p 1.0 $ls 0 {vdd lp lpb}]]]
    ring [expr {$xp - 0.9}] [expr {$y3 - 3.025}] [expr {$xr3 + 0.9}] [expr {$y3 + 2.75}] n
    set lo [expr {$t2 + 2.25}]; set hi [expr {$t3 + 2.25}]
    strap lp [expr {$t2 + 2}] {} $t1 $hi
    foreach {net i} {vbp 1 vbpc 2 vicm 3} {
        track $net [expr {$t2 + 2 + 0.5 * $i}] $lo $hi
    }
    strap vdd [expr {$y3 - 3.025}] {} $lo $y3     ;# the dummies' gates, on the ring
    track vdd [expr {$y3 + 2.75}] $y3 $hi
    foreach {net i} {vbnc 0 rdb 1 yn 2 lpb 3} {
        track $net [expr {$t3 + 0.5 * $i}] $y3 $hi
    }
    # The resistors under CDI and CDC, in a p+ ring: RX (xn to vdd) and RY (yn to vdd), each one
    # kit resistor folded into 31 um fingers (Magic extracts l within 0.1% of the schematic's).
    set xx [res 8 30.916 3.0 $yr xn vdd]
    set xy [res 20 31.14 [expr {$xx + 1.8}] $yr yn vdd]
    ring 1.5 [expr {$yr - 2.2}] [expr {$xy + 1.5}] [expr {$yr + 33.75}] p
    lappend term(vss) [list 25.0 [expr {$yr - 2.2}]]
    strap xn [expr {$t3 + 2}]
    # Caps: CDI (vicm) | CDC (vbpc) over the resistors, CDN (vbnc) | CRRDB (rdbz) over bands N1,
    # N2 and P; bottom-plate contacts outward but CDC's. Risers from the cap band: up to CDI and
    # CDC, down to CDN and CRRDB, each top plate's via3 2 um from its plate (its metal3 1.34 um
    # from any plate); CRRDB's top plate on metal3 from RZRDB at the band N2's centre line.
    set xdi 2.4; set xdc [expr {$xdi + 31.5 + 2}]      ;# CDI's and CDC's plates (left edges)
    set xdn 2.0; set yq [expr {$tc - 24}]              ;# CDN's lower left corner
    set xdr 27.0                                       ;# CRRDB's left edge, 1.34 from CDN's metal3
    array set up {vss {10 18 30 60} vicm 20 vbpc 50 vbnc 14 yn {} vdd {}}
    foreach {net i} {vss 0 vicm 1 vbpc 2 vbnc 3 yn 4 vdd 5} {
        track $net [expr {$tc + 0.5 * $i}] [expr {$tc - 0.25}] 1e9 $up($net)
        set tcap($net) [expr {$tc + 0.5 * $i}]
    }
    foreach net [array names spine] {
        set ys [lsort -real -unique $tracks($net)]
        foreach a [lrange $ys 0 end-1] b [lrange $ys 1 end] {rise $spine($net) $a $b}
    }
    set yc [expr {$yr + 1.12}]                         ;# CDI's and CDC's lower edge
    mim 31.5 $xdi $yc 1
    mim 31.5 $xdc $yc
    mim 22 $xdn $yq 1
    mim 22 $xdr $yq 1
    set xp [expr {$xdr + 22 + 2}]
    via 1 $xz $y2; via 2 $xz $y2
    rect m3 $xp [expr {$y2 - 0.15}] $xz [expr {$y2 + 0.15}]
    via 3 $xp $y2
    rect m4 [expr {$xdr + 20}] [expr {$y2 - 0.2}] [expr {$xp + 0.2}] [expr {$y2 + 0.2}]
    foreach {net yv yp} [list vicm [expr {$yc - 2}] [expr {$yc + 1.5}] vbpc [expr {$yc - 2}] \
            [expr {$yc + 1.5}] vbnc $tc [expr {$tc - 3.5}]] {
        set x $up($net)
        rise $x $tcap($net) $yv 4
        rect m4 [expr {$x - 0.2}] [expr {min($yv, $yp)}] [expr {$x + 0.2}] [expr {max($yv, $yp)}]
    }
    set yu [expr {$yc + 1}]; set yd [expr {$tc - 3}]
    foreach {x y} [list 10 $yu 60 $yu 18 $yd 30 $yd] {
        rise $x $tcap(vss) $y 3                        ;# into a bottom plate
    }
    # Ports.
    foreach {net y} [list vicm $t1 vbpc [expr {$t1 + 0.5}] vbp [expr {$t1 + 2.5}] vbnc $t2 \
                         vdd [expr {$y3 + 2.75}]] {
        pin $net m1 $spine($net) $y
    }
    foreach {net y} [list iref 0 vcmref [expr {$t2 + 1}] lp [expr {$t2 + 2}]] {
        pin $net m1 [lindex $term($net) 0 0] $y
    }
    pin vss m1 30 1.1
}

# ---- ota: two-stage Miller OTA (xschem/ota.sch) -------------------------------------------------
# A row of several devices' fingers sharing diffusion, centred on xc. seq has one character a
# finger: a letter is a device of devs (letter -> {a gate b}), - a dummy, | a break in the
# diffusion (one empty column). Each finger turns the side that its left neighbour's column has
# to the left, so neighbours share a diffusion and a device with an odd count can end a piece
# on its drain; the first finger of a piece has its a on the left, or its b after a < . A dummy
# has both sides on its neighbour's net, and its gate on devs' -, or on that net if - is = (a
# shorted dummy, which LVS drops). A finger that shares no net with its neighbour stops the
# script. Returns the pitch.
proc line {kind w l xc y seq devs side} {
    set p [expr {max($l + 0.29, 0.54)}]
    set n [expr {[string length [string map {< ""} $seq]] + [regexp -all {\|} $seq]}]
    set x [expr {$xc - $n * $p / 2}]
    foreach part [split $seq |] {
        set flip [string match <* $part]
        set part [string map {< ""} $part]
        set n [string length $part]
        set col [lrepeat [expr {$n + 1}] {}]
        set prev {}
        for {set i 0} {$i < $n} {incr i} {
            set c [string index $part $i]
            if {$c eq "-"} continue
            lassign [dict get $devs $c] a g b
            if {$prev eq ""} {
                set e [expr {$flip ? [list $b $a] : [list $a $b]}]
            } elseif {$a eq $prev} {
                set e [list $a $b]
            } elseif {$b eq $prev} {
                set e [list $b $a]
            } else {
                error "line $part: finger $i ($c) shares no net with $prev"
            }
            foreach j [list $i [expr {$i + 1}]] v $e {
                if {[lindex $col $j] ni [list {} $v]} {
                    error "line $part: column $j is [lindex $col $j] and $v"
                }
                lset col $j $v
            }
            set prev [lindex $e 1]
        }
        foreach pass [split $part ""] {          ;# dummies take their neighbour's net
            for {set i 0} {$i < $n} {incr i} {
                if {[string index $part $i] ne "-"} continue
                set a [lindex $col $i]; set b [lindex $col [expr {$i + 1}]]
                if {$a eq ""} {lset col $i $b} elseif {$b eq ""} {lset col [expr {$i + 1}] $a} \
                    elseif {$a ne $b} {error "line $part: dummy $i between $a and $b"}
            }
        }
        set nets [lindex $col 0]
        for {set i 0} {$i < $n} {incr i} {
            set c [string index $part $i]
            set g [expr {$c ne "-" ? [lindex [dict get $devs $c] 1] :
                         [dict get $devs -] eq "=" ? [lindex $col $i] : [dict get $devs -]}]
            lappend nets $g [lindex $col [expr {$i + 1}]]
        }
        row $kind $w $l $x $y $nets $side $p
        set x [expr {$x + ($n + 2) * $p}]
    }
    return $p
}
# The terminals of a row at y: its gates' (g) or its diffusion's (d) line, as {ylo yhi} for strap.
proc side {y s what} {
    set k [expr {($s eq "t") == ($what eq "g") ? 1 : -1}]
    return [lsort -real [list [expr {$y + $k * 0.1}] [expr {$y + $k * 2.6}]]]
}
# A channel's tracks: nets on y0, y0 + dy, ...; each {net reach} straps the terminals in the
# window; ::ty(tag.net) keeps each track's y. Returns the next free y.
proc tracks {tag y0 dy window args} {
    foreach {net reach} $args {
        strap $net $y0 $reach {*}$window
        set ::ty($tag.$net) $y0
        set y0 [expr {$y0 + $dy}]
    }
    return $y0
}
# A metal2 link at x joining metal1 tracks at ys; a metal3 riser at x through tracks at ys (end as
# in rise, at the last).
proc link {x args} {
    foreach y $args {via 1 $x $y}
    rect m2 [expr {$x - 0.13}] [tcl::mathfunc::min {*}$args] \
            [expr {$x + 0.13}] [tcl::mathfunc::max {*}$args]
}
proc riser {x ys {end 1}} {
    set ys [lsort -real $ys]
    foreach a [lrange $ys 0 end-1] b [lrange $ys 1 end] {
        rise $x $a $b [expr {$b == [lindex $ys end] ? $end : 1}]
    }
}

# seq mirrored left to right, with the letters of map swapped (for the right half of a row).
proc mirror {seq map} {return [string map $map [string reverse $seq]]}
# A letter string with each letter written twice (pairs of fingers round a source column).
proc pairs {s} {return [regsub -all {(.)} $s {\1\1}]}

proc draw_ota {} {
    global ty
    set pn sky130_fd_pr__pfet_01v8      ;# vbp mirrors: tail, CM-sense tail, replica, loads
    set pl sky130_fd_pr__pfet_01v8_lvt  ;# input pair, cascodes, CM sense, reset switch
    set nn sky130_fd_pr__nfet_01v8      ;# NMOS cascodes, MCD's cascode MCDC, MRI
    set nl sky130_fd_pr__nfet_01v8_lvt  ;# loads, diodes, drivers, tracking, replica, reset switch
    set w 4                             ;# every matched finger 4 um wide (the models bin on it)
    set dy 0.5                          ;# track pitch
    # Rows bottom up (y: diffusion centre line). A row's first gate track is 2.9 from its centre,
    # its first diffusion track 2.5. Ring lines: 0.5 beyond the last track; 1.5 from a p ring to
    # an n ring, 2.0 between n rings of two nets (n-well spacing). Where two rows face one
    # channel, each row's tracks are a set of their own, the lower row's below, so that no two
    # stubs cross.
    # NMOS, in one p+ ring: N1 drivers, tracking transistors and the replica MRNa..c
    # interdigitated, MRF left; N2a/N2b the loads MNL1/2 with the diodes MCD, MCD2 (L 3, a
    # two-row common centroid, N2b half a pitch right so that the rows' stubs alternate); N3
    # cascodes MNC1/2 with MCDC at their ends, MRQ and MRI left, MRSN right; RZRD right of N2,
    # the MIM CRRD over N2 and N3.
    set yNB 0
    set yN1 [expr {$yNB + 0.5 + 6 * $dy + 2.5}]     ;# C0: rd mrn_1 outp outn mrn_2 vr1 vdd
    set yN2a [expr {$yN1 + 2.9 + 7 * $dy + 2.9}]    ;# C1: 5 + vss + 2 gate tracks
    set yN2b [expr {$yN2a + 2.5 + 4 * $dy + 2.5}]   ;# C15: 5 diffusion tracks, both rows
    set yN3 [expr {$yN2b + 2.9 + 9 * $dy + 2.5}]    ;# C2: 3 gate tracks (N2b), 7 diffusion (N3)
    set yNT [expr {$yN3 + 2.9 + 3 * $dy + 0.5}]     ;# C3: vbnc rst vdd vr1
    # PMOS cascodes MPC1/2 in an n+ ring at vdd: A6|B16|A20|B16|A6, breaks at +-11 and +-29
    # pitches; the d1 risers pass at the inner breaks. MRSP right of them.
    set yBB [expr {$yNT + 1.5}]
    set yC [expr {$yBB + 0.5 + $dy + 2.9}]          ;# C4: vbpc rstb
    set yBT [expr {$yC + 2.5 + 3 * $dy + 1.0}]      ;# C5: d1a o1a o1b d1b, d1b 1.0 from vdd
    # Input pair in its own n+ ring at s (its bulk): two rows, common centroid, shared tail s.
    set yQB [expr {$yBT + 2.0}]
    set yQ1 [expr {$yQB + 0.5 + 2 * $dy + 2.9}]     ;# C6: s inp inn
    set yQ2 [expr {$yQ1 + 2.5 + 4 * $dy + 2.5}]     ;# C7: d1a d1b s d1a d1b
    set yQT [expr {$yQ2 + 2.9 + 2 * $dy + 0.5}]     ;# C8: inp inn s
    # vdd n+ ring: P2a tail MT with the CM-sense tail MCT (vbp mirrors, gates up), P2b the CM
    # sense MCA/MCB/MCR (gates down), P1 the second-stage loads MLA/MLB with the replica's MRP.
    set yAB [expr {$yQT + 2.0}]
    set yP2a [expr {$yAB + 0.5 + 2.5}]              ;# C9: sc (vdd on the ring, s on the pair's)
    set yP2b [expr {$yP2a + 2.9 + 7 * $dy + 2.9}]   ;# C10: vbp vdd | o1a o1b sc vdd vr1f vdd
    set yP1 [expr {$yP2b + 2.5 + 4 * $dy + 2.9}]    ;# C10b: vcmn sc cd2 (P2b), vbp vdd (P1)
    set yAT [expr {$yP1 + 2.5 + 2 * $dy + 1.0}]     ;# C11: rd outp outn, outn 1.0 from vdd
    # Columns (x, um): rows within +-45.03 in the vdd ring, +-46.44 (cascodes), +-36 (NMOS);
    # links inside the NMOS ring, risers beyond the vdd ring (o1 1.34 um and more from the
    # Miller caps' plates).
    set xN 39.6; set xvss 37.2; set xvr 38.0; set xvn 38.8; set xx 32.0; set xmy 32.8
    set xA 45.95; set xvdd 45.95; set xout 46.7; set xcm 47.5; set xr 48.3; set xo1 49.1
    set xvf 44.5                        ;# vr1f's riser, 4.6 um from o1a's, beside vdd's
    set xs 15.0; set xin 15.8; set xd1 [expr {11 * 1.29}]; set xQ 16.5; set xsc 40.0
    set xRZ 33.5                        ;# RZRD's rdz contact; rd's 1.17 right

    # N1: drivers A/B (MN2A/B: outp/outn, o1a/o1b) and tracking C/D (MTA/B, vcmc) in pairs of
    # fingers round vss columns, and the replica's series units c (MRNc, vss-mrn_2), b (MRNb,
    # mrn_2-mrn_1), a (MRNa, mrn_1-rd): a unit cbaabc in each of the left and right pieces, and
    # cbaabc cba in the middle one, which ends on rd. The right piece mirrors the left with A/B
    # and C/D swapped; the odd fingers of MTA and MTB end the left and right pieces on their
    # drains, at the breaks. From the sequences' finger centres: A, B, C, D and the replica's 21
    # fingers centred on the row's middle, its units a and c 0.11 um either side.
    set L -AABBCCDDcbaabcDDBBAACCC
    line $nl $w 0.5 0 $yN1 $L|-cbaabccba-|<[mirror $L {A B B A C D D C}] \
        {A {vss o1a outp} B {vss o1b outn} C {vss vcmc outp} D {vss vcmc outn}
         a {mrn_1 vr1 rd} b {mrn_2 vr1 mrn_1} c {vss vr1 mrn_2} - =} t
    line $nl $w 0.5 -31.23 $yN1 FFFFFFFFFFFF {F {vr1 rd vdd}} t           ;# MRF
    # N2a/N2b: MNL1 (A, xa), MNL2 (B, xb), MCD (M, mcdy) and MCD2 (D, cd2), L 3: N2a's lone M and
    # D at its middle break, N2b mirrors N2a's A/B (so both have their centroid at the middle)
    # with MM and DD at its middle; M and D centred 0.55 um either side of it.
    set dev {A {vss vcmn xa} B {vss vcmn xb} M {vss vcmn mcdy} D {vss cd2 cd2} - =}
    line $nl $w 3.0 -0.825 $yN2a -AABBAAM|<DBBAABB- $dev b          ;# centres on the 5 nm grid,
    line $nl $w 3.0 0.82 $yN2b -BBAABBDDMMAABBAA- $dev t            ;# half a 3.29 pitch apart
    # N3: cascodes MNC1/2 (regular Vt; B4|A8|B4, no net in common, so a break between groups)
    # with MCDC's two fingers at the ends; MRQ (L 8, W 2) and MRI (L 10, W 0.42) left, MRSN
    # (L 0.15, W 2) right.
    line $nn $w 0.5 0 $yN3 M|BBBB|AAAAAAAA|BBBB|<M \
        {A {xa vbnc o1a} B {xb vbnc o1b} M {mcdy vbnc vcmn}} t
    row $nl 2 8 -24.0 [expr {$yN3 - 1}] {vr1 vr1 vss} t
    row $nn 0.42 10 -36.0 [expr {$yN3 - 0.3}] {vr1 vdd vr1f} t
    row $nl 2 0.15 12.7 [expr {$yN3 - 1}] {o1a rst o1b} t
    # RZRD (rd -> rdz), folded once, end contacts on N2a's centre line (Magic extracts l = 19.99).
    res 2 9.5 $xRZ $yN2a rdz rd
    # MPC1/2 (L written 1.0: row halves it, and in Tcl 1 / 2 is 0) and MRSP (L 0.35, W 2).
    line $pl $w 1.0 0 $yC AAAAAA|BBBBBBBBBBBBBBBB|AAAAAAAAAAAAAAAAAAAA|BBBBBBBBBBBBBBBB|AAAAAA \
        {A {d1a vbpc o1a} B {d1b vbpc o1b}} b
    row $pl 2 0.35 47.4 [expr {$yC + 1}] {o1a rstb o1b} b
    # Input pair MP1 (A: d1a, inp) / MP2 (B: d1b, inn): AABBBBAA x4 over BBAAAABB x4, every
    # other column the shared tail s, dummies shorted on s.
    set dev {A {s inp d1a} B {s inn d1b} - =}
    line $pl $w 0.5 0 $yQ1 -[string repeat AABBBBAA 4]- $dev b
    line $pl $w 0.5 0 $yQ2 -[string repeat BBAAAABB 4]- $dev t
    # P2a: MT (T, 25 pairs) and MCT (C, 6 pairs at pair places 2 7 12 18 23 28 of 31, a
    # centroid at the middle), dummies shorted on vdd.
    line $pn $w 0.5 0 $yP2a -[pairs TTCTTTTCTTTTCTTTTTCTTTTCTTTTCTT]- \
        {T {vdd vbp s} C {vdd vbp sc} - =} t
    # P2b: the CM sense, MCR (R) between MCA (A) and MCB (B): units ARRBBRRA and BRRAARRB in
    # pairs round sc columns, alternating, each device's centroid at the middle; dummies on sc.
    line $pl $w 0.5 0 $yP2b -[string repeat [pairs ARRBBRRABRRAARRB] 3]- \
        {A {sc o1a cd2} B {sc o1b cd2} R {sc vr1f vcmn} - =} b
    # P1: MLA (A)/MLB (B) in AABBBBAA groups round vdd columns and the replica current MRP (R),
    # one pair in each piece; the right piece mirrors the left with A/B swapped; the odd fingers
    # of MLA and MLB end the left and right pieces on their drains at the breaks; the centres of
    # MLA and MLB 0.2 um apart, MRP's on the middle.
    set L -[string repeat AABBBBAA 6]RRBBA
    line $pn $w 0.5 0 $yP1 $L|RR|<[mirror $L {A B B A}] \
        {A {vdd vbp outp} B {vdd vbp outn} R {vdd vbp rd} - =} b

    # Tracks, bottom up.
    tracks C0 [expr {$yN1 - 2.5}] -$dy [side $yN1 t d] rd $xr mrn_1 {} outp -$xout outn $xout \
        mrn_2 {} vr1 -$xvr vdd -$xvn
    strap vss $yNB {} {*}[side $yN1 t d]
    set y [tracks C1 [expr {$yN1 + 2.9}] $dy [side $yN1 t g] vcmc {} o1a -$xo1 o1b $xo1 \
               vr1 -$xvr rd $xr]
    strap vss $y [list -$xvss $xvss] [lindex [side $yN1 t g] 0] [lindex [side $yN2a b g] 1]
    set ty(C1.vss) $y
    tracks C1 [expr {$y + $dy}] $dy [side $yN2a b g] vcmn -$xcm cd2 $xcm
    strap rd $ty(C1.rd) {} [expr {$yN2a - 0.1}] [expr {$yN2a + 0.1}]       ;# RZRD's rd end
    # C15's vss track is also a p+ tap strip, which keeps N2b's n+ within 15 um of a substrate tap
    # (LU.2); it stops short of RZRD.
    tap -$xvss [expr {$xRZ - 2.5}] [expr {$yN2a + 2.5 + 4 * $dy}]
    tracks C15 [expr {$yN2a + 2.5}] $dy [list [expr {$yN2a + 0.1}] [expr {$yN2b - 0.1}]] \
        mcdy -$xmy xa -$xx xb $xx cd2 $xcm vss [list -$xvss $xvss]
    set y [expr {$yN2b + 2.9}]
    set win [list [expr {$yN2b + 0.1}] [expr {$yN3 - 0.1}]]       ;# N2b's gates, N3's diffusion
    set y [tracks C2 $y $dy $win vss [list -$xvss $xvss]]
    set y [tracks C2 $y $dy [side $yN2b t g] cd2 $xcm]
    set y [tracks C2 $y $dy $win vcmn -$xcm]
    tracks C2 $y $dy [side $yN3 t d] mcdy -$xmy xa -$xx o1a -$xo1 o1b $xo1 xb $xx vr1 -$xvr \
        vr1f -$xvf
    tracks C3 [expr {$yN3 + 2.9}] $dy [side $yN3 t g] vbnc {} rst 14.0 vdd -$xvn vr1 -$xvr
    tracks C4 [expr {$yC - 2.9}] -$dy [side $yC b g] vbpc {} rstb 48.6
    tracks C5 [expr {$yC + 2.5}] $dy [side $yC b d] d1a -$xd1 o1a -$xo1 o1b $xo1 d1b $xd1
    tracks C6 [expr {$yQ1 - 2.9}] -$dy [side $yQ1 b g] s -$xs inp -$xin inn $xin
    set y [tracks C7 [expr {$yQ1 + 2.5}] $dy [side $yQ1 b d] d1b $xd1 d1a -$xd1]
    strap s $y [list -$xs $xs] [lindex [side $yQ1 b d] 0] [lindex [side $yQ2 t d] 1]
    set ty(C7.s) $y
    tracks C7u [expr {$y + $dy}] $dy [side $yQ2 t d] d1b $xd1 d1a -$xd1
    tracks C8 [expr {$yQ2 + 2.9}] $dy [side $yQ2 t g] inp -$xin inn $xin s -$xs
    tracks C9 [expr {$yP2a - 2.5}] -$dy [side $yP2a t d] sc $xsc
    strap vdd $yAB [list -$xvdd $xvdd] {*}[side $yP2a t d]
    strap s $yQT [list -$xs $xs] {*}[side $yP2a t d]
    # C10: vr1f (MCR's gate, 150 kohm from vr1 through MRI) between two vdd shields, away from
    # o1a/o1b and sc: their coupling into vr1f slowed settle_fast (design failures notes).
    set y [tracks C10 [expr {$yP2a + 2.9}] $dy [side $yP2a t g] vbp -$xsc vdd [list -$xvdd $xvdd]]
    set y [tracks C10 $y $dy [side $yP2b b g] o1a -$xo1 o1b $xo1 sc $xsc]
    foreach tag {C10s C10t} {                         ;# the shields, on either side of vr1f
        strap vdd $y [list -$xvdd $xvdd] 1e9 1e9; set ty($tag.vdd) $y
        set y [expr {$y + 2 * $dy}]
    }
    tracks C10 [expr {$y - 3 * $dy}] $dy [side $yP2b b g] vr1f -$xvf
    set y [tracks C10b [expr {$yP2b + 2.5}] $dy [side $yP2b b d] vcmn -$xcm sc $xsc cd2 $xcm]
    tracks C10b $y $dy [side $yP1 b g] vbp -$xsc vdd [list -$xvdd $xvdd]
    tracks C11 [expr {$yP1 + 2.5}] $dy [side $yP1 b d] rd $xr outp -$xout outn $xout
    strap vdd $yAT [list -$xvdd $xvdd] {*}[side $yP1 b d]

    # Rings: p+ round the NMOS, n+ (vdd) round the cascodes and round P1/P2, n+ (s) round the pair;
    ring -$xN $yNB $xN $yNT p
    ring -47.35 $yBB 48.95 $yBT n
    ring -$xQ $yQB $xQ $yQT n
    ring -$xA $yAB $xA $yAT n

    # Vertical wiring: metal2 links in the NMOS ring and the vdd ring, then metal3 risers.
    foreach k {-1 1} {
        link [expr {$k * $xvss}] $yNB $ty(C1.vss) $ty(C15.vss) $ty(C2.vss) $yNT
        link [expr {$k * $xvdd}] $yAB $ty(C10.vdd) $ty(C10s.vdd) $ty(C10t.vdd) $ty(C10b.vdd) $yAT
        riser [expr {$k * $xvdd}] [list $yBT $yAB]
        riser [expr {$k * $xs}] [list $ty(C6.s) $ty(C7.s) $ty(C8.s)]
    }
    link -$xvr $ty(C0.vr1) $ty(C1.vr1) $ty(C2.vr1) $ty(C3.vr1)
    link -$xvn $ty(C0.vdd) $ty(C3.vdd) $yBB             ;# MRF's drain, MRI's gate
    link -$xx $ty(C15.xa) $ty(C2.xa)
    link $xx $ty(C15.xb) $ty(C2.xb)
    link -$xmy $ty(C15.mcdy) $ty(C2.mcdy)
    link $xsc $ty(C9.sc) $ty(C10.sc) $ty(C10b.sc)
    link -$xsc $ty(C10.vbp) $ty(C10b.vbp)
    foreach x {-0.79 0 0.79} {link $x $ty(C8.s) $yQT}   ;# the tail current: QT to the pair
    riser -$xd1 [list $ty(C5.d1a) $ty(C7.d1a) $ty(C7u.d1a)]
    riser $xd1 [list $ty(C5.d1b) $ty(C7.d1b) $ty(C7u.d1b)]
    riser -$xin [list $ty(C6.inp) $ty(C8.inp)]
    riser $xin [list $ty(C6.inn) $ty(C8.inn)]
    riser $xr [list $ty(C0.rd) $ty(C1.rd) $ty(C11.rd)]
    riser -$xcm [list $ty(C1.vcmn) $ty(C2.vcmn) $ty(C10b.vcmn)]
    riser $xcm [list $ty(C1.cd2) $ty(C15.cd2) $ty(C2.cd2) $ty(C10b.cd2)]
    riser -$xvf [list $ty(C2.vr1f) $ty(C10.vr1f)]

    # CRRD (rdz | vss), 22 um square over N2 and N3, bottom-plate contact left: its bottom plate
    # from the ring's top line, its top plate on metal3 from RZRD's rdz end along N2a's centre
    # line, up to metal4 by a via3 2 um right of the plate.
    set yk [expr {$yNT - 2 - 22}]
    mim 22 -11 $yk 1
    rise 0 $yNT [expr {$yNT - 3}] 3
    via 1 $xRZ $yN2a; via 2 $xRZ $yN2a
    rect m3 13.0 [expr {$yN2a - 0.15}] $xRZ [expr {$yN2a + 0.15}]
    via 3 13.0 $yN2a
    rect m4 9.0 [expr {$yN2a - 0.2}] 13.2 [expr {$yN2a + 0.2}]

    # Miller caps CCA (left) and CCB (right), mirrored, bottom-plate contacts inward; bottom
    # plates (metal3) on outp/outn, top plates (metal4) on o1a/o1b.
    set a 42.43                        ;# Cc 3.6 pF a side
    set g [expr {46.9 - $a}]           ;# half the gap: the outer edges stay at +-46.9 um, over
                                       ;# the output risers at +-xout (a 3.6 pF plate at g 2.2 missed them)
    set yc [expr {$yAT + 1.5}]         ;# lower edge of the plates
    set ym [expr {$yc + $a / 2}]
    mim $a [expr {-$g - $a}] $yc
    mim $a $g $yc 1
    foreach k {-1 1} o {a b} out {outp outn} {
        riser [expr {$k * $xout}] [list $ty(C0.$out) $ty(C11.$out) [expr {$yc + 1}]] 3
        riser [expr {$k * $xo1}] [list $ty(C1.o1$o) $ty(C2.o1$o) $ty(C5.o1$o) $ty(C10.o1$o) $ym] 4
        set x1 [expr {$k * ($xo1 + 0.2)}]; set x2 [expr {$k * ($g + $a - 2)}]
        rect m4 [expr {min($x1, $x2)}] [expr {$ym - 0.3}] [expr {max($x1, $x2)}] [expr {$ym + 0.3}]
    }

    # Ports, on metal1 away from vias.
    foreach {net tag x} {inp C8 -14.4 inn C8 14.4 outp C0 -42 outn C0 42 vcmc C1 0
                         rst C3 13.8 rstb C4 48.5 vbp C10 0 vbpc C4 0 vbnc C3 0} {
        pin $net m1 $x $ty($tag.$net)
    }
    pin vdd m1 -39.1 $yAT
    pin vss m1 -29 $yNB
}

# ---- draw each cell of core_cells into build/layout/CELL.gds -----------------------------------
file mkdir build/layout
foreach cell $core_cells {
    array unset term; array unset kits; array unset geo
    load $cell
    draw_$cell
    select top cell
    drc style drc(full); drc check; drc catchup
    puts "core.tcl: $cell drawn, Magic DRC (full) [drc list count total] errors"
    gds write build/layout/$cell.gds
}
quit -noprompt
