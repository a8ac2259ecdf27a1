source [file join [file dirname [file normalize [info script]]] lib.tcl]

proc power_main {argv} {
    set o [::meas::options $argv {--from 62.5e-6 --to 125e-6 --ready 0.6}]
    set files [dict get $o args]
    if {[llength $files] != 1} { error "usage: power.tcl FILE \[--from T\] \[--to T\] \[--ready V\]" }
    foreach k {--from --to --ready} { set p($k) [::meas::num [dict get $o $k] $k] }
    set path [lindex $files 0]
    lassign [::meas::read_timed $path] d t
    set tready [::meas::crossing $t [::meas::column $d v(READY)] $p(--ready) rise 1 "$path: READY"]
    if {$tready > $p(--from)} {
        error "$path: READY came after the averaging window ([format %.4g [expr {$tready * 1e6}]] us)"
    }
    set lines {}
    set total 0.0
    foreach {name node source} {vdd_mw vdd_s Vdd vddd_mw vddd_s Vddd} {
        set pw [lmap v [::meas::column $d v($node)] i [::meas::column $d i($source)] {expr {-$v * $i}}]
        set mw [expr {[::meas::points_mean $t $pw $p(--from) $p(--to) "$path: $source"] * 1000}]
        set total [expr {$total + $mw}]
        lappend lines [::meas::figure $name $mw]
    }
    lappend lines [::meas::figure total_mw $total]
}

::meas::run power.tcl power_main $argv
