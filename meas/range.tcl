source [file join [file dirname [file normalize [info script]]] lib.tcl]

# index of level X
proc range_index {levels x path} {
    set i 0
    foreach l $levels {
        if {abs($l - $x) < 1e-6} { return $i }
        incr i
    }
    error "$path: no level at $x V"
}

proc range_main {argv} {
    set o [::meas::options $argv {--min 60 --settle 5e-3 --cal 0.05}]
    set files [dict get $o args]
    if {[llength $files] != 1} { error "usage: range.tcl FILE \[--min DB\]" }
    foreach k {--min --settle --cal} { set p($k) [::meas::num [dict get $o $k] $k] }
    set path [lindex $files 0]
    set d [::meas::read_wrdata $path]
    set levels [::meas::column $d level]
    set gains [::meas::column $d gain]
    set cals [::meas::column $d cal]
    set outs [::meas::column $d out]
    ::meas::check_increasing $levels "$path: level"

    # SETTLED OUTPUT
    foreach l $levels g $cals x $outs {
        if {abs($x - $l) > $p(--settle)} { error "$path: output at $x V for a level of $l V" }
        if {abs($g - 60) > $p(--cal)} { error "$path: the 60 dB stand-in reads $g dB at $l V" }
    }

    # FIGURES
    set mid [range_index $levels 0 $path]
    set a0_mid [lindex $gains $mid]
    set inner {}
    foreach l $levels g $gains {
        if {abs($l) <= 0.9 + 1e-6} { lappend inner $g }
    }
    set n [llength $levels]
    set hi [lindex $levels end]
    for {set i [expr {$mid + 1}]} {$i < $n} {incr i} {
        if {[lindex $gains $i] < $p(--min)} {
            lassign [lrange $gains $i-1 $i] g0 g1
            lassign [lrange $levels $i-1 $i] l0 l1
            set hi [expr {$l0 + ($l1 - $l0) * ($g0 - $p(--min)) / ($g0 - $g1)}]
            break
        }
    }
    set lo [expr {-[lindex $levels 0]}]
    for {set i [expr {$mid - 1}]} {$i >= 0} {incr i -1} {
        if {[lindex $gains $i] < $p(--min)} {
            set g0 [lindex $gains $i+1]
            set g1 [lindex $gains $i]
            set l0 [lindex $levels $i+1]
            set l1 [lindex $levels $i]
            set lo [expr {-($l0 - ($l0 - $l1) * ($g0 - $p(--min)) / ($g0 - $g1))}]
            break
        }
    }
    if {$a0_mid < $p(--min)} {
        set hi 0.0
        set lo 0.0
    }
    list [::meas::figure a0_lo_db [lindex $gains [range_index $levels -1.1 $path]]] \
        [::meas::figure a0_hi_db [lindex $gains [range_index $levels 1.1 $path]]] \
        [::meas::figure a0_09_db [::meas::worst_min $inner]] \
        [::meas::figure a0_mid_db $a0_mid] \
        [::meas::figure range_lo_v $lo] \
        [::meas::figure range_hi_v $hi]
}

::meas::run range.tcl range_main $argv
