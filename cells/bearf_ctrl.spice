* bearf_ctrl clock gate and access timing
.subckt bearf_ctrl CLK CLAMP EN WE CLAMP_N GCLK PRE_N WLEN RLEN SAE WEP VDD VSS

* clamp inverter, the sequencer's CLAMP drives only this gate
xcl_p CLAMP_N CLAMP VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ clock gate and eight predecoder gates, 20 fF, l=0.18 because it is off in retention
xcl_n CLAMP_N CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ clock gate and eight predecoder gates, 20 fF

* clock gate, CLAMP_N changes only while CLK is low
* Every pfet here has l=0.18, because an off pfet at l=0.15 leaks about 30 nA/um at ff_hot
* and most drivers sit off in retention.
xg_p1 gclk_b CLK     VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ NAND2 pull-up, two fingers beside the two stacks
xg_p2 gclk_b CLAMP_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ NAND2 pull-up, two fingers beside the two stacks
xg_n1 gclk_b CLK     g1  VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ NAND2 stack, two stacks pull gclk_b down under the 10 um GCLK gate and its drawn wire
xg_n2 g1     CLAMP_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ NAND2 stack
xg_n3 gclk_b CLK     g2  VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ second NAND2 stack, in parallel so that the stacks share no inner node
xg_n4 g2     CLAMP_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ second NAND2 stack
xgd_p GCLK gclk_b VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ six drawn flip-flop clocks, the write clock gate, the access chain and 11 fF of drawn wire, 10 um for the schematic GCLK time
xgd_n GCLK gclk_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ six drawn flip-flop clocks, the write clock gate and the access chain

* chopper delay, seven long-channel inverters set the access window
xc1_p c1 GCLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.7 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.7 delay stage, retrimmed from l=1 for 2 fF of drawn wire a node
xc1_n c1 GCLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.7 delay stage, retrimmed from l=1 for 2 fF of drawn wire a node
xc2_p c2 c1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.7 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.7 delay stage, retrimmed from l=1 for 2 fF of drawn wire a node
xc2_n c2 c1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.7 delay stage, retrimmed from l=1 for 2 fF of drawn wire a node
xc3_p c3 c2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.7 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.7 delay stage, retrimmed from l=1 for 2 fF of drawn wire a node
xc3_n c3 c2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.7 delay stage, retrimmed from l=1 for 2 fF of drawn wire a node
xc4_p c4 c3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.7 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.7 delay stage, retrimmed from l=1 for 2 fF of drawn wire a node
xc4_n c4 c3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.7 delay stage, retrimmed from l=1 for 2 fF of drawn wire a node
xc5_p c5 c4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.7 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.7 delay stage, retrimmed from l=1 for 2 fF of drawn wire a node
xc5_n c5 c4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.7 delay stage, retrimmed from l=1 for 2 fF of drawn wire a node
xc6_p c6 c5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.7 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.7 delay stage, retrimmed from l=1 for 2 fF of drawn wire a node
xc6_n c6 c5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.7 delay stage, retrimmed from l=1 for 2 fF of drawn wire a node
xc7_p c7 c6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.7 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.7 delay stage, retrimmed from l=1 for 2 fF of drawn wire a node
xc7_n c7 c6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.7 delay stage, retrimmed from l=1 for 2 fF of drawn wire a node

* access pulse ACC = GCLK and not delayed GCLK
xa_p1 acc_b GCLK VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ ends the access window through 15 fF of drawn acc_b wire to the precharge gate
xa_p2 acc_b c7   VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ ends the access window through 15 fF of drawn acc_b wire to the precharge gate
xa_n1 acc_b GCLK a1  VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ NAND2 stack, two stacks start the access through 15 fF of drawn acc_b wire
xa_n2 a1    c7   VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ NAND2 stack
xa_n3 acc_b GCLK a2  VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ second NAND2 stack, in parallel so that the stacks share no inner node
xa_n4 a2    c7   VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ second NAND2 stack
xai_p acc acc_b VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives the ACC_D chain, the window gate and 6.5 fF of drawn wire on the access path
xai_n acc acc_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ drives the ACC_D chain and the window gate

* address settle delay ACC_D, two inverters
xd1_p d1 acc VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unused edge, kept weak
xd1_n d1 acc VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ with xd2_p, 0.11 ns from ACC to ACC_D at tt and 0.17 ns at ss_cold on the drawn wire, as in the schematic
xd2_p acc_d d1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ with xd1_n, 0.11 ns from ACC to ACC_D at tt and 0.17 ns at ss_cold on the drawn wire, as in the schematic
xd2_n acc_d d1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unused edge, kept weak

