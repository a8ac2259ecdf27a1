# por.test -- tcltest cases for meas/por.tcl (supply-valid thresholds, edge count, the follower's reading and the
# search for work_v). Run: tclsh tests/por.test (exits non-zero on a failure; the last line is 'N passed, N failed').
package require tcltest
namespace import ::tcltest::*
configure -verbose {error}
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root meas por.tcl]
set cases [file join $root tests cases por]
set dir [file join $root build tests por]
file delete -force $dir
file mkdir $dir

# ---------------------------------------------------------------- helpers ---

proc case {name} { file join $::cases $name }

# meas/por.tcl as a script: {exit-code figures-dict output}
proc run {args} {
    set code [catch {exec tclsh [file join $::root meas por.tcl] {*}$args 2>@1} out]
    set d [dict create]
    foreach l [split $out \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $l -> k v]} { dict set d $k $v }
    }
    list $code $d $out
}

proc figures {args} {
    lassign [run {*}$args] code d out
    if {$code} { error "por.tcl failed: $out" }
    return $d
}

# a run that must fail: non-zero exit, no figure
proc fails {args} {
    lassign [run {*}$args] code d
    expr {$code != 0 && [dict size $d] == 0}
}

proc near {a b tol} { expr {abs($a - $b) <= $tol} }

# a copy of a case with line LINE (1 = the names) replaced by TEXT
proc mangle {src name line text} {
    set f [open [case $src]]; set lines [split [string trimright [read $f] \n] \n]; close $f
    lset lines [expr {$line - 1}] $text
    set out [file join $::dir $name]
    set f [open $out w]; puts $f [join $lines \n]; close $f
    return $out
}

# a copy of a case cut after line LINE
proc cut {src name line} {
    set f [open [case $src]]; set lines [split [string trimright [read $f] \n] \n]; close $f
    set out [file join $::dir $name]
    set f [open $out w]; puts $f [join [lrange $lines 0 [expr {$line - 1}]] \n]; close $f
    return $out
}

# -------------------------------------------------------------- thresholds ---
# ramp.dat: VDD 1.5 V to 3.0 V at 50 ms and back at 100 ms. bias_ok steps to VDD over 1 us from 35 ms
# (V_on 2.550015 V) and back to 0 over 1 us from 68 ms (V_off 2.459985 V). Reset lags each edge by a point
# 0.5 us after it; elsewhere its lowest while bias_ok is low is 90 % of VDD (at 20 ms), its highest while
# bias_ok is high 2 % (at 40 ms).

test ramp-1 {known thresholds, hysteresis and reset levels} -body {
    set d [figures ramp [case ramp.dat] --stop 0.1]
    list [near [dict get $d von_v] 2.550015 1e-6] [near [dict get $d voff_v] 2.459985 1e-6] \
        [near [dict get $d hyst_mv] 90.03 1e-3] [near [dict get $d reset_comp_pct] 90 1e-6]
} -result {1 1 1 1}

test ramp-2 {reset's worse side decides: 20 % while bias_ok is high reads 80} -body {
    set d [figures ramp [mangle ramp.dat ramp_reset20.dat 9 " 0.04  2.7  2.7  0.54"]]
    near [dict get $d reset_comp_pct] 80 1e-6
} -result 1

test ramp-3 {the points beside an edge count when the settle window is narrower than their lag} -body {
    set d [figures ramp [case ramp.dat] --settle 1e-7]
    near [dict get $d reset_comp_pct] 0 1e-6
} -result 1

test ramp-4 {a rise after the top of the ramp, and two rises, each fail} -body {
    list [fails ramp [case ramp_late.dat]] [fails ramp [case ramp_chatter.dat]]
} -result {1 1}

test ramp-5 {bias_ok high at the start fails} -body {
    fails ramp [mangle ramp.dat ramp_high.dat 2 " 0  1.5  1.5  0"]
} -result 1

test ramp-6 {a garbled row, a missing column, a missing file, a record short of --stop: each fails} -body {
    list [fails ramp [mangle ramp.dat ramp_garbled.dat 7 " 0.035001  2.55003  x  2.55003"]] \
        [fails ramp [mangle ramp.dat ramp_noreset.dat 1 " time  v(vdd)  v(ok)  v(rst)"]] \
        [fails ramp [case nosuch.dat]] [fails ramp [case ramp.dat] --stop 0.2]
} -result {1 1 1 1}

