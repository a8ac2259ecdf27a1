source [file join [file dirname [file normalize [info script]]] wfrun.tcl]
source [file join $::wf::root meas por.tcl]

namespace eval ::porb {
    # slow ramp: 1.5 V to 3.0 V and back at 0.03 V/ms
    variable ramp {1.5 3.0 50e-3}
    # edges: ramp time, hold, ripple (V peak, Hz)
    variable edge {1e-3 0.1e-3 12.5e-3 256e3}
    # work_v: bisection range and step, run length, window and tolerance of |out - AGND|
    variable work {1.0 3.0 0.025}
    variable follower {6e-6 4e-6 6e-6 0.01}
    variable runs 0
    # maximum steps of the ramp decks' attempts
    variable tmax_attempts {ramp {20u 7u 3u} edges {0.5u 0.2u 0.1u}}
}

# ---- DECKS ----

# bias cell and reset gate, the reset gate's other input tied high
proc ::porb::cell {} {
    return [string map [list @ROOT@ $::wf::root] {
.include @ROOT@/spice/cunsc.sp
* rshunt 1e14 Ohm (33 fA at 3.3 V) as in benches/startup.sp: without it ramps of this cell stopped on
* 'timestep too small' at xb.pa1, xb.sun or the pnp as bias_ok switched, in 5 of 20 tt samples
.option rshunt=1e14
Vddd vddd 0 {vddd}
Xb vdd 0 vbn vbp vcn vcp vcno ok oklv vddd cunsc_bias
Xrg vdd ok reset resetb vdd 0 cunsc_rstgate}]
}

proc ::porb::ramp_body {tmax} {
    variable ramp
    lassign $ramp low high tup
    set tstop [expr {2 * $tup}]
    return [string map [list @CELL@ [cell] @LOW@ $low @HIGH@ $high @TUP@ $tup @TSTOP@ $tstop @TMAX@ $tmax] {
@CELL@
Vdd vdd 0 PWL(0 @LOW@ @TUP@ @HIGH@ @TSTOP@ @LOW@)
.control
set num_threads=1
save v(vdd) v(ok) v(reset)
tran 1u @TSTOP@ 0 @TMAX@
set wr_singlescale
set wr_vecnames
set numdgt=16
wrdata por_ramp.dat v(vdd) v(ok) v(reset)
.endc}]
}

proc ::porb::edges_body {tmax} {
    variable edge
    lassign $edge tr hold amp freq
    set t1 $tr
    set t2 [expr {$tr + $hold}]
    set tstop [expr {2 * $tr + $hold}]
    return [string map [list @CELL@ [cell] @T1@ $t1 @T2@ $t2 @TSTOP@ $tstop @AMP@ $amp @FREQ@ $freq @TMAX@ $tmax] {
@CELL@
* ripple in series with the ramp
Vramp vramp 0 PWL(0 0 @T1@ {vdd} @T2@ {vdd} @TSTOP@ 0)
Vrip vdd vramp SIN(0 @AMP@ @FREQ@)
.control
set num_threads=1
save v(vdd) v(ok)
tran 10n @TSTOP@ 0 @TMAX@
set wr_singlescale
set wr_vecnames
set numdgt=16
wrdata por_edges.dat v(vdd) v(ok)
.endc}]
}

# one follower at fixed VDD, started with its side nodes latched (POLARITY a: na low, b: nb low)
proc ::porb::follower_body {vdd polarity name} {
    variable follower
    lassign $follower tstop
    set ag [format %.4f [expr {$vdd / 2.0}]]
    set ic [expr {$polarity eq "a" ? "v(xo.na)=0 v(xo.nb)=$vdd" : "v(xo.nb)=0 v(xo.na)=$vdd"}]
    return [string map [list @VDD@ $vdd @AG@ $ag @IC@ $ic @TSTOP@ $tstop @NAME@ $name] {
Vdd vdd 0 @VDD@
Vddd vddd 0 {vddd}
Vag ag 0 @AG@
Xb vdd 0 vbn vbp vcn vcp vcno ok oklv vddd cunsc_bias
Xo ag out out vdd 0 vbn vbp vcn vcp vcno cunsc_ota
Cl out 0 2p
.ic @IC@
.control
set num_threads=1
save v(out) v(ag)
tran 10n @TSTOP@ 0 50n
set wr_singlescale
set wr_vecnames
set numdgt=16
wrdata @NAME@.dat v(out) v(ag)
.endc}]
}

