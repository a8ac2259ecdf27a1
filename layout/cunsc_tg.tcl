# ---- DEVICES (as in spice/cunsc_tg.sp) ----
# nmos below, pmos above, so that the a and b strips join in two straight Metal1 columns
set nmos_w 1.0
set pmos_w 2.0
set gate_l 0.45
set pmos_y 3.0   ;# clears NW.c1 and NW.d1 (0.62 um each) between the two diffusions

set out_dir build/layout
file mkdir $out_dir

# ---- DRAWING ----
proc grid {v} { expr {round($v * 200.0) / 200.0} }
proc rect {layer x0 y0 x1 y1} {
    box values [grid [expr {min($x0,$x1)}]]um [grid [expr {min($y0,$y1)}]]um \
        [grid [expr {max($x0,$x1)}]]um [grid [expr {max($y0,$y1)}]]um
    paint $layer
}
# tap strip as in cunsc_ota
proc tap_strip {x0 x1 y diff cont} {
    foreach {layer h} [list $diff 0.3 m1 0.3 $cont 0.1] {
        rect $layer [expr {$x0-$h}] [expr {$y-$h}] [expr {$x1+$h}] [expr {$y+$h}]
    }
}
proc device {kind w flip x y} {
    set cell [magic::gencell_makecell sg13g2::$kind w $w l $::gate_l nf 1 m 1 guard 0 topc 1 botc 0 \
        conn_gates 0 viasrc 0 viadrn 0 viagate 0 full_metal 0 doports 0]
    load cunsc_tg
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    if {$flip} { getcell $cell v child 0 0 } else { getcell $cell child 0 0 }
}
proc port_label {name layer x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    port make
}

cellname create cunsc_tg
load cunsc_tg

# ---- TRANSISTORS ----
# generator geometry: strips at x = +-0.415, diffusion 0.095 um below the cell centre, gate contact 0.22 um out
device sg13_hv_nmos $nmos_w 1 0 0
device sg13_hv_pmos $pmos_w 0 0 $pmos_y
set n_bottom [expr {0.095 - $nmos_w / 2.0}]
set n_top [expr {$n_bottom + $nmos_w}]
set p_bottom [expr {$pmos_y - 0.095 - $pmos_w / 2.0}]
set p_top [expr {$p_bottom + $pmos_w}]

# ---- WIRING ----
# a left, b right
foreach x {-0.415 0.415} {
    rect m1 [expr {$x - 0.13}] [expr {$n_bottom + 0.07}] [expr {$x + 0.13}] [expr {$p_top - 0.07}]
}
# gate pads sized for M1.d
set on_y [expr {$n_bottom - 0.45}]
set onb_y [expr {$p_top + 0.37}]
rect m1 -0.205 [expr {$n_bottom - 0.14}] 0.205 [expr {$on_y - 0.15}]
rect m1 -0.205 [expr {$p_top + 0.14}] 0.205 [expr {$onb_y + 0.15}]

# ---- TIES ----
# ties 0.3 um from the gate pads; well enclosure 0.62 um (NW.c1, NW.e1)
set vss_y [expr {$on_y - 0.75}]
set vdd_y [expr {$onb_y + 0.75}]
tap_strip -0.5 0.5 $vss_y hvpsd hvpsc
tap_strip -0.5 0.5 $vdd_y hvnsd hvnsc
rect nwell -1.42 [expr {$p_bottom - 0.62}] 1.42 [expr {$vdd_y + 0.92}]

# ---- PORTS ----
set mid_y [expr {($n_top + $p_bottom) / 2.0}]
port_label a m1 -0.415 $mid_y
port_label b m1 0.415 $mid_y
port_label on m1 0 $on_y
port_label onb m1 0 $onb_y
port_label vdd m1 0 $vdd_y
port_label vss m1 0 $vss_y

# ---- OUTPUT ----
select top cell
gds write $out_dir/cunsc_tg.gds

# Magic writes ThickGateOx only inside the device cells (layout/gds_post.py adds one over the cell)
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
exec $python layout/gds_post.py $out_dir/cunsc_tg.gds --thick-oxide
quit -noprompt