test ramp-7 {a ramp that never turns fails} -body {
    fails ramp [cut ramp.dat ramp_up.dat 10]
} -result 1

# ------------------------------------------------------------------- edges ---
# edges.dat: VDD 0 -> 3.3 V -> 0. Up to 1.05 ms bias_ok rises at 0.75 ms (0.727 VDD), falls at 0.77 ms
# (0.197 VDD) and rises at 0.78 ms, with 0.52 and 0.4 VDD in between, which read as no edge; it falls once at
# 1.35 ms. The points at 0.1 and 2.0 ms, with VDD below 0.5 V, would read as edges.

test edges-1 {known counts on either side of the split} -body {
    figures edges [case edges.dat] --stop 2.1e-3
} -result {edges_up 3 edges_down 1}

test edges-2 {a split at 0.76 ms moves the last two edges of the ramp up to the ramp down} -body {
    figures edges [case edges.dat] --split 0.76e-3
} -result {edges_up 1 edges_down 3}

test edges-3 {the start state is read at the first point with VDD at 0.5 V} -body {
    # edges_high.dat: bias_ok already high at 0.2 ms (VDD 0.66 V), low before it; it falls once at 1.35 ms
    figures edges [case edges_high.dat]
} -result {edges_up 0 edges_down 1}

test edges-4 {a garbled row, a missing column, a missing file, no point at 0.5 V after the split: each fails} -body {
    list [fails edges [mangle edges.dat edges_garbled.dat 8 " 0.75e-3  2.475"]] \
        [fails edges [mangle edges.dat edges_nook.dat 1 " time  v(vdd)  v(bias_ok)"]] \
        [fails edges [case nosuch.dat]] [fails edges [case edges.dat] --split 2.05e-3]
} -result {1 1 1 1}

# ---------------------------------------------------------------- follower ---
# follower.dat: out - AGND is +8 mV at 18 us and -9 mV at 19 us; follower_flip.dat -9 mV then +12 mV. Both hold
# 50 mV at 17.9 us, outside the window.

test follower-1 {the largest |out - AGND| in the window, either sign first} -body {
    set a [figures follower [case follower.dat]]
    set b [figures follower [case follower_flip.dat]]
    list [near [dict get $a err_mv] 9 1e-9] [dict get $a works] [near [dict get $b err_mv] 12 1e-9] [dict get $b works]
} -result {1 1 1 0}

test follower-2 {a tolerance below the error, and a window that takes in 17.9 us} -body {
    set a [figures follower [case follower.dat] --tol 0.0085]
    set b [figures follower [case follower.dat] --from 17.9e-6]
    list [dict get $a works] [near [dict get $b err_mv] 50 1e-9] [dict get $b works]
} -result {0 1 0}

test follower-3 {two starts: the worse decides, in either order} -body {
    set a [figures follower [case follower.dat] [case follower_flip.dat]]
    set b [figures follower [case follower_flip.dat] [case follower.dat]]
    list [dict get $a works] [near [dict get $a err_mv] 12 1e-9] [dict get $b works] [near [dict get $b err_mv] 12 1e-9]
} -result {0 1 0 1}

test follower-4 {a garbled row, a missing column, a missing file, a record ending before the window: each fails} -body {
    list [fails follower [mangle follower.dat follower_garbled.dat 5 " 18e-6  1.658  -"]] \
        [fails follower [mangle follower.dat follower_noag.dat 1 " time  v(out)  v(agnd)"]] \
        [fails follower [case nosuch.dat]] [fails follower [cut follower.dat follower_short.dat 6]]
} -result {1 1 1 1}

# each start in turn; RESULTS maps a start to what the run returns
proc fake_run {results start} {
    lappend ::calls $start
    dict get $results $start
}

test works-1 {both starts hold AGND: works, with the larger error} -body {
    set ::calls {}
    set r [::por::works_each [list fake_run [dict create a [list 1 [case follower.dat]] b [list 1 [case follower.dat]]]] \
               {a b} 0.01 18e-6 20e-6]
    list [lindex $r 0] [near [lindex $r 1] 0.009 1e-12] $::calls
} -result {1 1 {a b}}

