source [file join [file dirname [file normalize [info script]]] lib.tcl]

namespace eval ::por {}

# ---- THRESHOLDS ----

# the record must reach STOP
proc ::por::check_stop {path t stop} {
    if {$stop eq ""} return
    set stop [::meas::num $stop --stop]
    set tn [lindex $t end]
    if {$tn < $stop * (1 - 1e-9)} { error "$path: the record ends at [format %.6g $tn] s, before $stop s" }
}

# V_on and V_off from a slow ramp up and back down, and the reset gate against bias_ok
proc ::por::thresholds {path {settle 1e-6} {stop ""}} {
    lassign [::meas::read_timed $path] d t
    check_stop $path $t $stop
    set vdd [::meas::column $d v(vdd)]
    set ok [::meas::column $d v(ok)]
    set reset [::meas::column $d v(reset)]

    # turning point of the ramp
    set top [lindex [lsort -real -decreasing $vdd] 0]
    set tpeak [lindex $t [lsearch -exact -real $vdd $top]]
    if {$tpeak <= [lindex $t 0] || $tpeak >= [lindex $t end]} {
        error "$path: VDD does not rise and fall again (its peak is at an end of the record)"
    }

    # bias_ok against VDD/2
    set x [lmap o $ok v $vdd {expr {$o - 0.5 * $v}}]
    if {[lindex $x 0] >= 0} { error "$path: bias_ok is high at the start of the ramp" }
    set rises [::meas::crossings $t $x 0.0 rising]
    set falls [::meas::crossings $t $x 0.0 falling]
    if {[llength $rises] != 1 || [llength $falls] != 1} {
        error "$path: bias_ok crosses VDD/2 [llength $rises] times rising and [llength $falls] times falling\
               (once each expected)"
    }
    set tr [lindex $rises 0]
    set tf [lindex $falls 0]
    if {$tr >= $tpeak} { error "$path: bias_ok rises after the top of the ramp ([format %.6g $tr] s)" }
    if {$tf <= $tpeak} { error "$path: bias_ok falls before the top of the ramp ([format %.6g $tf] s)" }
    set von [::meas::value_at $t $vdd $tr]
    set voff [::meas::value_at $t $vdd $tf]

    # reset as bias_ok's complement, SETTLE away from its edges
    set low_min Inf
    set high_max -Inf
    foreach tt $t v $vdd o $ok r $reset {
        if {abs($tt - $tr) < $settle || abs($tt - $tf) < $settle} continue
        set pct [expr {100.0 * $r / $v}]
        if {$o < 0.5 * $v} {
            if {$pct < $low_min} { set low_min $pct }
        } elseif {$pct > $high_max} {
            set high_max $pct
        }
    }
    if {$low_min == Inf || $high_max == -Inf} {
        error "$path: no point with bias_ok low or none with it high, away from its edges"
    }
    dict create von_v $von voff_v $voff hyst_mv [expr {1000.0 * ($von - $voff)}] \
        reset_comp_pct [expr {min($low_min, 100.0 - $high_max)}]
}

# ---- EDGES ----

# bias_ok's edges on the ramp up (before SPLIT) and on the ramp down (after it)
proc ::por::edges {path split {stop ""}} {
    lassign [::meas::read_timed $path] d t
    check_stop $path $t $stop
    set split [::meas::num $split --split]
    set vdd [::meas::column $d v(vdd)]
    set ok [::meas::column $d v(ok)]
    set state ""
    set up 0
    set down 0
    set before 0
    set after 0
    # hysteretic: high above 0.7 VDD, low below 0.3 VDD, from the state at the first point with VDD >= 0.5 V
    foreach tt $t v $vdd o $ok {
        if {$v < 0.5} continue
        if {$tt < $split} { incr before } else { incr after }
        if {$state eq ""} {
            set state [expr {$o > 0.5 * $v}]
            continue
        }
        if {$state ? $o < 0.3 * $v : $o > 0.7 * $v} {
            set state [expr {!$state}]
            if {$tt < $split} { incr up } else { incr down }
        }
    }
    if {$before < 2 || $after < 2} {
        error "$path: fewer than 2 points with VDD at 0.5 V or more on a side of [format %.6g $split] s"
    }
    dict create edges_up $up edges_down $down
}

# ---- FOLLOWER ----

# largest |out - AGND| from FROM to TO, in V
proc ::por::follower_error {path from to} {
    lassign [::meas::read_timed $path] d t
    set out [::meas::column $d v(out)]
    set ag [::meas::column $d v(ag)]
    set e [lmap o $out a $ag {expr {abs($o - $a)}}]
    if {[lindex $t end] < $to * (1 - 1e-9)} {
        error "$path: the record ends at [format %.6g [lindex $t end]] s, before $to s"
    }
    ::meas::points_max $t $e $from $to "$path: |out - AGND|"
}

