source [file join [file dirname [file normalize [info script]]] lib.tcl]

# {passed failed} of one log
proc logic_read {path} {
    if {![file isfile $path]} { error "$path: no such file" }
    set fh [open $path r]
    set lines [split [string trimright [read $fh] \n] \n]
    close $fh

    set closing [lsearch -all -regexp $lines {^\d+ passed, \d+ failed$}]
    if {[llength $closing] != 1} {
        error "$path: [llength $closing] closing lines 'N passed, N failed' (one expected)"
    }
    if {[llength $lines] < 2 || $closing != [llength $lines] - 2} {
        error "$path: the closing line is not followed by the exit line alone"
    }
    if {![regexp {^exit (\d+)$} [lindex $lines end] -> code]} {
        error "$path: no exit code after the closing line"
    }
    regexp {^(\d+) passed, (\d+) failed$} [lindex $lines $closing] -> passed failed
    set passed [scan $passed %d]
    set failed [scan $failed %d]
    set code [scan $code %d]
    if {$passed + $failed == 0} { error "$path: no test ran" }

    # the bench exits 1 on a failure and 0 otherwise; anything else is a crash
    if {$code != ($failed > 0)} {
        error "$path: exit code $code with $failed failed"
    }
    list $passed $failed
}

proc logic_main {argv} {
    set o [::meas::options $argv {}]
    set paths [dict get $o args]
    if {[llength $paths] == 0} { error "usage: logic.tcl LOG..." }
    set lines {}
    set total 0
    foreach path $paths {
        lassign [logic_read $path] passed failed
        lappend lines "[file rootname [file tail $path]]: $passed passed, $failed failed"
        incr total $failed
    }
    lappend lines [::meas::figure failures $total]
}

::meas::run logic.tcl logic_main $argv
