# OTA1 SIZES
# finger width and length in um, fingers; schematic W is finger width times fingers.
# Keep the schematic's finger widths: this kit's models move the current with them.
array set ota {
    MPB {8 2 1}    MPN {8 2 1}    MPC {8 2 1}    MNB {4 1 1}    MNC {2 1 1}
    M0 {4 1 13}    M1 {10 1 2}    M2 {10 1 2}    M1C {14 0.7 4} M2C {14 0.7 4}
    M3A {8 2 4}    M4A {8 2 4}    M3B {4 1 2}    M4B {4 1 2}
    M5 {10 0.2 20} M6 {10 0.2 20} M7 {4 1 30}    M8 {4 1 30}
    MCA {4 0.5 2}  MCB {4 0.5 2}  MCT {4.375 1 4} MQD {4 1 2}   MQE {4 1 2}
    MNR {4 1 4}    MR1 {8 1 16}   MPD {8 2 4}
    MKP {1 2 1}    MKA {4 0.5 1}  MKB {4 0.5 1}  MDP {2 1 1}    MDQ {2 1 1}
    SN {1 0.3 1}   SP {1 0.3 1}
}
# input pair: ten two-finger cells a side, interdigitated
set pair_cells 10
set rz {1 4}
set cc 22.5
set cmfb_cap 8.1

# DRAWING
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

proc pin {name layer x y} {
    if {$layer eq "metal3"} {mark $x $y}
    box values [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    label $name c $layer
    port make
}

# via n joins metal n and n+1; metal pads first, so that the contact survives
proc cut {n x y {w 0.2}} {
    set m [expr {$n + 1}]
    set e [expr {$w/2 + 0.06}]
    rect metal$n [expr {$x-$e}] [expr {$y-$e}] [expr {$x+$e}] [expr {$y+$e}]
    rect metal$m [expr {$x-$e}] [expr {$y-$e}] [expr {$x+$e}] [expr {$y+$e}]
    set e [expr {$w/2}]
    rect via$n [expr {$x-$e}] [expr {$y-$e}] [expr {$x+$e}] [expr {$y+$e}]
}

# via stack from metal lo to metal hi
proc stack {x y lo hi} {
    set size {1 0.3 2 0.3 3 0.4 4 0.4 5 0.8 6 2.0}
    for {set n $lo} {$n < $hi} {incr n} {
        cut $n $x $y [dict get $size $n]
    }
    if {$hi == 7} {rect metal7 [expr {$x-1.2}] [expr {$y-1.2}] [expr {$x+1.2}] [expr {$y+1.2}]}
}

proc dev {name gen x y args} {
    set cell [magic::gencell_makecell sg13g2::$gen {*}$args]
    box values 0 0 0 0
    getcell $cell child 0 0 parent $x $y
    identify $name
}

# Metal3 track: T(name) is its height for the row being drawn, S(net) collects its
# pieces. A piece is drawn at the end, only between the first and last via on it.
proc track {name net y x1 x2} {
    global T S
    set T($name) $y
    lappend S($net) [list $y $x1 $x2]
}

proc mark {x y} {
    lappend ::M([format %.3f $y]) $x
}

proc draw_tracks {} {
    global S M
    foreach net [array names S] {
        foreach piece $S($net) {
            lassign $piece y x1 x2
            set xs {}
            foreach x $M([format %.3f $y]) {
                if {$x >= $x1 && $x <= $x2} {lappend xs $x}
            }
            if {$xs eq {}} continue
            set xs [lsort -real $xs]
            set a [expr {max($x1, [lindex $xs 0] - 0.4)}]
            set b [expr {min($x2, [lindex $xs end] + 0.4)}]
            rect metal3 $a [expr {$y-0.25}] $b [expr {$y+0.25}]
            if {![info exists named($net)]} {
                set named($net) 1
                box values [expr {$a+0.2}] $y [expr {$a+0.2}] $y
                label $net c metal3
            }
        }
    }
}

proc strap {x y0 y1} {
    rect metal2 [expr {$x-0.1}] $y0 [expr {$x+0.1}] $y1
    cut 2 $x $y1
    mark $x $y1
}

# MOS with gate contacts below; stripes alternate between the two nets, each
# strapped up on Metal2 to its track, the gate strapped down to its track.
# The generator's Metal2 gate bar for long fingers crowds the stripes, so gates
# leave through Metal1.
proc mos {name type x y w l nf gate nets} {
    global T
    set p [expr {$l + 0.38}]
    set xg [expr {$x + (0.5 - $nf/2.0)*$p}]
    dev $name sg13_lv_${type}mos $x $y w $w l $l nf $nf topc 0 botc 1 conn_gates 1 viagate 0
    set yc [expr {$y - $w/2.0 - 0.125}]
    set yv [expr {$yc - 0.5}]
    rect metal1 [expr {$xg-0.15}] [expr {$yv-0.2}] [expr {$xg+0.15}] $yc
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {$x + ($i - $nf/2.0)*$p}]
        strap $xs $y $T([lindex $nets [expr {$i % 2}]])
    }
    cut 1 $xg $yv
    strap $xg $yv $T(g:$gate)
}

