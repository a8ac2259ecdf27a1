source [file join [file dirname [info script]] wfrun.tcl]

# A plain deck run as a command bench: where it stops with 'timestep too small' it runs again from the start at
# the next maximum step, as the whole-filter decks do, and then the measurement script reads its files. The
# stop moves with the time steps (the bias cell's pnp stops about one run in 30 at random).
proc retry_main {argv} {
    set dir [::wf::env SIGNOFF_DIR]
    set tmaxes {}
    if {[lindex $argv 0] eq "--tmax"} {
        set tmaxes [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    set i [lsearch -exact $argv --]
    set deckpath [lindex $argv 0]
    if {$deckpath eq "" || $i != 1 || [llength $argv] < 3} {
        error "usage: retry.tcl \[--tmax \"T1 T2 ...\"\] DECK -- MEAS ARGS..."
    }
    set meas [lrange $argv 2 end]

    # DECK
    set f [open $deckpath]; set text [read $f]; close $f
    set lines [split $text \n]
    set title [lindex $lines 0]
    set body [lmap l [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.end\s*$} $l]} continue
        string map [list {$ROOT} $::wf::root] $l
    }]
    set body [join $body \n]
    if {![regexp -line {^\s*tran\s+\S+\s+\S+\s+0\s+(\S+)\s*$} $body -> tmax0]} {
        error "$deckpath: no 'tran TSTEP TSTOP 0 TMAX' line"
    }
    if {![llength $tmaxes]} {
        set t [::wf::spicenum $tmax0]
        set tmaxes [list $tmax0 [format %.4g [expr {0.7 * $t}]] [format %.4g [expr {0.45 * $t}]]]
    }

    # RUNS
    ::wf::spiceinit $dir
    set name [file rootname [file tail $deckpath]]
    set k 0
    foreach tmax $tmaxes {
        incr k
        set d [::wf::deck $dir ${name}_a$k $title [::wf::with_tmax $body $tmax $name] none 0]
        lassign [dict get [::wf::run_status $dir [list $d]] $d] ok why
        if {$ok} break
        if {![string match -nocase "*timestep too small*" $why]} { error $why }
        # noted in the run folder, as signoff takes a line on stderr for a failed run
        set nf [open [file join $dir attempts.log] a]
        puts $nf "$name: attempt $k (maximum step $tmax) stopped: $why"
        close $nf
        if {$k == [llength $tmaxes]} { error "$name: 'timestep too small' in all $k attempts" }
    }

    # MEASUREMENT
    set script [file join $::wf::root meas [lindex $meas 0]]
    if {![file exists $script]} { error "no measurement script $script" }
    set args [lmap a [lrange $meas 1 end] {string map [list @DIR@ $dir] $a}]
    set out [list "${name}_attempts = $k"]
    lappend out {*}[split [string trim [exec tclsh $script {*}$args]] \n]
    return $out
}

if {[catch {retry_main $argv} out]} {
    puts stderr "retry: $out"
    exit 1
}
puts [join $out \n]
