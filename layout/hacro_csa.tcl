# hacro_csa from the kit's generators, wired by hand (make layout runs it in build/layout)

drc off
random seed 1
load hacro_csa

# geometry

proc snap {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    box [snap [expr {min($x0, $x1)}]]um [snap [expr {min($y0, $y1)}]]um [snap [expr {max($x0, $x1)}]]um [snap [expr {max($y0, $y1)}]]um
    paint $layer
}

proc cut {layer x y {wx 0.2} {wy 0.2}} {
    rect $layer [expr {$x - $wx / 2}] [expr {$y - $wy / 2}] [expr {$x + $wx / 2}] [expr {$y + $wy / 2}]
}

# vias with their pads
# A pad of only the cut's size breaks V1.c and the end-cap rules, so each via gets its own.
proc via1 {x y {along x} {length 0.3}} {
    if {$along eq "x"} { cut metal1 $x $y $length 0.21 } else { cut metal1 $x $y 0.21 $length }
    cut metal2 $x $y 0.2 0.3
    cut via1 $x $y
}

# a cut between two metals, each with its pad (widths along x and y)
proc stack {via lower lower_pad upper upper_pad x y} {
    cut $lower $x $y {*}$lower_pad
    cut $upper $x $y {*}$upper_pad
    cut $via $x $y
}

proc via2 {x y} { stack via2 metal2 {0.2 0.3} metal3 {0.3 0.3} $x $y }
proc via3 {x y} { stack via3 metal3 {0.3 0.3} metal4 {0.4 0.4} $x $y }
proc via4 {x y} { stack via4 metal4 {0.4 0.4} metal5 {0.4 0.4} $x $y }

proc at {inst label} {
    box 0 0 0 0
    findlabel $inst/$label
    lassign [box values] x y
    return [list [expr {$x + 0.0}] [expr {$y + 0.0}]]
}

proc bbox {inst} {
    select cell $inst
    set values [box values]
    select clear
    return $values
}

proc place {inst x y} {
    select cell $inst
    move to [snap $x]um [snap $y]um
    select clear
}

# devices

# mos NAME n|p X Y W L NF {even odd gate body} ?up|down? ?parameters? ?strip nets?
# Gate contacts go at both ends even where one is used, because a bare gate end breaks pSD.i1
# and pSD.j1 in the kit's maximal deck.
proc mos {name kind x y w l nf nets {face up} {more {}} {strips {}}} {
    lassign $nets even odd gate body
    box 0 0 0 0
    magic::gencell sg13g2::sg13_hv_${kind}mos $name w $w l $l nf $nf m 1 guard 1 \
        conn_gates 1 viagate 0 topc 1 botc 1 {*}$more
    place $name $x $y
    set first [expr {$nf == 1 ? "D" : "D0"}]
    set glabel [expr {[dict exists $more conn_gates] && $nf > 1 ? "G0" : "G"}]
    lassign [at $name $first] x0 ys
    lassign [at $name $glabel] xg yg
    if {$face ne "up"} { set yg [expr {2 * $ys - $yg}] }
    lassign [bbox $name] bx0 by0 bx1 by1
    set inset [expr {$kind eq "n" ? 0.46 : 0.77}]
    set ::dev($name) [dict create kind $kind nf $nf w $w l $l x0 $x0 ys $ys yg $yg pitch [expr {$l + 0.38}] \
        even $even odd $odd gate $gate body $body face $face strips $strips \
        box [list $bx0 $by0 $bx1 $by1] \
        ring [list [expr {$bx0 + $inset}] [expr {$by0 + $inset}] [expr {$bx1 - $inset}] [expr {$by1 - $inset}]]]
    set ::cursor [expr {$bx1 + $::gap}]
    return $bx1
}

proc stripe {name j} { return [expr {[dict get $::dev($name) x0] + $j * [dict get $::dev($name) pitch]}] }
proc finger {name k} { return [expr {[stripe $name $k] + [dict get $::dev($name) pitch] / 2}] }
proc top {name} { return [lindex [dict get $::dev($name) box] 3] }
proc bottom {name} { return [lindex [dict get $::dev($name) box] 1] }
proc right {name} { return [lindex [dict get $::dev($name) box] 2] }
proc left {name} { return [lindex [dict get $::dev($name) box] 0] }

