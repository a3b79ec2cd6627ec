BEARF array header moving VDDA between VDD and VRET
.include $ROOT/benches/bench_lib.spice
.option num_threads=1 trtol=3

* supplies from a ramp
vvdd vdd 0 pwl(0 0 2n {vdd})
vvdd_tb vdd_tb 0 pwl(0 0 2n {vdd})

* retention rail behind its source impedance and decoupling
vvret vret_src 0 pwl(0 0 2n {vret})
rvret vret_src vret 10
cvret vret 0 100p

* header enables in the sequencer's order, 20 ns cycles
* The drivers invert, so each source is the complement of its pin. The
* sequencer changes its outputs at falling clock edges (10 ns into a cycle).
* ACT_EN is on from power-up and falls at 150 ns, both headers are off for one
* cycle, RET_EN is on from 170 to 410 ns, both are off for one idle cycle and
* ACT_EN is on again from 430 ns.
vact_en act_src 0 pwl(0 0 150n 0 150.2n {vdd} 430n {vdd} 430.2n 0)
xdrv_act act_src act_en vdd_tb 0 bearf_tb_driver
vret_en ret_src 0 pwl(0 0 2n {vdd} 170n {vdd} 170.2n 0 410n 0 410.2n {vdd})
xdrv_ret ret_src ret_en vdd_tb 0 bearf_tb_driver

* header under test
xhdr act_en ret_en vdd vret vdda 0 bearf_header

* array load on VDDA
* Sixteen drawn columns at 143 fF each. The figure is the charge that the
* extracted bearf_column (wiring, junctions and the latch nodes that follow
* VDDA) gives up when its VDDA moves from 1.8 to 1.2 V at tt, divided by 0.6 V.
cvdda vdda 0 2.28p

* retention leakage of the 256 cells, 0.6 uA at 1.2 V
rleak vdda 0 2Meg

* read current of one access a cycle
* The extracted column draws 3.4 fC from VDDA when a row that reads 1 closes,
* mostly in 0.1 ns as RWL falls and each cell's read node recharges. Sixteen
* such columns give a 55 fC triangle, 4 ns after each rising edge of the four
* cycles before retention and of the three after wake-up.
iread vdda 0 pwl(0 0 64n 0 64.1n 0.55m 64.2n 0 84n 0 84.1n 0.55m 84.2n 0 104n 0 104.1n 0.55m 104.2n 0 124n 0 124.1n 0.55m 124.2n 0 484n 0 484.1n 0.55m 484.2n 0 504n 0 504.1n 0.55m 504.2n 0 524n 0 524.1n 0.55m 524.2n 0)

.save v(act_en) v(ret_en) v(vdd) v(vret) v(vdda)
.tran 0.05n 540n 0 0.2n uic

.control
set num_threads=1
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata header_switch.txt v(act_en) v(ret_en) v(vdd) v(vret) v(vdda)
quit
.endc
.end
