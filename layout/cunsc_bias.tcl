# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/cunsc_bias.tcl

# Magic ends a batch script that stops on an error with status 0: catch it and exit 1.
if {[catch {

set out build/layout
file mkdir $out
file delete -force $out/cunsc_bias.gds
cellname rename (UNNAMED) cunsc_bias
load cunsc_bias

# ---- drawing helpers ----
proc rect {layer x1 y1 x2 y2} {
    box [format %.3f $x1]um [format %.3f $y1]um [format %.3f $x2]um [format %.3f $y2]um
    paint $layer
}
proc via {n x y} {
    set lower [lindex {- m1 m2 m3 m4} $n]
    set upper [lindex {- m2 m3 m4 m5} $n]
    rect via$n [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    if {$n == 1} {
        rect m1 [expr {$x-0.15}] [expr {$y-0.105}] [expr {$x+0.15}] [expr {$y+0.105}]
    } else {
        rect $lower [expr {$x-0.1}] [expr {$y-0.15}] [expr {$x+0.1}] [expr {$y+0.15}]
    }
    rect $upper [expr {$x-0.15}] [expr {$y-0.105}] [expr {$x+0.15}] [expr {$y+0.105}]
}
# M1 to M3 on a gate bar or a ring; the M2 pad runs 0.72 um along dir (n s e w) to meet its area rule
proc stack {x y dir} {
    via 1 $x $y
    switch $dir {
        n {rect m2 [expr {$x-0.1}] [expr {$y-0.145}] [expr {$x+0.1}] [expr {$y+0.575}]}
        s {rect m2 [expr {$x-0.1}] [expr {$y-0.575}] [expr {$x+0.1}] [expr {$y+0.145}]}
        e {rect m2 [expr {$x-0.145}] [expr {$y-0.1}] [expr {$x+0.575}] [expr {$y+0.1}]}
        w {rect m2 [expr {$x-0.575}] [expr {$y-0.1}] [expr {$x+0.145}] [expr {$y+0.1}]}
    }
    via 2 $x $y
}
proc m3 {y x1 x2 {hw 0.15}} { rect m3 [expr {min($x1,$x2)-0.2}] [expr {$y-$hw}] [expr {max($x1,$x2)+0.2}] [expr {$y+$hw}] }
proc m3v {x y1 y2} { rect m3 [expr {$x-0.15}] [expr {min($y1,$y2)-0.15}] [expr {$x+0.15}] [expr {max($y1,$y2)+0.15}] }

# Every trunk has its own x where its span meets another's: checked here, since a shared x is a short.
set trunks {}
proc trunk {net x y1 y2 {hw 0.15}} {
    global trunks
    set lo [expr {min($y1,$y2)}]; set hi [expr {max($y1,$y2)}]
    foreach t $trunks {
        lassign $t n2 x2 lo2 hi2 hw2
        if {$n2 ne $net && abs($x2-$x) < $hw+$hw2+0.3 && $lo < $hi2+0.6 && $lo2 < $hi+0.6} {
            error "trunk $net at $x crosses trunk $n2 at $x2"
        }
    }
    lappend trunks [list $net $x $lo $hi $hw]
    rect m4 [expr {$x-$hw}] [expr {$lo-0.2}] [expr {$x+$hw}] [expr {$hi+0.2}]
}
set buses [dict create]
proc bus {net y {hw 0.2}} { dict set ::buses $net [list $y $hw] }
proc tobus {net x} {
    lassign [dict get $::buses $net] y
    via 4 $x $y
    dict lappend ::busx $net $x
}
set busx [dict create]

# ---- devices ----
# A MOS is centred on (cx, cy); stripe k (0..nf) is a drain when even, a source when odd.
set dev [dict create]
proc mos {gen name cx cy w l nf {flip 0}} {
    box 0 0 0 0
    # a 0.3 um device's ring moves out to make room for the stripe's larger M1
    set ring [expr {$w < 1 ? {set_x_to_guard 1.0} : {}}]
    magic::gencell sg13g2::$gen $name w $w l $l nf $nf guard 1 conn_gates 1 viagate 0 {*}$ring
    select cell $name
    if {$flip} { sideways }
    lassign [box values] x1 y1 x2 y2
    move to [expr {$cx - ($x2 - $x1) / 2.0}]um [expr {$cy - ($y2 - $y1) / 2.0}]um
    select clear
    dict set ::dev $name [list $cx $cy $w [expr {$l + 0.38}] $nf [expr {$flip ? -1 : 1}]]
}
proc sx {name k} {
    lassign [dict get $::dev $name] cx cy w p nf s
    expr {$cx + $s * ($k - $nf / 2.0) * $p}
}
proc gy {name} { lassign [dict get $::dev $name] cx cy w; expr {$cy + $w / 2.0 + 0.22} }
proc rx {name} { lassign [dict get $::dev $name] cx cy w p nf; expr {$nf * $p / 2.0 + ($w < 1 ? 1.15 : 0.51)} }
# vias on the drains (even) or sources (odd) at height y
proc taps {name parity y} {
    lassign [dict get $::dev $name] cx cy w p nf
    set xs {}
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set x [sx $name $k]
        via 2 $x $y
        # a 0.3 um stripe is short of the M1 and M2 area rules: M1 grows outward, M2 along the stripe
        if {$w < 1} {
            set o [expr {$x > $cx ? 1 : -1}]
            rect m1 [expr {$x - $o*0.15}] [expr {$y-0.105}] [expr {$x + $o*0.35}] [expr {$y+0.105}]
            rect m2 [expr {$x-0.1}] [expr {$y-0.36}] [expr {$x+0.1}] [expr {$y+0.36}]
        }
        lappend xs $x
    }
    return $xs
}
# gate stack over the first finger
proc gate {name} {
    lassign [dict get $::dev $name] cx cy w p nf s
    set x [expr {$cx + $s * (0.5 - $nf / 2.0) * $p}]
    stack $x [gy $name] n
    return $x
}
# ring tie on the ring line at (x, y), on the given side of its device: the ring's M1 is only 0.16 um
# wide, so the via sits 0.07 um outward and its pad widens the line outward only
proc tie {x y side} {
    set d [dict get {n {0 0.07} s {0 -0.07} e {0.07 0} w {-0.07 0}} $side]
    set x [expr {$x + [lindex $d 0]}]; set y [expr {$y + [lindex $d 1]}]
    if {$side in {n s}} {
        rect m1 [expr {$x-0.3}] [expr {$y-0.15}] [expr {$x+0.3}] [expr {$y+0.15}]
        stack $x $y $side
    } else {
        rect m1 [expr {$x-0.15}] [expr {$y-0.3}] [expr {$x+0.15}] [expr {$y+0.3}]
        stack $x $y n
    }
}

# ---- buses (M5) and power; tracks run on M3, trunks on M4 ----
# the bias buses and the start-up logic's buses are parted by a grounded shield
bus vcno 40.1; bus vbn 41.0; bus vcn 41.9; bus vcp 42.8; bus vbp 43.7; bus nr 44.6; bus vss 45.5
bus det 46.4; bus sun 47.3; bus bias_ok 48.2; bus okb_lv 49.1; bus bias_ok_lv 50.0; bus vddd 50.9
bus vdd 52.3 0.6
bus sto 53.5
set vss_left 15.0
set vdd_left 16.5
set vss_right 112.0
# VSS strap along the bottom edge, joining both VSS trunks
m3 0.0 $vss_left $vss_right 0.5
proc vssdrop {x y} { for {set d -0.3} {$d <= 0.31} {set d [expr {$d+0.6}]} { via 3 [expr {$x+$d}] $y } }

# ---- MDL1/MDL2: long weak pull-down, along the bottom edge ----
mos sg13_hv_nmos xmdl2 69.0 2.0 0.3 100 1 1
mos sg13_hv_nmos xmdl1 69.0 3.48 0.3 100 1
# ndl at the right end: MDL1 source over MDL2 drain
taps xmdl1 1 3.48
taps xmdl2 0 2.0
m3v [sx xmdl1 1] 2.0 3.48
taps xmdl1 0 3.48
m3 3.48 [sx xmdl1 0] 17.8
taps xmdl2 1 2.0
m3 2.0 [sx xmdl2 1] $vss_left
via 3 $vss_left 2.0
# gates on VDD, through the middle of both bars
stack 69.0 [gy xmdl1] n
stack 69.0 [gy xmdl2] n
m3v 69.0 [gy xmdl2] 5.0
m3 5.0 69.0 $vdd_left
tie 20.5 1.26 s
m3 1.26 20.5 $vss_left
via 3 $vss_left 1.26

# ---- core nmos: M1 in M2 (columns 0-2), MC1 in MC2 (columns 3-5), 3x3 each, rings shared ----
set ax0 21.5; set ay0 12.6; set apx 3.78; set apy 11.18
for {set r 0} {$r < 3} {incr r} {
    set y [expr {$ay0 + $r * $apy}]
    set gx_m {}; set gx_c {}
    for {set c 0} {$c < 6} {incr c} {
        set x [expr {$ax0 + $c * $apx}]
        set name xa${r}$c
        mos sg13_hv_nmos $name $x $y 10 1 2
        set centre [expr {$r == 1 && ($c == 1 || $c == 4)}]
        if {$c < 3} {
            lappend gx_m [gate $name]
            if {$centre} { taps $name 0 [expr {$y+3.6}]; taps $name 1 [expr {$y-3.4}] } else { taps $name 0 [expr {$y+2.2}]; taps $name 1 [expr {$y-2.0}] }
        } else {
            lappend gx_c [gate $name]
            if {$centre} { taps $name 0 [expr {$y-0.6}]; taps $name 1 [expr {$y+3.6}] } else { taps $name 0 [expr {$y+0.8}]; taps $name 1 [expr {$y+2.2}] }
        }
    }
    set gyr [expr {$y + 5.22}]
    m3 $gyr [lindex $gx_m 0] 31.0
    m3 $gyr [lindex $gx_c 0] 41.6
    m3 [expr {$y+2.2}] 20.3 [expr {$ax0 + 5*$apx + 1.38}]
    m3 [expr {$y+0.8}] [expr {$ax0 + 3*$apx - 1.38}] 42.4
    m3 [expr {$y-2.0}] 21.1 [expr {$ax0 + 2*$apx + 1.38}]
    foreach {net x} {vbn 31.0 vcn 41.6} { via 3 $x $gyr }
    via 3 20.3 [expr {$y+2.2}]; via 3 42.4 [expr {$y+0.8}]; via 3 21.1 [expr {$y-2.0}]
    tie [expr {$ax0 - 1.89}] [expr {$y+0.1}] w
    m3 [expr {$y+0.1}] [expr {$ax0 - 1.89}] $vss_left
    via 3 $vss_left [expr {$y+0.1}]
}
set y1 [expr {$ay0 + $apy}]
m3 [expr {$y1+3.6}] [expr {$ax0 + $apx - 1.38}] [expr {$ax0 + 4*$apx}]
m3 [expr {$y1-3.4}] $vss_left [expr {$ax0 + $apx}]
via 3 $vss_left [expr {$y1-3.4}]
m3 [expr {$y1-0.6}] 31.0 [expr {$ax0 + 4*$apx + 1.38}]
via 3 31.0 [expr {$y1-0.6}]
set ytop [expr {$ay0 + 2*$apy}]
trunk nb1 20.3 [expr {$ay0+2.2}] [expr {$ytop+2.2}]
trunk nr 21.1 [expr {$ay0-2.0}] 44.6; tobus nr 21.1
trunk vbn 31.0 [expr {$ay0+5.22}] 41.0; tobus vbn 31.0
trunk vcn 41.6 [expr {$ay0+5.22}] 65.78; tobus vcn 41.6
trunk vcp 42.4 [expr {$ay0+0.8}] 67.4; tobus vcp 42.4

# ---- core resistors: R_sbn (n), R (r), RK (k) in rppd, R_sbp (p) and R_o (o) in rhigh, as unit bars ----
set order [concat [lrepeat 7 n] {r k k r} [lrepeat 7 n] {p p o o}]
set rl [dict create n 25 p 20 r 23 k 27.5 o 13]
set rw [dict create n 0.5 p 0.5 r 0.5 k 1 o 0.5]
set rhigh {p o}
set rcy 27.5
set x 46.5
set segs [dict create]
set prev ""
set i 0
foreach s $order {
    if {$s eq "k" || $prev eq "k"} { set x [expr {$x + 0.25}] }
    # rhigh keeps its pSD apart from the rppd bars' (layout/gds_post.py gives it the same nSD)
    set gen [expr {$s in $rhigh ? "rhigh" : "rppd"}]
    if {$gen eq "rhigh" && $prev ni $rhigh} { set x [expr {$x + 1.5}] }
    box 0 0 0 0
    magic::gencell sg13g2::$gen xr$i w [dict get $rw $s] l [dict get $rl $s] bar 0 guard 0 vias 0
    select cell xr$i
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}]um [expr {$rcy - ($y2 - $y1) / 2.0}]um
    select clear
    dict lappend segs $s $x
    set prev $s
    set x [expr {$x + 1.0}]
    incr i
}
# series links alternate top and bottom; both ends of every resistor land at the bottom
set ends {n {vcn vbn} p {vbp vcp} r {nr vss} k {nk vss} o {no1 vss}}
set rtrunk {vcn 55.2 vbn 56.0 vbp 56.8 vcp 57.6 nr 58.4 vss 60.0 nk 80.8 no1 77.4}
set links {top {} bottom {}}
dict for {s xs} $segs {
    set hy [expr {[dict get $rl $s] / 2.0 + 0.28}]
    for {set j 0} {$j < [llength $xs] - 1} {incr j} {
        set side [expr {$j % 2 ? "bottom" : "top"}]
        dict lappend links $side [list [lindex $xs $j] [lindex $xs [expr {$j+1}]] $hy {}]
    }
    foreach xe [list [lindex $xs 0] [lindex $xs end]] net [dict get $ends $s] {
        dict lappend links bottom [list $xe [dict get $rtrunk $net] $hy $net]
    }
}
foreach side {top bottom} {
    set sign [expr {$side eq "top" ? 1 : -1}]
    set free {}
    foreach link [lsort -real -index 0 [lmap l [dict get $links $side] {list [expr {min([lindex $l 0],[lindex $l 1])}] {*}$l}]] {
        lassign $link lo xa xb hy net
        set hi [expr {max($xa,$xb)}]
        set t 0
        while {$t < [llength $free] && [lindex $free $t] > $lo - 0.7} { incr t }
        if {$t == [llength $free]} { lappend free $hi } else { lset free $t $hi }
        set ty [expr {$rcy + $sign * (15.2 + 0.6 * $t)}]
        set hy [expr {$rcy + $sign * $hy}]
        foreach xh [expr {$net eq "" ? [list $xa $xb] : [list $xa]}] {
            rect m1 [expr {$xh-0.23}] [expr {$hy-0.12}] [expr {$xh+0.23}] [expr {$hy+0.12}]
            via 1 $xh $hy
            rect m2 [expr {$xh-0.1}] [expr {min($hy,$ty)-0.15}] [expr {$xh+0.1}] [expr {max($hy,$ty)+0.15}]
            via 2 $xh $ty
        }
        m3 $ty $xa $xb
        if {$net ne ""} { via 3 $xb $ty; dict lappend ::rty $net $ty }
    }
}
dict for {net ys} $rty {
    set x [dict get $rtrunk $net]
    if {$net eq "vss"} {
        trunk vss $x 0.0 [tcl::mathfunc::max {*}$ys] 0.5
        vssdrop $x 0.0
    } elseif {$net eq "nk"} {
        trunk nk $x 11.0 [tcl::mathfunc::min {*}$ys]
    } elseif {$net eq "no1"} {
        trunk no1 $x [expr {$rcy - 2.0}] [tcl::mathfunc::min {*}$ys]
    } else {
        trunk $net $x [tcl::mathfunc::min {*}$ys] [lindex [dict get $buses $net] 0]
        tobus $net $x
    }
}

# ---- MNO: the output cascodes' replica, right of the resistors ----
set cx 74.0
mos sg13_hv_nmos xmno $cx $rcy 10 1 1
taps xmno 0 [expr {$rcy + 2.0}]
m3 [expr {$rcy + 2.0}] [sx xmno 0] 76.6
via 3 76.6 [expr {$rcy + 2.0}]
taps xmno 1 [expr {$rcy - 2.0}]
m3 [expr {$rcy - 2.0}] [sx xmno 1] 77.4
via 3 77.4 [expr {$rcy - 2.0}]
set g [gate xmno]
set yg [expr {[gy xmno] + 0.75}]
m3v $g [gy xmno] $yg
m3 $yg $g 76.6
via 3 76.6 $yg
trunk vcno 76.6 [expr {$rcy + 2.0}] 40.1; tobus vcno 76.6
set xt [expr {$cx - [rx xmno]}]
tie $xt $rcy w
set xt [expr {$xt - 0.07}]
rect m3 [expr {$xt-0.15}] [expr {$rcy-0.3}] [expr {$xt+0.15}] [expr {$rcy+0.3}]
via 3 $xt $rcy
trunk vss $xt 0.0 $rcy 0.5
vssdrop $xt 0.0

# ---- MK: the bias_ok detector's 8x device ----
mos sg13_hv_nmos xmk 93.0 13.0 10 1 16
taps xmk 0 15.0
taps xmk 1 11.0
m3 15.0 [sx xmk 0] 105.5
m3 11.0 80.8 [sx xmk 15]
via 3 80.8 11.0
set g [gate xmk]
m3 [gy xmk] 83.2 $g
trunk vbn 83.2 [gy xmk] 41.0; via 3 83.2 [gy xmk]; tobus vbn 83.2
trunk det 105.5 15.0 46.4; via 3 105.5 15.0; tobus det 105.5
tie [expr {93.0 + [rx xmk]}] 13.0 e
m3 13.0 [expr {93.0 + [rx xmk]}] $vss_right
via 3 $vss_right 13.0

# ---- small devices: drain left at the centre line, source and ring right, gate above ----
# name: generator, centre, w, l, drain, gate, source, trunk of drain, trunk of gate, trunk of source
proc small {gen name cx cy w l d g s xd xg xs} {
    mos $gen $name $cx $cy $w $l 1
    taps $name 0 $cy
    m3 $cy [sx $name 0] $xd
    via 3 $xd $cy
    taps $name 1 $cy
    tie [expr {$cx + [rx $name]}] $cy e
    m3 $cy [sx $name 1] $xs
    via 3 $xs $cy
    set x [gate $name]
    set yg [expr {[gy $name] + 0.75}]
    m3v $x [gy $name] $yg
    m3 $yg $x $xg
    via 3 $xg $yg
    foreach {net xt yt} [list $d $xd $cy $g $xg $yg] { dict lappend ::nety $net [list $xt $yt] }
}
set nety [dict create]
set xn 100.0
small sg13_hv_nmos xmian $xn 22.0 1 0.45 sun det vss 84.8 88.0 $vss_right
small sg13_hv_nmos xmibn $xn 25.5 1 0.45 bias_ok sto vss 85.6 89.6 $vss_right
small sg13_hv_nmos xms $xn 29.0 1 4 vbp sun vss 82.4 84.8 $vss_right
small sg13_hv_nmos xmicn $xn 32.5 1 0.45 okb_lv bias_ok vss 86.4 85.6 $vss_right
small sg13_hv_nmos xmidn $xn 36.0 2 0.45 bias_ok_lv okb_lv vss 87.2 86.4 $vss_right
small sg13_hv_nmos xmpdn $xn 39.5 0.3 20 bias_ok vddd vss 85.6 88.8 $vss_right
trunk vss $vss_right 0.0 39.5 0.5
vssdrop $vss_right 0.0
# pmos: ring and source on VDD or VDDD
small sg13_hv_pmos xmiap 56.0 56.0 1 0.45 sun det vdd 50.4 52.0 59.0
small sg13_hv_pmos xmibp 56.0 61.0 2 0.45 bias_ok sto vdd 51.2 52.8 59.0
small sg13_hv_pmos xmicp 70.0 54.5 4 0.45 okb_lv bias_ok vddd 64.4 65.2 74.0
small sg13_hv_pmos xmidp 70.0 62.5 4 0.45 bias_ok_lv okb_lv vddd 66.0 64.4 74.0
trunk vdd 59.0 52.3 61.0; tobus vdd 59.0
trunk vddd 74.0 50.9 62.5; tobus vddd 74.0
dict for {net pts} $nety {
    set byx [dict create]
    foreach pt $pts { lassign $pt xt yt; dict lappend byx $xt $yt }
    lassign [dict get $buses $net] yb
    dict for {xt ys} $byx {
        if {$net eq "det" && $xt == 88.0 && $yb > 40} { lappend ys 15.0 }
        trunk $net $xt [tcl::mathfunc::min {*}$ys $yb] [tcl::mathfunc::max {*}$ys $yb]
        tobus $net $xt
    }
}
m3 15.0 105.5 88.0
via 3 88.0 15.0

# ---- core pmos: MPD, MP1, MP2, MPD, MPO below their cascodes, rings shared ----
set px0 22.0; set py0 51.0; set ppx 5.78; set ppy 11.18
set rows {{xmpda xmp1 xmp2 xmpdb xmpo} {xmpcda xmpc1 xmpc2 xmpcdb xmpco}}
set yr0 $py0; set yr1 [expr {$py0 + $ppy}]
for {set r 0} {$r < 2} {incr r} {
    set y [expr {$py0 + $r * $ppy}]
    set gx {}
    foreach name [lindex $rows $r] c {0 1 2 3 4} {
        mos sg13_hv_pmos $name [expr {$px0 + $c * $ppx}] $y 10 2 2
        lappend gx [gate $name]
    }
    tie [expr {$px0 - 2.89}] [expr {$y+0.1}] w
    m3 [expr {$y+0.1}] [expr {$px0 - 2.89}] $vdd_left
    via 3 $vdd_left [expr {$y+0.1}]
}
# row 0: drains pa1 pb1 pd1 po1, sources VDD; gates vbp
proc line {names parity y xt} {
    set xs [list $xt]
    foreach name $names { lappend xs {*}[taps $name $parity $y] }
    m3 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    via 3 $xt $y
}
line {xmpda xmpdb} 0 [expr {$yr0+0.8}] 23.5
line xmp1 0 [expr {$yr0+3.6}] 25.0
line xmp2 0 [expr {$yr0+2.2}] 26.0
line xmpo 0 [expr {$yr0+3.6}] 49.6
line {xmpda xmp1 xmp2 xmpdb xmpo} 1 [expr {$yr0-2.0}] $vdd_left
set gate_end [expr {$px0 + 4*$ppx - 1.19}]
m3 [gy xmpda] [expr {$px0 - 1.19}] $gate_end
via 3 43.2 [gy xmpda]
# row 1: drains vcn vbp det vcno, sources pa1 pb1 pd1 po1; gates vcp
line xmpc1 0 [expr {$yr1+3.6}] 41.6
line xmpc2 0 [expr {$yr1+2.2}] 43.2
line {xmpcda xmpcdb} 0 [expr {$yr1+0.8}] 17.8
line {xmpcda xmpcdb} 1 [expr {$yr1-3.4}] 23.5
line xmpc1 1 [expr {$yr1-0.6}] 25.0
line xmpc2 1 [expr {$yr1-2.0}] 26.0
line xmpco 0 [expr {$yr1+0.8}] 48.8
line xmpco 1 [expr {$yr1-0.6}] 49.6
m3 [gy xmpcda] [expr {$px0 - 1.19}] $gate_end
via 3 42.4 [gy xmpcda]
foreach {net x ya yb} [list pd1 23.5 [expr {$yr0+0.8}] [expr {$yr1-3.4}] pa1 25.0 [expr {$yr0+3.6}] [expr {$yr1-0.6}] pb1 26.0 [expr {$yr0+2.2}] [expr {$yr1-2.0}]] {
    trunk $net $x $ya $yb
}
trunk vbp 43.2 43.7 [expr {$yr1+2.2}]; tobus vbp 43.2
trunk po1 49.6 [expr {$yr0+3.6}] [expr {$yr1-0.6}]
trunk vcno 48.8 40.1 [expr {$yr1+0.8}]; tobus vcno 48.8
trunk det 17.8 3.48 [expr {$yr1+0.8}]; via 3 17.8 3.48; tobus det 17.8

# ---- power trunks on the left ----
trunk vss $vss_left 0.0 45.5 0.5
vssdrop $vss_left 0.0
tobus vss $vss_left
# shield between the bias trunks (vbp, vbn) and the logic trunks of the small devices
trunk vss 84.0 20.0 45.5
tobus vss 84.0
trunk vdd $vdd_left 5.0 [expr {$yr1 + 0.1}] 0.5
via 3 $vdd_left 5.0
tobus vdd $vdd_left

# ---- supply-valid threshold and minimum low time ----
# Parts sit in rows; the stripes, gates and ring ties of a row drop on M2 to M3 tracks in the channels beside
# it, and the nets that leave a channel climb M4 trunks. Two jogs at nearly one x short or break the via
# rules, so the jogs of every channel are checked.
set channels [dict create]
set jogs [dict create]
set climbs [dict create]
# tracks run from y outward (dir) as far as limit; keep gives {x1 x2 limit} for stretches with less room
proc channel {name y dir limit {keep {}}} { dict set ::channels $name [list $y $dir $limit $keep] }
proc jog {chan net x y} { dict lappend ::jogs $chan [list $net $x $y] }

# stripes 0..nf and gate by net, bottom ring line at ring; sd and g name the channels that take them
proc part {gen name cx ring w l nf stripes gate sd g {tie 1}} {
    set cy [expr {$ring + $w / 2.0 + 0.59}]
    set s [expr {[lindex [dict get $::channels $sd] 0] < $cy ? -1 : 1}]
    mos $gen $name $cx $cy $w $l $nf
    for {set k 0} {$k <= $nf} {incr k} {
        set x [sx $name $k]
        if {$w < 1} {
            set o [expr {$x > $cx ? 1 : -1}]
            rect m1 [expr {$x - $o*0.15}] [expr {$cy-0.105}] [expr {$x + $o*0.35}] [expr {$cy+0.105}]
        }
        jog $sd [lindex $stripes $k] $x [expr {$cy + $s * ($w / 2.0 - 0.1)}]
    }
    set sg [expr {[lindex [dict get $::channels $g] 0] < $cy ? -1 : 1}]
    set x [sx $name 0.5]
    set y [expr {$cy + $sg * ($w / 2.0 + 0.22)}]
    via 1 $x $y
    jog $g $gate $x $y
    # ring tie on the left side, next to the corner on the channel's side
    if {$tie} {
        set x [expr {$cx - [rx $name] - 0.07}]
        set y [expr {$cy + $s * ($w / 2.0 + 0.34)}]
        rect m1 [expr {$x-0.15}] [expr {$y-0.3}] [expr {$x+0.15}] [expr {$y+0.3}]
        via 1 $x $y
        jog $sd [expr {[string match *pmos $gen] ? "vdd" : "vss"}] $x $y
    }
}

# Tracks by first fit from the row outward. trunks lists net and x of M4 trunks; a net of the channel
# leaves at each of its own.
proc route {chan trunks} {
    lassign [dict get $::channels $chan] y0 dir limit keep
    set span [dict create]
    foreach j [dict get $::jogs $chan] { lassign $j net x; dict lappend span $net $x }
    set out {}
    foreach {net x} $trunks { if {[dict exists $span $net]} { lappend out $net $x } }
    foreach {net x} $out { dict lappend span $net $x }
    set free {}
    set track [dict create]
    foreach seg [lsort -real -index 1 [lmap {net xs} $span {
            list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]}]] {
        lassign $seg net lo hi
        set t 0
        while {$t < [llength $free] && [lindex $free $t] > $lo - 0.7} { incr t }
        if {$t == [llength $free]} { lappend free $hi } else { lset free $t $hi }
        set ty [expr {$y0 + $dir * 0.6 * $t}]
        foreach {x1 x2 y} [concat [list -1e9 1e9 $limit] $keep] {
            if {$lo < $x2 && $hi > $x1 && $dir * ($ty - $y) > 1e-6} { error "channel $chan has no room for $net" }
        }
        dict set track $net $ty
        m3 $ty $lo $hi
    }
    set drawn {}
    foreach j [dict get $::jogs $chan] {
        lassign $j net x y
        set ty [dict get $track $net]
        set lo [expr {min($y,$ty)}]; set hi [expr {max($y,$ty)}]
        foreach d $drawn {
            lassign $d n2 x2 lo2 hi2
            if {($n2 ne $net || $x2 != $x) && abs($x2-$x) < 0.41 && $lo < $hi2+0.51 && $lo2 < $hi+0.51} {
                error "jog $net at $x crosses jog $n2 at $x2 in channel $chan"
            }
        }
        lappend drawn [list $net $x $lo $hi]
        rect m2 [expr {$x-0.1}] $lo [expr {$x+0.1}] $hi
        via 2 $x $ty
    }
    foreach {net x} $out {
        set ty [dict get $track $net]
        via 3 $x $ty
        dict lappend ::climbs [list $net $x] $ty
    }
}

