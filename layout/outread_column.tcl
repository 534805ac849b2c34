drc off
snap internal
set rows 16

# work in a scratch folder, so that no stale .mag is read back in place of a new cell
set gds_out [file normalize build/gds/outread_column.gds]
file mkdir build/gds build/magic
cd build/magic
file delete {*}[glob -nocomplain *.mag]

proc snap {value} { expr {round($value * 200.0) / 200.0} }

proc rect {layer x0 y0 x1 y1} {
    box [snap [expr {min($x0, $x1)}]] [snap [expr {min($y0, $y1)}]] \
        [snap [expr {max($x0, $x1)}]] [snap [expr {max($y0, $y1)}]]
    paint $layer
}

proc square {layer x y width {height ""}} {
    if {$height eq ""} { set height $width }
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc via1 {x y} { square via1 $x $y 0.2 }
proc via2 {x y} { square via2 $x $y 0.2 }

# contact with a metal1 pad big enough for a via1 on top (M1.d)
proc landing {type x y} {
    square m1 $x $y 0.29 0.32
    square $type $x $y 0.16
}

# poly contact: a 0.3 um poly pad and the cut, with a landing where a via goes on top
proc gate_tap {x y {landed 1}} {
    square poly $x $y 0.3
    if {$landed} {
        landing pc $x $y
    } else {
        square m1 $x $y 0.16 0.26
        square pc $x $y 0.16
    }
}

# a diffusion strip along x from edge, growing in direction sign (1 up, -1 down)
# items: {contact x}, {joint x} (no contact) and {gate x w l}, alternating, contacts at both ends
proc chain {diff cut edge sign items} {
    set count [llength $items]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $items $index] kind x w l
        if {$kind ne "gate"} { continue }
        set left [lindex $items $index-1 1]
        set right [lindex $items $index+1 1]
        if {$index == 1} { set left [expr {$left - 0.15}] }
        if {$index == $count - 2} { set right [expr {$right + 0.15}] }
        set left [expr {min($left, $x - $l / 2.0 - 0.23)}]
        set right [expr {max($right, $x + $l / 2.0 + 0.23)}]
        rect $diff $left $edge $right [expr {$edge + $sign * $w}]
        rect poly [expr {$x - $l / 2.0}] [expr {$edge - $sign * 0.18}] \
            [expr {$x + $l / 2.0}] [expr {$edge + $sign * ($w + 0.18)}]
    }
    for {set index 0} {$index < $count} {incr index 2} {
        lassign [lindex $items $index] kind x
        if {$kind eq "joint"} { continue }
        set widths {}
        foreach side {-1 1} {
            set neighbour [lindex $items [expr {$index + $side}]]
            if {$neighbour ne ""} { lappend widths [lindex $neighbour 2] }
        }
        set height [expr {max(0.3, [tcl::mathfunc::min {*}$widths])}]
        rect $diff [expr {$x - 0.15}] $edge [expr {$x + 0.15}] [expr {$edge + $sign * 0.3}]
        set cuts [expr {int(($height - 0.3) / 0.34 + 1e-6) + 1}]
        for {set number 0} {$number < $cuts} {incr number} {
            set y [expr {$edge + $sign * (0.15 + 0.34 * $number)}]
            square $cut $x $y 0.16
            square m1 $x $y 0.16 0.26
        }
        if {$cuts > 1} {
            rect m1 [expr {$x - 0.08}] [expr {$edge + $sign * 0.07}] \
                [expr {$x + 0.08}] [expr {$edge + $sign * (0.23 + 0.34 * ($cuts - 1))}]
        }
    }
}

# well ties on a rail
proc tie {diff cut x y {width 0.45}} {
    square $diff $x $y $width 0.3
    square $cut $x $y 0.16
}

# cell: VSS rail on y = 0, VDDA rail on y = height; rows above and below are mirrored about both

set height 2.6
set left -0.26
set right 5.75

# contact columns of the storage chain (n) and the read chain (r), gate columns (c)
set n0 0.0
set c1 0.285
set n1 0.57
set c2 1.04
set n2 1.51
set c3 1.98
set n3 2.45
set c4 2.735
set n4 3.02
set r0 3.73
set c5 4.095
set r1 4.46
set c6 4.80
set r2 5.14
set xwl 5.545

# wordline tracks on metal2, and the two metal1 tracks of the cross-coupled pair
set y_rwl 1.06
set y_wwl 1.47
set y_rwlb 1.88
set y_qb 1.03
set y_q 1.47
set y_ncut 0.55
set y_pcut 2.05

