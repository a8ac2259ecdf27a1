# Elliptic functions after S. J. Orfanidis, "Lecture Notes on Elliptic Filter Design" (2006), sections 3-6,
# in the Landen formulation (descending moduli, cde(u,k) = cd(u K, k)).

namespace eval ::ell {
    variable pi [expr {acos(-1.0)}]
}

# ---- COMPLEX ARITHMETIC ----
proc ::ell::c {re {im 0.0}} { list [expr {double($re)}] [expr {double($im)}] }
proc ::ell::cadd {a b} { list [expr {[lindex $a 0]+[lindex $b 0]}] [expr {[lindex $a 1]+[lindex $b 1]}] }
proc ::ell::csub {a b} { list [expr {[lindex $a 0]-[lindex $b 0]}] [expr {[lindex $a 1]-[lindex $b 1]}] }
proc ::ell::cmul {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}
proc ::ell::cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    if {$d == 0.0} { error "complex division by zero" }
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}
proc ::ell::cscale {a s} { list [expr {[lindex $a 0]*$s}] [expr {[lindex $a 1]*$s}] }
proc ::ell::cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }
proc ::ell::carg {a} { expr {atan2([lindex $a 1], [lindex $a 0])} }
proc ::ell::csqrt {a} {
    set r [cabs $a]; set t [carg $a]
    list [expr {sqrt($r)*cos($t/2.0)}] [expr {sqrt($r)*sin($t/2.0)}]
}
proc ::ell::cexp {a} {
    lassign $a ar ai
    list [expr {exp($ar)*cos($ai)}] [expr {exp($ar)*sin($ai)}]
}
proc ::ell::ccos {a} {
    lassign $a x y
    list [expr {cos($x)*cosh($y)}] [expr {-sin($x)*sinh($y)}]
}
proc ::ell::csin {a} {
    lassign $a x y
    list [expr {sin($x)*cosh($y)}] [expr {cos($x)*sinh($y)}]
}
# complex arcsin: -j log(j w + sqrt(1 - w^2))
proc ::ell::casin {w} {
    set one [c 1]
    set r [csqrt [csub $one [cmul $w $w]]]
    set jw [cmul [c 0 1] $w]
    set s [cadd $jw $r]
    set l [list [expr {log([cabs $s])}] [carg $s]]
    cmul [c 0 -1] $l
}

# ---- LANDEN MODULI AND ELLIPTIC FUNCTIONS ----
proc ::ell::landen {k {m 12}} {
    set v {}
    for {set n 0} {$n < $m} {incr n} {
        set kp [expr {sqrt(1.0 - $k*$k)}]
        set k [expr {pow($k/(1.0 + $kp), 2)}]
        lappend v $k
    }
    return $v
}
# complete integral K(k)
proc ::ell::K {k} {
    variable pi
    set p [expr {$pi/2.0}]
    foreach kn [landen $k] { set p [expr {$p*(1.0 + $kn)}] }
    return $p
}
# cde(u,k) = cd(u K, k), u complex
proc ::ell::cde {u k} {
    variable pi
    set v [landen $k]
    set w [ccos [cscale $u [expr {$pi/2.0}]]]
    for {set n [expr {[llength $v]-1}]} {$n >= 0} {incr n -1} {
        set kn [lindex $v $n]
        set num [cscale $w [expr {1.0 + $kn}]]
        set den [cadd [c 1] [cscale [cmul $w $w] $kn]]
        set w [cdiv $num $den]
    }
    return $w
}
# sne(u,k) = sn(u K, k), u complex
proc ::ell::sne {u k} {
    variable pi
    set v [landen $k]
    set w [csin [cscale $u [expr {$pi/2.0}]]]
    for {set n [expr {[llength $v]-1}]} {$n >= 0} {incr n -1} {
        set kn [lindex $v $n]
        set num [cscale $w [expr {1.0 + $kn}]]
        set den [cadd [c 1] [cscale [cmul $w $w] $kn]]
        set w [cdiv $num $den]
    }
    return $w
}
# inverse of sne
proc ::ell::asne {w k} {
    variable pi
    set v [landen $k]
    set kprev $k
    foreach kn $v {
        set r [csqrt [csub [c 1] [cscale [cmul $w $w] [expr {$kprev*$kprev}]]]]
        set den [cscale [cadd [c 1] $r] [expr {1.0 + $kn}]]
        set w [cdiv [cscale $w 2.0] $den]
        set kprev $kn
    }
    cscale [casin $w] [expr {2.0/$pi}]
}