# channels and tracks

# Each row faces a channel of Metal3 tracks on its gate side. Metal2 stubs run from the strips
# and gates into the tracks, and Metal4 trunks join a net's tracks across channels.
proc channel {name y nets} {
    set i 0
    foreach net $nets {
        if {$net ne "-"} { set ::track($name,$net) [expr {$y + 0.6 + 0.7 * $i}] }
        incr i
    }
    set ::channel_top($name) [expr {$y + 0.6 + 0.7 * ($i - 1) + 0.6}]
    return $::channel_top($name)
}

proc reach {name net x} { lappend ::span($name,$net) $x }

# stub CHANNEL NET X Y0 ?Via1 pad length?
proc stub {name net x y0 {first {}}} {
    set yt $::track($name,$net)
    set dir [expr {$yt > $y0 ? 1 : -1}]
    rect metal2 [expr {$x - 0.1}] [expr {$y0 - 0.15 * $dir}] [expr {$x + 0.1}] [expr {$yt + 0.15 * $dir}]
    if {$first ne ""} { via1 $x $y0 x $first }
    via2 $x $yt
    reach $name $net $x
}

# strips, gate and ring into the channel
proc hook {name channel {gatefinger -1}} {
    set d $::dev($name)
    set nf [dict get $d nf]
    set body [dict get $d body]
    lassign [dict get $d ring] rx0 ry0 rx1 ry1
    set ry [expr {[dict get $d face] eq "up" ? $ry1 : $ry0}]
    set tied 0
    for {set j 0} {$j <= $nf} {incr j} {
        set net [dict get $d [expr {$j % 2 ? "odd" : "even"}]]
        if {[dict get $d strips] ne ""} { set net [lindex [dict get $d strips] $j] }
        set x [stripe $name $j]
        # the generator puts no Via1 on strips narrower than 0.58 um
        stub $channel $net $x [dict get $d ys] [expr {[dict get $d w] < 0.58 ? 0.46 : ""}]
        if {$net eq $body} { via1 $x $ry; set tied 1 }
    }
    if {$gatefinger < 0} { set gatefinger [expr {$nf / 2}] }
    stub $channel [dict get $d gate] [finger $name $gatefinger] [dict get $d yg] 0.3
    if {!$tied} { stub $channel $body $rx1 $ry 0.3 }
}

# trunk NET X {CHANNEL ...} ?Y0 Y1?
proc trunk {net x channels {ylo {}} {yhi {}}} {
    set ys {}
    if {$ylo ne ""} { lappend ys $ylo }
    if {$yhi ne ""} { lappend ys $yhi }
    foreach c $channels {
        set yt $::track($c,$net)
        lappend ys $yt
        via3 $x $yt
        reach $c $net $x
    }
    set ys [lsort -real $ys]
    rect metal4 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
}

proc tracks {} {
    foreach key [array names ::span] {
        lassign [split $key ,] name net
        set xs [lsort -real $::span($key)]
        set y $::track($name,$net)
        rect metal3 [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.15}]
    }
}

proc pin {net layer x y} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $net c $layer
    port make
}

# capacitors and resistors

# cap NAME X Y SIDE
proc cap {name x y side} {
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $side l $side wmax 50 lmax 50
    place $name $x $y
    return [bbox $name]
}

# plate pins down to Metal4 beside the edge E, below or left of the cap
proc topplate {side e at} {
    if {$side eq "below"} {
        rect metal6 [expr {$at - 1.0}] [expr {$e - 4.1}] [expr {$at + 1.0}] [expr {$e + 2.0}]
        rect metal5 [expr {$at - 0.5}] [expr {$e - 4.6}] [expr {$at + 0.5}] [expr {$e - 2.8}]
        cut via5 $at [expr {$e - 3.3}] 0.62 0.62
        via4 $at [expr {$e - 4.3}]
        return [list $at [expr {$e - 4.3}]]
    }
    rect metal6 [expr {$e - 4.1}] [expr {$at - 1.0}] [expr {$e + 2.0}] [expr {$at + 1.0}]
    rect metal5 [expr {$e - 4.6}] [expr {$at - 0.5}] [expr {$e - 2.8}] [expr {$at + 0.5}]
    cut via5 [expr {$e - 3.3}] $at 0.62 0.62
    via4 [expr {$e - 4.3}] $at
    return [list [expr {$e - 4.3}] $at]
}

