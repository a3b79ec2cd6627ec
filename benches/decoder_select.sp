BEARF word-line decoder selecting every row and holding every line low under the clamp
.include $ROOT/benches/bench_lib.spice
.option num_threads=1 bypass=1

* supplies from a ramp
vvdd vdd 0 pwl(0 0 2n {vdd})
vvdd_tb vdd_tb 0 pwl(0 0 2n {vdd})

* cycles of 5 ns from 5 ns, cycle n addressing row n mod 16
* The drivers invert, so each source is the complement of its pin. Bit b of the
* address first rises at the start of cycle 2^b and toggles every 2^b cycles.
va0 a0_src 0 pulse({vdd} 0 10n 50p 50p 4.95n 10n)
va1 a1_src 0 pulse({vdd} 0 15n 50p 50p 9.95n 20n)
va2 a2_src 0 pulse({vdd} 0 25n 50p 50p 19.95n 40n)
va3 a3_src 0 pulse({vdd} 0 45n 50p 50p 39.95n 80n)
va0b a0b_src 0 pulse(0 {vdd} 10n 50p 50p 4.95n 10n)
va1b a1b_src 0 pulse(0 {vdd} 15n 50p 50p 9.95n 20n)
va2b a2b_src 0 pulse(0 {vdd} 25n 50p 50p 19.95n 40n)
va3b a3b_src 0 pulse(0 {vdd} 45n 50p 50p 39.95n 80n)
xdrv_a0 a0_src a0 vdd_tb 0 bearf_tb_driver
xdrv_a1 a1_src a1 vdd_tb 0 bearf_tb_driver
xdrv_a2 a2_src a2 vdd_tb 0 bearf_tb_driver
xdrv_a3 a3_src a3 vdd_tb 0 bearf_tb_driver
xdrv_a0b a0b_src a0b vdd_tb 0 bearf_tb_driver
xdrv_a1b a1b_src a1b vdd_tb 0 bearf_tb_driver
xdrv_a2b a2b_src a2b vdd_tb 0 bearf_tb_driver
xdrv_a3b a3b_src a3b vdd_tb 0 bearf_tb_driver

* word-line enables, 0.4 to 2.4 ns into a cycle as the control follows the address registers
* WLEN pulses in cycles 0 to 15, RLEN in cycles 16 to 31, and both in cycles 32 to 39.
vtrain train 0 pulse(0 1 5.4n 50p 50p 1.95n 5n)
vwrite_window write_window 0 pwl(0 1 85n 1 85.1n 0 164.9n 0 165n 1)
vread_window read_window 0 pwl(0 0 85n 0 85.1n 1)
bwlen wlen_src 0 v={vdd}*(1-v(train)*v(write_window))
brlen rlen_src 0 v={vdd}*(1-v(train)*v(read_window))
xdrv_wlen wlen_src wlen vdd_tb 0 bearf_tb_driver
xdrv_rlen rlen_src rlen vdd_tb 0 bearf_tb_driver

* clamp from 163.5 ns, between the last read and the first clamped cycle
vclamp clamp_src 0 pwl(0 0 163.5n 0 163.55n {vdd})
xdrv_clamp clamp_src clamp_n vdd_tb 0 bearf_tb_driver

* decoder under test
xdec a0 a1 a2 a3 a0b a1b a2b a3b clamp_n wlen rlen
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdd 0 bearf_decoder

* word-line loads of a row of the array
* Charge into WL0 and RWL0 of the extracted drawn column at tt, stepped from 0 to
* 1.8 V and back, gives 2.47 fF and 3.64 fF a cell. The tile's 4.73 um of wiring
* holds 1.46 fF and 2.07 fF of that, so the 1.77 um that bridges each 6.50 um pitch
* adds 0.55 fF and 0.77 fF at the same rate: 16 x 3.02 fF on WL, 16 x 4.41 fF on RWL.
cwl0 wl0 0 48f
cwl1 wl1 0 48f
cwl2 wl2 0 48f
cwl3 wl3 0 48f
cwl4 wl4 0 48f
cwl5 wl5 0 48f
cwl6 wl6 0 48f
cwl7 wl7 0 48f
cwl8 wl8 0 48f
cwl9 wl9 0 48f
cwl10 wl10 0 48f
cwl11 wl11 0 48f
cwl12 wl12 0 48f
cwl13 wl13 0 48f
cwl14 wl14 0 48f
cwl15 wl15 0 48f
crwl0 rwl0 0 71f
crwl1 rwl1 0 71f
crwl2 rwl2 0 71f
crwl3 rwl3 0 71f
crwl4 rwl4 0 71f
crwl5 rwl5 0 71f
crwl6 rwl6 0 71f
crwl7 rwl7 0 71f
crwl8 rwl8 0 71f
crwl9 rwl9 0 71f
crwl10 rwl10 0 71f
crwl11 rwl11 0 71f
crwl12 rwl12 0 71f
crwl13 rwl13 0 71f
crwl14 rwl14 0 71f
crwl15 rwl15 0 71f

.save v(a0) v(a1) v(a2) v(a3) v(a0b) v(a1b) v(a2b) v(a3b) v(clamp_n) v(wlen) v(rlen)
.save v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
.save v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
.tran 0.05n 206n 0 0.25n uic

.control
set num_threads=1
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata decoder_select.txt v(a0) v(a1) v(a2) v(a3) v(a0b) v(a1b) v(a2b) v(a3b) v(clamp_n) v(wlen) v(rlen) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
quit
.endc
.end
