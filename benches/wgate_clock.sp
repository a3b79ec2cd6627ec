BEARF write clock gate driving sixteen data flip-flop clocks
.include $ROOT/benches/bench_lib.spice
.option num_threads=1

* supplies from a ramp
vvdd vdd 0 pwl(0 0 2n {vdd})
vvdd_tb vdd_tb 0 pwl(0 0 2n {vdd})

* clock, EN, WE and data through driver inverters, so every source is inverted
* CLK rises at 20 ns and every 20 ns after. Seventeen cycles follow, each
* launched at the falling edge before its rising edge as the macro's pins are:
* idle idle write idle read idle idle_we write write read write idle_we read
* read idle_we idle_we idle, where idle has EN and WE low and idle_we has WE
* high with EN low. Every ordered pair of the four kinds occurs once. The edge
* at 360 ns only closes the last cycle. The data inputs toggle at every
* falling edge.
vclk clk_src 0 pwl(0 {vdd} 19.9n {vdd} 20.1n 0 29.9n 0 30.1n {vdd} 39.9n {vdd} 40.1n 0 49.9n 0 50.1n {vdd} 59.9n {vdd} 60.1n 0 69.9n 0 70.1n {vdd} 79.9n {vdd} 80.1n 0 89.9n 0 90.1n {vdd} 99.9n {vdd} 100.1n 0 109.9n 0 110.1n {vdd} 119.9n {vdd} 120.1n 0 129.9n 0 130.1n {vdd} 139.9n {vdd} 140.1n 0 149.9n 0 150.1n {vdd} 159.9n {vdd} 160.1n 0 169.9n 0 170.1n {vdd} 179.9n {vdd} 180.1n 0 189.9n 0 190.1n {vdd} 199.9n {vdd} 200.1n 0 209.9n 0 210.1n {vdd} 219.9n {vdd} 220.1n 0 229.9n 0 230.1n {vdd} 239.9n {vdd} 240.1n 0 249.9n 0 250.1n {vdd} 259.9n {vdd} 260.1n 0 269.9n 0 270.1n {vdd} 279.9n {vdd} 280.1n 0 289.9n 0 290.1n {vdd} 299.9n {vdd} 300.1n 0 309.9n 0 310.1n {vdd} 319.9n {vdd} 320.1n 0 329.9n 0 330.1n {vdd} 339.9n {vdd} 340.1n 0 349.9n 0 350.1n {vdd} 359.9n {vdd} 360.1n 0)
xdrv_clk clk_src clk vdd_tb 0 bearf_tb_driver
ven en_src 0 pwl(0 {vdd} 50n {vdd} 50.2n 0 70n 0 70.2n {vdd} 90n {vdd} 90.2n 0 110n 0 110.2n {vdd} 150n {vdd} 150.2n 0 230n 0 230.2n {vdd} 250n {vdd} 250.2n 0 290n 0 290.2n {vdd})
xdrv_en en_src en vdd_tb 0 bearf_tb_driver
vwe we_src 0 pwl(0 {vdd} 50n {vdd} 50.2n 0 70n 0 70.2n {vdd} 130n {vdd} 130.2n 0 190n 0 190.2n {vdd} 210n {vdd} 210.2n 0 250n 0 250.2n {vdd} 290n {vdd} 290.2n 0 330n 0 330.2n {vdd})
xdrv_we we_src we vdd_tb 0 bearf_tb_driver
vd d_src 0 pwl(0 {vdd} 30n {vdd} 30.2n 0 50n 0 50.2n {vdd} 70n {vdd} 70.2n 0 90n 0 90.2n {vdd} 110n {vdd} 110.2n 0 130n 0 130.2n {vdd} 150n {vdd} 150.2n 0 170n 0 170.2n {vdd} 190n {vdd} 190.2n 0 210n 0 210.2n {vdd} 230n {vdd} 230.2n 0 250n 0 250.2n {vdd} 270n {vdd} 270.2n 0 290n 0 290.2n {vdd} 310n {vdd} 310.2n 0 330n 0 330.2n {vdd} 350n {vdd} 350.2n 0)
xdrv_d d_src d vdd_tb 0 bearf_tb_driver
xdrv_db d db vdd_tb 0 bearf_tb_driver

* GCLK from the drawn control with the clamp off, its EN and WE from their registers,
* with the six address and control flip-flops on it
xctrl clk 0 en_q we_q clamp_n gclk pre_n wlen rlen sae wep vdd 0 bearf_ctrl
xdff_a0 d gclk a0_q a0_qb vdd 0 bearf_dff
xdff_a1 db gclk a1_q a1_qb vdd 0 bearf_dff
xdff_a2 d gclk a2_q a2_qb vdd 0 bearf_dff
xdff_a3 db gclk a3_q a3_qb vdd 0 bearf_dff
xdff_en en gclk en_q en_qb vdd 0 bearf_dff
xdff_we we gclk we_q we_qb vdd 0 bearf_dff

* write clock gate under test
xwg gclk en we gclkw vdd 0 bearf_wgate

* sixteen data flip-flops on GCLKW, half of them taking each data polarity
xdff_d0 d gclkw d0_q d0_qb vdd 0 bearf_dff
xdff_d1 db gclkw d1_q d1_qb vdd 0 bearf_dff
xdff_d2 d gclkw d2_q d2_qb vdd 0 bearf_dff
xdff_d3 db gclkw d3_q d3_qb vdd 0 bearf_dff
xdff_d4 d gclkw d4_q d4_qb vdd 0 bearf_dff
xdff_d5 db gclkw d5_q d5_qb vdd 0 bearf_dff
xdff_d6 d gclkw d6_q d6_qb vdd 0 bearf_dff
xdff_d7 db gclkw d7_q d7_qb vdd 0 bearf_dff
xdff_d8 d gclkw d8_q d8_qb vdd 0 bearf_dff
xdff_d9 db gclkw d9_q d9_qb vdd 0 bearf_dff
xdff_d10 d gclkw d10_q d10_qb vdd 0 bearf_dff
xdff_d11 db gclkw d11_q d11_qb vdd 0 bearf_dff
xdff_d12 d gclkw d12_q d12_qb vdd 0 bearf_dff
xdff_d13 db gclkw d13_q d13_qb vdd 0 bearf_dff
xdff_d14 d gclkw d14_q d14_qb vdd 0 bearf_dff
xdff_d15 db gclkw d15_q d15_qb vdd 0 bearf_dff

* wires between the blocks
* GCLKW runs about 104 um on met3 across the sixteen slices of the assembled
* macro, and GCLK about 35 um from the control to its seven loads. Both are
* estimated at the 0.22 fF/um that the drawn column's met2 bit line extracts
* to with its neighbours.
cgclkw_strap gclkw 0 23f
cgclk_wire gclk 0 8f

.save v(clk) v(gclk) v(en) v(we) v(gclkw)
.tran 0.05n 362n 0 0.1n uic

.control
set num_threads=1
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata wgate_clock.txt v(clk) v(gclk) v(en) v(we) v(gclkw)
quit
.endc
.end