load outread_cell
box 0 0 0 0

rect nwell $left 1.2 $right [expr {$height + 0.4}]

chain ndiff ndc 0.4 1 [list [list contact $n0] [list gate $c1 0.2 0.13] [list contact $n1] \
    [list gate $c2 0.2 0.13] [list contact $n2] [list gate $c3 0.2 0.13] [list contact $n3] \
    [list gate $c4 0.2 0.13] [list contact $n4]]
chain pdiff pdc 2.2 -1 [list [list contact $n1] [list gate $c2 0.15 0.5] [list contact $n2] \
    [list gate $c3 0.15 0.5] [list contact $n3]]
chain ndiff ndc 0.4 1 [list [list contact $r0] [list gate $c5 0.2 0.13] [list contact $r1] \
    [list gate $c6 0.3 0.13] [list contact $r2]]
chain pdiff pdc 2.2 -1 [list [list contact $r0] [list gate $c5 0.6 0.35] [list contact $r1] \
    [list gate $c6 0.45 0.3] [list contact $r2]]

# storage gates run from the n strip to the p strip
foreach x [list $c2 $c3] {
    rect poly [expr {$x - 0.065}] 0.6 [expr {$x + 0.065}] 1.3
    rect poly [expr {$x - 0.25}] 1.15 [expr {$x + 0.25}] 2.05
}
rect poly [expr {$c5 - 0.065}] 0.75 [expr {$c5 + 0.065}] 1.3
rect poly [expr {$c5 - 0.175}] 1.15 [expr {$c5 + 0.175}] 1.65

# cross-coupling: QB to both inverter gates of QB, Q to the other
gate_tap $c2 $y_qb 0
gate_tap [expr {$c5 - 0.03}] $y_qb 0
gate_tap $c3 $y_q 0
rect m1 $c2 [expr {$y_qb - 0.08}] [expr {$c5 - 0.03}] [expr {$y_qb + 0.08}]
rect m1 $n1 [expr {$y_q - 0.08}] $c3 [expr {$y_q + 0.08}]
foreach x [list $n1 $n3 $r1 $r2] {
    rect m1 [expr {$x - 0.08}] [expr {$y_ncut - 0.08}] [expr {$x + 0.08}] [expr {$y_pcut + 0.08}]
}

# write wordline taps beside the Q and QB straps
set x_wwl1 [expr {$c1 - 0.12}]
set x_wwl2 [expr {$c4 + 0.12}]
rect poly [expr {$c1 - 0.065}] 0.6 [expr {$c1 + 0.065}] $y_wwl
rect poly [expr {$c4 - 0.065}] 0.6 [expr {$c4 + 0.065}] $y_wwl
foreach x [list $x_wwl1 $x_wwl2] {
    gate_tap $x $y_wwl
    via1 $x $y_wwl
}

# read wordline taps right of RBL: RWL leaves the n gate upwards, RWLB the p gate downwards
rect poly [expr {$c6 - 0.065}] 0.75 [expr {$c6 + 0.065}] 1.125
rect poly [expr {$c6 - 0.065}] 0.995 $xwl 1.125
rect poly [expr {$c6 - 0.15}] 1.53 [expr {$c6 + 0.15}] 1.75
rect poly [expr {$c6 - 0.15}] 1.53 $xwl 1.66
rect poly [expr {$xwl - 0.15}] 1.53 [expr {$xwl + 0.15}] $y_rwlb
gate_tap $xwl $y_rwl
gate_tap $xwl $y_rwlb
via1 $xwl $y_rwl
via1 $xwl $y_rwlb

# supplies: metal1 rails shared with the mirrored neighbours, ties under them
rect m1 $left -0.15 $right 0.15
rect m1 $left [expr {$height - 0.15}] $right [expr {$height + 0.15}]
foreach x [list $n2 $r0] {
    rect m1 [expr {$x - 0.08}] 0 [expr {$x + 0.08}] $y_ncut
    rect m1 [expr {$x - 0.08}] $y_pcut [expr {$x + 0.08}] $height
}
# the ties sit between the chains, away from the gates (pSD.i, pSD.j); the substrate tie is
# 0.65 um wide for the pSD area (pSD.k), since its mirror image falls on the same spot
set x_tie [expr {($c4 + $c5) / 2.0}]
tie psd psc $x_tie 0 0.65
tie nsd nsc $x_tie $height

