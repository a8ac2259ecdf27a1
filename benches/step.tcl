source [file join [file dirname [file normalize [info script]]] modelrun.tcl]

proc step_main {} {
    set dir [::wf::env SIGNOFF_DIR]
    ::wf::spiceinit $dir
    set tclk 3.90625e-6
    # Two runs that differ only in a 0.5 V step on IN, so that their difference is free of the drift from
    # reset and of the offsets. The step lies a quarter period after CLK rises, about 1 us from IN's sampling
    # edges.
    set tstep [expr {18.25*$tclk}]
    set tstop [expr {$tstep + 102*$tclk}]
    set specs {}
    foreach {name amp} {with 0.5 without 0.0} {
        set body [string map [list @AMP@ $amp @TSTEP@ $tstep @TSTOP@ $tstop @NAME@ $name] {
Vddt vdd_t 0 0
Vin in_s 0 PWL(0 {vdd/2} @TSTEP@ {vdd/2} {@TSTEP@ + 2n} {vdd/2 + @AMP@})
.control
set num_threads=1
save v(OUT) v(AGND) v(xdut.p2e) v(READY)
tran 20n @TSTOP@ 0 60n
meas tran t_ready when v(READY)=0.6 rise=1
let late = t_ready - (@TSTEP@ - 2*3.90625u)
if late > 0
  echo "READY came after the step window"
  quit 1
end
let npts = length(time)
echo "timepoints = $&npts"
set wr_singlescale
set wr_vecnames
wrdata step_@NAME@.dat v(OUT) v(AGND) v(xdut.p2e)
.endc
}]
        lappend specs [list step_$name "cunsc step bench, run $name the step" $body]
    }

    # timed model for the same step
    set mdir [file join $dir model]
    file mkdir $mdir
    set params [::mdl::block_runs $mdir]
    set model [::mdl::run $mdir $params step 101 model_step amp=0.5]
    lassign [::mdlmeas::read_samples $model] vin vout
    set f [open [file join $dir model_step.txt] w]
    puts $f "# OUT - AGND of the timed model for the 0.5 V step (benches/model.tcl's block runs at this corner)"
    puts $f [join $vout \n]
    close $f

    # transistor runs against the model
    set runs [::wf::run_retry $dir $specs]
    set root $::wf::root
    set r [exec tclsh [file join $root meas step.tcl] --with [file join $dir step_with.dat] \
               --without [file join $dir step_without.dat] --tstep $tstep \
               --model [file join $dir model_step.txt] --n 100 --amp 1.0 \
               --out v(OUT) --agnd v(AGND) --ph v(xdut.p2e)]
    puts $r
    puts "step_cycles = [expr {round($tstop/$tclk)}]"
    puts "step_timepoints = [::wf::logval [dict get $runs step_with log] timepoints]"
    puts "step_attempts = [expr {max([dict get $runs step_with attempts], [dict get $runs step_without attempts])}]"
    puts [join [::wf::cost_lines step [dict get $runs step_with] [expr {$tstop/$tclk}]] \n]
}

if {[catch step_main msg]} {
    puts stderr "step: $msg"
    exit 1
}
