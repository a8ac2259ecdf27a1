# meas/settle.tcl -- settling time of a step (hand-written).
#
#   tclsh meas/settle.tcl FILE --tstep T [--tol 0.001] [--time time] [--out v(out)]
#
# FILE: wrdata output with columns time and OUT. The step starts at T:
# initial = OUT at T; final = the time-weighted mean of OUT over the last 2 %
# of the record; band = TOL * |final - initial|. Prints
#   t_us = (the last time |OUT - final| > band, interpolated to the band's
#           edge) - T, in us.
# Error when OUT never stays inside the band (still outside at the last
# point), when the step is smaller than 0.1 V, or when T is not before the
# last 2 % of the record.

source [file join [file dirname [file normalize [info script]]] lib.tcl]

proc settle_main {argv} {
    set o [::meas::options $argv {--tstep required --tol 0.001 --time time --out v(out)}]
    set files [dict get $o args]
    if {[llength $files] != 1} { error "usage: settle.tcl FILE --tstep T \[--tol 0.001\]" }
    set tstep [::meas::num [dict get $o --tstep] --tstep]
    set tol [::meas::num [dict get $o --tol] --tol]
    if {!($tol > 0)} { error "--tol must be positive" }
    set path [lindex $files 0]
    set d [::meas::read_wrdata $path]
    set t [::meas::column $d [dict get $o --time]]
    set v [::meas::column $d [dict get $o --out]]
    set tend [lindex $t end]
    set w0 [expr {$tend - 0.02 * ($tend - [lindex $t 0])}]
    if {!($tstep < $w0)} { error "$path: the step at $tstep s is not before the last 2 % of the record" }
    set init [lindex [::meas::sample $t $v [list $tstep]] 0]
    set final [::meas::window_mean $t $v $w0 $tend]
    set step [expr {abs($final - $init)}]
    if {$step < 0.1} { error "$path: the step is [format %.4g $step] V, smaller than 0.1 V" }
    set band [expr {$tol * $step}]
    # the series from T on: the interpolated point at T, then every later point
    set i [lsearch -sorted -increasing -real -bisect $t $tstep]
    set ts [concat [list $tstep] [lrange $t $i+1 end]]
    set vs [concat [list $init] [lrange $v $i+1 end]]
    set te [::meas::last_entry $ts $vs $final $band $path]
    list [::meas::figure t_us [expr {($te - $tstep) * 1e6}]]
}

::meas::run settle.tcl settle_main $argv
