source [file join [file dirname [info script]] wfrun.tcl]

namespace eval ::pu {
    variable tclk 3.90625e-6
    # name vdd_t0 vdd_tr vddd_t0 vddd_tr en (t0 < 0: up from the start)
    variable cases {
        ddfirst_1us_en1  1e-3  1e-6  -1     0     1
        ddfirst_1ms_en1  50e-6 1e-3  -1     0     1
        ddfirst_1us_en0  1e-3  1e-6  -1     0     0
        vddfirst_1us_en1 5e-6  1e-6  12e-6  1e-6  1
        vddfirst_1us_en0 5e-6  1e-6  12e-6  1e-6  0
        ddfirst_1ms_en0  50e-6 1e-3  -1     0     0
        vddfirst_1ms_en1 5e-6  1e-3  1.1e-3 1e-3  1
        vddfirst_1ms_en0 5e-6  1e-3  1.1e-3 1e-3  0
    }
}

# supply PWL
proc ::pu::pwl {t0 tr level} {
    if {$t0 < 0} { return "PWL(0 $level)" }
    return "PWL(0 0 $t0 0 [expr {$t0 + $tr}] $level)"
}

# Supplies, sources, the filter and the next stage. The sources are PWL strings, LOGIC the deck's logic and
# option lines.
# The harness of benches/wf_common.inc, written out because that file starts with both supplies up. Every
# source follows the supply that feeds it on the board, as a source held up while its supply is at 0 V would
# feed the chip through its junctions.
proc ::pu::harness {vdd vddd agnd in en logic} {
    variable tclk
    set root $::wf::root
    set b ""
    append b ".include $root/spice/cunsc.sp\n"
    append b ".include $root/spice/cunsc_caps.sp\n"
    append b "$logic\n"
    append b ".param tclk = $tclk\n"
    append b "* supplies: VDD through 1 Ohm, VDDD through 5 Ohm, 1 nF at each pin (as benches/wf_common.inc)\n"
    append b "Vdd vdd_s 0 $vdd\n"
    append b "Rdd vdd_s VDD 1\nCdd VDD 0 1n\n"
    append b "Vddd vddd_s 0 $vddd\n"
    append b "Rddd vddd_s VDDD 5\nCddd VDDD 0 1n\n"
    append b "* AGND from its own source at half the VDD source, through 100 Ohm; IN through 1 kOhm\n"
    append b "Vag ag_s 0 $agnd\n"
    append b "Rag ag_s AGND 100\n"
    append b "Vin in_s 0 $in\n"
    append b "Rin in_s IN 1k\n"
    append b "* CLK (256 kHz) and EN from drivers on the VDDD source, through 100 Ohm, 2 ns edges\n"
    append b "Vclku clk_u 0 PULSE(0 1 0 2n 2n {tclk/2 - 2n} {tclk})\n"
    append b "Bclk clk_s 0 V = v(vddd_s) * v(clk_u)\n"
    append b "Rclk clk_s CLK 100\n"
    append b "Venu en_u 0 $en\n"
    append b "Ben en_s 0 V = v(vddd_s) * v(en_u)\n"
    append b "Ren en_s EN 100\n"
    append b "Xdut VDD 0 VDDD AGND IN OUT CLK EN READY cunsc\n"
    append b "* next stage (as benches/wf_common.inc), its switch drives swinging to the VDD source\n"
    append b "Vnsu ns_u 0 PULSE(0 1 {tclk/2 + 30n} 2n 2n {tclk/2 - 32n} {tclk})\n"
    append b "Vnru nr_u 0 PULSE(0 1 30n 2n 2n {tclk/2 - 32n} {tclk})\n"
    append b "Bns ns_on 0 V = v(vdd_s) * v(ns_u)\n"
    append b "Bnsb ns_onb 0 V = v(vdd_s) * (1 - v(ns_u))\n"
    append b "Bnr nr_on 0 V = v(vdd_s) * v(nr_u)\n"
    append b "Bnrb nr_onb 0 V = v(vdd_s) * (1 - v(nr_u))\n"
    append b "Rns ns_on ns_on_d 100\nRnsb ns_onb ns_onb_d 100\nRnr nr_on nr_on_d 100\nRnrb nr_onb nr_onb_d 100\n"
    append b "Xns OUT nsc ns_on_d ns_onb_d VDD 0 cunsc_tg\n"
    append b "Xnr nsc AGND nr_on_d nr_onb_d VDD 0 cunsc_tg\n"
    append b "Xnsc nsc AGND cap_cmim w=36.45u l=36.45u\n"
    append b "Xnsw OUT 0 cparasitic c=0.5p\n"
    return $b
}

