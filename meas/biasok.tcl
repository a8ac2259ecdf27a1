source [file join [file dirname [file normalize [info script]]] lib.tcl]

proc biasok_main {argv} {
    set o [::meas::options $argv {--at 20e-6}]
    set files [dict get $o args]
    if {[llength $files] != 1} { error "usage: biasok.tcl FILE \[--at T\]" }
    set at [::meas::num [dict get $o --at] --at]
    set path [lindex $files 0]
    lassign [::meas::read_timed $path] d t
    set lines {}
    foreach {name col} {lv_vdd_off_v v(oklv1) lv_up_v v(oklv2) ok_up_v v(ok2)} {
        set v [::meas::column $d $col]
        if {[catch {::meas::value_at $t $v $at} x]} { error "$path: $x" }
        lappend lines [::meas::figure $name $x]
    }
    return $lines
}

::meas::run biasok.tcl biasok_main $argv