# Metal4 riser on a net: spans its track pieces that cross x above the floor,
# and the extra heights given, with a via on each piece
proc riser {net x {extra {}} {floor -1}} {
    global S
    set ys $extra
    foreach piece $S($net) {
        lassign $piece y x1 x2
        if {$x > $x1 + 0.3 && $x < $x2 - 0.3 && $y > $floor} {
            lappend ys $y
            cut 3 $x $y 0.3
            mark $x $y
        }
    }
    set ys [lsort -real $ys]
    rect metal4 [expr {$x-0.5}] [expr {[lindex $ys 0]-0.4}] [expr {$x+0.5}] [expr {[lindex $ys end]+0.4}]
}

proc tap {type x1 x2 y} {
    rect ${type}sd $x1 [expr {$y-0.4}] $x2 [expr {$y+0.4}]
    rect metal1 $x1 [expr {$y-0.25}] $x2 [expr {$y+0.25}]
    rect ${type}sc [expr {$x1+0.2}] [expr {$y-0.2}] [expr {$x2-0.2}] [expr {$y+0.2}]
}

# SETUP
cellname rename (UNNAMED) wavstep_int1
load wavstep_int1

# PLAN
# rows from the bottom: NMOS gates, NMOS, NMOS drains, PMOS gates, PMOS, PMOS drains
set gates_n {PHI2_B PDN NDN PHI1 PHI2 TOPCM TOPSUM RESET2}
set gates_p {PHI2 PUPB NUPB PHI1_B PHI2_B TOPCM_B TOPSUM_B RESET2_B}
set drains {VREF VCM BP BN BOTP BOTN IN TOPS TOPD SUM OUT}
set y_gates_n 0.5
set y_tap_n 8.9
set y_n 13.0
set y_drains_n 16.5
set y_gates_p 28.5
set y_tap_p 37.5
set y_p 41.5
set y_drains_p 45.5
# cap array: 9 columns by 10 rows with dummies outside, unit pitch 26 by 23 um
set px 26.0
set py 23.0
set xa 100.0
set ya 66.0
set mid 204.0
set left 2.0
set right [expr {2*$mid - $left}]
# columns of the DAC units, thermometer order from the centre outwards
set unit_of_column {6 4 2 1 3 5 7}
# bottom plate tracks in each column channel, OUTP and OUTN at its two edges
set channel {OUTP BOTP BP BN BOTN OUTN}
proc column_x {k} { expr {$::xa + ($k + 1)*$::px} }
proc channel_x {k j} { expr {[column_x $k] + 9.48 + 1.6*$j} }
proc mirror {x} { expr {2*$::mid - $x} }

# SWITCH ROWS
# one row of tracks; side pieces carry the P net on the left and the N net on the right
proc tracks {row names y0 sides {key ""}} {
    global left right
    upvar #0 $row R
    set y $y0
    foreach name $names {
        set R($key$name) $y
        if {[dict exists $sides $name]} {
            lassign [dict get $sides $name] pnet nnet xend
            track $name $pnet $y 20 $xend
            track $name $nnet $y [mirror $xend] [mirror 20]
        } elseif {$name ni {BP BN PUPB NUPB PDN NDN}} {
            track $name $name $y $left $right
        }
        set y [expr {$y + 1.0}]
    }
}