# ---- comparator and pnp branch above the core pmos ----
# the low channel also takes the bars' lower heads; above the core pmos it must clear their vcp line and stripes
channel low 70.4 -1 66.0 {0 48.3 67.95}
channel g1 83.0 1 85.4
channel sda 97.98 1 99.78
set p1 71.1; set n1 86.1

# P1: the pnp branch's current copy (MPR, MPCR: one finger of MP1 each), the mirror load, the second stage
part sg13_hv_pmos xmpcr 20.5 $p1 10 2 1 {vr pr1} vcp low g1
part sg13_hv_pmos xmpr 23.9 $p1 10 2 1 {pr1 vdd} vbp low g1 0
part sg13_hv_pmos xmlb 30.0 $p1 5 5 1 {cmpd vdd} cmpd low g1
part sg13_hv_pmos xmla 36.4 $p1 5 5 1 {cmpo vdd} cmpd low g1 0
part sg13_hv_pmos xms2p 42.0 $p1 2 1 1 {vok vdd} cmpo low g1

# N1: the pair as A B B A in one orientation, a dummy at each end, and the tail
part sg13_hv_nmos xmcd1 22.2 $n1 10 2 1 {vss vss} vss sda sda
foreach {name x net d} {xmca1 25.6 tap cmpo xmcb1 29.0 vr cmpd xmcb2 32.4 vr cmpd xmca2 35.8 tap cmpo} {
    part sg13_hv_nmos $name $x $n1 10 2 1 [list $d cs] $net sda g1 0
}
part sg13_hv_nmos xmcd2 39.2 $n1 10 2 1 {vss vss} vss sda sda 0
part sg13_hv_nmos xmct 43.3 $n1 1.25 1 1 {cs vss} vbn sda g1

