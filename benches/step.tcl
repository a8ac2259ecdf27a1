# step.tcl -- command bench 'step': the whole filter against the model for a 0.5 V input step (hand-written).
#
# Two whole-filter runs at the corner, identical but for a 0.5 V step on IN at t_step: their difference removes
# the drift from the reset state and the offsets (R9). t_step lies 18.25 clock periods in (READY comes about 11 in), a quarter period after
# CLK rises (mid phase 1), about 1 us from IN's sampling edges (falling p2e, near CLK's rising edges). Index 0 is
# the first falling edge of p2e after t_step; OUT - AGND of both runs is read 5 ns before each of 100 edges and
# their difference compared with the timed model's response to the same step at this corner (benches/modelrun.tcl:
# its own block runs, then the model in Icarus) by meas/step.tcl, which prints err_max_mv.
# With slow transistors both runs take reltol 3e-5, as every whole-filter run there (benches/wfrun.tcl).

source [file join [file dirname [file normalize [info script]]] modelrun.tcl]

proc step_main {} {
    set dir [::wf::env SIGNOFF_DIR]
    ::wf::spiceinit $dir
    set tclk 3.90625e-6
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

    # the timed model at this corner from its own block runs, from rest, for the same step
    set mdir [file join $dir model]
    file mkdir $mdir
    set params [::mdl::block_runs $mdir]
    set model [::mdl::run $mdir $params step 101 model_step amp=0.5]
    lassign [::mdlmeas::read_samples $model] vin vout
    set f [open [file join $dir model_step.txt] w]
    puts $f "# OUT - AGND of the timed model for the 0.5 V step (benches/model.tcl's block runs at this corner)"
    puts $f [join $vout \n]
    close $f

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
