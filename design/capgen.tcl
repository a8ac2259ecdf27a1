#!/usr/bin/env tclsh
source [file join [file dirname [info script]] elliptic.tcl]

namespace eval ::capgen {
    variable fclk 256000.0
    variable fstop 4120.0        ;# prototype stopband edge maps here
    variable cmin 0.5            ;# pF, smallest capacitor on each virtual ground
    variable gain_db 0.09        ;# flat gain that centres the passband ripple
    variable ca 1.5e-3           ;# pF/um^2, cap_cmim area term at typical (kit)
    variable cp 40e-6            ;# pF/um, cap_cmim perimeter term at typical (kit)
    variable grid 0.005          ;# um, drawing grid
    variable kT85 [expr {1.380649e-23*(273.15 + 85.0)}]
    variable required {order rho_percent theta_deg rs c1 c2 l2 c3 c4 l4 c5 rl}
    # floor capacitance (pF) on an integrator output, where a light load would cross over too high
    # INT2 and INT4 hold in phase 1 / integrate in phase 2 with almost nothing on their outputs (C_L/beta 0.4 and
    # 1.4 pF without a floor, against 18.5 pF on the heaviest). INT4 holding was the lightest load of all and
    # crossed over at 18.4 MHz at fast, 3.5x below the side-node poles once the layout allowance is on them:
    # 3.0 pF there puts its crossover below INT2's. The total stays under 82 pF.
    variable floor {1 0.0 2 1.5 3 0.0 4 3.0 5 0.0}
    # estimated wiring and plate parasitics
    variable wire_vg 0.03        ;# pF on each virtual ground net
    variable wire_out 0.06       ;# pF on each OTA output net
    variable bp_frac 0.02        ;# bottom-plate parasitic as a share of the capacitor (MIM bottom plate to substrate)
    variable next_stage 2.0      ;# pF sampled from OUT in phase 2 (the next stage), plus 0.5 pF of wire
    variable next_wire 0.5
}

# ---- PROTOTYPE TABLE ----
proc ::capgen::read_table {path} {
    variable required
    if {![file readable $path]} { error "table $path: not readable" }
    set f [open $path]; set text [read $f]; close $f
    set t {}
    set ln 0
    foreach line [split $text \n] {
        incr ln
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 2} { error "table $path line $ln: expected 'name value': $line" }
        lassign $line k v
        if {$k ni $required} { error "table $path line $ln: unknown name '$k'" }
        if {[dict exists $t $k]} { error "table $path line $ln: '$k' given twice" }
        if {![string is double -strict $v] || $v <= 0} { error "table $path line $ln: '$v' is not a positive number" }
        dict set t $k [expr {double($v)}]
    }
    foreach k $required {
        if {![dict exists $t $k]} { error "table $path: '$k' is missing" }
    }
    if {[dict get $t order] != 5} { error "table $path: order must be 5" }
    if {[dict get $t rs] != 1.0 || [dict get $t rl] != 1.0} { error "table $path: terminations must be 1 Ohm" }
    return $t
}

# ---- VALIDATION AGAINST THE APPROXIMATION ----
proc ::capgen::validate {t} {
    set rho [expr {[dict get $t rho_percent]/100.0}]
    set th [dict get $t theta_deg]
    set a [::ell::approx 5 $rho $th]
    set el [dict filter $t key c* l*]
    set r [::ell::analyse $el [dict get $a ws]]
    set faults {}
    set rip_target [expr {-10.0*log10(1.0 - $rho*$rho)}]
    if {abs([dict get $r ripple_db] - $rip_target) > 0.001} {
        lappend faults [format "ripple %.4f dB, not %.4f" [dict get $r ripple_db] $rip_target]
    }
    if {abs([dict get $r as_db] - 36.12) > 0.05} {
        lappend faults [format "As %.3f dB, not 36.12 +- 0.05" [dict get $r as_db]]
    }
    if {abs([dict get $r a_ws_db] - [dict get $r as_db]) > 0.05} {
        lappend faults [format "loss at the stopband edge %.5f is %.3f dB, not As" [dict get $a ws] [dict get $r a_ws_db]]
    }
    foreach z [dict get $r zeros] za [dict get $a zeros] {
        if {abs($z/$za - 1.0) > 0.001} { lappend faults [format "zero at %.5f, approximation %.5f" $z $za] }
    }
    dict set r faults $faults
    dict set r approx $a
    return $r
}

# ---- SC LADDER ----
# Normalised units (T = 1, R = 1). The bilinear ladder equals an LDI ladder whose tank capacitors grow by
# T^2/(4 L) and whose terminations become a damping switched capacitor 2 Cr (Cr = T/2R), with the integrating
# capacitor lowered by Cr. The input branch samples IN once a period, at the end of phase 2, which gives the
# bilinear response times 1/cos(pi f T), at most +0.007 dB to 3.2 kHz. A single-ended stray-insensitive input
# cannot take the (1 + 1/z) pair of samples with one sign.
#
# Outputs v1..v5 (v5 = OUT). Odd integrators integrate in phase 1 and hold in phase 2, even ones the reverse.
# Signs: v1 = V1, v3 = -V3, v5 = V5 (the unswitched couplings C2, C4 invert), v2 = R I2, v4 = R I4.
# Branch kinds, as the charge Q into the destination's virtual ground (C_I dv = -Q):
#   uns  unswitched, from a source output                           Q = C (v(n) - v(n-1))
#   ndi  non-delayed inverting, source on in the integrating phase  Q = +C v
#   dni  delayed non-inverting, source sampled in the other phase   Q = -C v
#   dmp  the termination, ndi from the integrator's own output
# A switched branch is one capacitor from a left plate (to its source or AGND) to the integrator's shared right
# node, which goes to the virtual ground in the integrating phase and to AGND in the other (early phases).
# Returns ci {k C_I} and branches {{dst src kind C name} ...}.
proc ::capgen::sc_ladder {t} {
    variable fclk; variable fstop; variable gain_db
    set ws [expr {1.0/sin([dict get $t theta_deg]*acos(-1)/180.0)}]
    set fp [expr {$fstop/$ws}]
    # prewarped passband edge, rad per period
    set wa [expr {2.0*tan(acos(-1)*$fp/$fclk)}]
    foreach e {c1 c2 l2 c3 c4 l4 c5} { set $e [expr {[dict get $t $e]/$wa}] }
    set d2 [expr {1.0/(4.0*$l2)}]
    set d4 [expr {1.0/(4.0*$l4)}]
    set c2s [expr {$c2 + $d2}]
    set c4s [expr {$c4 + $d4}]
    set cr 0.5
    set k [expr {2.0*pow(10.0, $gain_db/20.0)}]
    set ci [dict create 1 [expr {$c1 + $c2s - $cr}] 2 $l2 3 [expr {$c2s + $c3 + $c4s}] 4 $l4 \
                5 [expr {$c4s + $c5 - $cr}]]
    set br {}
    lappend br [list 1 in dni [expr {2.0*$cr*$k}] c1in]
    lappend br [list 1 1 dmp [expr {2.0*$cr}] c1d]
    lappend br [list 1 2 ndi 1.0 c1v2]
    lappend br [list 1 3 uns $c2s c1u3]
    lappend br [list 2 1 dni 1.0 c2v1]
    lappend br [list 2 3 dni 1.0 c2v3]
    lappend br [list 3 2 ndi 1.0 c3v2]
    lappend br [list 3 4 dni 1.0 c3v4]
    lappend br [list 3 1 uns $c2s c3u1]
    lappend br [list 3 5 uns $c4s c3u5]
    lappend br [list 4 3 ndi 1.0 c4v3]
    lappend br [list 4 5 ndi 1.0 c4v5]
    lappend br [list 5 4 dni 1.0 c5v4]
    lappend br [list 5 3 uns $c4s c5u3]
    lappend br [list 5 5 dmp [expr {2.0*$cr}] c5d]
    dict create ci $ci branches $br fp $fp wa $wa k $k
}