set sides {IN {INP INN 112} TOPS {TSP TSN 112} TOPD {TDP TDN 112} SUM {SUMP SUMN 112} OUT {OUTP OUTN 136.5}}
tracks row_n $gates_n $y_gates_n {} g:
tracks row_n [lreplace $drains 0 0 VREFN] $y_drains_n $sides
tracks row_p $gates_p $y_gates_p {} g:
tracks row_p [lreplace $drains 0 0 VREFP] $y_drains_p $sides
set row_n(VREF) $row_n(VREFN)
set row_p(VREF) $row_p(VREFP)
proc use {row} { array set ::T [array get ::$row] }

# sampler, top plate, reset and clear switches: P side on the left, mirrored for N
set sampler(n) {
    MIN  {5 0.3 4 PHI1   {IN BOT}}
    MBN  {5 0.3 4 PHI2   {VCM BOT}}
    MTNS {5 0.3 4 TOPCM  {VCM TOPS}}
    MSNS {5 0.3 4 TOPSUM {SUM TOPS}}
    MTND {5 0.3 4 TOPCM  {VCM TOPD}}
    MSND {5 0.3 4 TOPSUM {SUM TOPD}}
    MRN  {5 0.3 4 RESET2 {SUM OUT}}
    MCN  {4 0.3 1 RESET2 {SUM VCM}}
}
set sampler(p) {
    MIP  {5 0.3 8 PHI1_B   {IN BOT}}
    MBP  {5 0.3 8 PHI2_B   {VCM BOT}}
    MTPS {5 0.3 8 TOPCM_B  {VCM TOPS}}
    MSPS {5 0.3 8 TOPSUM_B {SUM TOPS}}
    MTPD {5 0.3 8 TOPCM_B  {VCM TOPD}}
    MSPD {5 0.3 8 TOPSUM_B {SUM TOPD}}
    MRP  {5 0.3 8 RESET2_B {SUM OUT}}
    MCP  {4 0.3 2 RESET2_B {SUM VCM}}
}
foreach side {P N} {
    foreach {type y} [list n $y_n p $y_p] {
        use row_$type
        set T(BOT) $T(BOT$side)
        set x 28.0
        foreach {name size} $sampler($type) {
            lassign $size w l nf gate nets
            if {$side eq "N"} {set xx [mirror $x]} else {set xx $x}
            mos X${name}$side $type $xx $y $w $l $nf $gate $nets
            set x [expr {$x + 8.0}]
        }
    }
}

# DAC unit switches under their column
foreach k {0 1 2 3 4 5 6} {
    set u [lindex $unit_of_column $k]
    set xc [column_x $k]
    foreach {type y} [list n $y_n p $y_p] {
        use row_$type
        foreach name {BP BN} net [list BP$u BN$u] {
            track $name $net $T($name) [expr {$xc-7}] [expr {$xc+18.2}]
        }
        if {$type eq "p"} {set sel {PUPB NUPB}} else {set sel {PDN NDN}}
        foreach name $sel {
            track $name $name$u $T(g:$name) [expr {$xc-7}] [expr {$xc+7}]
            pin $name$u metal3 [expr {$xc-6}] $T(g:$name)
        }
        if {$type eq "p"} {
            mos XMRP$u p [expr {$xc-5.4}] $y 4 0.13 1 PUPB {VREF BP}
            mos XMCPP$u p [expr {$xc-1.8}] $y 4 0.3 1 PHI2 {VCM BP}
            mos XMRN$u p [expr {$xc+1.8}] $y 4 0.13 1 NUPB {VREF BN}
            mos XMCPN$u p [expr {$xc+5.4}] $y 4 0.3 1 PHI2 {VCM BN}
        } else {
            mos XMFP$u n [expr {$xc-5.4}] $y 2 0.13 1 PDN {VREF BP}
            mos XMCNP$u n [expr {$xc-1.8}] $y 2 0.3 1 PHI2_B {VCM BP}
            mos XMFN$u n [expr {$xc+1.8}] $y 2 0.13 1 NDN {VREF BN}
            mos XMCNN$u n [expr {$xc+5.4}] $y 2 0.3 1 PHI2_B {VCM BN}
        }
    }
}

# wells and ties
tap p $left $right $y_tap_n
rect nwell $left [expr {$y_tap_p-0.8}] $right [expr {$y_p+3.4}]
tap n [expr {$left+0.4}] [expr {$right-0.4}] $y_tap_p