# RUNS: one {ran path} a start. The OTA works when every run ran and held |out - AGND| under TOL. {works err_v}
proc ::por::works {runs tol from to} {
    if {![llength $runs]} { error "works: no runs" }
    set worst 0.0
    set all 1
    foreach r $runs {
        if {[llength $r] != 2 || ![string is boolean -strict [lindex $r 0]]} {
            error "works: a run is {ran path}, not \"$r\""
        }
        lassign $r ran path
        if {!$ran} {
            set all 0
            continue
        }
        set e [follower_error $path $from $to]
        if {$e > $worst} { set worst $e }
        if {!($e < $tol)} { set all 0 }
    }
    list $all $worst
}

# RUN (a command prefix, called with each of STARTS in turn) runs one start and returns {ran path}. The starts
# after the first that does not work are left out. {works err_v}
proc ::por::works_each {run starts tol from to} {
    if {![llength $starts]} { error "works_each: no starts" }
    set worst 0.0
    foreach s $starts {
        lassign [works [list [{*}$run $s]] $tol $from $to] ok e
        if {$e > $worst} { set worst $e }
        if {!$ok} { return [list 0 $worst] }
    }
    list 1 $worst
}

# ---- BISECTION ----

# Lowest VDD from LO to HI, on a grid of STEP, where TEST (a command prefix, called with the voltage) returns 1.
# TEST must return 0 at LO and 1 at HI. {work_v tried}, tried a list of {voltage result}.
# Bisection stops at LINEAR steps and the rest steps down from the working end, because a run just below the
# threshold can cost ten times one that works: the finish then holds exactly one failing run.
proc ::por::bisect {lo hi step test {linear 8}} {
    foreach {name v} [list lo $lo hi $hi step $step] { set $name [::meas::num $v $name] }
    set linear [::meas::posint $linear linear]
    set n [expr {round(($hi - $lo) / $step)}]
    if {$n < 1 || abs($lo + $n * $step - $hi) > 1e-9 * $step} { error "bisect: $hi - $lo is not a whole number of $step" }
    set tried {}
    set at {}
    foreach k [list $n 0] {
        set r [probe $test $lo $step $k tried]
        dict set at $k $r
    }
    if {[dict get $at $n] != 1} { error "bisect: the OTA does not work at $hi V" }
    if {[dict get $at 0] != 0} { error "bisect: the OTA works at $lo V already" }
    set a 0
    set b $n
    while {$b - $a > $linear} {
        set m [expr {($a + $b) / 2}]
        if {[probe $test $lo $step $m tried]} { set b $m } else { set a $m }
    }
    while {$b - $a > 1} {
        if {[probe $test $lo $step [expr {$b - 1}] tried]} { incr b -1 } else { set a [expr {$b - 1}] }
    }
    list [expr {$lo + $b * $step}] $tried
}

# TEST at grid point K
proc ::por::probe {test lo step k triedVar} {
    upvar 1 $triedVar tried
    set v [format %.4f [expr {$lo + $k * $step}]]
    set r [{*}$test $v]
    if {$r ni {0 1}} { error "bisect: the test returned \"$r\" at $v V (0 or 1 expected)" }
    lappend tried [list $v $r]
    return $r
}

# thresholds less work_v
proc ::por::margins {von voff work} {
    dict create von_margin_v [expr {$von - $work}] voff_margin_v [expr {$voff - $work}]
}

# ---- SCRIPT ----

proc ::por::main {argv} {
    set what [lindex $argv 0]
    set o [::meas::options [lrange $argv 1 end] {--split 1.05e-3 --settle 1e-6 --stop "" --from 18e-6 --to 20e-6 --tol 0.01}]
    set files [dict get $o args]
    set usage "usage: por.tcl ramp FILE \[--settle 1e-6\] \[--stop T\] | edges FILE \[--split 1.05e-3\] \[--stop T\] |\
               follower FILE... \[--from 18e-6\] \[--to 20e-6\] \[--tol 0.01\]"
    switch -- $what {
        ramp {
            if {[llength $files] != 1} { error $usage }
            set r [thresholds [lindex $files 0] [::meas::num [dict get $o --settle] --settle] [dict get $o --stop]]
        }
        edges {
            if {[llength $files] != 1} { error $usage }
            set r [edges [lindex $files 0] [dict get $o --split] [dict get $o --stop]]
        }
        follower {
            if {![llength $files]} { error $usage }
            lassign [works [lmap f $files {list 1 $f}] [::meas::num [dict get $o --tol] --tol] \
                         [::meas::num [dict get $o --from] --from] [::meas::num [dict get $o --to] --to]] ok err
            set r [dict create works $ok err_mv [expr {1000.0 * $err}]]
        }
        default { error $usage }
    }
    set lines {}
    dict for {k v} $r { lappend lines [::meas::figure $k $v] }
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ::meas::run por.tcl ::por::main $argv
}