proc bottomplate {side e at} {
    if {$side eq "below"} {
        rect metal5 [expr {$at - 0.5}] [expr {$e - 2.0}] [expr {$at + 0.5}] [expr {$e + 0.3}]
        via4 $at [expr {$e - 1.5}]
        return [list $at [expr {$e - 1.5}]]
    }
    rect metal5 [expr {$e - 2.0}] [expr {$at - 0.5}] [expr {$e + 0.3}] [expr {$at + 0.5}]
    via4 [expr {$e - 1.5}] $at
    return [list [expr {$e - 1.5}] $at]
}

# rppd NAME X Y W L STRIPES
# A meander of an even count of stripes is turned over so that both ends face the channel.
proc rppd {name x y w l stripes} {
    box 0 0 0 0
    if {$stripes == 1} {
        magic::gencell sg13g2::rppd $name w $w l $l m 1 guard 1 bar 0
    } else {
        magic::gencell sg13g2::rppd $name w $w l $l nx $stripes snake 1 m 1 guard 1 bar 0
        select cell $name
        upsidedown
        select clear
    }
    place $name $x $y
    lassign [at $name R1] xa ya
    lassign [at $name R2] xb yb
    lassign [bbox $name] bx0 by0 bx1 by1
    set ::dev($name) [dict create box [list $bx0 $by0 $bx1 $by1] ends [list $xa $ya $xb $yb] \
        ring [list [expr {$bx0 + 0.46}] [expr {$by0 + 0.46}] [expr {$bx1 - 0.46}] [expr {$by1 - 0.46}]]]
    set ::cursor [expr {$bx1 + $::gap}]

    # Magic writes no EXTBlock over rppd bodies, and without it the body is no resistor, so a
    # mask hint adds it
    if {$stripes == 1} {
        lappend ::extblock [snap [expr {$xa - $w / 2.0 - 0.2}]] [snap [expr {$yb - 0.4}]] [snap [expr {$xa + $w / 2.0 + 0.2}]] [snap [expr {$ya + 0.4}]]
        return
    }
    lappend ::extblock [snap [expr {$xa - $w / 2.0 - 0.2}]] [snap [expr {$ya - $l - 0.75}]] [snap [expr {$xb + $w / 2.0 + 0.2}]] [snap [expr {$ya + 0.15}]]

    # The kit's meander leaves out the poly between its last stripe and that end's contact. The
    # cell is flattened and the gap painted, so that its implants are worked out with the poly.
    select cell $name
    flatten -doinplace
    select clear
    box [snap $bx0]um [snap $by0]um [snap $bx1]um [snap $by1]um
    erase labels
    rect poly [expr {$xb - $w / 2.0}] [expr {$yb - 0.28}] [expr {$xb + $w / 2.0}] [expr {$yb - 0.1}]
}

set gap 2.5
set extblock {}

proc row {y specs {face up}} {
    set names {}
    set high $y
    foreach {name kind w l nf nets} $specs {
        mos $name $kind $::cursor $y $w $l $nf $nets $face
        lappend names $name
        set high [expr {max($high, [top $name])}]
    }
    return [list $names $high]
}

proc hook_row {names channel} { foreach name $names { hook $name $channel } }

# row N1: M4, IB mirrors, output sink, settle switches