# QR above the pair, emitter ew x el; collector and base on the collector ring's tie
set ew 4; set el 2
set qx 41.265; set qy [expr {[lindex [dict get $channels sda] 2] + 0.7 + $el / 2.0 + 1.695}]
box 0 0 0 0
magic::gencell sg13g2::pnpMPA xqr w $ew l $el
select cell xqr
lassign [box values] x1 y1 x2 y2
move to [expr {$qx - ($x2 - $x1) / 2.0}]um [expr {$qy - ($y2 - $y1) / 2.0}]um
select clear
rect m1 [expr {$qx+1.0}] [expr {$qy - $el / 2.0 - 1.8}] [expr {$qx+1.3}] [expr {$qy - $el / 2.0 - 0.28}]
set x [expr {$qx - $ew / 2.0 - 1.765}]; set y [expr {$qy - $el / 2.0 - 1.445}]
rect m1 [expr {$x-0.15}] [expr {$y-0.3}] [expr {$x+0.15}] [expr {$y+0.3}]
via 1 $x $y
jog sda vss $x $y
jog sda ve $qx $qy

# ---- timer and Schmitt trigger, under the buses at the right ----
channel sdb 43.9 -1 41.2
channel g2 47.48 1 51.08
channel sdp2 54.91 1 58.5
set n2 44.6; set p2 51.78

