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
    set pids {}
    foreach d $decks {
        set log [file rootname $d].log
        lappend pids [exec sh -c "cd [list $dir] && ngspice -b [list $d] > [list $log] 2>&1; echo \$? > [list $log].rc" &]
    }
    foreach d $decks {
        set rc [file rootname $d].log.rc
        while {![file exists $rc] || [file size $rc] == 0} { after 500 }
    }
    foreach d $decks {
        set log [file rootname $d].log
        set f [open $log.rc]; set rc [string trim [read $f]]; close $f
        set f [open $log]; set text [read $f]; close $f
        if {$rc ne "0"} { error "ngspice failed on [file tail $d] (exit $rc); see $log" }
        foreach line [split $text \n] {
            if {[regexp -nocase {^\s*error} $line] || [string match -nocase "*timestep too small*" $line] ||
                [string match "*failed!*" $line]} {
                error "ngspice reported '[string trim $line]' on [file tail $d]; see $log"
            }
        }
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
