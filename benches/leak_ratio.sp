BEARF RBL read current over leakage

.option num_threads=1
.include bench_lib.spice

* The leakage is taken with every RWL low, the selected row's too, so it holds 16 cells
* where the ratio asks for 15. That errs low, and it is what RBL carries between reads.
* ngspice's default gmin of 1 pS on every junction would put 16 x vdd x 1 pS (32 pA at
* ff_hot) on RBL, so it is lowered to 1 fS. What remains is the reverse current of MA's
* drain junction (about 75 fA a cell at ff_hot), and MA's channel adds far less.
.option gmin=1e-15

* columns: row 0 stores 1, the other rows 0 (column a) or 1 (column b)
xa0 wl0 bl_a blb_a rwl0 rbl_a vdda vdd 0 bearf_cell
xa1 wl1 bl_a blb_a rwl1 rbl_a vdda vdd 0 bearf_cell
xa2 wl2 bl_a blb_a rwl2 rbl_a vdda vdd 0 bearf_cell
xa3 wl3 bl_a blb_a rwl3 rbl_a vdda vdd 0 bearf_cell
xa4 wl4 bl_a blb_a rwl4 rbl_a vdda vdd 0 bearf_cell
xa5 wl5 bl_a blb_a rwl5 rbl_a vdda vdd 0 bearf_cell
xa6 wl6 bl_a blb_a rwl6 rbl_a vdda vdd 0 bearf_cell
xa7 wl7 bl_a blb_a rwl7 rbl_a vdda vdd 0 bearf_cell
xa8 wl8 bl_a blb_a rwl8 rbl_a vdda vdd 0 bearf_cell
xa9 wl9 bl_a blb_a rwl9 rbl_a vdda vdd 0 bearf_cell
xa10 wl10 bl_a blb_a rwl10 rbl_a vdda vdd 0 bearf_cell
xa11 wl11 bl_a blb_a rwl11 rbl_a vdda vdd 0 bearf_cell
xa12 wl12 bl_a blb_a rwl12 rbl_a vdda vdd 0 bearf_cell
xa13 wl13 bl_a blb_a rwl13 rbl_a vdda vdd 0 bearf_cell
xa14 wl14 bl_a blb_a rwl14 rbl_a vdda vdd 0 bearf_cell
xa15 wl15 bl_a blb_a rwl15 rbl_a vdda vdd 0 bearf_cell
xb0 wl0 bl_b blb_b rwl0 rbl_b vdda vdd 0 bearf_cell
xb1 wl1 bl_b blb_b rwl1 rbl_b vdda vdd 0 bearf_cell
xb2 wl2 bl_b blb_b rwl2 rbl_b vdda vdd 0 bearf_cell
xb3 wl3 bl_b blb_b rwl3 rbl_b vdda vdd 0 bearf_cell
xb4 wl4 bl_b blb_b rwl4 rbl_b vdda vdd 0 bearf_cell
xb5 wl5 bl_b blb_b rwl5 rbl_b vdda vdd 0 bearf_cell
xb6 wl6 bl_b blb_b rwl6 rbl_b vdda vdd 0 bearf_cell
xb7 wl7 bl_b blb_b rwl7 rbl_b vdda vdd 0 bearf_cell
xb8 wl8 bl_b blb_b rwl8 rbl_b vdda vdd 0 bearf_cell
xb9 wl9 bl_b blb_b rwl9 rbl_b vdda vdd 0 bearf_cell
xb10 wl10 bl_b blb_b rwl10 rbl_b vdda vdd 0 bearf_cell
xb11 wl11 bl_b blb_b rwl11 rbl_b vdda vdd 0 bearf_cell
xb12 wl12 bl_b blb_b rwl12 rbl_b vdda vdd 0 bearf_cell
xb13 wl13 bl_b blb_b rwl13 rbl_b vdda vdd 0 bearf_cell
xb14 wl14 bl_b blb_b rwl14 rbl_b vdda vdd 0 bearf_cell
xb15 wl15 bl_b blb_b rwl15 rbl_b vdda vdd 0 bearf_cell

* supplies, active mode
vvdd vdd 0 pwl(0 0 2n {vdd})
vvdda vdda 0 pwl(0 0 2n {vdd})