set cursor 0
lassign [row 0 {
    M4   n 2   2   30 {VSS F2 IBF VSS}
    M6   n 5   0.5 4  {F2 O1 BNC VSS}
    MNB  n 2   2   1  {IB VSS IB VSS}
    MNP  n 2   2   1  {BP VSS IB VSS}
    MNC  n 2   2   1  {BPC VSS IBF VSS}
    M12  n 2   2   25 {VSS OUT IB VSS}
    MNR  n 1   17  1  {GS VSS IBF VSS}
    MSN  n 1   1   1  {G GS SETTLE VSS}
    MSM  n 1   1   1  {G GN SETTLEB VSS}
    MIN  n 1   0.5 1  {SETTLEB VSS SETTLE VSS}
    MIP  p 2   0.5 1  {SETTLEB VDD SETTLE VDD}
}] n1 y
rppd RZ $cursor 0 1 7.4 1
set y [channel CN1 [expr {max($y, [top RZ]) + 0.4}] {VSS IBF F2 O1 BNC IB BP BPC OUT GS GN G SETTLE SETTLEB VDD}]
hook_row $n1 CN1

# RZ, its CZ end into a track under the row
channel CB -3.2 {CZ}
lassign [dict get $dev(RZ) ends] xa ya xb yb
stub CN1 O1 $xa $ya
stub CB CZ $xb $yb
lassign [dict get $dev(RZ) ring] rx0 ry0 rx1 ry1
stub CN1 VSS $rx1 $ry1 0.3

# row N2: M3, cascode bias, normal-mode sink

set cursor 0
lassign [row [expr {$y + 2.5}] {
    M3   n 2   2   30 {VSS F1 IBF VSS}
    M5   n 5   0.5 4  {F1 D1 BNC VSS}
    MNC2 n 2   2   1  {NC1 VSS NC1 VSS}
    MNC1 n 4   0.5 1  {BNC NC1 BNC VSS}
    MNR2 n 0.3 100 1  {GN VSS IBF VSS}
}] n2 y
set y [channel CN2 [expr {$y + 0.4}] {VSS IBF F1 D1 BNC NC1 GN}]
hook_row $n2 CN2

# input pair
# Two rows of 100 fingers face one gate channel. Two fingers that share a drain strip make a
# unit, and units 1 to 48 run ABBA in the upper row and BAAB in the lower (A: MASS and F1, B:
# VCMQ and F2), so both sides share one centroid. The end units are dummies on TAIL. Fingers of
# 25 um keep every point of the diffusion within 20 um of the ring (LU.a).

proc unit {row k} {
    if {$k == 0 || $k == 49} { return dummy }
    set a [expr {($k - 1) % 4 == 0 || ($k - 1) % 4 == 3}]
    if {$row eq "PB"} { set a [expr {!$a}] }
    return [expr {$a ? "A" : "B"}]
}

proc pair_row {row} {
    set d $::dev($row)
    set ys [dict get $d ys]
    set dir [expr {[dict get $d face] eq "up" ? 1 : -1}]
    lassign [dict get $d ring] rx0 ry0 rx1 ry1
    set ry [expr {$dir > 0 ? $ry1 : $ry0}]
    set ::bar($row,TAIL) [list [expr {$ys + 9 * $dir}] [expr {$ys - 9 * $dir}]]
    set ::bar($row,F1) [expr {$ys + 3 * $dir}]
    set ::bar($row,F2) [expr {$ys - 3 * $dir}]

    # bars over the strips, TAIL also tying the ring
    foreach yb $::bar($row,TAIL) {
        rect metal3 [expr {$rx0 - 0.3}] [expr {$yb - 1.2}] [expr {$rx1 + 0.3}] [expr {$yb + 1.2}]
        foreach xring [list $rx0 $rx1] { via1 $xring $yb y; cut metal2 $xring $yb 0.4 0.4; via2 $xring $yb }
    }
    foreach net {F1 F2} {
        set yb $::bar($row,$net)
        rect metal3 [expr {[stripe $row 3] - 0.3}] [expr {$yb - 1.2}] [expr {[stripe $row 97] + 0.3}] [expr {$yb + 1.2}]
    }
    for {set j 0} {$j <= 100} {incr j} {
        set x [stripe $row $j]
        set u [unit $row [expr {$j / 2}]]
        if {$j % 2 == 0 || $u eq "dummy"} {
            foreach yb $::bar($row,TAIL) { cut via2 $x $yb 0.2 2.2 }
        } else {
            cut via2 $x $::bar($row,[expr {$u eq "A" ? "F1" : "F2"}]) 0.2 2.2
        }
    }

    # gates; dummies back to the nearer TAIL bar
    set mass [expr {$dir > 0 ? "MASS_B" : "MASS_T"}]
    set yg [dict get $d yg]
    set ytail [lindex $::bar($row,TAIL) 0]
    for {set f 0} {$f < 100} {incr f} {
        set x [finger $row $f]
        switch [unit $row [expr {$f / 2}]] {
            A { stub CG $mass $x $yg }
            B { stub CG VCMQ $x $yg }
            dummy {
                rect metal2 [expr {$x - 0.19}] [expr {$yg - 0.13 * $dir}] [expr {$x + 0.19}] [expr {$yg + 0.3 * $dir}]
                via2 $x $yg
                rect metal3 [expr {$x - 0.15}] $yg [expr {$x + 0.15}] $ytail
            }
        }
        # far gate contacts unused, their pads grown to the minimum Metal2 area
        set yfar [expr {2 * $ys - $yg}]
        rect metal2 [expr {$x - 0.19}] [expr {$yfar + 0.1 * $dir}] [expr {$x + 0.19}] [expr {$yfar - 0.3 * $dir}]
    }
}