# ---- APPROXIMATION ----
# Frequencies are normalised to the passband edge. For odd order N, with L = (N-1)/2 and u_i = (2i-1)/N:
#   transmission zeros   Omega_z,i = 1 / (k cde(u_i, k))
#   reflection zeros     0 and cde(u_i, k)
#   poles                p_i = j cde(u_i - j v0, k),  p_0 = j sne(j v0, k),  v0 = -j asne(j/eps_p, k1) / N
#   degree equation      k1 = k^N prod sne(u_i, k)^4,  eps_s = eps_p / k1
proc ::ell::approx {n rho theta_deg} {
    variable pi
    if {$n % 2 != 1} { error "only odd orders are handled" }
    set k [expr {sin($theta_deg*$pi/180.0)}]
    set eps_p [expr {$rho/sqrt(1.0 - $rho*$rho)}]
    set L [expr {($n-1)/2}]
    set prod 1.0
    set zeros {}; set rzeros {}; set us {}
    for {set i 1} {$i <= $L} {incr i} {
        set u [expr {(2.0*$i - 1.0)/$n}]
        lappend us $u
        set s [lindex [sne [c $u] $k] 0]
        set prod [expr {$prod*pow($s, 4)}]
        set cd [lindex [cde [c $u] $k] 0]
        lappend rzeros $cd
        lappend zeros [expr {1.0/($k*$cd)}]
    }
    set k1 [expr {pow($k, $n)*$prod}]
    set eps_s [expr {$eps_p/$k1}]
    # v0 from the passband ripple
    set a [asne [c 0 [expr {1.0/$eps_p}]] $k1]
    set v0 [cscale [cmul [c 0 -1] $a] [expr {1.0/$n}]]
    set poles {}
    foreach u $us {
        set arg [csub [c $u] [cmul [c 0 1] $v0]]
        set p [cmul [c 0 1] [cde $arg $k]]
        lappend poles $p [list [lindex $p 0] [expr {-[lindex $p 1]}]]
    }
    lappend poles [cmul [c 0 1] [sne [cmul [c 0 1] $v0] $k]]
    dict create n $n k $k eps_p $eps_p eps_s $eps_s \
        ap_db [expr {10.0*log10(1.0 + $eps_p*$eps_p)}] \
        as_db [expr {10.0*log10(1.0 + $eps_s*$eps_s)}] \
        ws [expr {1.0/$k}] zeros $zeros rzeros $rzeros poles $poles
}

# ---- REAL POLYNOMIALS ----
# coefficient lists, lowest power first
proc ::ell::pmul {a b} {
    set r [lrepeat [expr {[llength $a]+[llength $b]-1}] 0.0]
    set i 0
    foreach x $a {
        set j 0
        foreach y $b {
            lset r [expr {$i+$j}] [expr {[lindex $r [expr {$i+$j}]] + $x*$y}]
            incr j
        }
        incr i
    }
    return $r
}
# monic polynomial from roots
proc ::ell::pfromroots {roots} {
    set re {1.0}; set im {0.0}
    foreach r $roots {
        lassign $r rr ri
        # (x - r) * p
        set nre [lrepeat [expr {[llength $re]+1}] 0.0]
        set nim [lrepeat [expr {[llength $re]+1}] 0.0]
        for {set i 0} {$i < [llength $re]} {incr i} {
            set pr [lindex $re $i]; set pi_ [lindex $im $i]
            lset nre [expr {$i+1}] [expr {[lindex $nre [expr {$i+1}]] + $pr}]
            lset nim [expr {$i+1}] [expr {[lindex $nim [expr {$i+1}]] + $pi_}]
            lset nre $i [expr {[lindex $nre $i] - ($rr*$pr - $ri*$pi_)}]
            lset nim $i [expr {[lindex $nim $i] - ($rr*$pi_ + $ri*$pr)}]
        }
        set re $nre; set im $nim
    }
    foreach x $im { if {abs($x) > 1e-9} { error "roots are not in conjugate pairs" } }
    return $re
}
proc ::ell::peval {p s} {
    set r [c 0]
    for {set i [expr {[llength $p]-1}]} {$i >= 0} {incr i -1} {
        set r [cadd [cmul $r $s] [c [lindex $p $i]]]
    }
    return $r
}

