# ---- DEVICES (as in spice/cunsc_ota.sp) ----
# name    type  W    L    ng  d    g    s
set devices {
    MT    p     300  2    30  s    vbp  vdd
    M1    p     40   2    4   na   inp  s
    M2    p     40   2    4   nb   inm  s
    M3TA  n     4    1    1   na   na   xa
    M3TB  n     4    1    1   nb   nb   xb
    M3A   n     9    1.5  5   xa   xa   vss
    M3B   n     9    1.5  5   xb   xb   vss
    M6A   n     4    1    1   na   nb   r6a
    M6B   n     4    1    1   nb   na   r6b
    MS6A  n     20   1    2   r6a  vcn  e6a
    MS6B  n     20   1    2   r6b  vcn  e6b
    M10   n     14.4 1.5  8   n10  xa   vss
    M10C  n     40   1    4   out  vcno n10
    M8    n     14.4 1.5  8   n8   xb   vss
    M8C   n     40   1    4   pm   vcno n8
    M9    p     40   1    4   p9   pm   vdd
    M5    p     40   1    4   p5   pm   vdd
    M9C   p     60   1    6   pm   vcp  p9
    M5C   p     60   1    6   out  vcp  p5
}
# rppd from its high end to vss
# name    W    L   high
set resistors {
    R6A   0.5  40  e6a
    R6B   0.5  40  e6b
}

foreach {name type w l ng d g s} $devices {
    set dev($name) [list $type [expr {double($w) / $ng}] $l $ng $d $g $s]
}
proc nfingers {name} { lindex $::dev($name) 3 }
proc finger_w {name} { lindex $::dev($name) 1 }
proc finger_l {name} { lindex $::dev($name) 2 }

set out_dir build/layout
file mkdir $out_dir

# ---- DRAWING ----
set pitch 0.8   ;# Metal2 and Metal3 tracks
set vias {}