# N2: INV H, the timer's discharge, the Schmitt trigger's nmos (SN1 and SN2 as one two-finger part), the
# second stage's sink
part sg13_hv_nmos xmihn 91.925 $n2 1 0.45 1 {okn vss} vok sdb g2
part sg13_hv_nmos xmtd1 94.975 $n2 1 0.45 1 {t vss} okn sdb g2
part sg13_hv_nmos xmtd2 98.025 $n2 1 0.45 1 {t vss} sun sdb g2
part sg13_hv_nmos xsn 101.49 $n2 1 0.45 2 {vss sn sto} t sdb g2
part sg13_hv_nmos xsnf 104.955 $n2 1 0.45 1 {sn vdd} sto sdb g2
part sg13_hv_nmos xms2n 109.42 $n2 0.5 2 1 {vok vss} vbn sdb g2

# P2: INV H, MH, the Schmitt trigger's pmos (SP1 and SP2 as one part, feedback SPF), the timer's charge
part sg13_hv_pmos xmihp 91.925 $p2 1 0.45 1 {okn vdd} vok sdp2 g2
part sg13_hv_pmos xmh 96.1 $p2 1 0.45 1 {nh vdd} okn sdp2 g2
part sg13_hv_pmos xsp 101.49 $p2 1 0.45 2 {vdd sp sto} t sdp2 g2
part sg13_hv_pmos xspf 104.955 $p2 1 0.45 1 {sp vss} sto sdp2 g2
part sg13_hv_pmos xmtc 108.78 $p2 1.25 2 1 {t vdd} vbp sdp2 g2