# CAPACITOR ARRAY
# rows from the bottom: Ci Ci Cs D D Cs Ci Ci, P and N alternate along a row and swap
# from column to column, so that each group of a side has its centroid on the centre column
set unit [magic::gencell_makecell sg13g2::cap_cmim w 13.76 l 13.76]
set kinds {SUM SUM TS TD TD TS SUM SUM}
set spine_x {SUM 80.0 TS 85.0 TD 90.0}
proc unit_xy {c r} { list [expr {$::xa + $c*$::px}] [expr {$::ya + $r*$::py}] }
proc place_unit {name c r} {
    lassign [unit_xy $c $r] x y
    box values 0 0 0 0
    getcell $::unit child 0 0 parent $x $y
    identify $name
}
foreach rr {0 1 2 3 4 5 6 7} {
    set kind [lindex $kinds $rr]
    set r [expr {$rr + 1}]
    foreach k {0 1 2 3 4 5 6} {
        set u [lindex $unit_of_column $k]
        set side [expr {(($k % 2) == 0) == ($rr in {1 4 5 6}) ? "P" : "N"}]
        lassign [unit_xy [expr {$k + 1}] $r] x y
        place_unit XC${kind}${side}_${k}_$rr [expr {$k + 1}] $r
        # top plate stub to the row track, P above, N below
        if {$side eq "P"} {
            rect metal6 [expr {$x-1.5}] [expr {$y+6}] [expr {$x+1.5}] [expr {$y+10.48}]
        } else {
            rect metal6 [expr {$x-1.5}] [expr {$y-6}] [expr {$x+1.5}] [expr {$y-10.68}]
        }
        # bottom plate stub to its column track
        switch $kind {
            SUM {set bottom OUT$side}
            TS {set bottom BOT$side}
            TD {set bottom B$side$u}
        }
        set j [lsearch $channel [expr {$kind eq "TD" ? "B$side" : $bottom}]]
        set xt [channel_x $k $j]
        rect metal5 [expr {$x+7}] [expr {$y-1}] [expr {$xt+0.5}] [expr {$y+1}]
        cut 4 $xt $y 0.4
        lappend column($k,$j) $y
    }
    # row tracks on TopMetal1 to the spines, P to the left and N to the right
    lassign [unit_xy 0 $r] x0 y
    set xs [dict get $spine_x $kind]
    rect metal6 [expr {$xs-1.1}] [expr {$y+8.48}] [expr {[column_x 6]+1.5}] [expr {$y+10.48}]
    cut 6 $xs [expr {$y+9.48}] 2.0
    lappend spine($kind,P) [expr {$y+9.48}]
    rect metal6 [expr {[column_x 0]-1.5}] [expr {$y-10.68}] [expr {[mirror $xs]+1.1}] [expr {$y-8.68}]
    cut 6 [mirror $xs] [expr {$y-9.68}] 2.0
    lappend spine($kind,N) [expr {$y-9.68}]
}

# DUMMIES
# a ring of units with both plates on VSS, so that LVS drops them
foreach c {0 1 2 3 4 5 6 7 8} {
    foreach r {0 1 2 3 4 5 6 7 8 9} {
        if {$c ni {0 8} && $r ni {0 9}} continue
        lassign [unit_xy $c $r] x y
        place_unit XDUMMY_${c}_$r $c $r
        set d [expr {$c == 8 ? 1 : -1}]
        rect metal5 [expr {$x+$d*7}] [expr {$y-1.5}] [expr {$x+$d*11}] [expr {$y+1.5}]
        rect metal6 [expr {$x+$d*6}] [expr {$y-1.2}] [expr {$x+$d*11}] [expr {$y+1.2}]
        rect via5 [expr {$x+$d*9.8}] [expr {$y-0.4}] [expr {$x+$d*9}] [expr {$y+0.4}]
    }
}
lassign [unit_xy 0 0] x0 y0
lassign [unit_xy 8 9] x1 y1
foreach y [list $y0 $y1] { rect metal5 $x0 [expr {$y-1}] $x1 [expr {$y+1}] }
foreach x [list $x0 $x1] { rect metal5 [expr {$x-1}] $y0 [expr {$x+1}] $y1 }

