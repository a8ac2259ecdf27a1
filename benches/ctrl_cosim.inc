* gate netlist in Icarus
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
* One threshold at VDDD/2, so that no X reaches the Verilog and no edge counts twice.
.model ctrl_adc adc_bridge in_low={vddd/2} in_high={vddd/2}
* ctrl.vvp in lowercase, as ngspice lowercases the path
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["ctrl.vvp"]
* Each output holds its reset level until the Verilog drives it. The edges are 0.3 ns, because 0.1 ns stops
* runs at the level shifter's latch.
.model ctrl_dac_low dac_bridge out_low=0 out_high={vddd} out_undef=0 t_rise=0.3n t_fall=0.3n
.model ctrl_dac_high dac_bridge out_low=0 out_high={vddd} out_undef={vddd} t_rise=0.3n t_fall=0.3n