# the logic as kit-cell transistors, with the power-up decks' options
# reltol 1e-5, because the ramps from 0 V stop at 1e-4; rshunt 1e10 as in the clock-chain bench
proc ::pu::gates {} {
    return ".include $::wf::root/spice/cunsc_ctrl_gates.sp\n.option rshunt=1e10 klu reltol=1e-5 trtol=50"
}

proc ::pu::body {name vt0 vtr dt0 dtr en tstop tmax} {
    set vddd_ramps [expr {$dt0 >= 0}]
    set b ""
    append b "* case $name: VDD [expr {$vt0 < 0 ? {up} : "from $vt0 s in $vtr s"}],\
        VDDD [expr {$dt0 < 0 ? {up} : "from $dt0 s in $dtr s"}], EN [expr {$en ? {high} : {low}}]\n"
    append b [harness [pwl $vt0 $vtr {{vdd}}] [pwl $dt0 $dtr {{vddd}}] [pwl $vt0 $vtr {{vdd/2}}] \
                  [pwl $vt0 $vtr {{vdd/2}}] $en [gates]]

    # FIGURES
    append b [string map [list @TSTOP@ $tstop @TMAX@ $tmax @VT0@ [expr {$vt0 < 0 ? 0 : $vt0}] @EN@ $en \
                              @DRAMP@ $vddd_ramps @NAME@ $name] {
.control
set num_threads=1
save v(VDD) v(VDDD) v(AGND) v(OUT) v(READY) v(EN) v(xdut.xbias.nr) v(xdut.bias_ok_lv)
tran 20n @TSTOP@ 0 @TMAX@
rusage totiter
rusage time
set wr_singlescale
set wr_vecnames
wrdata @NAME@.dat v(VDD) v(VDDD) v(AGND) v(OUT) v(READY) v(xdut.xbias.nr)
let npts = length(time)
let last = npts - 1
let vddf = v(VDD)[last]
let vdddf = v(VDDD)[last]
let vm = vdddf / 2
let nrf = v(xdut.xbias.nr)[last]
let nerr = 0
let t_vdd90 = -1
let v90 = 0.9*vddf
meas tran t_vdd90 when v(VDD)=$&v90 rise=1
let t_vddd90 = 0
if @DRAMP@ > 0
  let t_vddd90 = -1
  let d90 = 0.9*vdddf
  meas tran t_vddd90 when v(VDDD)=$&d90 rise=1
end
* the bias: last time the reference current is more than 2 % away from its final value
let bad = abs(v(xdut.xbias.nr)/nrf - 1) gt 0.02
let t_bias2 = vecmax(time * bad)
if (t_vdd90 < 0) | (t_vddd90 < 0)
  echo "error: a supply did not reach 90 %"
  let nerr = nerr + 1
  let t_up = 0
else
  let t_up = t_vdd90
  if t_vddd90 > t_up
    let t_up = t_vddd90
  end
  if t_bias2 > t_up
    let t_up = t_bias2
  end
end
let ready_max_vdd_off = -1
if @VT0@ > 0
  meas tran ready_max_vdd_off max v(READY) from=0 to=@VT0@
end
let ready_max_before_up = -1
meas tran ready_max_before_up max v(READY) from=0 to=$&t_up
let dout = abs(v(OUT) - v(AGND))
let t_ready = -1
if @EN@ > 0
  meas tran t_ready when v(READY)=$&vm rise=1
  if t_ready < 0
    echo "error: READY did not rise"
    let nerr = nerr + 1
  else
    meas tran oa_before max dout from=0 to=$&t_ready
    let t_ready_after_vdd90_us = (t_ready - t_vdd90)*1e6
    let t_ready_after_up_us = (t_ready - t_up)*1e6
    let bias2_after_ready_us = (t_bias2 - t_ready)*1e6
  end
else
  meas tran oa_all max dout from=0 to=@TSTOP@
end
let ready_waits = 0
if (ready_max_before_up < vm) & (ready_max_before_up > -1)
  if (@EN@ = 0) | (t_ready > t_up)
    let ready_waits = 1
  end
end
if nerr > 0
  quit 1
end
let t_vdd90_us = t_vdd90*1e6
let t_vddd90_us = t_vddd90*1e6
let t_bias2_us = t_bias2*1e6
let t_up_us = t_up*1e6
echo "@NAME@_t_vdd90_us = $&t_vdd90_us"
echo "@NAME@_t_vddd90_us = $&t_vddd90_us"
echo "@NAME@_t_bias2_us = $&t_bias2_us"
echo "@NAME@_t_up_us = $&t_up_us"
if @VT0@ > 0
  echo "@NAME@_ready_max_vdd_off_v = $&ready_max_vdd_off"
end
echo "@NAME@_ready_max_before_up_v = $&ready_max_before_up"
echo "@NAME@_ready_waits = $&ready_waits"
if @EN@ > 0
  let t_ready_us = t_ready*1e6
  echo "@NAME@_t_ready_us = $&t_ready_us"
  echo "@NAME@_t_ready_after_vdd90_us = $&t_ready_after_vdd90_us"
  echo "@NAME@_t_ready_after_up_us = $&t_ready_after_up_us"
  echo "@NAME@_bias2_after_ready_us = $&bias2_after_ready_us"
  echo "@NAME@_out_agnd_max_before_ready_v = $&oa_before"
else
  echo "@NAME@_ready_max_v = $&ready_max_before_up"
  meas tran ready_max_all max v(READY) from=0 to=@TSTOP@
  echo "@NAME@_ready_max_all_v = $&ready_max_all"
  echo "@NAME@_out_agnd_max_v = $&oa_all"
end
echo "@NAME@_timepoints = $&npts"
quit 0
.endc
}]
    return $b
}