* bit-line drivers: precharge level, row 0's data (3-7 ns), background (7-11 ns)
xbl_a in_bl_a bl_a vdd 0 bearf_tb_driver
vin_bl_a in_bl_a 0 pwl(0 0 3n 0 3.2n 0 7n 0 7.2n {vdd} 11n {vdd} 11.2n 0)
xblb_a in_blb_a blb_a vdd 0 bearf_tb_driver
vin_blb_a in_blb_a 0 pwl(0 0 3n 0 3.2n {vdd} 7n {vdd} 7.2n 0 11n 0 11.2n 0)
xbl_b in_bl_b bl_b vdd 0 bearf_tb_driver
vin_bl_b in_bl_b 0 pwl(0 0 3n 0 3.2n 0 7n 0 7.2n 0 11n 0 11.2n 0)
xblb_b in_blb_b blb_b vdd 0 bearf_tb_driver
vin_blb_b in_blb_b 0 pwl(0 0 3n 0 3.2n {vdd} 7n {vdd} 7.2n {vdd} 11n {vdd} 11.2n 0)

* write word lines: row 0 at 4-6 ns, rows 1-15 at 8-10 ns
xwl0 in_wl0 wl0 vdd 0 bearf_tb_driver
vin_wl0 in_wl0 0 pwl(0 0 2n {vdd} 4n {vdd} 4.2n 0 6n 0 6.2n {vdd})
xwl1 in_wl_rest wl1 vdd 0 bearf_tb_driver
xwl2 in_wl_rest wl2 vdd 0 bearf_tb_driver
xwl3 in_wl_rest wl3 vdd 0 bearf_tb_driver
xwl4 in_wl_rest wl4 vdd 0 bearf_tb_driver
xwl5 in_wl_rest wl5 vdd 0 bearf_tb_driver
xwl6 in_wl_rest wl6 vdd 0 bearf_tb_driver
xwl7 in_wl_rest wl7 vdd 0 bearf_tb_driver
xwl8 in_wl_rest wl8 vdd 0 bearf_tb_driver
xwl9 in_wl_rest wl9 vdd 0 bearf_tb_driver
xwl10 in_wl_rest wl10 vdd 0 bearf_tb_driver
xwl11 in_wl_rest wl11 vdd 0 bearf_tb_driver
xwl12 in_wl_rest wl12 vdd 0 bearf_tb_driver
xwl13 in_wl_rest wl13 vdd 0 bearf_tb_driver
xwl14 in_wl_rest wl14 vdd 0 bearf_tb_driver
xwl15 in_wl_rest wl15 vdd 0 bearf_tb_driver
vin_wl_rest in_wl_rest 0 pwl(0 0 2n {vdd} 8n {vdd} 8.2n 0 10n 0 10.2n {vdd})

* read word lines: row 0 from 50.5 ns, the rest low
xrwl0 in_rwl0 rwl0 vdd 0 bearf_tb_driver
vin_rwl0 in_rwl0 0 pwl(0 0 2n {vdd} 50.5n {vdd} 50.7n 0)
xrwl1 vdd rwl1 vdd 0 bearf_tb_driver
xrwl2 vdd rwl2 vdd 0 bearf_tb_driver
xrwl3 vdd rwl3 vdd 0 bearf_tb_driver
xrwl4 vdd rwl4 vdd 0 bearf_tb_driver
xrwl5 vdd rwl5 vdd 0 bearf_tb_driver
xrwl6 vdd rwl6 vdd 0 bearf_tb_driver
xrwl7 vdd rwl7 vdd 0 bearf_tb_driver
xrwl8 vdd rwl8 vdd 0 bearf_tb_driver
xrwl9 vdd rwl9 vdd 0 bearf_tb_driver
xrwl10 vdd rwl10 vdd 0 bearf_tb_driver
xrwl11 vdd rwl11 vdd 0 bearf_tb_driver
xrwl12 vdd rwl12 vdd 0 bearf_tb_driver
xrwl13 vdd rwl13 vdd 0 bearf_tb_driver
xrwl14 vdd rwl14 vdd 0 bearf_tb_driver
xrwl15 vdd rwl15 vdd 0 bearf_tb_driver

* RBL held at the precharge level and at VREF, leakage phase then read phase
vrbl_a rbl_a 0 pwl(0 0 2n {vdd} 30n {vdd} 30.2n {vdd-0.25} 50n {vdd-0.25} 50.2n {vdd} 60n {vdd} 60.2n {vdd-0.25} 70n {vdd-0.25})
vrbl_b rbl_b 0 pwl(0 0 2n {vdd} 30n {vdd} 30.2n {vdd-0.25} 50n {vdd-0.25} 50.2n {vdd} 60n {vdd} 60.2n {vdd-0.25} 70n {vdd-0.25})

.tran 10p 70n uic

