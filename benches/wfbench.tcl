source [file join [file dirname [info script]] wfrun.tcl]

proc wfbench_main {argv} {
    set dir [::wf::env SIGNOFF_DIR]

    # ARGUMENTS
    set form cosim
    set stop ""
    while {[lindex $argv 0] in {--logic --tstop}} {
        if {[lindex $argv 0] eq "--logic"} { set form [lindex $argv 1] } else { set stop [lindex $argv 1] }
        set argv [lrange $argv 2 end]
    }
    set i [lsearch -exact $argv --]
    set deckpath [lindex $argv 0]
    set meas [expr {$i < 0 ? {} : [lrange $argv [expr {$i + 1}] end]}]
    if {$deckpath eq "" || ($i >= 0 && $i != 1) || ($i < 0 && [llength $argv] != 1)} {
        error "usage: wfbench.tcl \[--logic gates|cosim\] \[--tstop T\] DECK \[-- MEAS ARGS...\]"
    }

    # DECK BODY
    # the harness line and .end come out, as ::wf::deck writes both
    set f [open $deckpath]; set text [read $f]; close $f
    set lines [split $text \n]
    set title [lindex $lines 0]
    set body {}
    set harness 0
    foreach l [lrange $lines 1 end] {
        if {[regexp {^\s*\.include\s+\$ROOT/benches/wf_common\.inc\s*$} $l]} { incr harness; continue }
        if {[regexp -nocase {^\s*\.end\s*$} $l]} continue
        lappend body $l
    }
    if {$harness != 1} { error "$deckpath: it must include \$ROOT/benches/wf_common.inc once" }
    if {![regexp -line {^\s*tran\s+\S+\s+(\S+)\s+0\s+\S+\s*$} [join $body \n] -> tstop]} {
        error "$deckpath: no 'tran TSTEP TSTOP 0 TMAX' line"
    }
    if {$stop ne ""} {
        if {![string is double -strict $stop] || $stop <= [::wf::spicenum $tstop]} {
            error "--tstop $stop: not a time past the deck's own stop ($tstop)"
        }
        set body [split [regsub -line {^(\s*tran\s+\S+\s+)\S+(\s+0\s+\S+\s*)$} [join $body \n] "\\1$stop\\2"] \n]
        set tstop $stop
    }

    # RUN AND MEASUREMENT
    ::wf::spiceinit $dir
    set name [file rootname [file tail $deckpath]]
    set r [dict get [::wf::run_retry $dir [list [list $name $title [join $body \n]]] $form] $name]
    set out [::wf::logfigs [dict get $r log]]
    set cycles [expr {[::wf::spicenum $tstop] / 3.90625e-6}]
    lappend out "${name}_attempts = [dict get $r attempts]"
    lappend out "${name}_cycles = [format %.1f $cycles]"
    lappend out {*}[::wf::cost_lines $name $r $cycles]
    if {[llength $meas]} {
        set script [file join $::wf::root meas [lindex $meas 0]]
        if {![file exists $script]} { error "no measurement script $script" }
        set args [lmap a [lrange $meas 1 end] {string map [list @DIR@ $dir] $a}]
        set m [exec tclsh $script {*}$args]
        lappend out {*}[split [string trim $m] \n]
    }
    return $out
}


if {[catch {wfbench_main $argv} out]} {
    puts stderr "wfbench: $out"
    exit 1
}
puts [join $out \n]
