BEARF flip-flop capture and hold through bench drivers
.include $ROOT/benches/bench_lib.spice
.option num_threads=1

* supplies from a ramp
vvdd vdd 0 pwl(0 0 2n {vdd})
vvdd_tb vdd_tb 0 pwl(0 0 2n {vdd})

* clock and data through driver inverters, so both sources are inverted
* CLK rises at 10 ns and every 20 ns after. D is launched at each falling
* edge and captured as 0 1 0 0 1 1 0, then launched once more as 1 at 140 ns
* so that the last low phase holds against a changed input too.
* The clock then stops for 2 us high and 2 us low after capturing that 1, and
* D falls in the middle of the high phase, so that Q must hold through the
* keepers and the closed master pass gate. The edge at 4150 ns captures the 0.
vclk clk_src 0 pwl(0 {vdd} 10n {vdd} 10.2n 0 20n 0 20.2n {vdd} 30n {vdd} 30.2n 0 40n 0 40.2n {vdd} 50n {vdd} 50.2n 0 60n 0 60.2n {vdd} 70n {vdd} 70.2n 0 80n 0 80.2n {vdd} 90n {vdd} 90.2n 0 100n 0 100.2n {vdd} 110n {vdd} 110.2n 0 120n 0 120.2n {vdd} 130n {vdd} 130.2n 0 140n 0 140.2n {vdd} 150n {vdd} 150.2n 0 2150n 0 2150.2n {vdd} 4150n {vdd} 4150.2n 0)
xdrv_clk clk_src clk vdd_tb 0 bearf_tb_driver
vd d_src 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 40n 0 40.2n {vdd} 80n {vdd} 80.2n 0 120n 0 120.2n {vdd} 140n {vdd} 140.2n 0 1150n 0 1150.2n {vdd})
xdrv_d d_src d vdd_tb 0 bearf_tb_driver

* flip-flop with its output loads
xdff d clk q qb vdd 0 bearf_dff
cq q 0 10f
cqb qb 0 10f

.save v(clk) v(d) v(q) v(qb)
.tran 0.05n 4160n 0 0.2n uic

.control
set num_threads=1
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata dff.txt v(clk) v(d) v(q) v(qb)
quit
.endc
.end