# ---- RESPONSE FROM THE CHARGE EQUATIONS ----
# Unknowns: x1 = v1(n), x2 = v2 as held in phase 1 of period n, x3 and x4 likewise, x5 = v5(n).
# Odd rows C_I (1 - 1/z) x_k + sum Q = 0, even rows C_I (z - 1) x_k + sum Q = 0. The input u(n) is IN as
# sampled at the end of phase 2 before v_odd(n).
proc ::capgen::matrix {lad z} {
    set zi [::ell::cdiv [::ell::c 1] $z]
    set w [::ell::csub [::ell::c 1] $zi]
    set zm1 [::ell::csub $z [::ell::c 1]]
    set n [dict size [dict get $lad ci]]
    set A {}
    for {set i 0} {$i < $n} {incr i} { lappend A [lrepeat $n [::ell::c 0]] }
    set b [lrepeat $n [::ell::c 0]]
    dict for {k c} [dict get $lad ci] {
        set d [expr {$k % 2 ? $w : $zm1}]
        madd A $k $k [::ell::cscale $d $c]
    }
    foreach br [dict get $lad branches] {
        lassign $br dst src kind c
        if {$src eq "in"} {
            # input branch, Q = -C u
            lset b [expr {$dst-1}] [::ell::cadd [lindex $b [expr {$dst-1}]] [::ell::c $c]]
            continue
        }
        switch $kind {
            uns { madd A $dst $src [::ell::cscale $w $c] }
            ndi - dmp {
                if {$dst % 2 == 0 && $src == $dst} { error "own ndi on an even integrator" }
                madd A $dst $src [::ell::c $c]
            }
            dni { madd A $dst $src [::ell::c [expr {-$c}]] }
        }
    }
    list $A $b
}
proc ::capgen::madd {Avar i j v} {
    upvar $Avar A
    set i [expr {$i-1}]; set j [expr {$j-1}]
    lset A $i $j [::ell::cadd [lindex $A $i $j] $v]
}
# Gaussian elimination, partial pivoting
proc ::capgen::csolve {A b} {
    set n [llength $b]
    for {set c 0} {$c < $n} {incr c} {
        set p $c; set best [::ell::cabs [lindex $A $c $c]]
        for {set r [expr {$c+1}]} {$r < $n} {incr r} {
            set m [::ell::cabs [lindex $A $r $c]]
            if {$m > $best} { set best $m; set p $r }
        }
        if {$best == 0.0} { error "singular charge equations" }
        if {$p != $c} {
            set tmp [lindex $A $c]; lset A $c [lindex $A $p]; lset A $p $tmp
            set tmp [lindex $b $c]; lset b $c [lindex $b $p]; lset b $p $tmp
        }
        set piv [lindex $A $c $c]
        for {set r [expr {$c+1}]} {$r < $n} {incr r} {
            set f [::ell::cdiv [lindex $A $r $c] $piv]
            for {set k $c} {$k < $n} {incr k} {
                lset A $r $k [::ell::csub [lindex $A $r $k] [::ell::cmul $f [lindex $A $c $k]]]
            }
            lset b $r [::ell::csub [lindex $b $r] [::ell::cmul $f [lindex $b $c]]]
        }
    }
    set x [lrepeat $n [::ell::c 0]]
    for {set r [expr {$n-1}]} {$r >= 0} {incr r -1} {
        set s [lindex $b $r]
        for {set k [expr {$r+1}]} {$k < $n} {incr k} {
            set s [::ell::csub $s [::ell::cmul [lindex $A $r $k] [lindex $x $k]]]
        }
        lset x $r [::ell::cdiv $s [lindex $A $r $r]]
    }
    return $x
}
# every output per unit input at f (Hz), or per unit charge into virtual ground rhs
proc ::capgen::resp {lad f {rhs input}} {
    variable fclk
    set th [expr {2.0*acos(-1)*$f/$fclk}]
    set z [::ell::c [expr {cos($th)}] [expr {sin($th)}]]
    lassign [matrix $lad $z] A b
    if {$rhs ne "input"} {
        set b [lrepeat [llength $b] [::ell::c 0]]
        lset b [expr {$rhs-1}] [::ell::c 1]
    }
    csolve $A $b
}
proc ::capgen::gain_db {lad f {node 5}} {
    expr {20.0*log10([::ell::cabs [lindex [resp $lad $f] [expr {$node-1}]]])}
}
# bilinear transform of the prototype, with the flat gain
proc ::capgen::bilinear_db {t lad f} {
    variable fclk
    set el [dict filter $t key c* l*]
    set W [expr {tan(acos(-1)*$f/$fclk)/tan(acos(-1)*[dict get $lad fp]/$fclk)}]
    set h [::ell::ladder_h $el [::ell::c 0 $W]]
    expr {20.0*log10([::ell::cabs $h]*[dict get $lad k])}
}
# Step response, or the response to input samples u (one a period), from the charge equations in time. The odd
# integrators are solved together because their unswitched couplings act in the same phase.
proc ::capgen::step {lad nsteps {u {}}} {
    if {$u ne {} && [llength $u] < $nsteps} { error "step: [llength $u] input samples, $nsteps needed" }
    set ci [dict get $lad ci]
    # odd block, rows 1 3 5 as 0 1 2
    set idx {1 0 3 1 5 2}
    set A0 {{0 0 0} {0 0 0} {0 0 0}}   ;# multiplies x_odd(n)
    set A1 {{0 0 0} {0 0 0} {0 0 0}}   ;# multiplies x_odd(n-1)
    foreach k {1 3 5} {
        set r [dict get $idx $k]
        lset A0 $r $r [expr {[lindex $A0 $r $r] + [dict get $ci $k]}]
        lset A1 $r $r [expr {[lindex $A1 $r $r] + [dict get $ci $k]}]
    }
    set ev {}   ;# {dst src coef} for odd rows from even sources and input
    foreach br [dict get $lad branches] {
        lassign $br dst src kind c
        if {$dst % 2 == 1} {
            set r [dict get $idx $dst]
            if {$src eq "in"} { lappend ev [list $dst in $c]; continue }
            if {$src % 2 == 1} {
                set s [dict get $idx $src]
                switch $kind {
                    uns { lset A0 $r $s [expr {[lindex $A0 $r $s] + $c}]
                          lset A1 $r $s [expr {[lindex $A1 $r $s] + $c}] }
                    ndi - dmp { lset A0 $r $s [expr {[lindex $A0 $r $s] + $c}] }
                    default { error "unexpected branch $br" }
                }
            } else {
                lappend ev [list $dst $src [expr {$kind eq "dni" ? $c : -$c}]]
            }
        }
    }
    set x {0.0 0.0 0.0 0.0 0.0}
    set out {}
    for {set n 0} {$n < $nsteps} {incr n} {
        # odd rows: A0 x(n) = A1 x(n-1) + sum(coef * even or input)
        set rhs {}
        foreach k {1 3 5} {
            set r [dict get $idx $k]
            set s 0.0
            foreach kk {1 3 5} {
                set s [expr {$s + [lindex $A1 $r [dict get $idx $kk]]*[lindex $x [expr {$kk-1}]]}]
            }
            lappend rhs $s
        }
        foreach e $ev {
            lassign $e dst src c
            set r [dict get $idx $dst]
            set v [expr {$src eq "in" ? ($u eq {} ? 1.0 : [lindex $u $n]) : [lindex $x [expr {$src-1}]]}]
            lset rhs $r [expr {[lindex $rhs $r] + $c*$v}]
        }
        set sol [rsolve $A0 $rhs]
        lset x 0 [lindex $sol 0]; lset x 2 [lindex $sol 1]; lset x 4 [lindex $sol 2]
        lappend out [lindex $x 4]
        # even integrators in phase 2: C_I (x(n+1) - x(n)) = -Q
        foreach k {2 4} {
            set q 0.0
            foreach br [dict get $lad branches] {
                lassign $br dst src kind c
                if {$dst != $k} continue
                set v [lindex $x [expr {$src-1}]]
                set q [expr {$q + ($kind eq "dni" ? -$c : $c)*$v}]
            }
            lset x [expr {$k-1}] [expr {[lindex $x [expr {$k-1}]] - $q/[dict get $ci $k]}]
        }
    }
    return $out
}
proc ::capgen::rsolve {A b} {
    set Ac {}; foreach row $A { set r {}; foreach v $row { lappend r [::ell::c $v] }; lappend Ac $r }
    set bc {}; foreach v $b { lappend bc [::ell::c $v] }
    set x {}; foreach v [csolve $Ac $bc] { lappend x [lindex $v 0] }
    return $x
}