* word-line window WIN = ACC and ACC_D
xw_p1 win_b acc   VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ NAND2 pull-up, ends the window into the 6 um WIN driver
xw_p2 win_b acc_d VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ NAND2 pull-up, ends the window into the 6 um WIN driver
xw_n1 win_b acc   w1  VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ NAND2 stack, drives the 6 um WIN driver
xw_n2 w1    acc_d VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ NAND2 stack, drives the 6 um WIN driver
xwi_p win win_b VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ the SAE chain, three enable gates and 17 fF of drawn wire to the middle row
xwi_n win win_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the SAE chain, three enable gates and 17 fF of drawn wire to the middle row

* replica row drivers, the decoder's row NAND3 and inverter at half size on half a row's load, two inputs tied high
xrw_nt wrep_b WLEN wrep_s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the row stack, enable on top
xrw_nm wrep_s1 VDD wrep_s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the row stack
xrw_nb wrep_s2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the row stack
xrw_p wrep_b WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the row NAND pull-up
xrwi_n wl_rep wrep_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ half the word-line driver on half its load, so the fall tracks
xrwi_p wl_rep wrep_b VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half the word-line driver
xrr_nt rrep_b RLEN rrep_s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the row stack, enable on top
xrr_nm rrep_s1 VDD rrep_s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the row stack
xrr_nb rrep_s2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the row stack
xrr_p rrep_b RLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the row NAND pull-up
xrri_n rwl_rep rrep_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ half the word-line driver on half its load, so the fall tracks
xrri_p rwl_rep rrep_b VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half the word-line driver

* replica word-line load, half of a row's WL, drawn as gates on VSS
* A row's WL carries the 32 pass gates of bearf_cell (0.6/0.15) and 1.46 fF of
* wire in each of the 16 columns, 23.3 fF in all, from the column's extraction
* by Magic. The half-size replica carries half: four gates of four pass gates'
* width, and two 1.8/0.5 gates that store 6.0 fF each on a falling line at tt,
* 12.1 fF for the 11.65 fF of wire. The drawn replica lines add about 10 fF
* each of their own wiring, which delays the release of PRE_N, the safe side.
xlw_g0 VSS wl_rep VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.70 as=0.70 pd=5.38 ps=5.38 $ four pass gates of the row
xlw_g1 VSS wl_rep VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.70 as=0.70 pd=5.38 ps=5.38 $ four pass gates of the row
xlw_g2 VSS wl_rep VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.70 as=0.70 pd=5.38 ps=5.38 $ four pass gates of the row
xlw_g3 VSS wl_rep VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.70 as=0.70 pd=5.38 ps=5.38 $ four pass gates of the row
xlw_w0 VSS wl_rep VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=0.5 ad=0.52 as=0.52 pd=4.18 ps=4.18 $ 6.0 fF for the row's wire
xlw_w1 VSS wl_rep VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=0.5 ad=0.52 as=0.52 pd=4.18 ps=4.18 $ 6.0 fF for the row's wire

* replica read word-line load, half of a row's RWL, drawn as gates on VSS
* A row's RWL carries the 48 read-port gates of bearf_cell (0.42/0.15, the pfet
* among them) and 2.07 fF of wire in each of the 16 columns, 33.1 fF in all,
* from the column's extraction. The replica carries half: four gates of six
* read-port widths, and two 2.52/0.5 gates that store 8.5 fF each on a falling
* line at tt, 17.0 fF for the 16.5 fF of wire.
xlr_g0 VSS rwl_rep VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ six read-port gates of the row
xlr_g1 VSS rwl_rep VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ six read-port gates of the row
xlr_g2 VSS rwl_rep VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ six read-port gates of the row
xlr_g3 VSS rwl_rep VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ six read-port gates of the row
xlr_w0 VSS rwl_rep VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.5 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ 8.5 fF for the row's wire
xlr_w1 VSS rwl_rep VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.5 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ 8.5 fF for the row's wire

* replica lines low, inverters with a low trip point
xwc_n wl_clear wl_rep VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-down against the weak pull-up sets a low trip point, widened with it
xwc_p wl_clear wl_rep VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ weak pull-up, rises only once the replica is well down, wide enough for 3 fF of drawn wire
xrc_n rwl_clear rwl_rep VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-down against the weak pull-up sets a low trip point, widened with it
xrc_p rwl_clear rwl_rep VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ weak pull-up, rises only once the replica is well down, wide enough for 3 fF of drawn wire