set cursor 0
set ypair [expr {$y + 3.0}]
mos PB p 0 $ypair 25 0.6 100 {- - - TAIL} up {conn_gates 0 viagate 100}
set y [channel CG [expr {[top PB] + 0.4}] {MASS_B VCMQ MASS_T}]
mos PT p 0 [expr {$y + 0.4}] 25 0.6 100 {- - - TAIL} down {conn_gates 0 viagate 100}
pair_row PB
pair_row PT

# pseudo-resistor: MRA and MRB as one device, strips OUT, X, MASS in one well at X

set cursor [expr {[right PB] + 7.0}]
mos MRAB p $cursor $ypair 1 10 2 {- - G X} up {} {OUT X MASS}
set y [channel CFB [expr {[top MRAB] + 0.4}] {VSS OUT X MASS G}]
hook MRAB CFB

# CF, CXO, CXG

set ycap [expr {$y + 6.0}]
lassign [cap CF [left MRAB] $ycap 18.2] cx0 cy0 cx1 cy1
lassign [topplate below $cy0 [expr {$cx0 + 5.0}]] x yp
trunk MASS $x {CFB} $yp
lassign [bottomplate below $cy0 [expr {$cx0 + 14.0}]] x yp
trunk OUT $x {CFB} $yp
lassign [cap CXO [expr {$cx1 + 3.0}] $ycap 8.1] cx0 cy0 cx1 cy1
lassign [topplate below $cy0 [expr {$cx0 + 2.5}]] x yp
trunk X $x {CFB} $yp
lassign [bottomplate below $cy0 [expr {$cx0 + 6.8}]] x yp
trunk OUT $x {CFB} $yp
lassign [cap CXG [expr {$cx1 + 3.0}] $ycap 7.9] cx0 cy0 cx1 cy1
set dev(CXG) [dict create box [list $cx0 $cy0 $cx1 $cy1]]
lassign [topplate below $cy0 [expr {$cx0 + 2.5}]] x yp
trunk X $x {CFB} $yp
lassign [bottomplate below $cy0 [expr {$cx0 + 6.6}]] x yp
trunk VSS $x {CFB} $yp

# MASS tracks joined and taken to CF

set xmass [expr {[right PB] + 2.5}]
foreach net {MASS_B MASS_T} { via3 $xmass $track(CG,$net); reach CG $net $xmass }
trunk MASS $xmass {CFB} $track(CG,MASS_T)

# row P1: tail source, PMOS bias, gate-bias source

set cursor 0
lassign [row [expr {[top PT] + 4.0}] {
    MT   p 4   1   50 {VDD TAIL BPF VDD}
    MPB  p 4   1   1  {BP VDD BP VDD}
    MPC  p 2   2   1  {BPC VDD BPC VDD}
    MPN  p 4   1   1  {BNC VDD BPF VDD}
    MSRC p 4   1   1  {SF VDD BPF VDD}
}] p1 y
set y [channel CP1 [expr {$y + 0.4}] {VDD TAIL BPF BP BPC BNC SF}]
hook_row $p1 CP1

# pair bars to their legs and the tail