# ---- SCALING ----
# voltage: every integrator's peak equal to OUT's; area: smallest capacitor on each virtual ground at cmin
proc ::capgen::peaks {lad} {
    set pk {0 0 0 0 0}
    foreach f [fgrid 10.0 20000.0 1200] {
        set x [resp $lad $f]
        for {set i 0} {$i < 5} {incr i} {
            set m [::ell::cabs [lindex $x $i]]
            if {$m > [lindex $pk $i]} { lset pk $i $m }
        }
    }
    return $pk
}
proc ::capgen::fgrid {f0 f1 n} {
    set g {}
    for {set i 0} {$i <= $n} {incr i} { lappend g [expr {$f0*pow($f1/$f0, double($i)/$n)}] }
    return $g
}
proc ::capgen::voltage_scale {lad} {
    set pk [peaks $lad]
    set ref [lindex $pk 4]
    set br {}
    foreach b [dict get $lad branches] {
        lassign $b dst src kind c name
        set a_dst [expr {$ref/[lindex $pk [expr {$dst-1}]]}]
        if {$src ne "in" && $src == $dst} { lappend br $b; continue }
        set c [expr {$c*$a_dst}]
        if {$src ne "in"} { set c [expr {$c/($ref/[lindex $pk [expr {$src-1}]])}] }
        lappend br [list $dst $src $kind $c $name]
    }
    dict set lad branches $br
    return $lad
}
proc ::capgen::area_scale {lad} {
    variable cmin
    set ci [dict get $lad ci]
    set br [dict get $lad branches]
    foreach k {1 2 3 4 5} {
        set m [dict get $ci $k]
        foreach b $br { if {[lindex $b 0] == $k} { set m [expr {min($m, [lindex $b 3])}] } }
        set f [expr {$cmin/$m}]
        dict set ci $k [expr {[dict get $ci $k]*$f}]
        set nb {}
        foreach b $br {
            if {[lindex $b 0] == $k} { lset b 3 [expr {[lindex $b 3]*$f}] }
            lappend nb $b
        }
        set br $nb
    }
    dict set lad ci $ci
    dict set lad branches $br
    return $lad
}

# ---- CAPACITOR ARRAYS ----
# unit squares of 0.5 pF and one fractional cell
proc ::capgen::side_for {c} {
    # square of side s with c = ca s^2 + cp 4 s, on the drawing grid
    variable ca; variable cp; variable grid
    set s [expr {(-4.0*$cp + sqrt(16.0*$cp*$cp + 4.0*$ca*$c))/(2.0*$ca)}]
    expr {round($s/$grid)*$grid}
}
proc ::capgen::cval {w l} {
    variable ca; variable cp
    expr {$ca*$w*$l + $cp*2.0*($w + $l)}
}
# returns {nunits unit_side frac_w frac_l value}
proc ::capgen::array_for {c} {
    variable cmin; variable grid; variable ca; variable cp
    set us [side_for $cmin]
    set cu [cval $us $us]
    set n [expr {int(floor($c/$cu + 1e-9))}]
    set frac [expr {$c - $n*$cu}]
    set fw 0; set fl 0
    if {$frac > 0.02} {
        set s [side_for $frac]; set fw $s; set fl $s
    } elseif {$frac > 1e-4 && $n > 0} {
        # too small for its own cell: one unit becomes a rectangle of the unit's width
        incr n -1
        set fw $us
        set fl [expr {round((($frac + $cu) - 2.0*$cp*$us)/($ca*$us + 2.0*$cp)/$grid)*$grid}]
    }
    set v [expr {$n*$cu + ($fw > 0 ? [cval $fw $fl] : 0.0)}]
    list $n $us $fw $fl $v
}

