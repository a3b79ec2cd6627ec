* bearf_dff rising-edge flip-flop

.subckt bearf_dff D CLK Q QB VDD VSS

* local clock
xclkn_n clkn CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ strong pull-down, switches early on a slow rising CLK
xclkn_p clkn CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak side of the skewed clock inverter, l=0.18 for leakage
xclkp_n clkp clkn VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ clkp falls after CLK falls, not timing critical
xclkp_p clkp clkn VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ opens the slave nfet soon after the edge, l=0.18 for leakage

* input inverter
xdin_n dn D VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ sets setup time only
xdin_p dn D VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ sets setup time only, l=0.18 for leakage

* master pass gate, open while CLK is low
xmtg_n dn clkn m1 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ sets setup time only
xmtg_p dn clkp m1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets setup time only, l=0.18 for leakage

* master inverter
xm_n m2 m1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the slave node through its pass gate
xm_p m2 m1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the slave node through its pass gate, l=0.18 for leakage

* master keeper, closed while CLK is high
xmfb_n mf m2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
xmfb_p mf m2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, l=0.25 for leakage
xmkg_n mf clkp m1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper gate
xmkg_p mf clkn m1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper gate, l=0.25 for leakage

* slave pass gate, open while CLK is high
xstg_n m2 clkp s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clock-to-Q path
xstg_p m2 clkn s1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clock-to-Q path, passes the rising level, l=0.18 for leakage

* slave inverter
xs_n s2 s1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the Q buffer and keeper
xs_p s2 s1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the Q buffer and keeper, l=0.18 for leakage

* slave keeper, closed while CLK is low
xsfb_n sf s2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
xsfb_p sf s2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, l=0.25 for leakage
xskg_n sf clkn s1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper gate
xskg_p sf clkp s1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper gate, l=0.25 for leakage

* output buffers
xq_n Q s2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 10 fF load, second stage after the slave node
xq_p Q s2 VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.18 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 10 fF load, second stage after the slave node, l=0.18 for leakage
xqb_n QB s1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 10 fF load, kept small to unload the slave node
xqb_p QB s1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 10 fF load, kept small to unload the slave node, l=0.18 for leakage

.ends bearf_dff