# OTA1
# rows above the array as in the switch rows; device bottoms aligned, a cursor sets x.
# The two halves of a differential net never share an edge of a track or riser.
# The CMFB sense nets run as one mirrored group, OUTP RAP RBP VC RBN RAN OUTN, in every row and
# among the risers. VC and the refresh plates must see both outputs alike, or the CMFB reads x1
# as common mode. VBN, VBP and VC are slow, high-impedance nodes and get only quiet neighbours.
# O1P and O1N get alike neighbours. SHIELD is a VSS track.
set y_ota 290.5
set ota_gates_n {SUMP VCASC SUMN VSS VBN K VC VCM PHI1 PHI2 SHIELD ZP OUTP SHIELD ZN OUTN}
set ota_drains_n {XP TAIL XN SHIELD O1P VCASC O1N SHIELD VQB VQ CT SHIELD OUTP RAP RBP VC RBN RAN OUTN SHIELD VCM RT VBP K VBN VSS}
set ota_gates_p {PHI1_B PHI2_B SHIELD VQ VQB IBIAS VBP SHIELD O1P SHIELD O1N}
set ota_drains_p {IBIAS VBN VDDA VBP K VQ VQB SHIELD O1P VCASC O1N SHIELD VCM SHIELD OUTP RAP RBP VC RBN RAN OUTN}
set shields {}
proc ota_tracks {row names y {key ""}} {
    global left right shields
    upvar #0 $row R
    foreach name $names {
        if {$name eq "SHIELD"} {
            lappend ::S(VSS) [list $y $left $right]
            lappend shields [list $row $y]
        } else {
            set R($key$name) $y
            track $name $name $y $left $right
        }
        set y [expr {$y + 1.0}]
    }
    return $y
}
set y [ota_tracks ota_n $ota_gates_n $y_ota g:]
set y_tap_on [expr {$y + 1.3}]
set y_bot_on [expr {$y + 3.0}]
set y [ota_tracks ota_n $ota_drains_n [expr {$y_bot_on + 16.0}]]
set y [ota_tracks ota_p $ota_gates_p [expr {$y + 1.0}] g:]
set y_tap_op [expr {$y + 1.5}]
set y_bot_op [expr {$y + 3.5}]
set y [ota_tracks ota_p $ota_drains_p [expr {$y_bot_op + 12.0}]]
set y_caps [expr {$y + 17.0}]
tap p $left $right $y_tap_on
rect nwell $left [expr {$y_tap_op-0.8}] $right [expr {$y_bot_op+10.6}]
tap n [expr {$left+0.4}] [expr {$right-0.4}] $y_tap_op

proc ota_mos {name type gate nets} {
    global ota cursor y_bot_on y_bot_op
    lassign $ota($name) w l nf
    set width [expr {$nf*($l + 0.38) + 0.6}]
    set x [expr {$cursor + $width/2}]
    set y [expr {($type eq "n" ? $y_bot_on : $y_bot_op) + $w/2.0}]
    mos X$name $type $x $y $w $l $nf $gate $nets
    set cursor [expr {$cursor + $width + 1.2}]
}