# ---- DESIGN ----
proc ::capgen::design {tablepath} {
    set t [read_table $tablepath]
    set v [validate $t]
    if {[llength [dict get $v faults]]} {
        error "table $tablepath fails validation: [join [dict get $v faults] {; }]"
    }
    set lad0 [sc_ladder $t]
    set lad [area_scale [voltage_scale $lad0]]
    dict create table $t valid $v lad0 $lad0 lad $lad
}

# response figures
proc ::capgen::figures {lad} {
    set g1k [gain_db $lad 1000.0]
    set stop 1e9
    foreach f [fgrid 4200.0 128000.0 3000] { set stop [expr {min($stop, $g1k - [gain_db $lad $f])}] }
    set pmax -1e9; set pmin 1e9
    foreach f [fgrid 1.0 3200.0 800] {
        set g [gain_db $lad $f]
        set pmax [expr {max($pmax, $g)}]; set pmin [expr {min($pmin, $g)}]
    }
    dict create gain_1k_db $g1k atten_4k2_db [expr {$g1k - [gain_db $lad 4200.0]}] \
        stop_min_db $stop ripple_db [expr {$pmax - $pmin}] pass_max_db $pmax pass_min_db $pmin
}

# in-band rms at OUT per unit white charge a period into virtual ground k
proc ::capgen::charge_gain {lad k} {
    variable fclk
    set f0 20.0; set f1 3200.0; set n 400
    set s 0.0
    set df [expr {($f1 - $f0)/$n}]
    for {set i 0} {$i <= $n} {incr i} {
        set f [expr {$f0 + $i*$df}]
        set h [::ell::cabs [lindex [resp $lad $f $k] 4]]
        set wgt [expr {($i == 0 || $i == $n) ? 0.5 : 1.0}]
        set s [expr {$s + $wgt*$h*$h*$df}]
    }
    # one-sided PSD of unit white samples, 2 / fclk
    expr {sqrt(2.0*$s/$fclk)}
}

# every switched capacitor into virtual ground k, the input branch's included
proc ::capgen::switched_cap {lad k} {
    set csw 0.0
    foreach br [dict get $lad branches] {
        lassign $br dst src kind c
        if {$dst == $k && $kind ne "uns"} { set csw [expr {$csw + $c}] }
    }
    return $csw
}

# ---- OFFSET GAINS ----
# DC gain from each OTA's input offset (out - inp as a follower) to the output of integrator node.
# An offset e_k holds virtual ground k at AGND + e_k in both phases. C_I and the unswitched couplings then carry
# no charge at DC, but each switched right plate moves from AGND to e_k once a period and draws C e_k, whatever
# its left plate does (IN at AGND). At rest the branches' own charges balance that: A(1) x = C_sw,k e_k, with
# A(1) the rows of 'matrix' at z = 1.
proc ::capgen::offset_gains {lad {node 5}} {
    set n [dict size [dict get $lad ci]]
    lassign [matrix $lad [::ell::c 1]] A b
    set gains {}
    for {set k 1} {$k <= $n} {incr k} {
        set rhs [lrepeat $n [::ell::c 0]]
        lset rhs [expr {$k-1}] [::ell::c [switched_cap $lad $k]]
        lappend gains [lindex [csolve $A $rhs] [expr {$node-1}] 0]
    }
    return $gains
}

# ---- LOADS ----
# what hangs on each OTA in each phase
proc ::capgen::int_phase {k} { expr {$k % 2 ? "p1" : "p2"} }
# is the left plate of branch b at its source (1) or at AGND (0) in phase ph?
proc ::capgen::l_at_src {b ph} {
    lassign $b dst src kind
    set act [expr {$ph eq [int_phase $dst]}]
    if {$kind eq "dni"} { return [expr {!$act}] }
    return $act
}
# C_L/beta and the rest of one case, from the capacitor values (switch and OTA capacitances left out)
proc ::capgen::case_figures {lad k ph} {
    variable wire_vg; variable wire_out; variable bp_frac; variable next_stage; variable next_wire
    variable floor
    set ci [dict get $lad ci $k]
    set act [expr {$ph eq [int_phase $k]}]
    set cfb $ci; set cvg $wire_vg
    set cout [expr {$wire_out + $bp_frac*$ci + [dict get $floor $k]}]
    # the step input (port inj): the largest unswitched coupling into this virtual ground where there is one
    # (it acts in both phases, with a gain near 0.3 that a bench can drive), else the largest switched branch
    set inj 0.0; set injname ""; set injuns 0
    foreach b [dict get $lad branches] {
        lassign $b dst src kind c name
        if {$dst == $k && $kind eq "uns" && $c > $inj} { set inj $c; set injname $name; set injuns 1 }
    }
    foreach b [dict get $lad branches] {
        lassign $b dst src kind c name
        if {$dst == $k} {
            if {$kind eq "uns"} { set cvg [expr {$cvg + $c}]; continue }
            if {$kind eq "dmp"} {
                if {$act} { set cfb [expr {$cfb + $c}]; set cout [expr {$cout + $bp_frac*$c}] }
                continue
            }
            if {$act} { set cvg [expr {$cvg + $c}] }
            if {!$injuns && $c > $inj} { set inj $c; set injname $name }
        } elseif {$src eq $k} {
            if {$kind eq "uns"} { set cout [expr {$cout + (1.0 + $bp_frac)*$c}]; continue }
            if {[l_at_src $b $ph]} { set cout [expr {$cout + (1.0 + $bp_frac)*$c}] }
        }
    }
    if {$k == 5 && $ph eq "p2"} { set cout [expr {$cout + $next_stage + $next_wire}] }
    set beta [expr {$cfb/($cfb + $cvg)}]
    set cl [expr {$cout + $cfb*$cvg/($cfb + $cvg)}]
    set gain [expr {($act || $injuns) ? -$inj/$cfb : 0.0}]
    dict create k $k ph $ph act $act cfb $cfb cvg $cvg cout $cout beta $beta cl $cl clb [expr {$cl/$beta}] \
        inj $injname gain $gain
}
proc ::capgen::cases {lad} {
    set r {}
    foreach k {1 2 3 4 5} { foreach ph {p1 p2} { lappend r [case_figures $lad $k $ph] } }
    return $r
}
proc ::capgen::tg {a b on} {
    # a cunsc_tg at a static gate level: on (1) or off (0)
    expr {$on ? "$a $b vdd vss vdd vss cunsc_tg" : "$a $b vss vdd vdd vss cunsc_tg"}
}
# the SPICE body of one case's load subcircuit
proc ::capgen::load_body {lad k ph} {
    variable wire_vg; variable wire_out; variable next_stage; variable next_wire; variable floor
    set cf [case_figures $lad $k $ph]
    set act [dict get $cf act]
    set injname [dict get $cf inj]
    set L {}
    set n 0
    lappend L "* integrating capacitor and its reset switch (open)"
    lappend L "XCI vg out vss cunsc_cap_ci$k"
    lappend L "XRS[incr n] [tg out vg 0]"
    lappend L "* shared right node of the switched branches: to the virtual ground in phase [int_phase $k]"
    lappend L "XS[incr n] [tg r vg $act]"
    lappend L "XS[incr n] [tg r agnd [expr {!$act}]]"
    foreach b [dict get $lad branches] {
        lassign $b dst src kind c name
        if {$dst == $k} {
            if {$kind eq "uns"} {
                set far [expr {$name eq $injname ? "inj" : "agnd"}]
                lappend L "* $name: unswitched from v$src (a low-impedance OTA output: [expr {$far eq "inj" ? "the step input here" : "AC ground here"}])"
                lappend L "X$name vg $far vss cunsc_cap_$name"
                continue
            }
            set atsrc [l_at_src $b $ph]
            set srcnode [expr {$kind eq "dmp" ? "out" : "agnd"}]
            set onnode [expr {$atsrc ? $srcnode : "agnd"}]
            if {$name eq $injname} { set onnode inj }
            set offnode [expr {$atsrc ? "agnd" : $srcnode}]
            lappend L "* $name: $kind from [expr {$src eq "in" ? "IN" : "v$src"}], left plate at [expr {$atsrc ? "its source" : "AGND"}]"
            lappend L "X$name r l_$name vss cunsc_cap_$name"
            lappend L "XS[incr n] [tg l_$name $onnode 1]"
            lappend L "XS[incr n] [tg l_$name $offnode 0]"
        } elseif {$src eq $k} {
            if {$kind eq "uns"} {
                lappend L "* $name: unswitched into the virtual ground of integrator $dst (AC ground here)"
                lappend L "X$name agnd out vss cunsc_cap_$name"
                continue
            }
            set atsrc [l_at_src $b $ph]
            lappend L "* $name: $kind into integrator $dst, left plate [expr {$atsrc ? "on this output" : "at AGND"}]"
            lappend L "X$name f_$name l_$name vss cunsc_cap_$name"
            lappend L "XS[incr n] [tg f_$name agnd 1]"
            lappend L "XS[incr n] [tg l_$name out $atsrc]"
            lappend L "XS[incr n] [tg l_$name agnd [expr {!$atsrc}]]"
        }
    }
    if {[dict get $floor $k] > 0} {
        lappend L "XFL out agnd vss cunsc_cap_floor$k"
    }
    if {$k == 5} {
        lappend L "* next stage: [format %.1f $next_stage] pF sampled in phase 2, [format %.1f $next_wire] pF of wire"
        lappend L "XNS[incr n] [tg out ns [expr {$ph eq "p2"}]]"
        lappend L "XNS[incr n] [tg ns agnd [expr {$ph ne "p2"}]]"
        lappend L "XNSC ns agnd cap_cmim w=36.45u l=36.45u"
        lappend L "XNSW out vss cparasitic c=[format %.3g [expr {$next_wire*1e-12}]]"
    }
    lappend L "* estimated wiring"
    lappend L "XWV vg vss cparasitic c=[format %.3g [expr {$wire_vg*1e-12}]]"
    lappend L "XWO out vss cparasitic c=[format %.3g [expr {$wire_out*1e-12}]]"
    return $L
}

