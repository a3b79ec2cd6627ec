* BEARF bit cell

.subckt bearf_cell WL BL BLB RWL RBL VDDA VDD VSS

* latch
xpul q qb VDDA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak so the pass nfet wins a write at fs 1.62 V, long for less mismatch and leakage
xpur qb q VDDA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xpul
xpdl q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.60 l=0.30 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 0.18 um2 brings sigma Vt from 55 to 17 mV, which sets hold SNM
xpdr qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.60 l=0.30 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as xpdl

* write port
xpgl BL WL q VSS sky130_fd_pr__nfet_01v8 w=0.60 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ pulls q under the trip point against xpul at fs 1.62 V, 0 and 70 C
xpgr BLB WL qb VSS sky130_fd_pr__nfet_01v8 w=0.60 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as xpgl

* read port
xma RBL RWL x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the stack gives twice the 20 uA needed at fs_hot
xmp x RWL VDDA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds x at VDDA while RWL is low
xmd x q y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, as xma
xmf y RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, as xma

.ends bearf_cell
