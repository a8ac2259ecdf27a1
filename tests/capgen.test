# capgen.test -- tcltest cases for design/elliptic.tcl, design/protogen.tcl and design/capgen.tcl.
# Run: tclsh tests/capgen.test (exits non-zero on a failure; the last line is 'N passed, N failed').
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source design/capgen.tcl

# A two-integrator ladder with a known answer: Rs = 1, shunt C1, shunt L2 to ground; V1/Vs is the band-pass
# (s/C1) / (s^2 + s/C1 + 1/(L2 C1)). Its SC form by the same rules as the filter: the inductor adds T^2/(4 L2)
# across its terminals (here node 1 to ground); INT1 with C_I = C1 + T^2/(4 L2) - Cr, damping 2 Cr, input 2 Cr
# (Cr = T/2), coupling T from v2; INT2 with C_I = L2 and coupling T from v1 (T = 1).
# The SC response from the charge equations must equal the bilinear transform of the analog one times the
# input branch's 1/cos(pi f T), to 1e-9.
proc bp_analog {c1 l2 s} {
    set num [::ell::cscale $s [expr {1.0/$c1}]]
    set den [::ell::cadd [::ell::cadd [::ell::cmul $s $s] [::ell::cscale $s [expr {1.0/$c1}]]] [::ell::c [expr {1.0/($l2*$c1)}]]]
    ::ell::cdiv $num $den
}
proc bp_sc {c1 l2} {
    dict create ci [dict create 1 [expr {$c1 + 1.0/(4.0*$l2) - 0.5}] 2 $l2] branches [list \
        [list 1 in dni 1.0 cin] [list 1 1 dmp 1.0 cd] [list 1 2 ndi 1.0 cv2] [list 2 1 dni 1.0 cv1]]
}
test two-integrator-1 {SC band-pass equals its bilinear transform at known frequencies} -body {
    set c1 8.0; set l2 12.0
    set lad [bp_sc $c1 $l2]
    set worst 0.0
    foreach f {500.0 2000.0 4000.0 9000.0 40000.0} {
        set th [expr {acos(-1)*$f/$::capgen::fclk}]
        set W [expr {2.0*tan($th)}]
        set ha [::ell::cabs [bp_analog $c1 $l2 [::ell::c 0 $W]]]
        set hs [::ell::cabs [lindex [::capgen::resp $lad $f] 0]]
        set worst [expr {max($worst, abs($hs*cos($th)/$ha - 1.0))}]
    }
    expr {$worst < 1e-9}
} -result 1
test two-integrator-2 {a halved input capacitor is caught (factor 2)} -body {
    set lad [bp_sc 8.0 12.0]
    dict set lad branches [lreplace [dict get $lad branches] 0 0 [list 1 in dni 0.5 cin]]
    set f 2000.0; set th [expr {acos(-1)*$f/$::capgen::fclk}]
    set ha [::ell::cabs [bp_analog 8.0 12.0 [::ell::c 0 [expr {2.0*tan($th)}]]]]
    set hs [::ell::cabs [lindex [::capgen::resp $lad $f] 0]]
    expr {abs($hs*cos($th)/$ha - 0.5) < 1e-9}
} -result 1
test two-integrator-3 {a swapped coupling sign is caught} -body {
    set lad [bp_sc 8.0 12.0]
    dict set lad branches [lreplace [dict get $lad branches] 3 3 [list 2 1 ndi 1.0 cv1]]
    set f 2000.0; set th [expr {acos(-1)*$f/$::capgen::fclk}]
    set ha [::ell::cabs [bp_analog 8.0 12.0 [::ell::c 0 [expr {2.0*tan($th)}]]]]
    set hs [::ell::cabs [lindex [::capgen::resp $lad $f] 0]]
    expr {abs($hs*cos($th)/$ha - 1.0) > 0.01}
} -result 1

# The elliptic approximation against the figures typed in from the plan's review (zeros 4.252 and 6.11 kHz,
# As 36.12 dB) and the prototype's own definition.
test approx-1 {C05-20-51 approximation: As, ripple, stopband edge} -body {
    set a [::ell::approx 5 0.2 51]
    list [format %.2f [dict get $a as_db]] [format %.4f [dict get $a ap_db]] [format %.5f [dict get $a ws]]
} -result {36.12 0.1773 1.28676}

