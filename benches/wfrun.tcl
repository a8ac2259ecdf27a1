namespace eval ::wf {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc ::wf::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set: run this bench through signoff" }
    return $::env($name)
}

# .spiceinit for the kit's OSDI models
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

# LOGIC FORMS
namespace eval ::wf {
    variable forms {gates cosim}
    # gates at reltol 1e-5, because Newton fails now and then in the lv cells at a clock edge. rshunt 1e12 gives
    # the nodes that only capacitors and open switches reach a DC path.
    variable options {gates "rshunt=1e12 klu reltol=1e-5 trtol=50 chgtol=1e-13" cosim "rshunt=1e12 klu"}
    # cosim ramps the supplies and starts with uic, as its operating point fails with the bridges in place
    variable ramp {gates 0 cosim 1}
    # trtol through xtrtol, which XSPICE would otherwise force to 1
    variable cosim_xtrtol 7
    # chgtol on .option and reltol before the tran line, by process. A chgtol over ngspice's 1e-14 lets the clock
    # path's small charges set fewer time steps at each edge; doc/failures.md gives the settings that stopped.
    variable cosim_by_process {ff {chgtol 5e-14} tt {chgtol 1e-13 reltol 3e-5} ss {chgtol 3e-14 reltol 3e-5}}
}

# cosim setting, "" for the header's
proc ::wf::cosim_setting {process key} {
    variable cosim_by_process
    if {[dict exists $cosim_by_process $process $key]} { return [dict get $cosim_by_process $process $key] }
    return ""
}

