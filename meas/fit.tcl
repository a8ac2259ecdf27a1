source [file join [file dirname [file normalize [info script]]] lib.tcl]

proc fit_main {argv} {
    set o [::meas::options $argv {--f0 required --harm required --n 512 --vref "" --modes ""
        --guard 5e-9 --time time --out v(out) --agnd v(agnd) --ph v(ph)}]
    set files [dict get $o args]
    if {[llength $files] != 1} { error "usage: fit.tcl FILE --f0 F --harm H \[options\]" }
    set f0 [::meas::num [dict get $o --f0] --f0]
    set harm [::meas::posint [dict get $o --harm] --harm]
    if {$harm < 2} { error "--harm must be at least 2" }
    set n [::meas::posint [dict get $o --n] --n]
    set guard [::meas::num [dict get $o --guard] --guard]
    set d [::meas::read_wrdata [lindex $files 0]]
    set t [::meas::column $d [dict get $o --time]]
    set out [::meas::column $d [dict get $o --out]]
    set agnd [::meas::column $d [dict get $o --agnd]]
    set ph [::meas::column $d [dict get $o --ph]]
    set ts [::meas::last_edge_times $t $ph $n $guard]
    set y [::meas::diff_at $t $out $agnd $ts]
    set freqs {}
    for {set h 1} {$h <= $harm} {incr h} { lappend freqs [expr {$h * $f0}] }
    set modes {}
    if {[dict get $o --modes] ne ""} { set modes [::meas::read_modes [dict get $o --modes]] }
    set amp [dict get [::meas::fit_sines $ts $y $freqs $modes] amp]
    set a1 [lindex $amp 0]
    set s 0.0
    foreach a [lrange $amp 1 end] { set s [expr {$s + $a * $a}] }
    set lines [list [::meas::figure thd_db [::meas::db [expr {sqrt($s) / $a1}]]]]
    if {[dict get $o --vref] ne ""} {
        set vref [::meas::num [dict get $o --vref] --vref]
        lappend lines [::meas::figure rej_db [::meas::db [expr {$vref / $a1}]]]
    }
    return $lines
}

::meas::run fit.tcl fit_main $argv
