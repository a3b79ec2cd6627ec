* bearf_write bit-line write driver

.subckt bearf_write D DB WEP PRE_N BL BLB VDD VSS

* precharge
xpre_bl BL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 fF restored in 3 ns at ss_cold, on in retention
xpre_blb BLB PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 fF restored in 3 ns at ss_cold, on in retention

* pull-down on BL for D = 0
xbl_en BL WEP bl_stack VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ late input next to BL, 0.4 ns fall at fs_hot
xbl_data bl_stack DB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal to the enable device in the stack

* pull-down on BLB for D = 1
xblb_en BLB WEP blb_stack VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ late input next to BLB, 0.4 ns fall at fs_hot
xblb_data blb_stack D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal to the enable device in the stack

.ends bearf_write
