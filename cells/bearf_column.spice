* bearf_column sixteen cells on one bit line set
.subckt bearf_column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ BL BLB PRE_N SAE VREF OUT OUTB VDDA VDD VSS

* cells
xcell0  WL0  BL BLB RWL0  rbl VDDA VDD VSS bearf_cell
xcell1  WL1  BL BLB RWL1  rbl VDDA VDD VSS bearf_cell
xcell2  WL2  BL BLB RWL2  rbl VDDA VDD VSS bearf_cell
xcell3  WL3  BL BLB RWL3  rbl VDDA VDD VSS bearf_cell
xcell4  WL4  BL BLB RWL4  rbl VDDA VDD VSS bearf_cell
xcell5  WL5  BL BLB RWL5  rbl VDDA VDD VSS bearf_cell
xcell6  WL6  BL BLB RWL6  rbl VDDA VDD VSS bearf_cell
xcell7  WL7  BL BLB RWL7  rbl VDDA VDD VSS bearf_cell
xcell8  WL8  BL BLB RWL8  rbl VDDA VDD VSS bearf_cell
xcell9  WL9  BL BLB RWL9  rbl VDDA VDD VSS bearf_cell
xcell10 WL10 BL BLB RWL10 rbl VDDA VDD VSS bearf_cell
xcell11 WL11 BL BLB RWL11 rbl VDDA VDD VSS bearf_cell
xcell12 WL12 BL BLB RWL12 rbl VDDA VDD VSS bearf_cell
xcell13 WL13 BL BLB RWL13 rbl VDDA VDD VSS bearf_cell
xcell14 WL14 BL BLB RWL14 rbl VDDA VDD VSS bearf_cell
xcell15 WL15 BL BLB RWL15 rbl VDDA VDD VSS bearf_cell

* read bit line precharge
xpre rbl PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores 30 fF of RBL within 1 ns at ss_cold

* sense amplifier
xsa rbl VREF SAE OUT OUTB VDD VSS bearf_sense

.ends bearf_column