foreach x {12.3 32.3 52.3 72.3 92.3} {
    trunk TAIL $x {CP1} [lindex $bar(PB,TAIL) 1]
    foreach row {PB PT} { foreach yb $bar($row,TAIL) { via3 $x $yb } }
}
foreach x {20.3 50.3 80.3} {
    trunk F1 $x {CN2} $bar(PT,F1)
    foreach row {PB PT} { via3 $x $bar($row,F1) }
}
foreach x {22.3 54.3 82.3} {
    trunk F2 $x {CN1} $bar(PT,F2)
    foreach row {PB PT} { via3 $x $bar($row,F2) }
}

# row P2: cascode PMOS, output source, bias chains

set cursor 0
lassign [row [expr {$y + 2.5}] {
    M7   p 10  2   4  {VDD S9 D1 VDD}
    M9   p 5   0.5 4  {S9 D1 BPC VDD}
    M8   p 10  2   4  {VDD S10 D1 VDD}
    M10  p 5   0.5 4  {S10 O1 BPC VDD}
    M11  p 5   1   10 {VDD OUT O1 VDD}
    MR4  p 1   10  5  {GN N2 GN N2}
    MR3  p 2   2   1  {N2 SF N2 SF}
    MR1  p 1.1 2   1  {N1 SF N1 SF}
    MF   p 10  2   2  {VSS SF X SF}
}] p2 y
set y [channel CP2 [expr {$y + 0.4}] {VDD S9 D1 S10 BPC O1 OUT GN N2 SF N1 VSS X}]
hook_row $p2 CP2

# row P3: settle-mode replica

set cursor 0
lassign [row [expr {$y + 2.5}] {
    MR2A p 1   10  10 {GS N1 GS N1}
    MR2B p 1   10  10 {GS N1 GS N1}
}] p3 y
set y [channel CP3 [expr {$y + 0.4}] {GS N1}]
hook_row $p3 CP3

# left column: bias filters

set xleft -100.0
set cursor $xleft
rppd RFI $cursor 0 0.5 48 40
rppd RFP $cursor 0 0.5 48 40
set y [channel CL1 [expr {[top RFI] + 0.4}] {VSS IB IBF BP BPF}]
foreach {name a b} {RFI IB IBF RFP BP BPF} {
    lassign [dict get $dev($name) ends] xa ya xb yb
    stub CL1 $a $xa $ya
    stub CL1 $b $xb $yb
    lassign [dict get $dev($name) ring] rx0 ry0 rx1 ry1
    stub CL1 VSS $rx1 $ry1 0.3
}

set cursor $xleft
mos MCI n $cursor [expr {$y + 2.5}] 30 20 4 {VSS VSS IBF VSS}
set y [channel CL2 [expr {[top MCI] + 0.4}] {VSS IBF}]
hook MCI CL2

set cursor $xleft
mos MCP p $cursor [expr {$y + 2.5}] 30 20 4 {VDD VDD BPF VDD}
set y [channel CL3 [expr {[top MCP] + 0.4}] {VDD BPF}]
hook MCP CL3

# trunks left of the rows

trunk IB   -9.0 {CL1 CN1} -3.0
trunk IBF  -8.0 {CL1 CL2 CN1 CN2}
trunk BP   -7.0 {CL1 CN1 CP1}
trunk BPF  -6.0 {CL1 CL3 CP1}
trunk VSS  -5.0 {CL1 CL2 CN1 CN2 CP2}
trunk VDD  -4.0 {CL3 CP1 CP2}
trunk D1   -3.0 {CN2 CP2}
trunk O1   -2.2 {CN1 CP2}
trunk BPC  -1.4 {CN1 CP1 CP2}
trunk BNC  -0.6 {CN1 CN2 CP1}
reach CG VCMQ -10.5

# trunks right of the rows

