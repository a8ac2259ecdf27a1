source [file join [file dirname [info script]] wfrun.tcl]

namespace eval ::dips {
    # start and low level of each dip; 10 us or more of room for a full recount follows each
    variable first 60e-6
    variable spacing 60e-6
    variable dips {
        2.0 10n  2.0 100n  2.0 1u  2.0 10u
        1.2 100n 1.2 1u
    }
}

# VDD's PWL points after the start
proc ::dips::vdd_points {} {
    variable first
    variable spacing
    variable dips
    set p {}
    set k 0
    foreach {level width} $dips {
        set t0 [expr {$first + $k * $spacing}]
        set w [::wf::spicenum $width]
        lappend p [format %.9g $t0] {{vdd}} [format %.9g [expr {$t0 + 2e-9}]] $level \
            [format %.9g [expr {$t0 + 2e-9 + $w}]] $level [format %.9g [expr {$t0 + 4e-9 + $w}]] {{vdd}}
        incr k
    }
    return $p
}

# Gates: the supplies stand from t = 0 and the run starts from the operating point, as the clock-chain deck.
# Icarus: its operating point fails with the bridges in place, so the supplies ramp from 0 in 1 us (uic).
proc ::dips::body {form} {
    variable first
    variable spacing
    variable dips
    set tstop [format %.9g [expr {$first + [llength $dips] / 2 * $spacing}]]
    if {$form eq "gates"} {
        set vdd "PWL(0 {vdd} [join [vdd_points]])"
        set vddd "{vddd}"
        set logic ".include $::wf::root/spice/cunsc_ctrl_gates.sp\n.option rshunt=1e10 klu reltol=1e-5 trtol=50"
    } else {
        set vdd "PWL(0 0 1u {vdd} [join [vdd_points]])"
        set vddd "PWL(0 0 1u {vddd})"
        set logic [::wf::logic [::wf::env SIGNOFF_DIR] cosim [::wf::env SIGNOFF_PROCESS]]
    }
    set b [string map [list @ROOT@ $::wf::root @LOGIC@ $logic @VDD@ $vdd @VDDD@ $vddd @TSTOP@ $tstop] {
.include @ROOT@/spice/cunsc.sp
@LOGIC@
.param tclk = 3.90625u

* SUPPLIES
Vdd vdd_s 0 @VDD@
Rdd vdd_s VDD 1
Vddd vddd_s 0 @VDDD@
Rddd vddd_s VDDD 5
Cddd VDDD 0 1n

* CLOCK AND ENABLE
Vclk clk_s 0 PULSE(0 {vddd} 0 2n 2n {tclk/2 - 2n} {tclk})
Rclk clk_s CLK 100
Ven en_s 0 PWL(0 0 5u 0 5.002u {vddd})
Ren en_s EN 100

* RESET PATH
Xctrl CLK EN bias_ok_lv clk_run rst READY VDDD 0 cunsc_ctrl
Xlsc clk_run clk_hv clk_hvb VDDD VDD 0 cunsc_ls
Xlsr rst rst_hv rst_hvb VDDD VDD 0 cunsc_ls
Xbias VDD 0 vbn vbp vcn vcp vcno bias_ok bias_ok_lv VDDD cunsc_bias
Xrg rst_hvb bias_ok reset resetb VDD 0 cunsc_rstgate
* gates of the five reset switches
Cr reset 0 30f
Crb resetb 0 30f

.control
set num_threads=1
save v(VDD) v(bias_ok) v(bias_ok_lv) v(reset) v(rst) v(clk_run) v(READY)
tran 1n @TSTOP@ 0 100n
set wr_singlescale
set wr_vecnames
set numdgt=16
wrdata dips.dat v(VDD) v(bias_ok) v(bias_ok_lv) v(reset) v(rst) v(clk_run) v(READY)
.endc
}]
    if {$form eq "cosim"} { set b [::wf::for_form $b cosim [::wf::env SIGNOFF_PROCESS]] }
    return $b
}

# The logic as kit-cell transistors first; where that run stops, the same logic's gate netlist in Icarus.
proc ::dips::main {} {
    variable first
    variable spacing
    variable dips
    set dir [::wf::env SIGNOFF_DIR]
    ::wf::spiceinit $dir
    set out {}
    set title "cunsc VDD dips below V_off: bias, reset gate, level shifters and logic"
    set d [::wf::deck $dir dips_gates "$title (kit-cell transistors)" [body gates] gates 0]
    lassign [dict get [::wf::run_status $dir [list $d] $::wf::nice_default] $d] ok why
    if {$ok} {
        lappend out "logic_icarus = 0"
    } elseif {[string match -nocase "*timestep too small*" $why]} {
        set f [open [file join $dir attempts.log] a]
        puts $f "dips_gates stopped: $why; the run is repeated with the logic in Icarus"
        close $f
        lappend out "logic_icarus = 1"
        set d [::wf::deck $dir dips_cosim "$title (gate netlist in Icarus)" [body cosim] none 0]
        lassign [dict get [::wf::run_status $dir [list $d] $::wf::nice_default] $d] ok why
        if {!$ok} { error $why }
    } else {
        error $why
    }
    set m [exec tclsh [file join $::wf::root meas dips.tcl] [file join $dir dips.dat] --first $first \
               --spacing $spacing --dips [expr {[llength $dips] / 2}]]
    lappend out {*}[split [string trim $m] \n]
    return $out
}

if {[catch ::dips::main out]} {
    puts stderr "dips: $out"
    exit 1
}
puts [join $out \n]