* Average each RBL current over a flat stretch
* A source's current is into its + node, so the sign is turned to read into the cells.
.meas tran leak_bg0_vdd avg par('-i(vrbl_a)') from=20n to=30n
.meas tran leak_bg0_vref avg par('-i(vrbl_a)') from=40n to=50n
.meas tran read_bg0_vdd avg par('-i(vrbl_a)') from=55n to=60n
.meas tran read_bg0_vref avg par('-i(vrbl_a)') from=65n to=70n
.meas tran leak_bg1_vdd avg par('-i(vrbl_b)') from=20n to=30n
.meas tran leak_bg1_vref avg par('-i(vrbl_b)') from=40n to=50n
.meas tran read_bg1_vdd avg par('-i(vrbl_b)') from=55n to=60n
.meas tran read_bg1_vref avg par('-i(vrbl_b)') from=65n to=70n

* Read back every bit
* data_margin is the least distance of a q from vdd/2 on its right side. A wrong bit
* makes it negative and the ratio 0.
.meas tran q_a0 find v(xa0.q) at=69n
.meas tran q_a1 find v(xa1.q) at=69n
.meas tran q_a2 find v(xa2.q) at=69n
.meas tran q_a3 find v(xa3.q) at=69n
.meas tran q_a4 find v(xa4.q) at=69n
.meas tran q_a5 find v(xa5.q) at=69n
.meas tran q_a6 find v(xa6.q) at=69n
.meas tran q_a7 find v(xa7.q) at=69n
.meas tran q_a8 find v(xa8.q) at=69n
.meas tran q_a9 find v(xa9.q) at=69n
.meas tran q_a10 find v(xa10.q) at=69n
.meas tran q_a11 find v(xa11.q) at=69n
.meas tran q_a12 find v(xa12.q) at=69n
.meas tran q_a13 find v(xa13.q) at=69n
.meas tran q_a14 find v(xa14.q) at=69n
.meas tran q_a15 find v(xa15.q) at=69n
.meas tran q_b0 find v(xb0.q) at=69n
.meas tran q_b1 find v(xb1.q) at=69n
.meas tran q_b2 find v(xb2.q) at=69n
.meas tran q_b3 find v(xb3.q) at=69n
.meas tran q_b4 find v(xb4.q) at=69n
.meas tran q_b5 find v(xb5.q) at=69n
.meas tran q_b6 find v(xb6.q) at=69n
.meas tran q_b7 find v(xb7.q) at=69n
.meas tran q_b8 find v(xb8.q) at=69n
.meas tran q_b9 find v(xb9.q) at=69n
.meas tran q_b10 find v(xb10.q) at=69n
.meas tran q_b11 find v(xb11.q) at=69n
.meas tran q_b12 find v(xb12.q) at=69n
.meas tran q_b13 find v(xb13.q) at=69n
.meas tran q_b14 find v(xb14.q) at=69n
.meas tran q_b15 find v(xb15.q) at=69n
.meas tran data_margin param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(q_a0-vdd/2,vdd/2-q_a1),vdd/2-q_a2),vdd/2-q_a3),vdd/2-q_a4),vdd/2-q_a5),vdd/2-q_a6),vdd/2-q_a7),vdd/2-q_a8),vdd/2-q_a9),vdd/2-q_a10),vdd/2-q_a11),vdd/2-q_a12),vdd/2-q_a13),vdd/2-q_a14),vdd/2-q_a15),q_b0-vdd/2),q_b1-vdd/2),q_b2-vdd/2),q_b3-vdd/2),q_b4-vdd/2),q_b5-vdd/2),q_b6-vdd/2),q_b7-vdd/2),q_b8-vdd/2),q_b9-vdd/2),q_b10-vdd/2),q_b11-vdd/2),q_b12-vdd/2),q_b13-vdd/2),q_b14-vdd/2),q_b15-vdd/2)'

* Take the worse background at each RBL level, then the smaller level
.meas tran ratio_bg0_vdd param='abs(read_bg0_vdd)/abs(leak_bg0_vdd)'
.meas tran ratio_bg0_vref param='abs(read_bg0_vref)/abs(leak_bg0_vref)'
.meas tran ratio_bg1_vdd param='abs(read_bg1_vdd)/abs(leak_bg1_vdd)'
.meas tran ratio_bg1_vref param='abs(read_bg1_vref)/abs(leak_bg1_vref)'
.meas tran ratio_vdd param='min(ratio_bg0_vdd, ratio_bg1_vdd)'
.meas tran ratio_vref param='min(ratio_bg0_vref, ratio_bg1_vref)'
.meas tran ratio param='data_margin > 0 ? min(ratio_vdd, ratio_vref) : 0'

.end
