* bearf_outlatch read-data latch

.subckt bearf_outlatch SET RESET Q VDD VSS

* lat = NOR(RESET, lat_b)
xlat_nr lat RESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ fast reset of lat
xlat_nf lat lat_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds lat low
xlat_pr lat_stack RESET VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ set path stack, l=0.18 for leakage
xlat_pf lat lat_b lat_stack VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ set path stack, late input next to lat

* lat_b = NOR(SET, lat)
xlatb_ns lat_b SET VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ fast set of lat_b
xlatb_nf lat_b lat VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds lat_b low
xlatb_ps lat_b_stack SET VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off the set and reset paths, long for leakage
xlatb_pf lat_b lat lat_b_stack VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off the set and reset paths, long for leakage

* output buffer
xbuf1_n lat_buf lat VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ light load on lat
xbuf1_p lat_buf lat VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ light load on lat, l=0.18 for leakage
xbuf2_n Q lat_buf VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 fF output
xbuf2_p Q lat_buf VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 fF output, l=0.18 for leakage

.ends bearf_outlatch
