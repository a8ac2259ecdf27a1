# meas/peak.tcl -- the OTA's peak output current against its output branch's quiescent current (hand-written).
#
#   tclsh meas/peak.tcl FILE
#
# FILE: wrdata output of benches/peak.sp with time, v(out), iout (out of the OTA, positive when sourcing) and
# irep (the 10x replica of the output sink). OUT steps up at 1 us and down at 3 us; each peak leaves out the
# 10 ns edge and 20 ns after it. Prints
#   iq_ua       the replica's current at 0.95 us over 10
#   ipk_src_ua  the largest iout from 1.03 to 3 us; ipk_snk_ua the largest sink current from 3.03 to 5 us
#   ratio       the smaller peak over iq
# Error when OUT moves less than 1 V between the steps (the OTA did not slew) or iq is below 1 uA.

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
