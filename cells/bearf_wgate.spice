* bearf_wgate write clock gate for the data flip-flops
.subckt bearf_wgate GCLK EN WE GCLKW VDD VSS

* Every pfet here has l=0.18 or more, because the gate sits powered in retention.

* write request from the pins, which change only while GCLK is low
xrq_p1 wreq_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NAND2 pull-up, minimum
xrq_p2 wreq_b WE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NAND2 pull-up, minimum
xrq_n1 wreq_b EN r1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NAND2 stack, not timing critical
xrq_n2 r1     WE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NAND2 stack, not timing critical

* latch phases, delayed from GCLK
* The latch opens one and two inverter delays after GCLK has fallen, so a request
* that changes at the falling edge cannot reach the AND while GCLK is still high.
xgn_p gclk_n GCLK   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum with a balanced edge
xgn_n gclk_n GCLK   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xgd_p gclk_d gclk_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum with a balanced edge
xgd_n gclk_d gclk_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* latch, transparent while GCLK is low
xlt_n wreq_b gclk_n lat_b VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ pass gate, overrides the keeper
xlt_p wreq_b gclk_d lat_b VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ pass gate, overrides the keeper
xli_p wen lat_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the AND
xli_n wen lat_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives the AND
xlk_p lat_b wen VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper, l=2 so that the pass gate pulls lat_b to a full level
xlk_n lat_b wen VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper, l=2 so that the pass gate pulls lat_b to a full level

* GCLKW = GCLK and the latched request
xa_p1 gw_b GCLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND2 pull-up, as the clock gate of bearf_ctrl
xa_p2 gw_b wen  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND2 pull-up
xa_n1 gw_b GCLK a1  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 stack, 2x, GCLK on top for a fast rise
xa_n2 a1   wen  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 stack, 2x
xad_p GCLKW gw_b VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 16 drawn flip-flop clocks, 60 fF
xad_n GCLKW gw_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 16 drawn flip-flop clocks, 60 fF
.ends bearf_wgate