set xright 0
foreach name [array names dev] {
    if {[left $name] >= 0} { set xright [expr {max($xright, [right $name])}] }
}
set xright [expr {$xright + 3.0}]
set i 0
foreach {net channels} {
    G   {CN1 CFB}
    GS  {CN1 CP3}
    GN  {CN1 CN2 CP2}
    N1  {CP2 CP3}
    SF  {CP1 CP2}
    X   {CFB CP2}
    OUT {CN1 CFB CP2}
    CZ  {CB}
    VDD {CN1 CP1 CP2}
    VSS {CN1 CN2 CFB CP2}
} {
    set trunk_x($net) [expr {$xright + $i}]
    trunk $net $trunk_x($net) $channels
    incr i
}

# Miller capacitors on shared plates

set xmiller [expr {$xright + $i + 8.0}]
set ymiller 8.0
foreach {name dx dy} {CC0 0 0 CC1 42 0 CC2 0 42 CC3 42 42} {
    cap $name [expr {$xmiller + $dx}] [expr {$ymiller + $dy}] 40.8
}
rect metal6 [expr {$xmiller + 40.0}] [expr {$ymiller + 0.8}] [expr {$xmiller + 44.0}] [expr {$ymiller + 83.2}]
rect metal6 [expr {$xmiller + 0.8}] [expr {$ymiller + 40.0}] [expr {$xmiller + 83.2}] [expr {$ymiller + 44.0}]
lassign [topplate left $xmiller [expr {$ymiller + 62.0}]] x yp
rect metal3 [expr {$trunk_x(CZ) - 0.25}] [expr {$yp - 0.15}] [expr {$x + 0.25}] [expr {$yp + 0.15}]
via3 $x $yp
via3 $trunk_x(CZ) $yp
rect metal4 [expr {$trunk_x(CZ) - 0.2}] $track(CB,CZ) [expr {$trunk_x(CZ) + 0.2}] [expr {$yp + 0.2}]
lassign [bottomplate left $xmiller [expr {$ymiller + 20.0}]] x yp
rect metal3 [expr {$trunk_x(OUT) - 0.25}] [expr {$yp - 0.15}] [expr {$x + 0.25}] [expr {$yp + 0.15}]
via3 $x $yp
via3 $trunk_x(OUT) $yp

# VSS guard ring around the pair and MASS
# The kit's ring is 0.3 um of diffusion, and its thick-oxide cover comes out under the 0.86 um
# minimum width (TGO.f), so a second ring 0.05 um further out widens it.
foreach grow {0 0.05} {
    box [snap [expr {-2.0 - $grow}]]um [snap [expr {$ypair - 2.0 - $grow}]]um [snap [expr {[right CXG] + 2.5 + $grow}]]um [snap [expr {[top PT] + 2.0 + $grow}]]um
    sg13g2::hvsubconn_guard_draw
}
foreach x [list -1.5 [expr {[right CXG] + 1.5}]] { stub CN2 VSS $x [expr {$ypair - 2.0}] 0.3 }

tracks

# inner net names
set ports {VDD VSS IB MASS VCMQ SETTLE OUT}
foreach key [lsort [array names span]] {
    lassign [split $key ,] name net
    if {[lsearch $ports $net] >= 0 || [string match MASS_* $net] || [info exists named($net)]} { continue }
    set named($net) 1
    set x [snap [expr {[lindex $span($key) 0] + 0.2}]]
    box ${x}um [snap $track($name,$net)]um ${x}um [snap $track($name,$net)]um
    label $net c metal3
}

set saved [units]
units microns
property MASKHINTS_EXTBLOCK $extblock
units {*}$saved

# ports

pin VDD  metal4 $trunk_x(VDD) $track(CP2,VDD)
pin VSS  metal4 $trunk_x(VSS) $track(CN1,VSS)
pin IB   metal4 -9.0 -2.9
pin MASS metal4 $xmass $track(CG,MASS_T)
pin VCMQ metal3 -10.4 $track(CG,VCMQ)
set x [lindex $span(CN1,SETTLE) 0]
rect metal4 [expr {$x - 0.2}] -3.0 [expr {$x + 0.2}] [expr {$track(CN1,SETTLE) + 0.2}]
via3 $x $track(CN1,SETTLE)
pin SETTLE metal4 $x -2.9
pin OUT  metal4 $trunk_x(OUT) $track(CN1,OUT)

save hacro_csa
writeall force
gds write hacro_csa.gds
select top cell
puts "BOX [box values]"
quit -noprompt