# ---- WRITERS ----
proc ::capgen::all_caps {lad} {
    variable floor
    set caps {}
    dict for {k c} [dict get $lad ci] { lappend caps [list ci$k $c "integrating capacitor of integrator $k"] }
    foreach b [dict get $lad branches] {
        lassign $b dst src kind c name
        lappend caps [list $name $c "$kind into integrator $dst from [expr {$src eq "in" ? "IN" : "v$src"}]"]
    }
    dict for {k c} $floor { if {$c > 0} { lappend caps [list floor$k $c "floor load on the output of integrator $k"] } }
    return $caps
}
proc ::capgen::header {what cmd} {
    list "$what" "Generated by design/capgen.tcl ($cmd) from design/c05_20_51.tbl; do not edit by hand."
}
proc ::capgen::write_caps {lad path} {
    variable bp_frac
    set f [open $path w]
    foreach l [header "cunsc_caps.sp: one subcircuit per capacitor of the ladder (cap_cmim unit arrays)." "make caps"] { puts $f "* $l" }
    puts $f "* Ports: top (the virtual-ground or switched right side), bot (the driven side), sub (substrate)."
    puts $f "* Each is n units of 0.5 pF (square cap_cmim) written out one by one, and one fractional cell sized"
    puts $f "* with the kit's area (1.5 fF/um^2) and perimeter (40 aF/um) terms at typical; the bottom plate's"
    puts $f "* capacitance to the substrate is estimated as [expr {round($bp_frac*100)}] % of the capacitor (cparasitic; the MIM model has none)."
    foreach c [all_caps $lad] {
        lassign $c name val what
        lassign [array_for $val] n us fw fl v
        puts $f ""
        puts $f [format "* %s: %s; wanted %.5f pF, drawn %.5f pF (%d units%s)" $name $what $val $v $n \
                     [expr {$fw > 0 ? [format " + %.3f x %.3f um" $fw $fl] : ""}]]
        puts $f ".subckt cunsc_cap_$name top bot sub"
        for {set i 1} {$i <= $n} {incr i} {
            puts $f [format "XU%d top bot cap_cmim w=%.3fu l=%.3fu" $i $us $us]
        }
        if {$fw > 0} { puts $f [format "XF top bot cap_cmim w=%.3fu l=%.3fu" $fw $fl] }
        puts $f [format "XP bot sub cparasitic c=%.4g" [expr {$bp_frac*$v*1e-12}]]
        puts $f ".ends cunsc_cap_$name"
    }
    close $f
}
proc ::capgen::write_loads {lad path} {
    set cs [cases $lad]
    set heavy {}; set light {}
    foreach c $cs {
        if {[dict get $c act] && ($heavy eq "" || [dict get $c clb] > [dict get $heavy clb])} { set heavy $c }
        if {$light eq "" || [dict get $c clb] < [dict get $light clb]} { set light $c }
    }
    set f [open $path w]
    foreach l [header "cunsc_loads.sp: what hangs on each OTA's virtual ground and output, per integrator and phase." "make caps"] { puts $f "* $l" }
    puts $f "* Ports: vg (OTA inverting input), out (OTA output), inj (the driven plate of the largest unswitched"
    puts $f "* coupling into vg, or for integrators 2 and 4 the on-side node of the largest input branch's switch: a step"
    puts $f "* on it moves out by load_<case>_gain times the step; tie it to agnd where unused), agnd, vdd, vss. Switches are cunsc_tg at static gate levels; other OTA outputs"
    puts $f "* and virtual grounds are AC grounds (agnd). Include spice/cunsc_caps.sp and spice/cunsc_tg.sp too."
    puts $f "* Needs: cunsc_cap_* (spice/cunsc_caps.sp), cunsc_tg (spice/cunsc_tg.sp)."
    foreach c $cs {
        set k [dict get $c k]; set ph [dict get $c ph]
        puts $f ""
        puts $f [format "* i%d%s: %s; C_fb %.3f pF, C_vg %.3f pF, C_out %.3f pF, beta %.3f, C_L %.3f pF, C_L/beta %.3f pF" \
                     $k $ph [expr {[dict get $c act] ? "integrating" : "holding"}] [dict get $c cfb] [dict get $c cvg] \
                     [dict get $c cout] [dict get $c beta] [dict get $c cl] [dict get $c clb]]
        puts $f [format ".param load_i%d%s_gain = %.6f" $k $ph [dict get $c gain]]
        puts $f ".subckt cunsc_load_i$k$ph vg out inj agnd vdd vss"
        foreach l [load_body $lad $k $ph] { puts $f $l }
        puts $f ".ends cunsc_load_i$k$ph"
    }
    foreach {nm c why} [list heavy $heavy "the largest C_L/beta of an integrating phase" \
                             light $light "the smallest C_L/beta of any case"] {
        set case i[dict get $c k][dict get $c ph]
        puts $f ""
        puts $f "* $nm: $case, $why"
        puts $f [format ".param load_%s_gain = %.6f" $nm [dict get $c gain]]
        puts $f ".subckt cunsc_load_$nm vg out inj agnd vdd vss"
        puts $f "X1 vg out inj agnd vdd vss cunsc_load_$case"
        puts $f ".ends cunsc_load_$nm"
    }
    close $f
    list $heavy $light
}
proc ::capgen::write_svh {lad path} {
    variable wire_vg
    set f [open $path w]
    foreach l [header "cunsc_caps.svh: capacitor values (pF), branches and loads of the ladder, for the model." "make caps"] { puts $f "// $l" }
    foreach c [all_caps $lad] {
        lassign $c name val what
        lassign [array_for $val] n us fw fl v
        puts $f [format "localparam real C_%s = %.6f; // %s" [string toupper $name] $v $what]
    }
    puts $f [format "localparam real C_WIRE_VG = %.6f; // estimated wiring on each virtual ground" $wire_vg]
    puts $f "localparam int NBR = [llength [dict get $lad branches]];"
    puts $f ""
    puts $f "// branch b: destination, source (0 = IN), kind (0 uns, 1 ndi, 2 dni, 3 dmp), capacitor and its name"
    puts $f "task automatic ladder_branch(input int b, output int dst, output int src, output int kind, output real c,"
    puts $f "                             output string name);"
    puts $f "  case (b)"
    set i 0
    foreach b [dict get $lad branches] {
        lassign $b dst src kind c name
        lassign [array_for $c] n us fw fl v
        puts $f [format "    %d: begin dst = %d; src = %d; kind = %d; c = %.6f; name = \"%s\"; end" $i $dst \
                     [expr {$src eq "in" ? 0 : $src}] [lsearch {uns ndi dni dmp} $kind] $v $name]
        incr i
    }
    puts $f "    default: \$fatal(1, \"ladder_branch: no branch %0d\", b);"
    puts $f "  endcase"
    puts $f "endtask"
    puts $f ""
    puts $f "// integrator k in phase p (1, 2): C_L (pF) and beta, capacitors only"
    puts $f "task automatic ladder_load(input int k, input int p, output real cl, output real beta);"
    puts $f "  case (k * 10 + p)"
    foreach k {1 2 3 4 5} {
        foreach p {1 2} {
            set c [case_figures [drawn $lad] $k p$p]
            puts $f [format "    %d: begin cl = %.6f; beta = %.6f; end" [expr {$k*10 + $p}] [dict get $c cl] [dict get $c beta]]
        }
    }
    puts $f "    default: \$fatal(1, \"ladder_load: no case %0d %0d\", k, p);"
    puts $f "  endcase"
    puts $f "endtask"
    close $f
}
# every capacitor at its drawn array's value
proc ::capgen::drawn {lad} {
    set ci {}
    dict for {k c} [dict get $lad ci] { dict set ci $k [lindex [array_for $c] 4] }
    set br {}
    foreach b [dict get $lad branches] { lset b 3 [lindex [array_for [lindex $b 3]] 4]; lappend br $b }
    dict set lad ci $ci; dict set lad branches $br
    return $lad
}
proc ::capgen::write_step {lad path n} {
    set s [step $lad [expr {$n - 1}]]
    set f [open $path w]
    foreach l [header "cunsc_step_ideal.txt: the ideal ladder's OUT for a unit step on IN (drawn capacitor values)." "make caps"] { puts $f "# $l" }
    puts $f "# Line k (k = 0, 1, ...) is OUT sampled at the end of phase 2 just before the k-th falling edge of p2e"
    puts $f "# counted from the first one that samples the step (index 0: the step is not in OUT yet)."
    puts $f [format %.9f 0.0]
    foreach v $s { puts $f [format %.9f $v] }
    close $f
}
proc ::capgen::write_report {d path heavy light} {
    variable fclk; variable kT85
    set lad [drawn [dict get $d lad]]
    set v [dict get $d valid]
    set a [dict get $v approx]
    set f [open $path w]
    foreach l [header "capgen_report.txt: the SC ladder designed from the C05-20-51 prototype." "make caps"] { puts $f "# $l" }
    puts $f "\n## Prototype check (passive ladder against the elliptic approximation)"
    puts $f [format "ripple %.5f dB (target %.5f), As %.4f dB (approximation %.4f), loss at Omega_s = %.5f: %.4f dB" \
                 [dict get $v ripple_db] [expr {-10*log10(1-0.04)}] [dict get $v as_db] [dict get $a as_db] \
                 [dict get $a ws] [dict get $v a_ws_db]]
    puts $f [format "transmission zeros %.6f %.6f (approximation %.6f %.6f)" {*}[dict get $v zeros] {*}[dict get $a zeros]]
    set lad0 [dict get $d lad0]
    set ladx [dict get $d lad]
    puts $f "\n## Mapping"
    puts $f [format "clock %.0f Hz; passband edge f_p %.2f Hz (prewarped: %.6f rad per period); flat gain %.4f" \
                 $fclk [dict get $lad0 fp] [dict get $lad0 wa] [dict get $lad0 k]]
    puts $f "The scaled SC ladder's response (charge equations, capacitors before drawing) against the bilinear"
    puts $f "transform of the prototype; the difference is the input branch's single sample a period:"
    foreach fr {100 1000 3200 4200 10000} {
        set sc [gain_db $ladx $fr]; set bl [bilinear_db [dict get $d table] $lad0 $fr]
        puts $f [format "  %6.0f Hz: SC %9.4f dB, bilinear %9.4f dB, difference %.5f dB (1/cos(pi f T): %.5f dB)" \
                     $fr $sc $bl [expr {$sc-$bl}] [expr {-20*log10(cos(acos(-1)*$fr/$fclk))}]]
    }
    set fg [figures $lad]
    puts $f "\n## Figures of the drawn capacitor values (ideal switches and amplifiers)"
    dict for {k x} $fg { puts $f [format "%s %.4f" $k $x] }
    puts $f "\n## Input-sampling edge"
    puts $f "IN is sampled by c1in at the falling edge of p2e (end of phase 2); OUT (v5) settles in phase 1 and is"
    puts $f "held and valid in phase 2, when the next stage samples it. Step model index k counts falling edges of p2e"
    puts $f "from the first that samples the step; OUT is read just before each (model/cunsc_step_ideal.txt)."
    puts $f "\n## Capacitors (pF; drawn = units of 0.5 pF plus a fractional cell)"
    set tot 0.0
    foreach c [all_caps [dict get $d lad]] {
        lassign $c name val what
        lassign [array_for $val] n us fw fl dv
        set tot [expr {$tot + $dv}]
        puts $f [format "%-6s %9.5f wanted %9.5f drawn  %2d units%s  %s" $name $val $dv $n \
                     [expr {$fw > 0 ? [format " + %6.3fx%6.3f um" $fw $fl] : "                   "}] $what]
    }
    puts $f [format "total %.3f pF (budget 82 pF)" $tot]
    puts $f "\n## Loads per integrator and phase (capacitor values only; switches and the OTA add to them)"
    foreach c [cases $lad] {
        puts $f [format "i%d%s %-11s C_fb %7.3f C_vg %7.3f C_out %7.3f beta %.3f C_L %7.3f C_L/beta %7.3f pF  step gain %.4f" \
                     [dict get $c k] [dict get $c ph] [expr {[dict get $c act] ? "integrating" : "holding"}] \
                     [dict get $c cfb] [dict get $c cvg] [dict get $c cout] [dict get $c beta] [dict get $c cl] \
                     [dict get $c clb] [dict get $c gain]]
    }
    puts $f [format "heaviest (integrating): i%d%s, C_L/beta %.3f pF; lightest: i%d%s, C_L/beta %.3f pF" \
                 [dict get $heavy k] [dict get $heavy ph] [dict get $heavy clb] [dict get $light k] [dict get $light ph] [dict get $light clb]]
    puts $f "\n## Noise gains (in-band 20 Hz-3.2 kHz rms at OUT per unit white sampled disturbance)"
    puts $f "charge gain of node k: V rms at OUT per pC rms a period injected into virtual ground k"
    set ktc2 0.0
    foreach k {1 2 3 4 5} {
        set g [charge_gain $lad $k]
        dict set cg $k $g
        puts $f [format "node %d: charge gain %.5f V/pC; OTA output-referred (times C_I %.3f pF): %.5f V/V" \
                     $k $g [dict get $lad ci $k] [expr {$g*[dict get $lad ci $k]}]]
    }
    puts $f "kT/C at 85 C (2 kT C of charge variance a period for each switched capacitor, white to fclk/2):"
    foreach b [dict get $lad branches] {
        lassign $b dst src kind c name
        if {$kind eq "uns"} continue
        set q [expr {sqrt(2.0*$kT85*$c*1e-12)*1e12}]
        set vn [expr {$q*[dict get $cg $dst]}]
        set ktc2 [expr {$ktc2 + $vn*$vn}]
        puts $f [format "  %-6s %.4f pF into %d: %.2f uV rms" $name $c $dst [expr {$vn*1e6}]]
    }
    puts $f [format "kT/C total (estimate): %.2f uV rms" [expr {sqrt($ktc2)*1e6}]]
    puts $f "\n## DC gains from each OTA's input offset to OUT"
    puts $f "The offset is out - inp of the OTA as a unity-gain follower, so a positive one holds its virtual ground"
    puts $f "above AGND. Each switched capacitor into the integrator, the input branch's too, carries it once a period."
    foreach k {1 2 3 4 5} g [offset_gains $lad] {
        puts $f [format "ota %d: switched capacitors %.4f pF, gain %+.5f V/V" $k [switched_cap $lad $k] $g]
    }
    close $f
    return [dict create cg $cg ktc_uv [expr {sqrt($ktc2)*1e6}]]
}

