* bearf_seq through d_cosim and Icarus

* Merge breakpoints closer than 0.1 ps
* With XSPICE devices ngspice steps onto a breakpoint that lies a few ulps
* ahead and stops with "Timestep too small" (seen at clock edges and at the
* output bridge's ramps). The final time is never merged, so a deck that
* includes this file must end its transient off its maximum-step grid.
.option minbreak=1e-13

.subckt bearf_seq_cosim CLK RST_N SLEEP ACT_EN RET_EN CLAMP READY VDD VSS

* Sample the inputs at half of vdd
* One threshold on every input, because Icarus takes a pass through x as two
* edges and an x on sleep or rst_n would reach the state register.
ain [%vd(CLK VSS) %vd(RST_N VSS) %vd(SLEEP VSS)] [clk_d rst_n_d sleep_d] seq_in
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

* Run the RTL in Icarus
* The bridges add 50 ps on each side, so each output crosses half of vdd
* 0.3 ns after the falling edge of CLK.
aseq [clk_d rst_n_d sleep_d] [act_en_d ret_en_d clamp_d ready_d] seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bearf_seq.vvp"] delay=200p

* Drive the outputs with 100 ps edges
* An unknown output shows as half of vdd.
aout [act_en_d ret_en_d clamp_d ready_d] [%vd(ACT_EN VSS) %vd(RET_EN VSS) %vd(CLAMP VSS) %vd(READY VSS)] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.ends