# ---- RT, RH, RTOP, RBOT: unit bars at a pitch of 0.8 um, wired in the low channel and one above ----
# name: generator, bars, bar length, first and last net, both at the bottom
set rcy 89.505
channel top [expr {$rcy + 18.405 + 0.7}] 1 [expr {$rcy + 18.405 + 1.3}]
set x 48.4
foreach {name gen n l a b} {rt rppd 22 35 vr ve rh rhigh 4 23.25 vdd nh rtop rhigh 32 36.25 nh tap rbot rhigh 32 36.25 tap vss} {
    # rhigh keeps its pSD apart from the rppd bars' (layout/gds_post.py gives it nSD)
    if {$name eq "rh"} { set x [expr {$x + 0.5}] }
    # SalBlock of a longer bar needs room beside a shorter one
    if {$name eq "rtop"} { set x [expr {$x + 0.2}] }
    set hy [expr {$l / 2.0 + 0.28}]
    for {set j 0} {$j < $n} {incr j} {
        box 0 0 0 0
        magic::gencell sg13g2::$gen x${name}$j w 0.5 l $l bar 0 guard 0 vias 0
        select cell x${name}$j
        lassign [box values] x1 y1 x2 y2
        move to [expr {$x - ($x2 - $x1) / 2.0}]um [expr {$rcy - ($y2 - $y1) / 2.0}]um
        select clear
        # links alternate top and bottom
        set down [expr {$j == 0 ? $a : "$name.[expr {$j-1}]"}]
        set up [expr {$j == $n-1 ? $b : "$name.$j"}]
        if {$j % 2} { lassign [list $up $down] down up }
        foreach sgn {-1 1} net [list $down $up] {
            set y [expr {$rcy + $sgn * $hy}]
            rect m1 [expr {$x-0.23}] [expr {$y-0.12}] [expr {$x+0.23}] [expr {$y+0.12}]
            via 1 $x $y
            jog [expr {$sgn < 0 ? "low" : "top"}] $net $x $y
        }
        set x [expr {$x + 0.8}]
    }
}