* precharge release PRE_N = ACC or either replica line high, so the precharge returns only after every word line is down
xp_n1 pre_nand acc_b     p1  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND3 stack, releases the precharge soon after the replicas are down
xp_n2 p1       wl_clear  p2  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND3 stack, releases the precharge soon after the replicas are down
xp_n3 p2       rwl_clear VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND3 stack, releases the precharge soon after the replicas are down
xp_p1 pre_nand acc_b     VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast pull-up ends the precharge at the access, ahead of RWL
xp_p2 pre_nand wl_clear  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND3 pull-up
xp_p3 pre_nand rwl_clear VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND3 pull-up
xpi_n pre_b pre_nand VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the 10 um PRE_N pull-up, ahead of RWL
xpi_p pre_b pre_nand VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the PRE_N pull-down and the 10 um pull-up's gate
xpd_p PRE_N pre_b VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 48 precharge gates and wire, 90 fF, up above 90% of VDD before RWL starts
xpd_n PRE_N pre_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 48 precharge gates and wire, 90 fF, returns the precharge at the window's end

* write enables WLEN and WEP = WIN and EN and WE
xe_p1 wr_b win VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND3 pull-up, ends WLEN through 14 fF of drawn wr_b wire
xe_p2 wr_b EN  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND3 pull-up
xe_p3 wr_b WE  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND3 pull-up
xe_n1 wr_b win e1  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND3 stack, into 14 fF of drawn wr_b wire and the WLEN and WEP drivers
xe_n2 e1   EN  e2  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND3 stack, into 14 fF of drawn wr_b wire and the WLEN and WEP drivers
xe_n3 e2   WE  VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ NAND3 stack, WE settles before the access, so 1.26 keeps the flip-flop's load light
xwl_p WLEN wr_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 row NAND3 inputs and wire, 40 fF, and 14 fF of drawn wire
xwl_n WLEN wr_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ 16 row NAND3 inputs and wire, 40 fF, and 14 fF of drawn wire
xwe_p WEP wr_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 write stacks and wire, 70 fF
xwe_n WEP wr_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 write stacks and wire, 70 fF

* read select, EN and not WE
xr_p web WE VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ the read enable gate, up before WIN in a read after a write
xr_n web WE VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ small load on the WE flip-flop
xrs_p web_sae WE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ SAE gate only, which waits for the sense delay
xrs_n web_sae WE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* sense delay from WIN, slow edges on nfet pull-downs to track the read stack
xs1_p s1 win VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ fast rise, unused edge
xs1_n s1 win VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.07 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=1.07 slow fall carries the delay, retrimmed from l=2 for 2 fF of drawn wire a node
xs2_p s2 s1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ fast rise after a slow fall
xs2_n s2 s1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xs3_p s3 s2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ fast rise, unused edge
xs3_n s3 s2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.07 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=1.07 slow fall carries the delay, retrimmed from l=2 for 2 fF of drawn wire a node
xs4_p s4 s3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ fast rise after a slow fall
xs4_n s4 s3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xs5_p s5 s4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ fast rise, unused edge
xs5_n s5 s4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.07 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=1.07 slow fall carries the delay, retrimmed from l=2 for 2 fF of drawn wire a node
xs6_p s6 s5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ fast rise after a slow fall
xs6_n s6 s5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* SAE = delayed WIN and EN and not WE
xsa_p1 sae_b s6  VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ NAND3 pull-up
xsa_p2 sae_b EN  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND3 pull-up
xsa_p3 sae_b web_sae VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ NAND3 pull-up
xsa_n1 sae_b s6  sa1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NAND3 stack, drives the 12 um SAE driver directly
xsa_n2 sa1   EN  sa2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NAND3 stack, drives the 12 um SAE driver directly
xsa_n3 sa2   web_sae VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NAND3 stack, drives the 12 um SAE driver directly
xsd_p SAE sae_b VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.18 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 16 drawn amplifiers and wire, where 6 um took 0.66 ns from half to 90% of VDD at ss_cold
xsd_n SAE sae_b VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 16 amplifiers and wire, 140 fF

* read word-line enable RLEN = WIN and EN and not WE, cut once SAE has fired
xrl_p1 rd_b web   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND4 pull-up
xrl_p2 rd_b EN    VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND4 pull-up
xrl_p3 rd_b win   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND4 pull-up
xrl_p4 rd_b sae_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND4 pull-up
xrl_n1 rd_b web   r1  VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NAND4 stack, WEB on top because it settles last in a read after a write
xrl_n2 r1   EN    r2  VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NAND4 stack into 10 fF of drawn rd_b wire and the 8 um RLEN pull-up
xrl_n3 r2   win   r3  VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NAND4 stack into 10 fF of drawn rd_b wire and the 8 um RLEN pull-up
xrl_n4 r3   sae_b VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NAND4 stack into 10 fF of drawn rd_b wire and the 8 um RLEN pull-up
xrd_p RLEN rd_b VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 row NAND3 inputs and wire, 40 fF, the replica driver and 14 fF of drawn wire, a fast rise on the access path
xrd_n RLEN rd_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 16 row NAND3 inputs and wire, 40 fF
.ends bearf_ctrl
