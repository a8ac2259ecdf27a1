source [file join [file dirname [info script]] powerup.tcl]

namespace eval ::vr {
    variable start 2.1        ;# V, just above work_v
    variable hold 10e-6       ;# at the start level before the ramp
    variable slew 3e3         ;# V/s
    variable offset 0.3       ;# IN above AGND in both runs
    variable charge 0.9       ;# V on each integrating capacitor at t = 0
    variable window 16        ;# output phases compared after VDD is final
    # V_on of the por bench (schematic), for the check only
    variable von {tt 2.59 slow 2.58 fast 2.61}
    # attempts of each deck: logic form and maximum step
    variable attempts {{gates 60n} {gates 20n} {cosim 60n}}
    # integrating capacitors: output against virtual ground
    variable pairs {xdut.v1 xdut.vg1 xdut.v2 xdut.vg2 xdut.v3 xdut.vg3 xdut.v4 xdut.vg4 OUT xdut.vg5}
}

# Each source's PWL. The Icarus form has no operating point, so there every source ramps from 0 in 1 us.
proc ::vr::pwl {form level rest} {
    set ramp [expr {$form eq "cosim" ? "0 0 1u $level" : "0 $level"}]
    return "PWL($ramp $rest)"
}

# the capacitors' charge, alternating in sign: each output at AGND +- the charge, its virtual ground at AGND
# With uic the supplies start at 0 V, so there one plate sits at 0 V and the other at the charge, never below
# ground.
proc ::vr::ic {form vstart} {
    variable charge
    variable pairs
    set agnd [expr {$vstart / 2}]
    set out {}
    set sign 1
    foreach {v vg} $pairs {
        if {$form eq "cosim"} {
            set pv [expr {$sign > 0 ? $charge : 0.0}]
            set pg [expr {$sign > 0 ? 0.0 : $charge}]
        } else {
            set pv [expr {$agnd + $sign * $charge}]
            set pg $agnd
        }
        lappend out "v($v)=[format %.6g $pv]" "v($vg)=[format %.6g $pg]"
        set sign [expr {-$sign}]
    }
    return ".ic [join $out { }]"
}

# KIND ramp: VDD from the start level, the capacitors charged. KIND clean: VDD at the corner's value from t = 0,
# EN up at 5 us.
proc ::vr::body {kind form tstop tmax vdd vddd} {
    variable start
    variable hold
    variable slew
    variable offset
    variable pairs
    set dir [::wf::env SIGNOFF_DIR]
    set tup [format %.9g [expr {$hold + ($vdd - $start) / $slew}]]
    set logic [expr {$form eq "gates" ? [::pu::gates] : [::wf::logic $dir cosim [::wf::env SIGNOFF_PROCESS]]}]
    set b ""
    if {$kind eq "ramp"} {
        append b "* VDD from $start V at [expr {$slew / 1e3}] V/ms from $hold s, IN $offset V above AGND\n"
        set ag [expr {$start / 2}]
        set in [expr {$ag + $offset}]
        append b [::pu::harness [pwl $form $start "$hold $start $tup {vdd}"] [pwl $form {{vddd}} ""] \
                      [pwl $form $ag "$hold $ag $tup {vdd/2}"] [pwl $form $in "$hold $in $tup {vdd/2 + $offset}"] \
                      [pwl $form 1 ""] $logic]
        append b "[ic $form $start]\n"
    } else {
        append b "* VDD at the corner's value, EN up at 5 us, IN $offset V above AGND\n"
        append b [::pu::harness [pwl $form {{vdd}} ""] [pwl $form {{vddd}} ""] [pwl $form {{vdd/2}} ""] \
                      [pwl $form "{vdd/2 + $offset}" ""] "PWL(0 0 5u 0 5.002u 1)" $logic]
    }
    set nodes [concat VDD VDDD AGND READY xdut.bias_ok xdut.p2e [lmap {v vg} $pairs {list $v $vg}]]
    set vecs [join [lmap n [concat {*}$nodes] {string cat "v($n)"}] " "]
    append b [string map [list @TSTOP@ $tstop @TMAX@ $tmax @KIND@ $kind @VECS@ $vecs] {
.control
set num_threads=1
save @VECS@
tran 20n @TSTOP@ 0 @TMAX@
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata @KIND@.dat @VECS@
.endc
}]
    if {$form eq "cosim"} { set b [::wf::for_form $b cosim [::wf::env SIGNOFF_PROCESS]] }
    return [::wf::with_usage $b]
}

