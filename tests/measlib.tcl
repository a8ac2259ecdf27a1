# helpers of the measurement tests: ::root, ::cases and ::dir are set by the test file
package require tcltest
namespace import ::tcltest::*
configure -verbose {error}

proc case {name} { file join $::cases $name }

# Run meas/SCRIPT; returns {exit-code figures-dict stdout+stderr}.
proc run {script args} {
    set code [catch {exec tclsh [file join $::root meas $script] {*}$args 2>@1} out]
    set d [dict create]
    foreach l [split $out \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $l -> k v]} { dict set d $k $v }
    }
    list $code $d $out
}

proc figures {script args} {
    lassign [run $script {*}$args] code d out
    if {$code} { error "$script failed: $out" }
    return $d
}

# a run that must fail: non-zero exit, no figure
proc fails {script args} {
    lassign [run $script {*}$args] code d
    expr {$code != 0 && [dict size $d] == 0}
}

proc near {a b tol} { expr {abs($a - $b) <= $tol} }

# A record from piecewise-linear columns: COLS is a dict name -> list of corners {t v ...}, constant beyond the
# first and last corner; the rows are every corner's time. Written as wrdata writes (line of names, rows).
proc pwl_file {name cols} {
    set times {}
    dict for {n c} $cols { foreach {t v} $c { lappend times $t } }
    set times [lsort -real -unique $times]
    set f [open [file join $::dir $name] w]
    puts $f " [join [concat time [dict keys $cols]] {  }]"
    foreach t $times {
        set row [list [format %.17e $t]]
        dict for {n c} $cols { lappend row [format %.17e [pwl_at $c $t]] }
        puts $f " [join $row {  }]"
    }
    close $f
    return [file join $::dir $name]
}

proc pwl_at {c t} {
    if {$t <= [lindex $c 0]} { return [lindex $c 1] }
    foreach {t0 v0} [lrange $c 0 end-2] {t1 v1} [lrange $c 2 end] {
        if {$t1 eq ""} break
        if {$t <= $t1} { return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}] }
    }
    lindex $c end
}

# corners of a logic line: starts at LOW or HIGH (INIT 0 or 1) and toggles at each time of EDGES, each edge a
# ramp of RAMP seconds centred on that time (so it crosses the half level exactly there)
proc line {init edges low high {ramp 2e-9}} {
    set v [expr {$init ? $high : $low}]
    set c [list 0.0 $v]
    foreach e $edges {
        set w [expr {$v == $high ? $low : $high}]
        lappend c [expr {$e - $ramp / 2}] $v [expr {$e + $ramp / 2}] $w
        set v $w
    }
    return $c
}
