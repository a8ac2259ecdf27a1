source [file join [file dirname [file normalize [info script]]] lib.tcl]

namespace eval ::vr {
    variable pairs {1 v(xdut.v1) v(xdut.vg1) 2 v(xdut.v2) v(xdut.vg2) 3 v(xdut.v3) v(xdut.vg3)
                    4 v(xdut.v4) v(xdut.vg4) 5 v(OUT) v(xdut.vg5)}
}

# A - k B, point by point
proc ::vr::less {a b {k 1.0}} {
    lmap x $a y $b {expr {$x - $k * $y}}
}

# READY's rises against half of VDDD, bias_ok's against half of VDD (the clean run's bias_ok may be high from
# its operating point)
proc ::vr::edges {d t what {need_ok 1}} {
    set vdd [::meas::column $d v(VDD)]
    set ready [less [::meas::column $d v(READY)] [::meas::column $d v(VDDD)] 0.5]
    set ok [less [::meas::column $d v(xdut.bias_ok)] $vdd 0.5]
    set rises [::meas::crossings_in $t $ready 0 rise -Inf Inf]
    if {![llength $rises]} { error "$what: READY never rises" }
    set okr [::meas::crossings_in $t $ok 0 rise -Inf Inf]
    if {$need_ok && ![llength $okr]} { error "$what: bias_ok never rises" }
    dict create ready $rises bias_ok [lindex $okr 0] vdd $vdd
}

# ends of the output phases after T0: p2e's falls less GUARD
proc ::vr::samples {d t t0 guard} {
    set p2e [less [::meas::column $d v(xdut.p2e)] [::meas::column $d v(VDD)] 0.5]
    lmap x [::meas::crossings_in $t $p2e 0 fall $t0 Inf] {expr {$x - $guard}}
}