test works-2 {a failing start in either place: not working, and no start after it runs} -body {
    set ::calls {}
    set r1 [::por::works_each [list fake_run [dict create a [list 1 [case follower_flip.dat]] b [list 1 [case follower.dat]]]] \
                {a b} 0.01 18e-6 20e-6]
    set c1 $::calls
    set ::calls {}
    set r2 [::por::works_each [list fake_run [dict create a [list 1 [case follower.dat]] b [list 1 [case follower_flip.dat]]]] \
                {a b} 0.01 18e-6 20e-6]
    list [lindex $r1 0] $c1 [lindex $r2 0] [near [lindex $r2 1] 0.012 1e-12] $::calls
} -result {0 a 0 1 {a b}}

test works-3 {a run that stopped does not work, whatever its file holds} -body {
    set ::calls {}
    set r [::por::works_each [list fake_run [dict create a [list 0 [case follower.dat]] b [list 1 [case follower.dat]]]] \
               {a b} 0.01 18e-6 20e-6]
    list [lindex $r 0] $::calls
} -result {0 a}

test works-4 {a run that ran without a record, or a garbled answer from the runner, fails} -body {
    list [catch {::por::works_each [list fake_run [dict create a [list 1 [case nosuch.dat]]]] {a} 0.01 18e-6 20e-6}] \
        [catch {::por::works_each [list fake_run [dict create a maybe]] {a} 0.01 18e-6 20e-6}] \
        [catch {::por::works_each [list fake_run {}] {} 0.01 18e-6 20e-6}]
} -result {1 1 1}

# ------------------------------------------------------------------- search ---

# works from THRESHOLD up
proc above {threshold v} {
    lappend ::probes $v
    expr {$v >= $threshold}
}

test bisect-1 {known answers on the 25 mV grid, the ends included} -body {
    lmap th {2.213 1.01 2.99 1.875 2.0} {lindex [::por::bisect 1.0 3.0 0.025 [list above $th]] 0}
} -result {2.225 1.025 3.0 1.875 2.0}

test bisect-2 {bisection alone gives the same answers} -body {
    lmap th {2.213 1.01 2.99 1.875 2.0} {lindex [::por::bisect 1.0 3.0 0.025 [list above $th] 1] 0}
} -result {2.225 1.025 3.0 1.875 2.0}

test bisect-3 {the ends first, bisection down to 8 steps (2.125 to 2.25 V), then steps down to the first failing run} -body {
    set ::probes {}
    lassign [::por::bisect 1.0 3.0 0.025 [list above 2.213]] v tried
    set fails {}
    foreach t [lrange $tried 2 end] { if {![lindex $t 1]} { lappend fails [lindex $t 0] } }
    list $v $::probes $fails
} -result {2.225 {3.0000 1.0000 2.0000 2.5000 2.2500 2.1250 2.2250 2.2000} {2.0000 2.1250 2.2000}}

test bisect-4 {working at the low end, failing at the high end, a garbled answer, a step that does not divide} -body {
    list [catch {::por::bisect 1.0 3.0 0.025 [list above 0.5]} m1] [string match "*works at 1.0*" $m1] \
        [catch {::por::bisect 1.0 3.0 0.025 [list above 3.5]} m2] [string match "*does not work at 3.0*" $m2] \
        [catch {::por::bisect 1.0 3.0 0.025 [list return maybe]}] [catch {::por::bisect 1.0 3.0 0.03 [list above 2]}]
} -result {1 1 1 1 1 1}

test margins-1 {margins are the thresholds less work_v} -body {
    set m [::por::margins 2.6 2.52 1.875]
    list [near [dict get $m von_margin_v] 0.725 1e-12] [near [dict get $m voff_margin_v] 0.645 1e-12]
} -result {1 1}

test script-1 {no record, an unknown reading, an unknown option: each fails} -body {
    list [fails ramp] [fails level [case ramp.dat]] [fails edges [case edges.dat] --nosuch 1]
} -result {1 1 1}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