# ---- CT, CR and CE over the bars ----
# A MIM centred on (cx, cy), its bottom plate on the vss trunk at xv; the top plate leaves on TopMetal1 to
# an M5 island at (tx, cy), where net climbs.
proc mim {name w cx cy xv net tx} {
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $w l $w
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$cx - ($x2 - $x1) / 2.0}]um [expr {$cy - ($y2 - $y1) / 2.0}]um
    select clear
    set h [expr {$w / 2.0 - 1.0}]
    foreach d {-1 -0.5 0 0.5 1} {
        via 4 $xv [expr {$cy + $d * $h}]
        dict lappend ::climbs [list vss $xv] [expr {$cy + $d * $h}]
    }
    rect m6 [expr {$tx-0.82}] [expr {$cy-0.82}] [expr {$cx - $w / 2.0 + 2.0}] [expr {$cy+0.82}]
    rect via5 [expr {$tx-0.31}] [expr {$cy-0.31}] [expr {$tx+0.31}] [expr {$cy+0.31}]
    rect m5 [expr {$tx-0.5}] [expr {$cy-0.5}] [expr {$tx+0.5}] [expr {$cy+0.5}]
    via 4 $tx $cy
    dict lappend ::climbs [list $net $tx] $cy
}
mim xct 18 110.6 98.0 $vss_right t 99.6
# CR and CE share one bottom plate over RT, fed from the vss bus at x 61
mim xcr 8.14 57.0 77.0 61.0 vr 49.8
mim xce 8.14 57.0 86.4 61.0 ve 45.6
rect m5 52.33 81.5 61.67 81.9

