source [file join [file dirname [file normalize [info script]]] wfrun.tcl]
source [file join $::wf::root meas model.tcl]

namespace eval ::mdl {
    # Settling time each phase leaves the OTA (ns): the high time less the early lead, as measured on the
    # clkgen bench (schematic) at each process corner.
    variable t_settle {tt 1907.4 ss 1904.0 ff 1911.0}
    # integrator, load and small step (V)
    variable cases {1 i1p1 0.1 2 i2p2 0.04 3 i3p1 0.1 4 i4p2 0.04 5 i5p1 0.1}
    # gain run levels: first, step, count
    variable levels {-1.2 0.3 9}
    # large step on the heaviest load
    variable big 1.2
    variable t_small 1e-6
    variable t_up 3e-6
    variable t_down 4e-6
    variable t_end 5e-6
}

# ---- BLOCK DECKS ----

# supplies and bias
proc ::mdl::supplies {} {
    return [string trimright {
.include $ROOT/spice/cunsc_caps.sp
.include $ROOT/spice/cunsc_loads.sp
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vag agsrc 0 {vdd/2}
Rag agsrc agnd 100
Xb vdd 0 vbn vbp vcn vcp vcno bias_ok bias_ok_lv vddd cunsc_bias}]
}

proc ::mdl::gain_body {} {
    variable levels
    lassign $levels first step n
    return [string map [list @SUPPLIES@ [supplies] @N@ $n @FIRST@ $first @STEP@ $step] {
@SUPPLIES@
Vin inp agnd 0 ac 1
Xo inp vg out vdd 0 vbn vbp vcn vcp vcno cunsc_ota
Xl vg out agnd agnd vdd 0 cunsc_load_heavy
* output level set by a source in the DC feedback path; at AC the inductor is open and 1 F holds vg
Vsh out sh 0
Lfb sh vg 1e12
Cac vg agnd 1
.nodeset v(vbn)=0.62 v(vbp)={vdd-0.76} v(vcn)=1.11 v(vcp)={vdd-1.15} v(vcno)=0.95 v(bias_ok)={vdd}
.nodeset v(xb.det)={vdd-0.11} v(xb.sun)=0 v(xb.pa1)={vdd-0.33} v(xb.pb1)={vdd-0.33} v(xb.pd1)={vdd-0.1}
.nodeset v(xb.na1)=0.38 v(xb.nb1)=0.45 v(xb.nr)=0.065 v(xb.nk)=0.064
.nodeset v(xo.s)={vdd-0.74} v(xo.na)=1.71 v(xo.nb)=1.71 v(xo.xa)=0.75 v(xo.xb)=0.75 v(xo.pm)={vdd-0.8}
.control
set num_threads=1
let levels = vector(@N@) * @STEP@ + @FIRST@
let gains = levels * 0
let outs = levels * 0
let i = 0
while i < @N@
  alter @Vsh[dc] = levels[i]
  op
  let outs[i] = v(out) - v(agnd)
  destroy
  ac lin 1 10m 10m
  let gains[i] = db(v(out) / v(inp))
  destroy
  let i = i + 1
end
setscale levels
set wr_singlescale
set wr_vecnames
wrdata gain.dat gains outs
.endc
}]
}

proc ::mdl::steps_body {} {
    variable cases; variable big; variable t_small; variable t_up; variable t_down; variable t_end
    set lines {}
    foreach {k load dv} $cases {
        lappend lines "Xo$k agnd vg$k oo$k vdd 0 vbn vbp vcn vcp vcno cunsc_ota"
        lappend lines "Viout$k oo$k out$k 0"
        lappend lines "Xl$k vg$k out$k inj$k agnd vdd 0 cunsc_load_$load"
        lappend lines "Srst$k out$k vg$k rst 0 swrst"
        lappend lines ".param d$k = {$dv/load_${load}_gain}"
        if {$k == 3} {
            # small step, then large
            lappend lines ".param lo$k = {vdd/2 - $big/2/load_${load}_gain} hi$k = {vdd/2 + $big/2/load_${load}_gain}"
            lappend lines "Vinj$k inj$k 0 PWL(0 {lo$k} $t_small {lo$k} [expr {$t_small + 10e-9}] {lo$k + d$k}\
 $t_up {lo$k + d$k} [expr {$t_up + 10e-9}] {hi$k} $t_down {hi$k} [expr {$t_down + 10e-9}] {lo$k})"
        } else {
            lappend lines "Vinj$k inj$k 0 PWL(0 {vdd/2} $t_small {vdd/2} [expr {$t_small + 10e-9}] {vdd/2 + d$k})"
        }
    }
    set outs [join [lmap {k load dv} $cases {string cat "v(out$k)"}] " "]
    return [string map [list @SUPPLIES@ [supplies] @DUT@ [join $lines \n] @OUTS@ $outs @TEND@ $t_end] {
@SUPPLIES@
* each OTA in its integrating load; a bench switch across its integrating capacitor until 0.9 us sets the
* virtual ground's level, as the integrator's reset does
@DUT@
Vrst rst 0 PWL(0 1 0.9u 1 0.91u 0)
.model swrst sw vt=0.5 vh=0.1 ron=1k roff=1e15
.control
set num_threads=1
save @OUTS@ viout3#branch
tran 2n @TEND@ 0 10n
set wr_singlescale
set wr_vecnames
wrdata steps.dat @OUTS@ i(viout3)
.endc
}]
}