use ota_n
# load replica and low-output detector in the bias corner, far from the summing nodes
set cursor 29.0
ota_mos MNR n VBN {RT VSS}
ota_mos MR1 n VCM {VBP RT}
ota_mos MKA n OUTP {K VSS}
ota_mos MDP n K {XP VSS}
ota_mos MDQ n K {XN VSS}
ota_mos MKB n OUTN {K VSS}
# left of the pair, so that the pair sits on the centre line
set cursor 74.7
ota_mos M7 n VBN {OUTP VSS}
ota_mos M0 n VBN {TAIL VSS}
ota_mos MNB n VBN {VBN VSS}
ota_mos MNC n VCASC {VCASC TAIL}
ota_mos M1C n VCASC {O1P XP}
# input pair: M1 M2 M2 M1 repeated, one dummy at each end
set ota(MDL) $ota(M1)
set ota(MDR) $ota(M1)
ota_mos MDL n VSS {VSS VSS}
for {set i 0} {$i < 2*$pair_cells} {incr i} {
    set side [expr {($i % 4) in {0 3} ? 1 : 2}]
    set ota(M${side}_$i) $ota(M1)
    if {$side == 1} {
        ota_mos M1_$i n SUMN {XP TAIL}
    } else {
        ota_mos M2_$i n SUMP {XN TAIL}
    }
}
ota_mos MDR n VSS {VSS VSS}
ota_mos M2C n VCASC {O1N XN}
ota_mos M8 n VBN {OUTN VSS}
ota_mos MCA n VC {VQ CT}
ota_mos MCB n VCM {VQB CT}
ota_mos MCT n VBN {CT VSS}
# nulling resistors, R1 up to O1, R2 down to Z
foreach name {RZP RZN} o {O1P O1N} z {ZP ZN} {
    set x [expr {$cursor + 2.0}]
    set y [expr {$y_bot_on + 3.6}]
    dev X$name rppd $x $y w [lindex $rz 0] l [lindex $rz 1] bar 0
    strap $x [expr {$y+2.28}] $T($o)
    strap $x [expr {$y-2.28}] $T(g:$z)
    set cursor [expr {$cursor + 4.5}]
}
# CMFB switches mirrored, so that neighbouring stripes pair alike nets on both sides
foreach {name gate a b} {S2AN PHI2 OUTP RAP S1AN PHI1 RAP VCM S1BN PHI1 VCM RBP S2BN PHI2 RBP VC
                        S2DN PHI2 VC RBN S1DN PHI1 RBN VCM S1CN PHI1 VCM RAN S2CN PHI2 RAN OUTN} {
    set ota($name) $ota(SN)
    ota_mos $name n $gate [list $a $b]
}

set end(ota_n) $cursor

use ota_p
set cursor 54.0
ota_mos MPD p VBP {VBP VDDA}
ota_mos MKP p IBIAS {K VDDA}
set cursor 70.0
ota_mos MPB p IBIAS {IBIAS VDDA}
ota_mos MPN p IBIAS {VBN VDDA}
ota_mos MPC p IBIAS {VCASC VDDA}
ota_mos M3A p VBP {O1P VDDA}
ota_mos M4A p VBP {O1N VDDA}
ota_mos M3B p VQ {O1P VDDA}
ota_mos M4B p VQ {O1N VDDA}
ota_mos M5 p O1P {OUTP VDDA}
ota_mos M6 p O1N {OUTN VDDA}
ota_mos MQD p VQ {VQ VDDA}
ota_mos MQE p VQB {VQB VDDA}
foreach {name gate a b} {S2AP PHI2_B OUTP RAP S1AP PHI1_B RAP VCM S1BP PHI1_B VCM RBP S2BP PHI2_B RBP VC
                        S2DP PHI2_B VC RBN S1DP PHI1_B RBN VCM S1CP PHI1_B VCM RAN S2CP PHI2_B RAN OUTN} {
    set ota($name) $ota(SP)
    ota_mos $name p $gate [list $a $b]
}

set end(ota_p) $cursor
# shields run from the VSS riser to the last device of their row
foreach shield $shields {
    lassign $shield row y
    mark $end($row) $y
}

# compensation and CMFB capacitors: top plate through TopVia1 to a Metal5 island, both plates down on Metal4
# bottom and top plate risers given against the centre
# The array's OUTP and OUTN column risers reach these rows (x = 135.48 + 26 k and 143.48 + 26 k).
# The CMFB capacitors are mirrored about x = 178.48, between such a pair, with their risers at
# least 1 um from them.
foreach {name size x bottom_dx top_dx top bottom} [list CCP $cc 95 -5 5 ZP OUTP CCN $cc 122 -5 5 ZN OUTN \
        CRN $cmfb_cap 163.48 2 0 RAN RBN CSN $cmfb_cap 173.48 2 -2 OUTN VC \
        CSP $cmfb_cap 183.48 -2 2 OUTP VC CRP $cmfb_cap 193.48 -2 0 RAP RBP] {
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $size l $size]
    box values 0 0 0 0
    getcell $cell child 0 0 parent $x $y_caps
    identify X$name
    set xb [expr {$x + $bottom_dx}]
    set xt [expr {$x + $top_dx}]
    set edge [expr {$y_caps - $size/2.0 - 0.6}]
    rect metal5 [expr {$xb-0.6}] [expr {$edge-2.2}] [expr {$xb+0.6}] $edge
    cut 4 $xb [expr {$edge-1.6}] 0.4
    riser $bottom $xb [expr {$edge-1.6}] $y_ota
    rect metal6 [expr {$xt-0.9}] [expr {$edge+1.2}] [expr {$xt+0.9}] [expr {$edge-2.6}]
    rect metal5 [expr {$xt-0.6}] [expr {$edge-1.0}] [expr {$xt+0.6}] [expr {$edge-2.6}]
    rect via5 [expr {$xt-0.4}] [expr {$edge-1.2}] [expr {$xt+0.4}] [expr {$edge-2.0}]
    cut 4 $xt [expr {$edge-1.6}] 0.4
    riser $top $xt [expr {$edge-1.6}] $y_ota
}