# last VDD in the data file of a stopped run
proc ::vr::last_point {path} {
    if {![file exists $path]} { return "" }
    set f [open $path]; set text [string trim [read $f]]; close $f
    set rows [split $text \n]
    if {[llength $rows] < 2} { return "" }
    lrange [regexp -all -inline {\S+} [lindex $rows end]] 0 1
}

proc ::vr::main {} {
    variable start
    variable hold
    variable slew
    variable window
    variable von
    variable attempts
    set dir [::wf::env SIGNOFF_DIR]
    set corner [::wf::env SIGNOFF_CORNER]
    set vdd [::wf::env SIGNOFF_VDD]
    set vddd [::wf::env SIGNOFF_VDDD]
    if {![dict exists $von $corner]} { error "no V_on for corner $corner (corners: [dict keys $von])" }
    ::wf::spiceinit $dir
    set tclk $::pu::tclk

    # run lengths: the clean run's READY comes about (V_on - start) / slew + hold - 5 us earlier
    set tup [expr {$hold + ($vdd - $start) / $slew}]
    set tstop [expr {$tup + ($window + 2) * $tclk}]
    set shift [expr {([dict get $von $corner] - $start) / $slew + $hold - 5e-6}]
    set tclean [expr {$tstop - $shift + 12 * $tclk}]
    set stops [dict create ramp [format %.6g $tstop] clean [format %.6g $tclean]]

    # each deck through its attempts, both at once
    set pending {ramp clean}
    set final [dict create]
    set i 0
    set log [open [file join $dir attempts.log] a]
    foreach a $attempts {
        if {![llength $pending]} break
        incr i
        lassign $a f tmax
        set decks {}
        foreach k $pending {
            file delete -force [file join $dir $k.dat]
            set what [expr {$f eq "gates" ? "kit-cell transistors" : "gate netlist in Icarus"}]
            set title "cunsc VDD through V_on, $k run (logic: $what)"
            set body [body $k $f [dict get $stops $k] $tmax $vdd $vddd]
            lappend decks [::wf::deck $dir ${k}_a$i $title $body [expr {$f eq "gates" ? "gates" : "none"}] 0]
        }
        set t0 [clock seconds]
        set st [::wf::run_status $dir $decks]
        set next {}
        foreach k $pending d $decks {
            lassign [dict get $st $d] ok why
            set secs [expr {[file mtime [file rootname $d].log.rc] - $t0}]
            # each attempt's record kept, a stopped one up to its stop
            set data [file join $dir ${k}_a$i.dat]
            if {[file exists [file join $dir $k.dat]]} { file rename -force [file join $dir $k.dat] $data }
            if {$ok} {
                dict set final $k $data
                puts "${k}_attempts = $i"
                puts "${k}_icarus = [expr {$f eq {cosim}}]"
                foreach {key v} [::wf::usage [file rootname $d].log] { puts "${k}_${key} = $v" }
                continue
            }
            if {![string match -nocase "*timestep too small*" $why]} { close $log; error $why }
            lassign [last_point $data] tl vl
            puts $log "$k: attempt $i ($f, maximum step $tmax) stopped after $secs s at t = $tl s, VDD = $vl V: $why"
            lappend next $k
        }
        flush $log
        set pending $next
    }
    close $log
    if {[llength $pending]} {
        error "[join $pending {, }]: 'timestep too small' in all $i attempts (see attempts.log)"
    }

    set m [exec tclsh [file join $::wf::root meas von_ramp.tcl] [dict get $final ramp] \
               [dict get $final clean] --von [dict get $von $corner] --vdd-final-time [format %.9g $tup] \
               --window $window]
    puts [string trim $m]
}

if {[catch ::vr::main msg]} {
    puts stderr "von_ramp: $msg"
    exit 1
}
