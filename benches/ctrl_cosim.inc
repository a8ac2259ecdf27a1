* cunsc_ctrl's gate netlist in Icarus (d_cosim), for the long whole-filter runs
* Same ports and wire loads as spice/cunsc_ctrl_gates.sp. ctrl.vvp is compiled into the run folder by
* benches/wfrun.tcl (lowercase: ngspice lowercases the path). One threshold at VDDD/2 on every input, so no
* X reaches the Verilog and no edge counts twice. Each output has its own bridge that holds its reset level
* until the Verilog speaks; 0.3 ns edges (0.1 ns stopped a run at the level shifter's latch).
.subckt cunsc_ctrl CLK EN bias_ok_lv clk_run rst READY VDDD VSS
Ain [CLK EN bias_ok_lv] [clk_d en_d ok_d] ctrl_adc
Alogic [clk_d en_d ok_d] [run_d rst_d ready_d] ctrl_logic
Arun [run_d] [clk_run] ctrl_dac_low
Arst [rst_d] [rst] ctrl_dac_high
Ardy [ready_d] [READY] ctrl_dac_low
XW1 CLK VSS cparasitic c=100f
XW2 EN VSS cparasitic c=100f
XW3 bias_ok_lv VSS cparasitic c=20f
XW4 clk_run VSS cparasitic c=20f
XW5 rst VSS cparasitic c=20f
XW6 READY VSS cparasitic c=20f
.ends cunsc_ctrl
.model ctrl_adc adc_bridge in_low={vddd/2} in_high={vddd/2}
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["ctrl.vvp"]
.model ctrl_dac_low dac_bridge out_low=0 out_high={vddd} out_undef=0 t_rise=0.3n t_fall=0.3n
.model ctrl_dac_high dac_bridge out_low=0 out_high={vddd} out_undef={vddd} t_rise=0.3n t_fall=0.3n