proc ::capgen::main {argv} {
    set table design/c05_20_51.tbl
    set out .
    set check 0
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        switch -- $a {
            --out { set out [lindex $argv [incr i]] }
            --check { set check 1; set table [lindex $argv [incr i]] }
            default { set table $a }
        }
    }
    set d [design $table]
    if {$check} { puts "table $table: valid"; return }
    set lad [dict get $d lad]
    foreach dir {spice model design} { file mkdir [file join $out $dir] }
    write_caps $lad [file join $out spice cunsc_caps.sp]
    lassign [write_loads $lad [file join $out spice cunsc_loads.sp]] heavy light
    write_svh $lad [file join $out model cunsc_caps.svh]
    write_step [drawn $lad] [file join $out model cunsc_step_ideal.txt] 140
    write_modes [drawn $lad] [file join $out model cunsc_modes.txt]
    write_report $d [file join $out design capgen_report.txt] $heavy $light
}

# ---- NOISE GAINS ----
# An OTA's input noise e_k reaches the ladder as the charge that its integrator's switched capacitors (C_sw,k)
# carry on each transfer, and e_k is v_k beta_k for its output noise v_k in the integrating phase. So
# g_white = charge_gain_k C_sw,k beta_k (for noise the sampling folds, white to fclk/2) and
# g_peak = max in band |H_qk| C_sw,k beta_k (for the 1/f part, already in band). ktc_uv is the folded kT/C of
# every switched capacitor at temp_c. benches/noise.tcl reads them.
proc ::capgen::noise_gains {lad temp_c} {
    variable fclk
    set kT [expr {1.380649e-23*(273.15 + $temp_c)}]
    set r {}
    foreach k {1 2 3 4 5} {
        set csw [switched_cap $lad $k]
        set beta [dict get [case_figures $lad $k [int_phase $k]] beta]
        set g [charge_gain $lad $k]
        set pk 0.0
        foreach f [fgrid 20.0 3200.0 200] {
            set pk [expr {max($pk, [::ell::cabs [lindex [resp $lad $f $k] 4]])}]
        }
        dict set r g_white $k [expr {$g*$csw*$beta}]
        dict set r g_peak $k [expr {$pk*$csw*$beta}]
        dict set r charge $k $g
        dict set r csw $k $csw
        dict set r beta $k $beta
    }
    set s 0.0
    foreach b [dict get $lad branches] {
        lassign $b dst src kind c name
        if {$kind eq "uns"} continue
        set q [expr {sqrt(2.0*$kT*$c*1e-12)*1e12}]
        set s [expr {$s + pow($q*[dict get $r charge $dst], 2)}]
    }
    dict set r ktc_uv [expr {sqrt($s)*1e6}]
    return $r
}

