BEARF access control through write, read, idle and clamped cycles
.include $ROOT/benches/bench_lib.spice
.include $ROOT/cells/bearf_cell.spice
.option num_threads=1

* supplies from a ramp
vvdd vdd 0 pwl(0 0 2n {vdd})
vvdd_tb vdd_tb 0 pwl(0 0 2n {vdd})

* clock and pins through driver inverters, so every source is inverted
* CLK rises at 10 ns and every 20 ns after. EN and WE are launched at the
* falling edge before the rising edge that captures them. Cycles 0 to 10 are
* idle, idle, write, idle, read, write, write, read, read, idle and write, so
* every order of two kinds occurs, and idle cycles hold WE at 0 and at 1.
* CLAMP rises at the falling edges at 220 and 280 ns and falls at 260 ns, so
* cycles 11, 12 and 14 are clamped while the held write (11, 12) or read (14)
* and new requests sit at the flip-flops. Cycle 13 is a read.
vclk clk_src 0 pwl(0 {vdd} 10n {vdd} 10.2n 0 20n 0 20.2n {vdd} 30n {vdd} 30.2n 0 40n 0 40.2n {vdd} 50n {vdd} 50.2n 0 60n 0 60.2n {vdd} 70n {vdd} 70.2n 0 80n 0 80.2n {vdd} 90n {vdd} 90.2n 0 100n 0 100.2n {vdd} 110n {vdd} 110.2n 0 120n 0 120.2n {vdd} 130n {vdd} 130.2n 0 140n 0 140.2n {vdd} 150n {vdd} 150.2n 0 160n 0 160.2n {vdd} 170n {vdd} 170.2n 0 180n 0 180.2n {vdd} 190n {vdd} 190.2n 0 200n 0 200.2n {vdd} 210n {vdd} 210.2n 0 220n 0 220.2n {vdd} 230n {vdd} 230.2n 0 240n 0 240.2n {vdd} 250n {vdd} 250.2n 0 260n 0 260.2n {vdd} 270n {vdd} 270.2n 0 280n 0 280.2n {vdd} 290n {vdd} 290.2n 0 300n 0 300.2n {vdd})
xdrv_clk clk_src clk vdd_tb 0 bearf_tb_driver
ven en_src 0 pwl(0 {vdd} 40n {vdd} 40.2n 0 60n 0 60.2n {vdd} 80n {vdd} 80.2n 0 180n 0 180.2n {vdd} 200n {vdd} 200.2n 0)
xdrv_en en_src en_pin vdd_tb 0 bearf_tb_driver
vwe we_src 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 60n 0 60.2n {vdd} 100n {vdd} 100.2n 0 140n 0 140.2n {vdd} 180n {vdd} 180.2n 0 220n 0 220.2n {vdd} 240n {vdd} 240.2n 0 260n 0 260.2n {vdd} 280n {vdd} 280.2n 0)
xdrv_we we_src we_pin vdd_tb 0 bearf_tb_driver
vclamp clamp_src 0 pwl(0 {vdd} 220n {vdd} 220.2n 0 260n 0 260.2n {vdd} 280n {vdd} 280.2n 0)
xdrv_clamp clamp_src clamp vdd_tb 0 bearf_tb_driver

* control under test
xctrl clk clamp en we clamp_n gclk pre_n wlen rlen sae wep vdd 0 bearf_ctrl

* EN and WE registers on GCLK, and the four address registers as clock loads
xdff_en en_pin gclk en en_b vdd 0 bearf_dff
xdff_we we_pin gclk we we_b vdd 0 bearf_dff
xdff_a0 0 gclk a0 a0_b vdd 0 bearf_dff
xdff_a1 0 gclk a1 a1_b vdd 0 bearf_dff
xdff_a2 0 gclk a2 a2_b vdd 0 bearf_dff
xdff_a3 0 gclk a3 a3_b vdd 0 bearf_dff