# bitlines and supply straps on metal3, landed through metal2 pads
# VSS takes the track on the cell edge and WBL moves in to x = 1.51, so that the track beside
# RBL across the edge is the next column's VSS and not its WBL, which coupled 3.2 fF into a
# held RBL.
set x_vss $n0
set x_wbl $n2
foreach x [list $n4 $r2] {
    landing m1 $x $y_ncut
    via1 $x $y_ncut
    rect m2 [expr {$x - 0.145}] 0.25 [expr {$x + 0.145}] 0.75
    via2 $x $y_ncut
}
# WBL's via1 sits right of its contact, on metal1 stretched to 0.18 um from Q, to keep its
# metal2 farther from the previous column's RBL pad
set x_wbl_via [expr {$n0 + 0.2}]
landing m1 $n0 $y_ncut
rect m1 $n0 [expr {$y_ncut - 0.16}] [expr {$n1 - 0.26}] [expr {$y_ncut + 0.16}]
via1 $x_wbl_via $y_ncut
rect m2 [expr {$x_wbl_via - 0.15}] [expr {$y_ncut - 0.1}] [expr {$x_wbl + 0.15}] [expr {$y_ncut + 0.1}]
via2 $x_wbl $y_ncut
via1 $x_vss 0
rect m2 [expr {$x_vss - 0.105}] -0.15 [expr {$x_vss + 0.5}] 0.15
via2 $x_vss 0
via1 $r0 $height
square m2 $r0 $height 0.5 0.29
via2 $r0 $height
foreach x [list $x_vss $x_wbl $n4 $r0 $r2] {
    rect m3 [expr {$x - 0.1}] -0.15 [expr {$x + 0.1}] [expr {$height + 0.15}]
}

# a VSS stub on metal1 between RBL's landing and the next column's WBL landing
set x_stub [expr {$r2 + 0.455}]
rect m1 [expr {$x_stub - 0.08}] 0 [expr {$x_stub + 0.08}] [expr {$y_ncut + 0.16}]

# wordlines on metal2 across the whole pitch
foreach y [list $y_rwl $y_wwl $y_rwlb] {
    rect m2 $left [expr {$y - 0.1}] $right [expr {$y + 0.1}]
}

# column: rows alternate in orientation, so each VSS and VDDA rail and its ties serve two rows

load outread_column
box 0 0 0 0
for {set row 0} {$row < $rows} {incr row} {
    if {$row % 2} {
        getcell outread_cell v child 0 0 parent 0 [expr {($row + 1) * $height}]
    } else {
        getcell outread_cell child 0 0 parent 0 [expr {$row * $height}]
    }
}

# receiver row: n devices under the array's bottom VSS rail, p devices above the VDD rail
set y_vdd -3.0
set bottom_n -0.4
set top_p [expr {$y_vdd + 0.4}]
set y_ncut_rx [expr {$bottom_n - 0.15}]
set y_pcut_rx [expr {$top_p + 0.15}]

# contact (k) and gate (g) columns: ENR inverter and receiver, then the holder, whose n stack
# runs down the right edge from HOLD to the bottom VSS rail
set k0 0.26
set g1 0.545
set k1 0.83
set g2 1.115
set k2 1.40
set k3 1.91
set g3 2.63
set x_hp 3.22
set g4 3.375
set k4 3.66
set g5 3.945
set k5 4.23
set g6 4.515
set k6 4.80
set x_mhn 5.215
set x_rxo 4.92
set x_hold 5.33
set x_enrb [expr {$k0 - 0.3}]
set x_enrb_tap [expr {$g6 - 0.115}]
set x_rbl_tap [expr {$k2 + 0.61}]
set x_vss_tap [expr {$g3 + 0.2}]
set y_enrb -1.05
set y_mhn -1.05
set y_enr -1.46
set y_rbl_tap -1.5
set y_rxo -1.9
set y_hold -1.9
set mhnl_top -1.4
set mhnl_length 8.0
set y_vss [expr {$mhnl_top - $mhnl_length - 0.22}]

chain ndiff ndc $bottom_n -1 [list [list contact $k0] [list gate $g1 0.15 0.13] [list contact $k1]]
chain ndiff ndc $bottom_n -1 [list [list contact $k1] [list gate $g2 0.9 0.13] [list contact $k2]]
chain pdiff pdc $top_p 1 [list [list contact $k0] [list gate $g1 0.3 0.13] [list contact $k1] \
    [list gate $g2 0.45 0.13] [list contact $k2]]