# ---- C05 LADDER ----
# shunt C1, series L2||C2, shunt C3, series L4||C4, shunt C5, Rs = RL = 1
# V5/Vs at s, 1/2 at DC
proc ::ell::ladder_h {el s} {
    dict with el {}
    # from the load, V5 = 1
    set V5 [c 1]
    set I5 [cadd [c 1] [cmul $s [c $c5]]]
    # series tank 4: Z = 1 / (s C4 + 1/(s L4))
    set Y4 [cadd [cmul $s [c $c4]] [cdiv [c 1] [cmul $s [c $l4]]]]
    set V3 [cadd $V5 [cdiv $I5 $Y4]]
    set I3 [cadd $I5 [cmul [cmul $s [c $c3]] $V3]]
    set Y2 [cadd [cmul $s [c $c2]] [cdiv [c 1] [cmul $s [c $l2]]]]
    set V1 [cadd $V3 [cdiv $I3 $Y2]]
    set I1 [cadd $I3 [cmul [cmul $s [c $c1]] $V1]]
    set Vs [cadd $V1 $I1]
    cdiv $V5 $Vs
}
# transducer loss, -20 log |2 H|
proc ::ell::ladder_loss_db {el w} {
    # A tank's resonance passes no power and reads 400 dB.
    if {$w == 0.0} { return 0.0 }
    if {[catch {ladder_h $el [c 0 $w]} h]} { return 400.0 }
    set m [cabs $h]
    if {$m <= 0.0} { return 400.0 }
    expr {-20.0*log10(2.0*$m)}
}

# ladder ripple, loss and zeros
proc ::ell::analyse {el ws} {
    set rip 0.0
    for {set i 0} {$i <= 4000} {incr i} {
        set w [expr {$i/4000.0}]
        set a [ladder_loss_db $el $w]
        if {$a > $rip} { set rip $a }
    }
    dict with el {}
    set z1 [expr {1.0/sqrt($l2*$c2)}]
    set z2 [expr {1.0/sqrt($l4*$c4)}]
    # log grid from ws to 100 ws
    set amin 1e9
    set n 6000
    set prev {}
    for {set i 0} {$i <= $n} {incr i} {
        set w [expr {$ws*pow(100.0, double($i)/$n)}]
        set a [ladder_loss_db $el $w]
        if {$a < $amin} { set amin $a }
    }
    # refined local minima
    foreach {lo hi} [list $z1 $z2 $z2 [expr {100.0*$ws}] $ws $z1] {
        set amin [expr {min($amin, [golden_min $el $lo $hi])}]
    }
    dict create ripple_db $rip as_db $amin a_ws_db [ladder_loss_db $el $ws] zeros [list $z1 $z2]
}
proc ::ell::golden_min {el lo hi} {
    set g [expr {(sqrt(5.0)-1.0)/2.0}]
    set a $lo; set b $hi
    set x1 [expr {$b - $g*($b-$a)}]; set x2 [expr {$a + $g*($b-$a)}]
    set f1 [ladder_loss_db $el $x1]; set f2 [ladder_loss_db $el $x2]
    for {set i 0} {$i < 120} {incr i} {
        if {$f1 < $f2} {
            set b $x2; set x2 $x1; set f2 $f1
            set x1 [expr {$b - $g*($b-$a)}]; set f1 [ladder_loss_db $el $x1]
        } else {
            set a $x1; set x1 $x2; set f1 $f2
            set x2 [expr {$a + $g*($b-$a)}]; set f2 [ladder_loss_db $el $x2]
        }
    }
    expr {min($f1, $f2, [ladder_loss_db $el $lo], [ladder_loss_db $el $hi])}
}
