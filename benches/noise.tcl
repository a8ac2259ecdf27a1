# noise.tcl -- command bench 'noise': output noise estimate at the corner (hand-written).
#
# An ESTIMATE, not a simulation of the clocked circuit: ngspice has no periodic noise analysis and its devices
# are silent in transient. For each integrator, .noise of cunsc_ota (biased by cunsc_bias) in its integrating-phase
# load (spice/cunsc_loads.sp, cunsc_tg switches on, so their resistance noise is counted too), with a bench
# inductor (1e12 H: its resonance with C_I lies near 0.05 Hz, far below the band) for the DC level; the OTA's output noise over 10 Hz-1 GHz (all of it folds when the
# output is sampled) and over 20 Hz-3.2 kHz (its 1/f part, already in band) go to meas/noise.tcl with capgen's
# noise gains and the folded kT/C of every switched capacitor at the corner's temperature. Prints out_uvrms.

source [file join [file dirname [info script]] wfrun.tcl]
source [file join [file dirname [info script]] .. design capgen.tcl]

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
    # two ngspice runs at a time (one thread each)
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