proc grid {v} { expr {round($v * 200.0) / 200.0} }
proc rect {layer x0 y0 x1 y1} {
    box values [grid [expr {min($x0,$x1)}]]um [grid [expr {min($y0,$y1)}]]um \
        [grid [expr {max($x0,$x1)}]]um [grid [expr {max($y0,$y1)}]]um
    paint $layer
}
# Wires are 0.38 um wide, under the 0.39 um where the wide-line spacing starts.
proc hwire {layer x0 x1 y {width 0.38}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x0,$x1) - 0.2}] [expr {$y - $h}] [expr {max($x0,$x1) + 0.2}] [expr {$y + $h}]
}
proc vwire {layer x y0 y1 {width 0.38}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y0 [expr {$x + $h}] $y1
}
# Vias are painted last: metal painted over a via would take its place.
proc via {cut x y {pad 0.3}} { lappend ::vias [list $cut $x $y $pad] }
proc paint_vias {} {
    array set metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}}
    foreach v $::vias {
        lassign $v cut x y pad
        set h [expr {$pad / 2.0}]
        foreach layer $metals($cut) { rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
    }
    foreach v $::vias {
        lassign $v cut x y
        rect $cut [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    }
}
proc stack {x y top} {
    foreach cut {via1 via2 via3} {
        via $cut $x $y 0.42
        if {$cut eq $top} break
    }
}

# centre-line tap ring (LU.c)
proc ring {x0 y0 x1 y1 diff cont} {
    foreach {layer h} [list $diff 0.3 m1 0.3 $cont 0.1] {
        rect $layer [expr {$x0-$h}] [expr {$y0-$h}] [expr {$x1+$h}] [expr {$y0+$h}]
        rect $layer [expr {$x0-$h}] [expr {$y1-$h}] [expr {$x1+$h}] [expr {$y1+$h}]
        rect $layer [expr {$x0-$h}] [expr {$y0-$h}] [expr {$x0+$h}] [expr {$y1+$h}]
        rect $layer [expr {$x1-$h}] [expr {$y0-$h}] [expr {$x1+$h}] [expr {$y1+$h}]
    }
}
proc tap_strip {x0 x1 y diff cont} {
    foreach {layer h} [list $diff 0.3 m1 0.3 $cont 0.1] {
        rect $layer [expr {$x0-$h}] [expr {$y-$h}] [expr {$x1+$h}] [expr {$y+$h}]
    }
}
# one generator cell a parameter set
proc generated {device args} {
    if {![info exists ::generated($device,$args)]} {
        set ::generated($device,$args) [magic::gencell_makecell sg13g2::$device {*}$args]
        load cunsc_ota
    }
    return $::generated($device,$args)
}
proc port_label {name layer x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    port make
}

# ---- FINGER PATTERNS ----
proc fingers {name {n ""}} {
    if {$n eq ""} { set n [nfingers $name] }
    lrepeat $n $name
}

# ABBA fingers
proc abba {a b n} {
    set seq {}
    for {set i 0} {$i < $n} {incr i} { lappend seq [expr {$i % 4 == 0 || $i % 4 == 3 ? $a : $b}] }
    return $seq
}

# mirror row side
proc mirror_side {in out} {
    set pin [expr {[nfingers $in] / 2}]
    set n [expr {$pin + [nfingers $out] / 2}]
    set slots [lrepeat $n $out]
    for {set i 0} {$i < $pin} {incr i} { lset slots [expr {int(($i + 0.5) * $n / $pin)}] $in }
    set middle {}
    if {[nfingers $in] % 2} { lappend middle $in }
    if {[nfingers $out] % 2} { lappend middle $out }
    set seq {}
    for {set i 0} {$i <= $n} {incr i} {
        if {$i == $n / 2} { lappend seq {*}$middle }
        if {$i < $n} { lappend seq [lindex $slots $i] [lindex $slots $i] }
    }
    return $seq
}

# ---- ROWS ----
# Strips sit on a grid of pitch L + 0.38 um with the gates halfway, and 'break' in a gate list ends a diffusion
# island. An end dummy takes its neighbour's net on every terminal, so that LVS drops it as shorted.
proc finger_nets {f} { lrange $::dev($f) 4 6 }
proc solve {seq} {
    set lead 0; set trail 0
    while {[lindex $seq 0] eq "dummy"} { incr lead; set seq [lrange $seq 1 end] }
    while {[lindex $seq end] eq "dummy"} { incr trail; set seq [lrange $seq 0 end-1] }
    set strips {}; set gates {}; set last ""
    for {set i 0} {$i < [llength $seq]} {incr i} {
        set f [lindex $seq $i]
        lassign [finger_nets $f] d g s
        if {$last eq $d} {
            set last $s
        } elseif {$last eq $s} {
            set last $d
        } else {
            if {$last ne ""} { lappend gates break }
            # a new island starts on its source, unless it shares the source with a different next device
            set next [lindex $seq [expr {$i + 1}]]
            set first $s; set last $d
            if {$next ne "" && $next ne $f && $s in [finger_nets $next]} { set first $d; set last $s }
            lappend strips $first
        }
        lappend strips $last
        lappend gates $g
    }
    set first [lrepeat $lead [lindex $strips 0]]
    set last [lrepeat $trail [lindex $strips end]]
    list [concat $first $strips $last] [concat $first $gates $last]
}
# a row's gate nets
proc gate_nets {solved} {
    set nets {}
    foreach net [lindex $solved 1] { if {$net ne "break" && $net ni $nets} { lappend nets $net } }
    return $nets
}
proc mirror_row {solved map} {
    lassign $solved strips gates
    list [string map $map [lreverse $strips]] [string map $map [lreverse $gates]]
}
proc join_rows {a b} {
    lassign $a sa ga; lassign $b sb gb
    if {[lindex $sa end] eq [lindex $sb 0]} {
        return [list [concat $sa [lrange $sb 1 end]] [concat $ga $gb]]
    }
    list [concat $sa $sb] [concat $ga break $gb]
}

# X0 first strip, Y0 lower diffusion edge, UP gate contacts above; OVER, AWAY and GATES nets on tracks
proc row {name type w l x0 y0 up solved over away gates} {
    global pitch
    lassign $solved strips gates_of
    set p [expr {$l + 0.38}]
    set dir [expr {$up ? 1 : -1}]
    set sd_edge [expr {$up ? $y0 : $y0 + $w}]
    set gate_edge [expr {$up ? $y0 + $w : $y0}]
    set tracks {}
    set j 0
    foreach net $over { dict set tracks $net [expr {$sd_edge + $dir * (0.55 + $j * $pitch)}]; incr j }
    if {0.55 + ($j - 1) * $pitch > $w - 0.5} { error "$name: [llength $over] tracks do not fit over W = $w" }
    set j 0
    foreach net $away { dict set tracks $net [expr {$sd_edge - $dir * (0.75 + $j * $pitch)}]; incr j }
    set gtracks {}
    set j 0
    foreach net $gates { dict set gtracks $net [expr {$gate_edge + $dir * (1.02 + $j * $pitch)}]; incr j }
    foreach net [concat $strips $gates_of] {
        if {$net ne "break" && ![dict exists $tracks $net] && ![dict exists $gtracks $net]} {
            error "$name: no track for $net"
        }
    }
    set islands {}
    set first 0
    set n [llength $gates_of]
    for {set i 0} {$i <= $n} {incr i} {
        if {$i == $n || [lindex $gates_of $i] eq "break"} {
            lappend islands [list $first [expr {$i - $first}]]
            set first [expr {$i + 1}]
        }
    }
    set ::row($name) [dict create type $type w $w l $l x0 $x0 y0 $y0 up $up p $p strips $strips \
        gates_of $gates_of islands $islands tracks $tracks gtracks $gtracks]
}
# row height above and below
proc row_height {w over away gates} {
    list [expr {$w + 1.02 + (max([llength $gates], 1) - 1) * $::pitch + 0.4}] \
         [expr {[llength $away] ? 0.75 + ([llength $away] - 1) * $::pitch + 0.4 : 0.4}]
}

proc strip_x {name k} { expr {[dict get $::row($name) x0] + $k * [dict get $::row($name) p]} }
proc gate_x {name k} { expr {[strip_x $name $k] + [dict get $::row($name) p] / 2.0} }
proc track_y {name net} {
    if {[dict exists $::row($name) tracks $net]} { return [dict get $::row($name) tracks $net] }
    dict get $::row($name) gtracks $net
}
proc gate_y {name net} { dict get $::row($name) gtracks $net }
proc row_bottom {name} {
    set r $::row($name)
    set ys [concat [dict get $r y0] [dict values [dict get $r tracks]] [dict values [dict get $r gtracks]]]
    expr {min([tcl::mathfunc::min {*}$ys], [dict get $r y0]) - 0.4}
}
proc row_top {name} {
    set r $::row($name)
    set ys [concat [expr {[dict get $r y0] + [dict get $r w]}] [dict values [dict get $r tracks]] [dict values [dict get $r gtracks]]]
    expr {[tcl::mathfunc::max {*}$ys] + 0.4}
}
proc row_left {name} { expr {[strip_x $name 0] - 0.5} }
proc row_right {name} { expr {[strip_x $name [expr {[llength [dict get $::row($name) strips]] - 1}]] + 0.5} }

# Metal3 or tap-ring trunks
set trunks {}
proc trunk {net x rows {kind m3}} { lappend ::trunks [list $net $x $rows $kind] }

proc draw_trunks {} {
    foreach t $::trunks {
        lassign $t net x rows kind
        if {$kind ne "m3"} continue
        set ys {}
        foreach name $rows {
            set r $::row($name)
            foreach key {tracks gtracks} { if {[dict exists $r $key $net]} { lappend ys [dict get $r $key $net] } }
        }
        vwire m3 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    }
}

proc draw_row {name} {
    set r $::row($name)
    dict with r {}
    set kind [expr {$type eq "p" ? "sg13_hv_pmos" : "sg13_hv_nmos"}]

    # one generator cell an island
    foreach island $islands {
        lassign $island first nf
        set cell [generated $kind w $w l $l nf $nf m 1 guard 0 topc 1 botc 0 \
            conn_gates 0 viasrc 0 viadrn 0 viagate 0 full_metal 0 doports 0]
        set cx [grid [expr {$x0 + ($first + $nf / 2.0) * $p}]]
        set cy [grid [expr {$y0 + $w / 2.0 + ($up ? 0.095 : -0.095)}]]
        box values ${cx}um ${cy}um ${cx}um ${cy}um
        if {$up} { getcell $cell child 0 0 } else { getcell $cell v child 0 0 }
    }

    # strips and gates onto their tracks
    set pins [dict create]
    set k 0
    foreach net $strips {
        set x [strip_x $name $k]
        set y [dict get $tracks $net]
        if {$y < $y0} { vwire m1 $x [expr {$y - 0.15}] [expr {$y0 + 0.3}] 0.26 }
        if {$y > $y0 + $w} { vwire m1 $x [expr {$y0 + $w - 0.3}] [expr {$y + 0.15}] 0.26 }
        via via1 $x $y
        dict lappend pins s:$net $x
        incr k
    }
    set k 0
    foreach net $gates_of {
        if {$net ne "break"} {
            set x [gate_x $name $k]
            set y [dict get $gtracks $net]
            set contact [expr {$up ? $y0 + $w + 0.22 : $y0 - 0.22}]
            vwire m1 $x [expr {min($contact, $y) - 0.15}] [expr {max($contact, $y) + 0.15}] 0.26
            via via1 $x $y
            dict lappend pins g:$net $x
        }
        incr k
    }
    foreach {key xs} $pins {
        set net [string range $key 2 end]
        set y [dict get [expr {[string match g:* $key] ? $gtracks : $tracks}] $net]
        foreach t $::trunks {
            lassign $t tnet tx rows tkind
            if {$tnet eq $net && $name in $rows} {
                lappend xs $tx
                via [expr {$tkind eq "m3" ? "via2" : "via1"}] $tx $y
            }
        }
        hwire m2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y
    }
}

# ---- FLOORPLAN ----
cellname create cunsc_ota
load cunsc_ota

# pmos: input pair in its own well on s, common centroid (ABBA over BAAB, s between the rows); tail and mirror
# in the well on vdd
set pair_top [abba M1 M2 [nfingers M1]]
set pair_bottom [abba M2 M1 [nfingers M2]]
set pair_w [finger_w M1]
set ip_x 2.0
set ip_y 70.0
set ip2_y [expr {$ip_y - 1.5 - $pair_w}]
set top_row [solve [list dummy {*}$pair_top dummy]]
set bottom_row [solve [list dummy {*}$pair_bottom dummy]]
row IP1 p $pair_w [finger_l M1] $ip_x $ip_y 1 $top_row {na nb} {s} [gate_nets $top_row]
row IP2 p $pair_w [finger_l M1] $ip_x $ip2_y 0 $bottom_row {nb na} {s} [gate_nets $bottom_row]

# wells 1.8 um apart (NW.b1)
set mt_x [expr {[row_right IP1] + 6.2}]
set mt_half [expr {[nfingers MT] / 2}]
row MT1 p [finger_w MT] [finger_l MT] $mt_x $ip_y 1 [solve [fingers MT $mt_half]] {vdd s} {} {vbp}
row MT2 p [finger_w MT] [finger_l MT] $mt_x $ip2_y 0 [solve [fingers MT [expr {[nfingers MT] - $mt_half}]]] {vdd s} {} {vbp}

set pm_x [expr {[row_right MT1] + 2.0}]
set pm_seq [concat [fingers M9C] [abba M9 M5 [expr {[nfingers M9] + [nfingers M5]}]] [fingers M5C]]
row PM p [finger_w M9] [finger_l M9] $pm_x $ip2_y 0 [solve $pm_seq] {p9 pm vdd p5 out} {} {vcp pm}

set p_top [tcl::mathfunc::max [row_top IP1] [row_top MT1] [row_top PM]]
set p_bottom [tcl::mathfunc::min [row_bottom IP2] [row_bottom MT2] [row_bottom PM]]

# nmos under the pair
set n_top [expr {$p_bottom - 4.0}]
set over {na nb}; set away {xa r6a r6b xb}; set gates {na nb}
lassign [row_height [finger_w M3TA] $over $away $gates] up down
set m3t_y [expr {$n_top - $up}]
row M3T n [finger_w M3TA] [finger_l M3TA] $ip_x $m3t_y 1 [solve {M3TA M6A M3TB M6B}] $over $away $gates
set over {e6a r6a r6b e6b}
lassign [row_height [finger_w MS6A] $over {} {vcn}] up down
set ms6_y [expr {[row_bottom M3T] - 1.6 - $up}]
row MS6 n [finger_w MS6A] [finger_l MS6A] $ip_x $ms6_y 1 [solve [concat [fingers MS6A] [fingers MS6B]]] $over {} {vcn}

# output cascodes under the pmos mirror
set over {n10 out n8 pm}
lassign [row_height [finger_w M10C] $over {} {vcno}] up down
row CAS n [finger_w M10C] [finger_l M10C] $pm_x [expr {$n_top - $up}] 1 [solve [concat [fingers M10C] [fingers M8C]]] $over {} {vcno}

# mirror row
set side_a [solve [list dummy {*}[mirror_side M3A M10]]]
set mirror_nets [join_rows $side_a [mirror_row $side_a {xa xb n10 n8}]]
# A grounded track runs between the gate buses xa and xb, which swing in antiphase.
set over {vss}; set away {xa n10 n8 xb}; set gates {xa vss xb}
lassign [row_height [finger_w M3A] $over $away $gates] up down
set n_mid [expr {min([row_bottom MS6], [row_bottom CAS]) - 1.6}]
row MIR n [finger_w M3A] [finger_l M3A] $ip_x [expr {$n_mid - $up}] 1 $mirror_nets $over $away $gates

# sink resistors under the mirror row
set r_y [expr {[row_bottom MIR] - 2.6}]
set r_strip_y [expr {[row_bottom MIR] - 1.0}]
set r_x [expr {$ip_x + 1.5}]
set r_len [expr {[lindex $resistors 2] + 0.86}]
set r_right [expr {$r_x + $r_len}]
set r_count [expr {[llength $resistors] / 4}]

# ---- RINGS AND STRAPS ----
set ip_ring [list [expr {[row_left IP1] - 0.9}] [expr {$p_bottom - 0.6}] [expr {[row_right IP1] + 0.9}] [expr {$p_top + 0.6}]]
set vdd_ring [list [expr {[row_left MT1] - 0.9}] [expr {$p_bottom - 0.6}] [expr {[row_right PM] + 0.9}] [expr {$p_top + 0.6}]]
set n_right [tcl::mathfunc::max [row_right CAS] [row_right MIR] [expr {$r_right + 2.0}] [expr {[row_right PM]}]]
set n_ring [list [expr {$ip_x - 1.4}] [expr {$r_y - 1.6 * $r_count}] [expr {$n_right + 0.9}] [expr {$n_top + 0.6}]]

# ---- TRUNKS ----
set col [expr {$ip_x + 0.6}]
trunk inp [expr {$col + 0.0}] {IP1 IP2}
trunk inm [expr {$col + 0.9}] {IP1 IP2}
trunk na  [expr {$col + 2.7}] {IP1 IP2 M3T}
trunk nb  [expr {$col + 3.6}] {IP1 IP2 M3T}
# xa and xb trunks mid-side
set side_gates [expr {[llength [lindex $side_a 1]] / 2}]
set mir_gates [llength [dict get $row(MIR) gates_of]]
trunk xa  [gate_x MIR $side_gates] {M3T MIR}
trunk xb  [gate_x MIR [expr {$mir_gates - 1 - $side_gates}]] {M3T MIR}
trunk e6a [expr {$col + 0.0}] {MS6}
trunk e6b [expr {$col + 1.8}] {MS6}
trunk r6a [expr {$col + 4.5}] {M3T MS6}
trunk r6b [expr {$col + 5.4}] {M3T MS6}
set s_x [expr {([lindex $ip_ring 2] + [lindex $vdd_ring 0]) / 2.0}]
trunk s $s_x {IP1 IP2 MT1 MT2}
trunk s [lindex $ip_ring 2] {IP1 IP2} m1
trunk s [lindex $ip_ring 0] {IP1 IP2} m1
trunk vbp [gate_x MT1 0] {MT1 MT2}
trunk vdd [lindex $vdd_ring 0] {MT1 MT2} m1
trunk vdd [lindex $vdd_ring 2] {PM} m1
trunk out [gate_x CAS 1] {PM CAS}
set m8c_gate [expr {[nfingers M10C] + 1}]
trunk pm  [gate_x CAS [expr {$m8c_gate + 1}]] {PM CAS}
trunk n10 [gate_x CAS 0] {CAS MIR}
trunk n8  [gate_x CAS $m8c_gate] {CAS MIR}
set vcn_x [expr {[row_right MS6] + 1.0}]
trunk vcn $vcn_x {MS6}
trunk vss [lindex $n_ring 0] {MIR} m1
trunk vss [lindex $n_ring 2] {MIR} m1

# ---- DRAW ----
foreach name [array names row] { draw_row $name }
draw_trunks

# sink resistors
set y $r_y
set first 1
foreach {name w l high} $resistors {
    set cell [generated rppd w $w l $l m 1 nx 1 guard 0 bar 0 vias 0 doports 0]
    set cx [grid [expr {$r_x + $r_len / 2.0}]]
    box values ${cx}um [grid $y]um ${cx}um [grid $y]um
    getcell $cell 90 child 0 0
    set hx [expr {$cx + $l / 2.0 + 0.28}]
    set lx [expr {$cx - $l / 2.0 - 0.28}]
    rect m1 [expr {$lx - 0.2}] [expr {$y - 0.23}] [expr {$lx + 0.2}] [expr {$y + 0.23}]
    vwire m1 $hx $y [expr {$first ? $r_strip_y : [lindex $n_ring 1]}] 0.46
    set first 0
    foreach t $trunks {
        lassign $t net tx
        if {$net eq $high} {
            via via1 $lx $y
            hwire m2 $lx $tx $y
            via via2 $tx $y
            vwire m3 $tx [expr {$y - 0.2}] [expr {[track_y MS6 $high] + 0.2}]
        }
    }
    set y [expr {$y - 1.6}]
}

# wells and rings
set nw 0.92
foreach {r net} [list $ip_ring s $vdd_ring vdd] {
    lassign $r x0 y0 x1 y1
    rect nwell [expr {$x0 - $nw}] [expr {$y0 - $nw}] [expr {$x1 + $nw}] [expr {$y1 + $nw}]
    ring $x0 $y0 $x1 $y1 hvnsd hvnsc
}
lassign $n_ring nx0 ny0 nx1 ny1
ring $nx0 $ny0 $nx1 $ny1 hvpsd hvpsc
tap_strip $nx0 [expr {[row_right MS6] + 0.4}] [expr {([row_bottom M3T] + [row_top MS6]) / 2.0}] hvpsd hvpsc
tap_strip $nx0 $nx1 [expr {([row_top MIR] + $n_mid + 1.6) / 2.0}] hvpsd hvpsc
tap_strip $nx0 $nx1 $r_strip_y hvpsd hvpsc

# vdd and vss straps
lassign $vdd_ring vx0 vy0 vx1 vy1
rect m4 [expr {$vx0 - 0.3}] [expr {$vy1 - 1.5}] [expr {$vx1 + 0.3}] [expr {$vy1 + 1.5}]
for {set x [expr {$vx0 + 0.5}]} {$x < $vx1 - 0.4} {set x [expr {$x + 2.0}]} { stack $x $vy1 via3 }
rect m4 [expr {$nx0 - 0.3}] [expr {$ny0 - 1.5}] [expr {$nx1 + 0.3}] [expr {$ny0 + 1.5}]
for {set x [expr {$nx0 + 0.5}]} {$x < $nx1 - 0.4} {set x [expr {$x + 2.0}]} { stack $x $ny0 via3 }

paint_vias

# ---- PORTS ----
port_label inp m2 [expr {$col + 0.5}] [gate_y IP1 inp]
port_label inm m2 [expr {$col + 1.4}] [gate_y IP1 inm]
port_label out m3 [gate_x CAS 1] [expr {[track_y CAS out] + 0.3}]
port_label vdd m4 [expr {$vx0 + 1.0}] $vy1
port_label vss m4 [expr {$nx0 + 1.0}] $ny0
port_label vbp m2 [expr {[gate_x MT1 0] + 0.6}] [gate_y MT1 vbp]
port_label vcn m2 [expr {$vcn_x - 0.6}] [gate_y MS6 vcn]
port_label vcp m2 [expr {[gate_x PM 0] + 0.6}] [gate_y PM vcp]
port_label vcno m2 [expr {[gate_x CAS 0] + 0.6}] [gate_y CAS vcno]
# vbn: port only, no device
set bx [expr {[lindex $vdd_ring 2] - 2.0}]
rect m3 [expr {$bx - 0.2}] [expr {$vy0 - 2.4}] [expr {$bx + 0.2}] [expr {$vy0 - 1.4}]
port_label vbn m3 $bx [expr {$vy0 - 1.9}]

# ---- OUTPUT ----
select top cell
gds write $out_dir/cunsc_ota.gds

# Magic writes no ThickGateOx between cells and no EXTBlock on rppd (layout/gds_post.py adds them)
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
exec $python layout/gds_post.py $out_dir/cunsc_ota.gds --extblock-cells --thick-oxide
quit -noprompt
