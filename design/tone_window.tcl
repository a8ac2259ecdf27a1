set here [file dirname [file normalize [info script]]]
source [file join $here capgen.tcl]
source [file join $here .. meas lib.tcl]

# ideal ladder, fitted as tone.tcl
proc tw_main {argv} {
    set o [::meas::options $argv {--ready 180e-6 --t0 200e-6 --fade 1.2e-3 --stop 3.8e-3 --n 512
        --table "" --modes 1 --detune 0}]
    set here [file dirname [file normalize [info script]]]
    set tbl [dict get $o --table]
    if {$tbl eq ""} { set tbl [file join $here c05_20_51.tbl] }
    foreach k {--ready --t0 --fade --stop} { set $k [::meas::num [dict get $o $k] $k] }
    set n [::meas::posint [dict get $o --n] --n]
    set T [expr {1.0/$::capgen::fclk}]
    set d [::capgen::design $tbl]
    set lad [::capgen::drawn [dict get $d lad]]
    set k0 [expr {int(ceil(${--ready}/$T))}]
    set k1 [expr {int(floor(${--stop}/$T))}]
    set ns [expr {$k1 - $k0 + 1}]
    if {$ns < $n} { error "only $ns samples between READY and STOP, $n needed" }
    set pi [expr {acos(-1)}]
    set u {}; set ts {}
    for {set k $k0} {$k <= $k1} {incr k} {
        set t [expr {$k*$T}]
        set x [expr {$t - ${--t0}}]
        set env [expr {$x < 0 ? 0.0 : ($x < ${--fade} ? 0.5*(1 - cos($pi*$x/${--fade})) : 1.0)}]
        lappend u [expr {$env*(0.4*sin(2*$pi*1000*$x) + 0.4*sin(2*$pi*4200*$x))}]
        lappend ts $t
    }
    set y [::capgen::step $lad $ns $u]
    set tw [lrange $ts end-[expr {$n-1}] end]
    set modes {}
    if {[dict get $o --modes]} {
        # natural modes detuned by DETUNE
        set dt [::meas::num [dict get $o --detune] --detune]
        foreach m [::capgen::modes $lad] {
            lassign $m r th
            lappend modes [list [expr {exp(log($r)*(1 + $dt))}] [expr {$th*(1 + $dt)}]]
        }
    }
    set fo [::meas::fit_sines $tw [lrange $y end-[expr {$n-1}] end] {1000.0 4200.0} $modes]
    set fi [::meas::fit_sines $tw [lrange $u end-[expr {$n-1}] end] {1000.0 4200.0}]
    lassign [dict get $fo amp] o1 o2
    lassign [dict get $fi amp] i1 i2
    set g1 [::meas::db [expr {$o1/$i1}]]
    set a [expr {$g1 - [::meas::db [expr {$o2/$i2}]]}]
    set e1 [::capgen::gain_db $lad 1000.0]
    set ea [expr {$e1 - [::capgen::gain_db $lad 4200.0]}]
    list [::meas::figure cycles [expr {$k1 + 1}]] [::meas::figure gain_1k_db $g1] [::meas::figure atten_4k2_db $a] \
        [::meas::figure exact_gain_1k_db $e1] [::meas::figure exact_atten_4k2_db $ea] \
        [::meas::figure err_gain_1k_db [expr {$g1 - $e1}]] [::meas::figure err_atten_4k2_db [expr {$a - $ea}]]
}

::meas::run tone_window.tcl tw_main $argv
