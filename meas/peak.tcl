source [file join [file dirname [file normalize [info script]]] lib.tcl]

proc peak_main {argv} {
    set o [::meas::options $argv {}]
    set files [dict get $o args]
    if {[llength $files] != 1} { error "usage: peak.tcl FILE" }
    set path [lindex $files 0]
    lassign [::meas::read_timed $path] d t
    set out [::meas::column $d v(out)]
    set iout [::meas::column $d iout]
    set irep [::meas::column $d irep]
    set iq [expr {[::meas::value_at $t $irep 0.95e-6] / 10}]
    set isrc [::meas::points_max $t $iout 1.03e-6 3e-6 "$path: iout"]
    set isnk [::meas::points_min $t $iout 3.03e-6 5e-6 "$path: iout"]
    set vhi [::meas::points_max $t $out 1e-6 3e-6 "$path: v(out)"]
    set vlo [::meas::points_min $t $out 3e-6 5e-6 "$path: v(out)"]
    if {$vhi - $vlo < 1.0} {
        error "$path: OUT moved [format %.4g $vhi] to [format %.4g $vlo] V only: the step did not make the OTA slew"
    }
    if {$iq < 1e-6} { error "$path: no quiescent current ([format %.3g $iq] A)" }
    list [::meas::figure iq_ua [expr {$iq * 1e6}]] \
        [::meas::figure ipk_src_ua [expr {$isrc * 1e6}]] \
        [::meas::figure ipk_snk_ua [expr {-$isnk * 1e6}]] \
        [::meas::figure ratio [::meas::worst_min [list [expr {$isrc / $iq}] [expr {-$isnk / $iq}]]]]
}

::meas::run peak.tcl peak_main $argv