# ---- channels and trunks ----
set left {vss 15.0 vdd 16.5 cmpd 28.6 vr 30.6 tap 32.4 cmpo 34.2 vcp 42.4 vbp 43.2 vbn 44.0 ve 45.6}
set right {vbp 82.4 vbn 83.2 sun 84.8 sto 89.6 vok 90.4 okn 93.5 nh 96.2 t 99.6 vss 112.0 vdd 113.4}
route low {vdd 16.5 cmpd 28.6 vr 30.6 tap 32.4 cmpo 34.2 ve 45.6 vr 49.8 vok 90.4 nh 96.2 vss 112.0}
route g1 $left
route sda $left
foreach chan {sdb g2 sdp2} { route $chan $right }
route top {}
# down to the core's trunks and to the buses, each with its own via
foreach {net x y} {vdd 16.5 62.28 vss 15.0 45.5 vss 112.0 39.5 vcp 42.4 67.4} {
    dict lappend climbs [list $net $x] $y
}
foreach {net x} {vbp 43.2 vbn 44.0 vss 61.0 vbp 82.4 vbn 83.2 sun 84.8 sto 89.6 vdd 113.4} {
    dict lappend climbs [list $net $x] [lindex [dict get $buses $net] 0]
    tobus $net $x
}
dict for {key ys} $climbs {
    lassign $key net x
    trunk $net $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] [expr {$net in {vdd vss} ? 0.5 : 0.15}]
}
# the shield between bias and logic trunks goes on up beside them
trunk vss 84.0 45.5 [lindex [dict get $channels g2] 2]

# ---- buses ----
dict for {net xs} $busx {
    lassign [dict get $buses $net] y hw
    rect m5 [expr {[tcl::mathfunc::min {*}$xs]-0.3}] [expr {$y-$hw}] [expr {[tcl::mathfunc::max {*}$xs]+0.3}] [expr {$y+$hw}]
}

# ---- ports ----
proc pin {name layer x y} { box ${x}um ${y}um ${x}um ${y}um; label $name c $layer; port make }
foreach net {vbn vcn vcp vcno vbp bias_ok bias_ok_lv vddd} {
    lassign [dict get $buses $net] y
    pin $net m5 [lindex [dict get $busx $net] 0] $y
}
pin vdd m4 $vdd_left 30.0
pin vss m3 40.0 0.0

select top cell
gds write $out/cunsc_bias.gds

# Magic leaves EXTBlock out of rppd and rhigh, and nSD out of rhigh: layout/gds_post.py adds them
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
exec $python layout/gds_post.py $out/cunsc_bias.gds --extblock-bars --nsd-rhigh

} message]} {
    puts stderr "cunsc_bias.tcl: $message"
    exit 1
}
quit -noprompt
