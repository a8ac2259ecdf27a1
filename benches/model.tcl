source [file join [file dirname [file normalize [info script]]] modelrun.tcl]

proc model_main {} {
    set dir [::wf::env SIGNOFF_DIR]
    set params [::mdl::block_runs $dir]

    # Two 0.4 V tones as on the tone bench. The ladder's modes join the fit because the run starts from rest.
    set tone [::mdl::run $dir $params tone 1024 model_tone f1=1000 a1=0.4 f2=4200 a2=0.4]
    lassign [::mdlmeas::read_samples $tone] vin vout
    set modes [::meas::read_modes [file join $::wf::root model cunsc_modes.txt]]
    set t [::mdlmeas::tone_figures $vin $vout 512 1000.0 4200.0 $modes]

    # small impulse, no slewing
    set amp 0.01
    set imp [::mdl::run $dir $params impulse 1536 model_impulse amp=$amp]
    lassign [::mdlmeas::read_samples $imp] vin h
    set r [::mdlmeas::impulse_figures $h $amp]


    puts [format "gain_1k_db = %.4f" [dict get $t gain_1k_db]]
    puts [format "atten_4k2_db = %.4f" [dict get $t atten_4k2_db]]
    puts [format "stop_min_db = %.4f" [dict get $r stop_min_db]]
    puts [format "ripple_db = %.4f" [dict get $r ripple_db]]
    puts [format "stop_min_hz = %.1f" [dict get $r stop_min_hz]]
    set f [open $params]
    foreach line [split [read $f] \n] {
        switch -- [lindex $line 0] {
            tau { puts [format "tau%d_ns = %s" [lindex $line 1] [lindex $line [expr {[lindex $line 1] % 2 ? 2 : 3}]]] }
            isrc { if {[lindex $line 1] == 3} { puts "isrc_ua = [lindex $line 2]" } }
            isnk { if {[lindex $line 1] == 3} { puts "isnk_ua = [lindex $line 2]" } }
            a0 { if {[lindex $line 1] == 0.0} { puts "a0_mid_db = [lindex $line 2]" } }
        }
    }
    close $f
}

if {[catch model_main msg]} {
    puts stderr "model: $msg"
    exit 1
}
