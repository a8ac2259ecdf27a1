# meas/fit.tcl -- harmonic fit of the output, for the thd and psrr benches
# (hand-written).
#
#   tclsh meas/fit.tcl FILE --f0 1000 --harm 5 [--n 512] [--vref 0.05] [--modes M]
#         [--guard 5e-9] [--time time] [--out v(out)] [--agnd v(agnd)] [--ph v(ph)]
#
# FILE: wrdata output with time, OUT, AGND and the phase signal PH whose
# falling edge (at half its high level) ends the output-valid phase.
# OUT - AGND is sampled GUARD before each falling edge of PH; the last N
# samples are fitted with DC + harmonics 1..HARM of F0 (and, with --modes M, the
# decaying natural modes listed in M, as meas/tone.tcl does). Prints
#   thd_db = 20 log10(sqrt(sum of amplitudes 2..HARM squared) / amplitude 1)
# and, with --vref V,
#   rej_db = 20 log10(V / amplitude 1)
# (the supply rejection when V is the amplitude of the tone on the supply).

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
