* bearf_header array power switch

.subckt bearf_header ACT_EN RET_EN VDD VRET VDDA VSS

* gate drivers
xact_n act_gate ACT_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow gate fall limits wake inrush to about 1 mA at ss_cold
xact_p act_gate ACT_EN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns the VDD header off well inside a cycle, l=0.18 for active leakage
xret_n ret_gate RET_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small gate load
xret_p ret_gate RET_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off in retention, long for leakage

* VRET header
xret_hdr VDDA ret_gate VRET VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1 uA at under 20 mV with n-well bias, l=0.18 for active leakage into VRET

* VDD header, 40 fingers of 7 um
xvdd_hdr0 VDDA act_gate VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 20 ohm in total at ss_cold, l=0.2 for retention leakage
xvdd_hdr1 VDDA act_gate VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 20 ohm in total at ss_cold, l=0.2 for retention leakage
xvdd_hdr2 VDDA act_gate VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 20 ohm in total at ss_cold, l=0.2 for retention leakage
xvdd_hdr3 VDDA act_gate VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 20 ohm in total at ss_cold, l=0.2 for retention leakage
xvdd_hdr4 VDDA act_gate VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 20 ohm in total at ss_cold, l=0.2 for retention leakage
xvdd_hdr5 VDDA act_gate VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 20 ohm in total at ss_cold, l=0.2 for retention leakage
xvdd_hdr6 VDDA act_gate VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 20 ohm in total at ss_cold, l=0.2 for retention leakage
xvdd_hdr7 VDDA act_gate VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 20 ohm in total at ss_cold, l=0.2 for retention leakage
xvdd_hdr8 VDDA act_gate VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 20 ohm in total at ss_cold, l=0.2 for retention leakage
xvdd_hdr9 VDDA act_gate VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 20 ohm in total at ss_cold, l=0.2 for retention leakage
xvdd_hdr10 VDDA act_gate VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 20 ohm in total at ss_cold, l=0.2 for retention leakage
xvdd_hdr11 VDDA act_gate VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 20 ohm in total at ss_cold, l=0.2 for retention leakage
xvdd_hdr12 VDDA act_gate VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 20 ohm in total at ss_cold, l=0.2 for retention leakage
xvdd_hdr13 VDDA act_gate VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 20 ohm in total at ss_cold, l=0.2 for retention leakage
xvdd_hdr14 VDDA act_gate VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 20 ohm in total at ss_cold, l=0.2 for retention leakage
xvdd_hdr15 VDDA act_gate VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 20 ohm in total at ss_cold, l=0.2 for retention leakage
xvdd_hdr16 VDDA act_gate VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 20 ohm in total at ss_cold, l=0.2 for retention leakage
xvdd_hdr17 VDDA act_gate VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 20 ohm in total at ss_cold, l=0.2 for retention leakage
xvdd_hdr18 VDDA act_gate VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 20 ohm in total at ss_cold, l=0.2 for retention leakage
xvdd_hdr19 VDDA act_gate VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 20 ohm in total at ss_cold, l=0.2 for retention leakage
xvdd_hdr20 VDDA act_gate VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 20 ohm in total at ss_cold, l=0.2 for retention leakage
xvdd_hdr21 VDDA act_gate VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 20 ohm in total at ss_cold, l=0.2 for retention leakage
xvdd_hdr22 VDDA act_gate VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 20 ohm in total at ss_cold, l=0.2 for retention leakage
xvdd_hdr23 VDDA act_gate VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 20 ohm in total at ss_cold, l=0.2 for retention leakage
xvdd_hdr24 VDDA act_gate VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 20 ohm in total at ss_cold, l=0.2 for retention leakage
xvdd_hdr25 VDDA act_gate VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 20 ohm in total at ss_cold, l=0.2 for retention leakage
xvdd_hdr26 VDDA act_gate VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 20 ohm in total at ss_cold, l=0.2 for retention leakage
xvdd_hdr27 VDDA act_gate VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 20 ohm in total at ss_cold, l=0.2 for retention leakage
xvdd_hdr28 VDDA act_gate VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 20 ohm in total at ss_cold, l=0.2 for retention leakage
xvdd_hdr29 VDDA act_gate VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 20 ohm in total at ss_cold, l=0.2 for retention leakage
xvdd_hdr30 VDDA act_gate VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 20 ohm in total at ss_cold, l=0.2 for retention leakage
xvdd_hdr31 VDDA act_gate VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 20 ohm in total at ss_cold, l=0.2 for retention leakage
xvdd_hdr32 VDDA act_gate VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 20 ohm in total at ss_cold, l=0.2 for retention leakage
xvdd_hdr33 VDDA act_gate VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 20 ohm in total at ss_cold, l=0.2 for retention leakage
xvdd_hdr34 VDDA act_gate VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 20 ohm in total at ss_cold, l=0.2 for retention leakage
xvdd_hdr35 VDDA act_gate VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 20 ohm in total at ss_cold, l=0.2 for retention leakage
xvdd_hdr36 VDDA act_gate VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 20 ohm in total at ss_cold, l=0.2 for retention leakage
xvdd_hdr37 VDDA act_gate VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 20 ohm in total at ss_cold, l=0.2 for retention leakage
xvdd_hdr38 VDDA act_gate VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 20 ohm in total at ss_cold, l=0.2 for retention leakage
xvdd_hdr39 VDDA act_gate VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 20 ohm in total at ss_cold, l=0.2 for retention leakage

.ends bearf_header