test table-1 {the committed table is valid} -body {
    set v [::capgen::validate [::capgen::read_table design/c05_20_51.tbl]]
    dict get $v faults
} -result {}
test table-2 {a malformed line fails} -body {
    ::capgen::read_table tests/cases/capgen/malformed.tbl
} -returnCodes error -match glob -result {*expected 'name value'*}
# c4 5 % high moves As to 35.63 dB here (the plan's estimate for such a slip: about 35.2 dB)
test table-3 {one element 5 % off fails validation} -body {
    set v [::capgen::validate [::capgen::read_table tests/cases/capgen/c4_5pct_off.tbl]]
    set as [dict get $v as_db]
    list [expr {$as > 35.0 && $as < 36.0}] [expr {[llength [dict get $v faults]] > 0}]
} -result {1 1}
test table-4 {a missing element fails} -body {
    ::capgen::read_table tests/cases/capgen/missing_l4.tbl
} -returnCodes error -match glob -result {*'l4' is missing*}
test table-5 {a missing file fails} -body {
    ::capgen::read_table tests/cases/capgen/no_such.tbl
} -returnCodes error -match glob -result {*not readable*}
test table-6 {capgen exits non-zero on the garbled table} -body {
    catch {exec tclsh design/capgen.tcl --check tests/cases/capgen/c4_5pct_off.tbl 2>@1} msg
    string match "*fails validation*" $msg
} -result 1

# The five-integrator ladder: its response equals the bilinear transform of the prototype times the input
# branch's 1/cos(pi f T), and its figures meet the specification with ideal parts.
test ladder-1 {scaled ladder equals the bilinear transform (times 1/cos)} -body {
    set d [::capgen::design design/c05_20_51.tbl]
    set worst 0.0
    foreach f {300.0 1000.0 3100.0 4200.0 7000.0} {
        set sc [::capgen::gain_db [dict get $d lad] $f]
        set bl [::capgen::bilinear_db [dict get $d table] [dict get $d lad0] $f]
        set corr [expr {-20*log10(cos(acos(-1)*$f/$::capgen::fclk))}]
        set worst [expr {max($worst, abs($sc - $bl - $corr))}]
    }
    expr {$worst < 1e-6}
} -result 1
test ladder-2 {voltage scaling gives equal integrator peaks} -body {
    set d [::capgen::design design/c05_20_51.tbl]
    set pk [::capgen::peaks [dict get $d lad]]
    expr {([tcl::mathfunc::max {*}$pk] - [tcl::mathfunc::min {*}$pk]) < 1e-6}
} -result 1
test ladder-3 {ideal figures: gain 1 kHz, 4.2 kHz, stopband, ripple} -body {
    set d [::capgen::design design/c05_20_51.tbl]
    set f [::capgen::figures [::capgen::drawn [dict get $d lad]]]
    list [expr {abs([dict get $f gain_1k_db]) < 0.3}] [expr {[dict get $f atten_4k2_db] > 44}] \
         [expr {[dict get $f stop_min_db] > 35.5}] [expr {[dict get $f ripple_db] < 0.2}]
} -result {1 1 1 1}
test ladder-4 {the time-domain step settles to the DC gain of the z-domain response} -body {
    set d [::capgen::design design/c05_20_51.tbl]
    set s [::capgen::step [dict get $d lad] 3000]
    set dc [expr {pow(10, [::capgen::gain_db [dict get $d lad] 0.01]/20.0)}]
    expr {abs([lindex $s end] - $dc) < 1e-4}
} -result 1
test caps-1 {a unit is 0.5 pF within 0.1 % and every array is within 0.05 % of its value} -body {
    set d [::capgen::design design/c05_20_51.tbl]
    set ok [expr {abs([::capgen::cval [::capgen::side_for 0.5] [::capgen::side_for 0.5]] - 0.5) < 5e-4}]
    foreach c [::capgen::all_caps [dict get $d lad]] {
        lassign $c name v
        if {abs([lindex [::capgen::array_for $v] 4]/$v - 1.0) > 5e-4} { set ok 0 }
    }
    set ok
} -result 1