# ---- WORK_V ----

# one latched start at VDD: {ran path}
proc ::porb::start {dir vdd polarity} {
    variable runs
    set name por_work_[string map {. p} $vdd]_$polarity
    file delete -force [file join $dir $name.dat]
    set deck [::wf::deck $dir $name "cunsc por: follower at VDD = $vdd V, started latched ($polarity)" \
                  [follower_body $vdd $polarity $name] none 0]
    lassign [dict get [::wf::run_status $dir [list $deck] $::wf::nice_default] $deck] ran why
    incr runs
    if {!$ran} {
        # noted in the run folder, as signoff takes a line on stderr for a failed run
        set f [open [file join $dir work_stops.log] a]
        puts $f "$name: $why"
        close $f
    }
    list $ran [file rootname $deck].dat
}

# 1 when the follower holds AGND at VDD from both latched starts. A run that stops counts as not working. The
# starts run one after the other, so that a point that fails costs one run.
proc ::porb::works {dir vdd} {
    variable follower
    lassign $follower tstop from to tol
    lindex [::por::works_each [list ::porb::start $dir $vdd] {a b} $tol $from $to] 0
}

# The ramp decks run again from the start at a smaller maximum step when they stop with 'timestep too small',
# because the stop moves with the time steps (about one mismatch sample in 20 stops at the pnp as the
# comparator switches); any other error, or a stop in all three attempts, fails the bench.
proc ::porb::ramp_decks {dir} {
    variable tmax_attempts
    set pending {ramp edges}
    foreach i {0 1 2} {
        if {![llength $pending]} break
        set decks {}
        foreach which $pending {
            set tmax [lindex [dict get $tmax_attempts $which] $i]
            set title [dict get {ramp "cunsc por: bias_ok and reset on a ramp of 0.03 V/ms"
                                 edges "cunsc por: bias_ok on 1 ms ramps with ripple"} $which]
            lappend decks [::wf::deck $dir por_$which $title [${which}_body $tmax] none 0]
        }
        set st [::wf::run_status $dir $decks $::wf::nice_default]
        set next {}
        foreach which $pending d $decks {
            lassign [dict get $st $d] ok why
            if {$ok} continue
            if {![string match -nocase "*timestep too small*" $why]} { error $why }
            set f [open [file join $dir attempts.log] a]
            puts $f "por_$which: attempt [expr {$i + 1}] stopped: $why"
            close $f
            lappend next $which
        }
        set pending $next
    }
    if {[llength $pending]} { error "[join $pending {, }]: 'timestep too small' in all three attempts" }
}

# ---- MAIN ----

proc ::porb::main {} {
    variable ramp
    variable edge
    variable work
    set dir [::wf::env SIGNOFF_DIR]
    ::wf::spiceinit $dir

    # thresholds and edges side by side
    ramp_decks $dir
    set th [::por::thresholds [file join $dir por_ramp.dat] 1e-6 [expr {2 * [lindex $ramp 2]}]]
    lassign $edge tr hold
    set ed [::por::edges [file join $dir por_edges.dat] [expr {$tr + $hold / 2}] [expr {2 * $tr + $hold}]]

    lassign [::por::bisect {*}$work [list ::porb::works $dir]] work_v tried
    set f [open [file join $dir work_v.txt] w]
    foreach t $tried { puts $f $t }
    close $f
    set mg [::por::margins [dict get $th von_v] [dict get $th voff_v] $work_v]

    set lines {}
    foreach k {von_v voff_v hyst_mv reset_comp_pct} { lappend lines [::meas::figure $k [dict get $th $k]] }
    foreach k {edges_up edges_down} { lappend lines [::meas::figure $k [dict get $ed $k]] }
    lappend lines [::meas::figure work_v $work_v]
    foreach k {von_margin_v voff_margin_v} { lappend lines [::meas::figure $k [dict get $mg $k]] }
    lappend lines [::meas::figure work_runs $::porb::runs]
    return $lines
}

if {[catch ::porb::main lines]} {
    puts stderr "por: $lines"
    exit 1
}
puts [join $lines \n]