chain pdiff pdc $top_p 1 [list [list contact $k3] [list gate $g3 0.15 1.0] [list joint $x_hp] \
    [list gate $g4 0.15 0.13] [list contact $k4] [list gate $g5 0.15 0.13] [list contact $k5]]
chain ndiff ndc $bottom_n -1 [list [list contact $k5] [list gate $g6 0.15 0.13] [list contact $k6]]

# n stack on one strip: HOLD at the top, MHN, HN, then MHNL down to the VSS contact
rect ndiff $k6 [expr {$bottom_n - 0.3}] [expr {$x_mhn + 0.075}] $bottom_n
rect ndiff [expr {$x_mhn - 0.075}] $y_vss [expr {$x_mhn + 0.075}] [expr {$bottom_n - 0.3}]
square ndiff $x_mhn $y_vss 0.3
square ndc $x_mhn $y_vss 0.16
rect poly $x_rxo [expr {$y_mhn - 0.065}] [expr {$x_mhn + 0.255}] [expr {$y_mhn + 0.065}]
rect poly [expr {$x_mhn - 0.255}] [expr {$mhnl_top - $mhnl_length}] [expr {$x_mhn + 0.255}] $mhnl_top

# MHNL gate on the VDD rail, MHPL gate down to the bottom VSS rail
gate_tap $x_rxo $y_vdd 0
rect poly [expr {$x_vss_tap - 0.1}] $y_vss [expr {$x_vss_tap + 0.1}] [expr {$top_p - 0.18}]
gate_tap $x_vss_tap $y_vss 0

# ENR on the inverter and MTP, ENRB on MTN, both across on metal2
rect poly [expr {$g1 - 0.065}] [expr {$top_p - 0.18}] [expr {$g1 + 0.065}] [expr {$bottom_n - 0.33}]
gate_tap [expr {$g1 - 0.115}] $y_enr
via1 [expr {$g1 - 0.115}] $y_enr
rect poly [expr {$g5 - 0.065}] [expr {$top_p + 0.33}] [expr {$g5 + 0.065}] $y_enr
gate_tap $g5 $y_enr
via1 $g5 $y_enr
rect m2 [expr {$g1 - 0.265}] [expr {$y_enr - 0.1}] [expr {$g5 + 0.15}] [expr {$y_enr + 0.1}]
foreach y [list $y_ncut_rx $y_pcut_rx] {
    rect m1 [expr {$x_enrb - 0.08}] [expr {$y - 0.13}] $k0 [expr {$y + 0.13}]
}
rect m1 [expr {$x_enrb - 0.08}] $y_pcut_rx [expr {$x_enrb + 0.08}] $y_ncut_rx
# the ENRB via gets pads of the least enclosure, so that a mirrored column can abut on the left
square m1 $x_enrb $y_enrb 0.22 0.3
square m2 $x_enrb $y_enrb 0.2 0.3
via1 $x_enrb $y_enrb
rect poly [expr {$g6 - 0.065}] [expr {$bottom_n - 0.33}] [expr {$g6 + 0.065}] $y_enrb
gate_tap $x_enrb_tap $y_enrb
via1 $x_enrb_tap $y_enrb
rect m2 $x_enrb [expr {$y_enrb - 0.1}] [expr {$x_enrb_tap + 0.15}] [expr {$y_enrb + 0.1}]

# RXO on metal2 from the receiver's drains to the MHP and MHN gates
rect m1 [expr {$k2 - 0.08}] $y_pcut_rx [expr {$k2 + 0.08}] $y_ncut_rx
landing m1 $k2 $y_rxo
via1 $k2 $y_rxo
rect poly [expr {$g4 - 0.065}] [expr {$top_p + 0.3}] [expr {$g4 + 0.065}] $y_rxo
gate_tap [expr {$g4 - 0.18}] $y_rxo
via1 [expr {$g4 - 0.18}] $y_rxo
gate_tap $x_rxo $y_mhn
via1 $x_rxo $y_mhn
rect m2 [expr {$k2 - 0.15}] [expr {$y_rxo - 0.1}] [expr {$x_rxo + 0.1}] [expr {$y_rxo + 0.1}]
rect m2 [expr {$x_rxo - 0.1}] $y_rxo [expr {$x_rxo + 0.1}] [expr {$y_mhn + 0.15}]

