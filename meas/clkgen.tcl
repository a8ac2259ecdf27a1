source [file join [file dirname [file normalize [info script]]] lib.tcl]

proc clkgen_main {argv} {
    set o [::meas::options $argv {--tclk 3.90625e-6 --tstart 2.1e-6 --cycles 2}]
    set files [dict get $o args]
    if {[llength $files] != 1} { error "usage: clkgen.tcl FILE \[--tclk T\] \[--tstart T\] \[--cycles N\]" }
    set tclk [::meas::num [dict get $o --tclk] --tclk]
    set tstart [::meas::num [dict get $o --tstart] --tstart]
    set ncyc [::meas::posint [dict get $o --cycles] --cycles]
    set path [lindex $files 0]
    lassign [::meas::read_timed $path] d t
    set lines {p1 p1b p1e p1eb p2 p2b p2e p2eb}
    foreach n $lines { set c($n) [::meas::column $d v($n)] }
    set idd [::meas::column $d i(Vdd)]
    set vh [lindex [::meas::column $d v(vdd)] end]
    if {!($vh > 0)} { error "$path: VDD is not up at the end" }
    set vm [expr {$vh / 2}]
    set tw0 [expr {$tstart + 3.25 * $tclk}]
    set tw1 [expr {$tw0 + $ncyc * $tclk}]

    # PHASE EDGES
    # off: a line falls, a complement rises
    set nov12 {}
    set nov21 {}
    set lead {}
    set duty {}
    for {set k 1} {$k <= $ncyc} {incr k} {
        foreach {key n dir} {
            a1 p1 fall a2 p1b rise a3 p1e fall a4 p1eb rise
            b1 p2 rise b2 p2b fall b3 p2e rise b4 p2eb fall
            c1 p2 fall c2 p2b rise c3 p2e fall c4 p2eb rise
            d1 p1 rise d2 p1b fall d3 p1e rise d4 p1eb fall
        } {
            set e($key) [::meas::crossing $t $c($n) $vm $dir $k "$path: $n (cycle $k)" $tw0]
        }
        set e1 [::meas::crossing $t $c(p1) $vm fall [expr {$k + 1}] "$path: p1 (cycle $k)" $tw0]
        set e3 [::meas::crossing $t $c(p1e) $vm fall [expr {$k + 1}] "$path: p1e (cycle $k)" $tw0]
        set off1 [::meas::worst_max [list $e(a1) $e(a2) $e(a3) $e(a4)]]
        set on2 [::meas::worst_min [list $e(b1) $e(b2) $e(b3) $e(b4)]]
        set off2 [::meas::worst_max [list $e(c1) $e(c2) $e(c3) $e(c4)]]
        set on1 [::meas::worst_min [list $e(d1) $e(d2) $e(d3) $e(d4)]]
        lappend nov12 [expr {$on2 - $off1}]
        lappend nov21 [expr {$on1 - $off2}]
        lappend lead [expr {$e(a1) - $e(a3)}] [expr {$e(a2) - $e(a4)}] \
            [expr {$e(c1) - $e(c3)}] [expr {$e(c2) - $e(c4)}]
        # p1 and p1e end next cycle
        lappend duty [expr {($e1 - $e(d1)) / $tclk}] [expr {($e3 - $e(d3)) / $tclk}] \
            [expr {($e(c1) - $e(b1)) / $tclk}] [expr {($e(c3) - $e(b3)) / $tclk}]
    }

    # EDGE RATES
    set v10 [expr {0.1 * $vh}]
    set v90 [expr {0.9 * $vh}]
    set edges {}
    foreach n $lines {
        set r10 [::meas::crossing $t $c($n) $v10 rise 1 "$path: $n" $tw0]
        set r90 [::meas::crossing $t $c($n) $v90 rise 1 "$path: $n" $tw0]
        set f90 [::meas::crossing $t $c($n) $v90 fall 1 "$path: $n" $tw0]
        set f10 [::meas::crossing $t $c($n) $v10 fall 1 "$path: $n" $tw0]
        if {!($r90 > $r10) || !($f10 > $f90)} { error "$path: an edge of $n is out of order" }
        lappend edges [expr {$r90 - $r10}] [expr {$f10 - $f90}]
    }

    # POWER
    set ivdd [::meas::points_mean $t $idd $tw0 $tw1 "$path: i(Vdd)"]
    if {!($ivdd < 0)} { error "$path: the supply current does not flow out of VDD ($ivdd A)" }

    list [::meas::figure nov12_ns [expr {[::meas::worst_min $nov12] * 1e9}]] \
        [::meas::figure nov21_ns [expr {[::meas::worst_min $nov21] * 1e9}]] \
        [::meas::figure lead_ns [expr {[::meas::worst_min $lead] * 1e9}]] \
        [::meas::figure duty_pct [expr {[::meas::worst_min $duty] * 100}]] \
        [::meas::figure edge_ns [expr {[::meas::worst_max $edges] * 1e9}]] \
        [::meas::figure power_uw [expr {-$ivdd * $vh * 1e6}]]
}

::meas::run clkgen.tcl clkgen_main $argv
