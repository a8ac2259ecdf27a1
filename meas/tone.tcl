# meas/tone.tcl -- two-tone gain of the whole filter (hand-written).
#
#   tclsh meas/tone.tcl FILE [--n 512] [--f1 1000] [--f2 4200] [--guard 5e-9] [--modes M]
#         [--time time] [--out v(out)] [--agnd v(agnd)] [--in v(in)] [--ph v(ph)]
#
# FILE: wrdata output (wr_singlescale, wr_vecnames) with time, OUT, AGND, IN
# and the phase signal PH whose falling edge, at half its high level, ends the
# output-valid phase. OUT - AGND and IN - AGND are sampled GUARD before each
# falling edge of PH; the last N samples are each fitted with DC + sines at F1
# and F2 (the given frequencies, at the actual sample times); with --modes, OUT's
# fit also holds the decaying natural modes listed in M (lines "r theta", one
# pole a clock period, # comments: model/cunsc_modes.txt), so that a transient
# still ringing in the window is not read as tone. Prints
#   gain_1k_db   = 20 log10(|OUT at F1| / |IN at F1|)
#   atten_4k2_db = gain_1k_db - 20 log10(|OUT at F2| / |IN at F2|)
# (positive for a low-pass). Any unreadable input is an error, exit 1.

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