# RBL: the bitline on metal3 down to both holder contacts, the receiver gate on metal1
rect poly [expr {$g2 - 0.065}] [expr {$top_p - 0.18}] [expr {$g2 + 0.065}] [expr {$bottom_n - 1.08}]
rect poly $g2 [expr {$y_rbl_tap - 0.065}] $x_rbl_tap [expr {$y_rbl_tap + 0.065}]
gate_tap $x_rbl_tap $y_rbl_tap 0
rect m1 [expr {$x_rbl_tap - 0.08}] $y_rbl_tap [expr {$x_rbl_tap + 0.08}] [expr {$y_ncut_rx + 0.08}]
rect m1 [expr {$x_rbl_tap - 0.08}] [expr {$y_ncut_rx - 0.08}] $k5 [expr {$y_ncut_rx + 0.08}]
foreach y [list $y_ncut_rx $y_pcut_rx] {
    landing m1 $k5 $y
    via1 $k5 $y
    square m2 $k5 $y 0.5 0.29
    via2 $k5 $y
}
rect m3 [expr {$k5 - 0.1}] [expr {$y_pcut_rx - 0.15}] [expr {$k5 + 0.1}] -0.25
rect m3 [expr {$k5 - 0.1}] -0.45 [expr {$r2 + 0.1}] -0.25
rect m3 [expr {$r2 - 0.1}] -0.45 [expr {$r2 + 0.1}] 0

# HOLD from the n contact down the right edge and back to the p contact
rect m1 [expr {$k6 - 0.08}] [expr {$y_ncut_rx - 0.13}] [expr {$x_hold + 0.08}] [expr {$y_ncut_rx + 0.13}]
rect m1 [expr {$x_hold - 0.08}] [expr {$y_hold - 0.08}] [expr {$x_hold + 0.08}] $y_ncut_rx
rect m1 [expr {$k4 - 0.08}] [expr {$y_hold - 0.08}] [expr {$x_hold + 0.08}] [expr {$y_hold + 0.08}]
rect m1 [expr {$k4 - 0.08}] $y_pcut_rx [expr {$k4 + 0.08}] $y_hold

# receiver supplies
rect m1 [expr {$k1 - 0.08}] $y_ncut_rx [expr {$k1 + 0.08}] 0
foreach x [list $k1 $k3] {
    rect m1 [expr {$x - 0.08}] $y_vdd [expr {$x + 0.08}] $y_pcut_rx
}

# write driver row, mirrored below the VDD rail
set bottom_p [expr {$y_vdd - 0.4}]
set top_n [expr {$y_vdd - 3.0}]
set j0 0.25
set h1 0.505
set j1 0.76
set j3 1.84
set h3 2.095
set j4 2.35
set y_db [expr {$y_vdd - 1.85}]
set y_d [expr {$y_vdd - 2.08}]
set y_bitvia [expr {$y_vdd - 0.89}]

chain pdiff pdc $bottom_p -1 [list [list contact $j0] [list gate $h1 1.2 0.13] [list contact $j1]]
chain pdiff pdc $bottom_p -1 [list [list contact $j3] [list gate $h3 1.2 0.13] [list contact $j4]]
chain ndiff ndc $top_n 1 [list [list contact $j0] [list gate $h1 0.6 0.13] [list contact $j1]]
chain ndiff ndc $top_n 1 [list [list contact $j3] [list gate $h3 0.6 0.13] [list contact $j4]]
foreach x [list $h1 $h3] {
    rect poly [expr {$x - 0.065}] [expr {$top_n + 0.3}] [expr {$x + 0.065}] [expr {$bottom_p - 0.4}]
}

# DB to the WBL inverter, D to the WBLB inverter
gate_tap [expr {$h1 + 0.1}] $y_db 0
rect m1 [expr {$h1 + 0.02}] [expr {$y_db - 0.08}] [expr {$h1 + 0.72}] [expr {$y_db + 0.08}]
gate_tap $j3 $y_d
rect poly $j3 [expr {$y_d - 0.15}] [expr {$h3 + 0.065}] [expr {$y_d + 0.15}]
foreach x [list $j0 $j4] {
    rect m1 [expr {$x - 0.08}] [expr {$top_n + 0.15}] [expr {$x + 0.08}] [expr {$bottom_p - 0.15}]
}