proc ::pu::main {} {
    variable cases
    variable tclk
    set dir [::wf::env SIGNOFF_DIR]
    ::wf::spiceinit $dir
    set want {}
    if {[info exists ::env(POWERUP_CASES)] && [string trim $::env(POWERUP_CASES)] ne ""} {
        set want $::env(POWERUP_CASES)
    }
    set jobs 2
    if {[info exists ::env(POWERUP_JOBS)] && $::env(POWERUP_JOBS) ne ""} { set jobs $::env(POWERUP_JOBS) }
    if {$jobs < 1 || $jobs > 2} { error "POWERUP_JOBS must be 1 or 2" }
    set tmax 60n
    if {[info exists ::env(POWERUP_TMAX)] && $::env(POWERUP_TMAX) ne ""} { set tmax $::env(POWERUP_TMAX) }
    set known {}
    set decks {}
    foreach {name vt0 vtr dt0 dtr en} $cases {
        lappend known $name
        if {[llength $want] && [lsearch -exact $want $name] < 0} continue
        set vup [expr {$vt0 < 0 ? 0 : $vt0 + $vtr}]
        set dup [expr {$dt0 < 0 ? 0 : $dt0 + $dtr}]
        # 16 periods past the later supply
        set tstop [expr {max($vup, $dup) + 16*$tclk}]
        set tstop [format %.6g $tstop]
        lappend decks [::wf::deck $dir $name "cunsc powerup, case $name" \
                           [body $name $vt0 $vtr $dt0 $dtr $en $tstop $tmax] gates 0]
    }
    foreach w $want {
        if {[lsearch -exact $known $w] < 0} { error "unknown case $w (cases: $known)" }
    }

    # $jobs runs at a time
    set queue $decks
    set running {}
    set failed {}
    while {[llength $queue] || [llength $running]} {
        while {[llength $running] < $jobs && [llength $queue]} {
            set d [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set log [file rootname $d].log
            file delete -force $log.rc
            exec sh -c "cd [list $dir] && ngspice -b [list $d] > [list $log] 2>&1; echo \$? > [list $log].rc" &
            lappend running $d
            set start([file tail $d]) [clock seconds]
        }
        after 2000
        set still {}
        foreach d $running {
            set log [file rootname $d].log
            if {![file exists $log.rc] || [file size $log.rc] == 0} { lappend still $d; continue }
            set name [file rootname [file tail $d]]
            set secs [expr {[clock seconds] - $start([file tail $d])}]
            set f [open $log.rc]; set rc [string trim [read $f]]; close $f
            set f [open $log]; set text [read $f]; close $f
            set msgs {}
            foreach line [split $text \n] {
                if {[regexp -nocase {^\s*error} $line] || [string match -nocase "*timestep too small*" $line] ||
                    [string match "*failed!*" $line] || [string match -nocase "*trouble with*" $line]} {
                    lappend msgs [string trim $line]
                }
            }
            if {$rc ne "0" || [llength $msgs]} {
                lappend failed $name
                puts "$name: FAILED (ngspice exit $rc, $secs s wall); see $log"
                foreach m [lrange $msgs 0 5] { puts "$name: $m" }
            } else {
                foreach line [split $text \n] {
                    if {[string match "${name}_*=*" [string trim $line]]} { puts [string trim $line] }
                }
                puts "${name}_wall_s = $secs"
            }
            flush stdout
        }
        set running $still
    }
    if {[llength $failed]} { error "cases that did not run to the end: $failed" }
}

# benches/von_ramp.tcl sources this file for its harness
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch ::pu::main msg]} {
        puts stderr "powerup: $msg"
        exit 1
    }
}
