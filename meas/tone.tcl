source [file join [file dirname [file normalize [info script]]] lib.tcl]

proc tone_main {argv} {
    set o [::meas::options $argv {--n 512 --f1 1000 --f2 4200 --guard 5e-9 --modes ""
        --time time --out v(out) --agnd v(agnd) --in v(in) --ph v(ph)}]
    set files [dict get $o args]
    if {[llength $files] != 1} { error "usage: tone.tcl FILE \[options\]" }
    set n [::meas::posint [dict get $o --n] --n]
    set f1 [::meas::num [dict get $o --f1] --f1]
    set f2 [::meas::num [dict get $o --f2] --f2]
    set guard [::meas::num [dict get $o --guard] --guard]
    set d [::meas::read_wrdata [lindex $files 0]]
    set t [::meas::column $d [dict get $o --time]]
    set out [::meas::column $d [dict get $o --out]]
    set agnd [::meas::column $d [dict get $o --agnd]]
    set in [::meas::column $d [dict get $o --in]]
    set ph [::meas::column $d [dict get $o --ph]]
    set ts [::meas::last_edge_times $t $ph $n $guard]
    set yo [::meas::diff_at $t $out $agnd $ts]
    set yi [::meas::diff_at $t $in $agnd $ts]
    set modes {}
    if {[dict get $o --modes] ne ""} { set modes [::meas::read_modes [dict get $o --modes]] }
    set fo [::meas::fit_sines $ts $yo [list $f1 $f2] $modes]
    set fi [::meas::fit_sines $ts $yi [list $f1 $f2]]
    lassign [dict get $fo amp] o1 o2
    lassign [dict get $fi amp] i1 i2
    set g1 [::meas::db [expr {$o1 / $i1}]]
    set g2 [::meas::db [expr {$o2 / $i2}]]
    list [::meas::figure gain_1k_db $g1] [::meas::figure atten_4k2_db [expr {$g1 - $g2}]]
}

::meas::run tone.tcl tone_main $argv