# WBL and WBLB up to the bitlines
foreach {x bitline} [list $j0 $x_wbl $j4 $n4] {
    landing m1 $x $y_bitvia
    via1 $x $y_bitvia
    rect m2 [expr {min($x, $bitline) - 0.145}] [expr {$y_bitvia - 0.25}] \
        [expr {max($x, $bitline) + 0.145}] [expr {$y_bitvia + 0.25}]
    via2 $bitline $y_bitvia
    rect m3 [expr {$bitline - 0.1}] [expr {$y_bitvia - 0.15}] [expr {$bitline + 0.1}] 0
}

# driver supplies, and the bottom VSS rail tied to the strap from the array
foreach x [list $j1 $j3] {
    rect m1 [expr {$x - 0.08}] $y_vss [expr {$x + 0.08}] [expr {$top_n + 0.15}]
    rect m1 [expr {$x - 0.08}] [expr {$bottom_p - 0.15}] [expr {$x + 0.08}] $y_vdd
}
rect m1 $left [expr {$y_vdd - 0.15}] $right [expr {$y_vdd + 0.15}]
rect m1 $left [expr {$y_vss - 0.15}] $right [expr {$y_vss + 0.15}]
via1 $x_vss $y_vss
square m2 $x_vss $y_vss 0.5 0.29
via2 $x_vss $y_vss
rect m3 [expr {$x_vss - 0.1}] [expr {$y_vss - 0.15}] [expr {$x_vss + 0.1}] 0

# periphery well and ties; the well encloses the receiver PMOS by 0.31 um (NW.c), and the n
# stack's strip keeps 0.31 um (NW.d) from the next column's well
rect nwell $left [expr {$bottom_p - 1.55}] [expr {$k5 + 0.46}] [expr {$bottom_n - 1.44}]
tie nsd nsc 3.6 [expr {$y_vdd - 0.8}]
rect m1 3.52 [expr {$y_vdd - 0.93}] 3.68 $y_vdd
tie psd psc 3.5 $y_vss 0.65

# ports, each on a spot of its metal drawn in this cell, since Magic moves a label that has
# no paint of its layer under it in the same cell
proc port {name layer x y} {
    square $layer $x $y [expr {$layer eq "m1" ? 0.16 : 0.2}]
    box [snap $x] [snap $y] [snap $x] [snap $y]
    label $name c $layer
}
proc wordline_ports {} {
    global rows height left y_wwl y_rwl y_rwlb
    for {set row 0} {$row < $rows} {incr row} {
        foreach {name y} [list WWL $y_wwl RWL $y_rwl RWLB $y_rwlb] {
            if {$row % 2} {
                set y [expr {($row + 1) * $height - $y}]
            } else {
                set y [expr {$row * $height + $y}]
            }
            port $name$row m2 [expr {$left + 0.15}] $y
        }
    }
}
wordline_ports
port VSS m3 $x_vss -0.5
port VDDA m3 $r0 [expr {$height / 2.0}]
port VDD m1 [expr {$left + 0.2}] $y_vdd
port ENR m2 [expr {$k1 + 0.1}] $y_enr
port RXO m1 $k2 [expr {$y_enrb - 0.2}]
port D m1 $j3 [expr {$y_d - 0.11}]
port DB m1 [expr {$h1 + 0.1}] $y_db

select top cell
puts "outread_column: [box values] um"
gds write $gds_out

# three columns abutted at the pitch, for the coupling between neighbours
set pitch [expr {$right - $left}]
load outread_three_columns
box 0 0 0 0
for {set column 0} {$column < 3} {incr column} {
    getcell outread_column child 0 0 parent [expr {$column * $pitch}] 0
}
wordline_ports
port VSS m3 $x_vss -0.5
port VDDA m3 $r0 [expr {$height / 2.0}]
port VDD m1 [expr {$left + 0.2}] $y_vdd
for {set column 0} {$column < 3} {incr column} {
    set x [expr {$column * $pitch}]
    port ENR$column m2 [expr {$x + $k1 + 0.1}] $y_enr
    port RXO$column m1 [expr {$x + $k2}] [expr {$y_enrb - 0.2}]
    port D$column m1 [expr {$x + $j3}] [expr {$y_d - 0.11}]
    port DB$column m1 [expr {$x + $h1 + 0.1}] $y_db
}

select top cell
puts "outread_three_columns: [box values] um"
gds write [file join [file dirname $gds_out] outread_three_columns.gds]
quit -noprompt
