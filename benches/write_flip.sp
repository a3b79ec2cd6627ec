BEARF write driver flipping the far cell of a 16-row bit-line pair
.include $ROOT/benches/bench_lib.spice
.include $ROOT/cells/bearf_cell.spice
.option num_threads=1 trtol=3

* supplies from a ramp
vvdd vdd 0 pwl(0 0 2n {vdd})
vvdd_tb vdd_tb 0 pwl(0 0 2n {vdd})
vvdda vdda_src 0 pwl(0 0 2n {vdd})
rvdda vdda_src vdda 20

* write cycles of 20 ns writing 1, 0, 1 and 0
* The drivers invert, so each source is the complement of its pin. D and DB
* settle 0.3 ns into each cycle, PRE_N is high from 0.5 to 3.5 ns and WEP and
* WL0 from 1 to 3 ns, as the macro's control times a write.
vd d_src 0 pwl(0 {vdd} 10.3n {vdd} 10.5n 0 30.3n 0 30.5n {vdd} 50.3n {vdd} 50.5n 0 70.3n 0 70.5n {vdd})
xdrv_d d_src d vdd_tb 0 bearf_tb_driver
vdb db_src 0 pwl(0 0 10.3n 0 10.5n {vdd} 30.3n {vdd} 30.5n 0 50.3n 0 50.5n {vdd} 70.3n {vdd} 70.5n 0)
xdrv_db db_src db vdd_tb 0 bearf_tb_driver
vpre_n pre_n_src 0 pwl(0 {vdd} 10.5n {vdd} 10.7n 0 13.5n 0 13.7n {vdd} 30.5n {vdd} 30.7n 0 33.5n 0 33.7n {vdd} 50.5n {vdd} 50.7n 0 53.5n 0 53.7n {vdd} 70.5n {vdd} 70.7n 0 73.5n 0 73.7n {vdd})
xdrv_pre_n pre_n_src pre_n vdd_tb 0 bearf_tb_driver
vwep wep_src 0 pwl(0 {vdd} 11n {vdd} 11.2n 0 13n 0 13.2n {vdd} 31n {vdd} 31.2n 0 33n 0 33.2n {vdd} 51n {vdd} 51.2n 0 53n 0 53.2n {vdd} 71n {vdd} 71.2n 0 73n 0 73.2n {vdd})
xdrv_wep wep_src wep vdd_tb 0 bearf_tb_driver
vwl wl_src 0 pwl(0 {vdd} 11n {vdd} 11.2n 0 13n 0 13.2n {vdd} 31n {vdd} 31.2n 0 33n 0 33.2n {vdd} 51n {vdd} 51.2n 0 53n 0 53.2n {vdd} 71n {vdd} 71.2n 0 73n 0 73.2n {vdd})
xdrv_wl wl_src wl0 vdd_tb 0 bearf_tb_driver

* write driver under test
xwrite d db wep pre_n bl blb vdd 0 bearf_write

* bit-line pair of 16 rows with every other word line low
* Row 0 lies at the end away from the driver. The pair is lumped, because about
* 30 ohm of met2 along 57 um (0.125 ohm a square) adds under 1 ps to its 20 fF.
xcell0 wl0 bl blb 0 vdd vdda vdd 0 bearf_cell
xcell1 0 bl blb 0 vdd vdda vdd 0 bearf_cell
xcell2 0 bl blb 0 vdd vdda vdd 0 bearf_cell
xcell3 0 bl blb 0 vdd vdda vdd 0 bearf_cell
xcell4 0 bl blb 0 vdd vdda vdd 0 bearf_cell
xcell5 0 bl blb 0 vdd vdda vdd 0 bearf_cell
xcell6 0 bl blb 0 vdd vdda vdd 0 bearf_cell
xcell7 0 bl blb 0 vdd vdda vdd 0 bearf_cell
xcell8 0 bl blb 0 vdd vdda vdd 0 bearf_cell
xcell9 0 bl blb 0 vdd vdda vdd 0 bearf_cell
xcell10 0 bl blb 0 vdd vdda vdd 0 bearf_cell
xcell11 0 bl blb 0 vdd vdda vdd 0 bearf_cell
xcell12 0 bl blb 0 vdd vdda vdd 0 bearf_cell
xcell13 0 bl blb 0 vdd vdda vdd 0 bearf_cell
xcell14 0 bl blb 0 vdd vdda vdd 0 bearf_cell
xcell15 0 bl blb 0 vdd vdda vdd 0 bearf_cell

* bit-line wiring of the drawn column
* Magic's extraction of the drawn 16-row column puts 12.3 fF of wiring on BL
* (5.1 fF of it to the VDD strap beside it) and 9.3 fF on BLB. The cells'
* junctions are in the cell instances above.
cbl bl 0 12.3f
cblb blb 0 9.3f

.save v(bl) v(blb) v(d) v(db) v(wep) v(pre_n) v(wl0) v(xcell0.q) v(xcell0.qb)
.tran 0.05n 92n 0 0.2n uic

.control
set num_threads=1
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata write_flip.txt v(bl) v(blb) v(d) v(db) v(wep) v(pre_n) v(wl0) v(xcell0.q) v(xcell0.qb)
quit
.endc
.end
