# wfrun.tcl -- runs whole-filter decks for the command benches (step, noise), hand-written.
#
# A command bench gets the corner's model header ($SIGNOFF_HEADER) and the listed cells ($SIGNOFF_NETLIST) and
# works in $SIGNOFF_DIR. ::wf::deck writes a deck there from those two, the kit's standard cells (for the control
# logic's gates), the whole-filter harness benches/wf_common.inc and a body; ::wf::run_all runs ngspice on decks,
# one thread each, and fails on any ngspice error or a missing output.

namespace eval ::wf {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc ::wf::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set: run this bench through signoff" }
    return $::env($name)
}

# the .spiceinit that the kit's OSDI models need, in the run folder
proc ::wf::spiceinit {dir} {
    set pdk [file join [env PDK_ROOT] ihp-sg13g2 libs.tech ngspice osdi]
    set f [open [file join $dir .spiceinit] w]
    puts $f "set num_threads=1"
    puts $f "set ng_nomodcheck"
    foreach m {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi} {
        set p [file join $pdk $m]
        if {![file exists $p]} { close $f; error "kit model $p is missing" }
        puts $f "osdi $p"
    }
    close $f
}

# write DIR/NAME.sp: title, header, cells, kit standard cells, the harness (with $ROOT resolved) and BODY
proc ::wf::deck {dir name title body {harness 1}} {
    variable root
    set std [file join [env PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    if {![file exists $std]} { error "kit standard cells $std are missing" }
    set f [open [file join $dir $name.sp] w]
    puts $f $title
    puts $f ".include [env SIGNOFF_HEADER]"
    puts $f ".include [env SIGNOFF_NETLIST]"
    puts $f ".include $std"
    if {$harness} {
        set h [open [file join $root benches wf_common.inc]]
        set text [read $h]; close $h
        puts $f [string map [list {$ROOT} $root] $text]
    }
    puts $f $body
    puts $f ".end"
    close $f
    return [file join $dir $name.sp]
}

# run each deck (in parallel, one thread each); returns when all are done, error if any failed
proc ::wf::run_all {dir decks} {
    dict for {d st} [run_status $dir $decks] {
        lassign $st ok why
        if {!$ok} { error $why }
    }
}

# the value printed as 'name = number' in a log; error if absent
proc ::wf::logval {log name} {
    set f [open $log]; set text [read $f]; close $f
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $text -> v] || ![string is double -strict $v]} {
        error "$name not found in $log"
    }
    return $v
}

# The maximum steps of successive attempts. A whole-filter run can stop with 'timestep too small' at a clock edge:
# Newton fails in the kit's lv logic cells (their gate-current model; doc/failures.md) at a point that moves with
# any small change of the time steps. A run that stops so is run again from the start with the next maximum step;
# any other error, or a stop in every attempt, fails the bench. The attempts are reported.
namespace eval ::wf { variable tmax_attempts {60n 53n 47n} }

# SPECS: a list of {name title body}; each BODY holds one 'tran TSTEP TSTOP 0 TMAX' line, whose TMAX is set per
# attempt. Runs the decks in parallel, again where one stopped with 'timestep too small'. Returns a dict
# name -> {log LOG attempts N seconds S} for the successful attempt of each.
proc ::wf::run_retry {dir specs} {
    variable tmax_attempts
    set pending $specs
    set done [dict create]
    set i 0
    foreach tmax $tmax_attempts {
        incr i
        if {![llength $pending]} break
        set decks {}
        foreach s $pending {
            lassign $s name title body
            lappend decks [deck $dir ${name}_a$i $title [with_tmax $body $tmax $name]]
        }
        set t0 [clock milliseconds]
        set st [run_status $dir $decks]
        set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
        set next {}
        foreach s $pending d $decks {
            lassign $s name
            lassign [dict get $st $d] ok why
            if {$ok} {
                dict set done $name [dict create log [file rootname $d].log attempts $i seconds $secs]
            } elseif {[string match -nocase "*timestep too small*" $why]} {
                # noted in the run folder, not on stderr (signoff takes any stderr line as a failed run)
                set nf [open [file join $dir attempts.log] a]
                puts $nf "$name: attempt $i (maximum step $tmax) stopped: $why"
                close $nf
                lappend next $s
            } else {
                error "$why"
            }
        }
        set pending $next
    }
    if {[llength $pending]} {
        error "[join [lmap s $pending {lindex $s 0}] {, }]: 'timestep too small' in all [llength $tmax_attempts] attempts"
    }
    return $done
}

# BODY with the TMAX of its one 'tran TSTEP TSTOP 0 TMAX' line set to TMAX; error unless exactly one such line
proc ::wf::with_tmax {body tmax {name deck}} {
    set n [regsub -all -line {^(\s*tran\s+\S+\s+\S+\s+0\s+)\S+\s*$} $body "\\1$tmax" b2]
    if {$n != 1} { error "$name: the body needs exactly one 'tran TSTEP TSTOP 0 TMAX' line ($n found)" }
    return $b2
}

# run each deck (in parallel, one thread each); returns a dict deck -> {ok reason} once all are done
proc ::wf::run_status {dir decks} {
    foreach d $decks {
        set log [file rootname $d].log
        file delete -force $log.rc
        exec sh -c "cd [list $dir] && ngspice -b [list $d] > [list $log] 2>&1; echo \$? > [list $log].rc" &
    }
    foreach d $decks {
        set rc [file rootname $d].log.rc
        while {![file exists $rc] || [file size $rc] == 0} { after 500 }
    }
    set st [dict create]
    foreach d $decks {
        set log [file rootname $d].log
        set f [open $log.rc]; set rc [string trim [read $f]]; close $f
        set f [open $log]; set text [read $f]; close $f
        set why ""
        foreach line [split $text \n] {
            if {[string match -nocase "*timestep too small*" $line]} { set why [string trim $line]; break }
        }
        if {$why eq ""} {
            foreach line [split $text \n] {
                if {[regexp -nocase {^\s*error} $line] || [string match "*failed!*" $line]} {
                    set why "ngspice reported '[string trim $line]' on [file tail $d]; see $log"; break
                }
            }
        }
        if {$why eq "" && $rc ne "0"} { set why "ngspice failed on [file tail $d] (exit $rc); see $log" }
        dict set st $d [list [expr {$why eq ""}] $why]
    }
    return $st
}

# the figures a log printed as 'name = number' (echo and meas lines), as 'name = number' lines
proc ::wf::logfigs {log} {
    set f [open $log]; set text [read $f]; close $f
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> k v] && [string is double -strict $v]} {
            lappend out "$k = $v"
        }
    }
    return $out
}

# a SPICE number with an optional scale suffix (f p n u m k meg g)
proc ::wf::spicenum {s} {
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[fpnumkg])?$} $s -> v u]} { error "not a number: $s" }
    set m [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9]
    expr {$u eq "" ? double($v) : $v * [dict get $m [string tolower $u]]}
}