proc ::mdl::caps_body {} {
    set names {}
    set f [open [file join $::wf::root spice cunsc_caps.sp]]
    foreach line [split [read $f] \n] {
        if {[regexp {^\.subckt cunsc_cap_(\S+)} $line -> n]} { lappend names $n }
    }
    close $f
    if {![llength $names]} { error "no capacitors in spice/cunsc_caps.sp" }
    set lines {}
    foreach n $names {
        lappend lines "Vc_$n t_$n 0 0 ac 1"
        lappend lines "Xc_$n t_$n 0 0 cunsc_cap_$n"
    }
    set vecs [join [lmap n $names {string cat "i(vc_$n)"}] " "]
    list $names [string map [list @DUT@ [join $lines \n] @VECS@ $vecs] {
.include $ROOT/spice/cunsc_caps.sp
@DUT@
.control
set num_threads=1
ac lin 1 100k 100k
set wr_singlescale
set wr_vecnames
wrdata caps.dat @VECS@
.endc
}]
}

# ---- BLOCK RUNS ----

# block runs into DIR/params.txt
proc ::mdl::block_runs {dir} {
    variable cases; variable t_settle; variable t_small; variable t_up; variable t_down; variable t_end
    set root $::wf::root
    ::wf::spiceinit $dir
    lassign [caps_body] names capsbody
    set decks {}
    foreach {name title body} [list \
        gain "cunsc model: OTA DC gain against output level, heaviest load" [gain_body] \
        steps "cunsc model: each OTA's small-signal settling on its integrating load; peak currents" [steps_body] \
        caps "cunsc model: every capacitor through the kit's cap_cmim" $capsbody] {
        lappend decks [::wf::deck $dir model_$name $title [string map [list {$ROOT} $root] $body] none 0]
    }
    ::wf::run_all $dir $decks

    set process [::wf::env SIGNOFF_PROCESS]
    if {![dict exists $t_settle $process]} { error "no phase time for process $process" }
    set p [open [file join $dir params.txt] w]
    puts $p "# model parameters from the block runs at corner [::wf::env SIGNOFF_CORNER] (generated by benches/modelrun.tcl)"
    puts $p "t_settle [dict get $t_settle $process]"

    set d [::meas::read_wrdata [file join $dir gain.dat]]
    foreach e [::mdlmeas::gain_table [::meas::column $d outs] [::meas::column $d gains]] {
        puts $p "a0 [lindex $e 0] [format %.4f [lindex $e 1]]"
    }

    set d [::meas::read_wrdata [file join $dir steps.dat]]
    set t [::meas::column $d time]
    foreach {k load dv} $cases {
        set v [::meas::column $d v(out$k)]
        set tau [::mdlmeas::tau_ns $t $v $t_small [expr {$t_small + 1.9e-6}]]
        # holding phase by C_L / beta
        set other [expr {$k % 2 ? 2 : 1}]
        set own [expr {3 - $other}]
        set scale [expr {[load_clb $k $other]/[load_clb $k $own]}]
        set t1 [expr {$own == 1 ? $tau : $tau*$scale}]
        set t2 [expr {$own == 2 ? $tau : $tau*$scale}]
        puts $p [format "tau %d %.3f %.3f" $k $t1 $t2]
    }
    lassign [::mdlmeas::peaks_ua $t [::meas::column $d i(viout3)] $t_up $t_down $t_end 30e-9] isrc isnk
    foreach k {1 2 3 4 5} {
        puts $p [format "isrc %d %.3f" $k $isrc]
        puts $p [format "isnk %d %.3f" $k $isnk]
    }

    set d [::meas::read_wrdata [file join $dir caps.dat]]
    set order [branch_order]
    foreach n $names {
        set c [::mdlmeas::cap_pf [lindex [::meas::column $d real(i(vc_$n))] 0] \
                   [lindex [::meas::column $d imag(i(vc_$n))] 0] 100e3]
        if {[regexp {^ci([1-5])$} $n -> k]} {
            puts $p [format "ci %d %.6f" $k $c]
        } elseif {[dict exists $order $n]} {
            puts $p [format "cb %d %.6f" [dict get $order $n] $c]
        }
    }
    close $p
    return [file join $dir params.txt]
}

# branch index by name
proc ::mdl::branch_order {} {
    set f [open [file join $::wf::root model cunsc_caps.svh]]; set text [read $f]; close $f
    set r [dict create]
    foreach {- i n} [regexp -all -inline {(\d+): begin dst = \d+; src = \d+; kind = \d+; c = \S+; name = "(\w+)"} $text] {
        dict set r $n $i
    }
    if {[dict size $r] == 0} { error "no branches in model/cunsc_caps.svh" }
    return $r
}

# load C_L / beta
proc ::mdl::load_clb {k p} {
    set f [open [file join $::wf::root model cunsc_caps.svh]]; set text [read $f]; close $f
    if {![regexp "\\m$k$p: begin cl = (\\S+); beta = (\\S+); end" $text -> cl beta]} {
        error "no load of integrator $k in phase $p in model/cunsc_caps.svh"
    }
    expr {$cl/$beta}
}

# ---- MODEL ----

# model run in Icarus
proc ::mdl::run {dir params mode n name args} {
    set root $::wf::root
    set vvp [file join $dir model.vvp]
    if {![file exists $vvp]} {
        if {[catch {exec iverilog -g2012 -I [file join $root model] -o $vvp \
                        [file join $root model cunsc_model_tb.sv] [file join $root model cunsc_ladder.sv] \
                        2> [file join $dir model_iverilog.log]} msg]} {
            error "iverilog failed on the model (see [file join $dir model_iverilog.log]): $msg"
        }
    }
    set out [file join $dir $name.txt]
    set plus [list +params=$params +mode=$mode +n=$n +out=$out]
    foreach a $args { lappend plus +$a }
    if {[catch {exec vvp -n $vvp {*}$plus 2>@1} msg] || [string match "*FATAL*" $msg] || [string match "*rror*" $msg]} {
        error "the model failed: $msg"
    }
    return $out
}
