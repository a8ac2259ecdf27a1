source [file join [file dirname [file normalize [info script]]] lib.tcl]

# first time at or after T
proc chain_next {list t what} {
    foreach x $list { if {$x >= $t} { return $x } }
    error "no $what after [format %.6g $t] s"
}

proc chain_count {list t1 t2} {
    set n 0
    foreach x $list { if {$x > $t1 && $x < $t2} { incr n } }
    return $n
}

# end of phase A
proc chain_phase_end {offv onv a b t tclk k} {
    upvar 1 $offv off $onv on
    set e [chain_next $off(${a}e) $t "${a}e turn-off (cycle $k)"]
    set w [expr {$e - 0.1 * $tclk}]
    set m [chain_next $off($a) $w "$a turn-off"]
    set mb [chain_next $off(${a}b) $w "${a}b turn-off"]
    set eb [chain_next $off(${a}eb) $w "${a}eb turn-off"]
    set last [::meas::worst_max [list $m $mb $e $eb]]
    set first [::meas::worst_min [lmap n [list $b ${b}b ${b}e ${b}eb] {chain_next $on($n) $w "$n turn-on"}]]
    list [expr {$first - $last}] [list [expr {$m - $e}] [expr {$mb - $eb}]] $first
}

proc chain_main {argv} {
    set o [::meas::options $argv {--cycles 8 --tclk 3.90625e-6}]
    set files [dict get $o args]
    if {[llength $files] != 1} { error "usage: chain.tcl FILE \[--cycles 8\] \[--tclk T\]" }
    set ncyc [::meas::posint [dict get $o --cycles] --cycles]
    set tclk [::meas::num [dict get $o --tclk] --tclk]
    set path [lindex $files 0]
    lassign [::meas::read_timed $path] d t
    foreach n {en vdd clk_run rst ready reset p1 p1b p1e p1eb p2 p2b p2e p2eb} {
        set c($n) [::meas::column $d v($n)]
    }
    set lv [expr {0.5 * [::meas::list_max $c(en)]}]
    set hv [expr {0.5 * [lindex $c(vdd) end]}]
    if {!($lv > 0.2) || !($hv > 0.5)} { error "$path: EN or VDD never comes up" }
    set ten [lindex [::meas::crossings $t $c(en) $lv rising] 0]
    set trdy [lindex [::meas::crossings $t $c(ready) $lv rising] 0]
    set tres [lindex [::meas::crossings $t $c(reset) $hv falling] 0]
    if {$ten eq "" || $trdy eq "" || $tres eq ""} { error "$path: EN, READY or the reset never switches" }
    if {!($trdy > $ten) || !($tres > $ten)} { error "$path: READY or the reset switches before EN rises" }
    foreach n {rst reset} {
        if {[lindex [::meas::sample $t $c($n) [list $ten]] 0] < ($n eq "rst" ? $lv : $hv)} {
            error "$path: $n is not high when EN rises"
        }
    }

    set run [::meas::crossings $t $c(clk_run) $lv rising]
    set rst_edges [chain_count $run $ten $trdy]
    set p1r [::meas::crossings $t $c(p1) $hv rising]
    set reset_p1 [chain_count $p1r $ten $tres]

    # off and on times
    foreach n {p1 p1e p2 p2e} {
        set off($n) [::meas::crossings $t $c($n) $hv falling]
        set on($n) [::meas::crossings $t $c($n) $hv rising]
        set off(${n}b) [::meas::crossings $t $c(${n}b) $hv rising]
        set on(${n}b) [::meas::crossings $t $c(${n}b) $hv falling]
    }
    set nov12 {}
    set nov21 {}
    set lead {}
    set tk $tres
    for {set k 0} {$k < $ncyc} {incr k} {
        lassign [chain_phase_end off on p1 p2 $tk $tclk $k] gap1 lead1 on2
        lassign [chain_phase_end off on p2 p1 $on2 $tclk $k] gap2 lead2 tk
        lappend nov12 $gap1
        lappend nov21 $gap2
        lappend lead {*}$lead1 {*}$lead2
    }
    list [::meas::figure rst_edges $rst_edges] \
        [::meas::figure reset_p1_cycles $reset_p1] \
        [::meas::figure ready_cycles [expr {($trdy - $ten) / $tclk}]] \
        [::meas::figure nov12_ns [expr {[::meas::worst_min $nov12] * 1e9}]] \
        [::meas::figure nov21_ns [expr {[::meas::worst_min $nov21] * 1e9}]] \
        [::meas::figure lead_ns [expr {[::meas::worst_min $lead] * 1e9}]]
}

::meas::run chain.tcl chain_main $argv