* write clock gate on GCLK
* GCLKW carries the clock inverters of the sixteen data flip-flops, drawn as
* their gate areas (bearf_dff's xclkn_n 1.68/0.15 and xclkn_p 1.0/0.18 each).
xwgate gclk en we gclkw vdd 0 bearf_wgate
xgclkw_n 0 gclkw 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=7.8 as=7.8 pd=54.34 ps=54.34
xgclkw_p vdd gclkw vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.18 ad=4.64 as=4.64 pd=32.58 ps=32.58

* drawn decoder, addressing row 0, on WLEN, RLEN and CLAMP_N, its enable wires in its extraction
xdec 0 0 0 0 vdd vdd vdd vdd clamp_n wlen rlen
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdd 0 bearf_decoder


* row 0 of the array on WL0 and RWL0: sixteen cells with their bit lines precharged
* The row's wire is the extracted column's, 1.46 fF on WL0 and 2.07 fF on RWL0
* in each of the sixteen columns.
xcell0 wl0 vdd vdd rwl0 vdd vdd vdd 0 bearf_cell
xcell1 wl0 vdd vdd rwl0 vdd vdd vdd 0 bearf_cell
xcell2 wl0 vdd vdd rwl0 vdd vdd vdd 0 bearf_cell
xcell3 wl0 vdd vdd rwl0 vdd vdd vdd 0 bearf_cell
xcell4 wl0 vdd vdd rwl0 vdd vdd vdd 0 bearf_cell
xcell5 wl0 vdd vdd rwl0 vdd vdd vdd 0 bearf_cell
xcell6 wl0 vdd vdd rwl0 vdd vdd vdd 0 bearf_cell
xcell7 wl0 vdd vdd rwl0 vdd vdd vdd 0 bearf_cell
xcell8 wl0 vdd vdd rwl0 vdd vdd vdd 0 bearf_cell
xcell9 wl0 vdd vdd rwl0 vdd vdd vdd 0 bearf_cell
xcell10 wl0 vdd vdd rwl0 vdd vdd vdd 0 bearf_cell
xcell11 wl0 vdd vdd rwl0 vdd vdd vdd 0 bearf_cell
xcell12 wl0 vdd vdd rwl0 vdd vdd vdd 0 bearf_cell
xcell13 wl0 vdd vdd rwl0 vdd vdd vdd 0 bearf_cell
xcell14 wl0 vdd vdd rwl0 vdd vdd vdd 0 bearf_cell
xcell15 wl0 vdd vdd rwl0 vdd vdd vdd 0 bearf_cell
cwl0 wl0 0 23.3f
crwl0 rwl0 0 33.1f

* sixteen write drivers on WEP and PRE_N, idle data
xwrite0 0 0 wep pre_n bl0 blb0 vdd 0 bearf_write
xwrite1 0 0 wep pre_n bl1 blb1 vdd 0 bearf_write
xwrite2 0 0 wep pre_n bl2 blb2 vdd 0 bearf_write
xwrite3 0 0 wep pre_n bl3 blb3 vdd 0 bearf_write
xwrite4 0 0 wep pre_n bl4 blb4 vdd 0 bearf_write
xwrite5 0 0 wep pre_n bl5 blb5 vdd 0 bearf_write
xwrite6 0 0 wep pre_n bl6 blb6 vdd 0 bearf_write
xwrite7 0 0 wep pre_n bl7 blb7 vdd 0 bearf_write
xwrite8 0 0 wep pre_n bl8 blb8 vdd 0 bearf_write
xwrite9 0 0 wep pre_n bl9 blb9 vdd 0 bearf_write
xwrite10 0 0 wep pre_n bl10 blb10 vdd 0 bearf_write
xwrite11 0 0 wep pre_n bl11 blb11 vdd 0 bearf_write
xwrite12 0 0 wep pre_n bl12 blb12 vdd 0 bearf_write
xwrite13 0 0 wep pre_n bl13 blb13 vdd 0 bearf_write
xwrite14 0 0 wep pre_n bl14 blb14 vdd 0 bearf_write
xwrite15 0 0 wep pre_n bl15 blb15 vdd 0 bearf_write

* the sixteen columns' RBL precharge on PRE_N
* Gate area of bearf_column's xpre (1/0.15 each) with RBL at VDD, and the
* extracted column's 4.82 fF of PRE_N wire each.
xpre_rbl vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
cpre_n pre_n 0 77.1f

* sixteen amplifiers on SAE
* Gate areas of bearf_sense: the isolation pair (xiso_r, xiso_v, 1.68/0.15
* each) with RBL and VREF near VDD, and the local enable inverter (xsi_p
* 1.68/0.15, xsi_n 0.64/0.15) onto its saeb net, 12.4 fF in the extracted
* column. SAE's own wire is the extracted column's 6.84 fF each.
xsae_iso vdd sae vdd vdd sky130_fd_pr__pfet_01v8 w=53.76 l=0.15 ad=15.6 as=15.6 pd=108.1 ps=108.1
xsae_ip saeb sae vdd vdd sky130_fd_pr__pfet_01v8 w=26.88 l=0.15 ad=7.8 as=7.8 pd=54.34 ps=54.34
xsae_in saeb sae 0 0 sky130_fd_pr__nfet_01v8 w=10.24 l=0.15 ad=2.97 as=2.97 pd=20.96 ps=20.96
csaeb saeb 0 198f
csae sae 0 109.4f

.save v(clk) v(clamp) v(gclk) v(en) v(we) v(wlen) v(wep) v(rlen) v(sae) v(pre_n) v(wl0) v(rwl0)
.tran 0.05n 310n 0 0.2n uic

.control
set num_threads=1
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata ctrl.txt v(clk) v(clamp) v(gclk) v(en) v(we) v(wlen) v(wep) v(rlen) v(sae) v(pre_n) v(wl0) v(rwl0)
quit
.endc
.end