# ---- natural modes --------------------------------------------------------------------------------------------
# Known answer: the two-integrator ladder's poles are the bilinear images z = (1 + s/2)/(1 - s/2) of the analog
# poles s^2 + s/C1 + 1/(L2 C1) = 0 (T = 1).
test modes-1 {two-integrator ladder: poles are the bilinear images of the analog poles} -body {
    set c1 8.0; set l2 12.0
    set m [::capgen::modes [bp_sc $c1 $l2]]
    set b [expr {1.0/$c1}]; set c [expr {1.0/($l2*$c1)}]
    set sr [expr {-$b/2}]; set si [expr {sqrt($c - $b*$b/4)}]
    set z [::ell::cdiv [::ell::c [expr {1 + $sr/2}] [expr {$si/2}]] [::ell::c [expr {1 - $sr/2}] [expr {-$si/2}]]]
    lassign [lindex $m 0] r th
    list [llength $m] [expr {abs($r - [::ell::cabs $z]) < 1e-9 && abs($th - [::ell::carg $z]) < 1e-9}]
} -result {1 1}
# Consistency of two code paths: the drawn ladder's step response (time-domain charge equations) minus its final
# value is a sum of the modes found from det A(z); with theta doubled the fit leaves a large residual.
source [file join $root meas lib.tcl]
proc modes_residual {y modes} {
    set n [llength $y]
    set cols [list [lrepeat $n 1.0]]
    foreach md $modes {
        lassign $md r th
        set cc {}; set ss {}
        for {set k 0} {$k < $n} {incr k} {
            lappend cc [expr {pow($r,$k)*cos($th*$k)}]; lappend ss [expr {pow($r,$k)*sin($th*$k)}]
        }
        lappend cols $cc
        if {$th != 0} { lappend cols $ss }
    }
    dict get [::meas::lsq $cols $y] rms
}
test modes-2 {the ideal step response is DC plus the modes; doubled angles are caught} -body {
    set d [::capgen::design design/c05_20_51.tbl]
    set lad [::capgen::drawn [dict get $d lad]]
    set y [lrange [::capgen::step $lad 120] 20 end]
    set m [::capgen::modes $lad]
    set bad [lmap md $m {list [lindex $md 0] [expr {2*[lindex $md 1]}]}]
    list [llength $m] [expr {[modes_residual $y $m] < 1e-9}] [expr {[modes_residual $y $bad] > 1e-4}]
} -result {3 1 1}

# ---- offset gains ---------------------------------------------------------------------------------------------
# Known answer for the two-integrator ladder: C_sw is 3 on integrator 1 (input, damping and v2 branches) and 1 on
# integrator 2. At DC, row 1 gives v1 + v2 = 3 e1 and row 2 gives -v1 = e2, so the gains are {0 -1} to v1 and
# {3 1} to v2.
test offset-1 {two-integrator ladder: offset gains by hand} -body {
    set lad [bp_sc 8.0 12.0]
    lmap g [concat [::capgen::offset_gains $lad 1] [::capgen::offset_gains $lad 2]] {format %.9f $g}
} -result {0.000000000 -1.000000000 3.000000000 1.000000000}

# The drawn ladder run period by period from its plate voltages, each virtual ground held at its own offset:
# the charge on every virtual ground is kept across each phase change, and a switched right plate joins it from
# AGND. OUT at rest must be the sum of gain times offset.
proc offset_run {lad offsets periods} {
    set ci [dict get $lad ci]
    set v {0.0 0.0 0.0 0.0 0.0}
    for {set n 0} {$n < $periods} {incr n} {
        foreach p {1 2} {
            set M {}; set r {}
            foreach k {1 2 3 4 5} {
                set row [lrepeat 5 0.0]
                set act [expr {($k % 2 == 1) == ($p == 1)}]
                lset row [expr {$k-1}] [dict get $ci $k]
                set rhs [expr {[dict get $ci $k]*[lindex $v [expr {$k-1}]]}]
                foreach b [dict get $lad branches] {
                    lassign $b dst src kind c
                    if {$dst != $k} continue
                    set j [expr {$src eq "in" ? -1 : $src-1}]
                    if {$kind eq "uns"} {
                        lset row $j [expr {[lindex $row $j] + $c}]
                        set rhs [expr {$rhs + $c*[lindex $v $j]}]
                    } elseif {$act} {
                        # left plate at its source now (ndi, dmp) or there in the last phase (dni)
                        if {$kind ne "dni" && $j >= 0} { lset row $j [expr {[lindex $row $j] + $c}] }
                        set last [expr {$kind eq "dni" && $j >= 0 ? [lindex $v $j] : 0.0}]
                        set rhs [expr {$rhs + $c*($last + [lindex $offsets [expr {$k-1}]])}]
                    }
                }
                lappend M $row; lappend r $rhs
            }
            set v [::capgen::rsolve $M $r]
        }
    }
    lindex $v 4
}
test offset-2 {drawn ladder: OUT at rest from plate voltages equals the offset gains} -body {
    set d [::capgen::design design/c05_20_51.tbl]
    set lad [::capgen::drawn [dict get $d lad]]
    set e {1.0e-3 -2.0e-3 0.5e-3 3.0e-3 -1.5e-3}
    set want 0.0
    foreach g [::capgen::offset_gains $lad] x $e { set want [expr {$want + $g*$x}] }
    set got [offset_run $lad $e 4000]
    list [expr {abs($got - $want) < 1e-9}] [expr {abs($want) > 1e-4}]
} -result {1 1}
test offset-3 {drawn ladder: the figures in the report} -body {
    set d [::capgen::design design/c05_20_51.tbl]
    lmap g [::capgen::offset_gains [::capgen::drawn [dict get $d lad]]] {format %.3f $g}
} -result {3.841 1.743 -2.933 1.333 1.511}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