proc ::vr::main {argv} {
    variable pairs
    set o [::meas::options $argv {--von required --vdd-final-time required --window 16 --guard 20e-9
                                  --limit 1e-3 --align 100e-9}]
    set files [dict get $o args]
    if {[llength $files] != 2} {
        error "usage: von_ramp.tcl RAMP CLEAN --von V --vdd-final-time T \[--window N\] \[--guard T\]\
               \[--limit V\] \[--align T\]"
    }
    lassign $files ramp_path clean_path
    set von [::meas::num [dict get $o --von] --von]
    set tfinal [::meas::num [dict get $o --vdd-final-time] --vdd-final-time]
    set window [::meas::posint [dict get $o --window] --window]
    set guard [::meas::num [dict get $o --guard] --guard]
    set limit [::meas::num [dict get $o --limit] --limit]
    set align [::meas::num [dict get $o --align] --align]
    lassign [::meas::read_timed $ramp_path] rd rt
    lassign [::meas::read_timed $clean_path] cd ct

    # THRESHOLD
    set re [edges $rd $rt $ramp_path]
    # VDD at the first rise; the reset and the comparison from the last, which releases the filter
    set tready [lindex [dict get $re ready] end]
    set vready [::meas::value_at $rt [dict get $re vdd] [lindex [dict get $re ready] 0]]
    set vok [::meas::value_at $rt [dict get $re vdd] [dict get $re bias_ok]]
    set vmin [::meas::worst_min [lmap x [dict get $re ready] {::meas::value_at $rt [dict get $re vdd] $x}]]
    set above [expr {$vmin >= $von && [lindex [dict get $re ready] 0] > [dict get $re bias_ok]}]

    # RESET AT READY
    set agnd [::meas::column $rd v(AGND)]
    set worst_out 0.0
    set worst_cap 0.0
    set stage_out 0
    set stage_cap 0
    foreach {k v vg} $pairs {
        set vo [::meas::column $rd $v]
        set out [expr {abs([lindex [::meas::diff_at $rt $vo $agnd [list $tready]] 0])}]
        set cap [expr {abs([lindex [::meas::diff_at $rt $vo [::meas::column $rd $vg] [list $tready]] 0])}]
        if {$out > $worst_out} { set worst_out $out; set stage_out $k }
        if {$cap > $worst_cap} { set worst_cap $cap; set stage_cap $k }
    }

    # OUT AGAINST THE CLEAN RUN
    set ce [edges $cd $ct $clean_path 0]
    if {[llength [dict get $ce ready]] != 1} {
        error "$clean_path: READY rises [llength [dict get $ce ready]] times"
    }
    set tready_clean [lindex [dict get $ce ready] 0]
    set sr [samples $rd $rt $tready $guard]
    set sc [samples $cd $ct $tready_clean $guard]
    set n [expr {min([llength $sr], [llength $sc])}]
    if {$n < 1} { error "no output phase after READY" }
    set sr [lrange $sr 0 $n-1]
    set sc [lrange $sc 0 $n-1]
    foreach a $sr b $sc {
        if {abs(($a - $tready) - ($b - $tready_clean)) > $align} {
            error "the output phases are not aligned on READY ([format %.4g [expr {($a - $tready) * 1e6}]] us\
                   against [format %.4g [expr {($b - $tready_clean) * 1e6}]] us)"
        }
    }
    set dr [::meas::diff_at $rt [::meas::column $rd v(OUT)] $agnd $sr]
    set dc [::meas::diff_at $ct [::meas::column $cd v(OUT)] [::meas::column $cd v(AGND)] $sc]
    set in_window {}
    set before {}
    foreach a $sr x $dr y $dc {
        if {$a >= $tfinal} { lappend in_window [list $a [expr {$x - $y}] $y] } else { lappend before [expr {$x - $y}] }
    }
    if {[llength $in_window] < $window} {
        error "only [llength $in_window] output phases after VDD is final at [format %.4g [expr {$tfinal * 1e6}]] us,\
               $window needed (the clean run ends first?)"
    }
    set in_window [lrange $in_window 0 $window-1]
    set diffs [lmap s $in_window {expr {abs([lindex $s 1])}}]
    set diff_max [::meas::worst_max $diffs]
    set ramp_max [expr {[llength $before] ? [::meas::worst_max [lmap x $before {expr {abs($x)}}]] : 0.0}]

    set lines {}
    lappend lines [::meas::figure t_bias_ok_us [expr {[dict get $re bias_ok] * 1e6}]]
    lappend lines [::meas::figure vdd_at_bias_ok_v $vok]
    lappend lines [::meas::figure t_ready_us [expr {$tready * 1e6}]]
    lappend lines [::meas::figure vdd_at_ready_v $vready]
    lappend lines [::meas::figure ready_rises [llength [dict get $re ready]]]
    lappend lines [::meas::figure ready_above_von $above]
    lappend lines [::meas::figure reset_out_agnd_max_mv [expr {$worst_out * 1e3}]]
    lappend lines [::meas::figure reset_out_agnd_stage $stage_out]
    lappend lines [::meas::figure reset_cap_max_mv [expr {$worst_cap * 1e3}]]
    lappend lines [::meas::figure reset_cap_stage $stage_cap]
    lappend lines [::meas::figure reset_clear [expr {max($worst_out, $worst_cap) <= $limit}]]
    lappend lines [::meas::figure t_ready_clean_us [expr {$tready_clean * 1e6}]]
    lappend lines [::meas::figure window_from_us [expr {[lindex $in_window 0 0] * 1e6}]]
    lappend lines [::meas::figure window_to_us [expr {[lindex $in_window end 0] * 1e6}]]
    lappend lines [::meas::figure out_clean_last_mv [expr {[lindex $in_window end 2] * 1e3}]]
    lappend lines [::meas::figure out_diff_max_mv [expr {$diff_max * 1e3}]]
    lappend lines [::meas::figure out_diff_ramp_max_mv [expr {$ramp_max * 1e3}]]
    lappend lines [::meas::figure out_match [expr {$diff_max <= $limit}]]
    return $lines
}

::meas::run von_ramp.tcl ::vr::main $argv
