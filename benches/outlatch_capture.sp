BEARF output latch capture and hold through bench drivers
.include $ROOT/benches/bench_lib.spice
.option num_threads=1

* supplies from a ramp
vvdd vdd 0 pwl(0 0 2n {vdd})
vvdd_tb vdd_tb 0 pwl(0 0 2n {vdd})

* SET and RESET pulses of 1.5 ns at half VDD, every 10 ns from 5 ns: 0, 1, 0, 0, 1, 1, 0
* The first RESET pulse clears the power-up state, so the first SET pulse flips Q.
* The amplifier's OUT pulse, simulated with the schematic control and amplifier, was 1.88 ns
* wide at ff_hot and 3.67 ns at ss_cold. Every corner gets a pulse 20% shorter than the narrowest.
vset set_src 0 pwl(0 {vdd} 15n {vdd} 15.1n 0 16.5n 0 16.6n {vdd} 45n {vdd} 45.1n 0 46.5n 0 46.6n {vdd} 55n {vdd} 55.1n 0 56.5n 0 56.6n {vdd})
xdrv_set set_src set vdd_tb 0 bearf_tb_driver
vreset reset_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 6.5n 0 6.6n {vdd} 25n {vdd} 25.1n 0 26.5n 0 26.6n {vdd} 35n {vdd} 35.1n 0 36.5n 0 36.6n {vdd} 65n {vdd} 65.1n 0 66.5n 0 66.6n {vdd})
xdrv_reset reset_src reset vdd_tb 0 bearf_tb_driver

* latch under test with the macro's output load
xlatch set reset q vdd 0 bearf_outlatch
cq q 0 10f

.save v(q) v(set) v(reset)
.tran 0.01n 75n 0 0.05n uic

.control
set num_threads=1
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata outlatch.txt v(q) v(set) v(reset)
quit
.endc
.end