# kit standard cells as SPICE
proc ::wf::stdcell_spice {} {
    set std [file join [env PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    if {![file exists $std]} { error "kit standard cells $std are missing" }
    return $std
}

# the logic's lines for a deck
proc ::wf::logic {dir form process} {
    variable root
    variable forms
    variable options
    variable ramp
    if {$form ni $forms} { error "unknown logic form '$form' (gates or cosim)" }
    set kit [file join [env PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell]
    set chgtol [cosim_setting $process chgtol]
    set chg [expr {$form eq "cosim" && $chgtol ne "" ? " chgtol=$chgtol" : ""}]
    set opt ".option [dict get $options $form]$chg\n.param wf_ramp = [dict get $ramp $form]"
    if {$form eq "gates"} {
        set gates [file join $root spice cunsc_ctrl_gates.sp]
        return [join [list ".include [stdcell_spice]" ".include $gates" $opt] \n]
    }
    set cells [list [file join $kit verilog sg13g2_stdcell.v] [file join $kit verilog sg13g2_udp.v]]
    foreach c $cells { if {![file exists $c]} { error "kit cell model $c is missing" } }
    set vvp [file join $dir ctrl.vvp]
    if {![file exists $vvp]} {
        if {[catch {exec iverilog -g2012 -s cunsc_ctrl_cosim -o $vvp [file join $root benches ctrl_cosim.sv] \
                        [file join $root syn cunsc_ctrl.v] {*}$cells 2> [file join $dir iverilog.log]} msg]} {
            error "iverilog failed on the logic (see [file join $dir iverilog.log]): $msg"
        }
    }
    set h [open [file join $root benches ctrl_cosim.inc]]; set text [read $h]; close $h
    return [join [list $text $opt] \n]
}

# xtrtol, uic and the reltol of ss and tt at the tran line, as the runs with those transistors stop at 1e-4
proc ::wf::for_form {body form process} {
    variable cosim_xtrtol
    if {$form ne "cosim"} { return $body }
    set reltol [cosim_setting $process reltol]
    set slow [expr {$reltol ne "" ? "\\1option reltol=$reltol\n" : ""}]
    set n [regsub -all -line {^(\s*)(tran\s+\S+\s+\S+\s+0\s+\S+)\s*$} $body \
               "\\1set xtrtol=$cosim_xtrtol\n$slow\\1\\2 uic" b2]
    if {$n != 1} { error "the body needs exactly one 'tran TSTEP TSTOP 0 TMAX' line ($n found)" }
    return $b2
}

# write DIR/NAME.sp
# Without the harness a body brings its own logic and gets the kit's standard cells with form gates.
proc ::wf::deck {dir name title body {form cosim} {harness 1}} {
    variable root
    set f [open [file join $dir $name.sp] w]
    puts $f $title
    puts $f ".include [env SIGNOFF_HEADER]"
    puts $f ".include [env SIGNOFF_NETLIST]"
    if {$harness} {
        puts $f [logic $dir $form [env SIGNOFF_PROCESS]]
        set h [open [file join $root benches wf_common.inc]]
        set text [read $h]; close $h
        puts $f [string map [list {$ROOT} $root] $text]
        set body [with_usage [for_form $body $form [env SIGNOFF_PROCESS]]]
    } elseif {$form eq "gates"} {
        if {[catch stdcell_spice std]} { close $f; error $std }
        puts $f ".include $std"
    } elseif {$form ne "none"} {
        close $f; error "a deck without the harness takes logic form gates or none, not '$form'"
    }
    puts $f $body
    puts $f ".end"
    close $f
    return [file join $dir $name.sp]
}

# resource report after the tran line
proc ::wf::with_usage {body} {
    set n [regsub -all -line {^(\s*)(tran\s.*)$} $body "\\1\\2\n\\1rusage all" b2]
    if {$n != 1} { error "the body needs exactly one 'tran' line ($n found)" }
    return $b2
}

# ngspice's resource report
# Note that ngspice counts the transient analysis time in seconds of wall time, not of CPU.
proc ::wf::usage {log} {
    set f [open $log]; set text [read $f]; close $f
    set out [dict create]
    foreach {key label} {analysis_s {Transient analysis time(?: \(seconds\))?} points {Accepted timepoints}
                         iterations {Total iterations}} {
        if {![regexp -line "^\\s*$label\\s*=\\s*(\\S+)\\s*$" $text -> v] || ![string is double -strict $v]} {
            error "$log: no '[regsub -all {\(.*\)\?|\\} $label {}]' in ngspice's resource report"
        }
        dict set out $key $v
    }
    return $out
}

# cost figures a clock cycle
proc ::wf::cost_lines {name r cycles} {
    if {![string is double -strict $cycles] || $cycles <= 0} { error "cycles must be a positive number ($cycles)" }
    set u [usage [dict get $r log]]
    return [list "${name}_s_per_cycle = [format %.3f [expr {[dict get $r seconds] / $cycles}]]" \
                "${name}_analysis_s_per_cycle = [format %.3f [expr {[dict get $u analysis_s] / $cycles}]]" \
                "${name}_points_per_cycle = [format %.1f [expr {[dict get $u points] / $cycles}]]" \
                "${name}_iter_per_point = [format %.2f \
                                              [expr {double([dict get $u iterations]) / [dict get $u points]}]]"]
}

# decks in parallel
proc ::wf::run_all {dir decks} {
    dict for {d st} [run_status $dir $decks] {
        lassign $st ok why
        if {!$ok} { error $why }
    }
}

# one logged figure
proc ::wf::logval {log name} {
    set f [open $log]; set text [read $f]; close $f
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $text -> v] || ![string is double -strict $v]} {
        error "$name not found in $log"
    }
    return $v
}

# A run that stops with 'timestep too small' runs again from the start at the next maximum step, because the
# stop moves with any change of the time steps. Any other error, or a stop in every attempt, fails the bench.
namespace eval ::wf { variable tmax_attempts {gates {60n 53n 47n} cosim {60n 53n 47n}} }

# retried runs of SPECS
proc ::wf::run_retry {dir specs {form cosim}} {
    variable tmax_attempts
    set pending $specs
    set done [dict create]
    set i 0
    if {![dict exists $tmax_attempts $form]} { error "unknown logic form '$form' (gates or cosim)" }
    foreach tmax [dict get $tmax_attempts $form] {
        incr i
        if {![llength $pending]} break
        set decks {}
        foreach s $pending {
            lassign $s name title body
            lappend decks [deck $dir ${name}_a$i $title [with_tmax $body $tmax $name] $form]
        }
        set t0 [clock milliseconds]
        set st [run_status $dir $decks [niceness [lindex $specs 0 0] [env SIGNOFF_PROCESS]]]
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
        error "[join [lmap s $pending {lindex $s 0}] {, }]: 'timestep too small' in all [llength [dict get $tmax_attempts $form]] attempts"
    }
    return $done
}

# TMAX into the one tran line
proc ::wf::with_tmax {body tmax {name deck}} {
    set n [regsub -all -line {^(\s*tran\s+\S+\s+\S+\s+0\s+)\S+\s*$} $body "\\1$tmax" b2]
    if {$n != 1} { error "$name: the body needs exactly one 'tran TSTEP TSTOP 0 TMAX' line ($n found)" }
    return $b2
}

# The two longest runs in CI (thd, and the tone at slow) keep normal priority, so that each holds a core from
# the start. The others yield to them and to the block benches, as do the por and dips benches.
namespace eval ::wf { variable nice_by_run {thd {tt 0} tone {ss 0}} nice_default 5 }
proc ::wf::niceness {name process} {
    variable nice_by_run
    variable nice_default
    if {[dict exists $nice_by_run $name $process]} { return [dict get $nice_by_run $name $process] }
    return $nice_default
}

# decks in parallel, with status
proc ::wf::run_status {dir decks {nice 0}} {
    foreach d $decks {
        set log [file rootname $d].log
        file delete -force $log.rc
        exec sh -c "cd [list $dir] && nice -n $nice ngspice -b [list $d] > [list $log] 2>&1; echo \$? > [list $log].rc" &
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

# every logged figure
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

# SPICE number with scale suffix
proc ::wf::spicenum {s} {
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[fpnumkg])?$} $s -> v u]} { error "not a number: $s" }
    set m [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9]
    expr {$u eq "" ? double($v) : $v * [dict get $m [string tolower $u]]}
}