# ---- NATURAL MODES ----
# Poles in z, one period a step: the roots of q(z) = z^m det A(z) (the m odd rows carry 1/z), of degree n, with
# coefficients by an inverse DFT of its values at the 16th roots of unity. Roots by Durand-Kerner, each polished
# by the secant method on det A(z). Returns {r theta} a pole with theta >= 0 (a complex pair once), slowest first.
proc ::capgen::det {A} {
    set n [llength $A]
    set d [::ell::c 1]
    for {set k 0} {$k < $n} {incr k} {
        set p $k
        for {set i [expr {$k+1}]} {$i < $n} {incr i} {
            if {[::ell::cabs [lindex $A $i $k]] > [::ell::cabs [lindex $A $p $k]]} { set p $i }
        }
        if {$p != $k} {
            set t [lindex $A $k]; lset A $k [lindex $A $p]; lset A $p $t
            set d [::ell::cscale $d -1.0]
        }
        set piv [lindex $A $k $k]
        set d [::ell::cmul $d $piv]
        if {[::ell::cabs $piv] == 0.0} { return [::ell::c 0] }
        for {set i [expr {$k+1}]} {$i < $n} {incr i} {
            set f [::ell::cdiv [lindex $A $i $k] $piv]
            for {set j $k} {$j < $n} {incr j} {
                lset A $i $j [::ell::csub [lindex $A $i $j] [::ell::cmul $f [lindex $A $k $j]]]
            }
        }
    }
    return $d
}
proc ::capgen::modes {lad} {
    set N 16
    set n [dict size [dict get $lad ci]]
    set m [llength [lmap k [dict keys [dict get $lad ci]] {expr {$k % 2 ? $k : [continue]}}]]
    if {$n < 1 || $n >= $N} { error "modes: $n integrators" }
    set pi [expr {acos(-1)}]
    set vals {}
    for {set j 0} {$j < $N} {incr j} {
        set z [::ell::c [expr {cos(2*$pi*$j/$N)}] [expr {sin(2*$pi*$j/$N)}]]
        lassign [matrix $lad $z] A b
        set v [det $A]
        for {set i 0} {$i < $m} {incr i} { set v [::ell::cmul $v $z] }
        lappend vals $v
    }
    set coef {}
    for {set k 0} {$k < $N} {incr k} {
        set s [::ell::c 0]
        for {set j 0} {$j < $N} {incr j} {
            set w [::ell::c [expr {cos(-2*$pi*$k*$j/$N)}] [expr {sin(-2*$pi*$k*$j/$N)}]]
            set s [::ell::cadd $s [::ell::cmul $w [lindex $vals $j]]]
        }
        lappend coef [::ell::cscale $s [expr {1.0/$N}]]
    }
    set big [::ell::cabs [lindex $coef $n]]
    if {!($big > 0)} { error "modes: q(z) has no z^$n term" }
    for {set k [expr {$n+1}]} {$k < $N} {incr k} {
        if {[::ell::cabs [lindex $coef $k]] > 1e-9*$big} { error "modes: q(z) is not of degree $n" }
    }
    # Durand-Kerner on the monic polynomial
    set a {}
    for {set k 0} {$k <= $n} {incr k} { lappend a [::ell::cdiv [lindex $coef $k] [lindex $coef $n]] }
    set r {}
    for {set i 0} {$i < $n} {incr i} { lappend r [::ell::c [expr {0.9*cos(0.4+1.2*$i)}] [expr {0.9*sin(0.4+1.2*$i)}]] }
    for {set it 0} {$it < 5000} {incr it} {
        set moved 0.0
        for {set i 0} {$i < $n} {incr i} {
            set z [lindex $r $i]
            set p [::ell::c 1]
            for {set k [expr {$n-1}]} {$k >= 0} {incr k -1} { set p [::ell::cadd [::ell::cmul $p $z] [lindex $a $k]] }
            set q [::ell::c 1]
            for {set j 0} {$j < $n} {incr j} {
                if {$j != $i} { set q [::ell::cmul $q [::ell::csub $z [lindex $r $j]]] }
            }
            set dz [::ell::cdiv $p $q]
            lset r $i [::ell::csub $z $dz]
            set moved [expr {max($moved, [::ell::cabs $dz])}]
        }
        if {$moved < 1e-14} break
    }
    if {$moved >= 1e-8} { error "modes: the roots did not converge (last move $moved)" }
    # Polish each root on det A(z) itself, because the coefficients lose digits near z = 1.
    set rp {}
    foreach z $r {
        set z0 [::ell::cadd $z [::ell::c 1e-7 1e-7]]
        lassign [matrix $lad $z0] A b; set f0 [det $A]
        for {set it 0} {$it < 50} {incr it} {
            lassign [matrix $lad $z] A b; set f1 [det $A]
            set den [::ell::csub $f1 $f0]
            if {[::ell::cabs $den] == 0.0} break
            set dz [::ell::cmul $f1 [::ell::cdiv [::ell::csub $z $z0] $den]]
            set z0 $z; set f0 $f1
            set z [::ell::csub $z $dz]
            if {[::ell::cabs $dz] < 1e-15} break
        }
        lappend rp $z
    }
    set out {}
    foreach z $rp {
        set th [::ell::carg $z]
        if {$th < -1e-9} continue
        lappend out [list [::ell::cabs $z] [expr {abs($th) < 1e-9 ? 0.0 : $th}]]
    }
    lsort -real -decreasing -index 0 $out
}
proc ::capgen::write_modes {lad path} {
    set f [open $path w]
    foreach l [header "cunsc_modes.txt: the ideal ladder's natural modes (drawn capacitor values), slowest first." "make caps"] { puts $f "# $l" }
    puts $f "# One pole a line, as r theta: z = r exp(j theta) per clock period (theta = 0: a real pole; theta > 0: a"
    puts $f "# complex pair). meas/tone.tcl fits them beside the tones, so a window that starts while they still"
    puts $f "# ring reads the tones alone (design/tone_window.tcl gives what that leaves)."
    foreach m [modes $lad] { puts $f [format "%.12f %.12f" {*}$m] }
    close $f
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::capgen::main $argv} msg]} {
        puts stderr "capgen: $msg"
        exit 1
    }
}
