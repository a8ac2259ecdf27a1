source [file join [file dirname [info script]] wfrun.tcl]
source [file join [file dirname [info script]] .. design capgen.tcl]

# An estimate, since ngspice has no periodic noise analysis and its devices are silent in transient. Each OTA's
# output noise in its integrating-phase load goes to meas/noise.tcl with capgen's noise gains.
proc noise_main {} {
    set dir [::wf::env SIGNOFF_DIR]
    set temp [::wf::env SIGNOFF_TEMP]
    ::wf::spiceinit $dir
    set root $::wf::root
    set d [::capgen::design [file join $root design c05_20_51.tbl]]
    set gains [::capgen::noise_gains [::capgen::drawn [dict get $d lad]] $temp]
    set decks {}
    foreach k {1 2 3 4 5} {
        set ph [::capgen::int_phase $k]
        # The noise over 10 Hz to 1 GHz all folds when sampled; 20 Hz to 3.2 kHz is its 1/f part, already in band.
        set body [string map [list @K@ $k @PH@ $ph @ROOT@ $root] {
.include @ROOT@/spice/cunsc_caps.sp
.include @ROOT@/spice/cunsc_loads.sp
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vag agnd 0 dc {vdd/2} ac 1
Xb vdd 0 vbn vbp vcn vcp vcno bias_ok bias_ok_lv vddd cunsc_bias
Xota agnd vg out vdd 0 vbn vbp vcn vcp vcno cunsc_ota
Xl vg out agnd agnd vdd 0 cunsc_load_i@K@@PH@
Ldc out vg 1e12
.control
set num_threads=1
noise v(out) Vag dec 20 10 1g
setplot noise2
let tot = onoise_total
echo "total_v = $&tot"
setplot noise1
noise v(out) Vag dec 40 20 3.2k
setplot noise4
let inb = onoise_total
echo "inband_v = $&inb"
.endc
}]
        lappend decks [::wf::deck $dir noise_i$k "cunsc noise: OTA in integrator $k" $body none 0]
    }
    # two runs at a time
    for {set i 0} {$i < [llength $decks]} {incr i 2} {
        ::wf::run_all $dir [lrange $decks $i [expr {$i + 1}]]
    }
    set args [list --ktc [dict get $gains ktc_uv]]
    foreach k {1 2 3 4 5} {
        set log [file join $dir noise_i$k.log]
        lappend args --ota [list $k [::wf::logval $log total_v] [::wf::logval $log inband_v] \
                                [dict get $gains g_white $k] [dict get $gains g_peak $k]]
    }
    puts [exec tclsh [file join $root meas noise.tcl] {*}$args]
}

if {[catch noise_main msg]} {
    puts stderr "noise: $msg"
    exit 1
}
