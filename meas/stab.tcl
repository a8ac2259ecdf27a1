source [file join [file dirname [file normalize [info script]]] lib.tcl]

# magnitude and unwrapped phase
proc stab_read {path name} {
    set d [::meas::read_wrdata $path]
    set f [::meas::column $d frequency]
    ::meas::check_increasing $f "$path: frequency"
    set pi [expr {acos(-1.0)}]
    set mag {}
    set ph {}
    set last {}
    foreach re [::meas::column $d real($name)] im [::meas::column $d imag($name)] {
        lappend mag [expr {hypot($re, $im)}]
        set p [expr {atan2($im, $re)}]
        if {$last ne ""} { set p [expr {$p - 2 * $pi * floor(($p - $last) / (2 * $pi) + 0.5)}] }
        set last $p
        lappend ph [expr {$p * 180 / $pi}]
    }
    list $f $mag $ph
}

# -3 dB point of |z|
proc stab_pole {path} {
    lassign [stab_read $path z] f z
    ::meas::crossing $f $z [expr {[lindex $z 0] / sqrt(2)}] fall 1 "$path: |z|"
}

proc stab_main {argv} {
    set o [::meas::options $argv {--cases "i1p1 i1p2 i2p1 i2p2 i3p1 i3p2 i4p1 i4p2 i5p1 i5p2"
                                  --nodes "na nb xa xb pm" --cal 159.155e3}]
    set dirs [dict get $o args]
    if {[llength $dirs] != 1} { error "usage: stab.tcl DIR \[--cases LIST\] \[--nodes LIST\]" }
    set dir [lindex $dirs 0]
    set cal [::meas::num [dict get $o --cal] --cal]
    set cases [dict get $o --cases]
    set nodes [dict get $o --nodes]
    if {[llength $cases] == 0 || [llength $nodes] == 0} { error "no cases or no nodes" }
    set lines {}

    # PHASE MARGINS
    set pms {}
    set fcs {}
    foreach c $cases {
        set path [file join $dir stab_$c.dat]
        lassign [stab_read $path t_$c] f mag ph
        set fc [::meas::crossing $f $mag 1.0 fall last "$path: |T|"]
        set pm [expr {180 + [::meas::value_at $f $ph $fc]}]
        while {$pm > 180} { set pm [expr {$pm - 360}] }
        while {$pm < -180} { set pm [expr {$pm + 360}] }
        lappend pms $pm
        lappend fcs [expr {$fc / 1e6}]
        lappend lines [::meas::figure pm_${c}_deg $pm] [::meas::figure fc_${c}_mhz [expr {$fc / 1e6}]]
    }
    set fcmax [::meas::worst_max $fcs]
    lappend lines [::meas::figure pm_min_deg [::meas::worst_min $pms]] [::meas::figure fc_max_mhz $fcmax]

    # NODE POLES OVER CROSSOVER
    set fp [stab_pole [file join $dir stab_pole_cal.dat]]
    if {abs($fp / $cal - 1) > 0.02} { error "the known [format %.6g $cal] Hz pole reads [format %.6g $fp] Hz" }
    set ratios {}
    foreach n $nodes {
        set fp_mhz [expr {[stab_pole [file join $dir stab_pole_$n.dat]] / 1e6}]
        set ratio [expr {$fp_mhz / $fcmax}]
        lappend ratios $ratio
        lappend lines [::meas::figure fp_${n}_mhz $fp_mhz] [::meas::figure pole_ratio_$n $ratio]
    }
    lappend lines [::meas::figure pole_ratio_min [::meas::worst_min $ratios]]
}

::meas::run stab.tcl stab_main $argv