# shared nets of the two OTA rows
set x 24.0
foreach net {VSS O1P VCASC O1N VSS VQB VQ VBP IBIAS VBN K OUTP RAP RBP VC RBN RAN OUTN} {
    riser $net $x {} $y_ota
    set x [expr {$x + 2.0}]
}
foreach net {IBIAS OUTP OUTN} { pin $net metal3 64 [lindex $S($net) end 0] }

# BOTTOM PLATE COLUMNS
foreach k {0 1 2 3 4 5 6} {
    set u [lindex $unit_of_column $k]
    foreach j {0 1 2 3 4 5} {
        set net [lindex $channel $j]
        if {$net in {BP BN}} {set net $net$u}
        riser $net [channel_x $k $j] $column($k,$j)
    }
}

# TOP PLATE SPINES
# TopMetal2, down to the switch rows through via stacks
foreach kind {SUM TS TD} {
    foreach side {P N} {
        set xs [dict get $spine_x $kind]
        if {$side eq "N"} {set xs [mirror $xs]}
        set ys $spine($kind,$side)
        foreach piece $S($kind$side) {
            set y [lindex $piece 0]
            if {$y > $y_ota - 1} continue
            stack $xs $y 3 7
            mark $xs $y
            lappend ys $y
        }
        # summing nodes over to the input pair, on TopMetal2 below the OTA
        if {$kind eq "SUM"} {
            set xp [expr {$side eq "P" ? $mid - 4 : $mid + 4}]
            set yb [expr {$y_ota - 5}]
            set yt $ota_n(g:SUM$side)
            lappend ys $yb
            rect metal7 $xs [expr {$yb-1.5}] $xp [expr {$yb+1.5}]
            rect metal7 [expr {$xp-1.5}] [expr {$yb-1.5}] [expr {$xp+1.5}] $yt
            stack $xp $yt 3 7
            mark $xp $yt
        }
        set ys [lsort -real $ys]
        rect metal7 [expr {$xs-1.5}] [expr {[lindex $ys 0]-1.2}] [expr {$xs+1.5}] [expr {[lindex $ys end]+1.2}]
    }
}

# SUPPLIES AND SHARED NETS
foreach y [list $y_tap_n $y_tap_on] { stack 4 $y 1 4 }
foreach y [list $y_tap_p $y_tap_op] { stack 6 $y 1 4 }
cut 4 4 $y0 0.4
rect metal5 3.6 [expr {$y0-1}] $x0 [expr {$y0+1}]
riser VSS 4 [list $y_tap_n $y0 $y_tap_on]
riser VDDA 6 [list $y_tap_p $y_tap_op]
pin VSS metal4 4 [expr {$y_tap_n+2}]
pin VDDA metal4 6 [expr {$y_tap_p+2}]
riser VCM 8
riser PHI2 10
riser PHI2_B 12
riser PHI1 16
riser PHI1_B 18
riser INP 22
riser INN [mirror 22]
foreach net {VCM PHI2 PHI2_B PHI1 PHI1_B TOPCM TOPCM_B TOPSUM TOPSUM_B RESET2 RESET2_B VREFP VREFN} {
    pin $net metal3 14 [lindex $S($net) 0 0]
}
pin INP metal3 24 [lindex $S(INP) 0 0]
pin INN metal3 [mirror 24] [lindex $S(INN) 0 0]

draw_tracks

# OUTPUT
file mkdir build/layout
gds write build/layout/wavstep_int1.gds
quit -noprompt
