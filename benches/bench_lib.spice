* bench driver inverter
.subckt bearf_tb_driver IN OUT VDD VSS
xp OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ a 4x inverter, about 100 ps into the macro pin
xn OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ a 4x inverter, about 100 ps into the macro pin
.ends bearf_tb_driver
